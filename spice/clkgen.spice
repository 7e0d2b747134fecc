.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p7 dclk vdd vss
* INPUT BUFFER
* 0.42/1 um: minimum, one NAND input
xm1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/2 um: drives the phase 1 and phase 1e NANDs
xm3 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE 1
* 0.84/1 um: waits for p2b, the later edge of phase 2
xm5 a1n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 a1n p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 a1n ck a1n_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm8 a1n_x p2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42/1 um: minimum
xm9 d1 a1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 d1 a1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.42 um, l 1.1 um: p1e leads p1 by 1.4 ns at ff_hot
xm11 t1_1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 t1_1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13 d1d t1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 d1d t1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.5/3.5 um: fanout 8 into the p1 driver
xm15 m1n d1d vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm16 m1n d1d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/3.5 um: fanout 8 into the p1b driver
xm17 m1p m1n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm18 m1p m1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 8/30 um: 0.8 pF with 0.45 ns edges at ss_cold
xm19 p1 m1n vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm20 p1 m1n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/30 um: 0.8 pF with 0.45 ns edges at ss_cold
xm21 p1b m1p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm22 p1b m1p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PHASE 1E
* 2/2.5 um: falls straight from clk, sized so p1e rises with p1
xm23 e1n d1d vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm24 e1n ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm25 e1n d1d e1n_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm26 e1n_x ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/2.5 um: fanout 8 into the p1eb driver
xm27 e1p e1n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm28 e1p e1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5/16 um: 0.4 pF with 0.41 ns edges at ss_cold
xm29 p1e e1n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm30 p1e e1n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5/16 um: 0.4 pF with 0.41 ns edges at ss_cold
xm31 p1eb e1p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm32 p1eb e1p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PHASE 2
* 0.84/1 um: waits for p1b, the later edge of phase 1
xm33 a2n ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm34 a2n p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm35 a2n ckb a2n_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm36 a2n_x p1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.42/1 um: minimum
xm37 d2 a2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm38 d2 a2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/0.42 um, l 1 um: non-overlap 1.4 ns at ff_hot
xm39 t2_1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm40 t2_1 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm41 d2d t2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm42 d2d t2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.5/3.5 um: fanout 8 into the p2 driver
xm43 m2n d2d vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm44 m2n d2d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5/3.5 um: fanout 8 into the p2b driver
xm45 m2p m2n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm46 m2p m2n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 8/30 um: 0.8 pF with 0.42 ns edges at ss_cold
xm47 p2 m2n vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm48 p2 m2n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/30 um: 0.8 pF with 0.42 ns edges at ss_cold
xm49 p2b m2p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm50 p2b m2p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SEQUENCER CLOCK
* 0.42/0.42 um, l 1 um: dclk 1.7 to 2.4 ns after p1 over corners
xm51 k1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm52 k1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm53 k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm54 k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm55 k3 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm56 k3 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm57 k4 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm58 k4 k3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/1 um: minimum
xm59 k5 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm60 k5 k4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/2.5 um: 30 fF with 0.2 ns edges
xm61 dclk k5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm62 dclk k5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S7 PHASE
* p7 is high in phase 1 and in phase 2 after a delay, so the calibrating element's S7 joins the
* integrator only once the C_CAL plate kick has settled in the faster hold connection.
* 0.42/0.42 um, l 2 um: three stages, 4.4 ns after p2 at tt (3.8 at ff_hot, 5.1 at ss_cold)
xm63 j1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm64 j1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm65 j2 j1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm66 j2 j1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm67 j3 j2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm68 j3 j2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42/1 um: squares the delayed edge for the NOR
xm69 j4 j3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm70 j4 j3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/2 um: p7n = p1 nor the delayed p2
xm71 p7n p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm72 p7n j4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm73 p7n p1 p7n_y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm74 p7n_y j4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/5 um: eight S7 gates and the line, about 0.15 pF
xm75 p7 p7n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm76 p7 p7n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkgen

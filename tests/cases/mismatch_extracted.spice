* The cell of mismatch_pair.spice as Magic extracts it: flat, devices renumbered, each input device
* drawn as two fingers, one of them with drain and source swapped, a dummy and wiring capacitance

.subckt pair inp inn outp outn en enb ref vdd vss
X0 outp en ref vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 ref enb outp vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X2 outn en ref vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 outn enb ref vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X5 tail inp dp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X6 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X7 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X8 tail vss vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X10 outp vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 dp dn 1.2e-16
Cw1 inp inn 3.4e-17
.ends

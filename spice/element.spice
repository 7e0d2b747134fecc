* Transmission gates of the element. Each switch is its own instance so that it draws its own mismatch.
* Diffusion 0.29 um long on each side of the gate.

.subckt element_tg a b en enb vdd vss wn=1 wp=1
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends element_tg

* lvt gate for nodes between 0.7 and 1.3 V, where a standard-threshold gate is nearly off at ss_cold
.subckt element_tgl a b en enb vdd vss wn=1 wp=1
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends element_tgl

* One calibrated DAC element: OTA_CAL with C_HOLD, C_OS and C_F, and every switch of the element.
* The capacitors C_DAC and C_CAL are in element_caps; tp/tn are their top plates, bp/bn and cp/cn their bottom plates.
*
* The integrator keeps its charge on C_HOLD (h to V_OC). Its amplifier input sits behind C_OS, which is refreshed
* in phase 1 with the output held by C_F, so the node s is an offset-free virtual ground in phase 2. C_HOLD's
* inner plate h floats in phase 1, so neither the reset of the calibration bus nor a mode change moves its charge.

.subckt element tp tn bp bn cp cn busp busn calp caln vrefp vrefn vcm ib p1 p1b p2 p2b
+ s3 s3b s45 s45b s6 s6b s7 s7b dhi dhib dlo dlob cv cvb cd cdb cx cxb ro rob mu mub vdd vss

* BOTTOM PLATES OF C_DAC
* 3 um n and 6 um p keep each gate under 700 ohm at ss_cold, 0.2 ns on 300 fF
xbph bp vrefp dhi dhib vdd vss element_tg wn=3 wp=6
xbpl bp vrefn dlo dlob vdd vss element_tg wn=3 wp=6
xbnh bn vrefp dlo dlob vdd vss element_tg wn=3 wp=6
xbnl bn vrefn dhi dhib vdd vss element_tg wn=3 wp=6

* C_CAL PLATES
* 1 um lvt gates pass vcm and V_OC (0.75 to 1.05 V), about 2 kohm at ss_cold on 27 fF
xcpv cp vcm cv cvb vdd vss element_tgl wn=1 wp=1
xcpd cp vocp cd cdb vdd vss element_tgl wn=1 wp=1
xcpx cp vocn cx cxb vdd vss element_tgl wn=1 wp=1
xcnv cn vcm cv cvb vdd vss element_tgl wn=1 wp=1
xcnd cn vocn cd cdb vdd vss element_tgl wn=1 wp=1
xcnx cn vocp cx cxb vdd vss element_tgl wn=1 wp=1

* TOP PLATES
* S3 to the DAC bus; 4 um keeps it near 400 ohm, small against the summing amplifier's 1.7 ns
xs3p tp busp s3 s3b vdd vss element_tg wn=4 wp=4
xs3n tn busn s3 s3b vdd vss element_tg wn=4 wp=4
* S4 and S5 into the calibration input. 8 um (about 300 ohm) ties the element's top plates to C_REF's
* tightly, so their opposite phase-1 kicks cancel before they reach the integrator through S7.
xs4p tp xp s45 s45b vdd vss element_tg wn=8 wp=8
xs4n tn xn s45 s45b vdd vss element_tg wn=8 wp=8
xs5p calp xp s45 s45b vdd vss element_tg wn=8 wp=8
xs5n caln xn s45 s45b vdd vss element_tg wn=8 wp=8
* S6 clamps the calibration input to vrefn out of calibration
xs6p xp vrefn s6 s6b vdd vss element_tg wn=1 wp=1
xs6n xn vrefn s6 s6b vdd vss element_tg wn=1 wp=1
* S7 passes it to the integrator; kept small, since its charge lands on C_OS when it opens
xs7p xp sp s7 s7b vdd vss element_tg wn=1 wp=1
xs7n xn sn s7 s7b vdd vss element_tg wn=1 wp=1

* INTEGRATOR
* 22.2 um square, 1.0 pF: the pole is 1 - C_CAL/C_HOLD = 0.973 at full settling
xchp hp vocp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xchn hn vocn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Sh joins C_HOLD to s in phase 2 of calibration, and for good out of it, so that a holding amplifier
* is a plain capacitive loop. Switching C_F in and out around a floating s pumped V_OC away.
* Sh sits on the s side, where both ends are near vrefn whatever V_OC is, so the charge it leaves on
* C_HOLD each cycle is the same for every element.
xshp hp sp p2 p2b vdd vss element_tg wn=1 wp=1
xshn hn sn p2 p2b vdd vss element_tg wn=1 wp=1
* The lasting closure follows mu, the integrator's use mode from element_ctl, which on leaving
* calibration waits for phase 2, where Sh is closed anyway (design note: the exit step froze the phase-1
* transient)
xshup hp sp mu mub vdd vss element_tg wn=1 wp=1
xshun hn sn mu mub vdd vss element_tg wn=1 wp=1
* 15.7 um square, 0.5 pF: C_OS against about 30 fF of input gate keeps the feedback factor above 0.9
xcop sp gn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcon sn gp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* 9.85 um square, 0.2 pF: C_F holds the output in phase 1 and is little load in phase 2
xcfp vocp fp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfn vocn fn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* C_F joins the input in phase 1 of calibration (mu low), and of reset, where it sets the input common mode
xfpg fp fpm p1 p1b vdd vss element_tg wn=0.5 wp=0.5
xfng fn fnm p1 p1b vdd vss element_tg wn=0.5 wp=0.5
xfpc fpm gn mub mu vdd vss element_tg wn=0.5 wp=0.5
xfnc fnm gp mub mu vdd vss element_tg wn=0.5 wp=0.5
xfpo fpm gn ro rob vdd vss element_tg wn=0.5 wp=0.5
xfno fnm gp ro rob vdd vss element_tg wn=0.5 wp=0.5
* and sits on vrefn otherwise
xfpr fp vrefn p2 p2b vdd vss element_tg wn=0.5 wp=0.5
xfnr fn vrefn p2 p2b vdd vss element_tg wn=0.5 wp=0.5
xfpu fp vrefn mu mub vdd vss element_tg wn=0.5 wp=0.5
xfnu fn vrefn mu mub vdd vss element_tg wn=0.5 wp=0.5
* reset shorts V_OC+ to V_OC-, so C_HOLD clears to zero differential with s at vrefn through S6 and S7
xro vocp vocn ro rob vdd vss element_tgl wn=1 wp=1

xota gp gn vocp vocn vocp vocn vcm ib vdd vss otacal

.ends element

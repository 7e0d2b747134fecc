Logeven model scenario: two elements calibrated from reset and compared, with the model's block measures

* Element 0, built high by err0, and its nominal twin calibrate 100 cycles at once, each against its own C_REF
* on its own calibration bus, then hold in use with opposite data. Both then deliver opposite data over two
* short windows, as in element_cal. The same run gives the model its causes: the pole, the exit step, the
* droop in use, OTA_CAL's standing input and the settling tail of the calibration input in the last
* calibration cycle.

.param period_ns=50
.param T={period_ns*1n}
.param err0=0.01 err1=0
.include rig.inc
* element_cal's charge tolerance and maximum step, because this run too reads held charge across exits
.option chgtol=1e-14

* the twin's own calibration bus
xref1 calp1 caln1 vrefp vrefn p1 p1b p1e p1eb p2 p2b vdd 0 calref
xlcal0 cal0_next cal0 dclk vdd launch
xld0 d0_next d0 dclk vdd launch
xlcal1 cal1_next cal1 dclk vdd launch
xld1 d1_next d1 dclk vdd launch
xe0 cal0 d0 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc0 vdd 0 slice err={err0}
xe1 cal1 d1 rstb p1 p1b p2 p2b p7 busp busn calp1 caln1 vrefp vrefn vcm ibc1 vdd 0 slice err={err1}
* bias lines of the absent elements
vib2 ibc2 0 1.1
vib3 ibc3 0 1.1
vib4 ibc4 0 1.1
vib5 ibc5 0 1.1
vib6 ibc6 0 1.1
vib7 ibc7 0 1.1
.include windows.inc
.include stim/model_scenario.inc

* only what the measures read
.save v(outp) v(outn) v(sump) v(sumn) v(xe0.xel.vocp) v(xe0.xel.vocn) v(xe0.xel.xp) v(xe0.xel.xn) v(xe0.xel.gp) v(xe0.xel.gn) v(xe1.xel.vocp) v(xe1.xel.vocn) v(xe1.xel.xp) v(xe1.xel.xn) v(xe1.xel.gp) v(xe1.xel.gn)
.tran 0.2n {(window_end+1)*T} 0 1n

.include loop.inc

* LAST CALIBRATION CYCLE
* V_OC and OTA_CAL's standing input late in phase 1, V_OC and the calibration input over the tail of phase 2
.meas tran voc0_ph1_p find v(xe0.xel.vocp) at={(last_cal+0.45)*T}
.meas tran voc0_ph1_n find v(xe0.xel.vocn) at={(last_cal+0.45)*T}
.meas tran voc0_ph1 param='voc0_ph1_p-voc0_ph1_n'
.meas tran voc0_ph2_p find v(xe0.xel.vocp) at={(last_cal+0.95)*T}
.meas tran voc0_ph2_n find v(xe0.xel.vocn) at={(last_cal+0.95)*T}
.meas tran voc0_ph2 param='voc0_ph2_p-voc0_ph2_n'
.meas tran in0_ph1_p find v(xe0.xel.gp) at={(last_cal+0.45)*T}
.meas tran in0_ph1_n find v(xe0.xel.gn) at={(last_cal+0.45)*T}
.meas tran in0_ph1 param='in0_ph1_p-in0_ph1_n'
.meas tran x0_a_p find v(xe0.xel.xp) at={(last_cal+0.85)*T}
.meas tran x0_a_n find v(xe0.xel.xn) at={(last_cal+0.85)*T}
.meas tran x0_a param='x0_a_p-x0_a_n'
.meas tran x0_b_p find v(xe0.xel.xp) at={(last_cal+0.9)*T}
.meas tran x0_b_n find v(xe0.xel.xn) at={(last_cal+0.9)*T}
.meas tran x0_b param='x0_b_p-x0_b_n'
.meas tran x0_c_p find v(xe0.xel.xp) at={(last_cal+0.95)*T}
.meas tran x0_c_n find v(xe0.xel.xn) at={(last_cal+0.95)*T}
.meas tran x0_c param='x0_c_p-x0_c_n'
.meas tran voc1_ph1_p find v(xe1.xel.vocp) at={(last_cal+0.45)*T}
.meas tran voc1_ph1_n find v(xe1.xel.vocn) at={(last_cal+0.45)*T}
.meas tran voc1_ph1 param='voc1_ph1_p-voc1_ph1_n'
.meas tran voc1_ph2_p find v(xe1.xel.vocp) at={(last_cal+0.95)*T}
.meas tran voc1_ph2_n find v(xe1.xel.vocn) at={(last_cal+0.95)*T}
.meas tran voc1_ph2 param='voc1_ph2_p-voc1_ph2_n'
.meas tran in1_ph1_p find v(xe1.xel.gp) at={(last_cal+0.45)*T}
.meas tran in1_ph1_n find v(xe1.xel.gn) at={(last_cal+0.45)*T}
.meas tran in1_ph1 param='in1_ph1_p-in1_ph1_n'
.meas tran x1_a_p find v(xe1.xel.xp) at={(last_cal+0.85)*T}
.meas tran x1_a_n find v(xe1.xel.xn) at={(last_cal+0.85)*T}
.meas tran x1_a param='x1_a_p-x1_a_n'
.meas tran x1_b_p find v(xe1.xel.xp) at={(last_cal+0.9)*T}
.meas tran x1_b_n find v(xe1.xel.xn) at={(last_cal+0.9)*T}
.meas tran x1_b param='x1_b_p-x1_b_n'
.meas tran x1_c_p find v(xe1.xel.xp) at={(last_cal+0.95)*T}
.meas tran x1_c_n find v(xe1.xel.xn) at={(last_cal+0.95)*T}
.meas tran x1_c param='x1_c_p-x1_c_n'

* ELEMENT 0 IN USE
* the exit step over four cycles, then the droop
.meas tran voc0_use_1_p find v(xe0.xel.vocp) at={(last_cal+1+0.95)*T}
.meas tran voc0_use_1_n find v(xe0.xel.vocn) at={(last_cal+1+0.95)*T}
.meas tran voc0_use_1 param='voc0_use_1_p-voc0_use_1_n'
.meas tran voc0_use_2_p find v(xe0.xel.vocp) at={(last_cal+2+0.95)*T}
.meas tran voc0_use_2_n find v(xe0.xel.vocn) at={(last_cal+2+0.95)*T}
.meas tran voc0_use_2 param='voc0_use_2_p-voc0_use_2_n'
.meas tran voc0_use_3_p find v(xe0.xel.vocp) at={(last_cal+3+0.95)*T}
.meas tran voc0_use_3_n find v(xe0.xel.vocn) at={(last_cal+3+0.95)*T}
.meas tran voc0_use_3 param='voc0_use_3_p-voc0_use_3_n'
.meas tran voc0_use_4_p find v(xe0.xel.vocp) at={(last_cal+4+0.95)*T}
.meas tran voc0_use_4_n find v(xe0.xel.vocn) at={(last_cal+4+0.95)*T}
.meas tran voc0_use_4 param='voc0_use_4_p-voc0_use_4_n'
.meas tran voc0_droop_first_p find v(xe0.xel.vocp) at={(droop_first+0.95)*T}
.meas tran voc0_droop_first_n find v(xe0.xel.vocn) at={(droop_first+0.95)*T}
.meas tran voc0_droop_first param='voc0_droop_first_p-voc0_droop_first_n'
.meas tran voc0_droop_last_p find v(xe0.xel.vocp) at={(droop_last+0.95)*T}
.meas tran voc0_droop_last_n find v(xe0.xel.vocn) at={(droop_last+0.95)*T}
.meas tran voc0_droop_last param='voc0_droop_last_p-voc0_droop_last_n'
.meas tran voc0_droop param='voc0_droop_last-voc0_droop_first'
.meas tran droop_cycles param='droop_last-droop_first'

.control
set num_threads=1
run
* batch mode would run the .tran card again after this block
quit
.endc

.end

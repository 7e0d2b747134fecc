Logeven exit: step of V_OC when an element leaves calibration

* Element 0, built 1% high, calibrates 48 cycles, leaves calibration and delivers toggling data
* for four cycles. V_OC is taken differentially at the end of phase 2, where the C_CAL plates read it.

.param period_ns=50
.param T={period_ns*1n}
.include rig.inc
* ngspice's default charge tolerance, because this bench reads held charge across an exit from
* calibration: with the configurations' 1e-13 the exit step of an element with pair errors read
* -10.9 mV at ff_hot, where 1e-14 reads +0.09 mV (note: simulation cost of element_cal)
.option chgtol=1e-14
.include stim/exit.inc

xlcal0 cal0_next cal0 dclk vdd launch
xld0 d0_next d0 dclk vdd launch
xe0 cal0 d0 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc0 vdd 0 slice err=0.01
* bias lines of the absent elements
vib1 ibc1 0 1.1
vib2 ibc2 0 1.1
vib3 ibc3 0 1.1
vib4 ibc4 0 1.1
vib5 ibc5 0 1.1
vib6 ibc6 0 1.1
vib7 ibc7 0 1.1
xarray7 busp busn vrefn vrefn vcm vcm element_caps

.save v(xe0.xel.vocp) v(xe0.xel.vocn)
.tran 0.2n {(last_cal+use_cycles+1)*T} 0 0.5n

* LAST CALIBRATION CYCLE
.meas tran voc_last_cal_p find v(xe0.xel.vocp) at={last_cal*T+0.95*T}
.meas tran voc_last_cal_n find v(xe0.xel.vocn) at={last_cal*T+0.95*T}
.meas tran voc_last_cal param='voc_last_cal_p-voc_last_cal_n'

* USE CYCLES
.meas tran voc_use_1_p find v(xe0.xel.vocp) at={(last_cal+1)*T+0.95*T}
.meas tran voc_use_1_n find v(xe0.xel.vocn) at={(last_cal+1)*T+0.95*T}
.meas tran voc_use_1 param='voc_use_1_p-voc_use_1_n'
.meas tran voc_use_2_p find v(xe0.xel.vocp) at={(last_cal+2)*T+0.95*T}
.meas tran voc_use_2_n find v(xe0.xel.vocn) at={(last_cal+2)*T+0.95*T}
.meas tran voc_use_2 param='voc_use_2_p-voc_use_2_n'
.meas tran voc_use_3_p find v(xe0.xel.vocp) at={(last_cal+3)*T+0.95*T}
.meas tran voc_use_3_n find v(xe0.xel.vocn) at={(last_cal+3)*T+0.95*T}
.meas tran voc_use_3 param='voc_use_3_p-voc_use_3_n'
.meas tran voc_use_4_p find v(xe0.xel.vocp) at={(last_cal+4)*T+0.95*T}
.meas tran voc_use_4_n find v(xe0.xel.vocn) at={(last_cal+4)*T+0.95*T}
.meas tran voc_use_4 param='voc_use_4_p-voc_use_4_n'
.meas tran use_cycles param='use_cycles'

.control
set num_threads=1
run
* batch mode would run the .tran card again after this block
quit
.endc

.end

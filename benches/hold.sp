Logeven hold: V_OC drift from the last calibration cycle through 51.2 us of use

* Element 0, built 1% high, calibrates, leaves calibration and then delivers alternating data.
* The drift is taken differentially at the end of phase 2, where the C_CAL plates read V_OC.

.param period_ns=50
.param T={period_ns*1n}
.include rig.inc
* ngspice's default charge tolerance, because this bench reads held charge across an exit from
* calibration: with the configurations' 1e-13 the exit step of an element with pair errors read
* -10.9 mV at ff_hot, where 1e-14 reads +0.09 mV (note: simulation cost of element_cal)
.option chgtol=1e-14
.include stim/hold.inc
* paired switches and input pairs 3 sigma apart (tools/mismatch.py); leak_side 1 makes the p half
* leakier and -1 the n half
.param leak_side=1
.include stim/mismatch_hold.inc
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

* only what the measures read, to keep the run's memory small
.save v(xe0.xel.vocp) v(xe0.xel.vocn)
* a 2 ns maximum step: 16% less time than 1 ns, and the shift within 0.06 mV at every corner (note:
* simulation cost of element_cal)
.tran 0.2n {(hold_end+1)*T} 0 2n

.meas tran voc_last_cal_p find v(xe0.xel.vocp) at={last_cal*T+0.95*T}
.meas tran voc_last_cal_n find v(xe0.xel.vocn) at={last_cal*T+0.95*T}
.meas tran voc_last_cal param='voc_last_cal_p-voc_last_cal_n'

* THE HOLD AT A LOOSER CHARGE TOLERANCE
* The exit step forms in the first cycle in use. Eight use cycles later the run stops, takes the
* configurations' chgtol of 1e-12 and goes on; the .meas lines above were taken at the stop, and the
* end of the hold is measured below (note: simulation cost of element_cal).
.csparam t_loose={(last_cal+9)*T}
.csparam t_hold_end={hold_end*T+0.95*T}

.control
set num_threads=1
stop when time > $&t_loose
run
delete all
option chgtol=1e-12
resume
meas tran voc_hold_end_p find v(xe0.xel.vocp) at=$&t_hold_end
meas tran voc_hold_end_n find v(xe0.xel.vocn) at=$&t_hold_end
let voc_hold_end = voc_hold_end_p - voc_hold_end_n
print voc_hold_end
let vocd = v(xe0.xel.vocp) - v(xe0.xel.vocn)
wrdata hold.txt vocd
* batch mode would run the .tran card again after this block
quit
.endc

.end

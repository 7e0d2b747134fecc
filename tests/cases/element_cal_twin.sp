Logeven residual measurement: uncalibrated twin built 0.03% high

* Known answer for the element_cal measurement. Neither element is calibrated, so the
* measured difference is the 0.03% that element 0 is built high.

.param period_ns=50
.param T={period_ns*1n}
.param err0=0.0003 err1=0
.include ../../benches/rig.inc
* the charge tolerance and maximum step of benches/element_cal.sp, whose measurement this case checks
.option chgtol=1e-14
.include ../../benches/pair.inc
.include ../../benches/windows.inc
.include ../../benches/stim/element_cal_twin.inc

* only what the measures read, to keep the run's memory small
.save v(outp) v(outn) v(sump) v(sumn)
.tran 0.2n {(window_end+1)*T} 0 1n

.control
set num_threads=1
run
* batch mode would run the .tran card again after this block
quit
.endc

.end

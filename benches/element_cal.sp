Logeven element calibration: residual charge error and per-sample pole

* Element 0, built high by err0, calibrates 256 cycles against C_REF, then its nominal twin 128.
* Both then deliver opposite data for 32 cycles, and again with the data swapped, so C_INT collects
* only their difference. Two unit cycles in between measure the unit charge on the same C_INT.

.param period_ns=50
.param T={period_ns*1n}
.param err0=0.01 err1=0
.include rig.inc
* ngspice's default charge tolerance, because this bench reads held charge across an exit from
* calibration: with the configurations' 1e-13 the exit step of an element with pair errors read
* -10.9 mV at ff_hot, where 1e-14 reads +0.09 mV (note: simulation cost of element_cal)
.option chgtol=1e-14
.include pair.inc
.include windows.inc
.include stim/element_cal.inc

* only what the measures read, to keep the run's memory small
.save v(outp) v(outn) v(sump) v(sumn) v(xe0.xel.vocp) v(xe0.xel.vocn)
* a 1 ns maximum step: the quiet parts of each phase need no finer points (note: simulation cost of
* element_cal)
.tran 0.2n {(window_end+1)*T} 0 1n

.include loop.inc

.control
set num_threads=1
run
let vocd = v(xe0.xel.vocp)-v(xe0.xel.vocn)
wrdata settle.txt vocd
* batch mode would run the .tran card again after this block
quit
.endc

.end

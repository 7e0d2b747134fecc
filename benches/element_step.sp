Logeven element calibration loop: per-sample pole and settling of V_OC

* The first 204 cycles of element_cal: element 0, built high by err0, calibrates against C_REF while
* its nominal twin delivers alternating data. The run stops before the twin calibrates and has no
* windows, so it costs 45% of element_cal, for rows judged on the pole and the settling alone.

.param period_ns=50
.param T={period_ns*1n}
.param err0=0.01 err1=0
.include rig.inc
* element_cal's charge tolerance and maximum step, so both benches take the same points
.option chgtol=1e-14
.include pair.inc
.include stim/element_step.inc

.save v(xe0.xel.vocp) v(xe0.xel.vocn)
.tran 0.2n {run_cycles*T} 0 1n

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

Logeven start-up: bias, summing integrator, one element and clocks from a 5 us supply ramp

* Reset is held through the ramp; the clock starts as the ramp ends. The settling time runs from
* the supply reaching 95% until every amplifier's output common mode stays within 10 mV of its
* final value, read once a cycle at the end of phase 2.

.param period_ns=50
.param T={period_ns*1n}
.include rig.inc
.param ramp=5u clk_start=5u
.include stim/startup.inc
xlcal0 cal0_next cal0 dclk vdd launch
xld0 d0_next d0 dclk vdd launch
xe0 cal0 d0 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc0 vdd 0 slice err=0.01
vib1 ibc1 0 1.1
vib2 ibc2 0 1.1
vib3 ibc3 0 1.1
vib4 ibc4 0 1.1
vib5 ibc5 0 1.1
vib6 ibc6 0 1.1
vib7 ibc7 0 1.1
xarray7 busp busn vrefn vrefn vcm vcm element_caps

* only what the measures read, to keep the run's memory small
.save v(vdd) v(outp) v(outn) v(xe0.xel.vocp) v(xe0.xel.vocn)
.tran 0.2n {run_cycles*T} 0 0.5n
.meas tran period_s param='T'
.meas tran supply_v param='vdd'

.control
set num_threads=1
run
let cm_sum = (v(outp)+v(outn))/2
let cm_cal = (v(xe0.xel.vocp)+v(xe0.xel.vocn))/2
wrdata startup.txt v(vdd) cm_sum cm_cal
* batch mode would run the .tran card again after this block
quit
.endc

.end

Logeven model pair run: V_OC of a nominal element after a few calibration cycles, with one switch group 3 sigma apart

* The model bench runs this deck once with no error and once with each switch group under its multiplier
* (pair_GROUP=1), and takes each group's offset from the difference after the first and the last cycle.
* Element 0 starts from reset, near where a nominal element converges.

.param period_ns=50
.param T={period_ns*1n}
.include rig.inc
* element_cal's charge tolerance and maximum step, so that the runs take the same points
.option chgtol=1e-14
.include stim/model_pairs.inc
.include model_groups.inc

xlcal0 cal0_next cal0 dclk vdd launch
xld0 d0_next d0 dclk vdd launch
xe0 cal0 d0 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc0 vdd 0 slice err=0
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
.tran 0.2n {(last_cal+1)*T} 0 1n

.meas tran voc_first_p find v(xe0.xel.vocp) at={(first_cal+0.95)*T}
.meas tran voc_first_n find v(xe0.xel.vocn) at={(first_cal+0.95)*T}
.meas tran voc_first param='voc_first_p-voc_first_n'
.meas tran voc_last_p find v(xe0.xel.vocp) at={(last_cal+0.95)*T}
.meas tran voc_last_n find v(xe0.xel.vocn) at={(last_cal+0.95)*T}
.meas tran voc_last param='voc_last_p-voc_last_n'
.meas tran pair_cycles param='last_cal-first_cal+1'

.control
set num_threads=1
run
* batch mode would run the .tran card again after this block
quit
.endc

.end

Logeven correction range: elements built 3% high and 3% low

* Each element is built further off than the range, so its loop drives V_OC to the end of
* OTA_CAL's swing. What is left of its error, against a calibrated nominal twin, gives the
* correction reached in that direction.

.param period_ns=50
.param T={period_ns*1n}
.param built=0.03
.include rig.inc
.include stim/range.inc
xlcal0 cal0_next cal0 dclk vdd launch
xld0 d0_next d0 dclk vdd launch
xlcal1 cal1_next cal1 dclk vdd launch
xld1 d1_next d1 dclk vdd launch
xlcal2 cal2_next cal2 dclk vdd launch
xld2 d2_next d2 dclk vdd launch
xe0 cal0 d0 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc0 vdd 0 slice err={built}
xe1 cal1 d1 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc1 vdd 0 slice err={-built}
xe2 cal2 d2 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc2 vdd 0 slice err=0
* bias lines of the absent elements
vib3 ibc3 0 1.1
vib4 ibc4 0 1.1
vib5 ibc5 0 1.1
vib6 ibc6 0 1.1
vib7 ibc7 0 1.1

* only what the measures read, to keep the run's memory small
.save v(outp) v(outn) v(sump) v(sumn) v(xe0.xel.vocp) v(xe0.xel.vocn) v(xe1.xel.vocp) v(xe1.xel.vocn)
* the maximum step of element_cal, whose measurement this bench repeats
.tran 0.2n {(we_l+1)*T} 0 1n

.meas tran high_unit_op find v(outp) at={unit_h*T+0.4*T}
.meas tran high_unit_sp find v(sump) at={unit_h*T+0.4*T}
.meas tran high_unit_on find v(outn) at={unit_h*T+0.4*T}
.meas tran high_unit_sn find v(sumn) at={unit_h*T+0.4*T}
.meas tran high_unit param='high_unit_op-high_unit_sp-high_unit_on+high_unit_sn'
.meas tran high_mid_op find v(outp) at={(unit_h+1)*T+0.4*T}
.meas tran high_mid_sp find v(sump) at={(unit_h+1)*T+0.4*T}
.meas tran high_mid_on find v(outn) at={(unit_h+1)*T+0.4*T}
.meas tran high_mid_sn find v(sumn) at={(unit_h+1)*T+0.4*T}
.meas tran high_mid param='high_mid_op-high_mid_sp-high_mid_on+high_mid_sn'
.meas tran high_a_op find v(outp) at={wa_h*T+0.4*T}
.meas tran high_a_sp find v(sump) at={wa_h*T+0.4*T}
.meas tran high_a_on find v(outn) at={wa_h*T+0.4*T}
.meas tran high_a_sn find v(sumn) at={wa_h*T+0.4*T}
.meas tran high_a param='high_a_op-high_a_sp-high_a_on+high_a_sn'
.meas tran high_b_op find v(outp) at={wb_h*T+0.4*T}
.meas tran high_b_sp find v(sump) at={wb_h*T+0.4*T}
.meas tran high_b_on find v(outn) at={wb_h*T+0.4*T}
.meas tran high_b_sn find v(sumn) at={wb_h*T+0.4*T}
.meas tran high_b param='high_b_op-high_b_sp-high_b_on+high_b_sn'
.meas tran high_end_op find v(outp) at={we_h*T+0.4*T}
.meas tran high_end_sp find v(sump) at={we_h*T+0.4*T}
.meas tran high_end_on find v(outn) at={we_h*T+0.4*T}
.meas tran high_end_sn find v(sumn) at={we_h*T+0.4*T}
.meas tran high_end param='high_end_op-high_end_sp-high_end_on+high_end_sn'
.meas tran low_unit_op find v(outp) at={unit_l*T+0.4*T}
.meas tran low_unit_sp find v(sump) at={unit_l*T+0.4*T}
.meas tran low_unit_on find v(outn) at={unit_l*T+0.4*T}
.meas tran low_unit_sn find v(sumn) at={unit_l*T+0.4*T}
.meas tran low_unit param='low_unit_op-low_unit_sp-low_unit_on+low_unit_sn'
.meas tran low_mid_op find v(outp) at={(unit_l+1)*T+0.4*T}
.meas tran low_mid_sp find v(sump) at={(unit_l+1)*T+0.4*T}
.meas tran low_mid_on find v(outn) at={(unit_l+1)*T+0.4*T}
.meas tran low_mid_sn find v(sumn) at={(unit_l+1)*T+0.4*T}
.meas tran low_mid param='low_mid_op-low_mid_sp-low_mid_on+low_mid_sn'
.meas tran low_a_op find v(outp) at={wa_l*T+0.4*T}
.meas tran low_a_sp find v(sump) at={wa_l*T+0.4*T}
.meas tran low_a_on find v(outn) at={wa_l*T+0.4*T}
.meas tran low_a_sn find v(sumn) at={wa_l*T+0.4*T}
.meas tran low_a param='low_a_op-low_a_sp-low_a_on+low_a_sn'
.meas tran low_b_op find v(outp) at={wb_l*T+0.4*T}
.meas tran low_b_sp find v(sump) at={wb_l*T+0.4*T}
.meas tran low_b_on find v(outn) at={wb_l*T+0.4*T}
.meas tran low_b_sn find v(sumn) at={wb_l*T+0.4*T}
.meas tran low_b param='low_b_op-low_b_sp-low_b_on+low_b_sn'
.meas tran low_end_op find v(outp) at={we_l*T+0.4*T}
.meas tran low_end_sp find v(sump) at={we_l*T+0.4*T}
.meas tran low_end_on find v(outn) at={we_l*T+0.4*T}
.meas tran low_end_sn find v(sumn) at={we_l*T+0.4*T}
.meas tran low_end param='low_end_op-low_end_sp-low_end_on+low_end_sn'
.meas tran voc_high_p find v(xe0.xel.vocp) at={unit_h*T+0.95*T}
.meas tran voc_high_n find v(xe0.xel.vocn) at={unit_h*T+0.95*T}
.meas tran voc_high param='voc_high_p-voc_high_n'
.meas tran voc_low_p find v(xe1.xel.vocp) at={unit_h*T+0.95*T}
.meas tran voc_low_n find v(xe1.xel.vocn) at={unit_h*T+0.95*T}
.meas tran voc_low param='voc_low_p-voc_low_n'
.meas tran built_pct param='100*built'
.meas tran window_cycles param='wb_h-wa_h'

.control
set num_threads=1
run
* batch mode would run the .tran card again after this block
quit
.endc

.end

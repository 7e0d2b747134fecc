* Element 0, built high by err0, and its nominal twin, element 1, with the integrator samples
* that the residual measurement needs (cycle numbers from the stimulus file).

xlcal0 cal0_next cal0 dclk vdd launch
xld0 d0_next d0 dclk vdd launch
xlcal1 cal1_next cal1 dclk vdd launch
xld1 d1_next d1 dclk vdd launch
xe0 cal0 d0 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc0 vdd 0 slice err={err0}
xe1 cal1 d1 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc1 vdd 0 slice err={err1}
* bias lines of the absent elements
vib2 ibc2 0 1.1
vib3 ibc3 0 1.1
vib4 ibc4 0 1.1
vib5 ibc5 0 1.1
vib6 ibc6 0 1.1
vib7 ibc7 0 1.1

* INTEGRATOR SAMPLES
* taken 0.4 T into a cycle, in phase 1, while S2 is open
.meas tran vint_unit_op find v(outp) at={unit_start*T+0.4*T}
.meas tran vint_unit_sp find v(sump) at={unit_start*T+0.4*T}
.meas tran vint_unit_on find v(outn) at={unit_start*T+0.4*T}
.meas tran vint_unit_sn find v(sumn) at={unit_start*T+0.4*T}
.meas tran vint_unit param='vint_unit_op-vint_unit_sp-vint_unit_on+vint_unit_sn'
.meas tran vint_a_op find v(outp) at={window_a*T+0.4*T}
.meas tran vint_a_sp find v(sump) at={window_a*T+0.4*T}
.meas tran vint_a_on find v(outn) at={window_a*T+0.4*T}
.meas tran vint_a_sn find v(sumn) at={window_a*T+0.4*T}
.meas tran vint_a param='vint_a_op-vint_a_sp-vint_a_on+vint_a_sn'
.meas tran vint_b_op find v(outp) at={window_b*T+0.4*T}
.meas tran vint_b_sp find v(sump) at={window_b*T+0.4*T}
.meas tran vint_b_on find v(outn) at={window_b*T+0.4*T}
.meas tran vint_b_sn find v(sumn) at={window_b*T+0.4*T}
.meas tran vint_b param='vint_b_op-vint_b_sp-vint_b_on+vint_b_sn'
.meas tran vint_end_op find v(outp) at={window_end*T+0.4*T}
.meas tran vint_end_sp find v(sump) at={window_end*T+0.4*T}
.meas tran vint_end_on find v(outn) at={window_end*T+0.4*T}
.meas tran vint_end_sn find v(sumn) at={window_end*T+0.4*T}
.meas tran vint_end param='vint_end_op-vint_end_sp-vint_end_on+vint_end_sn'
.meas tran vint_mid_op find v(outp) at={(unit_start+1)*T+0.4*T}
.meas tran vint_mid_sp find v(sump) at={(unit_start+1)*T+0.4*T}
.meas tran vint_mid_on find v(outn) at={(unit_start+1)*T+0.4*T}
.meas tran vint_mid_sn find v(sumn) at={(unit_start+1)*T+0.4*T}
.meas tran vint_mid param='vint_mid_op-vint_mid_sp-vint_mid_on+vint_mid_sn'
.meas tran window_cycles param='window_b-window_a'


* Integrator samples of the residual measurement, cycle numbers from the stimulus file. They are
* taken 0.4 T into a cycle, in phase 1, while S2 is open.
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


* V_OC of element 0 at the end of phase 2, 20, 60 and 100 cycles into its calibration, for the pole, and
* the cycle whose kick gives the settling time
.meas tran voc_1_p find v(xe0.xel.vocp) at={pole_first*T+0.95*T}
.meas tran voc_1_n find v(xe0.xel.vocn) at={pole_first*T+0.95*T}
.meas tran voc_1 param='voc_1_p-voc_1_n'
.meas tran voc_2_p find v(xe0.xel.vocp) at={(pole_first+pole_step)*T+0.95*T}
.meas tran voc_2_n find v(xe0.xel.vocn) at={(pole_first+pole_step)*T+0.95*T}
.meas tran voc_2 param='voc_2_p-voc_2_n'
.meas tran voc_3_p find v(xe0.xel.vocp) at={(pole_first+2*pole_step)*T+0.95*T}
.meas tran voc_3_n find v(xe0.xel.vocn) at={(pole_first+2*pole_step)*T+0.95*T}
.meas tran voc_3 param='voc_3_p-voc_3_n'
.meas tran pole_cycles param='pole_step'
.meas tran period_s param='T'
.meas tran settle_cycle param='settle_cycle'

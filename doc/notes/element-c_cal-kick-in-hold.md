# Element: the residual followed the correction

element_cal left a residual that grew with the correction: 0.0142 % of Q_u at tt for the element built 1 % high,
0.0338 % at ss, 1.71 V and 105 C (a crossed corner, above the 0.03 % limit), and 0.137 to 0.172 % at 40 MHz.

Cause: in every calibration phase 2 the C_CAL plate steps from vcm to V_OC while it hangs on the amplifier's own
output, and the loop was closed through the integrator from the first instant. The plate step kicked V_OC, and
whatever of that kick had not settled at the end of phase 2 sat on the top plates, which S8 clears in phase 1.
The kick is proportional to V_OC, so the lost charge was a fixed fraction of the correction (1.4 % at tt, 3.4 % at
slow-hot).

Fix: S7 opens at the end of every calibration phase 1 and closes again only when p7 rises, about 4.4 ns into
phase 2 (3.8 ns at ff_hot, 5.1 ns at ss_cold). clkgen makes p7 (phase 1, or phase 2 delayed by three
long-channel inverters), and element_ctl closes S7 while p7 is high in calibration. In that first part of phase 2
the element's loop is the hold connection (Sh closed, s floating with C_HOLD and C_OS), which is several times
faster than the integrating one and conserves the charge on s, so V_OC returns to its held value. The top plates,
C_REF and the calibration input float together meanwhile, and the bottom-plate and C_CAL charges meet there. When
S7 joins the integrator it receives only their sum, which is the element's remaining error, so the kick that
the integrating connection must settle no longer follows V_OC.

We considered boosting the calibrating amplifier instead. Its offset would change between calibration and hold,
and the change appears one for one in V_OC on leaving calibration, where the hold budget is already tight.

S7 now toggles once a cycle on the island. It opens after C_F has left the amplifier input, so its packet does
not reach C_OS, and it closes with both ends near vrefn again, so the charge it takes back nearly equals the
charge it left. Its pair contribution belongs to the mismatch study of the island switches.

Runs of element_cal on the schematic (`signoff sim` with a copy of the deck that adds `rusage all`, reltol 1e-3),
residual in % of Q_u:

| Corner | Before | After | Pole after |
|---|---|---|---|
| tt | 0.0142 | 0.0027 | 0.9742 |
| ss, 1.71 V, 105 C | 0.0338 | 0.0046 | 0.9748 |

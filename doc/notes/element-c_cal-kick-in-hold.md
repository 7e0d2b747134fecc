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

| Corner | Element | Before | After | Pole after |
|---|---|---|---|---|
| tt | 1 % high | 0.0142 | 0.0027 | 0.9742 |
| tt | 1.2 % low | 0.0133 | -0.0030 (signed) | 0.9742 |
| ss, 1.71 V, 105 C | 1 % high | 0.0338 | 0.0046 | 0.9748 |

The residual still follows the correction, but at about 0.27 % of it where it was 1.4 %. The 1.2 % low run and the
second slow-hot run (0.0044 %) were made after the element's inner wire estimates left its schematic with the
drawing, the others before.

## On the extracted element

The drawn element carries 143 fF of wiring on each V_OC, where the schematic had a 10 fF estimate. With it,
element_cal (signoff/element.toml's configuration: the extracted element, every other cell schematic) reads:

| Corner | Residual (% of Q_u) | Pole | Kick (mV) | Settled within 1 mV (ns) |
|---|---|---|---|---|
| tt | 0.0156 | 0.9757 | +44.8 | 12.68 |
| ss_cold | 0.0083 | 0.9749 | +43.7 | 12.94 |
| ff_hot | 0.0409 | 0.9768 | +42.2 | 13.88 |

V_OC now rings after the C_CAL kick (+39 mV, then -41 mV 1 ns later at tt) and then decays with a time constant
near 5 ns, against a clean 2 ns recovery on the schematic. The hold loop has lost phase margin to the output
wiring, so part of the kick is still moving when S7 joins the integrator, and the residual follows the correction
again. The same element without the S7 change read 0.0874 % at tt. The settling row catches this on the
extracted element, which is what it was written for. The fix belongs to OTA_CAL's compensation in the hold
connection and to shorter V_OC wiring in the drawing.

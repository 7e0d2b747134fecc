# Hold: the fixed pair errors in both signs, and what sets the droop

The hold bench gives every paired switch of element 0, OTA_CAL's input pair, calref's switches and the summing
amplifier's input pair a fixed error, 3 sigma of the kit's mismatch apart. tools/mismatch.py reads the device sizes
from the netlists and finds each pair by its nets (the device joined to a net of the p half, and the device of the
same model and size joined in the same way to its mirror on the n half). The deck parameter leak_side picks the
sign: 1 makes the p half leakier (lower threshold magnitude, higher current factor), -1 the n half. The row hold
runs the bench at 1. The p half leakier gives the larger droop at every corner below, so CI does not run -1,
which saves three runs of about 30 CPU-minutes; `signoff sim signoff/logeven.toml hold --corner C --at
leak_side=-1` runs it.

## The corner was lost on the altered devices

The kit carries each process corner's threshold shift in the instance parameter delvto. At ss_cold it reads +35 mV
on a 1/0.15 um nfet_01v8 and -96 mV on a 40/0.5 um pfet_01v8_lvt. The earlier include set delvto to the bare
error, so at ss_cold and ff_hot every altered device (all the element's switches and both input pairs) ran at its
typical threshold. The error is now added to the device's own delvto. mulu0 is left at 1 by the kit and is still
set outright. The OTA_CAL input pair is now read as 40/0.5 um, where the hand-kept table said 20 um, so its error
is smaller by the square root of 2.

The figures 0.459, 1.827 and 1.906 mV recorded earlier for tt, ss_cold and ff_hot were made with the lost corner.
The ripple figures at ss_cold and ff_hot were made with the same include and have not been run again.

## Results

Schematic, `signoff sim` of the hold bench with extra measures only, reltol 1e-3 with KLU, one thread.

| Corner | leak_side | droop_mv | Step after one cycle (mV) | Drift over the next 1023 cycles (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt | 1 | 0.447 | 0.418 | +0.029 | 1,847 |
| tt | -1 | 0.231 | 0.213 | +0.018 | 1,902 |
| ss_cold | 1 | 1.650 | 1.674 | -0.024 | 1,803 |
| ss_cold | -1 | 1.257 | 1.221 | +0.036 | 1,856 |
| ff_hot | 1 | 1.759 | 1.778 | -0.019 | 1,816 |
| ff_hot | -1 | 1.049 | 1.050 | -0.001 | 1,756 |

Every figure is within the 2 mV limit. With the p half leakier, ss_cold and ff_hot miss the 1.6 mV that the
design review (R14) asks of the schematic before the element is drawn.

The values of the first five cycles in use scatter by about 0.05 mV with the data pattern, so the drift column is
within that scatter at every corner. Leakage on the held nodes is below 0.05 mV over 51.2 us. The whole droop is
the step on leaving calibration.

## The step on leaving

The step has a part common to both signs and a part that follows the sign:

| Corner | Common (mV) | With the sign (mV) |
|---|---|---|
| tt | 0.32 | 0.10 |
| ss_cold | 1.45 | 0.23 |
| ff_hot | 1.41 | 0.36 |

We split it with a profile of V_OC through the last calibration cycles and the first cycles in use, from a copy
of the bench that stops four cycles after leaving (the values at 0.95 T match the full runs). V_OC is read against
its value at 0.95 T of the last calibration cycle.

- In calibration V_OC has not settled at 0.95 T. The phase-2 transfer kicks it by 12 to 17 mV, and at 0.95 T it is
  still rising by 0.13 to 0.16 mV/ns at every corner (0.27 to 0.32 mV more by 0.99 T).
- In the first cycle in use V_OC settles by 0.85 T to its held value and stays there.
- At a 100 ns clock, where phase 2 settles in calibration to within 0.01 mV, the step is -0.03 mV at tt, 1.04 mV
  (p half leakier) and 0.83 mV (n half leakier) at ss_cold, and 1.09 mV (p half leakier) at ff_hot. It forms in
  the first phase 2 in use.

| Corner (p half leakier) | Step at 50 ns (mV) | Kick on leaving, 100 ns (mV) | Unsettled at 0.95 T, the rest (mV) |
|---|---|---|---|
| tt | 0.42 | -0.03 | 0.45 |
| ss_cold | 1.67 | 1.04 | 0.63 |
| ff_hot | 1.78 | 1.09 | 0.69 |

At tt the whole droop is V_OC's unsettled phase-2 tail at the measuring instant. At ss_cold and ff_hot a kick of
about 1 mV on leaving comes on top of it, and it changes little with the sign of the pair errors, so it is not a
mismatch effect. Both parts are in the element and its control (the mode change and OTA_CAL's settling), not in
leakage. The split assumes that the kick does not depend on the clock period. Note that calibration has not converged
when the element leaves: after 64 cycles V_OC of an element built 1% high still climbs by 0.8 to 1.0 mV a cycle.

## Both signs with the S7 exit latch

With S7 held open early in phase 2 and the exit latch of element_ctl (note: exit bench), the droop is far inside
the 1.6 mV margin wanted before drawing. Schematic, `signoff sim signoff/logeven.toml hold --corner C -j 1` with
`--at leak_side=-1` for the n half, and CI for the p half, ngspice's default charge tolerance as the deck sets it:

| Corner | p half leakier (mV) | n half leakier (mV) |
|---|---|---|
| tt | 0.175 | 0.22 |
| ss_cold | 0.923 | 0.523 |
| ff_hot | 0.131 | 0.192 |

The p half figures are those of the whole CI run of commit 391a47a. The n half now binds at tt and ff_hot, by
under 0.1 mV, and CI still runs only the p half, which binds at ss_cold with the largest figure.

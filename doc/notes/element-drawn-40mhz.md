# Element: the drawn element at 40 MHz

The stretch row asks for the first row met at 40 MHz, and the first row is judged on the extracted element. CI
runs the 40 MHz point (rows residual_40mhz and pole_40mhz) only on the schematic, in `signoff/logeven.toml`.

We ran element_cal of `signoff/element.toml` at tt with a 25 ns clock, once on the element extracted from
build/element.gds and once with `--schematic`, on the circuits of commit d974355:
`signoff sim signoff/element.toml element_cal --corner tt --at period_ns=25 -j 1`. The deck is the one that
judges the first row: element 0 built 1 % high, 256 calibration cycles, the residual taken against its nominal
twin after the same calibration.

| Element | Residual (% of Q_u) | Pole |
|---|---|---|
| extracted | 0.0480 | 0.9820 |
| schematic | 0.0029 | 0.9799 |
| limit | at most 0.03 | at most 0.98 |

The drawn element fails both at tt. The schematic run reads what CI's residual_40mhz and pole_40mhz read at tt
in run (j). The run also prints a settling time of 9.13 ns, but that is taken against V_OC at the end of a
phase 2 that is half as long, so it does not compare with the 20 MHz settling row.

## Cause

Not traced. At 20 MHz and tt the same element reads 0.0160 % and 0.9758, and its V_OC leaves the 1 mV band only
12.3 ns after the clock falls, against 6.7 ns on the schematic (note *Element: the drawn element's late plate
edges*). At 40 MHz phase 2 is about half as long, so it ends while more of that tail is still on V_OC. At tt the
schematic's residual does not rise at 40 MHz (0.0038 % at 20 MHz), so what the clock rate adds there comes with
the drawing.

## Fix

None in this step: the rows gate nothing. The redrawn element of the last step, with local drivers beside each
switch row for the settling row, is the fix to try, and the 40 MHz point is then to be run on it. A 40 MHz row
in `signoff/element.toml` would add three extracted element_cal runs to CI, about 1.75 units each.

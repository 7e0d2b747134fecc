# element_cal: the mode changes launched from dclk

element_cal, hold, range and startup used to change cal and d 3 ns after clk, before p1 rises. They now take
them from the rig's launch register on dclk, which rises 1.7 to 2.4 ns after p1, as the sequencer's outputs do.
On the matched schematic the figures hardly moved: residual 0.0038, 0.0034 and 0.0049 % of Q_u at tt, ss_cold and
ff_hot against 0.0027, 0.0020 and 0.0046 % (CI runs of commits 7328199 and de3052a). Two figures that depend on
the timing did move.

## Mismatch seeds

The three seeds of residual_mc, signed, in % of Q_u (`signoff sim signoff/logeven.toml element_cal --corner tt`
in copies of the project, schematic):

| Launch | Windows | Step | Seed 1 | Seed 2 | Seed 3 |
|---|---|---|---|---|---|
| 3 ns after clk (commit 4046f06) | 32 | 0.5 ns | -0.00354 | +0.00390 | -0.01003 |
| dclk | 32 | 0.5 ns | -0.02605 | -0.01296 | +0.00180 |
| dclk | 16 | 0.5 ns | -0.02293 | -0.01268 | +0.00235 |
| dclk | 16 | 1 ns | -0.02276 | -0.01227 | +0.00210 |
| dclk | 32 | 1 ns (CI run of commit 7328199) | -0.02598 | -0.01255 | +0.00160 |

The launch alone moves the first seed by 0.023 %, and the row keeps 13 % of its limit. The matched element does
not show it, so the move comes from the pair errors of the element against those of its twin, at the mode changes
or in the data changes that now fall inside phase 1. Which pairs and which edge carry it has not been run.

## 40 MHz at ss_cold

The stretch point at 40 MHz reads -0.0811 % at ss_cold against 0.0055 % with the old launch, and 0.0029 and
0.0172 % at tt and ff_hot (CI run of commit 7328199; -0.1344 % with 16-cycle windows). At ss_cold p1 rises 4.8 ns after clk and dclk 2.1 ns later, so the mode change comes
about 7 ns after clk, near the end of the 8 ns phase 1 that a 25 ns period leaves. The plan gives a mode change all
of phase 1 at 40 MHz. The inner nodes of that run have not been looked at, and the row gates nothing.

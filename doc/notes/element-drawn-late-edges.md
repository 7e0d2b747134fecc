# Element: the drawn element's late plate edges

In calibration phase 2 the element's C_DAC bottom plates and C_REF's step in opposite directions on the floating
top-plate node (the top plates, C_REF and the calibration input, joined by S4 and S5), and the C_CAL plate moves
from vcm to V_OC. While S7 is open the amplifier sits in its hold connection and V_OC returns to its held value.
When p7 closes S7, the integrating connection takes whatever difference is left between s and the top-plate node.
That tail decays with a time constant near 5 ns on the schematic and near 7 ns on the extracted element at
ff_hot, so every millivolt left on s at that moment shows on V_OC well past 12 ns.

On the extracted element V_OC left its 1 mV band only 12.7 to 13.9 ns after the clock fell, where the schematic
took 6.3 to 7.2 ns, and the residual rose to 0.041 % of Q_u at ff_hot.

## Cause

The hold loop does not ring. We opened it at the amplifier output of the extracted netlist (a scratch copy with
the cascode drains on their own node, Tian's double injection as in stab_cal, the element's switches held in
their early phase-2 states, run by `signoff sim` through a scratch copy of signoff/logeven.toml) and found it
well damped at every corner:

| Corner | Wiring | UGF (MHz) | Phase margin (deg) |
|---|---|---|---|
| tt | none (extraction without its Cw capacitors) | 145 | 96 |
| tt | extracted | 77 | 86 |
| ss_cold | extracted | 98 | 90 |
| ff_hot | none | 108 | 92 |
| ff_hot | extracted | 58 | 86 |

This bench reads more margin than stab_cal's own copy of the hold connection (62.5 deg at ss_cold on the
schematic). We did not trace the difference and used the bench only to compare wiring against none. The wiring on V_OC and on the amplifier inputs (gp, gn) halves the hold loop's
bandwidth, each about equally.
Compensation cannot win that back, and 25 % more OTA_CAL current (ibc0 raised in a scratch bias copy) did not
move the settling time at ff_hot either, so the amplifier's speed is not what sets it.

What moved it is the timing of the element's plate edges. Every control line of the switch rows (dhi, dlo, dhib,
dlob, cd, cx, cv and their complements) runs across the whole cell on metal three and carried 37 to 57 fF of
wiring, most of it coupling to the neighbouring tracks at 0.4 um spacing. element_ctl was sized for about 30 fF
on each. At ff_hot the element's bottom plates switched 0.5 to 0.7 ns and the C_CAL plate 0.4 ns after the
schematic's, while C_REF, driven from clkgen through calref, kept its timing. At tt the top-plate node then
swung by up to 0.96 V differential for about 1 ns, where the schematic's swing peaked at 0.32 V and was over
within 0.5 ns. With cd already closed the swing reached V_OC through C_CAL. The +39 mV then -41 mV seen on V_OC at tt is this swing and its
return, not a loop oscillation. The hold loop was still 5 mV away on s when S7 closed, against under 1 mV on the
schematic.

We took the extracted capacitors out a group at a time (a scratch netlist given to the configuration as its
extraction) and ran a short form of element_cal. It starts from C_HOLD preloaded to the converged V_OC of an
element 1 % high (200 mV), skips the reset, runs ten cycles and reads V_OC's kick at cycles 8 and 9 with
measure.py's kick function. Each run is `signoff sim CONFIG cal_short --corner CORNER` with a scratch copy of
signoff/element.toml that names the altered netlist as the cell's `extracted` netlist, or as its schematic with
`--schematic` where devices change. On the unchanged extraction it reads 12.3 to 12.8 ns at tt and 13.8 to
14.1 ns at ff_hot, close to the full runs.

| Change to the extracted element | tt (ns) | ff_hot (ns) |
|---|---|---|
| none | 12.3 to 12.8 | 13.8 to 14.1 |
| every capacitor removed (schematic with extracted devices) | 7.2 | |
| V_OC's capacitors removed | 10.8 | 11.9 to 12.6 |
| gp's and gn's capacitors removed | 11.3 | 12.3 to 13.1 |
| the OTA's inner nets' capacitors removed | 12.8 | |
| the control lines' capacitors removed (dhi to cvb) | 8.7 | 11.7 to 11.9 |
| the control lines' and those from V_OC and gp, gn to supplies and vcm | | 8.8 to 9.8 |
| Sh, S7, C_F's reset switch or the C_CAL plate switches three times wider | | 13.6 to 15.5 |
| OTA_CAL 25 % more current | | 13.9 to 14.6 |
| element_ctl at twice every width (diagnostic) | 10.7 to 11.0 | 12.8 to 13.2 |
| p7 about 2 ns later (clkgen delay chain at l = 3 um, diagnostic) | 11.2 | 11.1 |

The schematic's elements and the OTA are unchanged by this note. The last two rows change cells outside the
element and were run only to rank the causes.

## Wider track pitch, tried and not kept

A drawing with the switch rows' gate channels at a 2 um track pitch and the element's other channels at 1.2 um
was made and run. The control lines carried 25 to 34 fF instead of 37 to 57 fF, and V_OC 137 fF instead of 143 fF. The cell grew from
290.6 x 87.5 um to 290.6 x 123.7 um. DRC and LVS stayed clean, and the input pair kept its ABBAABBA order with
dummies. The short bench reads 11.2 to 11.6 ns at tt, 9.7 to 10.2 ns at ss_cold and 12.7 to 13.0 ns at ff_hot.

## Plate order and a later p7, tried and not kept

We changed element_ctl and clkgen together, since each alone left ff_hot short:

- Phase 2 of each side is made inside element_ctl (bd = p2 and d, bx = p2 and not d) and starts the bottom-plate
  gates directly. Before, the bottom plates waited for cdb and cd, which are lines of the drawn element, so four
  loaded lines lay between p2 and the plates.
- The C_CAL plate switches to V_OC only after its side's bottom-plate line has risen (cdb = not (bd and dlo),
  cxb = not (bx and dhi)). During the top-plate swing the plate floats and follows it, and the swing no longer
  reaches V_OC.
- The dhi and dlo drivers are 3/4 um and the phase-2 pull-downs of dhib and dlob 2.5 um, for the 57 fF that each
  of these lines carries as drawn.
- clkgen's p7 delay chain is three stages at l = 2.5 um or 3 um instead of 2 um.

The patches are not committed. We ran them on the short bench described above, with a copy of the bench that
also saves s, the top plates, the C_CAL plates and the plate lines. Edge times are from p2's rising edge at half
the supply, to cd at half the supply and to bp crossing 0.9 V. s at p7 is the differential integrator
input when S7 closes, in cycle 8. The twin's data toggled every cycle in the runs marked (t) and stayed high in
the others.

| Change (extracted, ff_hot unless noted) | bp edge (ns) | cd edge (ns) | Top-plate swing (V) | s at p7 (mV) | Settle, cycle 9 (ns) |
|---|---|---|---|---|---|
| none | 1.04 | 0.34 | 0.97 | -7.7 | 14.35 |
| none, schematic | 0.25 | 0.00 | 0.51 | -0.8 | 7.27 |
| plate order (C_CAL plate after the bottom-plate line) | 0.67 | 0.76 | 0.63 | -4.9 | 12.34 |
| and the stronger plate drivers | 0.37 | 0.43 | 0.21 | -4.6 | 12.13 |
| plate order, p7 at l = 2.5 um | 0.67 | 0.76 | 0.63 | -2.6 | 10.43 |
| plate order, p7 at l = 3 um | 0.67 | 0.76 | 0.64 | -1.0 | 11.00 |
| plate order, drivers, p7 at l = 2.5 um | 0.37 | 0.44 | 0.20 | -2.1 | 9.45 |
| the same at tt (t) | 0.59 | 0.69 | 0.49 | -1.0 | 9.61 |
| the same at ss_cold (t) | 0.77 | 0.77 | 0.42 | -0.3 | 9.72 |
| plate order, drivers, p7 at l = 3 um (t) | 0.34 | 0.49 | 0.27 | -1.0 | 10.49 |
| the same at ss_cold (t) | 0.75 | 0.75 | 0.43 | 0.0 | 9.70 |

From p2 to p7 the chain takes 3.6, 4.1 and 4.7 ns at ff_hot, tt and ss_cold at l = 2 um, 5.5, 6.0 and 7.1 ns at
2.5 um, and 7.4 and 10.0 ns at 3 um (ff_hot and ss_cold). The plate order alone gives back 2 ns at ff_hot. What
remains is the C_CAL plate's own step from vcm to V_OC. It pulls V_OC down by about 30 mV at ff_hot, and the
extracted hold connection recovers from it with a time constant of 2 to 2.5 ns, so S7 must wait for it.

With both changes the full runs (table below) met the settling row at every corner, 9.2 to 10.0 ns, and the
residual at tt and ss_cold. At ff_hot the residual read 0.0362 % with l = 2.5 um and 0.0324 % with l = 3 um,
still over 0.03 %. We kept neither.

## The residual at ff_hot

Whatever the integrator has not taken from the top plates when Sh opens at the end of phase 2 is cleared by S8
in phase 1, and the loop makes up for it with V_OC (note: the residual was the settling tail of OTA_CAL). Only
the part that follows V_OC survives the twin, which calibrates near 0 V. We fitted s over the last 10 ns of phase
2 of the short bench (cycle 8, extracted, ff_hot) to a constant and an exponential, and took what was left of
the exponential when p2 fell. The element 1 % high starts from 200 mV, the twin from 0 V with err0 = 0.

| Circuit | Element 1 % high (uV) | Twin (uV) | Difference (uV) | Residual, full run (%) |
|---|---|---|---|---|
| before | -150 | -52 | -98 | 0.0409 |
| plate order, drivers, p7 at l = 2.5 um | -55 | +8 | -63 | 0.0362 |
| plate order, drivers, p7 at l = 3 um | -23 | +11 | -34 | 0.0324 |
| before, schematic | -12 | | | 0.0045 |

The time constant of the fitted tail is 6.8 to 7.6 ns on the extracted element and 5.4 to 5.6 ns on the
schematic. The three extracted residuals lie on one line, 0.013 % for every 100 uV of difference, which meets
zero difference at about 0.028 %. So the late plate edges account for about 0.013 % of the 0.041 % at ff_hot,
and the fixes above remove most of that part. The rest is not the phase-2 tail, and it is not cured by timing.

To tell use from calibration we ran element_cal on a short schedule at ff_hot, before the changes above: no
reset, each element calibrates for 12 cycles, element 0 from C_HOLD preloaded to 200 or 215 mV and the twin
from 0 V, then the unit cycles and both windows (a scratch stimulus from tools/stimulus.py with a scratch copy of
signoff/element.toml, `--schematic` for the schematic). The residual is linear in element 0's V_OC in use, so two
runs give the V_OC at which the element and its twin agree.

| Element | V_OC in use (mV) | Residual (%, signed) | Agreement at (mV) |
|---|---|---|---|
| extracted | 199.28 and 210.32 | +0.0489 and -0.0044 | 209.4 |
| schematic | 201.96 and 213.17 | +0.0313 and -0.0222 | 208.5 |

In use the drawn element needs within 0.9 mV (0.004 %) of the V_OC that the schematic needs, so the rest of the
residual comes from calibration, which leaves the drawn element's V_OC too low. The twin's V_OC after 12 cycles
is not its converged value, so these figures compare the two netlists and do not predict the full runs.

One more difference follows V_OC and shows only in calibration. In phase 1 the C_F connection holds V_OC lower
than at the end of the phase 2 before it. On the extracted element at ff_hot V_OC drops by 2.3 mV from 200 mV and
by 0.47 mV from 0 V, with or without the changes above. The schematic drops by 0.33 mV from 204 mV, and out of
calibration the two phases differ by 0.06 mV (element 0 in use in the full run). We have not yet shown that this
drop sets the residual.

## Runs of element_cal

Full runs of the configuration's bench (`signoff sim signoff/element.toml element_cal --corner CORNER -j 1`, the
element extracted from build/element.gds, every other cell schematic). The rows with a changed circuit ran with
the patches of element_ctl and clkgen applied to the working copy. The ff_hot row at l = 2.5 um ran through a
scratch copy of signoff/element.toml whose deck includes copies of the two changed cells with the same devices.

| Corner | Element | Settle (ns) | Residual (% of Q_u) | Pole |
|---|---|---|---|---|
| tt | schematic, before | 7.16 | 0.0025 | |
| ss_cold | schematic, before | 6.34 | 0.0019 | |
| ff_hot | schematic, before | 7.17 | 0.0045 | |
| tt | extracted, before | 12.68 | 0.0156 | 0.9757 |
| ss_cold | extracted, before | 12.94 | 0.0083 | 0.9749 |
| ff_hot | extracted, before | 13.88 | 0.0409 | 0.9768 |
| tt | extracted, 2 um gate pitch | 10.61 | 0.0149 | 0.9757 |
| ss_cold | extracted, 2 um gate pitch | 10.09 | 0.0078 | 0.9749 |
| ff_hot | extracted, 2 um gate pitch | 12.33 | 0.0518 | 0.9763 |
| tt | extracted, plate order, drivers, p7 at l = 2.5 um | 9.64 | 0.0135 | 0.9762 |
| ss_cold | extracted, plate order, drivers, p7 at l = 2.5 um | 9.69 | 0.0086 | 0.9755 |
| ff_hot | extracted, plate order, drivers, p7 at l = 2.5 um (scratch copy) | 9.22 | 0.0362 | 0.9773 |
| tt | extracted, plate order, drivers, p7 at l = 3 um | 9.83 | 0.0110 | 0.9770 |
| ss_cold | extracted, plate order, drivers, p7 at l = 3 um | 9.69 | 0.0076 | 0.9769 |
| ff_hot | extracted, plate order, drivers, p7 at l = 3 um | 10.05 | 0.0324 | 0.9781 |

The "before" rows are those of the configuration's earlier runs (design note: the residual followed the
correction). The schematic rows were not run again, since neither element.spice nor otacal.spice changed. With
the changed element_ctl and clkgen, element_cal on the schematic, the exit bench and stab_cal were not run,
because no version met the residual at ff_hot.

With that drawing the settling row was met at tt and ss_cold, and at ff_hot it was 1.5 ns shorter but still over 12 ns. The residual at
ff_hot went the other way, from 0.0409 to 0.0518 % of Q_u. At the settle cycle V_OC is inside 1 mV from 12.3 ns
and flat at the end of phase 2, so the extra residual does not come from the phase-2 tail. The previous drawing, run again alongside through a
scratch copy of signoff/element.toml, read 0.0409 % and 13.88 ns once more, so the rise comes with the wider
drawing. We have not traced it yet, and the committed drawing keeps the old pitch until we have, since both rows
still miss at ff_hot and the cell would grow by 41 %.

## What is left

The settling row can be met by timing alone. The C_CAL plate must switch after the bottom plates, their lines need
drivers for the wiring they carry, and p7 must come about 2 ns later at ff_hot. Those changes touch every bench of
signoff/logeven.toml, so they wait until the residual at ff_hot is met with them. Note that with them the extracted
element's V_OC stepped by -2.2 mV (l = 2.5 um) and -2.5 mV (l = 3 um) at tt on leaving calibration in the full runs
(end of phase 2 of cycle 259 against the mean of cycles 262 to 265), against -0.03 to -0.09 mV at ff_hot and -0.07
to -0.08 mV at ss_cold. The exit bench must be run with them, and on the extracted element before them, which has
not been done.

The residual at ff_hot needs its own cause. About 0.028 % of it is not explained by the phase-2 tail, and it
lies in calibration. The next run should read the phase-1 drop of V_OC against V_OC with the capacitors of fp,
fpm and gp, gn removed a group at a time, as in the table of removed capacitors. The wider pitch's higher
residual may have the same cause.

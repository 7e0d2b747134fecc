# Element: the drawn element's late plate edges

In calibration phase 2 the element's C_DAC bottom plates and C_REF's step in opposite directions on the floating
top-plate node (the top plates, C_REF and the calibration input, joined by S4 and S5), and the C_CAL plate moves
from vcm to V_OC. While S7 is open the amplifier sits in its hold connection and V_OC returns to its held value.
When p7 closes S7, the integrating connection takes whatever difference is left between s and the top-plate node.
That tail decays with a time constant near 5 ns, so every millivolt left on s at that moment shows on V_OC well
past 12 ns.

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

## Runs of element_cal

Full runs of the configuration's bench (`signoff sim signoff/element.toml element_cal --corner CORNER`, the
element extracted from build/element.gds, every other cell schematic):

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

The "before" rows are those of the configuration's earlier runs (design note: the residual followed the
correction). The schematic rows were not run again, since neither element.spice nor otacal.spice changed.

With that drawing the settling row was met at tt and ss_cold, and at ff_hot it was 1.5 ns shorter but still over 12 ns. The residual at
ff_hot went the other way, from 0.0409 to 0.0518 % of Q_u. At the settle cycle V_OC is inside 1 mV from 12.3 ns
and flat at the end of phase 2, so the extra residual does not come from the phase-2 tail. The previous drawing, run again alongside through a
scratch copy of signoff/element.toml, read 0.0409 % and 13.88 ns once more, so the rise comes with the wider
drawing. We have not traced it yet, and the committed drawing keeps the old pitch until we have, since both rows
still miss at ff_hot and the cell would grow by 41 %.

## What is left

A wider pitch removes the part of the delay that the layout controls. The rest is element_ctl's drive against
a load that it was not sized for, and at ff_hot p7 closes S7 only 3.8 ns into phase 2. element_ctl could close cd
only after the bottom plates have moved, so that the top-plate swing meets a floating C_CAL plate, or drive the
plate lines harder. Alternatively p7 could come later, which the pole must then be checked against. Both change
cells outside the element and every schematic bench with them. The residual at ff_hot needs its own cause found
before either.

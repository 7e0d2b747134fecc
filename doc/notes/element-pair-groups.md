# Element: which switch groups set the residual's spread over mismatch

residual_mc runs element_cal with the kit's mismatch on every device, and the residual is the difference of two
random elements. To see where that spread comes from we gave element 0 alone a fixed 3 sigma error on one group
of paired devices at a time, as the hold bench does for all of them, and read the residual against a run with no
error.

`python3 tools/mismatch.py --groups FILE` writes the alter lines for every group into one include, each group
under its own multiplier (pair_bottom, pair_ccal and so on, 0 unless set). The pairs are found by their nets as for
the hold bench. element_ctl's plate drivers are named pairs, because the bottom-plate logic is not mirrored gate
for gate. Each run is element_cal at tt on the schematic with the include added to a scratch copy of the deck,
through a scratch configuration (`signoff sim CONFIG xpairs --corner tt --schematic --at pair_GROUP=1`), reltol
1e-3 and ngspice's default charge tolerance as in CI. The p half of each pair gets the lower threshold magnitude
and the higher current factor.

## Results

The run with no error read 0.00268 % of Q_u (pole 0.97422, settled in 7.08 ns). Every run read the pole within
0.00005 of it and the settling time within 0.02 ns.

| Group | Devices | Residual (%, signed) | Change (% of Q_u) |
|---|---|---|---|
| C_F's phase-1 gate | xfpg, xfng | -0.00263 | -0.0053 |
| Sh and its use-mode twin | xshp, xshn, xshup, xshun | +0.00603 | +0.0034 |
| OTA_CAL's inner pairs | fold sinks, cascodes, p current sources, CMFB sense | -0.00061 | -0.0033 |
| S7 | xs7p, xs7n | +0.00422 | +0.0015 |
| OTA_CAL's input pair | xota.xm1, xota.xm2 | +0.00358 | +0.0009 |
| bottom-plate switches | xbph, xbpl, xbnh, xbnl | +0.00188 | -0.0008 |
| C_CAL plate switches (lvt) | xcpv, xcpd, xcpx and their mirrors | +0.00245 | -0.0002 |
| C_F's other switches | reset, use-mode and reset-mode gates | +0.00248 | -0.0002 |
| S6 | xs6p, xs6n | +0.00259 | -0.0001 |
| S4 and S5 | xs4, xs5 | +0.00263 | -0.0001 |
| S3 | xs3p, xs3n | +0.00268 | 0.0000 |
| element_ctl's plate drivers | dhi against dlo, cd against cx | +0.00269 | 0.0000 |

C_F's phase-1 gate, Sh and the OTA's inner pairs are the three that matter, and the first two agree with the fixed
pair runs made on the first cut (-0.0053 and +0.0030 %). S7, which now opens and closes in every calibration
cycle, has come down from +0.0032 to +0.0015 %. The C_CAL plate switches, though their lvt devices have the widest
threshold spread, move the residual by only 0.0002 %, because their charge reaches V_OC while the amplifier
holds it in the hold connection.

Taken as independent, the twelve groups give 0.0074 % at 3 sigma, or 0.0025 % of Q_u at one sigma for one element
and 0.0035 % for the difference of two. The three CI seeds read 0.0004, 0.0032 and 0.0103 % (run of commit
6474694), which fits that spread. The 0.012 % one sigma seen on the first cut is not reached by these groups. The
capacitors were measured on the first cut (C_OS and C_F pairs under 0.0001 %) and were not run again.

## What is left

C_F's phase-1 gate is the largest. It joins C_F's plate fp to the amplifier input through fpm in phase 1 and opens
at the end of it, so a threshold difference between the two sides leaves different packets on the amplifier inputs gn and gp.
We have not yet measured how that packet depends on V_OC, which is what survives the
twin. Any fix changes the drawn element (its size, a dummy half device, or the order in which the gate and the
phase-2 reset switch move) and was not tried here, so the group runs stay open in the pending list.

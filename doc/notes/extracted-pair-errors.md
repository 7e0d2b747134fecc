# Hold and ripple: the fixed pair errors on the extracted element

The hold and ripple benches give every paired switch of the element, OTA_CAL's input pair, calref's switches
and the summing amplifier's input pair a fixed error, 3 sigma of the kit's mismatch apart (note: hold in both
pair signs). The errors are alter lines on device names. Magic's extraction flattens the element and renumbers
its devices (X0, X1, ...), so lines written for the schematic names no longer reach an extracted element. ngspice
reports each such line as an error and still exits 0.

Both benches now run as signoff command benches (`python3 benches/fixed_pairs.py hold` and `... ripple`, with
cell = "element"). For each corner the command:

- writes mismatch_BENCH.inc in the run's folder from the element netlist that signoff supplies
  (`tools/mismatch.py`), schematic or extracted
- writes run.sp: the deck's title, signoff's header, the element netlist, the kit's standard cells, the deck's
  own lines with their includes made absolute and the include of the pair errors pointed at the new file, and
  the header's parameters again before `.end`, so that `--at leak_side=-1` overrides the deck's default as it
  does in a deck bench
- runs ngspice on it in the run's folder, prints the log, fails on a non-zero exit or any "Error:" in the log,
  and prints the figures of `benches/measure.py`

The decks stay plain ngspice decks. ripple.sp now includes the cells of the analog core besides the element, as
rig.inc does for hold, because signoff gives a command the element alone. The sequencer's d_cosim model names
`$ROOT`, which ngspice does not expand, so the command includes a copy of sequencer.spice with the root written
out.

## How the pairs are found

On the schematic, nothing has changed. A rule names a net of the p half and its mirror on the n half, and each
device joined to the first is paired with the device of the same model and size joined in the same way to the
second.

A netlist whose element has no subcircuits below it is taken as extracted. The pairs are first found on the
schematic, and then each schematic device is matched to the extracted devices that have its model, its length
and its nets (gate, bulk, and drain and source in either order). Inner nets keep their names through
extraction with the dot replaced (xota.foldn becomes xota_foldn). The matched devices are the fingers of one
device:

- their widths must add up to the schematic width
- every finger gets the error of the whole device, from the total W L
- the p and n halves keep the signs of the schematic pair

The matcher stops with a message and a non-zero exit when a schematic device of a pair has no extracted match,
when its fingers add up to another width, or when two schematic devices sit on the same nets with the same model
and length (their fingers could not be told apart).

## Counts

| | Schematic | Extracted (build/extracted/element.spice) |
|---|---|---|
| MOSFETs in the element | 95 | 123 (dummies and fingers included) |
| Pairs in the element | 35 | 35 |
| Devices in those pairs | 70 | 84 |
| Alter lines, hold | 168 | 196 |
| Alter lines, ripple | 3,444 | 4,116 |

34 of the extracted pairs are one device a side. OTA_CAL's input pair is drawn as eight 5/0.5 um fingers a side
(X26, X34, X38, X39, X75, X86, X115 and X121 on gp, four of them with drain and source swapped). Each finger gets
+6.59 mV delvto and mulu0 1.00175, the figures of one 40/0.5 um device. calref's six pairs and the summing
amplifier's input pair are not in the element and are still read from their schematics.

`python3 tools/mismatch.py benches/stim` writes the same bytes as before. So does the command for a schematic
element, since signoff's netlist of the schematic element reads as hierarchical.

## The altered parameter moves on the extracted element

An op point of the element at tt (signoff's tt header, the element inside a slice as xe0.xel, control lines
static, leak_side 1) printed the delvto and mulu0 of the two input devices, then applied the element's alter
lines of mismatch_hold.inc and printed them again. The decks were built under build/exp/alter_check from the
includes of `python3 tools/mismatch.py --element build/extracted/element.spice build/exp/alter_check/extracted`
and `python3 tools/mismatch.py build/exp/alter_check/schematic`, and run with `ngspice -b extracted.sp` and
`ngspice -b schematic.sp`.

| Element | Device | delvto before (V) | delvto after (V) | mulu0 before | mulu0 after |
|---|---|---|---|---|---|
| extracted | x26 (gp finger) | 0 | +0.00659 | 1 | 1.00175 |
| extracted | x6 (gn finger) | 0 | -0.00659 | 1 | 0.99825 |
| schematic | xota.xm1 | 0 | +0.00659 | 1 | 1.00175 |
| schematic | xota.xm2 | 0 | -0.00659 | 1 | 0.99825 |

The same op deck with a schematic name in the alter line printed "Error: no such device or model name" and
exited 0, which is why the command reads the log for errors.

## Short hold runs

A copy of hold.sp with 20 cycles of use (`.param hold_end=88` after stim/hold.inc, build/exp/hold_short.sp) was
run at tt, one thread, through scratch copies of signoff/logeven.toml: once as a deck bench
(build/exp/deck_short.toml), and as the command `python3 benches/fixed_pairs.py hold build/exp/hold_short.sp`
(build/exp/cmd_short.toml, and build/exp/cmd_short_ext.toml with the element's layout key). Each was run with
`signoff sim CONFIG hold --corner tt -j 1 --out build/exp/OUT`, with `--at leak_side=-1` or `--at leak_side=0`
where the table says so.

| Run (OUT) | Element | leak_side | voc_last_cal (mV) | voc_hold_end (mV) | droop_mv |
|---|---|---|---|---|---|
| deck bench (deck_short) | schematic | 1 | 159.497 | 159.712 | 0.215 |
| command (cmd_short) | schematic | 1 | 159.497 | 159.712 | 0.215 |
| deck bench (deck_short_n) | schematic | -1 | 164.257 | 164.019 | 0.238 |
| command (cmd_short_n) | schematic | -1 | 164.257 | 164.019 | 0.238 |
| command (cmd_short_ext0) | extracted | 0 | 156.387 | 150.212 | 6.175 |
| command (cmd_short_ext) | extracted | 1 | 144.976 | 138.115 | 6.861 |
| command (cmd_short_ext_n) | extracted | -1 | 167.897 | 162.512 | 5.385 |

On the schematic the command reads every V_OC figure of the deck bench to all printed digits, and its include is
byte for byte the committed one. The extracted element with no pair error (`--at leak_side=0`) already moves
V_OC by 6.2 mV within 20 cycles of use, over the 2 mV of the hold row. The pair errors add 0.7 mV with the p
half leakier and take 0.8 mV off with the n half leakier, so on the extracted element the sign of the pairs still
matters and the p half leakier is still the worse. These are short runs at tt only, not the hold row's figure.

The same short copy with V_OC written out every step (no pair-error include, extracted element, tt,
`signoff sim build/exp/exp.toml xhold20e --corner tt -j 1`) shows where the 6.2 mV goes. V_OC at the end of
phase 2 still climbs about 1 mV a cycle through the last calibration cycles (154.31, 155.36 and 156.39 mV in
cycles 65 to 67, after 64 cycles of calibration), falls to 150.12 mV in the first cycle in use and then stays at
150.21 mV to the last digit for 19 cycles. It is an exit step, not a drift. On the schematic the exit bench
reads 0.33 mV at tt.

The same short deck run as a deck bench on the extracted element (build/exp/deck_short_ext.toml, the layout key
added to deck_short.toml) shows what the schematic names do there. Every alter line of the element failed, and
signoff voided the run on "Error: no such device or model name m.xe0.xel.xbph.xn.msky130_fd_pr__nfet_01v8" and
208 more. Its log reads 156.665 and 150.018 mV, which is the extracted element with matched halves and calref's
and the summing amplifier's errors still applied.

## One cycle of ripple

A copy of ripple.sp cut to one cycle (`.param run_cycles=1`, build/exp/ripple_short.sp) was run at tt as a deck
bench and as the command on the schematic element (build/exp/ripple_short_deck.toml and ripple_short_cmd.toml),
and as the command on the extracted element with its 4,116 alter lines (ripple_short_ext.toml). No log holds an
error. The two schematic runs wrote byte-identical ripple.txt files, so the cells that ripple.sp now includes
change nothing in a deck bench. The figures need the full run, so measure.py stopped on every one of them with
"a sample falls outside the run", and the command exited 1 as it should.

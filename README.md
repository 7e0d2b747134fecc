# Logeven

Logeven is an eight-element, 3-bit, fully differential switched-capacitor feedback DAC with analog background
calibration, at transistor level on SKY130 (sky130A, 1.8 V devices). It drives the first integrator of a
low-oversampling delta-sigma ADC that digitizes inductor current in a buck converter. Seven elements deliver
charge at every sample. The eighth is compared with a shared reference capacitor C_REF and trimmed through its own
small capacitor C_CAL, driven by the element's own OTA_CAL, whose output V_OC is held on C_HOLD. A sequencer
rotates the element under calibration every 128 samples. The technique follows *A Multi-bit Switched Capacitor
DAC with Robust Analog Background Calibration* (Cao and Yan), Sections II and III.

## Specification and results

The element is drawn (`layout/element.py`, picture in `doc/layout.png`), checked and extracted. Two
configurations judge the design. `signoff/element.toml` holds the specification's first row, the settling row and
two crossed-corner rows on the extracted element, which is its only listed cell; the bench takes the cells around
it from its own includes. `signoff/logeven.toml` holds every row on the schematic for now, because the extracted
element still misses rows that the schematic meets (residual at ff_hot, settling). Its hold and ripple benches
write their fixed pair errors from whichever element netlist is simulated. Every element bench launches cal and d
from dclk through a register and buf_2, as the sequencer does (`benches/rig.inc`, subcircuit launch). The rows inl
and agree and our own row model_residual come from the real-number model of the eight elements (`model/`), whose
parameters the model bench measures on the transistors at each corner. Every other figure is from transistors.

Full scale (FS) is code 0 to code 7, 14 Q_u, where the unit charge Q_u = 2 VREF C_DAC is 540 fC.

Every figure below was printed by the whole `.ci/run` on a clean clone of commit e7dea8d with CI's ngspice (run
(j)), which ended SIGNOFF PASS for `signoff/logeven.toml` and SIGNOFF OPEN for `signoff/element.toml`, except the
drawn element's 40 MHz status, which names its note. Every row that runs (h) and (i), on commits 675704c and
47b2563, read is unchanged to the digits shown. element_cal and exit run at ngspice's default chgtol, hold at the
default until eight cycles after the exit and 1e-12 after, dac, ripple, range and startup at chgtol 1e-12.
element_cal, element_step, range and dac take a 1 ns maximum step, hold 2 ns, the other benches 0.5 ns.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| residual | at most 0.03 % of Q_u | 0.0038 | 0.0034 | 0.0049 | schematic, element_cal | met |
| residual (extracted) | at most 0.03 % of Q_u | 0.0160 | 0.0076 | 0.0424 | extracted, element_cal | missed at ff_hot, pending |
| pole | at most 0.98 | 0.9742 | 0.9733 | 0.9753 | schematic, element_cal | met (prediction 0.9730) |
| pole (extracted) | at most 0.98 | 0.9758 | 0.9749 | 0.9768 | extracted, element_cal | met |
| pole at ff, 1.71 V, 105 C (own row, extracted) | at most 0.98 | | | 0.9773 | extracted, element_step | met |
| settle (own row) | at most 12 ns | 6.70 | 6.41 | 6.44 | schematic, element_cal | met |
| settle (extracted) | at most 12 ns | 12.31 | 12.80 | 13.75 | extracted, element_cal | missed, pending |
| settle at ss, 1.71 V, 105 C (own row, extracted) | at most 12 ns | | 14.21 | | extracted, element_step | missed, pending |
| residual_mc (3 seeds, tt) | at most 0.03 % | 0.0260, 0.0125, 0.0016 | | | schematic, element_cal | met |
| hold | at most 2 mV | 0.135 | 0.178 | 0.095 | schematic, hold | met |
| exit_step (own row) | at most 1 mV | 0.217 | 0.014 | 0.208 | schematic, exit | met; 16.2, 17.7 and 15.1 mV under the planted fault |
| range | at least 1.2 % of C_DAC | | 2.93 | | schematic, range | met |
| function_tt, function | at most 0.025 % FS | 0.0112 | 0.0100 | 0.0144 | schematic, dac | met |
| ripple | at most 0.1 % FS | 0.0037 | 0.0370 | 0.0088 | schematic, ripple | met |
| idd | at most 2 mA | 1.761 | | | schematic, dac | met |
| stability_sum, _cm | 60 and 45 deg | 68.6, 58.0 | 70.7, 53.9 | 65.1, 62.6 | schematic, stab_sum | met |
| stability_sum at ff, 1.89 V, -40 C (own rows) | 60 and 45 deg | | | 67.6, 62.3 | schematic, stab_sum | met |
| stability_sum_cm at ss, 1.71 V, 105 C (own row) | 45 deg | | 53.4 | | schematic, stab_sum | met |
| stability_cal, _cm | 60 and 45 deg | 85.0, 92.8 | 62.5, 67.9 | 88.9, 90.2 | schematic, stab_cal | met |
| startup | at most 5 us | 2.05 | 3.05 | 1.2 | schematic, startup | met |
| inl (stretch at most 0.01) | at most 0.025 % FS | 0.0015 | 0.0014 | 0.0020 | model, parameters from the schematic | met, stretch met |
| agree | at most 0.015 % of Q_u | 0.0027 | 0.0043 | 0.0017 | model against schematic, model scenario | met |
| model_residual (own row) | at most 0.03 % of Q_u | 0.0093 | 0.0071 | 0.0126 | model, parameters from the schematic | met; 0.116, 0.118 and 0.095 under the planted fault |
| logic_bench | no failure | 0 | | | sequencer testbench, Icarus | met; 12480 failures under the planted fault |
| flow_violations | none | 0 | | | OpenROAD, sky130hd | met |
| setup_slack, hold_slack (5 % derate) | at least 0 ns | | 1.658 (setup, ss 100 C 1.60 V Liberty) | 0.216 (hold, ff -40 C 1.95 V Liberty) | OpenROAD, sky130hd | met |
| residual_40mhz, pole_40mhz (stretch) | 0.03 % and 0.98 at 40 MHz | 0.0029, 0.9799 | 0.0811, 0.9815 | 0.0172, 0.9804 | schematic, element_cal | printed, gates nothing; missed: the pole at ss_cold and ff_hot, the residual at ss_cold, and the drawn element fails both at tt (note *Element: the drawn element at 40 MHz*) |

With the benches launched from dclk two figures moved by more than a tenth of their limits. residual_mc read
0.0035, 0.0039 and 0.0100 % in the run of commit de3052a, and the 40 MHz residual at ss_cold 0.0055 %. At 40 MHz
dclk comes 7 ns after clk at ss_cold, near the end of an 8 ns phase 1, where the old fixed launch came 3 ns after
clk (note *element_cal: the mode changes launched from dclk*). The other figures that moved (hold, ripple, dac,
exit_step, settle) are in the notes named in `signoff/pending` and in the design review. The 1 ns step in dac
and the 2 ns step in hold moved INL at ff_hot by -0.0019 % FS and the hold figures by up to 0.05 mV, and the
crossed-corner settling on element_step reads 14.21 ns where element_cal read 14.13 ns (note *Simulation cost of
element_cal*, section *Cuts after commit 7328199*).

The crossed corners were run once outside CI (the first cut's shortest benches at ss 1.71 V 105 C, ff 1.89 V
-40 C, ff 1.71 V 105 C, and tt with resistors and capacitors high and low, then element_cal on the extracted element
and ripple on this netlist). The summing amplifier had a second stable state at ff and -40 C, mended, with rows of
its own. Ripple at ss, 1.71 V and 105 C read 0.1197 % FS because the sequencer's reset left the integrator 3.4
units low; with the reset mended it reads 0.0306 % FS, and 0.0649 % FS at ff, 1.71 V, 105 C. The extracted element
settles later at ss, 1.71 V, 105 C than at any locked corner, and its pole is highest at ff, 1.71 V, 105 C, so both
cases are rows of `signoff/element.toml`. Its residual at those corners reads 0.0199 and 0.0263 %, under ff_hot's.

The last line of `signoff run` decides: only SIGNOFF PASS is signed off. Everything not met stands in
`signoff/pending`, which `make test` prints.

## Model

`model/elements.sv` is a real-number model of the eight elements, written as the loop's equations: an element
delivers (1 + e - k V_OC) unit charges, V_OC moves towards its end value with the pole each calibration cycle and
falls short of it by the settling fraction and OTA_CAL's finite-gain floor, offset by the element's switch
packets, and in use it steps by the exit step and droops. The model bench (`benches/model.py`, a signoff command
on the element netlist that is simulated) measures each of these at its corner on the transistors, in one
two-element scenario and four short fixed pair runs, and then runs the model in Icarus: 100 seeds of start-up
through the sequencer with C_DAC errors of sigma 0.33 % (`model/startup_tb.sv`, which also checks ready after
exactly 8192 cycles, the one-hot cal and the code spread every cycle of the round after it), and the scenario
again (`model/scenario_tb.sv`) for the agreement. The parameters, how each is read and what the model leaves out
are in the note *Model: the parameters and the scenario*. The planted fault `otacal_half_bias` (the bias block's
OTA_CAL sinks drawn 1 um wide) fails the row model_residual. The datasheet is `doc/datasheet.md`; `make plots`
remakes its plots from the run folders of `signoff run signoff/logeven.toml` and needs matplotlib, which CI does
not install because CI makes no plots.

## Block diagram

```
            clk ─► clkgen ─► p1, p1e, p2 (and complements), p7, dclk
                                  │
 din[6:0] ─► sequencer (RTL, d_cosim) ─► cal[7:0], d[7:0] ─► element_ctl x8
                                                                  │ switch drives
    vrefp, vrefn ─┬──────────────────────────────► element x8 (OTA_CAL, C_HOLD, C_OS, C_F, switches)
                  │                                 │ element_caps x8 (C_DAC, C_CAL)
                  │          calibration bus ◄──────┤ (S4, S5: element under calibration)
                  │          calref (C_REF, S8)     │
                  │                                 ▼ DAC bus (S3: elements in use)
    ibias ─► bias ─► vcm, amplifier currents   sumamp (S1, S2, C_INT, SC CMFB) ─► outp, outn
                                                     ▲
                                                sump, sumn
```

| Cell | File | Contents |
|---|---|---|
| element | spice/element.spice, spice/otacal.spice, layout/element.py (drawn) | OTA_CAL (PMOS-input folded cascode, triode-replica CM), C_HOLD 1 pF, C_OS 0.5 pF, C_F 0.2 pF, every switch of one element |
| element_ctl | spice/element_ctl.spice | switch logic with break-before-make mode changes; S7 follows p7 in calibration and leaves it through a latch that holds in phase 1 |
| element_caps | spice/element_caps.spice | C_DAC 300 fF and C_CAL 27 fF per side; `err` builds C_DAC high |
| calref | spice/calref.spice | C_REF 300 fF per side, its bottom-plate switches, S8 and the calibration bus |
| sumamp | spice/sumamp.spice | summing integrator, C_INT 3 pF per side, S1 and S2 |
| bias | spice/bias.spice | mirrors from the 10 uA bench current, vcm |
| clkgen | spice/clkgen.spice | non-overlapping phases, p7 (phase 1, and phase 2 after about 4.4 ns) and dclk |
| (top) | spice/dac_core.spice, spice/logeven.spice, spice/sequencer.spice | analog top level, IP top level, d_cosim wrapper of rtl/sequencer.sv |

The IP's ports:

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | 20 MHz sample clock, 50% duty; phase 1 follows its rising edge |
| rst_n | in | active-low reset; clears the sequencer, every C_HOLD and C_INT |
| din[6:0] | in | thermometer code, launched from clk's rising edge |
| vrefp, vrefn | in | 1.35 V and 0.45 V references |
| ibias | in | 10 uA bench current |
| sump, sumn | inout | virtual grounds of the summing integrator |
| outp, outn | out | integrator outputs, common mode 0.9 V |
| ready | out | high after eight full rounds of calibration |

## Set-up

On a fresh machine with the tools below, from a clone with the specification's `shared` folder beside it:

```
make sim      # main job: the whole circuit (dac bench) at tt through signoff, prints its figures
bash .ci/run  # installs the Python packages, builds, runs `make test` (signoff run, then the tests)
```

Required tools: ngspice 45 with d_cosim and Icarus support, Icarus Verilog, Magic, OpenROAD with Yosys and KLayout and
the OpenROAD flow scripts under `$FLOW_HOME` (platform sky130hd), Python 3 with NumPy, pytest and the
klayout module (installed by `.ci/run`), the SKY130 PDK under `$PDK_ROOT`, and **signoff**, the project's sign-off command. signoff runs every
bench at the specification's corners and holds each figure to its limit; its last line is the verdict, and only
SIGNOFF PASS is signed off.

`make` builds the sequencer for d_cosim, the bench stimulus files, the fixed pair errors and the element's GDS
(`build/element.gds`, drawn by `layout/element.py` with the kit's Magic generators). `make gmid` rewrites the gm/ID tables in
`doc/gmid/`, and `make convergence` runs element_cal at tt with reltol 1e-6 and trtol 1.

CI runs every bench of `signoff/logeven.toml` at tt, ss_cold and ff_hot, the three mismatch seeds, the 40 MHz
stretch point, the crossed-corner stability rows and the exit bench with its planted fault (S7 past its exit
latch), the sequencer's testbench in Icarus (`benches/sequencer_tb.sv` through `benches/logic.py`) with its planted
fault (the elements above the one under calibration take din[j] in place of din[j-1]), the sequencer's OpenROAD
flow (`flow/run.py`), the model bench at the three corners with its planted fault (OTA_CAL's bias sinks at half
width), and beside it `signoff/element.toml`: DRC, LVS and extraction of the drawn element, element_cal on the
extracted element at the three corners, element_step (the first 204 cycles of element_cal, for the pole and the
settling) at the two crossed corners, and the planted layout fault. The tests run
beside the two configurations. Every transient runs at reltol 1e-3 with KLU. dac, ripple, range and startup run at
chgtol 1e-12. element_cal and exit run at ngspice's default, because they read held charge across an exit from
calibration, and hold runs the default until eight cycles after the exit and 1e-12 for the rest of the hold. The
checks of these settings against tighter runs are in the note *Simulation cost of element_cal*. hold and ripple
run through `benches/fixed_pairs.py`, which writes their fixed pair errors from the element netlist that signoff
simulates and then runs the deck.

### Cost of CI

`.ci/run` prints its own time. CI runs the stock ngspice, and its cost is counted in units of one run of the landed
element_cal deck (commit 4046f06) alone at tt with that build on the same machine. Run (h), on commit 675704c, took
2819 s on an 8-core machine whose `ngspice` on PATH is a single build with no wrapper. The unit took 712 s there
alone just before the run, so the run is 3.96 units, against the 3.5 aimed at (`signoff/pending`,
simulation_cost). Run (g), on commit 7328199, took 2256 s against a unit of 550 s on another machine, 4.1 units.
Run (i), on commit 47b2563 with the logic bench and the flow added, took 3207 s; the unit took 766 s right after
it, so 4.19 units. The machine's speed moved by 15 % within an hour, so these figures carry that much noise.
Run (j), on commit e7dea8d with the model bench and its fault added, took 2287 s on a machine where the unit
took 474 s right after it, so 4.83 units, over the 4.3 allowed with the model in. Its spec phase took 1882 s,
and the faults ran after it for 402 s. signoff runs a fault's rows at two corners at a time, so the model's
fault costs two model runs in a row at the end of CI, about 200 s each. The model bench alone took 186 s at tt,
against 413 s for the current element_cal deck and 474 s for the unit on the same machine. Run (k), on commit
b2fa562 (documents and a comment change after run (j)), took 2012 s against a unit of 433 s right after it, 4.65
units, and read every figure of run (j) again. Run (l), on commit d974355 (a shared grouping of the element's
pairs and one unit-step formula), took 2419 s against a unit of 545 s right after it, 4.44 units. Run (m), on
commit 6acddbd (documents), took 6265 s against a unit of 1189 s right after it, 5.27 units, on a day when the
machine ran about 2.4 times slower; that is 87 % of CI's 120 minutes. Both read every figure of run (j) again.

| Run | Runs in CI | CPU a run in run (h) (units) | Wall time a run in run (h) (min) |
|---|---|---|---|
| dac | 3 | 1.54 (tt), 1.59 (ss_cold), 1.85 (ff_hot) | 27 to 32 |
| ripple | 3 | 1.18 to 1.22 | 22 |
| hold | 3 | 0.65 to 0.80 | 10 to 15 |
| element_cal, corners | 3 | 1.02 to 1.10 | 14 to 17 |
| element_cal, 40 MHz | 3 | 0.92 to 1.01 | 11 to 14 |
| element_cal, mismatch seeds | 3 | 1.06 to 1.10 | 12 to 13 |
| range | 1 | 0.74 | 8 |
| startup | 3 | 0.13 to 0.15 | 1 |
| exit, and under its planted fault | 3 and 3 | 0.07 | under 1 |
| stab_cal, stab_sum and the crossed stab_sum rows | 3, 3 and 2 | under 0.01 | under 0.1 |
| element_cal, extracted, corners | 3 | 1.73 to 1.77 | 31 |
| element_step, extracted, crossed corners | 2 | 0.76, 0.79 | 15 |
| DRC, LVS, extraction, layout fault | 4 | under 0.05 | 0.5 |
| logic (sequencer testbench in Icarus), and under its planted fault | 1 and 1 | under 0.01 | under 0.1 |
| flow (OpenROAD on sky130hd, two threads) | 1 | 0.16 (113 s of CPU time, alone) | 1.5 alone |
| the tests (twin at tt and slow-hot) | 1 | 0.34 | 7 |
| model, and under its planted fault (run (j)) | 3 and 3 | 0.39 alone (186 s against the 474 s unit) | 3.5 to 3.9 |

The CPU column shares each second of a run's wall time among the runs alive then (8 cores over the number of
runs, at most 1), from the start and end times of the run folders, against the 712 s unit. It therefore includes
the slowdown of a loaded machine, about a quarter over a run alone. The runs add up to 28.6 units, so on 8 cores
the whole run cannot take less than about 3.6 units. In run (h) the first 30 minutes carried 11 to 14 runs; the
last 6 minutes ran only two mismatch seeds and range, which the lock's row order starts last.

## Folders

| Folder | Contents |
|---|---|
| model/ | real-number SystemVerilog model of the eight elements, its two testbenches and the Icarus runner |
| spice/ | one block a file |
| rtl/ | sequencer |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and the script that runs it and reads its reports |
| layout/ | the element's layout script |
| benches/ | ngspice decks, the shared rig, stimulus files (generated by tools/stimulus.py), measure.py and fixed_pairs.py, the sequencer's testbench and its command (logic.py) |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tests of the measurement code, the pair errors and the logic and flow commands; cases/ holds their inputs, faults/ the planted faults |
| tools/ | gm/ID sweep, stimulus generator, fixed pair errors read from the netlists, layout picture, datasheet plots |
| doc/ | datasheet and its plots, design review, notes on each design failure, gm/ID tables, layout picture |

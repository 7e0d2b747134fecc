# Logeven

Logeven is an eight-element, 3-bit, fully differential switched-capacitor feedback DAC with analog background
calibration, at transistor level on SKY130 (sky130A, 1.8 V devices). It drives the first integrator of a
low-oversampling delta-sigma ADC that digitizes inductor current in a buck converter. Seven elements deliver
charge at every sample. The eighth is compared with a shared reference capacitor C_REF and trimmed through its own
small capacitor C_CAL, driven by the element's own OTA_CAL, whose output V_OC is held on C_HOLD. A sequencer
rotates the element under calibration every 128 samples. The technique follows *A Multi-bit Switched Capacitor
DAC with Robust Analog Background Calibration* (Cao and Yan), Sections II and III.

## Specification and results

Figures are from the schematic (transistors, no layout yet); nothing here comes from a model or an extracted
layout. Every figure in the table but the hold rows was printed by the `signoff run` of a whole `.ci/run` on a
clean clone, at reltol 1e-3 with KLU: the run of commit ea7a428 and the run of commit 51b71d8, whose netlists
differ from it only in comments; both read the same residual_mc figures. The two hold rows are from `signoff sim`
runs of the hold bench at each corner with the netlists of commit 740cff2 and extra measures in the deck (design
note: the fixed pair errors in both signs).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| residual | at most 0.03 % of Q_u | 0.0142 | 0.0147 | 0.0190 | element_cal | met |
| pole | at most 0.98 | 0.9737 | 0.9726 | 0.9748 | element_cal | met (prediction 1 - C_CAL/C_HOLD = 0.9730) |
| residual_mc (3 seeds, tt) | at most 0.03 % | 0.0320, 0.0162, 0.0219 | | | element_cal | missed by seed 1, pending |
| hold | at most 2 mV | 0.447 | 1.650 | 1.759 | hold | met, paired switches and input pairs 3 sigma apart, the p half leakier |
| hold_n_leaky | at most 2 mV | 0.231 | 1.257 | 1.049 | hold | met, the same pairs with the n half leakier |
| range | at least 1.2 % of C_DAC | | 2.92 | | range | met (elements built 3% high and low, so 2.92 is a lower bound) |
| function_tt | at most 0.025 % FS | 0.0108 | | | dac | met |
| function | at most 0.025 % FS | 0.0108 | 0.0070 | 0.0146 | dac | met |
| ripple | at most 0.1 % FS | 0.0049 | 0.045 | 0.0021 | ripple | met (edges 1 ns before S1 and S8 open, and before S2 opens; pairs 3 sigma apart); ss_cold and ff_hot were run while the pair errors dropped the kit's corner shift |
| idd | at most 2 mA | 1.735 | | | dac | met (held at tt) |
| stability_cal | at least 60 deg | 85.0 | 62.5 | 88.9 | stab_cal | met |
| stability_cal_cm | at least 45 deg | 92.8 | 67.9 | 90.2 | stab_cal | met |
| stability_sum | at least 60 deg | 64.8 | 66.2 | 61.9 | stab_sum | met |
| stability_sum_cm | at least 45 deg | 56.0 | 51.1 | 60.3 | stab_sum | met |
| startup | at most 5 us | 1.65 | 2.75 | 1.15 | startup | met |
| inl, agree | model | | | | model | not built yet, pending |
| logic_bench, flow_violations, setup_slack, hold_slack | sequencer bench and flow | | | | logic, flow | not built yet, pending |
| residual_40mhz (stretch) | 0.03 % at 40 MHz | 0.137 | 0.172 | 0.148 | element_cal | missed; printed by signoff, gates nothing |
| pole_40mhz (stretch) | 0.98 at 40 MHz | 0.9741 | 0.9729 | 0.9746 | element_cal | met; printed, gates nothing |

The last line of `signoff run` decides: only SIGNOFF PASS is signed off. Everything not met stands in
`signoff/pending`, which `make test` prints.

## Block diagram

```
            clk ─► clkgen ─► p1, p1e, p2 (and complements), dclk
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
| element | spice/element.spice, spice/otacal.spice | OTA_CAL (PMOS-input folded cascode, triode-replica CM), C_HOLD 1 pF, C_OS 0.5 pF, C_F 0.2 pF, every switch of one element |
| element_ctl | spice/element_ctl.spice | switch logic with break-before-make mode changes |
| element_caps | spice/element_caps.spice | C_DAC 300 fF and C_CAL 27 fF per side; `err` builds C_DAC high |
| calref | spice/calref.spice | C_REF 300 fF per side, its bottom-plate switches, S8 and the calibration bus |
| sumamp | spice/sumamp.spice | summing integrator, C_INT 3 pF per side, S1 and S2 |
| bias | spice/bias.spice | mirrors from the 10 uA bench current, vcm |
| clkgen | spice/clkgen.spice | non-overlapping phases and dclk |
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

Required tools: ngspice 45 with d_cosim and Icarus support, Icarus Verilog, Python 3 with NumPy and pytest (installed by
`.ci/run`), the SKY130 PDK under `$PDK_ROOT`, and **signoff**, the project's sign-off command. signoff runs every
bench at the specification's corners and holds each figure to its limit; its last line is the verdict, and only
SIGNOFF PASS is signed off.

`make` builds the sequencer for d_cosim and the bench stimulus files. `make gmid` rewrites the gm/ID tables in
`doc/gmid/`, and `make convergence` runs element_cal at tt with reltol 1e-6 and trtol 1.

CI runs every bench at tt, ss_cold and ff_hot, the three mismatch seeds, the 40 MHz stretch point and the hold
bench with the pairs reversed: 31 runs. A hold run takes about 30 CPU-minutes.
A whole `.ci/run` on a clean clone took about 62 minutes on the 8-core machine of this project, of which
`signoff run` took 3541 s; the three dac runs, about 40 minutes each, set its length. That is inside the
120-minute limit but twice the 30 minutes we aim at. Cutting it (fewer devices in the whole-circuit benches, a
shorter hold run) is the next step.

## Folders

| Folder | Contents |
|---|---|
| spice/ | one block a file |
| rtl/ | sequencer |
| benches/ | ngspice decks, the shared rig, stimulus files (generated by tools/stimulus.py) and measure.py |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tests of the measurement code and the pair errors; cases/ holds their inputs |
| tools/ | gm/ID sweep, stimulus generator, fixed pair errors read from the netlists |
| doc/ | design review, notes on each design failure, gm/ID tables |

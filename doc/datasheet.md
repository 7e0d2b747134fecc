# Logeven datasheet

Logeven is the feedback DAC of the first integrator of a low-oversampling delta-sigma ADC, on SKY130 with 1.8 V
devices. It is fully differential, with eight unit elements driven by a seven-bit thermometer code (3 bits).
Seven elements deliver charge into the summing integrator at every sample. The eighth is compared with a shared
reference capacitor C_REF and trimmed through its own C_CAL, about 0.09 C_DAC, whose plate is driven by the
element's held voltage V_OC. A sequencer gives each element a 128-cycle calibration slot in turn, spreads the
code over the other seven and raises ready after eight rounds. The calibration runs in the background and never
stops. The technique follows *A Multi-bit Switched Capacitor DAC with Robust Analog Background Calibration*
(Cao and Yan), Sections II and III.

## Block diagram

```
            clk ─► clkgen ─► p1, p1e, p2 (and complements), p7, dclk
                                  │
 din[6:0] ─► sequencer ─► cal[7:0], d[7:0] ─► element_ctl x8
                                                   │ switch drives
    vrefp, vrefn ─┬───────────────────────────► element x8 (OTA_CAL, C_HOLD, C_OS, C_F, switches)
                  │                              │ element_caps x8 (C_DAC, C_CAL)
                  │       calibration bus ◄──────┤ (S4, S5: element under calibration)
                  │       calref (C_REF, S8)     │
                  │                              ▼ DAC bus (S3: elements in use)
    ibias ─► bias ─► vcm, amplifier currents   sumamp (S1, S2, C_INT, SC CMFB) ─► outp, outn
```

| Block | Contents |
|---|---|
| element | OTA_CAL (PMOS-input folded cascode with triode-replica common mode), C_HOLD 1 pF, C_OS 0.5 pF, C_F 0.2 pF and every switch of one element; drawn, about 290 x 88 um |
| element_caps | C_DAC 300 fF and C_CAL 27 fF a side |
| element_ctl | break-before-make switch logic of one element |
| calref | C_REF 300 fF a side, its bottom-plate switches and S8 |
| sumamp | summing integrator, fully differential folded cascode with SC CMFB, C_INT 3 pF a side |
| bias | mirrors from the 10 uA bench current, vcm |
| clkgen | non-overlapping phases and dclk |
| sequencer | slot counter, code spread and ready (rtl/sequencer.sv) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| clk | in | sample clock, 20 MHz, 50 % duty; phase 1 follows its rising edge |
| rst_n | in | active low; clears the sequencer, every C_HOLD and C_INT |
| din[6:0] | in | thermometer code, changing just after clk rises |
| vrefp, vrefn | in | 1.35 V and 0.45 V, through the source's impedance (benches use 50 ohm) |
| ibias | in | 10 uA bias current |
| sump, sumn | inout | virtual grounds of the summing integrator |
| outp, outn | out | integrator outputs, common mode 0.9 V, load 1 pF each |
| ready | out | high from the end of the eighth calibration round on |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.80 | 1.89 | V |
| Temperature | -40 | 27 | 105 | C |
| Sample clock | | 20 | | MHz |
| vrefp - vrefn (VREF) | | 0.9 | | V |
| Bias current | | 10 | | uA |
| Unit charge Q_u = 2 VREF C_DAC | | 540 | | fC |
| Full scale (code 0 to code 7) | | 14 | | Q_u |

The corners behind every figure are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.89 V, 105 C, resistors and capacitors low). Rows that bind elsewhere also run at ss,
1.71 V, 105 C and at ff, 1.89 V, -40 C.

## Calibration

Each element delivers q = 2 VREF C_DAC (1 + e) - V_OC C_CAL for d = +1, and the negative for d = -1, where e is
its capacitor's error. In its slot the element's top plates join the calibration bus against C_REF driven with
the opposite data, and OTA_CAL integrates the difference charge on C_HOLD. V_OC converges geometrically with the
per-sample pole p = 1 - C_CAL / C_HOLD at full settling (0.973), measured at 0.973 to 0.976 on the transistors.
After n cycles an element keeps p^n of its starting error plus a floor, which on the schematic is 0.3 to 0.5 %
of its correction (0.003 to 0.005 % of Q_u for an element 1 % off). 2 mV of V_OC moves an element by 0.01 % of
Q_u, and the correction range is at least 2.9 % of C_DAC at ss_cold.

A slot is 128 samples, so one slot takes an element from its reset value to within p^128 (about 3 %) of its
correction, and the eight rounds before ready leave under 1e-11 of each element's starting error. ready rises
on the 8193rd dclk after rst_n is released, after 8192 calibration cycles (409.6 us at 20 MHz), and stays high.
Out of its slot an element holds V_OC for seven slots (44.8 us at 20 MHz), and the hold row bounds the drift
over 51.2 us.

## Timing

| Parameter | Value | Note |
|---|---|---|
| clk | 50 ns period, 50 % duty | the benches feed it through 50 ohm with 0.2 ns edges |
| dclk | from phase 1's rising edge, about 3 ns after clk at tt and up to 7 ns at ss_cold | every sequencer register changes on it |
| din | stable from 0.5 ns after clk rises until clk rises again | the input latch is open while clk is low and holds the code while clk is high |
| cal, d, ready | settled within 4 ns of dclk | the flow's output budget, so element_ctl keeps the rest of phase 1 for a mode change |
| rst_n | asynchronous, active low, held at least 4 clk cycles | no synchroniser; a release near a dclk edge can start some counter bits one cycle late |
| ready | 8193rd dclk after rst_n is released | after exactly eight rounds of eight 128-cycle slots; held until the next reset |

The sequencer's flow (OpenROAD, sky130hd) times din against clk through the input latch and the outputs
against dclk, with a 5 % derate at its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners.
A mode change has all of phase 1 before phase 1e ends, about 20 ns at 20 MHz.

## Specification

Every figure below is from the whole CI run (`.ci/run` on a clean clone) of commit e7dea8d with the machine's
stock ngspice, run (j), except where a row says otherwise. "Schematic" means transistors with the element as
its schematic, "extracted" the drawn element's extraction with the other blocks as schematics, and "model" the
real-number model with its parameters measured by the model bench on the schematic at that corner. Min and max
are over tt, ss_cold and ff_hot; typ is tt.

| Row | Conditions | Min | Typ | Max | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Residual charge error, element built 1 % high, 256 calibration cycles (% of Q_u) | every corner | 0.0034 | 0.0038 | 0.0049 | at most 0.03 | schematic | met |
| the same | every corner | 0.0076 | 0.0160 | 0.0424 | at most 0.03 | extracted | not met at ff_hot (0.0424) |
| Per-sample pole | every corner | 0.9733 | 0.9742 | 0.9753 | at most 0.98 | schematic | met |
| the same | every corner | 0.9749 | 0.9758 | 0.9768 | at most 0.98 | extracted | met |
| Held control-voltage shift over 51.2 us (mV) | every corner, 3 sigma pair errors | 0.095 | 0.135 | 0.178 | at most 2 | schematic | met |
| Correction range (% of C_DAC) | ss, 1.71 V, -40 C | | | 2.93 | at least 1.2 | schematic | met |
| Charge error under 100 mVpp, 1 MHz supply square wave (% FS) | every corner | 0.0037 | 0.0037 | 0.0370 | at most 0.1 | schematic | met |
| INL after start-up, worst of 100 seeds (% FS) | every corner | 0.0014 | 0.0015 | 0.0020 | at most 0.025 (stretch 0.01) | model | met, stretch met |
| Supply current (mA) | tt, converting and calibrating | | 1.761 | | at most 2 | schematic | met |
| Model against transistors, residual (% of Q_u) | every corner, converged two-element scenario | 0.0017 | 0.0027 | 0.0043 | at most 0.015 | model and schematic | met |
| INL of the whole circuit with the sequencer, element 0 1 % high (% FS) | tt alone, and every corner | 0.0100 | 0.0112 | 0.0144 | at most 0.025 | schematic | met |
| Worst element's residual after start-up, 100 seeds (% of Q_u) | every corner | 0.0071 | 0.0093 | 0.0126 | at most 0.03 (our own row) | model | met |
| Residual with mismatch, three seeds (% of Q_u) | tt | 0.0016 | 0.0125 | 0.0260 | at most 0.03 | schematic | met |
| Residual at 40 MHz (% of Q_u, stretch) | every corner | 0.0029 | 0.0029 | 0.0811 | at most 0.03 | schematic | not met at ss_cold (0.0811), and the drawn element fails it at tt; gates nothing |
| Pole at 40 MHz (stretch) | every corner | 0.9799 | 0.9799 | 0.9815 | at most 0.98 | schematic | not met at ss_cold and ff_hot, and the drawn element fails it at tt; gates nothing |
| V_OC settling in phase 2 (ns) | every corner | 6.41 | 6.70 | 6.70 | at most 12 (our own row) | schematic | met |
| the same | every corner | 12.31 | 12.31 | 13.75 | at most 12 | extracted | not met |
| Exit step of V_OC (mV) | every corner | 0.014 | 0.217 | 0.217 | at most 1 (our own row) | schematic | met |
| Start-up, supply at 95 % to every common mode within 10 mV (us) | every corner | 1.2 | 2.05 | 3.05 | at most 5 | schematic | met |
| OTA_CAL phase margin, differential and common mode (deg) | every corner | 62.5, 67.9 | 85.0, 92.8 | | at least 60 and 45 | stab_cal's copy of the networks | met |
| Summing integrator phase margin, differential and common mode (deg) | every corner | 65.1, 53.9 | 68.6, 58.0 | | at least 60 and 45 | schematic | met |
| Sequencer testbench failures | Icarus | | 0 | | none | RTL | met |
| Routing and antenna violations | OpenROAD, sky130hd | | 0 | | none | routed layout | met |
| Setup slack at the slow Liberty corner, hold slack at the fast (ns) | 5 % derate | | 1.658, 0.216 | | at least 0 | routed layout | met |

The extracted rows come from `signoff/element.toml` in the same run, with the drawn element alone extracted. At
ss, 1.71 V and 105 C the extracted element settles in 14.21 ns, and at ff, 1.71 V and 105 C its pole is 0.9773.
The drawn element misses the residual at ff_hot and the settling row because its OTA_CAL has an effective gain
near 100 where the schematic's is near 600, and its control lines carry about 50 fF of wiring. Both are taken up
with the redrawn element. The crossed corners of the summing integrator (ff, 1.89 V, -40 C and ss, 1.71 V,
105 C) read 67.6 and 62.3 deg and 53.4 deg (common mode).
The drawn element's status in the two 40 MHz rows comes from one run of element_cal in `signoff/element.toml` at
tt with a 25 ns clock, outside CI, on the circuits of commit d974355.

The planted faults of the run were all caught: S7 taken past its exit latch (exit step 15.1 to 17.7 mV), the
elements above the calibrating one taking din[j] (12480 testbench failures), OTA_CAL's bias sinks drawn at half
width (worst residual after start-up 0.095 to 0.118 % of Q_u) and a missing via in the drawn element.

No noise figure is given. ngspice's devices are silent in transient, and the kT/C and amplifier noise of this
clocked circuit has not been estimated with .noise.

## Plots

The plots were made by `tools/datasheet_plots.py` (`make plots`) from the run folders of run (j), and the
layout picture by `tools/layout_png.py` from the GDS that `make` draws.

| Plot | Content |
|---|---|
| ![](plots/residual_cycle.png) | residual of element 0 (1 % high) against calibration cycle in the model scenario, at each corner; the floor after 100 cycles is p^100 of the start plus the loop's shortfall |
| ![](plots/inl_histogram.png) | INL after start-up over the 100 seeds, model |
| ![](plots/hold.png) | V_OC from the last calibration cycle through 51.2 us in use, with 3 sigma pair errors, schematic |
| ![](plots/ripple.png) | charge error of each measured cycle under the supply square wave, against a clean copy, two phases of the wave, schematic |
| ![](layout.png) | the drawn element, 290.6 x 87.5 um |

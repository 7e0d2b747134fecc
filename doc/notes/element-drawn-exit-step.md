# Element: the drawn element's exit step

On leaving calibration S6 closes, S7 opens, S4 and S5 open and S3 closes, and mu rises in the next phase 2. S7
reaches its gate through the k7 latch, which passes s6b while p1 is low and holds it while p1 is high. A cal change
inside phase 1 therefore opens S7 at the end of that phase 1, after C_OS has been refreshed. A cal change while p1
is still low goes straight through, and S7 opens before phase 1 starts. The hold and element_cal benches launch cal
3 ns after clk, and at tt p1 rises 3.6 to 3.7 ns after clk, so they take the second path. Once S7 is open, C_OS
keeps the charge it has at that moment, and V_OC in use follows from it and from C_HOLD.

In the 20-cycle hold deck at tt with no pair errors, the extracted element's V_OC falls from 156.39 mV at the end
of the last calibration cycle (67) to 150.12 mV in the first cycle in use and then holds 150.21 mV. The schematic
goes from 161.92 to 161.75 mV.

## Cause

On the extracted element S7 opens 0.62 ns later than on the schematic, and it now opens during p1's rising edge
instead of before it. The charge comes in while S7 is turning off, not through a coupling capacitance.

The S7 path runs through three lines of the drawn element. Each carries more wiring than element_ctl was sized for
(s6b 52 fF against 30 fF, s7b 32 fF against 15 fF, s7 34 fF against 30 fF), and each edge adds to the delay. Times
are from clk of cycle 68, at half the supply, tt:

| Edge | Schematic (ns) | Extracted (ns) |
|---|---|---|
| cal0 falls | 3.10 | 3.10 |
| s6 rises | 3.16 | 3.23 |
| s6b falls | 3.18 | 3.44 |
| k7 falls | 3.24 | 3.53 |
| s7b rises | 3.30 | 3.76 |
| s7 falls | 3.33 | 3.95 |
| p1 rises | 3.64 | 3.71 |

At p1's rising edge the C_CAL plates go to vcm and the bottom plates and C_REF switch, while S4 and S5 are still
closed. The calibration input takes the top-plate swing. On the extracted element xp falls by 105 mV and xn rises
by 84 mV between 3.7 and 4.0 ns, while s7 falls from 1.7 to 0.5 V. The swing drives sp and sn through the half-open
S7, and C_OS's differential voltage moves by -6.2 mV (about 3.1 fC on 0.5 pF). Most of it lands on the p half (-5.3 mV,
with +1.0 mV on the n half), which fits xp swinging down, where S7's nMOS conducts longer. When S7 is fully off
at 4.1 ns, C_OS holds the error. Phase 1 then settles with s floating, and when Sh joins h to s in phase 2 the
amplifier input returns to its trip point and s takes the error with it. V_OC moves with s, since C_HOLD's charge
is almost unchanged. On the schematic S7 is off 0.3 ns before p1 rises and the same swing reaches only the
calibration input.

The step splits as V_OC = (V_OC - h) + V_COS - g, where V_OC - h is C_HOLD's voltage, V_COS is C_OS's differential
voltage (s + g, because each C_OS joins one half's s to the other half's gate) and g is the differential amplifier
input. Changes in mV at tt, from the end of cycle 67 (0.95 T) to the marks in cycle 68:

| Run | Part | To 3.6 ns | 3.6 to 4.2 ns (p1 rises) | 4.2 to 28 ns | 28 to 47.5 ns (phase 2, mu rises) | Total |
|---|---|---|---|---|---|---|
| schematic | V_OC | -14.04 | +11.92 | +1.59 | +0.36 | -0.17 |
| schematic | C_HOLD | -0.01 | +0.03 | 0.00 | -0.12 | -0.09 |
| schematic | C_OS | +0.12 | +0.03 | -0.02 | -0.23 | -0.11 |
| extracted | V_OC | +0.79 | +0.08 | +16.06 | -23.18 | -6.26 |
| extracted | C_HOLD | +0.12 | +0.13 | +0.15 | -0.15 | +0.25 |
| extracted | C_OS | -0.28 | -6.24 | -0.33 | +0.19 | -6.66 |

The amplifier input adds +0.04 mV (schematic) and +0.20 mV (extracted) as -g. mu's edge in the first phase 2 in use
and Sh's join move C_HOLD and C_OS by 0.25 mV or less on either element.

## Coupling capacitances

The extracted netlist (`signoff extract build/exp/exp.toml element`, identical to the older copy in main's
build/exp/element_extracted.spice) has no large coupling from the lines that switch at the exit to the held nodes,
and the drawing is mirrored, so each coupling is the same to within a few aF on both halves. Largest values, per
half:

| Line | Node | C (aF) | Charge for a full swing (fC) |
|---|---|---|---|
| mu | h | 264 | 0.48 |
| mub | h | 72 | 0.13 |
| mu, mub | s | 68, 63 | 0.12, 0.11 |
| mu, mub | g | 56, 59 | 0.10, 0.11 |
| s7, s7b | s | 65, 62 | 0.12, 0.11 |
| s7b | fp | 308 | 0.55 |
| s45, s45b | xp | 326, 307 | 0.59, 0.55 |
| s6, s6b | xp | 84, 76 | 0.15, 0.14 |
| s3, s3b | s, h, g | 0 | 0 |

A full 1.8 V swing on mu puts 0.48 fC on h, about 0.5 mV on C_HOLD, and the s7 and s7b pair put nearly opposite
charges on s. Both are common mode. The differential step needs about 6.3 fC on C_HOLD or 3.1 fC on C_OS, so
coupling does not explain it. What the drawing changes is the load on the lines themselves, and with it their
timing.

## Runs and scratch trials

The hold deck rows run the 20-cycle hold deck with the inner nodes saved, which leaves its figures as they were.
Each trial below them changes one thing, in a scratch copy of the stimulus or of element_ctl, and none is
committed. The step is V_OC in the first cycle in use less V_OC in the last calibration cycle, both at 0.95 T. Its
parts are the changes of C_HOLD's voltage, of C_OS's differential voltage and of -g over the same cycles, as in the
cause section. They add up to the step within 0.05 mV, the rest being the difference between h and s at the end of
the last calibration phase 2. The last column gives the time from p1's rising edge to s7's fall, at half the supply
(negative when S7 opens first). Where cal changes after p1 has risen, the latch holds it and S7 opens with p7 at
the end of phase 1.

| Run | Element | Corner | Last cal (mV) | First in use (mV) | Step (mV) | C_HOLD (mV) | C_OS (mV) | -g (mV) | S7 opens (ns from p1) |
|---|---|---|---|---|---|---|---|---|---|
| hold deck | schematic | tt | 161.92 | 161.75 | -0.17 | -0.09 | -0.11 | +0.04 | -0.31 |
| hold deck | extracted | tt | 156.39 | 150.12 | -6.26 | +0.25 | -6.66 | +0.20 | +0.24 |
| hold deck | extracted | ss_cold | 152.89 | 153.11 | +0.22 | +0.10 | +0.01 | +0.17 | -0.63 |
| hold deck | extracted | ff_hot | 156.98 | 157.34 | +0.36 | +0.11 | +0.02 | +0.28 | end of phase 1 |
| cal0 launched 2.5 ns after clk | extracted | tt | 156.39 | 156.43 | +0.04 | +0.10 | -0.20 | +0.18 | -0.27 |
| cal0 launched 3.45 ns after clk | schematic | tt | 161.92 | 153.31 | -8.61 | -0.10 | -8.55 | +0.05 | +0.15 |
| cal0 launched 3.6 ns after clk | schematic | tt | 161.92 | 161.61 | -0.31 | -0.09 | -0.22 | +0.05 | end of phase 1 |
| cal0 launched 8 ns after clk | extracted | tt | 156.39 | 156.70 | +0.31 | +0.10 | +0.08 | +0.18 | end of phase 1 |
| k7 latch transparent in phase 2 | extracted | tt | 156.38 | 156.61 | +0.23 | +0.10 | -0.01 | +0.18 | end of phase 1 |
| k7 latch transparent in phase 2 | extracted | ss_cold | 152.86 | 152.91 | +0.05 | +0.13 | -0.19 | +0.17 | end of phase 1 |
| k7 latch transparent in phase 2 | extracted | ff_hot | 157.02 | 157.42 | +0.40 | +0.16 | +0.02 | +0.27 | end of phase 1 |
| S7 path at twice the width | extracted | tt | 156.36 | 156.26 | -0.10 | +0.10 | -0.34 | +0.19 | -0.04 |
| S7 path at twice the width | extracted | ff_hot | 156.72 | 157.09 | +0.37 | +0.11 | +0.02 | +0.29 | end of phase 1 |

Every run is `signoff sim CONFIG BENCH --corner C -j 1 --out build/exp/NAME`, with `--schematic` for the schematic
rows. CONFIG is build/exp/exp.toml, the scratch configuration whose element cell has its layout key, or a copy of
it whose element_ctl cell names the changed copy. BENCH is xexitx (benches/x_exitx.sp), a copy of
benches/x_hold20e.sp that also saves V_OC, h, s, g, the C_CAL plates, the calibration input, C_F's plates and the
element's control lines from cycle 64 on and writes them with wrdata, or a copy of it that includes a copy of the
stimulus with cal0's fall in cycle 68 moved. The element_ctl copies change:

- the k7 latch's four gate connections from p1 and p1b to p2 and p2b.
- the s6b driver (xm23, xm24), the k7 pass gate (xm83, xm84), the s7b gate (xm19, xm22, xm79 to xm82) and the s7
  driver (xm25, xm26), all at twice their widths.

The two tables in the cause section are from the first two rows.

Every run in which S7 opens clear of p1's rising edge reads within 0.4 mV, and the schematic element shows the same
step (-8.6 mV) when its S7 opens 0.15 ns after p1. The step is a race between the cal edge and p1, and the drawing
only moves S7's edge 0.62 ns later, into the window. At ss_cold and ff_hot the hold deck's 3 ns launch stays clear
of it, well before p1 at ss_cold and after it at ff_hot. A launch 8 ns after clk lies inside phase 1, as the
sequencer's launch from dclk does, and gives no step.

Wider drivers only move the race. S7 opens 0.04 ns before p1 at tt, with no margin, and C_OS still moves by -0.34
mV. A latch that passes s6b only in phase 2 opens S7 at the end of phase 1 wherever cal changes in the cycle, which
is what the latch was meant to do. It also keeps S7 open in the first phase 1 of a calibration, so the first cycle
integrates against the C_OS of the last cycle in use. That trade-off, the entry into calibration and the reset with
this latch have not been checked.

## Open points

- The residual misses only at ff_hot (0.0422 %), where the hold deck shows no step. element_cal also launches cal 3
  ns after clk. Whether its exits take the race at tt, and how much of the tt residual (0.0163 %) that explains,
  has not been run.
- The window is mapped only at tt, and only by the points above. S7 opening 0.15 and 0.24 ns after p1 gave -8.6 and
  -6.3 mV, and 0.04 ns before it -0.1 mV. How late S7 can open and still give a step is not known. The schematic
  has 0.31 ns of margin at tt with the 3 ns launch.
- The exit bench, which launches cal from dclk through kit flops, has not been run on the extracted element.

# Exit bench: the step of V_OC on leaving calibration

The exit bench (benches/exit.sp) takes one element from the rig, built 1 % high, with the full array's
capacitance on the bus and the bias lines of the absent elements tied off as in hold. The element calibrates 48
cycles (96 until the section *Shorter calibration* below), which leaves V_OC within about 30 % of its final
value (0.975^48), then leaves calibration and delivers toggling data for four cycles. V_OC is read differentially at 0.95 T, the end of phase 2, in the last
calibration cycle and in each cycle in use. measure.py prints exit_step_mv, the largest of the four steps as a
magnitude, and exit_signed_mv, the same step with its sign. The pair errors of the hold bench are not set, so
the bench gives the step of the matched element. A run costs 3.5 to 5.5 CPU-minutes a corner on a loaded
machine.

cal0 and d0 come from kit flops (sky130_fd_sc_hd__dfxtp_1) clocked by dclk and then buf_2, as from the
sequencer. At ss_cold p1 rises 4.8 ns after clk and dclk 6.9 ns after it, and cal0 falls at 7.1 ns. The first
version of the deck launched cal0 3 ns after clk, as hold and element_cal still do. At ss_cold that edge came
at 3.15 ns, before p1, and S7 opened at 3.35 ns.

The row exit_step limits the step to 1 mV. The hold row allows 2 mV from the last calibration cycle, which
covers the step on leaving and everything after it. We give the matched element's step half of it and leave
the rest to the part of the step that follows the pair errors and to leakage over 51.2 us.

## Results

Schematic netlist, `signoff sim signoff/logeven.toml exit --corner C --out build/exp/NAME`, reltol 1e-3 with
KLU, one thread. The patched runs were made the same way in a copy of the project with that slip
(described below) applied to spice/element_ctl.spice. Steps in mV, signed.

Launched from dclk (commit "Exit bench: cal0 and d0 launched from dclk through kit flops"):

| Corner | Clean | Patched |
|---|---|---|
| tt | +17.525 | +18.099 |
| ss_cold | +23.881 | +24.343 |
| ff_hot | +18.470 | +18.722 |

Launched 3 ns after clk (commit "Exit bench: element 0 calibrates 96 cycles and leaves"):

| Corner | Clean | Patched |
|---|---|---|
| tt | -0.169 | +0.277 |
| ss_cold | +0.841 | -0.885 |
| ff_hot | +0.507 | +0.595 |

With the hold bench's pair errors added (p half leakier) and the 3 ns launch, ss_cold read +0.892 clean and
+0.709 patched. With cal0 launched 8 ns after clk, ss_cold read +18.913 clean and +19.049 patched. With an
XSPICE flop and bridges in place of the kit flop (modelled on the sequencer's output path, with the cal0 edge
0.5 ns later at ss_cold), the clean step read +14.497 mV at tt and +17.592 mV at ss_cold.

The values of the four cycles in use agree within 0.05 mV in every run, so the whole step forms in the first
cycle in use.

## Where the step comes from

A copy of the deck that saves the element's inner nodes from cycle 98 on gave the same figures at ss_cold.
With the launch from dclk, S7 opens 2.6 ns after p1, while s (differential) is still moving after the phase-1
kick (37 mV at 6 ns, 30 mV at 8 ns after clk). s then holds 24.2 mV to the end of phase 1. In the
first phase 2 in use, h joins s and V_OC settles 23.9 mV above its last calibration value, with s and h at
the same 23.9 mV. With the 3 ns launch S7 opened before p1, s ended phase 1 at 1.0 mV, and the step was 0.84
mV.

The netlist of that time therefore failed exit_step at every corner, by 17 to 24 times. The step depended on
where in phase 1 the mode change landed, and hold and element_cal, which launch cal 3 ns after clk, did not
see it.

## Fix

element_ctl now gates S7 with k7, a latch on s6b that is transparent while p1 is low and holds while p1 is
high. In calibration s6b is high throughout, so S7 still follows p7. A cal change in phase 1 reaches S7 only
when p1 falls, which is where p7 opens S7 in every calibration cycle, so s ends its last phase 1 settled and
the use connection starts from it.

| Corner | Before the latch (dclk launch) | With the latch | S7 past the latch (planted fault) |
|---|---|---|---|
| tt | +17.525 | -0.325 | +17.520 |
| ss_cold | +23.881 | -0.102 | +24.514 |
| ff_hot | +18.470 | -0.157 | +18.385 |

Steps in mV, signed, schematic, `signoff sim signoff/logeven.toml exit --corner C`. V_OC at the last
calibration cycle reads the same with and without the latch (189.0, 177.2 and 183.1 mV differential), so the
calibration itself is unchanged.

## The planted fault

tests/faults/s7_early_exit.patch feeds S7's gate with s6b straight, past the latch. It restores the step of
17.5 to 24.5 mV (the last column above, run in a copy of the project with the patch applied), and the fault
s7_early_exit in signoff/logeven.toml expects spec:exit_step to fail.

A copy of element_ctl in which mu follows S3 at once, the slip first planned as this fault, moved the step by
0.09 to 1.73 mV in either direction with the 3 ns launch and by 0.25 to 0.57 mV with the launch from dclk,
on the netlist before the latch. No limit separates it from the clean netlist at every corner, so it is not
planted. The first cut's 10.9 mV at ss_cold for this slip was measured on the hold bench before S7 followed
p7.

## Shorter calibration and the rig's launch register

To save CI time the element now calibrates 48 cycles instead of 96, and cal0 and d0 come from the rig's launch
register (a sampling switch on dclk and buf_2, the same as in element_cal, hold, range and startup) instead of a
kit flop. Steps in mV, schematic, `signoff sim signoff/logeven.toml exit --corner C`, and the same in a copy with
the planted fault:

| Corner | 96 cycles, kit flop (CI run of commit de3052a) | 48 cycles, kit flop | 48 cycles, launch register | Planted fault, 48 cycles, kit flop | Planted fault, 48 cycles, launch register |
|---|---|---|---|---|---|
| tt | -0.325 | -0.217 | -0.217 | 17.845 | 16.230 |
| ss_cold | -0.102 | -0.017 | -0.014 | 20.126 | 17.682 |
| ff_hot | -0.157 | -0.196 | -0.208 | 16.556 | 15.137 |

The planted-fault columns give the magnitude that the row reads. Both the step and the fault's separation hold, and the run
costs about half as much. signoff took the 0.017 mV at ss_cold for a figure missing its unit prefix, so the
bench lists exit_step_mv in as_printed.


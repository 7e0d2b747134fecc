# Sequencer reset: the array's charge while C_INT is cleared

## What failed

The ripple bench at ss, 1.71 V and 105 C read 0.1197 % FS against 0.1. Its codes swing the integrator between
-4 and +3 units (0.36 V and 0.27 V a side) when it starts from zero, yet at that corner the integrator sat at
-0.62 V differential when reset was released and reached -1.17 V, 0.585 V a side, past the summing amplifier's
0.35 V swing.

## Cause

The sequencer reset d to all zeros, so in reset every element delivered -1 and the array put -8 unit charges
into the summing node each phase 2 while the reset switches held C_INT. Each cycle the integrator output dipped
by 0.47 V differential at tt and 0.74 V at slow-hot and recovered through the reset switches during phase 1.
rst_n is released 0.5 ns after clk, before the recovery, so the integrator left reset at -0.18 V (one unit) at
tt and -0.62 V (3.4 units) at slow-hot. Both benches that run the sequencer (dac and ripple) started from that
corner-dependent offset.

## Fix

The sequencer now resets d to 0101_0101. Four elements deliver +1 and four -1, so the array delivers no net
charge in reset, and the integrator stays within 16 mV of zero through reset at tt, ss_cold and slow-hot. The
ripple bench's codes were not changed. One run each, `signoff sim signoff/logeven.toml ripple --corner C`,
schematic:

| Corner | Before (CI run of commit de3052a) | After |
|---|---|---|
| tt | 0.0067 % FS | 0.0037 % FS |
| ss_cold | 0.0345 % FS | 0.0370 % FS |
| ff_hot | 0.0155 % FS | 0.0088 % FS |
| ss, 1.71 V, 105 C | 0.1197 % FS (first-cut netlist) | 0.0306 % FS |
| ff, 1.71 V, 105 C | not run | 0.0649 % FS |

dac read INL 0.0119, 0.0100 and 0.0163 % FS at tt, ss_cold and ff_hot (0.0143, 0.0123 and 0.0174 before) and
idd 1.761 mA at tt.

The summing amplifier's output common mode still leaves reset off its final value at the corners (note
*Summing amplifier: the C_INT reset pulls vcm*), so the first eight or so cycles after reset run with the
outputs up to 0.4 V off centre.

# Summing amplifier: the C_INT reset pulls vcm

## What was seen

Copies of the ripple bench that also wrote the output common mode (scratch decks, schematic) showed it far from
0.9 V while reset is held and for about ten cycles after it is released. Samples at 0.4 T of each cycle, reset
released in cycle 4:

| Corner | In reset | Cycle 6 | Cycle 10 | Cycle 14 | Cycle 18 |
|---|---|---|---|---|---|
| tt | 0.970 V | 0.939 V | 0.908 V | 0.901 V | 0.899 V |
| ss_cold | 0.473 V | 0.641 V | 0.818 V | 0.861 V | 0.879 V |
| ff_hot | 1.281 V | 1.099 V | 0.939 V | 0.915 V | 0.907 V |
| ff, 1.71 V, 105 C | 1.283 V | 1.098 V | 0.940 V | 0.916 V | 0.905 V |

With the ripple codes' -4 units the outputs then reach 0.35 V at ss_cold and 1.43 V at ff_hot in the first
cycles after reset.

## Cause

In reset cmc is held at vcr and each output is tied to vcm, so the amplifier's common-mode loop is open and
whatever its output stage does not balance at vcr flows through the reset switches into vcm. vcm is the
resistive divider of the bias block, so the current moves vcm itself: output switches five times wider left the
common mode in reset unchanged (1.276 V at ff_hot). After release the switched-capacitor CMFB brings it back
with a time constant of about three cycles and a slower tail.

## Tried, not taken

Joining the two outputs in reset (one transmission gate from outp to outn, no tie to vcm) and letting the CMFB
run (without the cmc clamp) clears C_INT differentially and leaves vcm alone. In the scratch copies the common
mode then settled within 10 mV during the first four to six cycles of reset at tt, ss_cold and ff_hot, and the
start-up bench read 2.05, 3.05 and 0.45 us at tt, ss_cold and ff_hot and 0.5 us at ff, 1.89 V, -40 C. Removing
the clamp alone, with the outputs still tied to vcm, left the common mode at 0.085 V in reset at tt.

The change was not taken in this step. It changes the summing amplifier, which every row depends on, and the
ripple bench then has to be rebuilt around it: with the common mode settled before the measured cycles, ss_cold
read 0.098 to 0.148 % FS depending on whether the rippled copies spent the settling cycles at the high or the
low supply level, where the bench in CI (measured from the cycle after reset) reads 0.037 % FS. The errors of
those runs alternate in sign with the code and do not change at the supply edges, so some node with a memory
longer than the 14 measured cycles follows the supply history, and the bench would need the ripple running
long enough to reach its periodic state. That is open in `signoff/pending`.

# Summing amplifier: output swing at ss, 1.71 V and 105 C

The ripple bench reads 0.1197 % FS at ss, 1.71 V and 105 C (resistors and capacitors high), against a limit
of 0.1 % FS and 0.045 % FS at ss_cold. Both rippled copies read the same within 0.0001 % FS, so the error
follows the supply level and not the position of the edges in the cycle. It is largest in the cycles of the
high half of the square wave, and it changes sign with the code, like a change of gain. The ripple figure
was read on commit 5dd2781, before the summing amplifier was fingered. The gains below are from the fingered
netlist, whose stab_sum swing gain at this corner is 0.4 dB lower.

The code sequence of the ripple bench takes the integrator from +0.19 V to -1.17 V differential, which is
up to 0.585 V per side from 0.9 V. The summing amplifier's swing is 0.35 V per side. At ss and 105 C the
PMOS output cascode (xm6p, xm6n) is already 17 mV short of saturation at 1.25 V out, and beyond the swing the
gain falls fast and depends on the supply. From stab_sum's network in phase 1, schematic:

| Output, per side | ss_cold, 1.71 V | ss_cold, 1.76 V | ss, 105 C, 1.71 V | ss, 105 C, 1.76 V |
|---|---|---|---|---|
| 0.9 V +/-0.35 V | 66.6 dB | 66.9 dB | 60.7 dB | 62.8 dB |
| 0.9 V +/-0.55 V | 49.4 dB | 54.7 dB | 35.8 dB | 38.6 dB |

The change of 1/A between the two supply levels at 0.55 V per side is 2.8 times larger at 105 C than at
-40 C, close to the ratio of the two ripple figures (2.7).

Two things remain open. The ripple stimulus drives the integrator well beyond the swing that the other
benches hold to, which is a question for the bench. At ss and 105 C the top PMOS pair (xm6p over xm7p)
needs more room at the swing edge, from a lower vdsat or a cascode bias that follows temperature.

# Summing amplifier: a second state of the slew boost

At ff, 1.89 V and -40 C (resistors and capacitors low) the summing amplifier of the second cut had a second
stable state. Both fold nodes sat at 1.04 V, the NMOS output cascodes (xm5p, xm5n) were off and the input
pair and its cascode were in triode. Each output was held at 0.85 V by the push of its own boost (0.74 mA)
against the pull driven from the other fold (0.81 mA). The differential loop gain in that state is 32.7 dB
and has no unity-gain crossing.

## Cause

The pull is meant to be 0.75 of the push at every fold voltage (see *Summing amplifier: second cut*, Slew
boost). Its mirror input xmvp is 5 um wide, and the pull device was a single 15 um finger. The two fall in
different nfet_01v8_lvt model bins, and at the same vds the 15 um device has a threshold 89 mV lower
(0.504 V against 0.593 V at ff, 1.89 V, -40 C). Close to threshold this made the pull 5.3 times its mirror
input instead of 3 times, and the pull overtook the push. When both folds rise, the outputs are then pulled
down instead of lifted, the switched-capacitor CMFB lowers cmc until the sinks take exactly the input
current, and the state holds.

Each pull device is now three 5 um fingers (nf = 3), so it shares its mirror input's bin.

## How it showed

stab_sum finds its phase-2 operating point in the normal state and its phase-1 operating point in the
latched one. At DC the two connections differ only by capacitors, so the operating point was bistable and
the solver path chose. The bench then found no crossing in phase 1 and printed pm_deg = 1 from an unfilled
slot. It now refuses to print a margin it did not measure and ends with an error.

The state is not reached from reset. The start-up bench at ff, 1.89 V, -40 C settles the summing amplifier's
output common mode to 0.909 V.

## Check

The test is a clocked transient of the stab_sum network at 20 MHz with the switched-capacitor CMFB running
and the bench's servos behind 1 Gohm. Both folds are held at 1.04 V and cmc at 0.688 V for 300 ns and then
released. The table gives the output common mode while held and the fold voltage 2 us later, schematic.

| Corner | CM held, before | Fold at 2 us, before | CM held, after | Fold at 2 us, after |
|---|---|---|---|---|
| tt | 1.308 V | 0.242 V | 1.500 V | 0.241 V |
| ss_cold | 1.434 V | 0.212 V | 1.507 V | 0.211 V |
| ff_hot | 1.029 V | 0.263 V | 1.485 V | 0.262 V |
| ff, 1.89 V, -40 C | 0.846 V | 1.041 V (latched) | 1.466 V | 0.194 V |
| ss, 1.71 V, 105 C | 1.419 V | 0.290 V | 1.438 V | 0.288 V |
| ff, 1.71 V, 105 C | 1.013 V | 0.262 V | 1.382 V | 0.260 V |
| tt, resistors and capacitors high | 1.285 V | 0.242 V | 1.484 V | 0.241 V |
| tt, resistors and capacitors low | 1.344 V | 0.242 V | 1.522 V | 0.241 V |

A high output common mode while held means the push wins and the state clears. Before the change, ff_hot
and ff at 1.71 V and 105 C were close to the edge as well. A 3 mA kick into both folds for 50 ns at
ff, 1.89 V, -40 C now drives them to 1.68 V, and they are back at 0.194 V within 200 ns.

## Fingering

Every device wider than 20 um is now fingered with W and L kept. The input pair, its cascodes and the tail
use 50 um fingers, which are inside the 7 to 100 um bins of their models. The push mirror uses 10 um
fingers throughout. ad, as, pd and ps count each 0.29 um diffusion strip once, with the inner strips shared
and the drain inside where the finger count is even. The lower junction capacitance adds 3 to 4 deg of
differential margin. stab_sum, schematic:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| pm_deg | 64.78 | 68.57 | 66.15 | 70.67 | 61.89 | 65.13 |
| cm_pm_deg | 55.95 | 58.00 | 51.10 | 53.88 | 60.35 | 62.56 |
| dc_gain_db | 65.65 | 65.49 | 66.81 | 66.56 | 62.71 | 62.72 |
| ugf_mhz | 107.4 | 108.9 | 122.3 | 124.1 | 94.5 | 95.9 |

The pull devices alone move these figures by 0.02 deg or less.

# Simulation cost of element_cal

element_cal is the bench that most rows lean on (residual, pole, residual_mc, the 40 MHz stretch rows and the
settling row), and its settings are the ones every transient bench uses. We profiled it with `rusage all`
after `run`, on a copy of the deck (`signoff sim` through a scratch configuration, one thread a run, KLU). The
machine carried 9 to 13 ngspice runs on 8 cores while these ran, so the CPU seconds below are inflated by
contention and only compare runs made side by side. The iteration counts do not depend on the load.

| Run | Netlist | Accepted | Rejected | Points a cycle | Iterations | Residual (% of Q_u) |
|---|---|---|---|---|---|---|
| reltol 1e-3, max step 0.5 ns, tt | first cut | 78,372 | 12,382 | 172 | 372,094 | 0.01424 |
| the same, ss, 1.71 V, 105 C | first cut | 73,237 | 8,996 | 161 | 330,306 | 0.03383 |
| reltol 1e-3, max step 0.5 ns, tt | S7 held open early in phase 2 | 80,132 | 13,879 | 176 | 403,085 | 0.00271 |
| the same, ss, 1.71 V, 105 C | S7 held open early in phase 2 | 74,185 | 11,200 | 163 | 358,302 | 0.00461 |
| max step 2 ns, tt | S7 held open early in phase 2 | 59,610 | 15,474 | 131 | 346,780 | 0.00283 |
| abstol 1e-10, tt | S7 held open early in phase 2 | 80,129 | 13,879 | 176 | 401,738 | 0.00267 |

Device load takes 77 % of the analysis time (1,147 of 1,481 s in the slow-hot run of the first cut), factor
11 % and solve 3 %. A time point takes 4.0 to 4.7 Newton iterations.

What we learned:
- The 2 ns maximum step removes a quarter of the accepted points but adds rejected ones, and each point then
  needs more iterations. The iteration count falls by only 14 %, and the residual moves by 0.0001 % of Q_u.
- abstol 1e-10 changes nothing: the current test does not set the iteration count.
- Neither is worth a change to every bench's step. CI keeps reltol 1e-3, trtol 7, KLU and the 0.5 ns step.

## Where the points go

A 20-cycle copy of each deck, with `rusage all` after `run` and the time vector written out, shows where a cycle's
points fall (tt, schematic):

| Bench | Points a cycle | Newton iterations a point | Time an iteration |
|---|---|---|---|
| element_cal (two elements and the rig) | 176 | 5.2 | 3.0 ms |
| dac (whole circuit, sequencer in Icarus) | 438 | 5.2 | 12.4 ms |
| ripple (three copies of the core) | 541 | 5.3 | 37.6 ms |

In element_cal, about 80 of the 176 points are the 0.5 ns step through the quiet parts of each phase, at two
iterations each. The rest crowd into the first 5 ns after each clock edge, where the gates of clkgen and
element_ctl switch one after another. dac has twice as many points there, because the sequencer's outputs, the
element logic and eight elements switch at slightly different times.

## Charge tolerance

ngspice lets a device's charge set the time step down to chgtol (1e-14 C by default). The switch logic's gate
charges are of that size, so they were setting the step at every edge. The first 12 cycles of dac at tt, with
one option changed at a time (five to six runs at once, so only the counts compare):

| Option | Accepted | Rejected | Iterations | Analysis (s) |
|---|---|---|---|---|
| none (reltol 1e-3, trtol 7) | 5,199 | 1,931 | 27,097 | 330 |
| trtol 20 | 5,199 | 1,931 | 27,097 | 349 |
| vntol 1e-4 | 5,199 | 1,929 | 25,578 | 332 |
| abstol 1e-9, vntol 1e-4 | 5,189 | 1,926 | 24,855 | 327 |
| reltol 2e-3 | 3,914 | 1,293 | 20,474 | 272 |
| chgtol 1e-13 | 3,035 | 834 | 16,881 | 217 |
| chgtol 1e-12 | 1,726 | 227 | 9,782 | 136 |

Both configurations ran chgtol 1e-13 at first, with the exceptions below. The MIM capacitors that carry the measured charges hold more than
0.1 pC, so their truncation error is still held to reltol. chgtol 1e-12 loosens them too, and it moved element_cal's
settling time by 0.8 ns at tt, so it was not taken. The whole dac run with chgtol 1e-13 took about 55 CPU-minutes a
corner with 9 to 11 runs on the 8 cores. The profile above puts it near 78 at the old setting. INL read 0.0092,
0.0078 and 0.0120 % FS at tt, ss_cold and ff_hot (schematic, before the S7 exit latch). The known-answer twin built 0.03 % high reads
0.02999 % (tests/test_twin.py).

The setting is not safe where a bench reads held charge across an exit from calibration. A short copy of the
hold bench at ff_hot (the element with its pair errors, the p half leakier, read for 40 cycles after it leaves
calibration) gave an exit step of -10.92 mV with chgtol 1e-13 and +0.094 mV with the default, and -3.67 mV
with chgtol 1e-13 on the netlist before the S7 exit latch. The step forms in the first cycle in use and then
stays flat, so it is the exit transient taken with too long a step, not leakage. The whole CI run with chgtol
1e-13 everywhere read hold at 10.946 mV at ff_hot for the same reason. element_cal, hold and exit therefore
set `.option chgtol=1e-14` in their decks, which overrides the configuration's line (the short hold copy with
that line read +0.094 mV again). element_cal gained almost nothing from the setting anyway (about 20
CPU-minutes a run against 22), and its residual includes both elements' exits. The setting stayed for dac,
ripple, range and startup.

### chgtol 1e-12 for dac and ripple

The same 12-cycle copy of dac at tt with chgtol 1e-13, one further option at a time (seven runs at once):

| Option added | Accepted | Rejected | Iterations | Analysis (s) |
|---|---|---|---|---|
| none | 3,032 | 843 | 16,899 | 234 |
| itl4 25 | 3,032 | 843 | 16,899 | 245 |
| minbreak 5 ps | 3,032 | 843 | 16,899 | 245 |
| minbreak 20 ps | 3,032 | 843 | 16,899 | 247 |
| itl4 25, minbreak 5 ps | 3,032 | 843 | 16,899 | 239 |
| vntol 1e-4 | 3,031 | 829 | 15,947 | 226 |
| maximum step 1 ns | 2,707 | 882 | 16,333 | 227 |

None of these moves the cost by more than a few per cent. Only the charge tolerance does, so we ran the whole
benches at three settings (`signoff sim signoff/logeven.toml BENCH --corner C -j 1 -D chgtol=...`, schematic,
8 to 11 runs on the 8 cores, so the times compare only roughly):

| Bench | Corner | chgtol | Figure | Wall time (min) |
|---|---|---|---|---|
| dac | tt | 1e-12 | INL 0.0143 % FS, idd 1.761 mA | 36 |
| dac | tt | 1e-13 | INL 0.0153 % FS, idd 1.753 mA (CI run of commit 6474694) | 62 |
| dac | tt | 1e-14 | not finished within the bench's 100 minutes | over 100 |
| dac | ff_hot | 1e-12 | INL 0.0174 % FS, idd 1.829 mA | 47 |
| dac | ff_hot | 1e-13 | INL 0.0163 % FS, idd 1.814 mA (CI run of commit 6474694) | 60 |
| dac | ff_hot | 1e-14 | INL 0.0175 % FS, idd 1.812 mA | 95 |
| ripple | tt | 1e-12 | 0.00669 % FS | 21 |
| ripple | tt | 1e-13 | 0.00482 % FS (CI run of commit 6474694) | 33 |
| ripple | tt | 1e-14 | 0.00492 % FS | 54 |

At 1e-12 ripple reads 0.0018 % FS above the default, 2 % of its limit. dac at ff_hot reads 0.0001 % FS below
the default, where 1e-13 read 0.0012 % FS below it, both inside a tenth of the limit. signoff/logeven.toml
therefore runs chgtol 1e-12, and element_cal,
hold and exit keep their own line. range and startup run at the configuration's setting too. range keeps more than
twice its limit, and startup's figure is a common-mode settling time of microseconds.

We have no count of CPU time for these runs, only wall times under different loads, so the cost per cycle against
the first cut's is not restated here. element_cal is unchanged by this setting, and with the drawn element's
configuration beside it sets CI's time (see the README).

### The hold after the exit at chgtol 1e-12

The hold bench reads V_OC in the last calibration cycle and 1,024 cycles later. The exit step that needs the
default tolerance forms in the first cycle in use and then stays flat, so the deck now runs the default until
eight cycles after the exit, stops (`stop when time > ...` in its control block), sets chgtol 1e-12 and
resumes. ngspice takes the .meas lines when a run first stops, so the end of the hold is measured with `meas`
in the control block after the run. ngspice then prints "doAnalyses: Too many iterations without convergence"
at the stop, which is the message of an earlier rejected step left over, not an error of the stop (the
analysis returns its pause code and resumes). Each run below is `signoff sim signoff/logeven.toml hold
--corner C -j 1` (schematic, p half leakier), against the CI run of commit 391a47a:

| Corner | Hold at 1e-14 (CI) | Hold at 1e-12 after the exit | Wall time (min), 1e-14 (CI) / 1e-12 |
|---|---|---|---|
| tt | 0.175 mV | 0.148 mV | 44 / 32 |
| ss_cold | 0.923 mV | 0.904 mV | 46 / 34 |
| ff_hot | 0.131 mV | 0.123 mV | 48 / 32 |

The looser hold reads 0.01 to 0.03 mV lower at every corner, under 2 % of the 2 mV limit. The wall times
compare only roughly: CI carried 11 to 12 runs on the 8 cores, these runs 8 to 9. The whole CI run of commit de3052a read the
same three figures, with hold at 37, 40 and 33 minutes. In that run the unchanged element_cal decks of the first
batch took 40 to 44 minutes against 30 to 34 in the run of 391a47a, while dac, range and the 40 MHz runs took
the same time in both, so the machine was slower in that part of the run and the total (5922 s against
5680 s) does not show the saving.

### Charge tolerance by part of element_cal: tried, not taken

A 30-cycle copy of element_cal at tt (`rusage all` after `run`) needs 27,258 Newton iterations at the default
tolerance and 17,642 at chgtol 1e-12, and 24,652 and 13,238 with a 1 ns maximum step in place of 0.5 ns. We
ran the calibration cycles at 1e-12 and the default from N cycles before each element leaves calibration
until 12 cycles after, and through the unit and window cycles, with the same stop and resume (scratch decks,
schematic, reltol 1e-3):

| Setting | tt | ff_hot | ss, 1.71 V, 105 C |
|---|---|---|---|
| reltol 1e-4, default chgtol (reference) | 0.00366 % | | 0.00435 % |
| default chgtol (CI) | 0.0027 % (CI) | 0.0046 % (CI) | 0.00486 % |
| 1e-12, N = 24 | 0.00267 % | 0.00236 % | 0.00883 % |
| 1e-12, N = 64 | | 0.00398 % | |
| 1e-12, N = 96 | 0.00251 % | 0.00451 % | 0.00838 % |
| 1e-12, N = 64, maximum step 1 ns | 0.00278 % | 0.00391 % | 0.00286 % |

At ff_hot the error of the looser part decays with the calibration loop, as N grows. At ss, 1.71 V and 105 C
it does not: N = 96 still reads 0.0040 % of Q_u above the reference, over the tenth of the limit that the
tolerance may cost. The twin is in use and holding through element 0's 256 cycles, and its 128 cycles of
calibration leave about 4 % of whatever state it starts from (0.975 to the 128th power), so a hold error of
the looser tolerance at 105 C may survive into the residual. The same bench with the twin calibrating 256 cycles
in place of 128 (default tolerance, scratch stimulus) read 0.0103 % at ss, 1.71 V and 105 C against 0.00486 %,
so the figure there does depend on the twin's calibration length. That run also leaves element 0 holding 128
cycles longer at 105 C before the windows. A third run kept the twin's 128 cycles and added 128 cycles with both
elements in use before the windows, and read 0.00484 %, so a longer hold of both moves nothing. The difference
is then the twin's own convergence, unless element 0 alone droops by about 0.005 % of Q_u in 6.4 us, which the
hold figures make unlikely (0.12 mV over 51.2 us at ff_hot, about 0.0006 %). The locked corners have not been
run with the longer twin calibration.
The 1 ns step moved the settling time by -0.24 ns at tt and +0.8 ns at slow-hot, and the pole by -0.0006 at
ff_hot. element_cal therefore keeps the default tolerance and the 0.5 ns step. With N = 96 the saving would
have been about 14 % a run.

## Tolerance check

The CI tolerance may cost at most a tenth of the residual's limit (0.003 % of Q_u) against a run at reltol 1e-4.
element_cal on the schematic with the S7 change of the R12 fix, before the S7 exit latch, one run each
(`signoff sim` through a scratch configuration, -D reltol=1e-4 for the reference, -D solver="klu chgtol=..."
for the others):

| Corner | Setting | Residual (% of Q_u) | Pole | Settled within 1 mV (ns) |
|---|---|---|---|---|
| tt | reltol 1e-4 | 0.00361 | 0.97424 | 7.33 |
| tt | reltol 1e-3 | 0.00253 | 0.97423 | 7.16 |
| tt | reltol 1e-3, chgtol 1e-13 | 0.00212 | 0.97429 | 7.60 |
| tt | reltol 1e-3, chgtol 1e-12 | 0.00217 | 0.97417 | 8.15 |
| ff_hot | reltol 1e-4 | 0.00533 | 0.97528 | 6.82 |
| ff_hot | reltol 1e-3 | 0.00446 | 0.97535 | 7.17 |
| ff_hot | reltol 1e-3, chgtol 1e-13 | 0.00254 | 0.97522 | 6.71 |
| ss, 1.71 V, 105 C | reltol 1e-4 | 0.00439 | 0.97503 | 9.66 |
| ss, 1.71 V, 105 C | reltol 1e-3, chgtol 1e-13 | 0.00324 | 0.97498 | 7.98 |

element_cal in CI runs at reltol 1e-3 with the default chgtol (see above). That setting reads the residual
0.0011 % of Q_u below the reference at tt and 0.0009 % at ff_hot, inside the tenth of the limit; at slow-hot the
same setting read 0.0044 % (design note: the residual followed the correction), level with it. chgtol 1e-13 read 0.0011 to 0.0028 %
below the reference, always on the low side and at ff_hot close to that tenth, and its settling time moved by
up to 1.7 ns (slow-hot, reading short). The reltol 1e-4 runs took 65 to 75 CPU-minutes each with
eight to eleven runs on the machine. The kick figure (the largest departure of V_OC in phase 2) changes sign
between these settings: it is the peak of a spike a few tens of ps wide, and no row reads it.

On the first cut the tt pair read 0.01424 % (reltol 1e-3) and 0.01596 % (reltol 1e-4).

## CI in units of element_cal

CI runs the stock ngspice, about four times slower than the build that a working shell may run, and machines
differ, so CI's cost is counted in units of one run of the landed element_cal deck (commit 4046f06) alone at tt
with CI's build on the same machine. On the 8-core machine of this note that unit is 443 s (`FARM_NGSPICE=0
signoff sim signoff/logeven.toml element_cal --corner tt -j 1`, nothing else running), and 440 s with seven other
runs beside it, so running eight at once costs nothing here.

### What each run costs

CPU time of one run with CI's build (user seconds from `/usr/bin/time`, `signoff sim` through a scratch
configuration with no rows, one thread a run, 8 to 11 runs on the 8 cores), on the benches that CI runs now:

| Run | Runs in CI | CPU (s) | Units | Before the cuts (units) |
|---|---|---|---|---|
| dac, tt | 3 (tt, ss_cold, ff_hot) | 662 | 1.49 | 1.60 |
| ripple, tt / ss_cold | 3 | 529 / 577 | 1.19 / 1.30 | 1.25 |
| hold, tt | 3 | 451 at 0.5 ns, about 350 at 1 ns | 0.79 | 1.01 |
| element_cal, tt / ss_cold | 3 corners and 3 seeds at tt | 388 / 427 | 0.88 / 0.96 | 0.99 |
| element_cal at 40 MHz, tt | 3 | 374 | 0.84 | |
| element_cal, extracted, tt | 5 (3 corners and 2 crossed) | 565 | 1.27 | 1.43 |
| range, ss_cold | 1 | 435 at 0.5 ns, about 285 at 1 ns | 0.64 | 1.07 |
| startup, tt | 3 | 75 | 0.17 | 0.15 |
| exit, tt | 3, and 3 more under its fault | 39 | 0.09 | 0.16 |
| stab_cal, stab_sum | 3, 3 and 3 crossed | 1 to 3 | 0.01 | |
| the tests (twin at tt and slow-hot) | 1 | 78 | 0.18 | |

The hold and range figures at 1 ns are scaled from the working shell's build, where the 1 ns step cut hold by
23 % and range by 35 %. Summed over every run, both configurations need about 27 units of CPU time, which on 8
cores cannot take less than 3.4 units.

### The cuts

- Windows of 16 cycles in range. In element_cal they were tried and not taken. The uncalibrated twin built
  0.03 % high reads 0.02805 % at tt and 0.0297 % at ss, 1.71 V and 105 C with 16-cycle windows (0.5 ns step), and
  0.03002 and 0.02974 % with the 1 ns step, inside the 0.003 % that tests/test_twin.py now holds at both corners.
  But the mismatch seeds of residual_mc at tt read -0.02293, -0.01268 and +0.00235 % with 16-cycle windows against
  -0.02605, -0.01296 and +0.00180 % with 32 (0.5 ns step, benches launched from dclk, `signoff sim
  signoff/logeven.toml element_cal --corner tt` in copies of the project). The first seed moves by 0.0031 %, more
  than a tenth of the limit, so element_cal keeps 32-cycle windows. With them and the 1 ns step the twin reads
  0.02999 % at tt and 0.02958 % at slow-hot.
- The exit bench calibrates 48 cycles in place of 96. The step reads 0.217, 0.014 and 0.208 mV and the planted
  fault 16.2, 17.7 and 15.1 mV (note *Exit bench*).
- A 1 ns maximum step in element_cal, hold and range. With it the mismatch seeds read -0.02276, -0.01227 and
  +0.00210 % (16-cycle windows) against -0.02293, -0.01268 and +0.00235 % with 0.5 ns. Against element_cal (16-cycle
  windows) at reltol 1e-4 with the 0.5 ns step
  (0.00364 % at tt, 0.00344 % at ss, 1.71 V and 105 C), the CI setting reads 0.00384 and 0.00356 %, and with the
  0.5 ns step 0.00322 and 0.00363 %. The settling time reads 6.70 and 9.16 ns against 7.33 and 9.46 ns, once the
  band crossing is interpolated between points (measure.py); the crossing had been taken at the next point, up
  to one step late. hold at ss_cold reads 0.229 mV with 1 ns and 0.038 mV with 0.5 ns against 0.136 mV at
  reltol 1e-4, both inside a tenth of the 2 mV limit. range reads 2.9268 % against 2.9278 %.
- A 2 ns step read the residual at slow-hot 0.0010 % lower than 0.5 ns for a few per cent more saving, and was not
  taken.

### Tried and not taken

- range with 80 calibration cycles per element in place of 120 read 2.774 % against 2.927 %, a move of more than
  a tenth of the 1.2 % limit.
- The launch from dclk through a kit flop (sky130_fd_sc_hd__dfxtp_1 and buf_2, as the exit bench had it) made
  element_cal 30 % slower (60 cycles at tt: 19.3 s against 14.9 s of analysis with the working shell's build),
  and a latch (dlxtp_1) 19 %. The extra time goes into the 120 transistors of the four registers, not into more
  points. An XSPICE flop with bridges, like the sequencer's model, was slower still: 25,758 accepted points
  against 10,679. The rig's launch register is a sampling switch on dclk into buf_2, which costs 4.5 %.
- A ripple bench with its square wave falling in the first measured cycle and 20 cycles in place of 23 read
  0.1117 % FS at ff, 1.71 V and 105 C, where the bench in CI reads 0.0649 %, and moved the locked corners by up
  to 0.011 % FS.

### The whole run

The whole `.ci/run` on a clean clone of commit 8003ede (16-cycle windows in element_cal) took 1705 s, 3.85 units of
the 443 s measured 1.5 hours before it. With 32-cycle windows (commit 7328199) it took 2256 s, and the unit took
550 s right after it on the idle machine, so 4.1 units. The machine ran a quarter slower in the second pair of
runs, and the windows add about 0.9 units of CPU time to about 27.6. Both runs were green. In both, the last four
to eight minutes ran only the three mismatch seeds and range, which the lock's row order starts late, with four or
five cores idle.


### Cuts after commit 7328199

Runs with `signoff sim` through scratch configurations, schematic unless said, 4 to 9 runs on the 8 cores; each
cut was run beside the setting it replaces, so only the pairs compare.

- The crossed corners of the extracted element are judged on the pole and the settling alone, so they run
  element_step, the first 204 cycles of element_cal with no twin calibration and no windows (45 % of its
  cycles). The settling is then taken in cycle 202 in place of 258. The kick still carries the loop's
  correction early in the calibration: on the extracted element at ss, 1.71 V and 105 C the band is left at
  14.99 ns in cycle 110, 14.21 ns in cycle 200 and 14.13 ns in cycle 258, and on the schematic at tt at 7.29,
  6.71 and 6.70 ns. element_step reads the pole 0.97728 at ff, 1.71 V and 105 C (element_cal 0.9773 in the CI
  run of commit 7328199) and the settling 14.21 ns at ss, 1.71 V and 105 C (14.13 ns).
- A 1 ns maximum step in dac: 1145 s against 1295 s at tt, INL 0.0112 % FS against 0.0119 %, 0.0100 % at ss_cold
  and 0.0144 % at ff_hot against 0.0100 and 0.0163 % (CI run of commit 7328199), idd 1.761 mA unchanged.
- A 2 ns maximum step in hold: 506 s against 603 s at ss_cold. The shift reads 0.135, 0.178 and 0.095 mV at
  tt, ss_cold and ff_hot against 0.116, 0.229 and 0.136 mV with 1 ns, each within 0.06 mV, under a tenth of
  the 2 mV limit. The run at reltol 1e-4 had read 0.136 mV at ss_cold.

Tried and not taken:

- A 2 ns step in element_cal: the three mismatch seeds with it took 923 s beside 930 s for one run at tt with
  1 ns, about 1 %.
- A 1 ns step in ripple: 873 s against 897 s at ss_cold (0.0367 against 0.0370 % FS), too little to be worth
  runs at the other corners.
- A shorter calibration of the twin in element_cal. With V_OC of the twin written out in the three mismatch
  seeds at tt, the twin is still 0.08, 0.50 and 0.23 mV from its value at the end of its 128 cycles after 96 of
  them, and the second seed's 0.5 mV is about 0.0025 % of Q_u, near a tenth of the limit. Its V_OC reaches
  -16.4 mV in that seed while it is in use through element 0's calibration.

The whole `.ci/run` on a clean clone of commit 675704c took 2819 s. The unit took 712 s alone just before it and
607 s just after, so the run is 3.96 to 4.64 units. Shared out among the runs alive at each second, the runs add
up to 28.6 units of CPU time at the 712 s unit, 3.6 units on 8 cores at best. The first 30 minutes carried 11 to
14 runs and the last 6 only two mismatch seeds and range, as before.

The run on commit 47b2563, with the sequencer's testbench and flow added (under two minutes of CPU time together),
took 3207 s, and the unit took 766 s right after it, so 4.19 units. Its runs took 7 to 25 % longer than the same runs of
the run on commit 675704c, which puts the machine's drift, not the new benches, behind most of the difference.

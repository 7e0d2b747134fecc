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

The cost per cycle is therefore where the first cut left it, and the goal of 0.4 of it stays open. The levers
not tried yet are the bench structure (fewer cycles where a row needs fewer) and fewer breakpoints per cycle
(each stimulus edge and each clock corner restarts the integration at order one).

## Tolerance check

On the first cut the pair at tt read 0.01424 % (reltol 1e-3) and 0.01596 % (reltol 1e-4), a difference of
0.0017 % of Q_u, inside the tenth of the limit (0.003 %) that the CI tolerance may cost. The same pair on the
netlist with S7 held open early in phase 2, at tt and at ss, 1.71 V and 105 C, was started but stopped after
57 CPU-minutes each, unfinished, to free the machine for a whole CI run. A reltol 1e-4 run of element_cal takes
about three times the CPU of one at 1e-3. The check on the current netlist is therefore still open.

Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was read against the
plan later. Each finding below has the case that fails, its severity, what we did and the run that
covers it. "Open" means the fix is not built yet; the item then stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Codes 7 and 0 back to back: a class-A summing amplifier slews for most of phase 2 and the
       unsettled charge grows faster than the code.
     - serious
     - C_DAC 300 fF, C_INT 3 pF, summing amplifier with slew boost within 1.0 mA.
     - ``dac`` (full-scale steps), rows function_tt and function
   * - R2
     - At ff_hot with 60 dB of OTA_CAL gain the reset of the calibration node throws away V_OC/A on
       about 0.7 pF each cycle, a floor near 25/A of the initial error. The same path turns 1 mV of
       OTA_CAL offset into 0.13% of the unit charge.
     - serious
     - C_OS sits between the integrator node and the amplifier input and is refreshed in phase 1 with
       the output held, so the node is an offset-free virtual ground in phase 2 and only the change of
       V_OC over A remains (note *Element: charge balance of the OTA_CAL input network*).
     - ``element_cal`` at every corner, residual_mc, ``stab_cal`` prints the loop gain
   * - R3
     - pfet_01v8 needs 1.27 V of Vsg at ss_cold, so a PMOS pair at 0.45 V leaves the tail no headroom.
     - serious
     - pfet_01v8_lvt input pairs and mirrors in both amplifiers.
     - ``stab_cal`` and ``stab_sum`` print tail and cascode headroom at ss_cold; ``range``
   * - R4
     - A standard-threshold gate passing 1.02 V at ss_cold settles the C_CAL plate in 0.15 us.
     - serious
     - lvt gates on every node between 0.7 and 1.3 V (C_CAL plates, C_HOLD output plate, output short).
     - ``range`` and ``element_cal`` at ss_cold
   * - R5
     - dclk in the middle of phase 1 leaves too little time for a mode change at ss_cold and none at 40 MHz.
     - serious
     - dclk launched from the rising edge of phase 1; din held by a latch while clk is high.
     - ``dac`` and ``hold`` at every corner, residual_40mhz
   * - R6
     - A C_CAL plate whose phase-1 level depends on d must move 0.1 to 0.2 V in 8 ns that calibration
       never sees.
     - serious
     - C_CAL plates on vcm in phase 1 for every d; phase 2 picks V_OC+ or V_OC-.
     - ``dac`` (toggling codes), ``element_cal`` (opposite-data windows), ``ripple``
   * - R7
     - The hold budget was written for 1.2 pF in femtoamperes.
     - moderate
     - 39 pA differential on 1.0 pF; few, low-biased junctions on the held nodes.
     - ``hold`` at ff_hot
   * - R8
     - 0.03% of the unit charge is 27 uV on C_INT, under the transient's tolerance.
     - moderate
     - Twin comparison with opposite data over 32 cycles and swapped; known-answer run with an
       uncalibrated twin built 0.03% high; convergence run at reltol 1e-6.
     - ``element_cal``, ``tests/test_twin.py``, note *element_cal: convergence of the residual measurement*
   * - R9
     - Alternating codes 7 and 0 from a zero state leave the folded cascode's swing.
     - moderate
     - rst_n clears C_INT; benches start with a half step.
     - ``dac`` at ss_cold, ``startup``
   * - R10
     - At ff_hot the summing node kicks below 0 V on a code-7 step.
     - moderate
     - Kept above 0 V by the bus and summing-node capacitance against the step.
     - ``dac`` at ff_hot
   * - R11
     - The element scenario and the faults make CI larger than planned.
     - moderate
     - Benches share one rig; the ripple bench runs its two alignments as copies in one run.
     - CI time in the README

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Every supply edge of the 1 MHz ripple lands at one point of the clock cycle, where the circuit
       has 20 ns to recover.
     - serious
     - The ripple bench runs two rippled copies of the core beside a clean one, with the edges 1 ns
       before S1 and S8 open and 1 ns before S2 opens, and reports the worse. Other alignments are
       not run in CI.
     - ``ripple``
   * - C2
     - Hold and ripple run on perfectly matched halves, where leakage and supply coupling cancel.
     - serious
     - The hold and ripple benches give every paired switch and input pair (the element's, calref's
       and the summing amplifier's) fixed opposite threshold and current-factor errors, 3 sigma of
       the kit's mismatch apart, through alter lines that ``tools/mismatch.py`` writes for each run
       from the netlist simulated. CI runs the p half leakier; the other sign is run with leak_side -1.
     - ``hold``, ``ripple``
   * - C3
     - din launched from clk is captured by dclk a few ns later, so the next code is taken.
     - serious
     - A latch on din, transparent while clk is low, ahead of the dclk registers; benches launch din
       0.5 ns after clk rises.
     - ``dac``, ``ripple``
   * - C4
     - Phase margin measured only in the heavily loaded connection; holding amplifiers see six times
       the bandwidth.
     - serious
     - ``stab_cal`` and ``stab_sum`` measure the charge-transfer and the hold connection (and
       ``stab_cal`` also phase 1) and print the lower margin.
     - ``stab_cal``, ``stab_sum``

Findings on the first cut
-------------------------

Cases run on the landed first cut and cases read from the changed plan. "Open" items stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The residual grew with the correction: 0.0142% of Q_u at tt, 0.0338% at ss, 1.71 V and 105 C.
       The C_CAL plate kick on V_OC was settled in the integrating connection, and its unsettled part
       was cleared with the top plates.
     - serious
     - S7 opens for the first 4 to 5 ns of every calibration phase 2 (clock p7), so the kick settles in
       the hold connection and the integrator receives only the remaining error
       (note *Element: the residual followed the correction*).
     - ``element_cal`` at every corner, row residual_slow_hot, residual_40mhz (stretch)
   * - R13
     - Residual spread over mismatch of about 0.012% of Q_u (one sigma), a third of the seeds above
       0.03%.
     - serious
     - Partly. With the R12 fix the three CI seeds read 0.0023, 0.0199 and 0.0105% at tt (schematic).
       Fixed 3 sigma pair runs of twelve groups at tt rank C_F's phase-1 gate (-0.0053%), Sh (+0.0034%)
       and OTA_CAL's inner pairs (-0.0033%) first; the C_CAL plate switches, bottom-plate switches and
       element_ctl's drivers move it by under 0.001% (note *Element: which switch groups set the
       residual's spread over mismatch*). The largest is not removed yet.
     - residual_mc; pending mismatch_groups
   * - R14
     - Margins that extraction will eat (hold 1.906 mV at ff_hot, stability_cal 62.5 deg at ss_cold).
     - serious
     - ``element_cal`` prints V_OC's phase-2 kick and its settling time within 1 mV, held to 12 ns on
       the schematic and on the extracted element (row settle). The hold bench runs either sign of the
       pair errors (parameter leak_side). With the S7 exit latch the p half leakier reads 0.175, 0.923 and
       0.131 mV at tt, ss_cold and ff_hot (CI) and the n half leakier 0.22, 0.523 and 0.192 mV, inside
       1.6 mV. The 65 deg margin is open.
     - rows settle (both configurations), ``hold``; pending stability_cal_margin
   * - R15
     - CI took 68 minutes at landing.
     - serious
     - Partly. chgtol 1e-13 in both configurations: the gate charges of the switch logic no longer set the
       time step, and the whole-circuit bench needs 38% fewer iterations. element_cal, hold and exit keep
       the default, because the setting moved an exit step by 11 mV at ff_hot. dac and ripple then went to
       chgtol 1e-12. dac reads 0.0174% FS at ff_hot against 0.0175% at the default, ripple 0.0067% FS
       at tt against 0.0049%, in half their time or less. hold runs at 1e-12 from eight cycles after the
       exit (a stop and resume in its deck), 0.01 to 0.03 mV under its figures at the default, in about
       0.7 of the time. element_cal keeps its cost: the same split read 0.0040% of Q_u over the reltol
       1e-4 run at ss, 1.71 V and 105 C (note *Simulation cost of element_cal*).
     - CI time printed by ``.ci/run``
   * - R16
     - ``tools/mismatch.py`` kept its own copy of device sizes, and set delvto outright, which wiped the
       corner's own threshold shift from every altered device at ss_cold and ff_hot.
     - moderate
     - Sizes are read from the netlists, pairs are found by their nets, and the error is added to the
       device's own delvto (note *Hold: the fixed pair errors in both signs, and what sets the droop*).
     - ``hold``, ``ripple``, ``tests/test_mismatch.py``
   * - R17
     - The summing amplifier's 1000 um input devices were single fingers.
     - moderate
     - Every sumamp device wider than 20 um is fingered with shared inner diffusions.
     - ``stab_sum``, ``dac``
   * - R18
     - Counted in full the parts still to come put CI at 64 to 67 minutes.
     - serious
     - Open, with R15.
     - CI time printed by ``.ci/run``
   * - R19
     - A late S6 or S7 against S4 and S5 is common mode in this cell and would not be caught.
     - serious
     - The use mode following S3 at once moves the exit step by under 2 mV either way, so no limit
       separates it. The exit bench found a slip this cell is sensitive to (X5), and the planted fault
       ``s7_early_exit`` is S7 taken past its exit latch: 17.5 to 24.5 mV against the row's 1 mV
       (note *Exit bench: the step of V_OC on leaving calibration*).
     - ``exit`` at every corner, row exit_step, fault s7_early_exit
   * - R20
     - A fault that moves a model figure by patching the drawn element changes nothing once every bench
       simulates its extraction, and inl alone needs one element 0.2 % of Q_u off.
     - serious
     - The planted fault ``otacal_half_bias`` draws the bias block's OTA_CAL sinks 1 um wide in place of
       2 um, so every OTA_CAL runs on half its current. The model bench measures its causes again and the
       worst element's residual after start-up, a row of our own at 0.03 % of Q_u (model_residual), reads
       0.095 to 0.130 % at the three corners (note *Model: the parameters and the scenario*).
     - ``model`` at every corner, row model_residual, fault otacal_half_bias (CI run of commit e7dea8d)
   * - R21
     - Model parameters typed in from tt, offsets drawn for an element and its twin where the transistors
       have none, or a settling fraction taken as residual over correction, would make agree meaningless.
     - serious
     - Every parameter comes from the model bench's own runs at the corner: the pole from V_OC's approach,
       the settling fraction from the unsettled tail of the calibration input at the end of phase 2, OTA_CAL's
       gain from its standing input against V_OC, the exit step and the droop from element 0 in use, and the
       switch offsets from short fixed pair runs. The agreement scenario has no offsets, and its twin
       difference and windows are modelled cycle by cycle.
     - ``model`` at every corner, row agree (CI run of commit e7dea8d); ``tests/test_model_bench.py``
   * - R22
     - Extraction renumbers devices, so alter lines on schematic names void hold and ripple.
     - serious
     - Partly. hold and ripple are command benches (``benches/fixed_pairs.py``) that write their alter
       lines from the element netlist that signoff simulates. On an extracted netlist each schematic
       pair is matched by model, length and nets, drain and source either way, and parallel fingers
       share the error of their total size. On the extracted cell the input fingers' delvto moved by
       +-6.59 mV (note *Hold and ripple: the fixed pair errors on the extracted element*).
       signoff/logeven.toml still simulates the schematic element, because on the extracted element a
       short hold run with no pair error steps V_OC by -6.2 mV as it leaves calibration: the hold deck's
       fixed launch of cal and the drawn S7 path open S7 on p1's rising edge (note *Element: the drawn
       element's exit step*).
     - ``tests/test_mismatch.py``, ``tests/test_fixed_pairs.py``; pending element_mismatch
   * - R23
     - ``stab_cal`` builds the element's networks from its files and could lose them with the layout key.
     - moderate
     - Run once with the layout key: signoff keeps ``otacal`` and the gates as schematic subcircuits, and
       the figures are unchanged (85.00 and 92.85 deg at tt).
     - ``stab_cal``
   * - R24
     - The simulator settings were checked only at tt.
     - moderate
     - element_cal at reltol 1e-4 at tt, ff_hot and ss, 1.71 V and 105 C. The CI setting reads the
       residual up to 0.0011% of Q_u lower, inside the tenth of the limit.
     - note *Simulation cost of element_cal*
   * - R25
     - The element's port wire estimates would leave with the drawing.
     - moderate
     - The top-plate estimates sit in ``dac_core`` and the rig's slice; the inner ones come from the
       extraction.
     - every bench
   * - X1
     - stab_sum at ff, 1.89 V and -40 C: 32.7 dB of gain and no unity-gain crossing in phase 1, and
       pm_deg = 1 from an unfilled slot.
     - serious
     - The summing amplifier had a second stable state (boost pull faster than its push near
       threshold, a model-bin step). Each pull device is three fingers of its mirror input's width, and
       both stability benches end with an error when a loop has no crossing
       (note *Summing amplifier: a second state of the slew boost*). stab_sum's common-mode margin at ss and 105 C (53.4 deg)
       is below ss_cold's, so that corner gets a row too.
     - rows stability_sum_ff_cold, stability_sum_cm_ff_cold, stability_sum_cm_slow_hot
   * - X2
     - ripple at ss, 1.71 V and 105 C: 0.1197% FS against 0.1. The ripple codes take the integrator
       0.585 V per side, past the summing amplifier's 0.35 V swing, where its gain follows the supply.
     - serious
     - The swing came from the integrator's state after reset, not from the codes (X8). With the
       sequencer's reset mended the same codes keep it between -4 and +3 units, and the case reads
       0.0306% FS.
     - ``ripple``; one run outside CI
   * - X3
     - element_cal at ss, 1.71 V and 105 C: 0.0338% before the R12 fix.
     - serious
     - 0.0046% after it (schematic), far from the limit, so no row of its own is added.
     - note *Element: the residual followed the correction*
   * - X4
     - The drawn element: V_OC carries 143 fF of wiring against the schematic's 10 fF estimate, and
       the residual at tt rose from 0.0027 to 0.0156% of Q_u with V_OC ringing after the C_CAL kick.
     - serious
     - Open. The hold loop keeps 86 to 90 deg on the extracted element; the ringing is the top-plate
       node's swing, because the switch rows' control lines carry 37 to 57 fF of wiring where
       element_ctl was sized for 30 fF and the plate edges come late against C_REF's (note *Element: the
       drawn element's late plate edges*). A wider track pitch was tried and not kept. A changed plate order
       in element_ctl with a later p7 met settle at every corner (9.2 to 10.0 ns) but left the residual at
       ff_hot at 0.0324 to 0.0362%, of which about 0.028% is not the phase-2 tail and comes from
       calibration, so it was not kept either.
     - signoff/element.toml, row settle
   * - X5
     - The sequencer changes cal from dclk, 2.3 to 2.9 ns into phase 1. There S7 opened while the
       integrator input still settled from the phase-1 kick, and V_OC stepped by 17.5, 23.9 and 18.5 mV at
       tt, ss_cold and ff_hot on leaving calibration. hold and element_cal launch cal before phase 1 and
       did not see it.
     - serious
     - S7 leaves calibration through a latch on s6b that holds while p1 is high, so it opens at the end
       of phase 1 as in every calibration cycle: 0.33, 0.10 and 0.16 mV.
     - ``exit`` (cal from kit flops on dclk), row exit_step, fault s7_early_exit

Findings on the second step
---------------------------

Cases run on the landed second step, and cases read from the plan that followed it. "Open" items stand in
``signoff/pending``; the step that takes each is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The extracted element misses the first row at ff_hot (0.0422% of Q_u). On the drawn devices
       OTA_CAL's effective gain is near 100 against 600 on the schematic, and the residual follows it.
     - serious
     - Open, last step: the schematic written with the drawn fingering, OTA_CAL at 66 dB or more at
       every locked and crossed corner with its saturated devices 100 mV from the edge.
     - ``element_cal`` in ``signoff/element.toml``; pending element:spec:residual
   * - R27
     - The drawing's control lines cross the whole cell (37 to 57 fF a line), the plate edges come
       late and V_OC settles in 12.5 to 13.9 ns against 12.
     - serious
     - Open, last step: local drivers beside each switch row, the halves' rows adjacent at the axis.
     - row settle in ``signoff/element.toml``; pending element:spec:settle
   * - R28
     - CI ran 4.8 units of one element_cal run with CI's ngspice, with the extracted element still
       to come in every bench.
     - serious
     - Partly. The lock lists the longest runs first, range's windows are 16 cycles (element_cal keeps
       32, since 16 moved a mismatch seed by 0.0031%), the exit bench calibrates 48 cycles, element_cal,
       hold and range take a 1 ns maximum step, and the two configurations run side by side with the
       tests (note *Simulation cost of element_cal*, section *CI in units of element_cal*). The crossed
       corners of the extracted element run element_step (45 % of element_cal's cycles), dac takes a
       1 ns step and hold 2 ns. The run of commit 675704c is 3.96 to 4.64 units (the unit read 712 s
       before it and 607 s after) against the 3.5 aimed at, and its runs add up to 28.6 units of CPU
       time, 3.6 units on 8 cores at best; the README's cost table gives every run.
     - CI time printed by ``.ci/run``; pending simulation_cost while over 3.5 units
   * - R29
     - The hold deck launched cal 3 ns after clk, and on the drawn element S7 then opened on p1's
       rising edge (-6.2 mV).
     - serious
     - element_cal, hold, range, startup and exit take cal and d from dclk through the rig's launch
       register and buf_2. The latch's own margin on the extracted element is open for the last step.
     - those benches at every corner; the exit bench on the extracted element (last step)
   * - R30
     - A model bench that reruns element_cal for its agreement costs three element_cal runs a corner.
     - serious
     - The model bench runs one converged scenario that both the transistors and the model run: element 0,
       built 1 % high, and its nominal twin calibrate 100 cycles at once from reset (p^100 about 0.07), each
       on its own calibration bus, hold 24 cycles in use and are compared over two 4-cycle windows. The
       bench took 186 s at tt alone, against 413 s for element_cal alone on the same machine (note *Model:
       the parameters and the scenario*).
     - ``model`` at every corner, row agree (CI run of commit e7dea8d); the bench's time in the README's
       cost table
   * - R31
     - The model's planned equations lack OTA_CAL's finite gain, which sets the drawn element's residual.
     - moderate
     - The model's shortfall is the settling fraction plus the floor of the charge balance,
       (C_top / C_CAL) (V_2 - V_1) / (A V), with A from OTA_CAL's standing input against V_OC and the
       output's step between the phases measured at that corner. On the schematic this floor is under
       0.0001 of the correction and the settling tail sets the residual. The drawn element's 2.9 e / A is
       not explained by it yet; that is taken up with the redrawn element.
     - ``model`` at every corner, row agree (CI run of commit e7dea8d); the extracted element in the last step
   * - R32
     - The CPU budget left out runs and counted the landed step's core use wrongly.
     - serious
     - Every run CI makes is in the README's cost table with its CPU time with CI's ngspice.
     - the README's cost table
   * - R33
     - The element's layout key in the models configuration before the element is mended would move
       met rows into pending.
     - serious
     - The key stays out until the redrawn element meets those rows (last step).
     - pending element_layout_key
   * - R34
     - No run checked the first row on the drawn cell at the crossed corners.
     - serious
     - element_cal on the extracted element at ss, 1.71 V, 105 C and at ff, 1.71 V, 105 C (X6, X7).
       The two rows run element_step, the first 204 cycles of element_cal, since they read only the
       pole and the settling.
     - rows pole_fast_hot_low_supply and settle_slow_hot in ``signoff/element.toml``
   * - R35
     - The twin's known answer was accepted within 0.005% at tt only.
     - moderate
     - ``tests/test_twin.py`` runs the uncalibrated twin at tt and at ss, 1.71 V and 105 C and holds
       both within 0.003%, with the 1 ns step (0.02999% and 0.02958%).
     - ``tests/test_twin.py``
   * - R36
     - A 100 mV saturation margin cannot hold for the triode common-mode devices, and stab_cal judges a
       schematic OTA_CAL whose gain differs from the drawn one.
     - moderate
     - Open, last step: a Vds bound for the triode devices and stab_cal on the drawn fingering.
     - ``stab_cal``
   * - X6
     - The extracted element at ss, 1.71 V and 105 C settles in 14.20 ns, later than at any locked
       corner (13.92 ns at ff_hot).
     - serious
     - Open with R27; the case is a row of its own.
     - row settle_slow_hot; pending element:spec:settle_slow_hot
   * - X7
     - The extracted element's pole at ff, 1.71 V and 105 C is 0.97730, above every locked corner
       (0.97687 at ff_hot); the residual there is 0.0270%, under ff_hot's.
     - moderate
     - Met; the case is a row of its own.
     - row pole_fast_hot_low_supply
   * - X8
     - The sequencer reset d to zeros, so the array delivered -8 units a cycle into the integrator in
       reset, which left it 3.4 units low at ss, 1.71 V and 105 C; the ripple bench then drove it
       0.585 V a side (X2).
     - serious
     - The sequencer resets d to 0101_0101 and the array delivers no net charge in reset. Ripple at
       ss, 1.71 V and 105 C reads 0.0306% FS (note *Sequencer reset: the array's charge while C_INT is
       cleared*). X2 is closed by it.
     - ``ripple``, ``dac``
   * - X9
     - The C_INT reset ties the summing amplifier's outputs to vcm with cmc held, so its unbalanced
       current pulls vcm: the output common mode leaves reset at 0.47 V at ss_cold and 1.28 V at
       ff_hot and needs about ten cycles.
     - moderate
     - Open. Joining the outputs with the CMFB running was tried and not taken in this step (note
       *Summing amplifier: the C_INT reset pulls vcm*).
     - pending sumamp_reset
   * - X10
     - ripple at ff, 1.71 V and 105 C reads 0.0649% FS, above every locked corner.
     - moderate
     - Met, one run outside CI; no row, since a ripple run costs 1.25 units.
     - note *Sequencer reset: the array's charge while C_INT is cleared*
   * - X11
     - At 40 MHz and tt the drawn element fails the stretch point: 0.0480% of Q_u, pole 0.9820.
     - moderate
     - Open with R27; the rows gate nothing.
     - one element_cal run outside CI (note *Element: the drawn element at 40 MHz*)

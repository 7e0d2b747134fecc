# Model: the parameters and the scenario

The model bench (`benches/model.py`) runs short transistor runs at its corner, turns them into the parameters of
the real-number model (`model/elements.sv`) and then runs the model in Icarus. Each parameter measures a cause.
None is the residual that the model is compared on.

## Transistor runs

The scenario deck (`benches/model_scenario.sp`) has element 0 built 1 % high and its nominal twin. Both calibrate
100 cycles at once from reset, each against its own C_REF on its own calibration bus. They then hold in use for
24 cycles with opposite data, and are compared over two 4-cycle windows as in element_cal. With p near 0.974,
p^100 is about 0.07, so the figure holds the loop's floor and not only what is left of the start.

A first version calibrated the two elements one after the other on the one bus, as element_cal does (214
cycles). At tt it took 268 s alone against 413 s for element_cal alone, 0.65 of a run. Calibrating both at once
brought the scenario to 138 cycles and the whole bench to 186 s (0.45).

| Parameter | Taken from |
|---|---|
| pole | V_OC of element 0 at the end of phase 2, 10, 50 and 90 cycles into its calibration |
| settle_fraction | the calibration input x in the last calibration cycle at 0.85, 0.90 and 0.95 T. The tail is extrapolated with element 0's own ratio for both elements, and the unsettled part at 0.95 T, taken on the whole top-plate network, is lost to the reset. Its slope against V_OC between the two elements, times C_top / C_CAL, is the fraction |
| ota_gain | OTA_CAL's standing input at 0.45 T (phase 1) against V_OC, between the two elements |
| phase_step | V_OC's step from phase 1 to phase 2 per volt of V_OC, between the two elements |
| top_ratio | C_top / C_CAL from the capacitor sizes of element_caps and calref and the rig's 8 fF top-plate wire (23.5) |
| exit_step_v | element 0's V_OC in its fourth cycle in use against its last calibration cycle |
| droop_per_cycle | element 0's V_OC from its 4th to its 24th cycle in use |
| sum_gain | the unit cycles against Q_u / C_INT |
| offset_cf_p1, _sh, _s7 | one run of `benches/model_pairs.sp` (a nominal element calibrating 12 cycles from reset) with no error and one for each switch group 3 sigma apart. The two-point solution of settled (1 - p^k) + start p^k gives how far the loop would settle away |

The finite-gain floor of the charge balance is (C_top / C_CAL) (V_2 - V_1) / (A V). The top plates keep the change
of the virtual-ground error between the phases, and the C_OS store removes the rest. On the schematic it is
under 1e-4 of the correction, and the settling tail sets the residual. The 2.9 e / A read on both netlists at
ff_hot is larger than this term. We have not explained it yet, and it comes up again when the drawn element is
mended.

OTA_CAL's inner pairs are not among the offset groups. In the 12-cycle run their 3 sigma error moved V_OC by
6.8 mV after the first cycle and 3.0 mV after the twelfth. That is a start-up transient that the two-point
solution misreads as a settled offset of 8 mV, where element_cal read 0.66 mV for the same error (note *Element:
which switch groups set the residual's spread*). The model therefore leaves out about 0.0011 % of Q_u at
1 sigma, under half of the 0.0025 % that the twelve groups give together.

## Figures

The runs were made with `signoff sim signoff/logeven.toml model` on the working tree before the commit that added
the bench (e7dea8d). The CI run of that commit read the same figures to every digit printed.

| Corner | pole | settle_fraction | ota_gain | transistors (%) | model (%) | agree (%) | inl (% FS) | worst residual (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.97423 | 0.0042 | 919 | 0.0746 | 0.0773 | 0.0027 | 0.0015 | 0.0093 |
| ss_cold | 0.97322 | 0.0032 | 1089 | 0.0650 | 0.0693 | 0.0043 | 0.0014 | 0.0071 |
| ff_hot | 0.97530 | 0.0052 | 686 | 0.0851 | 0.0868 | 0.0017 | 0.0020 | 0.0126 |

The model reads 2 to 7 % of the figure high at every corner. Most of the figure is element 0's error kept by
p^100, so a pole read 0.0005 high would move it by about 0.004 % of Q_u.

## Planted fault

`tests/faults/otacal_half_bias.patch` draws the bias block's eight OTA_CAL sinks 1 um wide in place of 2 um. With
it the bench reads the settling fraction at 0.115, 0.111 and 0.091 (tt, ss_cold, ff_hot), and the worst
residual after start-up at 0.116, 0.118 and 0.095 % of Q_u, against the row's 0.03. The row model_residual fails
at every corner, and inl stays inside its limit (0.015 to 0.019 % FS). Under the fault the model also reads 10
to 33 % above the transistors (agree 0.017 to 0.047 %). With a tail that large, a single ratio over the last
5 ns overstates the lost charge.

# Listed misses

A test case that fails stays in the suite and is listed here with its reason. A listed case is marked `xfail(strict=True)`, so CI reports it without failing and fails once it starts to pass.

| test | what it finds | reason |
|---|---|---|
| `tests/test_layout.py::test_draw_writes_the_cell` | the drawn OTA is 23,402 µm², over the test's bound of 20,000 µm² | The sizer chose a 300 µm² input pair at 120 µA once its noise model counted the input device's own Cgs, and this release's sizer a 5 pF Miller capacitor of four units once its loop model held the phase margin within 3° of ngspice, with a second stage of 25 µA (the OTA of the first sizing was 19,997 µm²). The pbias sink's cascode and the 1 µm input cascode of this release add 2,800 µm². The bound was set for the first-cut OTA and is kept. The preamplifier's area, which the stretch row area holds to 40,000 µm², is measured with its layout. |
| `tests/test_layout_check.py::test_links_of_in_outside_the_route_cell_are_shielded` | five short Metal2 links of `in` in the preamplifier's top cell lie outside `in_route`, and 0.395 µm² of them are not under both shields | The links join the route to the output devices' drain tracks, to C_F's via stack and across the OTA's guard ring to its `inn` track. The shields reach over them, but each stops 0.25 µm short of other metal: the output drains' own Metal1, the Metal3 of C_F's stack and the guard ring's Metal1. `make layout-check` judges `in_route` alone, so it passes while these gaps are open. |
| `tests/test_studies.py::test_servo_model_reads_the_startup_bench_within_twenty_percent` | the sizer's start-up prediction reads 1.44 and 1.75 times the startup bench at tt and 1.08 V, at G_p of 0.167 nS and 0.069 nS | The model charges the whole ΣC through the servo's small-signal G_p·(1 + ω_i·t) with `out` at a rail. The bench shows the input device's Cgs carrying little of that charge while the pair is off, and a faster, asymmetric large-signal servo: in the `startup_model` study of `make studies`, `in` rising from below takes 7.20 ms and `in` falling from above 0.97 ms on the same servo. The model is kept as an upper bound, which `test_servo_model_bounds_the_bench_from_above_within_a_factor_of_two` holds for start-up and recovery. |
| `make variants`, the variant source3p_open (a 3 pF source, the choices without the Miller capacitor's 5 pF bound) | the sizer refuses on startup, predicted at 18.53 ms at ss_cold and 1.08 V against its 18 ms target, after its confirmation | The start-up model is an upper bound that reads 1.44 to 1.75 times the startup bench, and the startup bench was not run on this candidate. The sizer also refuses as soon as the confirmation of its chosen candidate misses, without trying the next candidate of its frontier. |
| `make variants`, the variants quieter and source3p with the Miller capacitor bounded at 5 pF | both are refused on a row that the Miller capacitor's bound forces, idd for quieter and the phase margin for source3p, where a noise row was expected | The refusals name the choices' bound as the end on which the Miller capacitor sat. With that bound removed, quieter sizes at 703 µA with 8 pF, in the variant quieter_open. The sizer does not say which choice, if moved, would let a refused variant size. |
| `tests/test_agreement.py::test_committed_design_point_agrees_with_ngspice[pm_deg]` and `[bw_mhz]` | the sizer's phase margin reads 4.0° to 4.9° above the loop bench and its bw 14 % to 24 % below it at the committed design point's confirmation corners, against 3° and 20 % | The input cascode is 1 µm long since the pbias sink was cascoded, because at 0.5 µm the pair's drain follows `mirror` and the psrr target is missed. The loop bench on the committed schematic at ff_hot and 1.2 V reads 55.1° with it and 57.8° with the 0.5 µm cascode of the last release (only the cascode changed). The loop model leaves the input cascode's drain overlap and junction capacitance at `first` (about 0.2 pF in ngspice's operating point there) out, and a trial with the overlap added closed only 1.4° of the gap at that corner. The pm row itself holds, 55.1° against 50° in that run. |
| the kit's KLayout deck, rule M1.e, which signoff's drc runs | a 0.2 µm Metal1 gap beside a 0.7 µm line over a 2.61 µm run is not reported, whether the two shapes are one polygon or two | Seen in runs of the kit's `run_drc.py --table=metal1` on the preamplifier as drawn before the vss plate's gap was filled and on two small layouts of that gap alone. The generator now fills such a gap between the vss plate and the ring's own Metal1, and `tests/test_layout_preamp.py::test_top_metal1_joins_the_otas_metal1_or_keeps_the_wide_space` holds the top cell's Metal1 to the OTA's. A probe of the rule's text on Metal1 to Metal5 of both cells, which is not committed, found no other place. No check of the project covers M1.e or the same rule on Metal2 to Metal5 elsewhere. |

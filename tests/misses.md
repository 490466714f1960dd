# Listed misses

A test case that fails stays in the suite and is listed here with its reason. A listed case is marked `xfail(strict=True)`, so CI reports it without failing and fails once it starts to pass.

| test | what it finds | reason |
|---|---|---|
| `tests/test_layout.py::test_draw_writes_the_cell` | the drawn OTA is 22,410 µm², over the test's bound of 20,000 µm² | The sizer chose a 300 µm² input pair at 120 µA once its noise model counted the input device's own Cgs, and this release's sizer a 5 pF Miller capacitor of four units once its loop model held the phase margin within 3° of ngspice (the OTA of the first sizing was 19,997 µm²). The bound was set for the first-cut OTA and is kept. The preamplifier's area, which the stretch row area holds to 40,000 µm², is measured with its layout. |
| `tests/test_layout_check.py::test_links_of_in_outside_the_route_cell_are_shielded` | five short Metal2 links of `in` in the preamplifier's top cell lie outside `in_route`, and 0.395 µm² of them are not under both shields | The links join the route to the output devices' drain tracks, to C_F's via stack and across the OTA's guard ring to its `inn` track. The shields reach over them, but each stops 0.25 µm short of other metal: the output drains' own Metal1, the Metal3 of C_F's stack and the guard ring's Metal1. `make layout-check` judges `in_route` alone, so it passes while these gaps are open. |

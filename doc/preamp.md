# Voltage-clamp preamplifier

The cell `preamp` holds the electrode node `in` at the clamp voltage `vcm` and converts the current into `in` to a voltage at `out`. It contains the OTA `preamp_ota`, the feedback capacitor C_F from `fb` to `in`, a DC servo and the servo's bias. Every element is a kit device. The sizer writes the cell into the design point beside the OTA, and the writers draw its schematic, symbol and seven testbenches from there. The layout generator draws the cell from the same design point, and signoff judges the cell's rows on its extracted netlist (see Layout).

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.2 V |
| in | input | electrode node, the OTA's inverting input |
| vcm | input | clamp reference at mid-rail, from outside the cell |
| ibias | input | 10 µA bias current from outside the cell, which the OTA takes and the servo's bias mirrors |
| out | output | OTA output |
| fb | input | bottom plate of C_F and the servo's sense input, joined to `out` outside the cell |

## Signal path

Above the servo's corner, a few hundred hertz, the transimpedance is 1/(2πf·C_F) up to the loop's crossover near 6 MHz. C_F is one square cap_cmim of 9.95 µm (0.150 pF at the typical cap corner) with its top plate on `in`. The OTA and its sizing are described in the sizer's guide.

## DC servo

The servo senses `fb` against `vcm` and returns I = G_p·(1 + ω_i/s)·(V_fb − V_vcm) into `in`.

- **Proportional path.** `fb` drives an rppd resistor R_P (two serpentines, `upper` and `lower`, about 1.19 MΩ) into the node `sum`, which a small lv amplifier holds at `vcm` through a class-AB output pair (`sum_n`, `sum_p`) with a floating class-AB control. Copies of that pair feed two hv diodes of 3600 fingers, which mirror the current 1:3600 into two hv devices of one finger at `in`. G_p is therefore 1/(3600·R_P). Each diode finger has the output device's width and length, so that the ratio follows the finger count at every corner, and the sinking side at `sum` becomes the sourcing side at `in`, which is the sign that the loop needs.
- **Integral path.** An hv PMOS gm-C integrator with a tail of picoamperes senses a 1/8 tap of R_P against `sum` and charges a 46 µm × 46 µm cap_cmim. Its output drives a degenerated hv PMOS pair that injects the integral current at `sum`, so the integral current passes the same 1:3600 mirrors. At DC the integrator carries the gate leakage of `in` and holds `out` at `vcm`.
- **Bias.** The servo's lv branches mirror the OTA's `ibias` net at 0.1 µA and more. A chain of hv mirrors takes the integrator's tail down to picoamperes. Every device that runs at picoamperes is an hv device, because a thin-oxide NMOS leaks 0.15 nA at VGS = 0 at 27 °C and up to 5 nA at ff and 85 °C.

The quiescent current of the two output devices at `in` is the servo bias, and their shot noise together with the gate current's is the white floor of the input noise. The sizer scales R_P so that the highest hand value of G_p over the corners meets the droop budget less 10 %. The hand value and ngspice agree within 2 % at tt (0.234 nS and 0.230 nS, in the sizer's confirmation of the committed design point).

The same confirmation reads the integral corner from the input admittance at 30 Hz and 300 Hz, and the sourcing range from an operating point with three times the budgeted leakage (630 pA) drawn out of `in`.

| corner | G_p | ω_i | G_p/(4·C_F) | out − vcm with 630 pA out of in | in − vcm |
|---|---|---|---|---|---|
| tt, 1.08 V | 0.230 nS | 234 rad/s | 383 rad/s | +15.2 mV | +0.03 mV |
| ss_hot, 1.08 V | 0.209 nS | 283 rad/s | 316 rad/s | +27.7 mV | +0.05 mV |

## Layout

`miyo_gauge/layout/preamp.py` draws the cell with klayout.db. The OTA's own layout is placed as an instance. The servo and its bias fill a block of rows to its left, around one routing channel, with every hv device in its thick-oxide well and the hv devices whose body is a net other than vdd or vss in wells of their own, which stand side by side above the source array. Each 3600-finger mirror diode is folded into 46 rows of parallel devices with fingers of 0.3 µm at L = 2 µm, and the capacitors `hold` and `compensation` lie over the source diode's array. C_F sits beside the OTA's `inn`, with its top plate on `in`.

C_F is drawn without the PCell's TopMetal1 lid. One TopMetal1 tongue of the least width (1.64 µm) crosses the 0.6 µm Metal5 margin of the bottom plate from below and holds a column of three Vmim. Note that Magic counts the fringe from the edges of a full lid to that margin as wiring from `in` to `fb`, and with the lid the wiring read 0.780 fF in signoff's extraction of the last release. With the tongue it reads 0.301 fF in the extraction of this release's sign-off run, against the 0.75 fF that the pulse budget gives it. `make pex` prints this figure and fails when it is over the budget. As a hand check from the coefficients of the kit's Magic extraction rules, the tongue's crossing of the margin gives 0.042 fF of overlap (1.64 µm × 0.6 µm at 42.7 aF/µm²), at most 0.079 fF of fringe from its two edges (65.9 aF/µm) and at most 0.060 fF from the margin's edge below it (36.4 aF/µm), 0.18 fF in all.

The `in` net runs on Metal2 inside the subcell `in_route`, between a Metal1 shield below and a Metal3 shield above, both on `vcm` and tied together by via stacks 1.1 µm from the route. Other nets' Metal2 stays at least 1 µm from the route. Five short Metal2 links of `in` lie outside `in_route`: one from each output device's drain track to the route, the rise to C_F's via stack, and the crossing of the OTA's guard ring to its `inn` track. The shields reach over them too, and inside the ring the crossing lies over a vss plate of Metal1 joined to the ring. Where a shield must keep its space from other metal, a gap of 0.25 µm is left: next to each output drain's Metal1, on Metal3 below C_F's stack, and on Metal1 before the guard ring. These gaps come to 0.395 µm² (7.1 µm² in the last release), as the listed case of `tests/test_layout_check.py` measures them on the drawn cell and prints them under `pytest -s`.

Magic extracts each 0.3 µm finger of the two mirror diodes as a device of its own, so its netlist of `preamp` holds 8,402 devices, and one noise run on it took about 12 minutes at ss_hot, in a sign-off run of this release that was stopped for it, against 7 s on the schematic. `make pex` therefore takes signoff's Magic extraction (`signoff extract`) and merges every set of parallel MOS fingers with equal gate, body, length and finger width into one device with their widths, areas and perimeters summed (`miyo_gauge/pex.py`), which leaves 64 MOS devices beside the 12 resistors and capacitors and every one of Magic's 493 parasitic capacitors. The configuration names that copy as the cell's `extracted` netlist, which signoff holds to the schematic in LVS and to at least half of Magic's capacitance, and a direct ngspice run of the noise bench on it at tt and 1.08 V took 4 s.

The areas below are bounding boxes measured with klayout.db on `build/gds/preamp.gds`, drawn from the committed design point of this release.

| part | width × height | area |
|---|---|---|
| whole cell | 352.2 µm × 318.1 µm | 112,028 µm² |
| OTA (`preamp_ota`) | 137.2 µm × 164.4 µm | 22,565 µm² |
| servo and bias (`servo`) | 195.0 µm × 318.1 µm | 62,030 µm² |
| of which the sink diode array | 195.0 µm × 90.8 µm | 17,710 µm² |
| of which the source diode array, with `hold` and `compensation` over it | 195.0 µm × 100.0 µm | 19,504 µm² |
| of which `upper` (R_P) | 112.3 µm × 45.1 µm | 5,066 µm² |
| of which `hold` | 47.2 µm × 47.2 µm | 2,228 µm² |
| shielded route (`in_route`) | 40.2 µm × 36.6 µm | 1,472 µm² |
| C_F | 11.2 µm × 11.2 µm | 124 µm² |

The cell is 2.8 times the stretch row's 40,000 µm². The OTA and the two diode arrays alone take about 59,800 µm², so the row cannot be met with mirrors of this ratio and finger. Two floorplans of the servo were drawn from the same design point and measured the same way, both with rows of 190 µm. The generator of this release draws the second.

| rows | PMOS islands | cell area |
|---|---|---|
| 190 µm | stacked | 115,652 µm² (the last release) |
| 190 µm | side by side | 112,028 µm² (this release) |

The space above and below the OTA (137 µm wide, about 154 µm high in all) stays empty, because the OTA's ibias trunk sets its height beside the servo's channel.

`make layout-check` reads both GDS files and confirms that the pair is common-centroid (the halves' area-weighted centroids within 5 nm, rows ABBA over BAAB), that a dummy ends each row of the pair, that a closed ptap ring encloses the pair, and that the Metal2 of `in` in `in_route` lies under `vcm` on Metal1 and Metal3 with no via and no other net's Metal2 within 1 µm. It looks at `in_route` alone, so it does not see the short links above.

## Figures over the corners

The table gives each row's least, typical and greatest value over the seven corners at 1.08 V and 1.2 V, from the sign-off run of this release (`signoff run signoff/preamp.toml`, which ended SIGNOFF PASS) on the merged extraction of the layout. Typ is tt at 1.08 V. The offset row is 3σ of 40 mismatch samples at ss_cold and ss_hot and 1.08 V.

| row | Min | Typ | Max | limit | status |
|---|---|---|---|---|---|
| in_1k_1meg (pA rms) | 40.0 | 45.5 | 53.4 | ≤ 60 | met |
| in_1k_100k (pA rms) | 3.10 | 3.78 | 5.04 | ≤ 6 | met |
| pm (deg) | 57.9 | 62.0 | 65.5 | ≥ 50 | met |
| bw (MHz) | 10.6 | 13.1 | 16.2 | ≥ 1 | met |
| idd (mA) | 0.315 | 0.363 | 0.431 | ≤ 2 | met |
| offset, 3σ about the mean (mV) | −1.04 | | 1.13 | within ±5 | met |
| pulse (%) | 1.07 | 1.29 | 1.61 | ≤ 2 | met |
| startup (ms) | 4.70 | 5.12 | 5.82 | ≤ 20 | met |
| pm_6p (deg), stretch | 80.2 | 81.7 | 83.0 | ≥ 50 | met |
| floor_10k (fA/√Hz), stretch | 7.54 | 9.69 | 13.7 | ≤ 15 | met |
| psrr (dB), stretch | 36.2 | 38.0 | 39.4 | ≥ 40 | missed |
| recovery (ms), stretch | 1.54 | 2.07 | 2.40 | ≤ 5 | met |
| area (µm²), stretch | | 112,028 | | ≤ 40,000 | missed |

The worst in_1k_1meg and in_1k_100k are at ff_hot, where the servo's quiescent current and the input device's gate current are highest. The worst phase margin is at ff_cold and 1.2 V. The pulse row's worst is 1.61 % at ff_cold and 1.2 V against 2 %. The 0.301 fF from `in` to `fb` takes about 0.22 % of it on the lowest C_F of the committed design point (0.135 pF at the bcs cap corner), well inside its 0.56 % share. The psrr stretch row misses by up to 3.8 dB. The schematic misses it too, with 34.97 dB to 38.20 dB over the corners and supplies (worst at ss_hot and 1.08 V) in the `psrr_schematic` study of `make studies` on the committed design point of this release. The OTA's bias passes the supply on. In the `pbias_sink` study of `make studies` on the committed design point of this release, an operating point of the schematic at tt, 27 °C and 1.08 V, the OTA's pbias sink has an output conductance of 8.66 µS against the 168 µS of the pbias diode, so pbias follows a ripple on vdd at 0.951 V/V at 10 kHz. casn ripples with it, and so do the input pair's drains, whose gate-drain capacitance carries the ripple into `in`. A cascode on the pbias sink, its gate on `cass`, is planned for a later release, and this release does not change the OTA. `vout_v` of the op bench stays within 7.8 mV of vcm at every corner.

## Testbenches

Each bench is a plain ngspice deck under `benches/`, drawn by the writers from the committed design point. It joins `out` to `fb` with a 0 V source, loads `in` with `csrc` and `out` with `cload`, and takes the supply and the row's parameters from signoff.

| bench | analysis | figures |
|---|---|---|
| op | .op | `idd_ma`, `vout_v`, `vin_v` |
| loop | Tian probe at the `out`-`fb` break (two .ac runs), then a third .ac with the loop closed | `pm_deg`, `ugf_mhz`, `gm_db`, `bw_mhz` (the last −3 dB fall of the transimpedance against 1/(2πf·C_F) from 10 kHz to 100 MHz) |
| noise | .noise at `out` against an AC current into `in` | `in_1k_1meg_pa`, `in_1k_100k_pa`, `in_10k_fa` |
| pulse | two .tran runs from rest, ±ipulse for tpulse, read 2 µs after the pulse, with C_F measured on an identical cap_cmim | `err_pct`, the worse direction |
| psrr | .ac with 1 V on vdd and on vcm | `psrr_10k_db` |
| offset | .op under mismatch | `vos_mv` |
| startup | .tran from a 10 µs ramp with `in` starting below and above `vcm`, then ±4 nA for 100 µs from rest, largest step 2 µs through the overload | `settle_ms`, `recover_ms`, the worse of each |

`tests/test_benches.py` runs every bench on a stand-in cell with an ideal servo (`tests/cases/`) at tt and 1.08 V, and in failing cases. Only some of the figures meet a hand value there. The others are held to a range, which catches a broken bench but not a wrong figure.

| bench | figure | held to |
|---|---|---|
| op | `idd_ma` | hand value, the sum of the OTA's mirror branches at 10 µA, within 10 % |
| op | `vout_v`, `vin_v` | hand value, vcm (0.54 V), within 2 mV and 1 mV |
| pulse | `err_pct` | hand value, the stand-in servo's droop over C_F, within 0.05 % |
| noise | `in_10k_fa` | hand value, between the stand-in servo's shot noise and 1.5 times it |
| noise | `in_1k_100k_pa`, `in_1k_1meg_pa` | range, above that shot noise over the band and `in_1k_1meg_pa` under 60 pA |
| loop | `pm_deg` | range, 45° to 75° |
| loop | `gm_db`, `ugf_mhz` | range, over 6 dB and 2 MHz to 20 MHz |
| loop | `bw_mhz` | range, 1.5 to 2.5 times `ugf_mhz` |
| offset | `vos_mv` | range, within ±0.5 mV |
| psrr | `psrr_10k_db` | range, 20 dB to 60 dB |
| startup | `settle_ms` | range, 0 to 20 ms |
| startup | `recover_ms` | range, 0 to 5 ms |

So psrr, startup, recovery and the loop's phase margin are checked against ranges only. A loop bench with a stand-in servo corner at 624 Hz finds that corner within 5 % when its sweep starts at 1 Hz, and still prints the same loop bandwidth within 2 %.

## Planted faults

| fault | edit | caught by | sign-off run of this release |
|---|---|---|---|
| comp_cap_third | the OTA's Miller capacitor keeps one unit of three | spec:pm | caught |
| servo_bias_x10 | the class-AB stack's reference currents 4.7 times wider, which gives about ten times the servo bias because the class-AB loop is translinear (1.12 nA and 1.08 nA at tt and 1.08 V against 129 pA and 92 pA) | spec:in_1k_100k | caught |
| tail_half | the OTA's tail source keeps half its fingers | spec:vn_1meg | caught |
| guard_ring_deleted | the OTA's generator leaves out the guard ring | `make layout-check` printing `guard ring: FAIL` | caught |

The circuit faults are built with `make views pex`, or `make views` for the OTA's. The servo bias figures of the second row are the quiescent currents of `source_out` and `sink_out` in the `servo_bias_x10` study of `make studies` on the committed design point of this release. It applies the patch to a copy of the design point and runs an operating point of the preamplifier's schematic at tt, 27 °C and 1.08 V with and without it.

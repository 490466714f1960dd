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

- **Proportional path.** `fb` drives an rppd resistor R_P (two serpentines, `upper` and `lower`, about 1.66 MΩ) into the node `sum`, which a small lv amplifier holds at `vcm` through a class-AB output pair (`sum_n`, `sum_p`) with a floating class-AB control. Copies of that pair feed two series-parallel hv mirrors of ratio N = 3600 into `in`. Each diode is a set of parallel units and each output a series stack of the same unit (0.3 µm × 2 µm, bodies on the rails), so a diode of F units against a stack of S units divides by F·S. The committed design point has F = 360 and S = 10. G_p is therefore 1/(3600·R_P), and the sinking side at `sum` becomes the sourcing side at `in`, which is the sign that the loop needs.
- **Integral path.** An hv PMOS gm-C integrator with a tail of picoamperes senses the tap across `lower` (62 kΩ, about 1/27 of R_P) against `sum` and charges a 46 µm × 46 µm cap_cmim. Its output drives a degenerated hv PMOS pair that injects the integral current at `sum`, so the integral current passes the same mirrors. At DC the integrator carries the gate leakage of `in` and holds `out` at `vcm`. The integral corner ω_i is about g_int·g_shift·R_tap/C_hold, so it follows the tap's resistance and not R_P's.
- **Bias.** The servo's lv branches mirror the OTA's `ibias` net at 0.1 µA and more. A chain of hv mirrors takes the integrator's tail down to picoamperes. Every device that runs at picoamperes is an hv device, because a thin-oxide NMOS leaks 0.15 nA at VGS = 0 at 27 °C and up to 5 nA at ff and 85 °C.

The quiescent current of the two output devices at `in` is the servo bias, and their shot noise together with the gate current's is the white floor of the input noise. The sizer scales the upper piece of R_P so that the highest hand value of G_p over the corners meets the droop budget less 10 %, with the droop taken 2 µs after the pulse, where the pulse bench reads it. The hand value and ngspice agree within 0.3 % at tt (0.167 nS both, in the sizer's confirmation of the committed design point).

The two integrators of the loop, C_F and the servo's, form a double pole that stays damped while ω_i ≤ G_p/(4·C_F). The sizer's confirmation reads the input admittance Y = G_p·(1 + ω_i/s) + s·C_F at 30 Hz and 300 Hz at every corner and supply. Im(Y)/ω = C_F − G_p·ω_i/ω² at the two frequencies gives C_F and G_p·ω_i apart, and the real part gives G_p. 40 fixed-seed mismatch samples of the MOS devices at tt and 1.08 V spread G_p by σ = 12.8 %, so each corner's ω_i is held under G_p·(1 − 3σ)/(4·C_F) from its own reading. The table is that confirmation of the committed design point. The integrator's tap was cut from 20 to 8 segments in this release, because with the droop budgeted at the read time the old servo read 255 rad/s at ss_cold and 1.2 V against a bound of about 140 rad/s.

| corner | G_p | C_F | ω_i | G_p·(1 − 3σ)/(4·C_F) | share of the bound |
|---|---|---|---|---|---|
| tt, 1.08 V | 0.167 nS | 0.1504 pF | 98 rad/s | 171 rad/s | 57% |
| tt, 1.2 V | 0.168 nS | 0.1504 pF | 104 rad/s | 172 rad/s | 61% |
| ss_cold, 1.08 V | 0.151 nS | 0.1652 pF | 97 rad/s | 140 rad/s | 69% |
| ss_cold, 1.2 V | 0.152 nS | 0.1652 pF | 106 rad/s | 142 rad/s | 75% |
| ss_hot, 1.08 V | 0.151 nS | 0.1653 pF | 69 rad/s | 141 rad/s | 49% |
| ss_hot, 1.2 V | 0.152 nS | 0.1653 pF | 73 rad/s | 141 rad/s | 52% |
| ff_cold, 1.08 V | 0.186 nS | 0.1356 pF | 127 rad/s | 211 rad/s | 60% |
| ff_cold, 1.2 V | 0.188 nS | 0.1356 pF | 135 rad/s | 213 rad/s | 64% |
| ff_hot, 1.08 V | 0.185 nS | 0.1358 pF | 87 rad/s | 209 rad/s | 42% |
| ff_hot, 1.2 V | 0.185 nS | 0.1358 pF | 92 rad/s | 210 rad/s | 44% |
| sf, 1.08 V | 0.167 nS | 0.1505 pF | 93 rad/s | 171 rad/s | 54% |
| sf, 1.2 V | 0.169 nS | 0.1505 pF | 99 rad/s | 172 rad/s | 57% |
| fs, 1.08 V | 0.166 nS | 0.1504 pF | 103 rad/s | 170 rad/s | 61% |
| fs, 1.2 V | 0.168 nS | 0.1504 pF | 110 rad/s | 171 rad/s | 64% |

The same confirmation draws three times the budgeted leakage (630 pA) out of `in` and reads the operating point, at its confirmation corners. The sourcing side carries it with `out` still within 50 mV of `vcm`.

| corner | out − vcm with 630 pA out of in | in − vcm |
|---|---|---|
| tt, 1.08 V | +15.5 mV | +0.04 mV |
| ss_hot, 1.08 V | +42.4 mV | +0.06 mV |
| ff_hot, 1.2 V | +49.6 mV | +0.08 mV |

## Layout

`miyo_gauge/layout/preamp.py` draws the cell with klayout.db. The OTA's own layout is placed as an instance, with the servo and its bias to its left and a column between them that holds C_F and the shielded `in` route. The servo is a block of rows around one routing channel, with every hv device in its thick-oxide well and the hv devices whose body is a net other than vdd or vss in wells of their own, which stand side by side above the source array. The rows are as long as the resistors side by side, with the two degeneration resistors standing over `reference`, and the capacitors `hold` and `compensation` lie over the serpentine `upper`, which has nothing above its Metal1 ends. Each 360-finger mirror diode is folded into 6 rows of 60 parallel fingers with fingers of 0.3 µm at L = 2 µm. Each output of the two mirrors is a series stack of the design point's `series` count (10), drawn as one PCell with a 0.3 µm finger for each unit. Only its end strips are wired, to the rail and to `in`, so each inner strip is the node between two units, and Magic extracts the units as separate devices. The inner strips are carried on in Metal1 away from the gate, because a strip on a 0.3 µm finger is under Metal1's least area. The servo is shifted along y for the lowest cell in which both OTA rails meet its spines, and the `ibias` trunk jogs on Metal5 beside the OTA onto the OTA's own trunk. C_F sits beside the OTA's `inn`, with its top plate on `in`.

C_F is drawn without the PCell's TopMetal1 lid. One TopMetal1 tongue of the least width (1.64 µm) crosses the 0.6 µm Metal5 margin of the bottom plate from below and holds a column of three Vmim. Note that Magic counts the fringe from the edges of a full lid to that margin as wiring from `in` to `fb`, and with the lid that part read 0.780 fF in signoff's extraction of an earlier release. `fb` is joined to `out` outside the cell, so the wiring beside C_F is the capacitance from `in` to `fb` and from `in` to `out` together. In `make pex` on the layout of this release it is 0.386 fF, 0.287 fF to `fb` and 0.098 fF to `out`, against the 0.75 fF that the pulse budget gives it. `make pex` prints both parts and their sum and fails when the sum is over the budget. As a hand check from the coefficients of the kit's Magic extraction rules, the tongue's crossing of the margin gives 0.042 fF of overlap (1.64 µm × 0.6 µm at 42.7 aF/µm²), at most 0.079 fF of fringe from its two edges (65.9 aF/µm) and at most 0.060 fF from the margin's edge below it (36.4 aF/µm), 0.18 fF in all.

The `in` net runs on Metal2 inside the subcell `in_route`, between a Metal1 shield below and a Metal3 shield above, both on `vcm` and tied together by via stacks 1.1 µm from the route. Other nets' Metal2 stays at least 1 µm from the route. Five short Metal2 links of `in` lie outside `in_route`: one from each output device's drain track to the route, the rise to C_F's via stack, and the crossing of the OTA's guard ring to its `inn` track. The shields reach over them too, and inside the ring the crossing lies over a vss plate of Metal1 joined to the ring. In `make views` of this release the plate is 0.7 µm wide, so the 0.2 µm gap between it and the Metal1 cover of the pair's end dummy below it would break M1.e (0.22 µm beside a line wider than 0.3 µm), and the gap is filled with Metal1 instead. Where a shield must keep its space from other metal, a gap of 0.25 µm is left: next to each output drain's Metal1, on Metal3 below C_F's stack, and on Metal1 before the guard ring. These gaps come to 0.395 µm² (7.1 µm² in the last release), as the listed case of `tests/test_layout_check.py` measures them on the drawn cell and prints them under `pytest -s`.

Magic extracts each 0.3 µm finger of the two mirror diodes as a device of its own, 1,795 MOS devices in all on the layout of this release. `make pex` takes signoff's Magic extraction (`signoff extract`) and merges every set of parallel MOS fingers with equal gate, body, length and finger width into one device with their widths, areas and perimeters summed (`miyo_gauge/pex.py`). That leaves 82 MOS devices beside the 13 resistors and capacitors and every one of Magic's 598 parasitic capacitors. The units of a series stack do not merge, because each has its own pair of drain and source nets. The configuration names that copy as the cell's `extracted` netlist, which signoff holds to the schematic in LVS and to at least half of Magic's capacitance. The merge is not exact. Under the kit's model a device of summed fingers carries less gate capacitance than the same fingers drawn apart, so the merged netlist reads the noise at high frequencies and psrr better than the drawn cell.

The areas below are bounding boxes measured with klayout.db on `build/gds/preamp.gds`, drawn by `make views` from the committed design point of this release. The whole cell, the OTA and the servo were measured on the final drawing; the rows inside the servo and the column were measured on the same servo before the OTA gained its pbias cascode, whose generator now prefers an arrangement no taller than 1.2 times its width so that it stays within the servo's height. The bands of the servo are measured across its full width.

| part | width × height | area |
|---|---|---|
| whole cell | 304.6 µm × 179.4 µm | 54,643 µm² |
| OTA (`preamp_ota`) | 136.3 µm × 170.5 µm | 23,250 µm² |
| of which the Miller capacitor, four units | 30.1 µm × 120.3 µm | 3,617 µm² |
| servo and bias (`servo`) | 148.3 µm × 179.4 µm | 26,605 µm² |
| of which the resistor band, with the capacitors over it | 148.3 µm × 72.9 µm | 10,805 µm² |
| of which `upper` (R_P) | 112.3 µm × 67.9 µm | 7,622 µm² |
| of which `hold`, over `upper` | 47.2 µm × 47.2 µm | 2,228 µm² |
| of which `compensation`, over `upper` | 27.2 µm × 27.2 µm | 740 µm² |
| of which the sink diode array | 148.3 µm × 14.0 µm | 2,079 µm² |
| of which the rows and their channel | 148.3 µm × 63.9 µm | 9,472 µm² |
| of which the channel | 148.3 µm × 22.4 µm | 3,322 µm² |
| of which each output stack | 25.3 µm × 2.3 µm | 59 µm² |
| of which the source diode array | 148.3 µm × 15.2 µm | 2,257 µm² |
| of which the wells of the integrator and the level shift | 148.3 µm × 13.3 µm | 1,971 µm² |
| column between the servo and the OTA | 20.0 µm × 179.3 µm | 3,590 µm² |
| of which the shielded route (`in_route`) | 40.0 µm × 56.7 µm | 2,266 µm² |
| of which C_F | 11.2 µm × 11.2 µm | 124 µm² |

The route cell's box is wider than the column, because the run and its upper shield go on 18 µm into the OTA's box to its `inn` track.

The cell is 1.37 times the stretch row's 40,000 µm². The OTA and the servo's block alone come to 49,855 µm², so the row cannot be met without a smaller servo block or OTA. In the servo, `upper` sets both the rows' length and the resistor band's height, and the rows with their channel are the next largest part. The space above and below the OTA (135.8 µm wide, 27.6 µm high in all) stays empty, because the servo sets the cell's height.

`make layout-check` reads both GDS files and confirms that the pair is common-centroid (the halves' area-weighted centroids within 5 nm, rows ABBA over BAAB), that a dummy ends each row of the pair, that a closed ptap ring encloses the pair, and that the Metal2 of `in` in `in_route` lies under `vcm` on Metal1 and Metal3 with no via and no other net's Metal2 within 1 µm. It looks at `in_route` alone, so it does not see the short links above.

## Figures over the corners

The table gives each row's least and greatest value over the seven corners at 1.08 V and 1.2 V, and where the worst lies, from the sign-off run inside `.ci/run` on a clean clone of this release's last commit (6582c9e), which ended SIGNOFF PASS on the merged extraction of the layout. The sampled rows are taken over 40 fixed-seed samples at the corner named.

| row | least | greatest | worst at | limit | status |
|---|---|---|---|---|---|
| vn_1meg (nV/√Hz), OTA alone | 3.69 | 5.51 | ss_hot, 1.08 V | ≤ 6 | met |
| in_1k_1meg (pA rms) | 40.0 | 53.2 | ss_hot, 1.08 V | ≤ 60 | met |
| in_1k_100k (pA rms) | 2.95 | 4.79 | ff_hot, 1.2 V | ≤ 6 | met |
| pm (deg) | 55.1 | 67.7 | ff_hot, 1.2 V | ≥ 50 | met |
| bw (MHz) | 8.38 | 12.9 | ss_hot, 1.08 V | ≥ 1 | met |
| idd (mA) | 0.265 | 0.364 | ff_hot, 1.2 V | ≤ 2 | met |
| offset, 3σ about the mean (mV) | | −0.94 | ss_hot, 1.08 V | within ±5 | met |
| pulse (%) | | 1.08 | ff_hot, 1.2 V | ≤ 2 | met |
| startup (ms), `in` clamped | 6.62 | 8.68 | ff_hot, 1.2 V | ≤ 20 | met |
| ota_gain (dB), own row | 85.2 | 95.7 | ss_hot, 1.08 V | ≥ 80.4 | met |
| sat_margin (mV), own row | 12.6 | 53.5 | ss_cold, 1.08 V | ≥ 0 | met |
| gp_window (nS), own row, every sample at tt | | 0.131 | tt, 1.08 V | 0.122 to 0.207 | met |
| gp_spread, own stretch row, σ/mean at tt | | 0.0637 | tt, 1.08 V | ≤ 0.062 | missed |
| pm_6p (deg), stretch | 79.1 | 84.2 | ff_hot, 1.2 V | ≥ 50 | met |
| floor_10k (fA/√Hz), stretch | 7.18 | 13.0 | ff_hot, 1.2 V | ≤ 15 | met |
| psrr (dB), stretch | 40.1 | 43.0 | ff_hot, 1.08 V | ≥ 40 | missed on the drawn fingers, met on the merged netlist only |
| recovery (ms), stretch | 2.23 | 7.93 | ss_hot, 1.2 V | ≤ 5 | missed |
| ota_offset_sigma (mV), stretch | | 0.301 | tt, 1.08 V | ≤ 0.39 | met |
| area (µm²), stretch | | 54,643 | | ≤ 40,000 | missed |

The worst in_1k_100k is at ff_hot, where the servo's quiescent current and the input device's gate current are highest, and the worst in_1k_1meg at ss_hot, where the OTA's voltage noise is highest. psrr reads better on the merged netlist than on the drawn fingers, because a merged device carries less gate capacitance (see Layout). The startup row times the clamp at `in` alone and is not the time to a working channel, because `out` returns to its rest later and a pulse soon after can fail the pulse row (see The offset bench's operating point). The recovery row misses at ss_hot and 1.2 V after extraction, where the sizer's schematic runs of the startup bench read at most 3.46 ms, and its cause is not traced yet. σ(G_p) reads 6.4 % over signoff's samples of the extracted cell against 4.3 % over the sizer's MOS-only samples of the schematic, and the gap is not traced either. Every sample still lies inside the window.

## Testbenches

Each bench is a plain ngspice deck under `benches/`, drawn by the writers from the committed design point. It joins `out` to `fb` with a 0 V source, loads `in` with `csrc` and `out` with `cload`, and takes the supply and the row's parameters from signoff.

| bench | analysis | figures |
|---|---|---|
| op | .op | `idd_ma`, `vout_v`, `vin_v` |
| loop | Tian probe at the `out`-`fb` break (two .ac runs), then a third .ac with the loop closed | `pm_deg`, `ugf_mhz`, `gm_db`, `bw_mhz` (the last −3 dB fall of the transimpedance against 1/(2πf·C_F) from 10 kHz to 100 MHz) |
| noise | .noise at `out` against an AC current into `in` | `in_1k_1meg_pa`, `in_1k_100k_pa`, `in_10k_fa` |
| pulse | two .tran runs from rest, ±ipulse for tpulse, read 2 µs after the pulse, with C_F measured on an identical cap_cmim | `err_pct`, the worse direction |
| psrr | .ac with 1 V on vdd and on vcm | `psrr_10k_db` |
| offset | .op under mismatch, from nodesets on `in`, `out` and `fb` at vcm | `vos_mv` |
| startup | .tran from a 10 µs ramp with `in` starting below and above `vcm`, then ±4 nA for 100 µs from rest, largest step 2 µs through the overload | `settle_ms`, `recover_ms`, the worse of each, both timing `in` alone |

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
| offset | `vos_mv` | range, within ±0.5 mV, and the stand-in's shift of +2 mV and −3 mV within 0.01 mV |
| psrr | `psrr_10k_db` | range, 20 dB to 60 dB |
| startup | `settle_ms` | range, 0 to 20 ms |
| startup | `recover_ms` | range, 0 to 5 ms |

So psrr, startup, recovery and the loop's phase margin are checked against ranges only. The startup bench integrates with Gear's method at a relative tolerance of 1e-4 and an absolute current tolerance of 1 fA, and hangs 1 fF from every node to ground (`cshunt`). With the trapezoidal rule its run from `in` at vdd stopped at 4.3 µs into the ramp (timestep too small at `ibias`) on the extracted cell of the plain mirrors at ff_cold and 1.08 V, while the schematic ran through. With series stacks at the servo's outputs, whose inner nodes carry picoamperes on well under 1 fF, each of Gear's method alone, a tighter relative tolerance and the shunt stopped the same way at one or more of the 14 corners and supplies of the schematic, in runs of the sizer's 10-unit candidate made outside the project, and the three together with the 1 fA tolerance ran through all 14. The default absolute tolerance of 1 pA is as large as the servo's currents, and 1 fF is under a thousandth of the capacitance at `in`, `out` and `hold`. The offset bench holds gmin at 10 fS, because one mismatch sample of the extracted cell at ss_cold and 1.08 V found no operating point at the default 1 pS, which is a few percent of the stacks' conductance. The servo's admittance read of the sizer is held to the stand-in's known integrator corner at 5 Hz and 50 Hz within 5 % in `tests/test_servo.py`. A loop bench with a stand-in servo corner at 624 Hz finds that corner within 5 % when its sweep starts at 1 Hz, and still prints the same loop bandwidth within 2 %.

## Operating regions

The design point marks in each cell the devices that must stay saturated (`saturated`): every MOS device of the OTA but the pair's dummies, and every MOS device of the servo and its bias, which are all sources, mirrors, cascodes or amplifiers. The regions bench (`miyo_gauge/regions.py`) reads them at every corner and supply on the extracted cell and prints `sat_margin_mv`, the least VDS − 2·ID/gm over them. 2·ID/gm is the saturation voltage that the sizer takes from the tables as 2/(gm/ID), so the bench and the sizer share one definition. The own binding row `sat_margin` holds the figure at 0 mV or more.

signoff renumbers the extracted devices, so `@m` probes of the schematic's names do not reach them, while the nets keep their names. The bench is therefore a command that signoff runs in place of a deck. It flattens the netlist that signoff hands it, naming an inner net of the OTA as Magic does (`xota_tail`), finds each marked device by its model, gate, body and the nets of its drain and source from the cell's connectivity, and then probes the devices it found (`ids`, `gm` and `vds`). Parallel fingers and units of one device are summed. A series stack of unit devices counts as one device, with VDS across the whole stack and 2·ID/gm of its top unit, and it is followed from its top through inner nodes that have no names after extraction. A marked device that the bench cannot find, or a probe that the run does not print, fails the bench. The deck shunts every node to ground with 1 PΩ (`.option rshunt`), which draws at most 1.2 fA at the highest supply, because without it gmin and source stepping found no operating point of the extracted cell with the `shift_tail_gate` fault at ff_hot and 1.2 V in this release, and the row read an error there instead of a fail.

In the sign-off run of this release the least margin is 12.5 mV, at the servo integrator's tail (`integrator_tail`) at ss_cold and 1.08 V. Every other corner and supply keeps 27 mV or more, with the OTA's load mirror, load cascode or input cascode least. The full sign-off run on this release's design point read the same 12.5 mV there, and 30.7 mV at least for the OTA, at the load cascode on the output side at ff_hot and 1.2 V. The input pair kept 56.7 mV, the output sink 61.3 mV, the pbias sink 60.4 mV and its cascode 331.7 mV. The planted fault `shift_tail_gate`, the servo's level-shift tail gated from `chain_p` instead of `pbias`, puts that tail into triode and fails the row. In the fault's run of the same sign-off run the tail's margin reads −362 mV to −555 mV over the corners, where the clean cell's lies between 56 mV and 275 mV after extraction in the same run.

## The offset bench's operating point

The offset bench starts its operating point with nodesets on `in`, `out` and `fb` at vcm, the clamped state. Without them, one of 40 mismatch samples of a lower-current sizing at ss_cold and 1.08 V failed gmin and source stepping, and ngspice's transient fallback settled with `in` at −412 mV, which the row read as that sample's offset. A latching stand-in in `tests/cases/` shows the same: its plain operating point lands at −540 mV, the bench's at −0.27 mV, the hand value.

The startup bench ramps the supply, the bias and vcm from zero with `in` starting at 0 and at vdd, at every corner and supply, and every run settles clamped within 1 mV and stays there to 25 ms. It reads `in` alone. `out` first sits at the upper rail and then falls below `vcm`, and it returns to its rest later than `in`, as the servo's integrator unwinds, so a 4 nA pulse soon after the start-up time can clip against vss and fail the pulse row at the slow corners and 1.08 V. The bench runs on nominal devices only, with every node but `in` starting at zero, so it shows that a nominal part powers up clamped. It does not show whether a mismatched sample like the one above can reach its latched state at power-up. That stays open until the startup bench runs under the same mismatch samples.

## Planted faults

| fault | edit | caught by | sign-off run of this release |
|---|---|---|---|
| comp_cap_third | the OTA's Miller capacitor keeps its four units at a side of 16.64 µm instead of 28.87 µm, a third of its value | spec:pm | caught |
| servo_bias_x10 | the class-AB stack's reference currents 4.7 times wider, which gives about ten times the servo bias because the class-AB loop is translinear (1.11 nA and 1.08 nA at tt and 1.08 V against 128 pA and 93 pA) | spec:in_1k_100k | caught |
| tail_half | the OTA's tail source keeps half its fingers | spec:vn_1meg | caught |
| shift_tail_gate | the servo's level-shift tail gated from `chain_p` instead of `pbias`, in the cell's connectivity | spec:sat_margin | caught, −554.5 mV at least |
| guard_ring_deleted | the OTA's generator leaves out the guard ring | `make layout-check` printing `guard ring: FAIL` | caught |

The circuit faults are built with `make views pex`, or `make views` for the OTA's. The servo bias figures of the second row are the quiescent currents of `source_out` and `sink_out` in the `servo_bias_x10` study of `make studies` on the committed design point of this release. It applies the patch to a copy of the design point and runs an operating point of the preamplifier's schematic at tt, 27 °C and 1.08 V with and without it.

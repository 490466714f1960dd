# Preamplifier sizer

`miyo-gauge size` sizes the OTA cell `preamp_ota`, and the preamplifier cell `preamp` around it, from the locked limits (`signoff/preamp.limits.toml`), the design choices (`specs/preamp.toml`) and the device tables, and writes the design point `build/design/preamp.json`. `make` runs it before it draws, and `make design` copies the result over `design/preamp.json` when you accept it. Writers and the layout generator read only the committed copy. The sign-off configuration holds the two files equal, so a committed design point that the sizer would not write again fails the run.

## The OTA

The OTA is a telescopic cascode with a PMOS common-source second stage. The input pair and its cascodes are NMOS, the load is a low-voltage PMOS cascode mirror whose gates tie to the diode-side cascode drain (`mirror`), and the second stage sinks into a cascoded NMOS current source. A Miller capacitor with an rppd nulling resistor compensates it. Every bias is drawn from the 10 µA at `ibias`.

| group | role | bias |
|---|---|---|
| input_pair | NMOS pair, four units a side in common centroid | tail at vcm less its VGS |
| input_cascode | NMOS cascodes | gate `casn` |
| load_mirror, load_cascode | low-voltage PMOS cascode mirror | gates `mirror` and `casp` |
| tail_source, output_sink, casp_sink, pbias_sink | mirrors of `bias_reference` | gate `ibias` |
| second_stage | PMOS common source at the load's current density | gate `first` |
| output_cascode | cascode of the sink | gate `cass` |
| casp_diode | PMOS diode in strong inversion | sets the load's VSD as its VSG less the load cascode's |
| pbias_diode | PMOS diode in moderate inversion | gate of casn_source and cass_source |
| casn_source, casn_diode | NMOS diode from `casn` to `tail` | sets the input devices' VDS, and follows vcm through the tail |
| cass_source, cass_diode | NMOS diode from `cass` to vss | sets the sink's VDS |

Each NMOS cascode's diode has its cascode's length at a lower current density. A diode in strong inversion, as first drawn, drifts the wrong way with temperature, so the input cascode fell out of saturation at 85 °C. The PMOS sources of `casn` and `cass` have a gate of their own (`pbias`), because at the strong-inversion VSG of `casp_diode` they need more than the 0.18 V that is left above `casn` at 1.08 V.

## How it sizes

The sizer works as a designer does by hand, from the device tables. For each candidate it draws every group at its gm/ID at tt and 27 °C, then solves the node voltages of the whole OTA at each of the seven corners and both supplies by substitution from `ibias` through every branch. Each device's gm/ID, VGS, gm, gds, gmb, capacitances, noise and gate current come from the tables at its own VDS and VSB. It does this with `out` at vcm and at vcm ± 0.27 V.

1. **Budgets.** ΣC is the 1 pF source, C_F, the input device's Cgg and the wiring and servo capacitances of the choices. The pulse row's limit less its 10 % margin (1.8 %) is shared out: the wiring share is 0.75 fF on the lowest C_F (0.56 %), the gain share is the error that the own row's 80.4 dB leaves at the least β (0.18 %), and the droop takes the rest (1.07 %). The droop share sets C_F/G_p, and with it G_p and the integral corner ω_i = G_p/(4·C_F).
2. **Search.** A centring pass tries 128 bias settings (the gm/ID of the load, load cascode, input cascode, `casn_diode` and `casp_diode`) on a nominal pair and keeps the two whose worst first-stage saturation margin over corners is largest. The pair pass then tries each pair length, W·L and current on those settings. The second-stage pass sizes the second stage, the sink and `cass` on the cheapest first stage of each pair area. Last, the compensation pass picks the least Miller capacitor that keeps the phase margin. A candidate is dropped at the first row that it misses, in the order ss_hot, ss_cold, ff_hot, tt, ff_cold, sf and fs. Of the whole OTAs that meet every row, the sizer keeps the one with the least supply current, and among those within 5 % of it the one with the least in_1k_1meg.
3. **The preamplifier.** The cell `preamp` takes C_F as a square cap_cmim of the chosen capacitance, and the servo's devices from the choices' `[servo.devices]` table. The sizer scales the two rppd pieces of the servo's R_P alike until the highest hand value of G_p = 1/(N·R_P) over the corners meets the droop budget's G_p less 10 %, where N is the servo's output mirror ratio (3600, from equal fingers) and R_P follows the kit's rppd model at each corner's sheet resistance and temperature.
4. **Confirmation.** The chosen candidate's schematics are drawn and netlisted, and ngspice runs the OTA's otagain and otanoise benches and an operating point, and the preamplifier's noise and loop benches, its input admittance at 30 Hz and 300 Hz and its operating point with three times the leakage drawn out of `in`, at tt and 1.08 V and at the worst predicted corner of noise and of gain. The real part of that admittance is G_p, because the integral path and C_F are both imaginary there. Both sets of figures are written into the design point.

A candidate is held to these targets at every corner and supply.

| target | value | reason |
|---|---|---|
| vn_1meg | ≤ 5.4 nV/√Hz | the row's 6 nV/√Hz less 10 % |
| ota_gain, least of the three output levels | ≥ 81.2 dB | the own row's 80.4 dB plus 10 % of the error it allows |
| offset, 3σ at ss_cold and ss_hot | ≤ 3.5 mV | the row's 5 mV less 30 % |
| in_1k_1meg, in_1k_100k | ≤ 54 pA and ≤ 5.4 pA rms | the rows less 10 % |
| phase margin at each corner's β | ≥ 60° | the loop's noise gain, not unity gain |
| VSG of the load and the second stage at ss_cold, 1.08 V | ≤ 0.65 V | the first stage's output must rest at 0.4 V or more |
| saturation, out at vcm | VDS ≥ 2/(gm/ID) + 20 mV | every device |
| saturation, out at vcm ± 0.27 V | VDS ≥ 2/(gm/ID) | every device, where ota_gain judges the gain |

The noise rows use the noise model with the servo arrangement of finding 15. The servo current is 2·I_bias + I_gate, so the floor is 4q·(I_bias + I_gate) + 4kT·G_p. I_bias is the choices' 110 pA, the servo's quiescent current at tt as drawn, and I_gate is 0.7 pA/µm² of the input device's W·L at 85 °C and the tables' gate current elsewhere. The in device's own channel noise works against its Cgs as well as against ΣC, so its share of v_n² is weighted by ((ΣC + Cgs)/ΣC)² in the capacitive term. Without that weight the model read in_1k_1meg 13 % to 17 % below ngspice, the case of finding 4. The offset is Pelgrom's, with the kit's coefficients read from its mismatch library (3.9 mV·µm for the NMOS VT, 2.2 mV·µm for the PMOS and 0.5 % and 0.33 % for the current factors), for the pair and the load mirror referred to the input. Its systematic part is the first stage's output error over its gain.

The saturation margin at the output's extremes is 0 mV and not 20 mV, because a cascoded sink at out = 0.27 V cannot hold two weak-inversion saturation voltages and two margins at 85 °C. At the hot corners the output cascode may then sit a little below PSP's own saturation voltage at those extremes. In weak inversion a cascode just short of saturation still gives gain, though less, so the sizer leaves those points to ota_gain, which reads the gain with `out` at both extremes. At 20 mV instead of 30 mV at rest, the first stage still closes at ss_hot and 1.08 V, where about 40 mV is left for the input device and its cascode together.

If no candidate meets every row, the sizer writes nothing and names the row that stopped most candidates with the best value that any reached, for example `row vn_1meg stopped 104 of 272 candidates, best 3.69 nV/rtHz at ss_hot 1.08 V` for a variant at 2 nV/√Hz. `miyo-gauge size --limits FILE --choices FILE` sizes any limits file of the locked form. `tests/cases/` holds a looser variant (vn_1meg ≤ 8 nV/√Hz, which the tests require to come out with less current, 324 µA against 422 µA in the pytest run of this release) and that 2 nV/√Hz one.

## The design point of this release

The committed `design/preamp.json` is the sizer's output of this release. The pair is 300 µm² a side (L = 1 µm) at 120 µA, the second stage runs at 60 µA and the Miller capacitor is 4 pF. The worst predicted figures over every corner and supply are the following.

| figure | worst | where |
|---|---|---|
| supply current of the OTA | 422 µA | ff_hot, 1.2 V |
| vn_1meg | 5.26 nV/√Hz | ss_hot, 1.08 V |
| ota_gain (least of out at vcm and vcm ± 0.27 V) | 83.3 dB | ss_hot, 1.08 V |
| GBW | 35.8 MHz | ss_hot, 1.08 V |
| phase margin at the loop's β | 63.0° | ff_cold, 1.2 V |
| loop crossover | 5.6 MHz | ss_hot, 1.08 V |
| bw | 8.6 MHz | ss_hot, 1.08 V |
| in_1k_1meg | 52.8 pA rms | ss_hot, 1.08 V |
| in_1k_100k | 5.18 pA rms | ss_hot, 1.08 V |
| gate current of the in device | 210 pA | ss_hot, 1.08 V |

The budgets are ΣC = 2.46 pF, β = 0.055 at least, C_F/G_p = 464 µs (G_p at most 0.291 nS) and ω_i = 485 rad/s. The in device leaks 210 pA at 85 °C (0.7 pA/µm² of its 300 µm²), so the servo's sourcing side must reach at least 630 pA, three times that. The servo's R_P is 1.19 MΩ at typ, and its hand G_p runs from 0.211 nS (ss_hot) to 0.262 nS (ff_cold) against the 0.262 nS target.

## Predicted against ngspice

The sizer's predictions are held against its own ngspice confirmation within 20 % (`miyo_gauge.agreement`, `tests/test_agreement.py`), with gains compared as linear ratios. The table is that check on the committed design point: predictions from the device tables in `build/gmid` and the rppd model, and ngspice on the candidate's schematic netlists in the run of `miyo-gauge size` that wrote it.

| corner | figure | predicted | ngspice | error |
|---|---|---|---|---|
| tt 1.08 V | input_gm (S) | 0.002762 | 0.002743 | +0.7% |
| tt 1.08 V | gbw_mhz | 42.4 | 43.63 | -2.8% |
| tt 1.08 V | gain_mid_db | 92.16 | 92.6 | -4.9% |
| tt 1.08 V | gain_db | 88.06 | 88.12 | -0.7% |
| tt 1.08 V | vn_1meg_nv | 4.351 | 4.435 | -1.9% |
| tt 1.08 V | in_1k_1meg_pa | 43.81 | 47.17 | -7.1% |
| tt 1.08 V | ugf_mhz (loop crossover) | 6.769 | 6.991 | -3.2% |
| tt 1.08 V | gp_ns (servo G_p) | 0.2339 | 0.2298 | +1.8% |
| ss_hot 1.08 V | input_gm (S) | 0.00232 | 0.002303 | +0.7% |
| ss_hot 1.08 V | gbw_mhz | 35.84 | 37.51 | -4.5% |
| ss_hot 1.08 V | gain_mid_db | 87.77 | 87.79 | -0.2% |
| ss_hot 1.08 V | gain_db | 83.34 | 82.96 | +4.5% |
| ss_hot 1.08 V | vn_1meg_nv | 5.261 | 5.374 | -2.1% |
| ss_hot 1.08 V | in_1k_1meg_pa | 52.76 | 54.83 | -3.8% |
| ss_hot 1.08 V | ugf_mhz (loop crossover) | 5.627 | 5.873 | -4.2% |
| ss_hot 1.08 V | gp_ns (servo G_p) | 0.2106 | 0.2086 | +1.0% |

The GBW and phase-margin model includes the pole-zero doublet of the load mirror and the pole of the PMOS load cascode's source node, whose gate capacitance of several pF puts that pole near 70 MHz. Without the cascode pole the model read the loop's phase 6° to 8° short of ngspice at the crossover.

The same run also records figures that the check does not hold to 20 %. The phase margin reads 67.3° and 70.2° against ngspice's 62.1° and 65.2°, and bw 10.8 MHz and 8.6 MHz against 13.3 MHz and 10.8 MHz. in_1k_100k reads 3.78 pA and 5.18 pA against 3.87 pA and 3.95 pA, and in_10k 10.3 fA and 14.8 fA against 9.8 fA and 9.3 fA, because at 85 °C the sizer takes the gate current at the measured upper density of 0.7 pA/µm², which the kit's model does not reach. Two of those figures are held by hand instead (`tests/test_preamp.py`). The loop crossover by hand, β·gm/(2π·Cc), is 6.67 MHz against the sizer's 6.77 MHz at tt. G_p by hand, 1/(3600·R_P) from the rppd model, is 0.234 nS against ngspice's 0.230 nS.

## Offset against noise

The frontier is each pair area's cheapest whole OTA that meets every row, from the same run. Offset σ is the random part at tt and 1.08 V, and the whole offset adds the systematic part.

| W·L a side | current a side | OTA supply | offset σ | whole offset | in_1k_1meg | in_1k_100k | vn_1meg |
|---|---|---|---|---|---|---|---|
| 250 µm² | 140 µA | 467 µA | 0.356 mV | 0.358 mV | 51.6 pA | 5.00 pA | 5.29 nV/√Hz |
| 300 µm² | 120 µA | 422 µA | 0.326 mV | 0.328 mV | 52.8 pA | 5.18 pA | 5.26 nV/√Hz |
| 350 µm² | 120 µA | 424 µA | 0.303 mV | 0.305 mV | 53.5 pA | 5.38 pA | 5.08 nV/√Hz |

The pair areas of 100 µm² to 200 µm² gave no whole OTA within the search. The 300 µm² and 350 µm² pairs cost the same current within 5 %, and the sizer keeps the one with less in_1k_1meg. None reaches the 0.30 mV target of finding 18, so the miss stays listed under `gauge:study:yield` for the planned offset trim. A larger pair would cost in_1k_100k (its gate current at 85 °C) and ΣC. The stretch row `ota_offset_sigma` of the sign-off run of this release simulated σ = 0.349 mV from 40 mismatch samples at tt and 1.08 V, where the sizer predicts 0.328 mV for the whole offset.

## Run time

`make bench-size JOBS=2` sizes once into `build/design-bench/` and prints the counts and the time. Its run on this machine printed `size: 432 candidates, 2873 corner points, 14 ngspice runs in 65.3 s on 2 workers`, against a target of 2 minutes, and the design point it wrote equals the committed one, which was sized on 4 workers.

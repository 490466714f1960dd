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

1. **Budgets.** ΣC is the 1 pF source, C_F, the input device's Cgg and the wiring and servo capacitances of the choices. The pulse row's limit less its 10 % margin (1.8 %) is shared out: the wiring share is 0.75 fF beside C_F (from `in` to `fb` and to `out`) on the lowest C_F (0.56 %), the gain share is the error that the own row's 80.4 dB leaves at the least β (0.17 %), and the droop takes the rest (1.07 %). The pulse bench reads the step 2 µs after the pulse ends, so the droop is budgeted at that read time, 1 − (τ/T)·(1 − e^(−T/τ))·e^(−t_read/τ), and not at the pulse's end. The droop share sets the least C_F/G_p, and with it the highest G_p.
2. **Search.** A centring pass tries 128 bias settings (the gm/ID of the load, load cascode, input cascode, `casn_diode` and `casp_diode`) on a nominal pair and keeps the two whose worst first-stage saturation margin over corners is largest. The pair pass then tries each pair length, W·L and current on those settings. The second-stage pass sizes the second stage, the sink and `cass` on the cheapest first stage of each pair area. Last, the compensation pass picks the least Miller capacitor that keeps the phase margin. A candidate is dropped at the first row that it misses, in the order ss_hot, ss_cold, ff_hot, tt, ff_cold, sf and fs. Of the whole OTAs that meet every row, the sizer keeps the one with the least supply current, and among those within 5 % of it the one with the least in_1k_1meg.
3. **The preamplifier.** The cell `preamp` takes C_F as a square cap_cmim of the chosen capacitance, and the servo's devices from the choices' `[servo.devices]` table. The sizer scales the upper rppd piece of the servo's R_P until the highest hand value of G_p = 1/(N·R_P) over the corners meets the droop budget's G_p less 10 %, where N is the servo's output mirror ratio (3600, from equal fingers) and R_P follows the kit's rppd model at each corner's sheet resistance and temperature. The lower piece is the tap that the integrator senses, and it stays as chosen, because the integral corner follows the tap's resistance and not R_P's (ω_i ≈ g_int·g_shift·R_tap/C_hold).
4. **Confirmation.** The chosen candidate's schematics are drawn and netlisted, and ngspice runs the OTA's otagain and otanoise benches and an operating point, and the preamplifier's noise and loop benches and its operating point with three times the leakage drawn out of `in`, at tt and 1.08 V and at the worst predicted corner of noise, gain and phase margin. Both sets of figures are written into the design point.
5. **Integral corner.** ngspice reads the preamplifier's input admittance Y = G_p·(1 + ω_i/s) + s·C_F at 30 Hz and 300 Hz at every corner and supply, and at tt and 1.08 V on 40 fixed-seed mismatch samples of the MOS devices. The real part at 300 Hz is G_p. Im(Y)/ω = C_F − G_p·ω_i/ω² at the two frequencies gives C_F and G_p·ω_i apart, so the C_F term cancels in ω_i. The samples give σ(G_p). The budget is the least of G_p·(1 − 3σ)/(4·C_F) over the corners, from the hand G_p and the cap corner's C_F, and every corner's read ω_i must stay under the same bound taken from its read G_p and C_F, so that the double pole of the two integrators stays damped under mismatch. The sizer writes nothing when a corner is past it.

A candidate is held to these targets at every corner and supply.

| target | value | reason |
|---|---|---|
| vn_1meg | ≤ 5.4 nV/√Hz | the row's 6 nV/√Hz less 10 % |
| ota_gain, least of the three output levels | ≥ 81.2 dB | the own row's 80.4 dB plus 10 % of the error it allows |
| offset, 3σ at ss_cold and ss_hot | ≤ 3.5 mV | the row's 5 mV less 30 % |
| in_1k_1meg, in_1k_100k | ≤ 54 pA and ≤ 5.4 pA rms | the rows less 10 % |
| phase margin at each corner's β | ≥ 60° | the loop's noise gain, not unity gain |
| VSG of the load and of the second stage at ss_cold, 1.08 V | ≤ 0.65 V | the first stage's output must rest at 0.4 V or more, and the larger of the two is judged |
| saturation, out at vcm | VDS ≥ 2/(gm/ID) + 20 mV | every device, so that the `sat_margin` row's 0 mV holds within the agreement's 12 mV |
| saturation, out at vcm ± 0.27 V | VDS ≥ 2/(gm/ID) | every device, where ota_gain judges the gain |

The noise rows use the noise model with the servo arrangement of finding 15. The servo current is 2·I_bias + I_gate, so the floor is 4q·(I_bias + I_gate) + 4kT·G_p. I_bias is the choices' 110 pA, the servo's quiescent current at tt as drawn, and I_gate is 0.7 pA/µm² of the input device's W·L at 85 °C and the tables' gate current elsewhere. The search decides on that budgeted gate current and the budget's G_p. For the agreement with ngspice the same rows are predicted again with the tables' gate current and the hand G_p of the corner, as the kit's model gives them, and the design point keeps both, the budgeted ones under the names ending in `_budget`. The in device's own channel noise works against its Cgs as well as against ΣC, so its share of v_n² is weighted by ((ΣC + Cgs)/ΣC)² in the capacitive term. Without that weight the model read in_1k_1meg 13 % to 17 % below ngspice, the case of finding 4. The offset is Pelgrom's, with the kit's coefficients read from its mismatch library (3.9 mV·µm for the NMOS VT, 2.2 mV·µm for the PMOS and 0.5 % and 0.33 % for the current factors), for the pair and the load mirror referred to the input. Its systematic part is the first stage's output error over its gain.

The sizer's saturation voltage is 2/(gm/ID) from the tables, the same 2·ID/gm that the regions bench reads from ngspice on the extracted cell (see the preamplifier's guide), so the sizer and the `sat_margin` row share one definition. The device tables store no VDsat of the model. The saturation margin at the output's extremes is 0 mV and not 20 mV, because a cascoded sink at out = 0.27 V cannot hold two weak-inversion saturation voltages and two margins at 85 °C. At the hot corners the output cascode may then sit a little below PSP's own saturation voltage at those extremes. In weak inversion a cascode just short of saturation still gives gain, though less, so the sizer leaves those points to ota_gain, which reads the gain with `out` at both extremes. At 20 mV instead of 30 mV at rest, the first stage still closes at ss_hot and 1.08 V, where about 40 mV is left for the input device and its cascode together.

If no candidate meets every row, the sizer writes nothing and names the row that stopped most candidates with the best value that any reached, for example `row vn_1meg stopped 104 of 272 candidates, best 3.69 nV/rtHz at ss_hot 1.08 V` for a variant at 2 nV/√Hz. `miyo-gauge size --limits FILE --choices FILE` sizes any limits file of the locked form. `tests/cases/` holds a looser variant (vn_1meg ≤ 8 nV/√Hz, which the tests require to come out with less current, 324 µA against 422 µA in the pytest run of this release) and that 2 nV/√Hz one.

## The design point of this release

The committed `design/preamp.json` is the sizer's output of this release. The pair is 300 µm² a side (L = 1 µm) at 120 µA, the second stage runs at 60 µA and the Miller capacitor is 5 pF, four units of 28.87 µm. The worst predicted figures over every corner and supply are the following.

| figure | worst | where |
|---|---|---|
| supply current of the OTA | 422 µA | ff_hot, 1.2 V |
| vn_1meg | 5.26 nV/√Hz | ss_hot, 1.08 V |
| ota_gain (least of out at vcm and vcm ± 0.27 V) | 83.3 dB | ss_hot, 1.08 V |
| GBW | 30.8 MHz | ss_hot, 1.08 V |
| phase margin at the loop's β | 65.3° | ff_cold, 1.2 V |
| loop crossover | 4.8 MHz | ss_hot, 1.08 V |
| bw | 7.2 MHz | ss_hot, 1.08 V |
| in_1k_1meg, budgeted gate current | 52.7 pA rms | ss_hot, 1.08 V |
| in_1k_100k, budgeted gate current | 5.17 pA rms | ss_hot, 1.08 V |
| gate current of the in device, budgeted | 210 pA | ss_hot, 1.08 V |

The budgets are ΣC = 2.46 pF, β = 0.055 at least, C_F/G_p = 650 µs at the read time (G_p at most 0.208 nS), and ω_i at most 140 rad/s, at ss_hot with σ(G_p) = 12.8 %. The in device leaks 210 pA at 85 °C (0.7 pA/µm² of its 300 µm²), so the servo's sourcing side must reach at least 630 pA, three times that. The servo's R_P is 1.66 MΩ at typ, of which the tap is 62 kΩ, and its hand G_p runs from 0.150 nS (ss_hot) to 0.187 nS (ff_cold) against the 0.187 nS target. The read ω_i reaches at most 75 % of its bound, at ss_cold and 1.2 V (106 rad/s against 142 rad/s). The corner table is in the preamplifier's guide.

The 5 pF Miller capacitor is the first grid value that keeps 60° at ff_cold and 1.2 V once the loop model holds the phase margin within 3° of ngspice. At 4 pF the model reads 59.4° there.

## Predicted against ngspice

The sizer's predictions are held against its own ngspice confirmation (`miyo_gauge.agreement`, `tests/test_agreement.py`): the phase margin within 3°, the least saturation margin over the OTA's marked devices within 12 mV, every other figure within 20 %, with gains compared as linear ratios. The confirmation reads that margin with the regions bench's own probes on the candidate's preamplifier schematic at each confirmation corner. The table is that check on the committed design point: predictions from the device tables in `build/gmid` and the rppd model, and ngspice on the candidate's schematic netlists in the run of `miyo-gauge size` that wrote it. The noise rows are the model's, with the tables' gate current.

| corner | figure | predicted | ngspice | error |
|---|---|---|---|---|
| tt 1.08 V | input_gm | 0.002762 | 0.002743 | +0.7% |
| tt 1.08 V | gbw_mhz | 36.5 | 41.42 | -11.9% |
| tt 1.08 V | gain_mid_db | 92.16 | 92.6 | -4.9% |
| tt 1.08 V | gain_db | 88.06 | 88.12 | -0.7% |
| tt 1.08 V | vn_1meg_nv | 4.352 | 4.435 | -1.9% |
| tt 1.08 V | in_1k_1meg_pa | 43.79 | 47.18 | -7.2% |
| tt 1.08 V | in_1k_100k_pa | 3.754 | 3.872 | -3.0% |
| tt 1.08 V | in_10k_fa | 10.18 | 9.758 | +4.3% |
| tt 1.08 V | ugf_mhz | 5.742 | 5.688 | +0.9% |
| tt 1.08 V | bw_mhz | 9.016 | 9.952 | -9.4% |
| tt 1.08 V | pm_deg | 68.62 | 67.4 | +1.22 deg |
| tt 1.08 V | gp_ns | 0.167 | 0.1666 | +0.2% |
| tt 1.08 V | sat_margin_mv | 39.56 | 45.57 | -6.01 mV |
| ss_hot 1.08 V | input_gm | 0.00232 | 0.002303 | +0.7% |
| ss_hot 1.08 V | gbw_mhz | 30.77 | 35.3 | -12.8% |
| ss_hot 1.08 V | gain_mid_db | 87.77 | 87.79 | -0.2% |
| ss_hot 1.08 V | gain_db | 83.34 | 82.96 | +4.5% |
| ss_hot 1.08 V | vn_1meg_nv | 5.262 | 5.375 | -2.1% |
| ss_hot 1.08 V | in_1k_1meg_pa | 51.53 | 54.84 | -6.0% |
| ss_hot 1.08 V | in_1k_100k_pa | 3.77 | 3.952 | -4.6% |
| ss_hot 1.08 V | in_10k_fa | 9.556 | 9.274 | +3.0% |
| ss_hot 1.08 V | ugf_mhz | 4.805 | 4.76 | +0.9% |
| ss_hot 1.08 V | bw_mhz | 7.244 | 7.851 | -7.7% |
| ss_hot 1.08 V | pm_deg | 70.98 | 69.88 | +1.10 deg |
| ss_hot 1.08 V | gp_ns | 0.1503 | 0.1508 | -0.3% |
| ss_hot 1.08 V | sat_margin_mv | 39.76 | 32.13 | +7.63 mV |
| ff_cold 1.2 V | input_gm | 0.003411 | 0.003391 | +0.6% |
| ff_cold 1.2 V | gbw_mhz | 43.87 | 49.46 | -11.3% |
| ff_cold 1.2 V | gain_mid_db | 97.5 | 97.31 | +2.2% |
| ff_cold 1.2 V | gain_db | 94.11 | 93.73 | +4.5% |
| ff_cold 1.2 V | vn_1meg_nv | 3.556 | 3.617 | -1.7% |
| ff_cold 1.2 V | in_1k_1meg_pa | 38.08 | 42.02 | -9.4% |
| ff_cold 1.2 V | in_1k_100k_pa | 4.075 | 4.336 | -6.0% |
| ff_cold 1.2 V | in_10k_fa | 11.75 | 11.92 | -1.4% |
| ff_cold 1.2 V | ugf_mhz | 7.009 | 6.936 | +1.1% |
| ff_cold 1.2 V | bw_mhz | 11.61 | 12.85 | -9.6% |
| ff_cold 1.2 V | pm_deg | 65.34 | 64.07 | +1.27 deg |
| ff_cold 1.2 V | gp_ns | 0.187 | 0.1871 | -0.1% |
| ff_cold 1.2 V | sat_margin_mv | 45.61 | 49.06 | -3.45 mV |

The loop model takes the feedback factor that the loop sees. The pair's tail follows `in` by gm/(2·(gm + gmb) + gds_tail), about 0.43, so that share of the in device's Cgs carries no signal, and the loop's β is C_F over ΣC less that share (0.074 at tt against 0.063 for the whole ΣC, which still sets the noise and the gain share). The OTA's output carries C_F in series with the rest of ΣC and the end capacitance of R_P at `fb` that the kit's rppd model adds, and the pair's gds takes about 4 % of its signal current at the cascode's source. The response is scaled to the DC gain. It also includes the pole-zero doublet of the load mirror and the pole of the PMOS load cascode's source node. The model still reads the phase margin 1.1° to 1.3° high. The loop bench shows an extra lag that grows above about 10 MHz, most likely from the overlap and junction capacitance at the node `first`, which the tables do not hold. The search takes R_P's end capacitance from the upper piece as chosen, before the servo is sized, so the choices give that piece the length of the last sizing (64 µm a segment).

Two figures are also held by hand (`tests/test_preamp.py`). The loop crossover by hand, β·gm/(2π·Cc), is compared with the sizer's at tt within 30 %. G_p by hand, 1/(3600·R_P) from the rppd model, is 0.167 nS against ngspice's 0.167 nS at tt.

## Offset against noise

The frontier is each pair area's cheapest whole OTA that meets every row, from the same run. Offset σ is the random part at tt and 1.08 V, and the whole offset adds the systematic part.

| W·L a side | current a side | OTA supply | offset σ | whole offset | in_1k_1meg | in_1k_100k | vn_1meg |
|---|---|---|---|---|---|---|---|
| 250 µm² | 140 µA | 467 µA | 0.356 mV | 0.358 mV | 51.6 pA | 4.98 pA | 5.29 nV/√Hz |
| 300 µm² | 120 µA | 422 µA | 0.326 mV | 0.328 mV | 52.7 pA | 5.17 pA | 5.26 nV/√Hz |
| 350 µm² | 120 µA | 424 µA | 0.303 mV | 0.305 mV | 53.5 pA | 5.37 pA | 5.08 nV/√Hz |

The pair areas of 100 µm² to 200 µm² gave no whole OTA within the search. The 300 µm² and 350 µm² pairs cost the same current within 5 %, and the sizer keeps the one with less in_1k_1meg. None reaches the 0.30 mV target of finding 18, so the miss stays listed under `gauge:study:yield` for the planned offset trim. A larger pair would cost in_1k_100k (its gate current at 85 °C) and ΣC. The stretch row `ota_offset_sigma` of the sign-off run of this release simulated σ = 0.349 mV from 40 mismatch samples at tt and 1.08 V, where the sizer predicts 0.328 mV for the whole offset.

## Run time

`make bench-size JOBS=2` sizes once into `build/design-bench/` and prints the counts and the time. Its run on this machine printed `size: 432 candidates, 2844 corner points, 75 ngspice runs in 126.4 s on 2 workers`, a little over the target of 2 minutes, and the design point it wrote equals the committed one, which was sized on 6 workers. 54 of the 75 ngspice runs are the servo's admittance at every corner and supply and on its 40 mismatch samples, and 3 are the regions bench's probes at the confirmation corners.

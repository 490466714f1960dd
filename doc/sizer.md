# Preamplifier sizer

`miyo-gauge size` sizes the OTA cell `preamp_ota`, and the preamplifier cell `preamp` around it, from the locked limits (`signoff/preamp.limits.toml`), the design choices (`specs/preamp.toml`) and the device tables, and writes the design point `build/design/preamp.json`. `make` runs it before it draws, and `make design` copies the result over `design/preamp.json` when you accept it. Writers and the layout generator read only the committed copy. The sign-off configuration holds the two files equal, so a committed design point that the sizer would not write again fails the run.

## The OTA

The OTA is a telescopic cascode with a PMOS common-source second stage. The input pair and its cascodes are NMOS, the load is a low-voltage PMOS cascode mirror whose gates tie to the diode-side cascode drain (`mirror`), and the second stage sinks into a cascoded NMOS current source. A Miller capacitor with an rppd nulling resistor compensates it. Every bias is drawn from the 10 µA at `ibias`.

| group | role | bias |
|---|---|---|
| input_pair | NMOS pair, four units a side in common centroid | tail at vcm less its VGS |
| input_cascode | NMOS cascodes | gate `casn` |
| load_mirror, load_cascode | low-voltage PMOS cascode mirror | gates `mirror` and `casp` |
| tail_source, output_sink, casp_sink | mirrors of `bias_reference` | gate `ibias` |
| pbias_sink | mirror of `bias_reference` at the ratio `pbias_ratio` of the search | gate `ibias`, drain `pbias_low` |
| pbias_cascode | NMOS cascode of the pbias sink, at gm/ID 24 and L = 0.5 µm | gate `cass` |
| second_stage | PMOS common source at the load's current density | gate `first` |
| output_cascode | cascode of the sink | gate `cass` |
| casp_diode | PMOS diode in strong inversion | sets the load's VSD as its VSG less the load cascode's |
| pbias_diode | PMOS diode in moderate inversion | gate of casn_source and cass_source |
| casn_source, casn_diode | NMOS diode from `casn` to `tail` | sets the input devices' VDS, and follows vcm through the tail |
| cass_source, cass_diode | NMOS diode from `cass` to vss | sets the sink's VDS |

The pbias sink is cascoded so that `pbias` follows `vdd` and the PMOS sources of `casn` and `cass` keep their current under a supply ripple (see Supply rejection). Its cascode leaves the sink about 0.1 V, where it carries less than the reference, so the sizer gives it more fingers than the reference (the ratio `pbias_ratio`) and re-centres `casn` with it. Each NMOS cascode's diode has its cascode's length at a lower current density. A diode in strong inversion, as first drawn, drifts the wrong way with temperature, so the input cascode fell out of saturation at 85 °C. The PMOS sources of `casn` and `cass` have a gate of their own (`pbias`), because at the strong-inversion VSG of `casp_diode` they need more than the 0.18 V that is left above `casn` at 1.08 V.

## How it sizes

The sizer works as a designer does by hand, from the device tables. For each candidate it draws every group at its gm/ID at tt and 27 °C, then solves the node voltages of the whole OTA at each of the seven corners and both supplies by substitution from `ibias` through every branch. Each device's gm/ID, VGS, gm, gds, gmb, capacitances, noise and gate current come from the tables at its own VDS and VSB. It does this with `out` at vcm and at vcm ± 0.27 V.

1. **Budgets.** ΣC is the 1 pF source, C_F, the input device's Cgg and the wiring and servo capacitances of the choices. The pulse row's limit less its 10 % margin (1.8 %) is shared out: the wiring share is 0.75 fF beside C_F (from `in` to `fb` and to `out`) on the lowest C_F (0.56 %), the gain share is the error that the own row's 80.4 dB leaves at the least β (0.17 %), and the droop takes the rest (1.07 %). The pulse bench reads the step 2 µs after the pulse ends, so the droop is budgeted at that read time, 1 − (τ/T)·(1 − e^(−T/τ))·e^(−t_read/τ), and not at the pulse's end. The droop share sets the least C_F/G_p, and with it the highest G_p.
2. **Search.** The ranges come from the rows and the tables (see Bounds below). A centring pass tries 384 bias settings (the gm/ID of the load, load cascode, input cascode, `casn_diode` and `casp_diode`, and the pbias sink's ratio of 1.0, 1.2 or 1.4) on a nominal pair and keeps the two whose worst first-stage saturation margin over corners is largest, among those whose least predicted psrr meets its target. The input cascode and `casn_diode` are 1 µm long, the only length of the choices' list. The pair pass walks the pair's current upward in steps of 1.2 times from its lower bound, for each kept setting, pair length and pair area, and keeps for each area the candidates of the first current at which one of them meets every row. The second-stage pass does the same for the second stage's current on the cheapest first stage of each pair area, with each setting of the sink and `cass`, judged with the largest Miller capacitor that the bw row and the choices allow. The compensation pass then walks the Miller capacitor up in 1 pF steps to the least that keeps every row. A series also stops once its currents pass 1.5 times those of the cheapest candidate met so far, because it can no longer win. A candidate is dropped at the first row that it misses, in the order ss_hot, ss_cold, ff_hot, tt, ff_cold, sf and fs. Of the whole OTAs that meet every row, the sizer keeps those that reach the offset target of 0.30 mV, or else those within the own row ota_offset_sigma (0.39 mV), then the least supply current, and among those within 5 % of it the one with the least in_1k_1meg. The progress lines name each pass's round, how many candidates it judged, and how many pair areas have met or are left.
3. **The preamplifier.** The cell `preamp` takes C_F as a square cap_cmim of the chosen capacitance, and the servo's devices from the choices' `[servo.devices]` table. The sizer scales the upper rppd piece of the servo's R_P until the highest hand value of G_p = 1/(N·R_P) over the corners meets the droop budget's G_p less 10 %, where N is the ratio of the servo's output mirrors (3600, `[servo.mirror]`) and R_P follows the kit's rppd model at each corner's sheet resistance and temperature. The lower piece is the tap that the integrator senses, and it stays as chosen, because the integral corner follows the tap's resistance and not R_P's (ω_i ≈ g_int·g_shift·R_tap/C_hold).
4. **The servo's mirrors.** Each mirror is a diode of F parallel units against an output of S series units, with F·S = N, so the counts are the divisors of N. Up to S = √N = 60 both the area (F + S units) and the spread of G_p fall as S grows, and the linearity of the proportional path worsens, so the sizer tries the counts from the smallest area down and keeps the first that meets two targets. The spread of G_p is predicted by hand as Pelgrom's: each side's ratio errs by gm/ID·σ(VT) of its output stack against its diode and of its lv copy against its sum device, with σ(VT) from the kit's coefficients over each device's whole gate area (a stack's units add their areas) and gm/ID at its weak-inversion ceiling 1/(n·U_T) with n = 1.3, and the two sides share the signal, so G_p's spread is half the root sum of both sides' squares. It must not exceed the window's upper side, (G_p,droop/G_p,tt − 1)/(3·1.3), where G_p,droop is the droop share's G_p and 1.3 the sampled rows' margin. The linearity is read in ngspice at every corner at 1.08 V: `in` is held at `vcm`, the integrator's output `hold` is held at its level from a closed-loop operating point, `fb` is swept 0.25 V each side of `vcm`, and the largest deviation of the current into `in` from its least-squares line is taken against the line's current at 0.25 V. The target is the choices' 0.5 % less 10 %. A corner whose operating point or sweep fails counts as a miss. A candidate that passes both then runs the preamplifier's startup bench at every corner and supply, and every run must give both times within the startup and recovery targets. The stacks' inner nodes carry picoamperes, and from a dead supply a transient through many of them can stop on a vanishing timestep. In the sizings of this release, with the startup bench at the trapezoidal rule, at Gear's method and at Gear's with tighter tolerances and a 1 fF shunt, every count from 8 to 18 stopped so at one corner or another, and which corner moved with the settings. Such a run is the candidate's miss of the startup row. The choices therefore hold the count at 10 at most (`series_max`), where the bench of this release ran at all 14 corners and supplies.
5. **Confirmation.** The chosen candidate's schematics are drawn and netlisted, and ngspice runs the OTA's otagain and otanoise benches and an operating point, and the preamplifier's noise and loop benches and its operating point with three times the leakage drawn out of `in`, at tt and 1.08 V and at the worst predicted corner of noise, gain and phase margin. Both sets of figures are written into the design point.
6. **Integral corner.** ngspice reads the preamplifier's input admittance Y = G_p·(1 + ω_i/s) + s·C_F at 30 Hz and 300 Hz at every corner and supply, and at tt and 1.08 V on 40 fixed-seed mismatch samples of the MOS devices. The real part at 300 Hz is G_p. Im(Y)/ω = C_F − G_p·ω_i/ω² at the two frequencies gives C_F and G_p·ω_i apart, so the C_F term cancels in ω_i. The samples give σ(G_p). The budget is the least of G_p·(1 − 3σ)/(4·C_F) over the corners, from the hand G_p and the cap corner's C_F, and every corner's read ω_i must stay under the same bound taken from its read G_p and C_F, so that the double pole of the two integrators stays damped under mismatch. The sizer writes nothing when a corner is past it.
7. **The window of G_p.** The pulse row bounds G_p from above and the startup and recovery rows from below. At tt the sizer takes the window as the droop share's G_p at most, and at least the larger of 4·C_F·ω_i (the damping bound at the read C_F and ω_i) and the least G_p for which the servo's start-up model meets the startup and recovery targets. Every one of the 40 samples must lie in it, and their σ is compared with the hand spread, which may read up to twice the samples' figure and no more than 20 % below it, because the weak-inversion ceiling of gm/ID makes it a bound.

A candidate is held to these targets at every corner and supply.

| target | value | reason |
|---|---|---|
| vn_1meg | ≤ 5.4 nV/√Hz | the row's 6 nV/√Hz less 10 % |
| ota_gain, least of the three output levels | ≥ 81.2 dB | the own row's 80.4 dB plus 10 % of the error it allows |
| psrr at 10 kHz, predicted | ≥ 40.83 dB | the row's 40 dB with 10 % on the ratio |
| offset, 3σ at ss_cold and ss_hot | ≤ 3.5 mV | the row's 5 mV less 30 % (`margins.sampled`) |
| in_1k_1meg, in_1k_100k | ≤ 54 pA and ≤ 5.4 pA rms | the rows less 10 % |
| phase margin at each corner's β | ≥ 60° | the pm row's 50° plus the 10° of `margins.phase_margin`, at the loop's noise gain and not unity gain |
| bw | ≥ 1.1 MHz | the row's 1 MHz plus 10 % |
| idd, the OTA and the servo's budget of 20 µA | ≤ 1.8 mA | the row's 2 mA less 10 % |
| startup and recovery, every corner and supply, from the servo as read in the confirmation | ≤ 18 ms and ≤ 4.5 ms | the rows' 20 ms and 5 ms less 10 % |
| VSG of the load and of the second stage at ss_cold, 1.08 V | ≤ 0.65 V | the first stage's output must rest at 0.4 V or more, and the larger of the two is judged |
| saturation, out at vcm | VDS ≥ 2/(gm/ID) + 20 mV | every device, so that the `sat_margin` row's 0 mV holds within the agreement's 12 mV |
| saturation, out at vcm ± 0.27 V | VDS ≥ 2/(gm/ID) | every device, where ota_gain judges the gain |

The noise rows use the noise model with the servo arrangement of finding 15. The servo current is 2·I_bias + I_gate, so the floor is 4q·(I_bias + I_gate) + 4kT·G_p. I_bias is the choices' 110 pA, the servo's quiescent current at tt as drawn, and I_gate is 0.7 pA/µm² of the input device's W·L at 85 °C and the tables' gate current elsewhere. The search decides on that budgeted gate current and the budget's G_p. For the agreement with ngspice the same rows are predicted again with the tables' gate current and the hand G_p of the corner, as the kit's model gives them, and the design point keeps both, the budgeted ones under the names ending in `_budget`. The in device's own channel noise works against its Cgs as well as against ΣC, so its share of v_n² is weighted by ((ΣC + Cgs)/ΣC)² in the capacitive term. Without that weight the model read in_1k_1meg 13 % to 17 % below ngspice, the case of finding 4. The offset is Pelgrom's, with the kit's coefficients read from its mismatch library (3.9 mV·µm for the NMOS VT, 2.2 mV·µm for the PMOS and 0.5 % and 0.33 % for the current factors), for the pair and the load mirror referred to the input. Its systematic part is the first stage's output error over its gain.

The sizer's saturation voltage is 2/(gm/ID) from the tables, the same 2·ID/gm that the regions bench reads from ngspice on the extracted cell (see the preamplifier's guide), so the sizer and the `sat_margin` row share one definition. The device tables store no VDsat of the model. The saturation margin at the output's extremes is 0 mV and not 20 mV, because a cascoded sink at out = 0.27 V cannot hold two weak-inversion saturation voltages and two margins at 85 °C. At the hot corners the output cascode may then sit a little below PSP's own saturation voltage at those extremes. In weak inversion a cascode just short of saturation still gives gain, though less, so the sizer leaves those points to ota_gain, which reads the gain with `out` at both extremes. At 20 mV instead of 30 mV at rest, the first stage still closes at ss_hot and 1.08 V, where about 40 mV is left for the input device and its cascode together.

Every target is the specification's limit moved inward by a margin of `[margins]` in `specs/preamp.toml`: 10 % on every row at its worst corner, 30 % on rows judged from mismatch samples, and 10° on the phase margin. The own row ota_gain takes its 80.4 dB from the sign-off configuration. The VSG rule and the saturation margins are the designer's and are not rows.

## Supply rejection

A ripple on `vdd` reaches `in` through the in device's gate-drain capacitance from the pair's drain, and through its gate-source capacitance from the tail. The loop holds `in`, so the charge leaves through C_F and out = −(C_gd·v_drain + C_gs·v_tail)/C_F. The gain from vcm to out is (ΣC − C_gs + C_gd,ov)/C_F, because the tail follows `in` when both inputs move together. psrr is the ratio of the two.

The sizer solves the OTA a second time with `vdd` raised by 10 mV and vcm held, and takes each node's follow of `vdd` from the difference. The pair's drain follows `casn` through the input cascode and `mirror` through the cascode's output conductance, and `casn` follows `vdd` as far as the current of its PMOS source moves. The tables store only the intrinsic Cgd, which is a few percent of the overlap in saturation, so the overlap is taken from the kit's PSP parameters as ε_ox·LOV/TOXOV (0.453 fF/µm for the lv NMOS at pre_layout = 1). ngspice's operating point gives 0.425 fF/µm for the in device at tt.

The prediction was first held to the plain sink of the last release. Its pbias follows `vdd` at 0.953 V/V in the solution, against 0.951 V/V in the `pbias_sink` study of `make studies` on that release's design point. Its psrr came out at 36.8 dB at tt and 1.08 V and at 34.2 dB at ss_hot and 1.08 V, against 36.8 dB in an ngspice run of the psrr bench's deck on that schematic at tt and 34.84 dB in the `psrr_schematic` study of that release. On the same schematic the drain path carried about three quarters of the ripple at out, the tail path a quarter, and a run with the servo's supply apart from the OTA's put the servo's share at 4 %.

| path | plain sink, tt 1.08 V | cascoded sink, tt 1.08 V |
|---|---|---|
| pbias per vdd | 0.953 | 0.996 |
| casn per vdd | 0.075 | 0.016 |
| pair's drain per vdd | 0.135 | 0.057 |

The right column is the sizer's solution of the committed design point, where the pbias sink carries 11.0 µA at tt. The studies of `make studies` on the committed design point hold it against ngspice on the schematic.

| figure | sizer | ngspice | study |
|---|---|---|---|
| pbias per vdd, tt 1.08 V | 0.9957 | 0.9965 | `pbias_sink` |
| casn per vdd, tt 1.08 V | 0.0155 | 0.0146 | `pbias_sink` |
| pair's drain per vdd, tt 1.08 V | 0.0565 | 0.0573 | `pbias_sink` |
| tail per vdd, tt 1.08 V | 0.0031 | 0.0027 | `pbias_sink` |
| psrr, least over corners and supplies | 41.72 dB (ss_hot, 1.08 V) | 41.16 dB (ff_hot, 1.08 V) | `psrr_schematic` |
| psrr, furthest from ngspice | 45.57 dB | 44.49 dB (ff_cold, 1.08 V) | `psrr_schematic` |

The cascoded sink's output conductance is 0.45 µS against the diode's 149 µS in the `pbias_sink` study, where the sink alone has 12.85 µS at the 0.14 V that its cascode leaves it. With the cascode, the drain's follow is mostly the input cascode's own feed from `mirror`, which follows `vdd` at 1.0 V/V. A trial of the solution on the last release's sizes with the cascoded sink at a ratio of 1.3 and the 0.5 µm input cascode left the worst corner at 39.8 dB, and 41.4 dB with a 1 µm input cascode, so the input cascode is 1 µm long. A larger pbias ratio raises `casn`, which squeezes the input cascode at ss_hot and ff_hot and lets its feed grow, so psrr and the pbias sink's margin pull the ratio in opposite directions. The search settled on 1.2.

## Start-up and recovery

The sizer predicts the startup and recovery rows from the servo that its confirmation reads at every corner and supply (G_p, ω_i and C_F of the admittance). With `in` away from vcm the OTA drives `out` to a rail, and the servo's current G_p·V·(1 + ω_i·t), with V the distance of `out` from vcm, must move a charge Q, so G_p·V·(t + ω_i·t²/2) = Q. At start-up Q is ΣC times the distance of `in` from vcm, from below and from above. For recovery it is the overload's 0.4 pC less the part that C_F takes as `out` swings to the rail. The worse direction of each is judged against the row less 10 %.

The model is an upper bound and not an estimate. The `startup_model` study of `make studies` on the committed design point of this release runs the startup bench at tt and 1.08 V on the servo as sized and with the upper piece of R_P 2.5 times longer.

| G_p, ω_i | startup, bench | startup, model | recovery, bench | recovery, model |
|---|---|---|---|---|
| 0.167 nS, 98 rad/s | 7.20 ms | 10.37 ms (1.44 times) | 2.95 ms | 3.42 ms (1.16 times) |
| 0.069 nS, 98 rad/s | 11.05 ms | 19.34 ms (1.75 times) | 5.91 ms | 7.13 ms (1.21 times) |

The bench is faster than the model, because the input device's Cgs carries little of the charge while the pair is off, and the large-signal servo is faster than its small-signal G_p in one direction: `in` rising from below takes 7.20 ms and `in` falling from above 0.97 ms on the servo as sized. `tests/test_studies.py` holds the model above the bench and within a factor of 2 at both points. Its strict case within 20 % of the bench is a listed miss.

## Bounds

The ranges of the search come from the rows and the device tables. The choices in `specs/preamp.toml` give only the steps (`pair_area_step`, `current_ratio`, `miller_cap_step`) and a designer's preference where it narrows a range. The sizer prints each range with what sets its ends.

| range | lower end | upper end |
|---|---|---|
| pair current, each input device | vn_1meg: the thermal noise of the pair alone, 2·S_id/gm² at the tables' highest gm/ID at the hottest slow corner, must fit the target | idd: the row's target less the servo's 20 µA, five bias branches and the least second stage, for two devices |
| pair area W·L | offset: 3σ of the pair alone, 3·√2·3.9 mV·µm/√(W·L), within 3.5 mV (22 µm²), raised by the choices' 50 µm² | in_1k_100k: the shot noise of 110 pA of servo bias and 0.7 pA/µm² of gate leakage at 85 °C within the target over 1 kHz to 100 kHz (500 µm²), cut by the choices' 400 µm² |
| second-stage current | the bias current, the least branch that a mirror of it draws | idd, less the pair at its least |
| Miller capacitor | one step | bw: the least loop crossover β·gm/(2π·Cc) over the corners at the row's target, cut by the choices' 5 pF for the OTA's area |
| pair length | | the choices' 0.5 µm and 1 µm, at or above the least input length, among the tables' lengths |

When the chosen candidate sits on an end of a range that no row sets, the sizer says so in a line of its report.

## Refusals

If no candidate is left after a pass, the sizer writes nothing. It reports how many candidates each row stopped first, judges the eight candidates that came furthest again on every row at every corner, and names the row that blocks the best of them, the one whose worst row lies nearest its target. The message gives that row's value, corner and supply, its target and its limit, and the next row in line. The variants below show its words. `miyo-gauge size --limits FILE --choices FILE --out FILE` sizes any limits file of the locked form, with the options on either side of `size`.

## Variants

`make variants` sizes today's specification and five variants in `tests/cases/` outside CI, and writes their outcomes to `build/variants/variants.json`. The table is the run of `make variants` on the last release's code and choices, before the pbias sink was cascoded, and it was not run again for this release, with the design choices of `specs/preamp.toml`, or those without the Miller capacitor's 5 pF bound (`tests/cases/preamp_open_miller.toml`) where the variant's name ends in `_open`. The ngspice column gives the worst of the sizer's own confirmation at tt, 1.08 V and its worst predicted corners.

| variant | change from the specification | outcome | pair W·L and current | second stage and Cc | OTA supply | ngspice, worst at the confirmation corners |
|---|---|---|---|---|---|---|
| today | none | sized | 300 µm², 111 µA | 25 µA, 5 pF | 365 µA | vn 5.50 nV/√Hz, in_1k_1meg 54.9 pA, pm 58.2°, bw 8.0 MHz, every row met |
| quieter | vn_1meg ≤ 4.5 nV/√Hz, in_1k_1meg ≤ 45 pA | refused on idd, 1.941 mA at ff_hot 1.2 V | | | | |
| quieter_open | as quieter, no 5 pF bound on the Miller cap | sized | 200 µm², 197 µA | 154 µA, 8 pF | 703 µA | vn 4.12 nV/√Hz, in_1k_1meg 41.5 pA, pm 63.9°, bw 9.9 MHz, every row met |
| loose | vn_1meg ≤ 8 nV/√Hz | sized | 250 µm², 90 µA | 14 µA, 5 pF | 304 µA | vn 6.10 nV/√Hz, in_1k_1meg 52.4 pA, pm 57.2°, bw 6.6 MHz, every row met |
| lowpower | vn_1meg ≤ 8 nV/√Hz, idd ≤ 0.3 mA | refused on in_1k_1meg, 54.97 pA rms at ss_hot 1.08 V | | | | |
| source2p | csrc 2 pF | sized | 150 µm², 111 µA | 12 µA, 5 pF | 353 µA | vn 5.21 nV/√Hz, in_1k_1meg 56.8 pA, pm 57.6°, bw 5.9 MHz, every row met |
| source3p | csrc 3 pF | refused on phase_margin, 55.32 deg at ff_cold 1.2 V | | | | |
| source3p_open | as source3p, no 5 pF bound on the Miller cap | refused on startup, 18.53 ms predicted at ss_cold 1.08 V | | | | |
| tight | vn_1meg ≤ 2 nV/√Hz | refused on vn_1meg, 2.532 nV/rtHz at ss_hot 1.08 V | | | | |

The sizings behave as a designer would ask. The looser noise row sizes with less current than today's (304 µA against 365 µA), and the tighter one with more (703 µA) once the Miller capacitor may grow to 8 pF. Every sized variant meets its noise and loop rows in ngspice. Three refusals fall where a designer would look first: tight on vn_1meg, lowpower on in_1k_1meg at 1.8 % over its target, and source3p_open on the start-up model. Two refusals name a row that the choices' 5 pF bound forces (idd for quieter, the phase margin for source3p), and say that the Miller capacitor sat on that bound. Those two and source3p_open are listed misses, because the start-up model is pessimistic and the sizer tries no second candidate after a confirmation that misses. The refusals read:

- quieter: `no whole OTA meets every row: row idd at 1.941 mA at ff_hot 1.2 V, target at most 1.8 mA, limit 2 mA blocks the best candidate (pair 200 um2 L 0.5 um 197 uA, gm/ID of load 12, load cascode 20, cascode 24, casn 11, casp 7, cass 14, second 1374 uA, Cc 5 pF); next in line phase_margin at 55.46 deg at ff_cold 1.2 V, target at least 60 deg, limit 50 deg; the Miller cap sat on the end of its range that the choices' search.miller_cap_max sets, which no row sets`
- lowpower: `no first stage meets every row: row in_1k_1meg at 54.97 pA rms at ss_hot 1.08 V, target at most 54 pA rms, limit 60 pA rms blocks the best candidate (pair 200 um2 L 1 um 62 uA, gm/ID of load 12, load cascode 20, cascode 24, casn 11, casp 7, cass 10, second 10 uA, Cc 1 pF)`
- source3p: `no whole OTA meets every row: row phase_margin at 55.32 deg at ff_cold 1.2 V, target at least 60 deg, limit 50 deg blocks the best candidate (pair 250 um2 L 0.5 um 477 uA, gm/ID of load 12, load cascode 20, cascode 24, casn 11, casp 7, cass 14, second 662 uA, Cc 5 pF); next in line idd at 1.886 mA at ff_hot 1.2 V, target at most 1.8 mA, limit 2 mA; the Miller cap sat on the end of its range that the choices' search.miller_cap_max sets, which no row sets`
- source3p_open: `startup: the servo takes 18.53 ms at ss_cold 1.08 V, target at most 18.00 ms, limit 20.00 ms`
- tight: `no first stage meets every row: row vn_1meg at 2.532 nV/rtHz at ss_hot 1.08 V, target at most 1.8 nV/rtHz, limit 2 nV/rtHz blocks the best candidate (pair 400 um2 L 0.5 um 693 uA, gm/ID of load 12, load cascode 20, cascode 18, casn 11, casp 7, cass 10, second 10 uA, Cc 1 pF); next in line saturation at -6.511 mV at input_pair at out rest, fs 1.08 V, target at least 0 mV, limit 0 mV`


## The design point of this release

The committed `design/preamp.json` is the sizer's output of this release. The pair is 300 µm² a side (L = 1 µm) at 111 µA, the second stage runs at 20.7 µA and the Miller capacitor is 5 pF, four units of 28.87 µm. The input cascode is 1 µm long, `cass_diode` is drawn at gm/ID 12, and the pbias sink has 16 fingers against the reference's 13 (the ratio 1.2) under a 21.5 µm cascode. The last release's design point ran the second stage at 25 µA with a 0.5 µm input cascode and a plain pbias sink. The worst predicted figures over every corner and supply are the following.

| figure | worst | where |
|---|---|---|
| supply current of the OTA | 355 µA | ff_hot, 1.2 V |
| vn_1meg | 5.38 nV/√Hz | ss_hot, 1.08 V |
| ota_gain (least of out at vcm and vcm ± 0.27 V) | 85.2 dB | ss_hot, 1.08 V |
| psrr at 10 kHz | 41.7 dB | ss_hot, 1.08 V |
| GBW | 28.1 MHz | ff_hot, 1.08 V |
| phase margin at the loop's β | 60.0° | ff_hot, 1.2 V |
| loop crossover | 4.4 MHz | ss_hot, 1.08 V |
| bw | 6.7 MHz | ss_hot, 1.08 V |
| in_1k_1meg, budgeted gate current | 53.2 pA rms | ss_hot, 1.08 V |
| in_1k_100k, budgeted gate current | 5.17 pA rms | ss_hot, 1.08 V |
| gate current of the in device, budgeted | 210 pA | ss_hot, 1.08 V |
| startup, from the read servo | 12.1 ms | ss_hot, 1.08 V |
| recovery, from the read servo | 3.81 ms | ss_hot, 1.08 V |

The search printed its ranges as 31 µA to 860 µA for the pair's current, 50 µm² to 400 µm² for its area (both ends the choices' window) and 10 µA to 1,668 µA for the second stage's current, and it reported that the chosen Miller capacitor sits on the choices' 5 pF, which no row sets. The budgets are ΣC = 2.46 pF, β = 0.055 at least, C_F/G_p = 650 µs at the read time (G_p at most 0.208 nS), and ω_i at most 122 rad/s, at ss_hot with σ(G_p) = 15.4 %. The 40 mismatch samples draw other values than in the last release, because the pbias cascode is a device more in the netlist, and σ(G_p) moved from 12.8 % with them. The in device leaks 210 pA at 85 °C (0.7 pA/µm² of its 300 µm²), so the servo's sourcing side must reach at least 630 pA, three times that. The servo's R_P is 1.66 MΩ at typ, of which the tap is 62 kΩ, and its hand G_p runs from 0.151 nS (ss_hot) to 0.187 nS (ff_cold) against the 0.187 nS target. The read ω_i reaches at most 86 % of its bound, at ss_cold and 1.2 V (106 rad/s against 124 rad/s). The preamplifier's guide has the corner table of the last release.

The Miller capacitor stops at the choices' 5 pF because a larger one costs the OTA's area, while the bw row alone would allow about 20 pF. Without that preference the search would take a smaller second stage with a larger Miller capacitor. At 5 pF the least second stage that holds 60° at every corner is the 25 µA of this design point.

## Predicted against ngspice

The sizer's predictions are held against its own ngspice confirmation (`miyo_gauge.agreement`, `tests/test_agreement.py`): the phase margin within 3°, the least saturation margin over the OTA's marked devices within 12 mV, psrr within 3 dB (half the 6 dB of a factor of 2), every other figure within 20 %, with gains compared as linear ratios. The confirmation runs the psrr bench on the candidate's preamplifier schematic at its corners, which include the worst predicted corner of psrr. The confirmation reads that margin with the regions bench's own probes on the candidate's preamplifier schematic at each confirmation corner. The table is that check on the committed design point: predictions from the device tables in `build/gmid` and the rppd model, and ngspice on the candidate's schematic netlists in the run of `miyo-gauge size` that wrote it. The noise rows are the model's, with the tables' gate current.

| corner | figure | predicted | ngspice | error |
|---|---|---|---|---|
| tt 1.08 V | input_gm | 0.00261 | 0.002596 | +0.5% |
| tt 1.08 V | gbw_mhz | 33.35 | 35.35 | -5.7% |
| tt 1.08 V | gain_mid_db | 93.71 | 94.65 | -10.3% |
| tt 1.08 V | gain_db | 89.31 | 90.02 | -7.8% |
| tt 1.08 V | vn_1meg_nv | 4.46 | 4.539 | -1.7% |
| tt 1.08 V | in_1k_1meg_pa | 44.48 | 46.77 | -4.9% |
| tt 1.08 V | in_1k_100k_pa | 3.753 | 3.741 | +0.3% |
| tt 1.08 V | in_10k_fa | 10.15 | 9.638 | +5.3% |
| tt 1.08 V | ugf_mhz | 5.181 | 5.408 | -4.2% |
| tt 1.08 V | bw_mhz | 8.222 | 10.77 | -23.7% |
| tt 1.08 V | pm_deg | 66.5 | 61.73 | +4.77 deg |
| tt 1.08 V | gp_ns | 0.167 | 0.1666 | +0.2% |
| tt 1.08 V | sat_margin_mv | 47.07 | 44.52 | +2.55 mV |
| tt 1.08 V | psrr_10k_db | 43.82 | 43.44 | +0.38 dB |
| ss_hot 1.08 V | input_gm | 0.002196 | 0.002178 | +0.8% |
| ss_hot 1.08 V | gbw_mhz | 28.66 | 30.22 | -5.2% |
| ss_hot 1.08 V | gain_mid_db | 90.32 | 90.3 | +0.2% |
| ss_hot 1.08 V | gain_db | 85.22 | 85.24 | -0.2% |
| ss_hot 1.08 V | vn_1meg_nv | 5.375 | 5.507 | -2.4% |
| ss_hot 1.08 V | in_1k_1meg_pa | 51.99 | 54.47 | -4.6% |
| ss_hot 1.08 V | in_1k_100k_pa | 3.765 | 3.801 | -0.9% |
| ss_hot 1.08 V | in_10k_fa | 9.529 | 9.139 | +4.3% |
| ss_hot 1.08 V | ugf_mhz | 4.384 | 4.527 | -3.2% |
| ss_hot 1.08 V | bw_mhz | 6.683 | 8.826 | -24.3% |
| ss_hot 1.08 V | pm_deg | 69.31 | 65.27 | +4.04 deg |
| ss_hot 1.08 V | gp_ns | 0.1503 | 0.1508 | -0.3% |
| ss_hot 1.08 V | sat_margin_mv | 47.64 | 45.2 | +2.44 mV |
| ss_hot 1.08 V | psrr_10k_db | 41.72 | 41.18 | +0.54 dB |
| ff_hot 1.2 V | input_gm | 0.002585 | 0.002569 | +0.6% |
| ff_hot 1.2 V | gbw_mhz | 28.79 | 31.85 | -9.6% |
| ff_hot 1.2 V | gain_mid_db | 93.01 | 92.51 | +5.9% |
| ff_hot 1.2 V | gain_db | 89.72 | 89.19 | +6.3% |
| ff_hot 1.2 V | vn_1meg_nv | 4.936 | 5.056 | -2.4% |
| ff_hot 1.2 V | in_1k_1meg_pa | 50.24 | 54.93 | -8.5% |
| ff_hot 1.2 V | in_1k_100k_pa | 4.633 | 4.992 | -7.2% |
| ff_hot 1.2 V | in_10k_fa | 13 | 13.64 | -4.7% |
| ff_hot 1.2 V | ugf_mhz | 4.948 | 5.038 | -1.8% |
| ff_hot 1.2 V | bw_mhz | 8.414 | 9.798 | -14.1% |
| ff_hot 1.2 V | pm_deg | 60 | 55.12 | +4.88 deg |
| ff_hot 1.2 V | gp_ns | 0.1837 | 0.185 | -0.7% |
| ff_hot 1.2 V | sat_margin_mv | 25.45 | 30.75 | -5.30 mV |
| ff_hot 1.2 V | psrr_10k_db | 42.7 | 42.15 | +0.55 dB |

The loop model takes the feedback factor that the loop sees. The pair's tail follows `in` by gm/(2·(gm + gmb) + gds_tail), about 0.43, so that share of the in device's Cgs carries no signal, and the loop's β is C_F over ΣC less that share (0.074 at tt against 0.063 for the whole ΣC, which still sets the noise and the gain share). The OTA's output carries C_F in series with the rest of ΣC and the end capacitance of R_P at `fb` that the kit's rppd model adds, and the pair's gds takes about 4 % of its signal current at the cascode's source. The response is scaled to the DC gain. It also includes the pole-zero doublet of the load mirror and the pole of the PMOS load cascode's source node. The model reads the phase margin 4.0° to 4.9° high and bw 14 % to 24 % low with this release's 1 µm input cascode and 20.7 µA second stage, past the 3° and 20 % of the agreement, which is a listed miss. The last release's 0.5 µm cascode and 25 µA second stage read 2.0° to 2.7° high. The loop bench shows an extra lag that grows above about 10 MHz, most likely from the overlap and junction capacitance at the node `first`, which the tables do not hold. On the committed schematic at ff_hot and 1.2 V the loop bench reads 55.1° with the 1 µm input cascode and 57.8° with the 0.5 µm one in its place, and ngspice's operating point puts about 0.2 pF of the input cascode's drain overlap and junction on `first`, which the model leaves out. psrr is predicted 0.38 dB to 0.55 dB above the psrr bench at the three corners. The search takes R_P's end capacitance from the upper piece as chosen, before the servo is sized, so the choices give that piece the length of the last sizing (64 µm a segment).

Two figures are also held by hand (`tests/test_preamp.py`). The loop crossover by hand, β·gm/(2π·Cc), is compared with the sizer's at tt within 30 %. G_p by hand, 1/(3600·R_P) from the rppd model, is 0.167 nS against ngspice's 0.162 nS at tt in the sizer's confirmation of the committed design point.

## Offset against noise

The frontier is each pair area's cheapest whole OTA that meets every row, from the same run. Offset σ is the random part at tt and 1.08 V, and the whole offset adds the systematic part.

| W·L a side | current a side | OTA supply | offset σ | whole offset | in_1k_1meg | in_1k_100k | vn_1meg |
|---|---|---|---|---|---|---|---|
| 150 µm² | 111 µA | 410 µA | 0.455 mV | 0.457 mV | 35.1 pA | 4.16 pA | 5.04 nV/√Hz |
| 250 µm² | 133 µA | 422 µA | 0.356 mV | 0.358 mV | 51.8 pA | 4.98 pA | 5.35 nV/√Hz |
| 300 µm² | 111 µA | 355 µA | 0.327 mV | 0.328 mV | 53.2 pA | 5.17 pA | 5.38 nV/√Hz |

The other areas of the range gave no whole OTA within the search's reach. The 350 µm² pair of the last release's frontier is gone, because its first stage no longer meets every row with the cascoded pbias sink. The 150 µm² pair at L = 0.5 µm has the least in_1k_1meg, because its Cgs adds least to ΣC, but its whole offset of 0.457 mV is past the own row ota_offset_sigma's 0.39 mV, so the sizer passes it over and keeps the cheapest of the others. None reaches the 0.30 mV target of finding 18, so the miss stays listed under `gauge:study:yield` for the planned offset trim. A larger pair would cost in_1k_100k (its gate current at 85 °C) and ΣC. The stretch row `ota_offset_sigma` of the last release's sign-off run simulated σ = 0.274 mV from 40 mismatch samples at tt and 1.08 V, where the sizer predicted 0.330 mV for the whole offset. The sign-off run of this release read 0.367 mV from its 40 samples against the sizer's 0.328 mV, and the samples draw other values than before, because the pbias cascode is a device more in the netlist.

## Run time

`make bench-size JOBS=2` sizes once into `build/design-bench/` and prints the counts and the time. Its run on the last release printed `size: 876 candidates, 3278 corner points, 75 ngspice runs in 165.2 s on 2 workers`, over the target of 2 minutes. The committed design point of this release came from `make size JOBS=3`, which printed `size: 1075 candidates, 6513 corner points, 78 ngspice runs in 149.0 s on 3 workers` on a shared machine, and a second run wrote it again byte for byte. The centring pass has three times the settings of the last release (the pbias ratio), and every corner point solves the OTA twice for psrr. The bench-size run was not repeated for this release. The search from the rows judges twice the candidates of the last release's fixed grid, because it walks each current up from the least that a row allows. 54 of the 78 ngspice runs are the servo's admittance at every corner and supply and on its 40 mismatch samples, 3 are the regions bench's probes and 3 the psrr bench at the confirmation corners.

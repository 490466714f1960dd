Design review findings
======================

The architecture was checked by reading and by hand calculation before any design work began. Findings 1 to 12 came from that design review, and finding 13 came later, from ngspice trials made while the first design point of the OTA was sized. Finding 14 is a case from a second reading of the plan and the specification, which one ngspice run of the OTA then confirmed. Findings 15 to 20 came from a second review of the changed plan, a trial of it and a reading after that, and the sizer and the preamplifier cell of this release answer them. Finding 21 is a fault of the device tables themselves, found by direct runs of the devices outside the project after the tables had been built. Findings 22 to 26 came from a third review of the built preamplifier, which read the sizer's measurements against what they name and simulated the cell again with decks of its own, and this release answers them. Findings 29 and 30 came from a study of the cell's area and supply rejection, made outside the project. Each fix named here is in the architecture unless the row says otherwise.

A row is covered either by a test or run that exists now or by the row of the open-items list (``signoff/pending``) that tracks the part still to be built.

.. list-table::
   :header-rows: 1
   :widths: 4 12 32 7 27 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pulse budget adds up to more than 2 %
     - With C_F/G_p = 250 µs the servo droops the step of a 10 µs pulse by 1 − (τ/t)(1 − e^(−t/τ)) = 1.97 %, and 70 dB of OTA gain at a noise gain of 12 costs another 0.38 %. At ff with bcs passives τ falls to about 207 µs (2.38 % of droop by the same formula), and every 1.5 fF between ``in`` and ``fb`` costs a further 1 %, so the step reads more than 2 % low before any layout coupling is added.
     - serious
     - The 2 % is shared out as droop ≤ 1.2 % (C_F/G_p ≥ 420 µs at the lowest R·C corner, counted to the pulse's end), OTA gain ≥ 80 dB (≤ 0.12 %) and wiring capacitance from ``in`` to ``fb`` ≤ 0.75 fF (≤ 0.5 %). The step is read 2 µs after the pulse ends, and finding 24 moves the droop budget to that read time, which needs C_F/G_p ≥ 579 µs for the same 1.2 %. Finding 23 counts the wiring from ``in`` to ``out`` beside C_F too. The shares are ``pulse_budget`` in ``specs/preamp.toml``, and ``miyo-gauge pulse`` adds them up against the specification's limit. Note that 80 dB at β = 0.08 gives 0.125 %, so the gain share of 0.12 % needs 80.4 dB there. Finding 13 shows that the gain share is not met yet.
     - The pulse row after extraction at every corner and supply (worst 1.24 % at ff_hot, 1.08 V in the sign-off run of this release), the sizer's budget, which moves the shares within 1.8 % and sets C_F/G_p ≥ 650 µs at the read time (``test_budgets_by_hand`` and ``test_committed_pulse_budget_at_the_read_time_by_hand``), and ``test_droop_by_hand``, ``test_budget_point_meets_every_share`` and ``test_each_share_just_past`` in ``tests/test_noise.py``. The wiring limit is held by ``make pex`` on the sum from ``in`` to ``fb`` and to ``out`` (finding 23). It reads 0.400 fF in the sign-off extraction of this release.
   * - 2
     - A proportional servo moves the output's rest point and clips the pulse
     - 60 pA of gate leakage through a 3.1 GΩ proportional servo lifts ``out`` about 0.19 V above its 0.54 V rest point at 1.08 V. A 4 nA, 10 µs pulse in the same direction adds about a quarter of a volt and takes ``out`` close to 1 V, where the output PMOS is in triode. A pulse bench that runs +4 nA and then −4 nA back to back never sees this side.
     - serious
     - The servo has a proportional path and an integral path, so ``out`` rests at ``vcm`` for any leakage. The integral corner stays under G_p·(1 − 3σ)/(4·C_F) at every corner, with ω_i read as finding 22 corrects it. Each pulse direction is a separate run from rest, and the crossings run the pulse bench too.
     - The pulse row after extraction in both directions at every corner, ``vout_v`` of the op bench (within 14.7 mV of vcm at every corner in the sign-off run of this release, at most at ff_hot and 1.08 V), and the integral corner of finding 22, whose read ω_i reaches at most 75 % of its bound. The crossings are tracked by ``gauge:study:crossings``.
   * - 3
     - Re-sizing erases the planted design-point faults, and the rebuilt check compares files with themselves
     - comp_cap_third cuts the Miller capacitor in the committed design point, but a build that sizes again writes the full value back, so spec:pm passes and the fault escapes. In CI the same build rewrote the committed views before the rebuilt check compared them, so each view was compared with itself.
     - serious
     - The sizer writes to ``build/design/``, and every writer and the layout generator read the committed ``design/``. ``make views`` draws from the committed design point without sizing and is the build step of every circuit fault. The rebuilt check compares each drawn view with its committed copy, and will compare ``build/design/`` with ``design/`` once the sizer writes it. The drawing side of this fix is in the Makefile and the ``miyo-gauge views`` command now.
     - The rebuilt entries of the sign-off configuration for the OTA's schematic, symbol and benches. Tests in ``tests/test_writers.py`` and ``tests/test_layout.py`` change a value of a design point and find it in the drawn bench, netlist or layout. The rebuilt entry that holds ``design/preamp.json`` equal to the one just sized, and the faults check, which caught comp_cap_third, tail_half and servo_bias_x10 in the sign-off run of this release with ``make views`` as their build step.
   * - 4
     - OTA noise referred to ``vcm`` reads 12 % to 19 % high
     - A signal on ``vcm`` carries the pair's tail node with it, so no signal current flows in the Cgs of the ``in``-side input device, while that device's own channel noise still works against its Cgs. With about 0.3 pF of Cgs against 1.25 pF of source, C_F and wiring, an OTA of 5.4 nV/√Hz reads 6.1 nV/√Hz referred to ``vcm``, and 6.3 nV/√Hz with its current-noise term.
     - serious
     - The OTA is a cell of its own, ``preamp_ota``, and vn_1meg is measured on that cell alone as a follower, with the noise referred to its non-inverting input. This is built now.
     - The otanoise bench of the sign-off configuration, which measures ``preamp_ota`` alone as a follower referred to ``inp`` (row vn_1meg), and the follower check of ``tests/test_writers.py``. The sizer's agreement on v_n (within 2.1 % at tt and ss_hot) in ``tests/test_agreement.py``.
   * - 5
     - Power-up and overload recovery take milliseconds and no bench covers them
     - ``in`` has no DC path but the servo. After a 10 µs supply ramp it sits near 0 V with ``out`` at a rail, and a servo current of a few hundred picoamperes takes 5 ms to 30 ms to bring it to ``vcm``. A 100 µs overload leaves the channel dead for about 2 ms. Every bench started from an operating point.
     - serious
     - A startup bench, the binding row startup (``in`` within 1 mV of ``vcm`` at most 20 ms after the ramp) and the stretch row recovery (at most 5 ms after the overload).
     - The startup row after extraction at every corner and supply, from below and above ``vcm`` (worst 5.45 ms at fs, 1.08 V in the sign-off run of this release), and the recovery stretch row after ±4 nA for 100 µs (worst 2.39 ms at ss_hot, 1.08 V). The startup bench's largest step is 2 µs through the overload, because a 20 µs step aborted there.
   * - 6
     - The servo bias fault is caught only by a noise row of the low band
     - A tenfold servo bias raises the servo's shot noise by √10. Against the requested rows alone, in_1k_1meg rises from about 35 pA to 49 pA rms, still under its 60 pA, and vn_1meg does not move, so servo_bias_x10 escapes.
     - serious
     - The binding row in_1k_100k (at most 6 pA rms from 1 kHz to 100 kHz) covers the band of single-channel work, where the servo's floor dominates. The servo's class-AB output runs at about 110 pA a side at tt, and ten times that puts in_1k_100k above 11 pA rms.
     - The fault ``servo_bias_x10`` against spec:in_1k_100k, caught in the sign-off run of this release. Its patch widens the class-AB stack's reference currents 4.7 times, which gives ten times the quiescent current because the class-AB loop is translinear.
   * - 7
     - The bandwidth figure can pick up the servo's corner
     - With the servo's corner at 624 Hz the closed-loop transimpedance is already 3 dB under 1/(2πf·C_F) below that frequency. A bench that reports the first −3 dB crossing from a low start prints 0.0006 MHz.
     - minor
     - bw is the highest −3 dB crossing in a sweep from 10 kHz to 100 MHz.
     - The loop bench takes the last −3 dB fall from 10 kHz, and ``tests/test_benches.py`` runs it on a stand-in whose servo corner is at 624 Hz, which still prints the loop's bandwidth. The bw row after extraction is at least 10.6 MHz over the corners in the sign-off run of this release.
   * - 8
     - The sensor fault targets a row that fails on the clean copy
     - The sensor has no layout in this release, so spec:slope fails on a clean copy and npn_ratio_1to1 can never turn it from a pass into a fail.
     - minor
     - The fault targets spec:slope/schematic until the sensor has a layout, and spec:slope after that.
     - ``tempsense:faults:npn_ratio_1to1``, whose patch is tracked by ``gauge:fault:npn_ratio_1to1``. The sensor has no sign-off configuration yet, and the sensor itself is tracked by ``gauge:build:tempsense-sizer``.
   * - 9
     - The sensor's slope margin is as small as a 1.3 mV amplifier offset
     - The kit's ΔVBE slope of 192.9 µV/K lies 4.2 µV/K under the 197.11 µV/K limit. A weak-inversion amplifier with a 3.8 % systematic current imbalance has 1.26 mV of offset at 300 K, proportional to absolute temperature, and a ΔVBE taken across R would move by about that margin (4.2 µV/K).
     - minor
     - ΔVBE is taken between the two transistors' own nodes, which depend only on the ratio of the mirror currents. That ratio is budgeted within 1 % (at most 0.5 % of slope), and the slope bench prints the amplifier's offset.
     - ``tempsense:spec:slope`` at every corner, and the trim row's 20 samples (a stretch row). The sensor is tracked by ``gauge:build:tempsense-sizer``.
   * - 10
     - The device tables are looked up without VSB
     - The input pair's source sits about 0.1 V above ``vss``. A sizer reading the VSB = 0 slice sees 150 mV of tail headroom at ss, −20 °C and 1.08 V, where the body effect leaves 100 mV, and it can size the tail into triode.
     - minor
     - VSB is a look-up axis of the device tables (0, 0.2 and 0.4 V).
     - ``test_table_agrees_with_direct_point`` in ``tests/test_gmid.py``, which holds table points at ss, −20 °C and VSB = 0.1 V and 0.2 V, at ff, 85 °C and VSB = 0.2 V, and at tt, 27 °C, VSB = 0, against a direct operating-point run of the same device within 1 %. The sense of the body bias is covered by finding 21.
   * - 11
     - A 10 % offset margin is one standard error of a 40-sample 3σ
     - σ taken from 40 samples is uncertain by 1/√78 = 11 %. A design at 4.5 mV (3σ) reads above 5 mV with about a 15 % chance at each corner.
     - minor
     - Rows judged from samples are designed with a 30 % margin (``margins.sampled`` in ``specs/preamp.toml``), so the offset target is 3.5 mV at 3σ.
     - ``preamp:spec:offset`` at ss_cold and ss_hot, 1.08 V.
   * - 12
     - The stability bound appears to forbid the 1 MHz bandwidth
     - With R_F = 1.7 GΩ the bound √(GBW/(2π·R_F·ΣC)) is about 51 kHz, far below the 1 MHz of the bw row. The bound limits f_c = 1/(2π·R_F·C_F), the servo's corner at a few hundred hertz. Above f_c, C_F sets the gain up to the loop crossover β·GBW, so the bound and the bw row do not conflict.
     - no fault
     - None to the design. The architecture now says what f_c means, and the model predicts the loop crossover on its own.
     - ``test_stability_bound_of_the_budget_point`` (36.4 kHz against f_c = 354 Hz), ``test_servo_corner_just_inside_and_just_past_the_bound`` and ``test_loop_crossover_is_beta_times_gbw`` in ``tests/test_noise.py``. The sizer's agreement on the loop crossover (within 4.2 %) in ``tests/test_agreement.py``, and ``test_loop_crossover_by_hand`` in ``tests/test_preamp.py``.
   * - 13
     - The two-stage Miller OTA falls 30 dB short of the gain that the pulse budget assumes
     - The plain two-stage Miller OTA (NMOS pair, PMOS mirror, PMOS second stage, NMOS sink) with input L = 0.5 µm and 2 µm loads reaches only 48.8 dB to 52.8 dB of DC gain over the seven corners at 1.08 V and 1.2 V (open-loop ngspice trials of the first design point on its schematic, one a corner and supply; 50.2 dB at tt, 27 °C, 1.08 V). The pulse budget assumes 80 dB, a gain error of 0.12 % at a noise gain of about 12. At 50 dB the error is about 3.8 %, so the pulse row cannot be met with this topology. The short-channel input device, at a drain-source voltage of 0.2 V to 0.35 V, has an intrinsic gain of only about 18, and a longer one is held back by the gate-area window of 50 µm² to 80 µm² and by noise.
     - serious
     - A telescopic cascode first stage (NMOS pair and cascodes, low-voltage PMOS cascode mirror) with a PMOS common-source second stage and a cascoded NMOS sink, every cascode gate biased from ibias inside the cell, sized by the preamplifier sizer. Its least gain over out at vcm and vcm ± 0.27 V is predicted at 83.3 dB (ss_hot, 1.08 V) and simulated at 82.96 dB there in the sign-off run of this release. The compensation is a Miller capacitor with an rppd nulling resistor, sized for the loop that the OTA sits in (β of 0.055 to 0.066, a noise gain of 15 to 18) and not for unity gain: the sizer takes the least of 2, 3, 4 and 5 pF that keeps 60° of predicted phase margin at each corner's β, 4 pF in place of the first cut's 10 pF. A compensation through the cascode node was not needed at that size, so it was not drawn.
     - The own binding row ``ota_gain`` (``otagain.gain_db`` at least 80.4 dB at every corner and supply), met in the sign-off run, and the sizer's agreement on DC gain in ``tests/test_agreement.py``. The pulse row itself is ``preamp:spec:pulse``, which waits for the preamplifier's benches.
   * - 14
     - The offset budget keeps a share of parts from ever meeting the startup row
     - After start-up the servo brings ``out`` to ``vcm``, but ``in`` rests at ``vcm`` plus the OTA's offset for good. The startup row wants ``in`` within 1 mV of ``vcm``, while the offset budget allows 3σ = 3.5 mV (σ = 1.17 mV), so about 39 % of parts pass the ±5 mV offset row and never settle, and the yield row, which counts every binding row, stops near 61 %. The first-cut OTA shows the case on its own: In the sign-off run of this release, the stretch row ``ota_offset_sigma`` took 40 mismatch samples at tt and 1.08 V and gave σ = 0.70 mV about a mean of −0.05 mV, with 7 samples more than 1 mV from ``vcm``. The startup bench runs without mismatch and the yield run is outside CI, so no CI row would show it.
     - serious
     - The sizer predicts the whole offset at tt (random part from the kit's Pelgrom coefficients, systematic part from the first stage's output error) and prefers a pair that reaches σ ≤ 0.30 mV where no binding row loses its margin. The chosen 300 µm² pair is predicted at 0.328 mV, so the 0.30 mV target of finding 18 is missed and waits for the planned offset trim.
     - The stretch row ``ota_offset_sigma``, which gave σ = 0.274 mV from 40 samples at tt and 1.08 V in the sign-off run of this release, the offset figures and the frontier table of the sizer's guide, and ``gauge:study:yield``. The startup row itself is met after extraction.
   * - 15
     - A class-A servo whose standing current carries the leakage of a larger pair fails in_1k_100k or its range rule
     - At 85 °C a 200 µm² pair leaks 140 pA at 0.7 pA/µm². Carrying three times that on the standing current needs 420 pA of bias, above the 300 pA window, and in_1k_100k reads 6.13 pA rms against 6 pA.
     - serious
     - The servo's output is class AB, and the loop drives both sides, so the sourcing side carries the leakage. The sizer's noise rows use the floor 4q·(I_bias + I_gate) + 4kT·G_p with I_bias = 110 pA and the gate current at 0.7 pA/µm² at 85 °C, and the budget requires a sourcing range of three times that leakage (630 pA).
     - in_1k_100k after extraction at every corner (worst 5.04 pA rms at ff_hot, 1.2 V in the sign-off run of this release), floor_10k (worst 13.7 fA/√Hz), the startup row, which needs the servo's range, and ``test_servo_carries_three_times_the_leakage`` in ``tests/test_preamp.py``: with 630 pA drawn out of ``in``, ``out`` moves by 15 mV at tt and 28 mV at ss_hot in the sizer's confirmation of the committed design point.
   * - 16
     - A stacked PMOS cascode mirror leaves the first stage no headroom at ss and −20 °C
     - A stacked mirror rests its diode side at 1.08 V − 0.49 V − 0.49 V = 0.10 V, below the 0.15 V tail node.
     - serious
     - A low-voltage cascode mirror whose load gates tie to the diode-side cascode drain, with the second stage at the load's current density, so their VSG are equal (0.549 V in the ngspice hand design at ss, −20 °C, 1.08 V, under 0.65 V). The sizer checks every device's saturation at every corner, supply and output level.
     - The sizer's operating-region checks (``tests/test_preamp.py``), ``ota_gain`` at every corner and supply, and the otaoffset bench of the sign-off run.
   * - 17
     - A fixed 80.4 dB gain row no longer holds the gain share once ΣC grows
     - At ΣC = 2.3 pF and C_F 10 % low, β = 0.059, and 80.4 dB gives a gain error of 0.16 % against a 0.12 % share, while the row passes.
     - minor
     - The sizer moves the pulse shares within the row's limit less its margin. The gain share is the error that 80.4 dB leaves at the least β (0.17 % at β = 0.055), the droop share takes the rest (1.07 %, C_F/G_p = 464 µs), and the gain target 1/(gain share · β) is then 80.4 dB, the own row's limit.
     - ``test_budgets_by_hand`` and ``test_committed_design_point_meets_its_targets`` in ``tests/test_preamp.py``, which hold the design point's gain target to the row ``ota_gain``.
   * - 18
     - The offset target has no sampling margin and counts the pair alone
     - A true σ of 0.39 mV reads above 0.39 mV from 40 samples with about 47 % probability, and the load mirror adds to the pair.
     - minor
     - The target is σ ≤ 0.30 mV for the whole offset, load mirror and systematic part included. The sizer meets it by area only where no binding row loses its margin, and reports the frontier.
     - The frontier table of the sizer's guide, ``ota_offset_sigma`` and ``gauge:study:yield``, where the 0.328 mV predicted miss is listed.
   * - 19
     - The gain share was budgeted at rest, but the pulse reads the OTA at the output's extremes
     - A cascoded OTA at 89.3 dB at rest fell to 77.9 dB and 82.3 dB with ``out`` at vcm ∓ 0.27 V at ss, 85 °C.
     - serious
     - The otagain bench holds ``out`` at vcm and vcm ± 0.27 V through a DC shift in its follower path and prints the least gain, and the sizer predicts the gain and checks saturation at all three levels.
     - ``ota_gain`` at every corner and supply (82.96 dB at worst in the sign-off run of this release), the otagain tests of ``tests/test_writers.py``, and the sizer's agreement on the least gain (83.3 dB predicted, 83.0 dB simulated at ss_hot, 1.08 V).
   * - 20
     - A class-A servo moves charge in one direction only at its standing current, so startup and recovery fail in that direction
     - With the fix of finding 15 a fixed source sinks 60 pA. A 100 µs, 4 nA overload that puts 0.4 pC into ``in`` is removed in 6.7 ms, past the recovery row's 5 ms, and ``in`` coming out of the ramp above ``vcm`` with 1.15 pC on 2.3 pF takes 19 ms. A bench that overloads in one direction or starts ``in`` on one side sees only the loop-driven side.
     - serious
     - The servo's output is class AB, with both sides driven by the loop through the 1:3600 mirrors, and its integral path adds its current at the same node. The startup and recovery benches run the ramp and the overload in both directions, each from rest, and take the worse.
     - The startup row (worst 5.45 ms) and the recovery stretch row (worst 2.39 ms) after extraction at every corner and supply in the sign-off run of this release.
   * - 21
     - The device tables biased the body the wrong way
     - The sweep put the source, gate and drain of sg13_lv_nmos at −VSB (and of sg13_lv_pmos at +VSB) with the body at 0 V, which forward-biases the body by VSB. The VSB = 0.2 V column of sg13_lv_nmos at ss, −20 °C, gm/ID = 15 S/A, L = 1 µm and VDS = 0.6 V read VGS = 0.380 V, 26 mV below its own VSB = 0 column, where a direct run with the body reverse-biased by 0.2 V gives 0.429 V. sg13_lv_pmos at ff, 85 °C, gm/ID = 8 S/A, L = 2 µm and VDS = 0.4 V read 0.441 V against 0.518 V. The agreement test did not see it, because its direct run used the same convention, and finding 10's tail headroom was wrong by the body effect twice over.
     - serious
     - The sweep lifts each source away from the grounded body by VSB, above it for the NMOS and below the n-well for the PMOS. The direct run now holds the source at ground and sets the body explicitly, so it shares no convention with the sweep. The resampling takes the falling branch back from the highest VGS, because the reverse-biased PMOS columns at −20 °C showed a spurious gm/ID peak at VGS = 0. The manifest names the body sense and the branch, so every older table is swept again.
     - ``test_body_effect_sense_in_every_table`` (VGS and VT rise with VSB at five points in all 30 tables), ``test_swapped_body_sign_fails_the_sense_check`` (a copy of the sweep deck with the sign swapped must fail that check, for both devices), ``test_direct_point_body_effect_raises_threshold``, the just-past cases of ``check_body_effect`` and ``test_resample_skips_a_leakage_peak_at_zero_gate`` in ``tests/test_gmid.py``. The agreement test now includes the two points above, where the tables read 0.4285 V and 0.5176 V against the direct 0.4285 V and 0.5176 V.
   * - 22
     - The servo's integral-corner figure cancels the integrator's term
     - The sizer read ω_i as Im(Y1)·ω1 − Im(Y0)·ω0 of the input admittance. For Y = G_p·(1 + ω_i/s) + s·C_F that is C_F·(ω1² − ω0²), so the figure was ω0·ω1·C_F/G_p whatever the integrator did. The stand-in servo with its integrator at 5 Hz, 50 Hz and 500 Hz read 269, 269 and 254 rad/s against 31, 314 and 3142 rad/s, and the committed design point read 283 rad/s at ss_hot and 1.08 V where the same deck gives 166 rad/s. The budget took G_p,max/(4·C_F) at the typical C_F (485 rad/s), while the bound is least at low G_p and high C_F.
     - serious
     - Im(Y)/ω = C_F − G_p·ω_i/ω² at 30 Hz and 300 Hz gives C_F and G_p·ω_i apart. ngspice reads the admittance at every corner and supply and on 40 fixed-seed mismatch samples at tt, and every corner's ω_i must stay under G_p·(1 − 3σ)/(4·C_F) from its own reading. The budget is the least of that bound over the corners by hand (140 rad/s at ss_hot with σ(G_p) = 12.8 %). The old servo read 255 rad/s at ss_cold and 1.2 V against a bound that the read-time droop of finding 24 brings to about 140 rad/s, so the integrator's tap of R_P was cut from 20 to 8 segments (62 kΩ), which sets ω_i, and the sizer now scales only the upper piece of R_P for G_p.
     - ``test_integral_corner_is_read_within_five_percent`` at 5 Hz and 50 Hz, ``test_integrator_just_past_the_bound_fails`` (55 Hz against 52.5 Hz) and ``test_integrator_inside_the_bound_passes`` in ``tests/test_servo.py``, the bound's just-past, both-order and garbled cases and ``test_servo_integral_corner_keeps_the_double_pole_damped`` (14 corner readings of the committed design point, at most 75 % of the bound at ss_cold and 1.2 V) in ``tests/test_preamp.py``.
   * - 23
     - The wiring check beside C_F counts ``in`` to ``fb`` only
     - ``fb`` and ``out`` are joined outside the cell, so both couplings from ``in`` lie beside C_F. The extraction had 0.301 fF to ``fb`` and 0.127 fF to ``out``, and an extraction with 0.7 fF and 0.5 fF passed the 0.75 fF check.
     - serious
     - ``make pex`` holds the sum of both to 0.75 fF and prints both parts. A netlist with no capacitor from ``in`` to either net fails.
     - ``tests/test_pex.py``: the ``in``-to-``out`` part alone at 0.7501 fF fails and at 0.75 fF passes, 0.7 fF with 0.5 fF fails, and a missing port, a garbled capacitor and a missing file fail. ``make pex`` read 0.400 fF (0.301 fF and 0.098 fF) in the sign-off run of this release.
   * - 24
     - The pulse budget counts the droop up to the pulse's end, while the bench reads 2 µs later
     - At the sizer's G_p on C_F = 0.135 pF (τ = 515 µs) the droop at the read time is 1.35 %, against 0.96 % in the budget, so the shares add up to 2.08 % where the sizer believed 1.8 %.
     - serious
     - The droop is budgeted at the read time, 1 − (τ/T)·(1 − e^(−T/τ))·e^(−t_read/τ), with the read delay shared by the sizer and the pulse bench's template. The re-sized servo has C_F/G_p = 650 µs and R_P = 1.66 MΩ.
     - ``test_droop_by_hand`` (1.348 % at 515 µs) and the read-delay just-past case in ``tests/test_noise.py``, and ``test_committed_pulse_budget_at_the_read_time_by_hand`` in ``tests/test_preamp.py``, which adds droop, wiring and gain by hand at the committed design point against 1.8 %. The pulse row's worst is 1.24 % in the sign-off run of this release.
   * - 25
     - The agreement check leaves out the predicted figures that disagree
     - in_1k_100k read 31 % and in_10k 60 % above ngspice at ss_hot, because the gate current was taken at the 0.7 pA/µm² budget, and the phase margin read 63.0° at ff_cold and 1.2 V where the sign-off run measured 57.9°, under the sizer's own 60° target. None of these was compared.
     - serious
     - The noise rows are predicted with the tables' gate current and the corner's hand G_p for the agreement, and the budgeted ones are kept beside them for the decision. The loop model takes the β that the loop sees (the tail follows part of the pair's Cgs), the load of C_F and R_P at ``out``, and scales to the DC gain. pm is held within 3° and every other figure within 20 %. With the mended model the sizer needs a 5 pF Miller capacitor to keep 60° at every corner.
     - ``test_committed_design_point_agrees_with_ngspice`` for each of the twelve figures, and the 3° and both-order cases in ``tests/test_agreement.py``, and ``tests/test_loop_model.py``. The committed point agrees at tt, ss_hot and ff_hot within 2.7° on the phase margin, 11.3 mV on the saturation margin and 15.9 % on every other figure. No figure is listed as a miss.
   * - 26
     - The offset bench can take a non-converged operating point as a sample's offset
     - In one of 40 samples of a lower-current sizing at ss_cold and 1.08 V, gmin and source stepping failed and the transient fallback settled at −412 mV, which the row read as that sample's offset. With nodesets at ``vcm`` the same sample gives −0.09 mV.
     - minor
     - The offset bench starts its operating point from the clamped state, with nodesets on ``in``, ``out`` and ``fb`` at ``vcm``. The startup bench covers power-up from below and above ``vcm`` on nominal devices, but not under mismatch, so whether such a sample can latch at power-up is still open.
     - The nodeset cases of ``tests/test_benches.py``, among them a latching stand-in whose plain operating point lands at −540 mV and whose offset bench lands clamped at −0.27 mV, and the offset row at ss_cold and ss_hot (3σ within ±0.9 mV in the sign-off run of this release).
   * - 27
     - A bias device wired into triode passes every gate
     - A random draw of six faults, run through the whole gate with a fixed seed, tied the gate of the servo's level-shift tail (``shift_tail``) to ``chain_p`` instead of ``pbias``. The tail then sat in triode at every corner checked, with 4.6 mV to 7.5 mV across it, its current rose from 4.1 µA to 9.8 µA and followed the supply, and the run ended SIGNOFF PASS with every test green. The sizer checked regions on its own model only, and no bench read them on the simulated netlist. The sizer's rule VDS − 2/(gm/ID) and the model's own VDsat also differed.
     - serious
     - The design point marks every device that must stay saturated (``saturated`` of each cell: every MOS device of the OTA but the dummies and of the servo and its bias). The regions bench, a command that signoff runs at every corner and supply on the extracted cell, finds each marked device by its terminals' nets, model, gate and body, because extracted devices are renumbered, follows a series stack through its unnamed inner nodes, and prints the least VDS − 2·ID/gm, with VDS across a whole stack and 2·ID/gm of its top unit. The own binding row ``sat_margin`` holds it at 0 mV or more. The sizer uses the same 2·ID/gm, holds 20 mV at rest, and its least predicted margin over the OTA's marked devices is held within 12 mV of the bench's in the agreement. The draw's edit is the planted fault ``shift_tail_gate``.
     - The fault ``shift_tail_gate`` against spec:sat_margin and the row ``sat_margin`` after extraction at every corner and supply in the sign-off run of this release, ``tests/test_regions.py`` (a margin just past 0 mV, a stack and a stack within 30 mV of its rail, unequal margins in both orders, a missing device or net, an unparsed operating point, garbled marks, and the committed design point at tt), and the sat_margin_mv rows of ``tests/test_agreement.py``.
   * - 28
     - The sizer stops at its own grid before any row, and names the wrong row when it refuses
     - With a noise row tightened by about a quarter the search ended at its grid's top current of 180 µA an input device, while the supply-current row had four times the room, and idd was never judged. The phase margin was aimed at the sizer's own 60°, so a specification asking for 60° got no margin. With a larger source the refusal named the saturation row, because it named the row that stopped most candidates, while in_1k_1meg blocked the candidate nearest to meeting every row. A low-power variant stopped at the grid's lowest current, and `size --choices` was refused.
     - serious
     - The ranges of the pair's current and area, the second stage's current and the Miller capacitor come from the rows idd, vn_1meg, offset, in_1k_100k and bw and the tables, with the choices holding the steps and preferences that narrow them (the pair's area window, its lengths and the Miller capacitor's 5 pF). Each current is walked upward from its least. idd, bw, startup and recovery are judged, startup and recovery from the servo as read at every corner and supply, and every target is the limit moved inward by a margin of ``[margins]``, 10° for the phase margin. A refusal judges the candidates that came furthest on every row and names the row that blocks the best of them with its value, target and limit, and the next row in line, with the per-row counts in the report. A chosen value or a refusal on a bound that no row sets is said so.
     - ``test_bounds_by_hand``, ``test_bounds_that_cross_fail``, ``test_ascending_closes_groups_and_stops_past_the_reach``, the refusal, Judge, slew-time and bound-report cases and ``test_size_reads_the_choices_on_either_side_of_the_command`` in ``tests/test_preamp.py``, the start-up model against the startup bench at two values of G_p in ``tests/test_studies.py``, and the variants of ``make variants`` in the sizer's guide.
   * - 29
     - The servo's 1:3600 mirrors take a third of the cell and spread G_p
     - The two mirrors, 3600 parallel fingers of 0.3 µm × 2 µm in each diode and one finger at each output, took about 37,000 µm² of the 112,028 µm² cell, and 40 fixed-seed samples at tt spread G_p from 0.187 nS to 0.387 nS (σ = 16.6 %), because each output is one 0.6 µm² device.
     - serious
     - Each mirror is a diode of F parallel units against an output of S series units of the same geometry, bodies on the rails, with F·S = 3600. The sizer tries the counts from the least area down and keeps the first whose hand spread of G_p fits the window's upper side, whose linearity over ±0.25 V at ``fb`` holds at every corner, and whose startup bench runs and meets its targets at every corner and supply. The regions bench judges each stack as one device. An own row holds every one of 40 samples of G_p at tt inside the window that the pulse, startup and recovery rows leave, and a stretch row prints their σ against the 3σ share of the window (6.4 % after extraction against 6.2 %, not met).
     - ``tests/test_mirror.py`` (the counts, the hand spread, the linearity on a stand-in with a known skew, each miss just past its target, the worst corner and point in both orders, garbled sweeps and samples, and the rows inside the committed window), the stack cases of ``tests/test_regions.py``, the rows ``gp_window`` and ``gp_spread`` after extraction, and the ``gp_spread_pct`` rows of ``tests/test_agreement.py``.
   * - 30
     - The supply reaches ``in`` through the pbias sink, and a cascode on it alone costs saturation margin
     - The OTA's pbias sink had 8.7 µS of output conductance against 168 µS in the pbias diode, so pbias followed ``vdd`` and the ripple reached ``in`` through the pair's gate-drain capacitance (psrr 36.2 dB to 39.4 dB after extraction). A cascode on that sink gave 40.6 dB to 44.5 dB, but 1 dB to 1.5 dB of it came from the sink's current falling from 13.1 µA to 8.6 µA, which lowered ``casn`` by 48 mV and left the pair and the output sink under their saturation voltage at ss_hot. With the current restored the cascode alone gave 39.6 dB and 39.7 dB.
     - serious
     - The sink is cascoded from ``cass`` (``pbias_cascode``), and the sizer sizes the sink's fingers from the reference (ratio 1.0, 1.2 or 1.4) so that its current is restored, solves ``casn`` with the cascode in place, and keeps every device's margin. It predicts psrr from two operating-point solutions 10 mV of ``vdd`` apart, carried to ``out`` through the in device's gate-drain overlap (from the kit's model parameters, because the tables hold only the intrinsic part) and gate-source capacitance against C_F, and judges it at 40 dB plus the corner margin. At 0.5 µm the input cascode passed the ripple on ``mirror`` down to the pair's drain, so the search now takes it 1 µm long.
     - The psrr row on the merged extraction at every corner and supply (least 40.1 dB at ff_hot and 1.08 V in the sign-off run of this release, missed on the drawn fingers as finding 31 says), the ``psrr_10k_db`` rows of ``tests/test_agreement.py`` (3 dB), the ``pbias_sink`` and ``psrr_schematic`` studies of ``make studies`` and their tests, the Judge and overlap cases of ``tests/test_preamp.py``, and the ``sat_margin`` row.
   * - 31
     - Two guide figures overstate the drawn cell
     - startup times ``in`` alone, and ``out`` can clip a 4 nA pulse soon after. psrr meets 40 dB on the merged netlist only.
     - minor
     - The preamplifier's guide says both.
     - ``gauge:stretch:psrr``

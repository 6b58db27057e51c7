Design review of chopamp
========================

The tables below hold the findings of the design reviews of the plan, R1 to
R28 in the numbering of those reviews, and the project's own findings. These
are S1 to S4 for the cases of the second review, A1 to A7 from the project's
review of the adopted fixes, B1 to B6 from building the amplifier, C1 to C7 from the
review of the crossing mend, and D1 to D7 from the review of the chopping
changes. Each row gives the failing case, the fix or the reason there is none,
the test or run that covers it, and the rows of ``signoff/pending`` under
which it stays open.

The findings made before the crossing grid name the crossings by their
earlier names, which are these corners of the grid: ``slow_cold`` is
``ss_cold_lowvdd_highrc``, ``fast_hot_low_supply`` is
``ff_hot_lowvdd_lowrc``, ``slow_hot_low_passives`` is
``ss_hot_lowvdd_lowrc``, ``fast_hot_low_passives`` is
``ff_hot_highvdd_lowrc`` and ``fast_cold_high_passives`` is
``ff_cold_highvdd_highrc``.

Findings of the design reviews of the plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 13 24 7 20 20 12

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - pending row
   * - R1
     - The ``ac`` and ``psrr`` benches bias a unity-gain follower.
     - With ``inp`` at 0.2 V and a plain RC from ``out`` to ``inn``, the
       output is asked to sit at 0.2 V, below the 0.65 to 1.2 V output window
       and the 0.50 V folded node on sky130A. On ihp-sg13g2 it is asked for
       0.3 V against a window of 0.38 to 0.73 V, so gain, unity-gain frequency
       and phase margin are read at a dead operating point.
     - serious
     - An ideal level shift of the output level minus the input common mode
       is placed in the DC feedback path, and the bench prints ``vout_v``.
     - ``test_slow_ac_bench_at_tt_sits_inside_the_output_window`` in
       ``tests/test_benches.py`` runs ``ac`` at tt on the sky130A schematic
       and asserts that ``vout_v`` lies inside the sizer's window. The
       ihp-sg13g2 benches are not built.
     - ``chopamp_sky130:spec:gain``, ``chopamp_sky130:spec:ugb``,
       ``chopamp_sky130:spec:phase_margin`` and ``chopamp_sg13g2:spec:*``
   * - R2
     - The supply current was budgeted against the wrong corner.
     - The constant-gm current follows 1/(µR²), so it rises by 58 to 66% at
       125 °C with low passives. The earlier typical budget of 188 µA then
       reaches 290 to 306 µA against the limit of 250 µA.
     - serious
     - The typical total is held near 145 µA, as the Budgets section of the
       plan gives it, and both hot, low-passive crossings are run.
     - ``test_supply_current_within_a_ratio_of_1_4`` in
       ``tests/test_prediction.py`` holds the sizer's current at tt against
       the ``chop`` bench, and ``signoff run`` reads ``chop.idd_ua`` at both
       hot, low-passive crossings.
     - ``chopamp_sky130:spec:supply_current``, whose row ``signoff run``
       judges at the corners ``slow_hot_low_passives`` and
       ``fast_hot_low_passives`` as well, ``unbuilt:crossings:ihp-sg13g2``
       and ``chopamp_sg13g2:spec:*``
   * - R3
     - ngspice drops the temperature coefficient of res_xhigh_po.
     - The resistor reads 6301, 6306 and 6274 Ω at -40, 27 and 125 °C, while
       the kit's model gives -2.47e-3/K, so the simulated bias current reads
       low when hot.
     - serious
     - The sizer applies the kit's coefficient in its own current prediction
       and prints it beside the ngspice figure, and the datasheet says so.
     - ``test_ngspice_drops_the_resistor_temperature_coefficient`` in
       ``tests/test_kit_probes.py`` fails if ngspice ever applies the
       coefficient, and ``test_res_xhigh_po_follows_its_card`` in
       ``tests/test_resistor.py`` holds both of the sizer's drifts against the
       card. The datasheet note is not written.
     - ``unbuilt:view:sky130A:datasheet``
   * - R4
     - The output window closes at the slow, cold crossing, and the mirror
       node was not checked.
     - On sky130A at ss, -40 °C and 1.62 V a pfet_01v8 mirror leaves the
       diode-side NMOS cascode with a VDS of -0.14 V and an output window of
       about 0.1 V. On ihp-sg13g2 at ss, -40 °C and 1.08 V the window is about
       0.02 V, and at ff, 125 °C and 1.08 V the folded node falls to 0.14 V.
     - serious
     - The mirror gate is a node of the operating-point table, the tables
       cover five process and temperature points, and the output level is a
       fixed fraction of VDD. The sky130A mirror was pfet_01v8_lvt for this
       finding, and R21 moved it back to pfet_01v8, whose slow, cold margin
       the sizer now meets by the density of the sources and of the NMOS
       boost input. Every crossing is held inside the sizer's search.
     - ``test_built_tables_cover_the_full_grid`` in ``tests/test_tables.py``,
       ``test_headroom_rejection_names_its_node`` in ``tests/test_sizing.py``
       and ``test_headroom_nodes_against_the_operating_point`` in
       ``tests/test_prediction.py`` cover the tables, the sizer's headroom
       check and its node voltages at tt. ``signoff run`` holds every row at
       the corner ``slow_cold``, where the diode-side NMOS cascode binds (C3).
     - ``chopamp_sky130:spec:gain``, ``chopamp_sky130:spec:ugb`` and
       ``chopamp_sky130:spec:phase_margin``, whose rows ``signoff run``
       judges at the corner ``slow_cold`` as well,
       ``unbuilt:sizer:chopamp:ihp-sg13g2`` and
       ``unbuilt:crossings:ihp-sg13g2``
   * - R5
     - The ``load_cascode_min_length`` fault cannot fail gain.
     - A least-area search already puts the pfet_01v8_lvt load cascode at its
       minimum of 0.35 µm. With boosting the gain stays near 86 dB at ss_hot,
       and even from 1 µm the cut costs at most about 12 dB.
     - serious
     - The L grid of the load cascodes starts at twice the device minimum,
       and the sizer prints the faulted gain. The design is never weakened to
       catch the fault, and a fault that stays uncaught is listed as a miss
       with both figures.
     - The sizer prints the gain with the cascodes cut to the minimum. No
       simulation of the fault covers it yet, because the ``[[fault]]`` entry
       is not written.
     - ``unbuilt:fault:sky130A:load_cascode_min_length`` and
       ``unbuilt:fault:ihp-sg13g2:load_cascode_min_length``
   * - R6
     - The offset prediction adds its 1σ terms linearly.
     - Terms of 1.85, 2.2 and 2.1 mV sum to 6.15 mV while their σ is
       3.56 mV, a ratio of 1.73 against the band of 1.4 that ``verify``
       allows.
     - serious
     - The predicted σ is the root-sum-square of the independent terms, and
       the linear sum of Robust Analog VLSI Circuit Design, section 3.5, is
       printed as an upper bound only. The raw-offset sizing uses the
       root-sum-square too.
     - ``test_root_sum_square_and_linear_sum_of_unequal_terms_in_any_order``
       and ``test_raw_offset_terms_against_a_hand_calculation`` in
       ``tests/test_offset.py`` hold the sum against hand calculations.
       ``test_unchopped_sigma_within_a_ratio_of_1_4`` in
       ``tests/test_offset_prediction.py`` holds the predicted σ of 2 352 µV
       against the 2 259 µV of the ``dc`` Monte Carlo of ``signoff run`` on
       the schematic. The comparison against extraction waits for ``verify``.
     - ``unbuilt:verify:predicted-vs-extracted``, and
       ``miss:raw-offset-sizing`` for the raw-offset sizing, which ends at
       4 371 µV of raw 3σ
   * - R7
     - The mismatch of the boost amps is not chopped.
     - The boost amps sense the cascode side of their choppers, so their
       offset reaches the output unmodulated. On sky130A with every device at
       0.35 µm it is about 570 µV at 3σ, above the limit of 500 µV.
     - serious
     - The residual model has a boost-amp term, which the sizer trades
       against the L of the sinks, pair and sources and the area of the boost
       inputs.
     - ``test_boost_terms_against_a_hand_calculation`` in
       ``tests/test_offset.py`` holds the term.
       ``test_chopped_three_sigma_within_a_ratio_of_1_4`` in
       ``tests/test_offset_prediction.py`` holds the predicted 3σ of 340 µV
       against the 253 µV of the ``chop`` Monte Carlo, and
       ``test_boost_coefficient_within_a_ratio_of_1_4`` in
       ``tests/test_offset_coefficients.py`` holds each boost input's
       coefficient against the ``chop`` bench. ``signoff run`` reads
       ``offset_chopped`` at -271 to +235 µV on the schematic.
     - ``chopamp_sky130:spec:offset_chopped``,
       ``unbuilt:verify:predicted-vs-extracted`` and ``chopamp_sg13g2:spec:*``
   * - R8
     - ``verify`` cannot run its own command line and would overwrite the
       sign-off report.
     - ``--corners tt,ss,ff`` names no locked corner, because those are
       ``ss_hot`` and ``ff_cold``, and ``signoff sim`` empties the folder of
       the sign-off run.
     - serious
     - Short names map to the locked corners by process, and an unknown name
       is rejected. ``verify`` keeps its runs in a folder of its own, and the
       datasheet reads only the sign-off run.
     - Not covered yet, because ``verify`` is not built.
     - ``unbuilt:verify:predicted-vs-extracted``
   * - R9
     - The CI time budget left out the start-up bench.
     - Three corners of a 50 µs chopped transient cost as much as the whole
       Monte Carlo, 7.5 to 15 minutes on two cores against 8 minutes of
       slack.
     - serious
     - The ``startup`` bench ramps the supply over 10 µs and then chops for
       5 µs, and each bench's wall time is written into the CI log.
     - ``signoff run`` runs the ``startup`` bench at all eight corners, and
       the CI log carries the wall time of each run. In the sign-off run on
       the schematic its eight runs took 781.1 s, the longest 101.8 s, and the
       whole run took 3 min 34 s on 8 cores.
     - ``chopamp_sky130:spec:startup`` and ``chopamp_sg13g2:spec:*``
   * - R10
     - The wrong-phase fault may crash the servo instead of failing its row.
     - The inverted amplifier turns the ideal servo of ``chop`` into positive
       feedback without bound, and the run can end in an ngspice error rather
       than an offset figure.
     - minor
     - The servo output is clamped to the rails, so a loop of the wrong sign
       ends railed with a large offset that fails ``offset_chopped_nominal``.
     - The ``chop`` bench clamps its servo to the rails. In the review of the
       chopping changes the output choppers wired to the wrong phase, on the
       previous sizing with the new wiring, railed the servo and read
       200 000 µV at tt against 0.52 µV as wired. The ``[[fault]]`` entry
       ``output_chopper_wrong_phase`` that runs it in ``signoff run`` is not
       written yet.
     - ``unbuilt:fault:sky130A:output_chopper_wrong_phase`` and
       ``unbuilt:fault:ihp-sg13g2:output_chopper_wrong_phase``
   * - R11
     - The phase-margin prediction left out the mirror pole.
     - With the sources at L = 1 µm the mirror pole falls to about 57 MHz and
       costs about 13°.
     - minor
     - The mirror pole is part of the sizer's phase-margin prediction.
     - ``test_phase_margin_within_10_degrees`` in
       ``tests/test_prediction.py`` holds the prediction against the ``ac``
       bench at tt on the schematic. The comparison against extraction waits
       for ``verify``.
     - ``unbuilt:verify:predicted-vs-extracted``
   * - R12
     - The sizer's bias prediction is optimistic for the unity-gain frequency
       at ss_hot.
     - With a res_xhigh_po share of 33% at ss_hot the series pair drifts by
       -3.8% by the cards, while ngspice, which drops the res_xhigh_po body
       coefficient, sees +3.8% and reads the bias current 14% lower. A sizing
       predicted at 21.5 MHz then reads 18.5 to 19.9 MHz in ``signoff run``
       and fails ``ugb``, yet stays inside the band that ``verify`` allows.
     - serious
     - Every prediction that follows the bias current is made twice, with the
       card drift and with the drift that ngspice applies, and the worse of
       the two is held against each row.
     - ``test_prediction_against_a_hand_iteration`` in ``tests/test_bias.py``
       holds both predictions of the bias current at tt and ss_hot, and
       ``test_review_figures_at_ss_hot`` in ``tests/test_resistor.py`` holds
       the two drifts of this case. ``signoff run`` reads ``ugb`` at ss_hot.
     - ``chopamp_sky130:spec:ugb`` and
       ``unbuilt:sizer:chopamp:ihp-sg13g2``
   * - R13
     - Raising ``chop_en`` after the servo settles throws Monte Carlo samples
       out of the output window.
     - With ``chop_en`` low the servo holds the whole raw offset, so the
       first phase 2 after release moves the output by 2π·f_u·V_OS/f_chop,
       about 43·V_OS at 27.5 MHz. A 10 mV sample steps by 432 mV against
       250 mV of room on sky130A and 172 mV on ihp-sg13g2, so about 2 and 7
       of 30 samples leave the window, and the average over the last
       8 periods never shows it.
     - serious
     - Every sample must stay inside the output window from the release of
       ``chop_en`` to the end, and the ``chop`` bench prints each run's least
       window margin as ``window_mv``. The sizer bounds the raw 3σ offset by
       the least of the ripple row, the room of the output cascodes over the
       corners and the ramp of a slow servo at tt. For the present sizing the
       ripple row binds at 10 000 µV, against 70 445 µV of room at
       ``slow_cold`` and 25 501 µV of ramp.
     - ``test_every_monte_carlo_sample_keeps_the_output_window`` in
       ``tests/test_window.py`` holds ``window_mv`` positive in each of the
       30 samples of the sign-off run, which read 253 to 290 mV.
       ``test_window_limits_take_the_least_room_and_the_servo_ramp`` and
       ``test_the_raw_bound_is_the_smaller_limit_in_either_order`` in
       ``tests/test_offset.py`` hold the bound.
     - ``chopamp_sky130:spec:offset_chopped``, met on the schematic only
   * - R14
     - The project's copy of the locked limits lacked the stretch row
       ``ripple_unity_gain``.
     - The copy predated the row, so ``signoff run`` neither measured nor
       printed it.
     - none
     - The locked limits are copied again and now hold ``ripple_unity_gain``
       and ``gain_margin``.
     - ``signoff run`` fails its lock check on a copy that differs from the
       lock, and it measures and prints ``ripple_unity_gain``, which reads
       -7 333 to +6 221 µV on the schematic and is met.
     - none
   * - R15
     - A fixed window of 2% to 33% for the res_xhigh_po share breaks the
       +5.2% bound when the res_high_po segment is long.
     - A res_high_po segment 50 µm long drifts by +6.06% from 27 to 125 °C,
       because its heads dilute its body coefficient less, so a res_xhigh_po
       share of 2% gives +5.5%.
     - minor
     - The sizer works out the share window from the model cards for each
       geometry and passives corner and prints it. Only the drift bounds of
       A2 are fixed.
     - ``test_share_window_of_ten_micron_segments`` and
       ``test_share_window_narrows_with_a_long_res_high_po`` in
       ``tests/test_resistor.py`` hold the window for 10 µm and 50 µm
       res_high_po segments against the cards.
     - ``unbuilt:cell:sky130A:bias_gm``
   * - R16
     - A fall of ``chop_en`` just after a phase-2 edge can make the phases
       overlap.
     - If only the release of the reset is tied to a ``clk`` edge, a fall δ
       after the divider enters phase 2 leaves a phase-2 pulse of width δ.
       With 1 ns of delay per side of the non-overlap generator, a fall 1.2 to
       2.2 ns after the edge brings ``ph1`` back while ``ph2`` is still high
       and joins ``inp`` and ``inn`` through two switches of 0.97 kΩ.
     - minor
     - Both edges of ``chop_en`` are sampled on a ``clk`` edge, so the
       divider output changes only on ``clk`` edges.
     - ``test_clock_bench_at_tt`` in ``tests/test_clock_gen.py`` runs the
       ``clock`` bench, which sweeps the fall of ``chop_en`` across the
       phase-2 edge, and asserts a positive least gap. ``signoff run`` holds
       the gap at the three CI corners through the project's row
       ``clock_gap``.
     - ``chopamp_sky130:spec:clock_gap``,
       ``unbuilt:cell:sky130A:clock_gen`` and
       ``unbuilt:cell:ihp-sg13g2:clock_gen``
   * - R17
     - Current per µm depends on finger width, so a table at one finger width
       misstates another.
     - At the same total width and bias, pfet_01v8 (L = 1 µm,
       \|VGS\| = 1.2 V) passes 26.5 µA as one 20 µm finger and 48.2 µA as
       twenty 1 µm fingers. sg13_lv_nmos at VGS = 0.3 V passes 47.1 µA as
       one 20 µm finger and 20.5 µA as twenty.
     - serious
     - The tables hold the finger widths 1, 2 and 4 µm apart, and a lookup at
       a width that is not tabled is an error. Every device is sized as a
       tabled finger width times a finger count and drawn at that width.
     - ``test_table_points_against_a_separate_operating_point`` in
       ``tests/test_tables.py`` holds a grid point of each kit at two finger
       widths against a separate ngspice operating point, and
       ``test_requests_just_off_the_table_fail`` rejects an untabled width.
       Only ``input_pair`` and ``chopper_in`` are drawn.
     - ``unbuilt:cell:sky130A:folded_cascode`` and
       ``unbuilt:sizer:chopamp:ihp-sg13g2``
   * - R18
     - The boost doublets can leave the gain margin small while the phase
       margin passes.
     - The ihp-sg13g2 core reached -180° at 70 to 110 MHz with 3.8 to 5.9 dB
       of gain margin at every corner, while its phase margin was 63° to 65°.
       The output of the PMOS boost amp peaked by 15 to 21 dB at 110 to
       140 MHz.
     - serious
     - The ``ac`` bench prints the gain margin, the stretch row
       ``gain_margin`` holds it to 10 dB, and the sizer predicts it.
     - ``signoff run`` reads ``ac.gm_db`` at the three CI corners, and
       ``test_boost_placement_bounds`` in ``tests/test_sizing.py`` checks the
       placement of the boost amps. ``test_gain_margin_within_6_db`` in
       ``tests/test_prediction.py`` is kept as an expected failure, because
       the sizer's network misses the peaking of the PMOS boost loop.
     - ``miss:gain-margin-prediction`` and ``chopamp_sg13g2:spec:*``
   * - R19
     - The chopper switches in series with the sinks and the mirror sources
       eat the tightest margins.
     - Without switches the sky130A mirror sources kept 100 mV of margin at
       ss_hot and the ihp-sg13g2 sinks 29 mV. A switch drop of about 50 µA
       times its on-resistance comes straight out of those margins.
     - serious
     - The sizer counts the on-state drop of the ``chopper_fold`` and
       ``chopper_load`` switches in every saturation margin.
     - ``test_switch_drops_against_the_operating_point`` in
       ``tests/test_prediction.py`` holds both drops against the ``nodes``
       bench at tt. At the other corners and at the crossings the drops are
       predicted only.
     - ``unbuilt:sizer:chopamp:ihp-sg13g2``
   * - R20
     - The fast, hot crossing at low supply fails on ihp-sg13g2.
     - At ff, 125 °C and 1.08 V the folded node falls to 0.126 V and the
       sinks enter triode. Gain falls to 67.7 dB and phase margin to 50°.
     - minor
     - The crossing is mended by resizing or by a level shift at the boost
       input, or else listed with its figure.
     - Not covered yet, because the crossing runs of ihp-sg13g2 are not
       built.
     - ``unbuilt:crossings:ihp-sg13g2``
   * - R21
     - The load-node window closes at the fast, hot crossing.
     - At ff, 125 °C and 1.62 V the pfet_01v8_lvt boost input holds 0.15 V of
       VSG, the PMOS sources keep 0.13 V, and gain falls to 65.0 dB (67.2 dB
       at 1.98 V). A larger boost-input VSG lifts that crossing but cuts tt to
       42 to 66 dB, because the window lies between the saturation of the
       sources and that of the diode-side PMOS cascode, and both edges follow
       the LVT threshold.
     - serious
     - The sky130A mirror sources are pfet_01v8, whose threshold spans 0.78
       to 1.13 V over the tabled points against 0.15 to 0.67 V for
       pfet_01v8_lvt, which opens the window. The saturation margin is read
       from the model's VDSAT, and the sizer holds every crossing inside its
       search. Resizing the boost inputs, the sources, the cascodes and the
       load switches of the LVT mirror reached at best 21 mV of least margin
       in a search of the saturation margins alone, and none of the full
       searches run from such starts ended with the boost placement and the
       supply current kept as well.
     - ``test_fast_hot_low_supply_nodes_against_the_operating_point`` and
       ``test_saturation_voltage_against_the_models_vdsat`` in
       ``tests/test_prediction.py``, and ``signoff run`` at the five crossing
       corners, where ``fast_hot_low_supply`` reads 78.4 dB of gain.
     - ``chopamp_sky130:spec:gain``, whose row ``signoff run`` judges at the
       corners ``fast_hot_low_supply`` and ``fast_hot_low_passives`` as well
   * - R22
     - One A_VT per device misstates σ of the drawn fingers.
     - The nfet_01v8 card adds 1/W and 1/L terms. One 12 µm × 0.35 µm finger
       reads 2.62 mV and four 2 µm × 1 µm fingers 1.82 mV, where
       A_VT = 7.72 mV·µm gives 3.77 and 2.73 mV, while twelve 1 µm fingers
       read 3.65 mV, so the error grows with finger width and L.
     - serious
     - The mismatch fit runs its pair geometries at each tabled finger width
       of 1, 2 and 4 µm over L from the device minimum to 4 µm, at one finger
       and at 64 fingers. The method
       ``Mismatch.sigma_vt_v(device, finger_width_um=..., l_um=..., fingers=...)``
       gives σ of a drawn device.
     - ``test_a_drawn_device_against_its_own_monte_carlo`` in
       ``tests/test_mismatch.py`` holds σ of a multi-finger device, at a
       finger width and L that are not fit geometries, within 15% of a second
       simulation.
     - none
   * - R23
     - The test command depends on nothing.
     - On a fresh clone, ``make install chopamp`` followed by ``make test``
       lacks the ihp-sg13g2 tables and the fits.
     - minor
     - ``make test`` builds the venv, the tables of both kits, the fits, the
       sizing and the views through its make dependencies.
     - ``.ci/run`` calls ``make test`` on a fresh clone.
     - none
   * - R24
     - The boost-amp offset term leaves out the boost loads.
     - The boost loads are single 1 µm × 0.35 µm fingers at a gm/ID of 9.8
       (NMOS boost) and 14.2 (PMOS boost), whose current mismatch refers to
       7.1 and 11.2 mV at the boost inputs against 2.9 mV from the inputs
       themselves. A 14-sample transient Monte Carlo read 466 µV of σ, a 3σ
       near 1.4 mV, and tripling the loads' W and L read 206 µV.
     - serious
     - The boost-amp term uses each boost amp's whole input-referred offset,
       load included, with a term for the overlap of the made-before-broken
       output choppers. The boost loads take an L of their own, and the sizer
       reads their current at each corner from that corner's tables at the
       gate voltage of their bias line (D3).
     - ``test_boost_terms_against_a_hand_calculation`` and
       ``test_overlap_coefficients_against_a_hand_calculation`` in
       ``tests/test_offset.py`` hold the term.
       ``test_boost_coefficient_within_a_ratio_of_1_4`` in
       ``tests/test_offset_coefficients.py`` puts a fixed offset on one boost
       input in a copy of the sign-off run's nominal deck at tt and reads
       -0.0276 V/V against a predicted -0.0376 V/V for the NMOS boost and
       -0.0220 against -0.0249 V/V for the PMOS boost.
       ``test_chopped_three_sigma_within_a_ratio_of_1_4`` in
       ``tests/test_offset_prediction.py`` holds the predicted 3σ of 340 µV
       against the 253 µV of the ``chop`` Monte Carlo.
     - ``chopamp_sky130:spec:offset_chopped``, met on the schematic only
   * - R25
     - A transient step as long as the non-overlap gap misreads the chopped
       offset.
     - With a maximum step of 2 ns, about the length of the gap, five of seven
       samples read between a quarter of and 31 times their figures at 0.5 ns,
       while 1 ns and 0.5 ns agreed within 10% or 26 µV.
     - serious
     - The ``chop`` and ``startup`` benches step at most 0.1 ns, against a
       least gap of 0.62 ns at ``ff_cold``, and one sample is rerun at half
       the step.
     - ``tests/test_chop_step.py`` reruns sample 1 of the sign-off run at
       0.1 ns and at 0.05 ns and holds the two offsets within 10% or 30 µV.
       They read -9.0 and -9.9 µV.
     - ``chopamp_sky130:spec:offset_chopped``, met on the schematic only
   * - R26
     - The locked offset rows were one-sided for a signed figure.
     - ``offset_chopped`` and ``ripple_unity_gain`` held only a max, so the
       lower value, mean minus 3σ, passed however negative it was. The raw
       offset of the first sized schematic read -26 717 and +18 918 µV and
       counted one value outside, and a residual of mean -300 µV and σ
       200 µV would pass at -900 µV.
     - serious
     - Both rows hold min = -max in the locked limits, which the project has
       copied, so the magnitude is held on both sides.
     - ``signoff run`` judges mean minus 3σ and mean plus 3σ of
       ``ripple_unity_gain`` and ``offset_chopped``.
     - none
   * - R27
     - The crossings were listed one by one and miss the binding ones.
     - Each extreme of the passives was taken in one direction only, and the
       mixed process corners were left out. At ss, -40 °C and 1.62 V the
       gain read 82.3 dB with high passives and 68.6 dB with low passives,
       and at a mixed corner at -40 °C and 1.62 V it read 61.5 to 64.3 dB,
       with the PMOS boost amp's output on its rail.
     - serious
     - ``saa_size/corners.py`` generates the grid, tt and every combination
       of process (tt, ss, ff, sf, fs), temperature (-40, 125 °C), supply
       (1.62, 1.98 V) and passives (low, high), and the gm/ID tables hold
       every process at -40, 27 and 125 °C. The search holds the CI corners
       and the five crossings of ``spec/chopamp.toml``, and the sized design
       is judged at all 38 crossings, with its misses printed. ``make
       crossings`` runs the grid, and ``signoff run`` holds the crossings of
       least margin. The gain stays below its row at three cold, low-supply
       crossings (B2), and the search does not hold every crossing (B5).
     - ``tests/test_corners.py``, the held-crossing tests of
       ``tests/test_sizing.py``, the mixed-crossing tests of
       ``tests/test_prediction.py``, ``doc/crossings.md`` and the corners of
       ``signoff/chopamp_sky130.toml``.
     - ``miss:gain-cold-low-supply``, ``miss:crossings-held-in-search``,
       ``miss:sizer-margins-at-crossings`` and ``unbuilt:crossings:sky130A``
   * - R28
     - The sizer's time does not fit the CI budget once the layout lands.
     - ``make chopamp`` took 692 s and the tests 650 s in the CI run of
       commit 5c503c7, in one process, so neither shrinks with cores.
     - serious
     - The sizer solves the operating points and loops of many corners and
       candidates as batches, with batched table lookups that equal the
       single ones to the last bit and one eigen-decomposition of each
       network in place of a solve at each of 301 frequencies. It iterates
       the tail currents of all options of a group side by side, judges a
       candidate only as far as it can still win, and keeps what it solved
       for about a pass of the search. The same sizing took 55.8 s in place
       of 665 s on one core under the same load, as ``doc/sizing_speed.md``
       gives it.
     - ``tests/test_batches.py`` holds each batched result against the
       single solve of its item, the decomposed response against the direct
       solve and the stop of a bounded judgement.
       ``tests/test_table_batches.py`` holds the batched lookups against the
       single ones bit for bit, ``tests/test_package.py`` holds the README's
       call against the sizing that make wrote, and ``make bench-sizing``
       times the sizing beside one ``chop`` transient.
     - none

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 13 24 7 20 20 12

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - pending row
   * - S1
     - The supply current when hot with low passives exceeds the limit once
       the resistor's temperature coefficient is counted.
     - With the kit's coefficient of -2.47e-3/K, which ngspice drops, R falls
       to 0.758 of its 27 °C value at 125 °C and alone raises the 1/(µR²)
       current 1.74 times. With the mobility loss and the low passives of the
       budget the sky130A current is about 136·1.66·1.74 + 8 ≈ 400 µA, while
       ngspice reads about 234 µA and passes ``supply_current``.
     - serious
     - The sizer holds the coefficient-corrected current at the hot,
       low-passive crossings below the limit, and the bias resistor, or a
       series pair with opposite coefficients, is chosen for a low net
       coefficient. The same rule applies to rppd on ihp-sg13g2.
     - ``test_prediction_against_a_hand_iteration`` in ``tests/test_bias.py``
       holds the card and ngspice predictions of the bias current, and
       ``signoff run`` reads ``chop.idd_ua`` at both hot, low-passive
       crossings, 203.9 µA at slow_hot_low_passives on the schematic.
     - ``chopamp_sky130:spec:supply_current``, whose row ``signoff run``
       judges at the corners ``slow_hot_low_passives`` and
       ``fast_hot_low_passives`` as well, ``unbuilt:cell:sky130A:bias_gm``,
       ``unbuilt:sizer:chopamp:ihp-sg13g2`` and
       ``unbuilt:cell:ihp-sg13g2:bias_gm``
   * - S2
     - The chopped offset depends on the duty cycle D of the external clock,
       which the residual model leaves out.
     - ``clk`` sets the two chopper phases directly, so the raw offset leaves
       a residue of (2D - 1)·V_OS. With the raw 3σ of 15 mV that the sizer
       accepts, a clock of 52% duty leaves 600 µV and 55% leaves 1.5 mV, while
       the ``chop`` bench drives an ideal square wave and every row passes.
     - serious
     - ``clk`` is taken at 8 MHz and divided by two in ``clock_gen``, with
       ``chop_en`` low forcing phase 1, so the chop phases have 50% duty
       whatever the input duty. The ``chop`` bench drives a clock of 40% duty.
     - ``test_clock_bench_at_tt`` in ``tests/test_clock_gen.py`` asserts the
       chop duty for a ``clk`` of 40% and 60% duty, and ``signoff run`` holds
       it at every corner through the project's row ``clock_duty``. The
       ``chop`` bench runs on a ``clk`` of 40% duty, and ``signoff run``
       holds its offset through ``offset_chopped`` and
       ``offset_chopped_nominal``.
     - ``chopamp_sky130:spec:offset_chopped``,
       ``chopamp_sky130:spec:offset_chopped_nominal``,
       ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:cell:ihp-sg13g2:clock_gen`` and ``chopamp_sg13g2:spec:*``
   * - S3
     - The output does not average the chopped offset, and no limit bounds
       the ripple.
     - The chop frequency of 4 MHz lies inside the bandwidth. In a β = 1 loop
       a raw offset of 10 mV gives a ±10 mV square wave at the output, and in
       the slow servo of ``chop`` the output ramps by about 157 mV peak to
       peak, against a slow, cold output window of 0.1 V on sky130A and
       0.02 V on ihp-sg13g2. ``offset_uv`` averages whole periods and hides
       the ripple.
     - serious
     - The locked limits have since gained the stretch row
       ``ripple_unity_gain`` (R14), and the sizer bounds the raw offset by the
       ripple rule of A6.
     - ``signoff run`` judges mean minus 3σ and mean plus 3σ of the ``dc``
       Monte Carlo against ``ripple_unity_gain``, -7 333 to +6 221 µV on the
       schematic, which is met. The sizer predicts a raw 3σ of 7 057 µV under
       the row's 10 000 µV, and the ``chop`` bench prints ``ripple_mv``, 0.86
       to 1.76 mV without mismatch over the eight corners.
     - ``chopamp_sky130:spec:offset_chopped`` and ``chopamp_sg13g2:spec:*``
   * - S4
     - ``offset_uv`` is measured at the macro's pins, so it leaves out the
       charge-injection error across R_s.
     - An injected ΔQ of 5 fC gives a mean current of 2·4 MHz·5 fC = 40 nA,
       which drops 200 µV across 5 kΩ on the servo side of R_s only, because
       the loop holds the pins at the amplifier's own offset. A block that
       reads 450 µV can then give its user 650 µV and still pass.
     - serious
     - The ``chop`` and ``dc`` benches take the offset as the average
       difference between the source-side ends of the two R_s resistors, on
       nodes named apart from ``inp`` and ``inn``.
     - ``test_source_side_offset_counts_the_drop_across_both_source_resistors``
       in ``tests/test_input_current.py`` runs ``dc`` and ``chop`` on the stub
       ``tests/cases/stub_chopamp.spice``, which draws 1 µA from ``inp`` to
       ``inn``, and holds ``offset_uv`` less ``pin_offset_uv`` to 10 mV within
       2%.
     - ``chopamp_sky130:spec:offset_chopped``,
       ``chopamp_sky130:spec:offset_chopped_nominal`` and
       ``chopamp_sg13g2:spec:*``

The project's review of the adopted fixes
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 13 24 7 20 20 12

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - pending row
   * - A1
     - A series pair with res_xhigh_po is only half modelled by ngspice, so
       neither the sign-off runs nor a single kit coefficient gives the
       pair's drift.
     - By the cards a pair of 21% res_xhigh_po and 79% res_high_po does not
       drift from 27 to 125 °C, but ngspice sees it rise by 4.5% and reads the
       current 8.5% low, so a design that draws 255 µA by the cards reads
       about 234 µA and passes. A single coefficient of -2.47e-3/K predicts
       375 µA on the whole pair and 256 µA on its res_xhigh_po part, and both
       reject a sound pair.
     - serious
     - The sizer takes each resistor's drift from its own model card, body
       and heads apart, and records whether ngspice applies it. Only the
       res_xhigh_po body is corrected beside the ngspice figure, and the
       crossing report prints the card-based current beside the ngspice one.
     - ``test_ngspice_resistance_against_the_cards`` in
       ``tests/test_resistor.py`` holds the resistance that ngspice reads
       against the prediction, and
       ``test_ngspice_applies_the_res_high_po_coefficients`` in
       ``tests/test_kit_probes.py`` probes res_high_po. The crossing report
       is not built.
     - ``chopamp_sky130:spec:supply_current``, whose row ``signoff run``
       judges at the corners ``slow_hot_low_passives`` and
       ``fast_hot_low_passives`` as well, and
       ``unbuilt:cell:sky130A:bias_gm``
   * - A2
     - The rule gives no bound for a low net coefficient, applies the drift
       to the supply current alone, and names one hot, low-passive crossing.
     - With a flat resistor the budget gives 136·1.66 + 8 ≈ 234 µA, so the
       resistance may fall by 3.4% from 27 to 125 °C before the current
       reaches the limit. A rise of 5.2% uses up the margin of the unity-gain
       frequency at ss_hot when g_m1 follows the tail current at fixed gm/ID,
       and the plan has two hot, low-passive crossings that bind the supply
       current.
     - minor
     - The drift of the bias resistor from 27 to 125 °C is held between
       -3.4% and +5.2%. The sizer applies it to every prediction that follows
       the bias current, which takes in the supply current at both hot,
       low-passive crossings, the unity-gain frequency at ss_hot, the bias
       spread and the start-up current at ff_cold.
     - ``test_resistor_share_lies_in_its_window`` in ``tests/test_bias.py``
       asserts the card drift of the sized resistor at each passives corner,
       and ``signoff run`` reads the bias spread from the ``bias`` bench and
       the supply and start-up currents from the ``chop`` and ``startup``
       benches at every corner, the crossings included.
     - ``chopamp_sky130:spec:startup`` and
       ``chopamp_sky130:spec:supply_current``, whose rows ``signoff run``
       judges at the corners ``slow_hot_low_passives`` and
       ``fast_hot_low_passives`` as well,
       ``unbuilt:sizer:chopamp:ihp-sg13g2`` and
       ``unbuilt:crossings:ihp-sg13g2``
   * - A3
     - On ihp-sg13g2 ngspice applies the resistor coefficients, so the
       sky130A correction would count them twice there.
     - rppd (w = 0.5 µm, l = 10 µm) reads 5178, 5218 and 5309 Ω at -40, 27
       and 125 °C, a rise of 1.75% that agrees with its card. A correction
       added beside ngspice would double that drift to 3.5%, and on rhigh,
       which falls by 20.5%, it would predict a fall of about 37%.
     - minor
     - The correction beside ngspice is set for each device model and is
       zero on ihp-sg13g2, where rppd alone stays the bias resistor. The
       datasheet says that ngspice drops the coefficient on sky130A only.
     - Not covered yet. On sky130A the correction is already set per device
       model, but the ihp-sg13g2 side and its resistor test are not built.
     - ``unbuilt:sizer:chopamp:ihp-sg13g2``,
       ``unbuilt:cell:ihp-sg13g2:bias_gm`` and
       ``unbuilt:view:ihp-sg13g2:datasheet``
   * - A4
     - The clock line of the budget counts switching only, but at the fast,
       hot crossing the off current of minimum-length pfet_01v8 outweighs
       the switching current of the divider.
     - At ff, 125 °C and 1.98 V a pfet_01v8 of w = 1 µm with its gate at its
       source passes 224 nA at l = 0.15 µm, 8.2 nA at l = 0.18 µm and 31 pA at
       l = 0.25 µm. A divider of ten minimum pfets with half of them off leaks
       about 0.73 µA against the 0.3 µA it draws in switching.
     - minor
     - The pfet_01v8 devices of ``clock_gen``, the divider included, are
       drawn at an L of at least 0.25 µm wherever their delay allows it, and
       the budget gives the clock line at 1.98 V and 125 °C with its off
       current.
     - ``test_supply_current_against_simulation`` in
       ``tests/test_clock_gen.py`` holds the predicted supply current of
       ``clock_gen`` at ff, 125 °C and 1.98 V against ngspice, and
       ``signoff run`` reads ``chop.idd_ua`` at that crossing.
     - ``unbuilt:cell:sky130A:clock_gen`` and
       ``chopamp_sky130:spec:supply_current``, whose row ``signoff run``
       judges at the corner ``fast_hot_low_passives`` (ff, 1.98 V, 125 °C)
       as well
   * - A5
     - The way ``chop_en`` forces phase 1 is not fixed, so the divider's
       start state and a fall of ``chop_en`` during phase 2 are undefined.
     - A toggle flip-flop has a DC solution with both outputs at the
       switching point of its inverters, where every input switch conducts
       at 85 kΩ against its 0.97 kΩ with 1.8 V on its gate. If ``chop_en``
       acts after the non-overlap generator instead, a fall during phase 2
       raises ``ph1`` before ``ph2`` falls.
     - minor
     - ``chop_en`` is the reset of the divider, ahead of the non-overlap
       generator, and is released on a ``clk`` edge. One divider feeds the
       one generator that drives all three choppers, and the ``chop`` bench
       holds ``chop_en`` low through the operating point.
     - ``test_supply_current_against_simulation`` in
       ``tests/test_clock_gen.py`` asserts that ``chop_en`` held low holds
       phase 1, and ``test_clock_bench_at_tt`` drops ``chop_en`` in each
       phase. The ``chop`` bench checks phase 1 before the release of
       ``chop_en``. No test asserts phase 1 after a reset that falls during
       chopping.
     - ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:cell:ihp-sg13g2:clock_gen``,
       ``chopamp_sky130:spec:offset_chopped``,
       ``chopamp_sky130:spec:offset_chopped_nominal`` and
       ``chopamp_sg13g2:spec:*``
   * - A6
     - The ripple rule names neither the loop nor the limit, and the ripple
       that threatens the ``offset_chopped`` Monte Carlo is the ramp of the
       ``chop`` servo.
     - In a β = 1 loop the ripple is 2·V_OS peak to peak (Robust Analog VLSI
       Circuit Design, section 2.1.1), but the servo of ``chop`` ramps by
       π·f_u·V_OS/f_chop, 21.6·V_OS at the 27.5 MHz of tt. The ramp then stays
       inside the room of 0.172 V on ihp-sg13g2 only for a V_OS up to
       15.9 mV, and on sky130A, with 0.25 V of room, up to 23.2 mV.
     - serious
     - The sizer bounds the raw 3σ offset by the smaller of the servo limit
       2·r·f_chop/(π·f_u), with r the smaller room from the output level to
       a window edge at tt, and the β = 1 limit r at each corner and
       crossing. The ``chop`` bench prints the peak-to-peak
       output, and the β = 1 ripple is taken as twice the magnitude of
       ``dc.offset_uv``.
     - ``test_window_limits_take_the_least_room_and_the_servo_ramp`` and
       ``test_the_raw_bound_is_the_smaller_limit_in_either_order`` in
       ``tests/test_offset.py`` hold the limits. The sizer prints them,
       10 000 µV from the ripple row, 70 445 µV of room at ``slow_cold`` and
       25 501 µV of servo ramp at tt. The ``chop`` bench prints ``ripple_mv``,
       and ``signoff run`` judges ``ripple_unity_gain`` from the ``dc`` Monte
       Carlo.
     - ``chopamp_sky130:spec:offset_chopped`` and ``chopamp_sg13g2:spec:*``
   * - A7
     - With the kit's mismatch the source-side reading cannot be told from
       the pin reading, so a return to the pins passes every row.
     - The card gives σ(V_T) = 20.4 mV for an nfet_01v8 of w = 1 µm and
       l = 0.15 µm, so with 1.51 fF of gate capacitance the 3σ charge
       mismatch of a switch pair is 0.13 fC, and 2·f_chop·ΔQ·R_s is only
       5.2 µV.
     - minor
     - The reading is proved on the bench itself. A stub ``chopamp`` of ideal
       elements with a planted DC current I between its inputs must make the
       source-side reading exceed the pin reading by 2·R_s·I, which is 200 µV
       for 20 nA.
     - ``test_source_side_offset_counts_the_drop_across_both_source_resistors``
       in ``tests/test_input_current.py`` runs ``dc`` and ``chop`` on the stub
       ``tests/cases/stub_chopamp.spice`` with 1 µA between its inputs and
       holds the two readings 2·R_s·I = 10 mV apart within 2%.
     - ``chopamp_sky130:spec:offset_chopped``,
       ``chopamp_sky130:spec:offset_chopped_nominal`` and
       ``chopamp_sg13g2:spec:*``

Findings made while building
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 13 24 7 20 20 12

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - pending row
   * - B1
     - With ``clk`` held, the slave latches of ``clock_gen`` have no defined
       DC state, so a bench's operating point can leave every chopper open.
     - The ``ac``, ``psrr``, ``dc`` and ``nodes`` benches hold ``clk`` still,
       and the synchronous reset of the divider acts only on a ``clk`` edge.
       At ff_cold ngspice settled the slave latches at a metastable point, and
       the ``ac`` bench read a gain of -188 dB.
     - minor
     - These benches tie ``xdut.xclock.div_s`` to ``vdd`` and
       ``xdut.xclock.sync_s`` to ``vss`` through 1 kΩ, which selects the state
       that ``clk`` edges reach with ``chop_en`` low. The ``ac``, ``psrr`` and
       ``dc`` benches stop without a figure outside phase 1, and both nets
       must carry labels in the layout so that the ties find them after
       extraction.
     - ``test_bench_fails_outside_phase_1`` and
       ``test_ac_accepts_phase_1_just_inside_the_levels`` in
       ``tests/test_benches.py`` cover the phase check on both sides. The
       ``nodes`` bench has no phase check of its own, and the labels are not
       drawn.
     - ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:cell:sky130A:chopamp`` and
       ``unbuilt:cell:ihp-sg13g2:clock_gen``

   * - B2
     - The VSG of the PMOS boost input sets the load node, and it moves
       further over the grid than the load node's window allows.
     - The ``ac`` bench reads 61.5 dB at ``sf_cold_lowvdd_lowrc``, 64.3 dB
       at ``sf_cold_lowvdd_highrc`` and 68.7 dB at ``ss_cold_lowvdd_lowrc``.
       At the first the ``nodes`` bench reads ``load_r`` at 0.949 V with the
       output at 0.811 V, so the PMOS cascode keeps 138 mV of VSD, and
       ``pgate_r`` at 0.029 V, on its rail. At 0.3 µA/µm, L = 1.4 µm and
       VDS = 0.9 V the tables give pfet_01v8_lvt a VSG of 0.795 V at sf_cold
       and 0.237 V at fs_hot, against 0.564 and 0.396 V for nfet_01v8_lvt.
       The cold crossings need a small VSG for the cascode's VSD, and the hot
       fs crossings a large one for the sources' VSD.
     - serious
     - None holds every crossing yet. One device at a time, in copies of the
       netlists, each change that raises the gain at the cold crossings
       lowers it at the hot fs crossings, and the table below gives the
       figures. The one change that meets every binding row of ``ac`` at all
       41 corners, the PMOS cascodes as pfet_01v8, does so with the PMOS
       boost amps' outputs on their rail at the cold crossings (``pgate_r``
       at 9 µV at ``sf_cold_lowvdd_lowrc``), where the cascodes run without
       boost. The sizer's margin on the boost loads refuses that state, and a
       search with pfet_01v8 cascodes found no sizing that holds
       ``ss_cold_lowvdd_highrc`` (the boost output keeps -53 mV). Held at the
       other four crossings of ``spec/chopamp.toml``, that search gave a
       sizing of 9 562 µm² whose ``ac`` bench read 71.9 dB at
       ``fs_hot_lowvdd_highrc`` and a phase margin of 58.9° at
       ``fs_hot_lowvdd_lowrc``, in a study run with pfet_01v8 in a copy of
       the sizer's role table. Taking the pfet_01v8 cascodes asks for a loop
       model of the PMOS side with its boost amp on the rail, and a review of
       that change of the design. A boost amp for the PMOS cascodes whose
       input level does not follow the VSG of one device would be a change
       of the architecture. Neither is made here.
     - The runs of the table below. ``test_gain_at_a_mixed_crossing_within_3_db``
       and ``test_pmos_cascode_margin_at_a_mixed_crossing`` in
       ``tests/test_prediction.py`` hold the predicted gain and the PMOS
       cascode's margin at ``sf_cold_lowvdd_highrc`` against ngspice.
     - ``miss:gain-cold-low-supply``
   * - B3
     - The supply current was not held at high supply.
     - The earlier crossings held the supply current at low supply for ss.
       At ``ss_hot_highvdd_lowrc`` the sizer's bias model gives 1.911 times
       the typical bias current with the card drift, against 1.783 at
       1.62 V, and predicts 240.7 µA for the macro against the 238 µA that
       the margin leaves. The ``chop`` bench reads 222.8 µA there.
     - moderate
     - The supply current is held at the CI corners and at every crossing
       held, and judged at every crossing. At ``ss_hot_highvdd_lowrc`` the
       sized design misses the sizer's margin but not the row.
     - ``signoff run`` holds ``ss_hot_highvdd_lowrc`` as a corner.
     - ``miss:sizer-margins-at-crossings``
   * - B4
     - pfet_01v8_lvt at fs_hot does not reach a gm/ID of 15 /V.
     - In 1 µm fingers at L = 1 µm and VDS = 0.99 V its gm/ID peaks at
       14.3 /V at fs_hot, and at 15.8 /V at ff_hot, the next lowest point of
       the device. The other three devices reach at least 22 /V there.
     - minor
     - None is needed. The sizer sets the boost inputs and the load
       switches by current density at the corners, and only at tt by gm/ID.
     - ``test_built_tables_cover_the_full_grid`` in ``tests/test_tables.py``
       holds the peak between 14 and 15 /V.
     - none
   * - B5
     - A search that also holds the crossings that its sizing misses gives
       a sizing that the loop model misjudges.
     - ``saa-size chopamp spec/chopamp.toml --kit sky130A --no-make
       --hold-misses`` holds ``ff_cold_lowvdd_highrc`` beside the five
       crossings of ``spec/chopamp.toml`` and leaves out the eight others
       that its sizings miss, in 5 min 16 s. On its netlists ``signoff sim``
       of ``ac`` at all 41 corners reads a gain margin of -16.2 dB at tt,
       where the phase passes -180° with the gain above 0 dB, and a gain of
       60.9 dB at ``sf_cold_lowvdd_lowrc``. An earlier form of the rounds,
       which started from the CI corners alone and was not kept, gave a
       sizing whose phase margin read 55.1 to 63.1° at 18 corners and 58.5°
       at ss_hot, where the sizer predicts 65° or more. The loop model misses
       the peaking of the boost loops (C1), and these sizings move the boost
       amps furthest from the sizing that the benches have read. A search
       holding every crossing from the first choices, and one from the
       committed sizing's choices, found no sizing: the nearest missed the
       boost placement at ff_cold and 129 other checks, and a predicted gain
       of 72.8 dB at ``sf_cold_lowvdd_lowrc`` and 29 other checks.
     - serious
     - The search holds the five crossings of ``spec/chopamp.toml``, with
       which it gives the same devices as before the grid, and
       ``--hold-misses`` stays an option. Holding more waits for a loop
       model that sees the boost loops' peaking.
     - ``test_rounds_hold_one_missed_crossing_more_and_leave_out_those_that_no_sizing_holds``
       in ``tests/test_sizing.py`` holds the rounds' choice of crossings.
     - ``miss:crossings-held-in-search`` and ``miss:gain-margin-prediction``
   * - B6
     - PMOS sources near triode pass the boost amps' offset unchopped.
     - At ``fs_hot_lowvdd_lowrc`` the chopped offset reads -2 215 to
       +1 802 µV.
     - serious
     - Three attempts found no mend that the sizer makes.
     - ``offset_chopped_fs_hot`` in ``signoff run``.
     - ``miss:chopped-offset-hot-crossings``


The measurements of B2 changed one device at a time, on both sides of the
core, in copies of the netlists of commit 933c549. Each copy ran the ``ac``
and ``nodes`` benches through ``signoff sim --schematic`` at tt and the 40
crossings, with one ngspice thread per run, in the run folders named below
under ``build/study/``, which are not committed. The least phase margin is
taken over the same 41 corners.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 18 8 18 12

   * - change
     - gain at ``sf_cold_lowvdd_lowrc``, dB
     - gain at ``fs_hot_lowvdd_highrc``, dB
     - least gain over the 41 corners, dB
     - corners under 75 dB
     - least phase margin, degrees
     - run folder
   * - none, the committed netlists
     - 61.5
     - 76.4
     - 61.5 at ``sf_cold_lowvdd_lowrc``
     - 3
     - 73.4 at ``fs_hot_lowvdd_lowrc``
     - ``baseline/run``
   * - PMOS boost inputs at 28 fingers, from 14
     - 64.9
     - 65.9
     - 64.9 at ``sf_cold_lowvdd_lowrc``
     - 6
     - 56.6 at ``fs_hot_lowvdd_lowrc``
     - ``pboost_fingers_28/run``
   * - PMOS boost inputs at 7 fingers
     - 59.2
     - 87.0
     - 59.2 at ``sf_cold_lowvdd_lowrc``
     - 4
     - 76.9 at ``fs_hot_lowvdd_lowrc``
     - ``pboost_fingers_7/run``
   * - PMOS boost inputs at L = 0.7 µm, from 1.4 µm
     - 69.3
     - 56.2
     - 56.2 at ``fs_hot_lowvdd_highrc``
     - 9
     - 55.3 at ``fs_hot_highvdd_lowrc``
     - ``pboost_l_0p7/run``
   * - PMOS boost inputs at L = 2.0 µm
     - 59.9
     - 86.0
     - 59.9 at ``sf_cold_lowvdd_lowrc``
     - 4
     - 76.6 at ``fs_hot_lowvdd_lowrc``
     - ``pboost_l_2p0/run``
   * - PMOS boost inputs as pfet_01v8
     - 56.3
     - 39.6
     - 38.4 at ``ff_hot_lowvdd_highrc``
     - 35
     - 73.0 at ``fs_hot_highvdd_lowrc``
     - ``pboost_svt/run``
   * - PMOS boost loads at 1 finger, from 2
     - 64.9
     - 65.9
     - 64.9 at ``sf_cold_lowvdd_lowrc``
     - 6
     - 55.4 at ``fs_hot_lowvdd_lowrc``
     - ``pboost_load_fingers_1/run``
   * - PMOS boost loads at 4 fingers
     - 59.2
     - 87.0
     - 59.2 at ``sf_cold_lowvdd_lowrc``
     - 4
     - 77.2 at ``ss_hot_lowvdd_lowrc``
     - ``pboost_load_fingers_4/run``
   * - PMOS boost loads at L = 1 µm, from 2 µm, at the same current
     - 62.6
     - 71.6
     - 62.6 at ``sf_cold_lowvdd_lowrc``
     - 5
     - 69.6 at ``fs_hot_lowvdd_lowrc``
     - ``pboost_load_l_1/run``
   * - NMOS boost loads at L = 0.5 µm, from 1.4 µm
     - 61.5
     - 76.3
     - 61.5 at ``sf_cold_lowvdd_lowrc``
     - 3
     - 73.3 at ``fs_hot_lowvdd_lowrc``
     - ``nboost_load_l_0p5/run``
   * - bias resistor of res_high_po alone, same resistance
     - 61.5
     - 76.4
     - 61.5 at ``sf_cold_lowvdd_lowrc``
     - 3
     - 73.7 at ``fs_hot_lowvdd_lowrc``
     - ``bias_share_0/run``
   * - bias resistor of res_xhigh_po alone, same resistance
     - 61.7
     - 76.6
     - 61.7 at ``sf_cold_lowvdd_lowrc``
     - 3
     - 72.3 at ``fs_hot_lowvdd_lowrc``
     - ``bias_share_1/run``
   * - ``chopper_load`` switches at 2 fingers, from 1
     - 60.2
     - 81.7
     - 60.2 at ``sf_cold_lowvdd_lowrc``
     - 3
     - 77.2 at ``fs_hot_lowvdd_lowrc``
     - ``switches_fingers_2/run``
   * - PMOS cascodes at 90 fingers, from 45
     - 63.8
     - 73.9
     - 63.8 at ``sf_cold_lowvdd_lowrc``
     - 4
     - 73.3 at ``fs_hot_lowvdd_lowrc``
     - ``pcasc_fingers_90/run``
   * - PMOS cascodes at L = 1.0 µm, from 0.7 µm
     - 62.1
     - 81.5
     - 62.1 at ``sf_cold_lowvdd_lowrc``
     - 3
     - 72.0 at ``fs_hot_lowvdd_lowrc``
     - ``pcasc_l_1p0/run``
   * - PMOS cascodes as pfet_01v8
     - 83.7
     - 92.2
     - 82.6 at ``sf_hot_lowvdd_lowrc``
     - 0
     - 72.3 at ``fs_hot_lowvdd_lowrc``
     - ``pcasc_svt/run``
   * - PMOS cascodes as pfet_01v8_hvt
     - 84.9
     - 92.9
     - 82.2 at ``sf_hot_lowvdd_lowrc``
     - 0
     - 72.0 at ``fs_hot_lowvdd_lowrc``
     - ``pcasc_hvt/run``

Every change of the PMOS boost inputs or of their current moves the VSG that
they need at both ends of the grid, and the hot end moves further, so the
miss spreads over both. The bias resistor mix and the boost loads' L move the
gain by 1.1 dB or less. With pfet_01v8 or pfet_01v8_hvt cascodes the gain
holds at every corner, because the cascode's higher threshold holds the
load node once the boost amp's output reaches ground, and at 14 crossings at
-40 °C the PMOS side then runs as a plain cascode. The runs also read the
``chop`` bench at tt without mismatch, 123.0 µA and 1.1 µV with pfet_01v8
cascodes against 123.4 µA and 2.3 µV as committed. No Monte Carlo sample
ran on any copy.

Review of the crossing mend
---------------------------

The rows below are the findings of the review of the crossing mend, which
moved the sky130A mirror sources from pfet_01v8_lvt to pfet_01v8, took each
device's saturation margin from the model's own VDSAT, held the five
crossings inside the sizer's search and made them corners of
``signoff run``. The review ran the project's benches with
``signoff sim --schematic`` at all eight corners, on the changed design and,
for comparison, on the committed design with the same five corners added to
a copy of its configuration. It probed operating points, branch currents,
noise and single devices in separate ngspice decks built from the benches'
run decks, and it placed the capacitors of its experiments in copies of the
netlists only. Every ngspice run used one thread. Predicted figures come
from ``build/sky130A/chopamp/sizing.json``.

.. list-table::
   :header-rows: 1
   :widths: 4 13 24 7 20 20 12

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - pending row
   * - C1
     - The diode loop of the cascoded mirror now peaks near 200 MHz and sets
       the gain margin, which the sizer does not see.
     - ``signoff sim`` of ``ac`` reads a gain margin of 12.2 dB at tt, 12.2 dB
       at ss_hot, 11.5 dB at ff_cold and 8.1, 7.6 and 6.4 dB at
       ``fast_hot_low_supply``, ``slow_hot_low_passives`` and
       ``fast_hot_low_passives``, where the committed design read 25.4, 24.6,
       33.1, 32.2, 24.1 and 32.1 dB. The phase reaches -180° at 151 to 229 MHz
       instead of 180 to 545 MHz. A probe of the branch currents at tt shows
       the output-side source current 10.6 dB up at 200 MHz while the
       diode-side cascode current is up 2.7 dB. By the ngspice operating point
       at tt the sources' 396 µS against their two gates of 112 fF put the
       loop's crossover near 280 MHz, above the load-node pole of the PMOS
       cascode's 250 µS against about 170 fF, near 230 MHz. The committed
       design had about 146 MHz against 260 MHz. With 50 fF more on each load
       node the margin reads 9.8 dB at tt and 1.5 to 4.2 dB at the hot
       crossings, and with 100 fF it reads 7.2 dB at tt and -1.1 to -7.4 dB at
       the hot crossings, where the gain falls through 0 dB twice. The
       committed design kept 18.8 dB or more with the same 100 fF. In a deck
       of the ``ac`` bench a PMOS boost capacitor of 8.6 µm or 12 µm side
       instead of 5.9 µm reads only 14.2 and 15.1 dB at tt. The sizer's
       network carries gate capacitance but no junction capacitance, predicts
       no -180° point at tt and ``fast_hot_low_passives`` and 67 to 79 dB at
       the other two hot crossings, and the search holds the gain margin at
       the CI corners only.
     - serious
     - Not mended yet. The review proposes a capacitor from the mirror
       node to vdd, sized so that the crossover of the sources' gm against
       the mirror node stays below half the load-node pole, with the
       junction capacitance and an allowance for wiring counted on the load
       node. 500 fF in a copy of the netlist read 25.4 to 31.2 dB at all
       eight corners, with the phase margin at 77.5° to 79.0° and the
       unity-gain frequency at 22.3 MHz or more, and with a further 100 fF on
       each load node it read 9.5 to 11.1 dB at the hot crossings and
       25.1 dB or more elsewhere. One attempt sized such a capacitor in the
       search, holding the crossover at 0.8 of the load-node pole at every
       corner and placing it at 0.6 at tt, with the junctions counted at
       0.19 fF per µm of gate width. The search then chose another sizing, of
       8 294 µm² with a 6.2 µm mirror capacitor, whose NMOS boost loop peaked
       at 144 MHz, and ``signoff run`` read gain margins of -14.1 to 85.8 dB.
       At ``slow_hot_low_passives`` an NMOS boost capacitor of 3 µm instead
       of 5.7 µm read 81.5 dB and one of 10 µm read 12.8 dB in a copy of that
       netlist. The boost placement's f6 leaves out the junctions of the
       folded node, so the mirror capacitor and f6 are to take the junctions
       together, and the attempt was not kept.
     - ``ac.gm_db`` of ``signoff run`` at all eight corners, and
       ``test_gain_margin_within_6_db`` in ``tests/test_prediction.py``, a
       listed miss
     - ``miss:gain-margin-prediction``
   * - C2
     - The saturation margin of 20 mV, now counted from the model's VDSAT,
       leaves the binding devices on the knee of their output curves, where
       the tables cannot resolve them.
     - At ``fast_hot_low_supply`` the ngspice operating point gives the
       pfet_01v8 sources 156 mV of VSD over a VDSAT of 105 mV at a gm/ID of
       12.5, where 2/(gm/ID) is 160 mV, and a gm/gds of 18. A sweep of one
       source group at that corner and VSG reads a gm/gds of 8.8 at
       VDSAT + 20 mV, 40 at 250 mV and 52 at 400 mV. In a deck of the ``ac``
       bench, 20 mV less VSD on both sources costs 1.7 dB of gain (78.4 to
       76.7 dB), and 40 mV costs 4.3 dB and leaves 74.0 dB. The diode-side
       NMOS cascode at ``slow_cold`` has a VDSAT of 52 mV, 2.6 kT/q at
       -40 °C, and the same sweep reads a gm/gds of 5.6 at VDSAT + 20 mV
       against 21 at 400 mV. The tables step VDS by 90 mV from 90 mV, and
       the headroom model clamps a lower VDS to 90 mV, so the gds of both
       devices is interpolated across the knee, and the 83 mV that the sizer
       predicts for the diode-side cascode at ``slow_cold`` is read at
       90 mV.
     - serious
     - The gain row, with its margin of 3 dB, is held at each crossing with
       every node moved by the saturation margin towards its limit, so that
       the margin is spent where the gain is lost rather than counted from a
       VDSAT that means little in moderate and weak inversion. The tables
       gain VDS points every 30 mV up to 0.27 V, and the clamp at 90 mV is
       dropped. The present sizing reads 76.7 dB at ``fast_hot_low_supply``
       with the sources' VSD 20 mV lower, so the sizer must find more room
       there.
     - None yet. The gain row is held with its margin of 3 dB at every
       crossing by the sizer and at all eight corners by ``signoff run`` on
       the schematic. A test that holds the sizer's gain with the nodes moved
       against the ``ac`` bench with the same shift at
       ``fast_hot_low_supply`` would cover the shifted case.
     - ``unbuilt:crossings:sky130A``
   * - C3
     - At the slow, cold crossing the diode-side NMOS cascode now binds with
       25 mV over its VDSAT, and no test holds the nodes that set it.
     - The ``nodes`` bench and the operating point at ``slow_cold`` read a
       mirror node of 0.565 V over a folded node of 0.488 V, so the cascode
       keeps 77 mV of VDS over 52 mV of VDSAT, with a gm/gds of 6.4 against
       19.3 on the output side. The sizer predicts 30 mV, with the folded
       node 9 mV low. The folded node sits 57 mV below the committed
       design's, with the NMOS boost input at a gm/ID near 28. In a deck of
       the ``ac`` bench 50 mV below the crossing's supply, the cascode keeps
       30 mV of VDS with a gm/gds of 0.8, and the gain falls from 80.6 to
       75.3 dB, close to the 6 dB that the mirrored half of the signal
       carries.
       ``test_fast_hot_low_supply_nodes_against_the_operating_point`` holds
       the load and folded nodes at ``fast_hot_low_supply`` only, and within
       30 mV, which is more than the margin.
     - minor
     - A test holds the sizer's folded and mirror nodes at ``slow_cold``
       against the ``nodes`` bench within 10 mV, half the margin. It reads
       0.479 V predicted against 0.488 V simulated for the folded node and
       0.562 V against 0.565 V for the mirror node. The shifted check of C2
       is still to cover the diode-side cascode at that crossing.
     - ``test_slow_cold_nodes_against_the_operating_point`` in
       ``tests/test_prediction.py``, and the ``gain`` row at ``slow_cold`` in
       ``signoff run``
     - ``unbuilt:crossings:sky130A``
   * - C4
     - On ihp-sg13g2 the PSP saturation voltage ``vdss`` behaves unlike
       BSIM4's ``vdsat``, so one saturation margin means a different thing
       on each kit, and the mend has no counterpart there.
     - In the ihp-sg13g2 tables at W = 1 µm, L = 0.5 µm and VDS = 0.3 V,
       sg13_lv_nmos reads a vdss of 148 mV at a gm/ID of 20 at ff_hot,
       124 mV at tt and 110 mV at ss_cold, where 2/(gm/ID) is 100 mV, and at
       a gm/ID of 12 it reads 181 mV at ff_hot against 167 mV. A sweep of
       that device at ff and 125 °C and a gm/ID of 20 reads a gm/gds of 14.1
       at vdss + 20 mV, 68% of its 20.9 at 0.4 V, where the sky130A devices
       of C2 sit at 17% and 26%. The change therefore tightens the sg13g2
       margins by up to about 50 mV in moderate and weak inversion, against
       the 29 mV that its sinks kept at ss_hot in the feasibility probes
       (R19). The kit keeps sg13_lv_pmos sources, whose threshold moves from
       0.25 V at ff_hot to 0.44 V at ss_cold in the tables, less than the
       0.11 to 0.76 V of the sky130A pfet_01v8_lvt cascodes between
       ``fast_hot_low_supply`` and ``slow_cold`` in ngspice, so the
       load-node window closes less there, but no sizing of the kit exists
       to show it.
     - minor
     - Not mended, since ihp-sg13g2 is not sized yet. The margin of C2 is to
       be defined the same way on both kits before its sizer is built. Its
       crossings then become corners of its sign-off configuration, and
       ``saa_size/crossings.py``, which knows sky130A only, gains the kit.
     - ``make crossings`` and ``signoff run`` on ihp-sg13g2 once the sizer
       and its configuration exist
     - ``unbuilt:sizer:chopamp:ihp-sg13g2`` and
       ``unbuilt:crossings:ihp-sg13g2``
   * - C5
     - The crossings as corners bring every bench without mismatch to eight
       corners, which reaches every row but the mismatch rows and more than
       doubles the cost of the transient benches.
     - ``signoff sim`` of ``ac``, ``psrr``, ``nodes``, ``bias``, ``supply``
       and ``clock`` at all eight corners met every binding and project row,
       with the least gain of 78.4 dB at ``fast_hot_low_supply``, the least
       unity-gain frequency of 22.9 MHz at ``slow_cold`` and the least phase
       margin of 83.2°. ``psrr`` read 71.6 dB or more, and the ``supply``
       bench 194 µA or less. The stretch rows miss, ``gain_margin`` at the
       three hot crossings (C1) and ``bias_spread`` at all five, from -29.6%
       at ``slow_cold`` to +52.4% at ``slow_hot_low_passives``, as the
       constant-gm current follows 1/(µR²). Mismatch runs at the typical
       corner only, so ``offset_chopped``, ``offset_unchopped`` and
       ``ripple_unity_gain`` never reach a crossing, although at
       ``slow_cold`` the output sits 90 mV from the PMOS cascode's VDSAT
       (209 mV of VDS over 119 mV), the least room of any corner. The
       transient benches still to be written, ``chop`` without mismatch and
       ``startup``, run at eight corners instead of three. A chopped
       transient of the schematic at tt took 3.0 s per µs of simulated time
       on one thread, so five more start-up runs of 15 µs alone add about
       4 minutes before extraction, against the plan's 20 minutes per kit.
     - minor
     - ``doc/crossings.md`` says that no Monte Carlo bench runs at a
       crossing. The transient benches still to be written are to stay as
       short as their settling allows at eight corners, and the raw offset
       at ``slow_cold`` is left to the sizer's bound at each corner (A6). The
       ``signoff run`` of this change took 26 s for its benches at eight
       corners.
     - the wall time of each bench in the CI log
     - ``chopamp_sky130:spec:offset_chopped_nominal``,
       ``chopamp_sky130:spec:supply_current`` and
       ``chopamp_sky130:spec:startup``
   * - C6
     - A sizing that falls back to the CI corners is written as a usable
       result, although the sign-off configuration now holds every crossing.
     - Where no sizing meets the crossings, ``size_chopamp`` repeats the
       search on the CI corners alone, records ``crossings_met`` as false
       and prints that a crossing keeps a negative margin, although the
       crossings are now also held to the gain, unity-gain frequency and
       phase margin rows. ``saa-size chopamp`` still exits with success and
       makes the views, and ``signoff run`` then fails at the crossing
       corners with no pending row to explain it.
     - minor
     - ``saa-size chopamp`` prints the sizing of the CI corners and every
       check that it misses, exits non-zero and writes no sizing when no
       sizing meets the crossings. The report's sentence now says that the
       CI corners alone were held.
     - ``test_cli_writes_no_sizing_that_misses_a_crossing`` in
       ``tests/test_sizing.py``
     - none
   * - C7
     - The plan and earlier rows still describe the LVT mirror and crossings
       that run outside CI.
     - The plan's device table gives the sky130A sources as pfet_01v8_lvt in
       strong inversion with the -0.14 V reason, while the sources are now
       pfet_01v8 at a gm/ID of 12.4 to 20.7 across the eight corners in
       ngspice, which is moderate inversion. R4's fix names the
       pfet_01v8_lvt mirror, R21 reads "Not mended yet", the test columns of
       R2 and R4 say that no bench runs at a crossing, and
       ``doc/crossings.md`` and the ``crossings`` target of the ``Makefile``
       say that the crossings run outside CI.
     - minor
     - R4, R21 and the test columns of R2 and R4 follow this change, the
       crossing report and the ``Makefile`` say that ``signoff run`` holds
       the crossings as corners and that ``make crossings`` writes the report
       only, and the README gives the sources' device and its reason. The
       plan is kept where it is shared with the project and is not edited
       here, so its device table still names pfet_01v8_lvt sources.
     - reading of the README, ``doc/crossings.md`` and this table
     - none

Sound on review. The sources' mismatch does not raise the raw offset. The
``dc`` Monte Carlo of 30 samples at tt reads σ = 5.79 mV against 7.61 mV for
the committed design, and by the mismatch fit and the ngspice operating point
the σ of the difference between the two source groups is 2.3 mV, which their
gm, 1.16 times the pair's, refers to 2.7 mV at the input, against 2.6 mV
before and 7.1 mV from the sinks. ``ripple_unity_gain`` still misses at -19.7
and +15.0 mV. A ``.noise`` analysis of the ``ac`` bench at tt reads 841 nV/√Hz
at the input at 1 kHz against 1 111 nV/√Hz before. The sources' flicker noise
doubled to 99 nV/√Hz but stays below the pair's 106 nV/√Hz and far below the
sinks' 828 nV/√Hz, and all three lie between the choppers. The phase margin
reads 83.2° to 84.4° at all eight corners, against 70.0° to 82.0° before, so
the mirror pole does not limit it. The sizer's gain agrees with the bench
within 1.6 dB where the crossings bind, 78.3 against 78.4 dB at
``fast_hot_low_supply`` and 78.8 to 79.4 against 80.3 dB at ``slow_cold``. The
layout generator's footprint functions draw the pfet_01v8 source group as a
matched block of 30.2 µm by 6.39 µm, against 17.38 µm by 10.39 µm for the old
group, inside the 40.5 µm width that the instances already set, and the
macro's footprint is 7 533 µm², or 7 851 µm² with the old group in the same
sizing. The body-effect lookup below VSB is a one-sided difference of the
right sign. It serves the input pair at high supply, whose VSB of 0.82 V at
``fast_hot_low_passives`` in the ``nodes`` bench lies past the tables' 0.8 V,
where the headroom model reads the pair at 0.8 V.

Review of the chopping changes
------------------------------

The rows below are the findings of the review of the chopping changes, which
added the offset model and the raw-offset sizing, the ``chop`` and ``startup``
benches, wired the output choppers to be made before broken and shortened the
delay devices of ``clock_gen``. A reviewer who had no part in these changes
read them and ran probes, and the rows give the fixes as they now stand.

.. list-table::
   :header-rows: 1
   :widths: 4 13 24 7 20 20 12

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - pending row
   * - D1
     - The shorter delay devices of ``clock_gen`` leave the gap between the
       complements under the ``clock_gap`` row at ``ff_cold``.
     - The ``clock`` bench at ``ff_cold`` with the delay devices at L = 0.5 µm
       read 0.41 ns between ``ph1_b`` and ``ph2_b`` against the row's 0.5 ns,
       while ``ph1`` and ``ph2`` kept 0.62 ns. A probe of ``clock_gen`` with
       mismatch on and seeds 1 to 3 read 0.41 to 0.43 ns.
     - serious
     - The ``clock`` bench times the gap on ``ph1`` and ``ph2`` only, since
       the complements drive the output choppers, which are made before
       broken.
     - ``test_bench_takes_the_least_gap`` in ``tests/test_clock_gen.py``,
       whose stand-in cases show that a short gap between the complements no
       longer counts, and ``clock_gap`` in ``signoff run``, which reads
       0.621 ns at ``ff_cold`` on the schematic.
     - ``chopamp_sky130:spec:clock_gap``, until ``clock_gen`` is laid out
   * - D2
     - A negative window room turns the raw bound negative, and the search
       then favours a larger offset.
     - ``window_limits`` and ``raw_bound``, called from Python with a room of
       -9 mV, gave a negative bound, and the search then favoured a larger
       offset.
     - minor
     - ``saa_size.sizing.offset_miss`` weighs a limit at or below zero as a
       full miss that grows with the offset.
     - ``test_a_closed_window_weighs_more_for_a_larger_offset`` and
       ``test_an_offset_just_past_its_limit_weighs_little`` in
       ``tests/test_offset.py``.
     - none
   * - D3
     - A boost load at an L of its own no longer mirrors a fixed share of its
       bias line over the corners.
     - A probe of ``bias_gm`` with boost loads at L = 4 µm read the pfet on
       ``vbp`` at -16.4% to +21.9% and the nfet on ``vbn`` at -15.1% to +24.2%
       of its tt share at the corners.
     - minor
     - ``core.operating_point`` reads each load's current at every corner from
       that corner's tables at the line's gate voltage, through
       ``core.load_current_a``.
     - No test holds the loads' currents alone. They enter the
       ``supply_current`` row at all eight corners and the ``offset_chopped``
       row of ``signoff run``.
     - none
   * - D4
     - ``window_mv`` is set by the switching glitches at the load node.
     - The ``chop`` bench at tt read a mean space of 487.7 mV from ``load_r``
       to ``out``, which fell to 396.4 mV at the phase edges and stayed more
       than 20 mV below the mean for 12.1 ns in 2 µs. At ``slow_cold`` the
       operating point gives 210 mV and the least over time is 183.5 mV.
     - minor
     - None. The figure keeps the least over time, glitches included, which is
       the stricter reading, and the raw bound's room limit at ``slow_cold``,
       70 mV, is far from binding against the 10 mV of the ripple row.
     - ``window_mv`` of the ``chop`` bench at every corner and
       ``tests/test_window.py`` on the 30 samples.
     - none
   * - D5
     - ``window.py`` subtracted the VDSAT of the card drift, while ngspice
       runs its own drift.
     - At ``slow_cold`` the sizer gives ``pcasc_r`` a VDSAT of 121.2 mV with
       the card drift and 123.4 mV with the ngspice drift (computed).
     - minor
     - ``window.py`` takes the figure of the ngspice drift wherever the sizing
       holds one.
     - ``test_window_takes_the_smaller_margin`` in ``tests/test_window.py``,
       whose sizing gives the two drifts different figures.
     - none
   * - D6
     - The servo-ramp limit of the raw bound is for a servo that no bench has.
     - The follower of the ``chop`` bench steps the output by ±V_OS only and
       does not ramp (reasoned).
     - minor
     - Kept, since the plan names the ramp limit and it does not bind,
       25 501 µV at tt against the 10 000 µV row.
     - The sizer prints the three limits of the raw bound.
     - none
   * - D7
     - The R25 entry named a step that the bench no longer takes.
     - R25 gave a maximum step of 0.25 ns and a rerun at 0.125 ns, while the
       ``chop`` bench now steps at most 0.1 ns.
     - minor
     - R25 names the 0.1 ns step and the rerun at 0.05 ns.
     - ``tests/test_chop_step.py`` and the reading of this table.
     - none

Sound on review. The probes ran on the previous sizing with the new wiring,
except where reasoned. With the output choppers wired to the wrong phase the
servo still rails and reads 200 000 µV at tt, against 0.52 µV as wired. The
overlap does no harm at power-up, since the ``startup`` bench at ``slow_cold``
reads 87.2 µA against 86.7 µA before. At the release of ``chop_en`` the
choppers are already in phase 1, and a fall of ``chop_en`` in phase 2 returns
through one ordinary handover (reasoned). The gap of the input chopper, timed
at 10% of the supply, is 0.62 ns at ``ff_cold`` to 1.38 ns at ``slow_cold``,
so it never joins ``inp`` and ``inn``. The follower servo of ``chop`` is a
fair stand-in for a unity-gain loop, and its offset carries the same
finite-gain term.

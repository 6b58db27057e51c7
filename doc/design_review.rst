Design review of chopamp
========================

Scope
-----

This document is the project's review of the ``chopamp`` design. It restates
the eleven findings of the design review of the plan, R1 to R11, and the four
cases of the second review of the plan, numbered S1 to S4 here, in the terms
of this project. It then restates seven findings of the later reviews, R12 and
R14 to R19, and the project's own review of the adopted fixes, A1 to A7, and
it adds B1, a finding made while benching the sized amplifier. Each row gives
the failing case with its numbers, the severity, the fix or the reason there
is none, and the test or run that covers it.

The fixes of R1 to R11 are rules of the plan. The cases S1 to S4 were found by
reading the plan and the specification, and their numbers follow from the
plan's figures. The premise of S1 was simulated here by the resistor probe of
R3, and the sized schematic now carries the fixes of S1 and S2. S3 and S4 need
the ``chop`` bench, which is not built.

On sky130A the project now builds the sizer, ``saa-size chopamp``, which sizes
the whole amplifier, and the netlists of all eight cells, which are generated
from its sizing. The benches ``ac``, ``psrr``, ``dc``, ``bias``, ``clock``,
``supply`` and ``nodes`` run on the sized schematic, and the tests hold the
sizer's predictions against them. Only two cells are drawn, ``input_pair`` and
``chopper_in``, and the other six are footprint estimates only. The gm/ID
tables and the mismatch fits of both kits are built. ``saa-size verify``, the
planted faults, the ``chop`` and ``startup`` benches, the offset model, the
crossing runs and everything on ihp-sg13g2 are not built.

Every figure of the project in this document is a prediction or a schematic
simulation on sky130A. The sizer's figures come from one run of
``make chopamp``, which calls
``saa-size chopamp spec/chopamp.toml --kit sky130A --objective area``. On this
machine that run judged 1123 candidates in about two minutes and wrote
``build/sky130A/chopamp/sizing.json``. It prints the devices, the figures, the
boost placement, the headroom and the area, which is 8 075 µm² from the
footprint functions. The bench figures at tt, ss_hot and ff_cold are those of
``signoff run`` unless a row names another run.

Each row names the test or run that covers it, says plainly what is still not
covered, and names the rows of the pending list, ``signoff/pending``, under
which it stays open. Where the fix of a case belongs to a part that is not
built, its rule is written into the reason of that part's pending row, so that
it is printed on every run until the part lands.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - The ``ac`` and ``psrr`` benches bias a unity-gain follower.
     - With ``inp`` at 0.2 V and a plain RC from ``out`` to ``inn``, the
       output is asked to sit at 0.2 V. That is below the 0.65 to 1.2 V output
       window and the 0.50 V folded node on sky130A. On ihp-sg13g2 it is 0.3 V
       against a window of 0.38 to 0.73 V. Gain, unity-gain frequency and
       phase margin are then read at a dead operating point.
     - serious
     - An ideal level shift of the output level minus the input common mode
       is placed in the DC feedback path, and the bench prints ``vout_v``
       (the plan, section Benches).
     - Built on sky130A. The ``ac`` and ``psrr`` benches place the level shift
       in the DC feedback path. ``signoff run`` read ``vout_v`` as 0.901, 0.811
       and 0.991 V at tt, ss_hot and ff_cold, with a gain of 88.2, 80.1 and
       92.1 dB, a unity-gain frequency of 27.2, 22.7 and 34.5 MHz and a
       phase margin of 80.5°, 79.5° and 80.3°. The ``psrr`` bench read 90.7,
       83.6 and 94.5 dB.
       ``test_slow_ac_bench_at_tt_sits_inside_the_output_window`` in
       ``tests/test_benches.py`` runs ``ac`` at tt on the schematic and asserts
       that ``vout_v`` lies inside the sizer's window, which is 0.498 to
       1.405 V at tt. The rows gain, ugb and phase_margin pass on the schematic
       at all three corners, and they stay pending under
       ``chopamp_sky130:spec:gain``, ``chopamp_sky130:spec:ugb`` and
       ``chopamp_sky130:spec:phase_margin`` only because ``chopamp`` is not
       laid out. The ihp-sg13g2 benches are not built and stay open under
       ``chopamp_sg13g2:spec:*``.
   * - R2
     - The supply current was budgeted against the wrong corner.
     - The constant-gm current follows 1/(µR²), so it rises by 58 to 66% at
       125 °C with low passives. The earlier typical budget of 188 µA then
       reaches 290 to 306 µA against the specification's limit of 250 µA.
     - serious
     - The typical total is held near 145 µA (the plan, section Budgets), and
       both hot, low-passive crossings are run.
     - Partly built. The sizer predicts 133.0 µA at tt. The ``supply`` bench,
       with ``clk`` at 8 MHz and 40% duty and chopping on, reads 124.4 µA
       there, and ``test_supply_current_within_a_ratio_of_1_4`` in
       ``tests/test_prediction.py`` holds the two within a ratio of 1.4. The
       sizer holds the current at both hot, low-passive crossings below
       250/1.05 µA, about 238 µA, with both drifts of the bias resistor (R12).
       Its worst figure is 207.5 µA, at the fast, hot, low-passive crossing
       with the card drift. No simulation covers the crossings, because the
       ``chop`` bench is not written and the crossings are not run. It stays
       open under ``chopamp_sky130:spec:supply_current``,
       ``unbuilt:crossings:sky130A``, ``unbuilt:crossings:ihp-sg13g2`` and
       ``chopamp_sg13g2:spec:*``.
   * - R3
     - ngspice drops the temperature coefficient of res_xhigh_po.
     - The resistor reads 6301, 6306 and 6274 Ω at -40, 27 and 125 °C, while
       the kit's model gives -2.47e-3/K. The simulated bias current at 125 °C
       therefore reads low.
     - serious
     - The sizer applies the kit's coefficient in its own current prediction
       and prints it beside the ngspice figure, and the datasheet says so. S1
       makes the corrected figure binding.
     - Partly built. The test
       ``test_ngspice_drops_the_resistor_temperature_coefficient`` runs
       ``benches/sky130A/res_temperature.spice`` and fails if ngspice ever
       applies the coefficient, which the sizer's correction would then count
       twice. Its run on the tt models gave 73 540, 73 546 and 73 508 Ω at -40,
       27 and 125 °C for w = 0.35 µm and l = 10 µm. ``saa_size/resistor.py``
       takes each segment's drift from its model card and also the drift that
       ngspice applies, and ``tests/test_resistor.py`` holds both against the
       card values. The sizer makes every prediction that follows the bias
       current with both drifts and prints both (R12). The datasheet's note is
       not written and stays open under ``unbuilt:view:sky130A:datasheet``.
   * - R4
     - The output window closes at the slow, cold crossing, and the mirror
       node was not checked.
     - On sky130A at ss, -40 °C and 1.62 V, a pfet_01v8 mirror leaves the
       diode-side NMOS cascode with a VDS of -0.14 V, and the output window is
       about 0.1 V. On ihp-sg13g2 at ss, -40 °C and 1.08 V the window is about
       0.02 V, and at ff, 125 °C and 1.08 V the folded node falls to 0.14 V.
     - serious
     - The mirror gate is a node of the operating-point table, and the
       sky130A mirror is pfet_01v8_lvt. The tables cover five process and
       temperature points, and the output level is a fixed fraction of VDD. A
       negative margin at a crossing is mended by resizing or by a level shift
       at the boost input, or else the crossing is listed with its figure.
     - Partly built. ``make tables`` builds the gm/ID tables of both kits at
       tt, 27 °C and at ss and ff at -40 and 125 °C in CI, and
       ``test_built_tables_cover_the_full_grid`` fails where a table lacks a
       point. The sizer's headroom report gives every node of the
       operating-point table, the mirror gate included, at the three CI corners
       and the five crossings, with the drops of the chopper switches counted
       (R19). The sized mirror sources are pfet_01v8_lvt. A sizing whose
       margin, VDS - 2/(gm/ID), falls below 20 mV at a CI corner is rejected,
       and ``test_headroom_rejection_names_its_node`` in
       ``tests/test_sizing.py`` checks that the rejection names its node. The
       least margins are 79 mV at tt (mirror gate), 25 mV at ss_hot (load node,
       PMOS source) and 80 mV at ff_cold (mirror gate). At the slow, cold
       crossing of this finding the least margin is +27 mV, at the output of
       the NMOS boost amps (boost load), and at the fast, cold, high-passive
       crossing it is +77 mV. Three crossings are negative. The fast, hot,
       low-supply crossing reads -338 mV and the fast, hot, low-passive
       crossing -332 mV, both at the load node (PMOS source). The slow, hot,
       low-passive crossing reads -32 mV at the output of the NMOS boost amps
       (boost load). One search pass that also held the crossings found no
       sizing that mends them, and no source-follower level shift is built, so
       they are listed. ``test_headroom_nodes_against_the_operating_point`` in
       ``tests/test_prediction.py`` runs the ``nodes`` bench at tt and holds
       eight node voltages within 30 mV of the sizer's, and all of them lie
       within 8 mV. No bench runs at a crossing. It stays open under
       ``unbuilt:crossings:sky130A``, ``unbuilt:sizer:chopamp:ihp-sg13g2`` and
       ``unbuilt:crossings:ihp-sg13g2``.
   * - R5
     - The ``load_cascode_min_length`` fault cannot fail gain.
     - A least-area search already puts the pfet_01v8_lvt load cascode at its
       minimum of 0.35 µm. With boosting the gain stays near 86 dB at ss_hot,
       and even from 1 µm the cut costs at most about 12 dB.
     - serious
     - The L grid of the load cascodes starts at twice the device minimum, and
       the sizer prints the faulted gain. The design is never weakened to
       catch the fault. A fault that stays uncaught is listed as a miss with
       both figures.
     - Partly built. The L grid of the load cascodes starts at 0.7 µm, twice
       the 0.35 µm minimum of pfet_01v8_lvt, and the sizing puts them at
       0.7 µm. The tail, the sinks and the PMOS sources now start at twice
       their minimum L as well, for the reason given under S1. The sizer
       prints the gain with the cascodes cut to 0.35 µm, 72.4 dB at ss_hot
       against 78.8 dB as sized. That prediction lies 2.6 dB under the 75 dB
       row, more than the 1.3 dB by which the ``ac`` bench at ss_hot reads
       above the predicted gain, so the fault is expected to fail ``gain``. Only
       a simulation of the fault can show that it is caught, and the
       ``[[fault]]`` entry is not written. It stays open under
       ``unbuilt:fault:sky130A:load_cascode_min_length`` and
       ``unbuilt:fault:ihp-sg13g2:load_cascode_min_length``.
   * - R6
     - The offset prediction adds its 1σ terms linearly.
     - Terms of 1.85, 2.2 and 2.1 mV sum to 6.15 mV, while their σ is
       3.56 mV. The ratio of 1.73 lies outside the band of 1.4 that ``verify``
       allows.
     - serious
     - The predicted σ is the root-sum-square of the independent terms. The
       linear sum of Robust Analog VLSI Circuit Design, section 3.5, is
       printed as an upper bound only. The raw-offset sizing uses the
       root-sum-square too.
     - Not built yet. Carried by a test of the offset model
       (``saa_size/offset.py``) on three unequal terms in both orders against a
       hand calculation, and by the ``dc`` Monte Carlo against the prediction
       in ``verify``. The ``dc`` bench now runs its 30 samples at tt, with a σ
       of 7 606 µV (S3), but no offset model exists yet to print beside it. It
       stays open under ``unbuilt:sizer:offset-model`` and
       ``unbuilt:verify:predicted-vs-extracted``.
   * - R7
     - The mismatch of the boost amps is not chopped.
     - The boost amps sense the cascode side of their choppers, so their
       offset reaches the output unmodulated. On sky130A with every device at
       0.35 µm it is about 570 µV at 3σ, above the specification's limit of
       500 µV.
     - serious
     - The residual model has a boost-amp term, which the sizer trades
       against the L of the sinks, pair and sources and the area of the boost
       inputs.
     - Not built yet. Carried by a test of that term of the offset model
       against a hand calculation, and by the ``chop`` Monte Carlo against the
       predicted 3σ. It stays open under ``unbuilt:sizer:offset-model``,
       ``chopamp_sky130:spec:offset_chopped`` and ``chopamp_sg13g2:spec:*``.
   * - R8
     - ``verify`` cannot run its own command line and would overwrite the
       sign-off report.
     - ``--corners tt,ss,ff`` names no locked corner, because those are
       ``ss_hot`` and ``ff_cold``. ``signoff sim`` empties the folder of the
       sign-off run.
     - serious
     - Short names map to the locked corners by process, and an unknown name
       is rejected. ``verify`` keeps its runs in a folder of its own, and the
       datasheet reads only the sign-off run.
     - Not built yet. Carried by a test of the corner mapping with an unknown
       name and a test that the sign-off report is unchanged after
       ``verify``. It stays open under
       ``unbuilt:verify:predicted-vs-extracted``.
   * - R9
     - The CI time budget left out the start-up bench.
     - Three corners of a 50 µs chopped transient cost as much as the whole
       Monte Carlo, 7.5 to 15 minutes on two cores against 8 minutes of
       slack.
     - serious
     - The ``startup`` bench ramps the supply over 10 µs and then chops for
       5 µs. Each bench's wall time is written into the CI log.
     - Not built yet. Carried by the CI log of every run once the ``startup``
       bench runs in ``signoff run``. It stays open under
       ``chopamp_sky130:spec:startup`` and ``chopamp_sg13g2:spec:*``, which
       hold the ``startup`` row.
   * - R10
     - The wrong-phase fault may crash the servo instead of failing its row.
     - The inverted amplifier turns the ideal servo of ``chop`` into positive
       feedback without bound, and the run can end in an ngspice error rather
       than an offset figure.
     - minor
     - The servo output is clamped to the rails, so a loop of the wrong sign
       ends railed with a large offset that fails
       ``offset_chopped_nominal``.
     - Not built yet. Carried by the ``[[fault]]`` entry
       ``output_chopper_wrong_phase``. It stays open under
       ``unbuilt:fault:sky130A:output_chopper_wrong_phase`` and
       ``unbuilt:fault:ihp-sg13g2:output_chopper_wrong_phase``.
   * - R11
     - The phase-margin prediction left out the mirror pole.
     - With the sources at L = 1 µm the mirror pole at the diode-side node
       falls to about 57 MHz and costs about 13°.
     - minor
     - The mirror pole is part of the phase-margin prediction.
     - Partly built. The sizer's small-signal network of the core holds the
       mirror node, where the sources' gates meet the cascode drains, and the
       boost loops. The sized sources sit at L = 1 µm, the case of this
       finding. At tt the sizer predicts 81.8° of phase margin against 80.5°
       from the ``ac`` bench, and ``test_phase_margin_within_10_degrees`` in
       ``tests/test_prediction.py`` holds the two within 10°. Beside it,
       ``test_gain_within_3_db`` holds 87.84 dB predicted against 88.16 dB
       simulated, and ``test_unity_gain_frequency_within_a_ratio_of_1_4`` holds
       28.59 MHz against 27.16 MHz. The same network does not show the peaking
       of the PMOS boost loop, so it predicts far more gain margin than the
       bench reads (R18). ``verify``, which holds the prediction against
       extraction, is not built, and it stays open under
       ``unbuilt:verify:predicted-vs-extracted``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - S1
     - The supply current when hot with low passives exceeds the
       specification's limit once the resistor's temperature coefficient is
       counted.
     - With the kit's coefficient of -2.47e-3/K, which ngspice drops, R falls
       to 0.758 of its 27 °C value at 125 °C. That alone raises the 1/(µR²)
       current 1.74 times. Together with the mobility loss and the low R that
       the budget counts, the sky130A current is about
       136·1.66·1.74 + 8 ≈ 400 µA against the 250 µA limit. ngspice reads
       about 234 µA, so ``supply_current`` passes. The probe of R3 confirms
       the premise. With the model card's second-order term of 2.7e-6/K² the
       factor is 0.784 rather than 0.758, the rise 1.63 and the current about
       376 µA, which still fails.
     - serious
     - The sizer holds the coefficient-corrected current at the hot,
       low-resistance crossings to 250 µA, since a printed figure alone binds
       nothing. The bias resistor, or a series pair of resistors with
       opposite coefficients, is chosen for a low net coefficient, and the
       current budget is redone. Scaling the typical current down instead
       would lose the 20 MHz unity-gain frequency. The same rule applies to
       rppd on ihp-sg13g2.
     - Partly built on sky130A. ``saa_size/bias.py`` solves the constant-gm
       loop of ``bias_gm`` on the gm/ID tables at every corner, with the
       resistor of ``saa_size/resistor.py`` and both of its drifts (R12). The
       resistor is a series pair of res_xhigh_po, 5.73 × 3.85 µm, and
       res_high_po, 0.35 × 5.84 µm, of 8.16 kΩ with a res_xhigh_po share of
       17.0%. By the cards it drifts by +0.93%, +0.69% and +1.16% from 27 to
       125 °C at nominal, high and low passives. The cell is designed for
       8.21 µA and draws 16.6 µA from the supply. The sizer gives its two
       diodes the finger counts at which whole fingers of the sink and of the
       tail carry the core's own current per finger. The tail, the sinks and
       the PMOS sources, which the cell mirrors from diodes at another drain
       voltage, start at twice the device minimum L, because at the minimum
       the copy was off by half. A tail at L = 0.15 µm gave its mirror in the
       bias cell 1.5 times the diode's current. The sizer holds the
       amplifier's current at both hot, low-passive crossings below 250/1.05 µA
       with both drifts (R2). ``tests/test_bias.py`` holds the card and ngspice
       predictions at one share against a hand calculation. No bench reads the
       current at those crossings, and ``bias_gm`` is not drawn. It stays open
       under ``chopamp_sky130:spec:supply_current``,
       ``unbuilt:crossings:sky130A``, ``unbuilt:cell:sky130A:bias_gm``,
       ``unbuilt:sizer:chopamp:ihp-sg13g2`` and
       ``unbuilt:cell:ihp-sg13g2:bias_gm``.
   * - S2
     - The chopped offset depends on the duty cycle D of the external clock,
       which the residual model leaves out.
     - ``clk`` sets the two chopper phases directly, so the raw offset leaves
       a residue of (2D - 1)·V_OS. The sizer accepts a raw 3σ of 15 mV,
       because at τ = 1 ns the bandwidth term is only 1.6% of V_OS. A clock of
       52% duty then leaves 600 µV, above the 500 µV limit, and 55% leaves
       1.5 mV. The ``chop`` bench drives an ideal square wave, so every row
       still passes.
     - serious
     - ``clk`` is taken at 8 MHz and divided by two in ``clock_gen``, with
       ``chop_en`` low forcing phase 1. The chop phases then have 50% duty at
       4 MHz whatever the input duty. The ``chop`` bench drives a clock of 40%
       duty. This changes the ``clk`` row of the port table in the plan,
       section Macro, from a 4 MHz to an 8 MHz input.
     - Partly built on sky130A. ``clock_gen`` passes ``chop_en`` through a
       synchronizer flip-flop to a divider by two, whose synchronous reset it
       is, and the divider drives the non-overlap generator. The cell has 66
       devices. Its own ``clock`` bench drives ``clk`` at 8 MHz with 40% and
       60% duty, and the chop phases read a duty of 50.04 to 50.08%.
       ``signoff run`` runs that bench at the three CI corners through the
       project's own rows ``clock_duty`` (49 to 51%) and ``clock_gap``
       (at least 0.5 ns), which are met on the schematic (R16).
       The ``supply`` bench drives ``clk`` at 8 MHz with 40% duty. The ``chop``
       bench, which would show the offset at that duty, is not written, and
       ``clock_gen`` is not drawn. It stays open under
       ``chopamp_sky130:spec:offset_chopped``,
       ``chopamp_sky130:spec:offset_chopped_nominal``,
       ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:cell:ihp-sg13g2:clock_gen`` and ``chopamp_sg13g2:spec:*``.
   * - S3
     - The output does not average the chopped offset, and no limit bounds
       the ripple.
     - The unity-gain frequency is at least 20 MHz and the chop frequency is
       4 MHz, so the ripple lies inside the bandwidth. In a β = 1 loop a raw
       offset of 10 mV settles in about 8 ns and gives a ±10 mV square wave at
       the output. In the slow servo of ``chop`` the output ramps by
       2π·20 MHz·10 mV·125 ns ≈ 157 mV peak to peak, against a slow, cold
       output window of 0.1 V on sky130A and 0.02 V on ihp-sg13g2.
       ``offset_uv`` averages whole periods and hides the ripple.
     - serious
     - Still open. The specification had no ripple row when this case was
       found, and the project cannot add one to the locked limits. The locked
       limits have since gained the stretch row ``ripple_unity_gain`` (R14).
       The project's own plan is a peak-to-peak ripple measurement in closed
       loop with mismatch, in a bench of its own, and a ripple bound in the
       sizer's limit on the raw offset.
     - Measured in part. The 30 samples of the ``dc`` bench at tt read a σ of
       7 606 µV about a mean of -3 900 µV, so the raw 3σ is 22 818 µV, above
       the 10 000 µV of ``ripple_unity_gain``. The σ was 3 875 µV in the
       previous sizing, and it grew because the area objective shrinks the
       sinks, which now have 4.2 µm² of gate each. ``signoff run`` measures
       ``ripple_unity_gain`` as the mean plus 3σ, 18 918 µV, and reports it
       missed on the schematic (R14).
       ``test_raw_offset_three_sigma_within_the_ripple_bound`` in
       ``tests/test_prediction.py`` is kept as an expected failure, and the
       excess is listed as ``miss:ripple-unity-gain``. The offset model that is
       to bound the raw offset and the ``chop`` bench are not built. It stays
       open under ``miss:ripple-unity-gain``, ``unbuilt:sizer:offset-model``,
       ``chopamp_sky130:spec:offset_chopped`` and ``chopamp_sg13g2:spec:*``.
   * - S4
     - ``offset_uv`` is measured at the macro's pins, so it leaves out the
       charge-injection error across R_s.
     - The servo drives ``inn`` through R_s, and the figure is the average of
       V(inp) - V(inn). An injected ΔQ of 5 fC gives a mean current of
       2·4 MHz·5 fC = 40 nA, which drops 200 µV across 5 kΩ. The loop holds
       the pins at the amplifier's own offset, so the 200 µV appears only on
       the servo side of R_s. A block that reads 450 µV can give its user
       650 µV and still pass.
     - serious
     - The ``chop`` and ``dc`` benches take the offset as the average
       difference between the source-side ends of the two R_s resistors, on
       nodes named apart from ``inp`` and ``inn``.
     - Partly built. The ``dc`` bench takes its offset between the source-side
       ends of the two R_s resistors, the nodes ``src_p`` and ``src_n``. The
       ``chop`` bench is not written. It stays open under
       ``chopamp_sky130:spec:offset_chopped``,
       ``chopamp_sky130:spec:offset_chopped_nominal`` and
       ``chopamp_sg13g2:spec:*``.

Sound on review
---------------

The design review of the plan found the following points sound.

* The chopped signal demodulates with the right sign when the input and
  output choppers share a phase.
* A boost-amp unity-gain frequency f4 between about 32 and 300 MHz is
  reachable with 4 µA per amp.
* At ss_hot the unity-gain frequency is about 28 MHz, the load-node pole about
  160 MHz and the folded-node pole above 300 MHz.
* The gate area of the core is under 1000 µm² on both kits.

These figures are the hand calculations and single-device ngspice probes of
that review. None of them is a run of this project.

Findings of the later reviews
-----------------------------

The design review of the plan gained nine more findings, R12 to R20. R12 to
R16 come from a review of the adopted fixes and R17 to R20 from feasibility
probes of the core. Seven of them are restated here. R14 is restated because
the project has acted on it, and R12 and R15 to R19 because the sizer, the
bias cell, the clock generator and the benches carry them. R13 needs the
``chop`` bench and R20 the crossing runs on ihp-sg13g2, and neither is
restated yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R12
     - The sizer's bias prediction is optimistic for the unity-gain frequency
       at ss_hot.
     - With a res_xhigh_po share of 33% at ss_hot, the series pair drifts by
       -3.8% by the cards, while ngspice, which drops the res_xhigh_po body
       coefficient, sees +3.8%. ngspice then reads the bias current 14% lower,
       so a sizing predicted at 21.5 MHz reads 18.5 to 19.9 MHz in
       ``signoff run`` and fails ``ugb``, yet stays inside the band of 1.4 that
       ``verify`` allows.
     - serious
     - Every prediction that follows the bias current is made twice, with the
       card drift and with the drift that ngspice applies, and the worse of the
       two is held against each row.
     - Built on sky130A. ``saa_size/bias.py`` makes both predictions at every
       corner. ``tests/test_bias.py`` holds the card and ngspice predictions at
       one share against a hand calculation, and
       ``test_review_figures_at_ss_hot`` in ``tests/test_resistor.py`` holds
       the -3.8% and +3.8% of this case. At ss_hot the sizer predicts 78.8 dB
       and 24.4 MHz with the card drift and 79.1 dB and 23.5 MHz with the
       ngspice drift, and ``signoff run`` reads 22.7 MHz there, above the
       20 MHz row. At ff_cold it predicts 91.9 dB with both drifts, and
       35.8 MHz with the card drift and 36.7 MHz with the ngspice drift. The
       ``ugb`` row stays pending under ``chopamp_sky130:spec:ugb`` only because
       ``chopamp`` is not laid out. ihp-sg13g2 stays open under
       ``unbuilt:sizer:chopamp:ihp-sg13g2``.
   * - R14
     - The project's copy of the locked limits lacked the stretch row
       ``ripple_unity_gain``.
     - The copy predated the row, so ``signoff run`` neither measured nor
       printed it.
     - none
     - The locked limits are copied again. They now hold
       ``ripple_unity_gain`` and ``gain_margin``.
     - ``signoff run``, whose lock check fails on a copy that differs from the
       lock. With the ``ac`` bench in place it measures ``gain_margin``, which
       is met (R18). From the ``dc`` bench it now also measures
       ``ripple_unity_gain``, as the mean plus 3σ of the signed offset, and
       reports it missed on the schematic at 18 918 µV against 10 000 µV. The
       project's own test reads the 3σ, 22 818 µV, and lists the excess as a
       miss (S3).
   * - R15
     - The fixed window of 2% to 33% for the res_xhigh_po share breaks the
       +5.2% bound when the res_high_po segment is long.
     - A res_high_po segment 50 µm long drifts by +6.06% from 27 to 125 °C,
       because its head dilutes its body coefficient less, so a res_xhigh_po
       share of 2% gives +5.5%.
     - minor
     - The sizer works out the share window from the model cards for each
       geometry and passives corner and prints it. Only the drift bounds of
       -3.4% and +5.2% are fixed.
     - Built on sky130A. ``saa_size/resistor.py`` computes the window. For the
       pair of ``bias_gm`` (S1) the sizer prints 1.1% to 33.0% at nominal
       passives, 1.1% to 31.4% at high and 1.1% to 34.8% at low, so the chosen
       share of 17.0% lies inside all three, and res_high_po alone lies
       outside. ``tests/test_resistor.py`` holds the window for two geometries,
       with res_high_po 10 µm and 50 µm long, against the cards. The drawn
       resistor is not built and stays open under
       ``unbuilt:cell:sky130A:bias_gm``.
   * - R16
     - A fall of ``chop_en`` just after a phase-2 edge can make the phases
       overlap.
     - If only the release of the reset is tied to a ``clk`` edge, a fall δ
       after the divider enters phase 2 leaves a phase-2 pulse of width δ. With
       a delay of 1 ns per side of the non-overlap generator, a fall 1.2 to
       2.2 ns after the edge brings ``ph1`` back while ``ph2`` is still high,
       which joins ``inp`` and ``inn`` through two switches of 0.97 kΩ.
     - minor
     - Both edges of ``chop_en`` are sampled on a ``clk`` edge, so the divider
       output changes only on ``clk`` edges.
     - Built on sky130A for the schematic. ``clock_gen`` samples ``chop_en`` in
       its synchronizer flip-flop (S2). The ``clock`` bench drops ``chop_en``
       in each phase and sweeps its fall across the phase-2 edge at 40% and 60%
       ``clk`` duty, with 100 fF on each phase. The least gap between the
       phases read 2.02 ns at tt, 2.89 ns at ss, 125 °C and 1.62 V, and 1.33 ns
       at ff, -40 °C and 1.98 V. ``test_clock_bench_at_tt`` in
       ``tests/test_clock_gen.py`` runs the bench at tt and asserts a positive
       gap and a duty within 1% of 50%. A faulty copy whose ``chop_en`` gates
       the divider output directly, the case of this finding, read -0.45 ns in
       a single run that is not kept as a test. ``signoff run`` holds the
       least gap to at least 0.5 ns at the three CI corners through the
       project's own row ``clock_gap``, met on the schematic with 2.02, 2.89
       and 1.34 ns. ``clock_gen`` is not drawn. It stays open under
       ``chopamp_sky130:spec:clock_gap``,
       ``unbuilt:cell:sky130A:clock_gen`` and
       ``unbuilt:cell:ihp-sg13g2:clock_gen``.
   * - R17
     - Current per µm depends on finger width, so a table at one finger
       width misstates another.
     - At the same total width and bias, pfet_01v8 (L = 1 µm, \|VGS\| = 1.2 V)
       passes 26.5 µA as one 20 µm finger and 48.2 µA as twenty 1 µm
       fingers. sg13_lv_nmos at VGS = 0.3 V passes 47.1 µA as one 20 µm
       finger and 20.5 µA as twenty. The full tables that ``make tables``
       built for this change show the same trend: at tt, L = 1 µm and
       VSB = 0, pfet_01v8 at \|VGS\| = 1.2 V and \|VDS\| = 0.9 V passes 2.41,
       1.82 and 1.57 µA/µm as 1, 2 and 4 µm fingers, and sg13_lv_nmos at
       VGS = 0.3 V and VDS = 0.6 V passes 1.03, 1.12 and 1.32 µA/µm.
     - serious
     - The tables hold the finger widths 1, 2 and 4 µm apart, and a lookup
       for a finger width that is not tabled is an error. Every device is to
       be sized as a tabled finger width times a finger count and drawn at
       that finger width.
     - Partly built. ``test_table_points_against_a_separate_operating_point``
       holds a grid point of each kit at 1 and 2 µm fingers against a separate
       ngspice operating point within 1%, and
       ``test_requests_just_off_the_table_fail`` rejects a finger width that is
       not tabled. The sizer takes every finger width of the core from the
       tabled 1, 2 and 4 µm (``saa_size/sizing.py``), and its predictions are
       held against the schematic simulation in ``tests/test_prediction.py``
       (R11). Only ``input_pair`` and ``chopper_in`` are drawn at their tabled
       widths. The core stays open under
       ``unbuilt:cell:sky130A:folded_cascode``, and ihp-sg13g2 under
       ``unbuilt:sizer:chopamp:ihp-sg13g2``.
   * - R18
     - The boost doublets can leave the gain margin small while the phase
       margin passes.
     - In the probes the ihp-sg13g2 core reached -180° at 70 to 110 MHz with
       3.8 to 5.9 dB of gain margin at every corner, while its phase margin was
       63° to 65°. The output of the PMOS boost amp peaked by 15 to 21 dB at
       110 to 140 MHz.
     - serious
     - The ``ac`` bench prints the gain margin, the stretch row ``gain_margin``
       holds it to 10 dB, and the sizer predicts it.
     - Partly built on sky130A. The ``ac`` bench prints ``gm_db``, and
       ``signoff run`` read 25.4, 24.6 and 33.1 dB at tt, ss_hot and ff_cold,
       so ``gain_margin`` is met on the schematic. The sizer sets each boost
       amp's unity-gain frequency f4 with its MIM capacitor at the geometric
       mean of β·f5 and f6, and prints f3, f5, f4 and f6 for the four boost
       amps. The capacitor is never smaller than the gate capacitance of the
       cascode it drives. In the previous sizing the PMOS cascode's gate held
       most of the capacitance at its boost amp's output, the PMOS boost loop
       peaked, and the ``ac`` bench read a gain margin of only 16.0 to
       19.3 dB. At tt f4/(β·f5) reads 5.6 for the NMOS boost amps and 1.18 to
       1.20 for the PMOS ones, and f6/f4 reads 5.9 to 6.0 and 9.7 to 10.0. For
       the PMOS boost amps the floor sets the capacitor, and f4 lies near
       34 MHz against an f5 of 28.6 MHz. ``test_boost_placement_bounds`` in
       ``tests/test_sizing.py`` places f4 just inside and just outside each
       bound. The sizer's small-signal network does not show the peaking of
       the PMOS boost loop, so it predicts 78.4 dB of gain margin at tt where
       the bench reads 25.4 dB, and 68.3 dB at ss_hot. At ff_cold its phase
       does not reach -180° below 10 GHz. The sizer holds these predictions
       against the 10 dB row of ``spec/chopamp.toml``, so its own check does
       not bind until the peaking is modelled.
       ``test_gain_margin_within_6_db`` in ``tests/test_prediction.py`` is
       kept as an expected failure, and the gap is listed as
       ``miss:gain-margin-prediction``. The ihp-sg13g2 core of this case
       stays open under ``chopamp_sg13g2:spec:*``.
   * - R19
     - The chopper switches in series with the sinks and the mirror sources eat
       the tightest margins.
     - Without switches the sky130A mirror sources kept 100 mV of margin at
       ss_hot in the probes, and the ihp-sg13g2 sinks 29 mV. A switch drop of
       about 50 µA times its on-resistance comes straight out of those margins.
     - serious
     - The sizer counts the on-state drop of the ``chopper_fold`` and
       ``chopper_load`` switches in every saturation margin.
     - Built on sky130A. The headroom report of R4 counts the drops, 9.5 mV
       for ``chopper_fold`` and 20.2 mV for ``chopper_load`` at tt.
       ``test_switch_drops_against_the_operating_point`` in
       ``tests/test_prediction.py`` holds both against the ``nodes`` bench at
       tt within a ratio of 1.4, where they read 8.0 and 18.3 mV. Only tt is
       held against a simulation, and the drops at the other corners and at the
       crossings are predicted only. ihp-sg13g2, where the sinks hold the tight
       margin, stays open under ``unbuilt:sizer:chopamp:ihp-sg13g2``.

Review of the adopted fixes
---------------------------

This review takes the four fixes adopted for S1 to S4, which now stand in
the reasons of the pending rows, and works their failing cases with hand
calculations from the plan's figures and with single-device probes in ngspice 45
of resistance at -40, 27 and 125 °C with 0.1 V across, gate charge over a
1 µs ramp to 1.8 V, gate capacitance at 1 MHz, on-resistance at 10 mV, off
current with the gate at the source, and threshold spread as the gate
voltage of a diode-connected device at 0.67 µA. Every deck runs with
``OMP_NUM_THREADS=1``, the sky130A decks load
``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` at ``tt``
(``ff`` with ``.option temp=125`` for off currents, and ``tt_mm`` over 40
runs after ``setseed 7``, with ``reset`` before each run, for the threshold
spread), and the ihp-sg13g2 decks run beside a copy of the kit's
``.spiceinit`` with ``PDK=ihp-sg13g2`` and load ``.lib cornerRES.lib res_typ``
or ``.lib cornerMOSlv.lib mos_ff``.

On sky130A the sizer and the netlists of ``bias_gm`` and ``clock_gen`` now
carry the rules of A1, A2 and A5. For ihp-sg13g2 those rules stay written into
the reasons of the pending rows of its sizer, ``bias_gm`` and ``clock_gen``,
and the rule of A6 into the reason of ``unbuilt:sizer:offset-model``.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - id
     - finding
     - failing case
     - severity
     - fix proposed
     - test or run that covers it
   * - A1
     - A series pair with res_xhigh_po is only half modelled by ngspice, so
       neither the sign-off runs nor a single kit coefficient gives the
       pair's drift.
     - res_xhigh_po (w = 0.35 µm, l = 10 µm) reads 73 540, 73 546 and
       73 508 Ω at -40, 27 and 125 °C, so its body coefficient is dropped.
       res_high_po of the same size reads 10 622, 10 913 and 11 539 Ω, so its
       card coefficient of +0.514e-3/K is applied. By the sky130A resistor
       model cards (res_xhigh_po body tc1 = -1.47e-3 - 5e-7·rsh, which is
       -2.47e-3/K at 2000 Ω/sq, and tc2 = 2.7e-6/K²) a pair of 21%
       res_xhigh_po and 79% res_high_po does not drift from 27 to 125 °C, and
       the budget gives 234 µA at the hot, low-resistance crossing. ngspice
       sees the pair rise by 4.5% and reads the current 8.5% low, about
       215 µA. That error is larger than the 16 µA margin, so a design that
       draws 255 µA by the cards reads about 234 µA and is recorded as
       passing. A sizer that applies the single coefficient of -2.47e-3/K to
       the whole pair predicts 375 µA, and one that applies it to the
       res_xhigh_po part alone predicts 256 µA. Both reject a sound pair.
     - serious
     - The sizer takes each resistor's drift from its own model card (tc1,
       tc2 and tnom of body and heads) and records for each device whether
       ngspice applies it. Only the res_xhigh_po body is corrected beside the
       ngspice figure. Wherever the bias resistor holds res_xhigh_po, the
       crossing report prints the card-based current beside the ngspice
       one. A single res_high_po, which ngspice models in full, is preferred
       where A2 allows it.
     - Partly built on sky130A. ``saa_size/resistor.py`` takes each segment's
       drift from its own model card, body and heads apart, and also the drift
       that ngspice applies, which leaves out only the res_xhigh_po body.
       ``tests/test_resistor.py`` holds the drift against the card values, and
       its ``test_ngspice_resistance_against_the_cards`` holds the resistance
       that ngspice reads at 27 and 125 °C against the prediction and prints
       the gap to the card.
       ``test_ngspice_applies_the_res_high_po_coefficients`` extends the probe
       of R3 to res_high_po. Every prediction that follows the bias current is
       made with both drifts (R12). res_high_po alone lies outside the share
       window (R15), so the sizer chose a series pair (S1). The crossing report
       that prints the card-based current beside the ngspice one is not built,
       and ``bias_gm`` is not drawn. It stays open under
       ``unbuilt:crossings:sky130A`` and ``unbuilt:cell:sky130A:bias_gm``.
   * - A2
     - The rule gives no bound for a low net coefficient, applies the drift
       to the supply current alone, and names one hot, low-resistance
       crossing.
     - With a flat resistor the budget gives 136·1.66 + 8 ≈ 234 µA, so the
       resistance may fall by 3.4% from 27 to 125 °C before the current
       reaches 250 µA. A rise costs unity-gain frequency at ss_hot instead.
       The plan's 310 µS there against the 280 µS needed is a margin of
       10.7%, which a rise of 5.2% uses up when g_m1 follows the tail
       current at fixed gm/ID. In an ideal constant-gm bias, where g_m
       follows 1/R, a rise of 10.7% uses it up. res_high_po alone rises by
       5.7% and gives 277 µS in the first case and 293 µS in the second, so
       a resistor chosen on the current check alone can fail ``ugb`` at
       ss_hot. The plan's crossing table has two hot, low-passive crossings
       that bind supply current, ss at low supply and ff at high supply,
       while the pending reasons name one.
     - minor
     - The drift of the bias resistor from 27 to 125 °C is held between
       -3.4% and +5.2%. The sizer applies it in every prediction that
       follows the bias current, which are the supply current at both hot,
       low-passive crossings, g_m1 and the unity-gain frequency at ss_hot,
       the bias spread and the start-up current at ff_cold.
     - Partly built on sky130A. The card drift of the resistor of ``bias_gm``
       lies between -3.4% and +5.2% at every passives corner (S1). The sizer
       applies both drifts to the supply current at both hot, low-passive
       crossings (R2), to the unity-gain frequency at ss_hot (R12) and to the
       bias current. The ``bias`` bench, generated from the sizing, read
       ``ibias_dev_pct`` of 0.01%, 3.77% and 3.51% at tt, ss_hot and ff_cold,
       inside the ±15% of the stretch row ``bias_spread``. An earlier run of
       ``bias_gm`` alone, sized as the test case
       ``tests/cases/bias/sizing.json`` and not as the sizer chose it, read
       -27% at the fast, cold, high-passive crossing, outside that band.
       The reason of ``unbuilt:crossings:sky130A`` gives that figure, and CI
       does not run that crossing. The start-up current at ff_cold needs the
       ``startup`` bench, which is not written. The ``chop`` bench at both hot,
       low-passive crossings is not run. It stays open under
       ``unbuilt:crossings:sky130A``, ``chopamp_sky130:spec:startup``,
       ``chopamp_sky130:spec:supply_current``,
       ``unbuilt:sizer:chopamp:ihp-sg13g2`` and
       ``unbuilt:crossings:ihp-sg13g2``.
   * - A3
     - On ihp-sg13g2 ngspice applies the resistor coefficients, so the
       sky130A correction would count them twice there. rppd alone already
       meets the rule.
     - rppd (w = 0.5 µm, l = 10 µm) reads 5178, 5218 and 5309 Ω at -40, 27
       and 125 °C, a rise of 1.75% that agrees with its card in the kit's
       resistor library (body tc1 = +170e-6/K, heads tc1rc = -950e-6/K). At
       l = 2 µm it rises by 0.67%. rhigh of the same size reads 38 048,
       32 701 and 25 990 Ω, the fall of 20.5% that its card's -2300e-6/K
       gives. A correction added beside ngspice as on sky130A would double
       the rppd drift to 3.5%, and on rhigh it would predict a fall of about
       37%.
     - minor
     - The correction beside ngspice is set for each device model and is
       zero on ihp-sg13g2. rppd alone stays the bias resistor there, with no
       series pair. The datasheet says that ngspice drops the coefficient on
       sky130A only.
     - Not built on ihp-sg13g2. On sky130A ``saa_size/resistor.py`` sets the
       drift that ngspice applies for each device model, and the res_xhigh_po
       body is the only part it leaves out, so the correction is already set
       per device. The ihp-sg13g2 side, rppd alone with no correction, and its
       resistor test are not built. It stays open under
       ``unbuilt:sizer:chopamp:ihp-sg13g2``,
       ``unbuilt:cell:ihp-sg13g2:bias_gm`` and
       ``unbuilt:view:ihp-sg13g2:datasheet``.
   * - A4
     - The clock line of the budget counts switching only. At the fast, hot
       crossing the off current of minimum-length pfet_01v8 outweighs what
       the divider adds in switching.
     - A pfet_01v8 at l = 0.15 µm, ff, 125 °C and 1.98 V, with its gate at
       its source, passes 146 nA at w = 0.84 µm, 224 nA at w = 1 µm and
       665 nA at w = 5 µm. At w = 1 µm it passes 8.2 nA with l = 0.18 µm and
       31 pA with l = 0.25 µm. A divider of ten minimum pfets with half of
       them off leaks about 0.73 µA, more than the 0.3 µA it draws in
       switching. Every 10 µm of off pfet_01v8 at minimum length in the
       phase drivers, which are large because they drive the chopper
       switches, adds 1.3 to 2.2 µA, and the switching line itself grows to
       8.8 µA at 1.98 V. sg13_lv_pmos (w = 1 µm, l = 0.13 µm) passes 15 nA
       at ff, 125 °C and 1.32 V.
     - minor
     - The pfet_01v8 devices of ``clock_gen``, the divider included, are
       drawn at l ≥ 0.25 µm wherever their delay allows it. The budget gives
       the clock line for an 8 MHz input at 1.98 V and 125 °C, with its off
       current.
     - Partly built on sky130A. Every pfet_01v8 of ``clock_gen`` is at
       L ≥ 0.25 µm. ``saa_size/clock.py`` predicts the cell's supply current
       from its gate charge, its load and the off current of every device. At
       ff, 125 °C and 1.98 V, with an 8 MHz ``clk`` and 100 fF on each phase,
       it predicts 4.41 µA, and ngspice reads 5.12 µA.
       ``test_supply_current_against_simulation`` in
       ``tests/test_clock_gen.py`` holds the two within a ratio of 1.4. The
       ``chop`` bench at the fast, hot crossing with high supply is not run,
       and ``clock_gen`` is not drawn. It stays open under
       ``unbuilt:cell:sky130A:clock_gen``, ``unbuilt:crossings:sky130A`` and
       ``chopamp_sky130:spec:supply_current``.
   * - A5
     - The way ``chop_en`` forces phase 1 is not fixed, so the divider's
       start state and a fall of ``chop_en`` during phase 2 are undefined.
     - A toggle flip-flop has a DC solution with both outputs at the
       switching point of its inverters, and the bench's operating point can
       settle there. With ``ph1`` and ``ph2`` both near 0.9 V every input
       switch conducts until the latch resolves, at 85 kΩ against the
       0.97 kΩ it has with 1.8 V on its gate (nfet_01v8, w = 1 µm,
       l = 0.15 µm, at the 0.2 V input common mode). If ``chop_en`` acts
       after the non-overlap generator instead, a fall during phase 2 raises
       ``ph1`` before ``ph2`` falls. For that overlap ``inp`` and ``inn``
       are joined through two switches of 0.97 kΩ, and the folded nodes
       through ``chopper_fold``.
     - minor
     - ``chop_en`` is the reset of the divider, ahead of the non-overlap
       generator, and is released on a ``clk`` edge. One divider feeds the
       one generator that drives all three choppers. The ``chop`` bench
       holds ``chop_en`` low through the operating point and raises it at a
       fixed time, so that every run starts in phase 1.
     - Partly built on sky130A. ``chop_en`` is the synchronous reset of the
       divider, sampled first by the synchronizer flip-flop, ahead of the
       non-overlap generator (S2). The ``clock`` bench drops ``chop_en`` in
       each phase at 40% and 60% duty and finds no overlap, with the least gaps
       given under R16. ``test_supply_current_against_simulation`` asserts that
       ``chop_en`` held low from the start holds phase 1 once two ``clk`` edges
       have passed. No test asserts that phase 1 follows a reset that falls
       during chopping. The DC state that this finding foresaw did occur in the
       amplifier's benches with ``clk`` held, as B1 records. The ``chop`` bench
       is not written, and ``clock_gen`` is not drawn. It stays open under
       ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:cell:ihp-sg13g2:clock_gen``,
       ``chopamp_sky130:spec:offset_chopped``,
       ``chopamp_sky130:spec:offset_chopped_nominal`` and
       ``chopamp_sg13g2:spec:*``.
   * - A6
     - The ripple rule names neither the loop nor the limit. The ripple that
       threatens the project's own ``offset_chopped`` Monte Carlo is the
       ramp of the ``chop`` servo, not a closed-loop ripple.
     - In a β = 1 loop at 20 MHz a half chop period is 15.7 time constants,
       so the output steps by the raw offset and the ripple is 2·V_OS peak
       to peak (Robust Analog VLSI Circuit Design, section 2.1.1). In the
       slow servo of ``chop`` the output ramps by π·f_u·V_OS/f_chop, which is
       15.7·V_OS at 20 MHz and 21.6·V_OS at the 27.5 MHz that the plan's
       380 µS gives at tt, where the Monte Carlo runs. On ihp-sg13g2 the
       output level of 0.552 V lies 0.172 V above the lower window edge, so
       the ramp stays inside only for V_OS ≤ 15.9 mV (23.2 mV on sky130A,
       with 0.25 V of room). A β = 1 ripple held inside the same room allows
       V_OS up to 172 mV, eleven times as much. The raw 3σ of 15 mV that
       S2's sizing accepts ramps 324 mV of the 344 mV available, while a
       β = 1 bench reports 30 mV, which in turn exceeds the 0.02 V window
       that the slow, cold crossing leaves on ihp-sg13g2 with the typical
       sizing. A ripple bench of its own, with 30 samples of about 5 µs,
       costs as much as the ``offset_chopped`` Monte Carlo, 7.5 to 15
       minutes on two cores by the figures of R9, and takes a 20-minute
       ``signoff run`` past the 25-minute line.
     - serious
     - The sizer bounds the raw 3σ offset by the smaller of the servo limit
       2·r·f_chop/(π·f_u), with r the smaller room from the output level to
       a window edge at tt, and the β = 1 limit r at each corner and
       crossing of its headroom report. The ``chop`` bench prints the
       peak-to-peak output over its averaging window as a figure. The β = 1
       ripple is taken as twice the magnitude of ``dc.offset_uv`` in the
       existing ``dc`` Monte Carlo, which holds it to within the unchopped
       boost-amp term, so no new transient Monte Carlo runs.
       Only rows of the locked list can stand in ``signoff/pending``, so the
       ripple bound stays written into the reason of
       ``unbuilt:sizer:offset-model`` and must move into the sizer's own
       report when that row is dropped.
     - Not built yet. Carried by the offset model and the ``chop`` bench, with
       a project test that holds the peak-to-peak output of every Monte Carlo
       sample inside the sizer's window. The ``dc`` Monte Carlo that this fix
       reads for the β = 1 ripple now runs, and its raw 3σ of 22 818 µV exceeds
       ``ripple_unity_gain`` (S3). It stays open under
       ``miss:ripple-unity-gain``, ``unbuilt:sizer:offset-model``,
       ``chopamp_sky130:spec:offset_chopped`` and ``chopamp_sg13g2:spec:*``.
   * - A7
     - With the kit's mismatch the source-side reading cannot be told from
       the pin reading, so no bench shows the change, and a return to the
       pins passes every row.
     - The sky130A model card gives σ(V_T) = 20.4 mV for an nfet_01v8 of
       w = 1 µm and l = 0.15 µm (3.356 mV·µm with the card's size factors),
       and 40 runs at ``tt_mm`` gave 19.3 mV. With 1.51 fF of gate
       capacitance in the on state, the 3σ charge mismatch of a switch pair
       is 0.13 fC, and 2·f_chop·ΔQ·R_s is 5.2 µV. The 5 fC of S4 is 2.4 times
       the 2.09 fC of gate charge that one switch takes from 0 to 1.8 V.
     - minor
     - The reading is proved on the bench itself. A stub ``chopamp`` of
       ideal elements with a planted DC current between its inputs must
       make the source-side reading exceed the pin reading by 2·R_s·I, which
       is 200 µV for 20 nA.
     - Not built yet. Carried by a test of the ``chop`` and ``dc`` benches on
       that stub. It stays open under ``chopamp_sky130:spec:offset_chopped``,
       ``chopamp_sky130:spec:offset_chopped_nominal`` and
       ``chopamp_sg13g2:spec:*``.

.. rubric:: Sound on review of the adopted fixes

* The divider gives the chop phases 50% duty for the 40% duty clock at
  8 MHz, because it toggles on one ``clk`` edge. What remains is the
  divider's mismatch Δt between its rising and falling delays, which leaves
  2·f_chop·Δt·V_OS. For a raw offset of 15 mV that stays under 100 µV while
  Δt is below 0.83 ns. Robust Analog VLSI Circuit Design, section 2.1.2,
  asks for phases close to 50%.
* The input chopper and the output choppers keep one phase after the divider
  as long as one divider feeds the one generator, as A5 asks.
* The divider's switching current is small. A minimum nfet_01v8
  (w = 0.42 µm, l = 0.15 µm) and pfet_01v8 (w = 0.84 µm, l = 0.15 µm) take
  0.95 fC and 1.66 fC of gate charge from 0 to 1.8 V, which is 21 nA for
  each inverter input toggling at 8 MHz. A divider with twelve such inputs
  on the 8 MHz clock and six on its 4 MHz nodes draws about 0.3 µA, under 4%
  of the 8 µA line.
* A series pair is feasible on sky130A. With the card drift of res_xhigh_po
  (-21.6% from 27 to 125 °C) and the probed drift of res_high_po (+5.7%), a
  res_xhigh_po share from 2% to 33% keeps the pair inside the bounds of A2.
  At 21% the pair takes about 5.1 times the squares of res_xhigh_po alone.
* The source-side reading leaves ``offset_chopped_nominal`` holding what it
  held. In a symmetric netlist the only mean current through R_s is the
  charge that the input chopper moves between the inputs through the pair's
  gate capacitance C each half period, which scales the reading by
  1 + 4·f_chop·C·R_s. With the 79 fF that the probe gives for one half of the
  provisional pair (pfet_01v8, w = 4 µm, l = 1 µm, m = 4, gate 1.21 V below
  its source), the factor is 1.006.
* The ``dc`` bench reads the same figure at both ends of R_s, because no
  current flows through R_s at an operating point.

Findings made while building
----------------------------

Benching the sized schematic on sky130A gave one finding of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - B1
     - With ``clk`` held, the slave latches of ``clock_gen`` have no defined DC
       state, so a bench's operating point can leave every chopper open.
     - The ``ac``, ``psrr``, ``dc`` and ``nodes`` benches hold ``clk`` still,
       and the synchronous reset of the divider acts only on a ``clk`` edge. At
       ff_cold ngspice settled the slave latches at a metastable point with
       every chopper open, and the ``ac`` bench read a gain of -188 dB. This is
       the DC solution of a toggle flip-flop that A5 foresaw, and the
       synchronous reset of A5's fix does not remove it while ``clk`` is held.
     - minor
     - The ``ac``, ``psrr``, ``dc`` and ``nodes`` benches tie
       ``xdut.xclock.div_s`` to ``vdd`` and ``xdut.xclock.sync_s`` to ``vss``
       through 1 kΩ. The ties select the state that ``clk`` edges with
       ``chop_en`` low reach, with the divider output high and the synchronizer
       output low, and carry no current in that state. The ``ac``, ``psrr`` and
       ``dc`` benches check ``ph1`` and ``ph2`` at the operating point and stop
       without a figure outside phase 1. Once the top cell is laid out, both
       nets must carry labels in the layout so that the ties find them in the
       extracted netlist.
     - Built for the schematic on sky130A. ``test_bench_fails_outside_phase_1``
       in ``tests/test_benches.py`` runs the ``ac``, ``psrr`` and ``dc``
       benches on a model of the amplifier with its phases outside their levels
       and asserts that each stops without a figure, and
       ``test_ac_accepts_phase_1_just_inside_the_levels`` checks the other
       side. The ``nodes`` bench has no phase check of its own. With the ties
       in place ``signoff run`` read the ff_cold figures given under R1. The
       labels are not drawn, because ``chopamp`` and ``clock_gen`` are not laid
       out. They stay open under ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:cell:sky130A:chopamp`` and
       ``unbuilt:cell:ihp-sg13g2:clock_gen``.

Design review of chopamp
========================

Scope
-----

This document is the project's review of the ``chopamp`` design. It restates
the eleven findings of the design review of the plan, R1 to R11, and the four
cases of the second review of the plan, numbered S1 to S4 here, in the terms
of this project. Each row gives the failing case with its numbers, the
severity, the fix or the reason there is none, and the test or run that covers
it.

The fixes of R1 to R11 are rules of the plan. The cases S1 to S4 were found by
reading the plan and the specification, and their numbers follow from the
plan's figures. Of them, only the premise of S1 was simulated here,
by the resistor probe of R3. S2, S3 and S4 need the amplifier and its benches,
which are not built.

Only two cells are drawn so far, ``input_pair`` and ``chopper_in`` on sky130A,
and the gm/ID tables and the mismatch fits of both kits are built. The sizer,
the benches, ``saa-size verify``, the planted faults and the crossing runs are
not built, so most rows are not covered by a test yet. Each row names the part
that will carry it and the rows of the pending list, ``signoff/pending``, under
which it stays open. Where the
fix of a second-review case belongs to a part that is not built, its rule is
written into the reason of that part's pending row, so that it is printed on
every run until the part lands.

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
     - Not built yet. Carried by a test that runs the ``ac`` bench at tt on
       the schematic and asserts that ``vout_v`` lies inside the sizer's
       window. It stays open under ``chopamp_sky130:spec:*`` and
       ``chopamp_sg13g2:spec:*``.
   * - R2
     - The supply current was budgeted against the wrong corner.
     - The constant-gm current follows 1/(µR²), so it rises by 58 to 66% at
       125 °C with low passives. The earlier typical budget of 188 µA then
       reaches 290 to 306 µA against the specification's limit of 250 µA.
     - serious
     - The typical total is held near 145 µA (the plan, section Budgets), and
       both hot, low-passive crossings are run.
     - Not built yet. Carried by the ``chop`` bench at both hot, low-passive
       crossings, with the figure recorded in the crossing report. It stays
       open under ``unbuilt:crossings:sky130A``,
       ``unbuilt:crossings:ihp-sg13g2`` and the spec rows.
   * - R3
     - ngspice drops the temperature coefficient of res_xhigh_po.
     - The resistor reads 6301, 6306 and 6274 Ω at -40, 27 and 125 °C, while
       the kit's model gives -2.47e-3/K. The simulated bias current at 125 °C
       therefore reads low.
     - serious
     - The sizer applies the kit's coefficient in its own current prediction
       and prints it beside the ngspice figure, and the datasheet says so. S1
       makes the corrected figure binding.
     - Partly built. The test ``test_ngspice_drops_the_resistor_temperature_coefficient``
       runs ``benches/sky130A/res_temperature.spice`` and fails if ngspice
       ever applies the coefficient, which the sizer's correction would then
       count twice. Its run on the tt models gave 73 540, 73 546 and
       73 508 Ω at -40, 27 and 125 °C for w = 0.35 µm and l = 10 µm. The comparison against the sizer's current prediction
       (``saa_size/sizing.py``) is not built yet and stays open under
       ``unbuilt:sizer:chopamp:sky130A`` and
       ``unbuilt:view:sky130A:datasheet``.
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
       point. The rest is carried by the sizer's headroom report at every
       corner and crossing and by the crossing runs of the ``chop`` bench. It
       stays open under ``unbuilt:sizer:chopamp:sky130A``,
       ``unbuilt:sizer:chopamp:ihp-sg13g2``, ``unbuilt:crossings:sky130A``
       and ``unbuilt:crossings:ihp-sg13g2``.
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
     - Not built yet. Carried by the ``[[fault]]`` entry
       ``load_cascode_min_length`` in ``signoff run`` and by the sizer's
       faulted-gain line. It stays open under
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
       (``saa_size/offset.py``) on three unequal terms in both orders against
       a hand calculation, and by the ``dc`` Monte Carlo against the
       prediction in ``verify``. It stays open under
       ``unbuilt:sizer:offset-model`` and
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
       against a hand calculation, and by the ``chop`` Monte Carlo against
       the predicted 3σ. It stays open under ``unbuilt:sizer:offset-model``,
       ``chopamp_sky130:spec:*`` and ``chopamp_sg13g2:spec:*``.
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
       ``chopamp_sky130:spec:*`` and ``chopamp_sg13g2:spec:*``, which hold the
       ``startup`` row.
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
     - Not built yet. Carried by ``verify``, which holds the predicted phase
       margin against the extracted one. It stays open under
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
     - Not built yet. Carried by the sizer's current prediction and the
       ``bias_gm`` cell. It stays open under
       ``unbuilt:sizer:chopamp:sky130A``, ``unbuilt:sizer:chopamp:ihp-sg13g2``,
       ``unbuilt:cell:sky130A:bias_gm`` and ``unbuilt:cell:ihp-sg13g2:bias_gm``.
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
     - Not built yet. Carried by ``clock_gen`` and the ``chop`` bench. It
       stays open under ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:cell:ihp-sg13g2:clock_gen``, ``chopamp_sky130:spec:*`` and
       ``chopamp_sg13g2:spec:*``.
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
     - Still open. The specification has no ripple row, and the project
       cannot add one to the locked limits. The project's own plan is a
       peak-to-peak ripple measurement in closed loop with mismatch, in a
       bench of its own, and a ripple bound in the sizer's limit on the raw
       offset.
     - Not built yet. It is listed under ``unbuilt:sizer:offset-model``,
       ``chopamp_sky130:spec:*`` and ``chopamp_sg13g2:spec:*``.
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
     - Not built yet. Carried by the ``chop`` and ``dc`` benches. It stays
       open under ``chopamp_sky130:spec:*`` and ``chopamp_sg13g2:spec:*``.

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

The design review of the plan gained nine more findings, R12 to R20, from a
review of the adopted fixes and from feasibility probes of the core. Two of
them are restated here, R14 because the project has acted on it and R17
because the gm/ID tables carry it. R12, R13, R15, R16 and R18 to R20 are not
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
   * - R14
     - The project's copy of the locked limits lacked the stretch row
       ``ripple_unity_gain``.
     - The copy predated the row, so ``signoff run`` neither measured nor
       printed it.
     - none
     - The locked limits are copied again. They now hold
       ``ripple_unity_gain`` and ``gain_margin``.
     - ``signoff run``, whose lock check fails on a copy that differs from
       the lock and which prints both stretch rows as not measured until the
       ``dc`` and ``ac`` benches exist.
   * - R17
     - Current per µm depends on finger width, so a table at one finger
       width misstates another.
     - At the same total width and bias, pfet_01v8 (L = 1 µm, |VGS| = 1.2 V)
       passes 26.5 µA as one 20 µm finger and 48.2 µA as twenty 1 µm
       fingers. sg13_lv_nmos at VGS = 0.3 V passes 47.1 µA as one 20 µm
       finger and 20.5 µA as twenty. The full tables that ``make tables``
       built for this change show the same trend: at tt, L = 1 µm and
       VSB = 0, pfet_01v8 at |VGS| = 1.2 V and |VDS| = 0.9 V passes 2.41,
       1.82 and 1.57 µA/µm as 1, 2 and 4 µm fingers, and sg13_lv_nmos at
       VGS = 0.3 V and VDS = 0.6 V passes 1.03, 1.12 and 1.32 µA/µm.
     - serious
     - The tables hold the finger widths 1, 2 and 4 µm apart, and a lookup
       for a finger width that is not tabled is an error. Every device is to
       be sized as a tabled finger width times a finger count and drawn at
       that finger width.
     - Partly built. ``test_table_points_against_a_separate_operating_point``
       holds a grid point of each kit at 1 and 2 µm fingers against a
       separate ngspice operating point within 1%, and
       ``test_requests_just_off_the_table_fail`` rejects a finger width that is
       not tabled. The sizing and drawing at a tabled width stay open under
       ``unbuilt:sizer:chopamp:sky130A`` and
       ``unbuilt:sizer:chopamp:ihp-sg13g2``.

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

The rules of A1, A2, A5 and A6 are written into the reasons of the pending
rows of the sizer, ``bias_gm``, ``clock_gen`` and the offset model.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - id
     - finding
     - failing case
     - severity
     - fix proposed
     - test or run that would cover it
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
     - Not built yet. Carried by the sizer's current prediction and the
       ``bias_gm`` cell, with the resistor bench of R3 extended to
       res_high_po and to the pair, and a test of the sizer's drift against
       the card values. It stays open under
       ``unbuilt:sizer:chopamp:sky130A``, ``unbuilt:cell:sky130A:bias_gm``
       and ``unbuilt:crossings:sky130A``.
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
     - Not built yet. Carried by the sizer's predictions and by the ``chop``
       bench at both hot, low-passive crossings. It stays open under
       ``unbuilt:sizer:chopamp:sky130A``,
       ``unbuilt:sizer:chopamp:ihp-sg13g2``, ``unbuilt:crossings:sky130A``
       and ``unbuilt:crossings:ihp-sg13g2``.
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
     - Not built yet. Carried by the sizer's current prediction, with an
       ihp-sg13g2 counterpart of the resistor test of R3 that fails if
       ngspice stops applying the rppd coefficient. It stays open under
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
     - Not built yet. Carried by ``clock_gen`` and by the ``chop`` bench at
       the fast, hot crossing with high supply. It stays open under
       ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:sizer:chopamp:sky130A`` and ``unbuilt:crossings:sky130A``.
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
     - Not built yet. Carried by ``clock_gen``, with a bench of the cell
       alone that drops ``chop_en`` in each phase at 40% duty and asserts
       that ``ph1`` and ``ph2`` never overlap and that phase 1 follows every
       reset, and by the ``chop`` bench. It stays open under
       ``unbuilt:cell:sky130A:clock_gen``,
       ``unbuilt:cell:ihp-sg13g2:clock_gen``, ``chopamp_sky130:spec:*`` and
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
     - Not built yet. Carried by the offset model and the ``chop`` bench,
       with a project test that holds the peak-to-peak output of every
       Monte Carlo sample inside the sizer's window. It stays open under
       ``unbuilt:sizer:offset-model``, ``chopamp_sky130:spec:*`` and
       ``chopamp_sg13g2:spec:*``.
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
     - Not built yet. Carried by a test of the ``chop`` and ``dc`` benches
       on that stub. It stays open under ``chopamp_sky130:spec:*`` and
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

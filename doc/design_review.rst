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

Only two cells are drawn so far, ``input_pair`` and ``chopper_in`` on sky130A.
The sizer, the gm/ID tables, the mismatch fit, the benches, ``saa-size
verify``, the planted faults and the crossing runs are not built, so no row is
covered by a test yet. Each row names the part that will carry it and the rows
of the pending list, ``signoff/pending``, under which it stays open. Where the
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
     - Not built yet. Carried by the sizer's headroom report at every corner
       and crossing and by the crossing runs of the ``chop`` bench. It stays
       open under ``unbuilt:tables:sky130A``, ``unbuilt:tables:ihp-sg13g2``,
       ``unbuilt:sizer:chopamp:sky130A``, ``unbuilt:sizer:chopamp:ihp-sg13g2``,
       ``unbuilt:crossings:sky130A`` and ``unbuilt:crossings:ihp-sg13g2``.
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

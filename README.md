# saa-size

`saa-size` sizes `chopamp`, a chopper-stabilized, gain-boosted, PMOS-input folded-cascode op amp with its own constant-gm bias and clock generator, for least area on sky130A and ihp-sg13g2. It writes a SPICE netlist, a GDS and a LEF per cell, and each layout is judged by the machine's sign-off command.

This release sizes every device of the macro on sky130A from the gm/ID tables and writes the netlists of all eight cells. Two cells are drawn, the common-centroid input pair and the input chopper, at the sized values. The other six have footprint functions, which price the area that the sizer minimizes, and are drawn in a later release.

## Setting up and building

On a fresh machine with the tools below on PATH and `PDK_ROOT` set, the first command installs the project, builds the gm/ID tables of sky130A, sizes the amplifier with `saa-size chopamp spec/chopamp.toml --kit sky130A --objective area` and builds every netlist, GDS, LEF and generated bench from the sizing. The second runs the tests:

    make install chopamp
    make test

`make test` first builds, through its make prerequisites, what the tests read and is not built yet: the venv, the gm/ID tables and mismatch fits of both kits, the sizing with its views, and the sign-off run, which it repeats when the sizing is newer than the run's report.

`make install` makes a venv in `.venv` with the pinned packages of `requirements.txt` (gdstk, numpy, matplotlib and pytest, all from PyPI) and installs the project into it in editable mode, which puts the `saa-size` command in `.venv/bin`. It does so again only when `requirements.txt` or `pyproject.toml` is newer than that command.

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 with venv | the package and its tests |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and benches |
| Magic, netgen, KLayout | called by `signoff` |
| ngspice | called by `signoff`, the gm/ID tables, the mismatch fits and the kit probes |
| sky130A and ihp-sg13g2 under `PDK_ROOT` | rules, models and decks |

`signoff run signoff/chopamp_sky130.toml` (or `make signoff`) judges the cells and runs the benches. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows of `signoff/pending`, the list of what is not met or not built yet.

## The amplifier

The PMOS input pair drives the folded nodes, where its drain currents join the NMOS sinks. Each side then passes through an NMOS cascode and a PMOS cascode to the output, and the PMOS sources form a mirror whose gate is the left cascodes' drain. The right cascodes' drain is the output. Each of the four cascodes has its own common-source boost amp, which senses the cascode's source node and drives its gate, with a MIM capacitor on the boost amp's output. Three choppers carry the signal across the input pair, the sinks and the PMOS sources: `chopper_in` at the inputs, `chopper_fold` between the sinks and the NMOS cascodes, and `chopper_load` between the PMOS sources and the PMOS cascodes. `clock_gen` drives the input chopper with `ph1` and `ph2` and the two output choppers with the complements, so that the output choppers are made before broken (see Output choppers).

On sky130A the input pair, the tail and the PMOS sources are pfet_01v8, the sinks and NMOS cascodes nfet_01v8, and the PMOS cascodes, both boost inputs and the `chopper_load` switches LVT devices. The load node's window lies between the saturation of the sources and that of the diode-side PMOS cascode, whose drain is the sources' gate, and is the sources' VSG less both saturation voltages and the drop of the load switches. In the gm/ID tables, one 4 µm finger of pfet_01v8_lvt at L = 1 µm has a threshold of 0.15 V at ff and 125 °C and 0.67 V at ss and -40 °C. With pfet_01v8_lvt sources the window closed at ff, 125 °C and 1.62 V. An operating point of the sizing of commit d003409 there read the sources' VSG as 486 mV, their VDSAT as 297 mV and that of the diode-side cascode as 152 mV, against a load switch drop of 27 mV, and the `ac` bench lost 10 dB of gain. pfet_01v8 at the same L holds its threshold between 0.78 and 1.13 V over those points and the tabled finger widths, which leaves that window wide, and the sizer then meets the slow, cold crossing by the density of the sources and the NMOS boost input.

| cell | ports | contents |
|---|---|---|
| `chopamp` | `vdd vss inp inn out clk chop_en` | the top cell, with `clock_gen`, `bias_gm`, `chopper_in` and `folded_cascode` |
| `folded_cascode` | `gate_p gate_n out ph1 ph2 ph1_b ph2_b vbn vbp vdd vss` | tail, input pair, sinks, NMOS and PMOS cascodes, PMOS sources, four boost amps with their loads and capacitors, `chopper_fold` on `ph2_b` and `ph1_b`, `chopper_load` on `ph2` and `ph1` |
| `input_pair` | `inp inn drain_p drain_n tail vdd vss` | two pfet_01v8 devices in two mirrored ABBA rows with a dummy finger at each row end, in an n-well with an n-tap guard ring at `vdd` and a p-tap ring at `vss` |
| `chopper_in` | `inp inn outp outn ph1 ph2 vss` | four nfet_01v8 switches, `inp` to `outp` and `inn` to `outn` on `ph1`, `inp` to `outn` and `inn` to `outp` on `ph2` |
| `chopper_fold` | `inp inn outp outn ph1 ph2 vss` | four nfet_01v8 switches, wired as `chopper_in` |
| `chopper_load` | `inp inn outp outn ph1_b ph2_b vdd` | four pfet_01v8_lvt switches, closed while their inverted phase is low |
| `clock_gen` | `clk chop_en ph1 ph1_b ph2 ph2_b vdd vss` | a synchronizer of `chop_en`, a divider by two with `chop_en` as its synchronous reset, and a non-overlap generator |
| `bias_gm` | `vbn vbp vdd vss` | constant-gm bias with start-up, its resistor res_xhigh_po in series with res_high_po |

`vbn` is the gate of the NMOS sinks and `vbp` that of the PMOS tail. The NMOS boost loads are pfet_01v8 on `vbp` and the PMOS boost loads nfet_01v8 on `vbn`, so every current of the core is a mirror of the bias cell. The boost loads take an L of their own, and at its own L a load does not mirror a fixed share of its line over the corners, so the sizer reads each load's current from that corner's tables at the line's gate voltage. In `chopper_in`, `ph1` high closes the straight switches and `ph2` high the crossed ones. In the output choppers the straight switches are closed while `ph2` is low and the crossed ones while `ph1` is low, so both sets conduct through each gap between the phases. With `chop_en` low, the divider is reset on the next `clk` edges and every chopper holds phase 1.

`drain_p` is the drain of the input device whose gate is `inp`, and `drain_n` that of the device on `inn`. The input pair's first row is ABBA and its second row BAAB, so that both devices share one centroid. Both drawn cells are drawn so that a half turn about the cell center maps the layout onto itself with the two halves of the differential signal exchanged. `tests/test_symmetry.py` extracts both cells with `signoff extract` and fails where the wiring capacitance between two nets differs by more than 2% from that of their image, so the tests need the views built first.

### Output choppers

The output choppers carry the bias current of the sinks and of the PMOS sources, so they are made before broken. Broken before made, as they were first built, the sinks and sources lost their path in every gap between the phases. In the `chop` bench without mismatch on the previous sizing, the folded node then dipped from 0.36 V to 0.09 V and the mirror gate swung from 1.24 V to 0.32 V at each phase change, and the chopped offset read 2 370 µV at ff_hot_lowvdd_lowrc and 4 235 µV at ff_hot_highvdd_lowrc.

With ideal phase sources in place of `clock_gen`, the same bench at ff_hot_highvdd_lowrc read:

| gap between the phases | broken before made | made before broken |
|---|---|---|
| 2 ns | 4 360 µV | not run |
| 1 ns | 661 µV | 30 µV |
| 0.5 ns | 24 µV | not run |
| 0.3 ns | -11 µV | -26 µV |

With `clock_gen` itself, made before broken read 41 µV there. The gap of `clock_gen` is also the time for which both sets of output switches conduct. Its delay devices were shortened from L = 1.4 µm to 0.5 µm, which puts the gap at 0.62 ns at ff_cold, 0.88 ns at tt and 1.37 ns at ss_cold_lowvdd_highrc in the `clock` bench of `signoff run signoff/chopamp_sky130.toml`. With that short gap, the previous sizing read in the `chop` bench without mismatch:

| corner | made before broken | broken before made |
|---|---|---|
| tt | 0.5 µV | -8 µV |
| ff_hot_highvdd_lowrc | -24 µV | 60 µV |
| ff_hot_lowvdd_lowrc | -5 µV | 125 µV |
| ss_hot_lowvdd_lowrc | -5 µV | 33 µV |
| ss_hot | -4 µV | -11 µV |

The overlap carries more of the boost amps' offset to the output. Per volt of offset at a boost input, the chopped offset rises 1.2 times for the NMOS boost and 1.3 times for the PMOS boost with the short gap, and 1.8 to 1.9 times with the long one. The overlap term of the residual model covers this (see Offset model). Since the complements now overlap by design, the `clock` bench times the gap on `ph1` and `ph2` only.

## Sizing

`saa-size chopamp SPEC --kit KIT --objective area` (or `make chopamp`) reads the specification, sizes every device, prints the devices with their predicted figures, writes `build/KIT/chopamp/sizing.json` and then builds the views through make (`--no-make` writes the sizing alone). After `from saa_size import Kit, Spec, size_chopamp`, the call `size_chopamp(Spec.load(path), kit=Kit.SKY130, objective="area")` does the same in Python and returns the devices, the predicted figures and the area. The package also exports `build_tables`, `Tables`, `fit_mismatch` and `Mismatch`, and `tests/test_package.py` runs that call and holds its devices and area equal to the sizing that `make` wrote. The sizing code is written for both kits, and this release proves it on sky130A.

`spec/chopamp.toml` holds the load, the `clk` frequency, the source resistance of the benches, the feedback factor β, and for each kit the supply, the input common mode and the output level as a fraction of the supply. It also repeats the rows that the sizer predicts itself (gain, unity-gain frequency, phase margin, gain margin, supply current and area) with the margin by which each prediction must clear its row. `Spec.load` fails with a message that names any field that is missing, unknown, not a number or out of its range.

Every device is a tabled finger width times a finger count. The search runs over the finger width, L and gm/ID of each device group on the tt tables, and over the current of each boost amp. It starts from a middle choice of every group and then, group by group, takes the choice of least drawn area that keeps every predicted row, until a whole pass changes nothing. The tail current of each candidate is set so that the slowest predicted unity-gain frequency meets its row with margin. In the chopped sizing, choices that would need more than 64 fingers are not tried.

The L of the load cascodes, the tail, the sinks and the PMOS sources starts at twice the device minimum, or at the next tabled L above it. For the load cascodes this makes a cut to the minimum a real fault. The tail and the sinks are mirrored by the bias cell from diodes at another drain voltage, and at the minimum L that copy was off by half. A tail at L = 0.15 µm gave its mirror in the bias cell 1.5 times the diode's current. The sources take the same floor, which keeps their channel-length modulation, and so the mirror's gain error, low.

`saa_size/corners.py` generates the grid from the specification's ranges, tt and every combination of process (tt, ss, ff, sf, fs), temperature (-40 and 125 °C), supply (1.62 and 1.98 V) and passives (res and cap both low or both high), 41 corners. Two of them keep the names of the locked limits' corners, ss_hot and ff_cold, and the other 38 are the crossings, named like `sf_cold_lowvdd_lowrc`. Each candidate is judged at the three CI corners and at the five crossings that `[search]` of `spec/chopamp.toml` lists, with the tables of each corner's process and temperature. The sized design is then judged at all 38 crossings. The crossings where it misses a check are printed and kept in the sizing's figures as `crossings_missed`, beside the `crossings_held`:

| step | what is computed |
|---|---|
| headroom | the voltage of every node of the plan's operating-point table from the devices' gate voltages at their current densities, with the on-state drop of the `chopper_fold` and `chopper_load` switches, and the saturation margin of every device, VDS less the tabled VDSAT at the device's bias |
| loop | a small-signal network of the whole core (both sides, the mirror, the boost amps and their capacitors, the switches' on conductance and the 2 pF load) solved from 1 Hz to 10 GHz, which gives the gain, the unity-gain frequency, the phase margin and the gain margin |
| boost placement | f3, f5, f4 and f6 of each boost amp (Robust Analog VLSI Circuit Design, section 2.2.3), with the MIM capacitor chosen to put f4 at the geometric mean of β·f5 and f6 but never smaller than the gate capacitance of the cascode it drives, and β·f5 < f4 < f6 held |
| bias | the current of the constant-gm cell at the corner, once with the resistor drift of the kit's model cards and once with the drift that ngspice applies, which scales every current of the core, and the worse of the two is held against each row |
| supply current | core, bias cell and clock generator, the clock with its off current, held to 250 µA with margin at the CI corners and every crossing held |
| offset | the raw and the chopped offset at tt by the offset model below |
| area | the footprint of `chopamp` from the layout generator's footprint functions |

The floor on each boost amp's MIM capacitor answers a reading of the `ac` bench. In an earlier sizing the PMOS cascode's gate held most of the capacitance at its boost amp's output, the PMOS boost loop peaked, and the bench read a gain margin of 16.0 to 19.3 dB. With the pfet_01v8 sources in moderate inversion the mirror's diode loop, from the mirror node through a source, the load switches and the diode-side cascode back to the mirror node, now crosses over near the pole of the load node, and the gain peaks near 200 MHz. The sizer's small-signal network shows neither peaking, so it predicts far more gain margin than the bench reads. The gap is listed in `signoff/pending` as `miss:gain-margin-prediction`, and `doc/design_review.rst` gives the mirror capacitor that mends the peaking in a copy of the netlist and the attempt to size it.

A candidate whose saturation margin falls below the specification's margin at any CI corner or crossing held is rejected. The saturation voltage is the model's own VDSAT from the tables, because 2/(gm/ID) overstated it by up to a factor of two in strong inversion. The gain, unity-gain frequency and phase margin are held with their margins at every CI corner and crossing held, and the boost placement and the gain margin at the CI corners. Until a candidate meets every check, the search takes the choice whose largest miss is least, and then the one whose misses sum to least, since the windows at the crossings close from both sides and a sum lets one margin grow while another shrinks. After the search the bias cell is sized for the chosen sinks and tail, with finger counts of its two diodes chosen so that whole fingers of the sink and of the tail carry the core's own current per finger. The core's currents are then taken from its mirrors, and the design is judged again. Where that moves a margin below its row, the search repeats on the new bias cell. The sizer also prints the gain with the load cascodes cut to their minimum L, at the corner where gain binds, and the window of res_xhigh_po share that keeps the resistor's drift between -3.4% and +5.2%.

### Crossings held

The five crossings that the search holds are the slow, cold and the fast, hot crossings at low supply, the slow and the fast hot crossings at low passives, and the fast, cold crossing at high passives. They are the crossings where the sizings before the grid bound, and with them the search gives the same devices as before the grid. The sized design then misses the sizer's own margins at ten crossings, and the binding gain row at three in ngspice, which `signoff/pending` lists. At the cold, low-supply crossings the VSG of the pfet_01v8_lvt PMOS boost inputs, which sets the load node, leaves the PMOS cascodes no room, and no sizing found here holds them with the PMOS boost amps in regulation (`doc/design_review.rst`, B2).

`saa-size chopamp --hold-misses` goes on in rounds. Each round starts from the last sizing found and holds one crossing more, the one that this sizing misses by least, and a crossing that no search holds so is left out. It is not the default, because its sizing reads a gain margin of -16.2 dB at tt in ngspice, where the loop model predicts far more (`doc/design_review.rst`, B5). Its run took 5 min 16 s on one core.

### Speed

The search judges thousands of candidates, each at the three CI corners and the five crossings held, with either bias drift, so the sizer solves the operating points and loops of many corners at once:

| step | how |
|---|---|
| table lookups | `at_density_many` and `at_vgs_many` read a batch of corners and devices, each with its own point, finger width, L and biases, in a fixed few numpy calls, and every element equals the single lookup to the last bit |
| operating points | `operating_points` solves one array per node and device, with an element per (design, corner, drift) |
| loops | the networks of a batch are decomposed together, A = G⁻¹C = VΛV⁻¹, so that the response at the 301 frequencies costs one eigen-decomposition in place of 301 solves. The response is held against direct solves at 1 MHz and 100 MHz, and a network that misses them by more than 1e-3 is solved directly |
| tail currents | the tail current of every option of a group is iterated side by side, each option taking the steps that it takes alone |
| judgements | once a design is feasible, a candidate whose area cannot win is not judged, and the others are judged to their first miss, the supply current first. Before that, a candidate is judged only until its misses reach those of the nearest design so far |
| reuse | operating points, loops, boost placements, designs and areas are kept by design and corner for a pass of the search |

The decomposed response differs from the direct solve by about 1e-12 up to 1 MHz, 1e-9 at 100 MHz and up to 2e-4 at 10 GHz, where the terms of its sum cancel, so the predicted figures move by a few parts in a billion and the sizing keeps every device. `make bench-sizing` times the chopped and the raw-offset sizing on one core beside one ngspice transient of the `chop` bench at tt on the committed netlists, and prints both times, their ratio and the candidates per second. With the crossing grid `make bench-sizing` read 61.8 s for both sizings and 11.7 s for the transient on one core. `make profile-sizing` runs the same sizing under cProfile. Neither runs in CI, since a time is a figure of the machine. `doc/sizing_speed.md` gives the profile and the benchmark of the sizing before and after its solves were batched.

An unknown kit, an unknown objective, a malformed specification, missing tables, a table without a point that a corner needs or an infeasible specification is an error that names its reason, and no sizing is written then. A sizing that holds the CI corners and the crossings held but misses a check at another crossing is written, and `saa-size chopamp` prints each crossing and check that it misses.

### Offset model

`saa_size/offset.py` predicts the input-referred offset at tt. The raw offset follows Robust Analog VLSI Circuit Design, section 3.5. Its terms are the threshold and the β of the pair, the sink current and the source current, each 1σ of the drawn device from the mismatch fit and referred to the input through g_m1. The predicted σ is their root-sum-square, and their linear sum is printed as an upper bound only.

The residual offset with chopping on has the terms below. The random terms are combined as a root-sum-square, and the finite-gain term is the mean.

| term | model |
|---|---|
| bandwidth | 4·f_chop·τ·V_OS on the folded and the load node, with τ the node's time constant and V_OS the raw offset chopped there |
| charge injection | 2·f_chop·ΔQ·R_s, with ΔQ the channel charge difference of two input chopper switches |
| boost amps | the offset of each boost amp, its input and its load together, carried to the output unchopped, with a term for the overlap of the made-before-broken output choppers |
| divider skew | 2·f_chop·Δt·V_OS, with Δt the delay difference of the two phases' non-overlap chains |
| finite gain | the output level less the mirror node, over the gain, which is the mean |

The raw 3σ offset is bounded by the least of three limits. These are the 10 mV of the ripple row, the room of the output window, which is the least saturation margin of the output cascodes over the corners, and 2·r·f_chop/(π·f_u) at tt for the ramp of a slow servo, with r the room.

The sizer holds the residual's 3σ and mean to 500 µV/1.25 and the raw 3σ to its bound/1.25, with `offset_ratio = 1.25` in `spec/chopamp.toml`. The search leaves the offsets out until every other row holds and then holds them last. During the search it holds them 5% tighter, because the bias cell's whole diode fingers move the realized currents once the search ends. A limit at or below zero, as a negative window room gives, counts as a full miss that grows with the offset, so the search never favours a larger offset. `tests/test_offset.py` holds the terms, the bound and that weighting against hand calculations.

For the sized design the sizer prints:

| figure | prediction |
|---|---|
| raw σ | 2 352 µV, linear sum 3 928 µV |
| raw 3σ | 7 057 µV |
| raw bound | the output window at sf_cold_lowvdd_lowrc, closed at -22 224 µV since the PMOS cascode leaves saturation there, against 10 000 µV from the ripple row and 25 501 µV of servo ramp at tt. Over the corners that the search holds the ripple row binds |
| chopped 3σ | 340 µV |
| bandwidth term | 20.0 µV |
| charge injection term | 1.6 µV |
| boost amp term | 111.5 µV |
| divider skew term | 0.1 µV |
| finite-gain mean | 0.3 µV |

`make offsets` writes `doc/offset.md`, which sets these beside the sign-off run's Monte Carlo. `tests/test_offset_prediction.py` holds the unchopped σ, predicted 2 352 µV against 2 259 µV simulated (0.96), and the chopped 3σ, 340 µV against 253 µV (0.74), within a ratio of 1.4. It also holds the sizer's gap estimate at tt, 1.16 ns, against the 0.88 ns of the `clock` bench, since the gap is the output choppers' overlap in the model. `tests/test_offset_coefficients.py` puts a fixed offset in series with one gate in a copy of the sign-off run's nominal `chop` deck at tt and holds the chopped offset per volt within a ratio of 1.4:

| device | predicted | simulated |
|---|---|---|
| NMOS boost input | -0.0376 V/V | -0.0276 V/V |
| PMOS boost input | -0.0249 V/V | -0.0220 V/V |
| input pair, 20 mV | 7.1e-3 V/V | -7.6e-4 V/V |

The pair's coefficient is missed by a factor of nine, so the model lacks the mechanism that carries the pair's offset through the choppers. It is listed as `miss:pair-coefficient-prediction`.

### Raw-offset sizing

`saa-size chopamp` also sizes the same specification for raw offset alone, with the raw 3σ held to `raw_offset_uv`, 500 µV, and prints the areas of both sizings side by side. `--objective raw-offset` writes that sizing alone. Its search runs L up to 4 µm and up to 1 024 fingers, with the mismatch fit's fall with finger count carried past the fit's 64 fingers, and started from a chopped sizing it keeps that sizing's bias cell.

| sizing | area by the footprint functions | raw 3σ |
|---|---|---|
| chopped | 9 693 µm² | 7 057 µV |
| raw offset | 51 696 µm² | 4 371 µV |

The raw-offset sizing takes 5.33 times the area of the chopped one and still ends short of its 500 µV. This is listed as `miss:raw-offset-sizing`.

## gm/ID tables

`saa-size tables --kit KIT` (or `make tables` for both kits) sweeps every MOSFET of the kit in ngspice and writes one table per device to `build/tables/KIT/DEVICE.npz`, with a plot `DEVICE_tt.png` beside it. The tables are build output and are not committed. Both kits' models depend strongly on finger width, so each tabled finger width is held apart, and a lookup is made for one of them only.

| kit | devices | finger widths | L | VGS | VDS | VSB |
|---|---|---|---|---|---|---|
| sky130A | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | 1, 2, 4 µm | minimum, then 0.18 to 4 µm, 11 values (8 for pfet_01v8_lvt) | 0 to 1.98 V in 20 mV steps | 0.09 to 1.98 V in 90 mV steps | 0 to 0.8 V in 0.2 V steps |
| ihp-sg13g2 | sg13_lv_nmos, sg13_lv_pmos | 1, 2, 4 µm | minimum, then 0.18 to 4 µm, 11 values | 0 to 1.32 V in 15 mV steps | 0.06 to 1.32 V in 60 mV steps | 0 to 0.6 V in 0.15 V steps |

Voltages are magnitudes, so a PMOS is swept with its gate and drain below its source. A point is a process at one temperature. On sky130A every process is tabled at -40, 27 and 125 °C, 15 points that hold every corner of the grid. ihp-sg13g2 has no grid yet and keeps five:

| kit | points |
|---|---|
| sky130A | `tt`, `tt_cold`, `tt_hot`, and `ss_room`, `ss_cold`, `ss_hot` and the same for ff, sf and fs, where room is 27 °C, cold -40 °C and hot 125 °C |
| ihp-sg13g2 | `tt`, `ss_cold`, `ss_hot`, `ff_cold`, `ff_hot` |

One ngspice run covers one device at one point, with every finger width and length as its own instance, so that the models load once. The runs share the cores, one worker and one ngspice thread each. Each run keeps its deck and log in `build/tables/runs/KIT/GRID/DEVICE_POINT/`. A failed run is an error that names the device, the point and the log, and no table is written until every run of the build has passed.

| stored quantity | meaning |
|---|---|
| `id_w` | drain current per µm of finger width, A/µm |
| `gm_id` | gm/ID, 1/V |
| `gm_gds` | intrinsic gain gm/gds |
| `cgg_w` | gate capacitance with both overlaps per µm of finger width, F/µm |
| `vt` | threshold voltage magnitude from the model's operating point, V |
| `vdsat` | saturation voltage magnitude from the model's operating point (`vdsat` of BSIM4 on sky130A, `vdss` of PSP on ihp-sg13g2), V |

The currents, gm and gds are the model's own operating-point values, without the drop across the source and drain resistances. A table whose gm/ID passes 1/UT at the temperature of its point is rejected when it is built or loaded.

`Tables.load(Kit.SKY130).lookup(device, point, finger_width_um, l_um, gm_id, vds, vsb)` returns ID/W, gm/gds, cgg/W, VT, VDSAT and VGS at the given gm/ID. It interpolates linearly in VDS and VSB, linearly in log L between the two tabled lengths around L, and along each curve linearly in gm/ID, with ID/W taken in log. A curve is read from its greatest gm/ID up to the top of the VGS sweep, and the gm/ID is met at the highest VGS that reaches it. pfet_01v8 has a shoulder near its threshold where gm/ID rises again with VGS, and the highest crossing is the one on the strong-inversion side. A finger width that is not tabled, or an L, VDS, VSB or gm/ID outside the table, is an error.

A reduced table of every device, made by the same command on a small grid, is committed in `tests/cases/tables/` for the unit tests. `make cases` rebuilds it. `tests/test_tables.py` holds a grid point of each kit, at two finger widths, against a separate ngspice operating point of the same device within 1%, and the gate capacitance against the AC gate current of a single device within 3%. It also reads the full tables, which `make test` builds first.

## Mismatch fit

`saa-size fit-mismatch --kit KIT` runs a Monte Carlo of device pairs on the kit's mismatch models (`tt_mm` on sky130A, `mos_tt_mismatch` on ihp-sg13g2) for every MOSFET of the kit and writes the spread of each drawn shape to `tables/KIT/mismatch.toml`.

The sizer draws a device as a tabled finger width times a finger count, so the fit runs each device at every tabled finger width (1, 2 and 4 µm), at five L from the device minimum to 4 µm in equal ratios (`--lengths`), and at one finger and at 64 fingers, the most that the sizer draws. Each of these geometries holds 120 pairs (`--samples`) as separate instances, because each instance draws its own mismatch. One ngspice run holds all finger widths of one device, L and finger count. The set-up time of the sky130A cards grows as the square of the instance count, and a run of about 700 instances costs least per instance. Every run has a seed of its own, the first run `--seed` (1 by default) and each later run one more, so that a rebuild gives the same figures. The runs share the cores, one worker and one ngspice thread each, and the command prints how many runs are done of all.

Each run is at 27 °C with the drain at half the supply. A first operating point finds the mean threshold of each finger width, and its gate is then set 0.3 V above it, so that every device is in strong inversion. ΔVT is the difference of the models' own thresholds. The log current of each device is fitted by a cubic in its own threshold over all devices of its geometry, and what is left of each device's log current is its β, so that Δβ/β holds no part that follows the threshold.

### Reading the fit

`Mismatch.load(kit)` reads `tables/KIT/mismatch.toml`. `sigma_vt_v(device, finger_width_um=W, l_um=L, fingers=n)` gives σ(ΔVT) in volts of a pair of such devices, and `sigma_beta` with the same arguments gives σ(Δβ/β) as a fraction. Both read the stored geometries:

- Between two fitted L, σ²·L is interpolated linearly in log L, which is exact for a pure Pelgrom law.
- Across the finger count, the variance is taken as S²/n + C² through the readings at one finger and at 64 fingers, where C is the part that all fingers of one instance share.
- Where the 64-finger reading falls faster than one over √64, which only sampling noise does, C is set to zero and σ of one finger over √n is used, which lies above the reading. Where it does not fall at all, the larger reading is used at every count.

| argument or file | error |
|---|---|
| a finger width that is not tabled | names the width and the fitted widths |
| an L below the device minimum or above 4 µm | names L and the fitted range |
| a finger count that is not a whole number from 1 to 64 | names the count |
| a device that is not fitted | names the fitted devices |
| a missing file, or a field that is missing, unknown or of the wrong type | names the file and the field |
| a file of another kit, format or model section, or with a geometry missing or twice | names the file and what differs |

### Committed fits

The file also holds the Pelgrom coefficients, σ(ΔVT) = A_VT/√(WL) and σ(Δβ/β) = A_β/√(WL), fitted over the one-finger geometries. The fit weights each geometry's σ by its sampling variance at the fitted value, which makes A the mean of the geometries' own σ·√(WL). The 95% interval uses Student's t and the larger of the sampling error and the scatter of the geometries about the fit, and the residual is the RMS of that scatter. A coefficient whose interval reaches zero is written as near zero with the interval's upper end as its bound. The coefficients summarize each device, and the sizer reads the geometries.

The committed fits were written by `make update-fits`, which runs `make fits` (5 lengths, 120 pairs, seed 1) and copies its output over `tables/KIT/mismatch.toml`:

| kit | device | A_VT (mV·µm) | residual | A_β (%·µm) | residual |
|---|---|---|---|---|---|
| sky130A | nfet_01v8 | 6.47 (5.60 to 7.33) | 1.51 | near zero, below 0.00013 | 0.00014 |
| sky130A | pfet_01v8 | 8.22 (7.93 to 8.52) | 0.46 | near zero, below 0.00007 | 0.00007 |
| sky130A | nfet_01v8_lvt | 7.79 (7.49 to 8.10) | 0.53 | near zero, below 0.00009 | 0.00008 |
| sky130A | pfet_01v8_lvt | 15.1 (14.6 to 15.7) | 0.90 | 0.00008 (0.000001 to 0.00016) | 0.00014 |
| ihp-sg13g2 | sg13_lv_nmos | 5.62 (5.41 to 5.83) | 0.36 | 0.916 (0.830 to 1.002) | 0.150 |
| ihp-sg13g2 | sg13_lv_pmos | 3.09 (2.98 to 3.20) | 0.19 | 1.07 (0.74 to 1.40) | 0.58 |

The sky130A cards vary the threshold alone, so A_β there is numerical noise of the cubic. The nfet_01v8 card also scales its threshold spread by factors in 1/L, 1/W and 1/(WL) of one finger, which is why its residual is large and why a single coefficient does not serve the sizer. On sky130A the spread falls as one over the root of the finger count. Over the 60 one-finger geometries, σ of one finger over eight times σ of 64 fingers has a mean of 1.003 and runs from 0.79 to 1.17. The ihp-sg13g2 cards draw W and L once per instance, so all fingers of an instance with `m=` share that part of the spread. At the minimum L the threshold spread of one finger is only 2.4 to 4.7 times that of 64 fingers, against 7.8 to 9.0 at 4 µm, and the β spread falls by a factor of only 1.1 to 4.3 at these two L. The model follows the netlist line that the project writes, one instance with `m=` per device.

### Checks of the fit

`make fits` writes `build/mismatch/KIT/mismatch.toml`, and a test holds each equal to the committed file. `tests/test_mismatch.py` holds every nfet_01v8 geometry within 20% of the card's own formula, and runs drawn devices at an L and a finger count that no fit run uses, each in a deck of its own with a seed of its own and 200 pairs, against the model:

| kit | device | finger width | L | fingers | own Monte Carlo | model |
|---|---|---|---|---|---|---|
| sky130A | nfet_01v8 | 2 µm | 0.5 µm | 8 | 2.147 mV | 2.204 mV |
| ihp-sg13g2 | sg13_lv_pmos | 1 µm | 1 µm | 4 | 1.536 mV | 1.613 mV |
| ihp-sg13g2 | sg13_lv_nmos | 1 µm | 0.2 µm | 8 | 4.922 mV | 4.705 mV |

Each must hold within 15%. For the short sg13_lv_nmos device the shared part matters, since one finger's σ over √8 gives 4.389 mV. The test also runs one one-finger geometry of pfet_01v8 and of sg13_lv_nmos again and holds its σ(ΔVT) within 15% of the stored figure and of the card's own figure (√2 times 5.856 mV·µm and 3.9 mV·µm). Its σ(Δβ/β), taken there from each device's gm/ID across the threshold difference, must be within 15% of the stored figure on ihp-sg13g2. It reads 0.476% against the stored 0.562%, 15.4% low, and is listed as `miss:mismatch-beta-second-simulation`. On sky130A, what remains of it once its part that follows ΔVT is fitted out must stay below 0.01%.

With two workers (`--jobs 2`), the fit took 237 s for sky130A (40 runs) and 24 s for ihp-sg13g2 (20 runs), 261 s for both.

## Sized design

`make chopamp` on this machine tried 6 204 candidates in the chopped search, judged 4 433 of them, and wrote the sizing that the committed netlists name in their first lines. Its core devices are:

| group | device | finger width | fingers | L |
|---|---|---|---|---|
| pair | pfet_01v8 | 2 µm | 36 | 0.7 µm |
| tail | pfet_01v8 | 1 µm | 23 | 0.5 µm |
| sink | nfet_01v8 | 2 µm | 12 | 2 µm |
| source | pfet_01v8 | 2 µm | 36 | 0.35 µm |
| ncasc | nfet_01v8 | 1 µm | 16 | 0.35 µm |
| pcasc | pfet_01v8_lvt | 1 µm | 45 | 0.7 µm |
| nboost_load | pfet_01v8 | 1 µm | 5 | 1.4 µm |
| nboost | nfet_01v8_lvt | 4 µm | 8 | 1.4 µm |
| pboost_load | nfet_01v8 | 1 µm | 2 | 2 µm |
| pboost | pfet_01v8_lvt | 2 µm | 14 | 1.4 µm |
| switch_fold | nfet_01v8 | 2 µm | 1 | 0.15 µm |
| switch_load | pfet_01v8_lvt | 2 µm | 1 | 0.35 µm |

The sizer predicts 127.2 µA for the macro at tt, with the bias cell and the clock generator, and at worst 240.7 µA at ss_hot_highvdd_lowrc with the card drift. The footprint functions give 9 693 µm² for the whole macro, against 7 533 µm² for the previous sizing. The offset predictions are given under Offset model. The sized design misses the sizer's own margins at ten of the 38 crossings, which `saa-size chopamp` prints and `signoff/pending` lists.

`signoff run signoff/chopamp_sky130.toml` holds the three corners of the specification and six crossings where a row's margin is least, chosen from `doc/crossings.md` and the `chop` runs. On the schematic netlists it ends in SIGNOFF OPEN. The gain row misses at two of the crossings. `offset_chopped` fails at fs_hot_lowvdd_lowrc with mismatch, and it is judged by Monte Carlo only where a run draws samples, at tt in the locked row and at fs_hot_lowvdd_lowrc in the project's row `offset_chopped_fs_hot`. Every other binding row is met at all nine corners. Its figures are:

| row | kind | limit | figure |
|---|---|---|---|
| `gain` | binding | ≥ 75 dB | 61.5 dB at sf_cold_lowvdd_lowrc and 68.7 dB at ss_cold_lowvdd_lowrc, missed, to 99.3 dB |
| `ugb` | binding | ≥ 20 MHz | 22.07 MHz at ff_cold_lowvdd_highrc to 37.4 MHz |
| `phase_margin` | binding | ≥ 60° | 73.4° at fs_hot_lowvdd_lowrc to 80.7° |
| `offset_chopped` | binding | 3σ within ±500 µV | 30 samples at tt, -271 to +235 µV, and the row fails at fs_hot_lowvdd_lowrc, see `offset_chopped_fs_hot` |
| `offset_chopped_fs_hot` | project | 3σ within ±500 µV | 30 samples at fs_hot_lowvdd_lowrc, -2 215 to +1 802 µV, missed |
| `offset_chopped_nominal` | binding | within ±500 µV | -12.0 to +124.0 µV over the nine corners, the greatest at sf_cold_lowvdd_lowrc |
| `supply_current` | binding | ≤ 250 µA | 74.3 µA at ff_cold_lowvdd_highrc to 222.8 µA at ss_hot_highvdd_lowrc, 123.4 µA at tt |
| `startup` | binding | ≥ 50 µA | 74.3 to 222.8 µA |
| `clock_gap` | project | ≥ 0.5 ns | 0.621 ns at ff_cold to 1.37 ns |
| `clock_duty` | project | 49 to 51% | 50.04 to 50.08% |
| `psrr` | stretch | ≥ 60 dB | 60.9 dB at sf_cold_lowvdd_lowrc to 99.3 dB, met |
| `offset_unchopped` | stretch | σ printed | 2 259 µV |
| `ripple_unity_gain` | stretch | 3σ within ±10 000 µV | -7 333 to +6 221 µV, met |
| `gain_margin` | stretch | ≥ 10 dB | 4.9 dB at ff_cold to 11.9 dB, missed at five of the nine corners |
| `bias_spread` | stretch | within ±15% | -37.9% to +80.8%, missed |

The rows of the `chop` and `startup` benches were also run at all 41 corners, by `signoff sim build/crossings/chopamp_sky130.toml chop startup --schematic --samples 0` at commit 3f35f5d. `offset_chopped_nominal` read -30.2 to +124.0 µV, `supply_current` 74.3 to 222.8 µA and `startup` 74.3 µA at least, each at its worst at one of the six crossings of the sign-off run.

The area row is not judged, because `chopamp` is not laid out yet. The gain misses where the load node has no room left (see Crossings), and is listed as `miss:gain-cold-low-supply`. Two stretch rows are missed. The sizer's network misses the peaking of the boost loops and of the mirror's diode loop, so it predicts far more gain margin than the bench reads, which is listed as `miss:gain-margin-prediction`. The bias spread follows the 1/(µR²) of the constant-gm cell, and `doc/crossings.md` gives it at every corner of the grid.

The miss of `offset_chopped_fs_hot` is listed as `miss:chopped-offset-hot-crossings`. At fs_hot_lowvdd_lowrc the PMOS boost inputs hold the load nodes at 1.41 V on the 1.62 V supply, and after the 0.11 V drop of the `chopper_load` switches the PMOS sources keep 0.10 V of VSD, below their VDSAT of 0.12 V. At the operating point of the `nodes` bench their output conductance is 139 µS there, against 6.6 µS at tt, and it turns the offset of each PMOS boost amp into a current difference that reaches the output unchopped. A fixed 10 mV in series with one PMOS boost input, in a copy of the nominal `chop` deck, moves the chopped offset by 0.214 V/V there. The residual model takes its coefficients at tt, so the sizer does not see this. The other seven corners of the sign-off run, each run alone by `signoff sim signoff/chopamp_sky130.toml chop --schematic --corner CORNER --samples 30` with the seeds 1 to 30 of the sign-off run, hold the limit:

| corner | mean - 3σ | mean + 3σ |
|---|---|---|
| ss_hot | -396 µV | +344 µV |
| ff_cold | -239 µV | +208 µV |
| sf_cold_lowvdd_lowrc | -296 µV | +493 µV |
| ff_cold_lowvdd_highrc | -297 µV | +265 µV |
| ss_hot_highvdd_lowrc | -406 µV | +351 µV |
| ss_cold_lowvdd_lowrc | -285 µV | +347 µV |
| ss_cold_lowvdd_highrc | -302 µV | +287 µV |

`tests/test_prediction.py` holds the typical gain within 3 dB, the unity-gain frequency and supply current within a ratio of 1.4, the phase margin within 10°, the core's node voltages within 30 mV and the switch drops within a ratio of 1.4 of the `ac`, `chop` and `nodes` benches. At ff_hot_lowvdd_lowrc it holds the load and folded nodes within 30 mV of the `nodes` bench, and the predicted VDSAT of the sources, the diode-side PMOS cascode and the sinks within 15% of ngspice's at the same operating point. At the mixed crossing sf_cold_lowvdd_highrc it holds the predicted gain within 3 dB of the `ac` bench and the PMOS cascode's saturation margin within 30 mV of its VSD less its VDSAT in ngspice.

The `chop` bench without mismatch in the same run reads, at each corner:

| corner | `offset_uv` | `idd_ua` | `ripple_mv` | `window_mv` |
|---|---|---|---|---|
| tt | 2.3 | 123.4 | 1.30 | 272 |
| ss_hot | 0.5 | 129.8 | 0.86 | 232 |
| ff_cold | 2.7 | 126.2 | 1.76 | 337 |
| sf_cold_lowvdd_lowrc | 124.0 | 114.3 | 2.76 | 13 |
| ff_cold_lowvdd_highrc | 7.5 | 74.3 | 0.97 | 213 |
| fs_hot_lowvdd_lowrc | -12.0 | 193.4 | 2.07 | 290 |
| ss_hot_highvdd_lowrc | -3.2 | 222.8 | 1.65 | 325 |
| ss_cold_lowvdd_lowrc | 53.2 | 124.6 | 1.98 | 24 |
| ss_cold_lowvdd_highrc | 14.2 | 81.7 | 1.21 | 63 |

The 30 Monte Carlo samples at tt keep `window_mv` between 253 and 290 mV, and those at fs_hot_lowvdd_lowrc between 277 and 301 mV. The `startup` bench reads the same supply current as `chop` at every corner.

## Benches

Every bench is a plain ngspice deck in `benches/sky130A/` that instantiates `chopamp`, feeds it from `{vdd}` and prints its figures as `name = number`. Benches may hold ideal sources and elements, the cells may not. `signoff sim signoff/chopamp_sky130.toml BENCH --schematic --corner tt` runs one bench.

| bench | set-up | figures |
|---|---|---|
| `ac` | `chop_en` and `clk` low, `inp` at 0.2 V with AC 1, the output fed back to `inn` through an ideal level shift of the output level minus the input common mode and an RC of 1 GΩ and 1 F, 2 pF on `out` | `gain_db`, `ugb_mhz`, `pm_deg`, `gm_db`, `vout_v` |
| `psrr` | the `ac` set-up, with the AC source on the supply for a second run | `psrr_db` at 1 kHz |
| `dc` | a source holds `src_p` at 0.2 V and a servo clamped to the rails drives `src_n` until the output sits at its level, each through 5 kΩ, operating point only | `offset_uv`, V(src_p) - V(src_n), and `pin_offset_uv`, V(inp) - V(inn) |
| `bias` | operating point, the bias resistor's current read through a bench copy of the resistor pair, generated from the sizing | `ibias_dev_pct` against the sizing's design current |
| `clock` | `clock_gen` alone at 40% and 60% `clk` duty, `chop_en` dropped once in each phase and swept across the phase-2 edge | `overlap_ns`, the least gap between `ph1` and `ph2`, and `duty_pct` |
| `chop` | `clk` at 8 MHz with 40% duty, `chop_en` raised at 300 ns, a source holding `src_p` at 0.2 V and a unity follower of the output, shifted down by the output level minus 0.2 V and clamped to the rails, driving `src_n`, each through 5 kΩ, 2.5 µs in steps of at most 0.1 ns | over the last 2 µs: `offset_uv`, `pin_offset_uv`, `idd_ua` and `ripple_mv`; from the release on: `low_room_mv`, `high_room_mv` and `window_mv` |
| `startup` | the supply ramped from 0 V over 10 µs with `clk` following it, `chop_en` raised at 10 µs, 15 µs in all, with the source, servo and step of `chop` | `idd_ua` over the last 2 µs |
| `nodes` | the `ac` operating point | the core's node voltages |

With `clk` held, the slave latches of `clock_gen` have no defined DC state, and ngspice can settle them at a metastable point that leaves every chopper open. The `ac`, `psrr`, `dc` and `nodes` benches therefore tie `xdut.xclock.div_s` to `vdd` and `xdut.xclock.sync_s` to `vss` through 1 kΩ, which selects the state that `clk` edges with `chop_en` low reach, and the first three check that `ph1` is high and `ph2` low before they read any figure.

The `chop` and `startup` benches have no such ties, since the ties would fight the divider once it runs. The `clk` edges ahead of the release of `chop_en` reset the divider from whatever state the operating point gives it, and `chop` checks that `ph1` is high and `ph2` low just before the release and that `ph2` rises after it.

`signoff run` runs only the benches that a row uses, at the three corners of the specification and at the six crossings that `signoff/chopamp_sky130.toml` adds as corners of its own. The project adds two rows of its own on the `clock` bench, `clock_gap` (least gap of at least 0.5 ns) and `clock_duty` (49 to 51%). The gap is timed between `ph1` and `ph2` only, because the complements drive the output choppers, which are made before broken. In `signoff run signoff/chopamp_sky130.toml` the gap reads 0.621 ns at ff_cold, 0.88 ns at tt and 1.37 ns at ss_cold_lowvdd_highrc, and the duty 50.04 to 50.08% over the eight corners. A third row of the project, `offset_chopped_fs_hot`, runs `chop` with 30 mismatch samples at fs_hot_lowvdd_lowrc against the limit of `offset_chopped`. The `nodes` bench and a run of `chop` without mismatch go through `signoff sim` in the tests.

### Chop bench

The servo of `chop` follows the output with a gain of one, so the loop crosses over at the amplifier's own unity-gain frequency, 23.75 to 35.3 MHz over the corners in the sign-off run. A loop of the wrong sign ends railed with an offset of about 200 mV. `offset_uv` is read at the source-side ends of the two 5 kΩ resistors and so counts the drop of any input current across them, while `pin_offset_uv` is read at the pins. `tests/test_input_current.py` runs `dc` and `chop` on the ideal stub `tests/cases/stub_chopamp.spice`, which draws 1 µA from `inp` to `inn`, and holds the difference of the two readings to 10 mV within 2%.

The two rooms are the least drain-source voltages of the output cascodes, V(out) - V(xdut.xcore.fold_r) for `ncasc_r` and V(xdut.xcore.load_r) - V(out) for `pcasc_r`, from the release of `chop_en` to the end. The post script `benches/sky130A/window.py` subtracts from each the VDSAT that the sizer predicts for that cascode at the corner with the drift that ngspice applies, since the bench runs under that drift, and prints the smaller result as `window_mv`. The rooms are the least over time, so the switching glitches at the load node set them. This is the stricter reading, and it is kept. The script reads the inner nodes only, never a device's own parameters, because the extracted netlists number their devices anew. `tests/test_window.py` holds `window_mv` positive in each of the 30 Monte Carlo samples of the sign-off run at tt.

After the release the offset settles to within 1 µV in 200 ns, in mismatch samples and at the slow and fast corners alike, so the run ends at 2.5 µs. The largest time step is the parameter `max_step`, 0.1 ns by default, well below the least gap between the phases, 0.62 ns at ff_cold, and `signoff sim ... --at max_step=0.05n` changes it. `tests/test_chop_step.py` copies the sign-off run's deck of sample 1, runs it at 0.1 ns and at 0.05 ns and holds the two offsets within 10% or 30 µV, whichever is larger. It reads -9.0 µV at 0.1 ns and -9.9 µV at 0.05 ns.

## Crossings

`make crossings` runs the shortest benches of each block, `ac` and `nodes` of `chopamp`, `bias` of `bias_gm` and `clock` of `clock_gen`, once at each of the 41 corners of the grid of `saa_size/corners.py`, on the schematic netlists and through one `signoff sim` call. The configuration that it runs, `build/crossings/chopamp_sky130.toml`, is generated on each run. It includes `signoff/chopamp_sky130.toml` and adds the corners of the grid that the included files lack, and a corner that those files define otherwise than `saa_size/corners.py` stops the run. The run took about 3 minutes on 8 cores.

It writes `doc/crossings.md` with the grid, the limits of the rows that read these benches, the value of least margin of each row with its corner, every figure at every corner, and the command, date and commit of the run. It is not part of CI. A bench line, corner or figure that is missing or cannot be read, a verdict or exit code of `signoff sim` that disagrees with the figures, a failed simulation or a time-out stops it with an error, and no page is written. Since the target builds the views first, `make crossings` alone reruns it on a new sizing.

## Views

| view | path | committed |
|---|---|---|
| sizing | `build/KIT/chopamp/sizing.json`, written by `saa-size chopamp` | no |
| SPICE netlist of each cell | `cells/sky130A/CELL.spice`, generated from the sizing by `python -m saa_size.build netlist` | yes |
| bias bench | `benches/sky130A/bias.spice`, generated from the sizing by `python -m saa_size.bias` | yes |
| GDS | `build/sky130A/gds/CELL.gds`, for the drawn cells | no |
| LEF | `cells/sky130A/CELL.lef`, built as `build/sky130A/lef/CELL.lef` | yes, `make views` copies the built one, and `signoff run` holds them equal |
| gm/ID table and its plot | `build/tables/KIT/DEVICE.npz`, `build/tables/KIT/DEVICE_tt.png` | no |
| mismatch fit | `tables/KIT/mismatch.toml`, built as `build/mismatch/KIT/mismatch.toml` | yes, `make update-fits` copies the built one |

## Kit probes

`benches/sky130A/res_temperature.spice` runs res_xhigh_po and res_high_po at -40, 27 and 125 °C. ngspice leaves out the temperature coefficient of the res_xhigh_po body and applies that of res_high_po, and `tests/test_kit_probes.py` fails if either ever changes, because the sizer's own current prediction takes both drifts.

## Continuous integration

`bash .ci/run` makes a fresh venv, builds the gm/ID tables of both kits with `make tables` and fits both kits' mismatch with `make fits`. It then runs `make chopamp`, which sizes the amplifier and builds every view, and fails when a committed netlist or generated bench differs from the one just built. Last it runs `signoff run signoff/chopamp_sky130.toml` and then `make test`, which reads that run's `chop` samples, prints each bench run's wall time and prints `signoff/pending`. It logs the wall time of each step, and the tables step logs each kit's run count and time.

`make tables`, `make fits` and `signoff run` take as many workers as the cores that the process may run on, so a run held to fewer cores takes fewer workers. `.ci/run` on a clean clone of commit 6d5d5cc with an empty HOME, held to two cores with `taskset -c 0,1`, passed in about 23 minutes:

| step | wall time |
|---|---|
| install | 12 s |
| tables | 210 s, of which sky130A 182 s (60 runs) and ihp-sg13g2 27 s (10 runs) |
| fits | 182 s |
| chopamp | 73 s |
| signoff | 629 s |
| tests | 249 s |

In the same run the benches of `signoff run` at its nine corners took:

| bench | runs | wall time of all runs | longest run |
|---|---|---|---|
| `chop` | 39 | 499.6 s | 14.4 s |
| `startup` | 9 | 598.7 s | 70.5 s |
| `clock` | 9 | 94.7 s | 13.3 s |

## Documents

`doc/design_review.rst` holds the review table of the design, with the test or run that covers each finding. `doc/offset.md` sets the offset predictions beside the sign-off run's Monte Carlo, and `doc/crossings.md` gives the `ac`, `nodes`, `bias` and `clock` figures at every corner of the grid.

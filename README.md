# saa-size

`saa-size` sizes `chopamp`, a chopper-stabilized, gain-boosted, PMOS-input folded-cascode op amp with its own constant-gm bias and clock generator, for least area on sky130A and ihp-sg13g2. It writes a SPICE netlist, a GDS and a LEF per cell, and each layout is judged by the machine's sign-off command.

This release draws the first two cells of the macro on sky130A, the common-centroid input pair and the input chopper, at provisional sizes. It builds the gm/ID tables of both kits and fits their mismatch coefficients, which the sizer will read. The sizer and the other cells follow.

## Setting up and building

On a fresh machine with the tools below on PATH and `PDK_ROOT` set, these two commands install the project, build every netlist, GDS and LEF, the gm/ID tables and the mismatch fits, and run the tests:

    make install all tables fits
    make test

`make install` makes a venv in `.venv` with the pinned packages of `requirements.txt` (gdstk, numpy, matplotlib and pytest, all from PyPI) and installs the project into it in editable mode, which puts the `saa-size` command in `.venv/bin`.

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 with venv | the package and its tests |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and benches |
| Magic, netgen, KLayout | called by `signoff` |
| ngspice | called by `signoff`, the gm/ID tables, the mismatch fits and the kit probes |
| sky130A and ihp-sg13g2 under `PDK_ROOT` | rules, models and decks |

`signoff run signoff/chopamp_sky130.toml` (or `make signoff`) judges the drawn cells. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows of `signoff/pending`, the list of what is not met or not built yet.

## Cells

| cell | ports | contents |
|---|---|---|
| `input_pair` | `inp inn drain_p drain_n tail vdd vss` | two pfet_01v8 devices in two mirrored ABBA rows with a dummy finger at each row end, in an n-well with an n-tap guard ring at `vdd` and a p-tap ring at `vss` |
| `chopper_in` | `inp inn outp outn ph1 ph2 vss` | four nfet_01v8 switches, `inp` to `outp` and `inn` to `outn` on `ph1`, `inp` to `outn` and `inn` to `outp` on `ph2`, in an `inp` row and an `inn` row, with a p-tap ring at `vss` |

`drain_p` is the drain of the device whose gate is `inp`, and `drain_n` that of the device on `inn`. The input pair's first row is ABBA and its second row BAAB, so that both devices share one centroid. The dummies are held off with their gates at `vdd`, and each dummy's outer diffusion is tied to the drain beside it.

Both cells are drawn so that a half turn about the cell center maps the layout onto itself with the two halves of the differential signal exchanged. The wiring of each half therefore matches that of the other. `tests/test_symmetry.py` extracts both cells with `signoff extract` and fails where the wiring capacitance between two nets differs by more than 2% from that of their image, so the tests need the views built first.

The sizes are provisional and kept in `saa_size/provisional.py` until the sizer writes them. Each generated netlist says so in its second line.

## gm/ID tables

`saa-size tables --kit KIT` (or `make tables` for both kits) sweeps every MOSFET of the kit in ngspice and writes one table per device to `build/tables/KIT/DEVICE.npz`, with a plot `DEVICE_tt.png` beside it. The tables are build output and are not committed. Both kits' models depend strongly on finger width, so each tabled finger width is held apart, and a lookup is made for one of them only.

| kit | devices | finger widths | L | VGS | VDS | VSB |
|---|---|---|---|---|---|---|
| sky130A | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | 1, 2, 4 µm | minimum, then 0.18 to 4 µm, 11 values (8 for pfet_01v8_lvt) | 0 to 1.98 V in 20 mV steps | 0.09 to 1.98 V in 90 mV steps | 0 to 0.8 V in 0.2 V steps |
| ihp-sg13g2 | sg13_lv_nmos, sg13_lv_pmos | 1, 2, 4 µm | minimum, then 0.18 to 4 µm, 11 values | 0 to 1.32 V in 15 mV steps | 0.06 to 1.32 V in 60 mV steps | 0 to 0.6 V in 0.15 V steps |

Voltages are magnitudes, so a PMOS is swept with its gate and drain below its source. Every device is tabled at five process and temperature points, which cover the locked corners and the crossings:

| point | process | temperature |
|---|---|---|
| `tt` | tt | 27 °C |
| `ss_cold`, `ss_hot` | ss | -40 °C, 125 °C |
| `ff_cold`, `ff_hot` | ff | -40 °C, 125 °C |

One ngspice run covers one device at one point, with every finger width and length as its own instance, so that the models load once. The runs share the cores, one worker and one ngspice thread each. Each run keeps its deck and log in `build/tables/runs/KIT/GRID/DEVICE_POINT/`. A failed run is an error that names the device, the point and the log, and no table is written until every run of the build has passed.

| stored quantity | meaning |
|---|---|
| `id_w` | drain current per µm of finger width, A/µm |
| `gm_id` | gm/ID, 1/V |
| `gm_gds` | intrinsic gain gm/gds |
| `cgg_w` | gate capacitance with both overlaps per µm of finger width, F/µm |
| `vt` | threshold voltage magnitude from the model's operating point, V |

The currents, gm and gds are the model's own operating-point values, without the drop across the source and drain resistances. A table whose gm/ID passes 1/UT at the temperature of its point is rejected when it is built or loaded.

`Tables.load(Kit.SKY130).lookup(device, point, finger_width_um, l_um, gm_id, vds, vsb)` returns ID/W, gm/gds, cgg/W, VT and VGS at the given gm/ID. It interpolates linearly in VDS and VSB, linearly in log L between the two tabled lengths around L, and along each curve linearly in gm/ID, with ID/W taken in log. A curve is read from its greatest gm/ID up to the top of the VGS sweep, and the gm/ID is met at the highest VGS that reaches it. pfet_01v8 has a shoulder near its threshold where gm/ID rises again with VGS, and the highest crossing is the one on the strong-inversion side. A finger width that is not tabled, or an L, VDS, VSB or gm/ID outside the table, is an error.

A reduced table of every device, made by the same command on a small grid, is committed in `tests/cases/tables/` for the unit tests. `make cases` rebuilds it. `tests/test_tables.py` holds a grid point of each kit, at two finger widths, against a separate ngspice operating point of the same device within 1%, and the gate capacitance against the AC gate current of a single device within 3%. It also reads the full tables, so `make tables` must run before `make test`.

## Mismatch fit

`saa-size fit-mismatch --kit KIT --pairs N` runs a Monte Carlo of device pairs on the kit's mismatch models (`tt_mm` on sky130A, `mos_tt_mismatch` on ihp-sg13g2) and fits the Pelgrom coefficients of every MOSFET of the kit:

σ(ΔVT) = A_VT/√(WL) and σ(Δβ/β) = A_β/√(WL)

Each device is run at N pair geometries, with W from 0.5 to 5 µm and L from the device minimum to 4 µm, both in equal ratios, so that W·L runs from near the minimum to 20 µm². One ngspice run holds all the pairs of one geometry, 200 by default (`--samples`), as separate instances, because each instance draws its own mismatch. Every run has a seed of its own, the first run `--seed` (1 by default) and each later run one more, so that the geometries are independent samples and a rebuild gives the same figures. The runs share the cores, one worker and one ngspice thread each, and the command prints how many pairs are done of all.

Each run is at 27 °C with the drain at half the supply. A first operating point finds the mean threshold, and the gate is then set 0.3 V above it, so that every device is in strong inversion. ΔVT is the difference of the models' own thresholds. The log current of each device is fitted by a cubic in its own threshold over all devices of the run, and what is left of each device's log current is its β, so that Δβ/β holds no part that follows the threshold.

The fit weights each geometry's σ by its sampling variance at the fitted value, which makes A the mean of the geometries' own σ·√(WL). The 95% interval uses Student's t with N - 1 degrees of freedom and the larger of the sampling error and the scatter of the geometries about the fit. The residual is the RMS of that scatter. A coefficient whose interval reaches zero is written as near zero with the interval's upper end as its bound, and the sizer uses that bound. N below 3 is an error.

`Mismatch.load(kit)` reads `tables/KIT/mismatch.toml`, and its `sigma_vt_v(device, w_um, l_um)` and `sigma_beta(device, w_um, l_um)` give the pair's σ(ΔVT) in volts and σ(Δβ/β) as a fraction. A missing file, a field that is missing, unknown or of the wrong type, and a fit of another kit are errors that name the file and the field.

The committed fits were written by `make update-fits`, which runs `make fits` (N = 8, 200 samples, seed 1) and copies its output over `tables/KIT/mismatch.toml`:

| kit | device | A_VT (mV·µm) | residual | A_β (%·µm) | residual |
|---|---|---|---|---|---|
| sky130A | nfet_01v8 | 7.72 (4.44 to 11.0) | 3.67 | near zero, below 0.0038 | 0.0029 |
| sky130A | pfet_01v8 | 8.49 (8.13 to 8.85) | 0.31 | near zero, below 0.0002 | 0.0001 |
| sky130A | nfet_01v8_lvt | 7.79 (7.46 to 8.11) | 0.28 | near zero, below 0.0006 | 0.0005 |
| sky130A | pfet_01v8_lvt | 15.5 (14.9 to 16.2) | 0.65 | near zero, below 0.0005 | 0.0003 |
| ihp-sg13g2 | sg13_lv_nmos | 5.54 (5.28 to 5.81) | 0.30 | 0.867 (0.824 to 0.910) | 0.048 |
| ihp-sg13g2 | sg13_lv_pmos | 3.03 (2.91 to 3.16) | 0.11 | 0.743 (0.645 to 0.841) | 0.109 |

The sky130A cards vary the threshold alone, so every A_β there is near zero. The nfet_01v8 card also scales its threshold spread by factors in 1/L, 1/W and 1/(WL), so its own coefficient falls from 16 mV·µm at the smallest geometry to 5 mV·µm at the largest. The single coefficient therefore overstates large nfet_01v8 devices and understates small ones, as its residual shows. On ihp-sg13g2, A_β also holds the cards' absolute spread of W and L, which does not scale with √(WL).

`make fits` writes `build/mismatch/KIT/mismatch.toml`, and a test holds each equal to the committed file. `tests/test_mismatch.py` also runs one geometry of pfet_01v8 and of sg13_lv_nmos again with a seed of its own, in a deck of its own, and holds its σ(ΔVT) within 15% of the stored geometry, of A_VT/√(WL) and of the card's own figure (√2 times 5.856 mV·µm and 3.9 mV·µm), Its σ(Δβ/β), taken there from each device's gm/ID across the threshold difference, is held within 15% of the stored geometry and of the fit on ihp-sg13g2. On sky130A, what remains of it once its part that follows ΔVT is fitted out must stay below 0.01%.

## Views

| view | path | committed |
|---|---|---|
| SPICE netlist | `cells/sky130A/CELL.spice` | yes, generated by `python -m saa_size.build netlist` |
| GDS | `build/sky130A/gds/CELL.gds` | no |
| LEF | `cells/sky130A/CELL.lef`, built as `build/sky130A/lef/CELL.lef` | yes, `make views` copies the built one, and `signoff run` holds them equal |
| gm/ID table and its plot | `build/tables/KIT/DEVICE.npz`, `build/tables/KIT/DEVICE_tt.png` | no |
| mismatch fit | `tables/KIT/mismatch.toml`, built as `build/mismatch/KIT/mismatch.toml` | yes, `make update-fits` copies the built one |

## Kit probes

`benches/sky130A/res_temperature.spice` runs res_xhigh_po at -40, 27 and 125 °C. ngspice leaves out the resistor's temperature coefficient, and `tests/test_kit_probes.py` fails if that ever changes, because the sizer's own current prediction applies the coefficient.

## Continuous integration

`bash .ci/run` makes a fresh venv, rebuilds every view with `make -B all`, fails when a committed netlist differs from the generated one, builds the gm/ID tables of both kits with `make tables`, fits both kits' mismatch with `make fits`, runs `make test` and `signoff run signoff/chopamp_sky130.toml`, and prints `signoff/pending`. It logs the wall time of each step, and the tables step logs each kit's run count and time. Held to two cores with `taskset -c 0,1`, the tables took 65 s for sky130A (20 runs) and 26 s for ihp-sg13g2 (10 runs) when they were first built. The fits step logs each kit's pair count and time. Held to two cores, `make -B fits` took 99 s for sky130A (32 pair geometries) and 8 s for ihp-sg13g2 (16), and wrote files equal to the committed ones.

## Documents

`doc/design_review.rst` holds the review table of the design, with the test or run that covers each finding.

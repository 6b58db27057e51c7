# Bias cell test input

`sizing.json` holds the `bias_gm` sizes that `saa_size.bias.design_bias` makes for a design current of 9 µA from the `folded_cascode` sink and tail of `tests/cases/sizing/sky130A.json`, with the full gm/ID tables in `build/tables/sky130A`. `tests/test_bias.py` designs the cell again and holds the result equal to this file.

`benches/sky130A/bias.spice` is generated from this file:

    .venv/bin/python -m saa_size.bias tests/cases/bias/sizing.json benches/sky130A/bias.spice

The same command reads a whole sizing as well, so the bench can be made from `build/sky130A/chopamp/sizing.json` once the sizer writes it. The test that holds the committed bench equal to the generated one then reads that sizing instead of this file.

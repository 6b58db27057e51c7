# Crossing run cases

`printed.txt` is what `signoff sim` printed in one run of `python -m saa_size.crossings --kit sky130A`, and `values.csv` is the `spec/values.csv` that the same run wrote.

`included.toml` and `limits.toml` stand in for the project's configuration. `included.toml` defines the crossing fast_hot_low_supply and a row of its own, and includes `limits.toml`, which defines the typical corner, a binding row, a stretch row and a row of a bench that the crossings do not run.

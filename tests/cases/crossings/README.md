# Crossing run cases

`printed.txt` is what `signoff sim build/crossings/chopamp_sky130.toml ac nodes bias clock --schematic --samples 0 --corner tt,sf_cold_lowvdd_lowrc,ff_cold,ss_hot_highvdd_lowrc,ff_cold_lowvdd_highrc` printed on the committed netlists, and `values.csv` is the `spec/values.csv` that the same run wrote. It is a small run of five corners of the grid, taken from the configuration that `make crossings` generates. Its last line names the run folder that `make crossings` uses, in place of the temporary folder that the run wrote to. It exited 1, since gain misses at sf_cold_lowvdd_lowrc. bias_spread misses above its limit at ss_hot_highvdd_lowrc and below it at ff_cold_lowvdd_highrc.

`included.toml` and `limits.toml` stand in for the project's configuration. `included.toml` defines the crossing fs_hot_lowvdd_lowrc and a row of its own, and includes `limits.toml`. That file defines the typical corner, a binding row, a stretch row with two limits, a row of a bench that the crossings do not run and a row with mismatch samples.

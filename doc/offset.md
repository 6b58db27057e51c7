# Offset predictions against simulation

This report is written by `python -m saa_size.report offsets build/signoff/chopamp_sky130 build/sky130A/chopamp/sizing.json` from the sizing and the sign-off run `signoff run signoff/chopamp_sky130.toml` on the schematic netlists. The Monte Carlo figures are the 30 samples of the typical corner, and the nominal figure is the `chop` bench at tt without mismatch.

| figure | predicted | simulated | ratio | band |
|---|---|---|---|---|
| unchopped σ | 2352 µV | 2259 µV | 0.96 | 1/1.4 to 1.4 |
| chopped 3σ | 340 µV | 253 µV | 0.74 | 1/1.4 to 1.4 |
| chopped mean of the samples | 0.3 µV | -18.2 µV | | printed only |
| chopped offset without mismatch | 0.3 µV | 2.3 µV | | printed only |

The unchopped σ is the root-sum-square of the raw terms, whose linear sum of 3928 µV is an upper bound only. The chopped 3σ is three times the root-sum-square of the random terms of the residual model, and its mean is the finite-gain term.

| raw term | σ |
|---|---|
| pair threshold | 1155 µV |
| pair beta | 0 µV |
| sink current | 966 µV |
| source current | 1807 µV |

| residual term | σ, or the mean for the finite gain |
|---|---|
| bandwidth | 20.0 µV |
| charge injection | 1.6 µV |
| boost amps | 111.5 µV |
| divider skew | 0.1 µV |
| finite gain | 0.3 µV |

The raw 3σ offset of 7057 µV is held under the least of its limits, which is the unity-gain ripple row at 10000 µV.

The residual model's coefficients, each the chopped offset per volt of fixed offset on one device at tt, are held against the `chop` bench by `tests/test_offset_coefficients.py`, which reruns the sign-off run's nominal deck with the offset in series with the device's gate.

| device | predicted coefficient |
|---|---|
| pair | 7.14e-03 |
| nboost | 3.76e-02 |
| pboost | 2.49e-02 |

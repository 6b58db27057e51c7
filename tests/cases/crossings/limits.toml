[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 75
unit = "dB"

[[spec]]
name = "bias_spread"
figure = "bias.ibias_dev_pct"
min = -15
max = 15
unit = "%"
stretch = true

[[spec]]
name = "supply_current"
figure = "chop.idd_ua"
max = 250

[[spec]]
name = "gain_samples"
figure = "ac.gain_db"
min = 75
samples = 30
statistic = "3sigma"

[[bench]]
name = "ac"
deck = "benches/sky130A/ac.spice"

[[bench]]
name = "chop"
deck = "benches/sky130A/chop.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 75

[[spec]]
name = "bias_spread"
figure = "bias.ibias_dev_pct"
min = -15
max = 15
stretch = true

[[spec]]
name = "supply_current"
figure = "chop.idd_ua"
max = 250

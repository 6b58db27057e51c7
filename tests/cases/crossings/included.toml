include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "fast_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "clock_gap"
figure = "clock.overlap_ns"
min = 0.5

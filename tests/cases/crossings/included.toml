include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "fs_hot_lowvdd_lowrc"
process = "fs"
vdd = 1.62
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "clock_gap"
figure = "clock.overlap_ns"
min = 0.5
unit = "ns"

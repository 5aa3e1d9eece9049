# rows in the form of signoff/amrix.limits.toml, for the results table's tests

[[spec]]
name = "function"
about = "Correct pulses in an eight-cycle burst"
figure = "burst.pulses"
min = 16
max = 16

[[spec]]
name = "rise"
about = "Rise time, 10 to 90 %"
figure = "burst.rise_ns"
unit = "ns"
max = 12

[[spec]]
name = "width_match"
about = "Positive minus negative pulse width, mean +/- 3 sigma"
figure = "burst.width_diff_ns"
unit = "ns"
min = -1
max = 1
samples = 30
statistic = "3sigma"
corners = ["tt", "slow", "fast", "slow_cold"]

[[spec]]
name = "no_shoot_through"
about = "Least gap between a leg's pull-up and pull-down conducting, every sample"
figure = "burst.dead_ns"
unit = "ns"
min = 0
samples = 30
corners = ["tt", "slow", "fast", "slow_cold"]

[[spec]]
name = "pd_current"
about = "Power-down current, both supplies, at 85 C"
figure = "power.pd_ua"
unit = "uA"
max = 2
corners = ["fast"]
at = { temp = 85 }

[[spec]]
name = "vout_over_v"
about = "Highest output above VDDH"
figure = "wake.vout_over_v"
unit = "V"
max = 0.3

# The [[spec]] rows that kavsize size judges, the dc_gain row's max nan.
[[spec]]
name = "dc_gain"
min = -0.5
max = nan
unit = "dB"

[[spec]]
name = "dc_gain_mc_lo"
min = -0.5
max = 0.5
unit = "dB"

[[spec]]
name = "dc_gain_mc_hi"
min = -0.5
max = 0.5
unit = "dB"

[[spec]]
name = "dynamic_range"
min = 55
stretch = true
unit = "dB"

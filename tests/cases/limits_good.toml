# The [[spec]] rows that kavsize size reads, each with its limits as in the lpf specification.
[[spec]]
name = "dc_gain"
min = -0.5
max = 0.5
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

[[spec]]
name = "fc_low"
max = 300e3
unit = "Hz"

[[spec]]
name = "fc_high"
min = 1.5e6
unit = "Hz"

[[spec]]
name = "offset_lo"
min = -6
max = 6
unit = "mV"

[[spec]]
name = "offset_hi"
min = -6
max = 6
unit = "mV"

[[spec]]
name = "thd"
max = -40
unit = "dB"

[[spec]]
name = "supply_current"
max = 300
unit = "uA"

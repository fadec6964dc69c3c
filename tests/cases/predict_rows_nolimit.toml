# A binding [[spec]] row without min or max.
[[spec]]
name = "fc_low"
figure = "tune.fc_lo_hz"
unit = "Hz"

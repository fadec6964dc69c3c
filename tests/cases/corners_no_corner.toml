# Specification with no [[corner]] entry: one [[spec]] row only.

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40
unit = "dB"

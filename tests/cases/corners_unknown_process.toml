# Corner table with one fault: ss_hot of the unknown process nokit.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "nokit"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"

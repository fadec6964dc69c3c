# Corner table with one fault: vdd of ss_hot a string with a unit, not a number in V.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = "3.0 V"
temp = 125

# Corner table with one fault: the name tt given twice.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "tt"
process = "ss"
vdd = 3.0
temp = 125

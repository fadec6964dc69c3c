# Counts with c2_units the string "12".
units: 1
c1_units: 2
c2_units: "12"

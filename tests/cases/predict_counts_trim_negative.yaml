# Counts with c1_trim -1, one below the limit of >= 0.
units: 1
c1_units: 2
c1_trim: -1
c2_units: 12

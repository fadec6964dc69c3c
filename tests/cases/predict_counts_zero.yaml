# Counts with c1_units 0, one below the limit of >= 1.
units: 1
c1_units: 0
c2_units: 12

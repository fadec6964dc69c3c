# Counts with c2_units missing.
units: 1
c1_units: 2

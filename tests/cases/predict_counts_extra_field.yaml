# Counts with the unknown field c3_units.
units: 1
c1_units: 2
c2_units: 12
c3_units: 2

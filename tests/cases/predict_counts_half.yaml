# Counts with units 1.5, not a whole number.
units: 1.5
c1_units: 2
c2_units: 12

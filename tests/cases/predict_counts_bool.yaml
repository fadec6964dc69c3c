# Counts with units true, a bool.
units: true
c1_units: 2
c2_units: 12

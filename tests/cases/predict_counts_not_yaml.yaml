# Not YAML: a flow sequence left open.
units: [1
c1_units: 2
c2_units: 12

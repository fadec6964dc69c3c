# Counts of the lpf block (structure, design review R6): they are not sizes or currents, so they
# are not in sizing/lpf_bridge.param. Hand start point of issue 4; `kavsize size` (issue 5) will
# write its own with the generated arrays.
# Read by kavsize predict (kavsize.predict.read_counts). Whole numbers, each >= 1.

# gm_unit cells in parallel in each of the four transconductors gm1..gm4
units: 1
# cap_cmim units on each V1 node (a side)
c1_units: 2
# cap_cmim units on each V2 node (a side)
c2_units: 12

# the structure of the transconductors (kavsize.structure): today's gm_unit alone
structure:
  # v1: the first round's topology (gm3 damps V1, gm4 feeds V2 back), for which this point was set
  damping: v1
  # M1 device: nmos (source at vss, X held VDS above vss) or pmos
  input: nmos
  # internal common mode of V1 and V2 (the CMFB references)
  vcm_int: "1.65 V"
  # folded (one folded-cascode error amplifier a regulator) or two_path
  regulator: folded
  # unit (one regulator a unit half) or half (one a transconductor half, X nodes joined)
  sharing: unit
  # one row a range code, slowest first: [active units, cap factor]; the last is the base sizing
  ranges:
    - [1, 1]
  # slowest: of the codes tuned inside the window, the one at the highest VDS (one range here)
  code_rule: slowest
  # none, or ["lo V", "hi V"]: the VDS span the range code keeps
  vds_window: none

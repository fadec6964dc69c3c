# Counts with a byte that is not UTF-8 (0xff) in a comment.
# ÿ
units: 1
c1_units: 2
c2_units: 12

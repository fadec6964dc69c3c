# YAML, not a mapping: a list of counts.
- 1
- 2
- 12

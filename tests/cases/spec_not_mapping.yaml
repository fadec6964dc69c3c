# YAML, not a mapping: a list of values.

- "300 kHz"
- "1.5 MHz"

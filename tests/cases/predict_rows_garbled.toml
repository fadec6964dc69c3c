# Not TOML: an array-of-tables header left open.
[[spec]
name = "fc_low"
max = 300e3

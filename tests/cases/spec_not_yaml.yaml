# Not YAML: a flow sequence left open.

fc_lo: ["300 kHz"
fc_hi: "1.5 MHz"

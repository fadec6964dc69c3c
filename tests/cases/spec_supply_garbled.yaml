# spec/lpf_bridge.yaml with supply_current "5OO uA" (letters O for zeros).

# Lowest -3 dB corner the tuning must reach.
fc_lo: "300 kHz"
# Highest -3 dB corner the tuning must reach.
fc_hi: "1.5 MHz"
# Pole quality factor of the biquad (Butterworth).
q: 0.707
# Output load a side: the sampler input that follows; counted in C2.
load_c: "0.5 pF"
# Differential peak-to-peak at 100 kHz; 0.25 V peak a side.
swing: "1 V"
# Front end's output common mode: lpf input and output common mode.
vcm: "1.65 V"
# Input-referred offset, |mean| + 3 sigma.
offset: "10 mV"
# THD at the swing, 100 kHz, tuned to fc_hi.
thd: "-40 dB"
# Supply current, reference currents included.
supply_current: "5OO uA"
# Nominal supply.
vdd: "3.3 V"

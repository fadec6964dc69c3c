* A transconductor stand-in without the vbcas pin, for tests/test_mc_unit.py: the pin check must fail.
.subckt mc_pins inp inn outp outn vtune vbp vbn vdd vss
Rp outp vss 1meg
Rn outn vss 1meg
.ends

* A transconductor stand-in with the right pins and an instance of the made-up subckt nokit, for
* tests/test_mc_unit.py: ngspice stops on it, and the study must fail.
.subckt mc_fail inp inn outp outn vtune vbp vbn vbcas vdd vss
Rp outp vss 1meg
Rn outn vss 1meg
Xbad xp vss nokit
.ends

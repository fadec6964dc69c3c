* Known-answer stand-in for a transconductor unit, for tests/test_mc_unit.py only: ideal elements,
* no mismatch, so every sample gives the hand figures. Pins as gm_unit, in another order (the
* instance line must follow the .subckt line).
*   gm = 50 uS/V * v(vtune), split half to each output: 2.5 uS at vtune 50 mV (--input nmos,
*   VDS 50 mV); 162.5 uS at vtune 3.25 V (--input pmos, VDS 50 mV, vdd 3.3 V)
*   a planted +10 mV in series with inp (Vpl): vos = +10 mV
*   2 uA common current into each output (cancels in the difference)
*   X = vtune + 0.7 mV (xp), vtune - 0.4 mV (xn): track_p = +0.7 mV, track_n = -0.4 mV
.subckt mc_known vss vdd inp inn outp outn vtune vbp vbn vbcas
Vpl inpi inp 10m
Bp outp vss I = 50u * v(vtune) * (v(inpi) - v(inn)) / 2
Bn outn vss I = 50u * v(vtune) * (v(inn) - v(inpi)) / 2
Icp outp vss 2u
Icn outn vss 2u
Vxp xp vtune 0.7m
Vxn xn vtune -0.4m
Rxp xp vss 1meg
Rxn xn vss 1meg
.ends

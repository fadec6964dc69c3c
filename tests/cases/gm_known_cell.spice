* Known-answer stand-ins for gm_unit_matched and gm_unit_fast, for tests/test_gm_deck.py only:
* ideal elements whose gm and offset bench figures are known by hand. Not a design: they replace
* the cells when the benches' measurement lines themselves are tested. The fast stand-in has twice
* the gm (kf = 2 kg), so that a figure of one cell printed under the other's name shows.
*   gm = kg * v(vtune): 2.5 uS at 50 mV, 20 uS at 400 mV (span 8); same at 1 MHz
*   a 10 nA extra sink at outp: vos = 10 nA / 2.5 uS = +4 mV at vtune 50 mV
*   1 Gohm from outp to vss: rout 1000 Mohm; 500 fF on each input: cin 500 fF
*   X = vtune + 0.5 mV, through a second-order RLC low-pass (f0 10 MHz, Q = qx, a .param that
*   the including deck sets):
*     qx = 2: peak Q/sqrt(1 - 1/(4 Q^2)) = 2.0656 (6.30 dB), -3 dB at 14.85 MHz
*     qx = 0.5: no peak (0 dB at 1 kHz), -3 dB at f0*sqrt(sqrt(2) - 1) = 6.436 MHz
.param kg = 50u
.param kf = 100u
.param cx = 1p
.param lx = {1 / ((2 * 3.14159265358979 * 1e7) * (2 * 3.14159265358979 * 1e7) * cx)}
.param rx = {sqrt(lx / cx) / qx}
.subckt gm_unit_matched inp inn outp outn vtune vbp vbn vbcas vdd vss
B1 outp vss I = {kg} * v(vtune) * (v(inp) - {vcm})
B2 outn vss I = {kg} * v(vtune) * (v(inn) - {vcm})
Ioff outp vss 10n
Rop outp vss 1g
Ron outn vss 1g
Cip inp vss 500f
Cin inn vss 500f
Vxp ap vtune 0.5m
Rxp ap bp {rx}
Lxp bp xp {lx}
Cxp xp vss {cx}
Vxn an vtune 0.5m
Rxn an bn {rx}
Lxn bn xn {lx}
Cxn xn vss {cx}
.ends

.subckt gm_unit_fast inp inn outp outn vtune vbp vbn vbcas vdd vss
B1 outp vss I = {kf} * v(vtune) * (v(inp) - {vcm})
B2 outn vss I = {kf} * v(vtune) * (v(inn) - {vcm})
Ioff outp vss 10n
Rop outp vss 1g
Ron outn vss 1g
Cip inp vss 500f
Cin inn vss 500f
Vxp ap vtune 0.5m
Rxp ap bp {rx}
Lxp bp xp {lx}
Cxp xp vss {cx}
Vxn an vtune 0.5m
Rxn an bn {rx}
Lxn bn xn {lx}
Cxn xn vss {cx}
.ends

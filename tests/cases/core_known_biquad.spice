* Biquad stand-in for lpf_core (core_ac bench)
*
* Ideal stand-ins for gm_unit_matched and lpf_core, for tests/test_core_decks.py only. Each side is
* a gm-C low-pass biquad about vcm: gin from the input into V1, g from V2 back into V1, g / qb
* damping V1, g from V1 into V2, C of cb on V1 and on V2, with a unity buffer from V2 to the
* output. Every transconductance scales as v(vtune) / k, k = 1 + code/16, with g = gb v(vtune) / k:
*   f0 = g / (2 pi cb),  Q = qb,  DC gain gin / g = 0.9 (-0.915 dB)
* The code is read from the code pins, each bit high at vdd. The including deck sets gb, cb and qb.
.subckt gm_unit_matched inp inn outp outn vtune vbp vbn vbcas vdd vss
Ip outp vss 10u
In outn vss 10u
.ends

.subckt lpf_core inp inn outp outn vcm vtune ifix code0 code1 code2 code3 cm1_o cm1_i cm2_o cm2_i vbp vbn vbcas vdd vss
Bk k vss V = 1 + (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / (16 * v(vdd))
Bg g vss V = {gb} * v(vtune) / v(k)
Rfix ifix vss 10k
Rcm1 cm1_i vss 1meg
Rcm2 cm2_i vss 1meg
Rtop vcm vcm_int 4k
Rbottom vcm_int vss 21k

* p side
B1p vcm v1p I = 0.9 * v(g) * (v(inp) - v(vcm))
B2p v1p vcm I = v(g) * (v(v2p) - v(vcm))
Bqp v1p vcm I = v(g) / {qb} * (v(v1p) - v(vcm))
C1p v1p vcm {cb}
B3p vcm v2p I = v(g) * (v(v1p) - v(vcm))
C2p v2p vcm {cb}
Ep outp vss v2p vss 1

* n side
B1n vcm v1n I = 0.9 * v(g) * (v(inn) - v(vcm))
B2n v1n vcm I = v(g) * (v(v2n) - v(vcm))
Bqn v1n vcm I = v(g) / {qb} * (v(v1n) - v(vcm))
C1n v1n vcm {cb}
B3n vcm v2n I = v(g) * (v(v1n) - v(vcm))
C2n v2n vcm {cb}
En outn vss v2n vss 1
.ends

* Biquad stand-in for lpf_core (core_ac bench)
*
* Ideal stand-ins for gm_unit_matched and lpf_core, for tests/test_core_decks.py only. Each side is
* a gm-C low-pass biquad about vcm, damped on V2 as lpf_core is: gin from the input into V1, g from
* V2 back into V1, g from V1 into V2, g / qb from V2 into itself, c1b on V1 and c2b on V2. V2 is the
* output pin, so the bench's load adds to c2b. Every transconductance scales as v(vtune) / k,
* k = 1 + code/16, with g = gb v(vtune) / k. With C1 = c1b and C2 = c2b + the load:
*   f0 = g / (2 pi sqrt(C1 C2)),  Q = qb sqrt(C2 / C1),  DC gain gin / g = 0.9 (-0.915 dB)
* Each transconductor senses its input through one pole of time constant tx (0: none), the excess
* phase of a regulated unit. The core draws vdd / rdd from its vdd pin and vcm / 25k from its vcm
* pin (the divider). The code is read from the code pins, each bit high at vdd. The including deck
* sets gb, c1b, c2b, qb, tx and rdd.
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
Rdd vdd vss {rdd}

* p side: sensed inputs, then the transconductors
Einp inp_s vss inp vcm 1
Rinp inp_s inp_d 1k
Cinp inp_d vss {tx * 1e-3}
Ev1p v1p_s vss v1p vcm 1
Rv1p v1p_s v1p_d 1k
Cv1p v1p_d vss {tx * 1e-3}
Ev2p v2p_s vss outp vcm 1
Rv2p v2p_s v2p_d 1k
Cv2p v2p_d vss {tx * 1e-3}
B1p vcm v1p I = 0.9 * v(g) * v(inp_d)
B2p v1p vcm I = v(g) * v(v2p_d)
C1p v1p vcm {c1b}
B3p vcm outp I = v(g) * v(v1p_d)
Bqp outp vcm I = v(g) / {qb} * v(v2p_d)
C2p outp vcm {c2b}

* n side
Einn inn_s vss inn vcm 1
Rinn inn_s inn_d 1k
Cinn inn_d vss {tx * 1e-3}
Ev1n v1n_s vss v1n vcm 1
Rv1n v1n_s v1n_d 1k
Cv1n v1n_d vss {tx * 1e-3}
Ev2n v2n_s vss outn vcm 1
Rv2n v2n_s v2n_d 1k
Cv2n v2n_d vss {tx * 1e-3}
B1n vcm v1n I = 0.9 * v(g) * v(inn_d)
B2n v1n vcm I = v(g) * v(v2n_d)
C1n v1n vcm {c1b}
B3n vcm outn I = v(g) * v(v1n_d)
Bqn outn vcm I = v(g) / {qb} * v(v2n_d)
C2n outn vcm {c2b}
.ends

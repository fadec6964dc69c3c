* Loop stand-in for lpf_core (cmloop bench)
*
* Ideal stand-ins for gm_unit_matched and lpf_core whose two common-mode loops have a return
* ratio known by hand, for tests/test_core_decks.py only. Each loop i (1, 2) is a sink at cmi_o
* driven by node mi, the cmi node (1 Mohm, pole fa_i), a transconductor into ni (pole fb_i), and a
* stage from ni to mi (pole fc_i, none at 0):
*   T(s) = t0_i k / ((1 + s/wa) (sb_i + s/wb) (1 + s/wc)),  k = 1 + code/16
* sb_i = -1 makes ni a negative conductance, an open-loop right-half-plane pole (T(0) < 0). The
* code is read from the code pins, each bit high at vdd. Loop 1 carries its node's R and C at
* cm1_i; loop 2 carries its R at cm2_o and its C at cm2_i, so that a probe reading only one of its
* two injections is off there. The including deck sets every .param named above.
.subckt gm_unit_matched inp inn outp outn vtune vbp vbn vbcas vdd vss
Ip outp vss 10u
In outn vss 10u
.ends

.subckt lpf_core inp inn outp outn vcm vtune ifix code0 code1 code2 code3 cm1_o cm1_i cm2_o cm2_i vbp vbn vbcas vdd vss
Bk k vss V = 1 + (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / (16 * v(vdd))
Rfix ifix vss 10k
Rv1p v1p vss 1meg
Rv1n v1n vss 1meg
Rvcm vcm_int vss 1meg
Rop outp vss 1meg
Ron outn vss 1meg

* loop 1
B1 cm1_o vss I = {t0_1 * 1u} * v(k) * v(m1)
R1 cm1_i vss 1meg
C1 cm1_i vss {1 / (6.28318530717959 * fa_1 * 1meg)}
G1n vss n1 cm1_i vss 1u
R1n n1 vss {sb_1 * 1meg}
C1n n1 vss {1 / (6.28318530717959 * fb_1 * 1meg)}
G1m vss m1 n1 vss 1u
R1m m1 vss 1meg
C1m m1 vss {fc_1 > 0 ? 1 / (6.28318530717959 * max(fc_1, 1) * 1meg) : 0}

* loop 2
B2 cm2_o vss I = {t0_2 * 1u} * v(k) * v(m2)
R2 cm2_o vss 1meg
C2 cm2_i vss {1 / (6.28318530717959 * fa_2 * 1meg)}
G2n vss n2 cm2_i vss 1u
R2n n2 vss {sb_2 * 1meg}
C2n n2 vss {1 / (6.28318530717959 * fb_2 * 1meg)}
G2m vss m2 n2 vss 1u
R2m m2 vss 1meg
C2m m2 vss {fc_2 > 0 ? 1 / (6.28318530717959 * max(fc_2, 1) * 1meg) : 0}
.ends

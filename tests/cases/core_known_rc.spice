* RC stand-in for lpf_core (core_ac bench)
*
* Ideal stand-ins for gm_unit_matched and lpf_core, for tests/test_core_decks.py only. Each side is
* a first-order low-pass from its input to V1 (conductance g = gr v(vtune) / k to a grounded C of
* cr, k = 1 + code/16) with a unity buffer from V1 to its output, so that the output load does not
* move the pole: fc = g / (2 pi cr), unity gain. The code is read from the code pins, each bit high
* at vdd. The including deck sets gr and cr.
.subckt gm_unit_matched inp inn outp outn vtune vbp vbn vbcas vdd vss
Ip outp vss 10u
In outn vss 10u
.ends

.subckt lpf_core inp inn outp outn vcm vtune ifix code0 code1 code2 code3 cm1_o cm1_i cm2_o cm2_i vbp vbn vbcas vdd vss
Bk k vss V = 1 + (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / (16 * v(vdd))
Rfix ifix vss 10k
Rcm1 cm1_i vss 1meg
Rcm2 cm2_i vss 1meg
Rtop vcm vcm_int 4k
Rbottom vcm_int vss 21k

* one low-pass a side
Bp inp v1p I = {gr} * v(vtune) / v(k) * (v(inp) - v(v1p))
Cp v1p vss {cr}
Ep outp vss v1p vss 1
Bn inn v1n I = {gr} * v(vtune) / v(k) * (v(inn) - v(v1n))
Cn v1n vss {cr}
En outn vss v1n vss 1
.ends

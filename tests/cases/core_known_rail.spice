* Rail start stand-in for lpf_core (railstart bench)
*
* Ideal stand-ins for gm_unit_matched and lpf_core, for tests/test_core_decks.py only. vcm_int is
* vcm through a 4k over 21k divider (1.386 V at vcm 1.65 V). Each side's input, less vcm, times
* k / 2 (k = 1 + code/16) passes a 2 us lag and is added to V1 and to the output, so that both
* start where the rail puts them and settle after the input ramp to
*   V1 common mode = vcm_int + v1cm_mv,  output common mode = vcm + v2cm_mv,  outp - outn = vod_mv
* At t = 0 the lag's capacitor is open, so V1 (p side) = vcm_int + v1cm_mv + k (rail - vcm) / 2.
* A 100 kHz sine of ring_mv is added to both V1 sides, a common-mode ring that never settles (zero
* at every whole 10 us). The code is read from the code pins, each bit high at vdd. The including
* deck sets v1cm_mv, v2cm_mv, vod_mv and ring_mv (mV).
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

* input terms through the lag
Bip ip vss V = v(k) / 2 * (v(inp) - v(vcm))
Rip ip lp 1k
Clp lp vss 2n
Bin in vss V = v(k) / 2 * (v(inn) - v(vcm))
Rin in ln 1k
Cln ln vss 2n

* V1 and the output
Bring ring vss V = {ring_mv / 1000} * sin(6.28318530717959 * 100k * time)
Bv1p v1p vss V = v(vcm_int) + {v1cm_mv / 1000} + v(ring) + v(lp)
Bv1n v1n vss V = v(vcm_int) + {v1cm_mv / 1000} + v(ring) + v(ln)
Bop outp vss V = v(vcm) + {(v2cm_mv + vod_mv / 2) / 1000} + v(lp)
Bon outn vss V = v(vcm) + {(v2cm_mv - vod_mv / 2) / 1000} + v(ln)
.ends

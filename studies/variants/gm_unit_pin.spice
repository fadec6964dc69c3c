* gm_unit_pin: the mirror image of gm_unit with sg13_hv_pmos triode inputs (study variant; sizes in gm_unit_pin.param).
* Pins as gm_unit: inp inn outp outn vtune vbp vbn vbcas vdd vss. PMOS triode input: X sits VDS below vdd,
* vtune = vdd - VDS. vbcas is not used inside (no NMOS cascode in this cell).
* Per half: M1 triode input (sg13_hv_pmos, gate = input, source and bulk vdd, drain X = xp/xn), M2 PMOS cascode
* X -> output, regulator = folded-cascode error amplifier with NMOS input: M3 on X, M4 on vtune (sg13_hv_nmos),
* tail M5 (sg13_hv_nmos, gate vbn, ireg), fold sources M6/M7 (sg13_hv_pmos, gate vbp, ireg each), PMOS cascodes
* M8/M9 (gate vbcp), NMOS mirror M10 (diode) / M11 (output, M2's gate), compensation CC from M2's gate to vdd.
* vbcp, the PMOS cascode bias, is made inside once a unit: PMOS diode MB1 from vdd fed by MB2 (sg13_hv_nmos,
* gate vbn, M5's size: ireg).
* Sense: X up -> M3 more -> less current from fo through M8 into gp -> gp down -> M2 passes more -> X down.
.subckt gm_unit_pin inp inn outp outn vtune vbp vbn vbcas vdd vss
XMB1 vbcp vbcp vdd vdd sg13_hv_pmos w={pmbc_w} l={pmbc_l} ng=1 m=1
XMB2 vbcp vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
* ---- p half ----
XM1p xp inp vdd vdd sg13_hv_pmos w={pm1_w} l={pm1_l} ng=1 m={pm1_nf}
XM2p outp gp xp vdd sg13_hv_pmos w={pm2_w} l={pm2_l} ng=1 m={pm2_m}
XM5p tp vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
XM3p fop xp tp vss sg13_hv_nmos w={pm3_w} l={pm3_l} ng=1 m=1
XM4p fdp vtune tp vss sg13_hv_nmos w={pm3_w} l={pm3_l} ng=1 m=1
XM6p fop vbp vdd vdd sg13_hv_pmos w={pm6_w} l={pm6_l} ng=1 m=1
XM7p fdp vbp vdd vdd sg13_hv_pmos w={pm6_w} l={pm6_l} ng=1 m=1
XM8p gp vbcp fop vdd sg13_hv_pmos w={pm8_w} l={pm8_l} ng=1 m=1
XM9p mp vbcp fdp vdd sg13_hv_pmos w={pm8_w} l={pm8_l} ng=1 m=1
XM10p mp mp vss vss sg13_hv_nmos w={pm10_w} l={pm10_l} ng=1 m=1
XM11p gp mp vss vss sg13_hv_nmos w={pm10_w} l={pm10_l} ng=1 m=1
XCCp gp vdd cap_cmim w={pcc_w} l={pcc_l} m=1
* ---- n half ----
XM1n xn inn vdd vdd sg13_hv_pmos w={pm1_w} l={pm1_l} ng=1 m={pm1_nf}
XM2n outn gn xn vdd sg13_hv_pmos w={pm2_w} l={pm2_l} ng=1 m={pm2_m}
XM5n tn vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
XM3n fon xn tn vss sg13_hv_nmos w={pm3_w} l={pm3_l} ng=1 m=1
XM4n fdn vtune tn vss sg13_hv_nmos w={pm3_w} l={pm3_l} ng=1 m=1
XM6n fon vbp vdd vdd sg13_hv_pmos w={pm6_w} l={pm6_l} ng=1 m=1
XM7n fdn vbp vdd vdd sg13_hv_pmos w={pm6_w} l={pm6_l} ng=1 m=1
XM8n gn vbcp fon vdd sg13_hv_pmos w={pm8_w} l={pm8_l} ng=1 m=1
XM9n mn vbcp fdn vdd sg13_hv_pmos w={pm8_w} l={pm8_l} ng=1 m=1
XM10n mn mn vss vss sg13_hv_nmos w={pm10_w} l={pm10_l} ng=1 m=1
XM11n gn mn vss vss sg13_hv_nmos w={pm10_w} l={pm10_l} ng=1 m=1
XCCn gn vdd cap_cmim w={pcc_w} l={pcc_l} m=1
* row-end dummies of the M1 pair
XMD1 vdd vdd vdd vdd sg13_hv_pmos w={pm1_w} l={pm1_l} ng=1 m=1
XMD2 vdd vdd vdd vdd sg13_hv_pmos w={pm1_w} l={pm1_l} ng=1 m=1
.ends gm_unit_pin

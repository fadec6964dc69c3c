* gm_unit_2p: gm_unit with a two-path regulator (study variant; sizes in gm_unit_2p.param).
* Pins as gm_unit: inp inn outp outn vtune vbp vbn vbcas vdd vss. NMOS triode input, vtune = VDS.
* Fast path, per half, as gm_unit: M1 triode input (X = xp/xn), M2 cascode, folded-cascode regulator
* M3 (X) / M4 (vtune), tail M5, fold sinks M6/M7, cascodes M8/M9, mirror M10/M11, CC on M2's gate.
* Slow path, per half: PMOS pair MS3 (gate XL = low-passed X) / MS4 (gate VL = low-passed vtune),
* tail MST (vbp, mst_m times M5), PMOS cascodes MC3/MC4 (gate vss, bulk on own source) that keep the
* pair's drain capacitance off the fold, NMOS long-channel mirror ML (two devices in series a side,
* diode ML3 on MS3's side), output at MC4's drain into the fold node fd (same sense as M4). fd, not fo:
* the output's drain capacitance at fo cost the fast loop more peaking (2.58 against 2.36 dB, ff_cold).
* At DC: gm3*(X - vtune - vos_fast) + gms*(XL - VL - vos_slow) = 0, so the fast path's offset is divided
* by 1 + gms/gm3. Low-pass: RX (10 triode sg13_hv_nmos in series, gate vdd) into MS3's gate capacitance;
* the same RV into MS4's gate, so that a vtune step reaches both slow gates together (no jump of X).
* More than about 20 devices in a chain stops ngspice's operating point (gmin stepping fails).
* MC3/MC4 bulk on the slow tail (more headroom for MC4) made the 20-instance Monte Carlo netlist fail its
* operating point; bulk on own source converges (dynamic gmin stepping).
.subckt gm_unit_2p inp inn outp outn vtune vbp vbn vbcas vdd vss
* ---- p half: fast path (gm_unit) ----
XM1p xp inp vss vss sg13_hv_nmos w={m1_w} l={m1_l} ng=1 m={m1_nf}
XM2p outp gp xp vss sg13_hv_nmos w={m2_w} l={m2_l} ng=1 m=1
XM5p tp vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m=1
XM3p fop xp tp vdd sg13_hv_pmos w={m3_w} l={m3_l} ng=1 m=1
XM4p fdp vtune tp vdd sg13_hv_pmos w={m3_w} l={m3_l} ng=1 m=1
XM6p fop vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
XM7p fdp vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
XM8p gp vbcas fop vss sg13_hv_nmos w={m8_w} l={m8_l} ng=1 m=1
XM9p mp vbcas fdp vss sg13_hv_nmos w={m8_w} l={m8_l} ng=1 m=1
XM10p mp mp vdd vdd sg13_hv_pmos w={m10_w} l={m10_l} ng=1 m=1
XM11p gp mp vdd vdd sg13_hv_pmos w={m10_w} l={m10_l} ng=1 m=1
XCCp gp vss cap_cmim w={cc_w} l={cc_l} m=1
* ---- p half: slow path ----
* RX: X to XL; RV: vtune to VL (10 devices of mr_w x mr_l in series, triode, gate vdd)
XMRX1p xp vdd rx1p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX2p rx1p vdd rx2p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX3p rx2p vdd rx3p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX4p rx3p vdd rx4p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX5p rx4p vdd rx5p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX6p rx5p vdd rx6p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX7p rx6p vdd rx7p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX8p rx7p vdd rx8p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX9p rx8p vdd rx9p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX10p rx9p vdd xlp vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV1p vtune vdd rv1p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV2p rv1p vdd rv2p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV3p rv2p vdd rv3p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV4p rv3p vdd rv4p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV5p rv4p vdd rv5p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV6p rv5p vdd rv6p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV7p rv6p vdd rv7p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV8p rv7p vdd rv8p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV9p rv8p vdd rv9p vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV10p rv9p vdd vlp vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMSTp tsp vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m={mst_m}
XMS3p dsp xlp tsp vdd sg13_hv_pmos w={ms_w} l={ms_l} ng=1 m={ms_m}
XMS4p ddp vlp tsp vdd sg13_hv_pmos w={ms_w} l={ms_l} ng=1 m={ms_m}
XMC3p mlp vss dsp dsp sg13_hv_pmos w={mc_w} l={mc_l} ng=1 m=1
XMC4p fdp vss ddp ddp sg13_hv_pmos w={mc_w} l={mc_l} ng=1 m=1
XML3ap mlp mlp ls3p vss sg13_hv_nmos w={ml_w} l={ml_l} ng={ml_ng} m=1
XML3bp ls3p mlp vss vss sg13_hv_nmos w={ml_w} l={ml_l} ng={ml_ng} m=1
XML4ap fdp mlp ls4p vss sg13_hv_nmos w={ml_w} l={ml_l} ng={ml_ng} m=1
XML4bp ls4p mlp vss vss sg13_hv_nmos w={ml_w} l={ml_l} ng={ml_ng} m=1
* ---- n half: fast path (gm_unit) ----
XM1n xn inn vss vss sg13_hv_nmos w={m1_w} l={m1_l} ng=1 m={m1_nf}
XM2n outn gn xn vss sg13_hv_nmos w={m2_w} l={m2_l} ng=1 m=1
XM5n tn vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m=1
XM3n fon xn tn vdd sg13_hv_pmos w={m3_w} l={m3_l} ng=1 m=1
XM4n fdn vtune tn vdd sg13_hv_pmos w={m3_w} l={m3_l} ng=1 m=1
XM6n fon vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
XM7n fdn vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
XM8n gn vbcas fon vss sg13_hv_nmos w={m8_w} l={m8_l} ng=1 m=1
XM9n mn vbcas fdn vss sg13_hv_nmos w={m8_w} l={m8_l} ng=1 m=1
XM10n mn mn vdd vdd sg13_hv_pmos w={m10_w} l={m10_l} ng=1 m=1
XM11n gn mn vdd vdd sg13_hv_pmos w={m10_w} l={m10_l} ng=1 m=1
XCCn gn vss cap_cmim w={cc_w} l={cc_l} m=1
* ---- n half: slow path ----
* RX: X to XL; RV: vtune to VL (10 devices of mr_w x mr_l in series, triode, gate vdd)
XMRX1n xn vdd rx1n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX2n rx1n vdd rx2n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX3n rx2n vdd rx3n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX4n rx3n vdd rx4n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX5n rx4n vdd rx5n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX6n rx5n vdd rx6n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX7n rx6n vdd rx7n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX8n rx7n vdd rx8n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX9n rx8n vdd rx9n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRX10n rx9n vdd xln vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV1n vtune vdd rv1n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV2n rv1n vdd rv2n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV3n rv2n vdd rv3n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV4n rv3n vdd rv4n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV5n rv4n vdd rv5n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV6n rv5n vdd rv6n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV7n rv6n vdd rv7n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV8n rv7n vdd rv8n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV9n rv8n vdd rv9n vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMRV10n rv9n vdd vln vss sg13_hv_nmos w={mr_w} l={mr_l} ng=1 m=1
XMSTn tsn vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m={mst_m}
XMS3n dsn xln tsn vdd sg13_hv_pmos w={ms_w} l={ms_l} ng=1 m={ms_m}
XMS4n ddn vln tsn vdd sg13_hv_pmos w={ms_w} l={ms_l} ng=1 m={ms_m}
XMC3n mln vss dsn dsn sg13_hv_pmos w={mc_w} l={mc_l} ng=1 m=1
XMC4n fdn vss ddn ddn sg13_hv_pmos w={mc_w} l={mc_l} ng=1 m=1
XML3an mln mln ls3n vss sg13_hv_nmos w={ml_w} l={ml_l} ng={ml_ng} m=1
XML3bn ls3n mln vss vss sg13_hv_nmos w={ml_w} l={ml_l} ng={ml_ng} m=1
XML4an fdn mln ls4n vss sg13_hv_nmos w={ml_w} l={ml_l} ng={ml_ng} m=1
XML4bn ls4n mln vss vss sg13_hv_nmos w={ml_w} l={ml_l} ng={ml_ng} m=1
* row-end dummies of the M1 pair (as gm_unit)
XMD1 vss vss vss vss sg13_hv_nmos w={m1_w} l={m1_l} ng=1 m=1
XMD2 vss vss vss vss sg13_hv_nmos w={m1_w} l={m1_l} ng=1 m=1
.ends gm_unit_2p

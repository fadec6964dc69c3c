v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_unit_matched: pseudo-differential trioded transconductor unit, two-path regulator (kavsize, lpf)} 0 -620 0 0 0.5 0.5 {}
T {Per half: M1 triode input (gate inp/inn, source vss, drain X = xp/xn), M2 cascode X -> outp/outn,} 0 -580 0 0 0.3 0.3 {}
T {regulator = folded-cascode error amplifier, PMOS input M3 on X and M4 on vtune, holds X at vtune and drives M2's gate.} 0 -555 0 0 0.3 0.3 {}
T {Tail M5 (vbp), fold sinks M6/M7 (vbn), cascodes M8/M9 (vbcas), mirror M10/M11, compensation CC on M2's gate.} 0 -530 0 0 0.3 0.3 {}
T {Every size: sizing/lpf_bridge.param, read by tcleval([kv NAME]) (xschem/xschemrc). MD1/MD2: row-end dummies of the M1 pair.} 0 -505 0 0 0.3 0.3 {}
T {Slow path per half: RX (X) and RV (vtune) pseudo-resistors into the low-pass nodes xl/vl, pair MS3/MS4 (ms3_nf fingers each, W from finger_width) on tail MST (vbp), cascodes MC3/MC4 (gate vss, bulk on own source), mirror ML3/ML4 into the fold node fd.} 0 -480 0 0 0.3 0.3 {}
C {ipin.sym} 0 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -410 0 0 {name=p2 lab=inn}
C {opin.sym} 200 -440 0 0 {name=p3 lab=outp}
C {opin.sym} 200 -410 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 -380 0 0 {name=p5 lab=vtune}
C {ipin.sym} 0 -350 0 0 {name=p6 lab=vbp}
C {ipin.sym} 0 -320 0 0 {name=p7 lab=vbn}
C {ipin.sym} 0 -290 0 0 {name=p8 lab=vbcas}
C {iopin.sym} 200 -380 0 0 {name=p9 lab=vdd}
C {iopin.sym} 200 -350 0 0 {name=p10 lab=vss}
T {p half} 400 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=M1p
l="tcleval([kv m1_l])"
w="tcleval([kv m1_w])"
ng=1
m="tcleval([kv m1_nf])"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 200 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 440 170 0 1 {name=l2 lab=xp}
C {lab_pin.sym} 440 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 60 0 0 {name=M2p
l="tcleval([kv m2_l])"
w="tcleval([kv m2_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 60 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 440 90 0 1 {name=l7 lab=xp}
C {lab_pin.sym} 440 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -400 0 0 {name=M5p
l="tcleval([kv m5_l])"
w="tcleval([kv m5_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -400 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 640 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 640 -370 0 1 {name=l11 lab=tp}
C {lab_pin.sym} 640 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -280 0 0 {name=M3p
l="tcleval([kv m3_l])"
w="tcleval([kv m3_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -280 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 640 -310 0 1 {name=l14 lab=tp}
C {lab_pin.sym} 640 -250 0 1 {name=l15 lab=fop}
C {lab_pin.sym} 640 -280 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -280 0 0 {name=M4p
l="tcleval([kv m3_l])"
w="tcleval([kv m3_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -280 0 0 {name=l17 lab=vtune}
C {lab_pin.sym} 840 -310 0 1 {name=l18 lab=tp}
C {lab_pin.sym} 840 -250 0 1 {name=l19 lab=fdp}
C {lab_pin.sym} 840 -280 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=M6p
l="tcleval([kv m6_l])"
w="tcleval([kv m6_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 200 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 640 170 0 1 {name=l22 lab=fop}
C {lab_pin.sym} 640 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 640 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 200 0 0 {name=M7p
l="tcleval([kv m6_l])"
w="tcleval([kv m6_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 200 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 840 170 0 1 {name=l26 lab=fdp}
C {lab_pin.sym} 840 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 840 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 60 0 0 {name=M8p
l="tcleval([kv m8_l])"
w="tcleval([kv m8_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 60 0 0 {name=l29 lab=vbcas}
C {lab_pin.sym} 640 30 0 1 {name=l30 lab=gp}
C {lab_pin.sym} 640 90 0 1 {name=l31 lab=fop}
C {lab_pin.sym} 640 60 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 60 0 0 {name=M9p
l="tcleval([kv m8_l])"
w="tcleval([kv m8_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 60 0 0 {name=l33 lab=vbcas}
C {lab_pin.sym} 840 30 0 1 {name=l34 lab=mp}
C {lab_pin.sym} 840 90 0 1 {name=l35 lab=fdp}
C {lab_pin.sym} 840 60 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -120 0 0 {name=M10p
l="tcleval([kv m10_l])"
w="tcleval([kv m10_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -120 0 0 {name=l37 lab=mp}
C {lab_pin.sym} 840 -150 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 840 -90 0 1 {name=l39 lab=mp}
C {lab_pin.sym} 840 -120 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -120 0 0 {name=M11p
l="tcleval([kv m10_l])"
w="tcleval([kv m10_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -120 0 0 {name=l41 lab=mp}
C {lab_pin.sym} 640 -150 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 640 -90 0 1 {name=l43 lab=gp}
C {lab_pin.sym} 640 -120 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 980 60 0 0 {name=CCp
model=cap_cmim
w="tcleval([kv cc_w])"
l="tcleval([kv cc_l])"
m=1
spiceprefix=X
}
C {lab_pin.sym} 980 30 0 1 {name=l45 lab=gp}
C {lab_pin.sym} 980 90 0 1 {name=l46 lab=vss}
T {n half} 1400 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 200 0 0 {name=M1n
l="tcleval([kv m1_l])"
w="tcleval([kv m1_w])"
ng=1
m="tcleval([kv m1_nf])"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 200 0 0 {name=l101 lab=inn}
C {lab_pin.sym} 1440 170 0 1 {name=l102 lab=xn}
C {lab_pin.sym} 1440 230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1440 200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 60 0 0 {name=M2n
l="tcleval([kv m2_l])"
w="tcleval([kv m2_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 60 0 0 {name=l105 lab=gn}
C {lab_pin.sym} 1440 30 0 1 {name=l106 lab=outn}
C {lab_pin.sym} 1440 90 0 1 {name=l107 lab=xn}
C {lab_pin.sym} 1440 60 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -400 0 0 {name=M5n
l="tcleval([kv m5_l])"
w="tcleval([kv m5_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -400 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 1640 -430 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1640 -370 0 1 {name=l111 lab=tn}
C {lab_pin.sym} 1640 -400 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -280 0 0 {name=M3n
l="tcleval([kv m3_l])"
w="tcleval([kv m3_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -280 0 0 {name=l113 lab=xn}
C {lab_pin.sym} 1640 -310 0 1 {name=l114 lab=tn}
C {lab_pin.sym} 1640 -250 0 1 {name=l115 lab=fon}
C {lab_pin.sym} 1640 -280 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -280 0 0 {name=M4n
l="tcleval([kv m3_l])"
w="tcleval([kv m3_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1800 -280 0 0 {name=l117 lab=vtune}
C {lab_pin.sym} 1840 -310 0 1 {name=l118 lab=tn}
C {lab_pin.sym} 1840 -250 0 1 {name=l119 lab=fdn}
C {lab_pin.sym} 1840 -280 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 200 0 0 {name=M6n
l="tcleval([kv m6_l])"
w="tcleval([kv m6_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 200 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 1640 170 0 1 {name=l122 lab=fon}
C {lab_pin.sym} 1640 230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1640 200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 200 0 0 {name=M7n
l="tcleval([kv m6_l])"
w="tcleval([kv m6_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1800 200 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 1840 170 0 1 {name=l126 lab=fdn}
C {lab_pin.sym} 1840 230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1840 200 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 60 0 0 {name=M8n
l="tcleval([kv m8_l])"
w="tcleval([kv m8_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 60 0 0 {name=l129 lab=vbcas}
C {lab_pin.sym} 1640 30 0 1 {name=l130 lab=gn}
C {lab_pin.sym} 1640 90 0 1 {name=l131 lab=fon}
C {lab_pin.sym} 1640 60 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 60 0 0 {name=M9n
l="tcleval([kv m8_l])"
w="tcleval([kv m8_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1800 60 0 0 {name=l133 lab=vbcas}
C {lab_pin.sym} 1840 30 0 1 {name=l134 lab=mn}
C {lab_pin.sym} 1840 90 0 1 {name=l135 lab=fdn}
C {lab_pin.sym} 1840 60 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 -120 0 0 {name=M10n
l="tcleval([kv m10_l])"
w="tcleval([kv m10_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1800 -120 0 0 {name=l137 lab=mn}
C {lab_pin.sym} 1840 -150 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1840 -90 0 1 {name=l139 lab=mn}
C {lab_pin.sym} 1840 -120 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -120 0 0 {name=M11n
l="tcleval([kv m10_l])"
w="tcleval([kv m10_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -120 0 0 {name=l141 lab=mn}
C {lab_pin.sym} 1640 -150 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1640 -90 0 1 {name=l143 lab=gn}
C {lab_pin.sym} 1640 -120 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1980 60 0 0 {name=CCn
model=cap_cmim
w="tcleval([kv cc_w])"
l="tcleval([kv cc_l])"
m=1
spiceprefix=X
}
C {lab_pin.sym} 1980 30 0 1 {name=l145 lab=gn}
C {lab_pin.sym} 1980 90 0 1 {name=l146 lab=vss}
T {row-end dummies of the M1 pair (all terminals on vss)} 2200 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 200 0 0 {name=MD1
l="tcleval([kv m1_l])"
w="tcleval([kv m1_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2200 200 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 2240 170 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 2240 230 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2240 200 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 200 0 0 {name=MD2
l="tcleval([kv m1_l])"
w="tcleval([kv m1_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 200 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 2440 170 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2440 230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2440 200 0 1 {name=l208 lab=vss}
T {p half, slow path} 400 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=RXp
l="tcleval([kv mr_l])"
w="tcleval([kv mr_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 420 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 440 390 0 1 {name=l302 lab=xp}
C {lab_pin.sym} 440 450 0 1 {name=l303 lab=xlp}
C {lab_pin.sym} 440 420 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 420 0 0 {name=RVp
l="tcleval([kv mr_l])"
w="tcleval([kv mr_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 420 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 640 390 0 1 {name=l306 lab=vtune}
C {lab_pin.sym} 640 450 0 1 {name=l307 lab=vlp}
C {lab_pin.sym} 640 420 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 420 0 0 {name=MSTp
l="tcleval([kv m5_l])"
w="tcleval([kv mst_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 420 0 0 {name=l309 lab=vbp}
C {lab_pin.sym} 840 390 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 840 450 0 1 {name=l311 lab=tsp}
C {lab_pin.sym} 840 420 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 560 0 0 {name=MS3p
l="tcleval([kv ms3_l])"
w="tcleval([finger_width ms3_w ms3_nf])"
ng=1
m="tcleval([kv ms3_nf])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 560 0 0 {name=l313 lab=xlp}
C {lab_pin.sym} 440 530 0 1 {name=l314 lab=tsp}
C {lab_pin.sym} 440 590 0 1 {name=l315 lab=dsp}
C {lab_pin.sym} 440 560 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 560 0 0 {name=MS4p
l="tcleval([kv ms3_l])"
w="tcleval([finger_width ms3_w ms3_nf])"
ng=1
m="tcleval([kv ms3_nf])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 560 0 0 {name=l317 lab=vlp}
C {lab_pin.sym} 640 530 0 1 {name=l318 lab=tsp}
C {lab_pin.sym} 640 590 0 1 {name=l319 lab=ddp}
C {lab_pin.sym} 640 560 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 560 0 0 {name=MC3p
l="tcleval([kv mc_l])"
w="tcleval([kv mc_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 560 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 840 530 0 1 {name=l322 lab=dsp}
C {lab_pin.sym} 840 590 0 1 {name=l323 lab=mlp}
C {lab_pin.sym} 840 560 0 1 {name=l324 lab=dsp}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 700 0 0 {name=MC4p
l="tcleval([kv mc_l])"
w="tcleval([kv mc_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 700 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 440 670 0 1 {name=l326 lab=ddp}
C {lab_pin.sym} 440 730 0 1 {name=l327 lab=fdp}
C {lab_pin.sym} 440 700 0 1 {name=l328 lab=ddp}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 700 0 0 {name=ML3p
l="tcleval([kv ms10_l])"
w="tcleval([kv ms10_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 700 0 0 {name=l329 lab=mlp}
C {lab_pin.sym} 640 670 0 1 {name=l330 lab=mlp}
C {lab_pin.sym} 640 730 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 640 700 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 700 0 0 {name=ML4p
l="tcleval([kv ms10_l])"
w="tcleval([kv ms10_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 700 0 0 {name=l333 lab=mlp}
C {lab_pin.sym} 840 670 0 1 {name=l334 lab=fdp}
C {lab_pin.sym} 840 730 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 840 700 0 1 {name=l336 lab=vss}
T {n half, slow path} 1400 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 420 0 0 {name=RXn
l="tcleval([kv mr_l])"
w="tcleval([kv mr_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 420 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1440 390 0 1 {name=l402 lab=xn}
C {lab_pin.sym} 1440 450 0 1 {name=l403 lab=xln}
C {lab_pin.sym} 1440 420 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 420 0 0 {name=RVn
l="tcleval([kv mr_l])"
w="tcleval([kv mr_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 420 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 1640 390 0 1 {name=l406 lab=vtune}
C {lab_pin.sym} 1640 450 0 1 {name=l407 lab=vln}
C {lab_pin.sym} 1640 420 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 420 0 0 {name=MSTn
l="tcleval([kv m5_l])"
w="tcleval([kv mst_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1800 420 0 0 {name=l409 lab=vbp}
C {lab_pin.sym} 1840 390 0 1 {name=l410 lab=vdd}
C {lab_pin.sym} 1840 450 0 1 {name=l411 lab=tsn}
C {lab_pin.sym} 1840 420 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 560 0 0 {name=MS3n
l="tcleval([kv ms3_l])"
w="tcleval([finger_width ms3_w ms3_nf])"
ng=1
m="tcleval([kv ms3_nf])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 560 0 0 {name=l413 lab=xln}
C {lab_pin.sym} 1440 530 0 1 {name=l414 lab=tsn}
C {lab_pin.sym} 1440 590 0 1 {name=l415 lab=dsn}
C {lab_pin.sym} 1440 560 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 560 0 0 {name=MS4n
l="tcleval([kv ms3_l])"
w="tcleval([finger_width ms3_w ms3_nf])"
ng=1
m="tcleval([kv ms3_nf])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1600 560 0 0 {name=l417 lab=vln}
C {lab_pin.sym} 1640 530 0 1 {name=l418 lab=tsn}
C {lab_pin.sym} 1640 590 0 1 {name=l419 lab=ddn}
C {lab_pin.sym} 1640 560 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 560 0 0 {name=MC3n
l="tcleval([kv mc_l])"
w="tcleval([kv mc_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1800 560 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 1840 530 0 1 {name=l422 lab=dsn}
C {lab_pin.sym} 1840 590 0 1 {name=l423 lab=mln}
C {lab_pin.sym} 1840 560 0 1 {name=l424 lab=dsn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 700 0 0 {name=MC4n
l="tcleval([kv mc_l])"
w="tcleval([kv mc_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 700 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 1440 670 0 1 {name=l426 lab=ddn}
C {lab_pin.sym} 1440 730 0 1 {name=l427 lab=fdn}
C {lab_pin.sym} 1440 700 0 1 {name=l428 lab=ddn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 700 0 0 {name=ML3n
l="tcleval([kv ms10_l])"
w="tcleval([kv ms10_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 700 0 0 {name=l429 lab=mln}
C {lab_pin.sym} 1640 670 0 1 {name=l430 lab=mln}
C {lab_pin.sym} 1640 730 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 1640 700 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 700 0 0 {name=ML4n
l="tcleval([kv ms10_l])"
w="tcleval([kv ms10_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1800 700 0 0 {name=l433 lab=mln}
C {lab_pin.sym} 1840 670 0 1 {name=l434 lab=fdn}
C {lab_pin.sym} 1840 730 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 1840 700 0 1 {name=l436 lab=vss}

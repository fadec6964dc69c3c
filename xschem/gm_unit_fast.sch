v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_unit_fast: pseudo-differential trioded transconductor unit, folded-cascode regulator (kavsize, lpf)} 0 -620 0 0 0.5 0.5 {}
T {Per half: M1 triode input (gate inp/inn, source vss, drain X = xp/xn), M2 cascode X -> outp/outn,} 0 -580 0 0 0.3 0.3 {}
T {regulator = folded-cascode error amplifier, PMOS input M3 on X and M4 on vtune, holds X at vtune and drives M2's gate.} 0 -555 0 0 0.3 0.3 {}
T {Tail M5 (vbp), fold sinks M6/M7 (vbn), cascodes M8/M9 (vbcas), mirror M10/M11, compensation CC on M2's gate.} 0 -530 0 0 0.3 0.3 {}
T {Every size: sizing/lpf_bridge.param, read by tcleval([kv NAME]) (xschem/xschemrc). MD1/MD2: row-end dummies of the M1 pair.} 0 -505 0 0 0.3 0.3 {}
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

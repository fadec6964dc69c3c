v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf_core: gm-C biquad core with its loads, common-mode loops and cap banks (kavsize, lpf)} 0 -620 0 0 0.5 0.5 {}
T {gm1: input into V1 (v1p/v1n), gm2: V2 back into V1, gm3: V1 into V2 (outp/outn), gm4: V2 on itself (damping).} 0 -580 0 0 0.3 0.3 {}
T {Load1 (V1, fixed from ifix, steered by cm1_i) and load2 (V2, steered by cm2_i). CMFB1 holds V1 to vcm_int (cm_ref), CMFB2 holds V2 to vcm.} 0 -555 0 0 0.3 0.3 {}
T {cmX_o to cmX_i closes each common-mode loop outside the core. C1 banks on V1, C2 banks on V2, one code for all.} 0 -530 0 0 0.3 0.3 {}
T {gm_array_matched, gm_array_fast, cap_c1, cap_c2: generated subcircuits of sizing/lpf_arrays.spice (primitive symbols).} 0 -505 0 0 0.3 0.3 {}
C {ipin.sym} 0 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -410 0 0 {name=p2 lab=inn}
C {opin.sym} 200 -440 0 0 {name=p3 lab=outp}
C {opin.sym} 200 -410 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 -380 0 0 {name=p5 lab=vcm}
C {ipin.sym} 0 -350 0 0 {name=p6 lab=vtune}
C {ipin.sym} 0 -320 0 0 {name=p7 lab=ifix}
C {ipin.sym} 0 -290 0 0 {name=p8 lab=code0}
C {ipin.sym} 0 -260 0 0 {name=p9 lab=code1}
C {ipin.sym} 0 -230 0 0 {name=p10 lab=code2}
C {ipin.sym} 0 -200 0 0 {name=p11 lab=code3}
C {opin.sym} 200 -380 0 0 {name=p12 lab=cm1_o}
C {ipin.sym} 0 -170 0 0 {name=p13 lab=cm1_i}
C {opin.sym} 200 -350 0 0 {name=p14 lab=cm2_o}
C {ipin.sym} 0 -140 0 0 {name=p15 lab=cm2_i}
C {ipin.sym} 0 -110 0 0 {name=p16 lab=vbp}
C {ipin.sym} 0 -80 0 0 {name=p17 lab=vbn}
C {ipin.sym} 0 -50 0 0 {name=p18 lab=vbcas}
C {iopin.sym} 200 -320 0 0 {name=p19 lab=vdd}
C {iopin.sym} 200 -290 0 0 {name=p20 lab=vss}
T {transconductors} 400 -460 0 0 0.4 0.4 {}
C {gm_array_matched.sym} 560 -300 0 0 {name=Xgm1}
C {lab_pin.sym} 420 -400 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 420 -360 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 700 -400 0 1 {name=l3 lab=v1p}
C {lab_pin.sym} 700 -360 0 1 {name=l4 lab=v1n}
C {lab_pin.sym} 420 -320 0 0 {name=l5 lab=vtune}
C {lab_pin.sym} 420 -280 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 -240 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vbcas}
C {lab_pin.sym} 700 -320 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 700 -280 0 1 {name=l10 lab=vss}
C {gm_array_matched.sym} 960 -300 0 0 {name=Xgm2}
C {lab_pin.sym} 820 -400 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 820 -360 0 0 {name=l12 lab=outn}
C {lab_pin.sym} 1100 -400 0 1 {name=l13 lab=v1n}
C {lab_pin.sym} 1100 -360 0 1 {name=l14 lab=v1p}
C {lab_pin.sym} 820 -320 0 0 {name=l15 lab=vtune}
C {lab_pin.sym} 820 -280 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 820 -240 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 820 -200 0 0 {name=l18 lab=vbcas}
C {lab_pin.sym} 1100 -320 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1100 -280 0 1 {name=l20 lab=vss}
C {gm_array_fast.sym} 1360 -300 0 0 {name=Xgm3}
C {lab_pin.sym} 1220 -400 0 0 {name=l21 lab=v1p}
C {lab_pin.sym} 1220 -360 0 0 {name=l22 lab=v1n}
C {lab_pin.sym} 1500 -400 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 1500 -360 0 1 {name=l24 lab=outn}
C {lab_pin.sym} 1220 -320 0 0 {name=l25 lab=vtune}
C {lab_pin.sym} 1220 -280 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1220 -240 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=vbcas}
C {lab_pin.sym} 1500 -320 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1500 -280 0 1 {name=l30 lab=vss}
C {gm_array_fast.sym} 1760 -300 0 0 {name=Xgm4}
C {lab_pin.sym} 1620 -400 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 1620 -360 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 1900 -400 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1900 -360 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 1620 -320 0 0 {name=l35 lab=vtune}
C {lab_pin.sym} 1620 -280 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 1620 -240 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 1620 -200 0 0 {name=l38 lab=vbcas}
C {lab_pin.sym} 1900 -320 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1900 -280 0 1 {name=l40 lab=vss}
T {loads and common mode} 400 -60 0 0 0.4 0.4 {}
C {load_v1.sym} 560 100 0 0 {name=Xload1}
C {lab_pin.sym} 700 20 0 1 {name=l41 lab=v1p}
C {lab_pin.sym} 700 60 0 1 {name=l42 lab=v1n}
C {lab_pin.sym} 420 20 0 0 {name=l43 lab=ifix}
C {lab_pin.sym} 420 60 0 0 {name=l44 lab=cm1_i}
C {lab_pin.sym} 700 100 0 1 {name=l45 lab=vtail}
C {lab_pin.sym} 700 140 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 700 180 0 1 {name=l47 lab=vss}
C {load_v2.sym} 960 100 0 0 {name=Xload2}
C {lab_pin.sym} 1100 60 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 1100 100 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 820 60 0 0 {name=l50 lab=cm2_i}
C {lab_pin.sym} 820 100 0 0 {name=l51 lab=ifix}
C {lab_pin.sym} 1100 140 0 1 {name=l52 lab=vdd}
C {cmfb.sym} 1360 100 0 0 {name=Xcmfb1}
C {lab_pin.sym} 1220 40 0 0 {name=l53 lab=v1p}
C {lab_pin.sym} 1220 80 0 0 {name=l54 lab=v1n}
C {lab_pin.sym} 1220 120 0 0 {name=l55 lab=vcm_int}
C {lab_pin.sym} 1500 40 0 1 {name=l56 lab=cm1_o}
C {lab_pin.sym} 1220 160 0 0 {name=l57 lab=vtail}
C {lab_pin.sym} 1500 80 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1500 120 0 1 {name=l59 lab=vss}
C {cmfb.sym} 1760 100 0 0 {name=Xcmfb2}
C {lab_pin.sym} 1620 40 0 0 {name=l60 lab=outp}
C {lab_pin.sym} 1620 80 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1620 120 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 1900 40 0 1 {name=l63 lab=cm2_o}
C {lab_pin.sym} 1620 160 0 0 {name=l64 lab=vtail}
C {lab_pin.sym} 1900 80 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1900 120 0 1 {name=l66 lab=vss}
C {cm_ref.sym} 2160 100 0 0 {name=Xref}
C {lab_pin.sym} 2020 80 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 2300 80 0 1 {name=l68 lab=vcm_int}
C {lab_pin.sym} 2300 120 0 1 {name=l69 lab=vss}
T {cap banks} 400 300 0 0 0.4 0.4 {}
C {cap_bank_c1.sym} 560 460 0 0 {name=Xc1p}
C {lab_pin.sym} 700 400 0 1 {name=l70 lab=v1p}
C {lab_pin.sym} 420 400 0 0 {name=l71 lab=code0}
C {lab_pin.sym} 420 440 0 0 {name=l72 lab=code1}
C {lab_pin.sym} 420 480 0 0 {name=l73 lab=code2}
C {lab_pin.sym} 420 520 0 0 {name=l74 lab=code3}
C {lab_pin.sym} 700 440 0 1 {name=l75 lab=vss}
C {cap_bank_c1.sym} 960 460 0 0 {name=Xc1n}
C {lab_pin.sym} 1100 400 0 1 {name=l76 lab=v1n}
C {lab_pin.sym} 820 400 0 0 {name=l77 lab=code0}
C {lab_pin.sym} 820 440 0 0 {name=l78 lab=code1}
C {lab_pin.sym} 820 480 0 0 {name=l79 lab=code2}
C {lab_pin.sym} 820 520 0 0 {name=l80 lab=code3}
C {lab_pin.sym} 1100 440 0 1 {name=l81 lab=vss}
C {cap_bank_c2.sym} 1360 460 0 0 {name=Xc2p}
C {lab_pin.sym} 1500 400 0 1 {name=l82 lab=outp}
C {lab_pin.sym} 1220 400 0 0 {name=l83 lab=code0}
C {lab_pin.sym} 1220 440 0 0 {name=l84 lab=code1}
C {lab_pin.sym} 1220 480 0 0 {name=l85 lab=code2}
C {lab_pin.sym} 1220 520 0 0 {name=l86 lab=code3}
C {lab_pin.sym} 1500 440 0 1 {name=l87 lab=vss}
C {cap_bank_c2.sym} 1760 460 0 0 {name=Xc2n}
C {lab_pin.sym} 1900 400 0 1 {name=l88 lab=outn}
C {lab_pin.sym} 1620 400 0 0 {name=l89 lab=code0}
C {lab_pin.sym} 1620 440 0 0 {name=l90 lab=code1}
C {lab_pin.sym} 1620 480 0 0 {name=l91 lab=code2}
C {lab_pin.sym} 1620 520 0 0 {name=l92 lab=code3}
C {lab_pin.sym} 1900 440 0 1 {name=l93 lab=vss}

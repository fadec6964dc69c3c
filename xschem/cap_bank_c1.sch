v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank_c1: C1 units of one node and their bottom-plate switches (kavsize, lpf)} 0 -620 0 0 0.5 0.5 {}
T {XC: the generated cap_c1 array (sizing/lpf_arrays.spice, appended by the Makefile), bank 0 always in (bottom plate on vss).} 0 -580 0 0 0.3 0.3 {}
T {S1..S4 tie the bottom plates of banks 1..4 to vss when code0..code3 is high, sw_w x sw_l each.} 0 -555 0 0 0.3 0.3 {}
T {Every size: sizing/lpf_bridge.param, read by tcleval([kv NAME]) (xschem/xschemrc).} 0 -530 0 0 0.3 0.3 {}
C {iopin.sym} 200 -440 0 0 {name=p1 lab=top}
C {ipin.sym} 0 -440 0 0 {name=p2 lab=code0}
C {ipin.sym} 0 -410 0 0 {name=p3 lab=code1}
C {ipin.sym} 0 -380 0 0 {name=p4 lab=code2}
C {ipin.sym} 0 -350 0 0 {name=p5 lab=code3}
C {iopin.sym} 200 -410 0 0 {name=p6 lab=vss}
C {cap_c1.sym} 560 -300 0 0 {name=XC}
C {lab_pin.sym} 700 -400 0 1 {name=l1 lab=top}
C {lab_pin.sym} 700 -360 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 700 -320 0 1 {name=l3 lab=b1}
C {lab_pin.sym} 700 -280 0 1 {name=l4 lab=b2}
C {lab_pin.sym} 700 -240 0 1 {name=l5 lab=b3}
C {lab_pin.sym} 700 -200 0 1 {name=l6 lab=b4}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -60 0 0 {name=S1
l="tcleval([kv sw_l])"
w="tcleval([kv sw_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -60 0 0 {name=l7 lab=code0}
C {lab_pin.sym} 440 -90 0 1 {name=l8 lab=b1}
C {lab_pin.sym} 440 -30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 440 -60 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -60 0 0 {name=S2
l="tcleval([kv sw_l])"
w="tcleval([kv sw_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -60 0 0 {name=l11 lab=code1}
C {lab_pin.sym} 640 -90 0 1 {name=l12 lab=b2}
C {lab_pin.sym} 640 -30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 640 -60 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -60 0 0 {name=S3
l="tcleval([kv sw_l])"
w="tcleval([kv sw_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -60 0 0 {name=l15 lab=code2}
C {lab_pin.sym} 840 -90 0 1 {name=l16 lab=b3}
C {lab_pin.sym} 840 -30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 840 -60 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -60 0 0 {name=S4
l="tcleval([kv sw_l])"
w="tcleval([kv sw_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -60 0 0 {name=l19 lab=code3}
C {lab_pin.sym} 1040 -90 0 1 {name=l20 lab=b4}
C {lab_pin.sym} 1040 -30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1040 -60 0 1 {name=l22 lab=vss}

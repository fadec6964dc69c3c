v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load_v1: V1 load pair, fixed part mirrored from ifix, steered part from the CMFB1 diode (kavsize, lpf)} 0 -620 0 0 0.5 0.5 {}
T {One load unit is load1_w / load_units wide (finger_width), L = load1_l. MD: the ifix diode, one unit.} 0 -580 0 0 0.3 0.3 {}
T {MFp/MFn: load1_fixed units each from ifix. MT: one unit from ifix into the CMFB tail diode MN (vtail), MC decouples vtail.} 0 -555 0 0 0.3 0.3 {}
T {MSD: diode of the steered mirror on cmi (CMFB1 output), MSp/MSn: st1_m devices each of st1_w x st1_l.} 0 -530 0 0 0.3 0.3 {}
T {Every size: sizing/lpf_bridge.param, read by tcleval([kv NAME]) (xschem/xschemrc).} 0 -505 0 0 0.3 0.3 {}
C {opin.sym} 200 -440 0 0 {name=p1 lab=outp}
C {opin.sym} 200 -410 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 -440 0 0 {name=p3 lab=ifix}
C {ipin.sym} 0 -410 0 0 {name=p4 lab=cmi}
C {opin.sym} 200 -380 0 0 {name=p5 lab=vtail}
C {iopin.sym} 200 -350 0 0 {name=p6 lab=vdd}
C {iopin.sym} 200 -320 0 0 {name=p7 lab=vss}
T {fixed part} 400 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -380 0 0 {name=MD
l="tcleval([kv load1_l])"
w="tcleval([finger_width load1_w load_units])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -380 0 0 {name=l1 lab=ifix}
C {lab_pin.sym} 440 -410 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 440 -350 0 1 {name=l3 lab=ifix}
C {lab_pin.sym} 440 -380 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -380 0 0 {name=MFp
l="tcleval([kv load1_l])"
w="tcleval([finger_width load1_w load_units])"
ng=1
m="tcleval([kv load1_fixed])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -380 0 0 {name=l5 lab=ifix}
C {lab_pin.sym} 640 -410 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 640 -350 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 640 -380 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -380 0 0 {name=MFn
l="tcleval([kv load1_l])"
w="tcleval([finger_width load1_w load_units])"
ng=1
m="tcleval([kv load1_fixed])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -380 0 0 {name=l9 lab=ifix}
C {lab_pin.sym} 840 -410 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 840 -350 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 840 -380 0 1 {name=l12 lab=vdd}
T {CMFB tail bias} 400 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -180 0 0 {name=MT
l="tcleval([kv load1_l])"
w="tcleval([finger_width load1_w load_units])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -180 0 0 {name=l13 lab=ifix}
C {lab_pin.sym} 440 -210 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 440 -150 0 1 {name=l15 lab=vtail}
C {lab_pin.sym} 440 -180 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -180 0 0 {name=MN
l="tcleval([kv cmt_l])"
w="tcleval([kv cmt_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -180 0 0 {name=l17 lab=vtail}
C {lab_pin.sym} 640 -210 0 1 {name=l18 lab=vtail}
C {lab_pin.sym} 640 -150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 640 -180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -180 0 0 {name=MC
l="tcleval([kv cdec_l])"
w="tcleval([kv cdec_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -180 0 0 {name=l21 lab=vtail}
C {lab_pin.sym} 840 -210 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 840 -150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 840 -180 0 1 {name=l24 lab=vss}
T {steered part} 400 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 20 0 0 {name=MSD
l="tcleval([kv st1_l])"
w="tcleval([kv st1_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 20 0 0 {name=l25 lab=cmi}
C {lab_pin.sym} 440 -10 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 440 50 0 1 {name=l27 lab=cmi}
C {lab_pin.sym} 440 20 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 20 0 0 {name=MSp
l="tcleval([kv st1_l])"
w="tcleval([kv st1_w])"
ng=1
m="tcleval([kv st1_m])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 20 0 0 {name=l29 lab=cmi}
C {lab_pin.sym} 640 -10 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 640 50 0 1 {name=l31 lab=outp}
C {lab_pin.sym} 640 20 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 20 0 0 {name=MSn
l="tcleval([kv st1_l])"
w="tcleval([kv st1_w])"
ng=1
m="tcleval([kv st1_m])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 20 0 0 {name=l33 lab=cmi}
C {lab_pin.sym} 840 -10 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 840 50 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 840 20 0 1 {name=l36 lab=vdd}

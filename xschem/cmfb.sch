v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: common-mode sense of one node pair (kavsize, lpf)} 0 -620 0 0 0.5 0.5 {}
T {Two nmos pairs, MAp/MAr on tail MTa and MBn/MBr on tail MTb; the reference sides (gate vref) sum into out.} 0 -580 0 0 0.3 0.3 {}
T {The sense sides drain to vdd. Tails: cmt_m devices of cmt_w x cmt_l each, gate vtail (load_v1 bias).} 0 -555 0 0 0.3 0.3 {}
T {Every size: sizing/lpf_bridge.param, read by tcleval([kv NAME]) (xschem/xschemrc).} 0 -530 0 0 0.3 0.3 {}
C {ipin.sym} 0 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -410 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -380 0 0 {name=p3 lab=vref}
C {opin.sym} 200 -440 0 0 {name=p4 lab=out}
C {ipin.sym} 0 -350 0 0 {name=p5 lab=vtail}
C {iopin.sym} 200 -410 0 0 {name=p6 lab=vdd}
C {iopin.sym} 200 -380 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -300 0 0 {name=MAp
l="tcleval([kv cmi_l])"
w="tcleval([kv cmi_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -300 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 440 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 440 -270 0 1 {name=l3 lab=ta}
C {lab_pin.sym} 440 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -300 0 0 {name=MAr
l="tcleval([kv cmi_l])"
w="tcleval([kv cmi_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -300 0 0 {name=l5 lab=vref}
C {lab_pin.sym} 640 -330 0 1 {name=l6 lab=out}
C {lab_pin.sym} 640 -270 0 1 {name=l7 lab=ta}
C {lab_pin.sym} 640 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -300 0 0 {name=MBn
l="tcleval([kv cmi_l])"
w="tcleval([kv cmi_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 -300 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 840 -330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 840 -270 0 1 {name=l11 lab=tb}
C {lab_pin.sym} 840 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -300 0 0 {name=MBr
l="tcleval([kv cmi_l])"
w="tcleval([kv cmi_w])"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -300 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 1040 -330 0 1 {name=l14 lab=out}
C {lab_pin.sym} 1040 -270 0 1 {name=l15 lab=tb}
C {lab_pin.sym} 1040 -300 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -160 0 0 {name=MTa
l="tcleval([kv cmt_l])"
w="tcleval([kv cmt_w])"
ng=1
m="tcleval([kv cmt_m])"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -160 0 0 {name=l17 lab=vtail}
C {lab_pin.sym} 540 -190 0 1 {name=l18 lab=ta}
C {lab_pin.sym} 540 -130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 -160 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -160 0 0 {name=MTb
l="tcleval([kv cmt_l])"
w="tcleval([kv cmt_w])"
ng=1
m="tcleval([kv cmt_m])"
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 -160 0 0 {name=l21 lab=vtail}
C {lab_pin.sym} 940 -190 0 1 {name=l22 lab=tb}
C {lab_pin.sym} 940 -130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 940 -160 0 1 {name=l24 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load_v2: V2 load pair, all of it steered by CMFB2 (kavsize, lpf)} 0 -620 0 0 0.5 0.5 {}
T {MB bleeds bleed_units load units from the ifix copy gate (vfix) into the diode node cmi, one device (unit_width).} 0 -580 0 0 0.3 0.3 {}
T {MSD: diode of the steered mirror on cmi (CMFB2 output), MSp/MSn: st2_m devices each of st2_w x st2_l.} 0 -555 0 0 0.3 0.3 {}
T {Every size: sizing/lpf_bridge.param, read by tcleval([kv NAME]) (xschem/xschemrc).} 0 -530 0 0 0.3 0.3 {}
C {opin.sym} 200 -440 0 0 {name=p1 lab=outp}
C {opin.sym} 200 -410 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 -440 0 0 {name=p3 lab=cmi}
C {ipin.sym} 0 -410 0 0 {name=p4 lab=vfix}
C {iopin.sym} 200 -380 0 0 {name=p5 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -380 0 0 {name=MB
l="tcleval([kv load1_l])"
w="tcleval([unit_width load1_w load_units bleed_units])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -380 0 0 {name=l1 lab=vfix}
C {lab_pin.sym} 440 -410 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 440 -350 0 1 {name=l3 lab=cmi}
C {lab_pin.sym} 440 -380 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -220 0 0 {name=MSD
l="tcleval([kv st2_l])"
w="tcleval([kv st2_w])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 400 -220 0 0 {name=l5 lab=cmi}
C {lab_pin.sym} 440 -250 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 440 -190 0 1 {name=l7 lab=cmi}
C {lab_pin.sym} 440 -220 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -220 0 0 {name=MSp
l="tcleval([kv st2_l])"
w="tcleval([kv st2_w])"
ng=1
m="tcleval([kv st2_m])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -220 0 0 {name=l9 lab=cmi}
C {lab_pin.sym} 640 -250 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 640 -190 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 640 -220 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -220 0 0 {name=MSn
l="tcleval([kv st2_l])"
w="tcleval([kv st2_w])"
ng=1
m="tcleval([kv st2_m])"
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 800 -220 0 0 {name=l13 lab=cmi}
C {lab_pin.sym} 840 -250 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 840 -190 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 840 -220 0 1 {name=l16 lab=vdd}

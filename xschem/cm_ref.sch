v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_ref: internal common-mode reference vcm_int, a tap of an rhigh chain from vcm to vss (kavsize, lpf)} 0 -620 0 0 0.5 0.5 {}
T {RT1..RT4 above the tap, RB1..RB21 below it, every unit rhigh of rref_w x rref_l, b=0, body on vss.} 0 -580 0 0 0.3 0.3 {}
T {The units are drawn one by one: m=tcleval([drawn_units NAME COUNT]) fails the netlist if rref_top or rref_bottom} 0 -555 0 0 0.3 0.3 {}
T {no longer matches the drawn count (xschem/xschemrc).} 0 -530 0 0 0.3 0.3 {}
C {ipin.sym} 0 -440 0 0 {name=p1 lab=vcm}
C {opin.sym} 200 -440 0 0 {name=p2 lab=vcm_int}
C {iopin.sym} 200 -410 0 0 {name=p3 lab=vss}
T {above the tap} 400 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 420 -360 0 0 {name=RT1
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 4])"
}
C {lab_pin.sym} 420 -390 0 1 {name=l1 lab=vcm}
C {lab_pin.sym} 420 -330 0 1 {name=l2 lab=t1}
C {sg13g2_pr/rhigh.sym} 540 -360 0 0 {name=RT2
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 4])"
}
C {lab_pin.sym} 540 -390 0 1 {name=l3 lab=t1}
C {lab_pin.sym} 540 -330 0 1 {name=l4 lab=t2}
C {sg13g2_pr/rhigh.sym} 660 -360 0 0 {name=RT3
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 4])"
}
C {lab_pin.sym} 660 -390 0 1 {name=l5 lab=t2}
C {lab_pin.sym} 660 -330 0 1 {name=l6 lab=t3}
C {sg13g2_pr/rhigh.sym} 780 -360 0 0 {name=RT4
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 4])"
}
C {lab_pin.sym} 780 -390 0 1 {name=l7 lab=t3}
C {lab_pin.sym} 780 -330 0 1 {name=l8 lab=vcm_int}
T {below the tap} 400 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 420 -160 0 0 {name=RB1
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 420 -190 0 1 {name=l9 lab=vcm_int}
C {lab_pin.sym} 420 -130 0 1 {name=l10 lab=b1}
C {sg13g2_pr/rhigh.sym} 540 -160 0 0 {name=RB2
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 540 -190 0 1 {name=l11 lab=b1}
C {lab_pin.sym} 540 -130 0 1 {name=l12 lab=b2}
C {sg13g2_pr/rhigh.sym} 660 -160 0 0 {name=RB3
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 660 -190 0 1 {name=l13 lab=b2}
C {lab_pin.sym} 660 -130 0 1 {name=l14 lab=b3}
C {sg13g2_pr/rhigh.sym} 780 -160 0 0 {name=RB4
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 780 -190 0 1 {name=l15 lab=b3}
C {lab_pin.sym} 780 -130 0 1 {name=l16 lab=b4}
C {sg13g2_pr/rhigh.sym} 900 -160 0 0 {name=RB5
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 900 -190 0 1 {name=l17 lab=b4}
C {lab_pin.sym} 900 -130 0 1 {name=l18 lab=b5}
C {sg13g2_pr/rhigh.sym} 1020 -160 0 0 {name=RB6
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 1020 -190 0 1 {name=l19 lab=b5}
C {lab_pin.sym} 1020 -130 0 1 {name=l20 lab=b6}
C {sg13g2_pr/rhigh.sym} 1140 -160 0 0 {name=RB7
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 1140 -190 0 1 {name=l21 lab=b6}
C {lab_pin.sym} 1140 -130 0 1 {name=l22 lab=b7}
C {sg13g2_pr/rhigh.sym} 420 -20 0 0 {name=RB8
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 420 -50 0 1 {name=l23 lab=b7}
C {lab_pin.sym} 420 10 0 1 {name=l24 lab=b8}
C {sg13g2_pr/rhigh.sym} 540 -20 0 0 {name=RB9
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 540 -50 0 1 {name=l25 lab=b8}
C {lab_pin.sym} 540 10 0 1 {name=l26 lab=b9}
C {sg13g2_pr/rhigh.sym} 660 -20 0 0 {name=RB10
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 660 -50 0 1 {name=l27 lab=b9}
C {lab_pin.sym} 660 10 0 1 {name=l28 lab=b10}
C {sg13g2_pr/rhigh.sym} 780 -20 0 0 {name=RB11
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 780 -50 0 1 {name=l29 lab=b10}
C {lab_pin.sym} 780 10 0 1 {name=l30 lab=b11}
C {sg13g2_pr/rhigh.sym} 900 -20 0 0 {name=RB12
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 900 -50 0 1 {name=l31 lab=b11}
C {lab_pin.sym} 900 10 0 1 {name=l32 lab=b12}
C {sg13g2_pr/rhigh.sym} 1020 -20 0 0 {name=RB13
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 1020 -50 0 1 {name=l33 lab=b12}
C {lab_pin.sym} 1020 10 0 1 {name=l34 lab=b13}
C {sg13g2_pr/rhigh.sym} 1140 -20 0 0 {name=RB14
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 1140 -50 0 1 {name=l35 lab=b13}
C {lab_pin.sym} 1140 10 0 1 {name=l36 lab=b14}
C {sg13g2_pr/rhigh.sym} 420 120 0 0 {name=RB15
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 420 90 0 1 {name=l37 lab=b14}
C {lab_pin.sym} 420 150 0 1 {name=l38 lab=b15}
C {sg13g2_pr/rhigh.sym} 540 120 0 0 {name=RB16
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 540 90 0 1 {name=l39 lab=b15}
C {lab_pin.sym} 540 150 0 1 {name=l40 lab=b16}
C {sg13g2_pr/rhigh.sym} 660 120 0 0 {name=RB17
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 660 90 0 1 {name=l41 lab=b16}
C {lab_pin.sym} 660 150 0 1 {name=l42 lab=b17}
C {sg13g2_pr/rhigh.sym} 780 120 0 0 {name=RB18
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 780 90 0 1 {name=l43 lab=b17}
C {lab_pin.sym} 780 150 0 1 {name=l44 lab=b18}
C {sg13g2_pr/rhigh.sym} 900 120 0 0 {name=RB19
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 900 90 0 1 {name=l45 lab=b18}
C {lab_pin.sym} 900 150 0 1 {name=l46 lab=b19}
C {sg13g2_pr/rhigh.sym} 1020 120 0 0 {name=RB20
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 1020 90 0 1 {name=l47 lab=b19}
C {lab_pin.sym} 1020 150 0 1 {name=l48 lab=b20}
C {sg13g2_pr/rhigh.sym} 1140 120 0 0 {name=RB21
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 21])"
}
C {lab_pin.sym} 1140 90 0 1 {name=l49 lab=b20}
C {lab_pin.sym} 1140 150 0 1 {name=l50 lab=vss}

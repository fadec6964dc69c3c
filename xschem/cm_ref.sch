v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_ref: internal common-mode reference vcm_int, a tap of an rhigh chain from vcm to vss (kavsize, lpf)} 0 -1000 0 0 0.5 0.5 {}
T {RT1..RT1 above the tap, RB1..RB17 below it, every unit rhigh of rref_w x rref_l, b=0, body on vss.} 0 -960 0 0 0.3 0.3 {}
T {The units are drawn one by one: m=tcleval([drawn_units NAME COUNT]) fails the netlist if rref_top or rref_bottom} 0 -935 0 0 0.3 0.3 {}
T {no longer matches the drawn count (xschem/xschemrc). Drawn by xschem/cm_ref.py from the sizing's counts.} 0 -910 0 0 0.3 0.3 {}
T {above the tap} 230 -860 0 0 0.4 0.4 {}
N 80 -830 200 -830 {lab=vcm}
N 200 -830 200 -790 {lab=vcm}
N 200 -730 200 -710 {lab=vcm_int}
N 80 -710 200 -710 {lab=vcm_int}
N 200 -710 200 -650 {lab=vcm_int}
N 200 -590 200 -570 {}
N 200 -510 200 -490 {}
N 200 -430 200 -410 {}
N 200 -350 200 -330 {}
N 200 -270 200 -250 {}
N 200 -190 200 -170 {}
N 200 -110 200 -90 {}
N 200 -30 200 -10 {}
N 200 50 200 70 {}
N 200 130 200 150 {}
N 200 210 200 230 {}
N 200 290 200 310 {}
N 200 310 260 310 {}
N 260 310 260 -430 {}
N 260 -430 320 -430 {}
N 320 -430 320 -410 {}
N 320 -350 320 -330 {}
N 320 -270 320 -250 {}
N 320 -190 320 -170 {}
N 320 -110 320 -90 {}
N 320 -30 320 10 {lab=vss}
N 320 10 480 10 {lab=vss}
C {ipin.sym} 80 -830 0 0 {name=p1 lab=vcm}
C {sg13g2_pr/rhigh.sym} 200 -760 0 0 {name=RT1
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 1])"
}
C {opin.sym} 80 -710 0 0 {name=p2 lab=vcm_int}
C {sg13g2_pr/rhigh.sym} 200 -620 0 0 {name=RB1
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 -540 0 0 {name=RB2
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 -460 0 0 {name=RB3
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 -380 0 0 {name=RB4
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 -300 0 0 {name=RB5
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 -220 0 0 {name=RB6
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 -140 0 0 {name=RB7
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 -60 0 0 {name=RB8
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 20 0 0 {name=RB9
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=RB10
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 180 0 0 {name=RB11
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 200 260 0 0 {name=RB12
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 320 -380 0 0 {name=RB13
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 320 -300 0 0 {name=RB14
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 320 -220 0 0 {name=RB15
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 320 -140 0 0 {name=RB16
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {sg13g2_pr/rhigh.sym} 320 -60 0 0 {name=RB17
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 17])"
}
C {iopin.sym} 480 10 0 0 {name=p3 lab=vss}

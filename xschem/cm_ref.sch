v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_ref: internal common-mode reference vcm_int, a tap of an rhigh chain from vcm to vss (kavsize, lpf)} 0 -1000 0 0 0.5 0.5 {}
T {RT1..RT4 above the tap, RB1..RB25 below it, every unit rhigh of rref_w x rref_l, b=0, body on vss.} 0 -960 0 0 0.3 0.3 {}
T {The units are drawn one by one: m=tcleval([drawn_units NAME COUNT]) fails the netlist if rref_top or rref_bottom} 0 -935 0 0 0.3 0.3 {}
T {no longer matches the drawn count (xschem/xschemrc).} 0 -910 0 0 0.3 0.3 {}
N 80 -830 200 -830 {lab=vcm}
N 200 -830 200 -790 {lab=vcm}
N 200 -730 200 -710 {}
N 200 -650 200 -630 {}
N 200 -570 200 -550 {}
N 200 -490 200 -470 {lab=vcm_int}
N 80 -470 200 -470 {lab=vcm_int}
N 200 -470 200 -410 {lab=vcm_int}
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
N 320 -30 320 -10 {}
N 320 50 320 70 {}
N 320 130 320 150 {}
N 320 210 320 230 {}
N 320 230 380 230 {}
N 380 230 380 -430 {}
N 380 -430 440 -430 {}
N 440 -430 440 -410 {}
N 440 -350 440 -330 {}
N 440 -270 440 -250 {}
N 440 -190 440 -170 {}
N 440 -110 440 -90 {}
N 440 -30 440 -10 {}
N 440 50 440 70 {}
N 440 130 440 150 {}
N 440 210 440 250 {lab=vss}
N 440 250 600 250 {lab=vss}
T {above the tap} 230 -860 0 0 0.4 0.4 {}
C {ipin.sym} 80 -830 0 0 {name=p1 lab=vcm}
C {sg13g2_pr/rhigh.sym} 200 -760 0 0 {name=RT1
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 4])"
}
C {sg13g2_pr/rhigh.sym} 200 -680 0 0 {name=RT2
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 4])"
}
C {sg13g2_pr/rhigh.sym} 200 -600 0 0 {name=RT3
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 4])"
}
C {sg13g2_pr/rhigh.sym} 200 -520 0 0 {name=RT4
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_top 4])"
}
C {opin.sym} 80 -470 0 0 {name=p2 lab=vcm_int}
T {below the tap} 230 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 200 -380 0 0 {name=RB1
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 200 -300 0 0 {name=RB2
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 200 -220 0 0 {name=RB3
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 200 -140 0 0 {name=RB4
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 200 -60 0 0 {name=RB5
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 200 20 0 0 {name=RB6
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=RB7
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 200 180 0 0 {name=RB8
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 200 260 0 0 {name=RB9
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 320 -380 0 0 {name=RB10
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 320 -300 0 0 {name=RB11
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 320 -220 0 0 {name=RB12
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 320 -140 0 0 {name=RB13
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 320 -60 0 0 {name=RB14
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 320 20 0 0 {name=RB15
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 320 100 0 0 {name=RB16
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 320 180 0 0 {name=RB17
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 440 -380 0 0 {name=RB18
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 440 -300 0 0 {name=RB19
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 440 -220 0 0 {name=RB20
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 440 -140 0 0 {name=RB21
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 440 -60 0 0 {name=RB22
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 440 20 0 0 {name=RB23
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 440 100 0 0 {name=RB24
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {sg13g2_pr/rhigh.sym} 440 180 0 0 {name=RB25
w="tcleval([kv rref_w])"
l="tcleval([kv rref_l])"
model=rhigh
body=vss
spiceprefix=X
b=0
m="tcleval([drawn_units rref_bottom 25])"
}
C {iopin.sym} 600 250 0 0 {name=p3 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.25 0.25 {hcenter=true}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vcm dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=vcm_int dir=out}
B 5 137.5 17.5 142.5 22.5 {name=vss dir=inout}
L 4 -140 -20 -100 -20 {}
T {vcm} -95 -26 0 0 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {vcm_int} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 140 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}

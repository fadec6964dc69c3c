v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
T {@symname} 0 -120 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
B 5 137.5 -62.5 142.5 -57.5 {name=top dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=code0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=code1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=code2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=code3 dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=vss dir=inout}
L 4 100 -60 140 -60 {}
T {top} 95 -66 0 1 0.2 0.2 {}
L 4 -140 -60 -100 -60 {}
T {code0} -95 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {code1} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {code2} -95 14 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {code3} -95 54 0 0 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {vss} 95 -26 0 1 0.2 0.2 {}

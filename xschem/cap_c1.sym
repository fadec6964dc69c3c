v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cap_c1"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 100 -130 100 130 {}
L 4 100 130 -100 130 {}
L 4 -100 130 -100 -130 {}
T {@symname} 0 -160 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.25 0.25 {hcenter=true}
B 5 137.5 -102.5 142.5 -97.5 {name=top dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=b0 dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=b1 dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=b2 dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=b3 dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=b4 dir=inout}
L 4 100 -100 140 -100 {}
T {top} 95 -106 0 1 0.2 0.2 {}
L 4 100 -60 140 -60 {}
T {b0} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {b1} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 140 20 {}
T {b2} 95 14 0 1 0.2 0.2 {}
L 4 100 60 140 60 {}
T {b3} 95 54 0 1 0.2 0.2 {}
L 4 100 100 140 100 {}
T {b4} 95 94 0 1 0.2 0.2 {}

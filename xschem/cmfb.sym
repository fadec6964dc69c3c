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
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=vref dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=out dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=vtail dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=vdd dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=vss dir=inout}
L 4 -140 -60 -100 -60 {}
T {inp} -95 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {inn} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {vref} -95 14 0 0 0.2 0.2 {}
L 4 100 -60 140 -60 {}
T {out} 95 -66 0 1 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {vtail} -95 54 0 0 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {vdd} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 140 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}

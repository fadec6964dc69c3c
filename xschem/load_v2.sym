v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.25 0.25 {hcenter=true}
B 5 137.5 -42.5 142.5 -37.5 {name=outp dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=outn dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=cmi dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=vfix dir=in}
B 5 137.5 37.5 142.5 42.5 {name=vdd dir=inout}
L 4 100 -40 140 -40 {}
T {outp} 95 -46 0 1 0.2 0.2 {}
L 4 100 0 140 0 {}
T {outn} 95 -6 0 1 0.2 0.2 {}
L 4 -140 -40 -100 -40 {}
T {cmi} -95 -46 0 0 0.2 0.2 {}
L 4 -140 0 -100 0 {}
T {vfix} -95 -6 0 0 0.2 0.2 {}
L 4 100 40 140 40 {}
T {vdd} 95 34 0 1 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist gm_array_matched"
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
B 5 -142.5 -102.5 -137.5 -97.5 {name=inp dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=outp dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=outn dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vtune dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=vbp dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=vbn dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=vbcas dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=vdd dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=vss dir=inout}
L 4 -140 -100 -100 -100 {}
T {inp} -95 -106 0 0 0.2 0.2 {}
L 4 -140 -60 -100 -60 {}
T {inn} -95 -66 0 0 0.2 0.2 {}
L 4 100 -100 140 -100 {}
T {outp} 95 -106 0 1 0.2 0.2 {}
L 4 100 -60 140 -60 {}
T {outn} 95 -66 0 1 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {vtune} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {vbp} -95 14 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {vbn} -95 54 0 0 0.2 0.2 {}
L 4 -140 100 -100 100 {}
T {vbcas} -95 94 0 0 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {vdd} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 140 20 {}
T {vss} 95 14 0 1 0.2 0.2 {}

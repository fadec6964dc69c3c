v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -290 100 -290 {}
L 4 100 -290 100 290 {}
L 4 100 290 -100 290 {}
L 4 -100 290 -100 -290 {}
T {@symname} 0 -320 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 295 0 0 0.25 0.25 {hcenter=true}
B 5 -142.5 -262.5 -137.5 -257.5 {name=inp dir=in}
B 5 -142.5 -222.5 -137.5 -217.5 {name=inn dir=in}
B 5 137.5 -262.5 142.5 -257.5 {name=outp dir=out}
B 5 137.5 -222.5 142.5 -217.5 {name=outn dir=out}
B 5 -142.5 -182.5 -137.5 -177.5 {name=vcm dir=in}
B 5 -142.5 -142.5 -137.5 -137.5 {name=vtune dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=ifix dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=code0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=code1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=code2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=code3 dir=in}
B 5 137.5 -182.5 142.5 -177.5 {name=cm1_o dir=out}
B 5 -142.5 97.5 -137.5 102.5 {name=cm1_i dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=cm2_o dir=out}
B 5 -142.5 137.5 -137.5 142.5 {name=cm2_i dir=in}
B 5 -142.5 177.5 -137.5 182.5 {name=vbp dir=in}
B 5 -142.5 217.5 -137.5 222.5 {name=vbn dir=in}
B 5 -142.5 257.5 -137.5 262.5 {name=vbcas dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=vdd dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=vss dir=inout}
L 4 -140 -260 -100 -260 {}
T {inp} -95 -266 0 0 0.2 0.2 {}
L 4 -140 -220 -100 -220 {}
T {inn} -95 -226 0 0 0.2 0.2 {}
L 4 100 -260 140 -260 {}
T {outp} 95 -266 0 1 0.2 0.2 {}
L 4 100 -220 140 -220 {}
T {outn} 95 -226 0 1 0.2 0.2 {}
L 4 -140 -180 -100 -180 {}
T {vcm} -95 -186 0 0 0.2 0.2 {}
L 4 -140 -140 -100 -140 {}
T {vtune} -95 -146 0 0 0.2 0.2 {}
L 4 -140 -100 -100 -100 {}
T {ifix} -95 -106 0 0 0.2 0.2 {}
L 4 -140 -60 -100 -60 {}
T {code0} -95 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {code1} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {code2} -95 14 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {code3} -95 54 0 0 0.2 0.2 {}
L 4 100 -180 140 -180 {}
T {cm1_o} 95 -186 0 1 0.2 0.2 {}
L 4 -140 100 -100 100 {}
T {cm1_i} -95 94 0 0 0.2 0.2 {}
L 4 100 -140 140 -140 {}
T {cm2_o} 95 -146 0 1 0.2 0.2 {}
L 4 -140 140 -100 140 {}
T {cm2_i} -95 134 0 0 0.2 0.2 {}
L 4 -140 180 -100 180 {}
T {vbp} -95 174 0 0 0.2 0.2 {}
L 4 -140 220 -100 220 {}
T {vbn} -95 214 0 0 0.2 0.2 {}
L 4 -140 260 -100 260 {}
T {vbcas} -95 254 0 0 0.2 0.2 {}
L 4 100 -100 140 -100 {}
T {vdd} 95 -106 0 1 0.2 0.2 {}
L 4 100 -60 140 -60 {}
T {vss} 95 -66 0 1 0.2 0.2 {}

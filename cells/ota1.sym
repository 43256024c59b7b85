v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -80 -100 -100 -100 {}
T {inp} -76 -106 0 0 0.15 0.15 {}
L 4 -80 -80 -100 -80 {}
T {inn} -76 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -100 -60 {}
T {vcm} -76 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -100 -40 {}
T {ibias} -76 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -100 -20 {}
T {ph1} -76 -26 0 0 0.15 0.15 {}
L 4 -80 0 -100 0 {}
T {ph1b} -76 -6 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
T {ph2} -76 14 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
T {ph2b} -76 34 0 0 0.15 0.15 {}
L 4 -80 60 -100 60 {}
T {rst} -76 54 0 0 0.15 0.15 {}
L 4 -80 80 -100 80 {}
T {rstb} -76 74 0 0 0.15 0.15 {}
L 4 80 -100 100 -100 {}
T {outp} 76 -106 0 1 0.15 0.15 {}
L 4 80 -80 100 -80 {}
T {outn} 76 -86 0 1 0.15 0.15 {}
L 4 -20 -120 -20 -140 {}
T {avdd} -17 -116 0 0 0.15 0.15 {}
L 4 -20 120 -20 140 {}
T {avss} -17 106 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=outp dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=outn dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vcm dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ibias dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ph1 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph1b dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ph2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ph2b dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=rst dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=rstb dir=in}
B 5 -22.5 -142.5 -17.5 -137.5 {name=avdd dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=avss dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 145 0 0 0.2 0.2 {}

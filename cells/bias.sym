v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 80 60 80 {}
L 4 -60 -20 -60 80 {}
L 4 60 -20 60 80 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vcmi dir=out}
T {vcmi} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ib1 dir=out}
T {ib1} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=ib2 dir=out}
T {ib2} -55 35 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=avdd dir=inout}
T {avdd} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=avss dir=inout}
T {avss} 55 15 0 1 0.15 0.15 {}
T {@symname} -20 85 0 0 0.2 0.2 {}
T {@name} -20 -35 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 -50 80 50 80 {}
L 4 -50 -60 -50 80 {}
L 4 50 -60 50 80 {}
L 7 -70 -40 -50 -40 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=inp dir=in}
T {inp} -45 -45 0 0 0.15 0.15 {}
L 7 -70 -20 -50 -20 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=inn dir=in}
T {inn} -45 -25 0 0 0.15 0.15 {}
L 7 -70 0 -50 0 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=refp dir=in}
T {refp} -45 -5 0 0 0.15 0.15 {}
L 7 -70 20 -50 20 {}
B 5 -72.5 17.5 -67.5 22.5 {name=refn dir=in}
T {refn} -45 15 0 0 0.15 0.15 {}
L 7 -70 40 -50 40 {}
B 5 -72.5 37.5 -67.5 42.5 {name=clk dir=in}
T {clk} -45 35 0 0 0.15 0.15 {}
L 7 -70 60 -50 60 {}
B 5 -72.5 57.5 -67.5 62.5 {name=vb dir=in}
T {vb} -45 55 0 0 0.15 0.15 {}
L 7 70 -40 50 -40 {}
B 5 67.5 -42.5 72.5 -37.5 {name=q dir=out}
T {q} 45 -45 0 1 0.15 0.15 {}
L 7 70 -20 50 -20 {}
B 5 67.5 -22.5 72.5 -17.5 {name=qb dir=out}
T {qb} 45 -25 0 1 0.15 0.15 {}
L 7 70 0 50 0 {}
B 5 67.5 -2.5 72.5 2.5 {name=avdd dir=inout}
T {avdd} 45 -5 0 1 0.15 0.15 {}
L 7 70 20 50 20 {}
B 5 67.5 17.5 72.5 22.5 {name=avss dir=inout}
T {avss} 45 15 0 1 0.15 0.15 {}
T {@symname} -45 85 0 0 0.2 0.2 {}
T {@name} -45 -80 0 0 0.2 0.2 {}

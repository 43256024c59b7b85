v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 7 -70 -30 -50 -30 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=a dir=in}
T {a} -45 -35 0 0 0.15 0.15 {}
L 7 70 -30 50 -30 {}
B 5 67.5 -32.5 72.5 -27.5 {name=y dir=out}
T {y} 45 -35 0 1 0.15 0.15 {}
L 7 70 -10 50 -10 {}
B 5 67.5 -12.5 72.5 -7.5 {name=dvdd dir=inout}
T {dvdd} 45 -15 0 1 0.15 0.15 {}
L 7 70 10 50 10 {}
B 5 67.5 7.5 72.5 12.5 {name=avdd dir=inout}
T {avdd} 45 5 0 1 0.15 0.15 {}
L 7 70 30 50 30 {}
B 5 67.5 27.5 72.5 32.5 {name=avss dir=inout}
T {avss} 45 25 0 1 0.15 0.15 {}
T {@symname} -45 55 0 0 0.2 0.2 {}
T {@name} -45 -70 0 0 0.2 0.2 {}

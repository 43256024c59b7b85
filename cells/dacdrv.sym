v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -70 50 -70 {}
L 4 -50 70 50 70 {}
L 4 -50 -70 -50 70 {}
L 4 50 -70 50 70 {}
L 7 -70 -50 -50 -50 {}
B 5 -72.5 -52.5 -67.5 -47.5 {name=q dir=in}
T {q} -45 -55 0 0 0.15 0.15 {}
L 7 -70 -30 -50 -30 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=qb dir=in}
T {qb} -45 -35 0 0 0.15 0.15 {}
L 7 -70 -10 -50 -10 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=ph2d dir=in}
T {ph2d} -45 -15 0 0 0.15 0.15 {}
L 7 -70 10 -50 10 {}
B 5 -72.5 7.5 -67.5 12.5 {name=rst dir=in}
T {rst} -45 5 0 0 0.15 0.15 {}
L 7 70 -50 50 -50 {}
B 5 67.5 -52.5 72.5 -47.5 {name=hi dir=out}
T {hi} 45 -55 0 1 0.15 0.15 {}
L 7 70 -30 50 -30 {}
B 5 67.5 -32.5 72.5 -27.5 {name=hib dir=out}
T {hib} 45 -35 0 1 0.15 0.15 {}
L 7 70 -10 50 -10 {}
B 5 67.5 -12.5 72.5 -7.5 {name=lo dir=out}
T {lo} 45 -15 0 1 0.15 0.15 {}
L 7 70 10 50 10 {}
B 5 67.5 7.5 72.5 12.5 {name=lob dir=out}
T {lob} 45 5 0 1 0.15 0.15 {}
L 7 70 30 50 30 {}
B 5 67.5 27.5 72.5 32.5 {name=avdd dir=inout}
T {avdd} 45 25 0 1 0.15 0.15 {}
L 7 70 50 50 50 {}
B 5 67.5 47.5 72.5 52.5 {name=avss dir=inout}
T {avss} 45 45 0 1 0.15 0.15 {}
T {@symname} -45 75 0 0 0.2 0.2 {}
T {@name} -45 -90 0 0 0.2 0.2 {}

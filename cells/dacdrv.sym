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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=q dir=in}
T {q} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=qb dir=in}
T {qb} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=en dir=in}
T {en} -55 35 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=hi dir=out}
T {hi} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=hib dir=out}
T {hib} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=lo dir=out}
T {lo} 55 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=lob dir=out}
T {lob} 55 55 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=avdd dir=inout}
T {avdd} 55 75 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=avss dir=inout}
T {avss} 55 95 0 1 0.15 0.15 {}
T {@symname} -20 125 0 0 0.2 0.2 {}
T {@name} -20 -35 0 0 0.2 0.2 {}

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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=clk dir=in}
T {clk} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=rstin dir=in}
T {rstin} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=ph1 dir=out}
T {ph1} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=ph1b dir=out}
T {ph1b} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=ph2 dir=out}
T {ph2} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=ph2b dir=out}
T {ph2b} -55 95 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=ph1d dir=out}
T {ph1d} -55 115 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=ph1db dir=out}
T {ph1db} -55 135 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=ph2d dir=out}
T {ph2d} 55 -5 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=ph2db dir=out}
T {ph2db} 55 15 0 1 0.15 0.15 {}
B 5 57.5 37.5 62.5 42.5 {name=cmp dir=out}
T {cmp} 55 35 0 1 0.15 0.15 {}
B 5 57.5 57.5 62.5 62.5 {name=rst dir=out}
T {rst} 55 55 0 1 0.15 0.15 {}
B 5 57.5 77.5 62.5 82.5 {name=rstb dir=out}
T {rstb} 55 75 0 1 0.15 0.15 {}
B 5 57.5 97.5 62.5 102.5 {name=dacen dir=out}
T {dacen} 55 95 0 1 0.15 0.15 {}
B 5 57.5 117.5 62.5 122.5 {name=dvdd dir=inout}
T {dvdd} 55 115 0 1 0.15 0.15 {}
B 5 57.5 137.5 62.5 142.5 {name=avdd dir=inout}
T {avdd} 55 135 0 1 0.15 0.15 {}
B 5 57.5 157.5 62.5 162.5 {name=avss dir=inout}
T {avss} 55 155 0 1 0.15 0.15 {}
T {@symname} -20 185 0 0 0.2 0.2 {}
T {@name} -20 -35 0 0 0.2 0.2 {}

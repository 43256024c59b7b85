v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -22.5 2.5 -17.5 {name=en dir=in}
B 5 -2.5 17.5 2.5 22.5 {name=enb dir=in}
B 5 17.5 -22.5 22.5 -17.5 {name=avdd dir=inout}
B 5 17.5 17.5 22.5 22.5 {name=avss dir=inout}
T {@symname} -20 -5 0 0 0.2 0.2 {}
T {@name} -20 25 0 0 0.2 0.2 {}

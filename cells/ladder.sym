v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -120 50 -120 {}
L 4 -50 120 50 120 {}
L 4 -50 -120 -50 120 {}
L 4 50 -120 50 120 {}
L 7 70 -100 50 -100 {}
B 5 67.5 -102.5 72.5 -97.5 {name=t7p dir=out}
T {t7p} 45 -105 0 1 0.15 0.15 {}
L 7 70 -80 50 -80 {}
B 5 67.5 -82.5 72.5 -77.5 {name=t5p dir=out}
T {t5p} 45 -85 0 1 0.15 0.15 {}
L 7 70 -60 50 -60 {}
B 5 67.5 -62.5 72.5 -57.5 {name=t3p dir=out}
T {t3p} 45 -65 0 1 0.15 0.15 {}
L 7 70 -40 50 -40 {}
B 5 67.5 -42.5 72.5 -37.5 {name=t1p dir=out}
T {t1p} 45 -45 0 1 0.15 0.15 {}
L 7 70 -20 50 -20 {}
B 5 67.5 -22.5 72.5 -17.5 {name=mid dir=out}
T {mid} 45 -25 0 1 0.15 0.15 {}
L 7 70 0 50 0 {}
B 5 67.5 -2.5 72.5 2.5 {name=t1n dir=out}
T {t1n} 45 -5 0 1 0.15 0.15 {}
L 7 70 20 50 20 {}
B 5 67.5 17.5 72.5 22.5 {name=t3n dir=out}
T {t3n} 45 15 0 1 0.15 0.15 {}
L 7 70 40 50 40 {}
B 5 67.5 37.5 72.5 42.5 {name=t5n dir=out}
T {t5n} 45 35 0 1 0.15 0.15 {}
L 7 70 60 50 60 {}
B 5 67.5 57.5 72.5 62.5 {name=t7n dir=out}
T {t7n} 45 55 0 1 0.15 0.15 {}
L 7 70 80 50 80 {}
B 5 67.5 77.5 72.5 82.5 {name=avdd dir=inout}
T {avdd} 45 75 0 1 0.15 0.15 {}
L 7 70 100 50 100 {}
B 5 67.5 97.5 72.5 102.5 {name=avss dir=inout}
T {avss} 45 95 0 1 0.15 0.15 {}
T {@symname} -45 125 0 0 0.2 0.2 {}
T {@name} -45 -140 0 0 0.2 0.2 {}

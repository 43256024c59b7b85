v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l1 lab=ab}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -110 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -80 0 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=ab}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 110 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 20 80 0 0 {name=l8 lab=avss}
T {1u/2u: light load on the comparator output} -60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=M3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 0 {name=l9 lab=y}
C {lab_pin.sym} 280 -80 0 0 {name=l10 lab=ab}
C {lab_pin.sym} 320 -110 0 0 {name=l11 lab=dvdd}
C {lab_pin.sym} 320 -80 0 0 {name=l12 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 50 0 0 {name=l13 lab=y}
C {lab_pin.sym} 280 80 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 320 110 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 320 80 0 0 {name=l16 lab=avss}
T {pmos 8u: only 1.08 V of gate drive at ss, so four times the nmos; bulk on dvdd, its own well} 240 140 0 0 0.2 0.2 {}
T {nmos 2u: 3.0 V of gate drive; both edges under 2 ns into 55 fF} 240 170 0 0 0.2 0.2 {}
C {ipin.sym} 800 -60 0 0 {name=p1 lab=a}
C {opin.sym} 800 -40 0 0 {name=p2 lab=y}
C {iopin.sym} 800 -20 0 0 {name=p3 lab=dvdd}
C {iopin.sym} 800 0 0 0 {name=p4 lab=avdd}
C {iopin.sym} 800 20 0 0 {name=p5 lab=avss}

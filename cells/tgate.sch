v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {12u/0.45u in 2 fingers: with the pmos, Ron 387 ohm at 1.32 V on 3.0 V, ss 105 C} -60 -120 0 0 0.2 0.2 {}
T {24u/0.45u in 4 fingers: twice the nmos width for the weaker hole mobility} 160 -90 0 0 0.2 0.2 {}
T {minimum hv length, for the least channel charge to inject} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=avdd}
C {iopin.sym} 400 -40 0 0 {name=p1 lab=a}
C {iopin.sym} 400 -20 0 0 {name=p2 lab=b}
C {ipin.sym} 400 0 0 0 {name=p3 lab=en}
C {ipin.sym} 400 20 0 0 {name=p4 lab=enb}
C {iopin.sym} 400 40 0 0 {name=p5 lab=avdd}
C {iopin.sym} 400 60 0 0 {name=p6 lab=avss}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MHP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=hib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {NAND2: hib rises through one 4u pmos, so a side opens fast} 60 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MHP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=avdd}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=q}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=hib}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=avdd}
T {matches MHP1} 360 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MHN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=hib}
C {lab_pin.sym} -20 200 0 1 {name=l10 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=hs}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=avss}
T {en at the top of the stack times the edge} 60 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MHN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=hs}
C {lab_pin.sym} 280 200 0 1 {name=l14 lab=q}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=avss}
T {NAND2 stack} 360 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MHOP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 580 0 0 1 {name=l18 lab=hib}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=hi}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=avdd}
T {6u rise closes the nmos slower than 8u falls} 660 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MHON l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=hi}
C {lab_pin.sym} 580 200 0 1 {name=l22 lab=hib}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=avss}
T {8u fall opens the tgate nmos first} 660 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MLP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} -20 400 0 1 {name=l26 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=lob}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=avdd}
T {as MHP1} 60 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MLP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=avdd}
C {lab_pin.sym} 280 400 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=lob}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=avdd}
T {as MHP2} 360 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MLN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=lob}
C {lab_pin.sym} -20 600 0 1 {name=l34 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=ls}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=avss}
T {as MHN1} 60 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MLN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l37 lab=ls}
C {lab_pin.sym} 280 600 0 1 {name=l38 lab=qb}
C {lab_pin.sym} 320 630 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 320 600 0 0 {name=l40 lab=avss}
T {as MHN2} 360 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MLOP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 580 400 0 1 {name=l42 lab=lob}
C {lab_pin.sym} 620 430 0 0 {name=l43 lab=lo}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=avdd}
T {as MHOP} 660 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MLON l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=lo}
C {lab_pin.sym} 580 600 0 1 {name=l46 lab=lob}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=avss}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=avss}
T {as MHON} 660 610 0 0 0.15 0.15 {}
T {hib = NAND(en, q) and lob = NAND(en, qb). The comparator's latch never holds q and qb high together, so the two sides are never closed together} -40 760 0 0 0.2 0.2 {}
T {A flip while en is high opens the old side on the first bit edge (the latch moves one output before the other), and each side opens faster than it closes} -40 790 0 0 0.2 0.2 {}
T {hib and lob drive the two 24u tgate pmos gates and 60 fF of wire, hi and lo the two 12u tgate nmos gates and 60 fF} -40 820 0 0 0.2 0.2 {}
T {No reset input: en (dacen) follows PH2D through RST, and the latch keeps one state while CMP is held low} -40 850 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=q}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=qb}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=hi}
C {opin.sym} -400 -320 0 0 {name=p5 lab=hib}
C {opin.sym} -400 -300 0 0 {name=p6 lab=lo}
C {opin.sym} -400 -280 0 0 {name=p7 lab=lob}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=avdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=avss}

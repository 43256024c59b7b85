v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MHP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=hib}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=q}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 0 0 0 {name=MHP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=hib}
C {lab_pin.sym} 200 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MHP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l9 lab=hib}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=lob}
C {lab_pin.sym} 460 -30 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 0 {name=MHN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=hib}
C {lab_pin.sym} 640 0 0 1 {name=l14 lab=en}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=hs1}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=MHN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=hs1}
C {lab_pin.sym} 860 0 0 1 {name=l18 lab=q}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=hs2}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MHN3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=hs2}
C {lab_pin.sym} 1080 0 0 1 {name=l22 lab=lob}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=MHK1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 0 {name=l25 lab=hs1}
C {lab_pin.sym} 1300 0 0 1 {name=l26 lab=q}
C {lab_pin.sym} 1340 -30 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 0 0 0 {name=MHK2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l29 lab=hs2}
C {lab_pin.sym} 1520 0 0 1 {name=l30 lab=lob}
C {lab_pin.sym} 1560 -30 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 1560 0 0 0 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MHOP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=hi}
C {lab_pin.sym} -20 200 0 1 {name=l34 lab=hib}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 0 {name=MHON l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l37 lab=hi}
C {lab_pin.sym} 200 200 0 1 {name=l38 lab=hib}
C {lab_pin.sym} 240 230 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 240 200 0 0 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 200 0 0 {name=MLP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 230 0 0 {name=l41 lab=lob}
C {lab_pin.sym} 420 200 0 1 {name=l42 lab=qb}
C {lab_pin.sym} 460 170 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 460 200 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 200 0 0 {name=MLP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l45 lab=lob}
C {lab_pin.sym} 640 200 0 1 {name=l46 lab=en}
C {lab_pin.sym} 680 170 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 680 200 0 0 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=MLP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l49 lab=lob}
C {lab_pin.sym} 860 200 0 1 {name=l50 lab=hib}
C {lab_pin.sym} 900 170 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} 900 200 0 0 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MLN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l53 lab=lob}
C {lab_pin.sym} 1080 200 0 1 {name=l54 lab=en}
C {lab_pin.sym} 1120 230 0 0 {name=l55 lab=ls1}
C {lab_pin.sym} 1120 200 0 0 {name=l56 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 200 0 0 {name=MLN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l57 lab=ls1}
C {lab_pin.sym} 1300 200 0 1 {name=l58 lab=qb}
C {lab_pin.sym} 1340 230 0 0 {name=l59 lab=ls2}
C {lab_pin.sym} 1340 200 0 0 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 200 0 0 {name=MLN3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l61 lab=ls2}
C {lab_pin.sym} 1520 200 0 1 {name=l62 lab=hib}
C {lab_pin.sym} 1560 230 0 0 {name=l63 lab=avss}
C {lab_pin.sym} 1560 200 0 0 {name=l64 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MLK1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=ls1}
C {lab_pin.sym} -20 400 0 1 {name=l66 lab=qb}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 400 0 0 {name=MLK2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 430 0 0 {name=l69 lab=ls2}
C {lab_pin.sym} 200 400 0 1 {name=l70 lab=hib}
C {lab_pin.sym} 240 370 0 0 {name=l71 lab=avdd}
C {lab_pin.sym} 240 400 0 0 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 400 0 0 {name=MLOP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 430 0 0 {name=l73 lab=lo}
C {lab_pin.sym} 420 400 0 1 {name=l74 lab=lob}
C {lab_pin.sym} 460 370 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 460 400 0 0 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 400 0 0 {name=MLON l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l77 lab=lo}
C {lab_pin.sym} 640 400 0 1 {name=l78 lab=lob}
C {lab_pin.sym} 680 430 0 0 {name=l79 lab=avss}
C {lab_pin.sym} 680 400 0 0 {name=l80 lab=avss}
T {hib = NAND3(q, en, lob) and lob = NAND3(qb, en, hib): the enable is gated by the bit and its complement, and each side may close only while the other side's pmos gate line is high} -40 660 0 0 0.2 0.2 {}
T {Break-before-make: the two NAND3 gates are cross-coupled, so hi and lo can never both be on; a late decision first pulls the old side's line high (its tgate opens) and only then lets the other side's line fall} -40 690 0 0 0.2 0.2 {}
T {A metastable latch (q and qb both low) leaves both sides open; both high resolves through the cross-coupling} -40 720 0 0 0.2 0.2 {}
T {NAND3: 4u pmos in parallel, 6u nmos 3-stack with en at the output so that it times the edge; hib and lob drive the two 24u tgate pmos gates (about 140 fF with wire) in about 0.5 ns} -40 750 0 0 0.2 0.2 {}
T {8u/4u output inverters: hi and lo drive two 12u tgate nmos gates and 60 fF of wire} -40 780 0 0 0.2 0.2 {}
T {0.5u pmos keepers hold each stack node at AVDD while the device below it is off, so that no node of the stack floats (floating stack nodes let a run stop with 'timestep too small', note 50)} -40 810 0 0 0.2 0.2 {}
T {In reset the clock generator holds en low, so both sides stay open: no reset input here} -40 840 0 0 0.2 0.2 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=q}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=qb}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=hi}
C {opin.sym} -400 -320 0 0 {name=p5 lab=hib}
C {opin.sym} -400 -300 0 0 {name=p6 lab=lo}
C {opin.sym} -400 -280 0 0 {name=p7 lab=lob}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=avdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=avss}

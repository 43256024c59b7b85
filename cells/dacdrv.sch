v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MQP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=qn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=q}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 0 {name=MQN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} 200 0 0 1 {name=l6 lab=q}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MQBP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l9 lab=qbn}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=qb}
C {lab_pin.sym} 460 -30 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 0 {name=MQBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=qbn}
C {lab_pin.sym} 640 0 0 1 {name=l14 lab=qb}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MHP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=l17 lab=hib}
C {lab_pin.sym} 860 0 0 1 {name=l18 lab=en}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MHP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l21 lab=hib}
C {lab_pin.sym} 1080 0 0 1 {name=l22 lab=q}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=MHP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 0 {name=l25 lab=hib}
C {lab_pin.sym} 1300 0 0 1 {name=l26 lab=qbn}
C {lab_pin.sym} 1340 -30 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 0 0 0 {name=MHN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l29 lab=hib}
C {lab_pin.sym} 1520 0 0 1 {name=l30 lab=en}
C {lab_pin.sym} 1560 30 0 0 {name=l31 lab=hs1}
C {lab_pin.sym} 1560 0 0 0 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MHN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=hs1}
C {lab_pin.sym} -20 200 0 1 {name=l34 lab=q}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=hs2}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 0 {name=MHN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l37 lab=hs2}
C {lab_pin.sym} 200 200 0 1 {name=l38 lab=qbn}
C {lab_pin.sym} 240 230 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 240 200 0 0 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 200 0 0 {name=MHK1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 230 0 0 {name=l41 lab=hs1}
C {lab_pin.sym} 420 200 0 1 {name=l42 lab=q}
C {lab_pin.sym} 460 170 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 460 200 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 200 0 0 {name=MHK2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l45 lab=hs2}
C {lab_pin.sym} 640 200 0 1 {name=l46 lab=qbn}
C {lab_pin.sym} 680 170 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 680 200 0 0 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=MHOP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l49 lab=hi}
C {lab_pin.sym} 860 200 0 1 {name=l50 lab=hib}
C {lab_pin.sym} 900 170 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} 900 200 0 0 {name=l52 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MHON l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l53 lab=hi}
C {lab_pin.sym} 1080 200 0 1 {name=l54 lab=hib}
C {lab_pin.sym} 1120 230 0 0 {name=l55 lab=avss}
C {lab_pin.sym} 1120 200 0 0 {name=l56 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 200 0 0 {name=MLP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 230 0 0 {name=l57 lab=lob}
C {lab_pin.sym} 1300 200 0 1 {name=l58 lab=en}
C {lab_pin.sym} 1340 170 0 0 {name=l59 lab=avdd}
C {lab_pin.sym} 1340 200 0 0 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 200 0 0 {name=MLP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 230 0 0 {name=l61 lab=lob}
C {lab_pin.sym} 1520 200 0 1 {name=l62 lab=qb}
C {lab_pin.sym} 1560 170 0 0 {name=l63 lab=avdd}
C {lab_pin.sym} 1560 200 0 0 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MLP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=lob}
C {lab_pin.sym} -20 400 0 1 {name=l66 lab=qn}
C {lab_pin.sym} 20 370 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 400 0 0 {name=MLN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l69 lab=lob}
C {lab_pin.sym} 200 400 0 1 {name=l70 lab=en}
C {lab_pin.sym} 240 430 0 0 {name=l71 lab=ls1}
C {lab_pin.sym} 240 400 0 0 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=MLN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l73 lab=ls1}
C {lab_pin.sym} 420 400 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 460 430 0 0 {name=l75 lab=ls2}
C {lab_pin.sym} 460 400 0 0 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 400 0 0 {name=MLN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l77 lab=ls2}
C {lab_pin.sym} 640 400 0 1 {name=l78 lab=qn}
C {lab_pin.sym} 680 430 0 0 {name=l79 lab=avss}
C {lab_pin.sym} 680 400 0 0 {name=l80 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 400 0 0 {name=MLK1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=l81 lab=ls1}
C {lab_pin.sym} 860 400 0 1 {name=l82 lab=qb}
C {lab_pin.sym} 900 370 0 0 {name=l83 lab=avdd}
C {lab_pin.sym} 900 400 0 0 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MLK2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l85 lab=ls2}
C {lab_pin.sym} 1080 400 0 1 {name=l86 lab=qn}
C {lab_pin.sym} 1120 370 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 1120 400 0 0 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 400 0 0 {name=MLOP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 430 0 0 {name=l89 lab=lo}
C {lab_pin.sym} 1300 400 0 1 {name=l90 lab=lob}
C {lab_pin.sym} 1340 370 0 0 {name=l91 lab=avdd}
C {lab_pin.sym} 1340 400 0 0 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 400 0 0 {name=MLON l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l93 lab=lo}
C {lab_pin.sym} 1520 400 0 1 {name=l94 lab=lob}
C {lab_pin.sym} 1560 430 0 0 {name=l95 lab=avss}
C {lab_pin.sym} 1560 400 0 0 {name=l96 lab=avss}
T {hib = NAND3(en, q, not qb) and lob = NAND3(en, qb, not q): a side closes only while the enable is high and the bit and its complement agree, so both bits high (a latch released from a metastable state) or both low leave both sides open; no race, no metastable state of its own} -40 660 0 0 0.2 0.2 {}
T {Break-before-make when the decision flips while en is high: the first of the two bit edges opens the old side, the second one closes the new side; and each side opens faster than it closes: a NAND3 line rises through one 4u pmos but falls through the 4u nmos 3-stack, and the output inverter falls through 8u nmos but rises through 6u pmos} -40 690 0 0 0.2 0.2 {}
T {Both tgates of a unit were never on together in the bench of a late flip, both bits high and both low, at the four corners; en to hi 0.45 to 0.82 ns} -40 720 0 0 0.2 0.2 {}
T {2u/1u inverters make not q and not qb; en sits at the top of each stack so that it times the edge} -40 750 0 0 0.2 0.2 {}
T {hib and lob drive the two 24u tgate pmos gates and 60 fF of wire; hi and lo the two 12u tgate nmos gates and 60 fF} -40 780 0 0 0.2 0.2 {}
T {0.5u pmos keepers hold each stack node at AVDD while the device below it is off, so that no stack node floats (floating stack nodes let a run stop with 'timestep too small', note 50)} -40 810 0 0 0.2 0.2 {}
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

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
T {4u/0.5u latch pair: small load on lp and ln, its offset counts divided by the preamplifier gain of about 4} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -400 0 0 {name=MA1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -430 0 0 {name=l5 lab=ln}
C {lab_pin.sym} 200 -400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 240 -370 0 0 {name=l7 lab=ta}
C {lab_pin.sym} 240 -400 0 0 {name=l8 lab=avss}
T {16u/0.5u preamplifier quad: about 2.5 mV Vt sigma each. Each pair sets a y2 line against a tap, so near a threshold its input is only the difference of common modes} 160 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -400 0 0 {name=MA2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -430 0 0 {name=l9 lab=lp}
C {lab_pin.sym} 420 -400 0 0 {name=l10 lab=refp}
C {lab_pin.sym} 460 -370 0 0 {name=l11 lab=ta}
C {lab_pin.sym} 460 -400 0 0 {name=l12 lab=avss}
T {matches MA1} 380 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=ln}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=avss}
T {matches M1} 600 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=M5 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=avss}
T {tail: strong enough for a few ns decision} 820 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=sn}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=xp}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=avss}
T {regenerative pair} 1040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=sn}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=sp}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=avss}
T {regenerative pair} -60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 200 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 200 200 0 0 {name=l30 lab=sn}
C {lab_pin.sym} 240 230 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 240 200 0 0 {name=l32 lab=avdd}
T {regenerative pair, pmos} 160 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 200 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=sp}
C {lab_pin.sym} 460 230 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 460 200 0 0 {name=l36 lab=avdd}
T {regenerative pair, pmos} 380 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 200 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l37 lab=sp}
C {lab_pin.sym} 640 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 680 230 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 680 200 0 0 {name=l40 lab=avdd}
T {precharge, done within phase 1} 600 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l41 lab=sn}
C {lab_pin.sym} 860 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 900 230 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 900 200 0 0 {name=l44 lab=avdd}
T {precharge} 820 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 1080 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1120 230 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 1120 200 0 0 {name=l48 lab=avdd}
T {precharge of the inner nodes, clears memory} 1040 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=xn}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=avdd}
T {precharge of the inner nodes} -60 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 400 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l53 lab=s}
C {lab_pin.sym} 200 400 0 0 {name=l54 lab=sp}
C {lab_pin.sym} 240 430 0 0 {name=l55 lab=avdd}
C {lab_pin.sym} 240 400 0 0 {name=l56 lab=avdd}
T {inverters isolate sp and sn from the latch, same load whatever its state} 160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l57 lab=s}
C {lab_pin.sym} 420 400 0 0 {name=l58 lab=sp}
C {lab_pin.sym} 460 430 0 0 {name=l59 lab=avss}
C {lab_pin.sym} 460 400 0 0 {name=l60 lab=avss}
T {inverter on sp} 380 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 400 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l61 lab=r}
C {lab_pin.sym} 640 400 0 0 {name=l62 lab=sn}
C {lab_pin.sym} 680 430 0 0 {name=l63 lab=avdd}
C {lab_pin.sym} 680 400 0 0 {name=l64 lab=avdd}
T {inverter on sn} 600 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 400 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l65 lab=r}
C {lab_pin.sym} 860 400 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 900 430 0 0 {name=l67 lab=avss}
C {lab_pin.sym} 900 400 0 0 {name=l68 lab=avss}
T {inverter on sn} 820 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MLP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l69 lab=lq}
C {lab_pin.sym} 1080 400 0 0 {name=l70 lab=r}
C {lab_pin.sym} 1120 430 0 0 {name=l71 lab=avdd}
C {lab_pin.sym} 1120 400 0 0 {name=l72 lab=avdd}
T {NOR SR latch, series pmos twice the nmos} 1040 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MLP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=lq}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=avdd}
T {NOR SR latch} -60 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 600 0 0 {name=MLN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l77 lab=q}
C {lab_pin.sym} 200 600 0 0 {name=l78 lab=r}
C {lab_pin.sym} 240 630 0 0 {name=l79 lab=avss}
C {lab_pin.sym} 240 600 0 0 {name=l80 lab=avss}
T {NOR SR latch} 160 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 600 0 0 {name=MLN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l81 lab=q}
C {lab_pin.sym} 420 600 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 460 630 0 0 {name=l83 lab=avss}
C {lab_pin.sym} 460 600 0 0 {name=l84 lab=avss}
T {NOR SR latch} 380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 600 0 0 {name=MLP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l85 lab=lqb}
C {lab_pin.sym} 640 600 0 0 {name=l86 lab=s}
C {lab_pin.sym} 680 630 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 680 600 0 0 {name=l88 lab=avdd}
T {NOR SR latch} 600 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 600 0 0 {name=MLP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 860 600 0 0 {name=l90 lab=q}
C {lab_pin.sym} 900 630 0 0 {name=l91 lab=lqb}
C {lab_pin.sym} 900 600 0 0 {name=l92 lab=avdd}
T {NOR SR latch} 820 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 0 {name=MLN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1080 600 0 0 {name=l94 lab=s}
C {lab_pin.sym} 1120 630 0 0 {name=l95 lab=avss}
C {lab_pin.sym} 1120 600 0 0 {name=l96 lab=avss}
T {NOR SR latch} 1040 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MLN4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=qb}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=avss}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=avss}
T {1.5u, half again MLN2: the latch powers up with qb low rather than balanced} -60 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -400 0 0 {name=MB1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -430 0 0 {name=l101 lab=lp}
C {lab_pin.sym} 640 -400 0 0 {name=l102 lab=inn}
C {lab_pin.sym} 680 -370 0 0 {name=l103 lab=tb}
C {lab_pin.sym} 680 -400 0 0 {name=l104 lab=avss}
T {matches MA1} 600 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -400 0 0 {name=MB2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l105 lab=ln}
C {lab_pin.sym} 860 -400 0 0 {name=l106 lab=refn}
C {lab_pin.sym} 900 -370 0 0 {name=l107 lab=tb}
C {lab_pin.sym} 900 -400 0 0 {name=l108 lab=avss}
T {matches MA1} 820 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -200 0 0 {name=MTA l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -230 0 0 {name=l109 lab=ta}
C {lab_pin.sym} 200 -200 0 0 {name=l110 lab=vb}
C {lab_pin.sym} 240 -170 0 0 {name=l111 lab=avss}
C {lab_pin.sym} 240 -200 0 0 {name=l112 lab=avss}
T {0.5u/40u on vb = AVDD/2: about 0.5 uA at tt} 160 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -200 0 0 {name=MTB l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -230 0 0 {name=l113 lab=tb}
C {lab_pin.sym} 420 -200 0 0 {name=l114 lab=vb}
C {lab_pin.sym} 460 -170 0 0 {name=l115 lab=avss}
C {lab_pin.sym} 460 -200 0 0 {name=l116 lab=avss}
T {matches MTA} 380 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -200 0 0 {name=MLP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -230 0 0 {name=l117 lab=lp}
C {lab_pin.sym} 640 -200 0 0 {name=l118 lab=lp}
C {lab_pin.sym} 680 -170 0 0 {name=l119 lab=avdd}
C {lab_pin.sym} 680 -200 0 0 {name=l120 lab=avdd}
T {1u/8u diode load: strong inversion, so a gain of about 4 and lp about 0.9 V below AVDD} 600 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=MLN l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l121 lab=ln}
C {lab_pin.sym} 860 -200 0 0 {name=l122 lab=ln}
C {lab_pin.sym} 900 -170 0 0 {name=l123 lab=avdd}
C {lab_pin.sym} 900 -200 0 0 {name=l124 lab=avdd}
T {matches MLP} 820 -150 0 0 0.15 0.15 {}
T {The preamplifier draws a constant current, so y2 and the taps see the same input capacitance before and during a decision} -60 -500 0 0 0.2 0.2 {}
T {Preamplifier and StrongARM: lp rises above ln when inp - inn exceeds refp - refn, then sp falls and sets q} -60 1040 0 0 0.2 0.2 {}
T {The latch holds while clk is low, when both sp and sn are precharged high and s and r are low} -60 1070 0 0 0.2 0.2 {}
C {ipin.sym} 1400 -40 0 0 {name=p1 lab=inp}
C {ipin.sym} 1400 -20 0 0 {name=p2 lab=inn}
C {ipin.sym} 1400 0 0 0 {name=p3 lab=refp}
C {ipin.sym} 1400 20 0 0 {name=p4 lab=refn}
C {ipin.sym} 1400 40 0 0 {name=p5 lab=clk}
C {ipin.sym} 1400 50 0 0 {name=p10 lab=vb}
C {opin.sym} 1400 60 0 0 {name=p6 lab=q}
C {opin.sym} 1400 80 0 0 {name=p7 lab=qb}
C {iopin.sym} 1400 100 0 0 {name=p8 lab=avdd}
C {iopin.sym} 1400 120 0 0 {name=p9 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=MKQ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l201 lab=lq}
C {lab_pin.sym} 1780 1200 0 0 {name=l202 lab=r}
C {lab_pin.sym} 1820 1230 0 0 {name=l203 lab=avss}
C {lab_pin.sym} 1820 1200 0 0 {name=l204 lab=avss}
T {0.5u keeper: holds lq low while r has MLP1 off, where q is pulled low anyway, so the stack node never floats above AVDD} 1740 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MKQB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l205 lab=lqb}
C {lab_pin.sym} 2080 1200 0 0 {name=l206 lab=s}
C {lab_pin.sym} 2120 1230 0 0 {name=l207 lab=avss}
C {lab_pin.sym} 2120 1200 0 0 {name=l208 lab=avss}
T {as MKQ for lqb} 2040 1250 0 0 0.15 0.15 {}

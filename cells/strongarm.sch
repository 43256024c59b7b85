v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} -1200 -900 0 0 0.4 0.4 {}
T {StrongARM} -200 -900 0 0 0.4 0.4 {}
T {Latch} 700 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -500 0 0 {name=MA1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -530 0 0 {name=l1 lab=ln}
C {lab_pin.sym} -1220 -500 0 1 {name=l2 lab=inp}
C {lab_pin.sym} -1180 -470 0 0 {name=l3 lab=ta}
C {lab_pin.sym} -1180 -500 0 0 {name=l4 lab=avss}
T {16u/0.5u preamplifier quad: about 2.5 mV Vt sigma each} -1140 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -300 0 0 {name=MA2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -330 0 0 {name=l5 lab=lp}
C {lab_pin.sym} -1220 -300 0 1 {name=l6 lab=refp}
C {lab_pin.sym} -1180 -270 0 0 {name=l7 lab=ta}
C {lab_pin.sym} -1180 -300 0 0 {name=l8 lab=avss}
T {matches MA1} -1140 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -500 0 0 {name=MB1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -530 0 0 {name=l9 lab=lp}
C {lab_pin.sym} -920 -500 0 1 {name=l10 lab=inn}
C {lab_pin.sym} -880 -470 0 0 {name=l11 lab=tb}
C {lab_pin.sym} -880 -500 0 0 {name=l12 lab=avss}
T {matches MA1} -840 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -300 0 0 {name=MB2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -330 0 0 {name=l13 lab=ln}
C {lab_pin.sym} -920 -300 0 1 {name=l14 lab=refn}
C {lab_pin.sym} -880 -270 0 0 {name=l15 lab=tb}
C {lab_pin.sym} -880 -300 0 0 {name=l16 lab=avss}
T {matches MA1} -840 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -100 0 0 {name=MTA l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -130 0 0 {name=l17 lab=ta}
C {lab_pin.sym} -1220 -100 0 1 {name=l18 lab=vb}
C {lab_pin.sym} -1180 -70 0 0 {name=l19 lab=avss}
C {lab_pin.sym} -1180 -100 0 0 {name=l20 lab=avss}
T {0.5u/40u on vb = AVDD/2: about 0.5 uA at tt} -1140 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -100 0 0 {name=MTB l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -130 0 0 {name=l21 lab=tb}
C {lab_pin.sym} -920 -100 0 1 {name=l22 lab=vb}
C {lab_pin.sym} -880 -70 0 0 {name=l23 lab=avss}
C {lab_pin.sym} -880 -100 0 0 {name=l24 lab=avss}
T {matches MTA} -840 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1200 -700 0 0 {name=RLP w=0.5u l=1540u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -730 0 0 {name=l25 lab=avdd}
C {lab_pin.sym} -1200 -670 0 0 {name=l26 lab=lp}
T {about 800 kohm: lp sits about 0.5 V below AVDD at tt, a gain of about 6, so the latch pair counts a sixth} -1140 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -900 -700 0 0 {name=RLN w=0.5u l=1540u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -730 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} -900 -670 0 0 {name=l28 lab=ln}
T {matches RLP} -840 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l29 lab=dp}
C {lab_pin.sym} -220 -300 0 1 {name=l30 lab=lp}
C {lab_pin.sym} -180 -270 0 0 {name=l31 lab=tail}
C {lab_pin.sym} -180 -300 0 0 {name=l32 lab=avss}
T {8u/1u latch pair: without precharge of dp and dn its offset counts, so it is four times the area of the old pair} -140 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 80 -300 0 1 {name=l34 lab=ln}
C {lab_pin.sym} 120 -270 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 120 -300 0 0 {name=l36 lab=avss}
T {matches M1} 160 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -50 -100 0 0 {name=M3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -30 -130 0 0 {name=l37 lab=tail}
C {lab_pin.sym} -70 -100 0 1 {name=l38 lab=clk}
C {lab_pin.sym} -30 -70 0 0 {name=l39 lab=avss}
C {lab_pin.sym} -30 -100 0 0 {name=l40 lab=avss}
T {tail: strong enough for a decision within a nanosecond} 10 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -500 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l41 lab=sp}
C {lab_pin.sym} -220 -500 0 1 {name=l42 lab=sn}
C {lab_pin.sym} -180 -470 0 0 {name=l43 lab=dp}
C {lab_pin.sym} -180 -500 0 0 {name=l44 lab=avss}
T {regenerative pair} -140 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -500 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 0 {name=l45 lab=sn}
C {lab_pin.sym} 80 -500 0 1 {name=l46 lab=sp}
C {lab_pin.sym} 120 -470 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 120 -500 0 0 {name=l48 lab=avss}
T {regenerative pair} 160 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -700 0 0 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -730 0 0 {name=l49 lab=avdd}
C {lab_pin.sym} -220 -700 0 1 {name=l50 lab=sn}
C {lab_pin.sym} -180 -670 0 0 {name=l51 lab=sp}
C {lab_pin.sym} -180 -700 0 0 {name=l52 lab=avdd}
T {regenerative pair, pmos} -140 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -700 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -730 0 0 {name=l53 lab=avdd}
C {lab_pin.sym} 80 -700 0 1 {name=l54 lab=sp}
C {lab_pin.sym} 120 -670 0 0 {name=l55 lab=sn}
C {lab_pin.sym} 120 -700 0 0 {name=l56 lab=avdd}
T {regenerative pair, pmos} 160 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -700 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l57 lab=avdd}
C {lab_pin.sym} 380 -700 0 1 {name=l58 lab=clk}
C {lab_pin.sym} 420 -670 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 420 -700 0 0 {name=l60 lab=avdd}
T {precharge of sp only: M4 brings dp up behind it to a Vt below AVDD} 460 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l61 lab=avdd}
C {lab_pin.sym} 380 -500 0 1 {name=l62 lab=clk}
C {lab_pin.sym} 420 -470 0 0 {name=l63 lab=sn}
C {lab_pin.sym} 420 -500 0 0 {name=l64 lab=avdd}
T {precharge of sn} 460 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -700 0 0 {name=MSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} 680 -700 0 1 {name=l66 lab=sp}
C {lab_pin.sym} 720 -670 0 0 {name=l67 lab=s}
C {lab_pin.sym} 720 -700 0 0 {name=l68 lab=avdd}
T {inverters keep the latch's state off sp and sn, so both see the same load} 760 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -500 0 0 {name=MSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l69 lab=s}
C {lab_pin.sym} 680 -500 0 1 {name=l70 lab=sp}
C {lab_pin.sym} 720 -470 0 0 {name=l71 lab=avss}
C {lab_pin.sym} 720 -500 0 0 {name=l72 lab=avss}
T {inverter on sp} 760 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MRP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 680 -300 0 1 {name=l74 lab=sn}
C {lab_pin.sym} 720 -270 0 0 {name=l75 lab=r}
C {lab_pin.sym} 720 -300 0 0 {name=l76 lab=avdd}
T {inverter on sn} 760 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l77 lab=r}
C {lab_pin.sym} 680 -100 0 1 {name=l78 lab=sn}
C {lab_pin.sym} 720 -70 0 0 {name=l79 lab=avss}
C {lab_pin.sym} 720 -100 0 0 {name=l80 lab=avss}
T {inverter on sn} 760 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -700 0 0 {name=MQP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 0 {name=l81 lab=avdd}
C {lab_pin.sym} 1080 -700 0 1 {name=l82 lab=qb}
C {lab_pin.sym} 1120 -670 0 0 {name=l83 lab=q}
C {lab_pin.sym} 1120 -700 0 0 {name=l84 lab=avdd}
T {1u pmos of the latch: MSET and MRES, twice as wide and nmos, overpower it} 1160 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -500 0 0 {name=MQN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1080 -500 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 1120 -470 0 0 {name=l87 lab=avss}
C {lab_pin.sym} 1120 -500 0 0 {name=l88 lab=avss}
T {latch inverter} 1160 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -700 0 0 {name=MQBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -730 0 0 {name=l89 lab=avdd}
C {lab_pin.sym} 1380 -700 0 1 {name=l90 lab=q}
C {lab_pin.sym} 1420 -670 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1420 -700 0 0 {name=l92 lab=avdd}
T {matches MQP} 1460 -690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -500 0 0 {name=MQBN l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1380 -500 0 1 {name=l94 lab=q}
C {lab_pin.sym} 1420 -470 0 0 {name=l95 lab=avss}
C {lab_pin.sym} 1420 -500 0 0 {name=l96 lab=avss}
T {half again MQN: the latch powers up with qb low rather than balanced} 1460 -490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MRES l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1080 -300 0 1 {name=l98 lab=r}
C {lab_pin.sym} 1120 -270 0 0 {name=l99 lab=avss}
C {lab_pin.sym} 1120 -300 0 0 {name=l100 lab=avss}
T {reset pulls q low} 1160 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MSET l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 1380 -300 0 1 {name=l102 lab=s}
C {lab_pin.sym} 1420 -270 0 0 {name=l103 lab=avss}
C {lab_pin.sym} 1420 -300 0 0 {name=l104 lab=avss}
T {set pulls qb low} 1460 -290 0 0 0.15 0.15 {}
T {Preamplifier and StrongARM: lp rises above ln when inp - inn exceeds refp - refn, then sp falls and sets q} -1200 60 0 0 0.2 0.2 {}
T {The preamplifier draws a constant current, so y2 and the taps see the same load before and during a decision, and the latch's kick stops at lp and ln} -1200 90 0 0 0.2 0.2 {}
T {Each preamplifier pair sets a y2 line against a tap, so near a threshold its input is only the difference of common modes, which the two pairs cancel} -1200 120 0 0 0.2 0.2 {}
T {s and r are both low in precharge and never both high after a decision, so the latch never holds q and qb high together} -1200 150 0 0 0.2 0.2 {}
C {ipin.sym} -1500 -900 0 0 {name=p1 lab=inp}
C {ipin.sym} -1500 -880 0 0 {name=p2 lab=inn}
C {ipin.sym} -1500 -860 0 0 {name=p3 lab=refp}
C {ipin.sym} -1500 -840 0 0 {name=p4 lab=refn}
C {ipin.sym} -1500 -820 0 0 {name=p5 lab=clk}
C {ipin.sym} -1500 -800 0 0 {name=p6 lab=vb}
C {opin.sym} -1500 -780 0 0 {name=p7 lab=q}
C {opin.sym} -1500 -760 0 0 {name=p8 lab=qb}
C {iopin.sym} -1500 -740 0 0 {name=p9 lab=avdd}
C {iopin.sym} -1500 -720 0 0 {name=p10 lab=avss}

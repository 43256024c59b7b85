v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DVDD inverter, own n-well on dvdd: 6u pmos for a 1 ns edge at 1.08 V} -40 90 0 0 0.2 0.2 {}
T {8u nmos at 1.08 V gate sinks 3x the 0.5u pmos at ss_hot, so the latch flips} 180 120 0 0 0.2 0.2 {}
T {1u/2u: minimum-load logic} 600 90 0 0 0.2 0.2 {}
T {DVDD inverter, own n-well on dvdd: 6u pmos for a 1 ns edge at 1.08 V} 1040 90 0 0 0.2 0.2 {}
T {8u nmos at 1.08 V gate sinks 3x the 0.5u pmos at ss_hot, so the latch flips} 1260 120 0 0 0.2 0.2 {}
T {NOR: 6u series pmos, rise about as fast as the 1.5u nmos fall} -40 610 0 0 0.2 0.2 {}
T {84u/0.5u rppd, 43 kohm, with 200 fF: 6 ns of the gap, little corner spread} 720 610 0 0 0.2 0.2 {}
T {2.5u/5u pre-driver, a quarter of the stage it drives} -40 1090 0 0 0.2 0.2 {}
T {10u/20u driver: under 1 ns into the tgate gates and wire at ss_hot} 180 1110 0 0 0.2 0.2 {}
T {36u/0.5u rppd, 18.6 kohm, with 200 fF: most of the 2 to 5 ns d delay} 1720 1110 0 0 0.2 0.2 {}
T {5u/10u pre-driver, a quarter of the ph1d stage} 2360 1090 0 0 0.2 0.2 {}
T {20u/40u driver for the twelve tgates on ph1d} 2580 1110 0 0 0.2 0.2 {}
T {10u/20u driver: under 1 ns into the tgate gates and wire at ss_hot} 180 1590 0 0 0.2 0.2 {}
T {36u/0.5u rppd, 18.6 kohm, with 200 fF: most of the 2 to 5 ns d delay} 1280 1610 0 0 0.2 0.2 {}
T {master, open while clk is low; 1u/2u tgates and gates, the flip-flop drives only its buffers} -40 2090 0 0 0.2 0.2 {}
T {set forces mb low} 180 2110 0 0 0.2 0.2 {}
T {slave, open while clk is high} 1000 2090 0 0 0.2 0.2 {}
T {set forces q high} 1220 2150 0 0 0.2 0.2 {}
T {150 fF on each line: routes across both integrators and the quantizer} 0 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=MP1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l1 lab=clk_lvb}
C {lab_pin.sym} -20 -40 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=clk_lvb}
C {lab_pin.sym} -20 40 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 40 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 10 0 0 {name=l9 lab=lsn}
C {lab_pin.sym} 200 40 0 1 {name=l10 lab=clk}
C {lab_pin.sym} 240 70 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 240 40 0 0 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 40 0 0 {name=MN3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 10 0 0 {name=l13 lab=lsp}
C {lab_pin.sym} 400 40 0 1 {name=l14 lab=clk_lvb}
C {lab_pin.sym} 440 70 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 440 40 0 0 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -60 0 0 {name=MP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l17 lab=lsn}
C {lab_pin.sym} 200 -60 0 1 {name=l18 lab=lsp}
C {lab_pin.sym} 240 -90 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 240 -60 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -60 0 0 {name=MP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l21 lab=lsp}
C {lab_pin.sym} 400 -60 0 1 {name=l22 lab=lsn}
C {lab_pin.sym} 440 -90 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 440 -60 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -40 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -10 0 0 {name=l25 lab=ca}
C {lab_pin.sym} 620 -40 0 1 {name=l26 lab=lsn}
C {lab_pin.sym} 660 -70 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 660 -40 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 40 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 10 0 0 {name=l29 lab=ca}
C {lab_pin.sym} 620 40 0 1 {name=l30 lab=lsn}
C {lab_pin.sym} 660 70 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 660 40 0 0 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -40 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -10 0 0 {name=l33 lab=cab}
C {lab_pin.sym} 840 -40 0 1 {name=l34 lab=lsp}
C {lab_pin.sym} 880 -70 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 880 -40 0 0 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 40 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 10 0 0 {name=l37 lab=cab}
C {lab_pin.sym} 840 40 0 1 {name=l38 lab=lsp}
C {lab_pin.sym} 880 70 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 880 40 0 0 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -40 0 0 {name=MP6 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -10 0 0 {name=l41 lab=rst_lvb}
C {lab_pin.sym} 1060 -40 0 1 {name=l42 lab=rstin}
C {lab_pin.sym} 1100 -70 0 0 {name=l43 lab=dvdd}
C {lab_pin.sym} 1100 -40 0 0 {name=l44 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 40 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 10 0 0 {name=l45 lab=rst_lvb}
C {lab_pin.sym} 1060 40 0 1 {name=l46 lab=rstin}
C {lab_pin.sym} 1100 70 0 0 {name=l47 lab=avss}
C {lab_pin.sym} 1100 40 0 0 {name=l48 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 40 0 0 {name=MN7 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 0 {name=l49 lab=rsn}
C {lab_pin.sym} 1280 40 0 1 {name=l50 lab=rstin}
C {lab_pin.sym} 1320 70 0 0 {name=l51 lab=avss}
C {lab_pin.sym} 1320 40 0 0 {name=l52 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 40 0 0 {name=MN8 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 10 0 0 {name=l53 lab=rsp}
C {lab_pin.sym} 1480 40 0 1 {name=l54 lab=rst_lvb}
C {lab_pin.sym} 1520 70 0 0 {name=l55 lab=avss}
C {lab_pin.sym} 1520 40 0 0 {name=l56 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -60 0 0 {name=MP7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l57 lab=rsn}
C {lab_pin.sym} 1280 -60 0 1 {name=l58 lab=rsp}
C {lab_pin.sym} 1320 -90 0 0 {name=l59 lab=avdd}
C {lab_pin.sym} 1320 -60 0 0 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -60 0 0 {name=MP8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l61 lab=rsp}
C {lab_pin.sym} 1480 -60 0 1 {name=l62 lab=rsn}
C {lab_pin.sym} 1520 -90 0 0 {name=l63 lab=avdd}
C {lab_pin.sym} 1520 -60 0 0 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -40 0 0 {name=MP9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -10 0 0 {name=l65 lab=sr}
C {lab_pin.sym} 1700 -40 0 1 {name=l66 lab=rsn}
C {lab_pin.sym} 1740 -70 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} 1740 -40 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 40 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 10 0 0 {name=l69 lab=sr}
C {lab_pin.sym} 1700 40 0 1 {name=l70 lab=rsn}
C {lab_pin.sym} 1740 70 0 0 {name=l71 lab=avss}
C {lab_pin.sym} 1740 40 0 0 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -40 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -10 0 0 {name=l73 lab=srb}
C {lab_pin.sym} 1920 -40 0 1 {name=l74 lab=rsp}
C {lab_pin.sym} 1960 -70 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 1960 -40 0 0 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 40 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 10 0 0 {name=l77 lab=srb}
C {lab_pin.sym} 1920 40 0 1 {name=l78 lab=rsp}
C {lab_pin.sym} 1960 70 0 0 {name=l79 lab=avss}
C {lab_pin.sym} 1960 40 0 0 {name=l80 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP11 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l81 lab=nm1}
C {lab_pin.sym} -20 400 0 1 {name=l82 lab=cab}
C {lab_pin.sym} 20 370 0 0 {name=l83 lab=avdd}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MP12 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l85 lab=n1}
C {lab_pin.sym} -20 480 0 1 {name=l86 lab=f2}
C {lab_pin.sym} 20 450 0 0 {name=l87 lab=nm1}
C {lab_pin.sym} 20 480 0 0 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MN11 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l89 lab=n1}
C {lab_pin.sym} -20 560 0 1 {name=l90 lab=cab}
C {lab_pin.sym} 20 590 0 0 {name=l91 lab=avss}
C {lab_pin.sym} 20 560 0 0 {name=l92 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 560 0 0 {name=MN12 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 530 0 0 {name=l93 lab=n1}
C {lab_pin.sym} 160 560 0 1 {name=l94 lab=f2}
C {lab_pin.sym} 200 590 0 0 {name=l95 lab=avss}
C {lab_pin.sym} 200 560 0 0 {name=l96 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 400 0 0 {name=MP13 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 430 0 0 {name=l97 lab=nm2}
C {lab_pin.sym} 360 400 0 1 {name=l98 lab=ca}
C {lab_pin.sym} 400 370 0 0 {name=l99 lab=avdd}
C {lab_pin.sym} 400 400 0 0 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 480 0 0 {name=MP14 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 510 0 0 {name=l101 lab=n2}
C {lab_pin.sym} 360 480 0 1 {name=l102 lab=f1}
C {lab_pin.sym} 400 450 0 0 {name=l103 lab=nm2}
C {lab_pin.sym} 400 480 0 0 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 560 0 0 {name=MN13 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 530 0 0 {name=l105 lab=n2}
C {lab_pin.sym} 360 560 0 1 {name=l106 lab=ca}
C {lab_pin.sym} 400 590 0 0 {name=l107 lab=avss}
C {lab_pin.sym} 400 560 0 0 {name=l108 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 560 0 0 {name=MN14 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 530 0 0 {name=l109 lab=n2}
C {lab_pin.sym} 540 560 0 1 {name=l110 lab=f1}
C {lab_pin.sym} 580 590 0 0 {name=l111 lab=avss}
C {lab_pin.sym} 580 560 0 0 {name=l112 lab=avss}
C {sg13g2_pr/rppd.sym} 760 460 0 0 {name=R1 w=0.5u l=84u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 430 0 0 {name=l113 lab=ph1d}
C {lab_pin.sym} 760 490 0 0 {name=l114 lab=g1}
C {sg13g2_pr/cap_cmim.sym} 840 540 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 510 0 0 {name=l115 lab=g1}
C {lab_pin.sym} 840 570 0 0 {name=l116 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 460 0 0 {name=MP15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l117 lab=g1b}
C {lab_pin.sym} 940 460 0 1 {name=l118 lab=g1}
C {lab_pin.sym} 980 430 0 0 {name=l119 lab=avdd}
C {lab_pin.sym} 980 460 0 0 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 540 0 0 {name=MN15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l121 lab=g1b}
C {lab_pin.sym} 940 540 0 1 {name=l122 lab=g1}
C {lab_pin.sym} 980 570 0 0 {name=l123 lab=avss}
C {lab_pin.sym} 980 540 0 0 {name=l124 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 460 0 0 {name=MP16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l125 lab=f1}
C {lab_pin.sym} 1160 460 0 1 {name=l126 lab=g1b}
C {lab_pin.sym} 1200 430 0 0 {name=l127 lab=avdd}
C {lab_pin.sym} 1200 460 0 0 {name=l128 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 540 0 0 {name=MN16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 510 0 0 {name=l129 lab=f1}
C {lab_pin.sym} 1160 540 0 1 {name=l130 lab=g1b}
C {lab_pin.sym} 1200 570 0 0 {name=l131 lab=avss}
C {lab_pin.sym} 1200 540 0 0 {name=l132 lab=avss}
C {sg13g2_pr/rppd.sym} 1400 460 0 0 {name=R2 w=0.5u l=84u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 430 0 0 {name=l133 lab=ph2d}
C {lab_pin.sym} 1400 490 0 0 {name=l134 lab=g2}
C {sg13g2_pr/cap_cmim.sym} 1480 540 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l135 lab=g2}
C {lab_pin.sym} 1480 570 0 0 {name=l136 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 460 0 0 {name=MP17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l137 lab=g2b}
C {lab_pin.sym} 1580 460 0 1 {name=l138 lab=g2}
C {lab_pin.sym} 1620 430 0 0 {name=l139 lab=avdd}
C {lab_pin.sym} 1620 460 0 0 {name=l140 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 540 0 0 {name=MN17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 0 {name=l141 lab=g2b}
C {lab_pin.sym} 1580 540 0 1 {name=l142 lab=g2}
C {lab_pin.sym} 1620 570 0 0 {name=l143 lab=avss}
C {lab_pin.sym} 1620 540 0 0 {name=l144 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 460 0 0 {name=MP18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l145 lab=f2}
C {lab_pin.sym} 1800 460 0 1 {name=l146 lab=g2b}
C {lab_pin.sym} 1840 430 0 0 {name=l147 lab=avdd}
C {lab_pin.sym} 1840 460 0 0 {name=l148 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 540 0 0 {name=MN18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 510 0 0 {name=l149 lab=f2}
C {lab_pin.sym} 1800 540 0 1 {name=l150 lab=g2b}
C {lab_pin.sym} 1840 570 0 0 {name=l151 lab=avss}
C {lab_pin.sym} 1840 540 0 0 {name=l152 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MP19 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l153 lab=a1}
C {lab_pin.sym} -20 960 0 1 {name=l154 lab=n1}
C {lab_pin.sym} 20 930 0 0 {name=l155 lab=avdd}
C {lab_pin.sym} 20 960 0 0 {name=l156 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN19 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l157 lab=a1}
C {lab_pin.sym} -20 1040 0 1 {name=l158 lab=n1}
C {lab_pin.sym} 20 1070 0 0 {name=l159 lab=avss}
C {lab_pin.sym} 20 1040 0 0 {name=l160 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 960 0 0 {name=MP20 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 990 0 0 {name=l161 lab=ph1}
C {lab_pin.sym} 200 960 0 1 {name=l162 lab=a1}
C {lab_pin.sym} 240 930 0 0 {name=l163 lab=avdd}
C {lab_pin.sym} 240 960 0 0 {name=l164 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1040 0 0 {name=MN20 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1010 0 0 {name=l165 lab=ph1}
C {lab_pin.sym} 200 1040 0 1 {name=l166 lab=a1}
C {lab_pin.sym} 240 1070 0 0 {name=l167 lab=avss}
C {lab_pin.sym} 240 1040 0 0 {name=l168 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 960 0 0 {name=MP21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 990 0 0 {name=l169 lab=b1}
C {lab_pin.sym} 420 960 0 1 {name=l170 lab=n1}
C {lab_pin.sym} 460 930 0 0 {name=l171 lab=avdd}
C {lab_pin.sym} 460 960 0 0 {name=l172 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1040 0 0 {name=MN21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1010 0 0 {name=l173 lab=b1}
C {lab_pin.sym} 420 1040 0 1 {name=l174 lab=n1}
C {lab_pin.sym} 460 1070 0 0 {name=l175 lab=avss}
C {lab_pin.sym} 460 1040 0 0 {name=l176 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 960 0 0 {name=MP22 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 990 0 0 {name=l177 lab=c1}
C {lab_pin.sym} 640 960 0 1 {name=l178 lab=b1}
C {lab_pin.sym} 680 930 0 0 {name=l179 lab=avdd}
C {lab_pin.sym} 680 960 0 0 {name=l180 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1040 0 0 {name=MN22 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1010 0 0 {name=l181 lab=c1}
C {lab_pin.sym} 640 1040 0 1 {name=l182 lab=b1}
C {lab_pin.sym} 680 1070 0 0 {name=l183 lab=avss}
C {lab_pin.sym} 680 1040 0 0 {name=l184 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 960 0 0 {name=MP23 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 990 0 0 {name=l185 lab=ph1b}
C {lab_pin.sym} 860 960 0 1 {name=l186 lab=c1}
C {lab_pin.sym} 900 930 0 0 {name=l187 lab=avdd}
C {lab_pin.sym} 900 960 0 0 {name=l188 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1040 0 0 {name=MN23 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l189 lab=ph1b}
C {lab_pin.sym} 860 1040 0 1 {name=l190 lab=c1}
C {lab_pin.sym} 900 1070 0 0 {name=l191 lab=avss}
C {lab_pin.sym} 900 1040 0 0 {name=l192 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 960 0 0 {name=MP24 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 990 0 0 {name=l193 lab=e1}
C {lab_pin.sym} 1080 960 0 1 {name=l194 lab=b1}
C {lab_pin.sym} 1120 930 0 0 {name=l195 lab=avdd}
C {lab_pin.sym} 1120 960 0 0 {name=l196 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1040 0 0 {name=MN24 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 0 {name=l197 lab=e1}
C {lab_pin.sym} 1080 1040 0 1 {name=l198 lab=b1}
C {lab_pin.sym} 1120 1070 0 0 {name=l199 lab=avss}
C {lab_pin.sym} 1120 1040 0 0 {name=l200 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 960 0 0 {name=MP25 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 990 0 0 {name=l201 lab=cmp}
C {lab_pin.sym} 1300 960 0 1 {name=l202 lab=e1}
C {lab_pin.sym} 1340 930 0 0 {name=l203 lab=avdd}
C {lab_pin.sym} 1340 960 0 0 {name=l204 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1040 0 0 {name=MN25 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1010 0 0 {name=l205 lab=cmp}
C {lab_pin.sym} 1300 1040 0 1 {name=l206 lab=e1}
C {lab_pin.sym} 1340 1070 0 0 {name=l207 lab=avss}
C {lab_pin.sym} 1340 1040 0 0 {name=l208 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 960 0 0 {name=MP26 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 990 0 0 {name=l209 lab=h1}
C {lab_pin.sym} 1520 960 0 1 {name=l210 lab=n1}
C {lab_pin.sym} 1560 930 0 0 {name=l211 lab=avdd}
C {lab_pin.sym} 1560 960 0 0 {name=l212 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1040 0 0 {name=MN26 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 0 {name=l213 lab=h1}
C {lab_pin.sym} 1520 1040 0 1 {name=l214 lab=n1}
C {lab_pin.sym} 1560 1070 0 0 {name=l215 lab=avss}
C {lab_pin.sym} 1560 1040 0 0 {name=l216 lab=avss}
C {sg13g2_pr/rppd.sym} 1760 960 0 0 {name=R3 w=0.5u l=36u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 930 0 0 {name=l217 lab=h1}
C {lab_pin.sym} 1760 990 0 0 {name=l218 lab=r1}
C {sg13g2_pr/cap_cmim.sym} 1840 1040 0 0 {name=C3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 0 {name=l219 lab=r1}
C {lab_pin.sym} 1840 1070 0 0 {name=l220 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 960 0 0 {name=MP27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 990 0 0 {name=l221 lab=z1}
C {lab_pin.sym} 1940 960 0 1 {name=l222 lab=r1}
C {lab_pin.sym} 1980 930 0 0 {name=l223 lab=avdd}
C {lab_pin.sym} 1980 960 0 0 {name=l224 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1040 0 0 {name=MN27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1010 0 0 {name=l225 lab=z1}
C {lab_pin.sym} 1940 1040 0 1 {name=l226 lab=r1}
C {lab_pin.sym} 1980 1070 0 0 {name=l227 lab=avss}
C {lab_pin.sym} 1980 1040 0 0 {name=l228 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 960 0 0 {name=MP28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 990 0 0 {name=l229 lab=zb1}
C {lab_pin.sym} 2160 960 0 1 {name=l230 lab=z1}
C {lab_pin.sym} 2200 930 0 0 {name=l231 lab=avdd}
C {lab_pin.sym} 2200 960 0 0 {name=l232 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1040 0 0 {name=MN28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 1010 0 0 {name=l233 lab=zb1}
C {lab_pin.sym} 2160 1040 0 1 {name=l234 lab=z1}
C {lab_pin.sym} 2200 1070 0 0 {name=l235 lab=avss}
C {lab_pin.sym} 2200 1040 0 0 {name=l236 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 960 0 0 {name=MP29 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 990 0 0 {name=l237 lab=zc1}
C {lab_pin.sym} 2380 960 0 1 {name=l238 lab=zb1}
C {lab_pin.sym} 2420 930 0 0 {name=l239 lab=avdd}
C {lab_pin.sym} 2420 960 0 0 {name=l240 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1040 0 0 {name=MN29 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 0 {name=l241 lab=zc1}
C {lab_pin.sym} 2380 1040 0 1 {name=l242 lab=zb1}
C {lab_pin.sym} 2420 1070 0 0 {name=l243 lab=avss}
C {lab_pin.sym} 2420 1040 0 0 {name=l244 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 960 0 0 {name=MP30 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 990 0 0 {name=l245 lab=ph1db}
C {lab_pin.sym} 2600 960 0 1 {name=l246 lab=zc1}
C {lab_pin.sym} 2640 930 0 0 {name=l247 lab=avdd}
C {lab_pin.sym} 2640 960 0 0 {name=l248 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 1040 0 0 {name=MN30 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 1010 0 0 {name=l249 lab=ph1db}
C {lab_pin.sym} 2600 1040 0 1 {name=l250 lab=zc1}
C {lab_pin.sym} 2640 1070 0 0 {name=l251 lab=avss}
C {lab_pin.sym} 2640 1040 0 0 {name=l252 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 960 0 0 {name=MP31 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 990 0 0 {name=l253 lab=zd1}
C {lab_pin.sym} 2820 960 0 1 {name=l254 lab=z1}
C {lab_pin.sym} 2860 930 0 0 {name=l255 lab=avdd}
C {lab_pin.sym} 2860 960 0 0 {name=l256 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 1040 0 0 {name=MN31 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1010 0 0 {name=l257 lab=zd1}
C {lab_pin.sym} 2820 1040 0 1 {name=l258 lab=z1}
C {lab_pin.sym} 2860 1070 0 0 {name=l259 lab=avss}
C {lab_pin.sym} 2860 1040 0 0 {name=l260 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 960 0 0 {name=MP32 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 990 0 0 {name=l261 lab=ph1d}
C {lab_pin.sym} 3040 960 0 1 {name=l262 lab=zd1}
C {lab_pin.sym} 3080 930 0 0 {name=l263 lab=avdd}
C {lab_pin.sym} 3080 960 0 0 {name=l264 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 1040 0 0 {name=MN32 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1010 0 0 {name=l265 lab=ph1d}
C {lab_pin.sym} 3040 1040 0 1 {name=l266 lab=zd1}
C {lab_pin.sym} 3080 1070 0 0 {name=l267 lab=avss}
C {lab_pin.sym} 3080 1040 0 0 {name=l268 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1460 0 0 {name=MP33 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1490 0 0 {name=l269 lab=a2}
C {lab_pin.sym} -20 1460 0 1 {name=l270 lab=n2}
C {lab_pin.sym} 20 1430 0 0 {name=l271 lab=avdd}
C {lab_pin.sym} 20 1460 0 0 {name=l272 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MN33 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l273 lab=a2}
C {lab_pin.sym} -20 1540 0 1 {name=l274 lab=n2}
C {lab_pin.sym} 20 1570 0 0 {name=l275 lab=avss}
C {lab_pin.sym} 20 1540 0 0 {name=l276 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1460 0 0 {name=MP34 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1490 0 0 {name=l277 lab=ph2}
C {lab_pin.sym} 200 1460 0 1 {name=l278 lab=a2}
C {lab_pin.sym} 240 1430 0 0 {name=l279 lab=avdd}
C {lab_pin.sym} 240 1460 0 0 {name=l280 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1540 0 0 {name=MN34 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1510 0 0 {name=l281 lab=ph2}
C {lab_pin.sym} 200 1540 0 1 {name=l282 lab=a2}
C {lab_pin.sym} 240 1570 0 0 {name=l283 lab=avss}
C {lab_pin.sym} 240 1540 0 0 {name=l284 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1460 0 0 {name=MP35 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1490 0 0 {name=l285 lab=b2}
C {lab_pin.sym} 420 1460 0 1 {name=l286 lab=n2}
C {lab_pin.sym} 460 1430 0 0 {name=l287 lab=avdd}
C {lab_pin.sym} 460 1460 0 0 {name=l288 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1540 0 0 {name=MN35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1510 0 0 {name=l289 lab=b2}
C {lab_pin.sym} 420 1540 0 1 {name=l290 lab=n2}
C {lab_pin.sym} 460 1570 0 0 {name=l291 lab=avss}
C {lab_pin.sym} 460 1540 0 0 {name=l292 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1460 0 0 {name=MP36 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1490 0 0 {name=l293 lab=c2}
C {lab_pin.sym} 640 1460 0 1 {name=l294 lab=b2}
C {lab_pin.sym} 680 1430 0 0 {name=l295 lab=avdd}
C {lab_pin.sym} 680 1460 0 0 {name=l296 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1540 0 0 {name=MN36 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1510 0 0 {name=l297 lab=c2}
C {lab_pin.sym} 640 1540 0 1 {name=l298 lab=b2}
C {lab_pin.sym} 680 1570 0 0 {name=l299 lab=avss}
C {lab_pin.sym} 680 1540 0 0 {name=l300 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1460 0 0 {name=MP37 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1490 0 0 {name=l301 lab=ph2b}
C {lab_pin.sym} 860 1460 0 1 {name=l302 lab=c2}
C {lab_pin.sym} 900 1430 0 0 {name=l303 lab=avdd}
C {lab_pin.sym} 900 1460 0 0 {name=l304 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1540 0 0 {name=MN37 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1510 0 0 {name=l305 lab=ph2b}
C {lab_pin.sym} 860 1540 0 1 {name=l306 lab=c2}
C {lab_pin.sym} 900 1570 0 0 {name=l307 lab=avss}
C {lab_pin.sym} 900 1540 0 0 {name=l308 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1460 0 0 {name=MP38 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1490 0 0 {name=l309 lab=h2}
C {lab_pin.sym} 1080 1460 0 1 {name=l310 lab=n2}
C {lab_pin.sym} 1120 1430 0 0 {name=l311 lab=avdd}
C {lab_pin.sym} 1120 1460 0 0 {name=l312 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1540 0 0 {name=MN38 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1510 0 0 {name=l313 lab=h2}
C {lab_pin.sym} 1080 1540 0 1 {name=l314 lab=n2}
C {lab_pin.sym} 1120 1570 0 0 {name=l315 lab=avss}
C {lab_pin.sym} 1120 1540 0 0 {name=l316 lab=avss}
C {sg13g2_pr/rppd.sym} 1320 1460 0 0 {name=R4 w=0.5u l=36u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1430 0 0 {name=l317 lab=h2}
C {lab_pin.sym} 1320 1490 0 0 {name=l318 lab=r2}
C {sg13g2_pr/cap_cmim.sym} 1400 1540 0 0 {name=C4 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1510 0 0 {name=l319 lab=r2}
C {lab_pin.sym} 1400 1570 0 0 {name=l320 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1460 0 0 {name=MP39 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1490 0 0 {name=l321 lab=z2}
C {lab_pin.sym} 1500 1460 0 1 {name=l322 lab=r2}
C {lab_pin.sym} 1540 1430 0 0 {name=l323 lab=avdd}
C {lab_pin.sym} 1540 1460 0 0 {name=l324 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1540 0 0 {name=MN39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1510 0 0 {name=l325 lab=z2}
C {lab_pin.sym} 1500 1540 0 1 {name=l326 lab=r2}
C {lab_pin.sym} 1540 1570 0 0 {name=l327 lab=avss}
C {lab_pin.sym} 1540 1540 0 0 {name=l328 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 1460 0 0 {name=MP40 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 1490 0 0 {name=l329 lab=zb2}
C {lab_pin.sym} 1720 1460 0 1 {name=l330 lab=z2}
C {lab_pin.sym} 1760 1430 0 0 {name=l331 lab=avdd}
C {lab_pin.sym} 1760 1460 0 0 {name=l332 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 1540 0 0 {name=MN40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1510 0 0 {name=l333 lab=zb2}
C {lab_pin.sym} 1720 1540 0 1 {name=l334 lab=z2}
C {lab_pin.sym} 1760 1570 0 0 {name=l335 lab=avss}
C {lab_pin.sym} 1760 1540 0 0 {name=l336 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1460 0 0 {name=MP41 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1490 0 0 {name=l337 lab=zc2}
C {lab_pin.sym} 1940 1460 0 1 {name=l338 lab=zb2}
C {lab_pin.sym} 1980 1430 0 0 {name=l339 lab=avdd}
C {lab_pin.sym} 1980 1460 0 0 {name=l340 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1540 0 0 {name=MN41 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1510 0 0 {name=l341 lab=zc2}
C {lab_pin.sym} 1940 1540 0 1 {name=l342 lab=zb2}
C {lab_pin.sym} 1980 1570 0 0 {name=l343 lab=avss}
C {lab_pin.sym} 1980 1540 0 0 {name=l344 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 1460 0 0 {name=MP42 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 1490 0 0 {name=l345 lab=ph2db}
C {lab_pin.sym} 2160 1460 0 1 {name=l346 lab=zc2}
C {lab_pin.sym} 2200 1430 0 0 {name=l347 lab=avdd}
C {lab_pin.sym} 2200 1460 0 0 {name=l348 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1540 0 0 {name=MN42 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 1510 0 0 {name=l349 lab=ph2db}
C {lab_pin.sym} 2160 1540 0 1 {name=l350 lab=zc2}
C {lab_pin.sym} 2200 1570 0 0 {name=l351 lab=avss}
C {lab_pin.sym} 2200 1540 0 0 {name=l352 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1460 0 0 {name=MP43 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1490 0 0 {name=l353 lab=zd2}
C {lab_pin.sym} 2380 1460 0 1 {name=l354 lab=z2}
C {lab_pin.sym} 2420 1430 0 0 {name=l355 lab=avdd}
C {lab_pin.sym} 2420 1460 0 0 {name=l356 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1540 0 0 {name=MN43 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 0 {name=l357 lab=zd2}
C {lab_pin.sym} 2380 1540 0 1 {name=l358 lab=z2}
C {lab_pin.sym} 2420 1570 0 0 {name=l359 lab=avss}
C {lab_pin.sym} 2420 1540 0 0 {name=l360 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 1460 0 0 {name=MP44 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 1490 0 0 {name=l361 lab=ph2d}
C {lab_pin.sym} 2600 1460 0 1 {name=l362 lab=zd2}
C {lab_pin.sym} 2640 1430 0 0 {name=l363 lab=avdd}
C {lab_pin.sym} 2640 1460 0 0 {name=l364 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 1540 0 0 {name=MN44 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 1510 0 0 {name=l365 lab=ph2d}
C {lab_pin.sym} 2600 1540 0 1 {name=l366 lab=zd2}
C {lab_pin.sym} 2640 1570 0 0 {name=l367 lab=avss}
C {lab_pin.sym} 2640 1540 0 0 {name=l368 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2040 0 0 {name=MN45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l369 lab=sr}
C {lab_pin.sym} -20 2040 0 1 {name=l370 lab=cab}
C {lab_pin.sym} 20 2070 0 0 {name=l371 lab=m}
C {lab_pin.sym} 20 2040 0 0 {name=l372 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1960 0 0 {name=MP45 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=l373 lab=sr}
C {lab_pin.sym} -20 1960 0 1 {name=l374 lab=ca}
C {lab_pin.sym} 20 1930 0 0 {name=l375 lab=m}
C {lab_pin.sym} 20 1960 0 0 {name=l376 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1900 0 0 {name=MP46 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1930 0 0 {name=l377 lab=nm3}
C {lab_pin.sym} 200 1900 0 1 {name=l378 lab=m}
C {lab_pin.sym} 240 1870 0 0 {name=l379 lab=avdd}
C {lab_pin.sym} 240 1900 0 0 {name=l380 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1980 0 0 {name=MP47 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2010 0 0 {name=l381 lab=mb}
C {lab_pin.sym} 200 1980 0 1 {name=l382 lab=sr}
C {lab_pin.sym} 240 1950 0 0 {name=l383 lab=nm3}
C {lab_pin.sym} 240 1980 0 0 {name=l384 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2060 0 0 {name=MN46 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2030 0 0 {name=l385 lab=mb}
C {lab_pin.sym} 200 2060 0 1 {name=l386 lab=m}
C {lab_pin.sym} 240 2090 0 0 {name=l387 lab=avss}
C {lab_pin.sym} 240 2060 0 0 {name=l388 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2060 0 0 {name=MN47 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l389 lab=mb}
C {lab_pin.sym} 380 2060 0 1 {name=l390 lab=sr}
C {lab_pin.sym} 420 2090 0 0 {name=l391 lab=avss}
C {lab_pin.sym} 420 2060 0 0 {name=l392 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1960 0 0 {name=MP48 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1990 0 0 {name=l393 lab=mf}
C {lab_pin.sym} 580 1960 0 1 {name=l394 lab=mb}
C {lab_pin.sym} 620 1930 0 0 {name=l395 lab=avdd}
C {lab_pin.sym} 620 1960 0 0 {name=l396 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2040 0 0 {name=MN48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2010 0 0 {name=l397 lab=mf}
C {lab_pin.sym} 580 2040 0 1 {name=l398 lab=mb}
C {lab_pin.sym} 620 2070 0 0 {name=l399 lab=avss}
C {lab_pin.sym} 620 2040 0 0 {name=l400 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 2040 0 0 {name=MN49 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2010 0 0 {name=l401 lab=mf}
C {lab_pin.sym} 800 2040 0 1 {name=l402 lab=ca}
C {lab_pin.sym} 840 2070 0 0 {name=l403 lab=m}
C {lab_pin.sym} 840 2040 0 0 {name=l404 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 1960 0 0 {name=MP49 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1990 0 0 {name=l405 lab=mf}
C {lab_pin.sym} 800 1960 0 1 {name=l406 lab=cab}
C {lab_pin.sym} 840 1930 0 0 {name=l407 lab=m}
C {lab_pin.sym} 840 1960 0 0 {name=l408 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2040 0 0 {name=MN50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2010 0 0 {name=l409 lab=mb}
C {lab_pin.sym} 1020 2040 0 1 {name=l410 lab=ca}
C {lab_pin.sym} 1060 2070 0 0 {name=l411 lab=sl}
C {lab_pin.sym} 1060 2040 0 0 {name=l412 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1960 0 0 {name=MP50 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1990 0 0 {name=l413 lab=mb}
C {lab_pin.sym} 1020 1960 0 1 {name=l414 lab=cab}
C {lab_pin.sym} 1060 1930 0 0 {name=l415 lab=sl}
C {lab_pin.sym} 1060 1960 0 0 {name=l416 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1940 0 0 {name=MP51 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 0 {name=l417 lab=q}
C {lab_pin.sym} 1240 1940 0 1 {name=l418 lab=sl}
C {lab_pin.sym} 1280 1910 0 0 {name=l419 lab=avdd}
C {lab_pin.sym} 1280 1940 0 0 {name=l420 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1940 0 0 {name=MP52 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 0 {name=l421 lab=q}
C {lab_pin.sym} 1420 1940 0 1 {name=l422 lab=srb}
C {lab_pin.sym} 1460 1910 0 0 {name=l423 lab=avdd}
C {lab_pin.sym} 1460 1940 0 0 {name=l424 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2020 0 0 {name=MN51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1990 0 0 {name=l425 lab=q}
C {lab_pin.sym} 1240 2020 0 1 {name=l426 lab=sl}
C {lab_pin.sym} 1280 2050 0 0 {name=l427 lab=nd1}
C {lab_pin.sym} 1280 2020 0 0 {name=l428 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2100 0 0 {name=MN52 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 0 {name=l429 lab=nd1}
C {lab_pin.sym} 1240 2100 0 1 {name=l430 lab=srb}
C {lab_pin.sym} 1280 2130 0 0 {name=l431 lab=avss}
C {lab_pin.sym} 1280 2100 0 0 {name=l432 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 1960 0 0 {name=MP53 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1990 0 0 {name=l433 lab=qf}
C {lab_pin.sym} 1620 1960 0 1 {name=l434 lab=q}
C {lab_pin.sym} 1660 1930 0 0 {name=l435 lab=avdd}
C {lab_pin.sym} 1660 1960 0 0 {name=l436 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 2040 0 0 {name=MN53 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2010 0 0 {name=l437 lab=qf}
C {lab_pin.sym} 1620 2040 0 1 {name=l438 lab=q}
C {lab_pin.sym} 1660 2070 0 0 {name=l439 lab=avss}
C {lab_pin.sym} 1660 2040 0 0 {name=l440 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 2040 0 0 {name=MN54 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2010 0 0 {name=l441 lab=qf}
C {lab_pin.sym} 1840 2040 0 1 {name=l442 lab=cab}
C {lab_pin.sym} 1880 2070 0 0 {name=l443 lab=sl}
C {lab_pin.sym} 1880 2040 0 0 {name=l444 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 1960 0 0 {name=MP54 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 1990 0 0 {name=l445 lab=qf}
C {lab_pin.sym} 1840 1960 0 1 {name=l446 lab=ca}
C {lab_pin.sym} 1880 1930 0 0 {name=l447 lab=sl}
C {lab_pin.sym} 1880 1960 0 0 {name=l448 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1960 0 0 {name=MP55 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1990 0 0 {name=l449 lab=qa}
C {lab_pin.sym} 2060 1960 0 1 {name=l450 lab=q}
C {lab_pin.sym} 2100 1930 0 0 {name=l451 lab=avdd}
C {lab_pin.sym} 2100 1960 0 0 {name=l452 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2040 0 0 {name=MN55 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2010 0 0 {name=l453 lab=qa}
C {lab_pin.sym} 2060 2040 0 1 {name=l454 lab=q}
C {lab_pin.sym} 2100 2070 0 0 {name=l455 lab=avss}
C {lab_pin.sym} 2100 2040 0 0 {name=l456 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1960 0 0 {name=MP56 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1990 0 0 {name=l457 lab=rst}
C {lab_pin.sym} 2280 1960 0 1 {name=l458 lab=qa}
C {lab_pin.sym} 2320 1930 0 0 {name=l459 lab=avdd}
C {lab_pin.sym} 2320 1960 0 0 {name=l460 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 2040 0 0 {name=MN56 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2010 0 0 {name=l461 lab=rst}
C {lab_pin.sym} 2280 2040 0 1 {name=l462 lab=qa}
C {lab_pin.sym} 2320 2070 0 0 {name=l463 lab=avss}
C {lab_pin.sym} 2320 2040 0 0 {name=l464 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 1960 0 0 {name=MP57 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1990 0 0 {name=l465 lab=qb}
C {lab_pin.sym} 2500 1960 0 1 {name=l466 lab=q}
C {lab_pin.sym} 2540 1930 0 0 {name=l467 lab=avdd}
C {lab_pin.sym} 2540 1960 0 0 {name=l468 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2040 0 0 {name=MN57 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2010 0 0 {name=l469 lab=qb}
C {lab_pin.sym} 2500 2040 0 1 {name=l470 lab=q}
C {lab_pin.sym} 2540 2070 0 0 {name=l471 lab=avss}
C {lab_pin.sym} 2540 2040 0 0 {name=l472 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 1960 0 0 {name=MP58 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 1990 0 0 {name=l473 lab=qc}
C {lab_pin.sym} 2720 1960 0 1 {name=l474 lab=qb}
C {lab_pin.sym} 2760 1930 0 0 {name=l475 lab=avdd}
C {lab_pin.sym} 2760 1960 0 0 {name=l476 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 2040 0 0 {name=MN58 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 2010 0 0 {name=l477 lab=qc}
C {lab_pin.sym} 2720 2040 0 1 {name=l478 lab=qb}
C {lab_pin.sym} 2760 2070 0 0 {name=l479 lab=avss}
C {lab_pin.sym} 2760 2040 0 0 {name=l480 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 1960 0 0 {name=MP59 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1990 0 0 {name=l481 lab=rstb}
C {lab_pin.sym} 2940 1960 0 1 {name=l482 lab=qc}
C {lab_pin.sym} 2980 1930 0 0 {name=l483 lab=avdd}
C {lab_pin.sym} 2980 1960 0 0 {name=l484 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 2040 0 0 {name=MN59 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 2010 0 0 {name=l485 lab=rstb}
C {lab_pin.sym} 2940 2040 0 1 {name=l486 lab=qc}
C {lab_pin.sym} 2980 2070 0 0 {name=l487 lab=avss}
C {lab_pin.sym} 2980 2040 0 0 {name=l488 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CW1 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l489 lab=ph1}
C {lab_pin.sym} 0 2530 0 0 {name=l490 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 120 2500 0 0 {name=CW2 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 120 2470 0 0 {name=l491 lab=ph1b}
C {lab_pin.sym} 120 2530 0 0 {name=l492 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 240 2500 0 0 {name=CW3 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 240 2470 0 0 {name=l493 lab=ph2}
C {lab_pin.sym} 240 2530 0 0 {name=l494 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 360 2500 0 0 {name=CW4 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 360 2470 0 0 {name=l495 lab=ph2b}
C {lab_pin.sym} 360 2530 0 0 {name=l496 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 480 2500 0 0 {name=CW5 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 480 2470 0 0 {name=l497 lab=ph1d}
C {lab_pin.sym} 480 2530 0 0 {name=l498 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=CW6 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l499 lab=ph1db}
C {lab_pin.sym} 600 2530 0 0 {name=l500 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 720 2500 0 0 {name=CW7 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 720 2470 0 0 {name=l501 lab=ph2d}
C {lab_pin.sym} 720 2530 0 0 {name=l502 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 840 2500 0 0 {name=CW8 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 840 2470 0 0 {name=l503 lab=ph2db}
C {lab_pin.sym} 840 2530 0 0 {name=l504 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 960 2500 0 0 {name=CW9 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 960 2470 0 0 {name=l505 lab=cmp}
C {lab_pin.sym} 960 2530 0 0 {name=l506 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1080 2500 0 0 {name=CW10 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 1080 2470 0 0 {name=l507 lab=rst}
C {lab_pin.sym} 1080 2530 0 0 {name=l508 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 1200 2500 0 0 {name=CW11 model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l509 lab=rstb}
C {lab_pin.sym} 1200 2530 0 0 {name=l510 lab=avss}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=rstin}
C {opin.sym} -400 -260 0 0 {name=p3 lab=ph1}
C {opin.sym} -400 -240 0 0 {name=p4 lab=ph1b}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ph2}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ph2b}
C {opin.sym} -400 -180 0 0 {name=p7 lab=ph1d}
C {opin.sym} -400 -160 0 0 {name=p8 lab=ph1db}
C {opin.sym} -400 -140 0 0 {name=p9 lab=ph2d}
C {opin.sym} -400 -120 0 0 {name=p10 lab=ph2db}
C {opin.sym} -400 -100 0 0 {name=p11 lab=cmp}
C {opin.sym} -400 -80 0 0 {name=p12 lab=rst}
C {opin.sym} -400 -60 0 0 {name=p13 lab=rstb}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=dvdd}
C {iopin.sym} -400 -20 0 0 {name=p15 lab=avdd}
C {iopin.sym} -400 0 0 0 {name=p16 lab=avss}

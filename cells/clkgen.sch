v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=rstin}
C {opin.sym} -400 -360 0 0 {name=p3 lab=ph1}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ph1b}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ph2}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ph2b}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ph1d}
C {opin.sym} -400 -260 0 0 {name=p8 lab=ph1db}
C {opin.sym} -400 -240 0 0 {name=p9 lab=ph2d}
C {opin.sym} -400 -220 0 0 {name=p10 lab=ph2db}
C {opin.sym} -400 -200 0 0 {name=p11 lab=cmp}
C {opin.sym} -400 -180 0 0 {name=p12 lab=rst}
C {opin.sym} -400 -160 0 0 {name=p13 lab=rstb}
C {opin.sym} -400 -140 0 0 {name=p14 lab=dacen}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=dvdd}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=avdd}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=lsn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 0 {name=MN3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=lsp}
C {lab_pin.sym} 200 0 0 1 {name=l6 lab=dvdd}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l9 lab=lsn}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=lsp}
C {lab_pin.sym} 460 -30 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=MP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l13 lab=lsp}
C {lab_pin.sym} 640 0 0 1 {name=l14 lab=lsn}
C {lab_pin.sym} 680 -30 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=avdd}
T {CLK level shifter. MN2 pulls lsn down while CLK is high. MN3 has its gate on DVDD and its source on CLK, so it pulls lsp down while CLK is low and no DVDD inverter is needed (the CLK driver sinks the charge of lsp). 8u: both win over the 0.5u cross-coupled pmos at 1.08 V of gate drive (ss_hot). lsp follows CLK and lsn its complement} 920 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MG1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=m1}
C {lab_pin.sym} -20 200 0 1 {name=l18 lab=lsp}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 200 0 0 {name=MG1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 0 {name=l21 lab=m1}
C {lab_pin.sym} 200 200 0 1 {name=l22 lab=x2}
C {lab_pin.sym} 240 170 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 240 200 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 0 {name=MG1C l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 420 200 0 1 {name=l26 lab=lsp}
C {lab_pin.sym} 460 230 0 0 {name=l27 lab=g1s}
C {lab_pin.sym} 460 200 0 0 {name=l28 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 200 0 0 {name=MG1D l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l29 lab=g1s}
C {lab_pin.sym} 640 200 0 1 {name=l30 lab=x2}
C {lab_pin.sym} 680 230 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 680 200 0 0 {name=l32 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=MK1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l33 lab=g1s}
C {lab_pin.sym} 860 200 0 1 {name=l34 lab=x2}
C {lab_pin.sym} 900 170 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 900 200 0 0 {name=l36 lab=avdd}
T {Phase 1 starts (m1 low) once CLK is high and the gap after phase 2 has run out: m1 = NAND(lsp, x2). 4u to drive the 40u/20u phase driver fast. MK1 (0.5u) holds the stack node at AVDD while x2 is low (note 50)} 1140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MG2A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=m2}
C {lab_pin.sym} -20 400 0 1 {name=l38 lab=lsn}
C {lab_pin.sym} 20 370 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 400 0 0 {name=MG2B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 430 0 0 {name=l41 lab=m2}
C {lab_pin.sym} 200 400 0 1 {name=l42 lab=x1}
C {lab_pin.sym} 240 370 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 240 400 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=MG2C l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l45 lab=m2}
C {lab_pin.sym} 420 400 0 1 {name=l46 lab=lsn}
C {lab_pin.sym} 460 430 0 0 {name=l47 lab=g2s}
C {lab_pin.sym} 460 400 0 0 {name=l48 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 400 0 0 {name=MG2D l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l49 lab=g2s}
C {lab_pin.sym} 640 400 0 1 {name=l50 lab=x1}
C {lab_pin.sym} 680 430 0 0 {name=l51 lab=avss}
C {lab_pin.sym} 680 400 0 0 {name=l52 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 400 0 0 {name=MK2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=l53 lab=g2s}
C {lab_pin.sym} 860 400 0 1 {name=l54 lab=x1}
C {lab_pin.sym} 900 370 0 0 {name=l55 lab=avdd}
C {lab_pin.sym} 900 400 0 0 {name=l56 lab=avdd}
T {Phase 2 starts (m2 low) once CLK is low and the gap after phase 1 has run out: m2 = NAND(lsn, x1), sized as phase 1} 1140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MD1P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=ph1}
C {lab_pin.sym} -20 600 0 1 {name=l58 lab=m1}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=avdd}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 600 0 0 {name=MD1N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l61 lab=ph1}
C {lab_pin.sym} 200 600 0 1 {name=l62 lab=m1}
C {lab_pin.sym} 240 630 0 0 {name=l63 lab=avss}
C {lab_pin.sym} 240 600 0 0 {name=l64 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 600 0 0 {name=MB1P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 630 0 0 {name=l65 lab=ph1b}
C {lab_pin.sym} 420 600 0 1 {name=l66 lab=ph1}
C {lab_pin.sym} 460 570 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} 460 600 0 0 {name=l68 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 600 0 0 {name=MB1N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l69 lab=ph1b}
C {lab_pin.sym} 640 600 0 1 {name=l70 lab=ph1}
C {lab_pin.sym} 680 630 0 0 {name=l71 lab=avss}
C {lab_pin.sym} 680 600 0 0 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 600 0 0 {name=MD2P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l73 lab=ph2}
C {lab_pin.sym} 860 600 0 1 {name=l74 lab=m2}
C {lab_pin.sym} 900 570 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 900 600 0 0 {name=l76 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 0 {name=MD2N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l77 lab=ph2}
C {lab_pin.sym} 1080 600 0 1 {name=l78 lab=m2}
C {lab_pin.sym} 1120 630 0 0 {name=l79 lab=avss}
C {lab_pin.sym} 1120 600 0 0 {name=l80 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 600 0 0 {name=MB2P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 630 0 0 {name=l81 lab=ph2b}
C {lab_pin.sym} 1300 600 0 1 {name=l82 lab=ph2}
C {lab_pin.sym} 1340 570 0 0 {name=l83 lab=avdd}
C {lab_pin.sym} 1340 600 0 0 {name=l84 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 600 0 0 {name=MB2N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l85 lab=ph2b}
C {lab_pin.sym} 1520 600 0 1 {name=l86 lab=ph2}
C {lab_pin.sym} 1560 630 0 0 {name=l87 lab=avss}
C {lab_pin.sym} 1560 600 0 0 {name=l88 lab=avss}
T {PHs from ms and PHsB from PHs, 40u/20u (ng 4/2): edges up to 1 ns at ss_hot into ten tgates, eight CMFB switches and 150 fF of wire on PH2} 1800 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MR1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l89 lab=r1}
C {lab_pin.sym} -20 800 0 1 {name=l90 lab=m1}
C {lab_pin.sym} 20 770 0 0 {name=l91 lab=avdd}
C {lab_pin.sym} 20 800 0 0 {name=l92 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 800 0 0 {name=MR1N l=8.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l93 lab=r1}
C {lab_pin.sym} 200 800 0 1 {name=l94 lab=m1}
C {lab_pin.sym} 240 830 0 0 {name=l95 lab=avss}
C {lab_pin.sym} 240 800 0 0 {name=l96 lab=avss}
T {Delayed phase 1. MR1P (4u) presets r1 at the phase start, and the 0.5u by 8.5u nmos discharges it slowly after the phase end: PH1D falls 2.3 ns (ff_cold) to 4.5 ns (ss_hot) after PH1} 480 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=ME1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l97 lab=e1}
C {lab_pin.sym} -20 1000 0 1 {name=l98 lab=r1}
C {lab_pin.sym} 20 970 0 0 {name=l99 lab=avdd}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1000 0 0 {name=ME1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l101 lab=e1}
C {lab_pin.sym} 200 1000 0 1 {name=l102 lab=r1}
C {lab_pin.sym} 240 1030 0 0 {name=l103 lab=avss}
C {lab_pin.sym} 240 1000 0 0 {name=l104 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1000 0 0 {name=MQ1 l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l105 lab=r1}
C {lab_pin.sym} 420 1000 0 1 {name=l106 lab=e1}
C {lab_pin.sym} 460 1030 0 0 {name=l107 lab=avss}
C {lab_pin.sym} 460 1000 0 0 {name=l108 lab=avss}
T {e1 (4u/2u) receives r1 and drives the 60u gate of the PH1D driver. MQ1 (0.5u by 3u) joins the discharge once e1 rises, so the end of the ramp turns fast by itself and PH1D ends in one short burst} 700 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MJ1P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l109 lab=ph1d}
C {lab_pin.sym} -20 1200 0 1 {name=l110 lab=e1}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=avdd}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1200 0 0 {name=MJ1N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l113 lab=ph1d}
C {lab_pin.sym} 200 1200 0 1 {name=l114 lab=e1}
C {lab_pin.sym} 240 1230 0 0 {name=l115 lab=avss}
C {lab_pin.sym} 240 1200 0 0 {name=l116 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1200 0 0 {name=ML1P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1230 0 0 {name=l117 lab=ph1db}
C {lab_pin.sym} 420 1200 0 1 {name=l118 lab=ph1d}
C {lab_pin.sym} 460 1170 0 0 {name=l119 lab=avdd}
C {lab_pin.sym} 460 1200 0 0 {name=l120 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1200 0 0 {name=ML1N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l121 lab=ph1db}
C {lab_pin.sym} 640 1200 0 1 {name=l122 lab=ph1d}
C {lab_pin.sym} 680 1230 0 0 {name=l123 lab=avss}
C {lab_pin.sym} 680 1200 0 0 {name=l124 lab=avss}
T {PH1D and PH1DB 40u/20u, PH1D into fourteen tgates (input sampling, the DAC shorts, Cy2s and Cy2d). PH1D rises with PH1 and PH1DB follows PH1D} 920 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MR2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l125 lab=r2}
C {lab_pin.sym} -20 1400 0 1 {name=l126 lab=m2}
C {lab_pin.sym} 20 1370 0 0 {name=l127 lab=avdd}
C {lab_pin.sym} 20 1400 0 0 {name=l128 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1400 0 0 {name=MR2N l=9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l129 lab=r2}
C {lab_pin.sym} 200 1400 0 1 {name=l130 lab=m2}
C {lab_pin.sym} 240 1430 0 0 {name=l131 lab=avss}
C {lab_pin.sym} 240 1400 0 0 {name=l132 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1400 0 0 {name=ME2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1430 0 0 {name=l133 lab=e2}
C {lab_pin.sym} 420 1400 0 1 {name=l134 lab=r2}
C {lab_pin.sym} 460 1370 0 0 {name=l135 lab=avdd}
C {lab_pin.sym} 460 1400 0 0 {name=l136 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1400 0 0 {name=ME2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1370 0 0 {name=l137 lab=e2}
C {lab_pin.sym} 640 1400 0 1 {name=l138 lab=r2}
C {lab_pin.sym} 680 1430 0 0 {name=l139 lab=avss}
C {lab_pin.sym} 680 1400 0 0 {name=l140 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1400 0 0 {name=MQ2 l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l141 lab=r2}
C {lab_pin.sym} 860 1400 0 1 {name=l142 lab=e2}
C {lab_pin.sym} 900 1430 0 0 {name=l143 lab=avss}
C {lab_pin.sym} 900 1400 0 0 {name=l144 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1400 0 0 {name=MJ2P l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1430 0 0 {name=l145 lab=ph2d}
C {lab_pin.sym} 1080 1400 0 1 {name=l146 lab=e2}
C {lab_pin.sym} 1120 1370 0 0 {name=l147 lab=avdd}
C {lab_pin.sym} 1120 1400 0 0 {name=l148 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1400 0 0 {name=MJ2N l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1370 0 0 {name=l149 lab=ph2d}
C {lab_pin.sym} 1300 1400 0 1 {name=l150 lab=e2}
C {lab_pin.sym} 1340 1430 0 0 {name=l151 lab=avss}
C {lab_pin.sym} 1340 1400 0 0 {name=l152 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 1400 0 0 {name=ML2P l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1430 0 0 {name=l153 lab=ph2db}
C {lab_pin.sym} 1520 1400 0 1 {name=l154 lab=ph2d}
C {lab_pin.sym} 1560 1370 0 0 {name=l155 lab=avdd}
C {lab_pin.sym} 1560 1400 0 0 {name=l156 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1400 0 0 {name=ML2N l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 0 {name=l157 lab=ph2db}
C {lab_pin.sym} 1740 1400 0 1 {name=l158 lab=ph2d}
C {lab_pin.sym} 1780 1430 0 0 {name=l159 lab=avss}
C {lab_pin.sym} 1780 1400 0 0 {name=l160 lab=avss}
T {Delayed phase 2 as phase 1, L 9u because its lighter PH2D falls sooner. PH2D and PH2DB 20u/10u into three tgates} 2020 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MV1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l161 lab=v1}
C {lab_pin.sym} -20 1600 0 1 {name=l162 lab=lsn}
C {lab_pin.sym} 20 1570 0 0 {name=l163 lab=avdd}
C {lab_pin.sym} 20 1600 0 0 {name=l164 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1600 0 0 {name=MV1N l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l165 lab=v1}
C {lab_pin.sym} 200 1600 0 1 {name=l166 lab=ph1db}
C {lab_pin.sym} 240 1630 0 0 {name=l167 lab=avss}
C {lab_pin.sym} 240 1600 0 0 {name=l168 lab=avss}
T {Gap after phase 1. MV1P (4u) presets v1 at the CLK rise, in the burst of the phase-2 end, and holds it through phase 1. After that v1 stays high on its own for the 2 to 5 ns up to the end of PH1D. From there the 0.5u by 20u nmos on PH1DB discharges it, and PH2 rises 7.6 ns (ff_cold) to 15.4 ns (ss_hot) after PH1D falls. As that nmos turns on, the model puts its channel charge on v1, which overshoots AVDD by up to 0.9 V for a moment} 480 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MX1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l169 lab=x1}
C {lab_pin.sym} -20 1800 0 1 {name=l170 lab=v1}
C {lab_pin.sym} 20 1770 0 0 {name=l171 lab=avdd}
C {lab_pin.sym} 20 1800 0 0 {name=l172 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1800 0 0 {name=MX1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l173 lab=x1}
C {lab_pin.sym} 200 1800 0 1 {name=l174 lab=v1}
C {lab_pin.sym} 240 1830 0 0 {name=l175 lab=avss}
C {lab_pin.sym} 240 1800 0 0 {name=l176 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1800 0 0 {name=MW1 l=60u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l177 lab=v1}
C {lab_pin.sym} 420 1800 0 1 {name=l178 lab=x1}
C {lab_pin.sym} 460 1830 0 0 {name=l179 lab=avss}
C {lab_pin.sym} 460 1800 0 0 {name=l180 lab=avss}
T {x1 (4u/2u) receives v1 for the NAND of phase 2. MW1 (0.5u by 60u) is weak on purpose: once x1 leaves AVSS it speeds the ramp up over about 4 ns, so the simulator has cut its time step before phase 2 starts. With a strong feedback the snap and the whole phase start fell into one time step (note 81)} 700 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MV2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l181 lab=v2}
C {lab_pin.sym} -20 2000 0 1 {name=l182 lab=lsp}
C {lab_pin.sym} 20 1970 0 0 {name=l183 lab=avdd}
C {lab_pin.sym} 20 2000 0 0 {name=l184 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2000 0 0 {name=MV2N l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1970 0 0 {name=l185 lab=v2}
C {lab_pin.sym} 200 2000 0 1 {name=l186 lab=ph2db}
C {lab_pin.sym} 240 2030 0 0 {name=l187 lab=avss}
C {lab_pin.sym} 240 2000 0 0 {name=l188 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2000 0 0 {name=MX2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2030 0 0 {name=l189 lab=x2}
C {lab_pin.sym} 420 2000 0 1 {name=l190 lab=v2}
C {lab_pin.sym} 460 1970 0 0 {name=l191 lab=avdd}
C {lab_pin.sym} 460 2000 0 0 {name=l192 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2000 0 0 {name=MX2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1970 0 0 {name=l193 lab=x2}
C {lab_pin.sym} 640 2000 0 1 {name=l194 lab=v2}
C {lab_pin.sym} 680 2030 0 0 {name=l195 lab=avss}
C {lab_pin.sym} 680 2000 0 0 {name=l196 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2000 0 0 {name=MW2 l=60u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l197 lab=v2}
C {lab_pin.sym} 860 2000 0 1 {name=l198 lab=x2}
C {lab_pin.sym} 900 2030 0 0 {name=l199 lab=avss}
C {lab_pin.sym} 900 2000 0 0 {name=l200 lab=avss}
T {Gap after phase 2 as phase 1, with lsp and lsn swapped: v2 is preset at the CLK fall. Three bursts a CLK edge: phase end (with CMP and the preset of the other gap), delayed phase end, next phase start} 1140 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MENP l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l201 lab=dacen}
C {lab_pin.sym} -20 2200 0 1 {name=l202 lab=e2}
C {lab_pin.sym} 20 2170 0 0 {name=l203 lab=avdd}
C {lab_pin.sym} 20 2200 0 0 {name=l204 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2200 0 0 {name=MENN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2170 0 0 {name=l205 lab=dacen}
C {lab_pin.sym} 200 2200 0 1 {name=l206 lab=e2}
C {lab_pin.sym} 240 2230 0 0 {name=l207 lab=avss}
C {lab_pin.sym} 240 2200 0 0 {name=l208 lab=avss}
T {DACEN is e2 inverted, 10u/5u into the sixteen NAND inputs of the DAC drivers and 100 fF: it rises and falls with PH2D, through RST too (note 52)} 480 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MC1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l209 lab=cpn}
C {lab_pin.sym} -20 2400 0 1 {name=l210 lab=lsn}
C {lab_pin.sym} 20 2370 0 0 {name=l211 lab=avdd}
C {lab_pin.sym} 20 2400 0 0 {name=l212 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2400 0 0 {name=MC2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2430 0 0 {name=l213 lab=cpn}
C {lab_pin.sym} 200 2400 0 1 {name=l214 lab=m1}
C {lab_pin.sym} 240 2370 0 0 {name=l215 lab=avdd}
C {lab_pin.sym} 240 2400 0 0 {name=l216 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2400 0 0 {name=MC3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2430 0 0 {name=l217 lab=cpn}
C {lab_pin.sym} 420 2400 0 1 {name=l218 lab=rstb}
C {lab_pin.sym} 460 2370 0 0 {name=l219 lab=avdd}
C {lab_pin.sym} 460 2400 0 0 {name=l220 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2400 0 0 {name=MC1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2370 0 0 {name=l221 lab=cpn}
C {lab_pin.sym} 640 2400 0 1 {name=l222 lab=lsn}
C {lab_pin.sym} 680 2430 0 0 {name=l223 lab=cs1}
C {lab_pin.sym} 680 2400 0 0 {name=l224 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2400 0 0 {name=MC2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l225 lab=cs1}
C {lab_pin.sym} 860 2400 0 1 {name=l226 lab=m1}
C {lab_pin.sym} 900 2430 0 0 {name=l227 lab=cs2}
C {lab_pin.sym} 900 2400 0 0 {name=l228 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2400 0 0 {name=MC3N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l229 lab=cs2}
C {lab_pin.sym} 1080 2400 0 1 {name=l230 lab=rstb}
C {lab_pin.sym} 1120 2430 0 0 {name=l231 lab=avss}
C {lab_pin.sym} 1120 2400 0 0 {name=l232 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 2400 0 0 {name=MCDP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2430 0 0 {name=l233 lab=cmp}
C {lab_pin.sym} 1300 2400 0 1 {name=l234 lab=cpn}
C {lab_pin.sym} 1340 2370 0 0 {name=l235 lab=avdd}
C {lab_pin.sym} 1340 2400 0 0 {name=l236 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 2400 0 0 {name=MCDN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 0 {name=l237 lab=cmp}
C {lab_pin.sym} 1520 2400 0 1 {name=l238 lab=cpn}
C {lab_pin.sym} 1560 2430 0 0 {name=l239 lab=avss}
C {lab_pin.sym} 1560 2400 0 0 {name=l240 lab=avss}
T {CMP = lsn and m1 and not RST: the comparators evaluate from the fall of PH1 and are precharged at the CLK rise, in the phase-end burst. rstb at the bottom of the stack and m1 below lsn, so in operation the stack nodes sit at AVSS. 20u/10u driver into eight comparators and 100 fF} 1800 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MRS l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l241 lab=rn}
C {lab_pin.sym} -20 2600 0 1 {name=l242 lab=rstin}
C {lab_pin.sym} 20 2630 0 0 {name=l243 lab=avss}
C {lab_pin.sym} 20 2600 0 0 {name=l244 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 2600 0 0 {name=MRC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2630 0 0 {name=l245 lab=rc}
C {lab_pin.sym} 200 2600 0 1 {name=l246 lab=lsn}
C {lab_pin.sym} 240 2570 0 0 {name=l247 lab=avdd}
C {lab_pin.sym} 240 2600 0 0 {name=l248 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2600 0 0 {name=MRC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2630 0 0 {name=l249 lab=rn}
C {lab_pin.sym} 420 2600 0 1 {name=l250 lab=ph1}
C {lab_pin.sym} 460 2570 0 0 {name=l251 lab=rc}
C {lab_pin.sym} 460 2600 0 0 {name=l252 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 2600 0 0 {name=MRKP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2630 0 0 {name=l253 lab=rn}
C {lab_pin.sym} 640 2600 0 1 {name=l254 lab=rst}
C {lab_pin.sym} 680 2570 0 0 {name=l255 lab=avdd}
C {lab_pin.sym} 680 2600 0 0 {name=l256 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2600 0 0 {name=MRKN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l257 lab=rn}
C {lab_pin.sym} 860 2600 0 1 {name=l258 lab=rst}
C {lab_pin.sym} 900 2630 0 0 {name=l259 lab=avss}
C {lab_pin.sym} 900 2600 0 0 {name=l260 lab=avss}
T {RST, rn low in reset. MRS (16u, gate at DVDD level) pulls rn down while RSTIN is high. The 2u pmos pair pulls it up in the window from a CLK rise (lsn low) to the phase-1 start (PH1 high), so RST is released at the first CLK rise after RSTIN falls. While RSTIN is high MRS wins and rn stays below 0.1 V (ss_cold). The 0.5u by 4u inverter on rst holds rn in between} 1140 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MRRP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l261 lab=rst}
C {lab_pin.sym} -20 2800 0 1 {name=l262 lab=rn}
C {lab_pin.sym} 20 2770 0 0 {name=l263 lab=avdd}
C {lab_pin.sym} 20 2800 0 0 {name=l264 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 2800 0 0 {name=MRRN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2770 0 0 {name=l265 lab=rst}
C {lab_pin.sym} 200 2800 0 1 {name=l266 lab=rn}
C {lab_pin.sym} 240 2830 0 0 {name=l267 lab=avss}
C {lab_pin.sym} 240 2800 0 0 {name=l268 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2800 0 0 {name=MRBP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2830 0 0 {name=l269 lab=rstb}
C {lab_pin.sym} 420 2800 0 1 {name=l270 lab=rst}
C {lab_pin.sym} 460 2770 0 0 {name=l271 lab=avdd}
C {lab_pin.sym} 460 2800 0 0 {name=l272 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2800 0 0 {name=MRBN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2770 0 0 {name=l273 lab=rstb}
C {lab_pin.sym} 640 2800 0 1 {name=l274 lab=rst}
C {lab_pin.sym} 680 2830 0 0 {name=l275 lab=avss}
C {lab_pin.sym} 680 2800 0 0 {name=l276 lab=avss}
T {rst and rstb 20u/10u into the reset tgates, the OTAs' reset switches and their reset amplifiers' enables} 920 2760 0 0 0.2 0.2 {}
T {No wire loads here: the phase, reset, CMP and DACEN lines carry theirs in netlist/modulator.spice and in the clock generator bench} 0 3040 0 0 0.2 0.2 {}

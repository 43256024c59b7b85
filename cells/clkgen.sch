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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clk_lvb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=clk_lvb}
C {lab_pin.sym} 200 0 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=lsn}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=clk}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 0 {name=MN3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=lsp}
C {lab_pin.sym} 640 0 0 1 {name=l14 lab=clk_lvb}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=l17 lab=lsn}
C {lab_pin.sym} 860 0 0 1 {name=l18 lab=lsp}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MP3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l21 lab=lsp}
C {lab_pin.sym} 1080 0 0 1 {name=l22 lab=lsn}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 lab=avdd}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=MG1A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 1300 0 0 1 {name=l26 lab=lsp}
C {lab_pin.sym} 1340 -30 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 0 0 0 {name=MG1B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 1520 0 0 1 {name=l30 lab=x2}
C {lab_pin.sym} 1560 -30 0 0 {name=l31 lab=avdd}
C {lab_pin.sym} 1560 0 0 0 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 0 {name=MG1C l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 0 {name=l33 lab=m1}
C {lab_pin.sym} 1740 0 0 1 {name=l34 lab=lsp}
C {lab_pin.sym} 1780 30 0 0 {name=l35 lab=g1s}
C {lab_pin.sym} 1780 0 0 0 {name=l36 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 0 0 0 {name=MG1D l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l37 lab=g1s}
C {lab_pin.sym} 1960 0 0 1 {name=l38 lab=x2}
C {lab_pin.sym} 2000 30 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 2000 0 0 0 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MK1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=g1s}
C {lab_pin.sym} -20 200 0 1 {name=l42 lab=x2}
C {lab_pin.sym} 20 170 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 200 0 0 {name=MD1P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 0 {name=l45 lab=ph1}
C {lab_pin.sym} 200 200 0 1 {name=l46 lab=m1}
C {lab_pin.sym} 240 170 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 240 200 0 0 {name=l48 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 0 {name=MD1N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l49 lab=ph1}
C {lab_pin.sym} 420 200 0 1 {name=l50 lab=m1}
C {lab_pin.sym} 460 230 0 0 {name=l51 lab=avss}
C {lab_pin.sym} 460 200 0 0 {name=l52 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 200 0 0 {name=MB1P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l53 lab=ph1b}
C {lab_pin.sym} 640 200 0 1 {name=l54 lab=ph1}
C {lab_pin.sym} 680 170 0 0 {name=l55 lab=avdd}
C {lab_pin.sym} 680 200 0 0 {name=l56 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=MB1N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l57 lab=ph1b}
C {lab_pin.sym} 860 200 0 1 {name=l58 lab=ph1}
C {lab_pin.sym} 900 230 0 0 {name=l59 lab=avss}
C {lab_pin.sym} 900 200 0 0 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=MR1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 0 {name=l61 lab=r1}
C {lab_pin.sym} 1080 200 0 1 {name=l62 lab=m1}
C {lab_pin.sym} 1120 170 0 0 {name=l63 lab=avdd}
C {lab_pin.sym} 1120 200 0 0 {name=l64 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 200 0 0 {name=MR1N l=8.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l65 lab=r1}
C {lab_pin.sym} 1300 200 0 1 {name=l66 lab=m1}
C {lab_pin.sym} 1340 230 0 0 {name=l67 lab=avss}
C {lab_pin.sym} 1340 200 0 0 {name=l68 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 200 0 0 {name=ME1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 230 0 0 {name=l69 lab=e1}
C {lab_pin.sym} 1520 200 0 1 {name=l70 lab=r1}
C {lab_pin.sym} 1560 170 0 0 {name=l71 lab=avdd}
C {lab_pin.sym} 1560 200 0 0 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 200 0 0 {name=ME1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l73 lab=e1}
C {lab_pin.sym} 1740 200 0 1 {name=l74 lab=r1}
C {lab_pin.sym} 1780 230 0 0 {name=l75 lab=avss}
C {lab_pin.sym} 1780 200 0 0 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 200 0 0 {name=MJ1P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l77 lab=ph1d}
C {lab_pin.sym} 1960 200 0 1 {name=l78 lab=e1}
C {lab_pin.sym} 2000 170 0 0 {name=l79 lab=avdd}
C {lab_pin.sym} 2000 200 0 0 {name=l80 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MJ1N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=ph1d}
C {lab_pin.sym} -20 400 0 1 {name=l82 lab=e1}
C {lab_pin.sym} 20 430 0 0 {name=l83 lab=avss}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 400 0 0 {name=ML1P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 430 0 0 {name=l85 lab=ph1db}
C {lab_pin.sym} 200 400 0 1 {name=l86 lab=ph1d}
C {lab_pin.sym} 240 370 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 240 400 0 0 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=ML1N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l89 lab=ph1db}
C {lab_pin.sym} 420 400 0 1 {name=l90 lab=ph1d}
C {lab_pin.sym} 460 430 0 0 {name=l91 lab=avss}
C {lab_pin.sym} 460 400 0 0 {name=l92 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 400 0 0 {name=MV1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 430 0 0 {name=l93 lab=v1}
C {lab_pin.sym} 640 400 0 1 {name=l94 lab=e1}
C {lab_pin.sym} 680 370 0 0 {name=l95 lab=avdd}
C {lab_pin.sym} 680 400 0 0 {name=l96 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 400 0 0 {name=MV1N l=36u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l97 lab=v1}
C {lab_pin.sym} 860 400 0 1 {name=l98 lab=e1}
C {lab_pin.sym} 900 430 0 0 {name=l99 lab=avss}
C {lab_pin.sym} 900 400 0 0 {name=l100 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MX1P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l101 lab=x1}
C {lab_pin.sym} 1080 400 0 1 {name=l102 lab=v1}
C {lab_pin.sym} 1120 370 0 0 {name=l103 lab=avdd}
C {lab_pin.sym} 1120 400 0 0 {name=l104 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 400 0 0 {name=MX1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l105 lab=x1}
C {lab_pin.sym} 1300 400 0 1 {name=l106 lab=v1}
C {lab_pin.sym} 1340 430 0 0 {name=l107 lab=avss}
C {lab_pin.sym} 1340 400 0 0 {name=l108 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 400 0 0 {name=MG2A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 430 0 0 {name=l109 lab=m2}
C {lab_pin.sym} 1520 400 0 1 {name=l110 lab=lsn}
C {lab_pin.sym} 1560 370 0 0 {name=l111 lab=avdd}
C {lab_pin.sym} 1560 400 0 0 {name=l112 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 400 0 0 {name=MG2B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 430 0 0 {name=l113 lab=m2}
C {lab_pin.sym} 1740 400 0 1 {name=l114 lab=x1}
C {lab_pin.sym} 1780 370 0 0 {name=l115 lab=avdd}
C {lab_pin.sym} 1780 400 0 0 {name=l116 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 400 0 0 {name=MG2C l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l117 lab=m2}
C {lab_pin.sym} 1960 400 0 1 {name=l118 lab=lsn}
C {lab_pin.sym} 2000 430 0 0 {name=l119 lab=g2s}
C {lab_pin.sym} 2000 400 0 0 {name=l120 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MG2D l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l121 lab=g2s}
C {lab_pin.sym} -20 600 0 1 {name=l122 lab=x1}
C {lab_pin.sym} 20 630 0 0 {name=l123 lab=avss}
C {lab_pin.sym} 20 600 0 0 {name=l124 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 600 0 0 {name=MK2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l125 lab=g2s}
C {lab_pin.sym} 200 600 0 1 {name=l126 lab=x1}
C {lab_pin.sym} 240 570 0 0 {name=l127 lab=avdd}
C {lab_pin.sym} 240 600 0 0 {name=l128 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 600 0 0 {name=MD2P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 630 0 0 {name=l129 lab=ph2}
C {lab_pin.sym} 420 600 0 1 {name=l130 lab=m2}
C {lab_pin.sym} 460 570 0 0 {name=l131 lab=avdd}
C {lab_pin.sym} 460 600 0 0 {name=l132 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 600 0 0 {name=MD2N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l133 lab=ph2}
C {lab_pin.sym} 640 600 0 1 {name=l134 lab=m2}
C {lab_pin.sym} 680 630 0 0 {name=l135 lab=avss}
C {lab_pin.sym} 680 600 0 0 {name=l136 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 600 0 0 {name=MB2P l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l137 lab=ph2b}
C {lab_pin.sym} 860 600 0 1 {name=l138 lab=ph2}
C {lab_pin.sym} 900 570 0 0 {name=l139 lab=avdd}
C {lab_pin.sym} 900 600 0 0 {name=l140 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 0 {name=MB2N l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l141 lab=ph2b}
C {lab_pin.sym} 1080 600 0 1 {name=l142 lab=ph2}
C {lab_pin.sym} 1120 630 0 0 {name=l143 lab=avss}
C {lab_pin.sym} 1120 600 0 0 {name=l144 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 600 0 0 {name=MR2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 630 0 0 {name=l145 lab=r2}
C {lab_pin.sym} 1300 600 0 1 {name=l146 lab=m2}
C {lab_pin.sym} 1340 570 0 0 {name=l147 lab=avdd}
C {lab_pin.sym} 1340 600 0 0 {name=l148 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 600 0 0 {name=MR2N l=9.0u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l149 lab=r2}
C {lab_pin.sym} 1520 600 0 1 {name=l150 lab=m2}
C {lab_pin.sym} 1560 630 0 0 {name=l151 lab=avss}
C {lab_pin.sym} 1560 600 0 0 {name=l152 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 600 0 0 {name=ME2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 0 {name=l153 lab=e2}
C {lab_pin.sym} 1740 600 0 1 {name=l154 lab=r2}
C {lab_pin.sym} 1780 570 0 0 {name=l155 lab=avdd}
C {lab_pin.sym} 1780 600 0 0 {name=l156 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 600 0 0 {name=ME2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l157 lab=e2}
C {lab_pin.sym} 1960 600 0 1 {name=l158 lab=r2}
C {lab_pin.sym} 2000 630 0 0 {name=l159 lab=avss}
C {lab_pin.sym} 2000 600 0 0 {name=l160 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MJ2P l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l161 lab=ph2d}
C {lab_pin.sym} -20 800 0 1 {name=l162 lab=e2}
C {lab_pin.sym} 20 770 0 0 {name=l163 lab=avdd}
C {lab_pin.sym} 20 800 0 0 {name=l164 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 800 0 0 {name=MJ2N l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l165 lab=ph2d}
C {lab_pin.sym} 200 800 0 1 {name=l166 lab=e2}
C {lab_pin.sym} 240 830 0 0 {name=l167 lab=avss}
C {lab_pin.sym} 240 800 0 0 {name=l168 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 800 0 0 {name=ML2P l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 830 0 0 {name=l169 lab=ph2db}
C {lab_pin.sym} 420 800 0 1 {name=l170 lab=ph2d}
C {lab_pin.sym} 460 770 0 0 {name=l171 lab=avdd}
C {lab_pin.sym} 460 800 0 0 {name=l172 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 800 0 0 {name=ML2N l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l173 lab=ph2db}
C {lab_pin.sym} 640 800 0 1 {name=l174 lab=ph2d}
C {lab_pin.sym} 680 830 0 0 {name=l175 lab=avss}
C {lab_pin.sym} 680 800 0 0 {name=l176 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 800 0 0 {name=MV2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 830 0 0 {name=l177 lab=v2}
C {lab_pin.sym} 860 800 0 1 {name=l178 lab=e2}
C {lab_pin.sym} 900 770 0 0 {name=l179 lab=avdd}
C {lab_pin.sym} 900 800 0 0 {name=l180 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 800 0 0 {name=MV2N l=30u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l181 lab=v2}
C {lab_pin.sym} 1080 800 0 1 {name=l182 lab=e2}
C {lab_pin.sym} 1120 830 0 0 {name=l183 lab=avss}
C {lab_pin.sym} 1120 800 0 0 {name=l184 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 800 0 0 {name=MX2P l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 830 0 0 {name=l185 lab=x2}
C {lab_pin.sym} 1300 800 0 1 {name=l186 lab=v2}
C {lab_pin.sym} 1340 770 0 0 {name=l187 lab=avdd}
C {lab_pin.sym} 1340 800 0 0 {name=l188 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 800 0 0 {name=MX2N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l189 lab=x2}
C {lab_pin.sym} 1520 800 0 1 {name=l190 lab=v2}
C {lab_pin.sym} 1560 830 0 0 {name=l191 lab=avss}
C {lab_pin.sym} 1560 800 0 0 {name=l192 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 800 0 0 {name=MENP l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 830 0 0 {name=l193 lab=dacen}
C {lab_pin.sym} 1740 800 0 1 {name=l194 lab=e2}
C {lab_pin.sym} 1780 770 0 0 {name=l195 lab=avdd}
C {lab_pin.sym} 1780 800 0 0 {name=l196 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 800 0 0 {name=MENN l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l197 lab=dacen}
C {lab_pin.sym} 1960 800 0 1 {name=l198 lab=e2}
C {lab_pin.sym} 2000 830 0 0 {name=l199 lab=avss}
C {lab_pin.sym} 2000 800 0 0 {name=l200 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MC1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l201 lab=cpn}
C {lab_pin.sym} -20 1000 0 1 {name=l202 lab=lsn}
C {lab_pin.sym} 20 970 0 0 {name=l203 lab=avdd}
C {lab_pin.sym} 20 1000 0 0 {name=l204 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 1000 0 0 {name=MC2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1030 0 0 {name=l205 lab=cpn}
C {lab_pin.sym} 200 1000 0 1 {name=l206 lab=m1}
C {lab_pin.sym} 240 970 0 0 {name=l207 lab=avdd}
C {lab_pin.sym} 240 1000 0 0 {name=l208 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1000 0 0 {name=MC3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1030 0 0 {name=l209 lab=cpn}
C {lab_pin.sym} 420 1000 0 1 {name=l210 lab=rstb}
C {lab_pin.sym} 460 970 0 0 {name=l211 lab=avdd}
C {lab_pin.sym} 460 1000 0 0 {name=l212 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1000 0 0 {name=MC1N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 970 0 0 {name=l213 lab=cpn}
C {lab_pin.sym} 640 1000 0 1 {name=l214 lab=lsn}
C {lab_pin.sym} 680 1030 0 0 {name=l215 lab=cs1}
C {lab_pin.sym} 680 1000 0 0 {name=l216 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1000 0 0 {name=MC2N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l217 lab=cs1}
C {lab_pin.sym} 860 1000 0 1 {name=l218 lab=m1}
C {lab_pin.sym} 900 1030 0 0 {name=l219 lab=cs2}
C {lab_pin.sym} 900 1000 0 0 {name=l220 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1000 0 0 {name=MC3N l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l221 lab=cs2}
C {lab_pin.sym} 1080 1000 0 1 {name=l222 lab=rstb}
C {lab_pin.sym} 1120 1030 0 0 {name=l223 lab=avss}
C {lab_pin.sym} 1120 1000 0 0 {name=l224 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1000 0 0 {name=MCDP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1030 0 0 {name=l225 lab=cmp}
C {lab_pin.sym} 1300 1000 0 1 {name=l226 lab=cpn}
C {lab_pin.sym} 1340 970 0 0 {name=l227 lab=avdd}
C {lab_pin.sym} 1340 1000 0 0 {name=l228 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1000 0 0 {name=MCDN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l229 lab=cmp}
C {lab_pin.sym} 1520 1000 0 1 {name=l230 lab=cpn}
C {lab_pin.sym} 1560 1030 0 0 {name=l231 lab=avss}
C {lab_pin.sym} 1560 1000 0 0 {name=l232 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1000 0 0 {name=MRIP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1030 0 0 {name=l233 lab=rinb}
C {lab_pin.sym} 1740 1000 0 1 {name=l234 lab=avss}
C {lab_pin.sym} 1780 970 0 0 {name=l235 lab=avdd}
C {lab_pin.sym} 1780 1000 0 0 {name=l236 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1000 0 0 {name=MRIN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 970 0 0 {name=l237 lab=rinb}
C {lab_pin.sym} 1960 1000 0 1 {name=l238 lab=rstin}
C {lab_pin.sym} 2000 1030 0 0 {name=l239 lab=avss}
C {lab_pin.sym} 2000 1000 0 0 {name=l240 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MRS l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l241 lab=rq}
C {lab_pin.sym} -20 1200 0 1 {name=l242 lab=rinb}
C {lab_pin.sym} 20 1170 0 0 {name=l243 lab=avdd}
C {lab_pin.sym} 20 1200 0 0 {name=l244 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1200 0 0 {name=MRC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l245 lab=rq}
C {lab_pin.sym} 200 1200 0 1 {name=l246 lab=v2}
C {lab_pin.sym} 240 1230 0 0 {name=l247 lab=rs1}
C {lab_pin.sym} 240 1200 0 0 {name=l248 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1200 0 0 {name=MRC2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l249 lab=rs1}
C {lab_pin.sym} 420 1200 0 1 {name=l250 lab=lsp}
C {lab_pin.sym} 460 1230 0 0 {name=l251 lab=rs2}
C {lab_pin.sym} 460 1200 0 0 {name=l252 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1200 0 0 {name=MRC3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l253 lab=rs2}
C {lab_pin.sym} 640 1200 0 1 {name=l254 lab=rinb}
C {lab_pin.sym} 680 1230 0 0 {name=l255 lab=avss}
C {lab_pin.sym} 680 1200 0 0 {name=l256 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1200 0 0 {name=MRKP l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1230 0 0 {name=l257 lab=rq}
C {lab_pin.sym} 860 1200 0 1 {name=l258 lab=rstb}
C {lab_pin.sym} 900 1170 0 0 {name=l259 lab=avdd}
C {lab_pin.sym} 900 1200 0 0 {name=l260 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1200 0 0 {name=MRKN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l261 lab=rq}
C {lab_pin.sym} 1080 1200 0 1 {name=l262 lab=rstb}
C {lab_pin.sym} 1120 1230 0 0 {name=l263 lab=avss}
C {lab_pin.sym} 1120 1200 0 0 {name=l264 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1200 0 0 {name=MRBP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1230 0 0 {name=l265 lab=rstb}
C {lab_pin.sym} 1300 1200 0 1 {name=l266 lab=rq}
C {lab_pin.sym} 1340 1170 0 0 {name=l267 lab=avdd}
C {lab_pin.sym} 1340 1200 0 0 {name=l268 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1200 0 0 {name=MRBN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l269 lab=rstb}
C {lab_pin.sym} 1520 1200 0 1 {name=l270 lab=rq}
C {lab_pin.sym} 1560 1230 0 0 {name=l271 lab=avss}
C {lab_pin.sym} 1560 1200 0 0 {name=l272 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1200 0 0 {name=MRRP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1230 0 0 {name=l273 lab=rst}
C {lab_pin.sym} 1740 1200 0 1 {name=l274 lab=rstb}
C {lab_pin.sym} 1780 1170 0 0 {name=l275 lab=avdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l276 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 1200 0 0 {name=MRRN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l277 lab=rst}
C {lab_pin.sym} 1960 1200 0 1 {name=l278 lab=rstb}
C {lab_pin.sym} 2000 1230 0 0 {name=l279 lab=avss}
C {lab_pin.sym} 2000 1200 0 0 {name=l280 lab=avss}
T {CLK level shifter as before: DVDD inverter on its own n-well (6u pmos for a 1 ns edge at 1.08 V), 8u nmos pull-downs that beat the 0.5u cross-coupled pmos at ss_hot. lsp follows CLK and lsn its complement, unbuffered: their slow rising edges only arm a gate, the falling ones end a phase} -40 1800 0 0 0.2 0.2 {}
T {Phase s is active (m low) while its CLK level is there and the other side has run out: G1 = NAND(lsp, x2), G2 = NAND(lsn, x1), 4u devices to drive the 40u/20u phase driver fast; 0.5u pmos keeper on the stack node, gated like the device below it (note 50)} -40 1830 0 0 0.2 0.2 {}
T {PHs driver 40u/20u (ng 4/2) straight from m, and PHsB 40u/20u from PHs: under 1.1 ns edges at ss_hot into ten tgates, eight CMFB switches and 150 fF of wire on PH2; PHsB follows PHs within 0.5 ns} -40 1860 0 0 0.2 0.2 {}
T {Delayed phase: r is m inverted with a 2u pmos (rises with the phase start) and a 0.5u long nmos (falls slowly after the phase end). L 8.5u on side 1 and 9u on side 2, because PH1D drives fourteen tgates and PH2D three: PHsD falls 2.3 ns (ff_cold) to 4.7 ns (ss_hot) after PHs. The 4u/2u receiver e sharpens the ramp, so the delayed phase end is one burst} -40 1890 0 0 0.2 0.2 {}
T {PH1D and PH1DB 40u/20u, PH2D and PH2DB 20u/10u, PHsDB driven from PHsD; PHsD rises with PHs at the phase start} -40 1920 0 0 0.2 0.2 {}
T {Non-overlap gap: v is e inverted, 2u pmos up at the phase start and a 0.5u long nmos down after the delayed phase end, received by a 4u/2u inverter x whose gate is most of v's load. L 36u on side 1 and 30u on side 2, because v2 also carries the reset clear device: gaps 7.7 ns (ff_cold) to 16 ns (ss_hot). Three bursts a CLK edge: phase end, delayed phase end, next phase start} -40 1950 0 0 0.2 0.2 {}
T {DACEN is e2 inverted, 10u/5u into the sixteen NAND3 inputs of the DAC drivers and 100 fF: it rises and falls with PH2D, through RST too (note 52)} -40 1980 0 0 0.2 0.2 {}
T {CMP = lsn and m1 and not RST: the comparators evaluate from the fall of PH1 and are precharged at the CLK rise, in the phase-end burst and not at the phase start. CMP stays low through RST, and after the release (just after a CLK rise) it first rises at the next fall of PH1. rstb sits at the bottom of the NAND3 stack and m1 below lsn, so in normal operation the stack nodes stay at AVSS; 20u/10u driver into eight comparators and 100 fF} -40 2010 0 0 0.2 0.2 {}
T {RST: rinb is RSTIN at AVDD level, a 4u nmos gated at DVDD level against a 0.5u by 4u pmos that is always on (a few uA while RSTIN is high, none otherwise). rq is set at once by the 4u pmos on rinb and cleared by the stack v2, lsp, rinb, so only in the window from a CLK rise to the end of the gap; the 1u v2 device keeps v2's load small. 0.5u by 1u keepers on rstb hold rq. rstb and rst 20u/10u into the reset tgates, the OTAs' reset switches and the bias cell's divider switches} -40 2040 0 0 0.2 0.2 {}
T {No wire loads here: the phase, reset, CMP and DACEN lines carry theirs in netlist/modulator.spice and in the clock generator bench} -40 2070 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {8u/4u: bias diode on ibias, 10 uA, unit of the tail mirror} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPB2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vcn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=avdd}
T {2u/4u: a quarter of the bias diode, 2.5 uA into the nmos bias branch} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=308u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=vcn}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vbn}
T {1u/308u, 80k: vcn 0.2 V above vbn keeps the sinks 0.2 V past saturation} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MND l=24u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=avss}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=avss}
T {2u/24u: unit of the sinks, 2.5 uA} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPR l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=avdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=avdd}
T {4u/12u: unit of the top sources, 2.5 uA, sets vbp} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=1u l=464u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=vcp}
T {1u/464u, 120k: vcp 0.3 V below vbp keeps the top sources saturated} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNB3 l=24u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=avss}
C {lab_pin.sym} 20 240 0 0 {name=l24 lab=avss}
T {2u/24u: copy of the sink unit, 2.5 uA} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=MPV l=1u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=vbc}
C {lab_pin.sym} 380 240 0 0 {name=l26 lab=vbc}
C {lab_pin.sym} 420 210 0 0 {name=l27 lab=avdd}
C {lab_pin.sym} 420 240 0 0 {name=l28 lab=avdd}
T {1.25u/1u: at the density of MPT1, 2.5 uA, sets the CMFB target vbc} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 240 0 0 {name=MNB4 l=24u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l29 lab=vbc}
C {lab_pin.sym} 780 240 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 820 240 0 0 {name=l32 lab=avss}
T {2u/24u: copy of the sink unit, 2.5 uA} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 240 0 0 {name=MPT0 l=4u w=120u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1180 240 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 1220 210 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 1220 240 0 0 {name=l36 lab=avdd}
T {120u/4u, 15 units: 150 uA fixed tail, long for output resistance} 1140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=MPT1 l=1u w=15u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 1580 240 0 0 {name=l38 lab=cmg}
C {lab_pin.sym} 1620 210 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 1620 240 0 0 {name=l40 lab=avdd}
T {15u/1u: 30 uA CMFB share of the tail, short for gm, its noise is common mode} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 240 0 0 {name=MI1 l=1u w=2600u ng=260 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=fn}
C {lab_pin.sym} 1980 240 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 2020 210 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 2020 240 0 0 {name=l44 lab=tail}
T {2600u/1u: 2600 um2 for flicker, 1.7 mS at 110 uA ss_hot; 1u, as 0.5u doubles the offset; bulk on tail against supply ripple} 1940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MI2 l=1u w=2600u ng=260 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l45 lab=fp}
C {lab_pin.sym} -20 480 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 20 450 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 20 480 0 0 {name=l48 lab=tail}
T {each input about 5 pF at the virtual ground} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MN1 l=24u w=152u ng=76 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l49 lab=fn}
C {lab_pin.sym} 380 480 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 420 510 0 0 {name=l51 lab=avss}
C {lab_pin.sym} 420 480 0 0 {name=l52 lab=avss}
T {152u/24u in 76 fingers as wide as the unit: 190 uA, more than the 180 uA tail, so a fully steered pair leaves the cascode on; long for low flicker} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MN2 l=24u w=152u ng=76 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l53 lab=fp}
C {lab_pin.sym} 780 480 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 820 510 0 0 {name=l55 lab=avss}
C {lab_pin.sym} 820 480 0 0 {name=l56 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MC1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1180 480 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 1220 510 0 0 {name=l59 lab=fn}
C {lab_pin.sym} 1220 480 0 0 {name=l60 lab=avss}
T {200u/0.45u: 100 uA, wide and minimum length for gm at the folding node, which the wide input pair loads} 1140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MC2 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1580 480 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 1620 510 0 0 {name=l63 lab=fp}
C {lab_pin.sym} 1620 480 0 0 {name=l64 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 480 0 0 {name=MC3 l=0.45u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1980 480 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 2020 450 0 0 {name=l67 lab=an}
C {lab_pin.sym} 2020 480 0 0 {name=l68 lab=avdd}
T {50u/0.45u: 100 uA, minimum length, only sets output resistance} 1940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MC4 l=0.45u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=outp}
C {lab_pin.sym} -20 720 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 20 690 0 0 {name=l71 lab=ap}
C {lab_pin.sym} 20 720 0 0 {name=l72 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 720 0 0 {name=MP1 l=12u w=160u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l73 lab=an}
C {lab_pin.sym} 380 720 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 420 690 0 0 {name=l75 lab=avdd}
C {lab_pin.sym} 420 720 0 0 {name=l76 lab=avdd}
T {160u/12u in 40 fingers as wide as the unit: 100 uA top sources, over half the sink current; long and low gm for flicker} 340 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 720 0 0 {name=MP2 l=12u w=160u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l77 lab=ap}
C {lab_pin.sym} 780 720 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 820 690 0 0 {name=l79 lab=avdd}
C {lab_pin.sym} 820 720 0 0 {name=l80 lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 1200 720 0 0 {name=CC1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 690 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1200 750 0 0 {name=l82 lab=cmfb}
T {11.5u x 11.5u, 200 fF: CMFB sense, small beside the 7 pF load} 1140 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 720 0 0 {name=CC2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 1600 750 0 0 {name=l84 lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 2000 720 0 0 {name=CR1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 690 0 0 {name=l85 lab=rpt}
C {lab_pin.sym} 2000 750 0 0 {name=l86 lab=rpb}
T {8.2u x 8.2u, 100 fF: CMFB refresh, half of Cc} 1940 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CR2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l87 lab=rnt}
C {lab_pin.sym} 0 990 0 0 {name=l88 lab=rnb}
C {sg13g2_pr/rppd.sym} 400 960 0 0 {name=R3 w=1u l=3.6u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 930 0 0 {name=l89 lab=cmfb}
C {lab_pin.sym} 400 990 0 0 {name=l90 lab=cmg}
T {1u/3.6u, 1k: splits the CMFB node so the loop benches can open it} 340 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 960 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l91 lab=rpt}
C {lab_pin.sym} 780 960 0 0 {name=l92 lab=ph2}
C {lab_pin.sym} 820 990 0 0 {name=l93 lab=vcm}
C {lab_pin.sym} 820 960 0 0 {name=l94 lab=avss}
T {1u/0.45u: small CMFB switch, fF capacitors} 740 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 960 0 0 {name=MS1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 1180 960 0 0 {name=l96 lab=ph2b}
C {lab_pin.sym} 1220 930 0 0 {name=l97 lab=rpt}
C {lab_pin.sym} 1220 960 0 0 {name=l98 lab=avdd}
T {2u/0.45u: pairs the nmos for a flat Ron} 1140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 960 0 0 {name=MS2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l99 lab=rpb}
C {lab_pin.sym} 1580 960 0 0 {name=l100 lab=ph2}
C {lab_pin.sym} 1620 990 0 0 {name=l101 lab=vbc}
C {lab_pin.sym} 1620 960 0 0 {name=l102 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 960 0 0 {name=MS2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 990 0 0 {name=l103 lab=vbc}
C {lab_pin.sym} 1980 960 0 0 {name=l104 lab=ph2b}
C {lab_pin.sym} 2020 930 0 0 {name=l105 lab=rpb}
C {lab_pin.sym} 2020 960 0 0 {name=l106 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MS3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l107 lab=rnt}
C {lab_pin.sym} -20 1200 0 0 {name=l108 lab=ph2}
C {lab_pin.sym} 20 1230 0 0 {name=l109 lab=vcm}
C {lab_pin.sym} 20 1200 0 0 {name=l110 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MS3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l111 lab=vcm}
C {lab_pin.sym} 380 1200 0 0 {name=l112 lab=ph2b}
C {lab_pin.sym} 420 1170 0 0 {name=l113 lab=rnt}
C {lab_pin.sym} 420 1200 0 0 {name=l114 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MS4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l115 lab=rnb}
C {lab_pin.sym} 780 1200 0 0 {name=l116 lab=ph2}
C {lab_pin.sym} 820 1230 0 0 {name=l117 lab=vbc}
C {lab_pin.sym} 820 1200 0 0 {name=l118 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MS4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l119 lab=vbc}
C {lab_pin.sym} 1180 1200 0 0 {name=l120 lab=ph2b}
C {lab_pin.sym} 1220 1170 0 0 {name=l121 lab=rnb}
C {lab_pin.sym} 1220 1200 0 0 {name=l122 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MS5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l123 lab=rpt}
C {lab_pin.sym} 1580 1200 0 0 {name=l124 lab=ph1}
C {lab_pin.sym} 1620 1230 0 0 {name=l125 lab=outp}
C {lab_pin.sym} 1620 1200 0 0 {name=l126 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MS5P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l127 lab=outp}
C {lab_pin.sym} 1980 1200 0 0 {name=l128 lab=ph1b}
C {lab_pin.sym} 2020 1170 0 0 {name=l129 lab=rpt}
C {lab_pin.sym} 2020 1200 0 0 {name=l130 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MS6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l131 lab=rpb}
C {lab_pin.sym} -20 1440 0 0 {name=l132 lab=ph1}
C {lab_pin.sym} 20 1470 0 0 {name=l133 lab=cmfb}
C {lab_pin.sym} 20 1440 0 0 {name=l134 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1440 0 0 {name=MS6P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l135 lab=cmfb}
C {lab_pin.sym} 380 1440 0 0 {name=l136 lab=ph1b}
C {lab_pin.sym} 420 1410 0 0 {name=l137 lab=rpb}
C {lab_pin.sym} 420 1440 0 0 {name=l138 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1440 0 0 {name=MS7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1410 0 0 {name=l139 lab=rnt}
C {lab_pin.sym} 780 1440 0 0 {name=l140 lab=ph1}
C {lab_pin.sym} 820 1470 0 0 {name=l141 lab=outn}
C {lab_pin.sym} 820 1440 0 0 {name=l142 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1440 0 0 {name=MS7P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l143 lab=outn}
C {lab_pin.sym} 1180 1440 0 0 {name=l144 lab=ph1b}
C {lab_pin.sym} 1220 1410 0 0 {name=l145 lab=rnt}
C {lab_pin.sym} 1220 1440 0 0 {name=l146 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1440 0 0 {name=MS8N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 0 {name=l147 lab=rnb}
C {lab_pin.sym} 1580 1440 0 0 {name=l148 lab=ph1}
C {lab_pin.sym} 1620 1470 0 0 {name=l149 lab=cmfb}
C {lab_pin.sym} 1620 1440 0 0 {name=l150 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1440 0 0 {name=MS8P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l151 lab=cmfb}
C {lab_pin.sym} 1980 1440 0 0 {name=l152 lab=ph1b}
C {lab_pin.sym} 2020 1410 0 0 {name=l153 lab=rnb}
C {lab_pin.sym} 2020 1440 0 0 {name=l154 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=MS9N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l155 lab=outp}
C {lab_pin.sym} -20 1680 0 0 {name=l156 lab=rst}
C {lab_pin.sym} 20 1710 0 0 {name=l157 lab=vcm}
C {lab_pin.sym} 20 1680 0 0 {name=l158 lab=avss}
T {reset: outputs to vcm and cmfb to vbc} -60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1680 0 0 {name=MS9P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1710 0 0 {name=l159 lab=vcm}
C {lab_pin.sym} 380 1680 0 0 {name=l160 lab=rstb}
C {lab_pin.sym} 420 1650 0 0 {name=l161 lab=outp}
C {lab_pin.sym} 420 1680 0 0 {name=l162 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1680 0 0 {name=MS10N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1650 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 780 1680 0 0 {name=l164 lab=rst}
C {lab_pin.sym} 820 1710 0 0 {name=l165 lab=vcm}
C {lab_pin.sym} 820 1680 0 0 {name=l166 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1680 0 0 {name=MS10P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1710 0 0 {name=l167 lab=vcm}
C {lab_pin.sym} 1180 1680 0 0 {name=l168 lab=rstb}
C {lab_pin.sym} 1220 1650 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 1220 1680 0 0 {name=l170 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1680 0 0 {name=MS11N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1650 0 0 {name=l171 lab=cmfb}
C {lab_pin.sym} 1580 1680 0 0 {name=l172 lab=rst}
C {lab_pin.sym} 1620 1710 0 0 {name=l173 lab=vbc}
C {lab_pin.sym} 1620 1680 0 0 {name=l174 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1680 0 0 {name=MS11P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1710 0 0 {name=l175 lab=vbc}
C {lab_pin.sym} 1980 1680 0 0 {name=l176 lab=rstb}
C {lab_pin.sym} 2020 1650 0 0 {name=l177 lab=cmfb}
C {lab_pin.sym} 2020 1680 0 0 {name=l178 lab=avdd}
C {ipin.sym} 2600 2020 0 0 {name=p1 lab=inp}
C {ipin.sym} 2600 2040 0 0 {name=p2 lab=inn}
C {opin.sym} 2600 2060 0 0 {name=p3 lab=outp}
C {opin.sym} 2600 2080 0 0 {name=p4 lab=outn}
C {ipin.sym} 2600 2100 0 0 {name=p5 lab=vcm}
C {iopin.sym} 2600 2120 0 0 {name=p6 lab=ibias}
C {ipin.sym} 2600 2140 0 0 {name=p7 lab=ph1}
C {ipin.sym} 2600 2160 0 0 {name=p8 lab=ph1b}
C {ipin.sym} 2600 2180 0 0 {name=p9 lab=ph2}
C {ipin.sym} 2600 2200 0 0 {name=p10 lab=ph2b}
C {ipin.sym} 2600 2220 0 0 {name=p11 lab=rst}
C {ipin.sym} 2600 2240 0 0 {name=p12 lab=rstb}
C {iopin.sym} 2600 2260 0 0 {name=p13 lab=avdd}
C {iopin.sym} 2600 2280 0 0 {name=p14 lab=avss}

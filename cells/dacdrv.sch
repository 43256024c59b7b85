v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MRP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=avdd}
T {local reset inverter, static, small} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 0 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=nr}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=avss}
T {reset inverter nmos, half the pmos} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MHP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=hib}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=q}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=avdd}
T {NAND3 pmos 4u: hib drives two 24u tgate pmos gates (about 140 fF) in about 1 ns} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=MHP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l13 lab=hib}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=ph2d}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=avdd}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=avdd}
T {as MHP1: any one input alone pulls hib high} 600 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MHP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=hib}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=nr}
C {lab_pin.sym} 900 30 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 900 0 0 0 {name=l20 lab=avdd}
T {as MHP1, holds hib high in reset} 820 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MHN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=hib}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=ph2d}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=hs1}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=avss}
T {6u in a 3-stack: ph2d on top so it alone times the edge} 1040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MHN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=hs1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=q}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=hs2}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=avss}
T {as MHN1, 3-stack} -60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 200 0 0 {name=MHN3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l29 lab=hs2}
C {lab_pin.sym} 200 200 0 0 {name=l30 lab=nr}
C {lab_pin.sym} 240 230 0 0 {name=l31 lab=avss}
C {lab_pin.sym} 240 200 0 0 {name=l32 lab=avss}
T {as MHN1, opens the stack in reset} 160 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 200 0 0 {name=MHOP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 0 {name=l33 lab=hi}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=hib}
C {lab_pin.sym} 460 230 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 460 200 0 0 {name=l36 lab=avdd}
T {8u/4u: hi drives two 12u tgate nmos gates} 380 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 200 0 0 {name=MHON l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l37 lab=hi}
C {lab_pin.sym} 640 200 0 0 {name=l38 lab=hib}
C {lab_pin.sym} 680 230 0 0 {name=l39 lab=avss}
C {lab_pin.sym} 680 200 0 0 {name=l40 lab=avss}
T {half the pmos, for equal edges} 600 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=MLP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l41 lab=lob}
C {lab_pin.sym} 860 200 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 900 230 0 0 {name=l43 lab=avdd}
C {lab_pin.sym} 900 200 0 0 {name=l44 lab=avdd}
T {lo side mirrors the hi side} 820 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 200 0 0 {name=MLP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l45 lab=lob}
C {lab_pin.sym} 1080 200 0 0 {name=l46 lab=ph2d}
C {lab_pin.sym} 1120 230 0 0 {name=l47 lab=avdd}
C {lab_pin.sym} 1120 200 0 0 {name=l48 lab=avdd}
T {as MHP2} 1040 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MLP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=lob}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=nr}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=avdd}
T {as MHP3} -60 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 400 0 0 {name=MLN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l53 lab=lob}
C {lab_pin.sym} 200 400 0 0 {name=l54 lab=ph2d}
C {lab_pin.sym} 240 430 0 0 {name=l55 lab=ls1}
C {lab_pin.sym} 240 400 0 0 {name=l56 lab=avss}
T {as MHN1} 160 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=MLN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l57 lab=ls1}
C {lab_pin.sym} 420 400 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 460 430 0 0 {name=l59 lab=ls2}
C {lab_pin.sym} 460 400 0 0 {name=l60 lab=avss}
T {as MHN2} 380 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 400 0 0 {name=MLN3 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l61 lab=ls2}
C {lab_pin.sym} 640 400 0 0 {name=l62 lab=nr}
C {lab_pin.sym} 680 430 0 0 {name=l63 lab=avss}
C {lab_pin.sym} 680 400 0 0 {name=l64 lab=avss}
T {as MHN3} 600 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 400 0 0 {name=MLOP l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l65 lab=lo}
C {lab_pin.sym} 860 400 0 0 {name=l66 lab=lob}
C {lab_pin.sym} 900 430 0 0 {name=l67 lab=avdd}
C {lab_pin.sym} 900 400 0 0 {name=l68 lab=avdd}
T {as MHOP, for the lo tgates} 820 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MLON l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l69 lab=lo}
C {lab_pin.sym} 1080 400 0 0 {name=l70 lab=lob}
C {lab_pin.sym} 1120 430 0 0 {name=l71 lab=avss}
C {lab_pin.sym} 1120 400 0 0 {name=l72 lab=avss}
T {as MHON} 1040 450 0 0 0.15 0.15 {}
T {hi = q and ph2d, lo = qb and ph2d, both held low by rst} -60 640 0 0 0.2 0.2 {}
T {q and qb come from a NOR latch that settles within a nanosecond of the fall of PH1, well before PH2D,} -60 670 0 0 0.2 0.2 {}
T {so the two sides never conduct together; PH2D falls first at the end of phase 2 and opens both} -60 700 0 0 0.2 0.2 {}
C {ipin.sym} 1400 -40 0 0 {name=p1 lab=q}
C {ipin.sym} 1400 -20 0 0 {name=p2 lab=qb}
C {ipin.sym} 1400 0 0 0 {name=p3 lab=ph2d}
C {ipin.sym} 1400 20 0 0 {name=p4 lab=rst}
C {opin.sym} 1400 40 0 0 {name=p5 lab=hi}
C {opin.sym} 1400 60 0 0 {name=p6 lab=hib}
C {opin.sym} 1400 80 0 0 {name=p7 lab=lo}
C {opin.sym} 1400 100 0 0 {name=p8 lab=lob}
C {iopin.sym} 1400 120 0 0 {name=p9 lab=avdd}
C {iopin.sym} 1400 140 0 0 {name=p10 lab=avss}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MP1, MP2: 8u/4u, Vsg under 1.4 V at ss_hot, so the core fits a 3.0 V supply} 270 -310 0 0 0.2 0.2 {}
T {MN1, MN2a-d: 4u/4u, long for low channel-length modulation; K = 4 as four repeated units} 0 60 0 0 0.2 0.2 {}
T {71u/1u, 18.4 kohm: 10.5 uA at tt, 8.6 uA at ss_cold to 11.4 uA at ff_cold} 870 -10 0 0 0.2 0.2 {}
T {copies of MN1, 10 uA each into the OTA diodes} 270 190 0 0 0.2 0.2 {}
T {0.5u/40u: weak pull-up, 0.9 uA (1.3 uA at ff_cold) once the bias runs} 70 440 0 0 0.2 0.2 {}
T {4u/4u copy of MN1: sinks 10 uA against the 1 uA pull-up, so su sits near 20 mV} 70 590 0 0 0.2 0.2 {}
T {1u/1u start device: pb into nb while su is high, off once nb is up} 70 740 0 0 0.2 0.2 {}
T {RD1-11: 166u/1u, 43 kohm each, 7 uA; vcmi = 4/11 avdd; 110 kohm source with 10 pF settles in 1.1 us} 1100 380 0 0 0.2 0.2 {}
T {routes to the two OTAs, about 50 fF each} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -20 -300 0 1 {name=l2 lab=pb}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=avdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 180 -300 0 1 {name=l6 lab=pb}
C {lab_pin.sym} 220 -330 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -20 0 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN2a l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 180 0 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=rs}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MN2b l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 300 0 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 340 30 0 0 {name=l19 lab=rs}
C {lab_pin.sym} 340 0 0 0 {name=l20 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=MN2c l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 420 0 0 1 {name=l22 lab=nb}
C {lab_pin.sym} 460 30 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 460 0 0 0 {name=l24 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=MN2d l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 540 0 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 580 30 0 0 {name=l27 lab=rs}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=avss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=71u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=rs}
C {lab_pin.sym} 800 30 0 0 {name=l30 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MO1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=ib1}
C {lab_pin.sym} -20 200 0 1 {name=l32 lab=nb}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=avss}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MO2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l35 lab=ib2}
C {lab_pin.sym} 180 200 0 1 {name=l36 lab=nb}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=avss}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MSP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l39 lab=su}
C {lab_pin.sym} -20 450 0 1 {name=l40 lab=avss}
C {lab_pin.sym} 20 420 0 0 {name=l41 lab=avdd}
C {lab_pin.sym} 20 450 0 0 {name=l42 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=su}
C {lab_pin.sym} -20 600 0 1 {name=l44 lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=avss}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l47 lab=pb}
C {lab_pin.sym} -20 750 0 1 {name=l48 lab=su}
C {lab_pin.sym} 20 780 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 20 750 0 0 {name=l50 lab=avss}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=RD1 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l55 lab=avdd}
C {lab_pin.sym} 1100 330 0 0 {name=l56 lab=d1}
C {sg13g2_pr/rppd.sym} 1220 300 0 0 {name=RD2 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=d1}
C {lab_pin.sym} 1220 330 0 0 {name=l58 lab=d2}
C {sg13g2_pr/rppd.sym} 1340 300 0 0 {name=RD3 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 270 0 0 {name=l59 lab=d2}
C {lab_pin.sym} 1340 330 0 0 {name=l60 lab=d3}
C {sg13g2_pr/rppd.sym} 1460 300 0 0 {name=RD4 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 270 0 0 {name=l61 lab=d3}
C {lab_pin.sym} 1460 330 0 0 {name=l62 lab=d4}
C {sg13g2_pr/rppd.sym} 1580 300 0 0 {name=RD5 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 270 0 0 {name=l63 lab=d4}
C {lab_pin.sym} 1580 330 0 0 {name=l64 lab=d5}
C {sg13g2_pr/rppd.sym} 1700 300 0 0 {name=RD6 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 270 0 0 {name=l65 lab=d5}
C {lab_pin.sym} 1700 330 0 0 {name=l66 lab=d6}
C {sg13g2_pr/rppd.sym} 1820 300 0 0 {name=RD7 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 270 0 0 {name=l67 lab=d6}
C {lab_pin.sym} 1820 330 0 0 {name=l68 lab=vcmi}
C {sg13g2_pr/rppd.sym} 1940 300 0 0 {name=RD8 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1940 270 0 0 {name=l69 lab=vcmi}
C {lab_pin.sym} 1940 330 0 0 {name=l70 lab=d8}
C {sg13g2_pr/rppd.sym} 2060 300 0 0 {name=RD9 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2060 270 0 0 {name=l71 lab=d8}
C {lab_pin.sym} 2060 330 0 0 {name=l72 lab=d9}
C {sg13g2_pr/rppd.sym} 2180 300 0 0 {name=RD10 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2180 270 0 0 {name=l73 lab=d9}
C {lab_pin.sym} 2180 330 0 0 {name=l74 lab=d10}
C {sg13g2_pr/rppd.sym} 2300 300 0 0 {name=RD11 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 270 0 0 {name=l75 lab=d10}
C {lab_pin.sym} 2300 330 0 0 {name=l76 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l77 lab=ib1}
C {lab_pin.sym} 0 1130 0 0 {name=l78 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 150 1100 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 150 1070 0 0 {name=l79 lab=ib2}
C {lab_pin.sym} 150 1130 0 0 {name=l80 lab=avss}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l81 lab=vcmi}
C {lab_pin.sym} 300 1130 0 0 {name=l82 lab=avss}
T {CNB, CPB: 1 pF (25.8 um square) on each core gate line, to its source rail: filter the bias lines, and slow the core's regeneration at about 0.9 V of a slow AVDD ramp, which the simulator could not follow without them} 500 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=CNB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 500 1130 0 0 {name=l91 lab=avss}
C {sg13g2_pr/cap_cmim.sym} 650 1100 0 0 {name=CPB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 650 1070 0 0 {name=l92 lab=pb}
C {lab_pin.sym} 650 1130 0 0 {name=l93 lab=avdd}
C {opin.sym} -400 -300 0 0 {name=p1 lab=vcmi}
C {opin.sym} -400 -280 0 0 {name=p2 lab=ib1}
C {opin.sym} -400 -260 0 0 {name=p3 lab=ib2}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=avdd}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=avss}

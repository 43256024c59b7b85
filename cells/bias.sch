v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm core} -800 -580 0 0 0.4 0.4 {}
T {Start-up} 880 -580 0 0 0.4 0.4 {}
T {VCMI divider} 1360 -580 0 0 0.4 0.4 {}
T {MP1, MP2: 8u/4u, Vsg under 1.4 V at ss_hot, so the core fits a 3.0 V supply} -120 -470 0 0 0.2 0.2 {}
T {MN1, MN2a-d: 4u/4u, long for low channel-length modulation; K = 4 as four repeated units} -800 30 0 0 0.2 0.2 {}
T {71u/1u, 18.4 kohm: 10.5 uA at tt, 8.6 uA at ss_cold to 11.4 uA at ff_cold} -800 55 0 0 0.2 0.2 {}
T {MO1, MO2: 3.8u/4u, 95 % of MN1, so 9.9 uA into each OTA diode at tt (8.1 to 10.8 uA over the corners); a full copy gave 10.5 uA and took the analog power over 2.0 mW} 240 -440 0 0 0.2 0.2 {}
T {0.5u/40u: weak pull-up, 0.9 uA (1.3 uA at ff_cold) once the bias runs} 880 -500 0 0 0.2 0.2 {}
T {4u/4u copy of MN1: sinks 10 uA against the 1 uA pull-up, so su sits near 20 mV} 880 30 0 0 0.2 0.2 {}
T {1u/1u start device: pb into nb while su is high, off once nb is up} 880 55 0 0 0.2 0.2 {}
T {RD1-11: 166u/1u, 43 kohm each, 7 uA; vcmi = 4/11 avdd; 110 kohm source with 10 pF settles in 1.1 us} 1540 -380 0 0 0.2 0.2 {}
T {routes to the two OTAs, about 50 fF each} 480 -350 0 0 0.2 0.2 {}
T {CNB, CPB: 1 pF (25.8 um square) on each core gate line, to its source rail: filter the bias lines, and slow the core's regeneration at about 0.9 V of a slow AVDD ramp, which the simulator could not follow without them} -800 80 0 0 0.2 0.2 {}
N -800 -400 0 -400 {}
N 0 -400 240 -400 {}
N 240 -400 960 -400 {}
N 960 -400 1400 -400 {}
N -800 0 -300 0 {}
N -300 0 240 0 {}
N 240 0 340 0 {}
N 340 0 440 0 {}
N 440 0 700 0 {}
N 700 0 960 0 {}
N 0 -370 0 -400 {}
N 240 -370 240 -400 {}
N 40 -370 120 -370 {}
N 120 -370 200 -370 {}
N 0 -340 0 -310 {}
N 0 -310 120 -310 {}
N 120 -310 120 -370 {}
N 0 -310 0 -260 {}
N -600 -220 -600 -260 {}
N -400 -220 -400 -260 {}
N -200 -220 -200 -260 {}
N 0 -220 0 -260 {}
N -600 -260 -400 -260 {}
N -400 -260 -200 -260 {}
N -200 -260 0 -260 {}
N -600 -160 -600 -100 {}
N -400 -160 -400 -100 {}
N -200 -160 -200 -100 {}
N 0 -160 0 -100 {}
N -600 -100 -400 -100 {}
N -400 -100 -300 -100 {}
N -300 -100 -200 -100 {}
N -200 -100 0 -100 {}
N -300 -100 -300 -60 {}
N -600 -190 -540 -190 {}
N -400 -190 -340 -190 {}
N -200 -190 -140 -190 {}
N 0 -190 60 -190 {}
N -600 -260 -720 -260 {}
N -720 -200 -720 -180 {}
N 240 -340 240 -280 {}
N 240 -280 240 -220 {}
N 240 -280 300 -280 {}
N 300 -280 300 -190 {}
N 280 -190 300 -190 {}
N 300 -190 340 -190 {}
N 340 -190 400 -190 {}
N 340 -190 340 -110 {}
N 340 -50 340 0 {}
N 240 -190 240 -160 {}
N 240 -160 240 0 {}
N 440 -190 440 -160 {}
N 440 -160 440 0 {}
N 440 -220 440 -300 {}
N 440 -300 500 -300 {}
N 500 -300 560 -300 {}
N 500 -240 500 -230 {}
N 700 -190 700 -160 {}
N 700 -160 700 0 {}
N 700 -220 700 -300 {}
N 700 -300 760 -300 {}
N 760 -300 820 -300 {}
N 760 -240 760 -230 {}
N 960 -370 960 -400 {}
N 960 -340 960 -280 {}
N 960 -280 960 -220 {}
N 960 -280 1060 -280 {}
N 960 -190 960 -160 {}
N 960 -160 960 0 {}
N 1100 -310 1100 -340 {}
N 1100 -250 1100 -220 {}
N 1100 -280 1160 -280 {}
N 1400 -340 1400 -320 {}
N 1400 -260 1400 -240 {}
N 1400 -180 1400 -160 {}
N 1400 -100 1400 -80 {}
N 1400 -20 1400 0 {}
N 1400 60 1400 80 {}
N 1400 140 1400 150 {}
N 1400 150 1400 160 {}
N 1400 220 1400 240 {}
N 1400 300 1400 320 {}
N 1400 380 1400 400 {}
N 1400 460 1400 480 {}
N 1400 150 1320 150 {}
N 1320 150 1240 150 {}
N 1320 210 1320 220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -370 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -370 0 1 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -190 0 1 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 -190 0 0 {name=MN2a l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -190 0 0 {name=MN2b l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -190 0 0 {name=MN2c l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -190 0 0 {name=MN2d l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -300 -30 0 0 {name=R1 w=1u l=71u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -190 0 0 {name=MO1 l=4u w=3.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -190 0 0 {name=MO2 l=4u w=3.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -370 0 0 {name=MSP l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -190 0 0 {name=MSN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -280 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1400 -370 0 0 {name=RD1 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -290 0 0 {name=RD2 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -210 0 0 {name=RD3 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -130 0 0 {name=RD4 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -50 0 0 {name=RD5 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 30 0 0 {name=RD6 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 110 0 0 {name=RD7 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 190 0 0 {name=RD8 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 270 0 0 {name=RD9 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 350 0 0 {name=RD10 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 430 0 0 {name=RD11 w=1u l=166u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 500 -270 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 -270 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 180 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 -80 0 0 {name=CNB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -720 -230 0 0 {name=CPB model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} -640 -190 0 0 {name=l1 lab=nb}
C {lab_pin.sym} -440 -190 0 0 {name=l2 lab=nb}
C {lab_pin.sym} -240 -190 0 0 {name=l3 lab=nb}
C {lab_pin.sym} -40 -190 0 0 {name=l4 lab=nb}
C {lab_pin.sym} -540 -190 0 1 {name=l5 lab=avss}
C {lab_pin.sym} -340 -190 0 1 {name=l6 lab=avss}
C {lab_pin.sym} -140 -190 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 60 -190 0 1 {name=l8 lab=avss}
C {lab_pin.sym} -720 -180 0 0 {name=l9 lab=avdd}
C {lab_pin.sym} 500 -230 0 1 {name=l10 lab=avss}
C {lab_pin.sym} 660 -190 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 760 -230 0 1 {name=l12 lab=avss}
C {lab_pin.sym} 920 -370 0 0 {name=l13 lab=avss}
C {lab_pin.sym} 920 -190 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1100 -340 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 1100 -220 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 1160 -280 0 1 {name=l17 lab=avss}
C {lab_pin.sym} 1400 480 0 0 {name=l18 lab=avss}
C {lab_pin.sym} 1320 220 0 0 {name=l19 lab=avss}
C {lab_pin.sym} -720 -260 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 300 -280 0 1 {name=l21 lab=nb}
C {opin.sym} 1240 150 0 1 {name=p1 lab=vcmi}
C {opin.sym} 560 -300 0 0 {name=p2 lab=ib1}
C {opin.sym} 820 -300 0 0 {name=p3 lab=ib2}
C {iopin.sym} -800 -400 0 1 {name=p4 lab=avdd}
C {iopin.sym} -800 0 0 1 {name=p5 lab=avss}

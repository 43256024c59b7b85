v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} -1240 -840 0 0 0.4 0.4 {}
T {StrongARM} -200 -840 0 0 0.4 0.4 {}
T {Latch} 760 -840 0 0 0.4 0.4 {}
T {The preamplifier draws a constant current, so y2 and the taps see the same input capacitance before and during a decision} -1240 -680 0 0 0.2 0.2 {}
T {matches MLP} -1160 -600 0 0 0.15 0.15 {}
T {1u/8u diode load: strong inversion, so a gain of about 4 and lp about 0.9 V below AVDD} -840 -600 0 0 0.15 0.15 {}
T {matches MA1} -880 -285 0 0 0.15 0.15 {}
T {matches MA1} -700 -285 0 1 0.15 0.15 {}
T {matches MA1} -380 -285 0 0 0.15 0.15 {}
T {0.5u/40u on vb = AVDD/2: about 0.5 uA at tt} -1240 -135 0 0 0.15 0.15 {}
T {matches MTA} -580 -135 0 0 0.15 0.15 {}
T {16u/0.5u preamplifier quad: about 2.5 mV Vt sigma each. Each pair sets a y2 line against a tap, so near a threshold its input is only the difference of common modes} -1240 -115 0 0 0.15 0.15 {}
T {precharge, done within phase 1} -220 -600 0 0 0.15 0.15 {}
T {precharge} 620 -600 0 0 0.15 0.15 {}
T {regenerative pair, pmos} 160 -525 0 0 0.15 0.15 {}
T {regenerative pair, pmos} 160 -510 0 0 0.15 0.15 {}
T {regenerative pair} 160 -430 0 0 0.15 0.15 {}
T {regenerative pair} 160 -416 0 0 0.15 0.15 {}
T {precharge of the inner nodes, clears memory} -200 -325 0 0 0.15 0.15 {}
T {precharge of the inner nodes} 650 -325 0 0 0.15 0.15 {}
T {matches M1} 450 -265 0 0 0.15 0.15 {}
T {tail: strong enough for a few ns decision} 270 -115 0 0 0.15 0.15 {}
T {4u/0.5u latch pair: small load on lp and ln, its offset counts divided by the preamplifier gain of about 4} -240 -40 0 0 0.15 0.15 {}
T {inverters isolate sp and sn from the latch, same load whatever its state} 700 -780 0 0 0.15 0.15 {}
T {inverter on sn} 820 -695 0 0 0.15 0.15 {}
T {inverter on sn} 810 -462 0 0 0.15 0.15 {}
T {inverter on sp} 810 -215 0 0 0.15 0.15 {}
T {NOR SR latch, series pmos twice the nmos} 1160 -725 0 0 0.15 0.15 {}
T {NOR SR latch} 1210 -590 0 0 0.15 0.15 {}
T {NOR SR latch} 1160 -425 0 0 0.15 0.15 {}
T {NOR SR latch} 1340 -447 0 0 0.15 0.15 {}
T {0.5u keeper: holds lq low while r has MLP1 off, where q is pulled low anyway, so the stack node never floats above AVDD} 1480 -600 0 0 0.15 0.15 {}
T {NOR SR latch} 1160 -388 0 0 0.15 0.15 {}
T {NOR SR latch} 1210 -270 0 0 0.15 0.15 {}
T {NOR SR latch} 1160 -105 0 0 0.15 0.15 {}
T {1.5u, half again MLN2: the latch powers up with qb low rather than balanced} 1340 -127 0 0 0.15 0.15 {}
T {as MKQ for lqb} 1480 -280 0 0 0.15 0.15 {}
T {Preamplifier and StrongARM: lp rises above ln when inp - inn exceeds refp - refn, then sp falls and sets q} -1240 40 0 0 0.2 0.2 {}
T {The latch holds while clk is low, when both sp and sn are precharged high and s and r are low} -1240 70 0 0 0.2 0.2 {}
N -1240 -560 -1160 -560 {}
N -1160 -560 -790 -560 {}
N -790 -560 -140 -560 {}
N -140 -560 100 -560 {}
N 100 -560 400 -560 {}
N 400 -560 640 -560 {}
N -1160 -530 -1160 -560 {}
N -1160 -500 -1160 -480 {}
N -1160 -480 -1160 -440 {}
N -1160 -480 -1220 -480 {}
N -1220 -480 -1220 -530 {}
N -1220 -530 -1200 -530 {}
N -1160 -440 -1160 -330 {}
N -1160 -440 -420 -440 {}
N -420 -440 -420 -330 {}
N -790 -530 -790 -560 {}
N -790 -500 -790 -480 {}
N -790 -480 -790 -400 {}
N -790 -480 -850 -480 {}
N -850 -480 -850 -530 {}
N -850 -530 -830 -530 {}
N -920 -330 -920 -400 {}
N -660 -330 -660 -400 {}
N -920 -400 -790 -400 {}
N -790 -400 -660 -400 {}
N -1160 -300 -1100 -300 {}
N -920 -300 -980 -300 {}
N -660 -300 -600 -300 {}
N -420 -300 -480 -300 {}
N -1220 -300 -1200 -300 {}
N -880 -300 -860 -300 {}
N -720 -300 -700 -300 {}
N -380 -300 -360 -300 {}
N -1160 -270 -1160 -240 {}
N -920 -270 -920 -240 {}
N -1160 -240 -1040 -240 {}
N -1040 -240 -920 -240 {}
N -1040 -240 -1040 -210 {}
N -660 -270 -660 -240 {}
N -420 -270 -420 -240 {}
N -660 -240 -540 -240 {}
N -540 -240 -420 -240 {}
N -540 -240 -540 -210 {}
N -1040 -180 -1040 -150 {}
N -540 -180 -540 -150 {}
N -1220 -150 -1040 -150 {}
N -1040 -150 -540 -150 {}
N -1100 -180 -1080 -180 {}
N -790 -480 -240 -480 {}
N -240 -480 -240 -280 {}
N -240 -280 60 -280 {}
N -420 -440 -280 -440 {}
N -280 -440 -280 -60 {}
N -280 -60 740 -60 {}
N 740 -60 740 -280 {}
N 740 -280 440 -280 {}
N -140 -530 -140 -560 {}
N -140 -500 -140 -470 {}
N -140 -470 100 -470 {}
N -140 -370 -140 -400 {}
N -140 -400 -140 -420 {}
N -140 -340 100 -340 {}
N 640 -530 640 -560 {}
N 640 -500 640 -480 {}
N 640 -370 640 -400 {}
N 640 -400 640 -420 {}
N 640 -340 400 -340 {}
N 100 -530 100 -560 {}
N 400 -530 400 -560 {}
N 100 -500 100 -470 {}
N 100 -470 100 -450 {}
N 100 -450 100 -430 {}
N 100 -370 100 -340 {}
N 100 -340 100 -310 {}
N 100 -250 100 -220 {}
N 400 -500 400 -480 {}
N 400 -480 400 -430 {}
N 400 -370 400 -340 {}
N 400 -340 400 -310 {}
N 400 -250 400 -220 {}
N 100 -450 360 -450 {}
N 140 -480 400 -480 {}
N 140 -530 140 -480 {}
N 140 -480 140 -400 {}
N 360 -530 360 -450 {}
N 360 -450 360 -400 {}
N 400 -480 640 -480 {}
N 640 -480 760 -480 {}
N 360 -450 760 -450 {}
N 100 -400 20 -400 {}
N 400 -400 480 -400 {}
N 100 -280 160 -280 {}
N 400 -280 340 -280 {}
N 100 -220 250 -220 {}
N 250 -220 400 -220 {}
N 250 -220 250 -190 {}
N 250 -160 250 -130 {}
N 250 -130 250 -100 {}
N 190 -160 210 -160 {}
N 800 -620 800 -650 {}
N 800 -650 800 -670 {}
N 800 -590 800 -575 {}
N 800 -575 800 -560 {}
N 800 -530 800 -500 {}
N 800 -500 800 -480 {}
N 760 -620 760 -530 {}
N 760 -530 760 -480 {}
N 800 -575 880 -575 {}
N 800 -370 800 -400 {}
N 800 -400 800 -420 {}
N 800 -340 800 -325 {}
N 800 -325 800 -310 {}
N 800 -280 800 -250 {}
N 800 -250 800 -230 {}
N 760 -450 760 -370 {}
N 760 -370 760 -280 {}
N 800 -325 880 -325 {}
N 880 -660 880 -575 {}
N 880 -575 880 -540 {}
N 880 -540 880 -470 {}
N 880 -660 1060 -660 {}
N 880 -540 900 -540 {}
N 880 -470 1060 -470 {}
N 1100 -660 1100 -690 {}
N 1100 -690 1100 -710 {}
N 1100 -630 1100 -615 {}
N 1100 -615 1100 -600 {}
N 940 -615 1100 -615 {}
N 940 -570 940 -615 {}
N 1100 -570 1160 -570 {}
N 1100 -540 1100 -520 {}
N 1100 -520 1100 -500 {}
N 1100 -520 1320 -520 {}
N 1320 -520 1320 -500 {}
N 1320 -520 1420 -520 {}
N 1100 -470 1100 -440 {}
N 1100 -440 1100 -420 {}
N 1320 -470 1320 -440 {}
N 1320 -440 1320 -420 {}
N 940 -540 940 -510 {}
N 940 -510 940 -490 {}
N 880 -340 880 -325 {}
N 880 -325 880 -220 {}
N 880 -220 880 -150 {}
N 880 -340 1060 -340 {}
N 880 -220 900 -220 {}
N 880 -150 1060 -150 {}
N 1100 -340 1100 -370 {}
N 1100 -370 1100 -390 {}
N 1100 -310 1100 -295 {}
N 1100 -295 1100 -280 {}
N 940 -295 1100 -295 {}
N 940 -250 940 -295 {}
N 1100 -250 1160 -250 {}
N 1100 -220 1100 -200 {}
N 1100 -200 1100 -180 {}
N 1100 -200 1320 -200 {}
N 1320 -200 1320 -180 {}
N 1320 -200 1420 -200 {}
N 1100 -150 1100 -120 {}
N 1100 -120 1100 -100 {}
N 1320 -150 1320 -120 {}
N 1320 -120 1320 -100 {}
N 940 -220 940 -190 {}
N 940 -190 940 -170 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -280 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1180 -300 0 0 {name=MA1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -300 0 1 {name=MA2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -280 0 1 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 -160 0 0 {name=M5 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -400 0 1 {name=M6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -400 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -530 2 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -530 2 1 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -530 2 1 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -530 2 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -370 2 1 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -370 2 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -370 2 1 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -280 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -620 2 1 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -530 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -660 2 1 {name=MLP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -570 2 1 {name=MLP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -470 0 0 {name=MLN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -470 0 1 {name=MLN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -340 2 1 {name=MLP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -250 2 1 {name=MLP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -150 0 0 {name=MLN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 -150 0 1 {name=MLN4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 -300 0 0 {name=MB1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 1 {name=MB2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 -180 0 0 {name=MTA l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -180 0 0 {name=MTB l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -810 -530 2 1 {name=MLP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1180 -530 2 1 {name=MLN l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1100 -300 0 1 {name=l1 lab=avss}
C {lab_pin.sym} -980 -300 0 0 {name=l2 lab=avss}
C {lab_pin.sym} -600 -300 0 1 {name=l3 lab=avss}
C {lab_pin.sym} -480 -300 0 0 {name=l4 lab=avss}
C {lab_pin.sym} -580 -180 0 0 {name=l5 lab=vb}
C {lab_pin.sym} -180 -530 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -180 -370 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 680 -530 0 1 {name=l8 lab=clk}
C {lab_pin.sym} 680 -370 0 1 {name=l9 lab=clk}
C {lab_pin.sym} -140 -420 0 1 {name=l10 lab=avdd}
C {lab_pin.sym} 640 -420 0 0 {name=l11 lab=avdd}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=avss}
C {lab_pin.sym} 480 -400 0 1 {name=l13 lab=avss}
C {lab_pin.sym} 160 -280 0 1 {name=l14 lab=avss}
C {lab_pin.sym} 340 -280 0 0 {name=l15 lab=avss}
C {lab_pin.sym} 250 -100 0 0 {name=l16 lab=avss}
C {lab_pin.sym} 800 -670 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} 800 -480 0 1 {name=l18 lab=avss}
C {lab_pin.sym} 800 -420 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 800 -230 0 1 {name=l20 lab=avss}
C {lab_pin.sym} 1100 -710 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 1160 -570 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 1060 -570 0 0 {name=l23 lab=qb}
C {lab_pin.sym} 1100 -420 0 1 {name=l24 lab=avss}
C {lab_pin.sym} 1360 -470 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 1320 -420 0 0 {name=l26 lab=avss}
C {lab_pin.sym} 940 -490 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 1100 -390 0 1 {name=l28 lab=avdd}
C {lab_pin.sym} 1160 -250 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 1060 -250 0 0 {name=l30 lab=q}
C {lab_pin.sym} 1100 -100 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 1360 -150 0 1 {name=l32 lab=q}
C {lab_pin.sym} 1320 -100 0 0 {name=l33 lab=avss}
C {lab_pin.sym} 940 -170 0 0 {name=l34 lab=avss}
C {ipin.sym} -1220 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -720 -300 0 0 {name=p2 lab=inn}
C {ipin.sym} -860 -300 0 1 {name=p3 lab=refp}
C {ipin.sym} -360 -300 0 1 {name=p4 lab=refn}
C {ipin.sym} 190 -160 0 0 {name=p5 lab=clk}
C {ipin.sym} -1100 -180 0 0 {name=p10 lab=vb}
C {opin.sym} 1420 -520 0 0 {name=p6 lab=q}
C {opin.sym} 1420 -200 0 0 {name=p7 lab=qb}
C {iopin.sym} -1240 -560 0 1 {name=p8 lab=avdd}
C {iopin.sym} -1220 -150 0 1 {name=p9 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -540 0 0 {name=MKQ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -220 0 0 {name=MKQB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}

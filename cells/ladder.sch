v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=e1p}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=R2 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 50 0 0 {name=l3 lab=e1p}
C {lab_pin.sym} 0 110 0 0 {name=l4 lab=e2p}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R3 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=e2p}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=e3p}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R4 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l7 lab=e3p}
C {lab_pin.sym} 0 270 0 0 {name=l8 lab=e4p}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R5 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l9 lab=e4p}
C {lab_pin.sym} 0 350 0 0 {name=l10 lab=t7p}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R6 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l11 lab=t7p}
C {lab_pin.sym} 0 430 0 0 {name=l12 lab=u6p}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R7 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l13 lab=u6p}
C {lab_pin.sym} 0 510 0 0 {name=l14 lab=t5p}
C {sg13g2_pr/rppd.sym} 0 560 0 0 {name=R8 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 530 0 0 {name=l15 lab=t5p}
C {lab_pin.sym} 0 590 0 0 {name=l16 lab=u4p}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R9 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l17 lab=u4p}
C {lab_pin.sym} 0 670 0 0 {name=l18 lab=t3p}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R10 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l19 lab=t3p}
C {lab_pin.sym} 0 750 0 0 {name=l20 lab=u2p}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R11 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l21 lab=u2p}
C {lab_pin.sym} 0 830 0 0 {name=l22 lab=t1p}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R12 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l23 lab=t1p}
C {lab_pin.sym} 0 910 0 0 {name=l24 lab=mid}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R13 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 300 30 0 0 {name=l26 lab=t1n}
C {sg13g2_pr/rppd.sym} 300 80 0 0 {name=R14 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 50 0 0 {name=l27 lab=t1n}
C {lab_pin.sym} 300 110 0 0 {name=l28 lab=u2n}
C {sg13g2_pr/rppd.sym} 300 160 0 0 {name=R15 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 130 0 0 {name=l29 lab=u2n}
C {lab_pin.sym} 300 190 0 0 {name=l30 lab=t3n}
C {sg13g2_pr/rppd.sym} 300 240 0 0 {name=R16 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 210 0 0 {name=l31 lab=t3n}
C {lab_pin.sym} 300 270 0 0 {name=l32 lab=u4n}
C {sg13g2_pr/rppd.sym} 300 320 0 0 {name=R17 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 290 0 0 {name=l33 lab=u4n}
C {lab_pin.sym} 300 350 0 0 {name=l34 lab=t5n}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R18 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l35 lab=t5n}
C {lab_pin.sym} 300 430 0 0 {name=l36 lab=u6n}
C {sg13g2_pr/rppd.sym} 300 480 0 0 {name=R19 w=2u l=4.55u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 450 0 0 {name=l37 lab=u6n}
C {lab_pin.sym} 300 510 0 0 {name=l38 lab=t7n}
C {sg13g2_pr/rppd.sym} 300 560 0 0 {name=R20 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 530 0 0 {name=l39 lab=t7n}
C {lab_pin.sym} 300 590 0 0 {name=l40 lab=e4n}
C {sg13g2_pr/rppd.sym} 300 640 0 0 {name=R21 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 610 0 0 {name=l41 lab=e4n}
C {lab_pin.sym} 300 670 0 0 {name=l42 lab=e3n}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=R22 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 690 0 0 {name=l43 lab=e3n}
C {lab_pin.sym} 300 750 0 0 {name=l44 lab=e2n}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=R23 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l45 lab=e2n}
C {lab_pin.sym} 300 830 0 0 {name=l46 lab=e1n}
C {sg13g2_pr/rppd.sym} 300 880 0 0 {name=R24 w=2u l=120.1u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 850 0 0 {name=l47 lab=e1n}
C {lab_pin.sym} 300 910 0 0 {name=l48 lab=avss}
T {2u x 4.55u rppd unit, 626 ohm: the taps are 1, 3, 5 and 7 identical units either side of mid} 700 0 0 0 0.2 0.2 {}
T {one unit is 12.5 mV at 3.3 V, so the thresholds are +-25, +-75, +-125 and +-175 mV differential} 700 40 0 0 0.2 0.2 {}
T {each end is five 2u x 120.1u segments of 15.65 kohm, 25 units each: 264 units, 165 kohm, 20 uA at 3.3 V} 700 80 0 0 0.2 0.2 {}
T {the end segments only set the scale, and few long ones cost less in simulation than 250 units} 700 120 0 0 0.2 0.2 {}
C {opin.sym} 1600 -300 0 0 {name=p1 lab=t7p}
C {opin.sym} 1600 -280 0 0 {name=p2 lab=t5p}
C {opin.sym} 1600 -260 0 0 {name=p3 lab=t3p}
C {opin.sym} 1600 -240 0 0 {name=p4 lab=t1p}
C {opin.sym} 1600 -220 0 0 {name=p5 lab=mid}
C {opin.sym} 1600 -200 0 0 {name=p6 lab=t1n}
C {opin.sym} 1600 -180 0 0 {name=p7 lab=t3n}
C {opin.sym} 1600 -160 0 0 {name=p8 lab=t5n}
C {opin.sym} 1600 -140 0 0 {name=p9 lab=t7n}
C {iopin.sym} 1600 -120 0 0 {name=p10 lab=avdd}
C {iopin.sym} 1600 -100 0 0 {name=p11 lab=avss}

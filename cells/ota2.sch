v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias} -1240 -320 0 0 0.4 0.4 {}
T {8u/4u: bias diode on ibias, 10 uA, unit of the tail mirror} -1200 -230 0 0 0.2 0.2 {}
T {0.75u/4u: 1 uA into the nmos bias branch, narrower than a tenth of the diode for its width effect} -1060 -210 0 0 0.2 0.2 {}
T {2u/4u: at the density of the top sources, 1 uA, sets vbp} -860 -190 0 0 0.2 0.2 {}
T {1u/1u: at the density of MPT1, 1 uA, sets the CMFB target vbc} -660 -170 0 0 0.2 0.2 {}
T {0.5u/194u, 100k: vcn 0.1 V above vbn, the sinks keep 0.3 V} -1060 260 0 0 0.2 0.2 {}
T {0.5u/388u, 200k: vcp 0.2 V below vbp keeps the top sources saturated} -860 280 0 0 0.2 0.2 {}
T {1u/4u: unit of the sinks, 1 uA} -1060 300 0 0 0.2 0.2 {}
T {1u/4u: copy of the sink unit, 1 uA} -860 320 0 0 0.2 0.2 {}
T {1u/4u: copy of the sink unit, 1 uA} -660 340 0 0 0.2 0.2 {}
T {Folded cascode} -360 -1080 0 0 0.4 0.4 {}
T {16u/4u in 2 fingers: 20 uA fixed tail} -40 -980 0 0 0.2 0.2 {}
T {4u/1u in 4 fingers: 4 uA CMFB share of the tail, its noise is common mode} -40 -960 0 0 0.2 0.2 {}
T {240u/0.45u: weak inversion, 14 uA each; half or twice the width gives a lower loop bandwidth} -240 -585 0 0 0.2 0.2 {}
T {errors at this input are noise-shaped, so matching and flicker do not size it} -240 -565 0 0 0.2 0.2 {}
T {24u/4u in 12 fingers: 12 uA top sources, which also source the y2 ramp} -420 -880 0 1 0.2 0.2 {}
T {32u/0.45u in 8 fingers: 16 uA, minimum length} -420 -790 0 1 0.2 0.2 {}
T {64u/0.45u in 8 fingers: 16 uA, minimum length for the folding pole} -420 -670 0 1 0.2 0.2 {}
T {24u/4u in 24 fingers: 24 uA sinks, the whole 24 uA tail; fingers as wide as the unit} -420 -520 0 1 0.2 0.2 {}
T {Switched-capacitor CMFB} -100 -320 0 0 0.4 0.4 {}
T {5.8u x 5.8u, 50 fF: CMFB sense, small beside the quantizer load} -100 -220 0 0 0.2 0.2 {}
T {1u/3.6u, 1k: splits the CMFB node so the loop benches can open it} -100 110 0 0 0.2 0.2 {}
T {4.1u x 4.1u, 25 fF: CMFB refresh, half of Cc} 1460 -110 0 0 0.2 0.2 {}
T {1u/0.45u: small CMFB switch, fF capacitors} 1460 30 0 0 0.2 0.2 {}
T {2u/0.45u: pairs the nmos for a flat Ron} 1460 50 0 0 0.2 0.2 {}
T {reset: MS9 shorts the outputs, MS10 puts cmfb on da} 440 680 0 0 0.2 0.2 {}
T {Reset amplifier} 440 760 0 0 0.4 0.4 {}
T {MAT 1.6u/4u: a fifth of the bias diode, 2 uA tail while RST is high; MAE opens it after the release} 440 800 0 0 0.2 0.2 {}
T {MAP, MAN 4u/1u and MAV 8u/1u in 2 fingers: pmos pair, the outputs' mean against vcm, in weak inversion} 440 820 0 0 0.2 0.2 {}
T {MNA, MNB 1u/4u: mirror of the output side into da; long against the 1.3 V between their drains} 440 840 0 0 0.2 0.2 {}
T {MPA 1.4u/1u: diode on da at half the tail; wider than MPV, so that da sits where MPT1 carries the CMFB share and the outputs' mean comes within a few mV of vcm (a copy of MPV left it 30 mV high)} 440 1180 0 0 0.2 0.2 {}
N -1240 -100 -1180 -100 {}
N -1180 -100 -1020 -100 {}
N -1020 -100 -820 -100 {}
N -820 -100 -620 -100 {}
N -1180 -70 -1180 -100 {}
N -1020 -70 -1020 -100 {}
N -820 -70 -820 -100 {}
N -620 -70 -620 -100 {}
N -1140 -70 -1100 -70 {}
N -1100 -70 -1060 -70 {}
N -1180 -40 -1180 -10 {}
N -1180 -10 -1100 -10 {}
N -1100 -10 -1100 -70 {}
N -1180 -10 -1240 -10 {}
N -1020 -40 -1020 0 {}
N -1020 0 -1020 20 {}
N -1020 0 -980 0 {}
N -1020 80 -1020 120 {}
N -1020 120 -1020 160 {}
N -1020 120 -960 120 {}
N -960 120 -960 190 {}
N -980 190 -960 190 {}
N -960 190 -860 190 {}
N -1020 120 -1060 120 {}
N -1020 190 -1020 220 {}
N -1240 220 -1020 220 {}
N -1020 220 -820 220 {}
N -820 220 -620 220 {}
N -820 -40 -820 -20 {}
N -820 -20 -820 20 {}
N -820 -20 -760 -20 {}
N -760 -20 -760 -70 {}
N -760 -70 -780 -70 {}
N -820 -20 -860 -20 {}
N -820 80 -820 120 {}
N -820 120 -820 160 {}
N -820 120 -780 120 {}
N -820 190 -820 220 {}
N -620 -40 -620 -20 {}
N -620 -20 -560 -20 {}
N -560 -20 -560 -70 {}
N -560 -70 -580 -70 {}
N -620 -20 -620 120 {}
N -620 120 -620 160 {}
N -620 120 -580 120 {}
N -620 190 -620 220 {}
N -360 -900 -280 -900 {}
N -280 -900 60 -900 {}
N 60 -900 220 -900 {}
N 220 -900 580 -900 {}
N -280 -870 -280 -900 {}
N 580 -870 580 -900 {}
N 60 -870 60 -900 {}
N 220 -870 220 -900 {}
N -280 -840 -280 -810 {}
N 580 -840 580 -810 {}
N -280 -780 -200 -780 {}
N 580 -780 500 -780 {}
N -280 -750 -280 -720 {}
N -280 -720 -280 -690 {}
N -280 -720 -400 -720 {}
N 580 -750 580 -720 {}
N 580 -720 580 -690 {}
N 580 -720 700 -720 {}
N -280 -660 -200 -660 {}
N 580 -660 500 -660 {}
N -280 -630 -280 -600 {}
N -280 -600 -280 -540 {}
N -280 -600 -40 -600 {}
N -40 -720 -40 -600 {}
N 580 -630 580 -600 {}
N 580 -600 580 -540 {}
N 320 -600 580 -600 {}
N 320 -720 320 -600 {}
N -280 -510 -280 -480 {}
N 580 -510 580 -480 {}
N -360 -480 -280 -480 {}
N -280 -480 580 -480 {}
N 60 -840 60 -810 {}
N 220 -840 220 -810 {}
N -40 -810 60 -810 {}
N 60 -810 220 -810 {}
N 220 -810 320 -810 {}
N -40 -780 -40 -810 {}
N 320 -780 320 -810 {}
N -40 -750 -40 -780 {}
N 320 -750 320 -780 {}
N -100 -750 -80 -750 {}
N 360 -750 380 -750 {}
N -40 -130 -40 -160 {}
N 120 -130 120 -160 {}
N -40 -70 -40 -40 {}
N -40 -40 40 -40 {}
N 40 -40 120 -40 {}
N 120 -70 120 -40 {}
N 40 -40 40 -10 {}
N 40 50 40 80 {}
N -40 -40 -100 -40 {}
N 460 -130 700 -130 {}
N 460 -70 700 -70 {}
N 460 -100 520 -100 {}
N 700 -100 640 -100 {}
N 460 -130 460 -160 {}
N 460 -70 460 -40 {}
N 920 -130 1160 -130 {}
N 920 -70 1160 -70 {}
N 920 -100 980 -100 {}
N 1160 -100 1100 -100 {}
N 920 -130 920 -160 {}
N 920 -70 920 -40 {}
N 1360 -130 1360 -160 {}
N 460 -160 920 -160 {}
N 920 -160 1360 -160 {}
N 1360 -70 1360 0 {}
N 1360 0 980 0 {}
N 980 0 520 0 {}
N 520 30 760 30 {}
N 520 90 760 90 {}
N 520 60 580 60 {}
N 760 60 700 60 {}
N 520 30 520 0 {}
N 520 90 520 120 {}
N 980 30 1220 30 {}
N 980 90 1220 90 {}
N 980 60 1040 60 {}
N 1220 60 1160 60 {}
N 980 30 980 0 {}
N 980 90 980 120 {}
N 460 210 700 210 {}
N 460 270 700 270 {}
N 460 240 520 240 {}
N 700 240 640 240 {}
N 460 210 460 180 {}
N 460 270 460 300 {}
N 920 210 1160 210 {}
N 920 270 1160 270 {}
N 920 240 980 240 {}
N 1160 240 1100 240 {}
N 920 210 920 180 {}
N 920 270 920 300 {}
N 1360 210 1360 180 {}
N 460 180 920 180 {}
N 920 180 1360 180 {}
N 1360 270 1360 340 {}
N 1360 340 980 340 {}
N 980 340 520 340 {}
N 520 370 760 370 {}
N 520 430 760 430 {}
N 520 400 580 400 {}
N 760 400 700 400 {}
N 520 370 520 340 {}
N 520 430 520 460 {}
N 980 370 1220 370 {}
N 980 430 1220 430 {}
N 980 400 1040 400 {}
N 1220 400 1160 400 {}
N 980 370 980 340 {}
N 980 430 980 460 {}
N 460 550 700 550 {}
N 460 610 700 610 {}
N 460 580 520 580 {}
N 700 580 640 580 {}
N 460 550 460 520 {}
N 460 610 460 640 {}
N 920 550 1160 550 {}
N 920 610 1160 610 {}
N 920 580 980 580 {}
N 1160 580 1100 580 {}
N 920 550 920 520 {}
N 920 610 920 640 {}
N 420 900 400 900 {}
N 460 930 460 950 {}
N 460 870 460 850 {}
N 460 900 500 900 {}
N 620 900 600 900 {}
N 660 930 660 950 {}
N 660 870 660 850 {}
N 660 900 700 900 {}
N 820 900 800 900 {}
N 860 930 860 950 {}
N 860 870 860 850 {}
N 860 900 900 900 {}
N 1020 900 1000 900 {}
N 1060 930 1060 950 {}
N 1060 870 1060 850 {}
N 1060 900 1100 900 {}
N 1220 900 1200 900 {}
N 1260 930 1260 950 {}
N 1260 870 1260 850 {}
N 1260 900 1300 900 {}
N 820 1100 800 1100 {}
N 860 1070 860 1050 {}
N 860 1130 860 1150 {}
N 860 1100 900 1100 {}
N 1020 1100 1000 1100 {}
N 1060 1070 1060 1050 {}
N 1060 1130 1060 1150 {}
N 1060 1100 1100 1100 {}
N 1220 1100 1200 1100 {}
N 1260 1130 1260 1150 {}
N 1260 1070 1260 1050 {}
N 1260 1100 1300 1100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1160 -70 0 1 {name=MPD l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1040 -70 0 0 {name=MPB2 l=4u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1020 50 0 0 {name=R1 w=0.5u l=194u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 190 0 1 {name=MND l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -70 0 1 {name=MPR l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -820 50 0 0 {name=R2 w=0.5u l=388u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -840 190 0 0 {name=MNB3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -70 0 1 {name=MPV l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -640 190 0 0 {name=MNB4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -870 0 0 {name=MPT0 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -870 0 0 {name=MPT1 l=1u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -750 0 0 {name=MI1 l=0.45u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -750 0 1 {name=MI2 l=0.45u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -510 0 0 {name=MN1 l=4u w=24u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -510 0 1 {name=MN2 l=4u w=24u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -660 0 0 {name=MC1 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -660 0 1 {name=MC2 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -780 0 0 {name=MC3 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -780 0 1 {name=MC4 l=0.45u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -870 0 0 {name=MP1 l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -870 0 1 {name=MP2 l=4u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -40 -100 0 0 {name=CC1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=CC2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 -100 0 0 {name=CR1 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 240 0 0 {name=CR2 model=cap_cmim w=4.1u l=4.1u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 40 20 0 0 {name=R3 w=1u l=3.6u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -100 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -100 0 1 {name=MS1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=MS2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 60 0 1 {name=MS2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 240 0 0 {name=MS3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 240 0 1 {name=MS3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=MS4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 1 {name=MS4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MS5N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -100 0 1 {name=MS5P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 60 0 0 {name=MS6N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 60 0 1 {name=MS6P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=MS7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 240 0 1 {name=MS7P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 400 0 0 {name=MS8N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 400 0 1 {name=MS8P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 580 0 0 {name=MS9N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 580 0 1 {name=MS9P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 580 0 0 {name=MS10N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 580 0 1 {name=MS10P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1240 -100 0 0 {name=l1 lab=avdd}
C {lab_pin.sym} -1240 220 0 0 {name=l2 lab=avss}
C {lab_pin.sym} -980 0 0 1 {name=l3 lab=vcn}
C {lab_pin.sym} -1060 120 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} -860 -20 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} -780 120 0 1 {name=l6 lab=vcp}
C {lab_pin.sym} -580 120 0 1 {name=l7 lab=vbc}
C {lab_pin.sym} -660 190 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} -320 -870 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -320 -780 0 0 {name=l10 lab=vcp}
C {lab_pin.sym} -320 -660 0 0 {name=l11 lab=vcn}
C {lab_pin.sym} -320 -510 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 620 -870 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 620 -780 0 1 {name=l14 lab=vcp}
C {lab_pin.sym} 620 -660 0 1 {name=l15 lab=vcn}
C {lab_pin.sym} 620 -510 0 1 {name=l16 lab=vbn}
C {lab_pin.sym} 20 -870 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 180 -870 0 0 {name=l18 lab=cmg}
C {lab_pin.sym} -200 -780 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} -200 -660 0 1 {name=l20 lab=avss}
C {lab_pin.sym} 500 -780 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 500 -660 0 0 {name=l22 lab=avss}
C {lab_pin.sym} -40 -160 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 120 -160 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 40 80 0 0 {name=l25 lab=cmg}
C {lab_pin.sym} -100 -40 0 0 {name=l26 lab=cmfb}
C {lab_pin.sym} 420 -100 0 0 {name=l27 lab=ph2}
C {lab_pin.sym} 740 -100 0 1 {name=l28 lab=ph2b}
C {lab_pin.sym} 520 -100 0 1 {name=l29 lab=avss}
C {lab_pin.sym} 640 -100 0 0 {name=l30 lab=avdd}
C {lab_pin.sym} 460 -40 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 880 -100 0 0 {name=l32 lab=ph1}
C {lab_pin.sym} 1200 -100 0 1 {name=l33 lab=ph1b}
C {lab_pin.sym} 980 -100 0 1 {name=l34 lab=avss}
C {lab_pin.sym} 1100 -100 0 0 {name=l35 lab=avdd}
C {lab_pin.sym} 920 -40 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 480 60 0 0 {name=l37 lab=ph2}
C {lab_pin.sym} 800 60 0 1 {name=l38 lab=ph2b}
C {lab_pin.sym} 580 60 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 700 60 0 0 {name=l40 lab=avdd}
C {lab_pin.sym} 520 120 0 0 {name=l41 lab=vbc}
C {lab_pin.sym} 940 60 0 0 {name=l42 lab=ph1}
C {lab_pin.sym} 1260 60 0 1 {name=l43 lab=ph1b}
C {lab_pin.sym} 1040 60 0 1 {name=l44 lab=avss}
C {lab_pin.sym} 1160 60 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 980 120 0 0 {name=l46 lab=cmfb}
C {lab_pin.sym} 420 240 0 0 {name=l47 lab=ph2}
C {lab_pin.sym} 740 240 0 1 {name=l48 lab=ph2b}
C {lab_pin.sym} 520 240 0 1 {name=l49 lab=avss}
C {lab_pin.sym} 640 240 0 0 {name=l50 lab=avdd}
C {lab_pin.sym} 460 300 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 880 240 0 0 {name=l52 lab=ph1}
C {lab_pin.sym} 1200 240 0 1 {name=l53 lab=ph1b}
C {lab_pin.sym} 980 240 0 1 {name=l54 lab=avss}
C {lab_pin.sym} 1100 240 0 0 {name=l55 lab=avdd}
C {lab_pin.sym} 920 300 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 480 400 0 0 {name=l57 lab=ph2}
C {lab_pin.sym} 800 400 0 1 {name=l58 lab=ph2b}
C {lab_pin.sym} 580 400 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 700 400 0 0 {name=l60 lab=avdd}
C {lab_pin.sym} 520 460 0 0 {name=l61 lab=vbc}
C {lab_pin.sym} 940 400 0 0 {name=l62 lab=ph1}
C {lab_pin.sym} 1260 400 0 1 {name=l63 lab=ph1b}
C {lab_pin.sym} 1040 400 0 1 {name=l64 lab=avss}
C {lab_pin.sym} 1160 400 0 0 {name=l65 lab=avdd}
C {lab_pin.sym} 980 460 0 0 {name=l66 lab=cmfb}
C {lab_pin.sym} 420 580 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 740 580 0 1 {name=l68 lab=rstb}
C {lab_pin.sym} 520 580 0 1 {name=l69 lab=avss}
C {lab_pin.sym} 640 580 0 0 {name=l70 lab=avdd}
C {lab_pin.sym} 460 520 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 460 640 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 880 580 0 0 {name=l73 lab=rst}
C {lab_pin.sym} 1200 580 0 1 {name=l74 lab=rstb}
C {lab_pin.sym} 980 580 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 1100 580 0 0 {name=l76 lab=avdd}
C {lab_pin.sym} 920 520 0 0 {name=l77 lab=cmfb}
C {lab_pin.sym} 920 640 0 0 {name=l78 lab=da}
C {ipin.sym} -100 -750 0 0 {name=p1 lab=inp}
C {ipin.sym} 380 -750 0 1 {name=p2 lab=inn}
C {opin.sym} 700 -720 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -720 0 1 {name=p4 lab=outn}
C {ipin.sym} -1180 440 0 0 {name=p5 lab=vcm}
C {iopin.sym} -1240 -10 0 1 {name=p6 lab=ibias}
C {ipin.sym} -1180 460 0 0 {name=p7 lab=ph1}
C {ipin.sym} -1180 480 0 0 {name=p8 lab=ph1b}
C {ipin.sym} -1180 500 0 0 {name=p9 lab=ph2}
C {ipin.sym} -1180 520 0 0 {name=p10 lab=ph2b}
C {ipin.sym} -1180 540 0 0 {name=p11 lab=rst}
C {ipin.sym} -1180 560 0 0 {name=p12 lab=rstb}
C {iopin.sym} -360 -900 0 1 {name=p13 lab=avdd}
C {iopin.sym} -360 -480 0 1 {name=p14 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 900 0 0 {name=MAT l=4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 900 0 0 {name=l200 lab=ibias}
C {lab_pin.sym} 460 950 0 0 {name=l201 lab=te}
C {lab_pin.sym} 460 850 0 0 {name=l202 lab=avdd}
C {lab_pin.sym} 500 900 0 1 {name=l203 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 900 0 0 {name=MAE l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 900 0 0 {name=l204 lab=rstb}
C {lab_pin.sym} 660 950 0 0 {name=l205 lab=at}
C {lab_pin.sym} 660 850 0 0 {name=l206 lab=te}
C {lab_pin.sym} 700 900 0 1 {name=l207 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 900 0 0 {name=MAP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 900 0 0 {name=l208 lab=outp}
C {lab_pin.sym} 860 950 0 0 {name=l209 lab=dm}
C {lab_pin.sym} 860 850 0 0 {name=l210 lab=at}
C {lab_pin.sym} 900 900 0 1 {name=l211 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 900 0 0 {name=MAN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 900 0 0 {name=l212 lab=outn}
C {lab_pin.sym} 1060 950 0 0 {name=l213 lab=dm}
C {lab_pin.sym} 1060 850 0 0 {name=l214 lab=at}
C {lab_pin.sym} 1100 900 0 1 {name=l215 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 900 0 0 {name=MAV l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 900 0 0 {name=l216 lab=vcm}
C {lab_pin.sym} 1260 950 0 0 {name=l217 lab=avss}
C {lab_pin.sym} 1260 850 0 0 {name=l218 lab=at}
C {lab_pin.sym} 1300 900 0 1 {name=l219 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1100 0 0 {name=MNA l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1100 0 0 {name=l220 lab=dm}
C {lab_pin.sym} 860 1050 0 0 {name=l221 lab=dm}
C {lab_pin.sym} 860 1150 0 0 {name=l222 lab=avss}
C {lab_pin.sym} 900 1100 0 1 {name=l223 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1100 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1100 0 0 {name=l224 lab=dm}
C {lab_pin.sym} 1060 1050 0 0 {name=l225 lab=da}
C {lab_pin.sym} 1060 1150 0 0 {name=l226 lab=avss}
C {lab_pin.sym} 1100 1100 0 1 {name=l227 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1100 0 0 {name=MPA l=1u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 1100 0 0 {name=l228 lab=da}
C {lab_pin.sym} 1260 1150 0 0 {name=l229 lab=da}
C {lab_pin.sym} 1260 1050 0 0 {name=l230 lab=avdd}
C {lab_pin.sym} 1300 1100 0 1 {name=l231 lab=avdd}
T {MAK, MDK 1u/0.45u: minimum switches, since they carry only leakage; they hold at and dm at AVSS once RST is low, where both float between off devices otherwise and the loop benches' operating point failed on them} 1400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 900 0 0 {name=MAK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 900 0 0 {name=l240 lab=rstb}
C {lab_pin.sym} 1460 870 0 1 {name=l241 lab=at}
C {lab_pin.sym} 1460 930 0 1 {name=l242 lab=avss}
C {lab_pin.sym} 1460 900 0 1 {name=l243 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1100 0 0 {name=MDK l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1100 0 0 {name=l244 lab=rstb}
C {lab_pin.sym} 1460 1070 0 1 {name=l245 lab=dm}
C {lab_pin.sym} 1460 1130 0 1 {name=l246 lab=avss}
C {lab_pin.sym} 1460 1100 0 1 {name=l247 lab=avss}

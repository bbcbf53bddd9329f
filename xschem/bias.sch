v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {opin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {opin.sym} -300 160 0 0 {name=p5 lab=ibias_drv}
C {opin.sym} -300 200 0 0 {name=p6 lab=vbp_trim}
T {Constant-gm reference: MN2 is four times MN1, RREF sets gm of MN1 to 1/RREF} 0 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l1 lab=vn}
C {lab_pin.sym} 380 200 0 0 {name=l2 lab=vn}
C {lab_pin.sym} 420 230 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l4 lab=vss}
T {W 2u L 0.5u: 25 uA, short L keeps vn light so the loop settles in 1 ns} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN2 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 780 200 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 820 230 0 0 {name=l7 lab=nr}
C {lab_pin.sym} 820 200 0 0 {name=l8 lab=vss}
T {m 4: K = 4 sets gm1 = 1/RREF} 840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 200 0 0 {name=RREF w=0.5e-6 l=325u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 1200 230 0 0 {name=l10 lab=vss}
T {4550 ohm: 25 uA at tt} 1240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l11 lab=vdd_lo}
C {lab_pin.sym} 1580 200 0 0 {name=l12 lab=vp}
C {lab_pin.sym} 1620 230 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1620 200 0 0 {name=l14 lab=vdd_lo}
T {W 4u L 0.5u: PMOS unit of 25 uA, low Vsg for 1.08 V} 1640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l15 lab=vdd_lo}
C {lab_pin.sym} 1980 200 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 2020 230 0 0 {name=l17 lab=vn}
C {lab_pin.sym} 2020 200 0 0 {name=l18 lab=vdd_lo}
T {Start-up: ST is high while MN1 carries no current and pulls VP down} 2400 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MPS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l19 lab=vdd_lo}
C {lab_pin.sym} 2780 200 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 2820 230 0 0 {name=l21 lab=st}
C {lab_pin.sym} 2820 200 0 0 {name=l22 lab=vdd_lo}
T {W 0.15u L 10u: weak pull-up under 1 uA} 2840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MNS1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=st}
C {lab_pin.sym} -20 500 0 0 {name=l24 lab=vn}
C {lab_pin.sym} 20 530 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l26 lab=vss}
T {W 1u L 1u: sinks a copy of the reference, pulls ST low once running} 40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l27 lab=vp}
C {lab_pin.sym} 380 500 0 0 {name=l28 lab=st}
C {lab_pin.sym} 420 530 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l30 lab=vss}
T {W 0.5u L 0.5u: start-up pull-down on VP} 440 430 0 0 0.2 0.2 {}
T {Output mirrors} 800 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MP5 l=0.5u w=4u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l31 lab=vdd_lo}
C {lab_pin.sym} 1180 500 0 0 {name=l32 lab=vpd}
C {lab_pin.sym} 1220 530 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 1220 500 0 0 {name=l34 lab=vdd_lo}
T {m 6: 150 uA into the vbn diode, so vbn settles in 1 ns} 1240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MN5 l=0.3u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 1580 500 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1620 530 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l38 lab=vss}
T {W 6u L 0.3u: vbn diode, 25 uA per um in 2 um fingers} 1640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MP6 l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l39 lab=vdd_lo}
C {lab_pin.sym} 1980 500 0 0 {name=l40 lab=vpd}
C {lab_pin.sym} 2020 530 0 0 {name=l41 lab=cmref}
C {lab_pin.sym} 2020 500 0 0 {name=l42 lab=vdd_lo}
T {W 6u: 25 uA into the replica, 12 uA into MPR} 2040 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 500 0 0 {name=RCM w=0.5e-6 l=435.8u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l43 lab=cmref}
C {lab_pin.sym} 2400 530 0 0 {name=l44 lab=ncm}
T {6 kohm: 0.15 V at 25 uA above the replica} 2440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MN6 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l45 lab=ncm}
C {lab_pin.sym} 2780 500 0 0 {name=l46 lab=ncm}
C {lab_pin.sym} 2820 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2820 500 0 0 {name=l48 lab=vss}
T {W 1u L 0.25u: clock-pair replica at 25 uA per um} 2840 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP7 l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=vdd_lo}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=vpd}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=ibias_drv}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=vdd_lo}
T {m 4: 100 uA to the driver} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN8 l=1.05u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=vbp_trim}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=vn}
C {lab_pin.sym} 420 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=vss}
T {W 2u L 1.05u: six units into the trim diode, wide enough to track MN1} 440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP8 l=2u w=1u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l57 lab=vdd_lo}
C {lab_pin.sym} 780 800 0 0 {name=l58 lab=vbp_trim}
C {lab_pin.sym} 820 830 0 0 {name=l59 lab=vbp_trim}
C {lab_pin.sym} 820 800 0 0 {name=l60 lab=vdd_lo}
T {W 1u L 2u m 6: six trim units, for a faster vbp_trim at code 0} 840 730 0 0 0.2 0.2 {}
T {Estimated wire loads of the bias lines} 1200 800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 1600 830 0 0 {name=l62 lab=vss}
T {50 fF: vbn runs to lo_buf and both latches} 1640 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 2000 830 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 800 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l65 lab=ibias_drv}
C {lab_pin.sym} 2400 830 0 0 {name=l66 lab=vss}
T {50 fF: ibias_drv runs to the driver} 2440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 800 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l67 lab=vbp_trim}
C {lab_pin.sym} 2800 830 0 0 {name=l68 lab=vss}
T {Flipped voltage follower: vcm copies cmref through MPF, MNF2 sinks the load current} 0 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MPR l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l69 lab=cmref}
C {lab_pin.sym} 380 1100 0 0 {name=l70 lab=vsh}
C {lab_pin.sym} 420 1130 0 0 {name=l71 lab=vsh}
C {lab_pin.sym} 420 1100 0 0 {name=l72 lab=cmref}
T {W 8u L 0.5u: level-shift diode, replica of MPF, bulk at its source} 440 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MNR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l73 lab=vsh}
C {lab_pin.sym} 780 1100 0 0 {name=l74 lab=vn}
C {lab_pin.sym} 820 1130 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l76 lab=vss}
T {W 1u L 0.5u: 12 uA sink, as MNF} 840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MP9 l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l77 lab=vdd_lo}
C {lab_pin.sym} 1180 1100 0 0 {name=l78 lab=vpd}
C {lab_pin.sym} 1220 1130 0 0 {name=l79 lab=vcm}
C {lab_pin.sym} 1220 1100 0 0 {name=l80 lab=vdd_lo}
T {m 4: 100 uA into vcm} 1240 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MPF l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l81 lab=vcm}
C {lab_pin.sym} 1580 1100 0 0 {name=l82 lab=vsh}
C {lab_pin.sym} 1620 1130 0 0 {name=l83 lab=fy}
C {lab_pin.sym} 1620 1100 0 0 {name=l84 lab=vcm}
T {W 8u L 0.5u: follower at 12 uA} 1640 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MNF l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l85 lab=fy}
C {lab_pin.sym} 1980 1100 0 0 {name=l86 lab=vn}
C {lab_pin.sym} 2020 1130 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 1100 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MNF2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l89 lab=vcm}
C {lab_pin.sym} 2380 1100 0 0 {name=l90 lab=fy}
C {lab_pin.sym} 2420 1130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2420 1100 0 0 {name=l92 lab=vss}
T {W 8u L 0.13u: shunt device, short for a fast loop} 2440 1030 0 0 0.2 0.2 {}
T {Mirror gate line: the reference drives one NMOS, the PMOS mirrors hang on vpd} 0 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNE l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l93 lab=vpd}
C {lab_pin.sym} 380 1400 0 0 {name=l94 lab=vn}
C {lab_pin.sym} 420 1430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l96 lab=vss}
T {m 3: 75 uA into the vpd diode, so vpd settles within 1 ns at ss_hot} 440 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPE l=0.5u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l97 lab=vdd_lo}
C {lab_pin.sym} 780 1400 0 0 {name=l98 lab=vpd}
C {lab_pin.sym} 820 1430 0 0 {name=l99 lab=vpd}
C {lab_pin.sym} 820 1400 0 0 {name=l100 lab=vdd_lo}
T {m 3: vpd diode, keeps the mirror gates off the reference loop} 840 1330 0 0 0.2 0.2 {}

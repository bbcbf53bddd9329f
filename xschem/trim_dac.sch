v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=trim_i5}
C {ipin.sym} -300 120 0 0 {name=p4 lab=trim_i4}
C {ipin.sym} -300 160 0 0 {name=p5 lab=trim_i3}
C {ipin.sym} -300 200 0 0 {name=p6 lab=trim_i2}
C {ipin.sym} -300 240 0 0 {name=p7 lab=trim_i1}
C {ipin.sym} -300 280 0 0 {name=p8 lab=trim_i0}
C {ipin.sym} -300 320 0 0 {name=p9 lab=trim_q5}
C {ipin.sym} -300 360 0 0 {name=p10 lab=trim_q4}
C {ipin.sym} -300 400 0 0 {name=p11 lab=trim_q3}
C {ipin.sym} -300 440 0 0 {name=p12 lab=trim_q2}
C {ipin.sym} -300 480 0 0 {name=p13 lab=trim_q1}
C {ipin.sym} -300 520 0 0 {name=p14 lab=trim_q0}
C {iopin.sym} -300 560 0 0 {name=p15 lab=bbi_p}
C {iopin.sym} -300 600 0 0 {name=p16 lab=bbi_n}
C {iopin.sym} -300 640 0 0 {name=p17 lab=bbq_p}
C {iopin.sym} -300 680 0 0 {name=p18 lab=bbq_n}
C {ipin.sym} -300 720 0 0 {name=p19 lab=vbp_trim}
T {I DAC: binary PMOS sources switched at the gate, PMOS sign steering} 0 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPVI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l1 lab=vdd_lo}
C {lab_pin.sym} 380 200 0 0 {name=l2 lab=trim_i5}
C {lab_pin.sym} 420 230 0 0 {name=l3 lab=sign_i_b}
C {lab_pin.sym} 420 200 0 0 {name=l4 lab=vdd_lo}
T {sign inverter} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNVI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l5 lab=sign_i_b}
C {lab_pin.sym} 780 200 0 0 {name=l6 lab=trim_i5}
C {lab_pin.sym} 820 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MGI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l9 lab=gate_i0}
C {lab_pin.sym} 1180 200 0 0 {name=l10 lab=trim_i0}
C {lab_pin.sym} 1220 230 0 0 {name=l11 lab=vbp_trim}
C {lab_pin.sym} 1220 200 0 0 {name=l12 lab=vss}
T {gate switch: vbp_trim when the bit is 1, vdd_lo (off) when 0} 1240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MHI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l13 lab=vdd_lo}
C {lab_pin.sym} 1580 200 0 0 {name=l14 lab=trim_i0}
C {lab_pin.sym} 1620 230 0 0 {name=l15 lab=gate_i0}
C {lab_pin.sym} 1620 200 0 0 {name=l16 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MUI0 l=2u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l17 lab=vdd_lo}
C {lab_pin.sym} 1980 200 0 0 {name=l18 lab=gate_i0}
C {lab_pin.sym} 2020 230 0 0 {name=l19 lab=sum_i}
C {lab_pin.sym} 2020 200 0 0 {name=l20 lab=vdd_lo}
T {W 1.15u L 2u: unit of vbp_trim, 3.2 uA, so that full scale reaches -30 dBc at ss_hot; L 2u also keeps it tight when off} 2040 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MGI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l21 lab=gate_i1}
C {lab_pin.sym} 2380 200 0 0 {name=l22 lab=trim_i1}
C {lab_pin.sym} 2420 230 0 0 {name=l23 lab=vbp_trim}
C {lab_pin.sym} 2420 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MHI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l25 lab=vdd_lo}
C {lab_pin.sym} 2780 200 0 0 {name=l26 lab=trim_i1}
C {lab_pin.sym} 2820 230 0 0 {name=l27 lab=gate_i1}
C {lab_pin.sym} 2820 200 0 0 {name=l28 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MUI1 l=2u w=1.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l29 lab=vdd_lo}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=gate_i1}
C {lab_pin.sym} 20 530 0 0 {name=l31 lab=sum_i}
C {lab_pin.sym} 20 500 0 0 {name=l32 lab=vdd_lo}
T {m 2: bit 1} 40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MGI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l33 lab=gate_i2}
C {lab_pin.sym} 380 500 0 0 {name=l34 lab=trim_i2}
C {lab_pin.sym} 420 530 0 0 {name=l35 lab=vbp_trim}
C {lab_pin.sym} 420 500 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MHI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l37 lab=vdd_lo}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=trim_i2}
C {lab_pin.sym} 820 530 0 0 {name=l39 lab=gate_i2}
C {lab_pin.sym} 820 500 0 0 {name=l40 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MUI2 l=2u w=1.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l41 lab=vdd_lo}
C {lab_pin.sym} 1180 500 0 0 {name=l42 lab=gate_i2}
C {lab_pin.sym} 1220 530 0 0 {name=l43 lab=sum_i}
C {lab_pin.sym} 1220 500 0 0 {name=l44 lab=vdd_lo}
T {m 4: bit 2} 1240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MGI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l45 lab=gate_i3}
C {lab_pin.sym} 1580 500 0 0 {name=l46 lab=trim_i3}
C {lab_pin.sym} 1620 530 0 0 {name=l47 lab=vbp_trim}
C {lab_pin.sym} 1620 500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MHI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l49 lab=vdd_lo}
C {lab_pin.sym} 1980 500 0 0 {name=l50 lab=trim_i3}
C {lab_pin.sym} 2020 530 0 0 {name=l51 lab=gate_i3}
C {lab_pin.sym} 2020 500 0 0 {name=l52 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MUI3 l=2u w=1.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l53 lab=vdd_lo}
C {lab_pin.sym} 2380 500 0 0 {name=l54 lab=gate_i3}
C {lab_pin.sym} 2420 530 0 0 {name=l55 lab=sum_i}
C {lab_pin.sym} 2420 500 0 0 {name=l56 lab=vdd_lo}
T {m 8: bit 3} 2440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MGI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l57 lab=gate_i4}
C {lab_pin.sym} 2780 500 0 0 {name=l58 lab=trim_i4}
C {lab_pin.sym} 2820 530 0 0 {name=l59 lab=vbp_trim}
C {lab_pin.sym} 2820 500 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MHI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=vdd_lo}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=trim_i4}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=gate_i4}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MUI4 l=2u w=1.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l65 lab=vdd_lo}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=gate_i4}
C {lab_pin.sym} 420 830 0 0 {name=l67 lab=sum_i}
C {lab_pin.sym} 420 800 0 0 {name=l68 lab=vdd_lo}
T {m 16: bit 4} 440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPI l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l69 lab=sum_i}
C {lab_pin.sym} 780 800 0 0 {name=l70 lab=trim_i5}
C {lab_pin.sym} 820 830 0 0 {name=l71 lab=bbi_p}
C {lab_pin.sym} 820 800 0 0 {name=l72 lab=sum_i}
T {PMOS steering, bulk at source: works as a cascode, so the pin level does not matter} 840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MNI l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l73 lab=sum_i}
C {lab_pin.sym} 1180 800 0 0 {name=l74 lab=sign_i_b}
C {lab_pin.sym} 1220 830 0 0 {name=l75 lab=bbi_n}
C {lab_pin.sym} 1220 800 0 0 {name=l76 lab=sum_i}
T {W 8u: holds the sum node near 0.6 V at full scale} 1240 730 0 0 0.2 0.2 {}
T {Q DAC: binary PMOS sources switched at the gate, PMOS sign steering} 1600 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPVQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l77 lab=vdd_lo}
C {lab_pin.sym} 1980 800 0 0 {name=l78 lab=trim_q5}
C {lab_pin.sym} 2020 830 0 0 {name=l79 lab=sign_q_b}
C {lab_pin.sym} 2020 800 0 0 {name=l80 lab=vdd_lo}
T {sign inverter} 2040 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MNVQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l81 lab=sign_q_b}
C {lab_pin.sym} 2380 800 0 0 {name=l82 lab=trim_q5}
C {lab_pin.sym} 2420 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MGQ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l85 lab=gate_q0}
C {lab_pin.sym} 2780 800 0 0 {name=l86 lab=trim_q0}
C {lab_pin.sym} 2820 830 0 0 {name=l87 lab=vbp_trim}
C {lab_pin.sym} 2820 800 0 0 {name=l88 lab=vss}
T {gate switch: vbp_trim when the bit is 1, vdd_lo (off) when 0} 2840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MHQ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l89 lab=vdd_lo}
C {lab_pin.sym} -20 1100 0 0 {name=l90 lab=trim_q0}
C {lab_pin.sym} 20 1130 0 0 {name=l91 lab=gate_q0}
C {lab_pin.sym} 20 1100 0 0 {name=l92 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MUQ0 l=2u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l93 lab=vdd_lo}
C {lab_pin.sym} 380 1100 0 0 {name=l94 lab=gate_q0}
C {lab_pin.sym} 420 1130 0 0 {name=l95 lab=sum_q}
C {lab_pin.sym} 420 1100 0 0 {name=l96 lab=vdd_lo}
T {W 1.15u L 2u: unit of vbp_trim, 3.2 uA, so that full scale reaches -30 dBc at ss_hot; L 2u also keeps it tight when off} 440 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MGQ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l97 lab=gate_q1}
C {lab_pin.sym} 780 1100 0 0 {name=l98 lab=trim_q1}
C {lab_pin.sym} 820 1130 0 0 {name=l99 lab=vbp_trim}
C {lab_pin.sym} 820 1100 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MHQ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l101 lab=vdd_lo}
C {lab_pin.sym} 1180 1100 0 0 {name=l102 lab=trim_q1}
C {lab_pin.sym} 1220 1130 0 0 {name=l103 lab=gate_q1}
C {lab_pin.sym} 1220 1100 0 0 {name=l104 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MUQ1 l=2u w=1.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l105 lab=vdd_lo}
C {lab_pin.sym} 1580 1100 0 0 {name=l106 lab=gate_q1}
C {lab_pin.sym} 1620 1130 0 0 {name=l107 lab=sum_q}
C {lab_pin.sym} 1620 1100 0 0 {name=l108 lab=vdd_lo}
T {m 2: bit 1} 1640 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MGQ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l109 lab=gate_q2}
C {lab_pin.sym} 1980 1100 0 0 {name=l110 lab=trim_q2}
C {lab_pin.sym} 2020 1130 0 0 {name=l111 lab=vbp_trim}
C {lab_pin.sym} 2020 1100 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MHQ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=l113 lab=vdd_lo}
C {lab_pin.sym} 2380 1100 0 0 {name=l114 lab=trim_q2}
C {lab_pin.sym} 2420 1130 0 0 {name=l115 lab=gate_q2}
C {lab_pin.sym} 2420 1100 0 0 {name=l116 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=MUQ2 l=2u w=1.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 0 {name=l117 lab=vdd_lo}
C {lab_pin.sym} 2780 1100 0 0 {name=l118 lab=gate_q2}
C {lab_pin.sym} 2820 1130 0 0 {name=l119 lab=sum_q}
C {lab_pin.sym} 2820 1100 0 0 {name=l120 lab=vdd_lo}
T {m 4: bit 2} 2840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MGQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l121 lab=gate_q3}
C {lab_pin.sym} -20 1400 0 0 {name=l122 lab=trim_q3}
C {lab_pin.sym} 20 1430 0 0 {name=l123 lab=vbp_trim}
C {lab_pin.sym} 20 1400 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MHQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l125 lab=vdd_lo}
C {lab_pin.sym} 380 1400 0 0 {name=l126 lab=trim_q3}
C {lab_pin.sym} 420 1430 0 0 {name=l127 lab=gate_q3}
C {lab_pin.sym} 420 1400 0 0 {name=l128 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MUQ3 l=2u w=1.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l129 lab=vdd_lo}
C {lab_pin.sym} 780 1400 0 0 {name=l130 lab=gate_q3}
C {lab_pin.sym} 820 1430 0 0 {name=l131 lab=sum_q}
C {lab_pin.sym} 820 1400 0 0 {name=l132 lab=vdd_lo}
T {m 8: bit 3} 840 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MGQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l133 lab=gate_q4}
C {lab_pin.sym} 1180 1400 0 0 {name=l134 lab=trim_q4}
C {lab_pin.sym} 1220 1430 0 0 {name=l135 lab=vbp_trim}
C {lab_pin.sym} 1220 1400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MHQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l137 lab=vdd_lo}
C {lab_pin.sym} 1580 1400 0 0 {name=l138 lab=trim_q4}
C {lab_pin.sym} 1620 1430 0 0 {name=l139 lab=gate_q4}
C {lab_pin.sym} 1620 1400 0 0 {name=l140 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MUQ4 l=2u w=1.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l141 lab=vdd_lo}
C {lab_pin.sym} 1980 1400 0 0 {name=l142 lab=gate_q4}
C {lab_pin.sym} 2020 1430 0 0 {name=l143 lab=sum_q}
C {lab_pin.sym} 2020 1400 0 0 {name=l144 lab=vdd_lo}
T {m 16: bit 4} 2040 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=MPQ l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l145 lab=sum_q}
C {lab_pin.sym} 2380 1400 0 0 {name=l146 lab=trim_q5}
C {lab_pin.sym} 2420 1430 0 0 {name=l147 lab=bbq_p}
C {lab_pin.sym} 2420 1400 0 0 {name=l148 lab=sum_q}
T {PMOS steering, bulk at source: works as a cascode, so the pin level does not matter} 2440 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1400 0 0 {name=MNQ l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 0 {name=l149 lab=sum_q}
C {lab_pin.sym} 2780 1400 0 0 {name=l150 lab=sign_q_b}
C {lab_pin.sym} 2820 1430 0 0 {name=l151 lab=bbq_n}
C {lab_pin.sym} 2820 1400 0 0 {name=l152 lab=sum_q}
T {W 8u: holds the sum node near 0.6 V at full scale} 2840 1330 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_rf}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 120 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 160 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 200 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 240 0 0 {name=p7 lab=ibias}
T {Input coupling and gate bias} 0 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CCP model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 400 230 0 0 {name=l2 lab=gate_p}
T {1 pF: five times the input with Miller, so the summing node is loaded lightly} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 200 0 0 {name=RGP w=0.5e-6 l=53.7u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l3 lab=line}
C {lab_pin.sym} 800 230 0 0 {name=l4 lab=gate_p}
T {750 ohm: differential settling 1.4 ns at ss_hot with 1 pF and the input} 840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CCN model=cap_cmim w=25.82u l=25.82u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 1200 230 0 0 {name=l6 lab=gate_n}
C {sg13g2_pr/rsil.sym} 1600 200 0 0 {name=RGN w=0.5e-6 l=53.7u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l7 lab=line}
C {lab_pin.sym} 1600 230 0 0 {name=l8 lab=gate_n}
T {Mirror input with a replica cascode} 2000 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MB l=0.13u w=7.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l9 lab=mid_r}
C {lab_pin.sym} 2380 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 2420 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l12 lab=vss}
T {2 fingers of 3.55u: about 90 uA here, and the buffer adds about 35 mV on the line. Together with the buffer, vdd_rf stays at about 4.1 mA at tt} 2440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MBC l=0.13u w=7.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 2780 200 0 0 {name=l14 lab=vdd_rf}
C {lab_pin.sym} 2820 230 0 0 {name=l15 lab=mid_r}
C {lab_pin.sym} 2820 200 0 0 {name=l16 lab=vss}
T {replica cascode: MB sees the drain voltage of the input devices, so the ratio holds at 1.08 V} 2840 130 0 0 0.2 0.2 {}
T {Common source and cascode} 0 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MIP l=0.13u w=105u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l17 lab=mid_p}
C {lab_pin.sym} 380 500 0 0 {name=l18 lab=gate_p}
C {lab_pin.sym} 420 530 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l20 lab=vss}
T {W 105u ng 42: gm 21 mS at tt, a light load on the summing node} 440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MCP l=0.13u w=105u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 780 500 0 0 {name=l22 lab=vdd_rf}
C {lab_pin.sym} 820 530 0 0 {name=l23 lab=mid_p}
C {lab_pin.sym} 820 500 0 0 {name=l24 lab=vss}
T {cascode, gate at vdd_rf} 840 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MIN l=0.13u w=105u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l25 lab=mid_n}
C {lab_pin.sym} 1180 500 0 0 {name=l26 lab=gate_n}
C {lab_pin.sym} 1220 530 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MCN l=0.13u w=105u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l29 lab=out_n}
C {lab_pin.sym} 1580 500 0 0 {name=l30 lab=vdd_rf}
C {lab_pin.sym} 1620 530 0 0 {name=l31 lab=mid_n}
C {lab_pin.sym} 1620 500 0 0 {name=l32 lab=vss}
T {Estimated wire loads to the balun} 2000 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2400 500 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l33 lab=out_p}
C {lab_pin.sym} 2400 530 0 0 {name=l34 lab=vss}
T {20 fF: drain wire to the tank} 2440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 500 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 470 0 0 {name=l35 lab=out_n}
C {lab_pin.sym} 2800 530 0 0 {name=l36 lab=vss}
T {Gate bias line buffer} 0 800 0 0 0.25 0.25 {}
T {Flipped voltage follower: line copies ibias through MPF. The 1.5 kohm diode alone let both gates settle in common mode in 3.4 ns} 0 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPR l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 380 800 0 0 {name=l38 lab=vsh}
C {lab_pin.sym} 420 830 0 0 {name=l39 lab=vsh}
C {lab_pin.sym} 420 800 0 0 {name=l40 lab=ibias}
T {W 16u L 0.13u: level shift, replica of MPF, wide to keep vsh above 80 mV at ss_cold} 440 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNR l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l41 lab=vsh}
C {lab_pin.sym} 780 800 0 0 {name=l42 lab=line}
C {lab_pin.sym} 820 830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l44 lab=vss}
T {W 1u L 1u: about 13 uA sink. It runs near triode at 0.08 to 0.16 V, which leaves the line about 35 mV above ibias} 840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPF l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l45 lab=line}
C {lab_pin.sym} 1180 800 0 0 {name=l46 lab=vsh}
C {lab_pin.sym} 1220 830 0 0 {name=l47 lab=fy}
C {lab_pin.sym} 1220 800 0 0 {name=l48 lab=line}
T {W 16u L 0.13u: follower, matched to MPR} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNF l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l49 lab=fy}
C {lab_pin.sym} 1580 800 0 0 {name=l50 lab=line}
C {lab_pin.sym} 1620 830 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l52 lab=vss}
T {W 1u L 1u: as MNR} 1640 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNS l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l53 lab=line}
C {lab_pin.sym} 1980 800 0 0 {name=l54 lab=fy}
C {lab_pin.sym} 2020 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l56 lab=vss}
T {W 16u L 0.13u: shunt, 30 uA at ss_cold, wide for loop gain} 2040 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 800 0 0 {name=RUP w=0.5e-6 l=557e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l57 lab=vdd_rf}
C {lab_pin.sym} 2400 830 0 0 {name=l58 lab=line}
T {about 8 kohm: pull-up of about 80 uA at tt. The shunt keeps 38 uA at its lowest corner, ss_hot, where rsil is highest} 2440 730 0 0 0.2 0.2 {}

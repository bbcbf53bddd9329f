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
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CCP model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 400 230 0 0 {name=l2 lab=gate_p}
T {2 pF: ten times the driver input with Miller} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 200 0 0 {name=RGP w=0.5e-6 l=581.5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 800 230 0 0 {name=l4 lab=gate_p}
T {8 kohm: gate bias, 10 MHz corner with 2 pF} 840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CCN model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 1200 230 0 0 {name=l6 lab=gate_n}
T {2 pF: ten times the driver input with Miller} 1240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 200 0 0 {name=RGN w=0.5e-6 l=581.5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 1600 230 0 0 {name=l8 lab=gate_n}
T {8 kohm: gate bias, 10 MHz corner with 2 pF} 1640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MB l=0.13u w=5.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 1980 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 2020 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l12 lab=vss}
T {W 5.12u: 1/25 of the input device, 100 uA} 2040 130 0 0 0.2 0.2 {}
T {Common source and cascode, 2.5 mA a side} 2400 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MIP l=0.13u w=128u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l13 lab=mid_p}
C {lab_pin.sym} 2780 200 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} 2820 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l16 lab=vss}
T {W 128u ng 25: gm 27 mS at 2.5 mA, gm/Id 10.8} 2840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MCP l=0.13u w=128u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=vdd_rf}
C {lab_pin.sym} 20 530 0 0 {name=l19 lab=mid_p}
C {lab_pin.sym} 20 500 0 0 {name=l20 lab=vss}
T {W 128u: cascode, gate at vdd_rf} 40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MIN l=0.13u w=128u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l21 lab=mid_n}
C {lab_pin.sym} 380 500 0 0 {name=l22 lab=gate_n}
C {lab_pin.sym} 420 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l24 lab=vss}
T {W 128u ng 25: gm 27 mS at 2.5 mA, gm/Id 10.8} 440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MCN l=0.13u w=128u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 780 500 0 0 {name=l26 lab=vdd_rf}
C {lab_pin.sym} 820 530 0 0 {name=l27 lab=mid_n}
C {lab_pin.sym} 820 500 0 0 {name=l28 lab=vss}
T {W 128u: cascode, gate at vdd_rf} 840 430 0 0 0.2 0.2 {}
T {Estimated wire loads to the balun} 1200 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 1600 530 0 0 {name=l30 lab=vss}
T {20 fF: drain wire to the tank} 1640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l31 lab=out_n}
C {lab_pin.sym} 2000 530 0 0 {name=l32 lab=vss}

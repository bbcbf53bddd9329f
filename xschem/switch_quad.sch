v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=bb_p}
C {iopin.sym} -200 40 0 0 {name=p2 lab=bb_n}
C {ipin.sym} -200 80 0 0 {name=p3 lab=on_a}
C {ipin.sym} -200 120 0 0 {name=p4 lab=on_b}
C {iopin.sym} -200 160 0 0 {name=p5 lab=out_p}
C {iopin.sym} -200 200 0 0 {name=p6 lab=out_n}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
T {4 x 16u L 0.13u: 85 ohm at ss_cold with the pin at 0.4 V, four draws per switch} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1a l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on_a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bb_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1b l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=on_a}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=bb_p}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1c l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=on_a}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=bb_p}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1d l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=on_a}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=bb_p}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2a l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=out_n}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=on_a}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=bb_n}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2b l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=on_a}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=bb_n}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2c l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=on_a}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=bb_n}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M2d l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=out_n}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=on_a}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=bb_n}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3a l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=out_n}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=on_b}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=bb_p}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M3b l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=out_n}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=on_b}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=bb_p}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M3c l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l41 lab=out_n}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=on_b}
C {lab_pin.sym} 420 330 0 0 {name=l43 lab=bb_p}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M3d l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l45 lab=out_n}
C {lab_pin.sym} 580 300 0 0 {name=l46 lab=on_b}
C {lab_pin.sym} 620 330 0 0 {name=l47 lab=bb_p}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M4a l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=out_p}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=on_b}
C {lab_pin.sym} 820 330 0 0 {name=l51 lab=bb_n}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M4b l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l53 lab=out_p}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=on_b}
C {lab_pin.sym} 1020 330 0 0 {name=l55 lab=bb_n}
C {lab_pin.sym} 1020 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M4c l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=out_p}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=on_b}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=bb_n}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M4d l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l61 lab=out_p}
C {lab_pin.sym} 1380 300 0 0 {name=l62 lab=on_b}
C {lab_pin.sym} 1420 330 0 0 {name=l63 lab=bb_n}
C {lab_pin.sym} 1420 300 0 0 {name=l64 lab=vss}
T {summing wire, p side} -40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=out_p}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=vss}
T {summing wire, n side} 160 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l67 lab=out_n}
C {lab_pin.sym} 200 630 0 0 {name=l68 lab=vss}

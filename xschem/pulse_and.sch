v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=a}
C {ipin.sym} -300 120 0 0 {name=p4 lab=b}
C {opin.sym} -300 160 0 0 {name=p5 lab=p}
T {W 4u: series stack, a on top starts the pulse} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nand}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=stack}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=stack}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {W 8u: parallel pull-ups end each pulse before the next starts} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd_lo}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=nand}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l13 lab=vdd_lo}
C {lab_pin.sym} 180 300 0 0 {name=l14 lab=b}
C {lab_pin.sym} 220 330 0 0 {name=l15 lab=nand}
C {lab_pin.sym} 220 300 0 0 {name=l16 lab=vdd_lo}
T {3u and 6u: fanout 2.5 from the NAND} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=nand}
C {lab_pin.sym} 20 630 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l21 lab=vdd_lo}
C {lab_pin.sym} 180 600 0 0 {name=l22 lab=nand}
C {lab_pin.sym} 220 630 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 220 600 0 0 {name=l24 lab=vdd_lo}
T {8u and 16u: fanout 2.7} -40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=s2}
C {lab_pin.sym} -20 900 0 0 {name=l26 lab=s1}
C {lab_pin.sym} 20 930 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l29 lab=vdd_lo}
C {lab_pin.sym} 180 900 0 0 {name=l30 lab=s1}
C {lab_pin.sym} 220 930 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 220 900 0 0 {name=l32 lab=vdd_lo}
T {16u and 32u: two 32u switch gates and wire, about 170 fF, fanout 3} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M9 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l33 lab=p}
C {lab_pin.sym} -20 1200 0 0 {name=l34 lab=s2}
C {lab_pin.sym} 20 1230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M10 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l37 lab=vdd_lo}
C {lab_pin.sym} 180 1200 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 220 1230 0 0 {name=l39 lab=p}
C {lab_pin.sym} 220 1200 0 0 {name=l40 lab=vdd_lo}

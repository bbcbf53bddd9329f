v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 120 0 0 {name=p4 lab=bias_n}
C {opin.sym} -300 160 0 0 {name=p5 lab=bias_p}
T {W 1u L 0.3u: 25 uA from vbn, the tail density} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bias_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1u: PMOS replica, a sixth of the signal PMOS, and its mirror} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=vdd_lo}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=bias_p}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=bias_p}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l9 lab=vdd_lo}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=bias_p}
C {lab_pin.sym} 220 330 0 0 {name=l11 lab=bias_n}
C {lab_pin.sym} 220 300 0 0 {name=l12 lab=vdd_lo}
T {0.5u: NMOS replica, a sixth of the signal NMOS} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=bias_n}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=bias_n}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {15u square, 0.34 pF: holds both bias lines against the four converters} -40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l17 lab=bias_n}
C {lab_pin.sym} 0 930 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l19 lab=vdd_lo}
C {lab_pin.sym} 200 930 0 0 {name=l20 lab=bias_p}

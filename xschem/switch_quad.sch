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
T {W 32u ng 8: half the first cut, sized with the pulse buffers for 0.76 pF switched} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on_a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bb_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=on_a}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=bb_n}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=on_b}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=bb_p}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=on_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=bb_n}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 120 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 160 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 200 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vbn}
T {W 10u L 0.13u, the widest pair the divider can drive} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {1.6 kohm: most swing at 5.1 GHz into the converters} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=114e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=vdd_lo}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=out_n}
C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=R2 w=0.5e-6 l=114e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l11 lab=vdd_lo}
C {lab_pin.sym} 200 330 0 0 {name=l12 lab=out_p}
T {W 26u L 0.3u: 0.65 mA from vbn at the diode density} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=0.3u w=26u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in}
C {ipin.sym} -300 120 0 0 {name=p4 lab=bias_n}
C {ipin.sym} -300 160 0 0 {name=p5 lab=bias_p}
C {iopin.sym} -300 200 0 0 {name=p6 lab=decision}
C {opin.sym} -300 240 0 0 {name=p7 lab=out}
T {38 and 63 fF: each gate coupled apart, about twice its own gate} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=gate_p}
T {4 kohm rsil: 0.3 ns with the coupling, far above the 1.6 k buffer load} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=280e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=bias_n}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=gate_n}
C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=R2 w=0.5e-6 l=280e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l7 lab=bias_p}
C {lab_pin.sym} 200 330 0 0 {name=l8 lab=gate_p}
T {3u and 6u: six times the replicas, so about 150 uA flows at the crossing} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=decision}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l13 lab=vdd_lo}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=gate_p}
C {lab_pin.sym} 220 630 0 0 {name=l15 lab=decision}
C {lab_pin.sym} 220 600 0 0 {name=l16 lab=vdd_lo}
T {4u and 8u: fanout 2.5 into the output stage} -40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l17 lab=square}
C {lab_pin.sym} -20 900 0 0 {name=l18 lab=decision}
C {lab_pin.sym} 20 930 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l21 lab=vdd_lo}
C {lab_pin.sym} 180 900 0 0 {name=l22 lab=decision}
C {lab_pin.sym} 220 930 0 0 {name=l23 lab=square}
C {lab_pin.sym} 220 900 0 0 {name=l24 lab=vdd_lo}
T {10u and 20u: two NAND inputs, the phase tie and 15 fF of wire} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=square}
C {lab_pin.sym} 20 1230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l29 lab=vdd_lo}
C {lab_pin.sym} 180 1200 0 0 {name=l30 lab=square}
C {lab_pin.sym} 220 1230 0 0 {name=l31 lab=out}
C {lab_pin.sym} 220 1200 0 0 {name=l32 lab=vdd_lo}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1014 fF: over five times the pair gate with Miller} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=g_p}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=g_n}
T {800 ohm: shunts the pair gate less, bias still settles well inside the lock time} 1160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=57.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 lab=g_p}
C {lab_pin.sym} 1200 30 0 0 {name=l6 lab=vcm}
C {sg13g2_pr/rsil.sym} 1800 0 0 0 {name=R2 w=0.5e-6 l=57.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 lab=g_n}
C {lab_pin.sym} 1800 30 0 0 {name=l8 lab=vcm}
T {W 64u L 0.13u: most gm per fF at 20 uA/um} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=d_n}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=g_p}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M2 l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l13 lab=d_p}
C {lab_pin.sym} 580 300 0 0 {name=l14 lab=g_n}
C {lab_pin.sym} 620 330 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l16 lab=vss}
T {490 ohm: clock swing at ss with bcs passives, pair stays saturated at ss_hot} 1160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 300 0 0 {name=R3 w=2e-6 l=139e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l17 lab=vdd_lo}
C {lab_pin.sym} 1200 330 0 0 {name=l18 lab=d_p}
C {sg13g2_pr/rsil.sym} 1800 300 0 0 {name=R4 w=2e-6 l=139e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l19 lab=vdd_lo}
C {lab_pin.sym} 1800 330 0 0 {name=l20 lab=d_n}
T {W 80u L 0.3u: 2.1 mA at tt, wide fingers and a low drain} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vss}
T {1014 fF: about seven times the two clock gates, little loss to them at bcs cmim} 560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l25 lab=d_p}
C {lab_pin.sym} 600 630 0 0 {name=l26 lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l27 lab=d_n}
C {lab_pin.sym} 1200 630 0 0 {name=l28 lab=out_n}
T {1.8 kohm: clock pair bias at vcm, shunts the load little at bcs rsil} 1760 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1800 600 0 0 {name=R5 w=0.5e-6 l=128.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 1800 630 0 0 {name=l30 lab=vcm}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=R6 w=0.5e-6 l=128.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l31 lab=out_n}
C {lab_pin.sym} 0 930 0 0 {name=l32 lab=vcm}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 120 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 160 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 200 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vbn}
C {ipin.sym} -300 280 0 0 {name=p8 lab=vcm}

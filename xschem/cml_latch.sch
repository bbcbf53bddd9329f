v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 24u L 0.25u: light clock gates for lo_buf, W·L 6 um²} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=track}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.25u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=hold}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=clk_n}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {W 16u L 0.2u: L for matching, W for swing at 5.1 GHz and ss_hot} 1160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=q_n}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=d_p}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=track}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=q_p}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=d_n}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=track}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {W 16u L 0.2u: as the track pair, holds through the clock low} -40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=q_n}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=q_p}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6 l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=q_p}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=q_n}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=hold}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vss}
T {400 ohm: tracks in half a 5.1 GHz period at ss_hot with the drawn wiring, loop gain at ss with bcs passives} 1160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 300 0 0 {name=R1 w=1e-6 l=56.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l25 lab=vdd_lo}
C {lab_pin.sym} 1200 330 0 0 {name=l26 lab=q_p}
C {sg13g2_pr/rsil.sym} 1800 300 0 0 {name=R2 w=1e-6 l=56.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l27 lab=vdd_lo}
C {lab_pin.sym} 1800 330 0 0 {name=l28 lab=q_n}
T {W 54u L 0.3u: 1.35 mA, trimmed with the 400 ohm loads to keep the swing} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.3u w=54u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=vss}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=d_p}
C {ipin.sym} -300 120 0 0 {name=p4 lab=d_n}
C {ipin.sym} -300 160 0 0 {name=p5 lab=clk_p}
C {ipin.sym} -300 200 0 0 {name=p6 lab=clk_n}
C {opin.sym} -300 240 0 0 {name=p7 lab=q_p}
C {opin.sym} -300 280 0 0 {name=p8 lab=q_n}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vbn}

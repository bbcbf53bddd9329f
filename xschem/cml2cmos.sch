v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}
T {14u x 14u: about 300 fF, keeps the 500 ohm source in charge of the gate node} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
T {about 4.9 k: feedback half at the output} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rsil body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=stage1}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=filter}
T {about 4.9 k: feedback half at the gate} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=R2 w=0.5e-6 l=60e-6 model=rsil body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=filter}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=gate}
T {filters the feedback so the square wave current stays off the gate node} 560 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=filter}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
T {4 x 0.5u L 0.13u: self-biased, offset cancels} 760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {4 x 1u: unit cell shared by stages 1 to 3} 960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l13 lab=vdd_lo}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 1020 30 0 0 {name=l15 lab=stage1}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=stage1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 lab=vdd_lo}
C {lab_pin.sym} 1380 0 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1420 30 0 0 {name=l23 lab=stage1}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1N3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=stage1}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M1P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=vdd_lo}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=stage1}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M1N4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=stage1}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M1P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=vdd_lo}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=stage1}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vdd_lo}
T {4 x 0.5u: same unit as stage 1 so the thresholds track} 760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M2N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=stage2}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=stage1}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {4 x 1u: four draws average the L mismatch} 960 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l45 lab=vdd_lo}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=stage1}
C {lab_pin.sym} 1020 330 0 0 {name=l47 lab=stage2}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M2N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=stage2}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=stage1}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=M2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l53 lab=vdd_lo}
C {lab_pin.sym} 1380 300 0 0 {name=l54 lab=stage1}
C {lab_pin.sym} 1420 330 0 0 {name=l55 lab=stage2}
C {lab_pin.sym} 1420 300 0 0 {name=l56 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2N3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=stage2}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=stage1}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M2P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l61 lab=vdd_lo}
C {lab_pin.sym} 180 600 0 0 {name=l62 lab=stage1}
C {lab_pin.sym} 220 630 0 0 {name=l63 lab=stage2}
C {lab_pin.sym} 220 600 0 0 {name=l64 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M2N4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l65 lab=stage2}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=stage1}
C {lab_pin.sym} 420 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M2P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l69 lab=vdd_lo}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=stage1}
C {lab_pin.sym} 620 630 0 0 {name=l71 lab=stage2}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=vdd_lo}
T {4 x 0.5u: gain stage, 2.4 GHz needs four inversions} 760 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M3N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=stage3}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=stage2}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=vss}
T {4 x 1u} 960 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M3P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l77 lab=vdd_lo}
C {lab_pin.sym} 980 600 0 0 {name=l78 lab=stage2}
C {lab_pin.sym} 1020 630 0 0 {name=l79 lab=stage3}
C {lab_pin.sym} 1020 600 0 0 {name=l80 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M3N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=stage3}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=stage2}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M3P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l85 lab=vdd_lo}
C {lab_pin.sym} 1380 600 0 0 {name=l86 lab=stage2}
C {lab_pin.sym} 1420 630 0 0 {name=l87 lab=stage3}
C {lab_pin.sym} 1420 600 0 0 {name=l88 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M3N3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l89 lab=stage3}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=stage2}
C {lab_pin.sym} 20 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M3P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l93 lab=vdd_lo}
C {lab_pin.sym} 180 900 0 0 {name=l94 lab=stage2}
C {lab_pin.sym} 220 930 0 0 {name=l95 lab=stage3}
C {lab_pin.sym} 220 900 0 0 {name=l96 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M3N4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l97 lab=stage3}
C {lab_pin.sym} 380 900 0 0 {name=l98 lab=stage2}
C {lab_pin.sym} 420 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M3P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=vdd_lo}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=stage2}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=stage3}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=vdd_lo}
T {4 x 1u: drives two gate inputs and wire, about 30 fF} 760 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M4N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=out}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=stage3}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=vss}
T {4 x 2u: 45 ps rise at tt} 960 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M4P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l109 lab=vdd_lo}
C {lab_pin.sym} 980 900 0 0 {name=l110 lab=stage3}
C {lab_pin.sym} 1020 930 0 0 {name=l111 lab=out}
C {lab_pin.sym} 1020 900 0 0 {name=l112 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M4N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l113 lab=out}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=stage3}
C {lab_pin.sym} 1220 930 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M4P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l117 lab=vdd_lo}
C {lab_pin.sym} 1380 900 0 0 {name=l118 lab=stage3}
C {lab_pin.sym} 1420 930 0 0 {name=l119 lab=out}
C {lab_pin.sym} 1420 900 0 0 {name=l120 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M4N3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=stage3}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M4P3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l125 lab=vdd_lo}
C {lab_pin.sym} 180 1200 0 0 {name=l126 lab=stage3}
C {lab_pin.sym} 220 1230 0 0 {name=l127 lab=out}
C {lab_pin.sym} 220 1200 0 0 {name=l128 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M4N4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l129 lab=out}
C {lab_pin.sym} 380 1200 0 0 {name=l130 lab=stage3}
C {lab_pin.sym} 420 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M4P4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l133 lab=vdd_lo}
C {lab_pin.sym} 580 1200 0 0 {name=l134 lab=stage3}
C {lab_pin.sym} 620 1230 0 0 {name=l135 lab=out}
C {lab_pin.sym} 620 1200 0 0 {name=l136 lab=vdd_lo}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd_lo}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=a}
C {ipin.sym} -200 120 0 0 {name=p4 lab=b}
C {opin.sym} -200 160 0 0 {name=p5 lab=p}
T {4 x 1u: input a starts the pulse, top of the stack} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNAa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nand}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=stack}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNAb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=nand}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=stack}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNAc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=nand}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=stack}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNAd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=nand}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=stack}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {4 x 1u: input b is already high, bottom of the stack} 760 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNBa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=stack}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNBb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=stack}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNBc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=stack}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNBd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=stack}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {4 x 0.95u: pull-up sets the pulse end, trimmed for the gap} -40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPAa l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd_lo}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=a}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=nand}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPAb l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=vdd_lo}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=a}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=nand}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPAc l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l41 lab=vdd_lo}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=a}
C {lab_pin.sym} 420 330 0 0 {name=l43 lab=nand}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPAd l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l45 lab=vdd_lo}
C {lab_pin.sym} 580 300 0 0 {name=l46 lab=a}
C {lab_pin.sym} 620 330 0 0 {name=l47 lab=nand}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=vdd_lo}
T {4 x 0.95u: b falling ends the pulse} 760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPBa l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=vdd_lo}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=b}
C {lab_pin.sym} 820 330 0 0 {name=l51 lab=nand}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPBb l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l53 lab=vdd_lo}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1020 330 0 0 {name=l55 lab=nand}
C {lab_pin.sym} 1020 300 0 0 {name=l56 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPBc l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=vdd_lo}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=b}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=nand}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPBd l=0.13u w=0.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l61 lab=vdd_lo}
C {lab_pin.sym} 1380 300 0 0 {name=l62 lab=b}
C {lab_pin.sym} 1420 330 0 0 {name=l63 lab=nand}
C {lab_pin.sym} 1420 300 0 0 {name=l64 lab=vdd_lo}
T {4 x 1u: fanout 3} -40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=and}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=nand}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l69 lab=and}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=nand}
C {lab_pin.sym} 220 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l73 lab=and}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=nand}
C {lab_pin.sym} 420 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=and}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=nand}
C {lab_pin.sym} 620 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vss}
T {4 x 1.3u: P/N 1.3 delays the pulse start} 760 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP2a l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=vdd_lo}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=nand}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=and}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP2b l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l85 lab=vdd_lo}
C {lab_pin.sym} 980 600 0 0 {name=l86 lab=nand}
C {lab_pin.sym} 1020 630 0 0 {name=l87 lab=and}
C {lab_pin.sym} 1020 600 0 0 {name=l88 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP2c l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l89 lab=vdd_lo}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=nand}
C {lab_pin.sym} 1220 630 0 0 {name=l91 lab=and}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP2d l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l93 lab=vdd_lo}
C {lab_pin.sym} 1380 600 0 0 {name=l94 lab=nand}
C {lab_pin.sym} 1420 630 0 0 {name=l95 lab=and}
C {lab_pin.sym} 1420 600 0 0 {name=l96 lab=vdd_lo}
T {4 x 2u: fanout 3 into the final stage} -40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=drive}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=and}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MN3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l101 lab=drive}
C {lab_pin.sym} 180 900 0 0 {name=l102 lab=and}
C {lab_pin.sym} 220 930 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MN3c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l105 lab=drive}
C {lab_pin.sym} 380 900 0 0 {name=l106 lab=and}
C {lab_pin.sym} 420 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN3d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l109 lab=drive}
C {lab_pin.sym} 580 900 0 0 {name=l110 lab=and}
C {lab_pin.sym} 620 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l112 lab=vss}
T {4 x 3.5u} 760 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP3a l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l113 lab=vdd_lo}
C {lab_pin.sym} 780 900 0 0 {name=l114 lab=and}
C {lab_pin.sym} 820 930 0 0 {name=l115 lab=drive}
C {lab_pin.sym} 820 900 0 0 {name=l116 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MP3b l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l117 lab=vdd_lo}
C {lab_pin.sym} 980 900 0 0 {name=l118 lab=and}
C {lab_pin.sym} 1020 930 0 0 {name=l119 lab=drive}
C {lab_pin.sym} 1020 900 0 0 {name=l120 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP3c l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l121 lab=vdd_lo}
C {lab_pin.sym} 1180 900 0 0 {name=l122 lab=and}
C {lab_pin.sym} 1220 930 0 0 {name=l123 lab=drive}
C {lab_pin.sym} 1220 900 0 0 {name=l124 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MP3d l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l125 lab=vdd_lo}
C {lab_pin.sym} 1380 900 0 0 {name=l126 lab=and}
C {lab_pin.sym} 1420 930 0 0 {name=l127 lab=drive}
C {lab_pin.sym} 1420 900 0 0 {name=l128 lab=vdd_lo}
T {4 x 5u: two switch gates and wire, about 215 fF} -40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN4a l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=p}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=drive}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MN4b l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l133 lab=p}
C {lab_pin.sym} 180 1200 0 0 {name=l134 lab=drive}
C {lab_pin.sym} 220 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN4c l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l137 lab=p}
C {lab_pin.sym} 380 1200 0 0 {name=l138 lab=drive}
C {lab_pin.sym} 420 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN4d l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l141 lab=p}
C {lab_pin.sym} 580 1200 0 0 {name=l142 lab=drive}
C {lab_pin.sym} 620 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l144 lab=vss}
T {4 x 8u: 50 ps rise at tt} 760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MP4a l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l145 lab=vdd_lo}
C {lab_pin.sym} 780 1200 0 0 {name=l146 lab=drive}
C {lab_pin.sym} 820 1230 0 0 {name=l147 lab=p}
C {lab_pin.sym} 820 1200 0 0 {name=l148 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP4b l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l149 lab=vdd_lo}
C {lab_pin.sym} 980 1200 0 0 {name=l150 lab=drive}
C {lab_pin.sym} 1020 1230 0 0 {name=l151 lab=p}
C {lab_pin.sym} 1020 1200 0 0 {name=l152 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP4c l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l153 lab=vdd_lo}
C {lab_pin.sym} 1180 1200 0 0 {name=l154 lab=drive}
C {lab_pin.sym} 1220 1230 0 0 {name=l155 lab=p}
C {lab_pin.sym} 1220 1200 0 0 {name=l156 lab=vdd_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MP4d l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l157 lab=vdd_lo}
C {lab_pin.sym} 1380 1200 0 0 {name=l158 lab=drive}
C {lab_pin.sym} 1420 1230 0 0 {name=l159 lab=p}
C {lab_pin.sym} 1420 1200 0 0 {name=l160 lab=vdd_lo}
T {pulse wire to two switch gates} -40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l161 lab=p}
C {lab_pin.sym} 0 1530 0 0 {name=l162 lab=vss}

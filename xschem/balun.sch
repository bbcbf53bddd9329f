v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd_rf}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 120 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 160 0 0 {name=p5 lab=rf_out}
T {Centre-tapped tank, Q 10 at 2.44 GHz} 0 200 0 0 0.25 0.25 {}
C {ind.sym} 400 200 0 0 {name=LTP value=26n m=1}
C {lab_pin.sym} 400 170 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 400 230 0 0 {name=l2 lab=tank_p}
T {26 nH a half: 8 kohm differential of loss} 440 130 0 0 0.2 0.2 {}
C {res.sym} 800 200 0 0 {name=RTP value=39.86 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l3 lab=tank_p}
C {lab_pin.sym} 800 230 0 0 {name=l4 lab=vdd_rf}
T {series R for Q 10} 840 130 0 0 0.2 0.2 {}
C {ind.sym} 1200 200 0 0 {name=LTN value=26n m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 1200 230 0 0 {name=l6 lab=tank_n}
C {res.sym} 1600 200 0 0 {name=RTN value=39.86 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l7 lab=tank_n}
C {lab_pin.sym} 1600 230 0 0 {name=l8 lab=vdd_rf}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CT model=cap_cmim w=4.54u l=4.54u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l9 lab=in_p}
C {lab_pin.sym} 2000 230 0 0 {name=l10 lab=in_n}
T {31 fF: with the drains, peaks at 2.45 GHz at ss_hot (cap wcs), 2.55 GHz at tt and 2.65 GHz at ff_cold} 2040 130 0 0 0.2 0.2 {}
T {Lattice balun into 50 ohm} 2400 200 0 0 0.25 0.25 {}
C {ind.sym} 2800 200 0 0 {name=LBP value=18.3n m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l11 lab=in_p}
C {lab_pin.sym} 2800 230 0 0 {name=l12 lab=coil_p}
T {18.3 nH: 278 ohm at 2.42 GHz, 1.55 kohm differential at the drains} 2840 130 0 0 0.2 0.2 {}
C {res.sym} 0 500 0 0 {name=RBP value=28.06 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l13 lab=coil_p}
C {lab_pin.sym} 0 530 0 0 {name=l14 lab=out}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=CBN model=cap_cmim w=12.56u l=12.56u m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l15 lab=in_n}
C {lab_pin.sym} 400 530 0 0 {name=l16 lab=out}
T {0.237 pF: 278 ohm at 2.42 GHz} 440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CBP model=cap_cmim w=12.2u l=12.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l17 lab=in_p}
C {lab_pin.sym} 800 530 0 0 {name=l18 lab=vss}
T {3% under CBN: evens out the drain swings, which the coil loss leaves unequal} 840 430 0 0 0.2 0.2 {}
C {ind.sym} 1200 500 0 0 {name=LBN value=18.3n m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l19 lab=in_n}
C {lab_pin.sym} 1200 530 0 0 {name=l20 lab=coil_n}
T {returns to vdd_rf, so no DC flows} 1240 430 0 0 0.2 0.2 {}
C {res.sym} 1600 500 0 0 {name=RBN value=28.06 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l21 lab=coil_n}
C {lab_pin.sym} 1600 530 0 0 {name=l22 lab=vdd_rf}
T {DC block} 2000 500 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=CDC model=cap_cmim w=57.74u l=57.74u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l23 lab=out}
C {lab_pin.sym} 2400 530 0 0 {name=l24 lab=rf_out}
T {5 pF: keeps DC off the 50 ohm load} 2440 430 0 0 0.2 0.2 {}

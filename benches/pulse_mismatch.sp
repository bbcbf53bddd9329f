pulse generator block mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=1.2 f2lo=4.8e9 amp=0.19 cm=0.94
.param mm_buf=1 mm_signal=1 mm_stage=1 mm_ref=1 mm_gate=1

* Cell copies with an mm_ok switch on every device, written by pulse_mismatch.py
.include pulse_mismatch_cells.spice

* supply and tail bias
vdd vdd_lo 0 {vdd}
ibias vdd_lo vbn 50u
xdiode vbn vbn 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1 mm_ok=0

* stand-in divider outputs through 450 ohm, Q lagging I
vsi_p si_p 0 sin({cm} {amp} {f2lo/2} 0 0 0)
vsi_n si_n 0 sin({cm} {amp} {f2lo/2} 0 0 180)
vsq_p sq_p 0 sin({cm} {amp} {f2lo/2} 0 0 -90)
vsq_n sq_n 0 sin({cm} {amp} {f2lo/2} 0 0 90)
rsi_p si_p i_p 450
rsi_n si_n i_n 450
rsq_p sq_p q_p 450
rsq_n sq_n q_n 450

xdut vdd_lo 0 i_p i_n q_p q_n p0 p90 p180 p270 vbn pulsegen
+ mm_buf={mm_buf} mm_signal={mm_signal} mm_stage={mm_stage} mm_ref={mm_ref} mm_gate={mm_gate}

* two switch gates on every pulse, channel tied through 100 ohm to 0.3 V
vbb bb 0 0.3
xsw_p0_a sd_p0_a p0 sd_p0_a 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1 mm_ok=0
xsw_p0_b sd_p0_b p0 sd_p0_b 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1 mm_ok=0
xsw_p90_a sd_p90_a p90 sd_p90_a 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1 mm_ok=0
xsw_p90_b sd_p90_b p90 sd_p90_b 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1 mm_ok=0
xsw_p180_a sd_p180_a p180 sd_p180_a 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1 mm_ok=0
xsw_p180_b sd_p180_b p180 sd_p180_b 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1 mm_ok=0
xsw_p270_a sd_p270_a p270 sd_p270_a 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1 mm_ok=0
xsw_p270_b sd_p270_b p270 sd_p270_b 0 sg13_lv_nmos w=32u l=0.13u ng=8 m=1 mm_ok=0
rsw_p0_a sd_p0_a bb 100
rsw_p0_b sd_p0_b bb 100
rsw_p90_a sd_p90_a bb 100
rsw_p90_b sd_p90_b bb 100
rsw_p180_a sd_p180_a bb 100
rsw_p180_b sd_p180_b bb 100
rsw_p270_a sd_p270_a bb 100
rsw_p270_b sd_p270_b bb 100

.options method=gear reltol=1e-4
.control
set num_threads=1
save p0 p90 p180 p270
tran 1p 7n 0 1p
set wr_vecnames
set wr_singlescale
wrdata pulse_mismatch.dat p0 p90 p180 p270
.endc
.end

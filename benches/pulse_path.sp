qmod pulse path block testbench
* The divider drives pulsegen, whose pulses drive both switch quads into the
* driver's input. Outside CI: make pulse-path.
.include $ROOT/spice/qdiv.spice
.include $ROOT/spice/pulsegen.spice

.param bbcm=0.3 lopeak=0.1 f2lo=4.8e9
* Replica switch for the threshold and the on-resistance, one switch's size
.param wsw=32u lsw=0.13u ngsw=8
.csparam wl_run={wsw / lsw}

* Supplies: the pulse path on a branch of its own, whose current is read
vdiv vdd_lo 0 {vdd}
vpulse vdd_pulse 0 {vdd}
vrf vdd_rf 0 {vdd}

* 2xLO at f2lo through 50 ohm a side
vlop lo_src_p 0 sin(0 {lopeak} {f2lo} 0 0 0)
vlon lo_src_n 0 sin(0 {lopeak} {f2lo} 0 0 180)
rlop lo_src_p lo2x_p 50
rlon lo_src_n lo2x_n 50

* Baseband held at its common mode through 100 ohm a side
vbb bb_src 0 {bbcm}
rbip bb_src bbi_p 100
rbin bb_src bbi_n 100
rbqp bb_src bbq_p 100
rbqn bb_src bbq_n 100

* Bias, divider, pulse path, quads and the driver with its load
xbias vdd_lo 0 vbn vcm ibias_drv vbp_trim bias
xdiv vdd_lo 0 lo2x_p lo2x_n i_p i_n q_p q_n vbn vcm qdiv
xpulse vdd_pulse 0 i_p i_n q_p q_n p0 p90 p180 p270 vbn pulsegen
xquad_i bbi_p bbi_n p0 p180 sum_p sum_n 0 switch_quad
xquad_q bbq_p bbq_n p270 p90 sum_p sum_n 0 switch_quad
xdriver vdd_rf 0 sum_p sum_n drain_p drain_n ibias_drv driver
xbalun vdd_rf 0 drain_p drain_n rf_out balun
rload rf_out 0 50

* Replica switches on a swept gate: the threshold with the channel at 0.2 V,
* and the on-resistance with the channel at 0.3 V, 10 mV across it
vgate gate_rep 0 0
vthr_d thr_d 0 0.25
vthr_s thr_s 0 0.2
xthr thr_d gate_rep thr_s 0 sg13_lv_nmos w={wsw} l={lsw} ng={ngsw} m=1
von_d on_d 0 0.31
von_s on_s 0 0.3
xon on_d gate_rep on_s 0 sg13_lv_nmos w={wsw} l={lsw} ng={ngsw} m=1

* Kick the master latch out of its symmetric operating point
ikick 0 i_p pulse(0 100u 10p 10p 10p 100p)

* Start the summing node at the baseband level
.ic v(sum_p)={bbcm} v(sum_n)={bbcm}

.options method=trap reltol=1e-4 klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save i_p i_n q_p q_n p0 p90 p180 p270 sum_p sum_n bbi_p bbi_n bbq_p bbq_n i(vpulse)
+ gate_rep i(vthr_s) i(von_s)

* Lock by 5 ns, then at least 17 LO cycles at 4.7 GHz, from t = 0
tran 1p 14n 0 2p
let ipulse = -i(vpulse)
wrdata pulse_path.dat i_p i_n q_p q_n p0 p90 p180 p270 sum_p sum_n bbi_p bbi_n bbq_p bbq_n ipulse

* Replica sweep, current per square
dc vgate 0 1.8 2m
let vg = v(gate_rep)
let ithr = abs(i(vthr_s)) / $&wl_run
let ion = abs(i(von_s))
wrdata replica.dat vg ithr ion
.endc
.end

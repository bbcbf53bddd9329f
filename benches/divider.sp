qmod divider testbench
.include $ROOT/spice/qdiv.spice
.include $ROOT/spice/pulsegen.spice
.include $ROOT/spice/qmod_core.spice
.include $ROOT/spice/qmod.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/driver.spice
.include $ROOT/build/netlist/balun.spice
.include $ROOT/build/netlist/trim_dac.spice

.param bbcm=0.3 lopeak=0.1

* Largest time step. Against 2 ps, a 4 ps step moves the gaps by 0.2 ps at
* most where the pulses are clean and by 0.6 ps where they overlap, at about
* two thirds of the cost. The core's centre spread row takes 2 ps.
.param tmax=4p
.csparam tmax_run={tmax}

* Replica of one switch of switch_quad, on a swept gate, with its channel at
* 0.2 V, for the switches' threshold
.param wsw=32u lsw=0.13u ngsw=8
.csparam wl_run={wsw / lsw}
vgate gate_rep 0 0
vthr_d thr_d 0 0.25
vthr_s thr_s 0 0.2
xthr thr_d gate_rep thr_s 0 sg13_lv_nmos w={wsw} l={lsw} ng={ngsw} m=1

* supplies
vlo vdd_lo 0 {vdd}
vrf vdd_rf 0 {vdd}

* 2xLO at f2lo through 50 ohm a side
vlop lo_src_p 0 sin(0 {lopeak} {f2lo} 0 0 0)
vlon lo_src_n 0 sin(0 {lopeak} {f2lo} 0 0 180)
rlop lo_src_p lo2x_p 50
rlon lo_src_n lo2x_n 50

* baseband held at its common mode through 100 ohm a side
vbb bb_src 0 {bbcm}
rbip bb_src bbi_p 100
rbin bb_src bbi_n 100
rbqp bb_src bbq_p 100
rbqn bb_src bbq_n 100

xdut vdd_lo vdd_rf 0 lo2x_p lo2x_n bbi_p bbi_n bbq_p bbq_n rf_out
+ 0 0 0 0 0 0 0 0 0 0 0 0 qmod
rload rf_out 0 50

* Kick the master latch out of its symmetric operating point
ikick 0 xdut.xcore.i_p pulse(0 100u 10p 10p 10p 100p)

* Hold the summing node at the baseband level in the operating point, where
* every switch is off and the node would float.
.ic v(xdut.sum_p)={bbcm} v(xdut.sum_n)={bbcm}

* KLU solves the extracted core 2.5 times faster, with the same waveforms
.options method=trap reltol=1e-4 klu
.control
set num_threads=1
save v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(xdut.xcore.q_p) v(xdut.xcore.q_n)
+ v(xdut.xcore.p0) v(xdut.xcore.p90) v(xdut.xcore.p180) v(xdut.xcore.p270)
+ v(xdut.sum_p) v(xdut.sum_n) bbi_p bbi_n bbq_p bbq_n gate_rep i(vthr_s)

* Lock by 5 ns, then at least 17 LO cycles at 4.7 GHz, from rest at t = 0
* so that the switch gates' first pulse counts
tran 1p 14n 0 $&tmax_run
let i_p = v(xdut.xcore.i_p)
let i_n = v(xdut.xcore.i_n)
let q_p = v(xdut.xcore.q_p)
let q_n = v(xdut.xcore.q_n)
let p0 = v(xdut.xcore.p0)
let p90 = v(xdut.xcore.p90)
let p180 = v(xdut.xcore.p180)
let p270 = v(xdut.xcore.p270)
let sum_p = v(xdut.sum_p)
let sum_n = v(xdut.sum_n)
set wr_vecnames
set wr_singlescale
wrdata divider.dat i_p i_n q_p q_n p0 p90 p180 p270 sum_p sum_n bbi_p bbi_n bbq_p bbq_n

* Threshold sweep of the replica switch, current per square
dc vgate 0 1.8 2m
let vg = v(gate_rep)
let ithr = abs(i(vthr_s)) / $&wl_run
wrdata replica.dat vg ithr
.endc
.end

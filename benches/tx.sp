qmod tx testbench
.include $ROOT/spice/qdiv.spice
.include $ROOT/spice/pulsegen.spice
.include $ROOT/spice/qmod_core.spice
.include $ROOT/spice/qmod.spice

.param fbb=18.75e6 f2lo=4.8e9 bbcm=0.3 bbpeak=0.1 lopeak=0.1

* supplies
vlo vdd_lo 0 {vdd}
vrf vdd_rf 0 {vdd}

* 2xLO, 400 mVpp differential through 50 ohm a side
vlop lo_src_p 0 sin(0 {lopeak} {f2lo} 0 0 0)
vlon lo_src_n 0 sin(0 {lopeak} {f2lo} 0 0 180)
rlop lo_src_p lo2x_p 50
rlon lo_src_n lo2x_n 50

* baseband, I = cos and Q = sin, 400 mVpp differential about 0.3 V through 100 ohm a side
vbip bi_src_p 0 sin({bbcm} {bbpeak} {fbb} 0 0 90)
vbin bi_src_n 0 sin({bbcm} {bbpeak} {fbb} 0 0 270)
vbqp bq_src_p 0 sin({bbcm} {bbpeak} {fbb} 0 0 0)
vbqn bq_src_n 0 sin({bbcm} {bbpeak} {fbb} 0 0 180)
rbip bi_src_p bbi_p 100
rbin bi_src_n bbi_n 100
rbqp bq_src_p bbq_p 100
rbqn bq_src_n bbq_n 100

* device under test, trim code 0
xdut vdd_lo vdd_rf 0 lo2x_p lo2x_n bbi_p bbi_n bbq_p bbq_n rf_out
+ 0 0 0 0 0 0 0 0 0 0 0 0 qmod
rload rf_out 0 50

* Kick the master latch out of its symmetric operating point, which a
* noiseless transient can hold. A current kick leaves the coupling
* capacitors of the later stages at their operating point, where a .ic on
* the latch nodes would charge them.
ikick 0 xdut.xcore.i_p pulse(0 100u 10p 10p 10p 100p)

* Start the summing node at the baseband common mode. Every switch is off in
* the operating point, so the node floats on leakage, and the step at the
* first pulse would settle through the driver's gate bias.
.ic v(xdut.sum_p)={bbcm} v(xdut.sum_n)={bbcm}

* KLU solves the extracted core 2.5 times faster, with the same waveforms
.options method=trap reltol=1e-4 klu
.control
set num_threads=1
save v(rf_out) v(vdd_lo) v(vdd_rf) i(vlo) i(vrf)
+ v(xdut.drain_p) v(xdut.drain_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n)

* Settle 10 ns, then record one baseband period (53.333 ns) and one step more
tran 1p 63.34n 10n 4p
set wr_vecnames
set wr_singlescale
wrdata tx.dat v(rf_out) v(vdd_lo) i(vlo) v(vdd_rf) i(vrf)
+ v(xdut.drain_p) v(xdut.drain_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n)
.endc
.end

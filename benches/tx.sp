qmod tx testbench
.include $ROOT/spice/qdiv.spice
.include $ROOT/spice/pulsegen.spice
.include $ROOT/spice/qmod_core.spice
.include $ROOT/spice/qmod.spice

.param fbb=18.75e6 f2lo=4.8e9 bbcm=0.3 bbpeak=0.1 lopeak=0.1

* Run selection: the two-tone run has tone=1, the parameter run stair=1,
* and the trim run trim=1. The trim row sets trimrun=1, and the long
* mismatch record twotone=0, which runs the model alone.
.param tone=1 stair=0 trim=0 twotone=1 trimrun=0
.csparam twotone_run={twotone}
.csparam trimrun_run={trimrun}

* Staircase of the parameter run: the common mode until t1, then I up, Q up,
* Q down and I down, eight LO periods each, so that a slow drift reaches I
* and Q alike. A DC level of sqrt(3)/2 of the tone's peak gives the same
* third-order compression as the tone.
.param tsettle=8n tcommon={12 / f2lo} tlevel={16 / f2lo} tedge=20p
.param dcstep={stair * bbpeak * sqrt(3) / 2}
.param t1={tsettle + tcommon} t2={t1 + tlevel} t3={t2 + tlevel} t4={t3 + tlevel} t5={t4 + tlevel}

* supplies
vlo vdd_lo 0 {vdd}
vrf vdd_rf 0 {vdd}

* 2xLO, 400 mVpp differential through 50 ohm a side
vlop lo_src_p 0 sin(0 {lopeak} {f2lo} 0 0 0)
vlon lo_src_n 0 sin(0 {lopeak} {f2lo} 0 0 180)
rlop lo_src_p lo2x_p 50
rlon lo_src_n lo2x_n 50

* baseband, I = cos and Q = sin, 400 mVpp differential about 0.3 V through
* 100 ohm a side, each source in series with its staircase
vbip bi_tone_p 0 sin({bbcm} {tone * bbpeak} {fbb} 0 0 90)
vbin bi_tone_n 0 sin({bbcm} {tone * bbpeak} {fbb} 0 0 270)
vbqp bq_tone_p 0 sin({bbcm} {tone * bbpeak} {fbb} 0 0 0)
vbqn bq_tone_n 0 sin({bbcm} {tone * bbpeak} {fbb} 0 0 180)
vsip bi_src_p bi_tone_p pwl(0 0 {t1} 0 {t1 + tedge} {dcstep} {t2} {dcstep} {t2 + tedge} 0
+ {t4} 0 {t4 + tedge} {-dcstep})
vsin bi_src_n bi_tone_n pwl(0 0 {t1} 0 {t1 + tedge} {-dcstep} {t2} {-dcstep} {t2 + tedge} 0
+ {t4} 0 {t4 + tedge} {dcstep})
vsqp bq_src_p bq_tone_p pwl(0 0 {t2} 0 {t2 + tedge} {dcstep} {t3} {dcstep} {t3 + tedge} {-dcstep}
+ {t4} {-dcstep} {t4 + tedge} 0)
vsqn bq_src_n bq_tone_n pwl(0 0 {t2} 0 {t2 + tedge} {-dcstep} {t3} {-dcstep} {t3 + tedge} {dcstep}
+ {t4} {dcstep} {t4 + tedge} 0)
rbip bi_src_p bbi_p 100
rbin bi_src_n bbi_n 100
rbqp bq_src_p bbq_p 100
rbqn bq_src_n bbq_n 100

* trim magnitude bits, code 0 but in the trim run, sign bits low
vtrim trim 0 {trim * vdd}

* device under test
xdut vdd_lo vdd_rf 0 lo2x_p lo2x_n bbi_p bbi_n bbq_p bbq_n rf_out
+ 0 trim trim trim trim trim 0 trim trim trim trim trim qmod
rload rf_out 0 50

* Drive the summing node differentially for the driver's transfer. Both
* sources carry no current outside the AC analysis.
iac_p 0 xdut.sum_p dc 0 ac 1m
iac_n xdut.sum_n 0 dc 0 ac 1m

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
set wr_vecnames
set wr_singlescale
save v(rf_out) v(vdd_lo) v(vdd_rf) i(vlo) i(vrf)
+ v(xdut.drain_p) v(xdut.drain_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n)
+ v(xdut.xdriver.gate_p) v(xdut.xdriver.gate_n)
+ v(xdut.sum_p) v(xdut.sum_n)
+ v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(xdut.xcore.q_p) v(xdut.xcore.q_n)
+ v(xdut.xcore.p0) v(xdut.xcore.p90) v(xdut.xcore.p180) v(xdut.xcore.p270)

* Parameter run: the staircase with the tone off, from 6 ns to one step
* past its last level
alterparam tone=0
alterparam stair=1
reset
tran 1p 23.837n 6n 4p
wrdata stair.dat v(xdut.sum_p) v(xdut.sum_n) v(rf_out)
+ v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(xdut.xcore.q_p) v(xdut.xcore.q_n)
+ v(xdut.xcore.p0) v(xdut.xcore.p90) v(xdut.xcore.p180) v(xdut.xcore.p270)

* Driver and balun from the summing node to rf_out, at the operating point
ac lin 51 2.3e9 2.55e9
let h = v(rf_out) / (v(xdut.sum_p) - v(xdut.sum_n))
let h_re = real(h)
let h_im = imag(h)
wrdata driver.dat h_re h_im

* Trim run: both DACs at full scale from the start, the baseband at its
* common mode, to the end of the staircase's common level. The operating
* point holds the divider at its symmetric state with every switch half on,
* so the DACs' offsets are read from the LO at the summing node instead.
if trimrun_run = 1
  alterparam stair=0
  alterparam trim=1
  reset
  tran 1p 10.504n 6n 4p
  wrdata trim.dat v(xdut.sum_p) v(xdut.sum_n)
end

* Two-tone run: settle 10 ns, then record one baseband period (53.333 ns)
* and one step more
if twotone_run = 1
  alterparam tone=1
  alterparam stair=0
  alterparam trim=0
  reset
  tran 1p 63.34n 10n 4p
  wrdata tx.dat v(rf_out) v(vdd_lo) i(vlo) v(vdd_rf) i(vrf)
+ v(xdut.drain_p) v(xdut.drain_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n)
+ v(xdut.xdriver.gate_p) v(xdut.xdriver.gate_n)
end
.endc
.end

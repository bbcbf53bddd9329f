qmod bias start-up
.include $ROOT/spice/qdiv.spice
.include $ROOT/spice/pulsegen.spice

* Supplies
.param vstart = {tramp > 0 ? 0 : vdd}
.param tedge = {max(tramp, 1e-12)}
.param tstop = {tedge + 3e-6}
.csparam tramp_run = {tramp}
.csparam tedge_run = {tedge}
.csparam tstop_run = {tstop}
vlo vdd_lo 0 dc {vdd} pwl(0 {vstart} {tedge} {vdd})
vrf vdd_rf 0 dc {vdd} pwl(0 {vstart} {tedge} {vdd})

* Reference and its users
xbias vdd_lo 0 vbn vcm ibias_drv vbp_trim bias
vdrv ibias_drv ibias_in 0
xdriver vdd_rf 0 in_p in_n vdd_rf vdd_rf ibias_in driver
rsum_p in_p sum_cm 300
rsum_n in_n sum_cm 300
vsum sum_cm 0 0.3
xtrim vdd_lo 0 0 0 0 0 0 0 0 0 0 0 0 0 bb_cm bb_cm bb_cm bb_cm vbp_trim trim_dac
vbb bb_cm 0 0.3

* Probe one trim unit on vbp_trim
vtrim_unit bb_cm trim_unit 0
xtrim_unit trim_unit vbp_trim vdd_lo vdd_lo sg13_lv_pmos w=1.15u l=2u

* Divider and pulse path on vbn and vcm, LO off
* The divider's own supply branch measures the tail currents that vbn sets.
* The pulse path stays off it, because its inverters draw shoot-through
* current at the operating point, where the divider sits at its symmetric
* state.
vdiv vdd_lo vdd_div 0
xdiv vdd_div 0 lo2x_p lo2x_n i_p i_n q_p q_n vbn vcm qdiv
xpulse vdd_lo 0 i_p i_n q_p q_n p0 p90 p180 p270 vbn pulsegen
rlop lo2x_p 0 50
rlon lo2x_n 0 50

* Working-state kick
* The working op injects 10 nA into the reference, so the zero-current state is no solution there. It moves the reference by 0.04% and is removed before the transient.
ikick vdd_lo xbias.vn dc 0

* Start the reference in its zero-current state
* A ramp of 0 begins at full supply with no current in the reference, so only the start-up branch can leave that state.
.ic v(xbias.vn)=0 v(xbias.nr)=0 v(xbias.vp)={vstart}

.options method=gear reltol=1e-4
.save v(xbias.nr) v(vcm) i(vdrv) i(vtrim_unit) i(vdiv)

.control
set num_threads=1

* Force the working state
alter ikick dc = 1e-8
op
set work_ref = $&v(xbias.nr)
set work_vcm = $&v(vcm)
set work_drv = $&i(vdrv)
set work_div = $&i(vdiv)
set work_trim = $&i(vtrim_unit)
echo working point: ref $work_ref V, vcm $work_vcm V, ibias_drv $work_drv A, divider $work_div A, trim unit $work_trim A
alter ikick dc = 0

* Ramp the supplies
let tmax = tstop_run / 4000
tran $&tmax $&tstop_run 0 $&tmax

* Write ratios to the working values
let ramp_end = 0 * time + tedge_run
if tramp_run = 0
  let ramp_end = 0 * time
end
let r_ref = v(xbias.nr) / $work_ref
let r_vcm = v(vcm) / $work_vcm
let r_drv = i(vdrv) / $work_drv
let r_div = i(vdiv) / $work_div
let r_trim = i(vtrim_unit) / $work_trim
set wr_singlescale
set wr_vecnames
wrdata startup.dat ramp_end r_ref r_drv r_div r_trim r_vcm
.endc
.end

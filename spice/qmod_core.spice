* qmod_core: divider, pulse generator and switch quads

.subckt qmod_core vdd_lo vss lo2x_p lo2x_n bbi_p bbi_n bbq_p bbq_n sum_p sum_n vbn vcm
xdiv vdd_lo vss lo2x_p lo2x_n i_p i_n q_p q_n vbn vcm qdiv
xpulse vdd_lo vss i_p i_n q_p q_n p0 p90 p180 p270 vbn pulsegen

* I quad straight, Q quad crossed, so LO plus baseband is the wanted sideband
xquad_i bbi_p bbi_n p0 p180 sum_p sum_n vss switch_quad
xquad_q bbq_p bbq_n p270 p90 sum_p sum_n vss switch_quad
.ends qmod_core

* Pulse generator

.subckt pulsegen vdd_lo vss i_p i_n q_p q_n p0 p90 p180 p270

* convert the divider phases
Xconv_i vdd_lo vss i_p phase_i cml2cmos
Xconv_ib vdd_lo vss i_n phase_ib cml2cmos
Xconv_q vdd_lo vss q_p phase_q cml2cmos
Xconv_qb vdd_lo vss q_n phase_qb cml2cmos

* gate the quarter pulses, input a starts each pulse
Xgate_0 vdd_lo vss phase_i phase_qb p0 pulse_and
Xgate_90 vdd_lo vss phase_q phase_i p90 pulse_and
Xgate_180 vdd_lo vss phase_ib phase_q p180 pulse_and
Xgate_270 vdd_lo vss phase_qb phase_ib p270 pulse_and

.ends

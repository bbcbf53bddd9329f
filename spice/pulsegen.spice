* Pulse generator

.subckt pulsegen vdd_lo vss i_p i_n q_p q_n p0 p90 p180 p270 vbn

* buffer the divider phases
xbuf_i vdd_lo vss i_p i_n buf_i buf_ib vbn cml_buf
xbuf_q vdd_lo vss q_p q_n buf_q buf_qb vbn cml_buf

* bias both halves of every signal inverter
xref vdd_lo vss vbn bias_n bias_p trip_ref

* Convert the phases to CMOS. The converter inverts, so each phase is taken
* from the opposite buffer output.
xconv_i vdd_lo vss buf_ib bias_n bias_p decision_i phase_i cml2cmos
xconv_ib vdd_lo vss buf_i bias_n bias_p decision_ib phase_ib cml2cmos
xconv_q vdd_lo vss buf_qb bias_n bias_p decision_q phase_q cml2cmos
xconv_qb vdd_lo vss buf_q bias_n bias_p decision_qb phase_qb cml2cmos

* switch each complementary pair together
xtie_i vdd_lo vss decision_i decision_ib cross_couple_weak
xtie_q vdd_lo vss decision_q decision_qb cross_couple_weak
xtie_phase_i vdd_lo vss phase_i phase_ib cross_couple
xtie_phase_q vdd_lo vss phase_q phase_qb cross_couple

* gate the quarter pulses, input a starts each pulse
xgate_0 vdd_lo vss phase_i phase_qb p0 pulse_and
xgate_90 vdd_lo vss phase_q phase_i p90 pulse_and
xgate_180 vdd_lo vss phase_ib phase_q p180 pulse_and
xgate_270 vdd_lo vss phase_qb phase_ib p270 pulse_and

.ends pulsegen

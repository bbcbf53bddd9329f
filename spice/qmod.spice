* qmod: quadrature modulator top level

.subckt qmod vdd_lo vdd_rf vss lo2x_p lo2x_n bbi_p bbi_n bbq_p bbq_n rf_out
+ trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
xbias vdd_lo vss vbn vcm ibias_drv vbp_trim bias
xcore vdd_lo vss lo2x_p lo2x_n bbi_p bbi_n bbq_p bbq_n sum_p sum_n vbn vcm qmod_core
xdriver vdd_rf vss sum_p sum_n drain_p drain_n ibias_drv driver
xbalun vdd_rf vss drain_p drain_n rf_out balun
xtrim vdd_lo vss trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 bbi_p bbi_n bbq_p bbq_n vbp_trim trim_dac
.ends qmod

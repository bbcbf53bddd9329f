* Quadrature divider by two

.subckt qdiv vdd_lo vss lo2x_p lo2x_n i_p i_n q_p q_n vbn vcm

* Buffer the 2xLO onto both clock pairs
xbuf vdd_lo vss lo2x_p lo2x_n clk_p clk_n vbn vcm lo_buf

* Track lo2x_p high into i, fed inverted by the slave
xmaster vdd_lo vss q_n q_p clk_p clk_n i_p i_n vbn cml_latch

* Track lo2x_n high into q
xslave vdd_lo vss i_p i_n clk_n clk_p q_p q_n vbn cml_latch

.ends qdiv

qmod datasheet
==============

qmod is a 2.4 GHz direct-conversion quadrature modulator for the radio of a
body-worn patch monitor, in IHP SG13G2 on sg13_lv devices at 1.2 V. It
upconverts a differential I/Q baseband to the 2.400 to 2.4835 GHz band with
a 25% duty-cycle passive voltage-mode mixer and delivers about -5.5 dBm into
50 ohm at the typical corner. Its image rejection is 33 dBc or more,
untrimmed, at every corner, and its LO leakage is -45 dBc or lower before
trim. A 6-bit offset trim on each baseband path lets a later calibration
remove LO leakage.

A 2xLO at 4.7 to 5.1 GHz is divided by two into four 50% phases. CMOS gates
turn them into four non-overlapping 25% pulses, which drive two NMOS switch
quads. The quads connect the I and Q baseband, one quarter of the LO period
at a time, to one shared differential summing node. A cascode driver, an LC
tank and a lumped balun deliver the result into 50 ohm. Because only one
quad conducts at a time, I and Q sum without loading each other, and no
baseband buffer is needed.

::

   lo2x_p/n ─► lo_buf ─► cml_latch M ─► cml_latch S ─┐      i_p/n, q_p/n
                             ▲ (inverted)             │ ──► 2 × cml_buf ─► 4 × cml2cmos ─► 4 × pulse_and ─► p0 p90 p180 p270
                             └────────────────────────┘
   bbi_p/n ─► switch_quad I (p0, p180, straight) ─┐
                                                   ├─► sum_p/n ─► driver ─► balun ─► rf_out (50 ohm)
   bbq_p/n ─► switch_quad Q (p90, p270, crossed) ─┘
   trim_i, trim_q ─► trim_dac ─► bb pins        bias ─► vbn, vcm, ibias_drv, vbp_trim

The divider, the pulse generator and both switch quads form the drawn core
``qmod_core`` (108.8 by 288.3 um). The driver, the tank and balun, the bias
cell and the trim DAC are schematics. The tank and balun inductors are
models with Q = 10 at 2.44 GHz, because the kit has no inductor model.

.. image:: qmod_core_layout.png
   :width: 35%

Ports
-----

============================  =========  =================================================================
Port                          Direction  Description
============================  =========  =================================================================
vdd_lo                        supply     1.2 V (1.08 to 1.32 V) for the divider, pulse path, bias and trim
vdd_rf                        supply     1.2 V for the driver, returned through the tank and balun
vss                           supply     ground
lo2x_p, lo2x_n                input      2xLO, 4.7 to 5.1 GHz, 400 mVpp differential, AC-coupled on chip
bbi_p, bbi_n                  input      I baseband, 0.3 V common mode, 400 mVpp differential
bbq_p, bbq_n                  input      Q baseband, as I
rf_out                        output     2.4 GHz into 50 ohm, DC-blocked on chip
trim_i5 .. trim_i0            input      I offset trim, sign-magnitude (bit 5 is the sign), static CMOS
trim_q5 .. trim_q0            input      Q offset trim, as I
============================  =========  =================================================================

With I = cos and Q = sin, the wanted sideband is the upper one (LO plus
baseband). Trim code 0 turns every trim source off. One trim LSB is 3.2 uA
into one baseband pin at tt, and the full scale of either DAC alone makes
-30 dBc or more of LO leakage at ss_hot.

Conditions
----------

Every figure below is taken at trim code 0 with these conditions:

=========================  ==========================================================================
Condition                  Value
=========================  ==========================================================================
Corners                    tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) with wcs
                           passives, ff_cold (1.32 V, -20 C) with bcs passives
2xLO                       4.8 GHz sine, 400 mVpp differential, through 50 ohm a side
Baseband                   18.75 MHz, I = cos and Q = sin, 400 mVpp differential about 0.3 V,
                           through 100 ohm a side
Load                       50 ohm at rf_out
Spectrum                   rectangular DFT over one baseband period (53.33 ns) after 10 ns of settling
Mismatch                   eight fixed-seed samples at tt (seeds 1 to 8)
=========================  ==========================================================================

Performance
-----------

{{performance}}

.. image:: corners.png
   :width: 70%

.. image:: spectrum_tt.png
   :width: 70%

The model carries a 2 MHz tone across the band. Its image rejection at tt
varies little with the channel, because the pulse timing errors are a few
hundred femtoseconds and the quads' errors do not depend on the LO:

.. image:: band_irr.png
   :width: 70%

The noise of a clocked circuit needs a periodic noise analysis, which
ngspice lacks, and its devices are silent in a transient run. No noise
figure is given here. An estimate would come from a ``.noise`` run at the
operating point and would have to say so.

Error budget
------------

The model splits image rejection and LO leakage into the shares of the four
blocks by turning one block's errors on at a time, each block's errors read
from the parameter run of the same session:

* divider: the divider's crossing errors, as they reach the pulse edges
* pulse generator: the pulse edges' errors that the divider does not explain
* switch: what the measured edges do not explain of each path's gain at the
  summing node, and the offsets at the baseband pins that make the LO
  leakage there
* driver: each path's factor from the summing node to rf_out, the tank's
  slope across the two sidebands, and the LO that reaches rf_out other than
  through the summing node

{{budget}}

Mismatch record
---------------

{{mismatch}}

Using it
--------

You need the tools that the README lists. These make targets run the
figures of this sheet:

==================  ========================================================================
Command             What it does
==================  ========================================================================
``make check``      every row of the tables above, through ``signoff run`` of each configuration
``make mismatch``   the 100-sample record from the model (about 7 CPU hours)
``make plots``      the plots of this sheet from the tx runs of the last ``signoff run``
``make layout-png`` the picture of the drawn core
==================  ========================================================================

Open items
----------

{{open}}

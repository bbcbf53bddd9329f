qmod datasheet
==============

qmod is a 2.4 GHz direct-conversion quadrature modulator for the radio of a
body-worn patch monitor, in IHP SG13G2 on sg13_lv devices at 1.2 V. It
upconverts a differential I/Q baseband to the 2.400 to 2.4835 GHz band with
a 25% duty-cycle passive voltage-mode mixer and delivers about -5.5 dBm into
50 ohm at the typical corner (the row table of this sheet is from the CI
run of 098e7aa and its plots and budget from that of d9bf810, with the core
extracted, or from the model where it says so). Without mismatch its image
rejection is 33 dBc or more, untrimmed, and its LO leakage -47.6 dBc or
lower before trim, at every corner. Over mismatch it does not meet the
specification yet. At tt one of the eight sign-off samples and 20 of the
model's 100 fall below 33 dBc of image rejection, and one of the model's 100
leaks -27.1 dBc (the mismatch record below). At ss_cold and ss_hot the pulses at the switch gates are
lost or overlap in nearly every sample, 15 of 16 samples miss the SSB
margin of 20 dB and every one misses image rejection (the core's pulse rows
of that CI run and ``make slow-mismatch`` on the same circuit, extracted
core). A 6-bit offset trim on
each baseband path lets a later calibration remove LO leakage.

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
Mismatch                   fixed-seed samples 1 to 8 at tt, and at ss_cold and ss_hot for the rows
                           that say so
=========================  ==========================================================================

Performance
-----------

The table gives every row of the sign-off at every corner, from the CI run
of 098e7aa (``signoff run`` of each configuration, which ``make check``
makes). The rows marked sweep come from ``make slow-mismatch`` on the same
circuit, outside CI, where an SSB margin of -100 dB marks a wanted sideband
under -30 dBm, and the row marked record from the mismatch record below. The plots and the error budget below come from the earlier CI run of
d9bf810, on the same circuit but for the driver's pull-up, which is now
rsil in place of rppd. In the view column, extracted means the core simulated from its
Magic extraction with the driver, balun, bias cell and trim DAC from their
schematics, schematic means the start-up testbench, which holds the bias
cell, the divider and the pulse path from their schematics, and model means the model built
from the parameter run of the same ngspice session on the extracted core.
The divider rows take the worst of 4.7, 4.9 and 5.1 GHz, and the start-up
row the worst of the three supply ramps. A row marked no stands in
``signoff/pending`` with its reason.

===================================  =============================================  ================  ================  =======================  =======  ===========  ===================
Row                                  Limit                                          tt                ss_cold           ss_hot                   ff_cold  Met          View
===================================  =============================================  ================  ================  =======================  =======  ===========  ===================
function_typical (SSB margin)        at least 20 dB at tt                           50.74                                                                 yes          extracted
function (SSB margin)                at least 20 dB                                 50.74             36.98             41.38                    41.85    yes          extracted
image_rejection                      at least 33 dBc                                65.51             37.68             45.22                    71.82    yes          extracted
image_rejection_mismatch             at least 33 dBc, 8 samples                     29.97 to 48.51                                                        no           extracted
image_rejection_stretch              at least 40 dBc, 8 samples (stretch)           29.97 to 48.51                                                        stretch, no  extracted
lo_leakage                           at most -30 dBc                                -55.50            -47.63            -48.96                   -55.10   yes          extracted
lo_leakage_mismatch                  at most -30 dBc, 8 samples                     -54.50 to -45.87                                                      yes          extracted
counter_im3                          at most -45 dBc at tt                          -50.74                                                                yes          extracted
output_power                         at least -6 dBm                                -5.50             -8.24             -8.56                    -2.98    no           extracted
supply_power                         at most 17 mW at tt                            19.56                                                                 no           extracted
divider_order                        1 at 4.7, 4.9, 5.1 GHz                         1                 1                 1                        1        yes          extracted
bias_startup                         at most 1000 ns                                37.7              52.8              56.3                     23.9     yes          schematic
model_agreement                      at most 2 dB                                   0.93              0.12              1.10                     0.53     yes          model and extracted
model_agreement_mismatch             at most 2 dB, 8 samples                        0.03 to 0.62                                                          yes          model and extracted
pulse_gap                            at least 0 ps (own row)                        8.14              -47.72            -144.27                  3.35     no           extracted
switch_gap                           at least 0 ps (own row)                        10.92             -31.20            -33.05, none at 5.1 GHz  2.12     no           extracted
switch_gate_max_v                    at most 1.5 V (own row)                        1.27              1.17              1.15                     1.38     yes          extracted
driver_vds_max                       at most 1.5 V (own row)                        1.20              1.08              1.08                     1.32     yes          extracted
model_band_irr                       at least 33 dBc at tt (own row)                65.41                                                                 yes          model
trim_full_scale                      at least -30 dBc at ss_hot (own row)                                               -29.51                            yes          model
pulse_centre_spread                  at most 0.35 ps (qmod_core)                    0.196             1.503             2.366                    0.108    no           extracted
divider_order, ss with bcs passives  1 at ss_bcs_cold (qmod_crossed)                1 (ss_bcs_cold)                                                       yes          extracted
pulse_swing_slow_mismatch            at least 0.9 of vdd_lo, 8 samples (qmod_core)                    0 to 1.10         0 to 0.48                         no           extracted
pulse_order_slow_mismatch            1, 8 samples (qmod_core)                                         1 in 2 of 8       1 in 0 of 8                       no           extracted
pulse_gap_slow_mismatch              at least 0 ps, 8 samples (qmod_core)                             -350.01 to -3.18  -358.85 to -102.59                no           extracted
function_slow_mismatch               at least 20 dB, 8 samples (sweep)                                -100 to 25.69     -100 to 16.67                     no           extracted
image_rejection_slow_mismatch        at least 33 dBc, 8 samples (sweep)                               -0.46 to 25.69    -0.56 to 16.67                    no           extracted
lo_leakage_slow_mismatch             at most -30 dBc, 8 samples (sweep)                               -41.89 to 48.21   -30.38 to 13.53                   no           extracted
model_lo_leakage_long                at most -30 dBc, 100 samples (record)          -65.5 to -27.1                                                        no           model
===================================  =============================================  ================  ================  =======================  =======  ===========  ===================

At ss_hot and 5.1 GHz the pulses are no longer four clean quarters, and
they never cross the switch threshold apart, so switch_gap prints no value
there. driver_vds_max is the largest drain-source or gate-terminal voltage
of a driver device, set by the cascode's gate at vdd_rf against the bulk,
while the drains peak at 1.69, 1.41, 1.39 and 2.04 V at tt, ss_cold,
ss_hot and ff_cold.

The plots below were made by ``make plots`` from the tx runs of the same CI
run. The spectrum and the corners are the transistors' two-tone runs, and
the band is the model's.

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

The table gives image rejection (IRR) and LO leakage (LO) in dBc at the tx
conditions, at tt and as the worst and the median of the eight samples
(CI run of d9bf810, extracted core). A share marked none is below the
model's numerical floor.

=========================  ======  =========  ==========  =====  ========  =========
Errors on                  IRR tt  IRR worst  IRR median  LO tt  LO worst  LO median
=========================  ======  =========  ==========  =====  ========  =========
All errors (model)         66.4    29.9       38.5        -55.3  -45.7     -52.3
Divider alone              69.4    36.5       52.0        none   none      none
Pulse generator alone      57.0    32.4       35.0        none   none      none
Switch alone               62.4    36.8       43.1        -57.0  -53.0     -57.3
Driver alone               73.6    38.9       47.4        -66.8  -50.4     -54.4
Transistors, two-tone run  65.5    29.9       38.4        -55.5  -45.8     -52.2
=========================  ======  =========  ==========  =====  ========  =========

The pulse generator is the largest share of image rejection. At tt its
edges are off their quarters by 0.31 ps at most and alone give 57.0 dBc,
while over the samples its largest edge error is 2.0 to 5.1 ps, which alone
gives 32.4 dBc at worst. The divider's crossings are off by 0.28 to 1.4 ps
over the samples. The switch share is what the edges do not explain of each
path's gain at the summing node, -2.4 to 1.9% in gain and -0.56 to 0.91
degrees. The driver share is the difference in I and Q gain between the
summing node and rf_out, up to 2.2% over the samples, which the driver's
and tank's mismatch makes. Timing errors alone make no LO leakage, because
at the baseband's common mode both pins of each quad are at the same
level. LO leakage comes from the quads' offsets and from the LO that
reaches rf_out around the summing node, which is the larger share over the
samples.

Mismatch record
---------------

The record runs the tx testbench's parameter run at tt for 100 fixed-seed
mismatch samples (seeds 1 to 100, whose first eight are the sign-off's) and
reads image rejection and LO leakage from the model built from each
(``make mismatch`` on 57f607c, whose circuit and testbench are those of
d9bf810, extracted core, 310 CPU minutes). The model agrees with the
transistors within 0.6 dB over the eight samples that both ran.

==============================  =======  ===============  ======  =======  ==================
Figure (dBc)                    worst    10th percentile  median  best     outside the limit
==============================  =======  ===============  ======  =======  ==================
Image rejection                 12.2     31.6             38.4    59.3     20 of 100 (< 33)
Image rejection over the band   11.8     31.0             37.8    59.0     24 of 100 (< 33)
LO leakage                      -27.1                     -50.4   -65.5    1 of 100 (> -30)
==============================  =======  ===============  ======  =======  ==================

The samples below 33 dBc of image rejection at 4.8 GHz are 51 (12.2), 81
(27.1), 72 (27.3), 92 (28.3), 55 (28.8), 25 (28.8), 31 (29.1), 35 (29.4), 7
(29.9), 89, 69, 29, 62, 44, 39, 79, 90, 19, 32 and 15 (31.6 to 33.0).
Sample 51 is the worst in both figures: its pulse edges are off their
quarters by up to 59 ps and its quads' gains differ by 52%, so one pulse is
nearly lost. Its LO leakage, -27.1 dBc, is the only one above -30 dBc. No
sample of the record was run through the two-tone run, so these are the
model's figures. With 80% of samples above 33 dBc, all eight samples of
the sign-off pass in about 17% of seed sets, and the image-rejection
mismatch row stays open.

Using it
--------

You need the tools that the README lists. These make targets run the
figures of this sheet:

======================  =====================================================================================
Command                 What it does
======================  =====================================================================================
``make check``          every row of the tables above, through ``signoff run`` of each configuration
``make mismatch``       the 100-sample record from the model (about 5 CPU hours)
``make slow-mismatch``  the whole-circuit rows over eight samples at ss_cold and ss_hot (about 2.5 CPU hours)
``make plots``          the plots of this sheet from the tx runs of the last ``signoff run``
``make layout-png``     the picture of the drawn core
======================  =====================================================================================

Open items
----------

These rows and items are open, each with its reason and its recorded
attempts in ``signoff/pending`` and ``doc/design_notes.rst``:

* image rejection over mismatch (one sample of eight at 29.97 dBc, 20 of the
  model's 100 below 33 dBc), from the converters' edge mismatch
* LO leakage over the model's 100 samples (-27.1 dBc in sample 51)
* every pulse row and whole-circuit row over mismatch at ss_cold and
  ss_hot, where the pulses are lost or overlap in nearly every sample
* output power at ss_cold and ss_hot (-8.24 and -8.56 dBm against -6 dBm)
* supply power at tt (19.56 mW against 17 mW)
* the pulse gap and the gap at the switch threshold at ss_cold and ss_hot,
  where the pulses overlap
* the pulse centre spread of the drawn core at ss
* the planted faults on the model's band row and on the core's layout, which
  their rows cannot judge yet
* the start-up LO-leakage calibration, which comes later

``signoff run --release`` cannot pass while these stand, and no row carries
an out-of-reach record.

Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each
finding below was worked as a concrete failing case, fixed in the plan, and
given a test or run that covers it. After the first transistor-level cut, the
revised plan was reviewed again in the same way (DR-13 to DR-19), and after
the model a third time (DR-20 to DR-24). Severity is
S (serious: a limit or the function fails) or M (minor: margin or a budget is
lost). Where the covering part is not built yet, the row says pending, and the
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Id
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - DR-1
     - A CML-to-CMOS stage made of an NMOS pair and a PMOS mirror cannot pull
       below its tail node (about 0.67 V at ff_cold, above an inverter
       threshold of 0.66 V), and a 1% mirror error moves a phase by about 5
       degrees.
     - S
     - Each phase is AC-coupled into an inverter held at its own threshold by
       an rsil feedback resistor, then a second inverter (``cml2cmos``). This
       fix failed on the transistors and was replaced (DR-13).
     - Divider bench prints the narrowest pulse and the smallest gap
       (``pulse_gap_min_ps``, must not be negative) at 4.7, 4.9 and 5.1 GHz at
       every corner. The image-rejection mismatch row.
   * - DR-2
     - A lattice balun with one inductor to vss and one in series to the load
       draws about 78 mA from the tank and puts 0.85 V DC on the 50 ohm load.
     - S
     - Every inductor of tank and balun returns to vdd_rf, and a series cmim
       at rf_out blocks DC.
     - ``supply_power`` at tt, and ``rf_out_dc_mv`` printed by the tx bench.
   * - DR-3
     - A Hanning-windowed FFT leaks -6 dB of the wanted tone into the LO bin
       next to it, and ``.four`` interpolates onto too coarse a grid.
     - S
     - A rectangular DFT over exactly one baseband period (53.333 ns),
       resampled onto 65536 points (``tools/spectrum.py``).
     - ``tests/test_spectrum.py``: a -40 dBc tone one bin from a 0 dBc tone
       reads -40 +/- 0.1 dB in both orders; missing and garbled records fail.
   * - DR-4
     - The constant-gm reference loses 2.6 dB of driver gm at ss_hot, and the
       driver input and slower settling cost 1.3 dB more, leaving about -8 dBm.
     - S
     - The output chain is planned at ss_hot: a balun input of about 550 ohm
       differential, a 2 pF coupling capacitor and 5 mA in the driver.
     - ``output_power`` at every corner.
   * - DR-5
     - An order check over zero cycles passes a dead divider, a symmetric
       operating point can hold a healthy divider metastable, and a dead
       output makes the SSB margin compare noise bins.
     - S
     - ``order_ok`` needs 16 cycles after a fixed lock time with periods of
       2/f2lo within 2% and a swing floor. Every deck holding the divider
       kicks the master latch with a 100 uA, 100 ps current pulse into i_p,
       which leaves the coupling capacitors downstream at their operating
       point. ``ssb_margin_db`` reads -100 below -30 dBm of wanted tone.
     - ``divider_order`` at every corner and frequency,
       ``tests/test_phases.py`` (flat outputs, late start and low swing read
       0), and the planted fault ``slave_not_inverted`` in
       ``signoff/qmod_crossed.toml``, run at ss_bcs_cold.
   * - DR-6
     - A start-up row passes a reference stuck at zero current, and a
       start-up branch that acts only on a supply edge leaves every other
       bench's operating point in the zero state.
     - S
     - ``settle_ns`` is taken against a working value from an operating point
       forced into the working state, a reference that never starts prints
       no value, the start-up branch conducts whenever the reference carries
       no current, and a ramp of 0 starts from the operating point.
     - ``bias_startup`` at ramps of 0, 10 ns and 100 us at every corner,
       ``tests/test_settle.py``, and the planted fault ``no_startup_branch``
       in ``signoff/qmod.toml``.
   * - DR-7
     - 0.25 degrees of clock-pair error needs 1.7 mV of offset per device, so
       W·L of 5 um² and L of 0.25 um. Each buffer side then drives about
       140 fF, which a 1.2 mA input buffer cannot do with a gain of 2.
     - S
     - ``lo_buf`` is budgeted at 2.5 mA, the clock-pair term at 0.3 degrees,
       and every coupling capacitor at five times its gate-side load.
     - ``divider_order`` at 5.1 GHz at ss_hot, and the image-rejection
       mismatch row.
   * - DR-8
     - The kit draws W and L once per device, so a stage at L = 0.13 um has
       1.5% drive mismatch however wide it is, and the worst of eight samples
       falls to 33.1 to 33.6 dBc.
     - S
     - Every stage before the final buffer uses L of 0.2 to 0.25 um or four
       or more separate instances.
     - ``image_rejection_mismatch`` (eight samples). The longer recorded
       mismatch run is pending.
   * - DR-9
     - With a 3 mA input buffer, 1.06 pF of pulse load and a current-based
       output-power fix, supply power reaches 17.2 to 22.1 mW.
     - S
     - Output power is bought with load impedance, the input buffer is held
       at 2.5 mA and the driver at 5 mA (15.9 mW planned).
     - ``supply_power`` at tt.
   * - DR-10
     - At ss_cold with a baseband pin at 0.4 V the switches keep only about
       80 mV of overdrive, so on-resistance and its mismatch rise about four
       times and counter-IM3 reaches about -53 dBc.
     - M
     - The switches are sized at ss_cold with a pin at 0.4 V, and counter-IM3
       is budgeted from switches and driver together (-50 dBc).
     - ``counter_im3`` at tt, ``output_power`` and ``image_rejection`` at
       ss_cold.
   * - DR-11
     - The trim LSB follows the reference current, which is about 0.72 of
       nominal at ss_hot, so a 2 uA LSB covers only -33 dBc of leakage.
     - M
     - One LSB is 2.8 uA at tt. The tx testbench's trim run at ss_hot
       (``signoff sim``, read by the model from the extracted core) found
       2.8 uA 0.6 dB short, and the LSB is now 3.2 uA at tt.
     - The project's row ``trim_full_scale``: the tx testbench's trim run at
       ss_hot, where the weaker DAC alone at full scale must make -30 dBc or
       more of LO leakage.
   * - DR-12
     - A fault aimed at a tx or model row at every corner adds four
       whole-circuit runs to CI.
     - M
     - Faults aim at short benches, and the one that must move a model figure
       aims at a model row held at tt. The tx settling time is chosen by
       measurement.
     - The CI time recorded at each landing (``doc/design_notes.rst``).
   * - R2-1
     - A model whose parameters are read from the same whole-circuit run it is
       compared with cannot fail: a pulse path modelled at half its real
       phase gain books the missing phase as switch error, and the total
       image still matches. Adding the node readings as they stand counts
       upstream errors twice.
     - S
     - The model's switch and driver parameters come from separate short
       block runs in the same session, keeping the mismatch draw (for
       example DC on I alone, then Q alone), with upstream errors subtracted.
       The compared run's summing node and rf_out are never used as inputs.
     - Pending, with the model bench.

   * - DR-13
     - The self-biased converter of DR-1 failed on the first cut. At 1.08 V
       its inverter ran at about 1 uA/um with no gain at 2.4 GHz, so no pulse
       reached the switches at ss_cold and ss_hot. At tt the feedback held the
       output's mean at the gate's bias, which turned each threshold offset
       into a duty-cycle error (edge sigma 7.1 ps), and image rejection read
       -0.8 to 40.7 dBc over eight samples.
     - S
     - A ``cml_buf`` after each latch raises the swing to 0.6 Vpp a side, and
       each phase is AC-coupled into an inverter biased through rsil from a
       replica inverter (``trip_ref``), which the signal inverter's output
       does not move.
     - ``function`` and ``pulse_gap`` at every corner,
       ``image_rejection_mismatch``, and the block mismatch run of the edges
       at the switch gates (``benches/pulse_mismatch.sp``), recorded in
       ``doc/design_notes.rst``.
   * - DR-14
     - Planned at ss_hot, 0.81 V peak across 1 kohm in parallel with
       4.5 kohm gives -4.0 dBm at the drains, and the tank (0.87 dB) and the
       Q = 10 lattice (1.0 dB) leave -5.86 dBm, or -6.1 to -6.5 dBm with wcs
       cmim.
     - S
     - The chain is planned backwards from the load at ss_hot with wcs cmim
       and the coil loss: about 1.26 mA peak a side at the drains (20 mS from
       65 mV at each gate).
     - ``output_power`` at every corner, and the stage-by-stage gain budget
       (summing node, driver gate, drains, rf_out) in ``doc/design_notes.rst``.
   * - DR-15
     - A 3 mA driver on the constant-gm bias cannot meet output power and
       counter-IM3 together. Sized for ss_hot, it runs at gm/Id of about 15
       at tt and gives -44.7 to -46.3 dBc of counter-IM3. At ff_cold the
       drains peak near 2.1 V, so the cascode sees up to 1.6 V against the
       kit's 1.5 V.
     - S
     - 2.1 mA a side at tt (at least 1.6 mA at ss_hot), supply re-budgeted to
       15.6 mW, and a reference share whose gm does not follow rsil held in
       reserve.
     - ``counter_im3``, ``output_power``, and the project's own row
       ``driver_vds_max`` (largest drain-source or gate-terminal voltage of
       a driver device over the two-tone window, at most 1.5 V at every
       corner, with the drains' peak printed beside it).
   * - DR-16
     - One Q pulse buffer at half width moves the p90 edge, and a model that
       reads that edge from its short runs predicts the same image rejection
       as the two-tone run, so the agreement row can never catch the fault.
     - S
     - The model's own image rejection across the band at tt
       (``model_band_irr_db``, at least 33 dBc) is a row of the project's
       own, and the planted fault aims at it.
     - The row ``model_band_irr`` and the planted fault
       ``q_pulse_half_width`` in ``signoff/qmod.toml``. The fault is pending:
       in this design the slip leaves 33.3 dBc on the extracted transistors
       and in the model (a tx run at tt, recorded in the design notes under
       Model), so the row cannot catch it.
   * - DR-17
     - 0.25 degrees of converter error at 5 mV/ps needs devices of about 14 um
       and 28 um at L = 0.26 um (165 fF), which a 0.4 mA buffer drives with
       only 0.16 Vpp at ss_hot.
     - S
     - The buffer and latch offsets move I and Ib oppositely and cancel in
       the I/Q phase to first order, so their share goes to the converter:
       0.5 degrees (about 5 um and 10 um at 0.13 um, 45 fF), a 0.7 mA
       ``cml_buf``, and 0.2 degrees for the converter's later stages. The
       random total is 0.78 degrees.
     - ``image_rejection_mismatch`` and the block mismatch run.
   * - DR-18
     - A sample with 45 dBc image rejection and -45 dBc LO leakage puts a 1.1%
       leakage vector on each DC reading, so a model fed raw DC phasors reads
       37 to over 60 dBc on a correct circuit.
     - S
     - The common-mode run's phasors are subtracted from each DC reading.
     - ``tests/test_model.py`` (a leakage vector of 1% of the wanted
       sideband leaves the model's image rejection within 0.02 dB), and
       ``model_agreement_mismatch``.
   * - DR-19
     - Separate model sessions, fault reruns and divider runs bring CI to 235
       to 300 CPU minutes, past 2 hours on a machine of 2 cores.
     - M
     - The tx session carries the model's parameter run, so the two-tone run
       is simulated once per corner and sample, the rows of the model alone
       run without the two-tone run, and the crossed corners run once
       outside CI.
     - The CI time recorded at each landing (``doc/design_notes.rst``).
   * - DR-20
     - A coupled switch gate that starts from rest (power-up, a late LO, or
       t = 0 of a testbench) is lifted to vsw + k·A by its first pulse,
       before the rsil restores its average. At ff_cold with vsw = 0.65 V,
       k = 0.8 and A = 1.32 V that is 1.71 V across a 2.24 nm oxide for
       about 2.6 ns.
     - S
     - vsw comes from a replica of the switch threshold, about 0.45 V at
       ff_cold, so that vsw + k·A stays at or under 1.5 V there.
     - ``switch_gate_max_v``, read from t = 0 on the divider testbench at
       every corner and frequency. The row is in place on the second cut's
       directly driven gates; the coupled gates were built and drawn but not
       landed (see Pulse path, third cut, in ``doc/design_notes.rst``), so
       the fix is pending.
   * - DR-21
     - A switched-capacitor reference clocked from the pulses does not
       settle at ss. A 2 µm tap on a pulse is above threshold for about
       45 ps at ss_hot, so a 90 fF capacitor keeps about 60% of its charge
       and R = 1/(f·C) grows 4.4 times, and the driver's gm falls about
       13 dB at ss alone. The start-up testbench, run with the LO off, does
       not see it.
     - S
     - ``gm_ref`` is clocked at f_LO/4 from a CML divide-by-4 on the
       divider's I output (``ref_p``, ``ref_n``, with an equal dummy load on
       Q), through its own converter and non-overlap gate, and the start-up
       testbench adds a late LO.
     - Pending until ``gm_ref`` is built: a block run of the driver's gm at
       every corner, the start-up testbench with the LO started late, and
       ``output_power`` at every corner.
   * - DR-22
     - The converter pair's offset was taken for one device. 8 µm by
       0.2 µm gives 3.1 mV a device but 4.4 mV for the pair, which over
       4 mV/ps is 0.94° an edge against 0.5°, and all eight mismatch samples
       pass in about 78 of 100 seed sets instead of 98. The first inverter,
       switching on the pair's slow output, adds 0.4 to 0.7°.
     - S
     - About 5.8 µm² a device and at least 10 mV/ps of slew into the first
       inverter.
     - The block mismatch run of the rising edges (``make pulse-mismatch``)
       and ``image_rejection_mismatch``. Pending: the plan's converter was
       built twice (5.8 um2 a device) and made no pulse at ss either time,
       with 3.0 to 3.1 degrees of rising-edge spread at tt (``make
       pulse-mismatch``).
   * - DR-23
     - The clocked reference and the coupled gates start far from their
       working points. At the operating point the switched capacitor is
       open, so ``gm_ref`` sits on its bleed and the driver's gates start
       about 0.2 V low, which takes about 30 ns to settle within 0.05 dB.
       20 to 50 ns more settling in 36 two-tone runs would take CI to 190 to
       255 CPU minutes.
     - S
     - Every slow bias node starts at its working point, from the deck's
       start values or from a short run in the same ngspice session, and the
       tx settling rule is measured again.
     - The settling comparison in ``doc/design_notes.rst`` and the CI time
       recorded at each landing. Pending: with coupled gates the tx
       testbench moved counter-IM3 by 2.3 dB between 10 and 20 ns of
       settling, because the vsw line settles with about 6 ns (schematic,
       tt).
   * - DR-24
     - A coupled switch can conduct longer than a quarter. A switch held
       above its threshold for 99.5 ps of a 98 ps quarter at ss_cold, and
       with the channel at 0.2 V the threshold is 0.1 V lower, so at
       12 mV/ps each end of the on-time moves about 8 ps and neighbouring
       switches overlap by about 17 ps, tying an I pin to a Q pin.
     - M
     - The gap at the switch threshold, with the channel at 0.2 V, is a row
       of its own and must not be negative.
     - ``switch_gap`` on the divider testbench at every corner and
       frequency, in place on the second cut's directly driven gates.
   * - DR-25
     - Mismatch ran at tt only. At ss the converters' duty spread loses or
       overlaps most samples' pulses.
     - S
     - Pending. One of four pulse paths held, on the schematic only.
     - Pulse rows of ``qmod_core.toml`` at ss over eight samples,
       ``make slow-mismatch``.

The reviewers also checked and found no fault in the stretch row of 40 dBc,
which all eight samples reach in about 28% of seed sets on the plan's numbers
and which gates nothing.

The second review checked and found no fault in the phasing and sideband, the
tone plan, the replica bias (an error that the replica shares with all four
converters moves all four edges together), the pulse gap under common duty
shifts (it widens, except at fs, which the crossed corners cover), the budget
arithmetic, LO feedthrough through matched switches (about -60 dBc), the trim
reach (-29.9 dBc at ss_hot), and the planted divider fault.

Design notes
============

Each design failure met while the blocks were built is kept here with its
cause and fix. Figures are from the schematic, simulated with plain ngspice in
block testbenches unless a run of ``signoff sim`` is named.

Divider
-------

Low swing and gain in the first sizing
   With 500 ohm latch loads, 10 um track and cross pairs and a 220 ohm
   lo_buf load, the latch swing was 0.21 V and the gain from the 2xLO pins
   to the clock gates 0.86. The cross pair's loop gain was about 1.5, and the
   coupling capacitors had been sized without the Miller capacitance of the
   input pair. The pairs are now 16 um, the lo_buf load 350 ohm, and the
   input coupling 1014 fF, which is 5.1 times the gate side with Miller.

Slow latch at ss_hot and 5.1 GHz
   With 550 to 600 ohm latch loads the latch missed edges there (period
   error 33%), because rsil is 35% higher at ss_hot and the output time
   constant exceeded half the period. Loads of 350 to 400 ohm lost the
   regeneration instead, and the swing fell to 20 mV. The loads are 450 ohm,
   a narrow optimum.

Latch mismatch over budget (open)
   Eight mismatch samples at tt and 4.9 GHz give 0.78 degrees RMS of
   quadrature error, against 0.34 degrees for the divider's share, and four
   samples at ss_hot and 5.1 GHz give 1.87 degrees RMS. Turning on one group
   of devices at a time gives 0.16 degrees for the clock pairs, 0.40 for
   the track pairs and 0.48 for the cross pairs: the pairs at L = 0.13 um
   carry it. Longer or wider pairs stop the division at ss_hot and 5.1 GHz
   at 0.8 mA, so the fix needs more latch current or lighter loads on the
   divider outputs.

lo_buf gain below 2 (open)
   At 2.5 mA the gain from gate to drain is 1.67, limited by about 230 fF on
   the drain node, so the clock slope is 1.36 times the raw 2xLO slope
   instead of twice.

Tails above their planned current (open)
   The tails use 8 and 10 um fingers against the 2 um finger of the vbn
   diode, and sit at 0.14 to 0.2 V, so they carry 28.5 to 29.3 uA per um
   instead of 25. At tt lo_buf takes 2.93 mA instead of 2.5 and each latch
   0.91 mA instead of 0.8 (0.8 mW more). The extra current is kept for now,
   because it is what lets the divider keep 0.12 V of swing at ss_hot and
   5.1 GHz.

Operating point of the divider bench at ss_cold
   The divider testbench failed its operating point at ss_cold at every
   frequency ("timestep too small" after gmin and source stepping), so
   divider_order gave no value there, and the planted inversion fault could
   catch nothing. Every switch is off in the operating
   point and the summing node floats. The bench now holds that node at the
   baseband level with ``.ic``, as the tx bench does, and the divider runs
   in order at 4.7, 4.9 and 5.1 GHz at ss_cold (``signoff sim`` of the
   divider bench at ss_cold).

Pulse generator and switches
----------------------------

Feedback resistor loading the self-biased inverter
   One 8 kohm rsil as the feedback resistor of cml2cmos loaded the inverter
   with its own capacitance, and the gain fell below 1 at 2.4 GHz. Its
   width mismatch would also have moved the edge by several ps. The
   resistor is now two 5 kohm halves with a 300 fF cmim at the midpoint.

Two inverters cannot square the CML phase
   A self-biased inverter at L = 0.13 um has a gain of 1.3 to 2 at 2.4 GHz,
   so two inverters left 170 ps edges on a 0.28 Vpp phase and the NAND
   swallowed the pulses. cml2cmos now has the self-biased inverter and three
   more.

Feedback around three inverters
   A DC feedback loop around three inverters worked at tt and relaxed as an
   RC oscillator at ss_cold. It was dropped.

Pulse path at L = 0.2 um
   With L = 0.2 um and fanout 4 to 5 the stage delays were 40 to 70 ps and
   the pulse width jumped between 0 and 264 ps on small sizing changes. The
   path uses L = 0.13 um with four separate instances at fanout 3, and the
   gap is set by the NAND pull-up and the inverter's P/N ratio.

No pulses at ss_cold (open)
   At 1.08 V and -20 C the NMOS and PMOS thresholds add up to about the
   supply. The self-biased inverter then runs at about 1 uA per um with a
   gain below 0.2 at 2.4 GHz, and cml2cmos gives no output. The gate chain
   alone also swallows pulses at ss_cold, because its PMOS edges are too
   slow. A converter whose inverter current is set by a bias (for example a
   PMOS gate biased apart from the NMOS gate) or a CML preamplifier is
   needed.

Pulses overlapping at ff_cold (open)
   At ff_cold the gap between one pulse's fall and the next pulse's rise is
   -1.96 ps at 4.7 GHz and -0.41 ps at 4.9 GHz in the divider bench
   (``signoff run``, schematic), so two
   quads conduct together for a moment. The gap is set by the NAND pull-up
   and the inverter's P/N ratio, which give 15 ps at tt and too little at the
   fast corner.

Slow settling of the pulse widths (open)
   In the divider bench at tt and 4.9 GHz (``signoff sim``, schematic) the
   narrowest pulse is 8 ps at 7 ns,
   37 ps at 9 ns and 64 ps at 11 ns, against 89 ps in a block run that had
   settled. The converters' self-bias still moves after 10 ns, so the divider
   bench times the pulses over its last eight LO periods.

Pulse path mismatch over budget (open)
   Eight samples at tt give a rising-edge sigma of 7.1 ps (6.2 degrees) in
   cml2cmos and 1.4 ps in pulse_and, against 0.17 ps and 0.46 ps. The
   transistors of the converter give 6.0 ps of it. In the whole circuit the
   eight mismatch samples at tt read -0.8 to 40.7 dBc of image rejection and
   -20.5 to -49.1 dBc of LO leakage (``signoff run``, schematic).

Summing node heavier than planned
   The two quads' junctions and wire come to 0.205 pF a side, about 0.4 pF
   with the driver input, against 0.25 pF planned. The settling time
   constant is 75 ps at ss_cold with a pin at 0.4 V and 48 ps at tt, so the
   node settles through only 1.4 and 2.2 time constants in a quarter period.

Bias
----

Start-up bench blind to a missing start-up branch
   With the pull-down removed, the reference still started in the bench,
   because ngspice's operating point and the supply edge coupled it out of
   the zero state. The ramp of 0 now holds the reference at zero current
   with ``.ic`` during the initial operating point, so only the start-up
   branch can leave that state. Without the branch, that run prints no value
   at tt, ss_cold and ff_cold, and 2995 ns at ss_hot, where leakage starts
   the reference late.

Trim current tracking the reference poorly
   The NMOS that feeds vbp_trim at 0.45 um by 1 um fell 39% at ss_cold
   against 24% for the reference, through the narrow-width effect. It is now
   1 um by 2.7 um, and the LSB moves with the reference: 2.78 uA at tt,
   2.03 uA at ss_hot and 3.98 uA at ff_cold.

Driver
------

Mirror diode on an internal net
   The driver's diode was drawn on a net other than the ibias port, so the
   driver drew no current. The diode now sits on ``ibias``.

Drain trough at ss_cold
   With a lattice reactance of 195 ohm the drain trough reached 0.58 V at
   ss_cold. The lattice was lowered to 187 ohm, which gives a trough of
   0.605 V and -4.4 dBm at ss_hot.

Tank and balun
--------------

Tank centred at tt
   Centred at 2.44 GHz at tt, the tank resonated at 2.34 GHz at ss_hot (wcs
   capacitors) and lost 0.2 dB where output power is planned. The tank
   capacitor was cut to 90 fF, so it peaks at 2.54 GHz at tt and 2.42 GHz at
   ss_hot.

Trim DAC
--------

Stacked NMOS switches starved at ss_cold
   With NMOS bit and sign switches in the current path, full scale fell to
   44.5 uA of 66 uA at ss_cold with a pin at 0.4 V. A wider sign switch leaked
   0.56 nA into the pin through its gate at ff_cold, and PMOS bit switches at
   the supply cost 4% of the LSB. Each unit is now switched at its gate
   (an NMOS pass to vbp_trim or a PMOS to vdd_lo), and the sign is steered by
   bulk-at-source PMOS devices, which act as cascodes.

Whole circuit
-------------

Driver current drifting through the tx window
   The first tx runs at tt settled 10 ns and then read one baseband period.
   A copy of the same deck settled 20 ns. The two disagreed by far more than
   0.2 dB (schematic, tt):

   ================  ===========  ===========
   figure            settle 10 ns settle 20 ns
   ================  ===========  ===========
   ssb_margin_db     29.04        32.66
   irr_db            35.03        38.18
   lo_leakage_dbc    -29.33       -33.49
   cim3_dbc          -41.11       -38.83
   pout_dbm          -6.72        -7.03
   supply_mw         19.16        18.73
   ================  ===========  ===========

   The driver's supply current fell from 7.4 mA to 5.4 mA across the window.
   In the operating point every pulse is low, so every switch is off and the
   summing node floats on leakage at 0.216 V. The first pulses pull it to the
   baseband common mode, and that step reaches the driver gates through the
   2 pF coupling capacitors and decays through the 8 kohm gate bias (16 ns).
   The decaying gain modulates the wanted tone, which spreads into the image
   and LO bins. The testbench now starts the summing node at 0.3 V with
   ``.ic``. With that change (schematic, tt):

   ================  ===========  ===========
   figure            settle 10 ns settle 20 ns
   ================  ===========  ===========
   ssb_margin_db     45.94        46.50
   irr_db            53.44        60.27
   lo_leakage_dbc    -47.99       -47.56
   cim3_dbc          -45.94       -46.50
   pout_dbm          -7.69        -7.65
   supply_mw         17.98        18.01
   ================  ===========  ===========

   A third copy settled 40 ns (schematic, tt):

   ================  ===========  ===========
   figure            settle 20 ns settle 40 ns
   ================  ===========  ===========
   ssb_margin_db     46.50        45.42
   irr_db            60.27        67.26
   lo_leakage_dbc    -47.56       -55.03
   cim3_dbc          -46.50       -45.42
   pout_dbm          -7.65        -7.62
   supply_mw         18.01        18.04
   ================  ===========  ===========

   Output power and supply power hold within 0.03 dB, but the small tones
   still move by 1 to 7 dB, so the rule that doubling the settling time moves
   no figure by more than 0.2 dB is not met (open). Both supply currents
   still creep by 0.1% (vdd_lo) and 0.8% (vdd_rf) across the 40 ns window,
   so a slow bias mode remains, most likely vcm, a high-impedance node loaded
   by the divider's coupling capacitors, which the running clock pairs
   disturb. The testbench keeps 20 ns until that mode is found, because each
   doubling adds 20 to 40 CPU minutes to every whole-circuit run. At 40 ns
   counter-IM3 reads 1.1 dB closer to its limit than at 20 ns.

Run times
---------

One whole-circuit tx run (73 ns at steps of 1 ps or less) took 15 CPU
minutes alone and 22 minutes with nine runs on eight cores, against the 5
minutes planned. The circuit has 394 transistors, 288 of them separate
instances in the pulse path. ``.ci/run`` on a fresh clone took 43.6 minutes
on eight cores (280 CPU minutes): 33 minutes for the specification rows, of
which the twelve tx runs are two rounds, and 10.5 minutes for the two planted
faults.

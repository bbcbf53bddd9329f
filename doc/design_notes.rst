Design notes
============

Each design failure met while the blocks were built is kept here with its
cause and fix. Figures are from the schematic, simulated with plain ngspice in
block testbenches unless a run of ``signoff sim`` is named. The sections up to
Crossed corners were written before the core was drawn, and Drawn core gives
the figures of the extracted core.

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

Latch mismatch over budget (first cut)
   Eight mismatch samples at tt and 4.9 GHz give 0.78 degrees RMS of
   quadrature error, against 0.34 degrees for the divider's share, and four
   samples at ss_hot and 5.1 GHz give 1.87 degrees RMS. Turning on one group
   of devices at a time gives 0.16 degrees for the clock pairs, 0.40 for
   the track pairs and 0.48 for the cross pairs: the pairs at L = 0.13 um
   carry it. Longer or wider pairs stop the division at ss_hot and 5.1 GHz
   at 0.8 mA, so the fix needs more latch current or lighter loads on the
   divider outputs.

lo_buf gain below 2 (first cut)
   At 2.5 mA the gain from gate to drain is 1.67, limited by about 230 fF on
   the drain node, so the clock slope is 1.36 times the raw 2xLO slope
   instead of twice.

Tails above their planned current (first cut)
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

Divider, second cut
-------------------

The track and cross pairs are now 16 um at L = 0.2 um, the clock pairs
24 um at 0.25 um, and each latch runs at 1.23 mA. The divider was run in a
block testbench of ``qdiv`` on the real bias cell, each output pair loaded
by a stand-in for one ``cml_buf`` (two 10 um pairs, a 0.7 mA tail, 800 ohm
loads), started by a current kick, and judged by the project's order check
(gear, 1 ps, schematic). Its differential swing (Vpp) at 4.7 and 5.1 GHz:

============  ============  ============  ============
corner        4.7 GHz       5.1 GHz       common mode
============  ============  ============  ============
tt            0.834         0.810         0.93 V
ss_cold       0.555         0.532         0.89 V
ss_hot        0.562         0.459         0.84 V
ff_cold       0.994         0.977         1.01 V
============  ============  ============  ============

At tt lo_buf takes 2.07 mA and the two latches 2.46 mA.

Tails below their planned density
   With 2 um fingers at about 0.17 V of drain, the tails carried 20 uA/um
   against 25 uA/um in the diode, from the drain voltage and narrow-width
   effects. The tails use wide fingers and are sized by the current
   measured at tt.

Single-finger devices
   One 32 um PMOS finger carried 35 uA where a 16 um finger carried 48 uA
   in the same mirror. Wide devices are drawn with several fingers.

Clock bias shunting lo_buf
   Through its coupling capacitor, a 400 ohm clock-bias resistor sat in
   parallel with lo_buf's 350 ohm load, and the clock swing fell by about
   20%. At ss with bcs passives and -20 C the divider's symmetric state then
   became stable. The clock bias is 900 ohm with 750 fF of coupling and
   24 um clock pairs.

Divider stopped at ss with bcs passives
   At 1.08 V and -20 C with ss devices and bcs passives the latches sat at
   their symmetric point with 16 mV of ripple at 4.7 and 5.1 GHz, in the
   whole circuit and in a block testbench alike. The output common mode
   (0.90 V) and the clock at the gates (0.175 V peak differential) were the
   same as at ss_cold, where the divider runs. The latch load is 25% lower
   there (327 against 433 ohm) while the tail carries only 31% more (1.11
   against 0.85 mA, with the tail and clock pairs below saturation), so the
   cross pair's gm times the load falls from 1.11 to 1.00 at the symmetric
   point. With no LO the latches do not oscillate at all there, against
   2.40 GHz at ss_hot and 3.09 GHz at tt, so a held state leaks away and
   only a clock that steers the tail fully can divide. With a 20% larger
   2xLO (0.20 V peak on the clock gates) the old divider runs at 4.7 GHz.
   The clock coupling is not the cause: its high-pass corner is about
   360 MHz there, and the loss into the clock gates is 0.82 against 0.86 at
   ss_cold.

   lo_buf now gives a stronger clock, and the latch a little more loop gain
   at the same swing. The lo_buf load is 490 ohm, the clock bias 1.8 kohm,
   the clock coupling 1014 fF and the gate bias 800 ohm, and the latch loads
   are 470 ohm on a 46 um tail. The table gives the peak swing a side of the
   divider outputs for each state tried, from a block testbench of ``qdiv``
   on the bias cell with two ``cml_buf`` loads (gear, 1 ps, schematic, outside
   the repository).

   ==============================================  ====================  ================
   state                                           ss_bcs_cold, 4.7 GHz  ss_hot, 5.1 GHz
   ==============================================  ====================  ================
   second cut                                      no division           0.112
   latch loads 540 ohm, tail 40 um                 0.126                 0.071
   latch loads 495 ohm, tail 44 um                 0.117                 0.100
   cross pairs 24 um                               0.134                 period 39% off
   cross pairs 20 um                               0.125                 0.090
   track and cross pairs 20 um                     0.127                 0.098
   clock pairs 32 um                               no division           0.122
   clock pairs 16 um                               no division           0.083
   lo_buf load 420 ohm alone                       no division           0.112
   clock bias 1.8 kohm alone                       no division           0.112
   gate bias 800 ohm alone                         no division           0.113
   clock coupling 1014 fF alone                    no division           0.113
   the last three together                         0.105                 0.115
   the same with a 490 ohm lo_buf load             0.116                 0.115
   the same, hold clock 28 um, track clock 20 um   0.138                 0.081
   490 ohm lo_buf load and the last three, latch   0.125                 0.112
   loads 470 ohm, tail 46 um (kept)
   ==============================================  ====================  ================

   Wider cross pairs or heavier loads slow the latch at ss_hot, where it
   stops following 5.1 GHz or loses swing. Wider clock pairs load lo_buf,
   and narrower ones need more swing to steer and starve the tail. The kept
   state divides at ss_bcs_cold down to a 2xLO of 0.09 V peak a side and
   stops at 0.08 V. In the whole circuit it divides at every locked corner
   and every crossing at 4.7 to 5.1 GHz, and the divider current at tt fell
   from 4.44 to 4.32 mA (operating point). Swing rose by 3 to 8% at every
   corner and the common mode fell by 3 to 5 mV. The clock bias now settles
   with about 1.8 ns (1.8 kohm and 1 pF), and the quadrature error of the
   divider testbench at tt rises from 0.002 to 0.01 to 0.036 degrees, a
   start-up residue that falls to 0.006 degrees in the third 3 ns window.
   The crossing is kept as the row divider_order of
   ``signoff/qmod_crossed.toml``, which CI runs.

Pulse generator, first cut
--------------------------

The first cut's pulse path (a self-biased inverter and three more inverters
in ``cml2cmos``, a skewed NAND and buffer in ``pulse_and``) was replaced in
the second cut. Its failures are kept here.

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

No pulses at ss_cold
   At 1.08 V and -20 C the NMOS and PMOS thresholds add up to about the
   supply. The self-biased inverter then runs at about 1 uA per um with a
   gain below 0.2 at 2.4 GHz, and cml2cmos gives no output. The gate chain
   alone also swallows pulses at ss_cold, because its PMOS edges are too
   slow. A converter whose inverter current is set by a bias (for example a
   PMOS gate biased apart from the NMOS gate) or a CML preamplifier is
   needed.

Pulses overlapping at ff_cold
   At ff_cold the gap between one pulse's fall and the next pulse's rise is
   -1.96 ps at 4.7 GHz and -0.41 ps at 4.9 GHz in the divider bench
   (``signoff run``, schematic), so two
   quads conduct together for a moment. The gap is set by the NAND pull-up
   and the inverter's P/N ratio, which give 15 ps at tt and too little at the
   fast corner.

Slow settling of the pulse widths
   In the divider bench at tt and 4.9 GHz (``signoff sim``, schematic) the
   narrowest pulse is 8 ps at 7 ns,
   37 ps at 9 ns and 64 ps at 11 ns, against 89 ps in a block run that had
   settled. The converters' self-bias still moves after 10 ns, so the divider
   bench times the pulses over its last eight LO periods.

Pulse path mismatch over budget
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

Pulse generator, second cut
---------------------------

The second cut buffers each divider pair with a ``cml_buf`` and converts each
phase with its own ``cml2cmos``. The first three designs were tried in a block
testbench of ``pulsegen`` with its switch-gate loads (two 32 um switches and
20 fF a pulse), driven by a stand-in for the divider: a sine at f2lo/2 through
450 ohm a side, at the swing and common mode that the new divider gave at each
corner (0.19 V peak a side about 0.94 V at tt, 0.12 to 0.145 V about 0.83 V at
1.08 V), with gear at a 1 ps step (schematic).

Attempt 1: replica-biased inverter
   Each phase was AC-coupled into a 5 um and 10 um inverter biased through
   rsil from a replica inverter with its input tied to its output, as planned.
   It gave pulses at tt, ff_cold, tt with either passive corner, ff with wcs
   passives hot and fs cold, with widths within 1.8 ps of each other. At 1.08
   V with ss models the replica carried 2.4 uA (22 uA at tt), because Vthn
   plus the magnitude of Vthp is close to the supply, so the signal inverter
   rectified the small swing, its output centre moved 60 mV, and the phase
   duty reached 59 to 70%. ss_hot and ss with bcs passives gave no pulses, and
   ss_cold only at 4.7 and 4.8 GHz with the larger source. The buffer gave
   0.27 to 0.48 Vpp a side against the 0.6 Vpp planned, limited by the 10 um
   input pair and the converter's load. The pulse gap came from deliberately
   weak devices, and 10% of width moved it from -6 to +12 ps.

Attempt 2: split gate bias and cross-coupled phases
   The signal inverter's NMOS and PMOS gates are coupled and biased apart,
   from an NMOS and a PMOS replica diode at 25 uA (``trip_ref``), so it
   carries a set current at every corner. Weak cross-coupled inverters
   (``cross_couple``) tie each complementary pair at the decision node and
   at the phase output, so I and Ib switch together. The decision node then
   swung rail to rail at ss_cold, and the phase duty held 48 to 50% at every
   locked corner. The NAND and one output inverter could not make a
   full-swing pulse in the 95 ps window at ss, and the gap and swallowing
   traded within about 2 um of width: every sizing either overlapped (gap
   -7 to -21 ps) or swallowed pulses at ss.

Attempt 3: tapered gate, stronger converter stages and weak decision ties (kept)
   ``pulse_and`` became a small NAND (4 um stack, 8 um pull-ups, so a pulse
   ends faster than the next one starts) followed by three inverters tapered
   to the two switch gates, and the converter's later stages were made
   stronger (4 um and 8 um, then 10 um and 20 um). In the whole circuit at
   ss the decision-node tie then held one state too long: the decision duty
   drifted to 62 to 70%, and after a few nanoseconds one phase stuck high and
   p90 stayed on, so the ss corners gave no output. The ties at the decision
   nodes were halved (0.5 um and 1 um, ``cross_couple_weak``) and the phase
   ties kept. The table gives the pulse gap (ps) at ss in the divider
   testbench at 4.8 GHz for the tie and NAND sizes tried (whole circuit,
   ``signoff sim``, schematic). ss_cold widens the pulses and ss_hot narrows
   them, and every change that helped one corner hurt the other.

   ========================================  ============  ==================
   decision tie, phase tie, NAND pull-ups    ss_cold       ss_hot
   ========================================  ============  ==================
   none, none, 8 um                          -22.3         33.9
   0.5 um, none, 8 um                        -28.0         6.2
   0.5 um, 0.5 um, 8 um                      -20.4         16.5
   0.5 um, 1 um, 8 um (kept)                 -11.6         30.5
   0.5 um, 1 um, 9 um                        -1.9          56.1 (44 ps wide)
   0.5 um, 1 um, 10 um                       8.5           swallowed
   0.5 um, 1 um, 12 um                       42.0          swallowed
   0.5 um, 2 um, 8 um                        9.9           72.8 (26 ps wide)
   ========================================  ============  ==================

   The kept state gave, in the divider testbench of ``signoff run``, the
   smallest gap and the narrowest pulse (ps), before the divider was mended
   for ss with bcs passives (see Divider):

   ============  ==============  ==============  ==============
   corner        4.7 GHz         4.9 GHz         5.1 GHz
   ============  ==============  ==============  ==============
   tt            10.1, 95.8      11.5, 90.1      13.0, 85.0
   ss_cold       -0.4, 105.8     -25.4, 126.7    -67.2, 164.2
   ss_hot        48.2, 55.5      7.8, 92.0       -49.8, 145.7
   ff_cold       3.7, 102.6      3.9, 97.9       4.2, 93.6
   ============  ==============  ==============  ==============

   With the mended divider the smallest gaps at 4.7, 4.9 and 5.1 GHz are
   8.65, -14.51 and -50.57 ps at ss_cold and 50.12, 6.61 and -57.60 ps at
   ss_hot, while tt and ff_cold move by less than 0.2 ps (``signoff run``,
   schematic). The pulse path follows the divider waveform closely at ss.

   At 1.08 V with ss models an inverter with a fanout of three takes about
   90 ps (60 ps at tt, in a chain of identical inverters), against a pulse
   of 98 to 104 ps, so the pulse path is at the edge of its speed there and
   its duty moves with frequency and temperature. In the tx testbench at
   4.8 GHz the kept state modulates at both ss corners (SSB margin 38.4 dB at
   ss_cold, 30.5 dB at ss_hot), but at ss_hot the pulses do not reach full
   swing and output power falls to -19.7 dBm. The path also took 7.7 mA at
   tt with the stronger decision ties (``cml_buf`` 1.39, ``cml2cmos`` 2.35,
   ``cross_couple`` 0.21, ``trip_ref`` 0.05, ``pulse_and`` 3.67) against
   4.1 mA planned, which takes supply power to 19.9 mW. The pulse gap at ss
   and supply power stay open.

Attempt 4: DC-coupled converter and gates timed by rising edges only
   Each converter became an NMOS pair (8 um, L = 0.2 um) with a PMOS mirror
   load and a 250 uA tail from vbn, followed by three inverters, fed
   directly by both ``cml_buf`` outputs. ``trip_ref`` and the ties were
   removed. Each pulse then started on one phase's rising edge and ended on
   the next phase's rising edge through an inverter inside the gate, so its
   width no longer depended on the phase duty. In the divider testbench of
   the whole circuit (``signoff sim``, schematic) the four rising edges lay
   in exact quadrature at every corner (0.002 to 0.006 degrees) and the phase
   duty held 49% at tt, 52% at ss_cold and 55% at ss_hot, against 66% at
   ss_cold for the kept converter. The gate could not be timed for every
   corner, though (widths and smallest gaps in ps, tx figures at 4.8 GHz):

   ==================================  =====================  =====================  =====================
   gate                                tt, 4.8 GHz            ss_cold, 5.1 GHz       ss_hot, 4.7 GHz
   ==================================  =====================  =====================  =====================
   transmission gate 1 um on the       95.4, gap 8.7          no pulses              no pulses
   start, NAND and three inverters
   transmission gate 4 um, NAND 8 um,  126.5, gap -22.5,      91 to 108, gap -10,    109 to 119, gap -12,
   one inverter 10 um and 20 um        -4.63 dBm, 19.44 mW    -12.94 dBm at 4.8 GHz  -18.91 dBm at 4.8 GHz
   ==================================  =====================  =====================  =====================

   With the one-inverter gate the pulses peaked at only 0.85 V at ss_cold
   and 0.94 V at ss_hot with edges of about 80 ps, so the switches barely
   turned on and the ss corners lost more output power than the kept design
   at ss_cold. Switches of 20 um with a 12 um and 24 um output inverter gave
   -15.94 dBm at ss_hot and 19.25 mW at tt, and 24 um switches with a 14 um
   and 28 um inverter gave -22.78 dBm at ss_hot (the NAND then drove the
   larger inverter too slowly). The attempt was not kept.

Speed limit of the pulse gate at 1.08 V
   The gate was then simulated alone, driven by ideal 50% phases (pulse
   sources with 40 ps edges at tt, 60 ps at ss and 30 ps at ff_cold) into two
   32 um switch gates a pulse, with the channels at 0.3 V (plain ngspice, 1
   ps, schematic, decks outside the repository). The kept ``pulse_and`` gives
   90.9 ps at tt and 101.2 ps at ff_cold, but no pulse at all at ss_cold or
   ss_hot (peaks of 13 to 51 mV), so in the whole circuit its pulses at ss
   exist only because the phase duty there exceeds 50%. A NAND of 10 um with
   one 12 um and 24 um inverter gives full swing at ss (peaks of 1.02 V or
   more) with widths 14 to 22 ps over a quarter period at every corner.
   Narrowing that pulse at its inputs by 25 ps (phase duty 0.44) gives 94.6 ps
   at tt, but 61 ps runts of 0.74 V at ss_cold and 4.7 GHz and none at 5.1
   GHz. With 16 um switches and a phase duty of 0.46 the pulse overlaps at tt
   (105.0 ps) and peaks at 0.93 V at ss and 5.1 GHz. A delay placed on the
   start input (a transmission gate of 1 to 2 um, or two inverters) grows much
   more at ss than the inverter on the end input, and removes the pulse there.
   The gate needs about 110 ps of input window for a full-swing pulse into the
   switch gates at ss and 1.08 V, against a quarter period of 98 ps at 5.1
   GHz, so a pulse that stays within a quarter period at tt is a runt at ss,
   and one that is full at ss overlaps at tt. A faster gate at the same switch
   load needs roughly twice the gate current at tt, which supply power cannot
   carry (see Supply power). The pulse gap at ss and output power at ss_hot
   stay open.

Image rejection over the mismatch samples (open)
   The eight fixed-seed samples at tt were run on the whole circuit (tx
   testbench, ``signoff run``, schematic) after each change of the pulse
   path. The first cut's self-biased converter gave -0.8 to 40.7 dBc, one
   sample of eight above 33 dBc. The second cut gave, in dBc by sample:

   ==========================================  =====  =====  =====  =====  =====  =====  =====  =====
   state                                       1      2      3      4      5      6      7      8
   ==========================================  =====  =====  =====  =====  =====  =====  =====  =====
   split gates, strong decision ties, no       44.9   24.8   35.4   44.6   29.3   35.3   47.7   33.6
   phase ties
   split gates, weak decision ties, phase      32.2   28.8   36.9   35.3   54.1   59.8   53.7   32.5
   ties (kept)
   third cut, design 2: gates timed from       53.5   52.1   31.8   39.1   37.2   41.4   38.8   39.5
   rising edges, coupled switch gates (not
   landed)
   ==========================================  =====  =====  =====  =====  =====  =====  =====  =====

   The third cut's row comes from ``signoff sim`` on the schematic with 10 ns
   of settling. Its counter-IM3 read -41.9 to -43.1 dBc over the same
   samples, past the -45 dBc limit.

   The converters' signal inverters carry most of the error (see the
   mismatch table below), because the 0.24 to 0.33 Vpp at their gates gives
   a slope of at most 2.4 mV/ps at the decision, against the 5 mV/ps that
   the budget assumed. LO leakage holds over the same samples (-38.5 dBc at
   worst in the kept state).

Pulse path, third cut
---------------------

The third cut times every pulse from two rising edges and couples each
switch gate pair to a bias that follows the switch threshold. Three designs
were built side by side on one block testbench, ``benches/pulse_path.sp``
(``make pulse-path``, ``signoff sim``, schematic): the divider drives
``pulsegen`` on a supply branch of its own, whose pulses drive both quads
into the driver's input, with the baseband held at 0.3 V through 100 ohm a
side. Its post script ``tools/pulse_path.py`` reads the pulses at the switch
gates, the switch threshold with the channel at 0.2 V (the gate voltage at
which a replica switch carries 100 nA a square), the gap between two
switches' on-times at that threshold, the largest gate-to-terminal voltage
from t = 0, and the on-resistance of a replica switch at the lowest gate top
with its channel at 0.3 V.

Design 1, the plan's converter, gate and coupled gates
   Each converter is an NMOS pair of 8 um by 0.72 um (5.8 um2 a device)
   with a PMOS mirror load (6 um by 0.2 um), a 200 uA tail and three
   inverters, fed by both outputs of its ``cml_buf``. The gate inverts b,
   then a NAND and one skewed output inverter drive the coupling
   capacitors. ``trip_ref`` and the ties go. At tt the pair's output slewed
   7 to 8 mV/ps (about 5 at ss_cold) against the 10 mV/ps planned, and at
   1.08 V with ss models the mirror's edge and the small inverters were too
   slow, so the converters never switched and neither ss corner made a
   pulse. A feedback-resistor first stage and a 2:1 mirror did not mend it.
   At ff_cold the switches overlapped by up to 2 ps at their threshold.

Design 2, the present converter with the plan's gate and coupled gates (chosen)
   The converter, ``trip_ref`` and the ties are the second cut's. The gate
   inverts b (8 um and 8 um), and a NAND with a on top of its stack (6 um
   over 10 um, pull-ups of 1 um on a and 14 um on the inverted b) drives one
   output inverter skewed to pull down (16 um NMOS, 9 um PMOS), so a pulse
   ends about 12 ps faster than it starts at tt (8 ps at ff_cold, 16 to
   20 ps at ss). Each gate pair is coupled through two cmim of 11.1 um by
   11.1 um (0.37 pF, five times the two gates) and held at vsw through
   3.8 kohm of rsil (1.7 ns). ``bias`` takes vsw from a diode-connected
   slice of the switch (8 um, ng 2) at 25 uA with 0.49 pF on the line. Its
   source sits at vss rather than at the baseband level, because the
   threshold above a 0.3 V channel lies a fixed 0.335 V above the grounded
   one at every corner (within 1 mV). vsw is 0.466 V at tt, 0.533 V at
   ss_cold, 0.472 V at ss_hot and 0.456 V at ff_cold.

Design 3, the plan's converter and gate with the gates driven directly
   The converter is a pair of 16 um by 0.36 um with an 8 um by 0.2 um
   mirror and a 250 uA tail, then two inverters. The gate's single output
   inverter (7 um and 8 um) drives the two switch gates. At ss_cold and at
   ss_hot above 4.7 GHz the pulses never rose above the switch threshold
   (tops of 0.58 to 0.66 V at ss_cold against a threshold of 0.74 V), so
   the switches did not conduct. Every skew that kept the gap at ff_cold
   left the ss pulse under the threshold, because the start path slows
   about 1.8 times at ss against 1.5 times for the end path.

The figures of the three designs (pulse path block testbench, schematic;
``-`` where no pulse crossed the level):

==========  =======  ==========  ==========  ==========  ==========  =======  ============
design      corner   narrowest   gap at      gap at the  gate peak   on-res.  pulse path
                     pulse (ps)  half swing  threshold   from t = 0  (ohm)    (mA)
                                 (ps)        (ps)        (V)
==========  =======  ==========  ==========  ==========  ==========  =======  ============
second cut  tt       85.78       9.64        12.02       1.283       33.0     6.98 to 7.35
second cut  ss_cold  86.94       -12.03      4.23        1.181       191.4    5.08 to 5.74
second cut  ss_hot   no pulses   -           -           -           -        -
second cut  ff_cold  93.86       3.54        2.31        1.397       22.7     8.81 to 9.35
1           tt       88.1        8.89        3.63        1.28        63.8     4.31 to 4.42
1           ss       no pulses   -           -           -           -        1.5 to 1.6
1           ff_cold  90.5        6.82        -2.01       1.36        32.3     6.03 to 6.21
2 (chosen)  tt       84.97       12.35       4.62        1.343       38.4     6.11 to 6.45
2 (chosen)  ss_cold  77.08       16.04       16.82       1.183       98.8     4.71 to 4.79
2 (chosen)  ss_hot   79.79       16.78       16.56       1.163       111.5    4.66 to 4.80
2 (chosen)  ff_cold  89.19       8.17        1.36        1.420       28.3     7.77 to 8.21
3           tt       91.6        5.89        17.4        1.171       66.4     4.35 to 4.46
3           ss       no pulses   -           -           0.93        > 1e4    2.8 to 3.0
3           ff_cold  94.4        3.18        1.88        1.337       26.0     6.07 to 6.26
==========  =======  ==========  ==========  ==========  ==========  =======  ============

Each entry is the worst of 4.7, 4.9 and 5.1 GHz (the highest
on-resistance, which comes at 5.1 GHz for the three designs, where their
gate tops are lowest). The second cut, which stays in the product, was run
on the same testbench afterwards (``make pulse-path``, schematic): on this
testbench's schematic divider it makes no pulse at ss_hot, while the whole
circuit with the extracted core still does (see the README). The rising edges' spread over
eight samples at tt (``make pulse-mismatch``, each design with its own
groups, degrees at 2.4 GHz, all groups on):

==========================  =========  =================  =========
group                       design 1   design 2 (chosen)  design 3
==========================  =========  =================  =========
cml_buf                     1.93       0.16               1.68
converter input stage       1.62       1.69               1.24
converter later stages      1.63       0.67               1.53
trip_ref                               0.003
pulse_and                   0.72       0.62               1.06
coupling                    0.05       0.02
all groups                  3.07       1.70               3.00
==========================  =========  =================  =========

In designs 1 and 3 each converter's pair decides at the crossing of its own
buffer's two outputs, and conv_i and conv_ib use opposite crossings of the
same pair, so a ``cml_buf`` offset moves the I and Ib rising edges the
opposite way (1.9 degrees alone). In design 2 each phase is AC-coupled from
one buffer output, and the buffer's offset does not reach the edges. Design
2 is the only one that makes pulses at every corner on the schematic, so it
was taken into the whole circuit. It misses the pulse path's current (6.1 to
6.5 mA at tt against 4.4 mA, of which the gates take 2.63 mA and
``cml_buf``, the converters, ``trip_ref`` and the ties 3.66 mA) and the edge
spread (1.70 degrees against 0.58 for the converters and gates together),
which the converter's input inverter dominates as in the second cut. A gate
of 2.26 mA for four went to -3 ps of switch gap at ff_cold and 94 ohm at
ss_cold, and was not kept.

Design 2 in the whole circuit (not landed)
   The core was drawn again for design 2: the new gate, the eight coupling
   capacitors as one array of 11.1 um units in four columns between the
   quads and the gates (with a dummy column at each end and Metal5 vss
   between the columns), the rsil under each column, vsw up the axis to the
   four resistors by equal paths, and the divider's I output brought out as
   ``ref_p`` and ``ref_n`` with a dummy gate load on Q. DRC and LVS passed,
   and the core grew to 111.0 by 324.7 um. The layout puts each pulse on the
   capacitors' top plate, because the schematic's terminal order asks for
   it. The design failed in three places, so the product keeps the second
   cut's pulse path:

   * On the extracted core the divider testbench (``signoff run`` of
     ``signoff/qmod_core.toml``, 4.8 GHz) made no pulses at ss_hot. The four
     phases swung only 0.21 to 1.12 V with 70% duty there (58% at ss_cold),
     so the gate's inverted b input peaked at 0.67 V and never rose before
     a's next rising edge. A gate of this form needs the end phase low for
     longer than its inverter's delay before the start phase rises, which
     limits the phases' duty to about 0.6 at ss. The pulse centres spread by
     0.31 ps at tt, 0.72 ps at ss_cold and 0.24 ps at ff_cold.
   * On the schematic at tt (tx testbench, ``signoff sim``) counter-IM3 read
     -46.0 dBc after the deck's 10 ns of settling but -43.7 dBc after 20 ns,
     past the -45 dBc limit, against -49.9 dBc at either settling time for
     the second cut. Image rejection moved from 52.0 to 65.6 dBc and LO
     leakage from -51.1 to -64.2 dBc, because the coupled gates' mean drifts
     with the vsw line, which settles with about 6 ns (the gates' mean
     0.498 V at 6 ns and 0.469 V at 11.5 ns, vsw 0.453 V at the end), so the
     settling rule also failed.
   * Output power at ss_cold fell to -8.66 dBm on the schematic (-8.30 dBm
     for the second cut extracted), and supply power read 18.60 mW.

   Without the I-side stand-in, the dummy on Q alone put 0.78 degrees of
   quadrature error on the divider at tt (0.034 degrees with a ``ref_dummy``
   on each side, schematic, 4.9 GHz).

   The cause at ss_hot was traced on the extracted core (``signoff sim``,
   4.8 GHz). The smaller divider swing there (0.75 to 0.92 V against 0.69 to
   0.98 V on the schematic) and the wiring on the converters' decision and
   gate nodes leave the decision node swinging 0.29 to 0.83 V like a sine,
   with 52% duty but a mean of 0.56 V, above the 0.538 V trip point of the
   next inverter (4 um and 8 um). That inverter then drives the 10 um and
   20 um stage only weakly, and the phases run at 70 to 72% duty. Resizing
   it centres the duty but shows how steep the dependence is (extracted
   core, ss_hot, 4.8 GHz):

   ====================================  ==========  ===========  ============  ==========
   next inverter (NMOS, PMOS)            gap (ps)    switch gap   centre        phase duty
                                                     (ps)         spread (ps)
   ====================================  ==========  ===========  ============  ==========
   4 um, 8 um (as drawn)                 -253.2      none         244.3         70 to 72%
   4 um, 10 um                           28.0        34.5         1.93          61 to 62%
   3.5 um, 10 um                         22.4        28.2         4.48          50 to 52%
   ====================================  ==========  ===========  ============  ==========

   In a block testbench driven by the extracted divider waveform the duty
   went from 25% to 100% for changes of a few tenths of a micron, so
   mismatch would move it too. The redrawn core's divider also stopped at
   ss_hot and 5.1 GHz (0.14 Vpp, a period 31% off), after its data tracks
   were run edge to edge to reach the ``ref_p`` and ``ref_n`` pins. A lasting
   fix needs more swing at the decision node, not a trip point centred for
   one corner.

   Counter-IM3 was traced on the schematic at tt (two-tone run only,
   trapezoidal at 4 ps, one change a run, read at 10 and 20 ns of
   settling). The coupling is not the cause. Design 2's gate gives pulses
   that top out lower (1.14 V at the coupled gates, 1.12 V driven directly,
   against 1.26 V in the second cut) with about half the edge rate, so the
   baseband steers the switches' conduction and puts a common mode near
   2·LO on the summing node, which the driver's input pair, having no tail,
   mixes with the wanted tone into LO minus three times the baseband:

   ==========================================  =============  =====  ==============
   run                                         counter-IM3    pout   common mode at
                                               10 / 20 ns     (dBm)  2LO - 2fbb
                                               (dBc)                 (mV)
   ==========================================  =============  =====  ==============
   design 2 as built                           -46.0 / -43.7  -5.67  1.74
   second cut                                  -49.8 / -49.8  -5.15  0.78
   design 2's gate driving the gates directly  -43.0 / -43.0  -6.20  1.57
   ideal vsw at 0.498 V                        -44.9 / -44.8  -5.40
   coupling capacitors doubled                 - / -44.8      -5.47  1.72
   gate's output inverter twice as wide        - / -46.8      -5.42  1.28
   ideal trap at 3·LO across the summing node  -43.6 / -42.4  -6.71  1.93
   ideal common-mode trap at 2·LO              -65.1 / -59.8  -6.14  0.19
   ==========================================  =============  =====  ==============

   The vsw line settles with about 6 ns (0.469 V at 10 ns, 0.453 V at the
   end), which is why the 10 ns figure flatters the design. The switch
   width alone does not mend counter-IM3 (20 ns of settling, capacitors
   scaled with the gates):

   ========  ===========================  ===========================
   switch    tt: counter-IM3, pout        ss_cold: counter-IM3, pout
   ========  ===========================  ===========================
   24 um     -43.64 dBc, -5.54 dBm        -37.33 dBc, -8.11 dBm
   32 um     -43.69 dBc, -5.67 dBm        -36.19 dBc, -8.72 dBm
   40 um     -43.28 dBc, -5.92 dBm        -35.14 dBc, -9.60 dBm
   ========  ===========================  ===========================

   24 um switches with a common-mode trap at the driver's inputs (40 fF
   from each input to a 13.96 nH coil of Q = 10 to vss) read -56.68 dBc and
   -5.93 dBm at tt and -53.30 dBc and -8.71 dBm at ss_cold (schematic, not
   run at ss_hot, ff_cold or over mismatch). The trap is a third inductor,
   which the plan does not hold, and its tuning moves with the corner, so it
   was not taken. A tail on the driver's input pair, or gates that give
   full-swing pulses, would attack the same common mode.

Faults met on the testbenches
   * The pulse path testbench wrote no replica sweep at first, because its
     ``save`` line, which also limits the DC analysis, left out the replica's
     gate and source currents. They are saved now.
   * With the pulse path on the divider's supply branch in the start-up
     testbench, the divider's current settled at 0.83 of its working value
     and no settling time was printed, because at the operating point, where
     the divider sits at its symmetric state, the pulse path's inverters draw
     shoot-through current. The pulse path now loads vbn from its own branch.

Pulses over mismatch at the slow corners (open)
-----------------------------------------------

The mismatch rows of the sign-off run their samples at tt only, and so did
the 100-sample record and the block mismatch run, so no run held a slow
corner and mismatch together until the pulse rows of
``signoff/qmod_core.toml`` and ``make slow-mismatch`` were added. Both show
the pulse path failing at 1.08 V with ss devices in nearly every sample
(4.8 GHz, extracted core). The pulse rows come from ``signoff sim`` of the
core's configuration on 098e7aa, and the whole-circuit figures from ``make
slow-mismatch`` on the circuit of 3f8b61c, where -100 dB of SSB margin marks
a wanted sideband under -30 dBm:

=======  ======  ========  ========  ==========  =====  ======
corner   sample  smallest  pulses    SSB margin  image  LO
                 pulse     in order  (dB)        (dBc)  (dBc)
                 swing
=======  ======  ========  ========  ==========  =====  ======
ss_cold  1       0.00      no        -100        -0.46  48.21
ss_cold  2       0.86      yes       -100        0.54   -4.81
ss_cold  3       0.01      no        25.69       25.69  -41.89
ss_cold  4       0.01      no        4.60        4.60   -14.64
ss_cold  5       1.10      yes       12.22       12.22  -18.94
ss_cold  6       0.00      no        -100        4.12   2.94
ss_cold  7       0.19      no        0.26        0.26   -9.30
ss_cold  8       0.01      no        0.42        0.42   -9.96
ss_hot   1       0.00      no        -100        -0.56  13.53
ss_hot   2       0.48      no        10.15       10.15  -21.99
ss_hot   3       0.00      no        16.67       16.67  -30.38
ss_hot   4       0.00      no        2.96        2.96   -13.92
ss_hot   5       0.31      no        -100        0.72   -0.47
ss_hot   6       0.00      no        -100        0.17   -0.07
ss_hot   7       0.01      no        -100        4.26   -6.09
ss_hot   8       0.00      no        0.49        0.49   -13.42
=======  ======  ========  ========  ==========  =====  ======

The swing is the smallest of any pulse in any LO period over the last
eight, as a share of vdd_lo. Every sample also overlaps its pulses at half
swing, by 3.2 to 359 ps. Five samples of sixteen lose a baseband path
altogether, so the model cannot be built from their parameter runs. The divider testbench
and the tx testbench do not always agree on one sample. Sample 3 at ss_cold
makes no pulses with the baseband at its common mode but modulates in the
two-tone run, and sample 2 does the reverse, because the converters' ties
can settle into either state when the pulses are marginal.

The cause is the gate's need for overlap. At 1.08 V with ss devices
``pulse_and`` makes a full pulse only from about 31% of the LO period of
overlap between its two input phases, and from exact 50% phases it makes
none (see Speed limit of the pulse gate at 1.08 V). At nominal ss the
converters happen to run the phases at 56 to 61% duty (pulse path
testbench, schematic), which gives that overlap. Mismatch of
the converters' signal inverters, which decide on 0.12 to 0.145 V peak of a
single buffer output at about 2 mV/ps, moves each phase's duty by several
percent either way. Where it falls, the pulses peak below the switch
threshold, and where it rises, they overlap and their order breaks. At tt a
25% overlap is enough, but sample 51 of the 100-sample record, whose pulse
edges are off their quarters by up to 59 ps, leaks -27.1 dBc (model).

Three rival pulse paths, and then a fourth from the first and the third,
were built on the pulse path testbench (``benches/pulse_path.sp``,
``signoff sim``, schematic), each run at every corner at 4.7, 4.9 and
5.1 GHz and over samples 1 to 8 at 4.8 GHz at ss_cold, ss_hot and tt. The second cut on the same testbench makes no
full pulse at ss_hot (swing 0.44 at 4.8 GHz) and overlaps by 28 to 87 ps in
samples 1 and 2 at ss_cold. Of the four, only the last holds over mismatch
at ss on the schematic, and it has no margin for the drawn wiring, so the
product keeps the second cut.

Rising edges, direct drive
   Each pulse starts on one phase's rising edge and ends on the next
   phase's (p0 takes I and Q, p90 Q and Ib, p180 Ib and Qb, p270 Qb and I).
   ``pulse_and`` inverts b (5 um and 6 um), forms a AND not b in a 7.5 um
   stack with a on top (pull-ups of 1 um on a and 7.5 um on the inverted b)
   and drives the two switch gates through 8 um and 5.5 um (skewed to pull
   down), 7.5 um and 14 um, and 18.5 um and 19.5 um. The converter's second
   stage became 3 um and 9 um to lift its trip point to the decision node's
   mean at ss, and its output stage 6 um and 12 um. All nominal corners
   pass, with gaps of 6.2 to 6.5 ps at tt, 3.8 to 3.9 ps at ff_cold and 15
   to 20 ps at ss, tops of 1.26 V and 32.2 ohm at tt, and 6.92 to 7.38 mA.
   The gate, fed ideal phases, keeps full swing for a duty of 0.34 to 0.64
   at ss_cold and 0.36 to 0.61 at ss_hot, but the converters' duty spread
   from 19% to 65% over the samples, and samples 3, 4 and 5 at ss_cold and
   3, 5 and 6 at ss_hot lost full swing (0.006 to 0.83). Sample 3 failed
   inside the window, where the rising edges' spread shrank a pulse to
   62 ps. Two runs at ss_cold gave no figures: the operating point failed
   in sample 6 and the replica's sweep in sample 5.

Latched phase pairs, two-stage gate
   The pulses stay the overlap of two phases, but each phase pair is made
   exact complements by a phase tie raised to 5 um and 10 um against
   converter output stages of 7 um and 14 um, so the four pulses tile the
   LO period whatever the duty. ``pulse_and`` became a 14 um stack with a on
   top, pull-ups of 1 um on a and 18 um on b, and one 23 um and 24 um
   inverter. All nominal corners pass (lowest swing 0.91 at ss_hot and
   5.1 GHz, gaps of 4.5 ps at tt and 2.6 ps at ff_cold, 7.05 to 7.50 mA).
   Over mismatch only samples 7 and 8 reach full swing at either ss corner:
   the converters' decision duty spreads from 42% to 66%, the latched
   pairs from 33% to 73% where they toggle, and in sample 6 at ss_cold the I
   and Ib decision nodes sit 0.25 V apart in their mean, so the two
   converters never push together and the pair stays put.

Four-stage converter, overlap gate
   The converter decides with the same signal inverter, then drives a
   light 1.22 um and 3.56 um inverter, 3.5 um and 7 um, and 9 um and 18 um,
   so the decision node swings rail to rail and every later stage switches
   on a sharp edge. It no longer inverts, so each phase is taken from its
   own buffer output. Centred (1.5 um and 3 um) this stage held the duty at
   48.6 to 49.6% at every corner and 44.9 to 48.9% over samples 1 to 3 at
   ss_cold, but the overlap gate then made no pulses at ss, because its
   width moves 2.4 times as far at ss as at tt for any change of its stack
   or pull-ups. The raised trip gives 53.5% at tt and 56.5 to 57.2% at ss,
   and ``pulse_and`` (3.8 um stack, 9.5 um pull-ups, then 3 and 6, 7 and 14,
   14 and 28 um) then passes every nominal corner (6.90 to 7.32 mA). Over
   mismatch the duty follows the decision node's slope (51.9 to 66.4% at
   ss_cold, 53.0 to 62.6% at ss_hot), and seven samples of eight at each
   ss corner leave runts (0.45 of vdd at worst) while sample 5 overlaps by
   up to 29 ps. The rising edges spread by 2.13 degrees at tt (``make
   pulse-mismatch``), against 2.78 for the second cut.

Centred four-stage converter, rising-edge gate
   The fourth design combines the two findings above: the four-stage
   converter with its second stage centred (signal inverter 3 um and 6 um,
   then 1.5 um and 3 um, 2 um and 4 um, 5 um and 10 um) keeps the phases
   near 50%, and the rising-edge gate (b inverter 5 um and 6 um, 7.5 um
   stack with a on top, pull-ups of 1 um on a and 7.5 um on the inverted
   b, then 8 um and 5.5 um, 6.5 um and 12.5 um, 17 um and 17 um) needs the
   duty only to stay inside its window. The testbench shunts every node
   through 1 Tohm (``rshunt``) for this design, because the operating point
   of samples 6 and 7 at ss_cold failed in the bias cell without it. Every
   corner and frequency passes (gaps of 6.2 ps at tt, 3.9 ps at ff_cold and
   14.5 to 18.1 ps at ss, lowest swing 0.979 at ss_hot and 5.1 GHz, tops of
   1.25 V and 33.1 ohm at tt, 6.64 to 7.07 mA), and so does every sample of
   eight at tt, ss_cold and ss_hot: the duty stays within 48.1 to 55.5%,
   at least 5.9 points inside the window, the lowest swing is 0.960 (ss_hot,
   sample 5) and the smallest gap 1.44 ps (tt, sample 5). The rising edges
   spread by 2.24 degrees at tt (``make pulse-mismatch``). It is the only
   design of the four that holds the slow corners over the samples on the
   schematic, but with 10 fF on its internal nodes its swing falls to 0.92
   at ss_cold and 0.80 at ss_hot at 4.8 GHz, and at 5.1 GHz neither ss
   corner makes a pulse, because every converter stage is then slew-bound.

   In the whole circuit (``signoff sim`` of the tx testbench and of
   ``make slow-mismatch``'s configuration on the schematic, 4.8 GHz) it
   gives at tt an SSB margin of 47.1 dB, 91.7 dBc of image rejection,
   -57.6 dBc of LO leakage, -47.1 dBc of counter-IM3, -5.15 dBm and
   19.26 mW, but the model then reads 79.8 dBc, 11.8 dB from the
   transistors. At ss_hot it gives 72.1 dBc and -61.3 dBc, but -10.84 dBm
   against -8.56 dBm for the second cut extracted. At ss_cold its
   operating point does not converge (a singular matrix in the driver's
   gate bias, then the transient's own operating point fails), nor in four
   of the eight samples there. The samples that run all modulate and keep
   LO leakage within -34.5 to -49.8 dBc, but image rejection reads 18.0 to
   33.4 dBc at ss_cold and 18.0 to 31.2 dBc at ss_hot, because the paths'
   gains at the summing node differ by up to 14% and the pulse edges by up
   to 13.6 ps, and output power reads -9.3 to -11.5 dBm.

   The core was then drawn for it (DRC clean, LVS matched, 108.8 by
   293.1 um with 1425 fF of wiring, every internal node of the converter
   and the gate between 1.9 and 5.3 fF). Its divider testbench found no
   operating point on the extracted core until every node was shunted
   through 1 Gohm (``.options rshunt=1e9``). With that, on the extracted
   core at 4.8 GHz (``signoff sim`` of ``signoff/qmod_core.toml``):

   =======  =============  ==========  ==================  ==================
   corner   centre spread  swing       swing over samples  gap over samples
            (ps)           (of vdd)    (of vdd)            (ps)
   =======  =============  ==========  ==================  ==================
   tt       0.163          1.070
   ss_cold  0.849          1.007       0.808 to 0.989      3.91 to 17.51
   ss_hot   0.887          0.967       0.450 to 0.931      -5.78 to 18.08
   ff_cold  0.074          1.069
   =======  =============  ==========  ==================  ==================

   Samples 1 and 8 at ss_cold and 1, 4, 7 and 8 at ss_hot miss full swing,
   with the narrowest pulse down to 51 to 77 ps, and sample 1 at ss_hot
   also loses its order and overlaps. Every corner's divider rows hold (the
   smallest gaps 5.32 ps at half swing and 3.67 ps at the threshold, at
   ff_cold and 4.7 GHz), and the tx session at tt gives 52.0 dBc of image
   rejection (65.51 for the second cut extracted), -59.1 dBc of LO leakage,
   -47.7 dBc of counter-IM3, -5.65 dBm and 19.27 mW. The tx session at
   ss_cold found no operating point. The drawn design was not landed.

With 10 fF added on every internal node of the converter and the gate (an
estimate of the drawn wiring, in copies of the testbench), all four
designs, and the second cut as well, lose their pulses at ss_cold or
ss_hot at nominal, while tt keeps its gap. The converter's front end, a
single-ended decision on a small, slow swing, limits every design. A
lasting mend needs a decision whose duty and edges do not follow the
swing's slope and the devices' mismatch at 1.08 V, and a gate that makes a
full pulse from about 90 ps of window at ss.

Faults met on the testbenches at the slow corners
   * A tx run whose sample lost a baseband path printed no figure at all,
     because the post script built the model before it printed the
     transistors' figures and the model's parameter run failed. It now
     prints the two-tone figures first and then fails, so the log of a
     dead sample shows its SSB margin, image rejection and LO leakage.
   * The pulse path testbench's post script failed on a pulse that never
     rose, because it read the on-resistance at the lowest gate top and
     found no current there. It now leaves the on-resistance out in that
     case and still fails on a replica that carries no current anywhere.
   * The operating point of the pulse path testbench and of the whole
     circuit failed at ss_cold in some samples with two of the rival
     designs. It stands open in ``signoff/pending`` (bias_operating_point).

Mismatch budget against the block runs
--------------------------------------

Each source of the planned mismatch budget was measured in a block run of
eight fixed-seed samples at tt, with one group of devices drawing mismatch
at a time (the kit's per-instance switch ``mm_ok``) and the others held at
their nominal values. The divider's figures are the RMS quadrature error of
``qdiv`` at 4.9 GHz on the real bias with its stand-in loads, from a block
testbench outside the repository. The pulse path's figures are the pooled
sigma of the rising edges at the switch gates at 4.8 GHz, less the nominal
offsets and the four pulses' common shift, from ``make pulse-mismatch``
(``benches/pulse_mismatch.sp``, stand-in source of 0.19 V a side, schematic).
1 degree is 1.16 ps at 2.4 GHz.

=================================  =============  ===========  ====================  ===========
error source                       budget (deg)   first cut    second cut (deg)      third cut
=================================  =============  ===========  ====================  ===========
clock pairs and lo_buf             0.2            0.16         0.32
track and cross pairs              0.4            0.62         0.29 (0.17 and 0.25)
divider tails and loads                                        0.13
cml_buf (duty cycle only)          0                           0.26                  0.16
converter signal inverter          0.5            6.2          3.19                  1.69
converter stages after it          0.2                         0.81                  0.67
trip_ref (shared by all four)                                  0.16                  0.003
gate and buffer (pulse_and)        0.3            1.2          0.90                  0.62
gate coupling (switch_quad)                                                          0.02
all divider groups together                       0.78         0.48
all pulse-path groups together                                 2.78                  1.70
=================================  =============  ===========  ====================  ===========

The signal inverter carries most of the pulse path's error, as the image
rejection samples above show. The third cut's column is design 2 of Pulse
path, third cut, with the same converter as the second cut, measured at the
switch gates behind the coupling. The cause of the converter's smaller
share there was not isolated. With all pulse-path groups on, the smallest
gap over the eight samples was 0.87 ps.

Stale record in the mismatch script
   The first run of ``tools/pulse_mismatch.py`` after the weak decision
   tie was added printed the previous design's table. ngspice had stopped
   on the new cell, which the script's cell list lacked, and the script read
   the record left by the earlier run. It now deletes the record before each
   run, fails when ngspice reports an error, and refuses a pulsegen that
   holds a leaf cell with no mismatch group, and tests cover all three. The
   table above was made before the last of these checks was added, with the
   same groups.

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

Bias, second cut
----------------

Slow vcm
   The first cut's 6 kohm replica (about 8.5 kohm) drove about 4.4 pF of
   coupling networks in common mode, a time constant of about 37 ns, which
   is the slow mode that crept through the first whole-circuit runs. vcm is
   now driven by a flipped voltage follower (54 ohm at DC), and the coupling
   bias resistors are lower. On its own node vcm settles in 0.04 ns, but it
   rings with the coupling capacitors in common mode and is back within
   about 4 ns (open: a damping RC or more follower current are untried).

Slow constant-gm loop
   vp carried about 1.3 pF of mirror gates, and with a loop gain near 1 a
   disturbance decayed with a time constant of about 20 ns. The mirrors now
   hang on their own diode line (vpd) at L = 0.5 um, and the reference is
   shorter, which gives 0.6 ns on vp.

Slow vbn and vbp_trim
   The 50 uA vbn diode settled in 2.4 ns into 0.7 pF of tail gates, and now
   takes 150 uA at the same density. The trim diode settled in 3.4 ns and
   is now six units. The vpd diode line now takes 75 uA instead of 50 uA
   (three units instead of two, each at the same current), so the mirror
   currents do not move. Paying for it with a 75 uA vcm follower instead of
   100 uA was tried and reverted: the pulse gap at ss_hot and 4.9 GHz fell
   from 7.81 to 6.79 ps, and start-up took 56 and 58 ns at ss_cold and
   ss_hot. A faster trim diode (an NMOS follower with a 24 uA sink) reached
   0.50 to 0.58 ns, but undershot by 13 to 25%, left a residue of 6 to
   10 ns, and raised the trim unit current at ss_hot by 28%, so it was
   rejected.

   Each node was pulsed with 100 ps of current in the whole circuit with the
   LO off, and its settling read as the time after the pulse until the
   deviation last exceeds 1/e of its peak (block testbench outside the
   repository, schematic, ns):

   ==========  ==============  ==============  ==============  ==============
   node        tt              ss_cold         ss_hot          ff_cold
   ==========  ==============  ==============  ==============  ==============
   vn          0.66            0.70            0.86            0.52
   vp          0.29            0.30            0.34            0.24
   vpd         0.60            0.63            0.75            0.45
   vbn         0.74            0.83            0.99            0.57
   vcm         0.009           0.008           0.012           0.006
   vbp_trim    0.96            0.97            1.28            0.73
   ==========  ==============  ==============  ==============  ==============

   vpd took 0.91 ns at tt and 1.07 ns at ss_hot before its diode line grew.
   A pulse into vcm leaves at most 0.3 to 0.4 mV (about 4% of its peak)
   after 0.5 ns, so the ringing seen in the earlier block testbench, whose
   loads differed, does not show above about 5% here. vbp_trim at ss_hot
   (1.28 ns, limited by its own gate) stays open, and vbn at ss_hot has
   only 0.01 ns of margin.

The bias now takes about 0.43 mA of its own plus the 0.10 mA it delivers to
the driver, against 0.2 mA planned, mostly in the 150 uA vbn diode, the
100 uA vcm follower and the 75 uA vpd line. The start-up testbench gives at
most 29.3 ns at tt, 42.4 ns at ss_cold, 44.1 ns at ss_hot and 18.5 ns at
ff_cold (``signoff sim``, schematic, after the driver's line buffer and the
vpd change), and with the start-up branch removed no value at tt.

With the mended divider, whose clock bias settles with about 1.8 ns, the
start-up testbench in ``signoff run`` gives at most 37.6 ns at tt, 52.7 ns
at ss_cold, 56.1 ns at ss_hot and 23.8 ns at ff_cold, all from the ramp of 0.

Operating point of the start-up testbench at ss_cold
   At ss_cold the ramps of 10 ns and 100 us, which start from a zero
   supply, find their operating point only through ngspice's transient
   fallback after gmin and source stepping fail, and ``signoff run`` notes
   it. The same happens on the second cut before the divider and driver
   changes (``signoff sim`` at ss_cold with a 10 ns ramp), so it is not new.
   The planted fault that removes the start-up branch is still caught by
   ``signoff run``, but the fallback itself was not removed.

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

Output chain, second cut
------------------------

Gain budget of the first cut
   The wanted tone (2418.75 MHz, V peak differential) was read at each stage
   of the first cut at tt, from a trapezoidal copy of the tx testbench (4 ps
   step, 20 ns settling, schematic), by a rectangular DFT over one baseband
   period. That run gave -7.66 dBm against -7.65 dBm from the gear run.

   ==================  ==========  ==========
   point               V peak      stage gain
   ==================  ==========  ==========
   summing node        0.0911
   driver gates        0.0812      -1.00 dB
   drains              0.5026      +15.84 dB
   rf_out              0.1309      -11.69 dB
   ==================  ==========  ==========

   The summing node reached 0.09 V of the ideal 0.18 V (0.9 times the
   0.2 V differential baseband), because 0.4 pF a side settled through
   only about two time constants in each quarter period.

Driver input loading the summing node
   At ss_hot the summing node reached 154 mV with no driver behind it and
   98 mV with a 168 um input device behind 2 pF, because the input
   capacitance dominates the node. The input devices are 105 um behind 1 pF,
   where output power was flat within 0.2 dB from 64 to 168 um.

Mirror ratio falling at 1.08 V
   A plain diode mirror gave 2.08 mA a side at tt but 1.45 mA at ss_hot,
   because the input devices' drains sat at 0.45 V against 0.60 V on the
   diode. A replica cascode above the diode restores 1.60 mA at ss_hot.

Gate bias against gain
   Each step down in the gate bias resistor (8 kohm, 1.2 kohm, 850 ohm)
   cost about 0.2 dB at ss_hot, because the resistor loads the summing node.
   750 ohm with 1 pF gives a differential time constant of 1.0 ns at tt and
   1.4 ns at ss_hot.

Common-mode settling of the gate bias
   The common mode of both gates settled through the 100 uA mirror's input
   (about 1.5 kohm) with both coupling capacitors, with 3.4 ns at tt and
   4.5 ns at ss_hot against 1.5 ns wanted. An NMOS follower from vdd_rf on
   the bias line left the bias cell's PMOS output out of saturation at
   ss_cold (the line rose to 1.06 V), and the driver's current collapsed to
   0.63 mA. The two gate bias resistors now hang on their own line, driven
   from ibias by a flipped voltage follower of PMOS devices (16 um,
   L = 0.13 um, a level shift matched to the follower, 1 um by 1 um sinks, a
   16 um shunt and a pull-up of about 8 kohm). The pull-up was first an
   rppd resistor, chosen because it does not fall with rsil at ss_hot. The
   specification allows rsil only, so it is now an rsil of 557 um. In an
   operating point of the bias cell and the driver (``signoff sim``,
   schematic) the shunt then carries 65, 39, 38 and 108 uA at tt, ss_cold,
   ss_hot and ff_cold (63, 32, 46 and 82 uA with rppd), with the line within
   2 mV of its rppd value at every corner. The mirror input devices grew
   from 5.45 to 7.1 um, so vdd_rf stays at about 4.0 to 4.1 mA at tt with
   the pull-up. Three sizings
   failed first (block testbench of the switch quads, driver, balun and bias
   cell, outside the repository, schematic):

   #. Level shift and follower of 8 um at L = 0.5 um: the level shift's sink
      ran in triode (80 mV), the line sat 76 mV above ibias, and vdd_rf rose
      to 7.03 mA at tt.
   #. 24 um at L = 0.3 um with 2 um by 2 um sinks: the line sat 46 to 51 mV
      high, and the shunt switched off at ss_cold (2 nA).
   #. An 8 um shunt with a 58 uA pull-up: common-mode time constants of
      1.18, 1.36, 1.69 and 0.80 ns at tt, ss_cold, ss_hot and ff_cold, which
      fails at ss_hot.

   The kept line leaves the gates about 35 mV above ibias, because the level
   shift's sink runs near triode (0.08 to 0.16 V), which moves the driver
   current by +17% at ss_cold, +3% at ss_hot and -5% at ff_cold against tt.
   Its offset depends on how the two sinks match, which no mismatch run has
   checked. The time constants fitted to the slow tail of a pulse into the
   gates (block testbench with one switch pair held on, outside the
   repository, schematic) are:

   ==============  ===================  ===================  ==============
   corner          common mode, before  common mode, after   differential
   ==============  ===================  ===================  ==============
   tt              3.25 ns              0.91 ns              0.99 ns
   ss_cold         4.10 ns              1.07 ns              1.07 ns
   ss_hot          4.84 ns              1.32 ns              1.41 ns
   ff_cold         2.17 ns              0.61 ns              0.69 ns
   ==============  ===================  ===================  ==============

   The differential time constant did not change. In the same testbench
   output power moved from -5.17 to -5.36 dBm at tt (the pull-up's current
   comes out of the driver's share), from -8.13 to -7.40 dBm at ss_cold and
   not at ss_hot (-8.57 dBm), with counter-IM3 at -51.5 dBc at tt and the
   largest drain-source voltage at 1.29 V at ff_cold.

Balun loss
   The first balun presented only 654 ohm differential at 67% efficiency,
   and the lattice alone 755 ohm at 80%, against its 1 kohm design, because
   of the Q = 10 coil loss. The p drain also swung 10 to 25% more than the n
   drain, so it reached the trough first. The lattice capacitor to vss
   (CBP) is 3% smaller than the series one, which equalises the drains and
   gained 0.5 dB of counter-IM3 at tt.

Output power at ss_cold and ss_hot (open)
   The driver's gm follows the constant-gm reference, which follows rsil
   (35% higher at ss_hot), so the gain from gate to drain is 2.9 dB lower at
   ss_hot than at tt and 4.8 dB lower than at ff_cold, while the LC load does
   not move. A load that gives enough swing at ss_hot takes the drain
   trough at tt into the cascode's triode region (counter-IM3) and the
   cascode past 1.4 V at ff_cold. Three attempts were made in a block
   testbench of the switch quads, driver, balun and bias cell, with
   stand-in 25% pulses (94 ps wide, 30 ps edges, through 50 ohm), the tx
   baseband and 20 ns of settling (schematic). Each entry gives output
   power (dBm), counter-IM3 (dBc), vdd_rf current (mA) and the largest
   drain-source voltage of the cascode (V).

   ================================  ======================  ======================  ======================  ======================
   state                             ss_hot                  ss_cold                 tt                      ff_cold
   ================================  ======================  ======================  ======================  ======================
   balun of 1 kohm                   -8.83, -43.0, 3.36,     -8.26, -39.3, 3.36,     -5.72, -53.7, 4.53,     -3.62, -52.7, 6.40,
                                     0.83                    0.90                    0.96                    1.13
   1: lattice 1.4 kohm, tank 26 nH   -7.50, -42.9, 3.35,     -6.90, -39.2, 3.35,     -4.54, -49.4, 4.51,     -2.62, -42.4, 6.34,
                                     0.92                    1.00                    1.07                    1.28
   2: lattice 2 kohm, tank 30 nH     -6.70, -42.3, 3.34,     -6.05, -38.9, 3.34,     -4.11, -43.1, 4.48,     -2.50, -39.3, 6.25,
                                     1.02                    1.12                    1.21                    1.46
   3: as 2, gate bias 750 ohm,       -7.29, -42.6, 3.09,     -6.73, -39.1, 3.09,     -4.63, -44.6, 4.17,     -2.97, -39.4, 5.85,
   mirror cut to 4.2 mA at tt        0.99                    1.08                    1.16                    1.40
   kept: lattice 1.55 kohm, CBP      -7.90, -43.0, 3.10,     -7.38, -39.3, 3.09,     -5.03, -50.0, 4.19,     -3.15, -41.4, 5.91,
   3% low, as 3 otherwise            0.91                    0.98                    1.09                    1.30
   ================================  ======================  ======================  ======================  ======================

   Attempt 2 fails counter-IM3 at tt (-43.1 dBc against -45), and attempt 3
   still does (-44.6 dBc). The kept state backs the lattice off to
   1.55 kohm. The gain budget of the kept state in the block testbench
   (V peak differential) is:

   ==================  ==================  ==================
   point               tt                  ss_hot
   ==================  ==================  ==================
   summing node        0.1256              0.1138
   driver gates        0.1052 (-1.54 dB)   0.0981 (-1.29 dB)
   drains              1.004 (+19.60 dB)   0.693 (+16.98 dB)
   rf_out              0.1772 (-15.06 dB)  0.1273 (-14.71 dB)
   ==================  ==================  ==================

   At ss_hot the drains see about 435 ohm a side and the driver's gm is
   16.2 mS a side.

   In the whole circuit (tx testbench with the same nodes written out,
   trapezoidal at 4 ps, ``signoff sim``, schematic) the budget is:

   ==================  ==================  ==================
   point               tt                  ss_hot
   ==================  ==================  ==================
   summing node        0.1217              0.0317
   driver gates        0.1020 (-1.53 dB)   0.0274 (-1.27 dB)
   drains              0.9598 (+19.47 dB)  0.1783 (+16.28 dB)
   rf_out              0.1694 (-15.07 dB)  0.0328 (-14.71 dB)
   rf_out (dBm)        -5.42               -19.69
   ==================  ==================  ==================

   At tt the summing node reaches 0.12 V of the ideal 0.18 V. At ss_hot it
   reaches only 0.03 V, because the pulses there do not reach full swing (see
   Pulse generator, second cut), so the output chain is not what limits output
   power at ss_hot. Reaching -4.5 dBm there would need about 2.5 dB more gm
   times gate voltage than 3.1 mA gives, or a driver bias whose gm does not
   follow rsil (for example one set by a switched cmim), which is not built.

   A fourth attempt gave the driver a reference of its own, a constant-gm
   core with L = 0.13 um devices and an rppd resistor, whose temperature
   coefficient differs from rsil's. In the block testbench (outside the repository, a later copy
   whose baseline read -5.17 dBm at tt and -8.57 dBm at ss_hot) it gave
   -5.48, -7.74 and -8.20 dBm at tt, ss_cold and ss_hot (ff_cold not run),
   0.35 dB better at ss_hot than the kept chain with the gate line buffer
   and worse at ss_cold, so it was dropped. Reaching -4.5 dBm at ss_hot
   needs about 4 dB more, and with this cascode and load at 1.08 V the drain
   trough would fall to about 0.55 V and take the cascode into triode
   (estimate, not run).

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

   ================  ============  ============
   figure            settle 10 ns  settle 20 ns
   ================  ============  ============
   ssb_margin_db     29.04         32.66
   irr_db            35.03         38.18
   lo_leakage_dbc    -29.33        -33.49
   cim3_dbc          -41.11        -38.83
   pout_dbm          -6.72         -7.03
   supply_mw         19.16         18.73
   ================  ============  ============

   The driver's supply current fell from 7.4 mA to 5.4 mA across the window.
   In the operating point every pulse is low, so every switch is off and the
   summing node floats on leakage at 0.216 V. The first pulses pull it to the
   baseband common mode, and that step reaches the driver gates through the
   2 pF coupling capacitors and decays through the 8 kohm gate bias (16 ns).
   The decaying gain modulates the wanted tone, which spreads into the image
   and LO bins. The testbench now starts the summing node at 0.3 V with
   ``.ic``. With that change (schematic, tt):

   ================  ============  ============
   figure            settle 10 ns  settle 20 ns
   ================  ============  ============
   ssb_margin_db     45.94         46.50
   irr_db            53.44         60.27
   lo_leakage_dbc    -47.99        -47.56
   cim3_dbc          -45.94        -46.50
   pout_dbm          -7.69         -7.65
   supply_mw         17.98         18.01
   ================  ============  ============

   A third copy settled 40 ns (schematic, tt):

   ================  ============  ============
   figure            settle 20 ns  settle 40 ns
   ================  ============  ============
   ssb_margin_db     46.50         45.42
   irr_db            60.27         67.26
   lo_leakage_dbc    -47.56        -55.03
   cim3_dbc          -46.50        -45.42
   pout_dbm          -7.65         -7.62
   supply_mw         18.01         18.04
   ================  ============  ============

   Output power and supply power hold within 0.03 dB, but the small tones
   still move by 1 to 7 dB, so the rule that doubling the settling time moves
   no figure by more than 0.2 dB was not met in the first cut. Both supply
   currents still crept by 0.1% (vdd_lo) and 0.8% (vdd_rf) across the 40 ns
   window. The slow mode was vcm, a high-impedance node loaded by the
   divider's coupling networks (see Bias, second cut), and the second cut
   meets the rule with 10 ns of settling (see Run times).

Supply power (open)
-------------------

The whole circuit takes 19.77 mW at tt against 17 mW (``signoff run``, tx
testbench, schematic, after the divider mend and the driver's line buffer).
The driver takes about 4.1 mA from vdd_rf, lo_buf 2.02 mA, the two latches
2.30 mA and the bias cell about 0.43 mA (operating point), and the pulse
path about 7.7 mA (``cml_buf`` 1.39, ``cml2cmos`` 2.35, ties 0.21,
``trip_ref`` 0.05, ``pulse_and`` 3.67), against 4.1 mA planned for it. The
eight switch gates take 36.5 fF each (gate charge from 0 to 1.2 V with the
channel at 0.3 V, tt), so with 20 fF of wire a pulse loads its gate with
about 93 fF, 0.84 mA for the four pulses at 2.4 GHz, and the gates' tapers
and the phase nodes take the rest. Three attempts were made (tx testbench
at tt, ``signoff sim``, schematic):

#. The DC-coupled converters with rising-edge gates of attempt 4 in the
   pulse generator: 19.44 mW. A block testbench of the pulse path (outside the repository, schematic)
   put it at
   7.1 mA (``cml_buf`` 1.36, converters 3.0, gates 2.75), because the
   converters' tails (1 mA) and their stronger output stages replace what
   the ties and ``trip_ref`` saved.
#. The same converters fed directly by the divider, without ``cml_buf``,
   with 150 uA tails, 16 um switches and a 10 um and 20 um gate output:
   16.95 mW and -4.87 dBm at tt, but the divider stopped at ss_hot
   (divider order 0 at 4.7 GHz, no output), because the converter pairs'
   gates, multiplied by the Miller gain of their mirror load, load the
   latch outputs.
#. The lo_buf tail cut from 80 to 72 um on the mended divider: lo_buf falls
   from 2.02 to 1.82 mA and supply power from 19.81 to 19.56 mW, and every
   corner and crossing still divides, but the smallest pulse gap at ss_hot
   falls from -57.6 to -80.1 ps at 5.1 GHz and from +6.6 to -2.5 ps at
   4.9 GHz, and at ss_bcs_cold and 5.1 GHz from -18.7 to -36.3 ps. Not kept.

Meeting 17 mW needs about 2.4 mA less at tt. The pulse path is the only
block far over its plan, and at ss the same path is already too slow for a
full-swing pulse within a quarter period (see Pulse generator, second cut),
so its current cannot be cut without losing the slow corners. The plan's
reserve, a driver bias whose gm does not follow rsil, was tried for output
power (see Output chain, second cut) and gave 0.35 dB at ss_hot.

Crossed corners
---------------

The divider and start-up testbenches were run once at the crossings that the
specification's ranges allow (``make crossed``, ``signoff sim`` of
``signoff/sweeps/crossings.toml``, schematic): ss with bcs passives at 1.08 V
and -20 C, ff with wcs passives at 1.08 V and 85 C, sf and fs at 1.08 V at
-20 C and 85 C, and tt with each passive corner. The first run (30.5 CPU
minutes, second cut) found the divider stopped at ss with bcs passives at
both frequencies, with edges out of order at 4.7 GHz and no swing at
5.1 GHz, where its block testbench had divided at 5.1 GHz. After the mend
(see Divider) the run was repeated on the current design (20.2 CPU minutes).
The smallest pulse gap (ps) and narrowest pulse (ps) at 4.7 and 5.1 GHz, and
the longest start-up settling over the three ramps (ns):

============  ====================  ====================  ==========
crossing      4.7 GHz               5.1 GHz               start-up
============  ====================  ====================  ==========
ss_bcs_cold   15.9, 89.7            -18.7, 116.5          33.9
ff_wcs_hot    14.9, 91.3            18.8, 79.1            45.1
sf_cold       21.0, 84.9            33.6, 64.0            38.6
sf_hot        29.1, 77.1            49.0, 48.6            42.2
fs_cold       17.3, 88.6            23.1, 74.4            37.2
fs_hot        27.5, 78.5            38.4, 59.4            40.1
tt_wcs        10.7, 95.6            13.5, 84.3            46.1
tt_bcs        9.4, 96.6             12.3, 85.6            29.9
============  ====================  ====================  ==========

The divider now runs in order at every crossing. The pulses overlap at
ss_bcs_cold and 5.1 GHz (-18.7 ps), as they do at ss_cold, which the
pulse_gap row holds open. Everywhere else the gap is 9.4 ps or more, and the
fs crossings, where the review expected the gap to be most at risk, keep
17 ps or more. The narrowest pulse, 48.6 ps at sf_hot and 5.1 GHz, shows the
same loss of speed at 1.08 V as ss_hot. The crossing where the divider was
mended is kept as the row divider_order of ``signoff/qmod_crossed.toml`` at
4.7, 4.9 and 5.1 GHz, which CI runs (3.4 CPU minutes). ``make crossed``
itself ends with an error, because the pulse gap at ss_bcs_cold misses.
``signoff/sweeps/crossings.toml`` now includes that file for the crossing,
the divider testbench and the order row, so ``make crossed`` also checks the
order at 4.9 GHz at every crossing. The table above was made before that
change, at 4.7 and 5.1 GHz only.

Drawn core
----------

``qmod_core`` is drawn by ``layout/qmod_core.py`` (``make layout``), which
places the kit's PCells (SG13_dev nmos, pmos, rsil, cmim, ptap1, ntap1) for
each leaf cell and wires them with explicit boxes and vias. The leaf cells
are drawn by ``layout/divider.py``, ``layout/front.py`` and
``layout/back.py`` on the primitives of ``layout/parts.py``. The GDS goes to
``build/gds/`` and the picture ``doc/qmod_core_layout.png`` is made by
``make layout-png`` (``layout/picture.py``).

.. image:: qmod_core_layout.png
   :width: 40%

Sign-off of the drawn core
   ``signoff/qmod.toml`` lists the whole core as one cell with its layout,
   so that the wiring between the leaf cells (the channels, shields and
   pulse wires) is extracted together with them and every deck that holds
   the core simulates it flat from its extraction. The leaf cells stay
   listed as schematics only for the start-up testbench, which holds qdiv
   alone as the load of the bias cell. ``signoff/qmod_core.toml`` checks the
   same layout (DRC, LVS, extraction) and holds the pulse-centre row.

Floorplan
   The I path stands left of the vertical axis and the Q path right, each a
   mirror image of the other. From the bottom up: the summing tracks, the two
   quads side by side, the four pulse gates (one over each quad input, every
   pulse wire the same length and jog), the phase channel, the four
   converters with a weak decision tie between the two of each pair, the
   bias channel, the two ``cml_buf`` and ``trip_ref``, the data channel, the
   master and slave latches (turned over, so that data faces the buffers and
   clocks face ``lo_buf``), the clock channel and ``lo_buf`` (also turned
   over). Signals run on Metal3 tracks in the channels and Metal4 drops to
   the cells' Metal3 ports. Each row's Metal2 rails reach a vss and a vdd_lo
   trunk of Metal4 on each side. The core is 108.8 by 288.3 um (31,363 um2
   in the CI run of 9276ad1).

Matching in the cells
   Every differential pair of the latches, ``lo_buf`` and ``cml_buf`` is
   split into parallel halves placed ABBA, with dummies at the row ends in
   the latches and ``lo_buf``. Load resistors, coupling caps and their
   wiring are drawn as mirror pairs. The extraction puts the p and n wiring of
   each pair within 0.4 fF of each other (``lo_buf`` outputs 11.91 and
   11.91 fF, latch outputs 11.68 and 11.65 fF).

Wiring capacitance and area of the leaf cells (``signoff extract`` of each
leaf layout, run apart from CI, and the bounding box):

==================  ===========  ================
cell                area (um2)   wiring (fF)
==================  ===========  ================
lo_buf              4286         249.5
cml_latch           707          83.7
cml_buf             410          51.8
trip_ref            706          26.2
cml2cmos            730          106.3
cross_couple        19.6         3.3
cross_couple_weak   14.8         2.7
pulse_and           109.9        23.4
switch_quad         150.9        34.6
==================  ===========  ================

The wiring of a cell includes the coupling to the floating bodies of its
rsil resistors, which Magic writes as separate nets. The whole core, with
the channels, shields and trunks, carries 1426 fF of wiring (CI run of
9276ad1). ``make layout`` also writes each leaf cell to its own GDS in
``build/gds/``, from which the table above was extracted.

Faults met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~

Each of these was found by the kit's DRC deck or by the LVS of ``signoff
extract`` on the whole core, and mended in ``layout/qmod_core.py``.

* vdd_lo and vss shorted: the riser that joins a shorter cell's top rail to
  its row's was drawn from the bottom rail of the cells turned over. The
  riser now always starts at the cell's top rail.
* Four nets merged in pairs: the drops of a converter's output and of a tie's
  input, coming from opposite sides of the phase channel, overlapped 0.1 to
  0.2 um apart. The script now refuses any vertical Metal4 run within
  0.51 um of another net's over overlapping heights, and the ties moved out.
* NBL.b, Act.b and pSD.b between abutting pulse gates and converters, whose
  taps end within 0.1 um of the cell edge: the cells now stand 1.6 um apart,
  and each pulse wire takes the same 0.8 um jog to its quad.
* V3.a where two drops of one net landed 0.19 um apart, and V3.b where a
  via was added beside the Via3 that ``lo_buf``'s input pads already have:
  close drops of one net now share one via, and the input pads are joined
  on Metal4 without one.
* M4.b notch where such a shared via met a 0.3 um jog: the jog is as tall as
  the via pad.
* M1.b in the latch tail after its fifth finger made the fingers shorter:
  a vss strap had stayed at the old finger end.

What the extraction found
~~~~~~~~~~~~~~~~~~~~~~~~~

Each step below was judged by the divider testbench of
``signoff/qmod_core.toml`` (``signoff sim``, extracted core, 4.8 GHz) and,
where named, by the tx testbench of ``signoff/qmod.toml`` at tt.

#. First layout, with tracks as long as their ports needed: the pulse
   centres spread by 2.34 ps at tt and image rejection fell from 81.6 dBc
   (schematic) to 35.1 dBc (tx). The converters' input tracks differed by
   22 um, and neighbouring phase tracks switching in opposite directions ran
   side by side for 60 to 70 um, so that the edge tracks and the middle
   tracks saw different Miller loads. Fix: every group of matched tracks
   takes the span of its widest member, and a Metal3 shield on vss runs
   between every two matched tracks across the core. The spread fell to
   0.22 ps at tt and image rejection rose to 62.6 dBc.
#. At ss_hot the divider then stopped at 4.8 GHz, and with the divider
   running (a shield pitch of 2 um) the pulses stayed at vdd_lo. The data
   nets carried 31 to 33 fF of wiring against the 15 fF estimated in the
   schematic, and the decision nodes, which had no wire load in the
   schematic, carried 11 fF on tracks to ties at the ends of the gate row.
   Removing only the decision nets' wiring from the extracted netlist gave
   full pulses again. Fix: each converter pair now faces its decision
   ports across its weak tie, which stands in the converter row, with about
   8 um of Metal4 a side (5.5 to 5.7 fF with the tie), and the latches run at
   1.35 mA on 400 ohm loads in place of 1.15 mA on 470 ohm (a tail of 54 um
   in five fingers, loads of 56.8 um). Tried in the extracted netlist, the
   latch with both changes divided at ss_hot and 5.1 GHz, where the lower
   load alone lost its swing and the higher current alone lost the order,
   and it kept its loop gain at ss_bcs_cold and 4.7 GHz.
#. A net whose track lies nearer its ports has shorter drops, so the drops
   of each matched group were made equal by continuing the short ones past
   their tracks. In the data and clock channels this brought the divider's
   quadrature error from -0.25 to -0.07 degrees at tt, and it is kept there.
   In the phase channel it made the centre spread worse (ss_hot 2.76 ps
   against 2.32 ps), because the continued drops run beside the drops of
   other phases, and it was taken out there.

The row pulse_centre_spread holds at tt (0.196 ps) and ff_cold (0.107 ps)
but not at ss, where the pulses are slower (ss_cold 1.50 ps, ss_hot
2.37 ps, CI run of 9276ad1). At ss the
rises of the four pulses agree within 0.6 ps, while p0 ends early and p180
ends late, so phase_qb falls early and phase_q late. The four phase nets
carry equal totals within 0.5 fF, but their mutual coupling is not equal
(0.64 fF from phase_i to phase_qb, 1.0 to 1.2 fF between the other pairs),
because each gate's a and b drops run side by side for a length set by the
order of the tracks. The schematic, without wire loads, spreads by 0.03 ps
at ss_cold. The row stands in ``signoff/pending`` with these three attempts.

Planted faults on the drawn core
   The first CI run on the drawn core (1e900fb) did not catch the planted
   slip in the divider, because the patch changed only ``spice/qdiv.spice``,
   which no longer reaches the simulation once the core is extracted from
   its layout. The patch now makes the same slip in the schematic and in the
   layout script, and the fault rebuilds both with ``make layout``, so that
   the LVS still matches and the extracted divider stops (order 0 at tt and
   4.7 GHz, ``signoff sim``). The layout fault, a 30 um detour on the p90
   wire, takes the centre spread at tt from 0.196 to 0.486 ps (``signoff
   sim``), but signoff judges a fault only on a row that holds at every
   corner, so it stays in ``signoff/pending`` with the row.

Simulating the extracted core
   Magic writes each finger as its own device and 2109 coupling capacitors,
   so the extracted core has 406 transistors and 148 rsil segments against
   148 transistor instances in the schematic. One divider run at tt took
   9.5 CPU minutes with the sparse solver ngspice uses by default, against
   1 minute on the schematic. With ``.options klu`` it took 3.0 minutes, and
   its waveforms agreed with the default solver's within 10 nV over 2 ns, so
   the divider and tx decks use KLU. One tx run at tt then took 3.7 CPU
   minutes. Trapezoidal integration at 2 ps gave the same pulse figures
   within 0.01 ps at tt in half the time, but the divider deck keeps gear at
   1 ps, which has held at every corner so far. Counted again in the
   netlist that the CI run of d9bf810 simulated, the extracted core holds
   408 MOS fingers and 2060 wiring capacitors, so the counts above are off
   by 2 and 49.

Model
-----

The real-number model (``model/qmod.sv``, built by Verilator with ``make
model``) takes its parameters from a parameter run that the tx testbench
makes in the same ngspice session, before its two-tone run, at the same
corner and mismatch sample. The parameter run holds the baseband at its
common mode to 10.5 ns, then steps the DC baseband through I up, Q up, Q
down and I down, eight LO periods a level, at sqrt(3)/2 of the tone's peak.
``tools/model_params.py`` reads from it the divider crossings and the four
pulse edges at half swing at the end of the common level, and the LO
phasors of the summing node and of rf_out at the end of each level, less
the common level's (so that LO leakage does not enter the gains). An AC
analysis from the summing node to rf_out gives the tank's shape. The model
runs four pulses of the measured edges, the two quads' gains and delays that
the edges do not explain, each path's factor through the driver, and a
bandpass fitted to the tank. Nothing of the two-tone run reaches it.

Model against the transistors
   The row model_agreement compares the model's image rejection at the tx
   conditions with the two-tone run's. Three ways of reading the path gains
   were tried on the same records (the tx testbench at every corner and the
   eight samples, ``signoff sim`` on the working tree before 57f607c,
   extracted core). The table gives image rejection in dBc:

   ============  ==========  ==========  ==========  ==========
   case          transistor  summing     summing     rf_out
                 two-tone    node        node, lag   (kept)
   ============  ==========  ==========  ==========  ==========
   tt            65.46       69.69       66.29       66.43
   ss_cold       37.63       37.70       37.49       37.53
   ss_hot        45.18       44.96       44.37       44.07
   ff_cold       71.92       69.64       66.19       70.41
   sample 1      42.31       38.09       37.94       42.70
   sample 2      36.79       39.18       39.13       36.51
   sample 3      38.53       40.95       40.84       38.57
   sample 4      41.65       38.97       39.09       41.91
   sample 5      38.33       36.98       36.90       38.44
   sample 6      48.43       43.38       43.62       49.01
   sample 7      29.92       31.86       31.88       29.88
   sample 8      33.44       33.49       33.53       33.52
   worst error               5.05        5.73        1.51
   ============  ==========  ==========  ==========  ==========

   #. Gains at the summing node, with the tank's slope from the AC
      analysis. The corners agreed within 2.3 dB but for tt (4.23 dB), while
      the samples missed by up to 5.05 dB. The first version, with levels of
      2.5 ns, also read a phase error that was still settling: the last
      five periods of a level gave 53 to 70 dBc, so the levels were
      lengthened to eight periods and ordered I, Q, Q, I so that a slow
      drift reaches both paths alike.
   #. The same with each path's settling after its own step taken as a lag
      (the first moment of the per-period phasors, leaving out the first
      period, which depends on where the step falls among the pulses). It
      mended tt (0.83 dB) but moved ff_cold to 5.73 dB and left the
      samples.
   #. Gains read at rf_out. The samples' error is made in the driver and
      tank: the gains at the cascode sources agree with the summing node,
      while those at the drains and rf_out follow the transistors (sample 1:
      38.6 dBc at the cascode sources, 42.4 at the drains, 42.3 in the
      two-tone run). A sample with 49 mV between its drains treats I and Q
      differently in the tank, so the model carries that as a factor on
      each path, the driver's share. A staircase around the circle (eight
      angles at the tone's peak), which would catch a compression that
      depends on I and Q together, read within 0.06 dB of the single-path
      levels at samples 1 and 2 (and 0.9 dB higher at ss_cold, where the
      two-tone run agrees with the single-path levels), so no such term is
      modelled. rf_out rings down
      through the balun for several periods, so each level's phasor is the
      last period's plus the geometric remainder of the last three periods'
      changes. Worst error 1.51 dB at ff_cold, kept. The CI run of d9bf810
      gave 0.90, 0.10, 1.11 and 1.41 dB at tt, ss_cold, ss_hot and ff_cold,
      and 0.03 to 0.58 dB over the samples.

   The remainder's estimate takes one mode. The demodulation's image term
   rings at the conjugate ratio, which it leaves in: on a ringing of 0.6 a
   period at 30 degrees it is 0.13% off where the last period alone is
   0.72% off (the case of the unit test). At tt and ff_cold, where image
   rejection is near 70 dBc, a gain error of 0.05% in one path moves it by
   up to 3 dB, so the agreement there has about 0.5 dB to spare.

Trim reach at ss_hot
   The trim run at ss_hot (both DACs at full scale from the start, read at
   the summing node against the common level, ``signoff sim`` at ss_hot on
   the working tree before 57f607c) gave -30.63 dBc for the weaker DAC with
   units of 1 um by 2 um, against -30 dBc needed. The operating point cannot
   serve, because the divider rests at its symmetric state there with
   every switch half on, and the DACs' current then spreads over all four
   pins (1.35 mV of offset at tt, against the 8.7 mV that 87 uA makes
   across 100 ohm). The units are now 1.15 um by 2 um (3.2 uA at tt), which
   gives -29.51 dBc at ss_hot (``signoff sim`` of 57f607c).

Planted fault on the model row
   The fault of the model's band row must take it under 33 dBc at tt. A
   final inverter of the p90 gate at half width left it at 36.6 dBc
   (transistors 36.8 dBc), and the whole p90 output buffer at half width at
   33.3 dBc (transistors 33.3 dBc), both tx runs at tt with the core
   extracted on copies of the working tree before 57f607c, read by the kept
   model. Neither is caught, because the model follows the transistors,
   whose image rejection the slip leaves 0.3 dB above the limit. The Q
   ``cml_buf`` at half width stopped the Q path altogether, so that the
   parameter run found no Q gain and the model could not be built (a
   parameter run at tt on a copy). The whole-buffer slip is kept as the
   planted fault and stands in ``signoff/pending``.

Divider testbench integration
   The divider testbench now integrates with the trapezoidal rule at a 2 ps
   step in place of gear at 1 ps. At 4.8 GHz on the extracted core
   (``signoff sim`` of ``signoff/qmod_core.toml``) the pulse centre spread
   read 0.196, 1.503, 2.366 and 0.107 ps at tt, ss_cold, ss_hot and ff_cold,
   against 0.196, 1.50, 2.37 and 0.107 ps with gear (CI run of 9276ad1), and
   at tt the narrowest pulse, the widest and the gap moved by 0.01 ps or
   less. One run at tt with gear took 6.2 CPU minutes on this machine, and
   the drawn core's notes above found the trapezoidal rule at half the time.

   The step then went from 2 ps to 4 ps for every row but the centre
   spread, which keeps 2 ps through its own condition. On the extracted
   core (``signoff sim`` of ``signoff/qmod.toml``, tt, ff_cold and ss_hot at
   4.7 and 5.1 GHz) the pulse gap moved by 0.15 ps at most (7.33 to 7.18 ps
   at ss_hot and 4.7 GHz), the gap at the switch threshold by 0.18 ps, the
   switch gates' peak by 2 mV, the smallest swing by 0.005 of vdd and the
   centre spread by up to 0.011 ps, and a run took 64 to 83 s against 116 to
   121 s at 2 ps, with five runs beside each other. At ss_cold, samples 1
   and 2 of the slow pulse rows read the same swing within 0.002 and the
   same gap within 0.07 ps at either step. Where the pulses overlap, the CI
   run of 098e7aa moved further against the CI run of 72a5697: the pulse
   gap by 0.34 ps at ss_cold and 5.1 GHz and the gap at the switch
   threshold by 0.56 ps at ss_hot and 4.9 GHz.

Run times
---------

Model and trim runs
   The tx session now adds a parameter run of 23.8 ns, an AC sweep of 51
   points and the operating point to its two-tone run. On this machine a
   tx session at tt took 11.8 CPU minutes, of which the parameter run about
   3.7, and the two-tone run alone 7.9 (``signoff sim``, the same tt run
   before the parameter run was added). The rows of the model alone and the
   trim row run without the two-tone run, about 4 CPU minutes each. The
   planted divider fault moved to ``signoff/qmod_crossed.toml``, where it
   reruns the order row at one corner and three frequencies (three divider
   runs in place of twelve).

Model: CI
   ``.ci/run`` on a fresh clone of d9bf810, with an empty HOME and no shared
   folder beside it (so the lock check had nothing to compare), took 51.7
   minutes on eight cores and 203.9 CPU minutes (user and system time of
   the shell), and ended with exit 0: SIGNOFF OPEN for ``qmod.toml`` (13 of
   17 rows met, the rest and the Q buffer fault in ``signoff/pending``),
   SIGNOFF OPEN for ``qmod_core.toml`` (DRC, LVS and extraction passed) and
   SIGNOFF PASS for ``qmod_crossed.toml`` with the divider fault caught.
   The 100-sample record ran on five cores beside it. The spec rows of
   ``qmod.toml`` took 35 minutes of the 51.7. This machine is slower than
   the one of the earlier records (a tx two-tone run at tt took 7.9 CPU
   minutes against 3.7), so the drawn core's CI would have taken an
   estimated 290 CPU minutes here. By the same estimate the divider
   integration and the divider fault's move save about 100 CPU minutes, and
   the model's runs add about 57. On two cores this CI is an estimated 105
   to 110 minutes, which was not run.
   After the datasheet, a shared argument reader for the model and a fix
   that passes the model's conditions as plain floats, ``.ci/run`` was run
   again the same way on a fresh clone of 427b752, with nothing else on the
   machine. It took 37.1 minutes on eight cores and 197.4 CPU minutes, ended
   with exit 0 and printed the same figures and verdicts. After a review
   that shared the band sweep and the figure reader between the tx post
   script and the plots (the post script gave the same figures to the last
   digit on that run's records), it was run once more on a fresh clone of
   67012b1: 37.8 minutes and 205.0 CPU minutes, exit 0, the same figures
   and verdicts. Two runs of the same CI differ by about 4% in CPU time
   here, and both sit at the 200 CPU minutes that a machine of two cores
   allows.


Switch rows and start-up loads: CI
   ``.ci/run`` on a fresh clone of 72a5697, with an empty HOME and nothing
   else on the machine, took 42.5 minutes on eight cores and 223.6 CPU
   minutes (user and system time of the shell), and ended with exit 0: SIGNOFF
   OPEN for ``qmod.toml`` (14 of 19 rows met, the rest and the Q buffer
   fault in ``signoff/pending``), SIGNOFF OPEN for ``qmod_core.toml`` (DRC,
   LVS and extraction passed, the centre spread pending) and SIGNOFF PASS for
   ``qmod_crossed.toml``. That is 18.6 CPU minutes more than the run of
   67012b1 and above the 200 CPU minutes that a machine of two cores allows.
   The start-up testbench now holds the pulse path, which doubled each of
   its runs (13 to 26 CPU seconds at tt, ``signoff sim``), and a divider run
   with the switch readings took the same 3.3 CPU minutes as before.
   The tx sessions at tt (the two-tone session and the model row's) took
   18.0 CPU minutes on e9c0fe3 and 17.8 on 72a5697, run side by side. The
   start-up runs account for about 5 of the 18.6 CPU minutes, and the rest
   was not traced to a bench. The CI is over its budget of about 200 CPU
   minutes by 12%, which is not mended in this landing. An earlier run of
   the same CI on f83d34a, with
   other simulations on the machine, took 56.0 minutes and 235.4 CPU
   minutes. After the README, the datasheet and the pending reasons were
   brought to that run, ``.ci/run`` was run once more the same way on a
   fresh clone of 5183dc1: 40.8 minutes and 218.3 CPU minutes, exit 0, the
   same figures and verdicts.

Slow corners' pulse rows: CI
   ``.ci/run`` on a fresh clone of 098e7aa, with an empty HOME, only PATH,
   PDK_ROOT and CI in its environment, a copy of the shared folder beside it
   and other simulations on three cores, took 45.8 minutes on eight cores
   and 205.5 CPU minutes (user and system time of the shell), and ended with
   exit 0: SIGNOFF OPEN for ``qmod.toml`` (14 of 19 rows met, as before),
   SIGNOFF OPEN for ``qmod_core.toml`` (DRC, LVS and extraction passed, the
   centre spread and the three slow pulse rows pending) and SIGNOFF PASS for
   ``qmod_crossed.toml``. The sixteen sample runs of the slow pulse rows add
   about 20 CPU minutes at a 4 ps step, and the divider testbench's other
   runs, now at 4 ps but for the centre spread, cost about a third less than
   at 2 ps, so the whole CI took 12.8 CPU minutes less than the run of
   5183dc1 (218.3). It is near the budget of about 200 CPU minutes, which
   is not met.

First cut
   One whole-circuit tx run (73 ns at steps of 1 ps or less) took 15 CPU
   minutes alone and 22 minutes with nine runs on eight cores. The circuit
   had 394 transistors, 288 of them separate instances in the pulse path.
   ``.ci/run`` on a fresh clone took 43.6 minutes on eight cores (280 CPU
   minutes).

Second cut: CI
   ``.ci/run`` on a fresh clone of the second cut, with an empty HOME and
   the shared folder beside it, took 12.2 minutes on eight cores (72.5 CPU
   minutes), and ended with SIGNOFF OPEN and exit 0. The twelve tx runs, the
   twelve divider runs with their twelve fault reruns and the start-up runs
   make up almost all of it.

Divider mend and driver line buffer: CI
   ``.ci/run`` on a fresh clone of b57bf15, with an empty HOME and the
   shared folder beside it, took 9.1 minutes on eight cores (52.2 CPU
   minutes, user and system time of the shell), and ended with exit 0:
   SIGNOFF OPEN for ``qmod.toml``, both planted faults caught, and SIGNOFF
   PASS for ``qmod_crossed.toml``. On a machine of two cores that is an
   estimated 27 to 30 minutes, which was not run.
   A second run, on 97d786a after the crossings sweep began to include the
   crossed-corner file, took 8.1 minutes (47.4 CPU minutes) in a fresh clone
   in /tmp with an empty HOME, ended with exit 0, and printed the same
   figures.

Drawn core: CI
   ``.ci/run`` on a fresh clone of 9276ad1, with an empty HOME and the
   shared folder beside it, took 28.3 minutes on eight cores (145.1 CPU
   minutes, user and system time of the shell) and ended with exit 0:
   SIGNOFF OPEN for ``qmod.toml`` with both planted faults caught, SIGNOFF
   OPEN for ``qmod_core.toml`` (DRC, LVS and extraction passed, the centre
   row and its fault open) and SIGNOFF PASS for ``qmod_crossed.toml``. Of
   the 28.3 minutes, ``qmod.toml`` took about 18.5 (9.7 for the rows and
   8.6 for the faults, each fault rerunning its row at every corner),
   ``qmod_core.toml`` about 7 and ``qmod_crossed.toml`` about 3. On two cores that is an estimated 75 to 80 minutes, which was
   not run. A first run on 1e900fb stopped after ``qmod.toml`` with the
   divider fault uncaught (see Drawn core), after 23.2 minutes and 136.6 CPU
   minutes, and printed the same figures.
   After a review that merged the two latch pair rows into one helper and
   left the core's GDS unchanged (an XOR of every layer is empty), ``.ci/run``
   was run again on a fresh clone of 10c3d77 the same way. It took 28.6
   minutes (150.5 CPU minutes), ended with exit 0 and printed the same
   figures in all three configurations.

Second cut: simulator settings
   The second cut had 143 transistor instances (164 devices counting
   multipliers), 90 of them in the pulse path, a count first given here as 181
   by mistake. The tx testbench was run with gear at a 1 ps maximum step and
   with trapezoidal integration at a 4 ps step, both with 10 ns of settling
   (``signoff sim``, schematic). The tt columns are the kept design. The
   ff_cold columns were run on the design before the decision ties were
   weakened, the same circuit in both. ss_hot was also run on that design and
   gave no output in either run, so ff_cold is the second corner with a
   spectrum.

   ===============  ==========  ==========  ==========  ==========
   figure           tt, gear    tt, trap    ff, gear    ff, trap
                    1 ps        4 ps        1 ps        4 ps
   ===============  ==========  ==========  ==========  ==========
   ssb_margin_db    49.897      49.894      40.72       40.77
   irr_db           75.84       75.85       95.03       94.04
   lo_leakage_dbc   -57.38      -57.36      -53.88      -53.92
   cim3_dbc         -49.897     -49.894     -40.72      -40.77
   pout_dbm         -5.4214     -5.4217     -2.711      -2.709
   supply_mw        19.940      19.942      30.558      30.563
   CPU minutes      7.1         2.3
   ===============  ==========  ==========  ==========  ==========

   No figure within 10 dB of its limit moved by more than 0.05 dB, and the
   trapezoidal run costs a third of the gear run (CPU time of ``signoff
   sim`` at tt with one other run on the machine). The tx testbench uses
   trapezoidal integration at 4 ps. The divider testbench, which times edges
   in picoseconds, keeps gear at 1 ps.

Current design: one tx run
   With the divider mend and the driver's line buffer (148 transistor
   instances, 171 devices counting multipliers), one tx run at tt took
   1.3 CPU minutes (``signoff sim``, trapezoidal at 4 ps, on an otherwise
   idle machine, timed by the shell).

Second cut: settling time
   The tx testbench starts the divider with a current kick and the summing
   node at the baseband level, then settles 10 ns before its 53.333 ns
   window. A copy that settled 20 ns was run at tt and ff_cold (trapezoidal,
   4 ps, ``signoff sim``, schematic, on the design before the decision ties
   were weakened):

   ===============  ==========  ==========  ==========  ==========
   figure           tt, 10 ns   tt, 20 ns   ff, 10 ns   ff, 20 ns
   ===============  ==========  ==========  ==========  ==========
   ssb_margin_db    49.94       49.88       40.77       40.76
   irr_db           75.04       94.75       94.04       107.92
   lo_leakage_dbc   -57.62      -56.37      -53.92      -54.01
   cim3_dbc         -49.94      -49.88      -40.77      -40.76
   pout_dbm         -5.4140     -5.4126     -2.7091     -2.7092
   supply_mw        19.926      19.927      30.563      30.563
   ===============  ==========  ==========  ==========  ==========

   Counter-IM3 and the SSB margin, the only figures within 10 dB of their
   limits, moved by 0.06 dB or less, and output and supply power by less
   than 0.002 dB, so 10 ns meets the rule. Image rejection and LO leakage lie
   more than 25 dB from their limits and move by up to 20 dB, because they
   are residues near the noise floor of the record. The driver's gate bias
   still settles in common mode with 3.4 ns at tt (see Output chain), which
   the 10 ns leaves at about 5% of an initial error, and the kick and the
   summing node's .ic keep that error small.

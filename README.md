# qmod

qmod is the 2.4 GHz direct-conversion quadrature modulator of a body-worn
patch monitor chip, in IHP SG13G2 on sg13_lv devices at 1.2 V. It upconverts a
differential I/Q baseband to the 2.4 GHz ISM band with a 25% duty-cycle passive
voltage-mode mixer. A 2xLO input at 4.7 to 5.1 GHz is divided by two into four
50% phases, CMOS gates turn them into four non-overlapping 25% pulses, and the
pulses drive two NMOS switch quads that connect the I and Q baseband, a quarter
of the LO period at a time, to one shared summing node. A cascode driver, an LC
tank and a lumped balun deliver the result into 50 ohm. Only one quad conducts
at a time, so I and Q sum without loading each other and no baseband buffer is
needed.

```
lo2x_p/n ─► lo_buf ─► cml_latch M ─► cml_latch S ─┐      i_p, i_n, q_p, q_n
                          ▲ (inverted)             │ ───► 2 × cml_buf ─► 4 × cml2cmos ─► 4 × pulse_and ─► p0 p90 p180 p270
                          └────────────────────────┘       (trip_ref biases all four, cross_couple ties I/Ib and Q/Qb)
bbi_p/n ─► switch_quad I (p0, p180, straight) ─┐
                                                ├─► sum_p/n ─► driver ─► balun ─► rf_out (50 Ω)
bbq_p/n ─► switch_quad Q (p90, p270, crossed) ─┘
trim_i, trim_q ─► trim_dac ─► bb pins        bias ─► vbn, vcm, ibias_drv, vbp_trim
```

## Results

This is the second cut of every block at the transistor level, with the
core (divider, pulse generator and both switch quads) drawn in `layout/`
and extracted, and the real-number model of the whole modulator in
`model/`. Every figure below comes from `signoff run` in the CI run of
commit 098e7aa (the run that `make check` makes), with the core
simulated from its Magic extraction (every finger a device, wiring
capacitance, no wire resistance) and the driver, balun, bias cell and trim
DAC from their schematics. The tx figures come from one whole-circuit
session a corner at a 2xLO of 4.8 GHz, the mismatch rows from eight
fixed-seed samples at tt (at ss_cold and ss_hot where the row says slow),
and the divider rows from 4.7, 4.9 and 5.1 GHz. The rows marked
`make slow-mismatch` come from that target's run on the same circuit
outside CI, where an SSB margin of -100 dB marks a wanted sideband under
-30 dBm, and the row marked `make mismatch` from the 100-sample record of
57f607c, whose circuit is the same but for the driver's pull-up. The
start-up rows simulate the bias cell with the divider and the pulse
path from the schematics. Rows marked model come from the model, whose parameters the tx
session reads from its own parameter run on the extracted core. A row that
is not met stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Met | View |
|---|---|---|---|---|---|---|---|
| function_typical (SSB margin) | at least 20 dB at tt | 50.74 |  |  |  | yes | extracted |
| function (SSB margin) | at least 20 dB | 50.74 | 36.98 | 41.38 | 41.85 | yes | extracted |
| image_rejection | at least 33 dBc | 65.51 | 37.68 | 45.22 | 71.82 | yes | extracted |
| image_rejection_mismatch | at least 33 dBc, 8 samples | 29.97 to 48.51 |  |  |  | no | extracted |
| image_rejection_stretch | at least 40 dBc, 8 samples (stretch) | 29.97 to 48.51 |  |  |  | stretch, no | extracted |
| lo_leakage | at most -30 dBc | -55.50 | -47.63 | -48.96 | -55.10 | yes | extracted |
| lo_leakage_mismatch | at most -30 dBc, 8 samples | -54.50 to -45.87 |  |  |  | yes | extracted |
| counter_im3 | at most -45 dBc at tt | -50.74 |  |  |  | yes | extracted |
| output_power | at least -6 dBm | -5.50 | -8.24 | -8.56 | -2.98 | no | extracted |
| supply_power | at most 17 mW at tt | 19.56 |  |  |  | no | extracted |
| divider_order | 1 at 4.7, 4.9, 5.1 GHz | 1 | 1 | 1 | 1 | yes | extracted |
| bias_startup | at most 1000 ns | 37.7 | 52.8 | 56.3 | 23.9 | yes | schematic |
| model_agreement | at most 2 dB | 0.93 | 0.12 | 1.10 | 0.53 | yes | model and extracted |
| model_agreement_mismatch | at most 2 dB, 8 samples | 0.03 to 0.62 |  |  |  | yes | model and extracted |
| pulse_gap | at least 0 ps (own row) | 8.14 | -47.72 | -144.27 | 3.35 | no | extracted |
| switch_gap | at least 0 ps (own row) | 10.92 | -31.20 | -33.05, none at 5.1 GHz | 2.12 | no | extracted |
| switch_gate_max_v | at most 1.5 V (own row) | 1.27 | 1.17 | 1.15 | 1.38 | yes | extracted |
| driver_vds_max | at most 1.5 V (own row) | 1.20 | 1.08 | 1.08 | 1.32 | yes | extracted |
| model_band_irr | at least 33 dBc at tt (own row) | 65.41 |  |  |  | yes | model |
| trim_full_scale | at least -30 dBc at ss_hot (own row) |  |  | -29.51 |  | yes | model |
| pulse_centre_spread | at most 0.35 ps (qmod_core) | 0.196 | 1.503 | 2.366 | 0.108 | no | extracted |
| divider_order, ss with bcs passives | 1 at ss_bcs_cold (qmod_crossed) | 1 (ss_bcs_cold) |  |  |  | yes | extracted |
| pulse_swing_slow_mismatch | at least 0.9 of vdd_lo, 8 samples (qmod_core) |  | 0 to 1.10 | 0 to 0.48 |  | no | extracted |
| pulse_order_slow_mismatch | 1, 8 samples (qmod_core) |  | 1 in 2 of 8 | 1 in 0 of 8 |  | no | extracted |
| pulse_gap_slow_mismatch | at least 0 ps, 8 samples (qmod_core) |  | -350.01 to -3.18 | -358.85 to -102.59 |  | no | extracted |
| function_slow_mismatch | at least 20 dB, 8 samples (`make slow-mismatch`) |  | -100 to 25.69 | -100 to 16.67 |  | no | extracted |
| image_rejection_slow_mismatch | at least 33 dBc, 8 samples (`make slow-mismatch`) |  | -0.46 to 25.69 | -0.56 to 16.67 |  | no | extracted |
| lo_leakage_slow_mismatch | at most -30 dBc, 8 samples (`make slow-mismatch`) |  | -41.89 to 48.21 | -30.38 to 13.53 |  | no | extracted |
| model_lo_leakage_long | at most -30 dBc, 100 samples (`make mismatch`) | -65.5 to -27.1 |  |  |  | no | model |

The model agrees with the transistors' two-tone run within
1.10 dB at every corner and sample. driver_vds_max is the largest
drain-source or gate-terminal voltage of a driver device, which the
cascode's gate at vdd_rf sets against the bulk, while the drains peak at
1.69, 1.41, 1.39 and 2.04 V at tt, ss_cold, ss_hot and ff_cold. It reads the path gains at
rf_out, because a mismatch sample's driver and tank treat I and Q
differently by up to several dB of image rejection, which gains read at the
summing node miss. `doc/datasheet.rst` gives the error budget that the
model splits by block, the 100-sample mismatch record and the plots.

The divider testbench also reads the switch gates from t = 0, so that the
first pulse after rest counts, for the largest voltage from a gate to vss or
to a channel (switch_gate_max_v), and the gap between two switches' on-times
at their threshold with the channel at 0.2 V (switch_gap), taken from a
replica switch swept in the same deck. At ss_hot and 5.1 GHz the pulses are
no clean quarters and never cross the switch threshold as four separate
pulses, so switch_gap prints nothing there. `signoff/qmod_crossed.toml` adds one
crossed corner, ss devices with bcs passives at 1.08 V and -20 C, where the
divider once stopped. Its row divider_order holds there at 4.7, 4.9 and
5.1 GHz with the core extracted, and its planted fault `slave_not_inverted`
(the slave fed back without inversion) must fail that row.

`signoff/qmod_core.toml` signs off the drawn core itself: DRC with the
kit's KLayout deck, LVS and extraction by Magic and netgen, and the spread of
the four pulse centres at the switch gates about their ideal quarter
spacing, with the whole circuit around the core so that the quads see the
driver's input. The core is 108.8 by 288.3 um (31,363 um2) and carries
1426 fF of wiring capacitance (the figures of that run's LVS and extraction). Drawing it showed three faults that the schematic hid: coupling
between neighbouring phase tracks, which took image rejection at tt to
35 dBc until the tracks were shielded and given equal spans, wiring on the
converters' decision nodes, which stopped the pulses at ss_hot until the
decision ties were moved beside the converters, and wiring on the divider,
which stopped it at ss_hot and 5.1 GHz until the latches were given 17%
more current on 15% lower loads. The centre spread still misses at ss,
where the Q pair's falling edges are skewed by unequal coupling between the
phase wires.

![qmod_core layout](doc/qmod_core_layout.png)

The pulse path is slow at 1.08 V with ss models. At ss_cold and ss_hot the
pulses overlap at 4.9 and 5.1 GHz, and output power falls to about
-8.5 dBm. Over mismatch at ss_cold and ss_hot the modulator mostly does not work:
the pulse gates need more overlap of their input phases than a quarter
period there, the converters' mismatch moves the phases' duty by several
percent, and the pulses are lost or overlap in nearly every sample, so 15
of the 16 samples miss the SSB margin of 20 dB and every one misses image
rejection (the core's pulse rows and `make slow-mismatch`, extracted core). At tt the
same mismatch spreads image rejection below the limit in one of the eight
samples and in 20 of the model's 100, and takes LO leakage to -27.1 dBc in
one of the 100 (the model's record of 57f607c). The pulse path draws about 7.7 mA against the 4.1 mA
planned, which takes supply power to 19.56 mW.
A third cut, with every pulse timed from two rising edges and the switch
gates AC-coupled to a bias that follows their threshold, was built in three
designs side by side on the pulse path testbench, and the one that made
pulses at every corner on the schematic was drawn. It is not in the
product: on its extracted core it made no pulses at ss_hot, and on the
schematic its counter-IM3 at tt read -43.7 dBc once settled.
Four more pulse paths were built for the slow corners' mismatch. One kept
its pulses there on the schematic, but drawn and extracted it lost full
swing in 6 of the 16 samples at ss, and in the whole circuit on the
schematic it missed image rejection over those samples, so the product
keeps the second cut. `doc/design_notes.rst` gives each failure
with its cause and the attempts made, and `doc/design_review.rst` the review of the plan with the test that
covers each finding.

One whole-circuit tx session with the core extracted (the parameter run of
23.8 ns, the AC sweep and the two-tone run of 63.3 ns, trapezoidal
integration at a 4 ps maximum step, KLU) took 11.8 CPU minutes at tt on the
machine of this cut (`signoff sim`, single-threaded), of which the two-tone
run alone 7.9. The CI time of each landing is recorded in
`doc/design_notes.rst` (Run times).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd_lo | supply | 1.2 V (1.08 to 1.32 V) for the divider, pulse path, bias and trim DAC |
| vdd_rf | supply | 1.2 V for the driver, returned through the tank and balun inductors |
| vss | supply | ground |
| lo2x_p, lo2x_n | input | 2xLO, 4.7 to 5.1 GHz, 400 mVpp differential, AC-coupled on chip, no termination |
| bbi_p, bbi_n | input | I baseband, 0.3 V common mode, 400 mVpp differential |
| bbq_p, bbq_n | input | Q baseband, as I |
| rf_out | output | 2.4 GHz output into 50 ohm, DC-blocked on chip |
| trim_i5..trim_i0 | input | I offset trim, sign-magnitude (bit 5 is the sign), static CMOS |
| trim_q5..trim_q0 | input | Q offset trim, as I |

With I = cos and Q = sin the wanted sideband is the upper one (LO plus
baseband). Every figure below is taken at trim code 0, where every trim
source is off.

## Using it

You need xschem, ngspice 45, KLayout with its Python, Verilator 5, the IHP
SG13G2 PDK in `$PDK_ROOT` with its models compiled for ngspice and its
KLayout PCells, Python 3 with NumPy, GNU make and patch, and the `signoff`
command, which is the project's sign-off.
`signoff` runs the project's testbenches at the typical, slow and fast
corners and over mismatch, and holds each figure to the specification. Its
last line is its verdict, and only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws the core and runs the tx testbench at tt through `signoff sim`, printing its figures |
| `make layout` | draws `qmod_core` from the kit's PCells into `build/gds/` (`layout/qmod_core.py`, run by KLayout) and collects its schematic for LVS |
| `make layout-png` | redraws `doc/qmod_core_layout.png` from the GDS (`layout/picture.py`) |
| `make model` | builds the real-number model (`model/qmod.sv`) with Verilator into `build/model/` |
| `make check` | netlists everything, draws the core, runs the unit tests, then `signoff run` whole on each configuration in `signoff/` (`qmod.toml`, `qmod_core.toml` and `qmod_crossed.toml`) |
| `make test` | the unit tests of the measurement scripts and the model alone |
| `make crossed` | the divider and start-up testbenches at the crossed corners, outside CI: ss with bcs passives at 1.08 V and -20 C, ff with wcs passives at 1.08 V and 85 C, sf and fs at 1.08 V and -20 C and 85 C, and tt at 1.2 V with wcs and with bcs passives |
| `make pulse-mismatch` | the block mismatch run of the pulse edges at the switch gates, one device group at a time, outside CI |
| `make pulse-path` | the pulse path testbench (the divider driving `pulsegen` on its own supply into both quads and the driver's input) at four corners and 4.7, 4.9 and 5.1 GHz on the schematic, outside CI |
| `make mismatch` | the model's image rejection and LO leakage over 100 mismatch samples at tt, each from its own parameter run on the transistors (`signoff/sweeps/mismatch.toml`), outside CI |
| `make slow-mismatch` | the whole-circuit rows function, image rejection and LO leakage over eight mismatch samples at ss_cold and at ss_hot (`signoff/sweeps/slow_mismatch.toml`, 16 tx sessions), outside CI |
| `make plots` | the datasheet's plots (`tools/plots.py`, which needs matplotlib, installed by the target) from the tx runs of the last `signoff run`, outside CI |

`.ci/run` installs what CI needs, prints `signoff/pending` and calls
`make check`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves: `qdiv`, `pulsegen`, `qmod_core`, `qmod` |
| `layout/` | the drawn core: `qmod_core.py` places and wires the leaf cells of `divider.py`, `front.py` and `back.py`, drawn on the primitives of `parts.py` |
| `benches/` | ngspice testbenches: `tx` (a parameter run for the model, a trim run and the two-tone run in one session), `divider`, `startup`, and `pulse_mismatch` and `pulse_path` (outside CI) |
| `model/` | the real-number SystemVerilog model `qmod` and the testbench that runs one tone pair through it |
| `tools/` | measurements run after each bench: tone figures and driver voltages, the model's parameters and figures, phase order, pulse timing and the switch gates, settling, the pulse path figures, the pulse-edge mismatch run, and the datasheet's plots |
| `tests/` | unit tests of the measurements, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`qmod.toml` for the whole circuit with the core extracted, `qmod_core.toml` for the drawn core, `qmod_crossed.toml` for a crossed corner), the locked limits, the pending list, and in `sweeps/` the crossed corners, the long mismatch record, the whole-circuit mismatch rows at the slow corners and the pulse path testbench, run outside CI |
| `doc/` | the datasheet with its plots, the design review, the design notes and the picture of the drawn core |

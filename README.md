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
                          ▲ (inverted)             │ ───► 4 × cml2cmos ─► 4 × pulse_and ─► p0 p90 p180 p270
                          └────────────────────────┘
bbi_p/n ─► switch_quad I (p0, p180, straight) ─┐
                                                ├─► sum_p/n ─► driver ─► balun ─► rf_out (50 Ω)
bbq_p/n ─► switch_quad Q (p90, p270, crossed) ─┘
trim_i, trim_q ─► trim_dac ─► bb pins        bias ─► vbn, vcm, ibias_drv, vbp_trim
```

## Results

This is a first cut of every block at the transistor level. Every figure
below comes from the schematic (no layout is drawn yet), simulated with the
kit's models by `make check`, which runs `signoff run signoff/qmod.toml`. The
tx figures at tt are also what `make` prints. Mismatch rows use eight
fixed-seed samples at tt. A row that is not met stands in `signoff/pending`
with its reason.

| Row | Limit | tt | Worst, and where | Met |
|---|---|---|---|---|
| function_typical (SSB margin) | at least 20 dB at tt | 46.5 dB | | yes |
| function (SSB margin) | at least 20 dB | 46.5 dB | -100 dB at ss_cold and ss_hot (no output) | no |
| image_rejection | at least 33 dBc | 60.3 dBc | -1.0 dBc at ss_cold (no output) | no |
| image_rejection_mismatch | at least 33 dBc, 8 samples | | -0.8 dBc, sample 6 | no |
| image_rejection_stretch | at least 40 dBc, 8 samples | | -0.8 dBc, sample 6 | stretch |
| lo_leakage | at most -30 dBc | -47.6 dBc | +0.5 dBc at ss_cold (no output) | no |
| lo_leakage_mismatch | at most -30 dBc, 8 samples | | -20.5 dBc, sample 6 | no |
| counter_im3 | at most -45 dBc at tt | -46.5 dBc | | yes |
| output_power | at least -6 dBm | -7.65 dBm | no output at ss_cold and ss_hot; -2.37 dBm at ff_cold | no |
| supply_power | at most 17 mW at tt | 18.0 mW | | no |
| divider_order | 1 at 4.7, 4.9 and 5.1 GHz | 1 | 1 at every corner and frequency | yes |
| bias_startup | at most 1000 ns | 284 ns (ramp 0) | 427 ns at ss_hot, ramp 0 | yes |
| pulse_gap (own row) | at least 0 ps | 22.9 ps | no pulses at ss_cold and ss_hot; -1.96 ps at ff_cold | no |
| model_agreement | at most 2 dB | | the model is not built yet | no |

The circuit works at tt and ff_cold. At 1.08 V (ss_cold and ss_hot) the
divider still runs, but the self-biased inverters of the CML-to-CMOS
converters lose their gain and no pulses reach the switches. The converters'
mismatch also spreads image rejection far below the limit across the
mismatch samples. `doc/design_notes.rst` gives the causes and the measured
settling of the tx testbench, and `doc/design_review.rst` the review of the
plan with the test that covers each finding.

One whole-circuit tx run (73 ns at steps of 1 ps or less, 394 transistors,
most of them the separate instances of the pulse path) takes 15 to 22 CPU
minutes, and `.ci/run` on a fresh clone took 43.6 minutes on 8 cores (280
CPU minutes).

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

You need the tools of the `chip` machine: xschem, ngspice 45 with the IHP
SG13G2 kit in `$PDK_ROOT` (models compiled for ngspice), Python 3 with NumPy,
GNU make, and the `signoff` command, which is the project's sign-off.
`signoff` runs the project's testbenches at the typical, slow and fast
corners and over mismatch, and holds each figure to the specification. Its
last line is its verdict, and only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells and runs the tx testbench at tt through `signoff sim`, printing its figures |
| `make check` | netlists everything, runs the unit tests, then `signoff run` whole on each configuration in `signoff/` |
| `make test` | the unit tests of the measurement scripts alone |

`.ci/run` installs what CI needs, prints `signoff/pending` and calls
`make check`.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written levels above the leaves: `qdiv`, `pulsegen`, `qmod_core`, `qmod` |
| `benches/` | ngspice testbenches: `tx`, `divider`, `startup` |
| `tools/` | measurements run after each bench: tone figures, phase order, settling |
| `tests/` | unit tests of the measurements, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

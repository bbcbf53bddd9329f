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

RESULTS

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

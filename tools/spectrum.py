"""Tone figures of the tx testbench."""

import argparse
import math

import numpy as np

from waves import WaveError, fail, load, run_file

BASEBAND_HZ = 18.75e6
LO_HZ = 2.4e9
LOAD_OHM = 50.0
BAND_HZ = (2.3e9, 2.5e9)
DEAD_DBM = -30.0
DEAD_MARGIN_DB = -100.0
SAMPLES = 65536
DRIVER_NODES = ["v(xdut.drain_p)", "v(xdut.drain_n)", "v(xdut.xdriver.mid_p)", "v(xdut.xdriver.mid_n)",
                "v(xdut.xdriver.gate_p)", "v(xdut.xdriver.gate_n)"]


def resample(time, values, start, period, count=SAMPLES):
    """Values on a uniform grid of count points over exactly one period."""
    last = start + period * (count - 1) / count
    if time[0] > start + 1e-15 or time[-1] < last - 1e-15:
        raise WaveError(
            f"data cover {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"the window needs {start * 1e9:.3f} to {(start + period) * 1e9:.3f} ns")
    grid = start + period * np.arange(count) / count
    return np.interp(grid, time, values)


def tone_amplitudes(samples, bins):
    """Peak amplitude at each bin of a rectangular DFT over the whole record."""
    count = len(samples)
    index = np.arange(count)
    amplitudes = {}
    for k in bins:
        phasor = np.exp(-2j * math.pi * k * index / count)
        amplitudes[k] = 2.0 * abs(np.dot(samples, phasor)) / count
    return amplitudes


def dbm(amplitude, load_ohm=LOAD_OHM):
    power = amplitude ** 2 / (2.0 * load_ohm)
    return 10.0 * math.log10(max(power, 1e-30) / 1e-3)


def figures(time, rf_out, supplies, start, baseband_hz=BASEBAND_HZ, lo_hz=LO_HZ):
    """ssb margin, image, LO, counter-IM3, output power and supply power.

    supplies is a list of (voltage, current) pairs; a source that delivers
    power has a negative current, as ngspice reports it.
    """
    period = 1.0 / baseband_hz
    lo_bin = round(lo_hz / baseband_hz)
    if abs(lo_bin * baseband_hz - lo_hz) > 1e-6 * lo_hz:
        raise WaveError("the LO is not a whole number of baseband bins")
    wanted, image, cim3 = lo_bin + 1, lo_bin - 1, lo_bin - 3
    band = range(math.ceil(BAND_HZ[0] / baseband_hz), math.floor(BAND_HZ[1] / baseband_hz) + 1)

    samples = resample(time, rf_out, start, period)
    level = tone_amplitudes(samples, band)
    wanted_dbm = dbm(level[wanted])
    relative = {k: dbm(level[k]) - wanted_dbm for k in band}
    strongest_other = max(value for k, value in relative.items() if k != wanted)
    margin = -strongest_other if wanted_dbm >= DEAD_DBM else DEAD_MARGIN_DB

    power = 0.0
    for voltage, current in supplies:
        power -= np.mean(resample(time, voltage * current, start, period))

    return {
        "ssb_margin_db": margin,
        "irr_db": -relative[image],
        "lo_leakage_dbc": relative[lo_bin],
        "cim3_dbc": relative[cim3],
        "pout_dbm": wanted_dbm,
        "supply_mw": power * 1e3,
        "rf_out_dc_mv": float(np.mean(samples)) * 1e3,
    }


def largest_device_voltage(time, stacks, start, stop):
    """Largest voltage across any two terminals of the devices in cascode
    stacks over start..stop, drain to source and gate to any other terminal.
    Each stack is (drain, middle, gate, cascode gate): the common-source
    device has its source and bulk at ground, and the cascode its source at
    the middle node and its bulk at ground."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveError(f"no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    worst = -math.inf
    for drain, middle, gate, cascode_gate in stacks:
        drain, middle, gate, cascode_gate = (np.asarray(wave)[window] for wave in
                                             (drain, middle, gate, cascode_gate))
        pairs = (
            # cascode
            drain - middle, cascode_gate - drain, cascode_gate - middle, cascode_gate,
            # common source
            middle, gate - middle, gate,
        )
        worst = max(worst, max(float(np.max(np.abs(pair))) for pair in pairs))
    return worst


def tx_figures(path, start=None):
    """Tone figures, the driver's largest device voltage and its drains'
    peak from a tx record."""
    names = ["v(rf_out)", "v(vdd_lo)", "i(vlo)", "v(vdd_rf)", "i(vrf)"] + DRIVER_NODES
    time, waves = load(path, names)
    rf_out, vdd_lo, i_lo, vdd_rf, i_rf, drain_p, drain_n, mid_p, mid_n, gate_p, gate_n = waves
    start = start if start is not None else time[0]
    result = figures(time, rf_out, [(vdd_lo, i_lo), (vdd_rf, i_rf)], start)
    stop = start + 1.0 / BASEBAND_HZ
    stacks = [(drain_p, mid_p, gate_p, vdd_rf), (drain_n, mid_n, gate_n, vdd_rf)]
    result["driver_vds_max_v"] = largest_device_voltage(time, stacks, start, stop)
    window = (time >= start) & (time <= stop)
    result["driver_drain_peak_v"] = float(max(np.max(drain_p[window]), np.max(drain_n[window])))
    return result


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="tx.dat")
    parser.add_argument("--start", type=float, help="window start in s (default: the first sample)")
    arguments = parser.parse_args(argv)

    try:
        result = tx_figures(run_file(arguments.file), arguments.start)
    except WaveError as error:
        fail(str(error))
    print_figures(result)


if __name__ == "__main__":
    main()

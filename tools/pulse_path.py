#!/usr/bin/env python3
"""Figures of the pulse path block testbench: pulses at the switch gates,
the gap at the switch threshold, the gates' peak voltage, the on-resistance
at the gates' high level and the pulse path's current."""

import argparse
import sys

import numpy as np

from phases import (CHANNELS, PULSE_WINDOW_PERIODS, PULSES, THRESHOLD_A, gate_peak, pulse_timing,
                    switch_threshold)
from waves import WaveError, fail, load, parameter, run_file

ON_VDS_V = 0.01


def high_level(time, wave, start, stop):
    """Highest level of a gate inside the window."""
    inside = (time >= start) & (time <= stop)
    return float(np.max(wave[inside]))


def on_resistance(vg, ion, gate):
    """10 mV over the replica's current at the given gate voltage."""
    if gate < vg[0] or gate > vg[-1]:
        raise WaveError(f"gate level {gate:.3f} V lies outside the replica sweep")
    current = float(np.interp(gate, vg, np.abs(ion)))
    if current <= 0:
        raise WaveError("the replica carries no current at the gates' high level")
    return ON_VDS_V / current


def figures(time, waves, vg, ithr, ion, f2lo):
    named = dict(zip(PULSES + CHANNELS + ("ipulse",), waves))
    gates = [named[name] for name in PULSES]
    period = 2.0 / f2lo
    stop = time[-1]
    start = stop - PULSE_WINDOW_PERIODS * period
    out = {}
    narrow, wide, gap, _ = pulse_timing(time, gates, start, stop)
    out["pulse_width_min_ps"] = narrow * 1e12
    out["pulse_gap_min_ps"] = gap * 1e12
    level = switch_threshold(vg, np.abs(ithr), THRESHOLD_A)
    out["switch_level_v"] = level
    _, _, switch_gap, _ = pulse_timing(time, gates, start, stop, level=level)
    out["switch_gap_min_ps"] = switch_gap * 1e12
    out["switch_gate_max_v"] = gate_peak(gates, [0.0] + [named[name] for name in CHANNELS])
    tops = [high_level(time, gate, start, stop) for gate in gates]
    out["switch_gate_high_v"] = min(tops)
    out["switch_on_ohm"] = on_resistance(vg, ion, min(tops))
    inside = (time >= start) & (time <= stop)
    # the supply current averaged over whole LO periods of the window
    out["pulse_path_ma"] = float(np.trapezoid(named["ipulse"][inside], time[inside])
                                 / (time[inside][-1] - time[inside][0])) * 1e3
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f2lo", type=float, help="2xLO frequency in Hz (default: SIGNOFF_F2LO)")
    arguments = parser.parse_args(argv)
    try:
        f2lo = arguments.f2lo if arguments.f2lo is not None else parameter("SIGNOFF_F2LO")
        time, waves = load(run_file("pulse_path.dat"),
                           list(PULSES) + list(CHANNELS) + ["ipulse"])
        vg, (ithr, ion) = load(run_file("replica.dat"), ["ithr", "ion"])
        result = figures(time, waves, vg, ithr, ion, f2lo)
    except WaveError as error:
        fail(str(error))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

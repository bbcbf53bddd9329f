#!/usr/bin/env python3
"""Figures of the pulse path block testbench: pulses at the switch gates,
the gap at the switch threshold, the gates' peak voltage, the on-resistance
at the gates' high level and the pulse path's current."""

import argparse
import sys

import numpy as np

from phases import (CHANNELS, PULSES, THRESHOLD_A, gate_peak, pulse_shape, pulse_timing,
                    settled_window, switch_threshold)
from waves import WaveError, fail, load, parameter, run_file

ON_VDS_V = 0.01


def high_level(time, wave, start, stop):
    """Highest level of a gate inside the window."""
    inside = (time >= start) & (time <= stop)
    return float(np.max(wave[inside]))


def on_resistance(vg, ion, gate):
    """10 mV over the replica's current at the given gate voltage, or None
    where the replica carries no current at that voltage."""
    if gate < vg[0] or gate > vg[-1]:
        raise WaveError(f"gate level {gate:.3f} V lies outside the replica sweep")
    if not np.any(np.abs(ion) > 0):
        raise WaveError("the replica carries no current anywhere in its sweep")
    current = float(np.interp(gate, vg, np.abs(ion)))
    if current <= 0:
        return None
    return ON_VDS_V / current


def figures(time, waves, vg, ithr, ion, f2lo):
    """The gates' peak and high level, the on-resistance there and the pulse
    path's current."""
    named = dict(zip(PULSES + CHANNELS + ("ipulse",), waves))
    gates = [named[name] for name in PULSES]
    start, stop, _ = settled_window(time, f2lo)
    out = {}
    out["switch_level_v"] = switch_threshold(vg, np.abs(ithr), THRESHOLD_A)
    out["switch_gate_max_v"] = gate_peak(gates, [0.0] + [named[name] for name in CHANNELS])
    tops = [high_level(time, gate, start, stop) for gate in gates]
    out["switch_gate_high_v"] = min(tops)
    # A gate that never rises to conduction has no on-resistance
    resistance = on_resistance(vg, ion, min(tops))
    if resistance is not None:
        out["switch_on_ohm"] = resistance
    inside = (time >= start) & (time <= stop)
    # the supply current averaged over whole LO periods of the window
    out["pulse_path_ma"] = float(np.trapezoid(named["ipulse"][inside], time[inside])
                                 / (time[inside][-1] - time[inside][0])) * 1e3
    return out


def timing(time, waves, level, f2lo):
    """Narrowest pulse and smallest gaps at half swing and at the switch
    threshold."""
    gates = waves[:len(PULSES)]
    start, stop, _ = settled_window(time, f2lo)
    narrow, _, gap, _ = pulse_timing(time, gates, start, stop)
    _, _, switch_gap, _ = pulse_timing(time, gates, start, stop, level=level)
    return {"pulse_width_min_ps": narrow * 1e12, "pulse_gap_min_ps": gap * 1e12,
            "switch_gap_min_ps": switch_gap * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f2lo", type=float, help="2xLO frequency in Hz (default: SIGNOFF_F2LO)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        f2lo = arguments.f2lo if arguments.f2lo is not None else parameter("SIGNOFF_F2LO")
        vdd = arguments.vdd if arguments.vdd is not None else parameter("SIGNOFF_VDD")
        time, waves = load(run_file("pulse_path.dat"),
                           list(PULSES) + list(CHANNELS) + ["ipulse"])
        vg, (ithr, ion) = load(run_file("replica.dat"), ["ithr", "ion"])
        start, stop, period = settled_window(time, f2lo)
        swing, ok, reason = pulse_shape(time, waves[:len(PULSES)], start, stop, period, vdd)
        result = figures(time, waves, vg, ithr, ion, f2lo)
    except WaveError as error:
        fail(str(error))
    print(f"pulse_swing_min = {swing:.4f}")
    print(f"pulse_order_ok = {ok}")
    if reason:
        print(f"pulse order: {reason}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")

    # Runt or missing pulses leave the timing figures out
    try:
        result = timing(time, waves, result["switch_level_v"], f2lo)
    except WaveError as error:
        print(f"pulses: {error}", file=sys.stderr)
        return
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

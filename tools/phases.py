"""Phase order of the divider and pulse timing at the switch gates."""

import argparse
import sys

import numpy as np

from waves import WaveError, fail, load, parameter, run_file

CYCLES = 16
LOCK_S = 5e-9
PERIOD_TOLERANCE = 0.02
SWING_FLOOR_V = 0.2
ORDER = ("I", "Q", "Ib", "Qb")
PULSES = ("p0", "p90", "p180", "p270")
PULSE_WINDOW_PERIODS = 8
CHANNELS = ("sum_p", "sum_n", "bbi_p", "bbi_n", "bbq_p", "bbq_n")
# Constant-current threshold of a switch, per square, read by the decks'
# replica with its channel at 0.2 V
THRESHOLD_A = 100e-9


def crossings(time, value, level, rising):
    """Times where value crosses level, found by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_events(time, i_p, i_n, q_p, q_n):
    differential_i = i_p - i_n
    differential_q = q_p - q_n
    events = []
    for name, wave, rising in (("I", differential_i, True), ("Ib", differential_i, False),
                               ("Q", differential_q, True), ("Qb", differential_q, False)):
        events += [(t, name) for t in crossings(time, wave, 0.0, rising)]
    return sorted(events)


def order_check(time, i_p, i_n, q_p, q_n, f2lo, lock=LOCK_S, cycles=CYCLES,
                floor=SWING_FLOOR_V):
    """1 when cycles consecutive LO cycles after lock rise I, Q, Ib, Qb in order,
    with periods of 2/f2lo within the tolerance and swings above the floor.
    Returns (ok, reason, events of the checked cycles)."""
    events = [event for event in phase_events(time, i_p, i_n, q_p, q_n) if event[0] >= lock]
    first = next((index for index, event in enumerate(events) if event[1] == "I"), None)
    needed = 4 * (cycles + 1)
    if first is None or len(events) - first < needed:
        return 0, f"fewer than {cycles + 1} cycles of edges after {lock * 1e9:g} ns", []
    checked = events[first:first + needed]

    names = [name for _, name in checked]
    if names != list(ORDER) * (cycles + 1):
        return 0, f"edges out of order: {' '.join(names[:12])} ...", checked

    period = 2.0 / f2lo
    for name in ORDER:
        times = np.array([t for t, event_name in checked if event_name == name])
        worst = np.max(np.abs(np.diff(times) / period - 1.0))
        if worst > PERIOD_TOLERANCE:
            return 0, f"{name} period off by {worst * 100:.1f}%", checked

    window = (time >= checked[0][0]) & (time <= checked[-1][0])
    for name, wave in (("I", i_p - i_n), ("Q", q_p - q_n)):
        swing = np.ptp(wave[window])
        if swing < floor:
            return 0, f"{name} swing {swing * 1e3:.0f} mV below {floor * 1e3:.0f} mV", checked
    return 1, "", checked


def quadrature_error_deg(checked, f2lo):
    """Mean delay of Q after I, as degrees away from 90 at the LO."""
    period = 2.0 / f2lo
    rises_i = [t for t, name in checked if name == "I"]
    rises_q = [t for t, name in checked if name == "Q"]
    delays = [q - i for i, q in zip(rises_i, rises_q)]
    return 360.0 * np.mean(delays) / period - 90.0


def pulse_timing(time, pulses, start, stop, level=None):
    """Narrowest and widest pulse, the smallest gap from one pulse's fall to
    the next pulse's rise, and the spread of the four pulses' mean widths,
    for pulses rising inside start..stop (seconds). The edges are taken at
    each pulse's half swing inside the window, or at one given level for all
    four."""
    rises, falls = [], []
    inside = (time >= start) & (time <= stop)
    for name, wave in zip(PULSES, pulses):
        if level is None:
            edge_level = 0.5 * (np.max(wave[inside]) + np.min(wave[inside]))
        else:
            edge_level = level
        rises.append(crossings(time, wave, edge_level, True))
        falls.append(crossings(time, wave, edge_level, False))
        if not np.any((rises[-1] >= start) & (rises[-1] <= stop)):
            raise WaveError(f"pulse {name} has no rising edge in the window")

    widths, gaps, means = [], [], []
    for index, name in enumerate(PULSES):
        next_rises = rises[(index + 1) % len(PULSES)]
        own = []
        for rise in rises[index][(rises[index] >= start) & (rises[index] <= stop)]:
            later_falls = falls[index][falls[index] > rise]
            if len(later_falls) == 0:
                continue
            own.append(later_falls[0] - rise)
            later_rises = next_rises[next_rises > rise]
            if len(later_rises):
                gaps.append(later_rises[0] - later_falls[0])
        if not own:
            raise WaveError(f"pulse {name} has no complete pulse in the window")
        widths += own
        means.append(np.mean(own))
    if not gaps:
        raise WaveError("no gap between pulses in the window")
    return min(widths), max(widths), min(gaps), max(means) - min(means)


def settled_window(time, f2lo):
    """The last PULSE_WINDOW_PERIODS LO periods of the record, where the
    pulses have settled: (start, stop, LO period) in seconds."""
    period = 2.0 / f2lo
    return time[-1] - PULSE_WINDOW_PERIODS * period, time[-1], period


def pulse_shape(time, pulses, start, stop, period, vdd):
    """Smallest swing of any pulse over any whole LO period inside
    start..stop, as a share of vdd, and whether the pulses rise through
    vdd/2 in the order p0, p90, p180, p270, each once a period.
    Returns (swing, ok, reason)."""
    if not vdd > 0:
        raise WaveError(f"vdd {vdd!r} is no positive voltage")
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 2:
        raise WaveError("the window holds fewer than two LO periods")

    swing = np.inf
    events = []
    for index, (name, wave) in enumerate(zip(PULSES, pulses)):
        wave = np.asarray(wave, dtype=float)
        if not np.all(np.isfinite(wave)):
            raise WaveError(f"pulse {name} holds a voltage that is no number")
        for k in range(periods):
            inside = (time >= start + k * period) & (time <= start + (k + 1) * period)
            if np.count_nonzero(inside) < 2:
                raise WaveError(f"pulse {name} has too few points in LO period {k}")
            swing = min(swing, float(np.ptp(wave[inside])) / vdd)
        rises = crossings(time, wave, 0.5 * vdd, True)
        events += [(t, index) for t in rises[(rises >= start) & (rises <= stop)]]

    events.sort()
    counts = [sum(1 for _, index in events if index == k) for k in range(len(PULSES))]
    if min(counts) < periods - 1 or max(counts) > periods + 1:
        found = ", ".join(f"{name} {count}" for name, count in zip(PULSES, counts))
        return swing, 0, f"rises through vdd/2 in {periods} periods: {found}"
    for (_, first), (_, second) in zip(events, events[1:]):
        if second != (first + 1) % len(PULSES):
            return swing, 0, f"{PULSES[second]} rises after {PULSES[first]}"
    return swing, 1, ""


def switch_threshold(gate, current, target):
    """Gate voltage at which a replica switch's current first reaches target,
    from a rising gate sweep, by linear interpolation."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(gate) < 2 or np.any(np.diff(gate) <= 0):
        raise WaveError("the threshold sweep is not a rising gate sweep")
    if not np.all(np.isfinite(current)):
        raise WaveError("the threshold sweep holds a current that is no number")
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise WaveError(f"the replica's current does not cross {target:g} A inside the sweep")
    index = above[0]
    g0, g1 = gate[index - 1], gate[index]
    c0, c1 = current[index - 1], current[index]
    return float(g0 + (target - c0) * (g1 - g0) / (c1 - c0))


def gate_peak(gates, terminals):
    """Largest voltage, of either sign, from any gate to any terminal, over
    the whole record. Terminals are waves, or constants such as vss = 0."""
    if not gates or not terminals:
        raise WaveError("no gates or no terminals to compare")
    worst = 0.0
    for gate in gates:
        gate = np.asarray(gate, dtype=float)
        for terminal in terminals:
            difference = np.abs(gate - np.asarray(terminal, dtype=float))
            if not np.all(np.isfinite(difference)):
                raise WaveError("a gate or terminal voltage is no number")
            worst = max(worst, float(np.max(difference)))
    return worst


def centre_spread(time, pulses, start, stop, period):
    """Spread of the four pulse centres about their ideal quarter spacing.

    Each pulse's centre (rise and fall at the middle of its swing inside the
    window, averaged) is taken as a phase of the LO period, less its own
    quarter, and averaged over the pulses rising inside start..stop. Returns
    the largest less the smallest deviation and the four deviations about
    their mean, in seconds."""
    angles = []
    inside = (time >= start) & (time <= stop)
    for index, (name, wave) in enumerate(zip(PULSES, pulses)):
        level = 0.5 * (np.max(wave[inside]) + np.min(wave[inside]))
        rises = crossings(time, wave, level, True)
        falls = crossings(time, wave, level, False)
        centres = []
        for rise in rises[(rises >= start) & (rises <= stop)]:
            later_falls = falls[falls > rise]
            if len(later_falls):
                centres.append(0.5 * (rise + later_falls[0]))
        if not centres:
            raise WaveError(f"pulse {name} has no complete pulse in the window")
        phasors = np.exp(1j * (2 * np.pi * np.array(centres) / period - index * np.pi / 2))
        angles.append(np.angle(np.mean(phasors)))
    angles = np.array(angles)
    reference = np.angle(np.mean(np.exp(1j * angles)))
    deviations = np.angle(np.exp(1j * (angles - reference))) * period / (2 * np.pi)
    return np.max(deviations) - np.min(deviations), deviations


def switch_level(path):
    """Gate voltage at which a switch with its channel at 0.2 V reaches the
    threshold current per square, from the replica sweep in path."""
    gate, (current,) = load(path, ["ithr"])
    return switch_threshold(gate, np.abs(current), THRESHOLD_A)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", default="divider.dat")
    parser.add_argument("--replica", default="replica.dat", help="threshold sweep of one switch")
    parser.add_argument("--f2lo", type=float, help="2xLO frequency in Hz (default: SIGNOFF_F2LO)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        f2lo = arguments.f2lo if arguments.f2lo is not None else parameter("SIGNOFF_F2LO")
        vdd = arguments.vdd if arguments.vdd is not None else parameter("SIGNOFF_VDD")
        time, waves = load(run_file(arguments.file),
                           ["i_p", "i_n", "q_p", "q_n"] + list(PULSES) + list(CHANNELS))
        level = switch_level(run_file(arguments.replica))
        gate_max = gate_peak(waves[4:8], [0.0] + waves[8:])
        start, stop, period = settled_window(time, f2lo)
        swing, pulses_ok, reason = pulse_shape(time, waves[4:8], start, stop, period, vdd)
    except WaveError as error:
        fail(str(error))

    print(f"switch_gate_max_v = {gate_max:.4f}")
    print(f"switch_level_v = {level:.4f}")
    print(f"pulse_swing_min = {swing:.4f}")
    print(f"pulse_order_ok = {pulses_ok}")
    if not pulses_ok:
        print(f"pulse order: {reason}", file=sys.stderr)

    ok, reason, checked = order_check(time, *waves[:4], f2lo)
    print(f"order_ok = {ok}")
    if not ok:
        print(f"divider order: {reason}", file=sys.stderr)
        return
    print(f"quadrature_error_deg = {quadrature_error_deg(checked, f2lo):.3f}")

    # Report dead pulses without voiding the divider's own figure
    try:
        narrow, wide, gap, spread = pulse_timing(time, waves[4:8], start, stop)
        print(f"pulse_width_min_ps = {narrow * 1e12:.2f}")
        print(f"pulse_width_max_ps = {wide * 1e12:.2f}")
        print(f"pulse_gap_min_ps = {gap * 1e12:.2f}")
        print(f"pulse_width_spread_ps = {spread * 1e12:.2f}")
        _, _, switch_gap, _ = pulse_timing(time, waves[4:8], start, stop, level=level)
        print(f"switch_gap_min_ps = {switch_gap * 1e12:.2f}")
    except WaveError as error:
        print(f"pulses: {error}", file=sys.stderr)

    # Runt pulses still have centres, taken at the middle of their own swing
    try:
        centres, _ = centre_spread(time, waves[4:8], start, stop, period)
        print(f"pulse_centre_spread_ps = {centres * 1e12:.3f}")
    except WaveError as error:
        print(f"pulse centres: {error}", file=sys.stderr)


if __name__ == "__main__":
    main()

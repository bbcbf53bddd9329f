"""Tests of the divider order and pulse timing measurement."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TOOLS = os.path.join(os.path.dirname(HERE), "tools")
sys.path.insert(0, TOOLS)
sys.path.insert(0, HERE)

import phases  # noqa: E402
import wavegen  # noqa: E402

F2LO = 4.8e9
LO_PERIOD = 2.0 / F2LO
STOP = 14e-9


def divider_waves(time, q_lag_deg=90.0, swing=0.4, frequency=F2LO / 2, start=0.0):
    """CML-like phases: i = sin, q lagging by q_lag_deg; flat before start."""
    angle = 2 * math.pi * frequency * time
    active = time >= start
    half = swing / 2
    i_diff = np.where(active, half * np.sin(angle), 0.0)
    q_diff = np.where(active, half * np.sin(angle - math.radians(q_lag_deg)), 0.0)
    base = 1.0
    return base + i_diff / 2, base - i_diff / 2, base + q_diff / 2, base - q_diff / 2


def pulse_train(time, delay, width, edge=20e-12, period=LO_PERIOD / 2 * 2):
    """A 0 to 1.2 V pulse of the given 50% width every LO period."""
    phase = np.mod(time - delay, period)
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((width + edge / 2 - phase) / edge, 0, 1)
    value = np.minimum(rise, fall)
    wrapped = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return 1.2 * np.maximum(value, wrapped)


def pulse_set(time, widths, starts=None):
    quarter = LO_PERIOD / 4
    if starts is None:
        starts = [k * quarter for k in range(4)]
    return [pulse_train(time, 1e-12 + s, w) for s, w in zip(starts, widths)]


class Order(unittest.TestCase):
    def setUp(self):
        self.time = wavegen.uneven_time(0.0, STOP)

    def test_good_divider(self):
        print("  Q lags I by 90 degrees")
        ok, reason, checked = phases.order_check(self.time, *divider_waves(self.time), F2LO)
        self.assertEqual(ok, 1, reason)
        self.assertAlmostEqual(phases.quadrature_error_deg(checked, F2LO), 0.0, delta=0.05)

    def test_quadrature_error_sign(self):
        print("  Q lags I by 92 degrees")
        waves = divider_waves(self.time, q_lag_deg=92.0)
        ok, reason, checked = phases.order_check(self.time, *waves, F2LO)
        self.assertEqual(ok, 1, reason)
        self.assertAlmostEqual(phases.quadrature_error_deg(checked, F2LO), 2.0, delta=0.05)

    def test_q_leading_fails(self):
        print("  Q leads I")
        waves = divider_waves(self.time, q_lag_deg=-90.0)
        self.assertEqual(phases.order_check(self.time, *waves, F2LO)[0], 0)

    def test_wrong_frequency_fails(self):
        print("  outputs at 1.05 times f2lo/2")
        waves = divider_waves(self.time, frequency=1.05 * F2LO / 2)
        self.assertEqual(phases.order_check(self.time, *waves, F2LO)[0], 0)

    def test_no_edges_fails(self):
        print("  flat outputs")
        flat = np.full_like(self.time, 1.0)
        ok, reason, _ = phases.order_check(self.time, flat, flat, flat, flat, F2LO)
        self.assertEqual(ok, 0)
        self.assertIn("fewer", reason)

    def test_small_swing_fails(self):
        print("  50 mV of swing")
        waves = divider_waves(self.time, swing=0.05)
        self.assertEqual(phases.order_check(self.time, *waves, F2LO)[0], 0)

    def test_late_start_counts_after_lock_only(self):
        print("  divider starting at 9 ns leaves too few cycles")
        waves = divider_waves(self.time, start=9e-9)
        self.assertEqual(phases.order_check(self.time, *waves, F2LO)[0], 0)


class Pulses(unittest.TestCase):
    def setUp(self):
        self.time = wavegen.uneven_time(0.0, 4e-9)

    def check(self, widths, narrow, wide, gap):
        result = phases.pulse_timing(self.time, pulse_set(self.time, widths), 1e-9, 3e-9)
        narrow_s, wide_s, gap_s, spread_s = result
        self.assertAlmostEqual(narrow_s, narrow, delta=0.3e-12)
        self.assertAlmostEqual(wide_s, wide, delta=0.3e-12)
        self.assertAlmostEqual(gap_s, gap, delta=0.3e-12)
        self.assertAlmostEqual(spread_s, wide - narrow, delta=0.3e-12)

    def test_equal_pulses(self):
        quarter = LO_PERIOD / 4
        print(f"  four pulses of 95 ps in quarters of {quarter * 1e12:.2f} ps")
        self.check([95e-12] * 4, 95e-12, 95e-12, quarter - 95e-12)

    def test_narrowest_and_gap_either_order(self):
        quarter = LO_PERIOD / 4
        print("  short pulse first at p0, then at p270")
        self.check([90e-12, 95e-12, 95e-12, 97e-12], 90e-12, 97e-12, quarter - 97e-12)
        self.check([97e-12, 95e-12, 95e-12, 90e-12], 90e-12, 97e-12, quarter - 97e-12)

    def test_overlap_gives_negative_gap(self):
        quarter = LO_PERIOD / 4
        self.check([quarter + 5e-12] * 4, quarter + 5e-12, quarter + 5e-12, -5e-12)

    def test_width_spread(self):
        print("  widths of 80, 84, 78 and 82 ps")
        result = phases.pulse_timing(self.time, pulse_set(self.time, [80e-12, 84e-12, 78e-12, 82e-12]),
                                     1e-9, 3e-9)
        self.assertAlmostEqual(result[3], 6e-12, delta=0.3e-12)

    def test_dead_pulse_fails(self):
        pulses = pulse_set(self.time, [95e-12] * 4)
        pulses[2] = np.zeros_like(self.time)
        with self.assertRaises(phases.WaveError):
            phases.pulse_timing(self.time, pulses, 1e-9, 3e-9)


class Window(unittest.TestCase):
    def test_last_eight_periods(self):
        print("  the settled window is the last eight LO periods")
        start, stop, period = phases.settled_window(np.array([0.0, 14e-9]), F2LO)
        self.assertAlmostEqual(period, LO_PERIOD, delta=1e-18)
        self.assertAlmostEqual(stop, 14e-9, delta=1e-18)
        self.assertAlmostEqual(stop - start, 8 * LO_PERIOD, delta=1e-18)


class Shape(unittest.TestCase):
    def setUp(self):
        self.time = wavegen.uneven_time(0.0, 4e-9)

    def shape(self, pulses, vdd=1.2):
        return phases.pulse_shape(self.time, pulses, 1e-9, 3.5e-9, LO_PERIOD, vdd)

    def test_full_pulses_in_order(self):
        print("  four full 95 ps pulses in quarters")
        swing, ok, reason = self.shape(pulse_set(self.time, [95e-12] * 4))
        self.assertAlmostEqual(swing, 1.0, delta=1e-6)
        self.assertEqual(ok, 1, reason)

    def test_runt_sets_the_swing_either_place(self):
        print("  one pulse at 0.7 of its swing, first at p90, then at p270")
        for index in (1, 3):
            pulses = pulse_set(self.time, [95e-12] * 4)
            pulses[index] = 0.7 * pulses[index]
            swing, ok, _ = self.shape(pulses)
            self.assertAlmostEqual(swing, 0.7, delta=1e-6)
            self.assertEqual(ok, 1)

    def test_swing_is_a_share_of_vdd(self):
        print("  1.2 V pulses on a 1.08 V supply")
        swing, _, _ = self.shape(pulse_set(self.time, [95e-12] * 4), vdd=1.08)
        self.assertAlmostEqual(swing, 1.2 / 1.08, delta=1e-6)

    def test_one_runt_period_counts(self):
        print("  p180 at half swing in one LO period only")
        pulses = pulse_set(self.time, [95e-12] * 4)
        one = (self.time > 2.0e-9) & (self.time < 2.0e-9 + LO_PERIOD)
        pulses[2] = np.where(one, 0.5 * pulses[2], pulses[2])
        swing, ok, _ = self.shape(pulses)
        self.assertAlmostEqual(swing, 0.5, delta=1e-6)
        self.assertEqual(ok, 0)

    def test_swapped_pulses_break_the_order(self):
        print("  p90 and p180 swapped")
        quarter = LO_PERIOD / 4
        pulses = pulse_set(self.time, [95e-12] * 4, [0, 2 * quarter, quarter, 3 * quarter])
        swing, ok, reason = self.shape(pulses)
        self.assertEqual(ok, 0)
        self.assertIn("rises after", reason)

    def test_pulse_under_half_supply_breaks_the_order(self):
        print("  p0 peaking at 0.45 V")
        pulses = pulse_set(self.time, [95e-12] * 4)
        pulses[0] = 0.375 * pulses[0]
        swing, ok, reason = self.shape(pulses)
        self.assertAlmostEqual(swing, 0.375, delta=1e-6)
        self.assertEqual(ok, 0)
        self.assertIn("p0 0", reason)

    def test_overlap_keeps_the_order(self):
        quarter = LO_PERIOD / 4
        swing, ok, _ = self.shape(pulse_set(self.time, [quarter + 20e-12] * 4))
        self.assertEqual(ok, 1)

    def test_garbled_input_fails(self):
        pulses = pulse_set(self.time, [95e-12] * 4)
        pulses[1] = pulses[1].copy()
        pulses[1][100] = np.nan
        with self.assertRaises(phases.WaveError):
            self.shape(pulses)
        with self.assertRaises(phases.WaveError):
            self.shape(pulse_set(self.time, [95e-12] * 4), vdd=0.0)


class SwitchLevel(unittest.TestCase):
    def setUp(self):
        self.time = wavegen.uneven_time(0.0, 4e-9)

    def test_gap_at_a_given_level(self):
        print("  trapezoid pulses of 95 ps at half swing with 20 ps edges, read at 0.3 and 0.9 V")
        quarter = LO_PERIOD / 4
        pulses = pulse_set(self.time, [95e-12] * 4)
        # a 20 ps edge over 1.2 V is 60 V/ns, so each edge moves 5 ps per 0.3 V off half swing
        low = phases.pulse_timing(self.time, pulses, 1e-9, 3e-9, level=0.3)
        high = phases.pulse_timing(self.time, pulses, 1e-9, 3e-9, level=0.9)
        self.assertAlmostEqual(low[0], 105e-12, delta=0.3e-12)
        self.assertAlmostEqual(low[2], quarter - 105e-12, delta=0.3e-12)
        self.assertAlmostEqual(high[0], 85e-12, delta=0.3e-12)
        self.assertAlmostEqual(high[2], quarter - 85e-12, delta=0.3e-12)

    def test_level_above_the_pulses_fails(self):
        pulses = pulse_set(self.time, [95e-12] * 4)
        with self.assertRaises(phases.WaveError):
            phases.pulse_timing(self.time, pulses, 1e-9, 3e-9, level=1.3)

    def test_half_swing_is_read_inside_the_window(self):
        print("  a first pulse twice as high before the window leaves the edges alone")
        pulses = pulse_set(self.time, [95e-12] * 4)
        pulses[0] = np.where(self.time < 0.5e-9, 2 * pulses[0], pulses[0])
        result = phases.pulse_timing(self.time, pulses, 1e-9, 3e-9)
        self.assertAlmostEqual(result[0], 95e-12, delta=0.3e-12)


class Threshold(unittest.TestCase):
    def test_known_square_law(self):
        print("  I = 1 mA/V2 (Vg - 0.4)^2 reaches 100 nA at 0.4 + 10 mV")
        gate = np.linspace(0.0, 1.2, 601)
        current = 1e-3 * np.clip(gate - 0.4, 0, None) ** 2
        self.assertAlmostEqual(phases.switch_threshold(gate, current, 1e-7), 0.41, delta=0.002)

    def test_first_crossing_is_taken(self):
        gate = np.linspace(0.0, 1.0, 101)
        current = np.where(gate > 0.5, 1.0, 0.0)
        self.assertAlmostEqual(phases.switch_threshold(gate, current, 0.5), 0.505, delta=0.006)

    def test_no_crossing_fails(self):
        gate = np.linspace(0.0, 1.0, 11)
        with self.assertRaises(phases.WaveError):
            phases.switch_threshold(gate, np.zeros(11), 1e-7)

    def test_falling_sweep_fails(self):
        gate = np.linspace(1.0, 0.0, 11)
        with self.assertRaises(phases.WaveError):
            phases.switch_threshold(gate, gate, 0.5)

    def test_garbled_current_fails(self):
        gate = np.linspace(0.0, 1.0, 11)
        current = gate.copy()
        current[3] = np.nan
        with self.assertRaises(phases.WaveError):
            phases.switch_threshold(gate, current, 0.5)


class GatePeak(unittest.TestCase):
    def test_peak_to_ground_and_to_channel(self):
        print("  gate peaks 1.4 V over a channel that dips to -0.2 V elsewhere")
        time = np.linspace(0, 1e-9, 101)
        gate = np.where((time > 0.2e-9) & (time < 0.3e-9), 1.4, 0.4)
        channel = np.where(time > 0.8e-9, -0.2, 0.3)
        self.assertAlmostEqual(phases.gate_peak([gate], [0.0, channel]), 1.4, places=6)
        dipped = np.where(time > 0.25e-9, -0.2, 0.3)
        self.assertAlmostEqual(phases.gate_peak([gate], [0.0, dipped]), 1.6, places=6)

    def test_worst_gate_either_order(self):
        low = np.full(10, 0.9)
        high = np.full(10, 1.6)
        self.assertEqual(phases.gate_peak([low, high], [0.0]), 1.6)
        self.assertEqual(phases.gate_peak([high, low], [0.0]), 1.6)

    def test_negative_gate_counts(self):
        self.assertAlmostEqual(phases.gate_peak([np.full(4, -0.3)], [np.full(4, 1.3)]), 1.6)

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(phases.WaveError):
            phases.gate_peak([], [0.0])
        with self.assertRaises(phases.WaveError):
            phases.gate_peak([np.array([0.1, np.nan])], [0.0])


class Centres(unittest.TestCase):
    def setUp(self):
        self.time = wavegen.uneven_time(0.0, 4e-9)
        self.quarter = LO_PERIOD / 4

    def spread(self, starts, widths=None):
        widths = widths or [95e-12] * 4
        pulses = pulse_set(self.time, widths, starts)
        return phases.centre_spread(self.time, pulses, 1e-9, 3e-9, LO_PERIOD)

    def test_ideal_quarters(self):
        print("  four pulses in exact quarters")
        spread, deviations = self.spread([k * self.quarter for k in range(4)])
        self.assertAlmostEqual(spread, 0.0, delta=0.02e-12)

    def test_one_late_pulse(self):
        print("  p90 late by 2 ps")
        starts = [k * self.quarter for k in range(4)]
        starts[1] += 2e-12
        spread, deviations = self.spread(starts)
        self.assertAlmostEqual(spread, 2e-12, delta=0.05e-12)
        self.assertAlmostEqual(deviations[1] - deviations[0], 2e-12, delta=0.05e-12)

    def test_early_and_late_either_order(self):
        print("  p0 early and p270 late by 1.5 ps, then the other way round")
        starts = [k * self.quarter for k in range(4)]
        for sign in (1, -1):
            shifted = list(starts)
            shifted[0] -= sign * 1.5e-12
            shifted[3] += sign * 1.5e-12
            spread, deviations = self.spread(shifted)
            self.assertAlmostEqual(spread, 3e-12, delta=0.05e-12)
            self.assertAlmostEqual(deviations[3] - deviations[0], sign * 3e-12, delta=0.05e-12)

    def test_wider_pulse_moves_its_centre(self):
        print("  p180 4 ps wider from the same rise")
        spread, deviations = self.spread([k * self.quarter for k in range(4)],
                                         [95e-12, 95e-12, 99e-12, 95e-12])
        self.assertAlmostEqual(spread, 2e-12, delta=0.05e-12)
        self.assertGreater(deviations[2], deviations[0])

    def test_inverted_pulse_is_far_off(self):
        print("  p270 inverted, so its centre falls in the gap")
        pulses = pulse_set(self.time, [95e-12] * 4)
        pulses[3] = 1.2 - pulses[3]
        spread, _ = phases.centre_spread(self.time, pulses, 1e-9, 3e-9, LO_PERIOD)
        self.assertGreater(spread, 50e-12)

    def test_runts_after_full_start(self):
        print("  full pulses at first, then 0.4 V runts, p180 late by 1 ps")
        starts = [k * self.quarter for k in range(4)]
        starts[2] += 1e-12
        pulses = pulse_set(self.time, [95e-12] * 4, starts)
        settled = self.time > 0.8e-9
        pulses = [np.where(settled, wave / 3.0, wave) for wave in pulses]
        spread, deviations = phases.centre_spread(self.time, pulses, 1e-9, 3e-9, LO_PERIOD)
        self.assertAlmostEqual(spread, 1e-12, delta=0.05e-12)

    def test_dead_pulse_fails(self):
        pulses = pulse_set(self.time, [95e-12] * 4)
        pulses[1] = np.zeros_like(self.time)
        with self.assertRaises(phases.WaveError):
            phases.centre_spread(self.time, pulses, 1e-9, 3e-9, LO_PERIOD)


class CommandLine(unittest.TestCase):
    def run_tool(self, path, f2lo="4.8e9", replica=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_F2LO", None)
        environment.pop("SIGNOFF_DIR", None)
        environment["SIGNOFF_VDD"] = "1.2"
        if f2lo is not None:
            environment["SIGNOFF_F2LO"] = f2lo
        replica = replica or os.path.join(os.path.dirname(path), "replica.dat")
        return subprocess.run([sys.executable, os.path.join(TOOLS, "phases.py"), path,
                               "--replica", replica],
                              capture_output=True, text=True, env=environment)

    def write_record(self, directory, q_lag_deg=90.0, drop=None, flat_pulses=False, threshold=0.7):
        time = wavegen.uneven_time(0.0, STOP)
        i_p, i_n, q_p, q_n = divider_waves(time, q_lag_deg=q_lag_deg)
        columns = {"i_p": i_p, "i_n": i_n, "q_p": q_p, "q_n": q_n}
        for name, wave in zip(phases.PULSES, pulse_set(time, [95e-12] * 4)):
            columns[name] = np.zeros_like(time) if flat_pulses else wave
        for name in phases.CHANNELS:
            columns[name] = np.full_like(time, 0.3)
        # one channel dips to -0.25 V once, 1.45 V under a gate at 1.2 V
        columns["bbq_n"][(time > 13e-9) & (time < 13.01e-9)] = -0.25
        if drop:
            del columns[drop]
        path = os.path.join(directory, "divider.dat")
        wavegen.write(path, time, columns)
        # square-law replica whose current per square reaches 100 nA at the
        # threshold above a 0.2 V channel
        gate = np.linspace(0.0, 1.8, 901)
        current = 1e-7 * (np.clip(gate - 0.2 - threshold, 0, None) / 0.01) ** 2
        wavegen.write(os.path.join(directory, "replica.dat"), gate, {"ithr": current})
        return path

    def printed(self, result):
        return dict(line.split(" = ") for line in result.stdout.splitlines())

    def test_good_record(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory))
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = self.printed(result)
        self.assertEqual(printed["order_ok"], "1")
        self.assertAlmostEqual(float(printed["pulse_width_min_ps"]), 95.0, delta=0.3)
        self.assertAlmostEqual(float(printed["pulse_width_spread_ps"]), 0.0, delta=0.3)
        self.assertAlmostEqual(float(printed["pulse_centre_spread_ps"]), 0.0, delta=0.05)
        self.assertAlmostEqual(float(printed["switch_gate_max_v"]), 1.45, delta=0.01)
        self.assertAlmostEqual(float(printed["switch_level_v"]), 0.91, delta=0.002)
        self.assertAlmostEqual(float(printed["pulse_swing_min"]), 1.0, delta=0.001)
        self.assertEqual(printed["pulse_order_ok"], "1")

    def test_switch_gap_follows_the_threshold(self):
        print("  threshold at 0.3 V and at 0.9 V over the channel, 20 ps edges of 1.2 V")
        quarter = LO_PERIOD / 4 * 1e12
        gaps = []
        for threshold in (0.1, 0.7):
            with tempfile.TemporaryDirectory() as directory:
                result = self.run_tool(self.write_record(directory, threshold=threshold))
            self.assertEqual(result.returncode, 0, result.stderr)
            gaps.append(float(self.printed(result)["switch_gap_min_ps"]))
        # each edge moves 5 ps a side for 0.3 V off half swing
        self.assertAlmostEqual(gaps[0], quarter - 95 - 10 * (0.6 - 0.31) / 0.3, delta=0.4)
        self.assertAlmostEqual(gaps[1], quarter - 95 + 10 * (0.91 - 0.6) / 0.3, delta=0.4)

    def test_reversed_record_prints_zero(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory, q_lag_deg=270.0))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.printed(result)["order_ok"], "0")

    def test_dead_pulses_keep_order(self):
        print("  divider running, pulses flat")
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory, flat_pulses=True))
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = self.printed(result)
        self.assertEqual(printed["order_ok"], "1")
        self.assertEqual(printed["pulse_swing_min"], "0.0000")
        self.assertEqual(printed["pulse_order_ok"], "0")
        self.assertNotIn("pulse_gap_min_ps", printed)
        self.assertIn("no rising edge", result.stderr)

    def test_missing_frequency_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory), f2lo=None)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_supply_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            path = self.write_record(directory)
            environment = dict(os.environ, SIGNOFF_F2LO="4.8e9")
            environment.pop("SIGNOFF_VDD", None)
            environment.pop("SIGNOFF_DIR", None)
            result = subprocess.run([sys.executable, os.path.join(TOOLS, "phases.py"), path],
                                    capture_output=True, text=True, env=environment, cwd=directory)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("SIGNOFF_VDD", result.stderr)

    def test_missing_column_fails(self):
        print("  no q_n, then no sum_n")
        for column in ("q_n", "sum_n"):
            with tempfile.TemporaryDirectory() as directory:
                result = self.run_tool(self.write_record(directory, drop=column))
            self.assertNotEqual(result.returncode, 0, column)
            self.assertEqual(result.stdout, "")

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_tool("/nonexistent/divider.dat").returncode, 0)

    def test_missing_replica_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory),
                                   replica=os.path.join(directory, "none.dat"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_replica_that_never_conducts_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory, threshold=2.0))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("does not cross", result.stderr)

    def test_garbled_file_fails(self):
        result = self.run_tool(os.path.join(HERE, "cases", "garbled_divider.dat"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()

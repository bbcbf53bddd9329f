"""Tests of the pulse path block testbench's figures."""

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
from test_phases import LO_PERIOD, pulse_set  # noqa: E402

F2LO = 4.8e9
STOP = 6e-9


def write_run(directory, current_a=3e-3, shift_v=0.0, drop=None, k_on=2e-3, dead=None):
    """A run with 95 ps switch gate pulses from shift_v to 1.2 V + shift_v, channels
    at 0.3 V, a flat pulse path current, and a replica whose on-current is
    k_on (Vg - 0.7) with 10 mV across it."""
    time = wavegen.uneven_time(0.0, STOP)
    columns = {}
    pulses = pulse_set(time, [95e-12] * 4)
    for name, wave in zip(phases.PULSES, pulses):
        columns[name] = (0.0 * wave if name == dead else wave) + shift_v
    for name in phases.CHANNELS:
        columns[name] = np.full_like(time, 0.3)
    columns["ipulse"] = np.full_like(time, current_a)
    if drop:
        del columns[drop]
    wavegen.write(os.path.join(directory, "pulse_path.dat"), time, columns)
    gate = np.linspace(0.0, 1.8, 901)
    # threshold current per square reached at 0.6 V over a 0.2 V channel
    ithr = 1e-7 * (np.clip(gate - 0.8, 0, None) / 0.01) ** 2
    ion = k_on * np.clip(gate - 0.7, 0, None)
    wavegen.write(os.path.join(directory, "replica.dat"), gate, {"ithr": ithr, "ion": ion})


def run_tool(directory):
    environment = dict(os.environ, SIGNOFF_DIR=directory, SIGNOFF_F2LO=str(F2LO), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "pulse_path.py")],
                            capture_output=True, text=True, env=environment)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in printed.items()}


class Figures(unittest.TestCase):
    def test_known_run(self):
        print("  95 ps pulses of 1.2 V, 3 mA, on-resistance 10 mV / (2 mS x 0.5 V)")
        with tempfile.TemporaryDirectory() as directory:
            write_run(directory)
            result, printed = run_tool(directory)
        self.assertEqual(result.returncode, 0, result.stderr)
        quarter = LO_PERIOD / 4 * 1e12
        self.assertAlmostEqual(printed["pulse_width_min_ps"], 95.0, delta=0.3)
        self.assertAlmostEqual(printed["pulse_gap_min_ps"], quarter - 95.0, delta=0.3)
        self.assertAlmostEqual(printed["switch_level_v"], 0.81, delta=0.003)
        # 0.81 V lies 0.21 V over half swing, so each edge moves 3.5 ps inwards
        self.assertAlmostEqual(printed["switch_gap_min_ps"], quarter - 95.0 + 7.0, delta=0.4)
        self.assertAlmostEqual(printed["switch_gate_max_v"], 1.2, delta=0.01)
        self.assertAlmostEqual(printed["switch_on_ohm"], 10.0, delta=0.1)
        self.assertAlmostEqual(printed["pulse_path_ma"], 3.0, delta=0.01)

    def test_higher_gates_lower_resistance(self):
        print("  the same pulses 0.3 V higher: 1.5 V peak, 6.25 ohm")
        with tempfile.TemporaryDirectory() as directory:
            write_run(directory, shift_v=0.3)
            result, printed = run_tool(directory)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(printed["switch_gate_max_v"], 1.5, delta=0.01)
        self.assertAlmostEqual(printed["switch_on_ohm"], 6.25, delta=0.1)

    def test_dead_pulse_prints_shape_only(self):
        print("  p180 flat: swing 0, order broken, no timing figures")
        with tempfile.TemporaryDirectory() as directory:
            write_run(directory, dead="p180")
            result, printed = run_tool(directory)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(printed["pulse_swing_min"], 0.0)
        self.assertEqual(printed["pulse_order_ok"], 0.0)
        self.assertNotIn("switch_on_ohm", printed)
        self.assertIn("pulse_path_ma", printed)
        self.assertNotIn("pulse_gap_min_ps", printed)
        self.assertIn("no rising edge", result.stderr)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            write_run(directory, drop="ipulse")
            result, printed = run_tool(directory)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(printed, {})

    def test_dead_replica_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            write_run(directory, k_on=0.0)
            result, printed = run_tool(directory)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no current anywhere", result.stderr)


if __name__ == "__main__":
    unittest.main()

"""Tests of the bias settling measurement."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "settle.py")
RAMP_END = 10e-9
TAU = 100e-9


def write_wave(folder, signals, ramp_end=RAMP_END, stop=2e-6, step=1e-9, name="startup.dat"):
    path = os.path.join(folder, name)
    names = ["time", "ramp_end"] + list(signals)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        count = int(round(stop / step))
        for index in range(count + 1):
            time = index * step
            values = [time, ramp_end] + [shape(time) for shape in signals.values()]
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    return path


def rising(time):
    """Exponential rise that enters the band at RAMP_END + TAU * ln 20."""
    if time < RAMP_END:
        return 0.0
    return 1.0 - math.exp(-(time - RAMP_END) / TAU)


def falling(time):
    """Overshoot that enters the band at RAMP_END + 0.5 * TAU * ln 4."""
    if time < RAMP_END:
        return 1.2
    return 1.0 + 0.2 * math.exp(-(time - RAMP_END) / (0.5 * TAU))


def run(path=None, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = folder
    command = [sys.executable, SCRIPT] + ([path] if path else [])
    return subprocess.run(command, capture_output=True, text=True, env=environment)


def figure(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("settle_ns = ")]
    return float(lines[0].split("=")[1]) if lines else None


class SettleTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_rising_signal_reads_known_time(self):
        path = write_wave(self.folder.name, {"r_ref": rising})
        result = run(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result), TAU * math.log(20) * 1e9, delta=0.5)

    def test_overshoot_reads_known_time(self):
        path = write_wave(self.folder.name, {"r_ref": falling})
        result = run(path)
        self.assertAlmostEqual(figure(result), 0.5 * TAU * math.log(4) * 1e9, delta=0.5)

    def test_slowest_signal_wins_in_either_order(self):
        expected = TAU * math.log(20) * 1e9
        for order in ({"r_ref": rising, "r_vcm": falling}, {"r_vcm": falling, "r_ref": rising}):
            path = write_wave(self.folder.name, order)
            self.assertAlmostEqual(figure(run(path)), expected, delta=0.5)
        late = {"r_ref": falling, "r_vcm": lambda time: rising(time - 200e-9)}
        path = write_wave(self.folder.name, late)
        self.assertAlmostEqual(figure(run(path)), expected + 200, delta=0.5)

    def test_settled_before_ramp_end_reads_zero(self):
        path = write_wave(self.folder.name, {"r_ref": lambda time: 1.0}, ramp_end=1e-6)
        self.assertEqual(figure(run(path)), 0.0)

    def test_dead_reference_gives_no_value(self):
        path = write_wave(self.folder.name, {"r_ref": lambda time: 0.0, "r_vcm": lambda time: 0.0})
        result = run(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIsNone(figure(result))
        self.assertIn("never started", result.stderr)

    def test_unsettled_signal_gives_no_value(self):
        path = write_wave(self.folder.name, {"r_ref": rising, "r_drv": lambda time: 0.9})
        result = run(path)
        self.assertIsNone(figure(result))
        self.assertEqual(result.stdout, "")

    def test_reads_file_from_signoff_dir(self):
        write_wave(self.folder.name, {"r_ref": rising})
        result = run(folder=self.folder.name)
        self.assertAlmostEqual(figure(result), TAU * math.log(20) * 1e9, delta=0.5)

    def test_missing_file_fails(self):
        result = run(os.path.join(self.folder.name, "absent.dat"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)
        self.assertNotEqual(run().returncode, 0)

    def test_garbled_file_fails(self):
        path = write_wave(self.folder.name, {"r_ref": rising})
        with open(path) as handle:
            lines = handle.readlines()
        garbles = {
            "text": lines[:5] + ["1.0e-9 1.0e-8 abc\n"] + lines[5:],
            "short row": lines[:5] + ["1.0e-9 1.0e-8\n"] + lines[5:],
            "no header": lines[1:],
            "empty": [],
            "nan": lines[:5] + ["1.0e-9 1.0e-8 nan\n"] + lines[5:],
        }
        for label, content in garbles.items():
            with self.subTest(label):
                with open(path, "w") as handle:
                    handle.writelines(content)
                result = run(path)
                self.assertNotEqual(result.returncode, 0)
                self.assertIsNone(figure(result))


if __name__ == "__main__":
    unittest.main(verbosity=2)

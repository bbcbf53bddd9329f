"""Tests of the block mismatch measurement of the pulse edges."""

import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
sys.path.insert(0, HERE)

import pulse_mismatch  # noqa: E402
import wavegen  # noqa: E402
from phases import PULSES  # noqa: E402
from test_phases import LO_PERIOD, pulse_train  # noqa: E402

F2LO = 2.0 / LO_PERIOD


class EdgeErrors(unittest.TestCase):
    def errors(self, shifts, widths=(95e-12,) * 4):
        time = wavegen.uneven_time(0.0, 4e-9)
        quarter = LO_PERIOD / 4
        waves = [pulse_train(time, 20e-12 + k * quarter + shift, width)
                 for k, (shift, width) in enumerate(zip(shifts, widths))]
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "pulse_mismatch.dat")
            wavegen.write(path, time, dict(zip(PULSES, waves)))
            return pulse_mismatch.edge_errors(path, F2LO)

    def test_known_shifts(self):
        print("  p90 late by 2 ps, p270 early by 2 ps")
        rise, centre, narrow, wide, gap = self.errors([0.0, 2e-12, 0.0, -2e-12])
        np.testing.assert_allclose(rise, [0.0, 2.0, 0.0, -2.0], atol=0.05)
        np.testing.assert_allclose(centre, [0.0, 2.0, 0.0, -2.0], atol=0.05)

    def test_shift_sign_either_way(self):
        print("  p0 late by 3 ps, then early by 3 ps")
        late = self.errors([3e-12, 0.0, 0.0, 0.0])[0]
        early = self.errors([-3e-12, 0.0, 0.0, 0.0])[0]
        np.testing.assert_allclose(late, [2.25, -0.75, -0.75, -0.75], atol=0.05)
        np.testing.assert_allclose(early, [-2.25, 0.75, 0.75, 0.75], atol=0.05)

    def test_wide_pulse_moves_centre_only(self):
        print("  p180 4 ps wider")
        rise, centre, narrow, wide, gap = self.errors([0.0] * 4, (95e-12, 95e-12, 99e-12, 95e-12))
        np.testing.assert_allclose(rise, [0.0] * 4, atol=0.05)
        np.testing.assert_allclose(centre, [-0.5, -0.5, 1.5, -0.5], atol=0.05)
        self.assertAlmostEqual(wide - narrow, 4.0, delta=0.3)

    def test_missing_file_fails(self):
        with self.assertRaises(pulse_mismatch.WaveError):
            pulse_mismatch.edge_errors("/nonexistent/pulse_mismatch.dat", F2LO)

    def check_bad_record(self, text):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "pulse_mismatch.dat")
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(pulse_mismatch.WaveError):
                pulse_mismatch.edge_errors(path, F2LO)

    def test_garbled_file_fails(self):
        self.check_bad_record("time p0 p90 p180 p270\n0 0 0 0 0\n1e-12 0 x 0 0\n")

    def test_missing_pulse_fails(self):
        self.check_bad_record("time p0 p90 p180\n0 0 0 0\n1e-12 0 0 0\n")


class Run(unittest.TestCase):
    def test_failed_simulation_fails(self):
        print("  a deck that names an unknown subcircuit, with a stale record beside it")
        deck = "broken deck\n.option seed=1\n.param mm_buf=1\nx1 a b missing_cell\n.end\n"
        with tempfile.TemporaryDirectory() as directory:
            with open(os.path.join(directory, "pulse_mismatch.dat"), "w") as handle:
                handle.write("0 0 0 0 0 0 0 0\n")
            with self.assertRaises(pulse_mismatch.WaveError):
                pulse_mismatch.run(directory, deck, "", 1, ())
            self.assertFalse(os.path.exists(os.path.join(directory, "pulse_mismatch.dat")))


class Cells(unittest.TestCase):
    def switched(self, pulsegen):
        with tempfile.TemporaryDirectory() as directory:
            for cell in pulse_mismatch.LEAVES:
                with open(os.path.join(directory, f"{cell}.spice"), "w") as handle:
                    handle.write(f".subckt {cell} a b\nXM1 a b a a sg13_lv_nmos w=1u l=1u\n"
                                 "XM2 a b a a sg13_lv_pmos w=1u l=1u\nXM3 b a b b sg13_lv_nmos w=1u l=1u\n.ends\n")
            os.makedirs(os.path.join(directory, "spice"))
            with open(os.path.join(directory, "spice", "pulsegen.spice"), "w") as handle:
                handle.write(".subckt pulsegen a vbn\n" + pulsegen + ".ends\n")
            root, pulse_mismatch.ROOT = pulse_mismatch.ROOT, directory
            try:
                return pulse_mismatch.switch_cells(directory)
            finally:
                pulse_mismatch.ROOT = root

    def test_groups_reach_every_device(self):
        print("  a gate, a converter and a wire load")
        text = self.switched("xgate a vbn pulse_and\nxconv a vbn cml2cmos\nxwire a vbn cparasitic C=10f\n")
        self.assertIn("xgate a vbn pulse_and mm_ok={mm_gate}", text)
        self.assertIn("xconv a vbn cml2cmos mm_signal={mm_signal} mm_stage={mm_stage}", text)
        self.assertIn("xwire a vbn cparasitic C=10f\n", text)
        converter = text[text.index(".subckt cml2cmos"):]
        self.assertIn("XM1 a b a a sg13_lv_nmos w=1u l=1u mm_ok={mm_signal}", converter)
        self.assertIn("XM3 b a b b sg13_lv_nmos w=1u l=1u mm_ok={mm_stage}", converter)

    def test_unknown_leaf_fails(self):
        with self.assertRaises(pulse_mismatch.WaveError):
            self.switched("xnew a vbn missing_cell\n")

    def test_missing_deck_line_fails(self):
        with self.assertRaises(pulse_mismatch.WaveError):
            pulse_mismatch.set_parameter("title\n.temp 27\n", r"^\.option seed=\d+$", ".option seed=2")


class PooledSigma(unittest.TestCase):
    def test_known_sigma(self):
        print("  errors of +1, -1, +1, -1 ps in two samples")
        samples = [[1.0, -1.0, 1.0, -1.0], [1.0, -1.0, 1.0, -1.0]]
        self.assertAlmostEqual(pulse_mismatch.pooled_sigma(samples, np.zeros(4)), np.sqrt(8 / 6), places=6)

    def test_nominal_removed(self):
        samples = [[1.5, -0.5, 1.5, -2.5]]
        nominal = np.array([0.5, 0.5, 0.5, -1.5])
        self.assertAlmostEqual(pulse_mismatch.pooled_sigma(samples, nominal), np.sqrt(4 / 3), places=6)


if __name__ == "__main__":
    unittest.main()

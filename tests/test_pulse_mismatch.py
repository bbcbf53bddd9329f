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
from test_phases import LO_PERIOD, pulse_train  # noqa: E402

F2LO = 2.0 / LO_PERIOD


def write_pairs(path, time, waves):
    """ngspice wrdata without a header: time and value for every vector."""
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


class EdgeErrors(unittest.TestCase):
    def errors(self, shifts, widths=(95e-12,) * 4):
        time = wavegen.uneven_time(0.0, 4e-9)
        quarter = LO_PERIOD / 4
        waves = [pulse_train(time, 20e-12 + k * quarter + shift, width)
                 for k, (shift, width) in enumerate(zip(shifts, widths))]
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "pulse_mismatch.dat")
            write_pairs(path, time, waves)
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
        self.check_bad_record("0 0 0 0 0 0 0 0\n1e-12 0 0 x 0 0 0 0\n")

    def test_short_row_fails(self):
        self.check_bad_record("0 0 0 0 0 0\n1e-12 0 0 0 0 0\n")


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

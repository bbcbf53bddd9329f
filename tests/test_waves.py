"""Tests of the wrdata reader."""

import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))

import waves  # noqa: E402


class Load(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_plain_record(self):
        print("  three rows, two columns")
        path = self.write("time v(a)\n0 1\n1e-12 2\n2e-12 3\n")
        time, (a,) = waves.load(path, ["v(a)"])
        np.testing.assert_allclose(time, [0, 1e-12, 2e-12])
        np.testing.assert_allclose(a, [1, 2, 3])

    def test_repeated_last_point_keeps_later_sample(self):
        print("  the last time written twice")
        path = self.write("time v(a)\n0 1\n1e-12 2\n2e-12 3\n2e-12 4\n")
        time, (a,) = waves.load(path, ["v(a)"])
        np.testing.assert_allclose(time, [0, 1e-12, 2e-12])
        np.testing.assert_allclose(a, [1, 2, 4])

    def test_backwards_time_fails(self):
        path = self.write("time v(a)\n0 1\n2e-12 2\n1e-12 3\n")
        with self.assertRaises(waves.WaveError):
            waves.load(path, ["v(a)"])

    def test_one_instant_fails(self):
        path = self.write("time v(a)\n1e-12 1\n1e-12 2\n")
        with self.assertRaises(waves.WaveError):
            waves.load(path, ["v(a)"])

    def test_garbled_row_fails(self):
        path = self.write("time v(a)\n0 1\n1e-12 x\n")
        with self.assertRaises(waves.WaveError):
            waves.load(path, ["v(a)"])

    def test_missing_column_fails(self):
        path = self.write("time v(a)\n0 1\n1e-12 2\n")
        with self.assertRaises(waves.WaveError):
            waves.load(path, ["v(b)"])


if __name__ == "__main__":
    unittest.main()

"""Tests of the tx tone measurement."""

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

import spectrum  # noqa: E402
import wavegen  # noqa: E402

FBB = spectrum.BASEBAND_HZ
PERIOD = 1.0 / FBB
START = 10e-9


def tones(time, spec, offset=0.0):
    """A sum of cosines, spec: {bin: (amplitude, phase)}."""
    value = np.full_like(time, offset)
    for k, (amplitude, phase) in spec.items():
        value += amplitude * np.cos(2 * math.pi * k * FBB * time + phase)
    return value


def db_to_amplitude(reference, dbc):
    return reference * 10 ** (dbc / 20)


class ToneAmplitudes(unittest.TestCase):
    def check_pair(self, big_bin, small_bin):
        print(f"  0 dBc tone at bin {big_bin}, -40 dBc at bin {small_bin}")
        time = wavegen.uneven_time(START, START + PERIOD + 5e-12)
        signal = tones(time, {big_bin: (0.3, 0.4), small_bin: (db_to_amplitude(0.3, -40), 1.1)})
        samples = spectrum.resample(time, signal, START, PERIOD)
        level = spectrum.tone_amplitudes(samples, [big_bin, small_bin])
        ratio = 20 * math.log10(level[small_bin] / level[big_bin])
        self.assertAlmostEqual(ratio, -40.0, delta=0.1)
        self.assertAlmostEqual(level[big_bin], 0.3, delta=0.003)

    def test_small_tone_above(self):
        self.check_pair(129, 128)

    def test_small_tone_below(self):
        self.check_pair(128, 129)


class Figures(unittest.TestCase):
    def run_figures(self, spec, offset=0.0, supplies=None):
        time = wavegen.uneven_time(START, START + PERIOD + 5e-12)
        rf_out = tones(time, spec, offset)
        if supplies is None:
            supplies = [(np.full_like(time, 1.2), np.full_like(time, -1e-3))]
        else:
            supplies = [(np.full_like(time, v), np.full_like(time, i)) for v, i in supplies]
        return spectrum.figures(time, rf_out, supplies, START)

    def test_known_levels(self):
        print("  wanted 0.2 V, image -35, LO -45, counter-IM3 -50 dBc")
        wanted = 0.2
        result = self.run_figures({
            129: (wanted, 0.0),
            127: (db_to_amplitude(wanted, -35), 0.3),
            128: (db_to_amplitude(wanted, -45), 0.7),
            125: (db_to_amplitude(wanted, -50), 0.2),
        })
        self.assertAlmostEqual(result["pout_dbm"], 10 * math.log10(wanted ** 2 / 100 / 1e-3), delta=0.05)
        self.assertAlmostEqual(result["irr_db"], 35.0, delta=0.1)
        self.assertAlmostEqual(result["lo_leakage_dbc"], -45.0, delta=0.1)
        self.assertAlmostEqual(result["cim3_dbc"], -50.0, delta=0.1)
        self.assertAlmostEqual(result["ssb_margin_db"], 35.0, delta=0.1)

    def test_margin_picks_worst_either_way(self):
        print("  strongest spur first as image, then as LO")
        for image_dbc, lo_dbc in ((-25, -38), (-38, -25)):
            result = self.run_figures({
                129: (0.2, 0.0),
                127: (db_to_amplitude(0.2, image_dbc), 0.0),
                128: (db_to_amplitude(0.2, lo_dbc), 0.0),
            })
            self.assertAlmostEqual(result["ssb_margin_db"], 25.0, delta=0.1)

    def test_spur_at_band_edge_counts(self):
        print("  a spur at 2.325 GHz, inside the band")
        result = self.run_figures({129: (0.2, 0.0), 124: (db_to_amplitude(0.2, -15), 0.0)})
        self.assertAlmostEqual(result["ssb_margin_db"], 15.0, delta=0.1)

    def test_dead_output(self):
        print("  wanted tone at -40 dBm")
        amplitude = math.sqrt(2 * 50 * 1e-7)
        result = self.run_figures({129: (amplitude, 0.0), 128: (amplitude * 1e-3, 0.0)})
        self.assertEqual(result["ssb_margin_db"], spectrum.DEAD_MARGIN_DB)

    def test_supply_power_sign_and_sum(self):
        print("  5 mA and 2 mA drawn at 1.2 V")
        result = self.run_figures({129: (0.2, 0.0)}, supplies=[(1.2, -5e-3), (1.2, -2e-3)])
        self.assertAlmostEqual(result["supply_mw"], 8.4, delta=0.01)

    def test_dc_level(self):
        result = self.run_figures({129: (0.2, 0.0)}, offset=0.1)
        self.assertAlmostEqual(result["rf_out_dc_mv"], 100.0, delta=0.5)

    def test_short_record_fails(self):
        print("  a record shorter than one baseband period")
        time = wavegen.uneven_time(START, START + 0.9 * PERIOD)
        with self.assertRaises(spectrum.WaveError):
            spectrum.figures(time, tones(time, {129: (0.2, 0.0)}), [], START)


class DriverVoltage(unittest.TestCase):
    def setUp(self):
        self.time = wavegen.uneven_time(START, START + 2e-9)
        self.swing = np.sin(2 * math.pi * 2.4e9 * self.time)

    def flat(self, value):
        return np.full_like(self.time, value)

    def stacks(self, drain_peak_p, drain_peak_n, middle_p, middle_n, gate=0.5, cascode_gate=1.2):
        drain_p = 1.2 + (drain_peak_p - 1.2) * self.swing
        drain_n = 1.2 - (drain_peak_n - 1.2) * self.swing
        return [(drain_p, self.flat(middle_p), self.flat(gate), self.flat(cascode_gate)),
                (drain_n, self.flat(middle_n), self.flat(gate), self.flat(cascode_gate))]

    def largest(self, stacks, stop=START + 2e-9):
        return spectrum.largest_device_voltage(self.time, stacks, START, stop)

    def test_cascode_worst_either_side(self):
        print("  drains peaking at 2.0 V and 1.8 V over a 0.5 V middle, then swapped")
        for peaks in ((2.0, 1.8), (1.8, 2.0)):
            self.assertAlmostEqual(self.largest(self.stacks(*peaks, 0.5, 0.5)), 1.5, delta=0.005)

    def test_common_source_worst(self):
        print("  a middle node at 0.9 V over a drain of 1.5 V peak")
        for middles in ((0.9, 0.3), (0.3, 0.9)):
            self.assertAlmostEqual(self.largest(self.stacks(1.5, 1.5, *middles)),
                                   max(0.9, 1.5 - min(middles)), delta=0.005)

    def test_cascode_gate_to_drain(self):
        print("  drains at 2.6 V peak under a cascode gate at 1.0 V, middle at 1.3 V")
        # drain to source 1.3 V, gate to drain 1.6 V
        self.assertAlmostEqual(self.largest(self.stacks(2.6, 2.6, 1.3, 1.3, cascode_gate=1.0)),
                               1.6, delta=0.005)

    def test_cascode_gate_to_bulk(self):
        print("  a cascode gate at 1.6 V over quiet drains")
        self.assertAlmostEqual(self.largest(self.stacks(1.25, 1.25, 0.5, 0.5, cascode_gate=1.6)),
                               1.6, delta=0.005)

    def test_input_gate_below_its_drain(self):
        print("  an input gate at -0.3 V under a middle node at 1.3 V")
        self.assertAlmostEqual(self.largest(self.stacks(1.3, 1.3, 1.3, 1.3, gate=-0.3)), 1.6, delta=0.005)

    def test_outside_window_ignored(self):
        stacks = self.stacks(1.6, 1.6, 0.5, 0.5)
        stacks[0][0][self.time > START + 1.5e-9] = 3.0
        self.assertAlmostEqual(self.largest(stacks, START + 1.4e-9), 1.2, delta=0.005)

    def test_empty_window_fails(self):
        with self.assertRaises(spectrum.WaveError):
            spectrum.largest_device_voltage(self.time, self.stacks(1.6, 1.6, 0.5, 0.5), 0.0, 1e-9)


class CommandLine(unittest.TestCase):
    def run_tool(self, path):
        return subprocess.run([sys.executable, os.path.join(TOOLS, "spectrum.py"), path],
                              capture_output=True, text=True)

    def write_record(self, directory, drop=None):
        time = wavegen.uneven_time(START, START + PERIOD + 5e-12)
        columns = {
            "v(rf_out)": tones(time, {129: (0.2, 0.0), 127: (0.002, 0.0)}),
            "v(vdd_lo)": np.full_like(time, 1.2),
            "i(vlo)": np.full_like(time, -5e-3),
            "v(vdd_rf)": np.full_like(time, 1.2),
            "i(vrf)": np.full_like(time, -5e-3),
            "v(xdut.drain_p)": 1.2 + 0.6 * np.sin(2 * math.pi * 2.4e9 * time),
            "v(xdut.drain_n)": 1.2 - 0.6 * np.sin(2 * math.pi * 2.4e9 * time),
            "v(xdut.xdriver.mid_p)": np.full_like(time, 0.5),
            "v(xdut.xdriver.mid_n)": np.full_like(time, 0.5),
            "v(xdut.xdriver.gate_p)": np.full_like(time, 0.55),
            "v(xdut.xdriver.gate_n)": np.full_like(time, 0.55),
        }
        if drop:
            del columns[drop]
        path = os.path.join(directory, "tx.dat")
        wavegen.write(path, time, columns)
        return path

    def test_prints_figures(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory))
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(printed["irr_db"]), 40.0, delta=0.1)
        self.assertAlmostEqual(float(printed["supply_mw"]), 12.0, delta=0.01)
        self.assertAlmostEqual(float(printed["driver_vds_max_v"]), 1.3, delta=0.01)
        self.assertAlmostEqual(float(printed["driver_drain_peak_v"]), 1.8, delta=0.01)

    def test_missing_file_fails(self):
        result = self.run_tool("/nonexistent/tx.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory, drop="i(vrf)"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("i(vrf)", result.stderr)

    def test_missing_driver_node_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_tool(self.write_record(directory, drop="v(xdut.xdriver.mid_n)"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("mid_n", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_garbled_file_fails(self):
        result = self.run_tool(os.path.join(HERE, "cases", "garbled_tx.dat"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()

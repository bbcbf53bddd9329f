"""Tests of the model's parameter extraction and of the model itself."""

import math
import os
import shutil
import stat
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, HERE)

import model_params  # noqa: E402
import test_spectrum  # noqa: E402
import tx_post  # noqa: E402
import wavegen  # noqa: E402
from waves import WaveError  # noqa: E402

LO = model_params.LO_HZ
PERIOD = 1.0 / LO
STEP = 4.0 * model_params.DC_STEP_V
TANK_F0 = 2.5e9
TANK_Q = 3.0
MODEL = tx_post.MODEL


def stair_record(path, gain_i, gain_q, common=0.0, divider=None, rises=None, falls=None, factors=(1.0, 1.0),
                 pickup=0.0, ringing=0.0):
    """A staircase record whose summing node carries, at each level, the LO
    phasor that the given path gains and leakage make, with the divider
    crossing and the pulses rising and falling at the given times (s).
    rf_out carries the same through the driver's transfer at the LO, each
    path scaled by its factor, plus the pickup (referred to the summing
    node), and after each step rings down by the given ratio a period."""
    divider = np.zeros(4) if divider is None else np.asarray(divider)
    rises = np.zeros(4) if rises is None else np.asarray(rises)
    falls = np.zeros(4) if falls is None else np.asarray(falls)
    omega = 2 * math.pi * LO
    ends = model_params.LEVEL_ENDS
    steps = (("i", ends["common"], 1), ("i", ends["i_up"], -1), ("q", ends["i_up"], 1),
             ("q", ends["q_up"], -2), ("q", ends["q_down"], 1), ("i", ends["q_down"], -1))

    # Time points on both sides of every step, so that each step is sharp
    edges = sorted({when for _, when, _ in steps})
    time = wavegen.uneven_time(6e-9, ends["i_down"] + 4e-12, step=2e-12)
    time = np.unique(np.concatenate([time, edges, np.array(edges) - 1e-15]))

    # Summing node and rf_out level by level, in half steps
    at_lo = driver_transfer(LO)
    sum_envelope = np.full(time.shape, complex(common))
    offset_i, offset_q = np.linalg.lstsq([[np.real(gain_i), np.real(gain_q)], [np.imag(gain_i), np.imag(gain_q)]],
                                         [np.real(common), np.imag(common)], rcond=None)[0]
    rf_envelope = np.full(time.shape, at_lo * (offset_i * gain_i * factors[0] + offset_q * gain_q * factors[1]
                                               + pickup))
    for branch, when, change in steps:
        gain, factor = (gain_i, factors[0]) if branch == "i" else (gain_q, factors[1])
        after = time >= when
        sum_envelope += after * gain * STEP / 2 * change
        settling = np.where(after, 1.0 - 0.3 * ringing ** (np.maximum(time - when, 0.0) / PERIOD), 0.0)
        rf_envelope += at_lo * factor * gain * STEP / 2 * change * settling
    sum_p = 0.3 + np.real(sum_envelope * np.exp(1j * omega * time))
    rf_out = np.real(rf_envelope * np.exp(1j * omega * time))

    # Divider: I crosses rising at quarter 0 and Q at quarter 1, each delayed
    def crossing_wave(delay):
        return 0.2 * np.sin(omega * (time - delay))
    i_diff = crossing_wave(divider[0])
    q_diff = crossing_wave(PERIOD / 4 + divider[1])

    # Pulses: 20 ps ramps through half swing at each rise and fall
    def pulse(k):
        rise = k * PERIOD / 4 + rises[k]
        width = PERIOD / 4 - 9e-12 + falls[k] - rises[k]
        since = (time - rise + PERIOD / 2) % PERIOD - PERIOD / 2
        return 1.2 * np.clip(np.minimum(since, width - since) / 20e-12 + 0.5, 0.0, 1.0)

    columns = {
        "v(xdut.sum_p)": sum_p, "v(xdut.sum_n)": np.full_like(time, 0.3), "v(rf_out)": rf_out,
        "v(xdut.xcore.i_p)": 0.9 + i_diff / 2, "v(xdut.xcore.i_n)": 0.9 - i_diff / 2,
        "v(xdut.xcore.q_p)": 0.9 + q_diff / 2, "v(xdut.xcore.q_n)": 0.9 - q_diff / 2,
    }
    for k, name in enumerate(model_params.PULSES):
        columns[f"v(xdut.xcore.{name})"] = pulse(k)
    wavegen.write(path, time, columns)


def trim_record(path, gain_i, gain_q, common=0.0, offset_i=0.0, offset_q=0.0):
    """The trim run's summing node: the leakage and what each DAC's offset adds."""
    time = wavegen.uneven_time(6e-9, model_params.LEVEL_ENDS["common"] + 4e-12, step=2e-12)
    leak = common + offset_i * gain_i + offset_q * gain_q
    sum_p = 0.3 + np.real(leak * np.exp(2j * math.pi * LO * time))
    wavegen.write(path, time, {"v(xdut.sum_p)": sum_p, "v(xdut.sum_n)": np.full_like(time, 0.3)})


def driver_transfer(frequency, gain=1.5, centre=TANK_F0, quality=TANK_Q):
    return gain * model_params.bandpass(frequency, centre, quality) * np.exp(-1j * 0.7)


def driver_record(path):
    frequency = np.linspace(2.3e9, 2.55e9, 51)
    transfer = driver_transfer(frequency)
    with open(path, "w") as handle:
        handle.write("frequency h_re h_im\n")
        for f, h in zip(frequency, transfer):
            handle.write(f"{f:.10e} {h.real:.10e} {h.imag:.10e}\n")


def expected_irr(gain_i, gain_q, baseband_hz=18.75e6, centre=TANK_F0, quality=TANK_Q):
    """Image rejection at rf_out of two path gains through the tank."""
    wanted = abs(gain_i - 1j * gain_q)
    image = abs(gain_i + 1j * gain_q)
    tank = abs(model_params.bandpass(LO + baseband_hz, centre, quality)
               / model_params.bandpass(LO - baseband_hz, centre, quality))
    return 20 * math.log10(wanted / image * tank)


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.stair = os.path.join(self.folder, "stair.dat")
        self.driver = os.path.join(self.folder, "driver.dat")
        driver_record(self.driver)
        self.trim = None

    def extract(self):
        return model_params.extract(self.stair, self.driver, self.trim)

    def tearDown(self):
        shutil.rmtree(self.folder)


class KnownAnswers(Records):
    def test_path_gains_and_image(self):
        print("  paths 0.6 and 0.6 * 1.01 at 91 degrees")
        gain_i = 0.6 * np.exp(-0.4j)
        gain_q = gain_i * 1.01 * np.exp(1j * math.radians(91))
        stair_record(self.stair, gain_i, gain_q)
        parameters = self.extract()
        self.assertAlmostEqual(abs(parameters.gain_i / gain_i), 1.0, delta=1e-4)
        self.assertAlmostEqual(abs(parameters.gain_q / gain_q), 1.0, delta=1e-4)
        self.assertAlmostEqual(parameters.summary()["model_quadrature_error_deg"], 1.0, delta=0.01)
        self.assertAlmostEqual(parameters.summary()["model_switch_gain_error_pct"], 1.0, delta=0.02)

    def test_ringing_summed_out(self):
        print("  rf_out ringing down by 0.6 at 30 degrees a period")
        gain_i, gain_q = 0.6 * np.exp(-0.4j), 0.6j * np.exp(-0.4j)
        stair_record(self.stair, gain_i, gain_q, ringing=0.6 * np.exp(0.52j))
        parameters = self.extract()

        # The demodulation's image term rings at the conjugate ratio, which
        # one mode leaves in; the estimate must still beat the last period.
        time, (rf_out,) = model_params.load(self.stair, ["v(rf_out)"])
        ends = model_params.LEVEL_ENDS
        raw_i = (model_params.phasor(time, rf_out, LO, ends["i_up"] - PERIOD, 1)
                 - model_params.phasor(time, rf_out, LO, ends["i_down"] - PERIOD, 1)) / STEP
        true_i = driver_transfer(LO) * gain_i
        self.assertLess(abs(parameters.output_i / true_i - 1), 2e-3)
        self.assertLess(abs(parameters.output_i / true_i - 1), abs(raw_i / true_i - 1) / 4)
        self.assertLess(abs(parameters.output_q / (driver_transfer(LO) * gain_q) - 1), 2e-3)

    def test_driver_factors(self):
        print("  the driver takes I 1% higher than Q")
        stair_record(self.stair, 0.6, 0.6j, factors=(1.01, 1.0))
        summary = self.extract().summary()
        self.assertAlmostEqual(summary["model_driver_gain_error_pct"], -0.990, delta=0.01)
        self.assertAlmostEqual(summary["model_switch_gain_error_pct"], 0.0, delta=0.01)

    def test_tank_fit(self):
        print(f"  tank at {TANK_F0 / 1e9} GHz, Q {TANK_Q}")
        stair_record(self.stair, 0.6, 0.6j)
        parameters = self.extract()
        self.assertAlmostEqual(parameters.tank_f0 / TANK_F0, 1.0, delta=1e-3)
        self.assertAlmostEqual(parameters.tank_q / TANK_Q, 1.0, delta=0.01)
        self.assertLess(parameters.tank_fit_db, 0.01)

    def test_divider_and_pulse_errors_apart(self):
        print("  Q crossing 1 ps late, then the p90 rise alone 1 ps late")
        # Q and Qb late move the rises of p90 and p270 and the falls of p0 and p180
        stair_record(self.stair, 0.6, 0.6j, divider=[0, 1e-12, 0, 0], rises=[0, 1e-12, 0, 1e-12],
                     falls=[1e-12, 0, 1e-12, 0])
        parameters = self.extract()
        pulsegen = np.concatenate([parameters.pulsegen_rise, parameters.pulsegen_fall])
        self.assertLess(np.max(np.abs(pulsegen)), 0.05e-12)
        self.assertAlmostEqual(parameters.divider_rise[1] - parameters.divider_rise[0], 1e-12, delta=0.05e-12)

        stair_record(self.stair, 0.6, 0.6j, rises=[0, 1e-12, 0, 0])
        parameters = self.extract()
        self.assertLess(np.max(np.abs(parameters.divider_error)), 0.05e-12)
        self.assertAlmostEqual(parameters.pulsegen_rise[1] - parameters.pulsegen_rise[0], 1e-12, delta=0.05e-12)
        self.assertGreater(parameters.summary()["model_pulsegen_error_ps"], 0.5)

    def test_trim_reach(self):
        print("  I trim a tenth of the wanted sideband, Q trim a hundredth")
        gain_i, gain_q = 0.6, 0.6j
        wanted = abs(2 * model_params.BB_PEAK_V / 2 * (gain_i - 1j * gain_q))
        self.trim = os.path.join(self.folder, "trim.dat")
        trim_record(self.trim, gain_i, gain_q, 1e-4, 0.1 * wanted / abs(gain_i), -0.01 * wanted / abs(gain_q))
        stair_record(self.stair, gain_i, gain_q, common=1e-4)
        parameters = self.extract()
        tank = 20 * math.log10(abs(model_params.bandpass(LO, TANK_F0, TANK_Q))
                               / abs(model_params.bandpass(LO + 18.75e6, TANK_F0, TANK_Q)))
        self.assertAlmostEqual(parameters.trim_dbc("trim_i"), -20 + tank, delta=0.05)
        self.assertAlmostEqual(parameters.trim_dbc("trim_q"), -40 + tank, delta=0.05)


class GarbledRecords(Records):
    def test_missing_record(self):
        print("  no staircase record")
        with self.assertRaises(WaveError):
            self.extract()

    def test_garbled_record(self):
        print("  a staircase record with a text field")
        shutil.copy(os.path.join(HERE, "cases", "garbled_stair.dat"), self.stair)
        with self.assertRaises(WaveError):
            self.extract()

    def test_short_record(self):
        print("  a staircase record that ends before its last level")
        stair_record(self.stair, 0.6, 0.6j)
        with open(self.stair) as handle:
            lines = handle.readlines()
        with open(self.stair, "w") as handle:
            handle.writelines(lines[: len(lines) * 2 // 3])
        with self.assertRaises(WaveError):
            self.extract()

    def test_dead_path(self):
        print("  a Q path with no gain")
        stair_record(self.stair, 0.6, 0.0)
        with self.assertRaises(WaveError):
            self.extract()

    def test_short_trim(self):
        print("  a trim record that ends before the common level does")
        stair_record(self.stair, 0.6, 0.6j)
        self.trim = os.path.join(self.folder, "trim.dat")
        trim_record(self.trim, 0.6, 0.6j)
        with open(self.trim) as handle:
            lines = handle.readlines()
        with open(self.trim, "w") as handle:
            handle.writelines(lines[:-40])
        with self.assertRaises(WaveError):
            self.extract()

    def test_dead_driver(self):
        print("  a driver sweep of zeros")
        stair_record(self.stair, 0.6, 0.6j)
        with open(self.driver, "w") as handle:
            handle.write("frequency h_re h_im\n2.3e9 0 0\n2.4e9 0 0\n2.5e9 0 0\n")
        with self.assertRaises(WaveError):
            self.extract()


@unittest.skipUnless(os.path.isfile(MODEL), "the model is not built (make model)")
class Model(Records):
    def model(self, parameters, blocks=model_params.BLOCKS, baseband_hz=18.75e6, record=None):
        record = record or 1.0 / baseband_hz
        return tx_post.run_model(parameters.plusargs(blocks)
                                 + tx_post.conditions(LO, baseband_hz, record))

    def test_image_known_answer(self):
        for ratio, degrees in ((1.0, 91.0), (1.02, 90.0), (1.0, 89.5)):
            print(f"  Q path {ratio} of I at {degrees} degrees")
            gain_i = 0.6 * np.exp(-0.4j)
            gain_q = gain_i * ratio * np.exp(1j * math.radians(degrees))
            stair_record(self.stair, gain_i, gain_q)
            figures = self.model(self.extract())
            self.assertAlmostEqual(figures["irr_db"], expected_irr(gain_i, gain_q), delta=0.1)

    def test_leakage_does_not_move_image(self):
        print("  a leakage vector of 1% of the wanted sideband")
        gain_i = 0.6 * np.exp(-0.4j)
        gain_q = gain_i * 1.01 * np.exp(1j * math.radians(90.5))
        stair_record(self.stair, gain_i, gain_q)
        clean = self.model(self.extract())
        leak = 0.01 * abs(model_params.BB_PEAK_V * (gain_i - 1j * gain_q)) * np.exp(2.1j)
        stair_record(self.stair, gain_i, gain_q, common=leak)
        leaky = self.model(self.extract())
        self.assertAlmostEqual(leaky["irr_db"], clean["irr_db"], delta=0.02)
        tank = 20 * math.log10(abs(model_params.bandpass(LO, TANK_F0, TANK_Q))
                               / abs(model_params.bandpass(LO + 18.75e6, TANK_F0, TANK_Q)))
        self.assertAlmostEqual(leaky["lo_leakage_dbc"], -40 + tank, delta=0.1)
        self.assertLess(clean["lo_leakage_dbc"], -100)

    def test_blocks_one_at_a_time(self):
        print("  a 1 degree divider error and a 2% quad gain error")
        late = 1e-12 * 1.157
        gain_i = 0.6 * np.exp(-0.4j)
        stair_record(self.stair, gain_i, gain_i * 1.02 * 1j, divider=[0, late, 0, 0],
                     rises=[0, late, 0, late], falls=[late, 0, late, 0])
        parameters = self.extract()
        divider = self.model(parameters, ["divider"])
        switch = self.model(parameters, ["switch"])
        pulsegen = self.model(parameters, ["pulsegen"])
        self.assertGreater(pulsegen["irr_db"], 90)
        self.assertGreater(divider["irr_db"], switch["irr_db"] + 3)
        self.assertLess(divider["irr_db"], 60)

    def test_driver_image(self):
        for factors in ((1.01, 1.0), (1.0, 1.01), (1.0, np.exp(0.01j))):
            print(f"  driver factors {factors[0]:.3f} on I and {factors[1]:.3f} on Q")
            gain_i = 0.6 * np.exp(-0.4j)
            gain_q = gain_i * 1.002 * 1j
            stair_record(self.stair, gain_i, gain_q, factors=factors)
            parameters = self.extract()
            whole = self.model(parameters)
            self.assertAlmostEqual(whole["irr_db"], expected_irr(gain_i * factors[0], gain_q * factors[1]),
                                   delta=0.1)
            alone = self.model(parameters, ["driver"])
            self.assertAlmostEqual(alone["irr_db"], expected_irr(factors[0], 1j * factors[1]), delta=0.1)

    def test_band_tone(self):
        print("  a 2 MHz tone at the top of the band")
        stair_record(self.stair, 0.6, 0.6j * 1.01)
        parameters = self.extract()
        figures = tx_post.run_model(parameters.plusargs() + tx_post.conditions(2.4835e9, 2e6, 2e-6))
        self.assertAlmostEqual(figures["irr_db"], expected_irr(0.6, 0.6j * 1.01, 2e6), delta=0.1)

    def test_missing_parameter_fails(self):
        print("  a model run without its tank")
        stair_record(self.stair, 0.6, 0.6j)
        arguments = [argument for argument in self.extract().plusargs()
                     if not argument.startswith("+tank_q=")]
        with self.assertRaises(WaveError):
            tx_post.run_model(arguments + tx_post.conditions(LO, 18.75e6, 1 / 18.75e6))

    def test_incoherent_record_fails(self):
        print("  a band channel off the record's bins")
        stair_record(self.stair, 0.6, 0.6j)
        parameters = self.extract()
        with self.assertRaises(WaveError):
            tx_post.run_model(parameters.plusargs() + tx_post.conditions(2.4833e9, 2e6, 2e-6))


class Worst(unittest.TestCase):
    """The band's worst channel and the weaker trim DAC, in both orders."""

    def fake_model(self, folder, low_ghz):
        path = os.path.join(folder, "model")
        with open(path, "w") as handle:
            handle.write("#!/bin/sh\n"
                         "case \"$*\" in\n"
                         f"  *+f_lo={low_ghz * 1e9!r}*+f_bb=2000000.0*) irr=31.5 ;;\n"
                         "  *) irr=45.0 ;;\n"
                         "esac\n"
                         "echo \"irr_db = $irr\"\necho \"lo_leakage_dbc = -50\"\necho \"pout_dbm = -5\"\n")
        os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)
        return path

    def test_band_worst_either_end(self):
        for low in (2.4, 2.4835):
            print(f"  worst channel at {low} GHz")
            with tempfile.TemporaryDirectory() as folder:
                parameters = FakeParameters()
                figures = tx_post.model_figures(parameters, 40.0, self.fake_model(folder, low))
            self.assertEqual(figures["model_band_irr_db"], 31.5)
            self.assertAlmostEqual(figures["model_band_worst_ghz"], low)
            self.assertEqual(figures["irr_error_db"], 5.0)

    def test_trim_weaker_either_side(self):
        for trim_i, trim_q in ((-25.0, -32.0), (-32.0, -25.0)):
            print(f"  trim I {trim_i} dBc, trim Q {trim_q} dBc")
            with tempfile.TemporaryDirectory() as folder:
                parameters = FakeParameters({"trim_i": trim_i, "trim_q": trim_q})
                figures = tx_post.model_figures(parameters, 40.0, self.fake_model(folder, 2.4))
            self.assertEqual(figures["trim_full_scale_dbc"], -32.0)


class Figures(unittest.TestCase):
    def test_numbers_read(self):
        print("  figures read from printed lines")
        figures = tx_post.parse_figures(["model: a progress line", "irr_db = 41.5", "pout_dbm = -5.25"])
        self.assertEqual(figures, {"irr_db": 41.5, "pout_dbm": -5.25})

    def test_not_a_finite_number_fails(self):
        for text in ("nan", "inf", "-inf", "4l.5"):
            print(f"  a figure printed as {text}")
            with self.assertRaises(WaveError):
                tx_post.parse_figures([f"irr_db = {text}"])


class DeadPath(unittest.TestCase):
    def test_two_tone_figures_print_before_the_model_fails(self):
        print("  a two-tone record beside a staircase whose I path has no gain")
        with tempfile.TemporaryDirectory() as directory:
            test_spectrum.CommandLine.write_record(None, directory)
            stair_record(os.path.join(directory, "stair.dat"), 0.0, 0.02)
            driver_record(os.path.join(directory, "driver.dat"))
            environment = dict(os.environ, SIGNOFF_DIR=directory)
            for name in ("SIGNOFF_TWOTONE", "SIGNOFF_TRIMRUN"):
                environment.pop(name, None)
            result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "tx_post.py")],
                                    capture_output=True, text=True, env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no gain", result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertIn("irr_db", printed)
        self.assertNotIn("model_irr_db", printed)


class RunSelection(unittest.TestCase):
    def test_switch_values(self):
        print("  run selections 0, 1, unset and garbled")
        for text, expected in (("0", False), ("1", True), ("1.0", True), ("0.0", False)):
            os.environ["SIGNOFF_TESTRUN"] = text
            self.assertEqual(tx_post.switch("SIGNOFF_TESTRUN", not expected), expected)
        del os.environ["SIGNOFF_TESTRUN"]
        self.assertTrue(tx_post.switch("SIGNOFF_TESTRUN", True))
        self.assertFalse(tx_post.switch("SIGNOFF_TESTRUN", False))
        for text in ("2", "yes", ""):
            os.environ["SIGNOFF_TESTRUN"] = text
            with self.assertRaises(WaveError):
                tx_post.switch("SIGNOFF_TESTRUN", True)
        del os.environ["SIGNOFF_TESTRUN"]


class FakeParameters:
    def __init__(self, trim=None):
        self.trim = trim or {"trim_i": -25.0, "trim_q": -25.0}

    def plusargs(self, blocks=None):
        return []

    def trim_dbc(self, name):
        return self.trim[name]

    def summary(self):
        return {}


if __name__ == "__main__":
    unittest.main()

"""Model parameters from the parameter run of the tx testbench."""

import math

import numpy as np

from phases import ORDER, PULSES, crossings, phase_events
from spectrum import BASEBAND_HZ, LO_HZ
from waves import WaveError, load

# Staircase of benches/tx.sp at the tx LO: the common mode ends at T1,
# then I up, Q up, Q down and I down, eight periods each
PERIOD = 1.0 / LO_HZ
SETTLE_S = 8e-9
COMMON_S = 6 * PERIOD
LEVEL_S = 8 * PERIOD
T1 = SETTLE_S + COMMON_S
LEVELS = ("common", "i_up", "q_up", "q_down", "i_down")
LEVEL_ENDS = {name: T1 + index * LEVEL_S for index, name in enumerate(LEVELS)}
BB_PEAK_V = 0.1
DC_STEP_V = BB_PEAK_V * math.sqrt(3.0) / 2.0
SETTLE_PERIODS = 3
EDGE_PERIODS = 10
POINTS_PER_PERIOD = 256

STAIR_COLUMNS = ["v(xdut.sum_p)", "v(xdut.sum_n)", "v(rf_out)",
                 "v(xdut.xcore.i_p)", "v(xdut.xcore.i_n)", "v(xdut.xcore.q_p)", "v(xdut.xcore.q_n)",
                 "v(xdut.xcore.p0)", "v(xdut.xcore.p90)", "v(xdut.xcore.p180)", "v(xdut.xcore.p270)"]
DRIVER_COLUMNS = ["h_re", "h_im"]
TRIM_COLUMNS = ["v(xdut.sum_p)", "v(xdut.sum_n)"]
BLOCKS = ("divider", "pulsegen", "switch", "driver")


def phasor(time, wave, frequency, start, periods, points=POINTS_PER_PERIOD):
    """Complex peak amplitude at frequency over whole periods from start,
    referred to t = 0, so that v(t) = Re(phasor * exp(j w t))."""
    period = 1.0 / frequency
    stop = start + periods * period
    if time[0] > start + 1e-15 or time[-1] < stop - period / points - 1e-15:
        raise WaveError(f"data cover {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                        f"the phasor needs {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = start + period * np.arange(periods * points) / points
    samples = np.interp(grid, time, wave)
    return 2.0 * np.sum(samples * np.exp(-2j * math.pi * frequency * grid)) / len(grid)


def wrap(value, period):
    """value folded into -period/2 .. period/2."""
    return (value + period / 2.0) % period - period / 2.0


def mean_offset(times, period):
    """Circular mean of event times within the period, from 0 to period."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise WaveError("no events to average")
    angle = np.angle(np.mean(np.exp(2j * math.pi * times / period)))
    return (angle % (2.0 * math.pi)) * period / (2.0 * math.pi)


def divider_offsets(time, i_p, i_n, q_p, q_n, start, stop, period):
    """Mean crossing times of I, Q, Ib and Qb within the LO period."""
    events = [(t, name) for t, name in phase_events(time, i_p, i_n, q_p, q_n) if start <= t < stop]
    offsets = []
    for name in ORDER:
        times = [t for t, event in events if event == name]
        if len(times) < 2:
            raise WaveError(f"divider phase {name} crosses fewer than twice in the edge window")
        offsets.append(mean_offset(times, period))
    return np.array(offsets)


def pulse_offsets(time, pulses, start, stop, period):
    """Mean rise and fall times of the four pulses at half their own swing."""
    inside = (time >= start) & (time < stop)
    rises, falls = [], []
    for name, wave in zip(PULSES, pulses):
        level = 0.5 * (np.max(wave[inside]) + np.min(wave[inside]))
        edges = []
        for rising in (True, False):
            times = crossings(time, wave, level, rising)
            times = times[(times >= start) & (times < stop)]
            if len(times) < 2:
                raise WaveError(f"pulse {name} has fewer than two {'rises' if rising else 'falls'} "
                                f"in the edge window")
            edges.append(mean_offset(times, period))
        rises.append(edges[0])
        falls.append(edges[1])
    return np.array(rises), np.array(falls)


def settled_phasor(time, wave, frequency, end):
    """LO phasor that a level settles to, from the last three periods before
    end. The balun rings down slowly, so the remaining ringing is taken as
    one geometric mode and summed out. Where the last two changes are too
    small or too slow to be one mode, the last period stands."""
    period = 1.0 / frequency
    first, second, last = (phasor(time, wave, frequency, end - k * period, 1)
                           for k in range(SETTLE_PERIODS, 0, -1))
    earlier, later = second - first, last - second
    if abs(earlier) <= 1e-12 * abs(last) or abs(later) <= 1e-12 * abs(last):
        return last
    ratio = later / earlier
    if abs(ratio) >= 0.8:
        return last
    return last + later * ratio / (1.0 - ratio)


def pulse_phasor(rise, fall, period):
    """Fundamental of a unit pulse from rise to fall, as phasor() gives it."""
    omega = 2.0 * math.pi / period
    if fall < rise:
        fall += period
    return 2.0 / period * (np.exp(-1j * omega * rise) - np.exp(-1j * omega * fall)) / (1j * omega)


def quarter_errors(offsets, period):
    """Errors of four events from a common offset plus k quarters, and that offset."""
    quarters = period / 4.0 * np.arange(4)
    common = mean_offset(offsets - quarters, period)
    return wrap(offsets - quarters - common, period), common


def bandpass(frequency, centre, quality):
    """Unit-peak second-order bandpass."""
    return 1.0 / (1.0 + 1j * quality * (frequency / centre - centre / frequency))


def fit_tank(frequency, transfer):
    """Centre and quality factor of the bandpass whose shape fits the magnitude
    of transfer best, by a grid search in log magnitude, and the rms error (dB)."""
    level = 20.0 * np.log10(np.abs(transfer))

    def error(centre, quality):
        shape = 20.0 * np.log10(np.abs(bandpass(frequency[:, None, None], centre[None], quality[None])))
        residual = level[:, None, None] - shape
        residual -= np.mean(residual, axis=0)
        return np.sqrt(np.mean(residual ** 2, axis=0))

    centres = np.linspace(0.8, 1.2, 201) * np.mean(frequency)
    qualities = np.geomspace(0.3, 50.0, 201)
    for _ in range(4):
        grid_centre, grid_quality = np.meshgrid(centres, qualities, indexing="ij")
        errors = error(grid_centre, grid_quality)
        i, k = np.unravel_index(np.argmin(errors), errors.shape)
        best = (centres[i], qualities[k], errors[i, k])
        centre_step = centres[1] - centres[0]
        quality_ratio = qualities[1] / qualities[0]
        centres = np.linspace(best[0] - 2 * centre_step, best[0] + 2 * centre_step, 41)
        qualities = np.geomspace(best[1] / quality_ratio ** 2, best[1] * quality_ratio ** 2, 41)
    return best


class Parameters:
    """The model's parameters at one corner and sample, with each block's
    errors kept apart so that they can be turned on one block at a time."""

    def __init__(self, period, divider, rises, falls, gains, outputs, common, trim, frequency, transfer, rf_common):
        self.period = period
        quarter_rise, self.lo_rise = quarter_errors(rises, period)
        quarter_fall, fall_common = quarter_errors(falls, period)
        self.gap = wrap(self.lo_rise + period / 4.0 - fall_common, period)
        self.divider_error, _ = quarter_errors(divider, period)

        # Divider errors reach a pulse's rise through its own phase and its
        # fall through the next phase, the rest is the pulse generator's
        self.divider_rise = self.divider_error.copy()
        self.divider_fall = np.roll(self.divider_error, -1)
        self.pulsegen_rise = quarter_rise - self.divider_rise
        self.pulsegen_fall = quarter_fall - self.divider_fall

        # Quads: what the measured edges do not explain of each path's gain
        self.gain_i, self.gain_q = gains
        mixing_i = pulse_phasor(rises[0], falls[0], period) - pulse_phasor(rises[2], falls[2], period)
        mixing_q = pulse_phasor(rises[3], falls[3], period) - pulse_phasor(rises[1], falls[1], period)
        self.weight_i = self.gain_i / mixing_i
        self.weight_q = self.gain_q / mixing_q

        # Driver: its gain at the LO, and what each path gains or loses on
        # the way from the summing node to rf_out
        self.output_i, self.output_q = outputs
        self.driver_lo = (self.output_i / self.gain_i + self.output_q / self.gain_q) / 2.0
        self.factor_i = self.output_i / (self.driver_lo * self.gain_i)
        self.factor_q = self.output_q / (self.driver_lo * self.gain_q)

        # Leakage as offsets at the baseband pins through the measured paths
        self.offset_i, self.offset_q = self.offsets(common)

        # Offsets that the trim DACs add at full scale, where there is a trim run
        self.trim = None
        if trim is not None:
            trim_i, trim_q = self.offsets(trim - common)
            self.trim = {"trim_i": trim_i, "trim_q": trim_q}

        # Driver and balun: the tank's shape, its gain at the LO, and the LO
        # that reaches rf_out other than through the summing node
        self.frequency = np.asarray(frequency)
        self.transfer = np.asarray(transfer)
        self.tank_f0, self.tank_q, self.tank_fit_db = fit_tank(self.frequency, self.transfer)
        lo_hz = 1.0 / period
        self.driver_gain = abs(self.driver_lo) / abs(bandpass(lo_hz, self.tank_f0, self.tank_q))
        self.pickup = (rf_common / self.driver_lo - self.offset_i * self.gain_i * self.factor_i
                       - self.offset_q * self.gain_q * self.factor_q)

    def offsets(self, leak):
        """Real baseband offsets (V) of I and Q that make this LO phasor."""
        matrix = np.array([[self.gain_i.real, self.gain_q.real], [self.gain_i.imag, self.gain_q.imag]])
        return np.linalg.solve(matrix, [leak.real, leak.imag])

    def driver_at(self, frequency):
        """Measured transfer from the summing node to rf_out, interpolated."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise WaveError(f"{frequency / 1e9:.4f} GHz is outside the driver's sweep")
        return complex(np.interp(frequency, self.frequency, self.transfer.real),
                       np.interp(frequency, self.frequency, self.transfer.imag))

    def wanted(self, amplitude, baseband_hz):
        """Wanted sideband at rf_out for a differential baseband of this peak."""
        lo_hz = 1.0 / self.period
        return abs(amplitude / 2.0 * (self.gain_i - 1j * self.gain_q)) * abs(self.driver_at(lo_hz + baseband_hz))

    def trim_dbc(self, name, amplitude=2 * BB_PEAK_V, baseband_hz=BASEBAND_HZ):
        """LO leakage that one trim DAC makes at full scale through its own
        path, against the wanted sideband of the tx conditions."""
        gain = {"trim_i": self.gain_i, "trim_q": self.gain_q}[name]
        leak = abs(self.trim[name] * gain) * abs(self.driver_at(1.0 / self.period))
        return 20.0 * math.log10(leak / self.wanted(amplitude, baseband_hz))

    def plusargs(self, blocks=BLOCKS):
        """Model arguments with the errors of the named blocks on."""
        on = set(blocks)
        unknown = on - set(BLOCKS)
        if unknown:
            raise ValueError(f"no block {', '.join(sorted(unknown))}")
        rise = np.zeros(4)
        fall = np.zeros(4)
        if "divider" in on:
            rise += self.divider_rise
            fall += self.divider_fall
        if "pulsegen" in on:
            rise += self.pulsegen_rise
            fall += self.pulsegen_fall

        # The switch's errors are the quads' difference and the offsets
        omega = 2.0 * math.pi / self.period
        if "switch" in on:
            weights = (self.weight_i, self.weight_q)
            offsets = (self.offset_i, self.offset_q)
        else:
            middle = (self.weight_i + self.weight_q) / 2.0
            weights = (middle, middle)
            offsets = (0.0, 0.0)

        # Without its errors the driver is flat, treats both paths alike and
        # picks up no LO
        if "driver" in on:
            weights = (weights[0] * self.factor_i, weights[1] * self.factor_q)
            tank_f0, tank_q, pickup = self.tank_f0, self.tank_q, self.pickup
            driver_gain = self.driver_gain
        else:
            tank_f0, tank_q, pickup = 1.0 / self.period, 0.0, 0.0
            driver_gain = abs(self.driver_lo)
        delays = [-np.angle(weight) / omega for weight in weights]

        values = {"lo_rise": self.lo_rise, "gap": self.gap}
        for k in range(4):
            values[f"rise_error{k}"] = rise[k]
            values[f"fall_error{k}"] = fall[k]
        values.update({
            "quad_i_gain": abs(weights[0]), "quad_i_delay": delays[0],
            "quad_q_gain": abs(weights[1]), "quad_q_delay": delays[1],
            "offset_i": offsets[0], "offset_q": offsets[1],
            "pickup_amplitude": abs(pickup), "pickup_phase": float(np.angle(pickup)),
            "driver_gain": driver_gain, "tank_f0": tank_f0, "tank_q": tank_q,
        })
        return [f"+{name}={value:.12e}" for name, value in values.items()]

    def summary(self):
        """Figures of the parameters for the datasheet."""
        ratio = self.weight_q / self.weight_i
        degrees_per_s = 360.0 / self.period
        return {
            "model_divider_error_ps": float(np.max(np.abs(self.divider_error)) * 1e12),
            "model_pulsegen_error_ps": float(np.max(np.abs(np.concatenate(
                [self.pulsegen_rise, self.pulsegen_fall]))) * 1e12),
            "model_gap_ps": self.gap * 1e12,
            "model_switch_gain_error_pct": (abs(ratio) - 1.0) * 100.0,
            "model_switch_phase_error_deg": float(np.degrees(np.angle(ratio))),
            "model_quadrature_error_deg": float(np.degrees(np.angle(self.gain_q / self.gain_i)) - 90.0),
            "model_driver_gain_error_pct": (abs(self.factor_q / self.factor_i) - 1.0) * 100.0,
            "model_driver_phase_error_deg": float(np.degrees(np.angle(self.factor_q / self.factor_i))),
            "model_offset_i_mv": self.offset_i * 1e3,
            "model_offset_q_mv": self.offset_q * 1e3,
            "model_tank_f0_ghz": self.tank_f0 / 1e9,
            "model_tank_q": self.tank_q,
            "model_tank_fit_db": self.tank_fit_db,
            "model_divider_skew_deg": float(np.ptp(self.divider_error) * degrees_per_s),
        }


def extract(stair_path, driver_path, trim_path=None):
    """Parameters from the staircase record, the driver's sweep and, where
    given, the trim run's record."""
    lo_hz, period = LO_HZ, PERIOD
    time, waves = load(stair_path, STAIR_COLUMNS)
    sum_wave = waves[0] - waves[1]
    rf_out = waves[2]

    # Settled phasors of each level at the summing node and at rf_out
    phasors = {name: settled_phasor(time, sum_wave, lo_hz, LEVEL_ENDS[name]) for name in LEVELS}
    outputs = {name: settled_phasor(time, rf_out, lo_hz, LEVEL_ENDS[name]) for name in LEVELS}
    step = 4.0 * DC_STEP_V
    gains = ((phasors["i_up"] - phasors["i_down"]) / step,
             (phasors["q_up"] - phasors["q_down"]) / step)
    output_gains = ((outputs["i_up"] - outputs["i_down"]) / step,
                    (outputs["q_up"] - outputs["q_down"]) / step)
    if min(abs(gain) for gain in gains + output_gains) < 1e-3:
        raise WaveError("a baseband path has no gain to the summing node or to rf_out")

    # Edges at the end of the common-mode level
    stop = LEVEL_ENDS["common"]
    start = stop - EDGE_PERIODS * period
    divider = divider_offsets(time, *waves[3:7], start, stop, period)
    rises, falls = pulse_offsets(time, waves[7:11], start, stop, period)

    frequency, (real, imaginary) = load(driver_path, DRIVER_COLUMNS)
    transfer = real + 1j * imaginary
    if not np.all(np.isfinite(transfer)) or np.min(np.abs(transfer)) <= 0.0:
        raise WaveError(f"{driver_path}: the driver's transfer is not finite and nonzero")

    # Summing node with both trim DACs at full scale, over the common level's window
    trim = None
    if trim_path is not None:
        trim_time, (trim_p, trim_n) = load(trim_path, TRIM_COLUMNS)
        trim = settled_phasor(trim_time, trim_p - trim_n, lo_hz, LEVEL_ENDS["common"])
    return Parameters(period, divider, rises, falls, gains, output_gains, phasors["common"], trim,
                      frequency, transfer, outputs["common"])

"""Figures of the tx testbench, from the transistors and from the model."""

import argparse
import math
import os
import re
import subprocess

from model_params import BB_PEAK_V, BLOCKS, extract
from spectrum import BASEBAND_HZ, LO_HZ, print_figures, tx_figures
from waves import WaveError, fail, run_file

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "qmod_model")
MODEL_SETTLE_S = 20e-9
BAND_BASEBAND_HZ = 2e6
BAND_RECORD_S = 2e-6
BAND_CHANNELS_HZ = [2.400e9 + 8e6 * k for k in range(11)] + [2.4835e9]
MODEL_FIGURES = ("irr_db", "lo_leakage_dbc", "pout_dbm")


def parse_figures(lines):
    """Figures printed as 'name = number'; a figure that is no finite number fails."""
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise WaveError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise WaveError(f"{match.group(1)} is {match.group(2)}")
            figures[match.group(1)] = value
    return figures


def run_model(arguments, binary=MODEL):
    """The model's figures for one set of arguments."""
    if not os.path.isfile(binary):
        raise WaveError(f"{binary}: no model binary (make model)")
    completed = subprocess.run([binary] + arguments, capture_output=True, text=True)
    if completed.returncode != 0:
        raise WaveError(f"model exited with {completed.returncode}: "
                        f"{(completed.stdout + completed.stderr).strip()[-300:]}")
    figures = parse_figures(completed.stdout.splitlines())
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise WaveError(f"model printed no {', '.join(missing)}")
    return figures


def band(parameters, channels_hz, binary=MODEL):
    """The model's image rejection with a 2 MHz tone at each LO frequency."""
    image = []
    for lo_hz in channels_hz:
        print(f"model at {lo_hz / 1e9:.4f} GHz")
        arguments = parameters.plusargs() + conditions(lo_hz, BAND_BASEBAND_HZ, BAND_RECORD_S)
        image.append(run_model(arguments, binary)["irr_db"])
    return image


def conditions(lo_hz, baseband_hz, record_s):
    values = (("f_lo", lo_hz), ("f_bb", baseband_hz), ("amplitude", 2 * BB_PEAK_V),
              ("settle", MODEL_SETTLE_S), ("record", record_s))
    return [f"+{name}={float(value)!r}" for name, value in values]


def model_figures(parameters, transistor_irr_db, binary=MODEL):
    """The model at the tx conditions against the transistors (where there is
    a two-tone run), each block's share, the band sweep at 2 MHz and the trim
    DACs' reach."""
    tx_conditions = conditions(LO_HZ, BASEBAND_HZ, 1.0 / BASEBAND_HZ)
    whole = run_model(parameters.plusargs() + tx_conditions, binary)
    result = {
        "model_irr_db": whole["irr_db"],
        "model_lo_leakage_dbc": whole["lo_leakage_dbc"],
        "model_pout_dbm": whole["pout_dbm"],
    }
    if transistor_irr_db is not None:
        result["irr_error_db"] = abs(whole["irr_db"] - transistor_irr_db)

    # One block's errors at a time
    print("model: each block alone")
    for block in BLOCKS:
        alone = run_model(parameters.plusargs([block]) + tx_conditions, binary)
        result[f"model_irr_{block}_db"] = alone["irr_db"]
        result[f"model_lo_{block}_dbc"] = alone["lo_leakage_dbc"]

    # A 2 MHz tone across the band
    image = band(parameters, BAND_CHANNELS_HZ, binary)
    worst = min(range(len(image)), key=image.__getitem__)
    result["model_band_irr_db"] = image[worst]
    result["model_band_worst_ghz"] = BAND_CHANNELS_HZ[worst] / 1e9

    if parameters.trim is not None:
        result["trim_i_full_dbc"] = parameters.trim_dbc("trim_i")
        result["trim_q_full_dbc"] = parameters.trim_dbc("trim_q")
        result["trim_full_scale_dbc"] = min(result["trim_i_full_dbc"], result["trim_q_full_dbc"])
    result.update(parameters.summary())
    return result


def switch(name, default):
    """A run selection that signoff passes as a parameter, 0 or 1."""
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{name}={text!r} is not 0 or 1")
    if value not in (0.0, 1.0):
        raise WaveError(f"{name}={text!r} is not 0 or 1")
    return value == 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tx", default="tx.dat")
    parser.add_argument("--stair", default="stair.dat")
    parser.add_argument("--driver", default="driver.dat")
    parser.add_argument("--trim", default="trim.dat")
    parser.add_argument("--model", default=MODEL)
    arguments = parser.parse_args(argv)

    # The long mismatch record runs without the two-tone run, and only the
    # trim row runs the trim run
    try:
        two_tone = switch("SIGNOFF_TWOTONE", True)
        trim = run_file(arguments.trim) if switch("SIGNOFF_TRIMRUN", False) else None
        result = tx_figures(run_file(arguments.tx)) if two_tone else {}
    except WaveError as error:
        fail(str(error))

    # Print the transistors' figures first, so that a run whose model cannot
    # be built still shows them in its log before it fails
    print_figures(result)
    try:
        parameters = extract(run_file(arguments.stair), run_file(arguments.driver), trim)
        model = model_figures(parameters, result.get("irr_db"), arguments.model)
    except WaveError as error:
        fail(str(error))
    print_figures(model)


if __name__ == "__main__":
    main()

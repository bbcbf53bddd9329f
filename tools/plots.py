"""Datasheet plots from the tx runs of one signoff run."""

import argparse
import math
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model_params import extract  # noqa: E402
from spectrum import BAND_HZ, BASEBAND_HZ, LO_HZ, dbm, resample, tone_amplitudes  # noqa: E402
from tx_post import band, parse_figures  # noqa: E402
from waves import WaveError, fail, load  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BAND_STEP_HZ = 1.5e6
SIZE = (6.0, 3.4)


def figures_of(folder):
    """The figures that a run's post script printed."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no post log")
    with open(path) as handle:
        return parse_figures(handle)


def save(figure, axes, out):
    if axes is not None:
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def spectrum_plot(folder, out):
    """Output spectrum of the two-tone run over the band that the SSB margin reads."""
    time, (rf_out,) = load(os.path.join(folder, "tx.dat"), ["v(rf_out)"])
    period = 1.0 / BASEBAND_HZ
    samples = resample(time, rf_out, time[0], period)
    bins = range(math.ceil(BAND_HZ[0] / BASEBAND_HZ), math.floor(BAND_HZ[1] / BASEBAND_HZ) + 1)
    level = tone_amplitudes(samples, bins)
    frequency = np.array(list(bins)) * BASEBAND_HZ / 1e9
    power = np.array([dbm(level[k]) for k in bins])

    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency, -120, power, linewidth=1.0)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 50 ohm (dBm)")
    axes.set_title("rf_out at tt, 2.4 GHz LO, 18.75 MHz SSB tone (extracted core)")
    save(figure, axes, out)


def band_plot(folder, out):
    """Image rejection across the band from the model built from this run."""
    parameters = extract(os.path.join(folder, "stair.dat"), os.path.join(folder, "driver.dat"))
    channels = np.arange(2.400e9, 2.4835e9 + 1.0, BAND_STEP_HZ)
    channels[-1] = 2.4835e9
    image = band(parameters, channels)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(channels / 1e9, image, marker=".")
    axes.axhline(33, color="red", linewidth=1.0)
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("image rejection (dBc)")
    axes.set_title("Model at tt, 2 MHz tone, parameters from the extracted core")
    save(figure, axes, out)


def corner_plot(runs, out):
    """Output power and image rejection of the two-tone runs by corner."""
    values = [figures_of(os.path.join(runs, corner)) for corner in CORNERS]
    figure, (power_axes, image_axes) = plt.subplots(1, 2, figsize=SIZE)
    positions = np.arange(len(CORNERS))
    power_axes.bar(positions, [value["pout_dbm"] + 20 for value in values], bottom=-20)
    power_axes.axhline(-6, color="red", linewidth=1.0)
    power_axes.set_ylabel("output power (dBm)")
    image_axes.bar(positions, [value["irr_db"] for value in values], label="transistors")
    image_axes.plot(positions, [value["model_irr_db"] for value in values], "k_", markersize=14,
                    label="model")
    image_axes.axhline(33, color="red", linewidth=1.0)
    image_axes.set_ylabel("image rejection (dBc)")
    image_axes.legend(fontsize=7)
    for axes in (power_axes, image_axes):
        axes.set_xticks(positions, CORNERS, rotation=30, fontsize=8)
        axes.grid(alpha=0.3, axis="y")
    figure.suptitle("Two-tone runs by corner (extracted core)", fontsize=10)
    save(figure, None, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/qmod/spec/tx",
                        help="folder with one run folder for each corner")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    try:
        typical = os.path.join(arguments.runs, "tt")
        print("plotting the spectrum at tt")
        spectrum_plot(typical, os.path.join(arguments.out, "spectrum_tt.png"))
        print("plotting the corners")
        corner_plot(arguments.runs, os.path.join(arguments.out, "corners.png"))
        print("plotting the band from the model")
        band_plot(typical, os.path.join(arguments.out, "band_irr.png"))
    except WaveError as error:
        fail(str(error))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Block mismatch of the pulse edges at the switch gates, one device group at a time."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from phases import PULSES, crossings, pulse_timing  # noqa: E402
from waves import WaveError, load  # noqa: E402

GROUPS = ("buf", "signal", "stage", "ref", "gate")
NAMES = {"buf": "cml_buf", "signal": "cml2cmos signal inverter", "stage": "cml2cmos stages after it",
         "ref": "trip_ref", "gate": "pulse_and", "all": "all groups"}
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [
    f"osdi {KIT}/libs.tech/ngspice/osdi/{name}.osdi"
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]) + "\n"
LEAVES = {"cml_buf": "mm_buf", "trip_ref": "mm_ref", "cml2cmos": None, "cross_couple": "mm_stage",
          "cross_couple_weak": "mm_stage", "pulse_and": "mm_gate"}
WINDOW_PERIODS = 8
F2LO = 4.8e9
DEGREES_PER_PS = 360.0 * F2LO / 2 * 1e-12


def switch_cells(netlist_folder):
    """Cell copies whose devices draw mismatch only when their group is on.
    Every leaf that pulsegen holds must be known here, so that no device
    draws mismatch outside its group."""
    text = ""
    for cell, group in LEAVES.items():
        with open(os.path.join(netlist_folder, f"{cell}.spice")) as handle:
            cell_lines = handle.readlines()
        for line in cell_lines:
            if line.startswith(".subckt"):
                line = line.rstrip() + (" mm_signal=1 mm_stage=1\n" if group is None else " mm_ok=1\n")
            elif re.match(r"X\S+ .* sg13_lv_(n|p)mos ", line):
                name = line.split()[0]
                switch = "mm_ok" if group else ("mm_signal" if name in ("XM1", "XM2") else "mm_stage")
                line = line.rstrip() + f" mm_ok={{{switch}}}\n"
            text += line

    with open(os.path.join(ROOT, "spice", "pulsegen.spice")) as handle:
        pulsegen = handle.read()
    pulsegen = pulsegen.replace(" vbn\n", " vbn mm_buf=1 mm_signal=1 mm_stage=1 mm_ref=1 mm_gate=1\n", 1)
    lines = []
    for line in pulsegen.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0].lower().startswith("x") and fields[-1] != "cparasitic":
            if fields[-1] not in LEAVES:
                raise WaveError(f"pulsegen holds {fields[-1]}, which has no mismatch group")
            group = LEAVES[fields[-1]]
            line += " mm_signal={mm_signal} mm_stage={mm_stage}" if group is None else f" mm_ok={{{group}}}"
        lines.append(line)
    return text + "\n".join(lines) + "\n"


def set_parameter(deck, pattern, replacement):
    """The deck with one line changed; a line that is not there is an error."""
    text, count = re.subn(pattern, replacement, deck, flags=re.M)
    if count != 1:
        raise WaveError(f"the mismatch deck has {count} lines matching {pattern}, 1 expected")
    return text


def edge_errors(path, f2lo):
    """Rising-edge and centre error of each pulse against the quarter spacing, in ps,
    with the common shift of the four pulses removed."""
    time, waves = load(path, list(PULSES))
    period = 2.0 / f2lo
    stop = time[-1] - 0.5 * period
    start = stop - WINDOW_PERIODS * period
    narrow, wide, gap, _ = pulse_timing(time, waves, start, stop)

    first = None
    rise_error, centre_error = [], []
    for index, wave in enumerate(waves):
        level = 0.5 * (wave.max() + wave.min())
        rises = crossings(time, wave, level, True)
        falls = crossings(time, wave, level, False)
        if first is None:
            first = rises[(rises >= start)][0]
        rises = rises[(rises >= first - 0.1 * period) & (rises <= stop)]
        widths = np.array([falls[falls > rise][0] - rise for rise in rises])
        ideal = first + index * period / 4 + period * np.arange(len(rises))
        rise_error.append(np.mean(rises - ideal))
        centre_error.append(np.mean(rises + widths / 2 - ideal))
    rise_error = np.array(rise_error) - np.mean(rise_error)
    centre_error = np.array(centre_error) - np.mean(centre_error)
    return rise_error * 1e12, centre_error * 1e12, narrow * 1e12, wide * 1e12, gap * 1e12


def pooled_sigma(samples, nominal):
    """Sigma of the four pulses' errors over all samples, less the nominal
    offsets. Each sample's errors sum to zero, so four pulses give three
    degrees of freedom."""
    errors = np.array([np.asarray(sample) - nominal for sample in samples])
    return float(np.sqrt(np.sum(errors ** 2) / (errors.size * 3 / 4)))


def run(folder, deck, cells, seed, on):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "pulse_mismatch_cells.spice"), "w") as handle:
        handle.write(cells)
    text = set_parameter(deck, r"^\.option seed=\d+$", f".option seed={seed}")
    values = " ".join(f"mm_{group}={1 if group in on else 0}" for group in GROUPS)
    text = set_parameter(text, r"^\.param mm_buf=.*$", f".param {values}")
    with open(os.path.join(folder, "pulse_mismatch.sp"), "w") as handle:
        handle.write(text)
    record = os.path.join(folder, "pulse_mismatch.dat")
    if os.path.exists(record):
        os.remove(record)
    result = subprocess.run(["ngspice", "-b", "pulse_mismatch.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise WaveError(f"{folder}: ngspice failed, see ngspice.log")
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/pulse_mismatch")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--amp", type=float, default=0.19)
    arguments = parser.parse_args()

    with open(os.path.join(ROOT, "benches", "pulse_mismatch.sp")) as handle:
        deck = handle.read().replace("$PDK_ROOT", os.path.dirname(KIT))
    deck = set_parameter(deck, r"^\.param vdd=.*$", f".param vdd=1.2 f2lo={F2LO:g} amp={arguments.amp:g} cm=0.94")
    cells = switch_cells(os.path.join(ROOT, "build", "netlist"))

    # Run the nominal circuit, then each group alone and all together
    cases = [("nominal", 1, ())]
    for group in GROUPS + ("all",):
        on = GROUPS if group == "all" else (group,)
        cases += [(f"{group}_{seed}", seed, on) for seed in range(1, arguments.samples + 1)]
    print(f"running {len(cases)} transients, {arguments.jobs} at a time", flush=True)

    def task(case):
        tag, seed, on = case
        return tag, run(os.path.join(arguments.out, tag), deck, cells, seed, on)

    results = {}
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for tag, path in pool.map(task, cases):
            results[tag] = edge_errors(path, F2LO)
            rise, centre, narrow, wide, gap = results[tag]
            print(f"{tag:10s} rise {' '.join(f'{x:+6.2f}' for x in rise)} ps  "
                  f"width {narrow:6.2f} to {wide:6.2f} ps  gap {gap:6.2f} ps", flush=True)

    # Pool the four pulses of every sample, less the nominal offsets
    nominal_rise, nominal_centre = results["nominal"][0], results["nominal"][1]
    print()
    print("| Group | sigma rise (ps) | sigma rise (deg) | sigma centre (ps) | sigma centre (deg) | worst gap (ps) |")
    print("|---|---|---|---|---|---|")
    for group in GROUPS + ("all",):
        tags = [f"{group}_{seed}" for seed in range(1, arguments.samples + 1)]
        sigma_rise = pooled_sigma([results[tag][0] for tag in tags], nominal_rise)
        sigma_centre = pooled_sigma([results[tag][1] for tag in tags], nominal_centre)
        gap = min(results[tag][4] for tag in tags)
        print(f"| {NAMES[group]} | {sigma_rise:.3f} | {sigma_rise * DEGREES_PER_PS:.3f} | "
              f"{sigma_centre:.3f} | {sigma_centre * DEGREES_PER_PS:.3f} | {gap:.2f} |")


if __name__ == "__main__":
    main()

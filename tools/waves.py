"""Waveform files written by ngspice."""

import os
import sys

import numpy as np


class WaveError(Exception):
    pass


def load(path, names):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Returns the time vector and one array per requested name.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    if len(header) < 2 or not rows:
        raise WaveError(f"{path}: no data")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise WaveError(f"{path}: time runs backwards")
    # ngspice can write its last breakpoint twice; keep the later sample
    data = data[np.append(steps > 0, True)]
    if len(data) < 2:
        raise WaveError(f"{path}: time does not increase")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return data[:, 0], [columns[name.lower()] for name in names]


def run_file(path):
    """A relative path inside the run folder that signoff gives the post script."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def parameter(name):
    """A float from the environment that signoff sets for a run."""
    text = os.environ.get(name)
    if text is None:
        raise WaveError(f"environment variable {name} is not set")
    try:
        return float(text)
    except ValueError:
        raise WaveError(f"{name}={text!r} is not a number")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)

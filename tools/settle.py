#!/usr/bin/env python3
"""Bias settling time after a supply ramp."""

import math
import os
import sys

BAND = 0.05
STARTED = 0.5
FILE_NAME = "startup.dat"


class DataError(Exception):
    pass


def read_columns(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two samples")

    names = lines[0]
    for required in ("time", "ramp_end", "r_ref"):
        if required not in names:
            raise DataError(f"{path}: no column {required}")

    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise DataError(f"{path}: time runs backwards")
    return columns


def outside(ratio):
    return abs(ratio - 1.0) > BAND


def band_exit(t0, r0, t1, r1):
    """Time at which a ratio moving from r0 to r1 enters the band."""
    edge = 1.0 + BAND if r0 > 1.0 else 1.0 - BAND
    if r1 == r0:
        return t1
    return t0 + (edge - r0) / (r1 - r0) * (t1 - t0)


def settle_time(columns):
    """Seconds from the ramp end until every ratio stays within the band, or None."""
    time = columns["time"]
    ramp_end = columns["ramp_end"][0]
    signals = {name: values for name, values in columns.items() if name not in ("time", "ramp_end")}

    # Reject a run that never reached the working state
    for name, values in signals.items():
        if outside(values[-1]):
            return None

    # Find the last sample outside the band
    last = -1
    for index in range(len(time)):
        if any(outside(values[index]) for values in signals.values()):
            last = index
    if last < 0:
        return 0.0

    # Interpolate the entry into the band
    entry = max(
        band_exit(time[last], values[last], time[last + 1], values[last + 1])
        for values in signals.values()
        if outside(values[last])
    )
    return max(0.0, entry - ramp_end)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("settle: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, FILE_NAME)

    print(f"settle: reading {path}", file=sys.stderr)
    try:
        columns = read_columns(path)
    except DataError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    # Report a reference that never started, or did not settle, without a value
    reference = columns["r_ref"][-1]
    if reference < STARTED:
        print(f"settle: reference never started (at {reference:.3g} of its working value)", file=sys.stderr)
        return 0
    settle = settle_time(columns)
    if settle is None:
        print("settle: bias not within 5% of its working value at the end of the run", file=sys.stderr)
        return 0

    print(f"settle_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

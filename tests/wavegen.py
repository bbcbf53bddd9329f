"""Synthetic ngspice wrdata files for the measurement tests."""

import numpy as np


def uneven_time(start, stop, step=1e-12, seed=7):
    """Time points with steps between half and one step, as a simulator takes them."""
    generator = np.random.default_rng(seed)
    count = int((stop - start) / step * 1.5) + 10
    steps = step * (0.5 + 0.5 * generator.random(count))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write(path, time, columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        data = np.column_stack([time] + [columns[name] for name in columns])
        np.savetxt(handle, data, fmt="%.12e")

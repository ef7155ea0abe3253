"""Synthetic waveforms with known answers, written as ngspice wrdata files."""

import numpy as np


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments="")


def thin(columns, drop):
    """The columns without the time points inside any (start, stop) of drop, as a sparse run gives them."""
    time = columns["time"]
    keep = np.ones_like(time, dtype=bool)
    for start, stop in drop:
        keep &= ~((time > start) & (time < stop))
    return {name: np.asarray(column)[keep] for name, column in columns.items()}


def ramp(time, start, width, low, high):
    """A level that moves from low to high linearly between start and start + width."""
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def pulse(time, start, stop, low, high, edge=50e-12):
    return ramp(time, start, edge, low, high) - ramp(time, stop, edge, 0, high - low)

"""Synthetic waveforms with known answers, written as ngspice wrdata files."""

import numpy as np


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in data:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def ramp(time, start, width, low, high):
    """A level that moves from low to high linearly between start and start + width."""
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def pulse(time, start, stop, low, high, edge=50e-12):
    return ramp(time, start, edge, low, high) - ramp(time, stop, edge, 0, high - low)

"""Waveform measurements shared by the slice benches: crossings, read decisions, energy, averages, settling."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform file or a measurement that can't give a figure."""


def load(path, names, scale="time"):
    """The named columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), as numpy arrays, with the
    scale (time, or frequency for a noise or ac run) first."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not header or not rows:
        raise MeasureError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    wanted = [scale, *names]
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns[scale]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return {name: columns[name.lower()] for name in wanted}


def crossing(time, value, level, rising, start, stop):
    """The first time in [start, stop] that value crosses level in the given direction, by linear interpolation, or None."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        return None
    first, last = inside[0], inside[-1]
    below = value[first:last + 1] < level
    edges = np.nonzero(below[:-1] & ~below[1:])[0] if rising else np.nonzero(~below[:-1] & below[1:])[0]
    if not len(edges):
        return None
    index = first + edges[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def edges(time, value, level, rising):
    """Every crossing of level in the given direction."""
    below = value < level
    found = np.nonzero(below[:-1] & ~below[1:])[0] if rising else np.nonzero(~below[:-1] & below[1:])[0]
    return [time[i] + (time[i + 1] - time[i]) * (level - value[i]) / (value[i + 1] - value[i]) for i in found]


def decide(time, q, qb, start, stop, vdd):
    """The value read in [start, stop]: 1 or 0 with the time its output crossed vdd/2, or None when the read failed.

    A read is good only when exactly one output rose through vdd/2 before stop and the other stayed under vdd/4.
    """
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    rise_q = crossing(time, q, vdd / 2, True, start, stop)
    rise_qb = crossing(time, qb, vdd / 2, True, start, stop)
    if rise_q is not None and rise_qb is None and qb[window].max() < vdd / 4:
        return 1, rise_q
    if rise_qb is not None and rise_q is None and q[window].max() < vdd / 4:
        return 0, rise_qb
    return None


def clock_phases(time, clock, vdd):
    """(rise, fall) of each clock-high phase that ends inside the run."""
    rises = edges(time, clock, vdd / 2, True)
    falls = edges(time, clock, vdd / 2, False)
    phases = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            phases.append((rise, after[0]))
    return phases


def reads(wave, vdd):
    """[(rise, fall, expected, access or None)] for each clock-high phase, from v(clk), v(q), v(qb) and the
    bench's marker v(expq); access is None where the read failed or gave the wrong value."""
    time = wave["time"]
    found = []
    for rise, fall in clock_phases(time, wave["v(clk)"], vdd):
        expected = int(wave["v(expq)"][time.searchsorted(rise + 1e-10)] > vdd / 2)
        result = decide(time, wave["v(q)"], wave["v(qb)"], rise, fall, vdd)
        found.append((rise, fall, expected, result[1] - rise if result and result[0] == expected else None))
    return found


def integral(time, value, start, stop):
    """Integral of value over [start, stop] by trapezoids, the window's ends interpolated, so that it holds however
    few time points fall inside."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    inside = np.interp(grid, time, value)
    return float(np.sum((inside[1:] + inside[:-1]) / 2 * np.diff(grid)))


def average(time, value, start, stop):
    """Mean of value over [start, stop] in time (charge over time for a current), not over the samples."""
    return integral(time, value, start, stop) / (stop - start)


def energy(time, current, start, stop, vdd):
    """Energy drawn from a supply at vdd between start and stop (trapezoids), in joules.

    ngspice gives a source's current into its + node, so a supply that delivers power shows a negative current.
    """
    return -vdd * integral(time, current, start, stop)


def settle(time, value, start, final, tolerance):
    """Time after start at which value enters final +- tolerance for good, or None if it is outside at the end."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return None
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final) - tolerance, abs(value[last + 1] - final) - tolerance
    return t0 + (t1 - t0) * e0 / (e0 - e1) - start


def emit(name, value):
    """Print a figure as 'name = number', which the sign-off command reads."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no value")
    print(f"{name} = {value:.6g}")


def run(main):
    """Run a post script's main, turning a MeasureError into a message and a non-zero exit."""
    try:
        main()
    except MeasureError as error:
        print(f"measurement failed: {error}")
        sys.exit(1)

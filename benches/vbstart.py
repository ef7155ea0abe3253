"""Figures of the vbstart bench: start-up time, generator current, tap levels and Vb settling after ECO changes."""

import os
from pathlib import Path

import numpy as np

import measure

NAMES = ["v(vb)", "v(vtap)", "v(vddb)", "v(eco)", "v(xdut.xvb.sub)", "i(vvddb)"]
TOLERANCE = 2e-3                 # VB settled within 2 mV of its final level
SOURCE_GATE = (0.15, 0.60)       # VTAP - VB of a conducting replica
STARTUP_OFF = 0.1                # start-up node under this: the injector is off


def mean(wave, name, start, stop):
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"no samples of {name} between {start:.4g} and {stop:.4g} s")
    return float(np.mean(wave[name][inside]))


def figures(path, vdd):
    """{figure: value}; t_start_us only where the generator ends in its working state."""
    wave = measure.load(path, NAMES)
    time = wave["time"]
    up = measure.crossing(time, wave["v(vddb)"], 0.95 * vdd, True, 0, time[-1])
    to_eco = measure.crossing(time, wave["v(eco)"], vdd / 2, True, 0, time[-1])
    to_fast = measure.crossing(time, wave["v(eco)"], vdd / 2, False, 0, time[-1])
    if None in (up, to_eco, to_fast) or not up < to_eco < to_fast:
        raise measure.MeasureError("the run lacks the supply ramp or the two ECO edges in order")
    before = 1e-6
    vb_fast = mean(wave, "v(vb)", to_eco - before, to_eco)
    vb_eco = mean(wave, "v(vb)", to_fast - before, to_fast)
    vb_end = mean(wave, "v(vb)", time[-1] - before, time[-1])
    tap_fast = mean(wave, "v(vtap)", to_eco - before, to_eco)
    tap_eco = mean(wave, "v(vtap)", to_fast - before, to_fast)
    tap_end = mean(wave, "v(vtap)", time[-1] - before, time[-1])
    startup = mean(wave, "v(xdut.xvb.sub)", time[-1] - before, time[-1])
    found = {
        "ivddb_ua": -mean(wave, "i(vvddb)", time[-1] - before, time[-1]) * 1e6,
        "vtap_v": tap_end,
        "tap_fast_mv": (vdd - tap_fast) * 1e3,
        "tap_eco_mv": (vdd - tap_eco) * 1e3,
    }
    window = time < to_eco
    settled = measure.settle(time[window], wave["v(vb)"][window], up, vb_fast, TOLERANCE)
    for name, edge, final, stop in (("t_toeco_ns", to_eco, vb_eco, to_fast), ("t_tofast_ns", to_fast, vb_end, time[-1])):
        inside = time <= stop
        found[name] = measure.settle(time[inside], wave["v(vb)"][inside], edge, final, TOLERANCE)
        found[name] = None if found[name] is None else found[name] * 1e9
    working = SOURCE_GATE[0] <= tap_end - vb_end <= SOURCE_GATE[1] and startup < STARTUP_OFF
    if working and settled is not None:
        found["t_start_us"] = settled * 1e6
    else:
        print(f"not in its working state: VTAP - VB {tap_end - vb_end:.3f} V, start-up node {startup:.3f} V")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for name, value in figures(folder / "vbstart.txt", vdd).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)

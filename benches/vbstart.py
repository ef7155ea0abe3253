"""Figures of the vbstart bench: start-up time of three starts, generator current, tap levels and Vb settling
after ECO changes."""

import os
from pathlib import Path

import numpy as np

import measure

STARTS = ("slow", "fast", "zero")
NAMES = ["v(eco)", "i(vvddb_slow)"] + [f"v({node}_{start})" for start in STARTS for node in ("vddb", "vb", "vtap")] \
    + [f"sub_{start}" for start in STARTS]
TOLERANCE = 2e-3                 # VB settled within 2 mV of its final level
SOURCE_GATE = (0.15, 0.60)       # VTAP - VB of a conducting replica
STARTUP_OFF = 0.1                # start-up node under this: the injector is off
SPAN = 1e-6                      # levels are means over this long


def mean(wave, name, start, stop):
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"no samples of {name} between {start:.4g} and {stop:.4g} s")
    return float(np.mean(wave[name][inside]))


def supply_up(time, supply, vdd):
    """First time the supply is at 95 % or more."""
    above = np.nonzero(supply >= 0.95 * vdd)[0]
    if not len(above):
        return None
    if above[0] == 0:
        return float(time[0])
    return measure.crossing(time, supply, 0.95 * vdd, True, 0, time[-1])


def start_time(wave, start, vdd, stop, final):
    """Time from the supply at 95 % to VB settled at final (before stop), or None where the generator is not in
    its working state at the end of the run or VB never settles."""
    time = wave["time"]
    up = supply_up(time, wave[f"v(vddb_{start})"], vdd)
    if up is None or up >= stop:
        raise measure.MeasureError(f"the supply of the {start} start does not reach 95 % before {stop:.4g} s")
    gate = mean(wave, f"v(vtap_{start})", time[-1] - SPAN, time[-1]) - mean(wave, f"v(vb_{start})", time[-1] - SPAN, time[-1])
    startup = mean(wave, f"sub_{start}", time[-1] - SPAN, time[-1])
    if not (SOURCE_GATE[0] <= gate <= SOURCE_GATE[1] and startup < STARTUP_OFF):
        print(f"{start} start not in its working state: VTAP - VB {gate:.3f} V, start-up node {startup:.3f} V")
        return None
    window = time <= stop
    settled = measure.settle(time[window], wave[f"v(vb_{start})"][window], up, final, TOLERANCE)
    if settled is None:
        print(f"{start} start: VB not within {TOLERANCE * 1e3:g} mV of {final:.4f} V by {stop:.4g} s")
    return settled


def figures(path, vdd):
    """{figure: value}; t_start_us, the latest of the three starts, only where all three end in the working state."""
    wave = measure.load(path, NAMES)
    time = wave["time"]
    to_eco = measure.crossing(time, wave["v(eco)"], vdd / 2, True, 0, time[-1])
    to_fast = measure.crossing(time, wave["v(eco)"], vdd / 2, False, 0, time[-1])
    if None in (to_eco, to_fast) or not to_eco < to_fast:
        raise measure.MeasureError("the run lacks the two ECO edges in order")
    vb_fast = mean(wave, "v(vb_slow)", to_eco - SPAN, to_eco)
    vb_eco = mean(wave, "v(vb_slow)", to_fast - SPAN, to_fast)
    vb_end = mean(wave, "v(vb_slow)", time[-1] - SPAN, time[-1])
    tap_fast = mean(wave, "v(vtap_slow)", to_eco - SPAN, to_eco)
    tap_eco = mean(wave, "v(vtap_slow)", to_fast - SPAN, to_fast)
    found = {
        "ivddb_ua": -mean(wave, "i(vvddb_slow)", time[-1] - SPAN, time[-1]) * 1e6,
        "vtap_v": mean(wave, "v(vtap_slow)", time[-1] - SPAN, time[-1]),
        "tap_fast_mv": (vdd - tap_fast) * 1e3,
        "tap_eco_mv": (vdd - tap_eco) * 1e3,
    }
    for name, edge, final, stop in (("t_toeco_ns", to_eco, vb_eco, to_fast), ("t_tofast_ns", to_fast, vb_end, time[-1])):
        inside = time <= stop
        settled = measure.settle(time[inside], wave["v(vb_slow)"][inside], edge, final, TOLERANCE)
        found[name] = None if settled is None else settled * 1e9

    # the slow start must settle before ECO first changes; the others have the whole run
    starts = {
        "slow": start_time(wave, "slow", vdd, to_eco, vb_fast),
        "fast": start_time(wave, "fast", vdd, time[-1], mean(wave, "v(vb_fast)", time[-1] - SPAN, time[-1])),
        "zero": start_time(wave, "zero", vdd, time[-1], mean(wave, "v(vb_zero)", time[-1] - SPAN, time[-1])),
    }
    for start, settled in starts.items():
        if settled is not None:
            found[f"t_{start}_us"] = settled * 1e6
    if all(settled is not None for settled in starts.values()):
        found["t_start_us"] = max(starts.values()) * 1e6
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for name, value in figures(folder / "vbstart.txt", vdd).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)

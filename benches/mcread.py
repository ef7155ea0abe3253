"""reads_ok of the mismatch read: 0 and 1 in FAST and in ECO, with the sense-node split at SAE as the analog figure."""

import os
from pathlib import Path

import numpy as np

import measure

NAMES = ["v(clk)", "v(q)", "v(qb)", "v(expq)", "v(xs.xcore.sn)", "v(xs.xcore.snb)", "v(xs.sae)"]
CYCLES = 2


def mode(path, vdd):
    """(good reads, smallest |SN - SNB| when SAE rises, in V)."""
    wave = measure.load(path, NAMES)
    time = wave["time"]
    found = measure.reads(wave, vdd)
    if len(found) != CYCLES:
        raise measure.MeasureError(f"{path.name}: {len(found)} clock cycles, not {CYCLES}")
    split = []
    for rise, fall, _, access in found:
        if access is None:
            print(f"{path.name}: read at {rise * 1e9:.2f} ns failed or gave the wrong value")
        sense = measure.crossing(time, wave["v(xs.sae)"], vdd / 2, True, rise, fall)
        if sense is None:
            raise measure.MeasureError(f"{path.name}: SAE never rose in the cycle at {rise * 1e9:.2f} ns")
        split.append(abs(np.interp(sense, time, wave["v(xs.xcore.sn)"] - wave["v(xs.xcore.snb)"])))
    return sum(access is not None for *_, access in found), min(split)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    fast = mode(folder / "mc_fast.txt", vdd)
    eco = mode(folder / "mc_eco.txt", vdd)
    measure.emit("reads_ok", fast[0] + eco[0])
    measure.emit("split_mv", min(fast[1], eco[1]) * 1e3)


if __name__ == "__main__":
    measure.run(main)

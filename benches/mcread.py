"""The mismatch read: reads_ok (0 and 1 in FAST and in ECO), the sense-node split at SAE as the analog figure,
and each mode's access, the longest of its reads."""

import os
from pathlib import Path

import numpy as np

import measure

NAMES = ["v(clk)", "v(q)", "v(qb)", "v(expq)", "v(xcore.sn)", "v(xcore.snb)", "v(sae)"]
CYCLES = 2


def mode(path, vdd):
    """(good reads, smallest |SN - SNB| when SAE rises in V, longest access in s or None when a read failed)."""
    wave = measure.load(path, NAMES)
    time = wave["time"]
    found = measure.reads(wave, vdd)
    if len(found) != CYCLES:
        raise measure.MeasureError(f"{path.name}: {len(found)} clock cycles, not {CYCLES}")
    split = []
    for rise, fall, _, access in found:
        if access is None:
            print(f"{path.name}: read at {rise * 1e9:.2f} ns failed or gave the wrong value")
        sense = measure.crossing(time, wave["v(sae)"], vdd / 2, True, rise, fall)
        if sense is None:
            raise measure.MeasureError(f"{path.name}: SAE never rose in the cycle at {rise * 1e9:.2f} ns")
        split.append(abs(np.interp(sense, time, wave["v(xcore.sn)"] - wave["v(xcore.snb)"])))
    times = [access for *_, access in found]
    longest = None if None in times else max(times)
    return len(times) - times.count(None), min(split), longest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    fast = mode(folder / "mc_fast.txt", vdd)
    eco = mode(folder / "mc_eco.txt", vdd)
    measure.emit("reads_ok", fast[0] + eco[0])
    measure.emit("split_mv", min(fast[1], eco[1]) * 1e3)
    # a failed read has no access: its mode's figure stays unprinted, and its row has no value
    for name, result in (("fast", fast), ("eco", eco)):
        if result[2] is None:
            print(f"a {name.upper()} read failed, so t_{name}_ns has no value")
        else:
            measure.emit(f"t_{name}_ns", result[2] * 1e9)


if __name__ == "__main__":
    measure.run(main)

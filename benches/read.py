"""Figures of the read bench from its two waveform files: access time, ECO swing and energy per read."""

import os
from pathlib import Path

import measure

NAMES = ["v(clk)", "v(q)", "v(qb)", "v(xs.bl0)", "v(xs.blb0)", "v(expq)", "i(vdd)"]
CYCLES = 4


def mode(path, vdd):
    """(worst access in s, largest energy a read in J, largest low-going swing in V), or None when a read failed.

    Energy is taken over a whole period from CLK rise, for each read that follows another read.
    """
    wave = measure.load(path, NAMES)
    time = wave["time"]
    found = measure.reads(wave, vdd)
    if len(found) != CYCLES:
        raise measure.MeasureError(f"{path.name}: {len(found)} clock cycles, not {CYCLES}")
    failed = [index for index, (_, _, _, access) in enumerate(found) if access is None]
    for index in failed:
        print(f"{path.name}: read {index} failed or gave the wrong value")
    if failed:
        return None
    spent = [measure.energy(time, wave["i(vdd)"], found[index][0], found[index + 1][0], vdd) for index in range(1, CYCLES - 1)]
    swing = [vdd - min(wave["v(xs.bl0)"][time.searchsorted(fall)], wave["v(xs.blb0)"][time.searchsorted(fall)])
             for _, fall, _, _ in found]
    return max(access for *_, access in found), max(spent), max(swing)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for name, path in (("fast", "read_fast.txt"), ("eco", "read_eco.txt")):
        result = mode(folder / path, vdd)
        if result:
            measure.emit(f"t_{name}_ns", result[0] * 1e9)
            measure.emit(f"e_{name}_pj", result[1] * 1e12)
            measure.emit(f"swing_{name}_mv", result[2] * 1e3)


if __name__ == "__main__":
    measure.run(main)

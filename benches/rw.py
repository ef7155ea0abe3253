"""reads_ok of the rw bench: the reads, among the 32 that count, that gave the written value in time."""

import os
from pathlib import Path

import measure

READS = 32


def count(path, vdd):
    wave = measure.load(path, ["v(clk)", "v(q)", "v(qb)", "v(expq)", "v(chk)"])
    time = wave["time"]
    checked = [(rise, access) for rise, _, _, access in measure.reads(wave, vdd)
               if wave["v(chk)"][time.searchsorted(rise + 1e-10)] > vdd / 2]
    if len(checked) != READS:
        raise measure.MeasureError(f"{len(checked)} reads in the run, not {READS}")
    for rise, access in checked:
        if access is None:
            print(f"read at {rise * 1e9:.2f} ns failed or gave the wrong value")
    return sum(access is not None for _, access in checked)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    measure.emit("reads_ok", count(folder / "rw.txt", vdd))


if __name__ == "__main__":
    measure.run(main)

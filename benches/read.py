"""Figures of the read bench from its two waveform files: access time, ECO swing and energy per read.

A mode's figures stand only if every read gave the right value in time and kept the sequence: XFER rises
after the wordline reaches 50 %, SAE rises after XFER falls, RST rises after SAE falls, and neither output
moves before SAE.
"""

import os
from pathlib import Path

import numpy as np

import measure

NAMES = ["v(clk)", "v(q)", "v(qb)", "v(xs.bl0)", "v(xs.blb0)", "v(expq)", "i(vdd)", "v(xs.xfer)", "v(xs.sae)",
         "v(xs.rst)", "v(wl0)", "v(wl1)", "v(xs.xcore.sn)", "v(xs.xcore.snb)", "v(xs.xcore.rdl)", "v(xs.xcore.rdlb)"]
CYCLES = 4


def sequence(wave, rise, fall, next_rise, vdd):
    """(XFER after WL, SAE after XFER, RST after SAE, in s; outputs before SAE, SN common mode at SAE and the
    largest rise of RDL or RDLB from SAE to CLK fall, in V)."""
    time, half = wave["time"], vdd / 2
    wordline = np.maximum(wave["v(wl0)"], wave["v(wl1)"])
    edges = {
        "wl": measure.crossing(time, wordline, half, True, rise, fall),
        "xfer_on": measure.crossing(time, wave["v(xs.xfer)"], half, True, rise, fall),
        "sae_on": measure.crossing(time, wave["v(xs.sae)"], half, True, rise, fall),
    }
    if None in edges.values():
        raise measure.MeasureError(f"{', '.join(k for k, v in edges.items() if v is None)} missing in the cycle at {rise * 1e9:.2f} ns")
    xfer_off = measure.crossing(time, wave["v(xs.xfer)"], half, False, edges["xfer_on"], fall)
    sae_off = measure.crossing(time, wave["v(xs.sae)"], half, False, edges["sae_on"], next_rise)
    rst_on = measure.crossing(time, wave["v(xs.rst)"], half, True, fall - 1e-9, next_rise)
    if None in (xfer_off, sae_off, rst_on):
        raise measure.MeasureError(f"XFER, SAE or RST did not return in the cycle at {rise * 1e9:.2f} ns")
    before = (time >= rise) & (time <= edges["sae_on"])
    early = max(wave["v(q)"][before].max(), wave["v(qb)"][before].max())
    common = np.interp(edges["sae_on"], time, (wave["v(xs.xcore.sn)"] + wave["v(xs.xcore.snb)"]) / 2)
    after = (time >= edges["sae_on"]) & (time <= fall)
    kick = max(np.max(wave[line][after]) - np.interp(edges["sae_on"], time, wave[line])
               for line in ("v(xs.xcore.rdl)", "v(xs.xcore.rdlb)"))
    return edges["xfer_on"] - edges["wl"], edges["sae_on"] - xfer_off, rst_on - sae_off, early, common, kick


def mode(path, vdd):
    """{figure: value} of one mode, or None when a read failed or broke the sequence."""
    wave = measure.load(path, NAMES)
    time = wave["time"]
    found = measure.reads(wave, vdd)
    if len(found) != CYCLES:
        raise measure.MeasureError(f"{path.name}: {len(found)} clock cycles, not {CYCLES}")
    failed = [index for index, (*_, access) in enumerate(found) if access is None]
    for index in failed:
        print(f"{path.name}: read {index} failed or gave the wrong value")
    ends = [rise for rise, *_ in found[1:]] + [time[-1]]
    order = np.array([sequence(wave, rise, fall, end, vdd) for (rise, fall, *_), end in zip(found, ends)])
    broken = (order[:, :3].min() <= 0) or order[:, 3].max() >= vdd / 4
    if broken:
        print(f"{path.name}: sequence broken (XFER-WL, SAE-XFER, RST-SAE, early output, common mode, kick-back):\n{order}")
    if failed or broken:
        return None
    spent = [measure.energy(time, wave["i(vdd)"], found[index][0], found[index + 1][0], vdd) for index in range(1, CYCLES - 1)]
    at_fall = [(wave["v(xs.bl0)"][time.searchsorted(fall)], wave["v(xs.blb0)"][time.searchsorted(fall)])
               for _, fall, _, _ in found]
    swing = [vdd - min(pair) for pair in at_fall]
    reference = [vdd - max(pair) for pair in at_fall]
    idle = [-np.mean(wave["i(vdd)"][(time > rise - 0.3e-9) & (time < rise - 0.05e-9)]) for rise, *_ in found[1:]]
    return {
        "t": max(access for *_, access in found) * 1e9,
        "e": max(spent) * 1e12,
        "swing": max(swing) * 1e3,
        "ref": max(reference) * 1e3,
        "xfer_wl": order[:, 0].min() * 1e12,
        "sae_xfer": order[:, 1].min() * 1e12,
        "rst_sae": order[:, 2].min() * 1e12,
        "out_early": order[:, 3].max() * 1e3,
        "sn_cm": order[:, 4].max() * 1e3,
        "kick": order[:, 5].max() * 1e3,
        "idle": max(idle) * 1e6,
    }


UNITS = {"t": "ns", "e": "pj", "swing": "mv", "ref": "mv", "kick": "mv", "xfer_wl": "ps", "sae_xfer": "ps", "rst_sae": "ps",
         "out_early": "mv", "sn_cm": "mv", "idle": "ua"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for name, path in (("fast", "read_fast.txt"), ("eco", "read_eco.txt")):
        result = mode(folder / path, vdd)
        for key, value in (result or {}).items():
            measure.emit(f"{key}_{name}_{UNITS[key]}", value)


if __name__ == "__main__":
    measure.run(main)

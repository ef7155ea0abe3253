"""Figures of the read bench from its two waveform files: access time, ECO swing, SAE gap and energy per read.

A mode's figures stand only if every read gave the right value in time and kept the sequence: XFER rises
after the wordline reaches 50 %, SAE rises after XFER falls, RST rises after SAE falls, and neither output
moves before SAE. The main figures are the worst over all ten reads; the reads after a short CLK low, after a
long CLK low and with a long CLK high are also printed on their own.
"""

import os
from pathlib import Path

import numpy as np

import measure

SUPPLIES = {"columns": "i(vcol)", "core": "i(vcore)", "chain": "i(vchain)", "wdrv": "i(vwd)"}
NAMES = ["v(clk)", "v(q)", "v(qb)", "v(bl0)", "v(blb0)", "v(expq)", *SUPPLIES.values(), "v(xfer)", "v(sae)",
         "v(rst)", "v(wl0)", "v(wl1)", "v(xcore.sn)", "v(xcore.snb)", "v(xcore.rdl)", "v(xcore.rdlb)"]
CYCLES = 10
ENERGY = (1, 2)
SHORT, LONG, HIGH = (4, 5), (6, 7), (8, 9)
SHORT_LOW, LONG_LOW, LONG_HIGH = 2e-9, 1e-6, 50e-9
KICK_WINDOW = 2e-9


def sequence(wave, rise, fall, next_rise, vdd):
    """(XFER after WL, SAE after XFER, RST after SAE, in s; outputs before SAE, SN common mode at SAE and the
    largest rise of RDL or RDLB in the first 2 ns after SAE, in V)."""
    time, half = wave["time"], vdd / 2
    wordline = np.maximum(wave["v(wl0)"], wave["v(wl1)"])
    edges = {
        "wl": measure.crossing(time, wordline, half, True, rise, fall),
        "xfer_on": measure.crossing(time, wave["v(xfer)"], half, True, rise, fall),
        "sae_on": measure.crossing(time, wave["v(sae)"], half, True, rise, fall),
    }
    if None in edges.values():
        raise measure.MeasureError(f"{', '.join(k for k, v in edges.items() if v is None)} missing in the cycle at {rise * 1e9:.2f} ns")
    xfer_off = measure.crossing(time, wave["v(xfer)"], half, False, edges["xfer_on"], fall)
    sae_off = measure.crossing(time, wave["v(sae)"], half, False, edges["sae_on"], next_rise)
    rst_on = measure.crossing(time, wave["v(rst)"], half, True, fall - 1e-9, next_rise)
    if None in (xfer_off, sae_off, rst_on):
        raise measure.MeasureError(f"XFER, SAE or RST did not return in the cycle at {rise * 1e9:.2f} ns")
    before = (time >= rise) & (time <= edges["sae_on"])
    early = max(wave["v(q)"][before].max(), wave["v(qb)"][before].max())
    common = np.interp(edges["sae_on"], time, (wave["v(xcore.sn)"] + wave["v(xcore.snb)"]) / 2)
    after = (time >= edges["sae_on"]) & (time <= min(fall, edges["sae_on"] + KICK_WINDOW))
    kick = max(np.max(wave[line][after]) - np.interp(edges["sae_on"], time, wave[line])
               for line in ("v(xcore.rdl)", "v(xcore.rdlb)"))
    return edges["xfer_on"] - edges["wl"], edges["sae_on"] - xfer_off, rst_on - sae_off, early, common, kick


def check_timing(found):
    """Refuse a run whose clock does not give each group of reads its CLK low or CLK high."""
    lows = [None] + [found[k][0] - found[k - 1][1] for k in range(1, len(found))]
    highs = [fall - rise for rise, fall, *_ in found]
    wrong = [k for k in SHORT if not 0.9 * SHORT_LOW < lows[k] < 1.1 * SHORT_LOW]
    wrong += [k for k in LONG if not 0.9 * LONG_LOW < lows[k] < 1.1 * LONG_LOW]
    wrong += [k for k in HIGH if not 0.9 * LONG_HIGH < highs[k] < 1.1 * LONG_HIGH]
    wrong += [k for k in range(len(found)) if k not in HIGH and highs[k] > 0.5 * LONG_HIGH]
    if wrong:
        raise measure.MeasureError(f"reads {sorted(set(wrong))} do not have the CLK low or high of their group")


def mode(path, vdd):
    """{figure: value} of one mode, or None when a read failed or broke the sequence."""
    wave = measure.load(path, NAMES)
    time = wave["time"]
    found = measure.reads(wave, vdd)
    if len(found) != CYCLES:
        raise measure.MeasureError(f"{path.name}: {len(found)} clock cycles, not {CYCLES}")
    check_timing(found)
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
    split = [{block: measure.energy(time, wave[name], found[index][0], found[index + 1][0], vdd)
              for block, name in SUPPLIES.items()} for index in ENERGY]
    spent = max(split, key=lambda blocks: sum(blocks.values()))
    at_fall = [(wave["v(bl0)"][time.searchsorted(fall)], wave["v(blb0)"][time.searchsorted(fall)])
               for _, fall, _, _ in found]
    swing = [vdd - min(pair) for pair in at_fall]
    reference = [vdd - max(pair) for pair in at_fall]
    current = sum(wave[name] for name in SUPPLIES.values())
    # the precharge still settles 2 ns into CLK low, so the idle current is taken before the other reads
    idle = [-np.mean(current[(time > rise - 0.3e-9) & (time < rise - 0.05e-9)])
            for index, (rise, *_) in enumerate(found) if index and index not in SHORT]
    access = [found_access for *_, found_access in found]
    result = {
        "t": max(access) * 1e9,
        "t_short": max(access[k] for k in SHORT) * 1e9,
        "t_long": max(access[k] for k in LONG) * 1e9,
        "e": sum(spent.values()) * 1e12,
        "swing": max(swing) * 1e3,
        "swing_high": max(swing[k] for k in HIGH) * 1e3,
        "ref": max(reference) * 1e3,
        "xfer_wl": order[:, 0].min() * 1e12,
        "sae_xfer": order[:, 1].min() * 1e12,
        "sae_xfer_short": order[list(SHORT), 1].min() * 1e12,
        "sae_xfer_long": order[list(LONG), 1].min() * 1e12,
        "rst_sae": order[:, 2].min() * 1e12,
        "out_early": order[:, 3].max() * 1e3,
        "sn_cm": order[:, 4].max() * 1e3,
        "kick": order[:, 5].max() * 1e3,
        "idle": max(idle) * 1e6,
    }
    result.update({f"e_{block}": value * 1e15 for block, value in spent.items()})
    return result


FIGURES = {"t": "t_{}_ns", "t_short": "t_{}_short_ns", "t_long": "t_{}_long_ns", "e": "e_{}_pj",
           **{f"e_{block}": f"e_{{}}_{block}_fj" for block in SUPPLIES}, "swing": "swing_{}_mv",
           "swing_high": "swing_{}_high_mv", "ref": "ref_{}_mv", "kick": "kick_{}_mv", "xfer_wl": "xfer_wl_{}_ps",
           "sae_xfer": "sae_xfer_{}_ps", "sae_xfer_short": "sae_xfer_{}_short_ps", "sae_xfer_long": "sae_xfer_{}_long_ps",
           "rst_sae": "rst_sae_{}_ps", "out_early": "out_early_{}_mv", "sn_cm": "sn_cm_{}_mv", "idle": "idle_{}_ua"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for mode_name, path in (("fast", "read_fast.txt"), ("eco", "read_eco.txt")):
        result = mode(folder / path, vdd)
        for key, value in (result or {}).items():
            measure.emit(FIGURES[key].format(mode_name), value)


if __name__ == "__main__":
    measure.run(main)

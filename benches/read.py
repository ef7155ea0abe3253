"""Figures of the read bench from its two waveform files: access time, swing, SAE gap, restore, energy per read
and the slice's supply current at rest.

A mode's figures stand only if every read gave the right value in time and kept the sequence: XFER rises
after the wordline reaches 50 %, SAE rises after XFER falls, RST rises after SAE falls, and neither output
moves before SAE. The main figures are the worst over all ten reads; the reads after a short CLK low and the
reads with a long CLK low and high are also printed on their own. The restore is PCHB's fall in each read,
at the restore tap or at CLK fall, whichever comes first; its gaps to the wordline's fall and to the read's
decision are printed as they are, negative when the restore came first.
"""

import os
from pathlib import Path

import numpy as np

import measure

SUPPLIES = {"columns": "i(vcol)", "core": "i(vcore)", "chain": "i(vchain)", "wdrv": "i(vwd)"}
NAMES = ["v(clk)", "v(q)", "v(qb)", "v(bl0)", "v(blb0)", "v(pchb)", "v(expq)", *SUPPLIES.values(), "v(xfer)", "v(sae)",
         "v(rst)", "v(wl0)", "v(wl1)", "v(xcore.sn)", "v(xcore.snb)", "v(xcore.rdl)", "v(xcore.rdlb)"]
ENERGY = (1, 2)
SHORT, LONG = (4, 5), (6, 7)
# CLK high of read 8, just over the slowest access of each mode, so that CLK falls before the restore tap
CUT_HIGH = {"fast": 3.2e-9, "eco": 4.35e-9}
# (CLK low before, CLK high) of each read; read 8's high is the mode's
SCHEDULE = [(None, 6e-9), (3e-9, 6e-9), (3e-9, 6e-9), (3e-9, 6e-9), (2e-9, 6e-9), (2e-9, 6e-9), (1e-6, 1e-6),
            (1e-6, 1e-6), (3e-9, None), (3e-9, 6e-9)]
RESTORE_READ = 1
WORDLINE_LOW = 0.1
KICK_WINDOW = 2e-9
LEAK_WINDOW = 100e-9
# the clock's edge takes 50 ps, so the leakage windows end before it starts
CLOCK_EDGE = 0.1e-9


def sequence(wave, rise, fall, next_rise, vdd):
    """(XFER after WL, SAE after XFER, RST after SAE, in s; outputs before SAE, SN common mode at SAE and the
    largest rise of RDL or RDLB in the first 2 ns after SAE or up to the restore, in V)."""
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
    restored, _ = restore(wave, rise, next_rise, vdd)
    stop = max(edges["sae_on"], min(fall, restored, edges["sae_on"] + KICK_WINDOW))
    after = np.union1d(time[(time > edges["sae_on"]) & (time < stop)], [edges["sae_on"], stop])
    kick = max(np.max(np.interp(after, time, wave[line])) - np.interp(edges["sae_on"], time, wave[line])
               for line in ("v(xcore.rdl)", "v(xcore.rdlb)"))
    return edges["xfer_on"] - edges["wl"], edges["sae_on"] - xfer_off, rst_on - sae_off, early, common, kick


def restore(wave, rise, next_rise, vdd):
    """(PCHB's fall, the wordline's fall through 10 % of VDD) of the cycle, in s.

    PCHB's fall is its first falling 50 % crossing after the wordline rose, so that a restore that comes before the
    wordline is down gives a negative gap rather than the next cycle's edge."""
    time = wave["time"]
    wordline = np.maximum(wave["v(wl0)"], wave["v(wl1)"])
    up = measure.crossing(time, wordline, vdd / 2, True, rise, next_rise)
    down = measure.crossing(time, wordline, WORDLINE_LOW * vdd, False, up, next_rise) if up is not None else None
    fall = measure.crossing(time, wave["v(pchb)"], vdd / 2, False, up, next_rise) if up is not None else None
    if down is None or fall is None:
        raise measure.MeasureError(f"no wordline fall or no PCHB fall in the cycle at {rise * 1e9:.2f} ns")
    return fall, down


def check_timing(found, cut_high):
    """Refuse a run whose clock does not give each read its CLK low and CLK high."""
    wrong = []
    for k, (low, high) in enumerate(SCHEDULE):
        high = cut_high if high is None else high
        if k and not 0.9 * low < found[k][0] - found[k - 1][1] < 1.1 * low:
            wrong.append(k)
        if not 0.9 * high < found[k][1] - found[k][0] < 1.1 * high:
            wrong.append(k)
    if wrong:
        raise measure.MeasureError(f"reads {sorted(set(wrong))} do not have the CLK low or high of their group")


def resting(time, current, start, stop):
    """The slice's supply current averaged over [start, stop], in A drawn."""
    return -measure.average(time, current, start, stop)


def mode(path, vdd, cut_high):
    """{figure: value} of one mode, or None when a read failed or broke the sequence."""
    wave = measure.load(path, NAMES)
    time = wave["time"]
    found = measure.reads(wave, vdd)
    if len(found) != len(SCHEDULE):
        raise measure.MeasureError(f"{path.name}: {len(found)} clock cycles, not {len(SCHEDULE)}")
    check_timing(found, cut_high)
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
    # the lowest point of CLK high, which comes just before the restore rather than at CLK fall
    swing, reference = [], []
    for rise, fall, *_ in found:
        inside = np.nonzero((time >= rise) & (time <= fall))[0]
        lowest = inside[np.argmin(np.minimum(wave["v(bl0)"], wave["v(blb0)"])[inside])]
        swing.append(vdd - min(wave["v(bl0)"][lowest], wave["v(blb0)"][lowest]))
        reference.append(vdd - max(wave["v(bl0)"][lowest], wave["v(blb0)"][lowest]))
    restores = [restore(wave, rise, end, vdd) for (rise, *_), end in zip(found, ends)]
    decisions = [rise + access for rise, _, _, access in found]
    current = sum(wave[name] for name in SUPPLIES.values())
    # the precharge still settles 2 ns into CLK low, so the idle current is taken before the other reads
    idle = [resting(time, current, rise - 0.3e-9, rise - 0.05e-9)
            for index, (rise, *_) in enumerate(found) if index and index not in SHORT]
    high = [resting(time, current, found[k][1] - CLOCK_EDGE - LEAK_WINDOW, found[k][1] - CLOCK_EDGE) for k in LONG]
    low = [resting(time, current, found[k][0] - CLOCK_EDGE - LEAK_WINDOW, found[k][0] - CLOCK_EDGE) for k in LONG]
    access = [found_access for *_, found_access in found]
    result = {
        "t": max(access) * 1e9,
        "t_short": max(access[k] for k in SHORT) * 1e9,
        "t_long": max(access[k] for k in LONG) * 1e9,
        "t_restore": (restores[RESTORE_READ][0] - found[RESTORE_READ][0]) * 1e9,
        "e": sum(spent.values()) * 1e12,
        "swing": max(swing) * 1e3,
        "swing_high": max(swing[k] for k in LONG) * 1e3,
        "ref": max(reference) * 1e3,
        "restore_wl": min(fall - down for fall, down in restores) * 1e12,
        "restore_q": min(fall - decision for (fall, _), decision in zip(restores, decisions)) * 1e12,
        "xfer_wl": order[:, 0].min() * 1e12,
        "sae_xfer": order[:, 1].min() * 1e12,
        "sae_xfer_short": order[list(SHORT), 1].min() * 1e12,
        "sae_xfer_long": order[list(LONG), 1].min() * 1e12,
        "rst_sae": order[:, 2].min() * 1e12,
        "out_early": order[:, 3].max() * 1e3,
        "sn_cm": order[:, 4].max() * 1e3,
        "kick": order[:, 5].max() * 1e3,
        "idle": max(idle) * 1e6,
        "leak_high": max(high) * 1e6,
        "leak_low": max(low) * 1e6,
    }
    result.update({f"e_{block}": value * 1e15 for block, value in spent.items()})
    return result


FIGURES = {"t": "t_{}_ns", "t_short": "t_{}_short_ns", "t_long": "t_{}_long_ns", "t_restore": "t_{}_restore_ns",
           "e": "e_{}_pj",
           **{f"e_{block}": f"e_{{}}_{block}_fj" for block in SUPPLIES}, "swing": "swing_{}_mv",
           "swing_high": "swing_{}_high_mv", "ref": "ref_{}_mv",
           "restore_wl": "restore_wl_{}_ps", "restore_q": "restore_q_{}_ps", "kick": "kick_{}_mv", "xfer_wl": "xfer_wl_{}_ps",
           "sae_xfer": "sae_xfer_{}_ps", "sae_xfer_short": "sae_xfer_{}_short_ps", "sae_xfer_long": "sae_xfer_{}_long_ps",
           "rst_sae": "rst_sae_{}_ps", "out_early": "out_early_{}_mv", "sn_cm": "sn_cm_{}_mv", "idle": "idle_{}_ua",
           "leak_high": "leak_{}_high_ua", "leak_low": "leak_{}_low_ua"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for mode_name, path in (("fast", "read_fast.txt"), ("eco", "read_eco.txt")):
        result = mode(folder / path, vdd, CUT_HIGH[mode_name])
        for key, value in (result or {}).items():
            measure.emit(FIGURES[key].format(mode_name), value)


if __name__ == "__main__":
    measure.run(main)

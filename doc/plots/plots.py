# python3 doc/plots/plots.py build/plots doc/plots, after the runs of the plots target in the Makefile
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import snm  # noqa: E402
import vbstart  # noqa: E402

DPI = 100
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]
LIMITS = {"FAST": 4.0, "ECO": 8.0}
MODES = {"FAST": "read_fast.txt", "ECO": "read_eco.txt"}
READ_NAMES = ["v(clk)", "v(q)", "v(qb)", "v(bl0)", "v(blb0)", "v(expq)", "v(xfer)", "v(sae)", "v(wl0)", "v(wl1)",
              "v(xcore.sn)", "v(xcore.snb)"]
START_LABELS = {"slow": "100 us ramp", "fast": "10 ns ramp", "zero": "zero current"}
VBSTART_CORNERS = ["tt", "ss_cold"]
LEAD_IN = 0.5e-9

# one entry a series: (label, run folder under the runs folder, bench, FAST figure, ECO figure)
SERIES = [
    ("transistors, extracted core", "read", "read", "t_fast_ns", "t_eco_ns"),
    ("model", "model", "model", "t_fast_ns", "t_eco_ns"),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(Exception):
    """A run folder, file, column or figure that a plot needs and does not find."""


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})
    return plt


def corner_table():
    with open(ROOT / "signoff" / "mimsa.limits.toml", "rb") as stream:
        corners = {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PlotError(f"signoff/mimsa.limits.toml has no corner {', '.join(missing)}")
    return corners


def run_folder(runs, run, bench, corner):
    folder = Path(runs) / run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder of bench {bench} at {corner}")
    return folder


def figures(folder):
    """{name: value} of every 'name = number' line that the bench's deck, post script or command printed."""
    found = {}
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise PlotError(f"{folder}: no run.log, post.log or command.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def figure(folder, name):
    value = figures(folder).get(name)
    if value is None or not math.isfinite(value):
        raise PlotError(f"{folder}: the bench printed no figure {name}")
    return value


def load(path, names):
    try:
        return measure.load(path, names)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def save(plt, fig, path, folders):
    source = "make plots: " + ", ".join(str(folder) for folder in folders)
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots/plots.py", "Source": source})
    plt.close(fig)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def chosen_read(wave, vdd):
    """(rise, fall, access) of the first read after a previous read of the 6 ns cycles in which BL falls."""
    time = wave["time"]
    found = measure.reads(wave, vdd)
    for rise, fall, _, access in found[1:4]:
        at_fall = time.searchsorted(fall)
        if wave["v(bl0)"][at_fall] < wave["v(blb0)"][at_fall]:
            if access is None:
                raise PlotError(f"the read at {rise * 1e9:.2f} ns failed")
            return rise, fall, access
    raise PlotError("no read among the second to fourth in which BL falls")


def read_plot(runs, out):
    folder = run_folder(runs, "read", "read", "tt")
    vdd = corner_table()["tt"]["vdd"]
    modes = {}
    for mode, name in MODES.items():
        wave = load(folder / name, READ_NAMES)
        modes[mode] = wave, *chosen_read(wave, vdd)

    plt = pyplot()
    fig, axes = plt.subplots(4, 2, figsize=(8.5, 7.0), sharex="col", sharey="row")
    for column, (mode, (wave, rise, fall, access)) in enumerate(modes.items()):
        time = wave["time"]
        inside = (time >= rise - LEAD_IN) & (time <= fall + 0.1e-9)
        ns = time[inside] * 1e9
        wordline = max(("v(wl0)", "v(wl1)"), key=lambda line: wave[line][inside].max())

        def trace(row, line, label, **style):
            axes[row, column].plot(ns, wave[line][inside], label=label, lw=1.1, **style)

        trace(0, "v(clk)", "CLK", color="black")
        trace(0, wordline, wordline[2:-1].upper(), color="tab:blue")
        trace(0, "v(xfer)", "XFER", color="tab:green")
        trace(0, "v(sae)", "SAE", color="tab:red")
        trace(1, "v(bl0)", "BL0", color="tab:blue")
        trace(1, "v(blb0)", "BLB0", color="tab:orange")
        trace(2, "v(xcore.sn)", "SN", color="tab:blue")
        trace(2, "v(xcore.snb)", "SNB", color="tab:orange")
        trace(3, "v(q)", "Q", color="tab:blue")
        trace(3, "v(qb)", "QB", color="tab:orange")

        start, end = rise * 1e9, (rise + access) * 1e9
        for axis in axes[:, column]:
            axis.axvline(start, color="grey", lw=0.6, ls="--")
            axis.axvline(end, color="grey", lw=0.6, ls="--")
        low = axes[3, column]
        low.annotate("", xy=(end, 0.5 * vdd), xytext=(start, 0.5 * vdd),
                     arrowprops={"arrowstyle": "<->", "lw": 0.8})
        low.text((start + end) / 2, 0.56 * vdd, f"access {access * 1e9:.2f} ns", ha="center", va="bottom")
        axes[0, column].set_title(mode, fontsize=9)
        low.set_xlabel("time (ns)")
        low.set_xlim(ns[0], ns[-1])
        print(f"read.png: {mode} read at {rise * 1e9:.2f} ns, access {access * 1e9:.3f} ns, "
              f"BL0 at CLK fall {vdd - np.interp(fall, time, wave['v(bl0)']):.3f} V below VDD")

    for row, label in enumerate(("control", "bitlines", "sense nodes", "outputs")):
        axes[row, 0].set_ylabel(f"{label} (V)")
        axes[row, 1].legend(loc="center right", ncol=1, framealpha=0.8)
    fig.tight_layout()
    save(plt, fig, Path(out) / "read.png", [folder])


def square(sweep, qb_a, q_b):
    """(q, qb of the lower left corner, side) of the smaller lobe's largest square, in V."""
    root2 = math.sqrt(2.0)
    try:
        sizes = snm.lobes(sweep, qb_a, q_b, sweep)
    except snm.SnmError as error:
        raise PlotError(str(error)) from None
    sign = 1 if sizes[0] <= sizes[1] else -1
    u_a = (np.array(sweep) - np.array(qb_a)) / root2
    v_a = (np.array(sweep) + np.array(qb_a)) / root2
    u_b = (np.array(q_b) - np.array(sweep)) / root2
    v_b = (np.array(q_b) + np.array(sweep)) / root2
    order_a, order_b = np.argsort(u_a), np.argsort(u_b)
    u = np.union1d(u_a, u_b)
    u = u[(u >= max(u_a.min(), u_b.min())) & (u <= min(u_a.max(), u_b.max()))]
    gap = np.interp(u, u_a[order_a], v_a[order_a]) - np.interp(u, u_b[order_b], v_b[order_b])
    best = int(np.argmax(sign * gap))
    side = sign * gap[best] / root2
    if abs(side - min(sizes)) > 1e-4:
        raise PlotError(f"square of {side * 1e3:.1f} mV against the bench's {min(sizes) * 1e3:.1f} mV")
    v_low = min(np.interp(u[best], u_a[order_a], v_a[order_a]), np.interp(u[best], u_b[order_b], v_b[order_b]))
    return (u[best] + v_low) / root2, (v_low - u[best]) / root2, side


def butterfly_plot(runs, out):
    folder = run_folder(runs, "snm", "snm", "ff_hot_vdd_1.08")
    try:
        sweep, qb_a, q_b = snm.read_curves(folder / snm.FILE)
    except snm.SnmError as error:
        raise PlotError(str(error)) from None
    printed = figure(folder, "rsnm_mv")
    q, qb, side = square(sweep, qb_a, q_b)
    if abs(side * 1e3 - printed) > 0.1:
        raise PlotError(f"square of {side * 1e3:.1f} mV, but the bench printed rsnm_mv = {printed}")

    plt = pyplot()
    fig, axis = plt.subplots(figsize=(4.2, 4.0))
    axis.plot(sweep, qb_a, color="tab:blue", lw=1.2, label="QB against Q")
    axis.plot(q_b, sweep, color="tab:orange", lw=1.2, label="Q against QB")
    axis.add_patch(plt.Rectangle((q, qb), side, side, fill=False, color="black", lw=1.0))
    axis.annotate(f"read SNM {side * 1e3:.1f} mV", xy=(q + side, qb + side / 2), xytext=(0.62, 0.92),
                  va="center", arrowprops={"arrowstyle": "->", "lw": 0.6})
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_xlim(0, max(sweep))
    axis.set_ylim(0, max(sweep))
    axis.set_aspect("equal")
    axis.legend(loc="lower left")
    fig.tight_layout()
    save(plt, fig, Path(out) / "butterfly.png", [folder])
    print(f"butterfly.png: read SNM {side * 1e3:.1f} mV, square from Q {q:.3f} V, QB {qb:.3f} V")


def vbstart_plot(runs, out):
    corners = corner_table()
    runs_by_corner, folders = {}, []
    for corner in VBSTART_CORNERS:
        folder = run_folder(runs, "vbstart", "vbstart", corner)
        folders.append(folder)
        printed = {start: figure(folder, f"t_{start}_us") for start in START_LABELS}
        wave = load(folder / "vbstart.txt", vbstart.NAMES)
        ups = {start: vbstart.supply_up(wave["time"], wave[f"v(vddb_{start})"], corners[corner]["vdd"])
               for start in START_LABELS}
        if None in ups.values():
            raise PlotError(f"vbstart at {corner}: a supply never reaches 95 %")
        runs_by_corner[corner] = wave, printed, ups
    quick = max(printed[start] for _, printed, _ in runs_by_corner.values() for start in ("fast", "zero"))
    quick_end = math.ceil(quick * 1.25 * 2) / 2

    plt = pyplot()
    fig, axes = plt.subplots(len(VBSTART_CORNERS), len(START_LABELS), figsize=(9.0, 5.2), sharey=True,
                             gridspec_kw={"width_ratios": [1.6, 1, 1]})
    for row, (corner, (wave, printed, ups)) in enumerate(runs_by_corner.items()):
        time = wave["time"]
        eco = measure.crossing(time, wave["v(eco)"], 0.5 * wave["v(eco)"].max(), True, 0, time[-1])
        if eco is None:
            raise PlotError(f"vbstart at {corner}: ECO never rises")
        for column, (start, about) in enumerate(START_LABELS.items()):
            axis = axes[row, column]
            end = eco if start == "slow" else quick_end * 1e-6
            inside = time <= end
            us = time[inside] * 1e6
            for node, label, color in (("vddb", "VDDB", "black"), ("vb", "VB", "tab:blue"),
                                       ("vtap", "VTAP", "tab:green")):
                axis.plot(us, wave[f"v({node}_{start})"][inside], color=color, lw=1.1, label=label)
            axis.plot(us, wave[f"sub_{start}"][inside], color="tab:red", lw=1.1, label="start-up node")
            up = ups[start]
            settled = up + printed[start] * 1e-6
            axis.axvline(settled * 1e6, color="grey", lw=0.6, ls="--")
            if start == "slow":
                axis.axvline(up * 1e6, color="grey", lw=0.6, ls=":")
                axis.text(up * 1e6 - 1, 1.25, "VDDB\n95 %", ha="right", va="top", fontsize=8)
            level = np.interp(settled, time, wave[f"v(vb_{start})"])
            axis.annotate(f"settled\n{printed[start]:.2f} us", xy=(settled * 1e6, level),
                          xytext=(-6, -32), textcoords="offset points", ha="right", fontsize=8,
                          arrowprops={"arrowstyle": "->", "lw": 0.6})
            axis.set_xlim(0, us[-1])
            if row == 0:
                axis.set_title(f"start from {about}", fontsize=9)
            if row == len(VBSTART_CORNERS) - 1:
                axis.set_xlabel("time (us)")
            print(f"vbstart.png: {corner}, {about}: VB settled {printed[start]:.3f} us after VDDB at 95 %")
        axes[row, 0].set_ylabel(f"{corner}: voltage (V)")
    axes[0, -1].legend(loc="center right", framealpha=0.8)
    fig.tight_layout()
    save(plt, fig, Path(out) / "vbstart.png", folders)


def series_values(runs, series):
    """{mode: [value at each corner]} of one series; a missing run folder or figure stops the plot."""
    label, run, bench, fast, eco = series
    values = {"FAST": [], "ECO": []}
    for corner in CORNERS:
        try:
            folder = run_folder(runs, run, bench, corner)
            values["FAST"].append(figure(folder, fast))
            values["ECO"].append(figure(folder, eco))
        except PlotError as error:
            raise PlotError(f"series '{label}': {error}") from None
    return values


def access_plot(runs, out):
    corners = corner_table()
    labels = [f"{name}\n{corners[name]['vdd']:.2f} V\n{corners[name]['temp']} C" for name in CORNERS]
    found = [series_values(runs, series) for series in SERIES]

    plt = pyplot()
    fig, axis = plt.subplots(figsize=(6.0, 4.0))
    colors = {"FAST": "tab:blue", "ECO": "tab:orange"}
    markers = ["o", "s", "^", "D"]
    place = np.arange(len(CORNERS))
    for index, (series, values) in enumerate(zip(SERIES, found)):
        shift = (index - (len(SERIES) - 1) / 2) * 0.12
        for mode, row in values.items():
            axis.plot(place + shift, row, ls="none", marker=markers[index % len(markers)], color=colors[mode],
                      label=f"{mode}, {series[0]}")
            print(f"access.png: {series[0]}, {mode}: "
                  + ", ".join(f"{corner} {value:.3f} ns" for corner, value in zip(CORNERS, row)))
    for mode, limit in LIMITS.items():
        axis.axhline(limit, color=colors[mode], lw=0.9, ls="--", label=f"{mode} limit {limit:g} ns")
    axis.set_xticks(place, labels)
    axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    axis.set_ylim(0, max(LIMITS.values()) * 1.1)
    axis.set_ylabel("access time (ns)")
    axis.legend(loc="center", bbox_to_anchor=(0.5, 0.7), ncol=2)
    fig.tight_layout()
    save(plt, fig, Path(out) / "access.png", [Path(runs) / series[1] for series in SERIES])


PLOTS = {"read": read_plot, "butterfly": butterfly_plot, "vbstart": vbstart_plot, "access": access_plot}


def main(argv):
    if len(argv) < 3 or any(name not in PLOTS for name in argv[3:]):
        print(f"usage: plots.py RUNS OUT [{' '.join(PLOTS)}]")
        return 2
    runs, out = argv[1], argv[2]
    try:
        for name in argv[3:] or PLOTS:
            PLOTS[name](runs, out)
    except PlotError as error:
        print(f"plots.py: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

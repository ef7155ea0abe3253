"""The model's long record: FAST and ECO access and FAST failure probability against supply and temperature at
each process corner, from the model bench's block runs (no read of the slice), written to doc/record.md and
doc/plots/record.png. Points that fail stay in the table with their reason."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "record"
RUNS = OUT / "runs"
SUPPLIES = [1.0, 1.1, 1.2, 1.3, 1.4]
TEMPERATURES = [-40, 27, 105, 125]
RANGE = {"vdd": (1.08, 1.32), "temp": (-40, 105)}
# process corners with the passives that the locked corners pair with them
PROCESSES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}
FIGURES = ["t_fast_ns", "t_eco_ns", "margin_fast", "pfail_fast", "dv_bl_fast_mv", "sigma_offset_mv"]

CONFIG = """# written by model/record.py: the model bench's block runs at each process corner
include = "{root}/signoff/mimsa.toml"
name = "record"
{corners}
[[bench]]
name = "model_blocks"
command = "python3 benches/model.py --blocks"
cell = ["bitcell", "column", "wdrv", "sense_core", "sechain"]
"""


def corner_name(process):
    return "tt" if process == "tt" else f"{process}_record"


def config():
    corners = []
    for process, passives in PROCESSES.items():
        if process == "tt":
            continue
        lines = [f'[[corner]]\nname = "{corner_name(process)}"\nprocess = "{process}"\nvdd = 1.2\ntemp = 27']
        if passives != "typ":
            lines += [f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"']
        corners.append("\n".join(lines) + "\n")
    return CONFIG.format(root=ROOT, corners="\n".join(corners))


def parse(log):
    """{figure: value} from a model bench's command log, or {"failed": reason}."""
    try:
        text = Path(log).read_text()
    except OSError:
        return {"failed": "no log: the run did not start"}
    return parse_text(text)


def parse_text(text):
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)
              if re.fullmatch(r"[-+0-9.eE]+", value)}
    if all(name in values for name in FIGURES):
        return values
    reasons = [line for line in text.splitlines() if "failed" in line]
    return {"failed": reasons[-1].strip() if reasons else "no figures"}


def folder(process, vdd, temp):
    return RUNS / "spec" / "model_blocks" / f"{corner_name(process)}_temp_{float(temp)}_vdd_{float(vdd)}"


def outside(vdd, temp):
    notes = []
    if not RANGE["vdd"][0] <= vdd <= RANGE["vdd"][1]:
        notes.append("supply outside 1.08-1.32 V")
    if not RANGE["temp"][0] <= temp <= RANGE["temp"][1]:
        notes.append("temperature outside -40-105 C")
    return notes


def table(points):
    lines = ["| process | VDD (V) | temp (C) | FAST access (ns) | ECO access (ns) | line signal (mV) | "
             "offset sigma (mV) | FAST margin (sigma) | pfail FAST | notes |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (process, vdd, temp), values in points.items():
        notes = outside(vdd, temp)
        if "failed" in values:
            lines.append(f"| {process} | {vdd:.2f} | {temp} | | | | | | | {'; '.join(notes + [values['failed']])} |")
            continue
        if values["t_fast_ns"] > 4.0:
            notes.append("FAST over 4.0 ns")
        if values["t_eco_ns"] > 8.0:
            notes.append("ECO over 8.0 ns")
        if values["pfail_fast"] > 1e-6:
            notes.append("pfail over 1e-6")
        lines.append(f"| {process} | {vdd:.2f} | {temp} | {values['t_fast_ns']:.3f} | {values['t_eco_ns']:.3f} | "
                     f"{values['dv_bl_fast_mv']:.1f} | {values['sigma_offset_mv']:.2f} | {values['margin_fast']:.1f} | "
                     f"{values['pfail_fast']:.2g} | {'; '.join(notes)} |")
    return lines


def plot(points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(PROCESSES), figsize=(12, 5.2), sharex=True, sharey="row", dpi=100)
    for column, process in enumerate(PROCESSES):
        for vdd in SUPPLIES:
            good = [(temp, points[process, vdd, temp]) for temp in TEMPERATURES if "failed" not in points[process, vdd, temp]]
            temps = [temp for temp, _ in good]
            style = "-" if RANGE["vdd"][0] <= vdd <= RANGE["vdd"][1] else ":"
            axes[0, column].plot(temps, [v["t_fast_ns"] for _, v in good], style, marker="o", ms=3, label=f"{vdd:.1f} V")
            axes[1, column].semilogy(temps, [max(v["pfail_fast"], 1e-300) for _, v in good], style, marker="o", ms=3)
            failed = [temp for temp in TEMPERATURES if "failed" in points[process, vdd, temp]]
            axes[0, column].plot(failed, [0.5] * len(failed), "rx")
        axes[0, column].axhline(4.0, color="k", lw=0.8)
        axes[1, column].axhline(1e-6, color="k", lw=0.8)
        for row in (0, 1):
            axes[row, column].axvspan(105, 130, color="0.9")
        axes[0, column].set_title(process, fontsize=9)
        axes[1, column].set_xlabel("temperature (C)")
    axes[0, 0].set_ylabel("FAST access (ns)")
    axes[1, 0].set_ylabel("pfail FAST")
    axes[0, 0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "record.toml"
    path.write_text(config())
    command = ["signoff", "sim", str(path), "model_blocks", "--samples", "0",
               "--corner", ",".join(corner_name(process) for process in PROCESSES),
               "--at", "vdd=" + ",".join(f"{vdd}" for vdd in SUPPLIES),
               "--at", "temp=" + ",".join(f"{temp}" for temp in TEMPERATURES), "--out", str(RUNS), *sys.argv[1:]]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "signoff.log").write_text(run.stdout + run.stderr)
    points = {(process, vdd, temp): parse(folder(process, vdd, temp) / "command.log") for process in PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES}
    lines = table(points)
    failed = sum("failed" in values for values in points.values())
    text = ["# Model record: access and failure probability against supply and temperature", "",
            "Written by `make record` (model/record.py) from the model bench's block runs (`benches/model.py --blocks`,",
            "extracted sense core) at each process corner, every supply and temperature below. Figures are the model's.",
            "The specification's range is 1.08-1.32 V and -40-105 C; points outside it are marked. pfail is the",
            "Gaussian tail of the line signal over offset (Pelgrom), latch noise (.noise estimate) and cell-current",
            "spread, for one read of one cell.", "", f"{len(points)} points, {failed} failed to run.", "", *lines, ""]
    (ROOT / "doc" / "record.md").write_text("\n".join(text))
    plot(points, ROOT / "doc" / "plots" / "record.png")
    print("\n".join(lines))
    print(f"{len(points)} points, {failed} failed to run; signoff log in {OUT / 'signoff.log'}")


if __name__ == "__main__":
    main()

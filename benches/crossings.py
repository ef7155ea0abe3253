"""Runs each block's shortest bench at the crossings of benches/crossings.toml and writes doc/crossings.md."""

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
BENCHES = {"snm": "bitcell", "leak": "bitcell", "read": "column, sense core, sechain", "rw": "wdrv, column",
           "vbstart": "vbgen"}
CORNERS = ["fs_hot_low", "ff_cold_high", "ss_cold_bcs", "ff_hot_wcs"]


class CrossingError(Exception):
    pass


def rows(paths):
    """{row name: (bench, limit text, min, max, stretch, corners)} from the configuration files, includes first."""
    found = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            bench = spec["figure"].split(".")[0]
            bound = " and ".join(text for text in (f"at least {spec['min']:g}" if "min" in spec else "",
                                                   f"at most {spec['max']:g}" if "max" in spec else "") if text)
            found[spec["name"]] = (bench, bound, spec.get("min"), spec.get("max"), spec.get("stretch", False),
                                   spec.get("corners"))
    return found


def values(path):
    """[(row, corner, value, unit, netlist, conditions)] from a values.csv that the sign-off command leaves; the
    conditions are what a row's own temperature or supply adds to the corner's name ("vdd=1.08"), or ""."""
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None
    out = []
    for line in table:
        try:
            corner, *conditions = line["where"].split()
            out.append((line["row"], corner, float(line["value"]), line["unit"], line["netlist"], " ".join(conditions)))
        except (KeyError, IndexError, TypeError, ValueError):
            raise CrossingError(f"{path}: a line that is not row, where, value, unit, netlist: {line}") from None
    return out


def simulated(runs, bench, corner, conditions):
    """What a run simulated for the sense core: "extracted core" when its cells hold the core extracted from the
    layout, "schematic" when they hold the core's schematic or no core (the bitcell benches). runs is the sign-off
    command's spec folder, which keeps each run's cells beside its deck."""
    point = re.sub(r"[^\w.+-]", "_", " ".join(filter(None, (corner, conditions))))
    path = Path(runs) / bench / point / "cells.spice"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None
    if not text.startswith(f"* The cells of bench {bench}"):
        raise CrossingError(f"{path}: not the cells of bench {bench}")
    return "extracted core" if re.search(r"(?m)^\* sense_core, extracted by ", text) else "schematic"


def cores(limits, found, runs):
    """The values with each row's netlist replaced by what its run simulated for the core."""
    unknown = sorted({row for row, *_ in found if row not in limits})
    if unknown:
        raise CrossingError(f"values of rows that no configuration holds: {unknown}")
    return [(row, corner, value, unit, simulated(runs, limits[row][0], corner, conditions), conditions)
            for row, corner, value, unit, _, conditions in found]


def judge(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def table(limits, found, corners):
    """Markdown lines, one per row and corner, and the (row, corner) pairs that gave no value."""
    lines = ["| corner | row | bench | value | limit | netlist | status |", "|---|---|---|---|---|---|---|"]
    missing = []
    got = {(row, corner): (value, unit, netlist, conditions) for row, corner, value, unit, netlist, conditions in found}
    for corner in corners:
        for name, (bench, bound, low, high, stretch, named) in limits.items():
            if bench not in BENCHES:
                continue
            if (name, corner) not in got:
                missing.append((name, corner))
                lines.append(f"| {corner} | {name} | {bench} | no value | {bound} | | failed to run |")
                continue
            value, unit, netlist, conditions = got[name, corner]
            status = "within" if judge(value, low, high) else "outside"
            notes = (["stretch"] if stretch else []) + ([f"row at {', '.join(named)} only"] if named else []) \
                + ([f"run at {conditions}"] if conditions else [])
            status += f" ({'; '.join(notes)})" if notes else ""
            lines.append(f"| {corner} | {name} | {bench} | {value:.4g} {unit} | {bound} | {netlist} | {status} |")
    return lines, missing


def main():
    out = ROOT / "build" / "signoff" / "crossings"
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "0", *sys.argv[1:]]
    run = subprocess.run(command + ["-j", "4", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    limits = rows(["signoff/mimsa.limits.toml", "signoff/mimsa.toml"])
    found = cores(limits, values(out / "spec" / "values.csv"), out / "spec")
    lines, missing = table(limits, found, CORNERS)
    head = [
        "# Crossings",
        "",
        "Generated by benches/crossings.py (`make crossings`); do not edit. Each block's shortest bench",
        f"({', '.join(f'{bench} for {blocks}' for bench, blocks in BENCHES.items())}) runs once at each",
        "crossing of benches/crossings.toml, and each figure that has a row in signoff/mimsa.toml is set beside",
        "that row's limit, whatever corners the row names. The command was:",
        "",
        f"    {' '.join(command)}",
        "",
        f"It exited with {run.returncode}. A row that names fewer corners is judged here too, for reference. The",
        "netlist column says what each run simulated for the sense core: the core extracted from its layout",
        "(the other blocks from their schematics), or the schematic (every block, or a bench without the core).",
        "",
    ]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(head + lines) + "\n")
    print(run.stdout)
    if missing:
        print(run.stderr)
        print(f"{len(missing)} figures missing: {missing}")
        sys.exit(1)


if __name__ == "__main__":
    main()

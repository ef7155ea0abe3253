"""Each block's ports in the order of the architecture's block table (supplies last)."""

import pytest

from conftest import ROOT

LINES = ["BL0", "BLB0", "BL1", "BLB1", "BL2", "BLB2", "BL3", "BLB3"]
RSELB = [f"RSELB{k}" for k in range(4)]
WSEL = [f"WSEL{k}" for k in range(4)]
WL = [f"WL{k}" for k in range(16)]
PORTS = {
    "bitcell": ["BL", "BLB", "WL", "VDD", "VSS"],
    "column": ["BL", "BLB", *WL, "PCHB", "VDD", "VSS"],
    "wdrv": ["WDL", "WDLB", "DIN", "WEN", "VDD", "VSS"],
    "colmux": [*LINES, *RSELB, *WSEL, "RDL", "RDLB", "WDL", "WDLB", "VDD", "VSS"],
    "preamp": ["RDL", "RDLB", "VB", "SN", "SNB", "RST", "XFER", "VDD", "VSS"],
    "latch": ["SN", "SNB", "SAE", "Q", "QB", "VDD", "VSS"],
    "vbgen": ["ECO", "VB", "VTAP", "VDDB", "VSS"],
    "sechain": ["CLK", "ECO", "WE", "PCHB", "RST", "XFER", "SAE", "WLEN", "WEN", "VDD", "VSS"],
    "sense_core": [*LINES, *RSELB, *WSEL, "WDL", "WDLB", "RST", "XFER", "SAE", "ECO", "Q", "QB", "VB", "VTAP",
                   "VDD", "VDDB", "VSS"],
    "slice": ["CLK", "ECO", "WE", "DIN", *RSELB, *WSEL, *WL, "WLEN", "Q", "QB", "VDD", "VDDB", "VSS"],
}


def subckt_ports(path, name):
    """The ports of .subckt name in a SPICE file, continuation lines joined."""
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path}: no .subckt {name}")


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_in_architecture_order(name):
    path = ROOT / ("spice" if name in ("sense_core", "slice") else "build/spice") / f"{name}.spice"
    assert path.exists(), f"{path} missing: run make first"
    assert subckt_ports(path, name) == PORTS[name]


def instances(text):
    """{instance name: its nodes and subcircuit} of the X lines of a SPICE text, continuation lines joined."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = [word.upper() for word in words[1:]]
    return found


def slice_body():
    text = (ROOT / "spice/slice.spice").read_text().replace("\n+", " ")
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt slice "))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return "\n".join(lines[start + 1:end])


BENCH_SUPPLIES = {"column": "VDDCOL", "wdrv": "VDDWD", "sense_core": "VDDCORE", "sechain": "VDDCHAIN"}


def test_read_bench_builds_the_slice_as_slice_spice_does():
    # the read bench splits VDD by block; every block instance must stay the slice's, supply aside
    slice_blocks = instances(slice_body())
    bench = instances((ROOT / "benches/read.sp").read_text())
    assert "slice" not in {nodes[-1].lower() for nodes in bench.values()}
    for name, nodes in slice_blocks.items():
        assert name in bench, f"read.sp has no {name}"
        supply = BENCH_SUPPLIES[nodes[-1].lower()]
        expected = [supply if node == "VDD" else node for node in nodes]
        assert bench[name] == expected, f"read.sp {name}: {bench[name]} is not slice.spice's {expected}"
    blocks = [nodes[-1].lower() for nodes in bench.values() if nodes[-1].lower() in BENCH_SUPPLIES]
    assert sorted(blocks) == sorted(nodes[-1].lower() for nodes in slice_blocks.values())

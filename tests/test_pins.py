import re
import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "xschem"))
import pins  # noqa: E402

CASE = ROOT / "tests/cases/pins"
MAKEFILE = (ROOT / "Makefile").read_text()
LEAVES = re.search(r"^LEAVES := (.*)$", MAKEFILE, re.M).group(1).split()


@pytest.fixture
def pair(tmp_path):
    """A copy of the matching test pair: (schematic, symbol)."""
    for suffix in (".sch", ".sym"):
        shutil.copy(CASE / f"driver{suffix}", tmp_path)
    return tmp_path / "driver.sch", tmp_path / "driver.sym"


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_matching_pair_passes(pair, capsys):
    assert pins.main([str(pair[0])]) == 0
    assert pins.mismatches(pair[0]) == []
    assert "pins match: driver" in capsys.readouterr().out


def test_every_leaf_matches():
    for leaf in LEAVES:
        assert pins.mismatches(ROOT / f"xschem/{leaf}.sch") == [], leaf


def test_make_checks_every_schematic():
    assert sorted(LEAVES) == sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
    assert re.search(r"^all: pins ", MAKEFILE, re.M)


def test_missing_pin_fails(pair, capsys):
    edit(pair[1], "B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout pinnumber=5}\n", "")
    assert pins.main([str(pair[0])]) == 1
    out = capsys.readouterr().out
    assert f"{pair[1]}: no pin VSS" in out


def test_extra_pin_fails(pair):
    edit(pair[1], "T {IN}", "B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in pinnumber=6}\nT {IN}")
    assert pins.mismatches(pair[0]) == [f"{pair[1]}: pin EN is no port of {pair[0]}"]


def test_missing_port_fails(pair):
    edit(pair[0], "C {iopin.sym} -400 -240 0 0 {name=p3 lab=BUS}\n", "")
    assert pins.mismatches(pair[0]) == [f"{pair[1]}: pin BUS is no port of {pair[0]}"]


def test_renamed_pin_fails(pair):
    edit(pair[1], "name=OUT ", "name=OUTB ")
    assert pins.mismatches(pair[0]) == [f"{pair[1]}: no pin OUT (a port of {pair[0]})",
                                        f"{pair[1]}: pin OUTB is no port of {pair[0]}"]


@pytest.mark.parametrize("side", ["sym", "sch"])
def test_changed_direction_fails(pair, side):
    if side == "sym":
        edit(pair[1], "name=OUT dir=out", "name=OUT dir=inout")
        expected = f"{pair[1]}: pin OUT dir=inout, {pair[0]} has out"
    else:
        edit(pair[0], "C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}", "C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}")
        expected = f"{pair[1]}: pin IN dir=in, {pair[0]} has inout"
    assert pins.mismatches(pair[0]) == [expected]


def test_swapped_order_in_symbol_fails(pair):
    edit(pair[1], "{name=IN dir=in pinnumber=1}", "{name=OUT dir=out pinnumber=1}")
    edit(pair[1], "{name=OUT dir=out pinnumber=2}", "{name=IN dir=in pinnumber=2}")
    assert pins.mismatches(pair[0]) == [f"{pair[1]}: pin 1 is OUT, port 1 of {pair[0]} is IN"]


def test_swapped_order_in_schematic_fails(pair):
    edit(pair[0], "lab=VDD}", "lab=SUPPLY}")
    edit(pair[0], "lab=VSS}", "lab=VDD}")
    edit(pair[0], "lab=SUPPLY}", "lab=VSS}")
    assert pins.mismatches(pair[0]) == [f"{pair[1]}: pin 4 is VDD, port 4 of {pair[0]} is VSS"]


def test_swapped_boxes_fail_on_pinnumber(pair):
    # the box order is the netlist's; a pinnumber out of place would mislead a reader
    edit(pair[1], "B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in pinnumber=1}\n", "")
    edit(pair[1], "T {IN}", "B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in pinnumber=1}\nT {IN}")
    (message,) = pins.mismatches(pair[0])
    assert str(pair[1]) in message and "pin OUT has pinnumber=2, its place is 1" in message


def test_missing_symbol_fails(pair, capsys):
    pair[1].unlink()
    assert pins.main([str(pair[0])]) == 1
    assert f"{pair[1]}: missing" in capsys.readouterr().out


def test_missing_schematic_fails(pair):
    pair[0].unlink()
    (message,) = pins.mismatches(pair[0])
    assert message.startswith(f"{pair[0]}: can't read")


def test_no_arguments_fail():
    assert pins.main([]) != 0


GARBLES = {
    "truncated field": ("sym", "{name=VSS dir=inout pinnumber=5}\n", "{name=VSS dir=inout pinn"),
    "unknown record": ("sym", "V {}\n", "V {}\nQ 4 0 0 {}\n"),
    "number is a word": ("sym", "B 5 77.5 -2.5 82.5 2.5", "B 5 77.5 -2.5 eighty 2.5"),
    "record cut short": ("sym", "L 4 -60 -60 60 -60 {}", "L 4 -60 -60 60"),
    "pin without dir": ("sym", "name=BUS dir=inout", "name=BUS"),
    "pin with a bad dir": ("sym", "name=BUS dir=inout", "name=BUS dir=both"),
    "pin twice": ("sym", "name=VDD dir=inout pinnumber=4", "name=IN dir=in pinnumber=4"),
    "attribute without value": ("sym", "name=BUS dir=inout", "name=BUS dir"),
    "quote not closed": ("sym", 'format="@name @pinlist @symname"', 'format="@name @pinlist @symname'),
    "no subcircuit type": ("sym", "type=subcircuit", "type=primitive"),
    "no version line": ("sym", "v {xschem version=3.4.7 file_version=1.2}", "xschem symbol"),
    "port without lab": ("sch", "{name=p2 lab=OUT}", "{name=p2}"),
    "port twice": ("sch", "lab=BUS}", "lab=IN}"),
    "unescaped brace": ("sch", "{name=p2 lab=OUT}", "{name=p2 lab={OUT}"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_file_fails(pair, garble, capsys):
    side, old, new = GARBLES[garble]
    path = pair[1] if side == "sym" else pair[0]
    edit(path, old, new)
    assert pins.main([str(pair[0])]) == 1
    assert capsys.readouterr().out.startswith(f"{path}:")


def test_binary_file_fails(pair):
    pair[1].write_bytes(b"\xff\xfe\x00garbage")
    (message,) = pins.mismatches(pair[0])
    assert message.startswith(f"{pair[1]}")


def test_schematic_without_ports_fails(pair):
    lines = pair[0].read_text().splitlines(keepends=True)
    pair[0].write_text("".join(line for line in lines if not re.match(r"C \{(i|o|io)pin\.sym\}", line)))
    assert pins.mismatches(pair[0]) == [f"{pair[0]}: no ipin, opin or iopin"]

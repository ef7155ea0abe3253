import pytest

import crossings

from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def test_rows_take_bench_and_bounds():
    limits = crossings.rows([CASES / "crossing_rows.toml"])
    assert limits["swing_eco"] == ("read", "at most 300", None, 300, False, None)
    assert limits["read_snm"] == ("snm", "at least 130", 130, None, False, ["ff_hot"])
    assert limits["hold_leak"][4] is True


def test_judge_both_bounds():
    assert crossings.judge(299, None, 300) and not crossings.judge(301, None, 300)
    assert crossings.judge(131, 130, None) and not crossings.judge(129, 130, None)


def test_table_marks_outside_and_missing():
    limits = crossings.rows([CASES / "crossing_rows.toml"])
    found = crossings.values(CASES / "crossing_values.csv")
    assert ("read_snm", "fs_hot_low", 150.2, "mV", "schematic", "vdd=1.08") in found
    assert ("swing_eco", "fs_hot_low", 180.5, "mV", "schematic", "") in found
    lines, missing = crossings.table(limits, found, ["fs_hot_low", "ff_cold_high"])
    text = "\n".join(lines)
    assert "| fs_hot_low | swing_eco | read | 180.5 mV | at most 300 | schematic | within |" in text
    assert "| ff_cold_high | swing_eco | read | 320 mV | at most 300 | schematic | outside |" in text
    assert ("hold_leak", "fs_hot_low") in missing and ("read_snm", "ff_cold_high") in missing
    assert ("swing_eco", "fs_hot_low") not in missing


def test_garbled_or_absent_values_fail(tmp_path):
    (tmp_path / "v.csv").write_text("row,where,value,unit,netlist\nswing_eco,fs_hot_low,high,mV,schematic\n")
    with pytest.raises(crossings.CrossingError):
        crossings.values(tmp_path / "v.csv")
    with pytest.raises(crossings.CrossingError):
        crossings.values(tmp_path / "absent.csv")


def test_rows_of_fewer_corners_say_so():
    limits = crossings.rows([CASES / "crossing_rows.toml"])
    lines, _ = crossings.table(limits, crossings.values(CASES / "crossing_values.csv"), ["fs_hot_low"])
    assert "| fs_hot_low | read_snm | snm | 150.2 mV | at least 130 | schematic | within (row at ff_hot only; run at vdd=1.08) |" in lines


def cells(runs, bench, point, text):
    folder = runs / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{text}")


EXTRACTED = "* sense_core, extracted by Magic\n.subckt sense_core BL0 VDD VSS\n.ends sense_core\n"
SCHEMATIC = ".subckt sense_core BL0 VDD VSS\nxmux BL0 VDD VSS colmux\n.ends\n"
BITCELL = ".subckt bitcell BL BLB WL VDD VSS\n.ends\n"


def test_netlist_names_what_each_run_simulated_for_the_core(tmp_path):
    # the sign-off command's values.csv says schematic for all three, since the column block has no layout
    limits = crossings.rows([CASES / "crossing_rows.toml"])
    limits["access_fast"] = ("read", "at most 4", None, 4, False, None)
    cells(tmp_path, "read", "fs_hot_low", EXTRACTED + ".subckt column BL BLB VDD VSS\n.ends\n")
    cells(tmp_path, "read", "ff_cold_high", SCHEMATIC)
    cells(tmp_path, "snm", "fs_hot_low_vdd_1.08", BITCELL)
    found = [("access_fast", "fs_hot_low", 2.4, "ns", "schematic", ""),
             ("swing_eco", "ff_cold_high", 180.0, "mV", "schematic", ""),
             ("read_snm", "fs_hot_low", 150.2, "mV", "schematic", "vdd=1.08")]
    assert [line[4] for line in crossings.cores(limits, found, tmp_path)] == ["extracted core", "schematic", "schematic"]
    lines, _ = crossings.table(limits, crossings.cores(limits, found, tmp_path), ["fs_hot_low"])
    assert "| fs_hot_low | access_fast | read | 2.4 ns | at most 4 | extracted core | within |" in lines


def test_netlist_of_a_missing_or_foreign_run_fails(tmp_path):
    limits = crossings.rows([CASES / "crossing_rows.toml"])
    found = [("swing_eco", "fs_hot_low", 180.5, "mV", "schematic", "")]
    with pytest.raises(crossings.CrossingError, match="cells.spice"):
        crossings.cores(limits, found, tmp_path)
    (tmp_path / "read" / "fs_hot_low").mkdir(parents=True)
    (tmp_path / "read" / "fs_hot_low" / "cells.spice").write_text("* The cells of bench snm\n" + EXTRACTED)
    with pytest.raises(crossings.CrossingError, match="not the cells of bench read"):
        crossings.cores(limits, found, tmp_path)
    with pytest.raises(crossings.CrossingError, match="no configuration"):
        crossings.cores(limits, [("offset_sigma", "fs_hot_low", 5.0, "mV", "schematic", "")], tmp_path)

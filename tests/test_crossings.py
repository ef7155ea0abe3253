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

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import record  # noqa: E402

FIGURES = "t_fast_ns = 2.5\nt_eco_ns = 3.5\nmargin_fast = 9\npfail_fast = 1e-19\ndv_bl_fast_mv = 80\nsigma_offset_mv = 7.8\n"


def test_parse_takes_the_figures_or_the_failure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fast: WL 0.5 to 0.8 ns\n" + FIGURES)
    assert record.parse(log)["t_eco_ns"] == 3.5
    log.write_text("fast: charge 1 fC\nmeasurement failed: eco: charge 2 fC was not read as 1\n")
    assert record.parse(log) == {"failed": "measurement failed: eco: charge 2 fC was not read as 1"}
    log.write_text(FIGURES.replace("pfail_fast = 1e-19\n", ""))
    assert "failed" in record.parse(log)
    assert "failed" in record.parse(tmp_path / "missing.log")


def test_table_marks_points_outside_the_range_and_over_the_limits():
    good = record.parse_text(FIGURES)
    slow = dict(good, t_fast_ns=4.2, pfail_fast=3e-6)
    lines = record.table({("tt", 1.2, 27): good, ("ss", 1.0, 125): slow, ("ff", 1.4, -40): {"failed": "no log"}})
    assert lines[2].endswith("|  |")
    assert "supply outside" in lines[3] and "temperature outside" in lines[3]
    assert "FAST over 4.0 ns" in lines[3] and "pfail over 1e-6" in lines[3]
    assert "no log" in lines[4] and "supply outside" in lines[4]

import re
import pytest

import rw_pattern

from conftest import ROOT


def test_committed_stimulus_is_what_the_generator_writes(tmp_path):
    rw_pattern.main(tmp_path / "rw_stimulus.spice")
    assert (tmp_path / "rw_stimulus.spice").read_text() == (ROOT / "benches" / "rw_stimulus.spice").read_text()


def test_every_source_has_real_edges_in_time_order(tmp_path):
    rw_pattern.main(tmp_path / "s.spice")
    for line in (tmp_path / "s.spice").read_text().splitlines():
        if not line.startswith("v"):
            continue
        times = [float(t) for t in re.findall(r"([0-9.]+)n ", line)]
        assert times, line[:20]
        steps = [b - a for a, b in zip([0.0] + times, times)]
        assert min(steps) >= 0.049, f"{line.split()[0]}: an edge or a hold shorter than 49 ps"


def test_each_write_is_followed_by_a_read_of_the_adjacent_row_in_the_same_column():
    steps, _ = rw_pattern.accesses()
    reads = [step for step in steps if not step[1]]
    assert len(reads) == 32
    assert {step[0] for step in steps[:32]} == {1} and {step[0] for step in steps[32:]} == {0}
    for write, read in zip(steps[0::2], steps[1::2]):
        assert write[1] and not read[1]
        assert write[3] == read[3] and {write[2], read[2]} == {0, 1}
    rises, _ = rw_pattern.schedule(steps)
    gaps = [b - a for a, b in zip(rises, rises[1:])]
    assert max(gaps) > rw_pattern.SETTLE
    assert sorted(gaps)[-2] == pytest.approx(rw_pattern.HIGH + rw_pattern.LOW)

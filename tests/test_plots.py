import importlib.util
from pathlib import Path

import numpy as np
import pytest

import waves
from test_benches import VDD, read_rises, read_wave

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

SWEEP = np.round(np.arange(0, VDD + 0.5e-3, 1e-3), 6)


def steps(ta, ra, tb, rb):
    """Butterfly of ideal inverters sampled as the snm bench writes it: qb = f(sweep), q = g(sweep)."""
    return SWEEP, np.where(SWEEP < ta, VDD, ra), np.where(SWEEP < tb, VDD, rb)


def test_square_sits_in_the_lower_right_lobe_when_it_is_smaller():
    # lower right lobe: Q from 0.7 to 1.2 V, QB from 0.1 to 0.55 V
    q, qb, side = plots.square(*steps(0.7, 0.1, 0.55, 0.05))
    assert side == pytest.approx(0.45, abs=2e-3)
    assert qb == pytest.approx(0.1, abs=2e-3)
    assert 0.7 - 2e-3 <= q <= 0.75 + 2e-3


def test_square_sits_in_the_upper_left_lobe_when_it_is_smaller():
    # upper left lobe: Q from 0.1 to 0.5 V, QB from 0.65 to 1.2 V
    q, qb, side = plots.square(*steps(0.5, 0.05, 0.65, 0.1))
    assert side == pytest.approx(0.40, abs=2e-3)
    assert q == pytest.approx(0.1, abs=2e-3)
    assert 0.65 - 2e-3 <= qb <= 0.8 + 2e-3


def test_chosen_read_is_the_first_ordinary_read_in_which_bl_falls():
    wave = {name: np.array(column) for name, column in read_wave().items()}
    rise, fall, access = plots.chosen_read(wave, VDD)
    assert rise == pytest.approx(read_rises()[1], abs=20e-12)
    assert fall - rise == pytest.approx(6e-9, abs=20e-12)
    assert access == pytest.approx(1.5e-9, abs=20e-12)

    # with the lines swapped BL falls in the even reads, so the third read is taken
    wave["v(bl0)"], wave["v(blb0)"] = wave["v(blb0)"], wave["v(bl0)"]
    rise, _, _ = plots.chosen_read(wave, VDD)
    assert rise == pytest.approx(read_rises()[2], abs=20e-12)


def test_chosen_read_refuses_a_failed_read():
    access = [1.5e-9] * 10
    answers = [1 - k % 2 for k in range(10)]
    answers[1] = None
    wave = read_wave(access=access, answers=answers)
    with pytest.raises(plots.PlotError, match="failed"):
        plots.chosen_read(wave, VDD)


def test_figures_are_read_from_the_logs(tmp_path):
    (tmp_path / "run.log").write_text("Note: no. of data rows : 7856\nt_x = 3\n")
    (tmp_path / "post.log").write_text("t_fast_ns = 1.81739\nt_eco_ns = 2.50987\nmeasurement of = a\n")
    assert plots.figure(tmp_path, "t_fast_ns") == pytest.approx(1.81739)
    assert plots.figure(tmp_path, "t_x") == 3
    with pytest.raises(plots.PlotError, match="no figure t_short_ns"):
        plots.figure(tmp_path, "t_short_ns")


def write_read_runs(runs, skip=None):
    for corner in plots.CORNERS:
        folder = runs / "read" / "spec" / "read" / corner
        folder.mkdir(parents=True)
        fast = "" if corner == skip else "t_fast_ns = 2.0\n"
        (folder / "post.log").write_text(f"{fast}t_eco_ns = 3.0\nt_fast_short_ns = 2.1\n")
        folder = runs / "model" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("t_fast_ns = 2.1\nt_eco_ns = 3.1\n")


def test_series_takes_each_corner_and_names_a_missing_figure(tmp_path):
    write_read_runs(tmp_path)
    values = plots.series_values(tmp_path, plots.SERIES[0])
    assert values == {"FAST": [2.0] * 5, "ECO": [3.0] * 5}

    write_read_runs(tmp_path / "other", skip="ss_hot")
    with pytest.raises(plots.PlotError, match="ss_hot: the bench printed no figure t_fast_ns"):
        plots.series_values(tmp_path / "other", plots.SERIES[0])


def test_a_missing_series_stops_the_plot(tmp_path, capsys):
    write_read_runs(tmp_path)
    plots.SERIES.append(("other", "other", "model", "t_fast_ns", "t_eco_ns"))
    try:
        assert plots.main(["plots.py", str(tmp_path), str(tmp_path), "access"]) == 1
    finally:
        plots.SERIES.pop()
    assert "series 'other'" in capsys.readouterr().out
    assert not (tmp_path / "access.png").exists()


@pytest.mark.parametrize("name", ["read", "butterfly", "vbstart", "access"])
def test_a_missing_run_folder_fails_with_no_plot(name, tmp_path, capsys):
    assert plots.main(["plots.py", str(tmp_path / "runs"), str(tmp_path), name]) == 1
    assert "no run folder" in capsys.readouterr().out
    assert not list(tmp_path.glob("*.png"))


def test_a_missing_column_fails_with_no_plot(tmp_path, capsys):
    folder = tmp_path / "read" / "spec" / "read" / "tt"
    folder.mkdir(parents=True)
    columns = read_wave()
    del columns["v(sae)"]
    waves.write(folder / "read_fast.txt", columns)
    waves.write(folder / "read_eco.txt", columns)
    assert plots.main(["plots.py", str(tmp_path), str(tmp_path), "read"]) == 1
    assert "no column v(sae)" in capsys.readouterr().out
    assert not list(tmp_path.glob("*.png"))

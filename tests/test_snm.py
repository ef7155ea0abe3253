import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("snm", ROOT / "benches" / "snm.py")
snm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(snm)

VDD = 1.2


def step_a(t, r):
    """qb = f(q): high until q = t, then r; as points in the (q, qb) plane."""
    return [0.0, t, t, VDD], [VDD, VDD, r, r]


def step_b(t, r):
    """q = g(qb): high until qb = t, then r; as points in the (q, qb) plane."""
    return [r, r, VDD, VDD], [VDD, t, t, 0.0]


def lobes_of(ta, ra, tb, rb):
    aq, aqb = step_a(ta, ra)
    bq, bqb = step_b(tb, rb)
    return snm.lobes(aq, aqb, bq, bqb)


# with ideal steps the lobes are rectangles:
# upper left (q low): min(ta - rb, VDD - tb); lower right: min(VDD - ta, tb - ra)

def test_ideal_inverters_give_half_the_supply():
    ul, lr = lobes_of(0.6, 0.0, 0.6, 0.0)
    assert ul == pytest.approx(0.6, abs=1e-9)
    assert lr == pytest.approx(0.6, abs=1e-9)


def test_unequal_lobes_lower_right_smaller():
    ul, lr = lobes_of(0.7, 0.1, 0.55, 0.05)
    assert ul == pytest.approx(0.65, abs=1e-9)
    assert lr == pytest.approx(0.45, abs=1e-9)


def test_unequal_lobes_upper_left_smaller():
    ul, lr = lobes_of(0.5, 0.05, 0.65, 0.1)
    assert ul == pytest.approx(0.40, abs=1e-9)
    assert lr == pytest.approx(0.60, abs=1e-9)


def test_read_disturb_limits_through_the_low_level():
    # upper left limited by ta - rb, lower right by tb - ra
    ul, lr = lobes_of(0.5, 0.2, 0.6, 0.3)
    assert ul == pytest.approx(0.2, abs=1e-9)
    assert lr == pytest.approx(0.4, abs=1e-9)


def test_one_crossing_is_not_bistable():
    with pytest.raises(snm.SnmError):
        lobes_of(0.6, 0.0, 0.6, 0.8)


def test_curve_that_rises_is_refused():
    aq, aqb = [0.0, 0.5, 1.0, VDD], [0.0, 0.5, 1.0, VDD]
    bq, bqb = step_b(0.6, 0.0)
    with pytest.raises(snm.SnmError):
        snm.lobes(aq, aqb, bq, bqb)


def ramp(x, t, r, w=0.002):
    """An inverter from VDD down to r, linear over w around x = t."""
    if x <= t - w / 2:
        return VDD
    if x >= t + w / 2:
        return r
    return VDD + (r - VDD) * (x - (t - w / 2)) / w


def write_curves(path, ta, ra, tb, rb, n=1201):
    lines = [" v-sweep           v(xa.qb)          v(xb.q)"]
    for i in range(n):
        s = VDD * i / (n - 1)
        lines.append(f" {s:.10e}  {ramp(s, ta, ra):.10e}  {ramp(s, tb, rb):.10e}")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("ta, ra, tb, rb, want", [
    (0.7, 0.1, 0.55, 0.05, 0.45),
    (0.5, 0.05, 0.65, 0.1, 0.40),
    (0.6, 0.15, 0.6, 0.15, 0.45),
])
def test_file_gives_the_smaller_lobe(tmp_path, ta, ra, tb, rb, want):
    f = tmp_path / snm.FILE
    write_curves(f, ta, ra, tb, rb)
    assert snm.rsnm(f) == pytest.approx(want, abs=0.003)


def test_tanh_pair_is_symmetric_and_below_half_supply(tmp_path):
    f = tmp_path / snm.FILE
    k = 12.0
    lines = [" v-sweep           v(xa.qb)          v(xb.q)"]
    for i in range(1201):
        s = VDD * i / 1200
        y = VDD / 2 * (1 - math.tanh(k * (s - VDD / 2)))
        lines.append(f" {s:.10e}  {y:.10e}  {y:.10e}")
    f.write_text("\n".join(lines) + "\n")
    sweep, qa, qb = snm.read_curves(f)
    ul, lr = snm.lobes(sweep, qa, qb, sweep)
    assert ul == pytest.approx(lr, abs=1e-6)
    # finite gain: well above a quarter of the supply and below the ideal half
    assert 0.35 < ul < 0.6


def test_main_prints_millivolts(tmp_path, monkeypatch, capsys):
    write_curves(tmp_path / snm.FILE, 0.7, 0.1, 0.55, 0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main() == 0
    out = capsys.readouterr().out.strip()
    name, value = out.split("=")
    assert name.strip() == "rsnm_mv"
    assert float(value) == pytest.approx(450, abs=3)


def _fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main() != 0
    assert "rsnm_mv" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    _fails(tmp_path, monkeypatch, capsys)


def test_missing_run_folder_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main() != 0
    assert "rsnm_mv" not in capsys.readouterr().out


def test_empty_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / snm.FILE).write_text("")
    _fails(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("damage", ["header_only", "word", "two_columns", "nan", "backwards", "no_header"])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, damage):
    f = tmp_path / snm.FILE
    write_curves(f, 0.6, 0.1, 0.6, 0.1)
    lines = f.read_text().splitlines()
    if damage == "header_only":
        lines = lines[:1]
    elif damage == "word":
        lines[300] = lines[300].replace("e-01", "e-0x", 1)
    elif damage == "two_columns":
        lines[300] = " ".join(lines[300].split()[:2])
    elif damage == "nan":
        parts = lines[300].split()
        lines[300] = f"{parts[0]} nan {parts[2]}"
    elif damage == "backwards":
        lines = lines[:1] + lines[:0:-1]
    elif damage == "no_header":
        lines = lines[1:]
    f.write_text("\n".join(lines) + "\n")
    _fails(tmp_path, monkeypatch, capsys)


def test_monostable_file_fails(tmp_path, monkeypatch, capsys):
    # B's low level above A's switching point: the curves cross once
    write_curves(tmp_path / snm.FILE, 0.6, 0.0, 0.6, 0.8)
    _fails(tmp_path, monkeypatch, capsys)

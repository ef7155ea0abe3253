import numpy as np
import pytest

import measure
import vbstart
import waves

VDD = 1.2
SETTLE = np.log(0.1 / 2e-3)      # a 0.1 V exponential enters 2 mV after this many time constants


def run(tmp_path, taus=None, startup=None, gate=None, eco_tau=100e-9, fast_tau=300e-9, drop=()):
    """Three starts: VB of each settles exponentially once its supply is at 95 % (slow at 95 us, fast at 9.5 ns,
    zero at once); the slow one then follows ECO at 110 and 114 us."""
    taus = {"slow": 1e-6, "fast": 0.3e-6, "zero": 0.2e-6, **(taus or {})}
    startup = {"slow": 0.0, "fast": 0.0, "zero": 0.0, **(startup or {})}
    gate = {"slow": 0.31, "fast": 0.31, "zero": 0.31, **(gate or {})}
    time = np.concatenate([np.linspace(0, 30e-6, 6001), np.linspace(30.05e-6, 109e-6, 1580),
                           np.linspace(109e-6 + 1e-9, 118e-6, 9000)])
    supply = {"slow": waves.ramp(time, 0, 100e-6, 0, VDD), "fast": waves.ramp(time, 0, 10e-9, 0, VDD),
              "zero": np.full_like(time, VDD)}
    up = {"slow": 95e-6, "fast": 9.5e-9, "zero": 0.0}
    eco = waves.pulse(time, 110e-6, 114e-6, 0, VDD, edge=0.1e-9)
    columns = {"time": time, "v(eco)": eco, "i(vvddb_slow)": np.full_like(time, -9e-6)}
    for start in vbstart.STARTS:
        tap = np.full_like(time, 0.98)
        vb = 0.98 - gate[start] - 0.1 * np.exp(-np.clip(time - up[start], 0, None) / taus[start])
        if start == "slow":
            tap = np.where(time < 110e-6, 0.98, np.where(time < 114e-6, 1.09, 0.98))
            vb = vb + 0.11 * (time >= 110e-6) * (1 - np.exp(-np.clip(time - 110e-6, 0, None) / eco_tau))
            vb = vb - 0.11 * (time >= 114e-6) * (1 - np.exp(-np.clip(time - 114e-6, 0, None) / fast_tau))
        columns[f"v(vddb_{start})"] = supply[start]
        columns[f"v(vb_{start})"] = vb
        columns[f"v(vtap_{start})"] = tap
        columns[f"sub_{start}"] = np.full_like(time, startup[start])
    for name in drop:
        del columns[name]
    waves.write(tmp_path / "v.txt", columns)
    return vbstart.figures(tmp_path / "v.txt", VDD)


def test_known_settling_times(tmp_path):
    found = run(tmp_path)
    assert found["t_slow_us"] == pytest.approx(SETTLE, rel=0.02)
    assert found["t_fast_us"] == pytest.approx(0.3 * SETTLE, rel=0.02)
    assert found["t_zero_us"] == pytest.approx(0.2 * SETTLE, rel=0.02)
    assert found["t_start_us"] == found["t_slow_us"]
    assert found["t_toeco_ns"] == pytest.approx(100 * np.log(0.11 / 2e-3), rel=0.02)
    assert found["t_tofast_ns"] == pytest.approx(300 * np.log(0.11 / 2e-3), rel=0.02)
    assert found["ivddb_ua"] == pytest.approx(9.0)
    assert found["tap_fast_mv"] == pytest.approx(220, abs=0.5)
    assert found["tap_eco_mv"] == pytest.approx(110, abs=0.5)


def test_latest_start_in_either_order(tmp_path):
    found = run(tmp_path, taus={"slow": 0.2e-6, "fast": 1e-6, "zero": 0.5e-6})
    assert found["t_start_us"] == found["t_fast_us"] == pytest.approx(SETTLE, rel=0.02)
    found = run(tmp_path, taus={"slow": 0.2e-6, "fast": 0.5e-6, "zero": 1e-6})
    assert found["t_start_us"] == found["t_zero_us"] == pytest.approx(SETTLE, rel=0.02)


def test_late_start_is_printed_with_its_time(tmp_path):
    found = run(tmp_path, taus={"zero": 5e-6})
    assert found["t_start_us"] == found["t_zero_us"] == pytest.approx(5 * SETTLE, rel=0.02)


def test_settling_directions_are_not_swapped(tmp_path):
    found = run(tmp_path, eco_tau=300e-9, fast_tau=100e-9)
    assert found["t_toeco_ns"] > 2 * found["t_tofast_ns"]


@pytest.mark.parametrize("start", ["slow", "fast", "zero"])
def test_no_start_time_outside_the_working_state(tmp_path, start):
    for case in ({"startup": {start: 0.5}}, {"gate": {start: 0.05}}, {"gate": {start: 0.8}}):
        found = run(tmp_path, **case)
        assert "t_start_us" not in found
        assert f"t_{start}_us" not in found
        assert len([name for name in found if name.startswith("t_") and name.endswith("_us")]) == 2


def test_missing_start_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        run(tmp_path, drop=["v(vb_zero)"])
    with pytest.raises(measure.MeasureError):
        run(tmp_path, drop=["sub_fast"])


def test_supply_that_never_comes_up_fails(tmp_path):
    time = np.linspace(0, 118e-6, 2000)
    columns = {"time": time, "v(eco)": waves.pulse(time, 110e-6, 114e-6, 0, VDD), "i(vvddb_slow)": np.zeros_like(time)}
    for start in vbstart.STARTS:
        columns[f"v(vddb_{start})"] = np.full_like(time, VDD if start != "fast" else 0.9 * VDD)
        columns[f"v(vb_{start})"] = np.full_like(time, 0.67)
        columns[f"v(vtap_{start})"] = np.full_like(time, 0.98)
        columns[f"sub_{start}"] = np.zeros_like(time)
    waves.write(tmp_path / "v.txt", columns)
    with pytest.raises(measure.MeasureError):
        vbstart.figures(tmp_path / "v.txt", VDD)


def test_missing_edges_fail(tmp_path):
    time = np.linspace(0, 10e-6, 100)
    flat = np.zeros_like(time)
    waves.write(tmp_path / "v.txt", {"time": time, **{name: flat for name in vbstart.NAMES}})
    with pytest.raises(measure.MeasureError):
        vbstart.figures(tmp_path / "v.txt", VDD)

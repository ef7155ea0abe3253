import numpy as np
import pytest

import measure
import vbstart
import waves

VDD = 1.2


def run(tmp_path, start_tau=1e-6, eco_tau=100e-9, fast_tau=300e-9, startup=0.0, gate=0.31):
    """Supplies ramp to 100 us; VB settles with start_tau after 95 us of the ramp, then follows ECO at 110 and 114 us."""
    time = np.concatenate([np.linspace(0, 109e-6, 20000), np.linspace(109e-6 + 1e-9, 118e-6, 40000)])
    supply = waves.ramp(time, 0, 100e-6, 0, VDD)
    eco = waves.pulse(time, 110e-6, 114e-6, 0, VDD, edge=0.1e-9)
    tap = np.where(time < 110e-6, 0.98, np.where(time < 114e-6, 1.09, 0.98))
    vb = 0.98 - gate - 0.1 * np.exp(-np.clip(time - 95e-6, 0, None) / start_tau)
    vb = vb + 0.11 * (time >= 110e-6) * (1 - np.exp(-np.clip(time - 110e-6, 0, None) / eco_tau))
    vb = vb - 0.11 * (time >= 114e-6) * (1 - np.exp(-np.clip(time - 114e-6, 0, None) / fast_tau))
    waves.write(tmp_path / "v.txt", {"time": time, "v(vb)": vb, "v(vtap)": tap, "v(vddb)": supply, "v(eco)": eco,
                                     "v(xdut.xvb.sub)": np.full_like(time, startup), "i(vvddb)": np.full_like(time, -9e-6)})
    return vbstart.figures(tmp_path / "v.txt", VDD)


def test_known_settling_times(tmp_path):
    found = run(tmp_path)
    assert found["t_start_us"] == pytest.approx(np.log(0.1 / 2e-3), rel=0.02)
    assert found["t_toeco_ns"] == pytest.approx(100 * np.log(0.11 / 2e-3), rel=0.02)
    assert found["t_tofast_ns"] == pytest.approx(300 * np.log(0.11 / 2e-3), rel=0.02)
    assert found["ivddb_ua"] == pytest.approx(9.0)
    assert found["tap_fast_mv"] == pytest.approx(220, abs=0.5)
    assert found["tap_eco_mv"] == pytest.approx(110, abs=0.5)


def test_settling_directions_are_not_swapped(tmp_path):
    found = run(tmp_path, eco_tau=300e-9, fast_tau=100e-9)
    assert found["t_toeco_ns"] > 2 * found["t_tofast_ns"]


def test_no_start_time_outside_the_working_state(tmp_path):
    assert "t_start_us" not in run(tmp_path, startup=0.5)
    assert "t_start_us" not in run(tmp_path, gate=0.05)
    assert "t_start_us" not in run(tmp_path, gate=0.8)


def test_missing_edges_fail(tmp_path):
    time = np.linspace(0, 10e-6, 100)
    flat = np.zeros_like(time)
    waves.write(tmp_path / "v.txt", {"time": time, "v(vb)": flat, "v(vtap)": flat, "v(vddb)": flat, "v(eco)": flat,
                                     "v(xdut.xvb.sub)": flat, "i(vvddb)": flat})
    with pytest.raises(measure.MeasureError):
        vbstart.figures(tmp_path / "v.txt", VDD)

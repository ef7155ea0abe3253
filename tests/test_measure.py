import numpy as np
import pytest

import measure
import waves

VDD = 1.2


def test_crossing_rising_and_falling():
    time = np.linspace(0, 1e-9, 101)
    up = waves.ramp(time, 0.2e-9, 0.4e-9, 0, VDD)
    assert measure.crossing(time, up, 0.6, True, 0, 1e-9) == pytest.approx(0.4e-9, rel=1e-6)
    assert measure.crossing(time, up, 0.3, True, 0, 1e-9) == pytest.approx(0.3e-9, rel=1e-6)
    assert measure.crossing(time, up, 0.6, False, 0, 1e-9) is None
    down = VDD - up
    assert measure.crossing(time, down, 0.6, False, 0, 1e-9) == pytest.approx(0.4e-9, rel=1e-6)
    assert measure.crossing(time, down, 0.6, True, 0, 1e-9) is None


def test_crossing_keeps_to_its_window():
    time = np.linspace(0, 1e-9, 101)
    up = waves.ramp(time, 0.2e-9, 0.4e-9, 0, VDD)
    assert measure.crossing(time, up, 0.6, True, 0.5e-9, 1e-9) is None
    assert measure.crossing(time, up, 0.6, True, 0, 0.35e-9) is None


def test_edges_of_a_clock():
    time = np.linspace(0, 10e-9, 2001)
    clock = waves.pulse(time, 1e-9, 4e-9, 0, VDD) + waves.pulse(time, 6e-9, 9e-9, 0, VDD)
    assert measure.edges(time, clock, 0.6, True) == pytest.approx([1.025e-9, 6.025e-9], abs=1e-12)
    assert measure.edges(time, clock, 0.6, False) == pytest.approx([4.025e-9, 9.025e-9], abs=1e-12)


def test_decide_picks_the_output_that_rose():
    time = np.linspace(0, 5e-9, 501)
    rising = waves.ramp(time, 2e-9, 0.2e-9, 0, VDD)
    flat = np.zeros_like(time)
    assert measure.decide(time, rising, flat, 1e-9, 4e-9, VDD) == (1, pytest.approx(2.1e-9, rel=1e-6))
    assert measure.decide(time, flat, rising, 1e-9, 4e-9, VDD) == (0, pytest.approx(2.1e-9, rel=1e-6))


def test_decide_refuses_bad_reads():
    time = np.linspace(0, 5e-9, 501)
    rising = waves.ramp(time, 2e-9, 0.2e-9, 0, VDD)
    late = waves.ramp(time, 4.5e-9, 0.2e-9, 0, VDD)
    flat = np.zeros_like(time)
    glitch = waves.pulse(time, 2e-9, 2.3e-9, 0, 0.4)
    assert measure.decide(time, rising, rising, 1e-9, 4e-9, VDD) is None
    assert measure.decide(time, flat, flat, 1e-9, 4e-9, VDD) is None
    assert measure.decide(time, late, flat, 1e-9, 4e-9, VDD) is None
    assert measure.decide(time, rising, glitch, 1e-9, 4e-9, VDD) is None
    assert measure.decide(time, glitch, rising, 1e-9, 4e-9, VDD) is None


def test_energy_of_a_known_current():
    time = np.linspace(0, 4e-9, 401)
    current = -1e-3 * ((time >= 1e-9) & (time < 2e-9))
    assert measure.energy(time, current, 0, 4e-9, VDD) == pytest.approx(1.2e-12, rel=0.02)
    assert measure.energy(time, current, 0, 1.5e-9, VDD) == pytest.approx(0.6e-12, rel=0.03)
    assert measure.energy(time, -current, 0, 4e-9, VDD) == pytest.approx(-1.2e-12, rel=0.02)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, current, 0, 5e-9, VDD)


def test_average_is_over_time_not_over_samples():
    # 3 uA on 101 points to 10 ns, a ramp to 1 uA at 20 ns, then 10 points at 1 uA: 1.3 uA in time, 2.8 uA by samples
    time = np.concatenate([np.linspace(0, 10e-9, 101), np.linspace(20e-9, 110e-9, 10)])
    current = np.where(time <= 10e-9, 3e-6, 1e-6)
    exact = (3e-6 * 10e-9 + 2e-6 * 10e-9 + 1e-6 * 80e-9) / 100e-9
    assert measure.average(time, current, 0, 100e-9) == pytest.approx(exact, rel=1e-9)
    assert np.mean(current[time <= 100e-9]) > 2 * exact


def test_average_interpolates_the_window_ends_with_no_point_inside():
    time = np.array([0, 10e-9, 100e-9, 200e-9])
    value = np.array([0, 1.0, 1.0, 3.0])
    # ramp from 1 at 100 ns to 3 at 200 ns: 1.6 at 130 ns and 2.0 at 150 ns, no point between
    assert measure.average(time, value, 130e-9, 150e-9) == pytest.approx(1.8, rel=1e-9)
    assert measure.integral(time, value, 130e-9, 150e-9) == pytest.approx(1.8 * 20e-9, rel=1e-9)
    # a step between two points is a ramp: half of 10 ns ramp and 40 ns at 1
    assert measure.average(time, value, 5e-9, 55e-9) == pytest.approx((0.5 * 5e-9 * (0.5 + 1.0) + 45e-9) / 50e-9, rel=1e-9)
    assert measure.average(time, -value, 130e-9, 150e-9) == pytest.approx(-1.8, rel=1e-9)


def test_average_refuses_a_window_outside_the_run_or_empty():
    time = np.linspace(0, 100e-9, 11)
    value = np.ones_like(time)
    for start, stop in ((-1e-9, 50e-9), (50e-9, 101e-9), (50e-9, 50e-9), (60e-9, 50e-9)):
        with pytest.raises(measure.MeasureError):
            measure.average(time, value, start, stop)


def test_settle_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.7 + 0.1 * np.exp(-time / 1e-6)
    assert measure.settle(time, value, 0, 0.7, 2e-3) == pytest.approx(1e-6 * np.log(50), rel=1e-3)
    assert measure.settle(time, value, 0, 0.7, 0.2) == 0.0
    assert measure.settle(time, value, 0, 0.6, 2e-3) is None


def test_load_refuses_broken_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.txt", ["v(q)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "empty.txt", ["v(q)"])
    (tmp_path / "garbled.txt").write_text("time v(q)\n0 0.1\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "garbled.txt", ["v(q)"])
    (tmp_path / "text.txt").write_text("time v(q)\n0 0.1\n1e-9 high\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "text.txt", ["v(q)"])
    (tmp_path / "short.txt").write_text("time v(q)\n0 0.1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "short.txt", ["v(q)"])
    (tmp_path / "other.txt").write_text("time v(qb)\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "other.txt", ["v(q)"])


def test_emit_refuses_a_missing_value(capsys):
    measure.emit("t_fast_ns", 1.5)
    assert capsys.readouterr().out == "t_fast_ns = 1.5\n"
    with pytest.raises(measure.MeasureError):
        measure.emit("t_fast_ns", None)
    with pytest.raises(measure.MeasureError):
        measure.emit("t_fast_ns", float("nan"))


def test_load_with_a_frequency_scale(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency inoise_spectrum\n1e6 2e-12\n1e7 3e-12\n")
    wave = measure.load(path, ["inoise_spectrum"], "frequency")
    assert list(wave["frequency"]) == [1e6, 1e7]
    with pytest.raises(measure.MeasureError):
        measure.load(path, ["inoise_spectrum"])

import numpy as np
import pytest

import measure
import mcread
import offset
import read
import rw
import waves

VDD = 1.2
PERIOD, HIGH = 9e-9, 6e-9


def slice_wave(values, access, answers=None, current=None, swing=(0.1, 0.05), extra=(), xfer_at=0.5e-9):
    """Clock cycles from 2 ns on; each reads values[k] and answers answers[k] after access[k].

    In each cycle the wordline is up from 0.3 to 0.6 ns, XFER from xfer_at to 0.9 ns, SAE from 1.0 ns to
    CLK fall, and RST is low from 0.05 ns to 0.15 ns after CLK fall."""
    answers = values if answers is None else answers
    time = np.arange(0, 2e-9 + len(values) * PERIOD, 10e-12)
    clock, q, qb, expq, wl, xfer, sae = (np.zeros_like(time) for _ in range(7))
    rst = np.full_like(time, VDD)
    bl, blb = np.full_like(time, VDD), np.full_like(time, VDD)
    for index, (value, answer, delay) in enumerate(zip(values, answers, access)):
        rise = 2e-9 + index * PERIOD
        clock += waves.pulse(time, rise - 25e-12, rise + HIGH - 25e-12, 0, VDD)
        wl += waves.pulse(time, rise + 0.3e-9, rise + 0.6e-9, 0, VDD)
        xfer += waves.pulse(time, rise + xfer_at, rise + 0.9e-9, 0, VDD)
        sae += waves.pulse(time, rise + 1.0e-9, rise + HIGH, 0, VDD)
        rst -= waves.pulse(time, rise + 0.05e-9, rise + HIGH + 0.15e-9, 0, VDD)
        expq += waves.pulse(time, rise - 1e-9, rise + PERIOD - 1e-9, 0, VDD * value)
        if answer is not None:
            out = q if answer else qb
            out += waves.pulse(time, rise + delay - 25e-12, rise + HIGH, 0, VDD)
        cell, other = (blb, bl) if value else (bl, blb)
        cell -= waves.pulse(time, rise + 0.5e-9, rise + HIGH + 0.3e-9, 0, swing[0], edge=1e-9)
        other -= waves.pulse(time, rise + 0.5e-9, rise + HIGH + 0.3e-9, 0, swing[1], edge=1e-9)
    columns = {"time": time, "v(clk)": clock, "v(q)": q, "v(qb)": qb, "v(xs.bl0)": bl, "v(xs.blb0)": blb,
               "v(expq)": expq, "i(vdd)": np.zeros_like(time) if current is None else current(time),
               "v(xs.xfer)": xfer, "v(xs.sae)": sae, "v(xs.rst)": rst, "v(wl0)": wl, "v(wl1)": np.zeros_like(time),
               "v(xs.xcore.sn)": np.full_like(time, 0.30), "v(xs.xcore.snb)": np.full_like(time, 0.36),
               "v(xs.xcore.rdl)": np.full_like(time, 0.98), "v(xs.xcore.rdlb)": np.full_like(time, 1.05)}
    columns.update({name: function(time) for name, function in extra})
    return columns


def test_read_mode_takes_the_worst_access_in_either_order(tmp_path):
    for access, worst in (((1.2e-9, 1.7e-9, 1.4e-9, 1.3e-9), 1.7e-9), ((1.7e-9, 1.2e-9, 1.3e-9, 1.5e-9), 1.7e-9)):
        waves.write(tmp_path / "w.txt", slice_wave([1, 0, 1, 0], access))
        result = read.mode(tmp_path / "w.txt", VDD)
        assert result["t"] == pytest.approx(worst * 1e9, abs=0.02)


def test_read_mode_energy_is_a_whole_period_after_a_read(tmp_path):
    def current(time):
        # 1 mA for 1 ns in the second cycle, 2 mA in the third: 1.2 pJ and 2.4 pJ
        second = 2e-9 + PERIOD
        return -1e-3 * ((time > second + 1e-9) & (time < second + 2e-9)) - 2e-3 * ((time > second + PERIOD + 1e-9) & (time < second + PERIOD + 2e-9))
    waves.write(tmp_path / "w.txt", slice_wave([1, 0, 1, 0], [1.5e-9] * 4, current=current))
    assert read.mode(tmp_path / "w.txt", VDD)["e"] == pytest.approx(2.4, rel=0.02)


def test_read_mode_swing_is_the_lower_line_at_clock_fall(tmp_path):
    waves.write(tmp_path / "w.txt", slice_wave([1, 0, 1, 0], [1.5e-9] * 4, swing=(0.12, 0.07)))
    result = read.mode(tmp_path / "w.txt", VDD)
    assert result["swing"] == pytest.approx(120, abs=2)
    assert result["ref"] == pytest.approx(70, abs=2)


@pytest.mark.parametrize("line", ["v(xs.xcore.rdl)", "v(xs.xcore.rdlb)"])
def test_read_mode_kick_is_the_rise_of_either_read_line_after_sae(line, tmp_path):
    # 40 mV rise 1.5 ns after SAE on one line; a 90 mV dip before SAE must not count
    def bump(time):
        base = 1.0 - waves.pulse(time, 2.6e-9, 2.9e-9, 0, 0.09)
        for index in range(4):
            base = base + waves.pulse(time, 2e-9 + index * PERIOD + 2.5e-9, 2e-9 + index * PERIOD + 5e-9, 0, 0.04)
        return base
    waves.write(tmp_path / "w.txt", slice_wave([1, 0, 1, 0], [1.5e-9] * 4, extra=[(line, bump)]))
    assert read.mode(tmp_path / "w.txt", VDD)["kick"] == pytest.approx(40, abs=2)


def test_read_mode_reports_and_enforces_the_sequence(tmp_path):
    waves.write(tmp_path / "w.txt", slice_wave([1, 0, 1, 0], [1.5e-9] * 4))
    result = read.mode(tmp_path / "w.txt", VDD)
    assert result["xfer_wl"] == pytest.approx(200, abs=5)
    assert result["sae_xfer"] == pytest.approx(100, abs=5)
    assert result["rst_sae"] == pytest.approx(150, abs=5)
    assert result["sn_cm"] == pytest.approx(330, abs=1)
    waves.write(tmp_path / "early.txt", slice_wave([1, 0, 1, 0], [1.5e-9] * 4, xfer_at=0.2e-9))
    assert read.mode(tmp_path / "early.txt", VDD) is None
    waves.write(tmp_path / "before.txt", slice_wave([1, 0, 1, 0], [0.8e-9] * 4))
    assert read.mode(tmp_path / "before.txt", VDD) is None


def test_read_mode_fails_on_a_wrong_or_missing_read(tmp_path):
    waves.write(tmp_path / "wrong.txt", slice_wave([1, 0, 1, 0], [1.5e-9] * 4, answers=[1, 0, 0, 0]))
    assert read.mode(tmp_path / "wrong.txt", VDD) is None
    waves.write(tmp_path / "none.txt", slice_wave([1, 0, 1, 0], [1.5e-9] * 4, answers=[1, None, 1, 0]))
    assert read.mode(tmp_path / "none.txt", VDD) is None
    waves.write(tmp_path / "short.txt", slice_wave([1, 0, 1], [1.5e-9] * 3))
    with pytest.raises(measure.MeasureError):
        read.mode(tmp_path / "short.txt", VDD)


def test_rw_counts_the_checked_reads(tmp_path):
    values = [k % 2 for k in range(34)]
    check = lambda time: sum(waves.pulse(time, 2e-9 + k * PERIOD - 1e-9, 2e-9 + (k + 1) * PERIOD - 1e-9, 0, VDD) for k in range(2, 34))
    wave = slice_wave(values, [1e-9] * 34, extra=[("v(chk)", check)])
    waves.write(tmp_path / "rw.txt", wave)
    assert rw.count(tmp_path / "rw.txt", VDD) == 32
    answers = list(values)
    answers[5], answers[0] = 1 - answers[5], None
    waves.write(tmp_path / "rw.txt", slice_wave(values, [1e-9] * 34, answers=answers, extra=[("v(chk)", check)]))
    assert rw.count(tmp_path / "rw.txt", VDD) == 31
    waves.write(tmp_path / "rw.txt", slice_wave(values[:20], [1e-9] * 20, extra=[("v(chk)", check)]))
    with pytest.raises(measure.MeasureError):
        rw.count(tmp_path / "rw.txt", VDD)


def test_mcread_counts_and_splits(tmp_path):
    sae = lambda time: sum(waves.pulse(time, 2e-9 + k * PERIOD + 1e-9, 2e-9 + k * PERIOD + HIGH, 0, VDD) for k in range(2))
    sn = lambda time: np.full_like(time, 0.30)
    snb = lambda time: np.full_like(time, 0.36)
    extra = [("v(xs.sae)", sae), ("v(xs.xcore.sn)", sn), ("v(xs.xcore.snb)", snb)]
    waves.write(tmp_path / "m.txt", slice_wave([0, 1], [1e-9] * 2, extra=extra))
    good, split = mcread.mode(tmp_path / "m.txt", VDD)
    assert good == 2 and split == pytest.approx(0.06, abs=1e-6)
    waves.write(tmp_path / "m.txt", slice_wave([0, 1], [1e-9] * 2, answers=[1, 1], extra=extra))
    assert mcread.mode(tmp_path / "m.txt", VDD)[0] == 1


@pytest.mark.parametrize("threshold", [-2.3e-15, 0.0, 4.1e-15])
def test_bisect_finds_a_known_flip_from_either_side(threshold):
    falling = lambda x: int(x < threshold)
    rising = lambda x: int(x >= threshold)
    for decide in (falling, rising):
        found = offset.bisect(decide, -offset.RANGE, offset.RANGE, offset.STEPS)
        assert found == pytest.approx(threshold, abs=2 * offset.RANGE / 2 ** offset.STEPS)


def test_bisect_refuses_a_range_that_never_flips():
    with pytest.raises(measure.MeasureError):
        offset.bisect(lambda x: 1, -offset.RANGE, offset.RANGE, offset.STEPS)
    with pytest.raises(measure.MeasureError):
        offset.bisect(lambda x: int(x > 9e-15), -offset.RANGE, offset.RANGE, offset.STEPS)

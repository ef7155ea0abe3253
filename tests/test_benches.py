import re

import numpy as np
import pytest

import measure
import mcread
import offset
import read
import rw
import waves
from conftest import ROOT

VDD = 1.2
PERIOD, HIGH = 9e-9, 6e-9


def slice_wave(values, access, answers=None, extra=()):
    """Clock cycles for the rw and mcread benches, from 2 ns on; each reads values[k] and answers answers[k]
    after access[k]. SAE is up from 1.0 ns to CLK fall, and SN and SNB sit 60 mV apart."""
    answers = values if answers is None else answers
    time = np.arange(0, 2e-9 + len(values) * PERIOD, 10e-12)
    clock, q, qb, expq, sae = (np.zeros_like(time) for _ in range(5))
    for index, (value, answer, delay) in enumerate(zip(values, answers, access)):
        rise = 2e-9 + index * PERIOD
        clock += waves.pulse(time, rise - 25e-12, rise + HIGH - 25e-12, 0, VDD)
        sae += waves.pulse(time, rise + 1.0e-9, rise + HIGH, 0, VDD)
        expq += waves.pulse(time, rise - 1e-9, rise + PERIOD - 1e-9, 0, VDD * value)
        if answer is not None:
            out = q if answer else qb
            out += waves.pulse(time, rise + delay - 25e-12, rise + HIGH, 0, VDD)
    columns = {"time": time, "v(clk)": clock, "v(q)": q, "v(qb)": qb, "v(expq)": expq, "v(sae)": sae,
               "v(xcore.sn)": np.full_like(time, 0.30), "v(xcore.snb)": np.full_like(time, 0.36)}
    columns.update({name: function(time) for name, function in extra})
    return columns


READ_LOWS = [2e-9, 3e-9, 3e-9, 3e-9, 2e-9, 2e-9, 1e-6, 1e-6, 3e-9, 3e-9]
READ_HIGHS = [6e-9] * 6 + [1e-6, 1e-6, 3.2e-9, 6e-9]
CUT_HIGH = 3.2e-9


def read_rises(lows=READ_LOWS, highs=READ_HIGHS):
    rises = [lows[0]]
    for k in range(1, len(lows)):
        rises.append(rises[-1] + highs[k - 1] + lows[k])
    return rises


def read_wave(access=None, answers=None, gaps=None, swings=None, currents=None, lows=READ_LOWS, highs=READ_HIGHS,
              xfer_at=0.5e-9, restores=None, ramps=None, extra=()):
    """The read bench's ten cycles: cycle k reads k % 2 == 0 (1 on even cycles) and answers after access[k].

    In each cycle the wordline is up from 0.3 to 0.6 ns, XFER from xfer_at to 1.0 ns, SAE from 1.0 ns + gaps[k] to
    CLK fall, and RST is low from 0.05 ns to 0.15 ns after CLK fall. PCHB is high from 0.1 ns to restores[k] after
    CLK rise (default 25 ps after CLK fall), with its 50 % point 25 ps later. From 0.5 ns the cell's line falls by
    swings[k][0] and the other line by swings[k][1], over ramps[k] (default 1 ns), until PCHB falls; both are back
    at VDD 0.2 ns after. currents maps a supply's probe to a function of time (default zero). Time points are 10 ps
    apart near the clock's edges and 1 ns apart elsewhere."""
    count = len(lows)
    access = [1.5e-9] * count if access is None else access
    answers = [1 - k % 2 for k in range(count)] if answers is None else answers
    gaps = [0.1e-9] * count if gaps is None else gaps
    swings = [(0.1, 0.05)] * count if swings is None else swings
    restores = [high + 25e-12 for high in highs] if restores is None else restores
    ramps = [1e-9] * count if ramps is None else ramps
    rises = read_rises(lows, highs)
    dense = [np.arange(start - 1e-9, start + span + 1.2e-9, 10e-12) for rise, high in zip(rises, highs)
             for start, span in ((rise, min(high, 8e-9)), (rise + high, 0))]
    time = np.unique(np.round(np.concatenate([*dense, np.arange(0, rises[-1] + highs[-1] + 3e-9, 1e-9)]), 13))
    clock, q, qb, expq, wl, xfer, sae, pchb = (np.zeros_like(time) for _ in range(8))
    rst = np.full_like(time, VDD)
    bl, blb = np.full_like(time, VDD), np.full_like(time, VDD)
    for k, (rise, high) in enumerate(zip(rises, highs)):
        value = 1 - k % 2
        clock += waves.pulse(time, rise - 25e-12, rise + high - 25e-12, 0, VDD)
        wl += waves.pulse(time, rise + 0.3e-9, rise + 0.6e-9, 0, VDD)
        xfer += waves.pulse(time, rise + xfer_at, rise + 1.0e-9, 0, VDD)
        sae += waves.pulse(time, rise + 1.0e-9 + gaps[k], rise + high, 0, VDD)
        rst -= waves.pulse(time, rise + 0.05e-9, rise + high + 0.15e-9, 0, VDD)
        pchb += waves.pulse(time, rise + 0.1e-9, rise + restores[k], 0, VDD)
        expq += waves.pulse(time, rise - 0.1e-9, rise + high + 1e-9, 0, VDD * value)
        if answers[k] is not None:
            out = q if answers[k] else qb
            out += waves.pulse(time, rise + access[k] - 25e-12, rise + high, 0, VDD)
        cell, other = (blb, bl) if value else (bl, blb)
        held = 1 - waves.ramp(time, rise + restores[k], 0.2e-9, 0, 1)
        cell -= waves.ramp(time, rise + 0.5e-9, ramps[k], 0, swings[k][0]) * held
        other -= waves.ramp(time, rise + 0.5e-9, ramps[k], 0, swings[k][1]) * held
    columns = {"time": time, "v(clk)": clock, "v(q)": q, "v(qb)": qb, "v(bl0)": bl, "v(blb0)": blb, "v(pchb)": pchb,
               "v(expq)": expq, "v(xfer)": xfer, "v(sae)": sae, "v(rst)": rst, "v(wl0)": wl,
               "v(wl1)": np.zeros_like(time), "v(xcore.sn)": np.full_like(time, 0.30),
               "v(xcore.snb)": np.full_like(time, 0.36), "v(xcore.rdl)": np.full_like(time, 0.98),
               "v(xcore.rdlb)": np.full_like(time, 1.05)}
    for probe in read.SUPPLIES.values():
        columns[probe] = (currents or {}).get(probe, lambda t: np.zeros_like(t))(time)
    columns.update({name: function(time) for name, function in extra})
    return columns


def read_mode(path, wave, cut_high=CUT_HIGH):
    waves.write(path, wave)
    return read.mode(path, VDD, cut_high)


@pytest.mark.parametrize("slow", [0, 3, 5, 6, 8, 9])
def test_read_mode_takes_the_worst_access_of_all_reads_and_of_each_group(slow, tmp_path):
    access = [1.5e-9 - 0.05e-9 * (k % 3) for k in range(10)]
    access[slow] = 2.1e-9
    result = read_mode(tmp_path / "w.txt", read_wave(access=access))
    assert result["t"] == pytest.approx(2.1, abs=0.02)
    assert result["t_short"] == pytest.approx(2.1 if slow in read.SHORT else max(access[4], access[5]) * 1e9, abs=0.02)
    assert result["t_long"] == pytest.approx(2.1 if slow in read.LONG else max(access[6], access[7]) * 1e9, abs=0.02)


@pytest.mark.parametrize("short, long", [(4, 7), (5, 6)])
def test_read_mode_gap_is_the_smallest_and_each_group_has_its_own(short, long, tmp_path):
    gaps = [0.12e-9] * 10
    gaps[short], gaps[long], gaps[2] = 0.06e-9, 0.04e-9, 0.09e-9
    result = read_mode(tmp_path / "w.txt", read_wave(gaps=gaps))
    assert result["sae_xfer"] == pytest.approx(40, abs=3)
    assert result["sae_xfer_short"] == pytest.approx(60, abs=3)
    assert result["sae_xfer_long"] == pytest.approx(40, abs=3)


def test_read_mode_energy_is_a_whole_period_after_a_read_split_by_block(tmp_path):
    rises = read_rises()
    window = lambda time, start, amps: amps * ((time > start + 1e-9) & (time < start + 2e-9))
    # cycle 1: 1 mA on the columns and 0.5 mA on the chain for 1 ns; cycle 2: 2 mA on the core
    currents = {"i(vcol)": lambda t: -window(t, rises[1], 1e-3), "i(vchain)": lambda t: -window(t, rises[1], 0.5e-3),
                "i(vcore)": lambda t: -window(t, rises[2], 2e-3)}
    result = read_mode(tmp_path / "w.txt", read_wave(currents=currents))
    assert result["e"] == pytest.approx(2.4, rel=0.02)
    assert result["e_core"] == pytest.approx(2400, rel=0.02)
    assert result["e_columns"] == pytest.approx(0, abs=1)
    assert result["e_chain"] == pytest.approx(0, abs=1)
    currents["i(vchain)"] = lambda t: -window(t, rises[1], 1.5e-3)
    result = read_mode(tmp_path / "w.txt", read_wave(currents=currents))
    assert result["e"] == pytest.approx(3.0, rel=0.02)
    assert (result["e_columns"], result["e_chain"], result["e_core"]) == pytest.approx((1200, 1800, 0), rel=0.02, abs=1)


@pytest.mark.parametrize("low", [3, 7])
def test_read_mode_swing_is_the_lowest_point_before_the_restore_not_at_clock_fall(low, tmp_path):
    # the restore 2.5 ns after CLK rise puts both lines back at VDD long before CLK falls
    swings = [(0.12, 0.07)] * 10
    swings[low] = (0.21, 0.08)
    result = read_mode(tmp_path / "w.txt", read_wave(swings=swings, restores=[2.5e-9] * 10))
    assert result["swing"] == pytest.approx(210, abs=2)
    assert result["ref"] == pytest.approx(80, abs=2)
    assert result["swing_high"] == pytest.approx(210 if low in read.LONG else 120, abs=2)


def test_read_mode_swing_is_taken_in_clock_high_alone(tmp_path):
    # read 8's cell line falls by 0.2 V over 3.5 ns from 0.5 ns: 154 mV at CLK fall (3.2 ns), 177 mV when PCHB
    # falls 0.4 ns later in CLK low, which does not count
    swings = [(0.12, 0.07)] * 10
    swings[8] = (0.2, 0.05)
    ramps = [1e-9] * 8 + [3.5e-9, 1e-9]
    restores = [2.5e-9] * 8 + [3.6e-9, 2.5e-9]
    result = read_mode(tmp_path / "w.txt", read_wave(swings=swings, ramps=ramps, restores=restores))
    assert result["swing"] == pytest.approx(200 * 2.7 / 3.5, abs=1)


@pytest.mark.parametrize("first, second", [(3, 7), (7, 3)])
def test_read_mode_restore_gaps_are_the_smallest_of_all_reads(first, second, tmp_path):
    # the wordline is below 10 % 0.645 ns after CLK rise; PCHB's 50 % point is 25 ps after restores[k]
    restores = [2.5e-9] * 10
    restores[first], restores[second] = 1.9e-9, 2.0e-9
    access = [1.5e-9] * 10
    access[second] = 1.8e-9
    result = read_mode(tmp_path / "w.txt", read_wave(access=access, restores=restores))
    assert result["restore_wl"] == pytest.approx(1900 + 25 - 645, abs=3)
    assert result["restore_q"] == pytest.approx(2000 + 25 - 1800, abs=3)
    assert result["t_restore"] == pytest.approx(2.525, abs=0.003)


def test_read_mode_restore_before_the_wordline_or_the_decision_is_negative(tmp_path):
    restores = [2.5e-9] * 10
    restores[5] = 0.55e-9
    result = read_mode(tmp_path / "w.txt", read_wave(restores=restores))
    assert result["restore_wl"] == pytest.approx(575 - 645, abs=3)
    assert result["restore_q"] == pytest.approx(575 - 1500, abs=3)


def test_read_mode_restore_counts_from_the_wordline_at_10_percent(tmp_path):
    # a wordline that falls over 1 ns from 0.6 ns is at 50 % at 1.1 ns and at 10 % at 1.5 ns
    rises = read_rises()
    slow = lambda time: sum(waves.ramp(time, rise + 0.3e-9, 50e-12, 0, VDD) - waves.ramp(time, rise + 0.6e-9, 1e-9, 0, VDD)
                            for rise in rises)
    result = read_mode(tmp_path / "w.txt", read_wave(restores=[2.5e-9] * 10, extra=[("v(wl0)", slow)]))
    assert result["restore_wl"] == pytest.approx(2525 - 1500, abs=3)


def test_read_mode_fails_without_pchb_or_its_fall(tmp_path):
    wave = read_wave()
    del wave["v(pchb)"]
    with pytest.raises(measure.MeasureError, match="v\\(pchb\\)"):
        read_mode(tmp_path / "nopchb.txt", wave)
    rises = read_rises()
    stuck = read_wave()
    stuck["v(pchb)"] = np.maximum(stuck["v(pchb)"], VDD * ((stuck["time"] > rises[4]) & (stuck["time"] < rises[5] + 0.2e-9)))
    with pytest.raises(measure.MeasureError, match="PCHB"):
        read_mode(tmp_path / "stuck.txt", stuck)


@pytest.mark.parametrize("first, second", [(6, 7), (7, 6)])
def test_read_mode_leakage_is_the_charge_over_the_last_100_ns_of_each_long_phase(first, second, tmp_path):
    # 2 and 3 uA in the last 100 ns of the two 1 us CLK-high phases, 0.7 and 0.9 uA in those of the CLK-low phases;
    # 5 uA in the 100 ns before them and 10 mA on the clock's edge must not count
    rises = read_rises()
    falls = [rise + high for rise, high in zip(rises, READ_HIGHS)]
    def current(time):
        drawn = np.zeros_like(time)
        for k, high, low in ((first, 2e-6, 0.7e-6), (second, 3e-6, 0.9e-6)):
            for edge, amps in ((falls[k], high), (rises[k], low)):
                drawn += waves.pulse(time, edge - 100e-9, edge, 0, amps) + waves.pulse(time, edge - 200e-9, edge - 101e-9, 0, 5e-6)
                drawn += waves.pulse(time, edge - 25e-12, edge + 25e-12, 0, 10e-3)
        return -drawn
    result = read_mode(tmp_path / "w.txt", read_wave(currents={"i(vcore)": current}))
    assert result["leak_high"] == pytest.approx(3.0, rel=0.02)
    assert result["leak_low"] == pytest.approx(0.9, rel=0.02)


def test_read_mode_leakage_and_idle_hold_with_no_time_point_in_their_windows(tmp_path):
    # a steady 0.4 uA on the write driver and 0.25 uA on the chain; no point in any averaging window
    rises = read_rises()
    falls = [rise + high for rise, high in zip(rises, READ_HIGHS)]
    currents = {"i(vwd)": lambda t: np.full_like(t, -0.4e-6), "i(vchain)": lambda t: np.full_like(t, -0.25e-6)}
    windows = [(rise - 0.3e-9, rise - 0.05e-9) for rise in rises]
    windows += [(edge - 100.2e-9, edge - 0.05e-9) for k in read.LONG for edge in (rises[k], falls[k])]
    wave = waves.thin(read_wave(currents=currents), windows)
    for start, stop in windows:
        assert not np.any((wave["time"] > start + 0.02e-9) & (wave["time"] < stop - 0.02e-9))
    result = read_mode(tmp_path / "w.txt", wave)
    assert result["idle"] == pytest.approx(0.65, rel=1e-3)
    assert result["leak_high"] == pytest.approx(0.65, rel=1e-3)
    assert result["leak_low"] == pytest.approx(0.65, rel=1e-3)


@pytest.mark.parametrize("largest", [3, 9])
def test_read_mode_idle_is_the_largest_before_a_read_after_a_long_enough_low(largest, tmp_path):
    # 0.3 uA before each read, 0.8 uA before the largest and 2 uA before read 5, which follows a 2 ns CLK low
    rises = read_rises()
    def current(time):
        drawn = sum(waves.pulse(time, rise - 0.5e-9, rise, 0, 0.3e-6) for rise in rises)
        drawn += waves.pulse(time, rises[largest] - 0.5e-9, rises[largest], 0, 0.5e-6)
        return -drawn - waves.pulse(time, rises[5] - 0.5e-9, rises[5], 0, 1.7e-6)
    result = read_mode(tmp_path / "w.txt", read_wave(currents={"i(vcol)": current}))
    assert result["idle"] == pytest.approx(0.8, rel=0.01)


@pytest.mark.parametrize("line", ["v(xcore.rdl)", "v(xcore.rdlb)"])
def test_read_mode_kick_is_the_rise_of_either_read_line_just_after_sae(line, tmp_path):
    # 40 mV rise 1 ns after SAE on one line; a 90 mV dip before SAE and a slow 70 mV recovery late in a long
    # CLK high must not count
    rises = read_rises()
    def bump(time):
        base = 1.0 - waves.pulse(time, rises[0] + 0.6e-9, rises[0] + 0.9e-9, 0, 0.09)
        for k, rise in enumerate(rises):
            base = base + waves.pulse(time, rise + 2.0e-9, rise + READ_HIGHS[k], 0, 0.04)
        return base + waves.pulse(time, rises[6] + 10e-9, rises[6] + 49e-9, 0, 0.07, edge=5e-9)
    assert read_mode(tmp_path / "w.txt", read_wave(extra=[(line, bump)]))["kick"] == pytest.approx(40, abs=2)


def test_read_mode_kick_ends_at_the_restore(tmp_path):
    # SAE at 1.1 ns, PCHB's fall at 1.625 ns: 30 mV at 1.3 ns counts, the restore's 100 mV from 1.8 ns does not
    rises = read_rises()
    def line(time):
        base = np.full_like(time, 1.0)
        for rise in rises:
            base += waves.pulse(time, rise + 1.3e-9, rise + 1.5e-9, 0, 0.03)
            base += waves.pulse(time, rise + 1.8e-9, rise + 3.0e-9, 0, 0.1)
        return base
    result = read_mode(tmp_path / "w.txt", read_wave(restores=[1.6e-9] * 10, extra=[("v(xcore.rdl)", line)]))
    assert result["kick"] == pytest.approx(30, abs=2)


def test_read_mode_reports_and_enforces_the_sequence(tmp_path):
    result = read_mode(tmp_path / "w.txt", read_wave())
    assert result["xfer_wl"] == pytest.approx(200, abs=5)
    assert result["sae_xfer"] == pytest.approx(100, abs=5)
    assert result["rst_sae"] == pytest.approx(150, abs=5)
    assert result["sn_cm"] == pytest.approx(330, abs=1)
    assert result["t_restore"] == pytest.approx(6.05, abs=0.003)
    assert read_mode(tmp_path / "early.txt", read_wave(xfer_at=0.2e-9)) is None
    gaps = [0.1e-9] * 10
    gaps[7] = -0.05e-9
    assert read_mode(tmp_path / "order.txt", read_wave(gaps=gaps)) is None
    assert read_mode(tmp_path / "before.txt", read_wave(access=[0.8e-9] * 10)) is None


def test_read_mode_fails_on_a_wrong_or_missing_read(tmp_path):
    answers = [1 - k % 2 for k in range(10)]
    answers[6] = 0
    assert read_mode(tmp_path / "wrong.txt", read_wave(answers=answers)) is None
    answers[6] = None
    assert read_mode(tmp_path / "none.txt", read_wave(answers=answers)) is None
    answers = [1 - k % 2 for k in range(10)]
    answers[9] = 1
    assert read_mode(tmp_path / "same.txt", read_wave(answers=answers)) is None


def test_read_mode_refuses_a_run_of_the_wrong_shape(tmp_path):
    with pytest.raises(measure.MeasureError):
        read_mode(tmp_path / "short.txt", read_wave(lows=READ_LOWS[:9], highs=READ_HIGHS[:9]))
    lows = list(READ_LOWS)
    lows[6] = 3e-9
    with pytest.raises(measure.MeasureError, match="CLK low or high"):
        read_mode(tmp_path / "nolong.txt", read_wave(lows=lows))
    highs = list(READ_HIGHS)
    highs[7] = 6e-9
    with pytest.raises(measure.MeasureError, match="CLK low or high"):
        read_mode(tmp_path / "nohigh.txt", read_wave(highs=highs))
    highs = [6e-9] * 10
    with pytest.raises(measure.MeasureError, match="CLK low or high"):
        read_mode(tmp_path / "nocut.txt", read_wave(highs=highs))
    # the ECO mode's read 8 in a FAST run, and the other way round
    highs = READ_HIGHS[:8] + [4.35e-9, 6e-9]
    with pytest.raises(measure.MeasureError, match="CLK low or high"):
        read_mode(tmp_path / "eco.txt", read_wave(highs=highs))
    assert read_mode(tmp_path / "eco.txt", read_wave(highs=highs), cut_high=4.35e-9) is not None
    with pytest.raises(measure.MeasureError, match="CLK low or high"):
        read_mode(tmp_path / "fast.txt", read_wave(), cut_high=4.35e-9)
    wave = read_wave()
    del wave["i(vchain)"]
    with pytest.raises(measure.MeasureError, match="i\\(vchain\\)"):
        read_mode(tmp_path / "nochain.txt", wave)


def test_read_cut_high_is_the_decks_for_each_mode():
    deck = (ROOT / "benches" / "read.sp").read_text()
    assert re.search(r"(?m)^\.param short_high=3\.2n$", deck) and re.search(r"(?m)^alterparam short_high=4\.35n$", deck)
    assert read.CUT_HIGH == {"fast": pytest.approx(3.2e-9), "eco": pytest.approx(4.35e-9)}


def test_read_deck_runs_both_modes_with_one_tran_line():
    # the model bench cuts the deck by replacing the stop time of these two lines
    runs = [line.split() for line in (ROOT / "benches" / "read.sp").read_text().splitlines() if line.startswith("tran ")]
    assert len(runs) == 2 and runs[0] == runs[1] and len(runs[0]) == 3


def test_read_names_every_figure_by_mode():
    names = [figure.format("eco") for figure in read.FIGURES.values()]
    assert {"t_eco_ns", "t_eco_short_ns", "t_eco_long_ns", "sae_xfer_eco_ps", "sae_xfer_eco_short_ps",
            "sae_xfer_eco_long_ps", "swing_eco_mv", "swing_eco_high_mv", "e_eco_pj", "e_eco_chain_fj",
            "e_eco_columns_fj", "e_eco_core_fj", "e_eco_wdrv_fj", "restore_wl_eco_ps", "restore_q_eco_ps",
            "t_eco_restore_ns", "leak_eco_high_ua", "leak_eco_low_ua", "idle_eco_ua"} <= set(names)
    assert len(set(names)) == len(names)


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


@pytest.mark.parametrize("access", [(1.2e-9, 1.5e-9), (1.5e-9, 1.2e-9)])
def test_mcread_counts_splits_and_takes_the_longer_access(access, tmp_path):
    waves.write(tmp_path / "m.txt", slice_wave([0, 1], access))
    good, split, longest = mcread.mode(tmp_path / "m.txt", VDD)
    assert good == 2 and split == pytest.approx(0.06, abs=1e-6)
    assert longest == pytest.approx(1.5e-9, abs=20e-12)


@pytest.mark.parametrize("answers", [(1, 1), (0, None)])
def test_mcread_wrong_or_missing_read_has_no_access(answers, tmp_path):
    waves.write(tmp_path / "m.txt", slice_wave([0, 1], [1e-9] * 2, answers=answers))
    good, _, longest = mcread.mode(tmp_path / "m.txt", VDD)
    assert good == 1 and longest is None


def test_mcread_prints_each_mode_and_leaves_a_failed_modes_access_out(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    waves.write(tmp_path / "mc_fast.txt", slice_wave([0, 1], [1.6e-9, 1.4e-9]))
    waves.write(tmp_path / "mc_eco.txt", slice_wave([0, 1], [2.1e-9, 2.3e-9]))
    mcread.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["reads_ok"] == "4"
    assert float(printed["t_fast_ns"]) == pytest.approx(1.6, abs=0.02)
    assert float(printed["t_eco_ns"]) == pytest.approx(2.3, abs=0.02)
    waves.write(tmp_path / "mc_eco.txt", slice_wave([0, 1], [2.1e-9, 2.3e-9], answers=[0, 0]))
    mcread.main()
    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert printed["reads_ok"] == "3" and "t_fast_ns" in printed
    assert "t_eco_ns" not in printed and "ECO read failed" in output


def test_mcread_refuses_a_garbled_run(tmp_path):
    wave = slice_wave([0, 1], [1e-9] * 2)
    del wave["v(sae)"]
    waves.write(tmp_path / "nosae.txt", wave)
    with pytest.raises(measure.MeasureError, match="v\\(sae\\)"):
        mcread.mode(tmp_path / "nosae.txt", VDD)
    waves.write(tmp_path / "one.txt", slice_wave([0], [1e-9]))
    with pytest.raises(measure.MeasureError, match="1 clock cycles"):
        mcread.mode(tmp_path / "one.txt", VDD)
    wave = slice_wave([0, 1], [1e-9] * 2)
    wave["v(sae)"] = np.zeros_like(wave["time"])
    waves.write(tmp_path / "flat.txt", wave)
    with pytest.raises(measure.MeasureError, match="SAE never rose"):
        mcread.mode(tmp_path / "flat.txt", VDD)


@pytest.mark.parametrize("threshold", [-2.3e-15, 0.0, 4.1e-15])
def test_bisect_brackets_a_known_flip_from_either_side(threshold):
    falling = lambda x: int(x < threshold)
    rising = lambda x: int(x >= threshold)
    for decide in (falling, rising):
        low, high = offset.bisect(decide, -offset.RANGE, offset.RANGE, offset.STEPS)
        assert low < threshold <= high
        assert high - low == pytest.approx(2 * offset.RANGE / 2 ** offset.STEPS)
        assert decide(low) != decide(high)


def test_bisect_tries_the_ends_then_the_middle():
    tried = []
    offset.bisect(lambda x: tried.append(x) or int(x > 1e-15), -offset.RANGE, offset.RANGE, 2)
    assert tried == [-offset.RANGE, offset.RANGE, 0.0, offset.RANGE / 2]


def test_bisect_refuses_a_range_that_never_flips():
    with pytest.raises(measure.MeasureError):
        offset.bisect(lambda x: 1, -offset.RANGE, offset.RANGE, offset.STEPS)
    with pytest.raises(measure.MeasureError):
        offset.bisect(lambda x: int(x > 9e-15), -offset.RANGE, offset.RANGE, offset.STEPS)


def charge_edges(pchb_at=1.55e-9, xfer_at=1.80e-9, edge=100e-12):
    """CLK up at 1 ns, PCHB and XFER rising from pchb_at and xfer_at over edge."""
    time = np.arange(0, 3e-9, 5e-12)
    return (time, waves.ramp(time, 0.975e-9, 50e-12, 0, VDD), waves.ramp(time, pchb_at, edge, 0, VDD),
            waves.ramp(time, xfer_at, edge, 0, VDD))


def test_charge_window_from_the_precharge_release_to_the_transfer():
    # PCHB at 3/4 VDD 75 ps into its edge; XFER at 1/4 VDD 25 ps into its own
    start, end = offset.charge_window(*charge_edges(), VDD)
    assert start == pytest.approx(1.625e-9, abs=2e-12)
    assert end == pytest.approx(1.825e-9, abs=2e-12)


def test_charge_window_refuses_swapped_missing_or_short_edges():
    with pytest.raises(measure.MeasureError, match="from the precharge's release to the transfer"):
        offset.charge_window(*charge_edges(pchb_at=1.80e-9, xfer_at=1.55e-9), VDD)
    with pytest.raises(measure.MeasureError, match="from the precharge's release to the transfer"):
        offset.charge_window(*charge_edges(xfer_at=1.60e-9), VDD)
    time, clock, pchb, xfer = charge_edges()
    with pytest.raises(measure.MeasureError, match="no PCHB rise"):
        offset.charge_window(time, clock, np.zeros_like(time), xfer, VDD)
    with pytest.raises(measure.MeasureError, match="no XFER rise"):
        offset.charge_window(time, clock, pchb, np.full_like(time, 0.1), VDD)
    with pytest.raises(measure.MeasureError, match="CLK never rose"):
        offset.charge_window(time, np.zeros_like(time), pchb, xfer, VDD)


@pytest.mark.parametrize("charge", [0.0, 2e-15, 6e-15])
def test_charge_pulse_takes_the_charge_inside_its_window(charge):
    vector = offset.pulse(charge, (1.6e-9, 1.75e-9))
    numbers = [float(word) for word in vector.strip("[] ").split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0) and times[1] == pytest.approx(1.6e-9) and times[-1] == pytest.approx(1.75e-9)
    assert np.trapezoid(values, times) == pytest.approx(charge, abs=1e-21)

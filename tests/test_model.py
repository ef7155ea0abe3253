import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

import measure
import model
import netlist
import waves

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import readpath  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2

# 20 uA for 200 ps on 100 fF: 40 mV on the line, 80 mV on SN with a gain of 2
FAST = readpath.Mode(t_sae=1e-9, t_read=200e-12, gain=2.0, split_offset=0.0, swing=0.2, t_latch0=100e-12, tau=50e-12)
CORNER = readpath.Corner(vdd=VDD, i_cell=20e-6, sigma_cell=0.0, c_bl=100e-15, sigma_offset=5e-3, sigma_noise=0.0,
                         fast=FAST, eco=replace(FAST, swing=0.03))


def test_access_by_hand():
    assert readpath.bitline_signal(CORNER, FAST) == pytest.approx(0.040, rel=1e-9)
    assert readpath.sense_split(CORNER, FAST) == pytest.approx(0.080, rel=1e-9)
    # 1 ns + 100 ps + 50 ps ln(0.6 / 0.08) = 1.20075 ns
    assert readpath.access(CORNER, FAST) == pytest.approx(1.20075e-9, rel=0.01)


def test_eco_stops_at_its_swing():
    # the line's 40 mV is cut off at the 30 mV swing: 60 mV on SN
    assert readpath.sense_split(CORNER, CORNER.eco) == pytest.approx(0.060, rel=1e-9)


def test_doubled_capacitance_halves_the_signal_and_adds_tau_ln2():
    doubled = replace(CORNER, c_bl=2 * CORNER.c_bl)
    assert readpath.bitline_signal(doubled, FAST) == pytest.approx(readpath.bitline_signal(CORNER, FAST) / 2)
    assert readpath.access(doubled, FAST) - readpath.access(CORNER, FAST) == pytest.approx(50e-12 * math.log(2), rel=1e-6)


def test_doubled_current_and_tau_move_access_the_right_way():
    stronger = replace(CORNER, i_cell=2 * CORNER.i_cell)
    assert readpath.access(CORNER, FAST) - readpath.access(stronger, FAST) == pytest.approx(50e-12 * math.log(2), rel=1e-6)
    slower = replace(FAST, tau=2 * FAST.tau)
    assert readpath.access(CORNER, slower) - readpath.access(CORNER, FAST) == pytest.approx(50e-12 * math.log(0.6 / 0.08), rel=1e-6)


def test_offset_of_the_core_costs_the_worse_polarity():
    offset = replace(FAST, split_offset=-0.02)
    assert readpath.sense_split(CORNER, offset) == pytest.approx(0.060)
    assert readpath.sense_split(CORNER, replace(FAST, split_offset=0.02)) == pytest.approx(0.060)


def test_pfail_by_hand_and_doubled_offset():
    # 40 mV against 5 mV: eight sigma
    assert readpath.margin(CORNER, FAST) == pytest.approx(8.0)
    assert readpath.pfail(CORNER, FAST) == pytest.approx(norm.sf(8.0), rel=1e-6)
    wider = replace(CORNER, sigma_offset=10e-3)
    assert readpath.pfail(wider, FAST) == pytest.approx(norm.sf(4.0), rel=1e-6)
    assert readpath.pfail(wider, FAST) > 1e10 * readpath.pfail(CORNER, FAST)


def test_spreads_add_in_quadrature():
    spread = replace(CORNER, sigma_offset=3e-3, sigma_noise=4e-3)
    assert readpath.margin(spread, FAST) == pytest.approx(8.0)
    cell = replace(CORNER, sigma_offset=0.0, sigma_cell=0.125)
    assert readpath.margin(cell, FAST) == pytest.approx(8.0)


@pytest.mark.parametrize("field, value", [("i_cell", float("nan")), ("c_bl", "95f"), ("c_bl", -1e-15),
                                          ("vdd", 0.0), ("sigma_offset", None)])
def test_missing_or_garbled_figure_fails(field, value):
    with pytest.raises(readpath.ModelError):
        replace(CORNER, **{field: value})


def test_garbled_mode_figure_fails():
    with pytest.raises(readpath.ModelError):
        replace(CORNER, fast=replace(FAST, tau=float("inf")))
    with pytest.raises(readpath.ModelError):
        readpath.latch_delay(CORNER, FAST, 0.0)


def test_pelgrom_and_latch_offset_by_hand():
    # 3.9 mV um on 2 um x 0.13 um
    assert readpath.pelgrom(3.9e-9, 2e-6 * 0.13e-6) == pytest.approx(7.648e-3, rel=1e-3)
    # one pair of equal devices: the difference of two thresholds
    assert readpath.latch_offset([(1e-4, 5e-3)]) == pytest.approx(math.sqrt(2) * 5e-3)
    # nmos and pmos of equal gm: each weighs half
    assert readpath.latch_offset([(1e-4, 4e-3), (1e-4, 3e-3)]) == pytest.approx(math.sqrt(2) * 2.5e-3)
    # the stronger device counts more, whichever is listed first
    assert readpath.latch_offset([(3e-4, 4e-3), (1e-4, 3e-3)]) == pytest.approx(readpath.latch_offset([(1e-4, 3e-3), (3e-4, 4e-3)]))
    assert readpath.latch_offset([(3e-4, 4e-3), (1e-4, 3e-3)]) > readpath.latch_offset([(1e-4, 4e-3), (3e-4, 3e-3)])


def test_offset_sigma_by_hand():
    # transfer 2 mV on each side, latch 4 mV on SN through a gain of 2, no Cs term: sqrt(8 + 4) mV
    assert readpath.offset_sigma(2e-3, 4e-3, 0.3, 0.0, 2.0) == pytest.approx(math.sqrt(12) * 1e-3)
    assert readpath.offset_sigma(0.0, 0.0, 0.3, 0.01, 1.0) == pytest.approx(math.sqrt(2) * 3e-3)


def test_noise_sigma_by_hand():
    # 1e-23 A^2/Hz for 50 ps on 50 fF: 0.447 mV on SN, half of it on the line with a gain of 2
    assert readpath.noise_sigma(1e-23, 50e-12, 50e-15, 2.0) == pytest.approx(0.2236e-3, rel=1e-3)


def test_read_window_of_a_trapezoid():
    # the cell's current is linear in WL above 0.4 V; WL rises in 100 ps, stays 200 ps, falls in 100 ps
    time = np.arange(0, 1e-9, 1e-12)
    wordline = waves.ramp(time, 0.1e-9, 0.1e-9, 0, VDD) - waves.ramp(time, 0.4e-9, 0.1e-9, 0, VDD)
    curve = (np.array([0.0, 0.4, VDD]), np.array([0.0, 0.0, 80e-6]))
    # each edge gives 100 ps x (1 - 0.4/1.2) / 2 at full current
    expected = 200e-12 + 2 * 100e-12 * (2 / 3) / 2
    assert readpath.read_window(time, wordline, *curve, 80e-6, 0, 1e-9) == pytest.approx(expected, rel=0.01)
    # XFER falling in the middle of the top stops the cell there
    assert readpath.read_window(time, wordline, *curve, 80e-6, 0, 0.3e-9) == pytest.approx(100e-12 + 100e-12 / 3, rel=0.01)


def test_latch_fit_known_answer_both_orders():
    splits = [0.02, 0.05, 0.1, 0.2]
    points = [(split, 100e-12 + 50e-12 * math.log(0.6 / split)) for split in splits]
    for order in (points, points[::-1]):
        t_latch0, tau = model.fit_latch(order, VDD)
        assert t_latch0 == pytest.approx(100e-12, rel=1e-6)
        assert tau == pytest.approx(50e-12, rel=1e-6)
    negative = [(-split, delay) for split, delay in points]
    assert model.fit_latch(negative, VDD)[1] == pytest.approx(50e-12, rel=1e-6)


def test_latch_fit_refuses_too_few_or_inverted_points():
    with pytest.raises(measure.MeasureError):
        model.fit_latch([(0.02, 200e-12), (0.2, 100e-12)], VDD)
    with pytest.raises(measure.MeasureError):
        model.fit_latch([(0.02, 100e-12), (0.05, 150e-12), (0.2, 200e-12)], VDD)


def test_transfer_gain_known_answer_and_cut_off():
    points = [(line, 0.7 * line + 0.003) for line in (-0.1, -0.05, 0.05, 0.1)] + [(0.3, 0.1), (-0.3, -0.1)]
    for order in (points, points[::-1]):
        gain, split_offset = model.transfer_gain(order, 0.2)
        assert gain == pytest.approx(0.7)
        assert split_offset == pytest.approx(0.003)
    with pytest.raises(measure.MeasureError):
        model.transfer_gain([(0.3, 0.1), (0.05, 0.03)], 0.2)
    with pytest.raises(measure.MeasureError):
        model.transfer_gain([(0.05, -0.03), (-0.05, 0.03)], 0.2)


def test_capacitance_by_charge_with_leakage():
    # 95 fF stepped down by 0.1 V in 0.5 ns, with 2 uA of leakage before and 1.8 uA after
    time = np.arange(0, 4e-9, 5e-12)
    step = (time > 1e-9) & (time < 1.5e-9)
    current = np.where(time < 1.25e-9, 2e-6, 1.8e-6) + np.where(step, 95e-15 * 0.1 / 0.5e-9, 0.0)
    assert model.charge_capacitance(time, current, 1e-9, 1.5e-9, 0.1) == pytest.approx(95e-15, rel=0.01)
    # twice the charge is twice the capacitance, not the same
    assert model.charge_capacitance(time, 2 * current, 1e-9, 1.5e-9, 0.1) == pytest.approx(190e-15, rel=0.01)
    with pytest.raises(measure.MeasureError):
        model.charge_capacitance(time[time < 2e-9], current[time < 2e-9], 1e-9, 1.5e-9, 0.1)
    with pytest.raises(measure.MeasureError):
        model.charge_capacitance(time, -current, 1e-9, 1.5e-9, 0.1)


def test_printed_values():
    output = "v(xcore.sn) = 5.74e-01\nside = 7.2e-14\nbroken = nan\n"
    assert model.printed(output, "v(xcore.sn)") == pytest.approx(0.574)
    assert model.printed(output, "side") == pytest.approx(7.2e-14)
    with pytest.raises(measure.MeasureError):
        model.printed(output, "missing")
    with pytest.raises(measure.MeasureError):
        model.printed(output, "broken")


def test_kit_mismatch_coefficients(tmp_path):
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(
        ".subckt cap_cmim PLUS MINUS\n.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n")
    found = model.mismatch(header)
    assert found["nmos", "delvto"] == pytest.approx(3.9e-9)
    assert found["pmos", "delvto"] == pytest.approx(2.2e-9)
    assert found["cmim", "area"] == pytest.approx(1e-8)
    (tmp_path / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(measure.MeasureError):
        model.mismatch(header)
    header.write_text("* no library\n")
    with pytest.raises(measure.MeasureError):
        model.mismatch(header)


def test_sense_core_devices_from_a_hierarchical_netlist():
    text = (CASES / "sense_devices.spice").read_text()
    devices = netlist.flatten(text, "core", model.KIT_DEVICES, "xcore.")
    groups = model.latch_devices(devices)
    assert [d.name for d in groups["latch", "sn", "nmos"]] == ["xcore.xlat.xm6"]
    assert [d.name for d in groups["latch", "snb", "pmos"]] == ["xcore.xlat.xm5"]
    # the generator's replica has its gate on VB but is no part of the transfer pair
    assert [d.name for d in groups["transfer", "sn", "pmos"]] == ["xcore.xpre.xm1"]
    assert netlist.area(groups["cs", "snb", "cmim"][0]) == pytest.approx(4.4e-6 * 4.4e-6)
    assert model.spice_name(groups["latch", "sn", "nmos"][0]) == "@n.xcore.xlat.xm6.nsg13_lv_nmos"


def test_sense_core_without_a_latch_fails():
    text = (CASES / "sense_devices.spice").read_text().replace("XM6 SN SNB TAIL", "XM6 SN SAE TAIL")
    with pytest.raises(measure.MeasureError):
        model.latch_devices(netlist.flatten(text, "core", model.KIT_DEVICES, "xcore."))
    with pytest.raises(measure.MeasureError):
        netlist.flatten(text.replace(".subckt latch", ".subckt latch2"), "core", model.KIT_DEVICES, "xcore.")


def test_bitcell_devices():
    text = (CASES / "sense_devices.spice").read_text()
    pass_gate, pull_down, q, qb = model.cell_devices(netlist.flatten(text, "bitcell", model.KIT_DEVICES, "xcell."))
    assert (pass_gate.name, pull_down.name, q, qb) == ("xcell.xm1", "xcell.xm5", "q", "qb")
    assert netlist.area(pull_down) == pytest.approx(0.45e-6 * 0.13e-6)


def test_numbers_with_units():
    assert netlist.number("0.13u") == pytest.approx(0.13e-6)
    assert netlist.number("95f") == pytest.approx(95e-15)
    assert netlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(measure.MeasureError):
        netlist.number("wide")


def sense_wave(sae_at=2.3e-9, q_at=2.8e-9, split=0.05):
    """One sense run: CLK up at 1 ns, WL 1.5-1.8 ns, XFER 1.7-2.2 ns, SAE at sae_at, Q at q_at (edges 50 ps)."""
    time = np.arange(0, 9e-9, 5e-12)
    return {
        "time": time,
        "v(clk)": waves.pulse(time, 0.975e-9, 8.975e-9, 0, VDD),
        "v(wlx)": waves.pulse(time, 1.475e-9, 1.775e-9, 0, VDD),
        "v(xfer)": waves.pulse(time, 1.675e-9, 2.175e-9, 0, VDD),
        "v(sae)": waves.pulse(time, sae_at - 25e-12, 8.975e-9, 0, VDD),
        "v(q)": waves.pulse(time, q_at - 25e-12, 8.975e-9, 0, VDD),
        "v(qb)": np.zeros_like(time),
        "v(xcore.sn)": np.full_like(time, 0.3 + split / 2),
        "v(xcore.snb)": np.full_like(time, 0.3 - split / 2),
        "v(vtap)": np.full_like(time, 0.98),
    }


def test_sense_run_timing_known_answer():
    found = model.timing(sense_wave(), VDD)
    assert found["wl_on"] == pytest.approx(0.5e-9, abs=5e-12)
    assert found["wl_off"] == pytest.approx(0.8e-9, abs=5e-12)
    assert found["xfer_on"] == pytest.approx(0.7e-9, abs=5e-12)
    assert found["xfer_off"] == pytest.approx(1.2e-9, abs=5e-12)
    assert found["sae"] == pytest.approx(1.3e-9, abs=5e-12)
    assert found["split"] == pytest.approx(0.05)
    assert found["common"] == pytest.approx(0.3)
    value, rise = found["decision"]
    assert value == 1 and rise - found["clock"] - found["sae"] == pytest.approx(0.5e-9, abs=5e-12)
    # the other output rising instead reads 0, and a later SAE moves only SAE
    swapped = sense_wave()
    swapped["v(q)"], swapped["v(qb)"] = swapped["v(qb)"], swapped["v(q)"]
    assert model.timing(swapped, VDD)["decision"][0] == 0
    assert model.timing(sense_wave(sae_at=2.5e-9), VDD)["sae"] == pytest.approx(1.5e-9, abs=5e-12)


def test_sense_run_without_sae_fails():
    wave = sense_wave()
    wave["v(sae)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        model.timing(wave, VDD)


def test_a_stale_copy_of_a_leaf_fails():
    text = (CASES / "sense_devices.spice").read_text()
    cell = text[text.index(".subckt bitcell"):]
    assert netlist.flatten(text + cell, "bitcell", model.KIT_DEVICES, "xcell.")
    with pytest.raises(measure.MeasureError, match="two different .subckt bitcell"):
        netlist.flatten(text + cell.replace("l=0.13u", "l=1.3u", 1), "bitcell", model.KIT_DEVICES, "xcell.")


def test_first_reads_take_the_longest_and_refuse_a_failed_one(tmp_path):
    from test_benches import read_wave
    access = [1.5e-9, 1.7e-9, 1.6e-9, 1.55e-9] + [1.5e-9] * 6
    wave = read_wave(access=access)
    cut = wave["time"] <= 36.5e-9
    waves.write(tmp_path / "read_fast.txt", {name: np.asarray(column)[cut] for name, column in wave.items()})
    assert model.first_reads(tmp_path / "read_fast.txt", VDD) == pytest.approx(1.7e-9, abs=20e-12)
    answers = [1 - k % 2 for k in range(10)]
    answers[2] = None
    wave = read_wave(access=access, answers=answers)
    waves.write(tmp_path / "read_eco.txt", {name: np.asarray(column)[cut] for name, column in wave.items()})
    assert model.first_reads(tmp_path / "read_eco.txt", VDD) is None
    waves.write(tmp_path / "short.txt", {name: np.asarray(column)[wave["time"] <= 20e-9] for name, column in wave.items()})
    with pytest.raises(measure.MeasureError, match="reads, not 4"):
        model.first_reads(tmp_path / "short.txt", VDD)

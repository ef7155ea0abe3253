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
from conftest import ROOT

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
    nodes = model.latch_nodes(devices)
    assert nodes == ("xcore.xlat.ln", "xcore.xlat.lnb")
    groups = model.latch_devices(devices, nodes)
    # the pairs sit on the latch's own nodes; the switches to SN and the output nand are no part of them
    assert [d.name for d in groups["latch", "ln", "nmos"]] == ["xcore.xlat.xm6"]
    assert [d.name for d in groups["latch", "lnb", "pmos"]] == ["xcore.xlat.xm5"]
    # the generator's replica has its gate on VB but is no part of the transfer pair
    assert [d.name for d in groups["transfer", "sn", "pmos"]] == ["xcore.xpre.xm1"]
    assert netlist.area(groups["cs", "snb", "cmim"][0]) == pytest.approx(4.4e-6 * 4.4e-6)
    assert model.spice_name(groups["latch", "ln", "nmos"][0]) == "@n.xcore.xlat.xm6.nsg13_lv_nmos"


def test_sense_core_devices_from_an_extracted_netlist():
    text = (CASES / "sense_devices.spice").read_text()
    devices = netlist.flatten(text, "core_extracted", model.KIT_DEVICES, "xcore.")
    nodes = model.latch_nodes(devices)
    assert nodes == ("xcore.xlat_ln", "xcore.xlat_lnb")
    groups = model.latch_devices(devices, nodes)
    assert [d.name for d in groups["latch", "ln", "pmos"]] == ["xcore.xm3"]
    assert [d.name for d in groups["latch", "lnb", "nmos"]] == ["xcore.xm6"]
    assert [d.name for d in groups["transfer", "snb", "pmos"]] == ["xcore.xm2"]
    assert [d.name for d in groups["cs", "sn", "cmim"]] == ["xcore.xc1"]


def test_latch_nodes_missing_or_in_both_forms_fail():
    text = (CASES / "sense_devices.spice").read_text()
    renamed = text.replace("LNB", "LOUT")
    with pytest.raises(measure.MeasureError, match="0 nets for the latch's node LNB"):
        model.latch_nodes(netlist.flatten(renamed, "core", model.KIT_DEVICES, "xcore."))
    both = netlist.flatten(text, "core", model.KIT_DEVICES, "xcore.") + \
        netlist.flatten(text, "core_extracted", model.KIT_DEVICES, "xcore.")
    with pytest.raises(measure.MeasureError, match="2 nets for the latch's node LN: xcore.xlat.ln, xcore.xlat_ln"):
        model.latch_nodes(both)


def test_sense_core_without_a_latch_fails():
    text = (CASES / "sense_devices.spice").read_text().replace("XM6 LN LNB TAIL", "XM6 LN SAE TAIL")
    devices = netlist.flatten(text, "core", model.KIT_DEVICES, "xcore.")
    with pytest.raises(measure.MeasureError, match="latch ln nmos"):
        model.latch_devices(devices, model.latch_nodes(devices))
    # a latch still on SN and SNB is not found on LN and LNB
    text = (CASES / "sense_devices.spice").read_text()
    devices = netlist.flatten(text, "core", model.KIT_DEVICES, "xcore.")
    with pytest.raises(measure.MeasureError, match="latch ln nmos, latch ln pmos, latch lnb nmos, latch lnb pmos"):
        model.latch_devices(devices, ("xcore.sn", "xcore.snb"))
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


def first_reads_wave(access, answers=None, rises=(2e-9, 11e-9, 20e-9), high=6e-9, stop=26.5e-9):
    """The read bench's first reads as model.transistors cuts them: read k from rises[k] for high, reading
    1 - k % 2 and answering answers[k] (None: no output) after access[k]."""
    answers = [1 - k % 2 for k in range(len(rises))] if answers is None else answers
    time = np.arange(0, stop, 10e-12)
    clock, q, qb, expq = (np.zeros_like(time) for _ in range(4))
    for k, rise in enumerate(rises):
        clock += waves.pulse(time, rise - 25e-12, rise + high - 25e-12, 0, VDD)
        expq += waves.pulse(time, rise - 0.1e-9, rise + high + 1e-9, 0, VDD * (1 - k % 2))
        if answers[k] is not None:
            out = q if answers[k] else qb
            out += waves.pulse(time, rise + access[k] - 25e-12, rise + high, 0, VDD)
    return {"time": time, "v(clk)": clock, "v(q)": q, "v(qb)": qb, "v(expq)": expq}


@pytest.mark.parametrize("access", [(1.5e-9, 1.6e-9, 1.7e-9), (1.5e-9, 1.7e-9, 1.6e-9)])
def test_first_reads_take_the_longer_of_reads_1_and_2(access, tmp_path):
    waves.write(tmp_path / "read_fast.txt", first_reads_wave(access))
    assert model.first_reads(tmp_path / "read_fast.txt", VDD) == pytest.approx(1.7e-9, abs=20e-12)
    # read 0 warms up: a slower read 0 does not count
    waves.write(tmp_path / "read_fast.txt", first_reads_wave((2.5e-9, *access[1:])))
    assert model.first_reads(tmp_path / "read_fast.txt", VDD) == pytest.approx(1.7e-9, abs=20e-12)


@pytest.mark.parametrize("failed", [0, 1, 2])
def test_first_reads_refuse_a_failed_or_wrong_read(failed, tmp_path):
    answers = [1, 0, 1]
    answers[failed] = None
    waves.write(tmp_path / "read_fast.txt", first_reads_wave((1.5e-9,) * 3, answers))
    assert model.first_reads(tmp_path / "read_fast.txt", VDD) is None
    answers[failed] = failed % 2
    waves.write(tmp_path / "read_fast.txt", first_reads_wave((1.5e-9,) * 3, answers))
    assert model.first_reads(tmp_path / "read_fast.txt", VDD) is None


def test_first_reads_refuse_another_schedule_or_a_garbled_file(tmp_path):
    waves.write(tmp_path / "short.txt", first_reads_wave((1.5e-9,) * 3, stop=20e-9))
    with pytest.raises(measure.MeasureError, match="not 3 times 6 ns every 9 ns from 2 ns"):
        model.first_reads(tmp_path / "short.txt", VDD)
    waves.write(tmp_path / "moved.txt", first_reads_wave((1.5e-9,) * 3, rises=(2e-9, 10e-9, 18e-9)))
    with pytest.raises(measure.MeasureError, match="CLK high 2.00 to 8.00, 10.00 to 16.00"):
        model.first_reads(tmp_path / "moved.txt", VDD)
    waves.write(tmp_path / "longer.txt", first_reads_wave((1.5e-9,) * 3, high=5e-9))
    with pytest.raises(measure.MeasureError):
        model.first_reads(tmp_path / "longer.txt", VDD)
    wave = first_reads_wave((1.5e-9,) * 3)
    del wave["v(expq)"]
    waves.write(tmp_path / "noexp.txt", wave)
    with pytest.raises(measure.MeasureError, match="v\\(expq\\)"):
        model.first_reads(tmp_path / "noexp.txt", VDD)
    (tmp_path / "garbled.txt").write_text("time v(clk) v(q) v(qb) v(expq)\n0 0 0 0 x\n")
    with pytest.raises(measure.MeasureError):
        model.first_reads(tmp_path / "garbled.txt", VDD)


def test_read_deck_cut_to_the_first_reads_of_fast():
    text = (CASES / "read_deck.sp").read_text()
    lines = model.first_reads_deck(text)
    assert not any(line.lstrip().lower().startswith(".include") for line in lines)
    runs = [line for line in lines if model.TRAN.match(line)]
    assert runs == ["tran 2n 26.5n"]
    control = lines[lines.index(".control"):]
    assert control == [".control", "save $probes", "tran 2n 26.5n", "set wr_singlescale",
                       "wrdata read_fast.txt $probes", ".endc", ".end"]


def test_read_deck_of_another_shape_fails():
    text = (CASES / "read_deck.sp").read_text()
    for broken, message in ((text.replace("tran 2n 4071n\nwrdata read_eco", "wrdata read_eco"), "1 lines of tran"),
                            (text.replace("alterparam eco=1", "tran 1n 5n"), "3 lines of tran"),
                            (text.replace("wrdata read_fast.txt", "wrdata fast.txt"), "no wrdata of read_fast.txt"),
                            (text.replace(".endc", "* end"), "no .endc")):
        with pytest.raises(measure.MeasureError, match=message):
            model.first_reads_deck(broken)


def test_the_read_bench_deck_has_the_shape_the_model_cuts():
    lines = model.first_reads_deck((ROOT / "benches" / "read.sp").read_text())
    assert sum(bool(model.TRAN.match(line)) for line in lines) == 1
    assert any(line.split()[:2] == ["wrdata", "read_fast.txt"] for line in lines)


def test_charge_shape_has_unit_area_and_keeps_one_zero_each_side():
    # WL rises at 1.2 ns and falls at 1.6 ns in 50 ps; the cell conducts above 0.4 V, from 1.217 ns to 1.633 ns;
    # XFER falls at 2.0 ns
    time = np.arange(0, 3e-9, 5e-12)
    wordline = waves.pulse(time, 1.2e-9, 1.6e-9, 0, VDD)
    curve = (np.array([0.0, 0.4, VDD]), np.array([0.0, 0.0, 40e-6]))
    times, values = model.charge_shape(time, wordline, curve, 1.0e-9, 2.0e-9)
    assert np.trapezoid(values, times) == pytest.approx(1.0, rel=1e-9)
    assert np.diff(times) == pytest.approx(model.SHAPE_STEP)
    assert values[0] == 0 and values[-1] == 0 and np.all(values[1:-1] > 0)
    assert times[0] < 1.217e-9 < times[1] and times[-2] < 1.633e-9 < times[-1]
    # XFER falling while the wordline is up cuts the shape there
    times, values = model.charge_shape(time, wordline, curve, 1.0e-9, 1.4e-9)
    assert times[-1] == pytest.approx(1.4e-9) and values[-1] == 0
    with pytest.raises(measure.MeasureError):
        model.charge_shape(time, np.zeros_like(time), curve, 1.0e-9, 2.0e-9)


def test_pulse_vector():
    assert model.pulse([0.0, 1e-9, 2e-9], np.array([0.0, 2e-6, 0.0])) == \
        "[ 0.00000e+00 0.000000e+00 1.00000e-09 2.000000e-06 2.00000e-09 0.000000e+00 ]"

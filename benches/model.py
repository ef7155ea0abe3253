"""model: the read path's figures from block benches at one corner, the model's access time and failure
probability from them, and the model's error against the read bench's reads of the slice.

Blocks: the cell alone on held lines (read current and its threshold sensitivities), the column (bitline
capacitance by charge), the column with the sense core and the chain (timing, transfer gain, latch delay
against SN split, from charges taken off BL or BLB during the wordline window), the core with SAE high at
the latch's metastable point (.noise, transconductances, sense-node capacitance). Offset comes from the
devices of the simulated netlist and the kit's mismatch coefficients. The transistors' access is the
read bench's deck run to the end of its first four reads. With --blocks the read of the slice is left out
(the model's long record).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import netlist

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import readpath  # noqa: E402

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh", "rppd", "rsil", "cparasitic"}
SENSE_RUNS = (-1.0, -0.5, -0.25, 0.25, 0.5, 1.0)   # charges taken, in units of the cell's own charge; + from BL
RAMP = 20e-9                 # wordline ramp of the cell bench: slow enough for the cell to follow
DELVTO_STEP = 5e-3           # threshold step for the cell's sensitivities, V
CHARGE_STEP = 0.1            # bitline step for its capacitance, V
HIGH = 8e-9                  # clock high of the sense runs: the latest ECO decision at ss is near 4.3 ns
NOISE_BAND = (1e8, 1e10)     # white part of the latch's input noise, above the flicker corner, Hz
READ_BENCH_STOP = "2172n"    # the read bench's run; the model takes its first four reads, to 36.5 ns
READ_STOP = "36.5n"
READ_COUNT = 4
SENSE_PROBES = ["v(clk)", "v(wlx)", "v(xfer)", "v(sae)", "v(q)", "v(qb)", "v(xcore.sn)", "v(xcore.snb)", "v(vtap)"]

INCLUDES = """.include "{header}"
.include "{netlist}"
.include "{root}/benches/periphery.spice"
"""

CELL = """* model: cell read current against the wordline, from the bench's driver, both lines held at VDD
{includes}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
vcell vcell 0 {{vdd}}
vddwl vddwl 0 pwl(0 0 0.5n 0 {ramp:.4e} {{vdd}})
xrow vddwl vddwl wl vddwl 0 wlrow
xcell bl blb wl vcell 0 bitcell
* the cell's op is its metastable point: start from the stored 0 and read the current once settled
.ic v(xcell.{q})=0 v(xcell.{qb})={{vdd}}
.control
{steps}
.endc
.end
"""

COLUMN = """* model: bitline capacitance by charge; the column with its cells and loads, precharge off
{includes}
.options reltol=1e-5 chgtol=1e-17
vpchb pchb 0 {{vdd}}
vddwl vddwl 0 {{vdd}}
vbl bl 0 pwl(0 {{vdd}} 1n {{vdd}} 1.5n {{vdd-{step}}} 4n {{vdd-{step}}})
vblb blb 0 {{vdd}}
vdd vdd 0 {{vdd}}
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb vdd 0 column
{held}
.ic {zeros}
.control
tran 5p 4n 0 5p
set wr_singlescale
set wr_vecnames
wrdata column.txt i(vbl)
.endc
.end
"""

# the offset bench's circuit with the wordline's driver and its load: four cells and a second row's gate
SENSE = """* model: sense path timing, transfer gain and latch delay against SN split
{includes}
.options reltol=1e-4 chgtol=1e-16
.param qx=0 eco=0
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddl vddl 0 {{vdd}}
vddwl vddwl 0 {{vdd}}
vclk clks 0 pwl(0 0 1n 0 1.05n {{vdd}} {fall:.4e} {{vdd}} {fall_end:.4e} 0)
rclk clks clk 1k
veco ecos 0 {{eco*vdd}}
reco ecos eco 1k
vlow lows 0 0
rwe lows we 1k
rrsel lows rselb0 1k
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb vdd 0 column
{held}
xcore bl blb vdd vdd vdd vdd vdd vdd rselb0 vdd vdd vdd 0 0 0 0 vdd vdd rst xfer sae eco q qb vb vtap vdd vddb 0 sense_core
xse clk eco we pchb rst xfer sae wlen wen vdd 0 sechain
* precharge gates of the three columns left out (3 x 7 fF)
xpl pchb 0 cparasitic c=21f
xrow wlen vddwl wlx vddwl 0 wlrow
xrowoff wlen 0 wloff vddwl 0 wlrow
xw0 vdd vdd wlx vdd 0 bitcell
xw1 vdd vdd wlx vdd 0 bitcell
xw2 vdd vdd wlx vdd 0 bitcell
xw3 vdd vdd wlx vdd 0 bitcell
xlq q vddl 0 fo4
xlqb qb vddl 0 fo4
* the charge is taken with the cell's own timing: the shape of its current as the wordline rises and falls
ibl bl 0 pwl({pulse_bl})
iblb blb 0 pwl({pulse_blb})
.ic {zeros}
.control
set wr_singlescale
set wr_vecnames
save {probes}
{runs}
.endc
.end
"""

NOISE = """* model: latch at its metastable point, SAE high, sense nodes isolated; noise, gm, sense-node capacitance
{includes}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vsae sae 0 {{vdd}}
vrst rst 0 0
vxfer xfer 0 0
veco eco 0 0
xcore vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vdd vdd rst xfer sae eco q qb vb vtap vdd vddb 0 sense_core
xlq q vdd 0 fo4
xlqb qb vdd 0 fo4
iin xcore.sn xcore.snb dc 0 ac 1
.control
op
print v(xcore.sn) v(xcore.snb)
{gm}
noise v(xcore.sn,xcore.snb) iin dec 10 {low:.3e} {high:.3e}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
alter vsae dc=0
op
ac lin 1 1e8 1e8
let side = 2 / (2 * pi * 1e8 * mag(v(xcore.sn) - v(xcore.snb)))
print side
.endc
.end
"""


def spice(folder, name, text):
    """Run a deck in batch ngspice in folder; its output, or a MeasureError that quotes the first error."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.splitlines() if re.search(r"rror|Timestep too small|aborted|singular", line)]
    if done.returncode or bad:
        raise measure.MeasureError(f"{name}: ngspice failed ({done.returncode}): {' '.join(bad[:3])}")
    return output


def printed(output, name):
    """The value that ngspice's print gave name ('name = number'), or a MeasureError."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise measure.MeasureError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise measure.MeasureError(f"{name} printed as {found[-1]}") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} printed as {found[-1]}")
    return value


def mismatch(header):
    """{(kind, parameter): coefficient} from the kit's mismatch files next to the model library that the
    header loads: delvto in V.m (sigma = A / sqrt(W L)), and the MIM capacitor's relative sigma in m."""
    libraries = re.findall(r"^\.lib\s+(\S+)cornerMOSlv\.lib", Path(header).read_text(), re.MULTILINE)
    if not libraries:
        raise measure.MeasureError(f"{header} loads no cornerMOSlv.lib")
    folder = Path(libraries[0])
    try:
        mos = (folder / "sg13g2_moslv_mismatch.lib").read_text()
        caps = (folder / "capacitors_mod_mismatch.lib").read_text()
    except OSError as error:
        raise measure.MeasureError(f"kit mismatch file: {error}") from None
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", mos)
        if not match:
            raise measure.MeasureError(f"no delvto mismatch for {kind} in sg13g2_moslv_mismatch.lib")
        found[kind, "delvto"] = float(match.group(1)) * 1e-6    # V.um to V.m
    match = re.search(r"\.subckt cap_cmim.*?cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)", caps, re.DOTALL)
    if not match:
        raise measure.MeasureError("no cap_cmim area mismatch in capacitors_mod_mismatch.lib")
    found["cmim", "area"] = float(match.group(1)) * 1e-6
    return found


def spice_name(device):
    """ngspice's name of a kit MOS device: its subcircuit holds one N instance, Nsg13_lv_nmos or _pmos."""
    return f"@n.{device.name}.n{device.model}"


def cell_devices(devices):
    """(pass gate, pull-down) of the bitcell's BL side: the pass gate's gate is WL, the pull-down's drain
    is the pass gate's inner node and its source VSS."""
    passes = [d for d in devices if d.model == "sg13_lv_nmos" and d.nets[1] == "wl" and "bl" in (d.nets[0], d.nets[2])]
    if len(passes) != 1:
        raise measure.MeasureError(f"bitcell: {len(passes)} pass gates on BL")
    inner = passes[0].nets[2] if passes[0].nets[0] == "bl" else passes[0].nets[0]
    downs = [d for d in devices if d.model == "sg13_lv_nmos" and inner in (d.nets[0], d.nets[2]) and "vss" in (d.nets[0], d.nets[2])]
    if len(downs) != 1:
        raise measure.MeasureError(f"bitcell: {len(downs)} pull-downs on {inner}")
    other = downs[0].nets[1]
    return passes[0], downs[0], inner.split(".")[-1], other.split(".")[-1]


def cell(env, devices, coefficients):
    """((wordline voltages, cell currents), read current at VDD, relative sigma of it)."""
    pass_gate, pull_down, q, qb = cell_devices(devices)
    stop = RAMP + 1e-9
    steps = ["tran 10p {stop:.4e}".format(stop=stop), "set wr_singlescale", "set wr_vecnames", "wrdata cell.txt v(wl) i(vbl)"]
    runs = [(pass_gate, 1), (pass_gate, -1), (pull_down, 1), (pull_down, -1)]
    for index, (device, sign) in enumerate(runs):
        steps += [f"alter {spice_name(device)}[delvto]={sign * DELVTO_STEP}", f"tran 10p {stop:.4e}",
                  f"meas tran icell{index} find i(vbl) at={stop - 0.1e-9:.4e}", f"alter {spice_name(device)}[delvto]=0"]
    text = CELL.format(includes=env["includes"], ramp=RAMP, q=q, qb=qb, steps="\n".join(steps))
    output = spice(env["folder"], "cell", text)
    wave = measure.load(env["folder"] / "cell.txt", ["v(wl)", "i(vbl)"])
    # the source's current flows into its + node, so the current that the cell draws from the line is -i(vbl)
    # the driver follows its supply only once that supply is above a threshold: keep the rising points
    wordline, drawn = wave["v(wl)"][wave["time"] <= RAMP], -wave["i(vbl)"][wave["time"] <= RAMP]
    rising = wordline > np.maximum.accumulate(np.concatenate(([-1.0], wordline[:-1])))
    curve = (wordline[rising], drawn[rising])
    current = float(-wave["i(vbl)"][-1])
    if current <= 0 or abs(wave["v(wl)"][-1] - env["vdd"]) > 0.01 * env["vdd"]:
        raise measure.MeasureError(f"cell: {current * 1e6:.3g} uA with the wordline at {wave['v(wl)'][-1]:.3f} V")
    if curve[0][-1] < 0.9 * env["vdd"] or len(curve[0]) < 20:
        raise measure.MeasureError("cell: the wordline's ramp did not reach 90 % of VDD")
    values = [-printed(output, f"icell{index}") for index in range(len(runs))]
    sensitivities = []
    for index, device in enumerate((pass_gate, pull_down)):
        up, down = values[2 * index], values[2 * index + 1]
        slope = (up - down) / (2 * DELVTO_STEP) / current
        sigma = readpath.pelgrom(coefficients["nmos", "delvto"], netlist.area(device))
        sensitivities.append((slope, sigma))
    return curve, current, readpath.cell_sigma(sensitivities)


def column(env):
    """Bitline capacitance: the charge that the held line gives as it steps down, less the cells' leakage."""
    text = COLUMN.format(includes=env["includes"], step=CHARGE_STEP, held=env["held"], zeros=env["zeros"])
    spice(env["folder"], "column", text)
    wave = measure.load(env["folder"] / "column.txt", ["i(vbl)"])
    return charge_capacitance(wave["time"], wave["i(vbl)"], 1.0e-9, 1.5e-9, CHARGE_STEP)


def charge_capacitance(time, current, start, stop, step):
    """Capacitance from the charge that a held line gives while its source steps down by step between start and
    stop, less the leakage: the current before the step holds until its middle, the current after it from then."""
    settled = stop + 2 * (stop - start)
    before = (time > start - (stop - start)) & (time < start)
    after = time > settled
    window = (time > start - 0.1 * (stop - start)) & (time <= settled)
    if before.sum() < 3 or after.sum() < 3 or window.sum() < 10:
        raise measure.MeasureError("column: the run does not cover the step and the time either side of it")
    leak = np.where(time < (start + stop) / 2, np.mean(current[before]), np.mean(current[after]))
    # ngspice's source current flows into its + node: the line discharging into the source is positive
    capacitance = float(np.trapezoid((current - leak)[window], time[window])) / step
    if not 10e-15 < capacitance < 10e-12:
        raise measure.MeasureError(f"column: bitline capacitance {capacitance * 1e15:.3g} fF")
    return capacitance


def pulse(times, shape, sign):
    """PWL text of the charge source: qx times the shape (1/s) on one line, for the sign of qx."""
    level = "max(qx,0)" if sign > 0 else "max(-qx,0)"
    return " ".join(f"{t:.5e} {{{level}*{value:.6e}}}" for t, value in zip(times, shape))


def sense_runs(env, runs, tag, shape=None):
    """Waves of sense runs [(eco, charge)], each as a dict of its probes; shape is (times, 1/s) of the charge."""
    times, values = shape if shape else ([0.0, 1e-9], [0.0, 0.0])
    lines = []
    for index, (eco, charge) in enumerate(runs):
        lines += [f"alterparam eco={eco}", f"alterparam qx={charge:.6e}", "reset",
                  f"tran 10p {1e-9 + HIGH + 0.2e-9:.4e} 0 10p", f"wrdata {tag}_{index}.txt {' '.join(SENSE_PROBES)}"]
    text = SENSE.format(includes=env["includes"], fall=1.05e-9 + HIGH, fall_end=1.1e-9 + HIGH, held=env["held"],
                        zeros=env["zeros"], probes=" ".join(SENSE_PROBES), runs="\n".join(lines),
                        pulse_bl=pulse(times, values, 1), pulse_blb=pulse(times, values, -1))
    spice(env["folder"], tag, text)
    return [measure.load(env["folder"] / f"{tag}_{index}.txt", SENSE_PROBES) for index in range(len(runs))]


def timing(wave, vdd):
    """Edges of one sense run, from CLK's rise (s), and the split and common mode of SN at SAE (V)."""
    time, half = wave["time"], vdd / 2
    clock = measure.crossing(time, wave["v(clk)"], half, True, 0, time[-1])
    if clock is None:
        raise measure.MeasureError("CLK never rose")
    edge = {
        "wl_on": measure.crossing(time, wave["v(wlx)"], half, True, clock, time[-1]),
        "xfer_on": measure.crossing(time, wave["v(xfer)"], half, True, clock, time[-1]),
        "sae": measure.crossing(time, wave["v(sae)"], half, True, clock, time[-1]),
    }
    if None in edge.values():
        raise measure.MeasureError(f"no {', '.join(k for k, v in edge.items() if v is None)} edge")
    edge["wl_off"] = measure.crossing(time, wave["v(wlx)"], half, False, edge["wl_on"], time[-1])
    edge["xfer_off"] = measure.crossing(time, wave["v(xfer)"], half, False, edge["xfer_on"], time[-1])
    if edge["wl_off"] is None or edge["xfer_off"] is None:
        raise measure.MeasureError("WL or XFER did not fall")
    result = {key: value - clock for key, value in edge.items()}
    result["clock"] = clock
    difference = wave["v(xcore.sn)"] - wave["v(xcore.snb)"]
    result["split"] = float(np.interp(edge["sae"], time, difference))
    result["common"] = float(np.interp(edge["sae"], time, (wave["v(xcore.sn)"] + wave["v(xcore.snb)"]) / 2))
    result["vtap"] = float(np.interp(edge["sae"], time, wave["v(vtap)"]))
    decision = measure.decide(time, wave["v(q)"], wave["v(qb)"], edge["sae"], time[-1] - 0.1e-9, vdd)
    result["decision"] = decision
    return result


def transfer_gain(points, swing):
    """(gain, SN split at no line split) from [(line split BL - BLB, SN - SNB)], by least squares over the points
    under the transfer's cut-off; the line that loses charge gives less to its Cs, so both splits have one sign."""
    linear = [(signal, split) for signal, split in points if abs(signal) < 0.8 * swing]
    if len(linear) < 2 or len({signal for signal, _ in linear}) < 2:
        raise measure.MeasureError("fewer than two line splits under the transfer's cut-off")
    slope, split_offset = np.polyfit(*zip(*linear), 1)
    if slope <= 0:
        raise measure.MeasureError(f"the SN split does not follow the line split (slope {slope:.3g})")
    return float(slope), float(split_offset)


def fit_latch(points, vdd):
    """(t_latch0, tau) of t = t_latch0 + tau ln(vdd/2 / split), least squares over [(split, delay)]."""
    splits = np.array([abs(split) for split, _ in points])
    delays = np.array([delay for _, delay in points])
    if len(points) < 3 or np.ptp(np.log(splits)) < 0.5:
        raise measure.MeasureError("latch: too few SN splits, or too close together, for a fit")
    tau, t_latch0 = np.polyfit(np.log(vdd / 2 / splits), delays, 1)
    if tau <= 0:
        raise measure.MeasureError(f"latch: the delay does not grow as the split shrinks (tau {tau * 1e12:.3g} ps)")
    return float(t_latch0), float(tau)


def sense(env, eco, curve, i_cell, c_bl):
    """Mode figures, from one timing run and runs with charges of the cell's own size and around it."""
    vdd = env["vdd"]
    tag = "eco" if eco else "fast"
    probe = sense_runs(env, [(eco, 0.0)], f"{tag}_timing")[0]
    base = timing(probe, vdd)
    time = probe["time"]
    stop = base["clock"] + base["xfer_off"]
    t_read = readpath.read_window(time, probe["v(wlx)"], *curve, i_cell, base["clock"], stop)
    # the cell's current as the wordline moves, as a shape of unit area up to XFER's fall, on 10 ps steps
    grid = np.arange(base["clock"], stop + 10e-12, 10e-12)
    shape = np.interp(np.interp(grid, time, probe["v(wlx)"]), *curve, left=0.0) / (i_cell * t_read)
    shape[-1] = 0.0
    charge_cell = i_cell * t_read
    runs = [(eco, share * charge_cell) for share in SENSE_RUNS]
    found = [timing(wave, vdd) for wave in sense_runs(env, runs, tag, (grid, shape))]
    swing = vdd - base["vtap"]
    print(f"{tag}: WL {base['wl_on'] * 1e9:.3f} to {base['wl_off'] * 1e9:.3f} ns, XFER {base['xfer_on'] * 1e9:.3f} to "
          f"{base['xfer_off'] * 1e9:.3f} ns, SAE {base['sae'] * 1e9:.3f} ns after CLK; cell window {t_read * 1e12:.1f} ps; "
          f"transfer swing {swing * 1e3:.1f} mV")
    points, delays = [], []
    for (_, charge), result in zip(runs, found):
        expected = 0 if charge > 0 else 1
        if result["decision"] is None or result["decision"][0] != expected:
            raise measure.MeasureError(f"{tag}: charge {charge * 1e15:.3g} fC was not read as {expected}")
        delay = result["decision"][1] - (result["clock"] + result["sae"])
        points.append((-charge / c_bl, result["split"]))
        delays.append((result["split"], delay))
        print(f"{tag}: charge {charge * 1e15:7.3f} fC, line {charge / c_bl * 1e3:7.2f} mV, "
              f"SN split {result['split'] * 1e3:7.2f} mV, SAE to output {delay * 1e12:6.1f} ps")
    gain, split_offset = transfer_gain(points, swing)
    t_latch0, tau = fit_latch(delays, vdd)
    mode = readpath.Mode(t_sae=base["sae"], t_read=t_read, gain=gain, split_offset=split_offset,
                         swing=swing, t_latch0=t_latch0, tau=tau)
    extra = {"common": base["common"], "t_wl_on": base["wl_on"], "t_wl": base["wl_off"] - base["wl_on"]}
    return mode, extra


def latch_devices(devices):
    """{side: {kind: [devices]}} of the latch pairs (gate on the other sense node, a channel end on this one)
    and the transfer pair (pmos with its gate on VB), and the Cs (cap_cmim on a sense node)."""
    groups = {}
    for device in devices:
        if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source = device.nets[:3]
            kind = device.model[-4:]
            for side, other in (("sn", "snb"), ("snb", "sn")):
                if gate.endswith("." + other) and (drain.endswith("." + side) or source.endswith("." + side)):
                    groups.setdefault(("latch", side, kind), []).append(device)
            # the generator's replica has its gate on VB too, but no channel end on a read line
            for side, line in (("sn", ".rdl"), ("snb", ".rdlb")):
                if kind == "pmos" and gate == "vb" and (drain.endswith(line) or source.endswith(line)):
                    groups.setdefault(("transfer", side, kind), []).append(device)
        elif device.model == "cap_cmim":
            for side in ("sn", "snb"):
                if device.nets[0].endswith("." + side) or device.nets[1].endswith("." + side):
                    groups.setdefault(("cs", side, "cmim"), []).append(device)
    wanted = [(part, side, kind) for part, kinds in (("latch", ("nmos", "pmos")), ("transfer", ("pmos",)), ("cs", ("cmim",)))
              for side in ("sn", "snb") for kind in kinds]
    missing = [" ".join(key) for key in wanted if key not in groups]
    if missing:
        raise measure.MeasureError(f"sense core: no devices found for {', '.join(missing)}")
    return groups


def noise(env, groups):
    """(input noise current density in A^2/Hz, {device name: gm}, sense-node capacitance a side in F, metastable
    SN voltage in V)."""
    devices = {d.name: d for key, found in groups.items() if key[0] == "latch" for d in found}
    gm_lines = [f"print {spice_name(device)}[gm]" for device in devices.values()]
    text = NOISE.format(includes=env["includes"], gm="\n".join(gm_lines), low=NOISE_BAND[0] / 10, high=NOISE_BAND[1] * 10)
    output = spice(env["folder"], "noise", text)
    sn, snb = printed(output, "v(xcore.sn)"), printed(output, "v(xcore.snb)")
    if abs(sn - snb) > 1e-3:
        raise measure.MeasureError(f"noise: the latch is not at its metastable point (SN - SNB = {(sn - snb) * 1e3:.3g} mV)")
    gm = {name: printed(output, f"{spice_name(device)}[gm]") for name, device in devices.items()}
    wave = measure.load(env["folder"] / "noise.txt", ["inoise_spectrum"], "frequency")
    band = (wave["frequency"] >= NOISE_BAND[0]) & (wave["frequency"] <= NOISE_BAND[1])
    if band.sum() < 3:
        raise measure.MeasureError("noise: too few points in the white band")
    density = float(np.mean(wave["inoise_spectrum"][band] ** 2))
    side = printed(output, "side")
    return density, gm, side, sn


def offset(groups, gm, coefficients, gain, common):
    """Bitline-referred offset sigma and its parts (V)."""
    def sigma(kind, found):
        return readpath.pelgrom(coefficients[kind, "delvto"], sum(netlist.area(d) for d in found))

    transfer = max(sigma("pmos", groups["transfer", side, "pmos"]) for side in ("sn", "snb"))
    sides = [(sum(gm[d.name] for d in groups["latch", "sn", kind]), sigma(kind, groups["latch", "sn", kind]))
             for kind in ("nmos", "pmos")]
    latch = readpath.latch_offset(sides)
    cs_area = min(sum(netlist.area(d) for d in groups["cs", side, "cmim"]) for side in ("sn", "snb"))
    cs = coefficients["cmim", "area"] / math.sqrt(cs_area)
    total = readpath.offset_sigma(transfer, latch, common, cs, gain)
    return total, {"transfer": transfer, "latch": latch, "cs": cs}


def transistors(env):
    """(FAST access, ECO access) of the slice from the read bench's deck, run here up to the end of its first
    group of reads (four reads of 0 and 1 with 6 ns of CLK high and 3 ns of CLK low, each after a previous
    read); None for a mode in which a read failed."""
    deck = (ROOT / "benches" / "read.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not line.strip().lower().startswith(".include")]
    runs = [index for index, line in enumerate(body) if line.split()[:3] == ["tran", "5n", READ_BENCH_STOP]]
    if len(runs) != 2:
        raise measure.MeasureError(f"benches/read.sp: {len(runs)} runs of tran 5n {READ_BENCH_STOP}, not one a mode")
    for index in runs:
        body[index] = f"tran 5n {READ_STOP}"
    text = "* model: the read bench's first reads\n" + env["includes"] + "\n".join(body) + "\n"
    spice(env["folder"], "read", text)
    return [first_reads(env["folder"] / name, env["vdd"]) for name in ("read_fast.txt", "read_eco.txt")]


def first_reads(path, vdd):
    """The longest access of the reads in a read bench wave file, or None when one failed or the run does not
    hold the reads of the bench's first group."""
    wave = measure.load(path, ["v(clk)", "v(q)", "v(qb)", "v(expq)"])
    found = measure.reads(wave, vdd)
    if len(found) != READ_COUNT:
        raise measure.MeasureError(f"{path.name}: {len(found)} reads, not {READ_COUNT}")
    failed = [index for index, (*_, access) in enumerate(found) if access is None]
    for index in failed:
        print(f"{path.name}: read {index} failed or gave the wrong value")
    return None if failed else max(access for *_, access in found)


def environment():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return {
        "folder": folder,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": header,
        "netlist": Path(cells).read_text(),
        "includes": INCLUDES.format(header=header, netlist=cells, root=ROOT),
        "held": "\n".join(f"xh{row} wl{row} vddwl 0 wlheld" for row in range(16)),
        "zeros": " ".join(f"v(xcol.x{row}.q)=0" for row in range(16)),
    }


def main():
    blocks_only = "--blocks" in sys.argv[1:]
    env = environment()
    vdd = env["vdd"]
    coefficients = mismatch(env["header"])

    curve, i_cell, sigma_cell = cell(env, netlist.flatten(env["netlist"], "bitcell", KIT_DEVICES, "xcell."), coefficients)
    c_bl = column(env)
    fast, extra_fast = sense(env, 0, curve, i_cell, c_bl)
    eco, extra_eco = sense(env, 1, curve, i_cell, c_bl)

    groups = latch_devices(netlist.flatten(env["netlist"], "sense_core", KIT_DEVICES, "xcore."))
    density, gm, c_side, metastable = noise(env, groups)
    sigma_offset, parts = offset(groups, gm, coefficients, fast.gain, extra_fast["common"])
    sigma_noise = readpath.noise_sigma(density, fast.tau, c_side, fast.gain)

    corner = readpath.Corner(vdd=vdd, i_cell=i_cell, sigma_cell=sigma_cell, c_bl=c_bl, sigma_offset=sigma_offset, sigma_noise=sigma_noise, fast=fast, eco=eco)
    t_fast, t_eco = readpath.access(corner, fast), readpath.access(corner, eco)

    measure.emit("i_cell_ua", i_cell * 1e6)
    measure.emit("sigma_cell_pct", sigma_cell * 100)
    measure.emit("c_bl_ff", c_bl * 1e15)
    measure.emit("t_wl_on_ns", extra_fast["t_wl_on"] * 1e9)
    measure.emit("t_wl_ns", extra_fast["t_wl"] * 1e9)
    for name, mode, extra in (("fast", fast, extra_fast), ("eco", eco, extra_eco)):
        measure.emit(f"t_sae_{name}_ns", mode.t_sae * 1e9)
        measure.emit(f"t_cell_{name}_ns", mode.t_read * 1e9)
        measure.emit(f"dv_bl_{name}_mv", readpath.bitline_signal(corner, mode) * 1e3)
        measure.emit(f"gain_{name}", mode.gain)
        measure.emit(f"split_offset_{name}_mv", mode.split_offset * 1e3)
        measure.emit(f"swing_{name}_mv", mode.swing * 1e3)
        measure.emit(f"dv_sn_{name}_mv", readpath.sense_split(corner, mode) * 1e3)
        measure.emit(f"t_latch0_{name}_ns", mode.t_latch0 * 1e9)
        measure.emit(f"tau_{name}_ps", mode.tau * 1e12)
        measure.emit(f"t_latch_{name}_ns", readpath.latch_delay(corner, mode, readpath.sense_split(corner, mode)) * 1e9)
        measure.emit(f"sn_cm_{name}_mv", extra["common"] * 1e3)
    measure.emit("sigma_offset_mv", sigma_offset * 1e3)
    for part, value in parts.items():
        measure.emit(f"sigma_{part}_mv" if part != "cs" else "sigma_cs_pct", value * (100 if part == "cs" else 1e3))
    measure.emit("noise_density_fa", math.sqrt(density) * 1e15)
    measure.emit("c_sense_ff", c_side * 1e15)
    measure.emit("metastable_mv", metastable * 1e3)
    print("latch noise: an estimate from .noise at the metastable point (ngspice has no periodic noise analysis); "
          "sigma_noise_mv, margin_fast and pfail_* include it")
    measure.emit("sigma_noise_mv", sigma_noise * 1e3)
    measure.emit("margin_fast", readpath.margin(corner, fast))
    measure.emit("pfail_fast", readpath.pfail(corner, fast))
    measure.emit("pfail_eco", readpath.pfail(corner, eco))
    measure.emit("t_fast_ns", t_fast * 1e9)
    measure.emit("t_eco_ns", t_eco * 1e9)
    if blocks_only:
        return
    # a read that fails on transistors leaves its error unprinted, so model_fast fails with no value
    for name, model_time, read_time in zip(("fast", "eco"), (t_fast, t_eco), transistors(env)):
        if read_time is None:
            print(f"the read bench's deck: a {name.upper()} read failed, so err_{name}_pct has no value")
            continue
        measure.emit(f"t_read_{name}_ns", read_time * 1e9)
        measure.emit(f"err_{name}_pct", 100 * abs(model_time - read_time) / read_time)


if __name__ == "__main__":
    try:
        measure.run(main)
    except readpath.ModelError as error:
        print(f"model failed: {error}")
        sys.exit(1)

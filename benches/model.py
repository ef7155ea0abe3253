"""model: the read path's figures from block benches at one corner, the model's access time and failure
probability from them, and the model's error against the read bench's reads of the slice.

Blocks: the cell alone on held lines (read current and its threshold sensitivities), the column (bitline
capacitance by charge), the column with the sense core and the chain (timing, transfer gain, latch delay
against SN split, from charges taken off BL or BLB during the wordline window), the core with SAE high at
the latch's metastable point, its nodes cut from SN and SNB (.noise, transconductances, latch-node
capacitance). Offset comes from the devices of the simulated netlist and the kit's mismatch coefficients.
The transistors' FAST access is the read bench's deck, its FAST run cut after its first three reads. With
--blocks the read of the slice is left out (the model's long record).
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
SENSE_RUNS = (-1.0, -0.25, 0.25, 1.0)   # charges taken, in units of the cell's own charge; + from BL
RAMP = 20e-9                 # wordline ramp of the cell bench: slow enough for the cell to follow
DELVTO_STEP = 5e-3           # threshold step for the cell's sensitivities, V
CHARGE_STEP = 0.1            # bitline step for its capacitance, V
HIGH = 4.5e-9                # clock high of the timing runs: SAE comes near 3.4 ns after CLK in ECO at ss_hot
LATCH_WAIT = 1.5e-9          # a charge run ends this long after SAE: the latch decides within 0.75 ns at ss_cold
MAX_STEP = 50e-12            # longest step of the sense runs; the edges take shorter ones from the tolerances
SHAPE_STEP = 50e-12          # points of the charge's shape: a finer grid adds breakpoints and steps, not charge
NOISE_BAND = (1e8, 1e10)     # white part of the latch's input noise, above the flicker corner, Hz
LATCH_NODES = ("ln", "lnb")  # the latch's own nodes, cut from SN and SNB while SAE is high
# the read bench's first reads: 6 ns of CLK high and 3 ns low from 2 ns; read 0 warms up, 1 and 2 read 0 and 1
READ_START, READ_HIGH, READ_LOW = 2e-9, 6e-9, 3e-9
READ_COUNT = 3
READ_STOP = READ_START + (READ_COUNT - 1) * (READ_HIGH + READ_LOW) + READ_HIGH + 0.5e-9
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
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
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddl vddl 0 {{vdd}}
vddwl vddwl 0 {{vdd}}
vclk clks 0 pwl(0 0 1n 0 1.05n {{vdd}})
rclk clks clk 1k
veco ecos 0 0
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
* the charge is taken with the cell's own timing: the shape of its current as the wordline rises and falls;
* ECO and the charge are set by alter before each run
ibl bl 0 pwl(0 0 1n 0)
iblb blb 0 pwl(0 0 1n 0)
.ic {zeros}
.control
set wr_singlescale
set wr_vecnames
save {probes}
{runs}
.endc
.end
"""

NOISE = """* model: latch at its metastable point, SAE high, cut from SN and SNB; noise, gm, latch-node capacitance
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
iin {ln} {lnb} dc 0 ac 1
.control
op
print v({ln}) v({lnb})
{gm}
noise v({ln},{lnb}) iin dec 10 {low:.3e} {high:.3e}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
* the capacitance from the admittance's imaginary part: the real part is the latch's negative conductance
ac lin 1 1e8 1e8
let side = -2 * imag(1 / (v({ln}) - v({lnb}))) / (2 * pi * 1e8)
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


def pulse(times, values):
    """ngspice vector of a PWL source: values at times."""
    return "[ " + " ".join(f"{t:.5e} {value:.6e}" for t, value in zip(times, values)) + " ]"


def sense_runs(env, runs, tag):
    """Waves of sense runs in one deck, each as a dict of its probes; runs are (eco, charge in C, + from BL, its
    shape as (times, 1/s) or None, end of the run in s). ECO and the charge change by alter, which keeps the
    deck's parse."""
    lines = []
    for index, (eco, charge, shape, stop) in enumerate(runs):
        if charge and not shape:
            raise measure.MeasureError(f"{tag}: a charge with no shape")
        times, values = shape if shape else (np.array([0.0, 1e-9]), np.zeros(2))
        lines += [f"alter veco dc={eco * env['vdd']:.6g}",
                  f"alter @ibl[pwl] = {pulse(times, max(charge, 0.0) * values)}",
                  f"alter @iblb[pwl] = {pulse(times, max(-charge, 0.0) * values)}",
                  f"tran 10p {stop:.4e} 0 {MAX_STEP:.4e}", f"wrdata {tag}_{index}.txt {' '.join(SENSE_PROBES)}"]
    text = SENSE.format(includes=env["includes"], held=env["held"], zeros=env["zeros"],
                        probes=" ".join(SENSE_PROBES), runs="\n".join(lines))
    spice(env["folder"], tag, text)
    return [measure.load(env["folder"] / f"{tag}_{index}.txt", SENSE_PROBES) for index in range(len(runs))]


def charge_shape(time, wordline, curve, start, stop):
    """(times, 1/s): the cell's current as the wordline moves, from start to stop (XFER's fall), as a shape of
    unit area on SHAPE_STEP points, from the last zero before the current to the first zero after it."""
    grid = np.arange(start, stop + SHAPE_STEP / 2, SHAPE_STEP)
    values = np.interp(np.interp(grid, time, wordline), *curve, left=0.0)
    values[-1] = 0.0
    inside = np.nonzero(values > 0)[0]
    if not len(inside):
        raise measure.MeasureError("the cell draws no current while the wordline is up")
    keep = slice(max(inside[0] - 1, 0), inside[-1] + 2)
    grid, values = grid[keep], values[keep]
    return grid, values / np.trapezoid(values, grid)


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


def sense(env, curve, i_cell, c_bl):
    """{"fast": (Mode, extras), "eco": ...}: a timing run a mode with no charge, then runs with charges of the
    cell's own size and under it, each ending LATCH_WAIT after its mode's SAE."""
    vdd = env["vdd"]
    probes = sense_runs(env, [(eco, 0.0, None, 1e-9 + HIGH) for eco in (0, 1)], "timing")
    bases, windows, charges, runs = [], [], [], []
    for eco, probe in enumerate(probes):
        base = timing(probe, vdd)
        stop = base["clock"] + base["xfer_off"]
        t_read = readpath.read_window(probe["time"], probe["v(wlx)"], *curve, i_cell, base["clock"], stop)
        shape = charge_shape(probe["time"], probe["v(wlx)"], curve, base["clock"], stop)
        taken = [share * i_cell * t_read for share in SENSE_RUNS]
        runs += [(eco, charge, shape, base["clock"] + base["sae"] + LATCH_WAIT) for charge in taken]
        bases.append(base)
        windows.append(t_read)
        charges.append(taken)
    waves = sense_runs(env, runs, "charges")
    modes = {}
    for eco, (tag, base, t_read, taken) in enumerate(zip(("fast", "eco"), bases, windows, charges)):
        found = [timing(wave, vdd) for wave in waves[eco * len(SENSE_RUNS):(eco + 1) * len(SENSE_RUNS)]]
        swing = vdd - base["vtap"]
        print(f"{tag}: WL {base['wl_on'] * 1e9:.3f} to {base['wl_off'] * 1e9:.3f} ns, XFER {base['xfer_on'] * 1e9:.3f} "
              f"to {base['xfer_off'] * 1e9:.3f} ns, SAE {base['sae'] * 1e9:.3f} ns after CLK; cell window "
              f"{t_read * 1e12:.1f} ps; transfer swing {swing * 1e3:.1f} mV")
        points, delays = [], []
        for charge, result in zip(taken, found):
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
        modes[tag] = mode, {"common": base["common"], "t_wl_on": base["wl_on"], "t_wl": base["wl_off"] - base["wl_on"]}
    return modes


def latch_nodes(devices):
    """(LN, LNB) as the netlist names them: xcore.xlat.ln in the schematic, xcore.xlat_ln in the extracted core,
    whose latch is flattened."""
    nets = {net for device in devices for net in device.nets}
    found = []
    for node in LATCH_NODES:
        names = sorted(net for net in nets if re.fullmatch(rf"(.+\.)?xlat[._]{node}", net))
        if len(names) != 1:
            raise measure.MeasureError(f"sense core: {len(names)} nets for the latch's node {node.upper()}"
                                       f"{': ' + ', '.join(names) if names else ''}")
        found.append(names[0])
    return tuple(found)


def latch_devices(devices, nodes):
    """{(part, side, kind): [devices]} of the latch pairs (gate on the other latch node, a channel end on this
    one; nodes is (LN, LNB)), the transfer pair (pmos with its gate on VB and a channel end on a read line) and
    the Cs (cap_cmim on SN or SNB)."""
    groups = {}
    for device in devices:
        if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source = device.nets[:3]
            kind = device.model[-4:]
            for side, node, other in (("ln", *nodes), ("lnb", *nodes[::-1])):
                if gate == other and node in (drain, source):
                    groups.setdefault(("latch", side, kind), []).append(device)
            # the generator's replica has its gate on VB too, but no channel end on a read line
            for side, line in (("sn", ".rdl"), ("snb", ".rdlb")):
                if kind == "pmos" and gate == "vb" and (drain.endswith(line) or source.endswith(line)):
                    groups.setdefault(("transfer", side, kind), []).append(device)
        elif device.model == "cap_cmim":
            for side in ("sn", "snb"):
                if device.nets[0].endswith("." + side) or device.nets[1].endswith("." + side):
                    groups.setdefault(("cs", side, "cmim"), []).append(device)
    wanted = [(part, side, kind) for part, sides, kinds in (("latch", ("ln", "lnb"), ("nmos", "pmos")),
                                                            ("transfer", ("sn", "snb"), ("pmos",)),
                                                            ("cs", ("sn", "snb"), ("cmim",)))
              for side in sides for kind in kinds]
    missing = [" ".join(key) for key in wanted if key not in groups]
    if missing:
        raise measure.MeasureError(f"sense core: no devices found for {', '.join(missing)}")
    return groups


def noise(env, groups, nodes):
    """(input noise current density in A^2/Hz, {device name: gm}, latch-node capacitance a side in F, metastable
    LN voltage in V), with SAE high, so that the latch is cut from SN and SNB; nodes is (LN, LNB)."""
    devices = {d.name: d for key, found in groups.items() if key[0] == "latch" for d in found}
    gm_lines = [f"print {spice_name(device)}[gm]" for device in devices.values()]
    text = NOISE.format(includes=env["includes"], gm="\n".join(gm_lines), low=NOISE_BAND[0] / 10,
                        high=NOISE_BAND[1] * 10, ln=nodes[0], lnb=nodes[1])
    output = spice(env["folder"], "noise", text)
    ln, lnb = printed(output, f"v({nodes[0]})"), printed(output, f"v({nodes[1]})")
    if abs(ln - lnb) > 1e-3:
        raise measure.MeasureError(f"noise: the latch is not at its metastable point (LN - LNB = {(ln - lnb) * 1e3:.3g} mV)")
    gm = {name: printed(output, f"{spice_name(device)}[gm]") for name, device in devices.items()}
    wave = measure.load(env["folder"] / "noise.txt", ["inoise_spectrum"], "frequency")
    band = (wave["frequency"] >= NOISE_BAND[0]) & (wave["frequency"] <= NOISE_BAND[1])
    if band.sum() < 3:
        raise measure.MeasureError("noise: too few points in the white band")
    density = float(np.mean(wave["inoise_spectrum"][band] ** 2))
    side = printed(output, "side")
    if side <= 0:
        raise measure.MeasureError(f"noise: latch-node capacitance {side * 1e15:.3g} fF")
    return density, gm, side, ln


def offset(groups, gm, coefficients, gain, common):
    """Bitline-referred offset sigma and its parts (V)."""
    def sigma(kind, found):
        return readpath.pelgrom(coefficients[kind, "delvto"], sum(netlist.area(d) for d in found))

    transfer = max(sigma("pmos", groups["transfer", side, "pmos"]) for side in ("sn", "snb"))
    sides = [(sum(gm[d.name] for d in groups["latch", "ln", kind]), sigma(kind, groups["latch", "ln", kind]))
             for kind in ("nmos", "pmos")]
    latch = readpath.latch_offset(sides)
    cs_area = min(sum(netlist.area(d) for d in groups["cs", side, "cmim"]) for side in ("sn", "snb"))
    cs = coefficients["cmim", "area"] / math.sqrt(cs_area)
    total = readpath.offset_sigma(transfer, latch, common, cs, gain)
    return total, {"transfer": transfer, "latch": latch, "cs": cs}


def first_reads_deck(text):
    """The read bench's deck (text) cut to its FAST run's first reads: of its two runs (tran STEP STOP, one a
    mode) the first ends at READ_STOP, and what follows its wrdata of read_fast.txt, up to .endc, is left out."""
    lines = [line for line in text.splitlines()[1:] if not line.strip().lower().startswith(".include")]
    runs = [index for index, line in enumerate(lines) if TRAN.match(line)]
    if len(runs) != 2:
        raise measure.MeasureError(f"benches/read.sp: {len(runs)} lines of tran STEP STOP, not one a mode")
    writes = [index for index in range(runs[0] + 1, runs[1]) if lines[index].lower().split()[:2] == ["wrdata", "read_fast.txt"]]
    ends = [index for index in range(runs[1] + 1, len(lines)) if lines[index].strip().lower() == ".endc"]
    if not writes or not ends:
        raise measure.MeasureError("benches/read.sp: no wrdata of read_fast.txt between its two runs, or no .endc after them")
    lines[runs[0]] = f"tran {TRAN.match(lines[runs[0]]).group(1)} {READ_STOP * 1e9:.4g}n"
    return lines[:writes[0] + 1] + lines[ends[0]:]


def transistors(env):
    """FAST access of the slice from the read bench's deck, run to the end of its read 2, or None when one of
    its reads 0 to 2 failed."""
    body = first_reads_deck((ROOT / "benches" / "read.sp").read_text())
    spice(env["folder"], "read", "* model: the read bench's first reads\n" + env["includes"] + "\n".join(body) + "\n")
    return first_reads(env["folder"] / "read_fast.txt", env["vdd"])


def first_reads(path, vdd):
    """The longer access of reads 1 and 2 in a read bench wave file (read 0 warms up), or None when one of reads
    0 to 2 failed; a run whose CLK does not hold those reads on their schedule fails."""
    wave = measure.load(path, ["v(clk)", "v(q)", "v(qb)", "v(expq)"])
    found = measure.reads(wave, vdd)
    period = READ_HIGH + READ_LOW
    schedule = [(READ_START + k * period, READ_START + k * period + READ_HIGH) for k in range(READ_COUNT)]
    phases = [(rise, fall) for rise, fall, *_ in found]
    if len(phases) != READ_COUNT or np.abs(np.subtract(phases, schedule)).max() > 0.1e-9:
        seen = ", ".join(f"{rise * 1e9:.2f} to {fall * 1e9:.2f}" for rise, fall in phases)
        raise measure.MeasureError(f"{path.name}: CLK high {seen or 'never'} ns, not {READ_COUNT} times "
                                   f"{READ_HIGH * 1e9:g} ns every {period * 1e9:g} ns from {READ_START * 1e9:g} ns")
    failed = [index for index, (*_, access) in enumerate(found) if access is None]
    for index in failed:
        print(f"{path.name}: read {index} failed or gave the wrong value")
    return None if failed else max(access for *_, access in found[1:])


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
    modes = sense(env, curve, i_cell, c_bl)
    (fast, extra_fast), (eco, extra_eco) = modes["fast"], modes["eco"]

    core = netlist.flatten(env["netlist"], "sense_core", KIT_DEVICES, "xcore.")
    nodes = latch_nodes(core)
    groups = latch_devices(core, nodes)
    density, gm, c_side, metastable = noise(env, groups, nodes)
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
    read_time = transistors(env)
    if read_time is None:
        print("the read bench's deck: a FAST read failed, so err_fast_pct has no value")
        return
    measure.emit("t_read_fast_ns", read_time * 1e9)
    measure.emit("err_fast_pct", 100 * abs(t_fast - read_time) / read_time)


if __name__ == "__main__":
    try:
        measure.run(main)
    except readpath.ModelError as error:
        print(f"model failed: {error}")
        sys.exit(1)

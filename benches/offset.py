"""offset: the bitline difference at which the sense amplifier's decision flips, found by bisection.

One ngspice session a mismatch sample: the column with its sense core and its own sense-enable chain, no
wordline raised, and a bench current that takes a charge from BL (positive) or BLB (negative) after the
precharge lets go and before the transfer starts. A first run with no charge finds those two edges, and is
also the bisection's first middle. The charge is bisected between the range's ends, which must decide
opposite ways; the figure is v(bl) - v(blb) when XFER rises, between the last charges on either side.
"""

import ctypes
import os
import re
import sys
from pathlib import Path

import numpy as np

import measure

RANGE = 6e-15        # coulombs each way: about 48 mV on the line at tt, near ten sigma
STEPS = 6            # halvings after the two ends: a bracket of 1.6 mV at tt, the figure at its middle, so
                     # under 0.8 mV off, which adds 0.5 mV rms to a spread of 5 mV in quadrature
START = 0.5e-9       # CLK rises after this reset phase
HIGH = 2.2e-9        # clock high: SAE comes 1.3 ns after CLK at tt, and the latch decides within 0.6 ns
SLOW_HIGH = 5e-9     # a run still undecided then is run again this long: on the extracted core a latch
                     # started 0.05 fC off its flip point took over 2.2 ns
MAX_STEP = 20e-12    # longest step: the latch regenerates on some 15 fF a side, which the default charge
                     # tolerance lets a longer step cross
RAMP = 10e-12        # edges of the charge's current
SHORTEST = 50e-12    # least time between the precharge's release and the transfer's start
PROBES = ("clk", "q", "qb", "pchb", "xfer", "bl", "blb")

DECK = """* offset of the sense path
.include "{header}"
.include "{netlist}"
.include "{root}/benches/periphery.spice"
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddl vddl 0 {{vdd}}
vddwl vddwl 0 {{vdd}}
vclk clks 0 pwl(0 0 {start:.4e} 0 {rise:.4e} {{vdd}})
rclk clks clk 1k
vlow lows 0 0
reco lows eco 1k
rwe lows we 1k
rrsel lows rselb0 1k
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb vdd 0 column
{held}
xcore bl blb vdd vdd vdd vdd vdd vdd rselb0 vdd vdd vdd 0 0 0 0 vdd vdd rst xfer sae eco q qb vb vtap vdd vddb 0 sense_core
xse clk eco we pchb rst xfer sae wlen wen vdd 0 sechain
* precharge gates of the three columns left out (3 x 7 fF)
xpl pchb 0 cparasitic c=21f
xlq q vddl 0 fo4
xlqb qb vddl 0 fo4
* the charge's currents, set by alter before each run
ibl bl 0 pwl(0 0 1n 0)
iblb blb 0 pwl(0 0 1n 0)
.ic {cells}
.end
"""


def bisect(decide, low, high, steps):
    """(low, high): the last points either side of where decide() changes, after steps halvings.

    decide(x) is 0 or 1. The ends must decide opposite ways, or there is nothing to find.
    """
    at_low, at_high = decide(low), decide(high)
    if at_low == at_high:
        raise measure.MeasureError(f"both ends of the range decide {at_low}")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle) == at_low:
            low = middle
        else:
            high = middle
    return low, high


def charge_window(time, clock, pchb, xfer, vdd):
    """(start, end) of the time for the charge: from PCHB's rise through 3/4 VDD, which leaves the precharge's
    PMOS a quarter of VDD of gate drive, under their threshold, to XFER's rise through 1/4 VDD, under the
    threshold of the transfer switch while SN sits reset at VSS."""
    rise = measure.crossing(time, clock, vdd / 2, True, time[0], time[-1])
    if rise is None:
        raise measure.MeasureError("CLK never rose")
    start = measure.crossing(time, pchb, 0.75 * vdd, True, rise, time[-1])
    end = measure.crossing(time, xfer, 0.25 * vdd, True, rise, time[-1])
    if start is None or end is None:
        raise measure.MeasureError(f"no {'PCHB' if start is None else 'XFER'} rise after CLK")
    if end - start < SHORTEST:
        raise measure.MeasureError(f"{(end - start) * 1e12:.0f} ps from the precharge's release to the transfer, "
                                   f"under {SHORTEST * 1e12:.0f} ps")
    return start, end


class Session:
    """An ngspice shared-library session that keeps one mismatch sample across alterparam and reset."""

    def __init__(self, lines):
        self.text = []
        self.lib = ctypes.CDLL("libngspice.so")
        send = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        stat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self.callbacks = (send(self._print), stat(lambda *_: 0), leave(self._exit))
        self.lib.ngSpice_Init(*self.callbacks, None, None, None, None)
        # the shared library reads no .spiceinit: run the start-up file that the batch program would read
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not (Path(folder) / ".spiceinit").is_file():
            raise measure.MeasureError("no .spiceinit in SPICE_USERINIT_DIR, so the device models can't be loaded")
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(os.path.expandvars(line.strip()))
        self.load(lines)

    def load(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.lib.ngSpice_Circ(array)
        self.check("loading the deck")

    def operating_point(self):
        """{node: voltage} of the operating point, the simulator's own inner nodes left out."""
        self.command("op")
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        plot = self.lib.ngSpice_CurPlot()
        names, index = [], 0
        found = self.lib.ngSpice_AllVecs(plot)
        while found[index]:
            names.append(found[index].decode())
            index += 1
        nodes = [name for name in names if re.fullmatch(r"[a-z][\w.]*", name)]
        if not nodes:
            raise measure.MeasureError("the operating point has no node voltages")
        return {name: float(self.vector(name)[0]) for name in nodes}

    def _print(self, text, _id, _user):
        self.text.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.text.append(f"stderr Error: ngspice exited with {status}")
        return 0

    def check(self, doing):
        found = [index for index, line in enumerate(self.text) if "rror" in line or "Timestep too small" in line or "aborted" in line]
        text, self.text = self.text, []
        if found:
            context = " ".join(line.strip() for line in text[found[0]:found[0] + 3])
            raise measure.MeasureError(f"ngspice failed {doing}: {context}")

    def command(self, text):
        self.lib.ngSpice_Command(text.encode())
        self.check(text)

    def vector(self, name):
        class Info(ctypes.Structure):
            _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                        ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(Info)
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.length:
            raise measure.MeasureError(f"ngspice has no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, (info.contents.length,)).copy()


def pulse(charge, window):
    """ngspice vector of a current that takes charge (C) as a trapezoid within window (start, end)."""
    start, end = window
    level = charge / (end - start - RAMP)
    return f"[ 0 0 {start:.6e} 0 {start + RAMP:.6e} {level:.6e} {end - RAMP:.6e} {level:.6e} {end:.6e} 0 ]"


def simulate(session, charge, vdd, window=None):
    """(decision, v(bl) - v(blb) at XFER's rise, {probe: wave}) for one charge, taken within window; the
    sources change by alter, which keeps the sample's mismatch and spares a new parse."""
    if window:
        session.command(f"alter @ibl[pwl] = {pulse(max(charge, 0.0), window)}")
        session.command(f"alter @iblb[pwl] = {pulse(max(-charge, 0.0), window)}")
    elif charge:
        raise measure.MeasureError("a charge with no window to take it in")
    for high_time in (HIGH, SLOW_HIGH):
        session.command(f"tran 20p {START + high_time:.4e} 0 {MAX_STEP:.4e}")
        wave = {name: session.vector(name) for name in ("time", *PROBES)}
        time = wave["time"]
        at = time.searchsorted(time[-1] - 0.05e-9)
        high, low = max(wave["q"][at], wave["qb"][at]), min(wave["q"][at], wave["qb"][at])
        if high >= 0.75 * vdd and low <= 0.25 * vdd:
            break
    else:
        raise measure.MeasureError(f"undecided at the end of CLK high: q {wave['q'][at]:.3f} V, qb {wave['qb'][at]:.3f} V")
    rise = measure.crossing(time, wave["xfer"], vdd / 2, True, START, time[-1])
    if rise is None:
        raise measure.MeasureError("XFER never rose")
    difference = np.interp(rise, time, wave["bl"] - wave["blb"])
    return int(wave["q"][at] > wave["qb"][at]), difference, wave


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = " ".join(f"v(xcol.x{row}.q)=0" for row in range(16))
    held = "\n".join(f"xh{row} wl{row} vddwl 0 wlheld" for row in range(16))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=Path.cwd(),
                       held=held, cells=cells, start=START, rise=START + 50e-12)
    os.chdir(folder)
    session = Session(deck.split("\n"))
    # every run repeats the same operating point, which takes the simulator some 900 iterations from
    # scratch: found once, it is handed back as nodesets, and each run's takes a few
    nodes = session.operating_point()
    nodesets = [f"+ v({name})={value:.9g}" for name, value in sorted(nodes.items())]
    deck = deck.replace("\n.end", "\n.nodeset\n" + "\n".join(nodesets) + "\n.end")
    (folder / "offset.sp").write_text(deck)
    session.load(deck.split("\n"))
    session.command(f"save {' '.join(PROBES)}")
    # no charge: the edges that bound the charge, and the decision at the range's middle
    decision, difference, wave = simulate(session, 0.0, vdd)
    window = charge_window(wave["time"], wave["clk"], wave["pchb"], wave["xfer"], vdd)
    seen = {0.0: (decision, difference)}

    def decide(charge):
        if charge not in seen:
            seen[charge] = simulate(session, charge, vdd, window)[:2]
        return seen[charge][0]

    low, high = bisect(decide, -RANGE, RANGE, STEPS)
    measure.emit("offset_mv", (seen[low][1] + seen[high][1]) / 2 * 1e3)
    measure.emit("flip_charge_fc", (low + high) / 2 * 1e15)
    measure.emit("charge_window_ps", (window[1] - window[0]) * 1e12)


if __name__ == "__main__":
    measure.run(main)

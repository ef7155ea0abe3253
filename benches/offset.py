"""offset: the bitline difference at which the sense amplifier's decision flips, found by bisection.

One ngspice session a mismatch sample: the column with its sense core and its own sense-enable chain, no
wordline raised, and a bench current that takes a charge from BL (positive) or BLB (negative) before the
transfer. The charge is bisected between the range's ends, which must decide opposite ways; the figure
is v(bl) - v(blb) when XFER rises, at the last charge tried.
"""

import ctypes
import os
import sys
from pathlib import Path

import numpy as np

import measure

RANGE = 6e-15        # coulombs each way: about 63 mV on a 95 fF line, over ten sigma
STEPS = 9            # halvings after the two ends: under 0.3 mV of resolution
PULSE = (0.15e-9, 0.2e-9)   # start after CLK rises, and width, of the charge taken: over before XFER rises
HIGH = 5e-9          # clock high: time for a latch started a fraction of a millivolt off its flip point

DECK = """* offset of the sense path
.include "{header}"
.include "{netlist}"
.include "{root}/benches/periphery.spice"
.param qx=0
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
vddl vddl 0 {{vdd}}
vddwl vddwl 0 {{vdd}}
vclk clks 0 pwl(0 0 1n 0 1.05n {{vdd}} {fall:.4e} {{vdd}} {fall_end:.4e} 0)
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
ibl bl 0 pwl(0 0 {t0:.4e} 0 {t1:.4e} {{max(qx,0)/{width}}} {t2:.4e} {{max(qx,0)/{width}}} {t3:.4e} 0)
iblb blb 0 pwl(0 0 {t0:.4e} 0 {t1:.4e} {{max(-qx,0)/{width}}} {t2:.4e} {{max(-qx,0)/{width}}} {t3:.4e} 0)
.ic {cells}
.end
"""


def bisect(decide, low, high, steps):
    """The point between low and high where decide() changes, after steps halvings.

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
    return (low + high) / 2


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
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.lib.ngSpice_Circ(array)
        self.check("loading the deck")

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


def simulate(session, charge, vdd):
    """(decision, v(bl) - v(blb) at XFER's rise) for one charge."""
    session.command(f"alterparam qx={charge:.6e}")
    session.command("reset")
    session.command(f"tran 20p {1e-9 + HIGH + 0.2e-9:.4e}")
    time = session.vector("time")
    wave = {name: session.vector(name) for name in ("q", "qb", "xfer", "bl", "blb")}
    rise = measure.crossing(time, wave["xfer"], vdd / 2, True, 1e-9, time[-1])
    if rise is None:
        raise measure.MeasureError("XFER never rose")
    at = time.searchsorted(1e-9 + HIGH - 0.05e-9)
    high, low = max(wave["q"][at], wave["qb"][at]), min(wave["q"][at], wave["qb"][at])
    if high < 0.75 * vdd or low > 0.25 * vdd:
        raise measure.MeasureError(f"undecided at the end of CLK high: q {wave['q'][at]:.3f} V, qb {wave['qb'][at]:.3f} V")
    difference = np.interp(rise, time, wave["bl"] - wave["blb"])
    return int(wave["q"][at] > wave["qb"][at]), difference


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    width = PULSE[1]
    t0 = 1.025e-9 + PULSE[0]
    cells = " ".join(f"v(xcol.x{row}.q)=0" for row in range(16))
    held = "\n".join(f"xh{row} wl{row} vddwl 0 wlheld" for row in range(16))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=Path.cwd(),
                       fall=1.05e-9 + HIGH, fall_end=1.1e-9 + HIGH, held=held, cells=cells, width=width,
                       t0=t0, t1=t0 + 10e-12, t2=t0 + width, t3=t0 + width + 10e-12)
    (folder / "offset.sp").write_text(deck)
    os.chdir(folder)
    session = Session(deck.split("\n"))
    seen = {}

    def decide(charge):
        seen[charge] = simulate(session, charge, vdd)
        return seen[charge][0]

    flip = bisect(decide, -RANGE, RANGE, STEPS)
    nearest = min(seen, key=lambda charge: abs(charge - flip))
    measure.emit("offset_mv", seen[nearest][1] * 1e3)
    measure.emit("flip_charge_fc", flip * 1e15)


if __name__ == "__main__":
    measure.run(main)

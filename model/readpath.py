"""MIMSA read path: bitline signal, charge transfer, latch regeneration and the chance that a read fails."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm


class ModelError(Exception):
    """A model input that is missing, not a number or out of its physical range."""


@dataclass(frozen=True)
class Mode:
    """What the sense path does in one mode (FAST or ECO)."""

    t_sae: float      # CLK 50 % to SAE 50 %, s
    t_read: float     # the cell's window: its charge up to XFER's fall over its current at full WL, s
    gain: float       # SN split over BL split
    split_offset: float   # SN split with no BL split (the core's own offset), V
    swing: float      # VDD - VTAP: the transfer stops when a line reaches VTAP, V
    t_latch0: float   # SAE 50 % to Q 50 % with an SN split of VDD/2 (start and output stage), s
    tau: float        # regeneration time constant, s


@dataclass(frozen=True)
class Corner:
    """Block figures at one corner."""

    vdd: float
    i_cell: float         # cell read current, WL at VDD, line held at VDD, A
    sigma_cell: float     # local mismatch of i_cell, relative
    c_bl: float           # bitline capacitance, F
    sigma_offset: float   # bitline-referred offset, V
    sigma_noise: float    # bitline-referred latch noise (estimate from .noise), V
    fast: Mode
    eco: Mode

    def __post_init__(self):
        for name, value in vars(self).items():
            if isinstance(value, Mode):
                check(value)
            elif not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} is not a number: {value!r}")
            elif value < 0 or (value == 0 and name not in ("sigma_offset", "sigma_noise", "sigma_cell")):
                raise ModelError(f"{name} must be positive: {value!r}")


def check(mode):
    for name, value in vars(mode).items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a number: {value!r}")
        if name != "split_offset" and value <= 0:
            raise ModelError(f"{name} must be positive: {value!r}")


# wordline window: the time at full current that gives the cell's charge as its wordline rises and falls,
# up to the moment that XFER isolates the sense nodes
def read_window(time, wordline, curve_v, curve_i, i_cell, start, stop):
    """time, wordline: the WL wave (s, V); curve_v, curve_i: the cell current against WL voltage."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ModelError("no wordline samples in the read")
    current = np.interp(wordline[inside], curve_v, curve_i, left=0.0)
    return float(np.trapezoid(current, time[inside])) / i_cell


# bitline signal: the cell's charge on the line
def bitline_signal(corner, mode):
    return corner.i_cell * mode.t_read / corner.c_bl


# transfer: the line that the cell pulled down gives less charge to its Cs, until it reaches VTAP;
# the worse of reading 0 and 1 loses the core's own offset
def sense_split(corner, mode):
    return mode.gain * min(bitline_signal(corner, mode), mode.swing) - abs(mode.split_offset)


# latch: regeneration from the split at SAE to half the supply, then the output stage
def latch_delay(corner, mode, split):
    if split <= 0:
        raise ModelError(f"no SN split to regenerate from ({split * 1e3:.3g} mV)")
    return mode.t_latch0 + mode.tau * math.log(corner.vdd / 2 / split)


def access(corner, mode):
    """CLK 50 % to Q or QB 50 %, s."""
    return mode.t_sae + latch_delay(corner, mode, sense_split(corner, mode))


# offset: threshold mismatch by Pelgrom's law, sigma = A / sqrt(W L)
def pelgrom(coefficient, area):
    return coefficient / math.sqrt(area)


def latch_offset(sides):
    """SN-referred offset of a latch from its sides' devices at the metastable point.

    sides: [(gm, sigma_vt)] for the devices of each type on one side (the pull-down and the pull-up of SN);
    the other side is the same. A threshold step on one device moves the balance by gm.dVt over the sum of
    the side's gm, and both sides count.
    """
    total = sum(gm for gm, _ in sides)
    if total <= 0:
        raise ModelError("latch devices with no transconductance")
    return math.sqrt(2 * sum((gm * sigma) ** 2 for gm, sigma in sides)) / total


def offset_sigma(sigma_transfer, sigma_latch, common_mode, sigma_cs, gain):
    """Bitline-referred offset: the transfer pair's thresholds directly, the latch and the Cs through the gain.

    sigma_transfer: one transfer device; sigma_latch: SN-referred (latch_offset); sigma_cs: one Cs, relative.
    """
    sense = sigma_latch ** 2 + 2 * (common_mode * sigma_cs) ** 2
    return math.sqrt(2 * sigma_transfer ** 2 + sense / gain ** 2)


def cell_sigma(sensitivities):
    """Relative sigma of the cell current from [(dI/dVt over I, sigma_vt)] of its devices."""
    return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in sensitivities))


# noise: the latch's input noise current integrated on the sense nodes over one regeneration time constant
def noise_sigma(current_density, tau, c_side, gain):
    """Bitline-referred latch noise, V: current_density in A^2/Hz (one-sided, across SN and SNB)."""
    return math.sqrt(current_density * tau) / c_side / gain


# failure: a read fails when offset and noise outweigh the signal (Gaussian, worse polarity)
def margin(corner, mode):
    signal = min(bitline_signal(corner, mode), mode.swing) - abs(mode.split_offset) / mode.gain
    spread = math.hypot(corner.sigma_cell * bitline_signal(corner, mode), corner.sigma_offset, corner.sigma_noise)
    if spread <= 0:
        raise ModelError("no spread: offset, noise and cell sigma are all zero")
    return signal / spread


def pfail(corner, mode):
    return float(norm.sf(margin(corner, mode)))

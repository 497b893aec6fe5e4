"""Model of the channel's gain, offset, noise, fixed-pattern noise, photon transfer and linearity."""

import math
from dataclasses import dataclass, field

import numpy as np

from carmine import noise

ELECTRON = 1.602176634e-19  # C
GAINS = (1, 2, 4, 8)
RESET_LEVEL = 1.2  # V, pixel and xin reset level
OUTPUT_SWING = 1.2  # V, differential, dark at -0.6 V
PIXEL_SWING = 0.4  # V, pixel node at gain 1 and 2

# Pixel full scale at each gain: the output swing over the gain, at most the pixel swing
FULL_SCALE = {gain: min(PIXEL_SWING, OUTPUT_SWING / gain) for gain in GAINS}

# The chain's gain is the slope between two pixel steps, 20% and 80% of full scale, as the
# transistor benches measure it, so the offsets of every block drop out.
STEP_FRACTIONS = (0.2, 0.8)


# BLOCK TRANSFERS

class OutOfRange(ValueError):
    """A level outside the range over which a block was measured."""


def signal_levels(gain, reset=RESET_LEVEL):
    """The two pixel levels between which a setting's gain is taken."""
    return tuple(reset - fraction * FULL_SCALE[gain] for fraction in STEP_FRACTIONS)


@dataclass
class Transfer:
    """A block's large-signal transfer, output against input, from a sweep or a set of runs."""
    inputs: np.ndarray
    outputs: np.ndarray

    def __post_init__(self):
        self.inputs = np.asarray(self.inputs, dtype=float)
        self.outputs = np.asarray(self.outputs, dtype=float)
        if self.inputs.shape != self.outputs.shape or self.inputs.size < 2:
            raise ValueError("a transfer needs two or more input and output pairs of equal count")
        if not (np.all(np.isfinite(self.inputs)) and np.all(np.isfinite(self.outputs))):
            raise ValueError("a transfer holds a value that is not finite")
        order = np.argsort(self.inputs)
        self.inputs, self.outputs = self.inputs[order], self.outputs[order]
        if np.any(np.diff(self.inputs) <= 0):
            raise ValueError("a transfer repeats an input")

    def __call__(self, level):
        level = np.asarray(level, dtype=float)
        if np.any(level < self.inputs[0]) or np.any(level > self.inputs[-1]):
            raise OutOfRange(f"level {level} outside the transfer's range "
                             f"{self.inputs[0]:.3f} to {self.inputs[-1]:.3f} V")
        if self.inputs.size >= 4:
            # A cubic through the nearest points keeps the slope of a smooth curve between samples
            return np.asarray(_local_cubic(self.inputs, self.outputs, level))
        return np.interp(level, self.inputs, self.outputs)

    def secant(self, low, high):
        """Slope between two input levels."""
        if low == high:
            raise ValueError("a secant needs two different levels")
        return float((self(high) - self(low)) / (high - low))


def _local_cubic(inputs, outputs, levels):
    levels = np.atleast_1d(levels)
    result = np.empty_like(levels)
    for index, level in enumerate(levels):
        nearest = np.sort(np.argsort(np.abs(inputs - level))[:4])
        coefficients = np.polyfit(inputs[nearest] - level, outputs[nearest], 3)
        result[index] = coefficients[-1]
    return result if result.size > 1 else result[0]


# CDS STAGE

def stage_gain(units, cu_over_cf, ota_gain, input_over_cf=0.0):
    """n Cu/Cf with the loss of a finite OTA gain: the loop gain is A0 beta, beta = Cf / (Cf + n Cu + Cin)."""
    if ota_gain <= 0:
        raise ValueError("OTA gain must be positive")
    ratio = units * cu_over_cf
    beta = 1.0 / (1.0 + ratio + input_over_cf)
    loop = ota_gain * beta
    return ratio * loop / (1.0 + loop)


# CHAIN

@dataclass
class Chain:
    """Block transfers of one channel at one corner.

    f1, f2: follower DC transfers. hold_cb, hold_cr, hold_cs: level held on each capacitor against the level
    that drove it, once its sampling or write switch has opened. share_cb, share_cr, share_cs: xin, precharged
    to the reset level, against the level held on that capacitor once its read switch has closed. stage: the
    CDS stage's gain at each setting, from the bank line to the differential output.

    Both levels of a line pass F1 and Cb; the reset level then goes to Cr and the signal level to Cs, and the
    stage takes the difference of their two reads.
    """
    f1: Transfer
    f2: Transfer
    hold_cb: Transfer
    share_cb: Transfer
    hold_cr: Transfer
    share_cr: Transfer
    hold_cs: Transfer
    share_cs: Transfer
    stage: dict = field(default_factory=dict)

    # Nodes of the signal path in order, and the block that leads to each
    NODES = ("pixel", "f1", "cb", "xin_copy", "f2_copy", "cs", "xin_read", "line")
    BLOCKS = ("f1", "hold_cb", "share_cb", "f2_copy", "hold_cs", "share_cs", "f2_read")

    def path(self, pixel, store="cs"):
        """Level at each node for one pixel level, stored on Cs (signal) or Cr (reset)."""
        hold, share = (self.hold_cs, self.share_cs) if store == "cs" else (self.hold_cr, self.share_cr)
        levels = {"pixel": pixel}
        levels["f1"] = self.f1(pixel)
        levels["cb"] = self.hold_cb(levels["f1"])
        levels["xin_copy"] = self.share_cb(levels["cb"])
        levels["f2_copy"] = self.f2(levels["xin_copy"])
        levels["cs"] = hold(levels["f2_copy"])
        levels["xin_read"] = share(levels["cs"])
        levels["line"] = self.f2(levels["xin_read"])
        return {node: float(value) for node, value in levels.items()}

    def output(self, gain, step, reset=RESET_LEVEL):
        """Differential output step for a pixel step, before the stage's own offset and references."""
        return self.stage[gain] * (self.path(reset, "cr")["line"] - self.path(reset - step)["line"])

    def terms(self, gain, reset=RESET_LEVEL):
        """Each block's slope between the two signal levels of a gain setting, and the stage's gain over n.

        The reset level is the same for both steps, so only the signal path sets the gain. Each slope is
        taken between the images of the two pixel levels at that block's input, so the product of the terms
        is the slope of the whole chain.
        """
        if gain not in self.stage:
            raise KeyError(f"no stage gain for setting {gain}")
        low, high = signal_levels(gain, reset)
        a, b = self.path(low), self.path(high)
        terms = {}
        for block, node_in, node_out in zip(self.BLOCKS, self.NODES[:-1], self.NODES[1:]):
            terms[block] = (b[node_out] - a[node_out]) / (b[node_in] - a[node_in])
        terms["stage"] = self.stage[gain] / gain
        return terms

    def offset(self, gain, reset=RESET_LEVEL):
        """Output of a dark pixel referred to the pixel node, from the difference of the Cr and Cs paths, in V."""
        return self.output(gain, 0.0, reset) / self.gain(gain)

    def gain(self, gain):
        """Chain gain from the pixel node to the differential output, in V/V."""
        return gain * math.prod(self.terms(gain).values())

    def gain_error_pct(self, gain):
        return (self.gain(gain) / gain - 1.0) * 100.0

    def linearity(self, gain, points=41, reset=RESET_LEVEL):
        """Deviation of the output from its best-fit line over the pixel full scale, in % of the output swing.

        The followers, holds and shares carry the curvature; the stage is linear.
        """
        steps = np.linspace(0.0, FULL_SCALE[gain], points)
        output = np.array([self.output(gain, step, reset) for step in steps])
        fit = np.polyfit(steps, output, 1)
        deviation = output - np.polyval(fit, steps)
        return steps, deviation / OUTPUT_SWING * 100.0


# OFFSET AND NOISE

def offset_referred(output_offsets, chain_gain):
    """Offset at the pixel node from output-referred terms that add, each in V."""
    if chain_gain <= 0:
        raise ValueError("chain gain must be positive")
    return sum(output_offsets) / chain_gain


def readout_noise(event_variances, chain_gain):
    """Readout noise at the pixel node, in V rms, from the independent sampling events at the pixel node.

    The six events are F1 onto Cb at reset and at signal, F2 onto Cr and onto Cs, the end of ph1 on the
    bank and the ph2 output; each is given here already referred to the pixel node at unit chain gain.
    """
    if len(event_variances) != 6:
        raise ValueError(f"six noise events expected, {len(event_variances)} given")
    return noise.total_rms(event_variances) / chain_gain


# FIXED-PATTERN NOISE

def line_fpn(signal, gain_sigma, offset_sigma):
    """Column-to-column spread at the pixel node for a signal, from the gain and offset spreads (V rms)."""
    return np.sqrt(offset_sigma ** 2 + (np.asarray(signal) * gain_sigma) ** 2)


# PHOTON TRANSFER

def conversion_gain(pixel_capacitance):
    """Volts at the pixel node for each electron."""
    if pixel_capacitance <= 0:
        raise ValueError("pixel capacitance must be positive")
    return ELECTRON / pixel_capacitance


def photon_transfer(signal, pixel_capacitance, read_noise, gain_sigma=0.0, offset_sigma=0.0):
    """Temporal and total noise at the pixel node against the signal there, all in V.

    Shot noise of the collected charge is sqrt(q S / C_pd); read noise adds as a variance; the
    fixed-pattern part adds for the total, as seen across the columns of one line.
    """
    signal = np.asarray(signal, dtype=float)
    if np.any(signal < 0):
        raise ValueError("signal must not be negative")
    shot = np.sqrt(signal * conversion_gain(pixel_capacitance))
    temporal = np.sqrt(shot ** 2 + read_noise ** 2)
    total = np.sqrt(temporal ** 2 + line_fpn(signal, gain_sigma, offset_sigma) ** 2)
    return {"shot": shot, "temporal": temporal, "total": total}


def full_well_electrons(gain, pixel_capacitance):
    """Electrons at the pixel's full scale for a gain setting."""
    return FULL_SCALE[gain] / conversion_gain(pixel_capacitance)

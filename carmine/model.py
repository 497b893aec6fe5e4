"""Model of the channel's gain, noise, fixed-pattern noise, photon transfer and linearity."""

import math
import re
from dataclasses import dataclass, field

import numpy as np

ELECTRON = 1.602176634e-19  # C
GAINS = (1, 2, 4, 8)
OUTPUT_SWING = 1.2  # V, differential, dark at -0.6 V
PIXEL_SWING = 0.4  # V, pixel node at gain 1 and 2

# Pixel full scale at each gain: the output swing over the gain, at most the pixel swing
FULL_SCALE = {gain: min(PIXEL_SWING, OUTPUT_SWING / gain) for gain in GAINS}

# The chain's gain is the slope between two pixel steps, 20% and 80% of full scale, as the
# transistor benches measure it, so the offsets of every block drop out.
STEP_FRACTIONS = (0.2, 0.8)


# PIXEL LEVELS

@dataclass(frozen=True)
class PixelLevels:
    """Pixel levels in V: the reset level, and for a setting run on transistors, the reset and signal level
    of each of its two steps as measured.

    The photocurrent already flows between the end of rst and the first sample, so each line's reset
    level falls with its step.
    """
    reset: float
    measured: dict = field(default_factory=dict)  # gain: ((reset, signal) of the low step, of the high step)

    def __post_init__(self):
        if not math.isfinite(self.reset):
            raise ValueError("the reset level is not finite")
        for gain in self.measured:
            low, high = self.steps(gain)
            if not (0 < low < high <= FULL_SCALE[gain] * 1.1):
                raise ValueError(f"steps {low:.4f} and {high:.4f} V are no pair within gain {gain}'s full scale")

    @classmethod
    def from_run(cls, resets, signals, gain=8):
        """Levels from a run that took two steps at one setting, each between its own reset and signal sample."""
        if len(resets) != 2 or len(signals) != 2:
            raise ValueError("two reset and two signal levels expected")
        pairs = tuple((float(reset), float(signal)) for reset, signal in zip(resets, signals))
        return cls(reset=float(np.mean(resets)), measured={gain: pairs})

    def pairs(self, gain):
        """(reset, signal) of a setting's two steps: as measured where a run took them, else the fractions of
        its full scale below the reset level."""
        if gain in self.measured:
            return self.measured[gain]
        return tuple((self.reset, self.reset - fraction * FULL_SCALE[gain]) for fraction in STEP_FRACTIONS)

    def steps(self, gain):
        return tuple(reset - signal for reset, signal in self.pairs(gain))

    def signals(self, gain):
        return tuple(signal for _, signal in self.pairs(gain))


# BLOCK TRANSFERS

class OutOfRange(ValueError):
    """A level outside the range over which a block was measured."""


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


# CDS STAGE CAPACITORS

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUMMING_NODES = ("inn", "inp")

# Nets of the core that move with the bank line, with each output, and the bank groups of each setting.
# In ph2 cfp joins fbp, which the channel joins to outp, and the CMFB's bottom plate sits on its output.
LINE_NETS = ("in", "linep")
PLUS_OUTPUT_NETS = ("outp", "fbp", "cfp", "xcmfb_botp")
MINUS_OUTPUT_NETS = ("outn", "fbn", "cfn", "xcmfb_botn")
GROUPS = {1: ("bg0",), 2: ("bg0", "bg1"), 4: ("bg0", "bg1", "bg2"), 8: ("bg0", "bg1", "bg2", "bg3")}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


@dataclass(frozen=True)
class Capacitor:
    """A capacitor of the flattened core: a MIM by its instance path, or a wiring capacitance by value."""
    path: str
    nodes: tuple
    value: float = None

    @property
    def is_mim(self):
        return self.value is None


def _subcircuits(netlist):
    """{name: (ports, body lines)} with continuation lines joined and comments dropped."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(words)
    return subcircuits


def core_capacitors(netlist, core="cds_core"):
    """Every MIM and plain capacitor of the core, flattened, with nets named as in the extraction (x1_n)."""
    subcircuits = _subcircuits(netlist)
    if core not in subcircuits:
        raise ValueError(f"no {core} subcircuit in the netlist")
    found = []

    def expand(name, prefix, mapping):
        ports, body = subcircuits[name]

        def net(local):
            return mapping.get(local, f"{prefix}_{local}" if prefix else local)

        for words in body:
            element = words[0][0]
            path = f"{prefix}.{words[0]}" if prefix else words[0]
            if element == "c":
                if len(words) < 4:
                    raise ValueError(f"capacitor line {' '.join(words)!r} is cut short")
                found.append(Capacitor(path, (net(words[1]), net(words[2])), spice_number(words[3])))
            elif element == "x":
                terminals = [word for word in words[1:] if "=" not in word]
                model = terminals[-1]
                if model == MIM:
                    found.append(Capacitor(path, (net(terminals[0]), net(terminals[1]))))
                elif model in subcircuits:
                    child_ports = subcircuits[model][0]
                    if len(child_ports) != len(terminals) - 1:
                        raise ValueError(f"{path} has {len(terminals) - 1} terminals for {len(child_ports)} ports")
                    expand(model, path.replace(".", "_") if prefix else words[0],
                           dict(zip(child_ports, (net(terminal) for terminal in terminals[:-1]))))

    expand(core, "", {})
    return found


def summing_node_capacitance(capacitors, mim_values):
    """{summing node: {net: farads}}: each summing node's capacitors to every other net, MIMs at their values."""
    nodes = {node: {} for node in SUMMING_NODES}
    for capacitor in capacitors:
        first, second = capacitor.nodes
        if first == second or not {first, second} & set(SUMMING_NODES):
            continue
        value = mim_values[capacitor.path] if capacitor.is_mim else capacitor.value
        if value <= 0:
            raise ValueError(f"{capacitor.path} has {value} F")
        for node, other in ((first, second), (second, first)):
            if node in nodes:
                nodes[node][other] = nodes[node].get(other, 0.0) + value
    empty = [node for node, nets in nodes.items() if not nets]
    if empty:
        raise ValueError(f"no capacitor on {', '.join(empty)}")
    return nodes


# CDS STAGE

def effective_ota_gain(outputs, gains, low, high):
    """Open-loop gain that gives the same error between two outputs: 1 over the mean of 1/A over that span.

    The input error of the OTA moves by the integral of dVout/A(Vout) between two outputs, so a gain that
    falls toward one end of the span counts by the part of the span where it falls.
    """
    outputs, gains = np.asarray(outputs, dtype=float), np.asarray(gains, dtype=float)
    order = np.argsort(outputs)
    outputs, gains = outputs[order], gains[order]
    if outputs.size < 2 or np.any(gains <= 0) or np.any(np.diff(outputs) <= 0):
        raise ValueError("the OTA gain needs two or more distinct outputs with positive gains")
    if low >= high or low < outputs[0] or high > outputs[-1]:
        raise OutOfRange(f"output span {low:.3f} to {high:.3f} V outside the OTA run's "
                         f"{outputs[0]:.3f} to {outputs[-1]:.3f} V")
    grid = np.linspace(low, high, 101)
    return 1.0 / float(np.mean(np.interp(grid, outputs, 1.0 / gains)))


@dataclass
class Stage:
    """The CDS stage in ph2 from the capacitance on each summing node and the OTA's open-loop gain.

    With S the capacitance from a summing node to the nets that move with the bank line, Cf the net
    capacitance to its own output (less that to the other output), and C the total on a summing node
    (the OTA input, and the capacitance between the two nodes twice, since they move apart),

        G = (S+ - S-) / (Cf + C / A) = (n Cu / Cf) / (1 + 1 / (A beta)),  beta = Cf / C
    """
    plus: dict  # net: F on inn
    minus: dict  # net: F on inp
    ota_input: float  # F, each OTA input to the tail

    def signal(self, side, gain):
        return sum(side.get(net, 0.0) for net in LINE_NETS + GROUPS[gain])

    def feedback(self):
        plus = sum(self.plus.get(net, 0.0) for net in PLUS_OUTPUT_NETS)
        plus -= sum(self.plus.get(net, 0.0) for net in MINUS_OUTPUT_NETS)
        minus = sum(self.minus.get(net, 0.0) for net in MINUS_OUTPUT_NETS)
        minus -= sum(self.minus.get(net, 0.0) for net in PLUS_OUTPUT_NETS)
        return (plus + minus) / 2

    def total(self):
        between = self.plus.get("inp", 0.0)
        return (sum(self.plus.values()) + sum(self.minus.values())) / 2 + self.ota_input + between

    def unit_over_feedback(self):
        """Cu/Cf, the mean unit of the plus bank with its wiring over the net feedback capacitance."""
        return (self.signal(self.plus, 8) - self.signal(self.minus, 8)) / 8 / self.feedback()

    def beta(self):
        return self.feedback() / self.total()

    def gain(self, gain, ota_gain):
        if ota_gain <= 0:
            raise ValueError("OTA gain must be positive")
        ratio = (self.signal(self.plus, gain) - self.signal(self.minus, gain)) / self.feedback()
        return ratio / (1 + 1 / (ota_gain * self.beta()))


def output_span(gain):
    """Differential outputs at the two steps of a setting: dark at -0.6 V, each step times the gain above it."""
    return tuple(-OUTPUT_SWING / 2 + gain * fraction * FULL_SCALE[gain] for fraction in STEP_FRACTIONS)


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
    levels: PixelLevels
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

    def output(self, gain, reset, signal):
        """Differential output for a line's reset and signal levels, before the stage's references."""
        return self.stage[gain] * (self.path(reset, "cr")["line"] - self.path(signal)["line"])

    def terms(self, gain):
        """Each block's slope between the two signal levels of a gain setting, and the stage's gain over n.

        Each slope is taken between the images of the two signal levels at that block's input, so where both
        steps share one reset level the product of the terms is the gain of the whole chain over n.
        """
        if gain not in self.stage:
            raise KeyError(f"no stage gain for setting {gain}")
        low, high = self.levels.signals(gain)
        a, b = self.path(low), self.path(high)
        terms = {}
        for block, node_in, node_out in zip(self.BLOCKS, self.NODES[:-1], self.NODES[1:]):
            terms[block] = (b[node_out] - a[node_out]) / (b[node_in] - a[node_in])
        terms["stage"] = self.stage[gain] / gain
        return terms

    def gain_to(self, node, gain, store="cs"):
        """Slope from the pixel node to a node of the path between a setting's two signal levels."""
        low, high = self.levels.signals(gain)
        return (self.path(high, store)[node] - self.path(low, store)[node]) / (high - low)

    def gain(self, gain):
        """Chain gain from the pixel node to the differential output between a setting's two steps, in V/V."""
        if gain not in self.stage:
            raise KeyError(f"no stage gain for setting {gain}")
        (reset_low, signal_low), (reset_high, signal_high) = self.levels.pairs(gain)
        low_step, high_step = self.levels.steps(gain)
        rise = self.output(gain, reset_high, signal_high) - self.output(gain, reset_low, signal_low)
        return rise / (high_step - low_step)

    def gain_error_pct(self, gain):
        return (self.gain(gain) / gain - 1.0) * 100.0

    def linearity(self, gain, points=41):
        """Deviation of the output from its best-fit line over the pixel full scale, in % of the output swing.

        The followers, holds and shares carry the curvature. The stage is taken as linear.
        """
        steps = np.linspace(0.0, FULL_SCALE[gain], points)
        reset = self.levels.reset
        output = np.array([self.output(gain, reset, reset - step) for step in steps])
        fit = np.polyfit(steps, output, 1)
        deviation = output - np.polyval(fit, steps)
        return steps, deviation / OUTPUT_SWING * 100.0


# NOISE

NOISE_EVENTS = ("f1_cb_reset", "f1_cb_signal", "f2_cr", "f2_cs", "ph1_bank", "ph2_output")


def readout_noise(events):
    """Readout noise at the pixel node, in V rms, from independent sampling events.

    Each event is its variance at the node where it is sampled and the gain from the pixel node to that
    node, so v_pix^2 = sum of variance / gain^2. An event taken at the output has the chain gain.
    """
    if sorted(events) != sorted(NOISE_EVENTS):
        raise ValueError(f"events {sorted(events)} given, {sorted(NOISE_EVENTS)} expected")
    total = 0.0
    for name, (variance, gain) in events.items():
        if not (math.isfinite(variance) and variance >= 0):
            raise ValueError(f"{name}: variance {variance} is not finite and positive")
        if not (math.isfinite(gain) and gain > 0):
            raise ValueError(f"{name}: gain {gain} from the pixel node is not finite and positive")
        total += variance / gain ** 2
    return math.sqrt(total)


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

    Shot noise of the collected charge is sqrt(q S / C_pd). Read noise adds as a variance, and the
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

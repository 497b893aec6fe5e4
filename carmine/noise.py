"""Integration, CDS weighting and referral of .noise spectra."""

import math

import numpy as np


# NGSPICE OUTPUT

def read_raw(path):
    """The vectors of an ascii ngspice raw file, as a dictionary of real arrays."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise ValueError(f"{path}: no variable list")
    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex data, expected a noise spectrum")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: variable or point count missing") from None
    if count < 1 or points < 2:
        raise ValueError(f"{path}: {count} variables and {points} points")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise ValueError(f"{path}: variable list cut short")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


def core_is_drawn(netlist):
    """True when a netlist holds cds_core as its flat extraction rather than its schematic."""
    body = []
    inside = False
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "cds_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            body.append(words)
    if not body:
        raise ValueError("no cds_core subcircuit in the netlist")
    return not any(words and words[-1] == "cds_ota" for words in body)


def read_figures(text, names):
    """Figures printed as 'name = number', the last of each name; every name must be there."""
    figures = {}
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        key = key.strip()
        if equals and key in names:
            try:
                figures[key] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ValueError(f"garbled figure line {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("figures missing from the log: " + ", ".join(missing))
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise ValueError("figures that are not finite: " + ", ".join(bad))
    return figures


def split_spectrum(vectors):
    """Frequency, total and flicker output noise densities (V^2/Hz) of one noise run.

    The flicker part is the sum of every generator whose name ends in 1overf, which
    ngspice saves when the analysis is given points per summary.
    """
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"noise output lacks {name}")
    flicker_names = [name for name in vectors if name.endswith("1overf")]
    if not flicker_names:
        raise ValueError("noise output holds no flicker generators")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    flicker = sum(np.asarray(vectors[name], dtype=float) ** 2 for name in flicker_names)
    if np.any(flicker > total * (1 + 1e-6) + 1e-40):
        raise ValueError("flicker part exceeds the total spectrum")
    return frequency, total, np.minimum(flicker, total)


# INTEGRATION

def _check_grid(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be one-dimensional and of equal length")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    return frequency, density


def band_integrals(frequency, density):
    """Integral of the density over each interval of the grid, taken as a power law in between."""
    frequency, density = _check_grid(frequency, density)
    low, high = frequency[:-1], frequency[1:]
    start, end = density[:-1], density[1:]
    ratio = high / low
    trapezoid = 0.5 * (start + end) * (high - low)

    positive = (start > 0) & (end > 0)
    result = trapezoid.copy()
    slope = np.zeros_like(start)
    slope[positive] = np.log(end[positive] / start[positive]) / np.log(ratio[positive])
    near_minus_one = positive & (np.abs(slope + 1) < 1e-9)
    power = positive & ~near_minus_one
    result[near_minus_one] = start[near_minus_one] * low[near_minus_one] * np.log(ratio[near_minus_one])
    exponent = slope[power] + 1
    result[power] = start[power] * low[power] * np.expm1(exponent * np.log(ratio[power])) / exponent
    return result


def cds_weight(frequency, interval, share=1.0):
    """Mean of the CDS difference filter 4 sin^2(pi f dt) over each interval of the grid, times share.

    The interval mean stands in for the filter because its ripple is far finer than the
    grid above 1/dt. One of the two samples carries a share of 0.5.
    """
    frequency = np.asarray(frequency, dtype=float)
    if interval <= 0:
        raise ValueError("the sampling interval must be positive")
    low, high = frequency[:-1], frequency[1:]
    argument = 2 * np.pi * interval
    mean_cos = (np.sin(argument * high) - np.sin(argument * low)) / (argument * (high - low))
    return share * (2 - 2 * mean_cos)


def sampled_variance(frequency, total, flicker=None, interval=None):
    """Variance (V^2) of one sample: white part in full, flicker part through its share of the CDS filter.

    Each of the two samples that one follower takes carries half the filter, so the pair
    adds up to the whole. With no interval the whole spectrum counts in full.
    """
    bands = band_integrals(frequency, total)
    if interval is None:
        return float(bands.sum())
    if flicker is None:
        raise ValueError("a CDS interval needs the flicker part")
    flicker_bands = band_integrals(frequency, flicker)
    white_bands = np.clip(bands - flicker_bands, 0, None)
    return float(white_bands.sum() + (flicker_bands * cds_weight(frequency, interval, 0.5)).sum())


# EVENTS

def worst(variances):
    """Name and value of the largest variance in a dictionary."""
    if not variances:
        raise ValueError("no variances to choose from")
    name = max(variances, key=lambda key: variances[key])
    return name, variances[name]


def refer(variance, gain_to_output, chain_gain):
    """Variance referred to the pixel node: scaled to the output, then divided by the chain gain."""
    if chain_gain <= 0 or gain_to_output <= 0:
        raise ValueError("gains must be positive")
    return variance * (gain_to_output / chain_gain) ** 2


EVENTS = ("f1_cb_reset", "f2_cr", "f1_cb_signal", "f2_cs", "ph1_bank", "ph2_output")
CHAIN_PARTS = ("gain_f1", "xin_share", "gain_f2", "gain_stage")


def setting_events(variances, parts):
    """Chain gain at one gain setting and its six events referred to the pixel node.

    The Cb events reach the output through two xin shares, F2 and the stage, and the Cr and
    Cs events through one share and the stage. The bank and output events are taken at the
    output. Only the stage gain differs between settings.
    """
    missing = [name for name in EVENTS if name not in variances]
    missing += [name for name in CHAIN_PARTS if name not in parts]
    if missing:
        raise ValueError("missing for the chain: " + ", ".join(missing))
    unknown = [name for name in list(variances) + list(parts) if name not in EVENTS + CHAIN_PARTS]
    if unknown:
        raise ValueError("not an event or a part of the chain: " + ", ".join(unknown))
    if any(not math.isfinite(value) or value < 0 for value in variances.values()):
        raise ValueError("variances must be finite and not negative")
    if any(not math.isfinite(value) or value <= 0 for value in parts.values()):
        raise ValueError("parts of the chain must be finite and positive")

    share = parts["xin_share"]
    chain = parts["gain_f1"] * share * parts["gain_f2"] * share * parts["gain_stage"]
    from_cb = share * parts["gain_f2"] * share * parts["gain_stage"]
    from_cr = share * parts["gain_stage"]
    to_output = {"f1_cb_reset": from_cb, "f2_cr": from_cr, "f1_cb_signal": from_cb, "f2_cs": from_cr,
                 "ph1_bank": 1.0, "ph2_output": 1.0}
    return chain, {event: refer(variances[event], to_output[event], chain) for event in EVENTS}


def total_rms(variances):
    """Root of the summed variances of independent events."""
    values = list(variances)
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise ValueError("variances must be finite and not negative")
    return math.sqrt(sum(values))


# SOURCES

def _source_path(name):
    """Instance path of a noise source from its ngspice vector name."""
    path = name[len("onoise") + 1:]
    if len(path) > 2 and path[1] == "." and path[0].isalpha():
        path = path[2:]  # element letter of a source inside a subcircuit
    return path


def source_spectra(vectors):
    """Total and flicker output densities (V^2/Hz) of each noise source, keyed by instance path.

    ngspice saves every source's total under onoise.<letter>.<path> or onoise_<path>, with its
    flicker part under the same name plus .1overf or _1overf, and its other generators under
    further suffixes. The totals must add up to onoise_spectrum, so a source that is missed or
    counted twice fails.
    """
    if "onoise_spectrum" not in vectors:
        raise ValueError("noise output lacks onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in names if name + ".1overf" in vectors or name + "_1overf" in vectors]
    if not totals:
        raise ValueError("noise output holds no per-source vectors")
    generators = {name for name in names for total in totals
                  if name != total and (name.startswith(total + ".") or name.startswith(total + "_"))}
    unread = [name for name in names if name not in totals and name not in generators]
    if unread:
        raise ValueError("noise vectors of no known source: " + ", ".join(sorted(unread)[:5]))

    sources = {}
    for name in totals:
        flicker_name = name + ".1overf" if name + ".1overf" in vectors else name + "_1overf"
        total = np.asarray(vectors[name], dtype=float) ** 2
        flicker = np.asarray(vectors[flicker_name], dtype=float) ** 2
        path = _source_path(name)
        if path in sources:
            raise ValueError(f"two noise sources named {path}")
        sources[path] = (total, np.minimum(flicker, total))

    spectrum = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    summed = sum(total for total, _ in sources.values())
    if not np.allclose(summed, spectrum, rtol=1e-6, atol=1e-40):
        raise ValueError("the sources do not add up to the total output noise")
    return sources


def group_variances(frequency, sources, groups, interval=None):
    """Sampled variance of each group of sources, the rest under 'other'.

    A source belongs to the first group that names it or a subcircuit above it. A group
    that takes no source fails, since its path no longer matches the netlist.
    """
    result = {name: 0.0 for name in groups}
    taken = {name: 0 for name in groups}
    result["other"] = 0.0
    for path, (total, flicker) in sources.items():
        owner = next((name for name, prefixes in groups.items()
                      if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)), "other")
        result[owner] += sampled_variance(frequency, total, flicker, interval)
        if owner in taken:
            taken[owner] += 1
    empty = [name for name, count in taken.items() if count == 0]
    if empty:
        raise ValueError("no noise source under " + ", ".join(empty))
    return result


def check_sum(parts, whole, tolerance=0.02):
    """The parts of an event must add up to its variance (integration differs by interpolation only)."""
    parts = list(parts)
    if whole <= 0 or abs(sum(parts) - whole) > tolerance * whole:
        raise ValueError(f"the sources add up to {sum(parts):.4g} V^2 against {whole:.4g} V^2")


# FROZEN BANK CHARGE

def frozen_charge(stage, cr_node, gain, vdd, probe="100k", units=8):
    """Netlist and control lines that sum the charges left on the summing node when ph1e opens.

    The output sees (Cf plate) + (Cu/Cf)(each bank plate) - (Ctot/Cf)(summing node), all at that instant. Each
    plate's weight comes from an AC run with ph1e open, in which a current into Cr drives the bank line and ref+
    drives the Cf plate. Below gain 8 the unselected units sit on vcm but still hold charge on inn, so every
    plate keeps its weight and the measured bank ratio is shared by the selected units.
    """
    lines = [
        f"icr 0 {cr_node} dc 0 ac 0",
        f"e_plate plate 0 {stage}.cfp {stage}.cfn 1",
        f"e_bg0 bank0 plate {stage}.bg0 0 1",
        f"e_bg1 bank1 bank0 {stage}.bg1 0 1",
        f"e_bg2 bank2 bank1 {stage}.bg2 0 2",
        f"e_bg3 bank3 bank2 {stage}.bg3 0 4",
        f"e_line line bank3 {stage}.linem 0 -8",
        f"e_node frozen line {stage}.inn {stage}.inp -10",
    ]
    control = [
        "alter vq_ph1e dc=0",
        "alter icr acmag=1",
        f"ac lin 1 {probe} {probe}",
        f"let line_share = real(v({stage}.inn)/v({stage}.linep))",
        "set line_share = $&line_share",
        "alter icr acmag=0",
        "alter vrefps acmag=1",
        f"ac lin 1 {probe} {probe}",
        f"let plate_share = real(v({stage}.inn)/v({stage}.cfp))",
        "alter vrefps acmag=0",
        f"alter vq_ph1e dc={vdd}",
        "let bank_over_cf = $line_share/plate_share",
        "let total_over_cf = 1/plate_share",
        "print bank_over_cf total_over_cf",
        f"let unit_over_cf = bank_over_cf/{gain}",
        "let gain_node = -total_over_cf",
        "let gain_unit = unit_over_cf",
        "let gain_pair = 2*unit_over_cf",
        "let gain_quad = 4*unit_over_cf",
        f"let gain_line = -{units}*unit_over_cf",
        "alter e_bg0 gain=$&gain_unit",
        "alter e_bg1 gain=$&gain_unit",
        "alter e_bg2 gain=$&gain_pair",
        "alter e_bg3 gain=$&gain_quad",
        "alter e_line gain=$&gain_line",
        "alter e_node gain=$&gain_node",
    ]
    return lines, control

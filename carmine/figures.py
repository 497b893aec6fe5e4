"""Figures that a bench prints as `name = number` lines in its ngspice log."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """{name: [values in printed order]} for each wanted name; every name must appear with numbers only."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1] in found:
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"{match[1]} is printed as {match[2]!r}, which is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{match[1]} is printed as {match[2]!r}")
            found[match[1]].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise ValueError(f"the log prints no {', '.join(missing)}")
    return found


def read_single(text, names):
    """{name: value} for figures that the log must print exactly once."""
    found = read_figures(text, names)
    for name, values in found.items():
        if len(values) != 1:
            raise ValueError(f"{name} is printed {len(values)} times")
    return {name: values[0] for name, values in found.items()}

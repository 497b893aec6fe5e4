"""Each block's shortest bench at the corners and at the crossings that the specification's ranges allow."""

import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/carmine.toml")
LIMITS = Path("signoff/carmine.limits.toml")
BENCHES = ("follower", "tgate", "hold", "xin", "driver", "ota", "gain_cds", "settling", "stability", "startup",
           "noise", "psrr", "power", "gain_chain", "line", "linearity")
SIGNOFF_CORNERS = ("tt", "slow", "fast")

# name, process, vdd, temp, passives
CROSSINGS = (
    ("slow_hot", "ss", 1.62, 105, "high"),
    ("fast_low_supply", "ff", 1.62, 105, "low"),
    ("fast_cold", "ff", 1.98, -40, "low"),
    ("slow_passives_low", "ss", 1.62, -40, "low"),
    ("fast_passives_high", "ff", 1.98, 105, "high"),
)
# Reasons for the misses that the last run showed, printed beside them
REASONS = {
    "startup_cm": "the bench runs the phases through the 2 us supply ramp, so line 1's pixel is reset at 0.6 V and "
                  "its conversion clips, and at 1.62 V the clipped outputs sit at the middle of the rails, 0.79 V; "
                  "kept as the row startup_cm_slow_hot, unmet after three recorded attempts",
    "follower_headroom_pixel": "hot, not at -40 C, is where this case is tightest: at 1.62 V the output cascode "
                               "M4C and the mirror M4 share the 0.37 V above a 1.25 V output, and at 105 C the "
                               "cascode's Vdsat is 35 to 45 mV higher, so it keeps about 70 mV over it and its "
                               "gm/gds falls from 46 to 19 (operating points of F2 at slow, slow_hot and "
                               "fast_low_supply); the channel never takes either follower to 1.25 V, since the "
                               "highest input is the dark reset level near 1.21 V, and over 0.8 to 1.2 V the same "
                               "crossings keep 57.4 dB or more; listed, not mended",
    "follower_headroom_transfer": "as for the pixel follower",
    "pm_reset": "the column hold is open in the reset phase, so the OTA's reset loop sees little load, and low "
                "capacitors take away more of it; kept in signoff/pending, because a row's `at` cannot set a "
                "corner's resistors and capacitors",
}
GAIN_ROWS = ("channel_corners", "gain_chain_g1", "gain_chain_g2", "gain_chain_g4", "gain_chain_g8")
GAIN_SPREAD_PCT = 2.0


# CONFIGURATION

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"no TOML form for {value!r}")


def scratch_config(paths):
    """The project's configuration with the crossings as corners of their own.

    Rows that carry a crossing of their own (`at`) are left out, because the run would repeat them at every corner.
    """
    merged = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        data.pop("include", None)
        for key, value in data.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged[key] = value
    merged["spec"] = [spec for spec in merged.get("spec", []) if "at" not in spec]
    merged["fault"] = []
    for name, process, vdd, temp, passives in CROSSINGS:
        merged["corner"].append({"name": name, "process": process, "vdd": vdd, "temp": temp,
                                 "res": passives, "cap": passives})

    lines = []
    for key, value in merged.items():
        if not isinstance(value, (dict, list)) or (isinstance(value, list) and value and not isinstance(value[0], dict)):
            lines.append(f"{key} = {toml_value(value)}")
    for key, value in merged.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]"] + [f"{name} = {toml_value(item)}" for name, item in value.items()]
    for key, value in merged.items():
        if isinstance(value, list) and value and isinstance(value[0], dict):
            for table in value:
                lines += ["", f"[[{key}]]"] + [f"{name} = {toml_value(item)}" for name, item in table.items()]
    return "\n".join(lines) + "\n"


def read_rows(paths):
    """Rows judged at every corner: name, figure, bounds, unit; rows with samples or `at` are left out."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            if "samples" in spec or "at" in spec:
                continue
            bench = spec["figure"].split(".")[0]
            if bench not in BENCHES:
                continue
            rows.append({"name": spec["name"], "min": spec.get("min"), "max": spec.get("max"),
                         "unit": spec.get("unit", ""), "stretch": spec.get("stretch", False)})
    if not rows:
        raise ValueError("no rows read from " + ", ".join(str(path) for path in paths))
    return rows


# RESULTS

def read_values(path):
    """Values of each row at each corner from signoff's values.csv: {(row, corner): [value, ...]}."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: garbled value in {record}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: value is not finite in {record}")
            values.setdefault((record["row"], record["where"]), []).append(value)
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def margin(value, low, high):
    """Distance inside the nearest bound, negative when outside."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise ValueError("a row with neither bound")
    return min(margins)


def worst(values, low, high):
    """The value with the least margin to the bounds."""
    if not values:
        raise ValueError("no values to judge")
    return min(values, key=lambda value: margin(value, low, high))


def spread(values):
    return max(values) - min(values)


# REPORT

def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        if row["min"] == -row["max"]:
            return f"within {row['max']:g}"
        return f"{row['min']:g} to {row['max']:g}"
    if row["min"] is not None:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def table(rows, values, corners):
    header = "| Row | Limit | Unit | " + " | ".join(corners) + " |"
    lines = [header, "|" + "---|" * (3 + len(corners))]
    missed = []
    for row in rows:
        cells = []
        for corner in corners:
            found = values.get((row["name"], corner))
            if not found:
                cells.append("not run")
                missed.append((row["name"], corner, "not run"))
                continue
            value = worst(found, row["min"], row["max"])
            if margin(value, row["min"], row["max"]) < 0:
                tag = "stretch, missed" if row["stretch"] else "MISSED"
                cells.append(f"{value:.4g} {tag}")
                if not row["stretch"]:
                    missed.append((row["name"], corner, f"{value:.4g}"))
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {row['name']} | {limit_text(row)} | {row['unit']} | " + " | ".join(cells) + " |")
    return lines, missed


def gain_spread(values, corners):
    found = [value for name in GAIN_ROWS for corner in corners for value in values.get((name, corner), [])]
    if not found:
        raise ValueError("no gain rows in the results")
    return min(found), max(found)


def report(rows, values, run_name):
    corners = list(SIGNOFF_CORNERS) + [crossing[0] for crossing in CROSSINGS]
    lines, missed = table(rows, values, corners)
    low, high = gain_spread(values, corners)
    settings = "\n".join(f"| {name} | {process} | {vdd} V | {temp} C | {passives} |"
                         for name, process, vdd, temp, passives in CROSSINGS)
    text = [
        "# Corners and crossings",
        "",
        f"Made by `make crossings` ({run_name}). Each bench below ran once at the three sign-off corners and at",
        "the five crossings that the specification's ranges allow, on the schematic, with the drawn core extracted",
        "where it has a layout. Mismatch rows (offset_g8, gain_ratio_sigma) and the whole-channel frames bench are",
        "not part of this run. A row with a crossing setting of its own (`at`) is signed off by `signoff run` and",
        "not repeated here. Each cell holds the worst value at that corner.",
        "",
        "| Crossing | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
        "| tt | tt | 1.8 V | 27 C | typical |",
        "| slow | ss | 1.62 V | -40 C | high |",
        "| fast | ff | 1.98 V | 105 C | low |",
        settings,
        "",
        "Benches: " + ", ".join(f"`{bench}`" for bench in BENCHES) + ".",
        "",
        *lines,
        "",
        "## Gain spread",
        "",
        f"The channel and gain_chain rows read {low:+.2f}% to {high:+.2f}% over every corner and crossing above "
        f"(limit within {GAIN_SPREAD_PCT:g}%).",
        "",
        "## Missed",
        "",
    ]
    if low < -GAIN_SPREAD_PCT or high > GAIN_SPREAD_PCT:
        missed.append(("gain spread", "all", f"{low:+.2f} to {high:+.2f}%"))
    if missed:
        text += [f"- {name} at {corner}: {value}" + (f" ({REASONS[name]})" if name in REASONS else "")
                 for name, corner, value in missed]
    else:
        text.append("Nothing: every binding row and the gain spread are met at every corner and crossing.")
    return "\n".join(text) + "\n", missed


# RUN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--cores", default="6")
    parser.add_argument("--report", default="doc/crossings.md")
    parser.add_argument("--values", help="read this values.csv instead of running the benches")
    parser.add_argument("--run", help="the run that made those values, for the report (with --values)")
    args = parser.parse_args()

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(scratch_config([LIMITS, CONFIG]))
    if args.values:
        values_path = Path(args.values)
    else:
        corners = ",".join(list(SIGNOFF_CORNERS) + [crossing[0] for crossing in CROSSINGS])
        command = ["signoff", "sim", str(config), *BENCHES, "--corner", corners, "--samples", "0",
                   "-j", args.cores, "--out", str(folder / "run")]
        print(" ".join(command), flush=True)
        result = subprocess.run(command)
        if result.returncode != 0:
            print(f"signoff sim exited {result.returncode}; the table shows what it left", file=sys.stderr)
        values_path = folder / "run" / "spec" / "values.csv"

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    run_name = f"commit {commit.stdout.strip()}" if commit.returncode == 0 else "no commit"
    if args.values:
        if not args.run:
            raise ValueError("--values needs --run, the run that made them")
        run_name = args.run
    rows = read_rows([LIMITS, CONFIG])
    text, missed = report(rows, read_values(values_path), run_name)
    Path(args.report).write_text(text)
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError, KeyError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(2)

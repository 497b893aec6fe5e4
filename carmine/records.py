"""Records of the model that are too long for CI: line fixed-pattern noise, full linearity and photon transfer."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from carmine import figures, model

CONFIG = Path("signoff/carmine.toml")
RECORDS = Path("build/records")
SIGNOFF_CORNERS = ("tt", "slow", "fast")
# Each run of a bench is one ngspice process, and the block-only model bench runs its decks one at a time
JOBS = 6

FPN_SAMPLES = 48
PTC_SAMPLES = 12  # when the fpn record's runs are not there
SIGNAL_FRACTIONS = (("dark", 0.0), ("half", 0.5), ("full", 1.0))
PIXEL_LEVELS = (1.2, 1.15, 1.1, 1.05, 1.0, 0.9, 0.8)  # V, as the pixel_cap deck sets them
RESET_LEVEL = 1.2  # V, vrst
LEVEL_TOLERANCE = 0.01  # V


class RecordError(Exception):
    pass


# CONFIGURATION

def records_config(project_config=CONFIG):
    """The project's configuration plus the block-only model bench, with and without its noise runs, and the
    pixel node deck."""
    with open(project_config, "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle).get("bench", [])}
    if "model" not in benches or "cell" not in benches["model"]:
        raise RecordError(f"{project_config} has no model bench with its cells")
    cells = ", ".join(f'"{cell}"' for cell in benches["model"]["cell"])
    return "\n".join([
        f'include = "{project_config}"',
        "",
        "[[bench]]",
        'name = "model_blocks"',
        'command = "build/venv/bin/python benches/model.py --blocks"',
        f"cell = [{cells}]",
        f"minutes = {benches['model'].get('minutes', 20)}",
        "",
        "[[bench]]",
        'name = "model_noise"',
        'command = "build/venv/bin/python benches/model.py --blocks --noise"',
        f"cell = [{cells}]",
        f"minutes = {benches['model'].get('minutes', 20)}",
        "",
        "[[bench]]",
        'name = "pixel_cap"',
        'deck = "benches/records/pixel_cap.sp"',
        "",
    ])


def write_config(folder):
    folder.mkdir(parents=True, exist_ok=True)
    # A run that stops part way must leave no run.json behind, or a later record would read its folders
    (folder / "run.json").unlink(missing_ok=True)
    path = folder / "records.toml"
    path.write_text(records_config())
    result = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"signoff validate {path} failed:\n{result.stdout}{result.stderr}")
    return path


# The pages that the records write. One commit makes all three records, so a record's own pages, written and
# not yet committed, do not count as a change to the tree.
RECORD_PAGES = tuple(f"doc/{name}.{kind}" for name in ("fpn", "linearity", "ptc") for kind in ("md", "png"))


def tree_state():
    """The commit that the tree holds; a tree with uncommitted changes other than the record pages is refused."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], capture_output=True, text=True)
    if commit.returncode != 0 or status.returncode != 0 or not commit.stdout.strip():
        raise RecordError("git could not name the tree")
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] not in RECORD_PAGES]
    if changed:
        raise RecordError(f"the tree has uncommitted changes ({', '.join(changed[:5])}); a record runs on a commit")
    return commit.stdout.strip()


def check_commit(state):
    """A record is written by the commit that made its runs."""
    commit = tree_state()
    if commit != state["commit"]:
        raise RecordError(f"the runs were made on commit {state['commit']} and the tree now holds {commit}")
    return commit


# RUNS

def simulate(config, benches, out, corners, samples=None):
    """One signoff sim call; its own output goes to OUT.log beside the folder."""
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "--out", str(out),
               "-j", str(JOBS)]
    if samples is not None:
        command += ["--samples", str(samples)]
    started = time.monotonic()
    with open(f"{out}.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited {result.returncode}, see {out}.log")
    return {"command": " ".join(command), "seconds": round(time.monotonic() - started)}


def write_run(folder, target, commit, calls, samples=None, **more):
    state = {"target": target, "commit": commit, "calls": calls, **more}
    if samples is not None:
        state["samples"] = samples
    (folder / "run.json").write_text(json.dumps(state, indent=1) + "\n")


def read_run(folder):
    path = folder / "run.json"
    if not path.is_file():
        raise RecordError(f"no {path}: the record's runs are missing")
    try:
        state = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    for key in ("target", "commit", "calls"):
        if key not in state:
            raise RecordError(f"{path} has no {key}")
    return state


# READING RUN FOLDERS

def bench_folder(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"no run folder {folder}")
    return folder


def log_text(folder):
    for name in ("command.log", "run.log"):
        path = Path(folder) / name
        if path.is_file():
            return path.read_text()
    raise RecordError(f"{folder} holds neither command.log nor run.log")


def read_once(folder, names):
    """{name: value} for figures that the run must print exactly once."""
    try:
        return figures.read_single(log_text(folder), names)
    except ValueError as error:
        raise RecordError(f"{folder}: {error}") from None


def read_list(folder, names):
    try:
        return figures.read_figures(log_text(folder), names)
    except ValueError as error:
        raise RecordError(f"{folder}: {error}") from None


SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", re.MULTILINE)


def seed_of(folder):
    """The seed of a sample: a command bench's run has it in header.spice, a deck's in its run.sp."""
    paths = [Path(folder) / name for name in ("header.spice", "run.sp") if (Path(folder) / name).is_file()]
    if not paths:
        raise RecordError(f"{folder} holds neither header.spice nor run.sp")
    path = paths[0]
    seeds = SEED.findall(path.read_text())
    if len(seeds) != 1:
        raise RecordError(f"{path}: {len(seeds)} seed lines")
    return int(seeds[0])


def sample_folders(out, bench, corner, samples):
    """The folders of samples 1 to N at a corner, exactly N of them."""
    folder = bench_folder(out, bench)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for entry in folder.iterdir():
        match = pattern.match(entry.name)
        if match and entry.is_dir():
            found[int(match[1])] = entry
    if sorted(found) != list(range(1, samples + 1)):
        raise RecordError(f"{folder}: {len(found)} samples at {corner} where {samples} were asked")
    return [found[index] for index in range(1, samples + 1)]


def corner_folder(out, bench, corner):
    folder = bench_folder(out, bench) / corner
    if not folder.is_dir():
        raise RecordError(f"no run folder {folder}")
    return folder


def read_linearity(path):
    """{gain: (steps in V, deviations in % of the output swing)} from the model bench's linearity.csv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no {path}")
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["gain", "pixel_step_v", "deviation_pct"]:
            raise RecordError(f"{path}: header {header}")
        for number, row in enumerate(reader, start=2):
            if len(row) != 3:
                raise RecordError(f"{path}:{number}: {len(row)} fields")
            try:
                gain, step, deviation = int(row[0]), float(row[1]), float(row[2])
            except ValueError:
                raise RecordError(f"{path}:{number}: unreadable {row}") from None
            if gain not in model.GAINS or not (math.isfinite(step) and math.isfinite(deviation)):
                raise RecordError(f"{path}:{number}: no such setting or a value that is not finite in {row}")
            curves.setdefault(gain, ([], []))
            curves[gain][0].append(step)
            curves[gain][1].append(deviation)
    missing = [gain for gain in model.GAINS if len(curves.get(gain, ((), ()))[0]) < 3]
    if missing:
        raise RecordError(f"{path}: too few points at gain {', '.join(map(str, missing))}")
    return {gain: (np.array(steps), np.array(deviations)) for gain, (steps, deviations) in sorted(curves.items())}


# STATISTICS

def sigma(values):
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RecordError(f"a spread needs two or more finite values, got {values.tolist()}")
    return float(np.std(values, ddof=1))


def correlation(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size < 3 or sigma(first) == 0 or sigma(second) == 0:
        raise RecordError("a correlation needs two equal sets of three or more values that vary")
    return float(np.corrcoef(first, second)[0, 1])


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RecordError("no values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def fpn_table(gain_sigma_pct, offset_sigma_v):
    """FPN at the pixel node for each gain and signal fraction: {gain: {tag: (V, % of full scale)}}."""
    table = {}
    for gain in model.GAINS:
        full_scale = model.FULL_SCALE[gain]
        table[gain] = {}
        for tag, fraction in SIGNAL_FRACTIONS:
            value = float(model.line_fpn(fraction * full_scale, gain_sigma_pct[gain] / 100, offset_sigma_v))
            table[gain][tag] = (value, value / full_scale * 100)
    return table


def swing_capacitance(levels, capacitances, top, bottom):
    """Charge over a swing divided by the swing: the mean of C(V) from bottom to top, C linear between levels."""
    levels = np.asarray(levels, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if levels.size < 2 or levels.shape != capacitances.shape or np.any(capacitances <= 0):
        raise RecordError("capacitance needs two or more levels with positive values")
    order = np.argsort(levels)
    levels, capacitances = levels[order], capacitances[order]
    if not (levels[0] <= bottom < top <= levels[-1]):
        raise RecordError(f"the swing {bottom:.3f} to {top:.3f} V is outside the probed levels")
    grid = np.union1d(levels[(levels > bottom) & (levels < top)], [bottom, top])
    values = np.interp(grid, levels, capacitances)
    charge = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return float(charge / (top - bottom))


def dynamic_range_db(full_well, read_noise):
    if full_well <= 0 or read_noise <= 0:
        raise RecordError("dynamic range needs a positive full well and read noise")
    return 20 * math.log10(full_well / read_noise)


# RECORD READERS

HOLD_TERMS = ("loss_hold_cb_pct", "loss_hold_cs_pct")


def model_spread(out, samples, corner="tt"):
    """Gain error of every sample at each setting and the hold terms at gain 8, in %, and the seeds."""
    folders = sample_folders(out, "model_blocks", corner, samples)
    names = [f"gain_error_g{gain}_pct" for gain in model.GAINS]
    errors = {gain: [] for gain in model.GAINS}
    holds = {name: [] for name in HOLD_TERMS}
    for folder in folders:
        values = read_once(folder, names + list(HOLD_TERMS))
        for gain in model.GAINS:
            errors[gain].append(values[f"gain_error_g{gain}_pct"])
        for name in HOLD_TERMS:
            holds[name].append(values[name])
    return errors, holds, [seed_of(folder) for folder in folders]


def offset_spread(out, samples, corner="tt"):
    folders = sample_folders(out, "offset", corner, samples)
    offsets = [read_once(folder, ["offset_mv"])["offset_mv"] for folder in folders]
    return offsets, [seed_of(folder) for folder in folders]


def spreads(out, samples):
    """Gain and offset sigmas from one signoff folder holding model_blocks and offset samples at tt."""
    errors, holds, model_seeds = model_spread(out, samples)
    offsets, offset_seeds = offset_spread(out, samples)
    hold_sum = np.add(*(holds[name] for name in HOLD_TERMS))
    return {
        "hold_sigma_pct": {name: sigma(values) for name, values in holds.items()},
        "hold_correlation": correlation(*(holds[name] for name in HOLD_TERMS)),
        "hold_sum_sigma_pct": sigma(hold_sum),
        "g8_without_holds_sigma_pct": sigma(np.add(errors[8], hold_sum)),
        "g1_g8_correlation": correlation(errors[1], errors[8]),
        "gain_sigma_pct": {gain: sigma(values) for gain, values in errors.items()},
        "gain_mean_pct": {gain: float(np.mean(values)) for gain, values in errors.items()},
        "offset_sigma_v": sigma(offsets) / 1000,
        "offset_mean_v": float(np.mean(offsets)) / 1000,
        "model_seeds": model_seeds,
        "offset_seeds": offset_seeds,
    }


def model_linearity(out, corner):
    """Deviation curves at a corner, checked against the worst figures that the run printed."""
    folder = corner_folder(out, "model_blocks", corner)
    curves = read_linearity(folder / "linearity.csv")
    printed = read_once(folder, [f"inl_g{gain}_pct" for gain in model.GAINS])
    for gain, (_, deviation) in curves.items():
        if abs(np.max(np.abs(deviation)) - printed[f"inl_g{gain}_pct"]) > 1e-3:
            raise RecordError(f"{folder}: linearity.csv and inl_g{gain}_pct disagree")
    return curves


def pixel_capacitance(out, corner="tt"):
    folder = corner_folder(out, "pixel_cap", corner)
    found = read_list(folder, ["pix_level_v", "c_pix_ff"])
    levels, capacitances = found["pix_level_v"], found["c_pix_ff"]
    if len(levels) != len(PIXEL_LEVELS) or len(capacitances) != len(PIXEL_LEVELS):
        raise RecordError(f"{folder}: {len(levels)} levels and {len(capacitances)} capacitances, "
                          f"{len(PIXEL_LEVELS)} expected")
    for level, wanted in zip(levels, PIXEL_LEVELS):
        if abs(level - wanted) > LEVEL_TOLERANCE:
            raise RecordError(f"{folder}: the pixel node sat at {level:.4f} V where {wanted} V was set")
    return np.array(PIXEL_LEVELS), np.array(capacitances) * 1e-15


def read_noise(out, bench, corner="tt"):
    """Readout noise at the pixel node at each gain, in V rms, from the model or the noise bench."""
    folder = corner_folder(out, bench, corner)
    values = read_once(folder, [f"noise_g{gain}_uv" for gain in model.GAINS])
    return {gain: values[f"noise_g{gain}_uv"] * 1e-6 for gain in model.GAINS}


# TEXT

def seed_text(seeds):
    if not seeds:
        raise RecordError("no seeds")
    if list(seeds) == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def run_lines(target, state, extra=()):
    lines = [f"The record was made by `make {target}` on commit {state['commit']}, with no uncommitted changes",
             "besides the record pages when the runs started and when the record was written, with these runs:",
             ""]
    for call in state["calls"]:
        lines.append(f"- `{call['command']}` ({call['seconds'] / 60:.0f} min)")
    lines += list(extra)
    return lines + [""]


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def figure(path, draw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=(4, 3), dpi=100)
    draw(axes)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    axes.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    if not path.is_file() or path.stat().st_size > 60_000:
        raise RecordError(f"{path} is missing or over 60 kB")


# FPN

def run_fpn(folder, samples):
    commit = tree_state()
    config = write_config(folder)
    call = simulate(config, ["model_blocks", "offset"], folder / "runs", ["tt"], samples)
    write_run(folder, "fpn", commit, [call], samples)


def write_fpn(folder, samples, doc):
    state = read_run(folder)
    check_commit(state)
    if state.get("samples") != samples:
        raise RecordError(f"{folder}: the runs hold {state.get('samples')} samples where {samples} were asked")
    found = spreads(folder / "runs", samples)
    table = fpn_table(found["gain_sigma_pct"], found["offset_sigma_v"])

    def draw(axes):
        for gain in model.GAINS:
            signal = np.linspace(0, model.FULL_SCALE[gain], 50)
            spread = model.line_fpn(signal, found["gain_sigma_pct"][gain] / 100, found["offset_sigma_v"])
            axes.plot(signal * 1000, spread * 1e6, label=f"gain {gain}")
        axes.set_xlabel("signal at the pixel node (mV)", fontsize=8)
        axes.set_ylabel("line FPN at the pixel node (uV rms)", fontsize=8)
        axes.set_ylim(bottom=0)

    figure(doc / "fpn.png", draw)

    gain_rows = [[str(gain), f"{found['gain_mean_pct'][gain]:+.3f}", f"{found['gain_sigma_pct'][gain]:.4f}"]
                 for gain in model.GAINS]
    fpn_rows = []
    for gain in model.GAINS:
        cells = [f"{table[gain][tag][0] * 1e6:.1f}" for tag, _ in SIGNAL_FRACTIONS]
        cells += [f"{table[gain][tag][1]:.4f}" for tag, _ in SIGNAL_FRACTIONS]
        fpn_rows.append([str(gain), f"{model.FULL_SCALE[gain] * 1000:.0f}", *cells])

    lines = [
        "# Line fixed-pattern noise",
        "",
        "Every column of a line has its own channel, so a uniform scene leaves a column-to-column spread",
        "in the output. Referred to the pixel node, the spread at a signal S below the reset level is",
        "",
        "    FPN(S) = sqrt(sigma_offset^2 + (S sigma_gain)^2)",
        "",
        "where sigma_gain is the relative spread of the chain gain and sigma_offset that of the residual",
        "offset. Both come from fixed-seed mismatch runs at the typical corner (tt, 1.8 V, 27 C).",
        "",
        "- The gain spread is the model's. Each sample runs the block runs of the model bench (followers,",
        "  holds, xin shares, the OTA and the capacitors of the extracted core) and the model composes the",
        "  chain gain between 20% and 80% of full scale at each setting.",
        "- The offset spread is a transistor figure. The offset bench converts a dark pixel through the whole",
        "  channel at gain 8 and refers the output to the pixel node.",
        "",
        "## Spreads",
        "",
        *table_lines(["Gain", "Mean gain error (%)", "Sigma of gain error (%)"], gain_rows),
        "",
        f"The residual offset at gain 8 has a mean of {found['offset_mean_v'] * 1e6:.0f} uV and a sigma of "
        f"{found['offset_sigma_v'] * 1e6:.1f} uV at the pixel node.",
        "The mean is common to every column and does not add to the FPN.",
        "",
        "## FPN at the pixel node",
        "",
        *table_lines(["Gain", "Full scale (mV)", "Dark (uV)", "Half scale (uV)", "Full scale (uV)",
                      "Dark (% FS)", "Half scale (% FS)", "Full scale (% FS)"], fpn_rows),
        "",
        "![Line FPN against signal](fpn.png)",
        "",
        "## Limits of the record",
        "",
        "- The offset was simulated at gain 8 only, and its sigma is applied at every gain. Parts of the",
        "  offset that arise after the bank (the ph1e shorts, the OTA's finite gain) are fixed at the output,",
        "  so at lower gains they weigh more at the pixel node and the dark FPN there may be larger than shown.",
        "- The gain spread comes from block runs composed by the model, not from the transistor chain.",
        "  The bench writes Cb from F1 and Cr and Cs from F2 through their own switches and drivers, around",
        "  one xin, over every level on the same devices, and the signal level passes Cb and then Cs.",
        f"  The losses of those two holds add to a sigma of {found['hold_sum_sigma_pct']:.3f}% at gain 8, against "
        f"{found['g8_without_holds_sigma_pct']:.3f}% for the gain-8 error",
        f"  without them. The two losses correlate at {found['hold_correlation']:.2f}, and the gain-8 and gain-1 "
        f"errors at {found['g1_g8_correlation']:.2f}.",
        "- The gain and offset spreads come from separate mismatch draws, one in the model bench's block runs",
        "  and one in the offset bench's channel, so the record cannot show a correlation between a column's",
        "  gain and its offset. The formula above takes them as independent.",
        "- Sigmas are sample standard deviations over the samples named below.",
        "",
        "## Run",
        "",
        *run_lines("fpn", state, [
            f"- {samples} samples at tt, seeds {seed_text(found['model_seeds'])} for the model blocks and "
            f"{seed_text(found['offset_seeds'])} for the offset bench"]),
    ]
    (doc / "fpn.md").write_text("\n".join(lines))
    return found, table


# LINEARITY

def run_linearity(folder):
    commit = tree_state()
    config = write_config(folder)
    call = simulate(config, ["model_blocks", "linearity"], folder / "runs", SIGNOFF_CORNERS)
    write_run(folder, "linearity", commit, [call])


def write_linearity(folder, doc):
    state = read_run(folder)
    check_commit(state)
    out = folder / "runs"
    curves = {corner: model_linearity(out, corner) for corner in SIGNOFF_CORNERS}
    transistor = {corner: read_once(corner_folder(out, "linearity", corner), ["inl_pct"])["inl_pct"]
                  for corner in SIGNOFF_CORNERS}

    def draw(axes):
        for gain, (steps, deviation) in curves["tt"].items():
            axes.plot(steps * 1000, deviation, label=f"gain {gain}")
        axes.set_xlabel("pixel step (mV)", fontsize=8)
        axes.set_ylabel("deviation from best fit (% of 1.2 V)", fontsize=8)

    figure(doc / "linearity.png", draw)

    rows = []
    for corner in SIGNOFF_CORNERS:
        worst = {gain: worst_abs(deviation) for gain, (_, deviation) in curves[corner].items()}
        rows.append([corner, *(f"{abs(worst[gain]):.4f}" for gain in model.GAINS), f"{transistor[corner]:.4f}"])
    model_worst = {gain: max(abs(worst_abs(curves[corner][gain][1])) for corner in SIGNOFF_CORNERS)
                   for gain in model.GAINS}
    rows.append(["worst", *(f"{model_worst[gain]:.4f}" for gain in model.GAINS),
                 f"{max(transistor.values()):.4f}"])
    sweep = ", ".join(f"{model.FULL_SCALE[gain] * 1000:.0f} mV at gain {gain}" for gain in model.GAINS)

    lines = [
        "# Linearity",
        "",
        "The CDS stage is a capacitor ratio and is linear to first order, so the curvature of the channel",
        "comes from the followers, the holds on Cb, Cr and Cs and the two xin shares of each level. The model",
        "takes each of these as its large-signal transfer from the block runs of the model bench at the",
        "corner, passes 41 pixel steps through the whole path and fits a line to the output. Steps span the",
        f"full scale of each setting ({sweep}).",
        "",
        "We give the largest deviation from that line in % of the 1.2 V output swing. The gain 1 column",
        "beside it is the only transistor figure of this record. It comes from the linearity bench, which runs",
        "the whole channel at gain 1 for six steps from 0 to 400 mV and fits its own line. The specification",
        "holds that figure within 0.5% of the 1.2 V output full scale, the unit in which the nonlinearity_g1",
        "row states it.",
        "",
        "The model takes the stage as linear at each setting (its gain from the capacitors and the OTA's",
        "gain between the two steps), so the OTA's gain over the output range and any charge injection that",
        "depends on the signal are outside its curves.",
        "",
        "## Nonlinearity",
        "",
        *table_lines(["Corner", "Model g1 (% of 1.2 V)", "Model g2 (% of 1.2 V)", "Model g4 (% of 1.2 V)",
                      "Model g8 (% of 1.2 V)", "Transistors g1 (% of 1.2 V)"], rows),
        "",
        "The curves at tt are plotted below. Those at slow and fast are in the table only.",
        "",
        "![Deviation from the best-fit line at tt](linearity.png)",
        "",
        "## Run",
        "",
        *run_lines("linearity", state, [
            "- corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 105 C), "
            "nominal devices with no mismatch"]),
    ]
    (doc / "linearity.md").write_text("\n".join(lines))
    return curves, transistor


# PHOTON TRANSFER

def run_ptc(folder, fpn_folder, samples):
    commit = tree_state()
    config = write_config(folder)
    calls = [simulate(config, ["pixel_cap", "model_noise", "noise"], folder / "runs", ["tt"])]
    if (fpn_folder / "run.json").is_file():
        if read_run(fpn_folder)["commit"] == commit:
            write_run(folder, "ptc", commit, calls, spread="fpn")
            return
    calls.append(simulate(config, ["model_blocks", "offset"], folder / "spread", ["tt"], samples))
    write_run(folder, "ptc", commit, calls, samples, spread="own")


def write_ptc(folder, fpn_folder, doc):
    state = read_run(folder)
    commit = check_commit(state)
    if state.get("spread") == "fpn":
        spread_state, spread_out, source = read_run(fpn_folder), fpn_folder / "runs", "the fpn record's runs"
        if spread_state["commit"] != commit:
            raise RecordError(f"the fpn record's runs are of commit {spread_state['commit']}, not {commit}")
    elif state.get("spread") == "own":
        spread_state, spread_out, source = state, folder / "spread", "runs of this record"
    else:
        raise RecordError(f"{folder / 'run.json'} names no source of the spreads")
    samples = spread_state.get("samples")
    if not isinstance(samples, int):
        raise RecordError(f"no sample count in the run.json of {spread_out.parent}")
    found = spreads(spread_out, samples)

    out = folder / "runs"
    levels, capacitances = pixel_capacitance(out)
    noise = read_noise(out, "model_noise")
    bench_noise = read_noise(out, "noise")

    swing = {}
    curves = {}
    for gain in model.GAINS:
        bottom = round(RESET_LEVEL - model.FULL_SCALE[gain], 6)
        capacitance = swing_capacitance(levels, capacitances, RESET_LEVEL, bottom)
        volts_per_electron = model.conversion_gain(capacitance)
        full_well = model.full_well_electrons(gain, capacitance)
        electrons = np.logspace(0, math.log10(full_well), 60)
        result = model.photon_transfer(electrons * volts_per_electron, capacitance, noise[gain],
                                       found["gain_sigma_pct"][gain] / 100, found["offset_sigma_v"])
        swing[gain] = (capacitance, volts_per_electron, full_well)
        curves[gain] = (electrons, result["temporal"] / volts_per_electron, result["total"] / volts_per_electron)

    def draw(axes):
        for index, gain in enumerate(model.GAINS):
            electrons, temporal, total = curves[gain]
            colour = f"C{index}"
            axes.loglog(electrons, temporal, color=colour, label=f"gain {gain}")
            axes.loglog(electrons, total, color=colour, linestyle="--", linewidth=0.8)
        axes.set_xlabel("signal (e-)", fontsize=8)
        axes.set_ylabel("noise (e- rms), total dashed", fontsize=8)

    figure(doc / "ptc.png", draw)

    rows = []
    for gain in model.GAINS:
        capacitance, volts_per_electron, full_well = swing[gain]
        read_electrons = noise[gain] / volts_per_electron
        rows.append([str(gain), f"{model.FULL_SCALE[gain] * 1000:.0f}", f"{capacitance * 1e15:.2f}",
                     f"{volts_per_electron * 1e6:.2f}", f"{full_well:.0f}", f"{noise[gain] * 1e6:.1f}",
                     f"{bench_noise[gain] * 1e6:.1f}", f"{read_electrons:.2f}",
                     f"{dynamic_range_db(full_well, read_electrons):.1f}"])
    level_rows = [[f"{level:.3f}", f"{value * 1e15:.2f}"] for level, value in zip(levels, capacitances)]
    spread_runs = [call["command"] for call in spread_state["calls"] if "model_blocks" in call["command"]]

    lines = [
        "# Photon transfer",
        "",
        "The photodiode integrates its charge on the pixel node, so the conversion gain is q/C_pd, and the",
        "full well of a setting is its pixel full scale over that gain. We take C_pd from an AC probe of the",
        "pixel node at tt with the bench's photodiode capacitor, the channel's reset device (off, its well",
        "on vrst) and the pixel follower's input loaded by its sampling switch and Cb. The probe reads the",
        "susceptance at 100 kHz at the pixel levels below.",
        "",
        *table_lines(["Pixel level (V)", "C_pd (fF)"], level_rows),
        "",
        "Each setting uses the mean of C_pd over its own swing, from the 1.2 V reset level down to its full",
        "scale, which is the charge held over that swing divided by the swing.",
        "",
        "## Transfer curve",
        "",
        "The temporal noise is the photon shot noise of the collected charge with the readout noise in",
        f"quadrature. The total adds the line FPN from the gain and offset spreads at tt of {source}.",
        "The readout noise is the model's at tt. It is the sum of six sampling events, each from a .noise",
        "run of the blocks that take part in it, referred to the pixel node by the model's gain to the node",
        "where it is sampled. Photodiode reset is excluded. The noise bench's estimate, from .noise of the",
        "whole channel in each sampling configuration, is given beside it.",
        "",
        *table_lines(["Gain", "Full scale (mV)", "C_pd over the swing (fF)", "Conversion gain (uV/e-)",
                      "Full well (e-)", "Read noise, model (uV rms)", "Read noise, noise bench (uV rms)",
                      "Read noise, model (e- rms)", "Dynamic range (dB)"], rows),
        "",
        "![Temporal and total noise against signal at tt](ptc.png)",
        "",
        "Dynamic range is the full well over the model's read noise. FPN is left out of it, because a",
        "flat-field correction removes it.",
        "",
        "## Run",
        "",
        *run_lines("ptc", state, [
            f"- gain and offset spreads from {source} on commit {spread_state['commit']}, {samples} samples at tt, "
            f"seeds {seed_text(found['model_seeds'])} (model blocks) and {seed_text(found['offset_seeds'])} (offset)",
            *(f"- spreads run: `{command}`" for command in spread_runs if spread_state is not state)]),
    ]
    (doc / "ptc.md").write_text("\n".join(lines))
    return swing, noise, bench_noise, found


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m carmine.records")
    parser.add_argument("record", choices=("fpn", "linearity", "ptc"))
    parser.add_argument("--samples", type=int, default=None)
    parser.add_argument("--reuse", action="store_true", help="write the record from the runs already made")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)
    folder = RECORDS / options.record
    fpn_folder = RECORDS / "fpn"
    try:
        if options.record == "fpn":
            samples = options.samples or FPN_SAMPLES
            if not options.reuse:
                run_fpn(folder, samples)
            found, table = write_fpn(folder, samples, options.doc)
            for gain in model.GAINS:
                print(f"fpn_g{gain}: gain sigma {found['gain_sigma_pct'][gain]:.4f}%, "
                      + ", ".join(f"{tag} {table[gain][tag][0] * 1e6:.1f} uV" for tag, _ in SIGNAL_FRACTIONS))
            print(f"offset sigma {found['offset_sigma_v'] * 1e6:.1f} uV")
        elif options.record == "linearity":
            if not options.reuse:
                run_linearity(folder)
            curves, transistor = write_linearity(folder, options.doc)
            for corner in SIGNOFF_CORNERS:
                print(f"{corner}: model " + ", ".join(
                    f"g{gain} {abs(worst_abs(curves[corner][gain][1])):.4f}%" for gain in model.GAINS)
                      + f", transistors g1 {transistor[corner]:.4f}%")
        else:
            if not options.reuse:
                run_ptc(folder, fpn_folder, options.samples or PTC_SAMPLES)
            swing, noise, bench_noise, _ = write_ptc(folder, fpn_folder, options.doc)
            for gain in model.GAINS:
                print(f"g{gain}: c_pd {swing[gain][0] * 1e15:.2f} fF, conversion gain {swing[gain][1] * 1e6:.2f} "
                      f"uV/e-, read noise {noise[gain] * 1e6:.1f} uV (model), {bench_noise[gain] * 1e6:.1f} uV "
                      "(noise bench)")
    except (RecordError, OSError) as error:
        print(f"record {options.record} failed: {error}", file=sys.stderr)
        return 1
    print(f"record {options.record} written to {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The datasheet's curves from bench runs at typical: gain steps, settling at gain 8, noise by event."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from carmine.figures import read_figures  # noqa: E402

GAINS = (1, 1, 2, 2, 4, 4, 8, 8)  # gain of each converted line in gain_chain
SETTLE_START = 64.15e-6  # rd_s closes in the settling bench
SETTLE_AT = 68.15e-6  # 4 us later
SETTLE_FINAL = 73.79e-6  # just before hold_e opens and the column hold freezes its charge
EVENTS = ("f1_cb_reset", "f2_cr", "f1_cb_signal", "f2_cs", "ph1_bank", "ph2_output")
EVENT_LABELS = ("F1 onto Cb,\nreset", "F2 onto Cr", "F1 onto Cb,\nsignal", "F2 onto Cs", "end of ph1", "ph2 output")


def small_figure():
    return plt.subplots(figsize=(4.2, 3.0), dpi=100)


# GAIN STEPS

def gain_steps(log):
    """Pixel and output steps of each converted line, grouped by gain."""
    figures = read_figures(Path(log).read_text(errors="replace"), ["pixel_step_v", "output_v"])
    pixel, output = figures["pixel_step_v"], figures["output_v"]
    if len(pixel) != len(GAINS) or len(output) != len(GAINS):
        raise ValueError(f"{log}: {len(GAINS)} lines expected, found {len(pixel)} steps and {len(output)} outputs")
    # Each output is the differential level; its step is taken from the zero level of the gain's pair
    steps = {}
    for gain in sorted(set(GAINS)):
        lines = [index for index, value in enumerate(GAINS) if value == gain]
        (a, b) = lines
        slope = (output[b] - output[a]) / (pixel[b] - pixel[a])
        zero = output[a] - slope * pixel[a]
        steps[gain] = ([pixel[a], pixel[b]], [output[a] - zero, output[b] - zero], slope)
    return steps


def plot_gain_steps(log, picture):
    steps = gain_steps(log)
    figure, axes = small_figure()
    for color, (gain, (pixel, output, slope)) in zip(("C0", "C1", "C2", "C3"), steps.items()):
        top = min(0.4, 1.2 / gain)
        axes.plot([0, top * 1000], [0, gain * top], color=color, linewidth=0.8, alpha=0.5)
        axes.plot(np.array(pixel) * 1000, output, "o", color=color, label=f"gain {gain}: {slope:.3f}")
    axes.set_xlabel("pixel step (mV)")
    axes.set_ylabel("output step (V, differential)")
    axes.legend(fontsize=7, frameon=False)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    for gain, (_, _, slope) in steps.items():
        print(f"gain {gain}: {slope:.4f} V/V")


# SETTLING

def settling(table):
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 100:
        raise ValueError(f"{table}: expected two columns of time and output")
    time, output = data[:, 0], data[:, 1]
    if time[-1] < SETTLE_FINAL:
        raise ValueError(f"{table}: the run ends at {time[-1] * 1e6:.2f} us, before the hold freezes the output")
    window = (time >= SETTLE_START - 0.2e-6) & (time <= SETTLE_FINAL)
    return time[window], output[window], np.interp(SETTLE_FINAL, time, output)


def plot_settling(table, picture):
    time, output, final = settling(table)
    error = (np.interp(SETTLE_AT, time, output) - final) * 1000
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(4.2, 3.6), dpi=100, sharex=True)
    since = (time - SETTLE_START) * 1e6
    upper.plot(since, output, color="C0")
    upper.set_ylabel("output (V)")
    lower.plot(since, (output - final) * 1000, color="C0")
    lower.axhspan(-0.2, 0.2, color="0.85")
    lower.axvline(4.0, color="0.5", linewidth=0.8)
    lower.set_ylim(-1, 1)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time after rd_s closes (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"error 4 us after rd_s closes: {error:.4f} mV")


# NOISE BY EVENT

def noise_events(log):
    names = [f"event_{event}_uv" for event in EVENTS] + ["noise_uv"]
    figures = read_figures(Path(log).read_text(errors="replace"), names)
    return [figures[f"event_{event}_uv"][0] for event in EVENTS], figures["noise_uv"][0]


def plot_noise(logs, picture):
    figure, axes = small_figure()
    width = 0.8 / len(logs)
    for index, (label, log) in enumerate(logs):
        events, total = noise_events(log)
        positions = np.arange(len(EVENTS)) + (index - (len(logs) - 1) / 2) * width
        axes.bar(positions, events, width, label=f"{label}, total {total:.0f} uV")
        print(f"{label}: " + ", ".join(f"{event} {value:.1f}" for event, value in zip(EVENTS, events))
              + f", total {total:.1f} uV")
    axes.set_xticks(np.arange(len(EVENTS)), EVENT_LABELS, fontsize=6)
    axes.set_ylabel("uV rms at the pixel node")
    axes.legend(fontsize=7, frameon=False)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="figure", required=True)
    steps = commands.add_parser("gain_steps")
    steps.add_argument("log")
    steps.add_argument("picture")
    settle = commands.add_parser("settling")
    settle.add_argument("table")
    settle.add_argument("picture")
    noise = commands.add_parser("noise")
    noise.add_argument("picture")
    noise.add_argument("runs", nargs="+", help="LABEL=LOG for each run")
    arguments = parser.parse_args()

    if arguments.figure == "gain_steps":
        plot_gain_steps(arguments.log, arguments.picture)
    elif arguments.figure == "settling":
        plot_settling(arguments.table, arguments.picture)
    else:
        runs = []
        for run in arguments.runs:
            label, separator, log = run.partition("=")
            if not separator:
                parser.error(f"{run}: expected LABEL=LOG")
            runs.append((label, log))
        plot_noise(runs, arguments.picture)


if __name__ == "__main__":
    main()

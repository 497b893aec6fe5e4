"""Output step against pixel step from the frames bench, as a small PNG for the datasheet."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from carmine.figures import read_figures  # noqa: E402

NAMES = ["g8_pixel_mv", "g8_output_mv", "line_error_pct", "g1_pixel_mv", "g1_output_mv", "dark_v", "held_shift_mv"]


def main(log, picture):
    figures = read_figures(Path(log).read_text(errors="replace"), NAMES)
    if len(figures["g8_pixel_mv"]) != len(figures["g8_output_mv"]):
        raise ValueError("the log has unequal numbers of pixel and output steps")

    for pixel, output, error in zip(figures["g8_pixel_mv"], figures["g8_output_mv"], figures["line_error_pct"]):
        print(f"gain 8: pixel step {pixel:7.2f} mV, output step {output:8.2f} mV, error {error:+.2f}%")
    for pixel, output in zip(figures["g1_pixel_mv"], figures["g1_output_mv"]):
        print(f"gain 1: pixel step {pixel:7.2f} mV, output step {output:8.2f} mV, error {(output / pixel - 1) * 100:+.2f}%")
    print(f"dark level {figures['dark_v'][0]:.4f} V")

    figure, axes = plt.subplots(figsize=(4.2, 3.2), dpi=100)
    top = max(figures["g8_pixel_mv"])
    axes.plot([0, top], [0, 8 * top], color="0.7", linewidth=1, label="gain 8, ideal")
    axes.plot(figures["g8_pixel_mv"], figures["g8_output_mv"], "o", color="C0", label="gain 8")
    axes.plot(figures["g1_pixel_mv"], figures["g1_output_mv"], "s", color="C1", label="gain 1")
    axes.set_xlabel("pixel step (mV)")
    axes.set_ylabel("differential output step (mV)")
    axes.set_title("frames bench, tt, schematic", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m carmine.plot_frames RUN_LOG PICTURE")
    main(sys.argv[1], sys.argv[2])

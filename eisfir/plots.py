import argparse
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import window

ROOT = pathlib.Path(__file__).resolve().parent.parent
TONE = re.compile(r"(?m)^rejection_([0-9.]+)k_db = (\S+)")


def tone_points(log):
    """Rejections that the stopband bench printed, in (Hz, dB)."""
    found = [(float(kilohertz) * 1e3, float(value)) for kilohertz, value in TONE.findall(pathlib.Path(log).read_text())]
    if not found:
        raise ValueError(f"{log} holds no stopband tone")
    return found


def window_response(output, logs):
    table = window.read_table()
    frequencies = np.logspace(3, np.log10(5e6), 4000)
    gain = np.abs(window.response(table, frequencies)) / abs(window.response(table, window.REFERENCE)[0])
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    axes.semilogx(frequencies, 20 * np.log10(np.maximum(gain, 1e-6)), color="tab:blue", linewidth=1,
                  label="8-bit window table (ideal staircase)")
    axes.hlines(-40, *window.BAND, colors="tab:red", linestyles="--", linewidth=1, label="model row, -40 dB")
    axes.hlines(-35, *window.BAND, colors="tab:orange", linestyles=":", linewidth=1, label="transistor row, -35 dB")
    markers = iter("os^v")
    for name, log in logs:
        points = tone_points(log)
        axes.plot([f for f, _ in points], [-value for _, value in points], next(markers), linestyle="none",
                  label=f"transistors, extracted ladder, {name}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain against 10 kHz (dB)")
    axes.set_ylim(-90, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.plots")
    parser.add_argument("output")
    parser.add_argument("--stopband", nargs=2, action="append", default=[], metavar=("CORNER", "POST_LOG"))
    options = parser.parse_args(argv)
    window_response(options.output, options.stopband)


if __name__ == "__main__":
    main()

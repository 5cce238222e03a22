import argparse
import os

import numpy as np

from .samples import strobed
from .wave import WaveError, column, crossings, read, run_command

# path A's windows in order: two zero-input windows (banks 0 and 1), then each tone in
# sine phase on bank 0 and cosine phase on bank 1, then bank 0 at zero input again.
# the first window follows the wake with no code change at its start, and its offset differs
# from the later windows' by 0.09 to 0.15 mV, so bank 0's reference is the last window alone.
TONES = (10e3, 100e3, 300e3, 1.5e6)
WINDOWS = 3 + 2 * len(TONES)


def magnitudes(values):
    """Window responses of path A, zero-input samples of their bank subtracted, sine and cosine by root-sum-square."""
    values = np.asarray(values, float)
    if len(values) != WINDOWS:
        raise WaveError(f"{len(values)} path A windows, {WINDOWS} expected")
    zero = {0: values[-1], 1: values[1]}
    found = {}
    for index, tone in enumerate(TONES):
        sine = values[2 + 2 * index] - zero[0]
        cosine = values[3 + 2 * index] - zero[1]
        found[tone] = float(np.hypot(sine, cosine))
    return found


def rejection(found, reference=TONES[0]):
    """Worst rejection in dB of the stopband tones below the reference tone, and the tone where it falls."""
    if found[reference] <= 0:
        raise WaveError("the reference tone gave no response")
    each = {tone: 20 * np.log10(found[reference] / max(value, 1e-15)) for tone, value in found.items() if tone != reference}
    worst = min(each, key=each.get)
    return each[worst], worst, each


def check_alignment(columns, vddd, vcm=0.6, full=0.125, tolerance=5e-3):
    """The stimulus must open each tone on path A's bank swap: compare the EMF 20 ns into each window
    with the tone's own start."""
    time, emf, bank0 = column(columns, "time"), column(columns, "emf"), column(columns, "inta0")
    rises = crossings(time, bank0, vddd / 2, rising=True)
    falls = crossings(time, bank0, vddd / 2, rising=False)
    starts = sorted([*rises, *falls[falls > rises[0]]])[:WINDOWS] if len(rises) else []
    if len(starts) < WINDOWS:
        raise WaveError(f"path A swapped banks {len(starts)} times, {WINDOWS} are needed")
    expected = [0.0, 0.0]
    for tone in TONES:
        phase = 2 * np.pi * tone * 20e-9
        expected += [np.sin(phase), np.cos(phase)]
    expected.append(0.0)
    for index, (start, value) in enumerate(zip(starts, expected)):
        seen = np.interp(start + 20e-9, time, emf) - vcm
        if abs(seen - full * value) > tolerance:
            raise WaveError(f"window {index} opens at {start * 1e6:.3f} us with {seen * 1e3:.1f} mV of tone, "
                            f"{full * value * 1e3:.1f} mV expected")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.stopband")
    parser.add_argument("wave")
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    options = parser.parse_args(argv)
    columns = read(options.wave)
    check_alignment(columns, options.vddd)
    path_a = [sample for sample in strobed(columns, options.vddd) if sample.path == 0]
    banks = [sample.bank for sample in path_a]
    if banks[:WINDOWS] != [index % 2 for index in range(WINDOWS)]:
        raise WaveError(f"path A's banks came in the order {banks[:WINDOWS]}")
    worst, tone, each = rejection(magnitudes([sample.value for sample in path_a[:WINDOWS]]))
    for frequency, value in each.items():
        print(f"rejection_{frequency / 1e3:g}k_db = {value:.2f}")
    print(f"rejection_db = {worst:.2f}")
    return 0


if __name__ == "__main__":
    run_command(main)

import argparse
import os

import numpy as np

from .samples import strobed
from .wave import WaveError, column, crossings, read, run_command

# path A's windows: zero input on the first three, then each tone in sine phase on bank 1 and cosine
# phase on bank 0. window 0 is the first after the wake, and its zero-input sample sits about 0.5 mV
# below the later windows' at typical, so the zero references are window 2 for bank 0 and window 1
# for bank 1.
TONES = (10e3, 100e3, 300e3, 1.5e6)
ZERO_WINDOWS = 3
REFERENCE = {0: 2, 1: 1}

# path B's windows 0 and 1 lie wholly in the zero input. its bank 0 has no other zero-input window
# in this record, so offset_b0_mv comes from the first window after the wake.
PATH_B_WINDOWS = 2


def window_count(tones=TONES):
    return ZERO_WINDOWS + 2 * len(tones)


def magnitudes(values, tones=TONES):
    """Window responses of path A, zero-input samples of their bank subtracted, sine and cosine by root-sum-square."""
    values = np.asarray(values, float)
    if len(values) != window_count(tones):
        raise WaveError(f"{len(values)} path A windows, {window_count(tones)} expected")
    found = {}
    for index, tone in enumerate(tones):
        sine, cosine = ZERO_WINDOWS + 2 * index, ZERO_WINDOWS + 2 * index + 1
        found[tone] = float(np.hypot(values[sine] - values[REFERENCE[sine % 2]],
                                     values[cosine] - values[REFERENCE[cosine % 2]]))
    return found


def rejection(found, reference=TONES[0]):
    """Worst rejection in dB of the stopband tones below the reference tone, and the tone where it falls."""
    if found[reference] <= 0:
        raise WaveError("the reference tone gave no response")
    each = {tone: 20 * np.log10(found[reference] / max(value, 1e-15)) for tone, value in found.items() if tone != reference}
    worst = min(each, key=each.get)
    return each[worst], worst, each


def check_alignment(columns, vddd, tones=TONES, vcm=0.6, full=0.125, tolerance=5e-3):
    """The stimulus must open each tone on path A's bank swap: compare the EMF 20 ns into each window
    with the tone's own start."""
    count = window_count(tones)
    time, emf, bank0 = column(columns, "time"), column(columns, "emf"), column(columns, "inta0")
    rises = crossings(time, bank0, vddd / 2, rising=True)
    falls = crossings(time, bank0, vddd / 2, rising=False)
    starts = sorted([*rises, *falls[falls > rises[0]]])[:count] if len(rises) else []
    if len(starts) < count:
        raise WaveError(f"path A swapped banks {len(starts)} times, {count} are needed")
    expected = [0.0] * ZERO_WINDOWS
    for tone in tones:
        phase = 2 * np.pi * tone * 20e-9
        expected += [np.sin(phase), np.cos(phase)]
    for index, (start, value) in enumerate(zip(starts, expected)):
        seen = np.interp(start + 20e-9, time, emf) - vcm
        if abs(seen - full * value) > tolerance:
            raise WaveError(f"window {index} opens at {start * 1e6:.3f} us with {seen * 1e3:.1f} mV of tone, "
                            f"{full * value * 1e3:.1f} mV expected")


def path_windows(columns, vddd, path, count):
    """The first held samples of one path, in window order, with vcm at their strobes."""
    time, vcm = column(columns, "time"), column(columns, "vcm")
    found = [sample for sample in strobed(columns, vddd) if sample.path == path][:count]
    banks = [sample.bank for sample in found]
    if banks != [index % 2 for index in range(count)]:
        raise WaveError(f"path {'AB'[path]}'s first {count} windows came on banks {banks}")
    values = [sample.value for sample in found]
    levels = [float(np.interp(sample.time, time, vcm)) for sample in found]
    return values, levels


def offsets(columns, vddd):
    """Each bank's zero-input held sample in mV above vcm."""
    a_values, a_vcm = path_windows(columns, vddd, 0, ZERO_WINDOWS)
    b_values, b_vcm = path_windows(columns, vddd, 1, PATH_B_WINDOWS)
    found = {}
    for bank in (0, 1):
        window = REFERENCE[bank]
        found[f"a{bank}"] = 1e3 * (a_values[window] - a_vcm[window])
        found[f"b{bank}"] = 1e3 * (b_values[bank] - b_vcm[bank])
    return dict(sorted(found.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.stopband")
    parser.add_argument("wave")
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    options = parser.parse_args(argv)
    columns = read(options.wave)
    check_alignment(columns, options.vddd)
    values, _ = path_windows(columns, options.vddd, 0, window_count())
    worst, tone, each = rejection(magnitudes(values))
    zero = offsets(columns, options.vddd)
    for frequency, value in each.items():
        print(f"rejection_{frequency / 1e3:g}k_db = {value:.2f}")
    print(f"rejection_db = {worst:.2f}")
    for bank, value in zero.items():
        print(f"offset_{bank}_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    run_command(main)

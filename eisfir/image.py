import argparse
import os

import numpy as np

from .samples import strobed
from .wave import WaveError, read, run_command


def gains(high, low, step):
    """Gain of each path and bank from its sample at the high and at the low input."""
    keys = sorted(high)
    if sorted(low) != keys or len(keys) != 4:
        raise WaveError(f"need one sample of each of the four banks at each level, got {sorted(high)} and {sorted(low)}")
    if step == 0:
        raise WaveError("the input step is zero")
    return [(high[key] - low[key]) / step for key in keys]


def image_db(sequence):
    """Image below the signal, from gains in their sampling order: the largest of the gain pattern's
    non-zero harmonics against its mean."""
    sequence = np.asarray(sequence, float)
    if len(sequence) != 4:
        raise WaveError("the interleaved gain pattern has four entries")
    spectrum = np.abs(np.fft.fft(sequence)) / len(sequence)
    if spectrum[0] <= 0:
        raise WaveError("the mean gain is zero")
    worst = max(spectrum[1:])
    return 20 * np.log10(spectrum[0] / max(worst, 1e-15))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.image")
    parser.add_argument("wave")
    parser.add_argument("--step", type=float, default=0.2, help="EMF step from the low to the high level, V")
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    options = parser.parse_args(argv)
    samples = strobed(read(options.wave), options.vddd)
    # the fifth window spans the step, so it is skipped
    if len(samples) < 9:
        raise WaveError(f"{len(samples)} samples were strobed, 9 are needed")
    first, second = samples[:4], samples[5:9]
    high = {(sample.path, sample.bank): sample.value for sample in first}
    low = {(sample.path, sample.bank): sample.value for sample in second}
    order = [(sample.path, sample.bank) for sample in first]
    each = dict(zip(sorted(high), gains(high, low, options.step)))
    sequence = [each[key] for key in order]
    for (path, bank), value in each.items():
        print(f"gain_{'ab'[path]}{bank} = {value:.5f}")
    print(f"image_db = {image_db(sequence):.2f}")
    return 0


if __name__ == "__main__":
    run_command(main)

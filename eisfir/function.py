import argparse
import os

import numpy as np

from .samples import sinusoid_fit, strobed
from .wave import WaveError, read, run_command

CLOCK = 200e-9
CENTRE_TO_STROBE = 55 * CLOCK

# first window of each path after the wake
SETTLING_SAMPLES = 2


def sndr(times, values, frequency):
    """SNDR in dB of a coherent record: the fitted tone against everything else, offset aside."""
    a, b, _, residual = sinusoid_fit(times, values, frequency)
    signal = (a * a + b * b) / 2
    rest = np.mean(residual ** 2)
    if signal <= 0:
        raise WaveError("the record holds no tone")
    return 10 * np.log10(signal / max(rest, 1e-30))


def settled_sndr(times, values, frequency, skip=SETTLING_SAMPLES):
    """SNDR in dB of the record without its first samples after the wake."""
    if len(times) - skip < 4:
        raise WaveError(f"{len(times)} samples leave too few once the first {skip} are dropped")
    return sndr(times[skip:], values[skip:], frequency)


def gain(times, values, frequency, amplitude, delay=CENTRE_TO_STROBE):
    """Signed gain from the source EMF, taken at each window centre, to the held sample."""
    source = amplitude * np.sin(2 * np.pi * frequency * (np.asarray(times) - delay))
    offset = np.asarray(values) - np.mean(values)
    return float(np.dot(source, offset) / np.dot(source, source))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.function")
    parser.add_argument("wave")
    parser.add_argument("--frequency", type=float, default=10e3)
    parser.add_argument("--amplitude", type=float, default=0.1)
    parser.add_argument("--count", type=int, default=20)
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    options = parser.parse_args(argv)
    samples = strobed(read(options.wave), options.vddd)
    if len(samples) < options.count:
        raise WaveError(f"{len(samples)} samples were strobed, {options.count} are needed")
    record = samples[:options.count]
    times = np.array([sample.time for sample in record])
    values = np.array([sample.value for sample in record])
    print(f"samples = {len(record)}")
    print(f"sndr_db = {sndr(times, values, options.frequency):.3f}")
    print(f"sndr_settled_db = {settled_sndr(times, values, options.frequency):.3f}")
    print(f"gain_vv = {gain(times, values, options.frequency, options.amplitude):.4f}")
    return 0


if __name__ == "__main__":
    run_command(main)

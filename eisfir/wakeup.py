import argparse
import os

from .samples import strobed
from .wave import WaveError, column, crossings, read, run_command

TOLERANCE = 0.005


def settled_after(start, samples, vcm, tolerance=TOLERANCE):
    """Time from start to the first sample after which every sample lies within tolerance of its
    bank's final value, relative to that value's distance from vcm."""
    if not samples:
        raise WaveError("no sample follows the enable")
    final = {}
    for sample in samples:
        final[sample.path, sample.bank] = sample.value
    if len(final) < 4:
        raise WaveError(f"only {len(final)} of the four banks were read")
    for key, value in final.items():
        if value == vcm:
            raise WaveError(f"bank {key} settles at vcm, so the criterion has no scale")
    good = [abs(sample.value - final[sample.path, sample.bank]) <= tolerance * abs(final[sample.path, sample.bank] - vcm)
            for sample in samples]
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    repeated = {key for key in final if sum((sample.path, sample.bank) == key for sample in samples) > 1}
    if first == len(good) or samples[first].time >= samples[-1].time or not repeated:
        raise WaveError("no sample settled before the last of the record")
    return samples[first].time - start


def first_share(samples, vcm, tolerance=TOLERANCE):
    """Error of the first sample against its bank's final value, as a share of the bound."""
    if not samples:
        raise WaveError("no sample follows the enable")
    first = samples[0]
    same_bank = [sample.value for sample in samples if (sample.path, sample.bank) == (first.path, first.bank)]
    if len(same_bank) < 2:
        raise WaveError("the first sample's bank is read only once")
    final = same_bank[-1]
    if final == vcm:
        raise WaveError("the first sample's bank settles at vcm, so the bound has no scale")
    return abs(first.value - final) / (tolerance * abs(final - vcm))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.wakeup")
    parser.add_argument("wave")
    parser.add_argument("--vcm", type=float, default=0.6)
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    options = parser.parse_args(argv)
    columns = read(options.wave)
    time, enable = column(columns, "time"), column(columns, "en")
    starts = crossings(time, enable, options.vddd / 2, rising=True)
    stops = list(crossings(time, enable, options.vddd / 2, rising=False)) + [time[-1]]
    if len(starts) != 2:
        raise WaveError(f"the record holds {len(starts)} wakes, two are expected")
    samples = strobed(columns, options.vddd)
    worst = 0.0
    for index, start in enumerate(starts):
        stop = min(value for value in stops if value > start)
        inside = [sample for sample in samples if start < sample.time < stop]
        value = settled_after(start, inside, options.vcm) * 1e6
        print(f"wake{index + 1}_us = {value:.2f}")
        print(f"wake{index + 1}_first_share = {first_share(inside, options.vcm):.3f}")
        worst = max(worst, value)
    print(f"time_us = {worst:.2f}")
    return 0


if __name__ == "__main__":
    run_command(main)

import argparse
import os

from .samples import strobed
from .wave import WaveError, read, run_command


def paired(reference, other):
    """Strobed samples of two runs of one schedule, in order, each pair from the same path and bank."""
    if len(reference) != len(other):
        raise WaveError(f"the runs strobed {len(reference)} and {len(other)} samples")
    for first, second in zip(reference, other):
        if (first.path, first.bank) != (second.path, second.bank):
            raise WaveError(f"sample at {first.time * 1e6:.2f} us comes from bank {first.path}{first.bank} "
                            f"in one run and {second.path}{second.bank} in the other")
    return list(zip(reference, other))


def deviations(pairs, vcm, ratio=1.0):
    """Each sample's distance from ratio times the reference's swing about vcm, in V, and as a share
    of that swing, negative where the sample falls short of it."""
    found = []
    for reference, other in pairs:
        expected = ratio * (reference.value - vcm)
        if expected == 0:
            raise WaveError(f"the reference sample at {reference.time * 1e6:.2f} us sits at vcm")
        error = (other.value - vcm) - expected
        found.append((error, error / expected))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.compare")
    parser.add_argument("reference")
    parser.add_argument("other")
    parser.add_argument("--name", default="largest", help="prefix of the printed figures")
    parser.add_argument("--first", type=int, default=0, help="first sample compared, counted from 0")
    parser.add_argument("--count", type=int, help="samples compared (default: all from the first)")
    parser.add_argument("--ratio", type=float, default=1.0, help="expected ratio of the swings about vcm")
    parser.add_argument("--vcm", type=float, default=0.6)
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    options = parser.parse_args(argv)
    pairs = paired(strobed(read(options.reference), options.vddd), strobed(read(options.other), options.vddd))
    last = len(pairs) if options.count is None else options.first + options.count
    if options.first < 0 or last > len(pairs) or last <= options.first:
        raise WaveError(f"samples {options.first} to {last - 1} asked of {len(pairs)}")
    found = deviations(pairs[options.first:last], options.vcm, options.ratio)
    for index, (error, share) in enumerate(found, start=options.first):
        print(f"{options.name}_sample{index}_mv = {error * 1e3:.3f}")
    worst = max(found, key=lambda item: abs(item[1]))
    print(f"{options.name}_mv = {max(abs(error) for error, _ in found) * 1e3:.3f}")
    print(f"{options.name}_pct = {worst[1] * 100:.3f}")
    return 0


if __name__ == "__main__":
    run_command(main)

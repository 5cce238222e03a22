import argparse
import pathlib
import re

import numpy as np

from .samples import strobed
from .wave import WaveError, column, crossings, read, run_command

CORNERS = ("typical", "slow_cold", "fast_hot")
BANKS = ("a0", "a1", "b0", "b1")
NAMES = {"a0": "path A, bank 0", "a1": "path A, bank 1", "b0": "path B, bank 0", "b1": "path B, bank 1"}
VCM = 0.6

# the wakeup and image benches hold the emf at vcm + 0.1 V and then at vcm - 0.1 V
HIGH, LOW = 0.7, 0.5

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
VDDD = re.compile(r"(?mi)^\.param\s+vddd\s*=\s*(\S+)")


def figures(log):
    """The name = number lines of a bench's log."""
    path = pathlib.Path(log)
    if not path.exists():
        raise WaveError(f"{path} is missing")
    found = {}
    for name, value in FIGURE.findall(path.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            raise WaveError(f"{path}: {name} is not a number") from None
    return found


def wanted(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"{where} does not print {', '.join(missing)}")
    return [found[name] for name in names]


def logic_supply(folder):
    """vddd of a run, from the parameters that signoff put in its deck."""
    deck = pathlib.Path(folder) / "run.sp"
    found = VDDD.search(deck.read_text()) if deck.exists() else None
    if not found:
        raise WaveError(f"{deck} sets no vddd")
    return float(found[1])


def bank_key(sample):
    return f"{'ab'[sample.path]}{sample.bank}"


def gain_and_offset(high, low):
    """Gain from emf to out and offset at out in mV, each bank from its held value at each level."""
    if sorted(high) != list(BANKS) or sorted(low) != list(BANKS):
        raise WaveError(f"need every bank at both levels, got {sorted(high)} and {sorted(low)}")
    gains = {key: (high[key] - low[key]) / (HIGH - LOW) for key in BANKS}
    offsets = {key: 1e3 * ((high[key] + low[key]) / 2 - VCM) for key in BANKS}
    return gains, offsets


def wake_levels(folder):
    """Each bank's last held value in the first wake (+80%) and in the second (-80%)."""
    folder = pathlib.Path(folder)
    vddd = logic_supply(folder)
    columns = read(folder / "wave.txt")
    time, enable = column(columns, "time"), column(columns, "en")
    starts = crossings(time, enable, vddd / 2, rising=True)
    stops = list(crossings(time, enable, vddd / 2, rising=False)) + [time[-1]]
    if len(starts) != 2:
        raise WaveError(f"{folder} holds {len(starts)} wakes, two are expected")
    held = strobed(columns, vddd)
    levels = []
    for start in starts:
        stop = min(value for value in stops if value > start)
        last = {}
        for sample in held:
            if start < sample.time < stop:
                last[bank_key(sample)] = sample.value
        levels.append(last)
    return levels


def image_levels(folder):
    """Each bank's held value in the image bench's frame at +80% and in its frame at -80%."""
    folder = pathlib.Path(folder)
    held = strobed(read(folder / "wave.txt"), logic_supply(folder))
    if len(held) < 9:
        raise WaveError(f"{folder}: {len(held)} samples were strobed, 9 are needed")
    return ({bank_key(sample): sample.value for sample in held[:4]},
            {bank_key(sample): sample.value for sample in held[5:9]})


def gather(run):
    run = pathlib.Path(run)
    result = {"gain": {}, "offset": {}, "midpoint": {}, "tone_gain": {}, "image_gain": [], "image_offset": []}
    for corner in CORNERS:
        stopband = figures(run / "stopband" / corner / "post.log")
        result["offset"][corner] = dict(zip(BANKS, wanted(stopband, [f"offset_{key}_mv" for key in BANKS],
                                                          f"stopband at {corner}")))
        gains, midpoints = gain_and_offset(*wake_levels(run / "wakeup" / corner))
        result["gain"][corner], result["midpoint"][corner] = gains, midpoints
        result["tone_gain"][corner] = wanted(figures(run / "function" / corner / "post.log"), ["gain_vv"],
                                             f"function at {corner}")[0]
    folders = sorted((run / "image").glob("typical_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise WaveError(f"{run / 'image'} holds no mismatch sample")
    for folder in folders:
        printed = dict(zip(BANKS, wanted(figures(folder / "post.log"), [f"gain_{key}" for key in BANKS], folder)))
        gains, offsets = gain_and_offset(*image_levels(folder))
        for key in BANKS:
            if abs(gains[key] - printed[key]) > 1e-4:
                raise WaveError(f"{folder}: bank {key} gives {gains[key]:.5f} here and {printed[key]:.5f} in post.log")
        result["image_gain"].append(printed)
        result["image_offset"].append(offsets)
    return result


def spread(values, digits):
    values = np.asarray(values, float)
    return f"{values.min():.{digits}f} to {values.max():.{digits}f}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def render(result):
    samples = len(result["image_gain"])
    gain_rows = [[NAMES[key], *(f"{result['gain'][corner][key]:.4f}" for corner in CORNERS),
                  spread([sample[key] for sample in result["image_gain"]], 4)] for key in BANKS]
    gain_rows.append(["every bank, 10 kHz tone (function)", *(f"{result['tone_gain'][corner]:.4f}" for corner in CORNERS), ""])
    offset_rows = [[NAMES[key], *(f"{result['offset'][corner][key]:.2f}" for corner in CORNERS),
                    f"{result['midpoint']['typical'][key]:.2f}",
                    spread([sample[key] for sample in result["image_offset"]], 2)] for key in BANKS]
    offset_rows.append(["path A, bank 1, as source EMF over its gain",
                        *(f"{result['offset'][corner]['a1'] / result['gain'][corner]['a1']:.2f}" for corner in CORNERS),
                        "", ""])
    return "\n\n".join([
        list_table(["Gain, source EMF to out (V/V)", "typical", "slow_cold", "fast_hot",
                    f"typical, {samples} mismatch samples"], gain_rows),
        list_table(["Offset at out, zero input (mV)", "typical", "slow_cold", "fast_hot",
                    "typical, midpoint of +/-80%", f"typical, {samples} mismatch samples, midpoint"], offset_rows),
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.accuracy")
    parser.add_argument("run", nargs="?", default="build/signoff/eisfir/spec", help="spec folder of a sign-off run")
    options = parser.parse_args(argv)
    print(render(gather(options.run)), end="")
    return 0


if __name__ == "__main__":
    run_command(main)

import sys

import numpy as np


class WaveError(ValueError):
    pass


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not names or not rows:
        raise WaveError(f"{path} holds no waveform")
    if any(len(row) != len(names) for row in rows):
        raise WaveError(f"{path} has rows of other lengths than its {len(names)} names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise WaveError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path} holds a value that is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time = columns.get("time")
    if time is None:
        raise WaveError(f"{path} has no time column")
    if np.any(np.diff(time) < 0):
        raise WaveError(f"time runs backwards in {path}")
    return columns


def column(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise WaveError(f"the waveform has no column {name}")


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, by linear interpolation."""
    above = value > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    fraction = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def run_command(main):
    """Run a measurement's main, turning a bad input or a missing file or tool into a message and exit code 1."""
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

from dataclasses import dataclass

import numpy as np

from .wave import WaveError, column, crossings


@dataclass
class Sample:
    time: float
    value: float
    path: int
    bank: int


def strobed(columns, vddd):
    """Samples of out, taken where the strobe falls, as the ADC takes them."""
    if not 0.5 < vddd < 2:
        raise WaveError(f"logic supply of {vddd} V is out of range")
    time = column(columns, "time")
    strobe, out = column(columns, "sample"), column(columns, "out")
    id_high, id_low = column(columns, "sid1"), column(columns, "sid0")
    falls = crossings(time, strobe, vddd / 2, rising=False)
    rises = crossings(time, strobe, vddd / 2, rising=True)
    found = []
    for fall in falls:
        before = rises[rises < fall]
        if not len(before):
            continue
        middle = (before[-1] + fall) / 2
        path = int(np.interp(middle, time, id_high) > vddd / 2)
        bank = int(np.interp(middle, time, id_low) > vddd / 2)
        found.append(Sample(float(fall), float(np.interp(fall, time, out)), path, bank))
    return found


def sinusoid_fit(times, values, frequency):
    """Least-squares fit of offset + a sin + b cos at a known frequency; returns (a, b, offset, residual)."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(times) < 4 or len(times) != len(values):
        raise WaveError("a sine fit needs four or more samples with their times")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(times)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return solution[0], solution[1], solution[2], values - basis @ solution

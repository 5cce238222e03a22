import numpy as np
import pytest

from eisfir import function
from eisfir.wave import WaveError

RATE = 100e3


def record(count, harmonic=0.002, first_error=0.0):
    times = 31.75e-6 + np.arange(count) / RATE
    values = 0.6 + 0.2 * np.sin(2 * np.pi * 10e3 * times + 0.3)
    values = values + harmonic * np.sin(2 * np.pi * 30e3 * times)
    values[:2] += first_error
    return times, values


def test_settled_sndr_known_answer():
    times, values = record(22)
    assert function.settled_sndr(times, values, 10e3) == pytest.approx(40.0, abs=0.01)


def test_first_sample_error_reaches_only_the_whole_record():
    times, values = record(22, harmonic=0.0, first_error=-0.0006)
    assert function.sndr(times, values, 10e3) < 60
    assert function.settled_sndr(times, values, 10e3) > 120


def test_settled_sndr_needs_a_longer_record():
    times, values = record(5)
    assert function.sndr(times, values, 10e3) > 35
    with pytest.raises(WaveError):
        function.settled_sndr(times, values, 10e3)

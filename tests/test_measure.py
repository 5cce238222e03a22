from pathlib import Path

import numpy as np
import pytest

from eisfir import function, image, stopband, wakeup
from eisfir.samples import Sample, strobed
from eisfir.wave import WaveError, read

CASES = Path(__file__).parent / "cases"
RATE = 100e3


def test_sndr_of_a_known_harmonic():
    times = np.arange(20) / RATE
    tone = 0.2 * np.sin(2 * np.pi * 10e3 * times + 0.3)
    assert function.sndr(times, tone + 0.002 * np.sin(2 * np.pi * 30e3 * times), 10e3) == pytest.approx(40.0, abs=0.01)
    assert function.sndr(times, tone + 0.004 * np.sin(2 * np.pi * 30e3 * times), 10e3) == pytest.approx(33.98, abs=0.01)


def test_sndr_ignores_offset():
    times = np.arange(20) / RATE
    values = 0.6 + 0.2 * np.sin(2 * np.pi * 10e3 * times) + 0.002 * np.cos(2 * np.pi * 30e3 * times)
    assert function.sndr(times, values, 10e3) == pytest.approx(40.0, abs=0.01)


def test_gain_keeps_its_sign():
    times = 31.5e-6 + np.arange(20) / RATE
    source = np.sin(2 * np.pi * 10e3 * (times - function.CENTRE_TO_STROBE))
    assert function.gain(times, 0.6 + 0.16 * source, 10e3, 0.1) == pytest.approx(1.6, rel=1e-6)
    assert function.gain(times, 0.6 - 0.16 * source, 10e3, 0.1) == pytest.approx(-1.6, rel=1e-6)


def test_sndr_needs_samples():
    with pytest.raises(WaveError):
        function.sndr([0, 1e-5], [0.6, 0.7], 10e3)


def strobe_wave(tmp_path, falls, ids, values, vddd=1.2):
    """A waveform with a 200 ns strobe before each fall, 2 ns edges, out stepping to each value 50 ns before it."""
    points = [(0.0, values[0], 0.0, 0.0, 0.0)]
    for fall, (path, bank), value in zip(falls, ids, values):
        rise = fall - 200e-9
        for time, strobe in ((rise - 1e-9, 0), (rise + 1e-9, vddd), (fall - 1e-9, vddd), (fall + 1e-9, 0)):
            points.append((time, value if time > fall - 50e-9 else points[-1][1], strobe, path * vddd, bank * vddd))
    path = tmp_path / "wave.txt"
    lines = ["time v(out) v(sample) v(sid1) v(sid0)"] + [" ".join(f"{number:.6e}" for number in point) for point in points]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_strobed_takes_the_falling_edge(tmp_path):
    wave = strobe_wave(tmp_path, [1e-6, 2e-6, 3e-6], [(0, 1), (1, 0), (1, 1)], [0.7, 0.5, 0.65])
    found = strobed(read(wave), 1.2)
    assert [round(sample.time * 1e9) for sample in found] == [1000, 2000, 3000]
    assert [(sample.path, sample.bank) for sample in found] == [(0, 1), (1, 0), (1, 1)]
    assert [sample.value for sample in found] == pytest.approx([0.7, 0.5, 0.65], abs=1e-6)


def test_garbled_and_missing_waves_fail():
    for name in ("garbled_wave.txt", "short_row_wave.txt", "absent_wave.txt"):
        with pytest.raises(WaveError):
            read(CASES / name)


def window_values(reference, others, zero=(0.61, 0.59)):
    """Path A window samples in the stopband order: zero on banks 0, 1 and 0, then each tone in sine phase
    on bank 1 and cosine phase on bank 0."""
    values = [zero[0], zero[1], zero[0]]
    for magnitude, phase in [reference, *others]:
        values += [zero[1] + magnitude * np.sin(phase), zero[0] + magnitude * np.cos(phase)]
    return values


def test_stopband_rejection_known_answer():
    values = window_values((0.2, 0.4), [(0.002, 1.0), (0.0002, 2.0), (0.02 * 0.05, 0.1)])
    worst, tone, each = stopband.rejection(stopband.magnitudes(values))
    assert each[100e3] == pytest.approx(40.0, abs=1e-6)
    assert each[300e3] == pytest.approx(60.0, abs=1e-6)
    assert worst == pytest.approx(40.0, abs=1e-6) and tone == 100e3


def test_stopband_references_skip_the_first_window():
    values = window_values((0.2, 0.4), [(0.002, 1.0), (0.0002, 2.0), (0.001, 0.1)])
    shifted = [values[0] + 0.0005] + values[1:]
    assert stopband.magnitudes(shifted) == pytest.approx(stopband.magnitudes(values))
    for window in (1, 2):
        moved = list(values)
        moved[window] += 0.0005
        assert stopband.magnitudes(moved)[100e3] != pytest.approx(stopband.magnitudes(values)[100e3])


def test_stopband_picks_the_worst_in_either_order():
    first = stopband.rejection(stopband.magnitudes(window_values((0.2, 0.0), [(0.002, 0.0), (0.004, 0.0), (0.001, 0.0)])))
    second = stopband.rejection(stopband.magnitudes(window_values((0.2, 0.0), [(0.004, 0.0), (0.002, 0.0), (0.001, 0.0)])))
    assert first[1] == 300e3 and second[1] == 100e3
    assert first[0] == pytest.approx(second[0]) == pytest.approx(33.98, abs=0.01)


def test_stopband_subtracts_each_bank_zero():
    offset = window_values((0.2, 0.0), [(0.002, 0.0)] * 3, zero=(0.7, 0.5))
    assert stopband.rejection(stopband.magnitudes(offset))[0] == pytest.approx(40.0, abs=1e-6)


def test_stopband_needs_every_window():
    with pytest.raises(WaveError):
        stopband.magnitudes([0.6] * (stopband.window_count() - 1))


def test_image_known_answer_and_order():
    assert image.image_db([1.01, 1.0, 1.0, 1.0]) == pytest.approx(20 * np.log10(1.0025 / 0.0025), abs=1e-6)
    assert image.image_db([1.0, 1.02, 1.0, 1.0]) == pytest.approx(image.image_db([1.02, 1.0, 1.0, 1.0]))
    assert image.image_db([1.01, 0.99, 1.01, 0.99]) == pytest.approx(40.0, abs=1e-6)
    assert image.image_db([1.0, 1.0, 1.0, 1.0]) > 250


def test_image_gains_from_levels():
    high = {(0, 0): 0.76, (1, 0): 0.76, (0, 1): 0.761, (1, 1): 0.76}
    low = {key: 0.44 for key in high}
    assert image.gains(high, low, 0.2) == pytest.approx([1.6, 1.605, 1.6, 1.6])
    with pytest.raises(WaveError):
        image.gains(high, {(0, 0): 0.44}, 0.2)


def wake_samples(values, start=0.0):
    keys = [(0, 0), (1, 0), (0, 1), (1, 1)]
    return [Sample(start + 31.5e-6 + 10e-6 * index, value, *keys[index % 4]) for index, value in enumerate(values)]


def test_wakeup_known_answer():
    settled = [0.76, 0.762, 0.758, 0.761] * 2
    assert wakeup.settled_after(0.0, wake_samples(settled), 0.6) == pytest.approx(31.5e-6)
    late = [0.75] + settled[1:]
    assert wakeup.settled_after(0.0, wake_samples(late), 0.6) == pytest.approx(41.5e-6)


def test_wakeup_is_relative_to_vcm_on_both_sides():
    high = [0.7604, 0.76, 0.76, 0.76, 0.76, 0.76, 0.76, 0.76]
    low = [0.4396, 0.44, 0.44, 0.44, 0.44, 0.44, 0.44, 0.44]
    assert wakeup.settled_after(0.0, wake_samples(high), 0.6) == pytest.approx(31.5e-6)
    assert wakeup.settled_after(0.0, wake_samples(low), 0.6) == pytest.approx(31.5e-6)
    outside = [0.4388] + low[1:]
    assert wakeup.settled_after(0.0, wake_samples(outside), 0.6) == pytest.approx(41.5e-6)


def test_wakeup_first_share_of_the_bound():
    # 0.2 mV off a final 160 mV from vcm, against a 0.8 mV bound
    values = [0.7598, 0.76, 0.76, 0.76, 0.76, 0.76]
    assert wakeup.first_share(wake_samples(values), 0.6) == pytest.approx(0.25)
    low = [0.4398, 0.44, 0.44, 0.44, 0.44, 0.44]
    assert wakeup.first_share(wake_samples(low), 0.6) == pytest.approx(0.25)
    twice = [0.7616, 0.76, 0.76, 0.76, 0.76, 0.76]
    assert wakeup.first_share(wake_samples(twice), 0.6) == pytest.approx(2.0)


def test_wakeup_first_share_needs_a_later_sample_of_its_bank():
    with pytest.raises(WaveError):
        wakeup.first_share(wake_samples([0.76, 0.76, 0.76, 0.76]), 0.6)
    with pytest.raises(WaveError):
        wakeup.first_share([], 0.6)


def test_wakeup_needs_a_settled_record():
    with pytest.raises(WaveError):
        wakeup.settled_after(0.0, wake_samples([0.76, 0.76, 0.76, 0.76]), 0.6)
    with pytest.raises(WaveError):
        wakeup.settled_after(0.0, [], 0.6)

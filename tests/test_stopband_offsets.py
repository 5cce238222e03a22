import numpy as np
import pytest

from eisfir import stopband
from eisfir.wave import WaveError

VDDD = 1.2
T_FRAME = 11.303e-6
WINDOW = 20e-6


def held_wave(path_a, path_b, vcm=0.6):
    """Columns with a 200 ns strobe at the end of each window, path A's windows and path B's interleaved
    as the sequencer reads them, and out stepping to each held value 50 ns before its strobe falls."""
    strobes = [(T_FRAME + (index + 1) * WINDOW + 1e-6, 0, index % 2, value) for index, value in enumerate(path_a)]
    strobes += [(T_FRAME + (index + 1.5) * WINDOW + 1e-6, 1, index % 2, value) for index, value in enumerate(path_b)]
    rows = [(0.0, 0.6, 0.0, 0.0, 0.0)]
    for fall, path, bank, value in sorted(strobes):
        rise = fall - 200e-9
        for time, strobe in ((rise - 1e-9, 0), (rise + 1e-9, VDDD), (fall - 1e-9, VDDD), (fall + 1e-9, 0)):
            rows.append((time, value if time > fall - 50e-9 else rows[-1][1], strobe, path * VDDD, bank * VDDD))
    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(("time", "v(out)", "v(sample)", "v(sid1)", "v(sid0)"))}
    columns["v(vcm)"] = np.full(len(table), vcm)
    return columns


def stimulus_wave(zero_windows=stopband.ZERO_WINDOWS, tones=stopband.TONES):
    """EMF and path A's bank 0 switch as the stopband deck drives them, on a 10 ns grid."""
    time = np.arange(0, T_FRAME + stopband.window_count(tones) * WINDOW + 1e-6, 10e-9)
    window = np.floor((time - T_FRAME) / WINDOW).astype(int)
    since = time - T_FRAME - window * WINDOW
    emf = np.full(len(time), 0.6)
    for index, tone in enumerate(tones):
        for offset, shape in enumerate((np.sin, np.cos)):
            inside = window == zero_windows + 2 * index + offset
            emf[inside] += 0.125 * shape(2 * np.pi * tone * since[inside])
    bank0 = np.where((window >= 0) & (window % 2 == 0), VDDD, 0.0)
    return {"time": time, "v(emf)": emf, "v(inta0)": bank0}


def test_offsets_known_answer():
    path_a = [0.6395, 0.6380, 0.6385]
    path_b = [0.6390, 0.6375]
    found = stopband.offsets(held_wave(path_a, path_b), VDDD)
    assert found == pytest.approx({"a0": 38.5, "a1": 38.0, "b0": 39.0, "b1": 37.5}, abs=1e-6)


def test_offsets_skip_path_a_first_window():
    first = stopband.offsets(held_wave([0.6395, 0.6380, 0.6385], [0.6390, 0.6375]), VDDD)
    moved = stopband.offsets(held_wave([0.6410, 0.6380, 0.6385], [0.6390, 0.6375]), VDDD)
    assert moved == pytest.approx(first)


def test_offsets_are_relative_to_vcm():
    found = stopband.offsets(held_wave([0.6395, 0.6380, 0.6385], [0.6390, 0.6375], vcm=0.598), VDDD)
    assert found["a0"] == pytest.approx(40.5, abs=1e-6)
    assert found["b1"] == pytest.approx(39.5, abs=1e-6)


def test_offsets_need_vcm():
    columns = held_wave([0.6395, 0.6380, 0.6385], [0.6390, 0.6375])
    del columns["v(vcm)"]
    with pytest.raises(WaveError):
        stopband.offsets(columns, VDDD)


def test_offsets_need_path_b_windows():
    with pytest.raises(WaveError):
        stopband.offsets(held_wave([0.6395, 0.6380, 0.6385], [0.6390]), VDDD)


def test_offsets_need_alternating_banks():
    columns = held_wave([0.6395, 0.6380, 0.6385], [0.6390, 0.6375])
    columns["v(sid0)"] = np.zeros_like(columns["v(sid0)"])
    with pytest.raises(WaveError):
        stopband.offsets(columns, VDDD)


def test_alignment_passes_the_deck_order():
    stopband.check_alignment(stimulus_wave(), VDDD)


def test_alignment_catches_tones_a_window_early():
    with pytest.raises(WaveError, match="window 3 opens"):
        stopband.check_alignment(stimulus_wave(zero_windows=2), VDDD)


def test_every_reference_window_is_zero_input():
    assert max(stopband.REFERENCE.values()) < stopband.ZERO_WINDOWS
    assert all(window % 2 == bank for bank, window in stopband.REFERENCE.items())
    assert min(stopband.REFERENCE.values()) > 0
    path_b_last_end = T_FRAME + (stopband.PATH_B_WINDOWS + 0.5) * WINDOW
    assert path_b_last_end <= T_FRAME + stopband.ZERO_WINDOWS * WINDOW

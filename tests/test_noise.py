from pathlib import Path

import numpy as np
import pytest

from eisfir import noise, window

CASES = Path(__file__).parent / "cases"


def test_spaced_names_are_joined():
    columns = noise.read_columns(CASES / "noise_devices.txt")
    assert "onoise_n.xladder.x2.nr1_body thermal noise" in columns
    assert noise.device_columns(columns) == ["onoise_n.xladder.x2.nr1", "onoise_n.xladder.x0.nsg13_lv_nmos",
                                             "onoise_n.xota.xm1a.nsg13_lv_nmos", "onoise_rsource",
                                             "onoise_n.xrppd_alone.nr1"]


def test_blocks_known_answer():
    frequency, groups, rppd_share = noise.device_groups(CASES / "noise_devices.txt")
    assert list(frequency) == [1, 10]
    assert groups["ladder"] == pytest.approx([1.44e-24, 1.44e-24])
    assert groups["amplifier"] == pytest.approx([2.56e-24, 0], abs=1e-30)
    assert groups["source"] == pytest.approx([0, 2.56e-24], abs=1e-30)
    assert rppd_share == pytest.approx([1, 1])


def test_unbalanced_devices_fail():
    with pytest.raises(noise.NoiseError):
        noise.device_groups(CASES / "noise_devices_unbalanced.txt")


def test_garbled_or_missing_transfer_fails():
    for name in ("noise_transfer_garbled.txt", "noise_transfer_absent.txt"):
        with pytest.raises(noise.NoiseError):
            noise.read_transfer(CASES / name)


def test_white_noise_through_the_window():
    # white noise whose density follows the code: the held charge's variance is the sum over clocks of
    # density times half a clock, and one path's band from 1 Hz to 10 kHz holds 10 of its 25 kHz
    table = window.read_table()
    points = np.array([0.5, 1e9])
    densities = {code: np.full(2, 1e-26 * (1 + code)) for code in set(table)}
    total, band = noise.folded_band(points, densities, table, highest=50e6)
    expected = sum(1e-26 * (1 + code) for code in table) * noise.CLOCK / 2
    assert total == pytest.approx(expected, rel=0.02)
    assert band == pytest.approx(expected * noise.BAND / (noise.PATH_RATE / 2), rel=0.03)


def test_missing_code_fails():
    table = window.read_table()
    densities = {code: np.ones(2) for code in set(table) if code != 255}
    with pytest.raises(noise.NoiseError):
        noise.held_density([1e3], np.array([1, 1e9]), densities, table)


def test_read_term_known_answer():
    terms = noise.sampled_terms(300.0, 21e-12, 1e-12)
    energy = noise.BOLTZMANN * 300.0
    assert terms["read"] == pytest.approx(energy / 1e-12 * 21 / 22)
    assert terms["bank reset"] == pytest.approx(energy * 21e-12 / 22e-12 ** 2)

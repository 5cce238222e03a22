from pathlib import Path

import pytest

from eisfir import accuracy
from eisfir.wave import WaveError

CASES = Path(__file__).parent / "cases"


def test_gain_and_offset_known_answer():
    high = {"a0": 0.79, "a1": 0.80, "b0": 0.78, "b1": 0.79}
    low = {"a0": 0.48, "a1": 0.49, "b0": 0.47, "b1": 0.47}
    gains, offsets = accuracy.gain_and_offset(high, low)
    assert gains == pytest.approx({"a0": 1.55, "a1": 1.55, "b0": 1.55, "b1": 1.6})
    assert offsets == pytest.approx({"a0": 35.0, "a1": 45.0, "b0": 25.0, "b1": 30.0})


def test_missing_bank_fails():
    with pytest.raises(WaveError):
        accuracy.gain_and_offset({"a0": 0.79, "a1": 0.8, "b0": 0.78}, {"a0": 0.48, "a1": 0.49, "b0": 0.47})


def test_missing_offset_line_fails():
    found = accuracy.figures(CASES / "accuracy_stopband_short.log")
    assert found["offset_a0_mv"] == pytest.approx(38.103)
    with pytest.raises(WaveError):
        accuracy.wanted(found, [f"offset_{key}_mv" for key in accuracy.BANKS], "the case")


def test_missing_log_fails():
    with pytest.raises(WaveError):
        accuracy.figures(CASES / "accuracy_absent.log")


def test_logic_supply_from_the_deck():
    assert accuracy.logic_supply(CASES / "accuracy_run") == pytest.approx(1.08)
    with pytest.raises(WaveError):
        accuracy.logic_supply(CASES / "accuracy_absent")


def test_table_rows_are_whole():
    text = accuracy.list_table(["Figure", "one", "two"], [["a", "1", ""], ["b", "2", "3"]])
    rows = text.split("   * - ")[1:]
    assert len(rows) == 3
    assert all(row.count("\n     -") == 2 for row in rows)

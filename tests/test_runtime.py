from pathlib import Path

import pytest

from eisfir import runtime

CASES = Path(__file__).parent / "cases"


def test_known_run():
    seconds, points, clocks = runtime.figures(CASES / "runtime_run")
    assert seconds == 120.0 and points == 50000
    assert clocks == pytest.approx(1000)


def test_suffixes():
    assert runtime.number("224u") == pytest.approx(224e-6)
    assert runtime.number("52.4us") == pytest.approx(52.4e-6)
    assert runtime.number("3m") == pytest.approx(3e-3)
    with pytest.raises(runtime.RunLogError):
        runtime.number("{t_frame + 41u}")


def test_missing_or_garbled_runs_fail():
    for name in ("runtime_garbled", "runtime_absent"):
        with pytest.raises(runtime.RunLogError):
            runtime.figures(CASES / name)

import pytest

from eisfir import compare
from eisfir.samples import Sample
from eisfir.wave import WaveError


def run(values, banks=((0, 0), (1, 0), (0, 1), (1, 1))):
    return [Sample(31.5e-6 + 10e-6 * index, value, *banks[index % len(banks)]) for index, value in enumerate(values)]


def test_deviation_known_answer():
    pairs = compare.paired(run([0.76, 0.44]), run([0.7608, 0.4396]))
    found = compare.deviations(pairs, 0.6)
    assert [error for error, _ in found] == pytest.approx([0.8e-3, -0.4e-3])
    assert [share for _, share in found] == pytest.approx([0.005, 0.0025])


def test_deviation_against_a_ratio():
    # 150% of full scale against a reference at 80%: 1.875 times the swing, 1% compressed
    pairs = compare.paired(run([0.76, 0.44]), run([0.6 + 0.3 * 0.99, 0.6 - 0.3 * 0.99]))
    found = compare.deviations(pairs, 0.6, ratio=1.875)
    assert [share for _, share in found] == pytest.approx([-0.01, -0.01])


def test_deviation_in_both_orders():
    forward = compare.deviations(compare.paired(run([0.76]), run([0.77])), 0.6)
    backward = compare.deviations(compare.paired(run([0.77]), run([0.76])), 0.6)
    assert forward[0][0] == pytest.approx(-backward[0][0])
    assert forward[0][1] == pytest.approx(0.0625)
    assert backward[0][1] == pytest.approx(-1 / 17)


def test_runs_must_pair():
    with pytest.raises(WaveError):
        compare.paired(run([0.76, 0.44]), run([0.76]))
    with pytest.raises(WaveError):
        compare.paired(run([0.76, 0.44]), run([0.76, 0.44], banks=((0, 0), (0, 1))))
    with pytest.raises(WaveError):
        compare.deviations(compare.paired(run([0.6]), run([0.61])), 0.6)


def test_missing_wave_fails(tmp_path):
    absent = str(tmp_path / "absent.txt")
    with pytest.raises(WaveError):
        compare.main([absent, absent])

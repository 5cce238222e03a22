import numpy as np
import pytest

from eisfir import window


@pytest.fixture(scope="module")
def fresh():
    return window.generate()


def committed_table():
    return window.read_table()


def rectangle_db(x):
    return 20 * np.log10(abs(np.sinc(x)))


# committed table

def test_committed_rejection():
    achieved, worst = window.rejection(committed_table())
    assert achieved >= 46.5
    assert window.BAND[0] <= worst <= window.BAND[1]


def test_committed_shape():
    table = committed_table()
    assert table[0] == 0
    assert table[window.CENTER] == 255
    assert max(table) == 255
    assert all(0 <= value <= 255 for value in table)
    for index in range(1, window.LENGTH):
        assert table[index] == table[window.LENGTH - index]


def test_committed_files_are_fresh(fresh):
    table, bound, achieved = fresh
    assert table == committed_table()
    assert window.SVH_PATH.read_text() == window.render_svh(table, achieved)
    assert window.INC_PATH.read_text() == window.render_inc(table, achieved)
    assert bound == pytest.approx(47.4, abs=0.1)


def test_svh_lists_every_entry():
    text = window.SVH_PATH.read_text()
    table = committed_table()
    for index, value in enumerate(table):
        assert f"7'd{index}: window_code = 8'd{value};" in text


# rejection function

def test_rectangle_dc_gain():
    # a step of 400 ns or a lost hold would miss 20 us by a factor of 2
    gain = window.response(np.ones(100), 0.0)[0]
    assert gain == pytest.approx(20e-6, rel=1e-12)


def test_rectangle_first_null():
    gain = abs(window.response(np.ones(100), 0.0)[0])
    null = abs(window.response(np.ones(100), 50e3)[0])
    half_null = abs(window.response(np.ones(100), 25e3)[0])
    assert null / gain < 1e-12
    assert half_null / gain == pytest.approx(np.sinc(0.5), rel=1e-9)


def test_rectangle_rejection():
    # worst sidelobe of sinc(f * 20 us) above 100 kHz (x near 2.459) against 10 kHz (x = 0.2)
    achieved, worst = window.rejection(np.ones(100), spacing=10.0)
    expected = rectangle_db(0.2) - rectangle_db(2.4590)
    assert achieved == pytest.approx(expected, abs=0.01)
    assert worst == pytest.approx(2.4590 / 20e-6, abs=100)


def test_zero_order_hold_included():
    # a single step has only the hold's own sinc, first null at the clock
    single = np.zeros(100)
    single[50] = 1
    gain = abs(window.response(single, 0.0)[0])
    assert abs(window.response(single, 5e6)[0]) / gain < 1e-12
    assert abs(window.response(single, 2.5e6)[0]) / gain == pytest.approx(np.sinc(0.5), rel=1e-9)


def test_lower_band_edge_costs_rejection():
    table = committed_table()
    at_edge, _ = window.rejection(table)
    wider, _ = window.rejection(table, band=(95e3, 4.5e6))
    assert wider < at_edge - 1


@pytest.mark.parametrize("table", [
    np.ones(99),
    np.ones(101),
    np.ones((10, 10)),
    np.concatenate([np.ones(99), [-1]]),
    np.concatenate([np.ones(99), [np.nan]]),
    np.zeros(100),
    [],
])
def test_garbled_table_raises(table):
    with pytest.raises(ValueError):
        window.rejection(table)


def test_incomplete_include_raises(tmp_path):
    lines = window.INC_PATH.read_text().splitlines()
    partial = tmp_path / "window.inc"
    partial.write_text("\n".join(line for line in lines if not line.startswith(".param window_37 ")))
    with pytest.raises(ValueError):
        window.read_table(partial)
    with pytest.raises(FileNotFoundError):
        window.read_table(tmp_path / "missing.inc")


def test_text_table_raises():
    with pytest.raises(ValueError):
        window.rejection(["a"] * 100)

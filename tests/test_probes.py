from pathlib import Path

import numpy as np
import pytest

from eisfir import probes
from eisfir.wave import WaveError, read

CASES = Path(__file__).parent / "cases"
VDDD = 1.2
STEP = 1e-9


def bits(columns, prefix, codes):
    for bit in range(probes.BITS):
        columns[f"v({prefix}{bit})"] = VDDD * ((codes >> bit) & 1)


def vg_wave(height, tau=20e-9, static=0.5e-3, code=100, vin=0.64):
    """Path A swaps at 1 us, its code steps from 0 to code a clock later, and vg jumps by height and decays with tau."""
    time = np.arange(0, 1e-6 + 102 * probes.CLOCK, STEP)
    swap = 1e-6
    codes = np.where(time >= swap + probes.CLOCK, code, 0)
    since = time - (swap + probes.CLOCK)
    vg = 0.6 + static + np.where(since >= 0, height * np.exp(-np.clip(since, 0, None) / tau), 0.0)
    columns = {
        "time": time,
        "v(vcm)": np.full_like(time, 0.6),
        "v(vin)": np.full_like(time, vin),
        "v(xcore.xpath_a.vg)": vg,
        "v(xcore.xpath_a.oa)": np.full_like(time, 0.6),
        "v(inta0)": np.where(time >= swap, VDDD, 0.0),
    }
    bits(columns, "ca", codes)
    return columns


def test_output_conductance_of_single_legs():
    assert probes.output_conductance(0) == 0
    assert probes.output_conductance(128) == pytest.approx(0.5)
    assert probes.output_conductance(64) == pytest.approx(0.375)
    assert probes.output_conductance(1) == pytest.approx(1 / 3, rel=1e-3)
    with pytest.raises(WaveError):
        probes.output_conductance(256)


def test_ideal_staircase_rejections():
    found = probes.rejections(probes.ideal_windows())
    assert found[100e3] == pytest.approx(48.0, abs=0.05)
    assert found[300e3] == pytest.approx(61.1, abs=0.05)
    assert found[1.5e6] == pytest.approx(58.0, abs=0.05)


def test_step_after_a_code_change():
    steps = probes.clock_steps(vg_wave(10e-3), VDDD)
    step = steps[1]
    assert (step["code"], step["previous"]) == (100, 0)
    assert step["up"] == pytest.approx(10e-3, rel=0.02)
    assert step["down"] == pytest.approx(0, abs=1e-6)
    assert step["settle"] == pytest.approx(20e-9 * np.log(10), abs=2e-9)
    assert step["vg_transient"] == pytest.approx(10e-3 * 20e-9, rel=0.02)
    assert step["vg_area"] == pytest.approx(10e-3 * 20e-9 + 0.5e-3 * probes.CLOCK, rel=0.02)
    assert step["vin_area"] == pytest.approx(0.04 * probes.CLOCK, rel=1e-6)


def test_falling_step_keeps_its_sign():
    step = probes.clock_steps(vg_wave(-6e-3), VDDD)[1]
    assert step["down"] == pytest.approx(-6e-3, rel=0.02)
    assert step["up"] == pytest.approx(0, abs=1e-6)


def test_report_splits_gain_from_offset():
    following = {0.8: probes.clock_steps(vg_wave(10e-3, static=0, vin=0.64), VDDD),
                 -0.8: probes.clock_steps(vg_wave(-10e-3, static=0, vin=0.56), VDDD)}
    report = dict(line.split(" = ") for line in probes.vg_report(following))
    share = 100 * probes.output_conductance(100) * 10e-3 * 20e-9 / (99 * 100 / 256 * 0.04 * probes.CLOCK)
    assert float(report["vg_gain_share_pct"]) == pytest.approx(share, rel=0.03)
    assert float(report["vg_offset_share_pct"]) == pytest.approx(0, abs=1e-6)

    fixed = {0.8: probes.clock_steps(vg_wave(10e-3, static=0, vin=0.64), VDDD),
             -0.8: probes.clock_steps(vg_wave(10e-3, static=0, vin=0.56), VDDD)}
    report = dict(line.split(" = ") for line in probes.vg_report(fixed))
    assert float(report["vg_gain_share_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(report["vg_offset_share_pct"]) == pytest.approx(share, rel=0.03)


def test_report_takes_the_largest_step_in_either_order():
    small, large = probes.clock_steps(vg_wave(4e-3), VDDD), probes.clock_steps(vg_wave(9e-3), VDDD)
    negative = probes.clock_steps(vg_wave(-1e-3, vin=0.56), VDDD)
    for first, second in ((small, large), (large, small)):
        steps = [first[0], first[1], second[1]] + first[3:]
        report = dict(line.split(" = ") for line in probes.vg_report({0.8: steps, -0.8: negative}))
        assert float(report["vg_up_mv_p0_80"]) == pytest.approx(9, rel=0.02)


def tone_wave(scale=1.0):
    """Current of the ideal staircase into a held vg, with the probe's windows of tones."""
    table = np.array(probes.read_table())
    start = 1e-6
    time = np.arange(0, start + probes.windows(probes.TONES) * 20e-6 + 0.5e-6, 0.5e-9)
    since = time - start
    window = np.floor(since / 20e-6).astype(int)
    clock = np.clip(np.floor((since % 20e-6) / probes.CLOCK).astype(int), 0, 99)
    within = since - window * 20e-6
    tone = np.zeros_like(time)
    for index, frequency in enumerate(probes.TONES):
        tone += (window == 2 + 2 * index) * np.sin(2 * np.pi * frequency * within)
        tone += (window == 3 + 2 * index) * np.cos(2 * np.pi * frequency * within)
    current = np.where(since >= 0, scale * table[clock] * tone, 0.0)
    charge = np.concatenate([[0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    bank0 = np.where((since >= 0) & (window % 2 == 0), VDDD, 0.0)
    return {"time": time, "v(charge)": charge, "v(inta0)": bank0}


def test_ladder_tone_rejections_match_the_staircase():
    lines = probes.tone_report(tone_wave(), VDDD, "charge")
    found = dict(line.split(" = ") for line in lines)
    assert float(found["ladder_rejection_1500k_db"]) == pytest.approx(58.0, abs=0.2)
    assert float(found["ladder_rejection_100k_db"]) == pytest.approx(48.0, abs=0.2)
    assert float(found["ladder_error_1500k_db"]) > 80


def test_missing_and_garbled_inputs_fail():
    columns = vg_wave(10e-3)
    del columns["v(xcore.xpath_a.vg)"]
    with pytest.raises(WaveError):
        probes.clock_steps(columns, VDDD)
    with pytest.raises(WaveError):
        probes.tone_responses([0.0] * (probes.windows(probes.TONES) - 1))
    with pytest.raises(WaveError):
        probes.vg_report({0.8: probes.clock_steps(vg_wave(1e-3), VDDD)})
    with pytest.raises(WaveError):
        read(CASES / "garbled_wave.txt")
    short = tone_wave()
    short["v(inta0)"] = np.zeros_like(short["time"])
    with pytest.raises(WaveError):
        probes.tone_report(short, VDDD, "charge")


def ac_folder(path, lag=0.0):
    """Records of each bit's current into vg for a ladder whose bit b lags bit 7 by (7 - b) * lag seconds."""
    frequency = np.logspace(3, 7, 201)
    header = "frequency i(vvg) i(vvg)"

    def write(name, current):
        rows = [f"{value:.10e} {number.real:.10e} {number.imag:.10e}" for value, number in zip(frequency, current)]
        (path / name).write_text("\n".join([header] + rows) + "\n")

    write("ac_none", np.zeros_like(frequency, complex))
    for bit in range(probes.BITS):
        write(f"ac_bit_{bit}", 2 ** bit / 256 / 100e3 * np.exp(-2j * np.pi * frequency * (7 - bit) * lag))
    return path


def test_flat_ladder_gives_the_staircase(tmp_path):
    found = dict(line.split(" = ") for line in probes.ac_report(ac_folder(tmp_path)))
    assert float(found["ac_rejection_1500k_db"]) == pytest.approx(58.04, abs=0.01)
    assert float(found["bit0_phase_deg_1500k"]) == pytest.approx(0, abs=1e-6)


def test_lagging_low_legs_lose_rejection(tmp_path):
    found = dict(line.split(" = ") for line in probes.ac_report(ac_folder(tmp_path, lag=9e-9)))
    assert float(found["bit0_phase_deg_1500k"]) == pytest.approx(-360 * 1.5e6 * 63e-9, abs=0.5)
    assert float(found["ac_rejection_1500k_db"]) < 54


def test_garbled_ac_record_fails(tmp_path):
    ac_folder(tmp_path)
    (tmp_path / "ac_bit_3").write_text("frequency i(vvg) i(vvg)\n1e3 0.1\n2e3 0.2\n")
    with pytest.raises(WaveError):
        probes.ac_report(tmp_path)
    (tmp_path / "ac_bit_3").unlink()
    with pytest.raises(WaveError):
        probes.ac_report(tmp_path)

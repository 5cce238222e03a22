import math
from pathlib import Path

import numpy as np
import pytest

from eisfir import model, stopband

CASES = Path(__file__).parent / "cases"


def rejection(parameters, tones, folder, **options):
    found = model.relative_magnitudes(parameters, tones, folder, **options)
    return {tone: -20 * math.log10(value) for tone, value in found.items()}


# the committed table as an ideal staircase

def test_ideal_staircase(tmp_path):
    found = rejection(model.ideal_parameters(), [100e3, 300e3, 1.5e6], tmp_path)
    assert found[100e3] == pytest.approx(47.97, abs=0.05)
    assert found[300e3] == pytest.approx(61.13, abs=0.05)
    assert found[1.5e6] == pytest.approx(58.04, abs=0.05)


def test_lag_of_the_low_legs(tmp_path):
    found = rejection(model.ideal_parameters(9.2e-9), [1.5e6], tmp_path / "short")
    assert found[1.5e6] == pytest.approx(52.3, abs=0.15)
    found = rejection(model.ideal_parameters(9.4e-9), [1.5e6, 2.09e6, 2.04e6, 2.14e6], tmp_path / "long")
    assert found[2.09e6] == pytest.approx(45.1, abs=0.1)
    assert found[2.09e6] < min(found[1.5e6], found[2.04e6], found[2.14e6])


def test_search_finds_the_worst_sidelobe(tmp_path):
    parameters = model.ideal_parameters(9.4e-9)
    found = model.candidates(parameters)
    assert 112e3 in found and 100e3 in found and 4.5e6 in found
    assert any(abs(value - 2.089e6) <= 1e3 for value in found)
    worst, where, _ = model.sweep(parameters, tmp_path)
    assert worst == pytest.approx(45.06, abs=0.1)
    assert where == pytest.approx(2.089e6, abs=2e3)


def test_estimate_follows_the_model(tmp_path):
    parameters = model.ideal_parameters(9.4e-9)
    parameters.update(pole_a1=30e-9, pole_a4=12e-9)
    tones = [300e3, 1.07e6, 2.09e6]
    simulated = rejection(parameters, tones, tmp_path)
    reference = abs(model.estimate(parameters, [model.REFERENCE])[0])
    for tone in tones:
        estimated = -20 * math.log10(abs(model.estimate(parameters, [tone])[0]) / reference)
        assert estimated == pytest.approx(simulated[tone], abs=0.1)


def test_step_four_times_smaller(tmp_path):
    parameters = model.ideal_parameters(9.4e-9)
    tones = [2.09e6, 4.5e6]
    coarse = rejection(parameters, tones, tmp_path / "coarse")
    fine = rejection(parameters, tones, tmp_path / "fine", step=model.STEP_NS / 4)
    for tone in tones:
        assert abs(coarse[tone] - fine[tone]) < 0.1


def test_factor_of_two_shows(tmp_path):
    parameters = model.ideal_parameters(9.4e-9)
    base = rejection(parameters, [2.09e6], tmp_path / "base")[2.09e6]
    for name in ("lag_a3", "gain_a5"):
        changed = dict(parameters)
        changed[name] *= 2
        assert abs(rejection(changed, [2.09e6], tmp_path / name)[2.09e6] - base) > 0.5


def test_compression_shapes_the_window(tmp_path):
    parameters = model.ideal_parameters()
    parameters.update(r_vg_a=1.1e3, r_vg_b=1.1e3)
    for code in model.table_codes():
        level = 13e-6 * (bin(code).count("1") / 8)
        parameters[f"g_out_a_{code}"] = level
        parameters[f"g_out_b_{code}"] = level
    assert abs(rejection(parameters, [100e3], tmp_path)[100e3] - 47.97) > 0.1


def test_pole_of_a_single_leg(tmp_path):
    tones = [300e3, 1.5e6, 4.5e6]
    parameters = model.ideal_parameters()
    for path in model.PATHS:
        for bit in range(7):
            parameters[f"gain_{path}{bit}"] = 1e-30
    plain = model.run_model(parameters, tones, tmp_path / "plain")
    parameters["pole_a7"] = 50e-9
    filtered = model.run_model(parameters, tones, tmp_path / "pole")

    # sine phase is the real part and cosine the imaginary, so the window sees the conjugate of the leg
    for tone in tones:
        expected = 1 / (1 - 2j * math.pi * tone * 50e-9)
        assert abs(filtered[tone] / plain[tone] - expected) < 2e-3 * abs(expected)


@pytest.mark.parametrize("name", ["gain_a2", "lag_b4", "pole_a6", "c_on_a1"])
def test_wrong_sign_fails(tmp_path, name):
    parameters = model.ideal_parameters(9.4e-9)
    parameters[name] = -abs(parameters[name]) - 1e-12
    with pytest.raises(model.ModelError):
        model.run_model(parameters, [10e3], tmp_path)


# parameter files

def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model({}, [10e3], tmp_path, parameter_file=tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["model_short.txt", "model_garbled.txt"])
def test_bad_parameter_file(tmp_path, case):
    with pytest.raises(model.ModelError):
        model.run_model({}, [10e3], tmp_path, parameter_file=CASES / case)


def test_parameter_file_reads_back(tmp_path):
    parameters = model.ideal_parameters(section_lag=9.4e-9)
    path = tmp_path / "model_parameters.txt"
    path.write_text(model.parameter_text(parameters))
    assert model.read_parameters(path) == pytest.approx(parameters, rel=1e-8)


def test_garbled_parameter_file_is_refused():
    with pytest.raises(model.ModelError):
        model.read_parameters(CASES / "model_garbled.txt")


def test_unknown_code_fails(tmp_path):
    parameters = model.ideal_parameters()
    del parameters["g_in_a_38"], parameters["g_out_a_38"]
    with pytest.raises(model.ModelError):
        model.run_model(parameters, [10e3], tmp_path)


def test_parameters_must_be_complete():
    parameters = model.ideal_parameters()
    del parameters["r_vg_b"]
    with pytest.raises(model.ModelError):
        model.parameter_text(parameters)


# worst pick

def test_worst_point_in_both_orders():
    low, high = 10 ** (-46.9 / 20), 10 ** (-45.1 / 20)
    for found in ({model.REFERENCE: 1.0, 112e3: low, 2.09e6: high}, {model.REFERENCE: 1.0, 2.09e6: high, 112e3: low}):
        worst, tone, _ = stopband.rejection(found, model.REFERENCE)
        assert tone == 2.09e6
        assert worst == pytest.approx(45.1)
    worst, tone, _ = stopband.rejection({model.REFERENCE: 1.0, 112e3: high, 2.09e6: low}, model.REFERENCE)
    assert tone == 112e3


# block runs

def test_fit_of_a_known_leg():
    frequencies = np.geomspace(10e3, 5e6, 28)
    for delay, pole in ((65e-9, 0.0), (130e-9, 0.0), (17e-9, 39e-9), (0.0, 58e-9)):
        response = 3.9e-8 * np.exp(-2j * np.pi * frequencies * delay) / (1 + 2j * np.pi * frequencies * pole)
        gain, found_delay, found_pole = model.fit_leg(frequencies, response)
        assert gain == pytest.approx(abs(response[0]), rel=1e-9)
        assert found_delay == pytest.approx(delay, abs=0.1e-9)
        assert found_pole == pytest.approx(pole, abs=0.1e-9)
        assert model.residual(frequencies, response, gain, found_delay, found_pole) < 2e-3


def test_fit_holds_the_leg_causal():
    frequencies = np.geomspace(10e3, 5e6, 28)
    response = np.exp(2j * np.pi * frequencies * 10e-9)
    _, delay, pole = model.fit_leg(frequencies, response)
    assert delay >= 0 and pole >= 0


def test_notch_shorts_its_frequency():
    lines = model.notch("vg", "vnotch_vg", model.CONDUCTANCE_FREQUENCY)
    inductance = float(lines[2].split()[-1])
    capacitance = float(lines[3].split()[-1])
    assert 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) == pytest.approx(model.CONDUCTANCE_FREQUENCY, rel=1e-10)
    assert model.VG_FREQUENCY == 10 * model.CONDUCTANCE_FREQUENCY


def test_output_conductance_runs_with_vin_held():
    script = model.control_script(1.2)
    hold = script.index(f"alter rsource = {model.HELD_SOURCE:g}")
    release = script.index(f"alter rsource = {model.SOURCE_RESISTANCE:g}")
    held = [index for index, line in enumerate(script) if line.startswith("wrdata held_")]
    driven = [index for index, line in enumerate(script)
              if line.startswith(("wrdata code_", "wrdata bit_", "wrdata loop", "wrdata oa_"))]
    assert len(held) == len(model.characterised_codes())
    assert all(hold < index < release for index in held)
    assert driven and not any(hold < index < release for index in driven)
    deck = model.deck_text("header.spice", "cells.spice", "path.spice", 1.2, script)
    assert f"rsource emf vin {model.SOURCE_RESISTANCE:g}" in deck


def test_bank_capacitance():
    omega = 2 * np.pi * model.BANK_FREQUENCY
    admittance = 1j * omega * 22e-12 + 1 / (1j * omega * model.HOLD_INDUCTANCE)
    columns = {"frequency": np.array([model.BANK_FREQUENCY]), "v(out)": np.array([1 / admittance])}
    assert model.bank_capacitance(columns) == pytest.approx(22e-12, rel=1e-6)


def test_probe_path_adds_ports():
    text = model.probe_path(model.PATH_NETLIST.read_text())
    assert text.splitlines()[0].endswith("vdda vssa vg oa")
    assert text.count("\n") == model.PATH_NETLIST.read_text().count("\n")
    continued = model.probe_path(".subckt eisfir_path in vcm\n+ out vdda vssa\nr1 in out 1k\n.ends\n")
    assert continued.splitlines()[1] == "+ out vdda vssa vg oa"
    with pytest.raises(model.ModelError):
        model.probe_path("* nothing here\n")


def test_garbled_ac_table(tmp_path):
    path = tmp_path / "bit.txt"
    path.write_text(" frequency v(vin) v(vin)\n 1e4 0.3 x\n")
    with pytest.raises(model.ModelError):
        model.read_complex(path)
    with pytest.raises(model.ModelError):
        model.read_complex(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, solved", [("model_start_dc.txt", True), ("model_start_transient.txt", False),
                                          ("model_start_unsettled.txt", False)])
def test_starting_point_is_a_dc_solution(case, solved):
    assert model.dc_solution((CASES / case).read_text()) is solved


def test_starting_point_without_a_path_fails():
    with pytest.raises(model.ModelError):
        model.dc_solution((CASES / "model_start_short.txt").read_text())

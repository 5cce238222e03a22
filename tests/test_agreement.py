import os
import runpy
import sys
from pathlib import Path

import numpy as np
import pytest

from eisfir import agreement, stopband
from eisfir.wave import WaveError

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "benches" / "agreement.py"
VDDD = 1.2
T_FRAME = 11.303e-6
WINDOW = 20e-6
STEP = 10e-9


def tone_wave(path, amplitudes, zero=(0.6385, 0.6380)):
    """A wave in the agreement order: path A's held samples at zero input and then each tone in sine phase
    on bank 1 and cosine phase on bank 0, path B's between them, the EMF and bank 0's switch as the deck drives them."""
    count = stopband.window_count(agreement.TONES)
    time = np.arange(0, T_FRAME + count * WINDOW + 1.2e-6, STEP)
    window = np.floor((time - T_FRAME) / WINDOW).astype(int)
    since = time - T_FRAME - window * WINDOW
    emf = np.full(len(time), 0.6)
    held = [zero[0], zero[1], zero[0]]
    for index, (tone, amplitude) in enumerate(zip(agreement.TONES, amplitudes)):
        for offset, shape in enumerate((np.sin, np.cos)):
            inside = window == stopband.ZERO_WINDOWS + 2 * index + offset
            emf[inside] += 0.125 * shape(2 * np.pi * tone * since[inside])
        held += [zero[1] + amplitude * np.sin(0.3), zero[0] + amplitude * np.cos(0.3)]
    bank0 = np.where((window >= 0) & (window % 2 == 0), VDDD, 0.0)

    strobes = [(T_FRAME + (index + 1) * WINDOW + 1e-6, 0, index % 2, value) for index, value in enumerate(held)]
    strobes += [(T_FRAME + (index + 1.5) * WINDOW + 1e-6, 1, index % 2, zero[index % 2]) for index in range(count - 1)]
    out, strobe, path_id, bank_id = (np.full(len(time), 0.6), np.zeros(len(time)), np.zeros(len(time)), np.zeros(len(time)))
    for fall, path_number, bank, value in sorted(strobes):
        out[time >= fall - 50e-9] = value
        high = (time >= fall - 200e-9) & (time < fall)
        strobe[high], path_id[high], bank_id[high] = VDDD, path_number * VDDD, bank * VDDD

    names = ["time", "v(out)", "v(vcm)", "v(sample)", "v(sid1)", "v(sid0)", "v(emf)", "v(inta0)"]
    table = np.column_stack([time, out, np.full(len(time), 0.6), strobe, path_id, bank_id, emf, bank0])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")
    return path


def run_bench(monkeypatch, tmp_path, model_db, transistor_db):
    """The bench's exit status, with both halves standing in."""
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(agreement, "simulate", lambda *arguments: 1800.0)
    monkeypatch.setattr(agreement, "transistor_rejection", lambda *arguments: transistor_db)
    monkeypatch.setattr(agreement, "model_rejection", model_db if callable(model_db) else lambda *arguments: model_db)
    monkeypatch.setattr(sys, "argv", [str(BENCH)])
    with pytest.raises(SystemExit) as done:
        runpy.run_path(str(BENCH), run_name="__main__")
    return done.value.code


def bench_output(monkeypatch, capsys, tmp_path, model_db, transistor_db):
    assert run_bench(monkeypatch, tmp_path, model_db, transistor_db) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


def test_difference_model_above_transistors():
    assert agreement.difference(50.5, 48.96) == pytest.approx((1.54, 1.54))


def test_difference_model_below_transistors():
    delta, signed = agreement.difference(45.5, 48.96)
    assert signed == pytest.approx(-3.46)
    assert delta == pytest.approx(3.46)


def test_bench_prints_magnitude_and_signed_figure(monkeypatch, capsys, tmp_path):
    below = bench_output(monkeypatch, capsys, tmp_path, 45.5, 48.96)
    assert below["delta_100k_db"] == pytest.approx(3.46)
    assert below["model_minus_transistor_100k_db"] == pytest.approx(-3.46)
    above = bench_output(monkeypatch, capsys, tmp_path, 48.96, 45.5)
    assert above["delta_100k_db"] == pytest.approx(3.46)
    assert above["model_minus_transistor_100k_db"] == pytest.approx(3.46)
    assert above["transistor_rejection_100k_db"] == pytest.approx(45.5)
    assert above["model_rejection_100k_db"] == pytest.approx(48.96)
    assert above["transistor_cpu_s"] == pytest.approx(1800)


def test_bench_fails_when_the_model_fails(monkeypatch, capsys, tmp_path):
    def failed(folder):
        raise agreement.AgreementError("the model's characterisation did not converge")

    assert run_bench(monkeypatch, tmp_path, failed, 48.96) == 1
    assert "delta_100k_db" not in capsys.readouterr().out


def test_transistor_rejection_known_answer(tmp_path):
    wave = tone_wave(tmp_path / "wave.txt", (0.2, 0.002))
    assert agreement.transistor_rejection(wave, VDDD) == pytest.approx(40.0, abs=1e-4)


def test_transistor_rejection_needs_aligned_tones(tmp_path):
    wave = tone_wave(tmp_path / "wave.txt", (0.2, 0.002))
    lines = wave.read_text().splitlines()
    names = lines[0].split()
    emf = names.index("v(emf)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[emf] = "0.6"
    wave.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(WaveError):
        agreement.transistor_rejection(wave, VDDD)


def test_missing_and_garbled_waves_fail(tmp_path):
    for wave in (tmp_path / "absent_wave.txt", CASES / "garbled_wave.txt", CASES / "short_row_wave.txt"):
        with pytest.raises(WaveError):
            agreement.transistor_rejection(wave, VDDD)


def test_short_wave_fails():
    with pytest.raises(WaveError):
        agreement.check_complete(CASES / "agreement_stopped" / "wave.txt", 152.4e-6)


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.end\n")
    with pytest.raises(agreement.AgreementError):
        agreement.simulate(deck, tmp_path / "run", tmp_path / "absent_header.spice", tmp_path / "absent_cells.spice")


def test_stopped_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'agreement_stopped'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(agreement.AgreementError, match="Timestep too small"):
        agreement.simulate(agreement.DECK, tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice")


def test_run_deck_includes_resolve(tmp_path):
    run = agreement.run_deck(agreement.DECK, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    includes = [line.split()[1] for line in run.read_text().splitlines() if line.lower().startswith(".include")]
    assert includes[:2] == [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")]
    assert all(Path(name).is_absolute() for name in includes)
    assert Path(includes[2]).is_file()
    assert "$" not in run.read_text()

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"

sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402


def patched_rtl(folder, patch):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rtl"


def bench(script, folder, rtl=None):
    command = [sys.executable, str(ROOT / "benches" / script), str(folder)]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


# reset bench

def test_reset_clean(tmp_path):
    assert bench("reset.py", tmp_path / "run") == {"unknown_outputs": "0"}


def test_reset_catches_unreset_output(tmp_path):
    rtl = patched_rtl(tmp_path, CASES / "seq_unreset_output.patch")
    assert int(bench("reset.py", tmp_path / "run", rtl)["unknown_outputs"]) > 0


# planted sequencer fault

def test_logic_bench_catches_path_b_offset(tmp_path):
    rtl = patched_rtl(tmp_path, FAULTS / "sequencer_offset.patch")
    figures = bench("logic.py", tmp_path / "run", rtl)
    assert int(figures["failures"]) > 0
    assert int(figures["checks"]) >= 50


# logs that cannot be read must not pass

@pytest.mark.parametrize("text", [
    "",
    "checks = 120\n",
    "failures = 0\n",
    "checks = 120\nfailures = 0\nchecks = 3\n",
    "checks = many\nfailures = 0\n",
])
def test_logic_log_without_counts(text):
    with pytest.raises(logic.LogicError):
        logic.count(text, "checks"), logic.count(text, "failures")


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    "looks = 0\nunknown_outputs = 0\n",
    "looks = 12\n",
])
def test_reset_log_without_count(text):
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs(text)


def test_missing_tool_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py"), str(tmp_path / "run")],
                            capture_output=True, text=True, cwd=ROOT, env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout

import hashlib
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eisfir import vectors  # noqa: E402

DIGESTS = ROOT / "tests" / "cases" / "sequencer_digests.txt"
MAKEFILE = ROOT / "mk" / "sequencer.mk"

# the live decks' rst_n and en sources (function.sp, wakeup.sp), up to wakeup's second rise
LIVE = {
    "function_live": ["--rst-release", "0.35", "--en-rise", "0.55", "--cont", "1", "--stop", "224"],
    "wakeup_live": ["--rst-release", "0.35", "--en-rise", "0.55", "--en-fall", "74.55", "--cont", "1",
                    "--stop", "76.5"],
}


def replayed_schedules():
    text = MAKEFILE.read_text()
    found = re.findall(r"^build/vectors/(\w+)\.inc:.*\n\t\$\(VECTORS\) \$@ (.+)$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"{MAKEFILE} names no vector sets")
    return {name: arguments.split() for name, arguments in found}


def record_all(folder):
    recorder = folder / "record.vvp"
    rtl = ROOT / "rtl"
    subprocess.run(["iverilog", "-g2012", "-I", str(rtl), "-o", str(recorder),
                    str(rtl / "eisfir_seq.sv"), str(rtl / "eisfir_seq_record.sv")], check=True)
    digests = {}
    for name, arguments in {**replayed_schedules(), **LIVE}.items():
        output = folder / f"{name}.inc"
        vectors.main([str(output), *arguments, "--recorder", str(recorder)])
        files = [output.with_suffix(".rec")] + ([] if name in LIVE else [output])
        for path in files:
            digests[path.name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


def read_digests():
    pairs = [line.split() for line in DIGESTS.read_text().splitlines() if line and not line.startswith("#")]
    return {name: digest for digest, name in pairs}


@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    return record_all(tmp_path_factory.mktemp("sequencer_vectors"))


def test_every_set_has_a_digest(recorded):
    assert sorted(read_digests()) == sorted(recorded)


def test_recordings_unchanged(recorded):
    # A deliberate change of the sequencer's cont = 1 outputs moves the vectors of every replayed
    # transistor bench: rerun them and write new digests with --write.
    committed = read_digests()
    changed = [name for name in recorded if committed.get(name) != recorded[name]]
    assert not changed


if __name__ == "__main__":
    import tempfile
    if sys.argv[1:] != ["--write"]:
        sys.exit("usage: python3 tests/test_sequencer_vectors.py --write")
    with tempfile.TemporaryDirectory() as folder:
        found = record_all(pathlib.Path(folder))
    lines = ["# sha256 of the sequencer's recordings and vectors, from tests/test_sequencer_vectors.py --write"]
    lines += [f"{digest}  {name}" for name, digest in sorted(found.items())]
    DIGESTS.write_text("\n".join(lines) + "\n")

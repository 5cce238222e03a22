import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eisfir import icarus  # noqa: E402
from eisfir.wave import run_command  # noqa: E402

BENCH = ROOT / "benches" / "reset_tb.sv"


class ResetError(ValueError):
    pass


def unknown_outputs(text):
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    looks = re.findall(r"^looks = (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or len(looks) != 1 or int(looks[0]) == 0:
        raise ResetError("the testbench did not finish with its count, see its log")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/reset.py")
    parser.add_argument("folder", nargs="?", type=pathlib.Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl", help="sequencer sources")
    arguments = parser.parse_args(argv)
    folder = icarus.run_folder(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = arguments.rtl.resolve()

    log = icarus.simulate(folder, "reset_tb", [rtl / "eisfir_seq.sv", BENCH], rtl, log="reset.log")

    count = unknown_outputs(log)
    for line in log.splitlines():
        if line.startswith("unknown "):
            print(line, file=sys.stderr)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    run_command(main)

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_tb.sv"


class ResetError(ValueError):
    pass


def run_folder(argument):
    if argument is not None:
        return argument
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise ResetError("give a folder or run this bench through signoff (SIGNOFF_DIR)")
    return pathlib.Path(value)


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
    folder = run_folder(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = arguments.rtl.resolve()

    binary = folder / "reset_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(rtl), "-s", "reset_tb", "-o", str(binary),
         str(rtl / "eisfir_seq.sv"), str(BENCH)],
        capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetError(f"iverilog failed: {build.stderr.strip()[-400:]}")

    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "reset.log").write_text(log)
    if result.returncode != 0:
        raise ResetError(f"the testbench stopped with code {result.returncode}: {log.strip()[-400:]}")

    count = unknown_outputs(log)
    for line in log.splitlines():
        if line.startswith("unknown "):
            print(line, file=sys.stderr)
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

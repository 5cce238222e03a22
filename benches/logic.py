import argparse
import os
import pathlib
import re
import sys

os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eisfir import icarus, model, window  # noqa: E402
from eisfir.wave import run_command  # noqa: E402

BENCH = ROOT / "benches" / "logic_bench.sv"
MODEL = ROOT / "model" / "eisfir_model.sv"
UNIT_RESISTANCE = 100e3

# a distinct capacitance on each bank, so a held sample names the bank that was read
CAPACITANCE = {"a0": 20e-12, "a1": 21e-12, "b0": 22e-12, "b1": 23e-12}


class LogicError(ValueError):
    pass


def ideal_parameters():
    parameters = {}
    for path in model.PATHS:
        for bit in model.BITS:
            parameters[f"gain_{path}{bit}"] = (1 << bit) / 256 / UNIT_RESISTANCE
            parameters[f"lag_{path}{bit}"] = 0.0
            parameters[f"pole_{path}{bit}"] = 0.0
        parameters[f"r_vg_{path}"] = 0.0
        for bank in (0, 1):
            parameters[f"c_on_{path}{bank}"] = CAPACITANCE[f"{path}{bank}"]
        for code in range(256):
            parameters[f"g_in_{path}_{code}"] = 1 / UNIT_RESISTANCE
            parameters[f"g_out_{path}_{code}"] = 0.0
    return parameters


def count(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"the testbench printed {len(found)} '{name}' lines, see its log")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/logic.py")
    parser.add_argument("folder", nargs="?", type=pathlib.Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl", help="sequencer sources")
    parser.add_argument("--list", action="store_true", help="log the checks that pass as well")
    arguments = parser.parse_args(argv)
    folder = icarus.run_folder(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = arguments.rtl.resolve()

    table, _, _ = window.generate()
    (folder / "window.hex").write_text("".join(f"{code:02x}\n" for code in table))
    (folder / "model_parameters.txt").write_text(model.parameter_text(ideal_parameters()))

    plusargs = [f"+window={folder / 'window.hex'}", f"+parameters={folder / 'model_parameters.txt'}",
                f"+unit_resistance={UNIT_RESISTANCE:g}"]
    plusargs += [f"+c_on_{bank}={value:.9e}" for bank, value in CAPACITANCE.items()]
    if arguments.list:
        plusargs.append("+list")
    log = icarus.simulate(folder, "logic_bench", [rtl / "eisfir_seq.sv", MODEL, BENCH], rtl, plusargs,
                          log="logic.log")

    checks, failures = count(log, "checks"), count(log, "failures")
    for line in log.splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    run_command(main)

import os
import pathlib
import subprocess

from .wave import WaveError


class IcarusError(WaveError):
    pass


def run_folder(argument):
    """The folder given, or the run folder that signoff sets."""
    if argument is not None:
        return pathlib.Path(argument)
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise IcarusError("give a folder or run this bench through signoff (SIGNOFF_DIR)")
    return pathlib.Path(value)


def simulate(folder, top, sources, include, plusargs=(), log="run.log"):
    """Compiles sources with top as the root, runs it in folder and returns what it printed."""
    folder = pathlib.Path(folder)
    binary = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-s", top, "-o", str(binary),
                            *map(str, sources)], capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise IcarusError(f"iverilog failed: {build.stderr.strip()[-400:]}")

    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise IcarusError(f"the testbench stopped with code {result.returncode}: {text.strip()[-400:]}")
    return text

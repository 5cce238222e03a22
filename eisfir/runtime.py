import argparse
import pathlib
import re

from .wave import run_command

CLOCK = 200e-9
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class RunLogError(ValueError):
    pass


def number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", word)
    if not match:
        raise RunLogError(f"{word} is not a plain time")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def figures(folder):
    """Analysis seconds of the transient, its time points and the clocks it covered, from a run folder."""
    folder = pathlib.Path(folder)
    try:
        log = (folder / "run.log").read_text(errors="replace")
        deck = (folder / "run.sp").read_text(errors="replace")
    except OSError as error:
        raise RunLogError(str(error)) from None
    seconds = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", log)
    points = re.findall(r"(?m)^Transient timepoints = (\d+)", log)
    stops = re.findall(r"(?im)^\.?tran\s+\S+\s+(\S+)", deck)
    # batch mode prints the analysis time once more at exit, so the first one is the transient's.
    # ngspice times the analysis by the clock on the wall, so it exceeds the cpu time when runs share cores
    if not seconds or len(points) != 1 or len(stops) != 1:
        raise RunLogError(f"{folder} holds {len(seconds)} analysis times, {len(points)} point counts and {len(stops)} transients, "
                          "one transient with its time and points expected")
    clocks = number(stops[0]) / CLOCK
    return float(seconds[0]), int(points[0]), clocks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.runtime")
    parser.add_argument("folder")
    options = parser.parse_args(argv)
    seconds, points, clocks = figures(options.folder)
    print(f"analysis_s = {seconds:.1f}")
    print(f"analysis_per_clock_s = {seconds / clocks:.3f}")
    print(f"points_per_clock = {points / clocks:.1f}")
    return 0


if __name__ == "__main__":
    run_command(main)

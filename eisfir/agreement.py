import re
import resource
import subprocess
from pathlib import Path

from . import model, runtime, stopband
from .wave import WaveError, column, read

TONES = (10e3, 100e3)
STOPBAND_TONE = 100e3
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agreement.sp"


class AgreementError(ValueError):
    pass


def difference(model_db, transistor_db):
    """Magnitude and sign of the model's 100 kHz rejection less the transistors'."""
    signed = model_db - transistor_db
    return abs(signed), signed


def transistor_rejection(wave, vddd):
    """Rejection of 100 kHz below 10 kHz from the transistor run's wave, measured as the stopband bench does."""
    columns = read(wave)
    stopband.check_alignment(columns, vddd, TONES)
    values, _ = stopband.path_windows(columns, vddd, 0, stopband.window_count(TONES))
    found = stopband.magnitudes(values, TONES)
    return stopband.rejection(found, TONES[0])[2][STOPBAND_TONE]


def model_rejection(folder):
    """Rejection of 100 kHz below 10 kHz from the model, after its own block runs in folder at this corner and seed."""
    folder = Path(folder)
    parameters = model.characterise(folder)
    found = model.relative_magnitudes(parameters, [STOPBAND_TONE], folder / "tones", reference=TONES[0])
    return stopband.rejection({TONES[0]: 1.0, **found}, TONES[0])[2][STOPBAND_TONE]


def run_deck(deck, folder, header, netlist):
    """The deck as signoff would give it: its header and cells, every include absolute, $ROOT filled in."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    lines = []
    for line in Path(deck).read_text().splitlines():
        line = line.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"(?i)(\s*\.include\s+)(\S+)\s*$", line)
        if match and not Path(match[2]).is_absolute():
            line = match[1] + str(Path(deck).resolve().parent / match[2])
        lines.append(line)
    path = Path(folder) / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, folder, header, netlist):
    """Run one transient in folder; returns its cpu seconds. Fails on any ngspice error or a short record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = run_deck(deck, folder, header, netlist)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode:
        raise AgreementError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    errors = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|aborted).*$", text)
    if errors:
        raise AgreementError(f"ngspice reported: {errors[0].strip()}")
    try:
        _, _, clocks = runtime.figures(folder)
    except runtime.RunLogError as error:
        raise AgreementError(str(error)) from None
    check_complete(folder / "wave.txt", clocks * runtime.CLOCK)
    return cpu


def check_complete(wave, stop):
    """The wave must reach the transient's stop time."""
    last = column(read(wave), "time")[-1]
    if last < stop * (1 - 1e-6):
        raise WaveError(f"{wave} ends at {last * 1e6:.3f} us, the transient runs to {stop * 1e6:.3f} us")

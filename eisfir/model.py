import math
import os
import pathlib
import re
import subprocess

import numpy as np
from scipy.optimize import least_squares

from . import stopband, window
from .wave import WaveError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATH_NETLIST = ROOT / "spice" / "eisfir_path.spice"
BANK_NETLIST = ROOT / "spice" / "eisfir_bank.spice"
MODEL_SOURCE = ROOT / "model" / "eisfir_model.sv"
BENCH_SOURCE = ROOT / "model" / "eisfir_model_tb.sv"
SEQUENCER_SOURCES = [ROOT / "rtl" / "eisfir_seq.sv"]

PATHS = ("a", "b")
BITS = range(8)
SOURCE_RESISTANCE = 100e3
VCM = 0.6
HOLD_INDUCTANCE = 1e6
START_ATTEMPTS = 3
SHORT_TOLERANCE = 1e-3

# ac points of the block runs
BIT_FREQUENCIES = (10e3, 5e6, 10)
CONDUCTANCE_FREQUENCY = 10e3
VG_FREQUENCY = 100e3
BANK_FREQUENCY = 10e3
NOTCH_INDUCTANCE = 1e-6
HELD_SOURCE = 1e-3

# each leg's fit, over the stopband with its top rounded up to the last ac point
FIT_BAND = (100e3, 5e6)

# model sweep
REFERENCE = 10e3
SEARCH_SPACING = 500.0
STEP_NS = 20.0
NGSPICE_TIMEOUT = 600
ICARUS_TIMEOUT = 300


class ModelError(WaveError):
    pass


# characterisation deck

def table_codes():
    return sorted(set(window.read_table()))


def characterised_codes():
    return sorted(set(table_codes()) | {1 << bit for bit in BITS})


def probe_path(text):
    """The path subcircuit with vg and oa added as ports, every device line unchanged."""
    header = re.search(r"(?m)^\.subckt\s+eisfir_path\s+(.*)$", text)
    if not header or not re.search(r"(?m)^\.ends\b", text):
        raise ModelError("no eisfir_path subcircuit in the path netlist")
    end = header.end()
    while text.startswith("\n+", end):
        end = text.find("\n", end + 1) if "\n" in text[end + 1:] else len(text)
    if re.search(r"\b(vg|oa)\b", text[header.start(1):end]):
        raise ModelError("the path netlist already has vg or oa as a port")
    return text[:end] + " vg oa" + text[end:]


def code_bits(code):
    return [(code >> bit) & 1 for bit in BITS]


def set_codes(codes, vddd):
    lines = []
    for path, code in zip(PATHS, codes):
        for bit, level in zip(BITS, code_bits(code)):
            lines.append(f"alter vc{path}{bit} dc = {level * vddd:g}")
    return lines


def set_banks(path_controls, vddd):
    """path_controls: per path a dict of int, rd and rst as two-bit tuples (bank 1, bank 0)."""
    lines = []
    for path, controls in zip(PATHS, path_controls):
        for name in ("int", "rd", "rst"):
            for bank in (1, 0):
                level = controls.get(name, (0, 0))[1 - bank]
                lines.append(f"alter v{name}{path}{bank} dc = {level * vddd:g}")
    return lines


def set_sources(emf=0, vg=(0, 0), out=0, notched=0):
    return [f"alter @vemf[acmag] = {emf}", f"alter @ivg_a[acmag] = {vg[0]}",
            f"alter @ivg_b[acmag] = {vg[1]}", f"alter @iout[acmag] = {out}",
            f"alter @vnotch_in[acmag] = {notched}", f"alter @vnotch_vg[acmag] = {notched}"]


def notch(name, source, frequency):
    """A 1 V source behind 1 ohm into a series LC that shorts its output at frequency, nothing else loaded."""
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * NOTCH_INDUCTANCE)
    node = f"drive_{name}"
    return [f"{source} {node}_source 0 dc 0 ac 0", f"rnotch_{name} {node}_source {node} 1",
            f"lnotch_{name} {node} {node}_tank {NOTCH_INDUCTANCE:.12g}",
            f"cnotch_{name} {node}_tank 0 {capacitance:.12g}"]


INTEGRATE = {"int": (0, 1), "rst": (1, 0)}


def control_script(vddd):
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    # input and output conductance at each code, both paths together, from one operating point: the
    # input is driven only at its own frequency and vg only at the other, a decade apart, since ngspice
    # gives a single point for ac lin 2
    lines += set_banks([INTEGRATE, INTEGRATE], vddd)
    lines += set_sources(notched=1)
    for code in characterised_codes():
        lines += set_codes((code, code), vddd)
        lines += [f"ac dec 1 {CONDUCTANCE_FREQUENCY:g} {VG_FREQUENCY:g}",
                  f"wrdata code_{code}.txt v(vin) i(vsense_a) i(vsense_b) v(in_a) v(in_b) v(vg_a) v(vg_b) v(drive_vg)"]

    # output conductance again with vin held by a stiff source. With vin on its 100 kohm source, driving
    # vg also moves vin, and that share is already in the input conductance, so it must stay out of g_out.
    lines += [f"alter rsource = {HELD_SOURCE:g}"]
    for code in characterised_codes():
        lines += set_codes((code, code), vddd)
        lines += [f"ac dec 1 {CONDUCTANCE_FREQUENCY:g} {VG_FREQUENCY:g}",
                  f"wrdata held_{code}.txt v(vin) v(vg_a) v(vg_b) v(drive_vg)"]
    lines += [f"alter rsource = {SOURCE_RESISTANCE:g}"]

    # each bit alone, the other path at code 0, after both at code 0 for the off legs' feedthrough
    start, stop, per_decade = BIT_FREQUENCIES
    lines += set_sources(emf=1)
    lines += set_codes((0, 0), vddd)
    plates = " ".join(f"v(xpath_{path}.xbank.vgp0) v(xpath_{path}.xbank.oap0)" for path in PATHS)
    lines += [f"ac dec {per_decade} {start:g} {stop:g}", f"wrdata bit_none.txt v(vin) {plates}"]
    for index, path in enumerate(PATHS):
        for bit in BITS:
            codes = [0, 0]
            codes[index] = 1 << bit
            lines += set_codes(codes, vddd)
            lines += [f"ac dec {per_decade} {start:g} {stop:g}",
                      f"wrdata bit_{path}{bit}.txt v(vin) v(xpath_{path}.xbank.vgp0) v(xpath_{path}.xbank.oap0)"]

    # the integrator loop's own response, 1 A into each vg at code 0
    lines += set_codes((0, 0), vddd)
    lines += set_sources(vg=(1, 1))
    lines += [f"ac dec {per_decade} {start:g} {stop:g}", f"wrdata loop.txt {plates}"]

    # banks from the oa side with the amplifiers parked, one bank at a time, then none, and out with
    # every read off; the bootstrapped read switch has no defined on state in an operating point
    lines += set_sources()
    lines += [f"alter vpd dc = {vddd:g}", "alter @ioa_a[acmag] = 1", "alter @ioa_b[acmag] = 1"]
    for name, controls in (("bank0", {"int": (0, 1)}), ("bank1", {"int": (1, 0)}), ("none", {})):
        lines += set_banks([controls, controls], vddd)
        lines += [f"ac lin 1 {BANK_FREQUENCY:g} {BANK_FREQUENCY:g}", f"wrdata oa_{name}.txt v(oa_a) v(oa_b)"]
    lines += ["alter @ioa_a[acmag] = 0", "alter @ioa_b[acmag] = 0", "alter @iout[acmag] = 1"]
    lines += [f"ac lin 1 {BANK_FREQUENCY:g} {BANK_FREQUENCY:g}", "wrdata bank_off.txt v(out)"]
    lines += ["rusage all", "quit"]

    # every analysis keeps a plot of all nodes, about 3 GB over the session, so each is dropped once written
    return [entry for line in lines for entry in ((line, "destroy all") if line.startswith("wrdata") else (line,))]


def deck_text(header, netlist, path_copy, vddd, control, nodesets=()):
    sources = []
    for path in PATHS:
        sources += [f"vc{path}{bit} c{path}{bit} 0 dc 0" for bit in BITS]
        sources += [f"v{name}{path}{bank} {name}{path}{bank} 0 dc {INTEGRATE.get(name, (0, 0))[1 - bank] * vddd:g}"
                    for name in ("int", "rd", "rst") for bank in (1, 0)]
    paths = []
    for path in PATHS:
        bits = " ".join(f"c{path}{bit}" for bit in reversed(BITS))
        paths += [
            f"vsense_{path} vin in_{path} 0",
            f"xpath_{path} in_{path} vcm out {bits} int{path}1 int{path}0 rd{path}1 rd{path}0 "
            f"rst{path}1 rst{path}0 ib_{path} pd vdda 0 vg_{path} oa_{path} eisfir_path",
            f"lhold_{path} oa_{path} vg_{path} {HOLD_INDUCTANCE:g}",
            f"ivg_{path} 0 vg_{path} dc 0 ac 0",
            f"gvg_{path} 0 vg_{path} drive_vg 0 1",
            f"ioa_{path} 0 oa_{path} dc 0 ac 0",
        ]
    lines = [
        "eisfir model characterisation: bias, two paths, out and vin as in eisfir_core, ac and op only",
        f".include {header}",
        f".include {netlist}",
        f".include {BANK_NETLIST}",
        f".include {path_copy}",
        "",
        "vdda vdda 0 {vdd}",
        "vpd pd 0 0",
        "vorst orst_on 0 0",
        "xbias vdda 0 pd ib_a ib_b eisfir_bias",
        "",
        "* common mode as on the bench",
        f"vref vref 0 {VCM}",
        "rref vref vcm 100",
        "cref vcm 0 10n",
        "",
        "* source and vin",
        f"vemf emf_source 0 dc {VCM} ac 0",
        "enotch_in emf emf_source drive_in 0 1",
        f"rsource emf vin {SOURCE_RESISTANCE:g}",
        "xwire_vin vin 0 cparasitic c=60f",
        "",
        "* paths, dc closed around each integrator by an inductor that is open from 10 kHz up",
        *paths,
        "",
        "* out with the adc load and the reset switch off, its dc held at vcm the same way",
        "cadc out 0 1p",
        "xwire_out out 0 cparasitic c=80f",
        "xorst vcm out orst_on vdda 0 eisfir_bootsw",
        f"lout out vcm {HOLD_INDUCTANCE:g}",
        "iout 0 out dc 0 ac 0",
        "",
        "* excitations of the conductance runs, each shorted at the other's frequency",
        *notch("in", "vnotch_in", VG_FREQUENCY),
        *notch("vg", "vnotch_vg", CONDUCTANCE_FREQUENCY),
        "",
        *sources,
        "",
        *nodesets,
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def spiceinit(header):
    """ngspice start-up for the run folder, the kit's compiled models found beside the models of the header."""
    found = re.search(r"(?m)^\.lib\s+(\S+)/models/\S+", pathlib.Path(header).read_text())
    if not found:
        raise ModelError(f"{header} names no model library of the kit")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {found[1]}/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck, log):
    folder = pathlib.Path(folder)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice ran {deck} past {NGSPICE_TIMEOUT} s") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted|no such vector|"
                                           r"doanalyses: .*failed|iteration limit reached", text):
        raise ModelError(f"ngspice failed on {deck}, see {folder / log}")
    return text


def starting_point(text):
    """.nodeset lines from a printed operating point, the device models' own internal nodes left out.

    The ladders' switch drivers are left out too. They flip with the code, and held at their code-0 levels
    they sent the operating points of codes 191, 239, 251 and 255 into gmin stepping."""
    values = re.findall(r"(?m)^([a-z0-9_.]+) = (\S+)$", text)
    pairs = [(name, float(value)) for name, value in values
             if "#" not in name and not re.search(r"\.xladder\.b[bt]\d$", name)]
    if len(pairs) < 100:
        raise ModelError(f"the starting operating point printed {len(pairs)} node voltages")
    return [".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in pairs[start:start + 8])
            for start in range(0, len(pairs), 8)]


def dc_solution(text):
    """Whether a printed operating point is a true dc solution: each hold inductor a short.

    When gmin and source stepping fail, ngspice falls back to a transient operating point, which ends
    with the 1 MH hold inductors still charging (out 0.4 V from vcm at fast_hot sample 7), and starting
    values taken from it sent the characterisation of two samples into gmin stepping at every code."""
    if re.search(r"(?m)^Note: Transient op started", text):
        return False
    values = dict(re.findall(r"(?m)^([a-z0-9_.]+) = (\S+)$", text))
    pairs = [("out", "vcm")] + [(f"oa_{path}", f"vg_{path}") for path in PATHS]
    try:
        return all(abs(float(values[one]) - float(values[other])) < SHORT_TOLERANCE for one, other in pairs)
    except KeyError as error:
        raise ModelError(f"the starting operating point printed no {error}") from None


def characterise_deck(folder, header, netlist, vddd):
    """Writes and runs the block runs of one sample in one session, and returns the run folder.

    The integrator loops make every operating point start with gmin stepping, about 600 iterations, so a
    first session solves the netlist once and the block runs start from that point through .nodeset."""
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(spiceinit(header))
    path_copy = folder / "eisfir_path_probe.spice"
    path_copy.write_text(probe_path(PATH_NETLIST.read_text()))
    nodesets = ()
    for attempt in range(START_ATTEMPTS):
        start = folder / f"start_{attempt}.sp"
        start.write_text(deck_text(header, netlist, path_copy.name, vddd, ["op", "print all", "quit"], nodesets))
        text = run_ngspice(folder, start.name, f"start_{attempt}.log")
        nodesets = starting_point(text)
        if dc_solution(text):
            break
    else:
        raise ModelError(f"no operating point of the starting deck in {START_ATTEMPTS} attempts, "
                         f"see {folder / start.name}")
    deck = folder / "characterise.sp"
    deck.write_text(deck_text(header, netlist, path_copy.name, vddd, control_script(vddd), nodesets))
    run_ngspice(folder, deck.name, "characterise.log")
    return folder


# reading the block runs

def read_complex(path):
    """Frequency and each vector of a wrdata file of complex vectors, as complex arrays by name."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise ModelError(f"{path} holds no points")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or names[0] != "frequency" or len(names) % 2 != 1:
        raise ModelError(f"{path} is not a table of complex vectors")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not finite")
    columns = {"frequency": table[:, 0]}
    for index in range(1, len(names), 2):
        if names[index] != names[index + 1]:
            raise ModelError(f"{path}: {names[index]} has no imaginary column")
        columns[names[index]] = table[:, index] + 1j * table[:, index + 1]
    return columns


def bank_capacitance(columns, node="out"):
    """Capacitance at a node from its response to 1 A, the hold inductor's admittance taken back out."""
    omega = 2 * np.pi * columns["frequency"][0]
    admittance = 1 / columns[f"v({node})"][0]
    return (admittance.imag + 1 / (omega * HOLD_INDUCTANCE)) / omega


def leg_response(frequencies, gain, delay, pole):
    s = 2j * np.pi * np.asarray(frequencies)
    return gain * np.exp(-s * delay) / (1 + s * pole)


def fit_leg(frequencies, response, band=FIT_BAND):
    """Gain, delay and pole of one bit's current against vin: the gain at the lowest frequency, delay and
    pole by least squares over band, both held at or above zero so that the leg stays causal and rounded
    to 1 ps."""
    frequencies = np.asarray(frequencies)
    gain = abs(response[0])
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    if inside.sum() < 3:
        raise ModelError(f"fewer than 3 ac points from {band[0]:g} to {band[1]:g} Hz")

    def misfit(times):
        difference = (leg_response(frequencies[inside], gain, *(times * 1e-9)) - response[inside]) / gain
        return np.concatenate([difference.real, difference.imag])

    # several starts, because a leg with little droop has a shallow valley along delay plus pole
    fits = [least_squares(misfit, [delay, pole], bounds=([0, 0], [1000, 1000]))
            for delay in (2, 20, 50) for pole in (1, 20, 60)]
    delay, pole = np.round(min(fits, key=lambda fit: fit.cost).x, 3)
    return gain, delay * 1e-9, pole * 1e-9


def measure(folder):
    """Every parameter of the model from the block runs in folder."""
    folder = pathlib.Path(folder)
    parameters = {}

    # the bank's capacitance seen from the oa plate, which also carries that plate's own wiring
    capacitance_off = bank_capacitance(read_complex(folder / "bank_off.txt"))
    parameters["c_off"] = capacitance_off
    idle = read_complex(folder / "oa_none.txt")
    for bank in (0, 1):
        integrating = read_complex(folder / f"oa_bank{bank}.txt")
        for path in PATHS:
            capacitance = bank_capacitance(integrating, f"oa_{path}") - bank_capacitance(idle, f"oa_{path}")
            parameters[f"c_int_{path}{bank}"] = capacitance
            parameters[f"c_on_{path}{bank}"] = capacitance + capacitance_off
            parameters[f"ratio_{path}{bank}"] = capacitance / (capacitance + capacitance_off)

    codes = characterised_codes()
    base = {}
    for code in codes:
        run = read_complex(folder / f"code_{code}.txt")
        held = read_complex(folder / f"held_{code}.txt")
        for table in (run, held):
            if not np.allclose(table["frequency"], [CONDUCTANCE_FREQUENCY, VG_FREQUENCY]):
                raise ModelError(f"code {code} ran at other frequencies than {CONDUCTANCE_FREQUENCY:g} and {VG_FREQUENCY:g} Hz")
        for path in PATHS:
            parameters[f"g_in_{path}_{code}"] = (run[f"i(vsense_{path})"][0] / run[f"v(in_{path})"][0]).real
            admittance = held["v(drive_vg)"][1] / held[f"v(vg_{path})"][1]
            if code == 0:
                base[path] = admittance
            parameters[f"g_out_{path}_{code}"] = (admittance - base[path]).real
    for path in PATHS:
        parameters[f"r_vg_{path}"] = 1 / base[path].real

    # each leg's current into vg: the bank's current less code 0's, divided by the loop's response relative
    # to its lowest frequency. The loop acts on the sum of the legs after steering, and its peaking
    # integrates out over a window, so it is left out of the legs.
    baseline = read_complex(folder / "bit_none.txt")
    loop = read_complex(folder / "loop.txt")
    frequencies = baseline["frequency"]
    if not np.allclose(loop["frequency"], frequencies):
        raise ModelError("the loop ran at other frequencies than code 0")
    for path in PATHS:
        capacitance = parameters[f"c_int_{path}0"]

        def current(run):
            plates = run[f"v(xpath_{path}.xbank.vgp0)"] - run[f"v(xpath_{path}.xbank.oap0)"]
            return 2j * np.pi * run["frequency"] * capacitance * plates

        closed = current(loop)
        closed /= abs(closed[0])
        for bit in BITS:
            run = read_complex(folder / f"bit_{path}{bit}.txt")
            if not np.allclose(run["frequency"], frequencies):
                raise ModelError(f"bit {bit} of path {path} ran at other frequencies than code 0")
            leg = (current(run) / run["v(vin)"] - current(baseline) / baseline["v(vin)"]) / closed
            gain, delay, pole = fit_leg(frequencies, leg)
            compression = 1 + parameters[f"g_out_{path}_{1 << bit}"] * parameters[f"r_vg_{path}"]
            parameters[f"gain_{path}{bit}"] = gain * compression
            parameters[f"lag_{path}{bit}"] = delay
            parameters[f"pole_{path}{bit}"] = pole
            parameters[f"fit_{path}{bit}"] = residual(frequencies, leg, gain, delay, pole)
    return parameters


def residual(frequencies, response, gain, delay, pole, band=FIT_BAND):
    """Largest departure of the fitted leg from its ac run over band, relative to its gain."""
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    fitted = leg_response(frequencies[inside], gain, delay, pole)
    return float(np.max(np.abs(response[inside] - fitted)) / gain)


# parameter file of the model

def ideal_parameters(section_lag=0.0, resistance=100e3):
    """The window as an ideal staircase: binary legs, every leg's lag (7 - b) sections, no pole, no compression."""
    parameters = {}
    for path in PATHS:
        for bit in BITS:
            parameters[f"gain_{path}{bit}"] = (1 << bit) / 256 / resistance
            parameters[f"lag_{path}{bit}"] = (7 - bit) * section_lag
            parameters[f"pole_{path}{bit}"] = 0.0
        parameters[f"r_vg_{path}"] = 0.0
        for bank in (0, 1):
            parameters[f"c_on_{path}{bank}"] = 22e-12
        for code in table_codes():
            parameters[f"g_in_{path}_{code}"] = 1 / resistance
            parameters[f"g_out_{path}_{code}"] = 0.0
    return parameters


def parameter_text(parameters):
    lines = ["eisfir_model 2"]
    try:
        for path in PATHS:
            for bit in BITS:
                lines.append(f"gain_{path}{bit} {parameters[f'gain_{path}{bit}']:.9e}")
                lines.append(f"lag_{path}{bit} {parameters[f'lag_{path}{bit}']:.9e}")
                lines.append(f"pole_{path}{bit} {parameters[f'pole_{path}{bit}']:.9e}")
            lines.append(f"r_vg_{path} {parameters[f'r_vg_{path}']:.9e}")
            for bank in (0, 1):
                lines.append(f"c_on_{path}{bank} {parameters[f'c_on_{path}{bank}']:.9e}")
            codes = sorted(int(name.rsplit("_", 1)[1]) for name in parameters if name.startswith(f"g_in_{path}_"))
            lines.append(f"codes_{path} {len(codes)}")
            lines += [f"{code} {parameters[f'g_in_{path}_{code}']:.9e} {parameters[f'g_out_{path}_{code}']:.9e}"
                      for code in codes]
    except KeyError as error:
        raise ModelError(f"the parameters lack {error}") from None
    lines.append("end")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """The names and values of a file that parameter_text wrote."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["eisfir_model", "2"] or lines[-1] != ["end"]:
        raise ModelError(f"{path} is not a model parameter file of version 2")
    try:
        parameters = parameter_values(lines)
    except (ValueError, IndexError):
        raise ModelError(f"{path} holds a line that is not a name and a number") from None
    if not all(math.isfinite(value) for value in parameters.values()):
        raise ModelError(f"{path} holds a value that is not finite")
    return parameters


def parameter_values(lines):
    parameters, index = {}, 1
    while index < len(lines) - 1:
        fields = lines[index]
        if fields[0].startswith("codes_") and len(fields) == 2:
            path_name, count = fields[0][len("codes_"):], int(fields[1])
            for row in lines[index + 1:index + 1 + count]:
                if len(row) != 3:
                    raise ValueError(row)
                parameters[f"g_in_{path_name}_{int(row[0])}"] = float(row[1])
                parameters[f"g_out_{path_name}_{int(row[0])}"] = float(row[2])
            index += 1 + count
            continue
        if len(fields) != 2:
            raise ValueError(fields)
        parameters[fields[0]] = float(fields[1])
        index += 1
    return parameters


# model runs

def lanes_for(frequencies, per_lane):
    count = math.ceil(len(frequencies) / per_lane)
    padded = list(frequencies) + [frequencies[-1]] * (count * per_lane - len(frequencies))
    return [padded[lane * per_lane:(lane + 1) * per_lane] for lane in range(count)]


def run_model(parameters, frequencies, folder, step=STEP_NS, per_lane=8, parameter_file=None):
    """Complex window response of path A at each frequency, sine phase as real part and cosine as
    imaginary, each with its bank's zero-input sample taken off."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if parameter_file is None:
        parameter_file = folder / "model_parameters.txt"
        parameter_file.write_text(parameter_text(parameters))
    frequencies = [float(value) for value in frequencies]
    if not frequencies:
        raise ModelError("no tones to run")
    lanes = lanes_for(frequencies, per_lane)
    tones = folder / "tones.txt"
    tones.write_text("\n".join(" ".join(f"{value:.6f}" for value in lane) for lane in lanes) + "\n")
    binary = folder / "eisfir_model_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), "-I", str(ROOT / "rtl"),
                       "-P", f"eisfir_model_tb.LANES={len(lanes)}", "-P", f"eisfir_model_tb.TONES={per_lane}",
                       "-P", f"eisfir_model_tb.STEP={step}",
                       str(BENCH_SOURCE), str(MODEL_SOURCE), *map(str, SEQUENCER_SOURCES)]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    try:
        result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_file}", f"+tones={tones}"],
                                capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {ICARUS_TIMEOUT} s") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "error" in result.stderr.lower():
        raise ModelError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return held_responses(result.stdout, lanes)


def held_responses(text, lanes):
    windows = 3 + 2 * len(lanes[0])
    held = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["held"]:
            continue
        if len(fields) != 5:
            raise ModelError(f"garbled sample line: {line}")
        lane, index, bank, value = int(fields[1]), int(fields[2]), int(fields[3]), float(fields[4])
        if not math.isfinite(value):
            raise ModelError(f"lane {lane} held a value that is not finite")
        held[lane, index] = (bank, value)
    found = {}
    for lane, tones in enumerate(lanes):
        samples = [held.get((lane, index)) for index in range(windows)]
        if None in samples:
            raise ModelError(f"lane {lane} gave {sum(s is not None for s in samples)} of {windows} samples")
        banks = [bank for bank, _ in samples]
        if banks != [index % 2 for index in range(windows)]:
            raise ModelError(f"lane {lane}: path A's banks came in the order {banks}")
        values = [value for _, value in samples]
        for slot, frequency in enumerate(tones):
            sine = values[2 + 2 * slot] - values[-1]
            cosine = values[3 + 2 * slot] - values[1]
            found.setdefault(frequency, complex(sine, cosine))
    return found


def relative_magnitudes(parameters, frequencies, folder, reference=REFERENCE, **options):
    """Each tone's root-sum-square of sine and cosine windows, relative to the reference tone."""
    responses = run_model(parameters, [reference, *frequencies], folder, **options)
    base = abs(responses[float(reference)])
    if not base > 0:
        raise ModelError("the reference tone gave no response")
    return {frequency: abs(responses[float(frequency)]) / base for frequency in frequencies}


def estimate(parameters, frequencies, path="a"):
    """Path A's window response from the same parameters in the frequency domain: each clock's code
    through its legs' gains, delays, poles and compression, integrated over the clock. It leaves out
    the loading of vin, so it only guides the search for sidelobes."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequencies, float))
    legs = [leg_response(omega / (2 * np.pi), parameters[f"gain_{path}{bit}"], parameters[f"lag_{path}{bit}"],
                         parameters[f"pole_{path}{bit}"]) for bit in BITS]
    step = 1 / window.CLOCK
    clock = (np.exp(1j * omega * step) - 1) / (1j * omega)
    total = np.zeros_like(omega, dtype=complex)
    for index, code in enumerate(window.read_table()):
        if not code:
            continue
        compression = 1 / (1 + parameters[f"g_out_{path}_{code}"] * parameters[f"r_vg_{path}"])
        current = sum(legs[bit] for bit in BITS if code >> bit & 1)
        total += compression * current * np.exp(1j * omega * index * step) * clock
    return total


def candidates(parameters, spacing=SEARCH_SPACING):
    """Every sidelobe peak of the estimate over the band, with the band's edges and 112 kHz."""
    grid = window.band_grid(spacing)
    levels = np.abs(estimate(parameters, grid))
    peaks = [grid[index] for index in range(1, len(grid) - 1)
             if levels[index] >= levels[index - 1] and levels[index] >= levels[index + 1]]
    return sorted({round(float(value), 3) for value in (*peaks, *window.BAND, 112e3)})


def sweep(parameters, folder, **options):
    """Rejection over the band from the model at every sidelobe peak: (rejection dB, worst Hz, each)."""
    found = relative_magnitudes(parameters, candidates(parameters), pathlib.Path(folder) / "sweep", **options)
    return stopband.rejection({REFERENCE: 1.0, **found}, REFERENCE)


# command bench

def characterise(folder, header=None, netlist=None, vddd=None):
    """Block runs of the sample that signoff set, in folder; returns the model's parameters."""
    environment = os.environ
    try:
        header = header or environment["SIGNOFF_HEADER"]
        netlist = netlist or environment["SIGNOFF_NETLIST"]
        vddd = float(vddd if vddd is not None else environment["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        raise ModelError(f"the sample's header, netlist or vddd is not set: {error}") from None
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    characterise_deck(folder, pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), vddd)
    parameters = measure(folder)
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} came out as {value}")
    (folder / "model_parameters.txt").write_text(parameter_text(parameters))
    return parameters


def printed(parameters):
    """The parameters as name = number lines in the units of the table."""
    lines = []
    for path in PATHS:
        for bit in BITS:
            lines.append(f"leg_{path}{bit}_us = {parameters[f'gain_{path}{bit}'] * 1e6:.6g}")
            lines.append(f"lag_{path}{bit}_ns = {parameters[f'lag_{path}{bit}'] * 1e9:.4g}")
            lines.append(f"pole_{path}{bit}_ns = {parameters[f'pole_{path}{bit}'] * 1e9:.4g}")
            lines.append(f"fit_error_{path}{bit}_pct = {parameters[f'fit_{path}{bit}'] * 100:.3g}")
        lines.append(f"r_vg_{path}_ohm = {parameters[f'r_vg_{path}']:.5g}")
        for bank in (0, 1):
            lines.append(f"c_int_{path}{bank}_pf = {parameters[f'c_int_{path}{bank}'] * 1e12:.5g}")
            lines.append(f"c_on_{path}{bank}_pf = {parameters[f'c_on_{path}{bank}'] * 1e12:.5g}")
            lines.append(f"ratio_{path}{bank} = {parameters[f'ratio_{path}{bank}']:.5f}")
        for code in characterised_codes():
            lines.append(f"g_in_{path}_{code}_us = {parameters[f'g_in_{path}_{code}'] * 1e6:.6g}")
        for code in characterised_codes()[1:]:
            lines.append(f"g_out_{path}_{code}_us = {parameters[f'g_out_{path}_{code}'] * 1e6:.5g}")
    lines.append(f"c_off_pf = {parameters['c_off'] * 1e12:.5g}")
    return lines

import argparse
import math
import os
import pathlib
import re

import numpy as np

from . import window
from .wave import WaveError, run_command

BOLTZMANN = 1.380649e-23
CLOCK = window.STEP
PATH_RATE = 1 / (window.LENGTH * CLOCK)
BAND = 10e3
FULL_SCALE = 0.125
TEST_FREQUENCY = 10e3

# the ADC's 1 pF and the 0.15 pF of out's wiring and switches, as in the readout ratio
OUT_CAPACITANCE = 1.15e-12

# integration limits of the window noise. Above the clock the held charge's noise is the plates' own
# broadband noise at the moment the vg switch opens, which the bank's kT/C terms stand for.
LOWEST = 1.0
HIGHEST = window.CLOCK

GROUPS = {
    "xladder": "ladder",
    "xota": "amplifier",
    "xbank": "bank",
    "xbias": "bias",
    "xreference": "common mode",
    "xladder_other": "other ladder",
    "rsource": "source",
}
ISOLATED = ("xrppd_alone", "xrppd_dc", "runit_ideal", "rdrive_rppd", "rdrive_ideal")
OWN = ("ladder", "amplifier", "bank", "bias", "common mode", "other ladder")
DETAIL_CODE = 128


class NoiseError(WaveError):
    pass


# reading the run

def read_columns(path):
    """Columns of a wrdata file by name. Names that the kit's models give with spaces arrive as
    several header words, so a word that does not open a vector name continues the one before."""
    try:
        with open(path) as stream:
            words = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    names = []
    for word in words:
        if names and not word.startswith(("onoise_", "inoise_", "frequency")):
            names[-1] += " " + word
        else:
            names.append(word)
    if not names or not rows or any(len(row) != len(names) for row in rows):
        raise NoiseError(f"{path} does not hold one number a name on every row")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, table[:, index])
    if "frequency" not in columns or np.any(np.diff(columns["frequency"]) <= 0):
        raise NoiseError(f"{path} has no rising frequency column")
    return columns


def spectra(path):
    """Frequency, the noise current referred to vg (A/rtHz) and the plates' noise (V/rtHz)."""
    columns = read_columns(path)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in columns:
            raise NoiseError(f"{path} has no {name}")
    current, plates = columns["inoise_spectrum"], columns["onoise_spectrum"]
    if np.any(current <= 0) or np.any(plates <= 0):
        raise NoiseError(f"{path} holds a noise density of zero or less")
    return columns["frequency"], current, plates


def read_transfer(path):
    text = pathlib.Path(path).read_text() if pathlib.Path(path).exists() else ""
    found = re.search(r"code (\d+) emf (\S+) (\S+)", text)
    if not found:
        raise NoiseError(f"{path} holds no transfer line")
    try:
        value = complex(float(found[2]), float(found[3]))
    except ValueError:
        raise NoiseError(f"{path}: the transfer is not a number") from None
    if not abs(value) > 0:
        raise NoiseError(f"{path}: the transfer is zero")
    return int(found[1]), value


def device_columns(columns):
    """Each device's own total among the noise vectors, its sources left out."""
    names = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    return [name for name in names
            if not any(name[index] == "_" and name[:index] in known for index in range(len(name)))]


def group_of(name):
    parts = name[len("onoise_"):].split(".")
    return parts[1] if len(parts) > 1 else parts[0]


def device_groups(path):
    """Noise current referred to vg by block (A2/Hz), with the share of the ladder's from its rppd units."""
    columns = read_columns(path)
    frequency, current, plates = columns["frequency"], columns["inoise_spectrum"], columns["onoise_spectrum"]
    referral = (current / plates) ** 2
    devices = device_columns(columns)
    total = sum(columns[name] ** 2 for name in devices)
    if not np.allclose(total, plates ** 2, rtol=1e-6, atol=0):
        raise NoiseError(f"{path}: the devices' shares do not add up to the total")
    groups, resistors = {}, np.zeros_like(frequency)
    for name in devices:
        key = group_of(name)
        if key in ISOLATED:
            if np.any(columns[name] > 0):
                raise NoiseError(f"{name} reaches the plates, but it should stand alone")
            continue
        if key not in GROUPS:
            raise NoiseError(f"{name} belongs to no known block")
        label = GROUPS[key]
        groups[label] = groups.get(label, 0) + columns[name] ** 2 * referral
        if key == "xladder" and name.endswith(".nr1"):
            resistors += columns[name] ** 2 * referral
    if "ladder" not in groups:
        raise NoiseError(f"{path} holds no noise of the ladder")
    return frequency, groups, resistors / groups["ladder"]


def read_unit(path):
    text = pathlib.Path(path).read_text() if pathlib.Path(path).exists() else ""
    found = re.search(r"rppd (\S+) ideal (\S+) ohm (\S+)", text)
    if not found:
        raise NoiseError(f"{path} holds no line for the lone resistors")
    try:
        rppd, ideal, ohm = (float(found[index]) for index in (1, 2, 3))
    except ValueError:
        raise NoiseError(f"{path}: a lone resistor's figure is not a number") from None
    if not (rppd > 0 and ideal > 0 and ohm > 0):
        raise NoiseError(f"{path}: a lone resistor's figure is zero")
    return rppd, ideal, ohm


# window

def clock_response(frequencies):
    """Integral over one clock of a tone of unit amplitude, as a complex factor."""
    omega = 2 * np.pi * np.asarray(frequencies, float)
    return (1 - np.exp(-1j * omega * CLOCK)) / (1j * omega)


def log_interp(frequencies, points, values):
    return np.exp(np.interp(np.log(frequencies), np.log(points), np.log(values)))


def held_density(frequencies, points, densities, table, chunk=4096):
    """Density of the held charge, |sum over clocks of the noise amplitude at that clock's code|^2.

    densities maps each code to its noise current density (A2/Hz) at points. The amplitudes of
    successive clocks add coherently, which is exact for noise that one source makes through a
    code-dependent gain, and for white noise whatever its source."""
    frequencies = np.asarray(frequencies, float)
    missing = sorted(set(table) - set(densities))
    if missing:
        raise NoiseError(f"no noise run at codes {missing}")
    result = np.empty_like(frequencies)
    for start in range(0, len(frequencies), chunk):
        part = frequencies[start:start + chunk]
        amplitude = {code: np.sqrt(log_interp(part, points, densities[code])) for code in set(table)}
        total = np.zeros(len(part), complex)
        for index, code in enumerate(table):
            total += amplitude[code] * np.exp(-2j * np.pi * part * index * CLOCK)
        result[start:start + chunk] = np.abs(total * clock_response(part)) ** 2
    return result


def trapezoid(values, points):
    values, points = np.asarray(values, float), np.asarray(points, float)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def integration_grid(lowest, highest, step=500.0):
    low = np.logspace(np.log10(lowest), np.log10(BAND), 800)
    return np.concatenate([low, np.arange(BAND + step, highest + step / 2, step)])


def folded_band(points, densities, table, lowest=LOWEST, highest=HIGHEST, band=BAND, rate=PATH_RATE,
                weight=None):
    """Power of one path's held charges, all of it and the part that falls from lowest to band once
    sampled at rate, each image up to highest folded in. weight scales the density by frequency."""
    grid = integration_grid(lowest, highest)
    density = held_density(grid, points, densities, table)
    if weight is not None:
        density = density * weight(grid)
    total = trapezoid(density, grid)
    baseband = np.logspace(np.log10(lowest), np.log10(band), 400)
    folded = held_density(baseband, points, densities, table)
    if weight is not None:
        folded = folded * weight(baseband)
    for order in range(1, int(highest / rate) + 1):
        for image in (order * rate - baseband, order * rate + baseband):
            inside = (image >= lowest) & (image <= highest)
            if inside.any():
                extra = held_density(image[inside], points, densities, table)
                if weight is not None:
                    extra = extra * weight(image[inside])
                folded[inside] += extra
    return total, trapezoid(folded, baseband)


# sampled noise

def sampled_terms(temperature, bank, out=OUT_CAPACITANCE):
    """kT/C terms at out in V2: the bank's reset and its vg switch opening at the swap, out's reset
    shared into the bank at the read, and the read's own noise held by the ADC's sample."""
    energy = BOLTZMANN * temperature
    shared = (bank + out) ** 2
    return {
        "bank reset": energy * bank / shared,
        "bank swap": energy * bank / shared,
        "out reset": energy * out / shared,
        "read": energy * bank / (out * (bank + out)),
    }


# estimate

def share_of(points, fraction):
    return lambda frequencies: np.interp(np.log(frequencies), np.log(points), fraction)


def estimate(folder, temperature, lowest=LOWEST, highest=HIGHEST):
    folder = pathlib.Path(folder)
    table = window.read_table()
    densities, transfers, points, plates_at = {}, {}, None, {}
    for path in sorted(folder.glob("noise_*.txt")):
        code = int(path.stem.split("_")[1])
        frequency, current, plates = spectra(path)
        if points is None:
            points = frequency
        elif not np.allclose(frequency, points):
            raise NoiseError(f"{path} ran at other frequencies than the other codes")
        densities[code] = current ** 2
        plates_at[code] = float(log_interp(TEST_FREQUENCY, frequency, plates / current))
        transfer_code, transfers[code] = read_transfer(folder / f"transfer_{code}.txt")
        if transfer_code != code:
            raise NoiseError(f"transfer_{code}.txt is for code {transfer_code}")
    missing = sorted(set(table) - set(densities))
    if missing:
        raise NoiseError(f"no noise run at codes {missing}")
    if points[0] > lowest * 1.001 or points[-1] < highest:
        raise NoiseError(f"the noise runs span {points[0]:g} to {points[-1]:g} Hz, {lowest:g} to {highest:g} are needed")

    # signal: each code's current per volt of emf, from the plates' response to it and to 1 A at vg
    conductance = {code: abs(transfers[code]) / plates_at[code] for code in densities}
    charge_per_volt = CLOCK * sum(conductance[code] for code in table)
    bank = 1 / (2 * np.pi * TEST_FREQUENCY * plates_at[0])
    gain = charge_per_volt / (bank + OUT_CAPACITANCE)

    # block shares at a middle code, each applied to the whole window's density
    frequency, groups, rppd_share = device_groups(folder / f"devices_{DETAIL_CODE}.txt")
    if not np.allclose(frequency, points):
        raise NoiseError("the device run ran at other frequencies than the code runs")
    every = sum(groups.values())
    shares = {label: share_of(points, value / every) for label, value in groups.items()}

    total_charge, band_charge = folded_band(points, densities, table, lowest, highest)
    blocks = {label: folded_band(points, densities, table, lowest, highest, weight=share)[1]
              for label, share in shares.items()}

    # two paths of independent noise interleaved: the band of the 100 kS/s stream holds half of each
    # path's folded band
    sampled = sampled_terms(temperature, bank)
    stream_share = BAND / (PATH_RATE / 2) / 2
    out_scale = 1 / (bank + OUT_CAPACITANCE) ** 2
    band_out = band_charge / 2 * out_scale + sum(sampled.values()) * stream_share
    band_input = math.sqrt(band_out) / gain
    own_out = (sum(blocks[label] for label in blocks if label in OWN) / 2 * out_scale
               + sum(sampled.values()) * stream_share)

    rppd, ideal, ohm = read_unit(folder / "unit.txt")
    return {
        "gain_vv": gain,
        "bank_pf": bank * 1e12,
        "window_uv": math.sqrt(total_charge * out_scale) * 1e6,
        "sampled_uv": math.sqrt(sum(sampled.values())) * 1e6,
        "sample_uv": math.sqrt(total_charge * out_scale + sum(sampled.values())) * 1e6,
        **{f"band_{name.replace(' ', '_')}_uv": math.sqrt(value / 2 * out_scale) / gain * 1e6
           for name, value in blocks.items()},
        **{f"band_{name.replace(' ', '_')}_uv": math.sqrt(value * stream_share) / gain * 1e6
           for name, value in sampled.items()},
        "input_uv": band_input * 1e6,
        "own_input_uv": math.sqrt(own_out) / gain * 1e6,
        "snr_db": 20 * math.log10(FULL_SCALE / math.sqrt(2) / band_input),
        "own_snr_db": 20 * math.log10(FULL_SCALE / math.sqrt(2) / (math.sqrt(own_out) / gain)),
        "ladder_rppd_share_pct": 100 * float(log_interp(TEST_FREQUENCY, points, np.maximum(rppd_share, 1e-30))),
        "unit_rppd_nv": rppd * 1e9,
        "unit_ideal_nv": ideal * 1e9,
        "unit_rppd_ohm": ohm,
        "unit_rppd_excess_pct": 100 * (rppd / ideal / math.sqrt(ohm / 100e3) - 1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.noise")
    parser.add_argument("folder")
    parser.add_argument("--temp", type=float, default=None, help="degrees C, default SIGNOFF_TEMP")
    parser.add_argument("--lowest", type=float, default=LOWEST, help="foot of the band and of the window integration, Hz")
    parser.add_argument("--highest", type=float, default=HIGHEST, help="top of the window integration, Hz")
    options = parser.parse_args(argv)
    temperature = options.temp
    if temperature is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise NoiseError("no temperature: give --temp or run under signoff")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    figures = estimate(options.folder, temperature + 273.15, options.lowest, options.highest)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    run_command(main)

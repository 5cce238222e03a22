import argparse
import os
import pathlib

import numpy as np

from .samples import strobed
from .wave import WaveError, column, crossings, read, run_command
from .window import read_table

CLOCK = 200e-9
WINDOW_CLOCKS = 100
BITS = 8
SETTLE = 1e-3
TONES = (10e3, 100e3, 300e3, 1.5e6)

# vg's settled value is taken over the last 15 ns of a clock, clear of the next edge
TAIL = (15e-9, 3e-9)


def output_conductance(code):
    """Conductance at vg of the ideal R-2R ladder at a code, in units of 1/R, with its input and dump held."""
    if not 0 <= int(code) < 2 ** BITS:
        raise WaveError(f"code {code} is out of range")
    on = [(int(code) >> bit) & 1 for bit in range(BITS)]

    # unknowns are the ladder nodes below the input, from bit 6's node down to bit 0's
    size = BITS - 1
    matrix = np.zeros((size, size))
    drive = np.zeros(size)
    for index in range(size):
        bit = BITS - 2 - index
        matrix[index, index] += 1.0 + 0.5
        if index > 0:
            matrix[index - 1, index - 1] += 1.0
            matrix[index, index - 1] -= 1.0
            matrix[index - 1, index] -= 1.0
        drive[index] += 0.5 * on[bit]
    matrix[size - 1, size - 1] += 0.5
    nodes = np.linalg.solve(matrix, drive)
    voltages = np.concatenate([[0.0], nodes])
    return float(sum(0.5 * (1 - voltages[BITS - 1 - bit]) for bit in range(BITS) if on[bit]))


def code(columns, prefix, vddd):
    levels = [column(columns, f"{prefix}{bit}") > vddd / 2 for bit in range(BITS)]
    return sum(level.astype(int) << bit for bit, level in enumerate(levels))


def integral(time, value, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"{start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def mean_over(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def swaps(columns, vddd):
    """Path A's bank swaps, from either edge of inta0."""
    time, bank0 = column(columns, "time"), column(columns, "inta0")
    found = np.sort(np.concatenate([crossings(time, bank0, vddd / 2, True), crossings(time, bank0, vddd / 2, False)]))
    if not len(found):
        raise WaveError("path A never swapped banks")
    return found


def clock_steps(columns, vddd, first_swap=0):
    """vg and vin through each clock of path A's window that follows a swap."""
    time = column(columns, "time")
    vg, vcm, vin = column(columns, "xcore.xpath_a.vg"), column(columns, "vcm"), column(columns, "vin")
    codes = code(columns, "ca", vddd)
    start = swaps(columns, vddd)[first_swap]
    steps = []
    for index in range(WINDOW_CLOCKS + 1):
        edge = start + index * CLOCK
        end = min(edge + CLOCK, time[-1] - 1e-9)
        if end - edge < CLOCK / 2:
            break
        if edge - CLOCK / 2 < time[0]:
            raise WaveError("the record starts too late for the window")
        middle = (edge + end) / 2
        value = int(codes[np.searchsorted(time, middle)])
        previous = int(codes[np.searchsorted(time, edge - CLOCK / 2)])
        before = mean_over(time, vg, edge - TAIL[0], edge - TAIL[1])
        final = mean_over(time, vg, end - TAIL[0], end - TAIL[1])
        vin_before = mean_over(time, vin, edge - TAIL[0], edge - TAIL[1])
        vin_final = mean_over(time, vin, end - TAIL[0], end - TAIL[1])
        span = (time >= edge) & (time <= end)
        excursion = vg[span] - before
        late = time[span][np.abs(vg[span] - final) > SETTLE]
        vin_excursion = vin[span] - vin_before
        steps.append({
            "clock": index % WINDOW_CLOCKS,
            "swap": index % WINDOW_CLOCKS == 0,
            "code": value,
            "previous": previous,
            "up": float(excursion.max()),
            "down": float(excursion.min()),
            "settle": float(late[-1] - edge) if len(late) else 0.0,
            "vg_area": integral(time, vg - vcm, edge, end),
            "vg_transient": integral(time, vg, edge, end) - final * (end - edge),
            "vin_area": integral(time, vin - vcm, edge, end),
            "vin_kick": float(vin_excursion[np.argmax(np.abs(vin_excursion))]),
            "vin_transient": integral(time, vin, edge, end) - vin_final * (end - edge),
            "oa": float(np.interp(end, time, column(columns, "xcore.xpath_a.oa"))),
            "length": end - edge,
        })
    return steps


def charge_terms(steps):
    """Charge of each clock in units of 1/R: the ideal ladder's from the saved vin, what vg's offset from vcm takes
    through the ladder's output conductance (whole, its settling and its static part), and what vin's kick adds."""
    conductance = np.array([output_conductance(step["code"]) for step in steps])
    weight = np.array([step["code"] / 2 ** BITS for step in steps])
    area = np.array([step["vg_area"] for step in steps])
    transient = np.array([step["vg_transient"] for step in steps])
    return {
        "signal": weight * np.array([step["vin_area"] for step in steps]),
        "vg": conductance * area,
        "settling": conductance * transient,
        "static": conductance * (area - transient),
        "kick": weight * np.array([step["vin_transient"] for step in steps]),
    }


def oa_fit(steps_top, steps_bottom, terms_top, terms_bottom):
    """Residual of the odd part of oa's step each clock against the signal charge alone, and with vg's share taken off."""
    odd_oa = (np.diff([step["oa"] for step in steps_top]) - np.diff([step["oa"] for step in steps_bottom])) / 2
    if not np.any(odd_oa):
        return None
    odd = {name: (terms_top[name] - terms_bottom[name])[1:] / 2 for name in terms_top}
    residuals = []
    for model in (odd["signal"], odd["signal"] - odd["vg"]):
        scale = np.dot(model, odd_oa) / np.dot(model, model)
        residuals.append(float(np.sqrt(np.mean((odd_oa - scale * model) ** 2)) / np.sqrt(np.mean(odd_oa ** 2))))
    return residuals


def vg_report(runs):
    """Figures of the vg probe at each input level, and the parts of vg's charge that follow the input and that do not."""
    if len(runs) < 2:
        raise WaveError("the vg probe needs runs at two or more levels")
    levels = sorted(runs)
    if levels[0] >= 0 or levels[-1] <= 0:
        raise WaveError("the vg probe needs a positive and a negative level")
    lines = []
    terms = {}
    for level in levels:
        steps = [step for step in runs[level] if not step["swap"]]
        changes = [step for step in steps if step["code"] != step["previous"]]
        swap = [step for step in runs[level] if step["swap"]]
        terms[level] = charge_terms(steps)
        tag = f"{level:+.2f}".replace("+", "p").replace("-", "m").replace(".", "_")
        lines += [
            f"vg_up_mv_{tag} = {1e3 * max(step['up'] for step in changes):.2f}",
            f"vg_down_mv_{tag} = {1e3 * min(step['down'] for step in changes):.2f}",
            f"vg_settle_ns_{tag} = {1e9 * max(step['settle'] for step in changes):.1f}",
            f"vg_settle_median_ns_{tag} = {1e9 * np.median([step['settle'] for step in changes]):.1f}",
            f"vg_swap_mv_{tag} = {1e3 * max(max(abs(step['up']), abs(step['down'])) for step in swap):.2f}" if swap else "",
            f"vg_swap_settle_ns_{tag} = {1e9 * max(step['settle'] for step in swap):.1f}" if swap else "",
            f"vin_kick_mv_{tag} = {1e3 * max(abs(step['vin_kick']) for step in changes):.3f}",
            f"vg_static_mv_{tag} = {1e3 * np.mean([(step['vg_area'] - step['vg_transient']) / step['length'] for step in steps]):.3f}",
        ]

    # odd part follows the input, even part does not
    top, bottom = levels[-1], levels[0]
    signal = (terms[top]["signal"] - terms[bottom]["signal"]) / 2
    full = np.sum(np.abs(signal))
    if full <= 0:
        raise WaveError(f"levels {bottom} and {top} give no signal charge")
    for name in ("vg", "settling", "static", "kick"):
        odd = (terms[top][name] - terms[bottom][name]) / 2
        even = (terms[top][name] + terms[bottom][name]) / 2
        lines += [
            f"{name}_gain_share_pct = {100 * np.sum(odd) / np.sum(signal):.3f}",
            f"{name}_offset_share_pct = {100 * np.sum(even) / full:.3f}",
            f"{name}_clock_gain_share_max_pct = {100 * np.max(np.abs(odd) / np.maximum(np.abs(signal), 1e-30)):.2f}",
        ]
        if 0.0 in terms:
            lines.append(f"{name}_zero_input_share_pct = {100 * np.sum(terms[0.0][name]) / full:.3f}")
    steps_top = [step for step in runs[top] if not step["swap"]]
    steps_bottom = [step for step in runs[bottom] if not step["swap"]]
    fit = oa_fit(steps_top, steps_bottom, terms[top], terms[bottom]) if len(steps_top) == len(steps_bottom) else None
    if fit:
        alone, with_vg = fit
        lines += [f"oa_residual_signal_pct = {100 * alone:.2f}", f"oa_residual_with_vg_pct = {100 * with_vg:.2f}"]
    return [line for line in lines if line]


def step_table(steps):
    header = "clock code up_mv down_mv settle_ns vg_area_mv_ns vg_transient_mv_ns vin_kick_mv vin_area_mv_ns g_out_per_r"
    rows = [header]
    for step in steps:
        rows.append(f"{step['clock']} {step['code']} {1e3 * step['up']:.3f} {1e3 * step['down']:.3f} {1e9 * step['settle']:.1f} "
                    f"{1e12 * step['vg_area']:.4f} {1e12 * step['vg_transient']:.4f} {1e3 * step['vin_kick']:.4f} "
                    f"{1e12 * step['vin_area']:.3f} {output_conductance(step['code']):.5f}")
    return "\n".join(rows) + "\n"


def ideal_windows(table=None, tones=TONES):
    """Window responses of the table as an ideal staircase to unit sine and cosine tones that open with the window."""
    values = np.asarray(read_table() if table is None else table, float)
    found = {}
    for tone in tones:
        omega = 2 * np.pi * tone
        edges = np.arange(len(values) + 1) * CLOCK
        sine = np.sum(values * (np.cos(omega * edges[:-1]) - np.cos(omega * edges[1:])) / omega)
        cosine = np.sum(values * (np.sin(omega * edges[1:]) - np.sin(omega * edges[:-1])) / omega)
        found[tone] = complex(cosine, sine)
    return found


def windows(tones):
    return 3 + 2 * len(tones)


def tone_responses(values, tones=TONES, banks=True):
    """Complex response to each tone from two zero-input windows, a sine and a cosine window a tone and a
    last zero-input window. The first window has no code change at its start, so bank 0's reference is
    the last window, and without banks the second window is the reference of both phases."""
    values = np.asarray(values, float)
    if len(values) != windows(tones):
        raise WaveError(f"{len(values)} windows, {windows(tones)} expected")
    zero = (values[-1], values[1]) if banks else (values[1], values[1])
    return {tone: complex(values[3 + 2 * index] - zero[1], values[2 + 2 * index] - zero[0])
            for index, tone in enumerate(tones)}


def rejections(responses):
    first = next(iter(responses))
    reference = abs(responses[first])
    if reference <= 0:
        raise WaveError("the reference tone gave no response")
    return {tone: 20 * np.log10(reference / max(abs(value), 1e-30)) for tone, value in responses.items() if tone != first}


def error_levels(responses, ideal):
    """Level in dB below the reference tone of each tone's departure from the ideal staircase, both scaled at the reference."""
    tones = list(responses)
    scale = responses[tones[0]] / ideal[tones[0]]
    return {tone: 20 * np.log10(abs(scale * ideal[tones[0]]) / max(abs(responses[tone] - scale * ideal[tone]), 1e-30))
            for tone in tones[1:]}


def window_starts(columns, vddd, count):
    found = swaps(columns, vddd)
    if len(found) < count + 1:
        raise WaveError(f"path A swapped banks {len(found)} times, {count + 1} are needed")
    return found[:count + 1]


def clock_sums(time, value, codes, starts, weight):
    """Sum over the clocks of each window of weight(code) times the integral of value."""
    sums = []
    for start in starts[:-1]:
        total = 0.0
        for index in range(WINDOW_CLOCKS):
            edge = start + index * CLOCK
            value_code = int(codes[np.searchsorted(time, edge + CLOCK / 2)])
            total += weight(value_code) * integral(time, value, edge, edge + CLOCK)
        sums.append(total)
    return sums


def print_tones(name, responses, ideal):
    lines = [f"{name}_rejection_{tone / 1e3:g}k_db = {value:.2f}" for tone, value in rejections(responses).items()]
    lines += [f"{name}_error_{tone / 1e3:g}k_db = {value:.2f}" for tone, value in error_levels(responses, ideal).items()]

    # response against the reference tone's, in thousandths, so that runs can be compared as vectors
    tones = list(responses)
    for tone in tones[1:]:
        relative = 1e3 * responses[tone] / responses[tones[0]]
        lines += [f"{name}_{tone / 1e3:g}k_real_milli = {relative.real:.5f}", f"{name}_{tone / 1e3:g}k_imag_milli = {relative.imag:.5f}"]
    return lines


def tone_report(columns, vddd, charge=None, tones=TONES):
    """Rejections of the ladder probe (window charge into a held vg) or of the macro probe
    (out samples, and the charge of an ideal ladder fed by the saved vin, less what vg's offset takes)."""
    time = column(columns, "time")
    count = windows(tones)
    starts = window_starts(columns, vddd, count)
    ideal = ideal_windows(tones=tones)
    lines = print_tones("ideal", ideal, ideal)
    if charge is not None:
        # take each window from the middle of its code-0 clock, because the swap shares its edge with a code change
        sums = np.diff(np.interp(starts + CLOCK / 2, time, column(columns, charge)))
        return lines + print_tones("ladder", tone_responses(sums, tones, banks=False), ideal)

    vcm, vin, vg = column(columns, "vcm"), column(columns, "vin"), column(columns, "xcore.xpath_a.vg")
    codes = code(columns, "ca", vddd)
    fed = clock_sums(time, vin - vcm, codes, starts, lambda value: value / 2 ** BITS)
    taken = clock_sums(time, vg - vcm, codes, starts, output_conductance)
    lines += print_tones("vin", tone_responses(fed, tones), ideal)
    lines += print_tones("vin_vg", tone_responses(np.subtract(fed, taken), tones), ideal)

    path_a = [sample.value for sample in strobed(columns, vddd) if sample.path == 0]
    if len(path_a) < count:
        raise WaveError(f"{len(path_a)} path A samples, {count} expected")
    return lines + print_tones("out", tone_responses(path_a[:count], tones), ideal)


def ac_record(path):
    """Frequency and complex current of an ngspice wrdata record of one complex vector."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 3 or len(table) < 2 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path} is not a record of frequency and one complex current")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def ac_report(folder):
    """Window rejections from each bit's current into vg at each tone, the ladder's RC lag alone."""
    folder = pathlib.Path(folder)
    frequency, none = ac_record(folder / "ac_none")
    bits = []
    for bit in range(BITS):
        other, current = ac_record(folder / f"ac_bit_{bit}")
        if len(other) != len(frequency) or np.any(other != frequency):
            raise WaveError(f"bit {bit} was run at other frequencies")
        bits.append(current - none)
    table = read_table()
    lines = []
    responses = {}
    for tone in TONES:
        at = [np.interp(tone, frequency, value.real) + 1j * np.interp(tone, frequency, value.imag) for value in bits]
        offset = np.interp(tone, frequency, none.real) + 1j * np.interp(tone, frequency, none.imag)
        omega = 2 * np.pi * tone
        total = 0j
        for index, value in enumerate(table):
            weight = offset + sum(at[bit] for bit in range(BITS) if (value >> bit) & 1)
            span = (np.exp(1j * omega * (index + 1) * CLOCK) - np.exp(1j * omega * index * CLOCK)) / (1j * omega)
            total += weight * span
        responses[tone] = total
        lead = [np.degrees(np.angle(at[bit] / at[BITS - 1])) for bit in range(BITS)]
        lines.append(f"bit0_phase_deg_{tone / 1e3:g}k = {lead[0]:.4f}")
        lines.append(f"bit0_gain_rel_{tone / 1e3:g}k = {abs(at[0] / at[BITS - 1]) * 2 ** (BITS - 1):.5f}")
    return lines + print_tones("ac", responses, ideal_windows())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.probes")
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "1.2")))
    commands = parser.add_subparsers(dest="command", required=True)
    vg = commands.add_parser("vg", help="vg and vin per clock at DC levels")
    vg.add_argument("--run", nargs=2, action="append", metavar=("LEVEL", "WAVE"), required=True)
    vg.add_argument("--table", type=pathlib.Path, help="folder for the per-clock tables")
    tone = commands.add_parser("tone", help="window rejections of a tone probe")
    tone.add_argument("wave")
    tone.add_argument("--charge", help="column of the charge into the held vg (ladder probe)")
    tone.add_argument("--tones", type=lambda text: tuple(float(value) for value in text.split(",")), default=TONES,
                      help="tones in the order of their windows, the reference first (Hz, commas between)")
    ac = commands.add_parser("ac", help="window rejections from the ladder's ac records")
    ac.add_argument("folder")
    options = parser.parse_args(argv)

    if options.command == "vg":
        runs = {}
        for level, wave in options.run:
            runs[float(level)] = clock_steps(read(wave), options.vddd)
            if options.table:
                options.table.mkdir(parents=True, exist_ok=True)
                (options.table / f"vg_{float(level):+.2f}.txt").write_text(step_table(runs[float(level)]))
        lines = vg_report(runs)
    elif options.command == "tone":
        lines = tone_report(read(options.wave), options.vddd, options.charge, options.tones)
    else:
        lines = ac_report(options.folder)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    run_command(main)

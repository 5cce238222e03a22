import argparse
import concurrent.futures
import hashlib
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model, samples, wave, window

ROOT = pathlib.Path(__file__).resolve().parent.parent
TONE = re.compile(r"(?m)^rejection_([0-9.]+)k_db = (\S+)")
REJECTION = re.compile(r"(?m)^rejection_db = (\S+)$")
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
DEFAULT_RUN = ROOT / "build" / "signoff" / "eisfir" / "spec"
DEFAULT_CACHE = ROOT / "build" / "work" / "sheet" / "model_stopband"
GRID_SPACING = 10e3


def tone_points(log):
    """Rejections that the stopband bench printed, in (Hz, dB)."""
    found = [(float(kilohertz) * 1e3, float(value)) for kilohertz, value in TONE.findall(pathlib.Path(log).read_text())]
    if not found:
        raise ValueError(f"{log} holds no stopband tone")
    return found


def window_response(output, logs):
    table = window.read_table()
    frequencies = np.logspace(3, np.log10(5e6), 4000)
    gain = np.abs(window.response(table, frequencies)) / abs(window.response(table, window.REFERENCE)[0])
    figure, axes = plt.subplots(figsize=(7, 4), dpi=100)
    axes.semilogx(frequencies, 20 * np.log10(np.maximum(gain, 1e-6)), color="tab:blue", linewidth=1,
                  label="8-bit window table (ideal staircase)")
    axes.hlines(-40, *window.BAND, colors="tab:red", linestyles="--", linewidth=1, label="model row, -40 dB")
    axes.hlines(-35, *window.BAND, colors="tab:orange", linestyles=":", linewidth=1, label="transistor row, -35 dB")
    markers = iter("os^v")
    for name, log in logs:
        points = tone_points(log)
        axes.plot([f for f, _ in points], [-value for _, value in points], next(markers), linestyle="none",
                  label=f"transistors, extracted ladder, {name}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain against 10 kHz (dB)")
    axes.set_ylim(-90, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


# model stopband

def rejection_of(folder):
    """rejection_db that the model bench printed in a run folder, or None where the run gave none."""
    log = pathlib.Path(folder) / "command.log"
    found = REJECTION.findall(log.read_text()) if log.exists() else []
    return float(found[-1]) if found else None


def worst_sample(run, corner):
    """The mismatch sample of a corner with the least rejection, and the samples that gave none."""
    found, silent = {}, []
    for folder in sorted((pathlib.Path(run) / "model").glob(f"{corner}_sample_*")):
        value = rejection_of(folder)
        number = int(folder.name.rsplit("_", 1)[1])
        if value is None:
            silent.append(number)
        else:
            found[number] = value
    if not found:
        raise ValueError(f"no mismatch sample of {corner} in {run} printed a rejection")
    number = min(sorted(found), key=lambda key: found[key])
    return number, found[number], sorted(silent)


def model_curve(parameter_file, cache):
    """Response of the model to full-scale tones over the band against 10 kHz, in dB, from
    eisfir.model's own run on the band grid and every sidelobe peak of its estimate."""
    parameter_file = pathlib.Path(parameter_file)
    parameters = model.read_parameters(parameter_file)
    frequencies = sorted({round(float(value), 3) for value in window.band_grid(GRID_SPACING)}
                         | set(model.candidates(parameters)))
    digest = hashlib.sha256(parameter_file.read_bytes()).hexdigest()
    cache = pathlib.Path(cache)
    stored = cache / "curve.json"
    if stored.exists():
        kept = json.loads(stored.read_text())
        if kept.get("parameters") == digest and kept.get("frequencies") == frequencies:
            return np.array(frequencies), np.array(kept["gain_db"])
    found = model.relative_magnitudes(parameters, frequencies, cache, parameter_file=parameter_file, per_lane=25)
    gain = [20 * np.log10(max(found[frequency], 1e-12)) for frequency in frequencies]
    stored.write_text(json.dumps({"parameters": digest, "frequencies": frequencies, "gain_db": gain}))
    return np.array(frequencies), np.array(gain)


def model_stopband(output, run, cache, workers=2):
    run, cache = pathlib.Path(run), pathlib.Path(cache)
    jobs = {}
    for corner in CORNERS:
        nominal = run / "model" / corner
        if rejection_of(nominal) is None:
            raise ValueError(f"{nominal} printed no rejection")
        number, value, silent = worst_sample(run, corner)
        jobs[corner, "nominal"] = (nominal / "model_parameters.txt", rejection_of(nominal), None)
        jobs[corner, "worst"] = (run / "model" / f"{corner}_sample_{number}" / "model_parameters.txt", value,
                                 (number, silent))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(model_curve, path, cache / f"{key[0]}_{key[1]}") for key, (path, _, _) in jobs.items()}
        curves = {key: future.result() for key, future in futures.items()}

    figure, axes = plt.subplots(figsize=(7, 4.6), dpi=100)
    for corner in CORNERS:
        colour = COLOURS[corner]
        frequencies, gain = curves[corner, "nominal"]
        axes.semilogx(frequencies / 1e6, gain, color=colour, linewidth=0.7, label=f"model, {corner}")
        frequencies, gain = curves[corner, "worst"]
        number, _ = jobs[corner, "worst"][2]
        axes.semilogx(frequencies / 1e6, gain, color=colour, linewidth=0.5, linestyle="--",
                      label=f"model, {corner} sample {number}")
        points = tone_points(run / "stopband" / corner / "post.log")
        axes.plot([f / 1e6 for f, _ in points], [-value for _, value in points], "o", color=colour,
                  markeredgecolor="black", markeredgewidth=0.5, markersize=5, linestyle="none",
                  label=f"transistors, {corner}")
    axes.axhline(-40, color="black", linestyle=":", linewidth=1, label="stopband_model limit, -40 dB")
    axes.set_xlim(window.BAND[0] * 0.95e-6, window.BAND[1] * 1e-6)
    ticks = [0.1, 0.2, 0.3, 0.5, 1, 1.5, 2, 3, 4.5]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_ylim(-90, -35)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain against 10 kHz (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.13), fontsize=7, ncol=3, frameon=False)
    figure.tight_layout()
    figure.savefig(output, pil_kwargs={"optimize": True})
    plt.close(figure)

    for corner in CORNERS:
        for kind in ("nominal", "worst"):
            frequencies, gain = curves[corner, kind]
            path, printed, sample = jobs[corner, kind]
            worst = int(np.argmax(gain))
            print(f"{corner} {kind}: {path.parent.name}, curve {-gain[worst]:.2f} dB at {frequencies[worst] / 1e3:.0f} kHz, "
                  f"bench printed {printed:.2f} dB")
            if sample and sample[1]:
                print(f"{corner}: samples {', '.join(map(str, sample[1]))} printed no rejection")


# wake-up record

def wakeup(output, run, vddd=1.2):
    record = pathlib.Path(run) / "wakeup" / "typical" / "wave.txt"
    columns = wave.read(record)
    time = wave.column(columns, "time")
    enable, out, strobe = wave.column(columns, "en"), wave.column(columns, "out"), wave.column(columns, "sample")
    starts = wave.crossings(time, enable, vddd / 2, rising=True)
    held = samples.strobed(columns, vddd)
    if len(starts) != 2 or not held:
        raise ValueError(f"{record} holds {len(starts)} wakes and {len(held)} samples, two wakes are expected")

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 5), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": [1, 3, 1.3]})
    top.plot(time * 1e6, enable, color="black", linewidth=0.8)
    top.set_ylabel("en (V)")
    middle.plot(time * 1e6, out, color="tab:blue", linewidth=0.5, label="out")
    middle.plot([sample.time * 1e6 for sample in held], [sample.value for sample in held], ".", color="tab:orange",
                markersize=4, label="held sample at the strobe's fall")
    for index, start in enumerate(starts):
        first = next(sample for sample in held if sample.time > start)
        middle.plot(first.time * 1e6, first.value, "v", color="tab:red", markersize=8,
                    label="first valid strobe" if index == 0 else None)
        middle.annotate(f"{(first.time - start) * 1e6:.2f} us after en", (first.time * 1e6, first.value),
                        textcoords="offset points", xytext=(6, 8 if first.value > 0.6 else -14), fontsize=7)
    middle.set_ylabel("out (V)")
    middle.legend(loc="lower center", fontsize=7)

    # the logic outputs stacked, each scaled to 0.8 of a row
    rows = {"sample": strobe, "sample_id[1]": wave.column(columns, "sid1"), "sample_id[0]": wave.column(columns, "sid0")}
    for row, (name, level) in enumerate(rows.items()):
        bottom.plot(time * 1e6, row + 0.8 * level / vddd, color="black", linewidth=0.6)
    bottom.set_yticks([row + 0.4 for row in range(len(rows))], list(rows), fontsize=7)
    bottom.set_xlabel("time (us)")
    for axes in (top, middle, bottom):
        axes.grid(True, axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    for index, start in enumerate(starts):
        first = next(sample for sample in held if sample.time > start)
        print(f"wake {index + 1}: en at {start * 1e6:.2f} us, first valid strobe {(first.time - start) * 1e6:.2f} us later "
              f"on path {'AB'[first.path]} bank {first.bank}")


def sheet(argv):
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.plots")
    parser.add_argument("plot", choices=["model-stopband", "wakeup"])
    parser.add_argument("output")
    parser.add_argument("--run", default=str(DEFAULT_RUN), help="spec folder of a sign-off run")
    parser.add_argument("--cache", default=str(DEFAULT_CACHE), help="folder for the model's runs")
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    if not pathlib.Path(options.run).is_dir():
        raise ValueError(f"{options.run} is not the spec folder of a sign-off run")
    print(f"from {pathlib.Path(options.run).resolve()}")
    if options.plot == "model-stopband":
        model_stopband(options.output, options.run, options.cache, options.workers)
    else:
        wakeup(options.output, options.run)
    size = pathlib.Path(options.output).stat().st_size
    print(f"{options.output}: {size / 1e3:.0f} kB")
    if size > 100e3:
        raise ValueError(f"{options.output} is {size / 1e3:.0f} kB, over 100 kB")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("model-stopband", "wakeup"):
        return sheet(argv)
    parser = argparse.ArgumentParser(prog="python3 -m eisfir.plots")
    parser.add_argument("output")
    parser.add_argument("--stopband", nargs=2, action="append", default=[], metavar=("CORNER", "POST_LOG"))
    options = parser.parse_args(argv)
    window_response(options.output, options.stopband)


if __name__ == "__main__":
    wave.run_command(main)

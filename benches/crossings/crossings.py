import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

CONFIG = "signoff/eisfir.toml"
RC_CONFIG = "benches/crossings/crossings.toml"
BENCHES = ["ota", "stability", "startup", "ladder", "bootsw", "bank"]

# vddd follows vdd at every supply crossing, as it does at the corners
CASES = [
    ("typical", CONFIG, "typical", []),
    ("slow_cold", CONFIG, "slow_cold", []),
    ("fast_hot", CONFIG, "fast_hot", []),
    ("ss_low_hot", CONFIG, "slow_cold", ["temp=85"]),
    ("ff_low_hot", CONFIG, "fast_hot", ["vdd=1.08", "vddd=1.08"]),
    ("ff_high_cold", CONFIG, "fast_hot", ["temp=-40"]),
    ("ss_high_cold", CONFIG, "slow_cold", ["vdd=1.32", "vddd=1.32"]),
    ("ss_rc_wcs", RC_CONFIG, "slow_cold_rc_wcs", []),
    ("ff_rc_bcs", RC_CONFIG, "fast_hot_rc_bcs", []),
]

FIGURES = {
    "ota": ["dc_gain_db", "gbw_mhz", "phase_margin_deg", "current_ua", "swing_mv", "offset_mv"],
    "stability": ["phase_margin_deg", "ugf_mhz", "loop_gain_db"],
    "startup": ["time_us", "from_en_us", "ramp_1us_us", "ramp_1ms_us", "bias_ua"],
    "ladder": ["inl_lsb", "dnl_lsb", "rin_kohm", "leak_lsb", "gain_error_pct"],
    "bootsw": ["ron_max_ohm", "stress_max_v", "top_margin_v", "turn_on_ns", "off_leak_na"],
    "bank": ["read_ratio", "droop_pct", "offset_mv"],
}


def summary(text, bench):
    """The figures of signoff's one-line summary of a bench run."""
    for line in text.splitlines():
        head, _, rest = line.partition(": ")
        if head.split(" ")[0] == bench and rest:
            return dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?:,|$)", rest))
    return {}


def simulate(out, case, bench):
    label, config, corner, settings = case
    folder = out / label / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{bench}.log").write_text(result.stdout + result.stderr)
    figures = summary(result.stdout, bench)
    missing = [name for name in FIGURES[bench] if name not in figures]
    if result.returncode != 0 or missing:
        return label, bench, None
    return label, bench, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/crossings/crossings.py")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="build/crossings.txt")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--case", action="append", choices=[case[0] for case in CASES])
    options = parser.parse_args(argv)

    benches = options.bench or BENCHES
    cases = [case for case in CASES if not options.case or case[0] in options.case]
    out = pathlib.Path(options.out)
    jobs = [(case, bench) for bench in benches for case in cases]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for label, bench, figures in pool.map(lambda job: simulate(out, *job), jobs):
            results[label, bench] = figures
            print(f"{bench} {label}: {'failed' if figures is None else 'done'}", flush=True)

    # one block per bench, a line per case
    lines = []
    failed = 0
    for bench in benches:
        names = FIGURES[bench]
        lines.append(f"{bench:<16}" + "".join(f"{name:>18}" for name in names))
        for label, _, _, _ in cases:
            figures = results[label, bench]
            if figures is None:
                failed += 1
                lines.append(f"{label:<16}{'run failed, see ' + str(out / label / (bench + '.log')):>18}")
            else:
                lines.append(f"{label:<16}" + "".join(f"{float(figures[name]):>18.4g}" for name in names))
        lines.append("")
    table = pathlib.Path(options.table)
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

FLOW = pathlib.Path(__file__).resolve().parent
ROOT = FLOW.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "eisfir_seq"
TOOLS = ("make", "yosys", "openroad", "sta", "klayout")
CONTROL_PORTS = ("sample", "sample_id", "awake", "code_a", "code_b", "int_a", "int_b",
                 "rd_a", "rd_b", "rst_a", "rst_b", "orst", "pd")
CORNERS = ("slow", "fast")
SLOW_LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIBERTY = "sg13g2_stdcell_fast_1p32V_m40C.lib"


class FlowError(Exception):
    pass


def tool_paths():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow")
    signoff = shutil.which("signoff")
    clock_arrival = pathlib.Path(os.path.realpath(signoff)).parent.parent / "sdc.tcl" if signoff else None
    if clock_arrival is None or not clock_arrival.is_file():
        raise FlowError("signoff's sdc.tcl, which the constraints source, is not found beside the signoff command")
    return pathlib.Path(flow_home).resolve(), clock_arrival


def prepare(out, flow_home):
    out = out.resolve()
    if out == flow_home or flow_home in out.parents:
        raise FlowError(f"{out} lies inside FLOW_HOME")
    out.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results", "report"):
        shutil.rmtree(out / folder, ignore_errors=True)
    (out / "report").mkdir()
    return out


def run(command, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, **options)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").strip().split("\n")[-5:]
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}\n  " + "\n  ".join(tail))


# figures from the routed design

def read_report(path):
    try:
        return path.read_text()
    except OSError:
        raise FlowError(f"report missing: {path}") from None


def worst_slack(path):
    text = read_report(path)
    slacks = [float(value) for value in re.findall(r"(?m)^\S+\s+(-?\d+\.\d+)\s*$", text.split("-----", 1)[-1])]
    if "Group" not in text or not slacks:
        raise FlowError(f"no slack read from {path}")
    return min(slacks)


def counted(path, pattern, what):
    text = read_report(path)
    count = len(re.findall(pattern, text))
    if text.strip() and not count:
        raise FlowError(f"no {what} read from the non-empty {path}")
    return count


def antenna_count(log):
    found = re.findall(r"(?m)^antenna nets: (\d+)$", log)
    if len(found) != 1:
        raise FlowError("no antenna count in the report log")
    return int(found[0])


def netlist_check(netlist, liberty, buffers, top=DESIGN, ports=CONTROL_PORTS):
    """[(port bit, met, driver)] from flow/control_outputs.tcl in sta. With buffers, a chain of
    non-inverting single-input cells (port buffers and hold delay cells) may stand before the port."""
    if not pathlib.Path(netlist).is_file():
        raise FlowError(f"netlist missing: {netlist}")
    environment = dict(os.environ, CHECK_NETLIST=str(netlist), CHECK_LIBERTY=" ".join(map(str, liberty)),
                       CHECK_TOP=top, CHECK_PORTS=" ".join(ports), CHECK_BUFFERS=str(int(buffers)))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "control_outputs.tcl")],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, env=environment)
    text = done.stdout + done.stderr
    results = [(bit, verdict == "met", how) for verdict, bit, how in
               re.findall(r"(?m)^(met|missed) (\S+) (.+)$", text)]
    checked = re.findall(r"(?m)^checked (\d+)$", text)
    if done.returncode != 0 or len(checked) != 1 or int(checked[0]) != len(results) or not results:
        error = re.findall(r"(?m)^error: (.+)$", text)
        raise FlowError(f"netlist not read: {error[0] if error else text.strip()[-300:]}")
    return results


def flow(options):
    start = time.monotonic()
    flow_home, clock_arrival = tool_paths()
    rtl = options.rtl.resolve()
    for source in ("eisfir_seq.sv", "eisfir_window.svh"):
        if not (rtl / source).is_file():
            raise FlowError(f"{rtl / source} not found")
    out = prepare(options.out, flow_home)
    results = out / "results" / PLATFORM / DESIGN / "base"
    reports = out / "report"

    # Yosys's abc hangs where TERM is unset and TMPDIR is long, as it can be under CI.
    environment = dict(os.environ, CLOCK_ARRIVAL_TCL=str(clock_arrival), OMP_NUM_THREADS="1", TMPDIR="/tmp")

    # synthesis to a routed and finished layout
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={out}",
            f"NUM_CORES={options.cores}", f"SEQUENCER_RTL={rtl}", "finish"]
    run(make, out / "flow.log", cwd=out, env=environment)
    for name in ("1_2_yosys.v", "6_final.v", "6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")

    # timing with the derate, routing rules
    platform_libraries = flow_home / "platforms" / PLATFORM / "lib"
    environment |= {"RESULTS_DIR": str(results), "REPORT_DIR": str(reports),
                    "SEQUENCER_SDC": str(FLOW / "constraint.sdc"),
                    "SLOW_LIB_FILES": str(platform_libraries / SLOW_LIBERTY),
                    "FAST_LIB_FILES": str(platform_libraries / FAST_LIBERTY)}
    report_log = reports / "report.log"
    run(["openroad", "-no_init", "-threads", str(options.cores), "-exit", str(FLOW / "report.tcl")],
        report_log, cwd=out, env=environment)
    setup = {corner: worst_slack(reports / f"setup.{corner}.rpt") for corner in CORNERS}
    hold = {corner: worst_slack(reports / f"hold.{corner}.rpt") for corner in CORNERS}
    drc = counted(reports / "drc.rpt", r"(?m)^violation type:", "violation")
    antennas = antenna_count(report_log.read_text(errors="replace"))
    electrical = counted(reports / "electrical.rpt", r"(?m)\(VIOLATED\)\s*$", "violator")

    # control outputs
    liberty = [platform_libraries / SLOW_LIBERTY]
    synthesised = netlist_check(results / "1_2_yosys.v", liberty, buffers=False)
    final = netlist_check(results / "6_final.v", liberty, buffers=True)
    missed = sorted({bit for bit, met, _ in synthesised + final if not met})

    elapsed = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"rtl: {rtl}")
    print(f"work: {out}")
    for corner in CORNERS:
        print(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns, derate 0.95 early, 1.05 late")
    print(f"routing: {drc} DRC markers on the final layout, {antennas} antenna nets, "
          f"{electrical} slew, capacitance or fanout violators")
    print(f"1_2_yosys.v: {sum(met for _, met, _ in synthesised)} of {len(synthesised)} control bits "
          "straight from a flip-flop's Q")
    print(f"6_final.v: {sum(met for _, met, _ in final)} of {len(final)} control bits from a flip-flop's Q "
          "through flow-inserted buffers only")
    for name, results_of in (("1_2_yosys.v", synthesised), ("6_final.v", final)):
        for bit, met, how in results_of:
            if not met or ", " in how:
                print(f"  {name} {bit}: {'' if met else 'not met, '}{how}")
    print(f"violations = {drc + antennas + electrical}")
    print(f"setup_slack_ns = {min(setup.values()):.3f}")
    print(f"hold_slack_ns = {min(hold.values()):.3f}")
    print(f"unregistered_outputs = {len(missed)}")
    print(f"flow_wall_s = {elapsed:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer through the stock OpenROAD flow and report it.")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl",
                        help="folder with eisfir_seq.sv and eisfir_window.svh")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "flow",
                        help="work folder of the flow")
    parser.add_argument("--cores", type=int, choices=(1, 2), default=2)
    options = parser.parse_args(argv)
    try:
        flow(options)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

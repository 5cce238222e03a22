import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import control_outputs  # noqa: E402

# run.py is loaded under a name of its own, because its file name is common
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

CASES = Path(__file__).parent / "cases"
CHECKER = ROOT / "flow" / "control_outputs.py"
PORTS = ["strobe", "code"]


@pytest.fixture(scope="module")
def cells():
    return control_outputs.read_liberty([CASES / "flow_cells.lib"])


def missed(case, cells, buffers=False):
    results = control_outputs.check(CASES / case, cells, "seq_case", PORTS, buffers)
    return {bit: how for bit, met, how, _ in results if not met}


def run_checker(case, *options):
    command = [sys.executable, str(CHECKER), str(CASES / case), "--liberty", str(CASES / "flow_cells.lib"),
               "--top", "seq_case", "--ports", *PORTS, *options]
    return subprocess.run(command, capture_output=True, text=True)


def test_liberty_cells(cells):
    assert cells["dff"].kind == "flop" and cells["dff"].state == "IQ"
    assert cells["buf"].is_buffer()
    assert not cells["inv"].is_buffer()
    assert not cells["and2"].is_buffer()


def test_clean_netlist(cells):
    results = control_outputs.check(CASES / "flow_clean.v", cells, "seq_case", PORTS)
    assert [bit for bit, _, _, _ in results] == ["strobe", "code[1]", "code[0]"]
    assert all(met for _, met, _, _ in results)
    assert results[1][2] == "dff code[1]$_DFF_P_/Q"


def test_gated_output_is_named(cells):
    assert missed("flow_gated_output.v", cells) == {"code[0]": "and2 _1_/X"}


def test_buffers_only_when_allowed(cells):
    strict = missed("flow_port_buffers.v", cells)
    assert set(strict) == {"strobe", "code[2]", "code[1]", "code[0]"}
    assert strict["code[1]"] == "buf output3/X"
    assert missed("flow_port_buffers.v", cells, buffers=True) == {
        "code[2]": "inv _6_/Y through output4",
        "code[0]": "dff code[0]$_DFF_P_/QN",
    }


def test_buffer_chain_is_named(cells):
    results = control_outputs.check(CASES / "flow_port_buffers.v", cells, "seq_case", ["strobe"], buffers=True)
    assert results == [("strobe", True, "dff strobe$_DFF_P_/Q through hold7, output1", ["hold7", "output1"])]


def test_unparseable_netlist_fails(cells):
    with pytest.raises(control_outputs.NetlistError):
        control_outputs.check(CASES / "flow_unparseable.v", cells, "seq_case", PORTS)


def test_missing_port_fails(cells):
    with pytest.raises(control_outputs.NetlistError, match="no output port pd"):
        control_outputs.check(CASES / "flow_clean.v", cells, "seq_case", ["pd"])


def test_unknown_cell_fails():
    cells = control_outputs.read_liberty([CASES / "flow_cells.lib"])
    del cells["inv"]
    with pytest.raises(control_outputs.NetlistError, match="no Liberty file holds"):
        control_outputs.check(CASES / "flow_clean.v", cells, "seq_case", PORTS)


def test_command_figures():
    clean = run_checker("flow_clean.v")
    assert clean.returncode == 0
    assert "unregistered_outputs = 0" in clean.stdout.splitlines()

    gated = run_checker("flow_gated_output.v")
    assert gated.returncode == 1
    assert "unregistered_outputs = 1" in gated.stdout.splitlines()

    broken = run_checker("flow_unparseable.v")
    assert broken.returncode == 2
    assert "unregistered_outputs" not in broken.stdout
    assert "netlist check failed" in broken.stderr


def test_report_figures():
    assert flow_run.worst_slack(CASES / "flow_slack.rpt") == -0.012
    assert flow_run.counted(CASES / "flow_drc.rpt", r"(?m)^violation type:", "violation") == 2


def test_unread_reports_fail(tmp_path):
    with pytest.raises(flow_run.FlowError, match="no slack"):
        flow_run.worst_slack(CASES / "flow_slack_garbled.rpt")
    with pytest.raises(flow_run.FlowError, match="non-empty"):
        flow_run.counted(CASES / "flow_drc_garbled.rpt", r"(?m)^violation type:", "violation")
    with pytest.raises(flow_run.FlowError, match="missing"):
        flow_run.worst_slack(tmp_path / "setup.slow.rpt")

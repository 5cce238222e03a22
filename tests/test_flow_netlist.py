import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

# run.py is loaded under a name of its own, because its file name is common
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

CASES = Path(__file__).parent / "cases"
LIBERTY = [CASES / "flow_cells.lib"]
PORTS = ["strobe", "code"]


def check(case, buffers=False, liberty=LIBERTY, ports=PORTS):
    return flow_run.netlist_check(CASES / case, liberty, buffers, top="seq_case", ports=ports)


def missed(case, buffers=False):
    return {bit: how for bit, met, how in check(case, buffers) if not met}


def test_clean_netlist():
    results = check("flow_clean.v")
    assert [bit for bit, _, _ in results] == ["strobe", "code[1]", "code[0]"]
    assert all(met for _, met, _ in results)
    assert results[1][2] == "dff code[1]$_DFF_P_/Q"


def test_gated_output_is_named():
    assert missed("flow_gated_output.v") == {"code[0]": "and2 _1_/X"}


def test_buffers_only_when_allowed():
    strict = missed("flow_port_buffers.v")
    assert set(strict) == {"strobe", "code[2]", "code[1]", "code[0]"}
    assert strict["code[1]"] == "buf output3/X"
    assert missed("flow_port_buffers.v", buffers=True) == {
        "code[2]": "inv _6_/Y through output4",
        "code[0]": "dff code[0]$_DFF_P_/QN",
    }


def test_buffer_chain_is_named():
    assert check("flow_port_buffers.v", buffers=True, ports=["strobe"]) == [
        ("strobe", True, "dff strobe$_DFF_P_/Q through hold7, output1")]


def test_unparseable_netlist_fails():
    with pytest.raises(flow_run.FlowError, match="syntax error"):
        check("flow_unparseable.v")


def test_missing_port_fails():
    with pytest.raises(flow_run.FlowError, match="no output port pd"):
        check("flow_clean.v", ports=["pd"])


def test_unknown_cell_fails(tmp_path):
    text = LIBERTY[0].read_text()
    liberty = tmp_path / "without_inv.lib"
    liberty.write_text(text[:text.index("  cell (inv)")] + text[text.index("  cell (and2)"):])
    with pytest.raises(flow_run.FlowError, match="no Liberty file holds"):
        check("flow_clean.v", liberty=[liberty])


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

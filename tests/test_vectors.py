import pathlib
import subprocess

import pytest

from eisfir import vectors, window

CASES = pathlib.Path(__file__).parent / "cases"
HIGH = "{vddd}"


def index(node):
    return vectors.NODES.index(node)


@pytest.fixture(scope="module")
def short():
    return vectors.read_recording(CASES / "seq_short.rec")


# known recording

def test_short_schedule(short):
    schedule, changes = short
    assert schedule == vectors.Schedule(300.0, 500.0, None, True, 1700.0)
    assert [time for time, _ in changes] == [100.0, 1300.0, 1500.0]


def test_short_points(short):
    _, changes = short
    assert vectors.node_points(changes, index("pd")) == [
        (0.0, 0), (102.5, 0), (103.5, 1), (1302.5, 1), (1303.5, 0)]
    assert vectors.node_points(changes, index("ca7")) == [(0.0, 0), (1302.5, 0), (1303.5, 1)]
    assert vectors.node_points(changes, index("cb0")) == [
        (0.0, 0), (1302.5, 0), (1303.5, 1), (1502.5, 1), (1503.5, 0)]
    assert vectors.node_points(changes, index("inta1")) == [(0.0, 0), (1502.5, 0), (1503.5, 1)]
    assert vectors.node_points(changes, index("sid0")) == [
        (0.0, 0), (1302.5, 0), (1303.5, 1), (1502.5, 1), (1503.5, 0)]


def test_short_bit_order(short):
    # only the MSB of code_a and the LSB of code_b are set
    _, changes = short
    for node in ["ca0", "ca6", "cb7", "cb1", "sid1", "inta0", "sample"]:
        assert vectors.node_points(changes, index(node)) == [(0.0, 0)]


def test_short_render(short):
    schedule, changes = short
    text = vectors.render(schedule, changes)
    assert "vseq_pd pd 0 PWL(\n+ 0.000n 0 102.500n 0 103.500n {vddd} 1302.500n {vddd}\n+ 1303.500n 0\n+ )" in text
    assert "vseq_ca7 ca7 0 PWL(\n+ 0.000n 0 1302.500n 0 1303.500n {vddd}\n+ )" in text
    assert "vseq_ca0 ca0 0 PWL(\n+ 0.000n 0\n+ )" in text
    assert "clk" not in text
    assert "vseq_rst_n rst_n 0 PWL(\n+ 0.000n 0 300.000n 0 302.000n {vddd}\n+ )" in text
    assert "vseq_en en 0 PWL(\n+ 0.000n 0 500.000n 0 502.000n {vddd}\n+ )" in text
    assert "vseq_cont cont 0 {vddd}" in text
    assert text.count(" PWL(") == len(vectors.NODES) + 2


def test_skewed_render(short):
    schedule, changes = short
    text = vectors.render(schedule, changes, skew=2.0, late="even")
    # ca7 is even on the bus, pd odd, and the strobe outputs are never skewed
    assert "vseq_ca7 ca7 0 PWL(\n+ 0.000n 0 1304.500n 0 1305.500n {vddd}\n+ )" in text
    assert "vseq_pd pd 0 PWL(\n+ 0.000n 0 102.500n 0 103.500n {vddd} 1302.500n {vddd}\n+ 1303.500n 0\n+ )" in text
    assert "vseq_sid0 sid0 0 PWL(\n+ 0.000n 0 1302.500n 0 1303.500n {vddd}" in text
    other = vectors.render(schedule, changes, skew=2.0, late="odd")
    assert "vseq_ca7 ca7 0 PWL(\n+ 0.000n 0 1302.500n 0 1303.500n {vddd}\n+ )" in other
    assert "vseq_pd pd 0 PWL(\n+ 0.000n 0 104.500n 0 105.500n {vddd} 1304.500n {vddd}\n+ 1305.500n 0\n+ )" in other


def test_late_nodes_split_the_bus():
    even, odd = vectors.late_nodes("even"), vectors.late_nodes("odd")
    assert not even & odd
    assert even | odd == set(vectors.NODES[vectors.NODES.index("ca7"):])
    assert {"inta1", "orst", "rda1"} <= even and {"inta0", "pd", "rda0"} <= odd
    assert vectors.late_nodes(None) == set()


def test_enable_fall_and_absent_enable():
    schedule = vectors.Schedule(300.0, 500.0, 2000.0, False, 3000.0)
    _, changes = vectors.read_recording(CASES / "seq_short.rec")
    text = vectors.render(schedule, changes)
    assert "+ 0.000n 0 500.000n 0 502.000n {vddd} 2000.000n {vddd}\n+ 2002.000n 0\n+ )" in text
    assert "vseq_cont cont 0 0" in text
    quiet = vectors.render(vectors.Schedule(300.0, None, None, True, 3000.0), changes)
    assert "vseq_en en 0 0\n" in quiet


# garbled recordings

@pytest.mark.parametrize("name", [
    "seq_swapped_order.rec",
    "seq_unknown_bit.rec",
    "seq_short_vector.rec",
    "seq_time_backwards.rec",
    "seq_truncated.rec",
    "seq_bad_schedule.rec",
    "missing.rec",
])
def test_bad_recording_raises(name):
    with pytest.raises(vectors.RecordingError):
        vectors.read_recording(CASES / name)


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.rec"
    empty.write_text("")
    with pytest.raises(vectors.RecordingError):
        vectors.read_recording(empty)


# recorder on the rtl

@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    folder = tmp_path_factory.mktemp("recorder")
    recorder = folder / "record.vvp"
    rtl = vectors.ROOT / "rtl"
    subprocess.run(["iverilog", "-g2012", "-I", str(rtl), "-o", str(recorder),
                    str(rtl / "eisfir_seq.sv"), str(rtl / "eisfir_seq_record.sv")], check=True)
    schedule = vectors.Schedule(300.0, 500.0, None, True, 60000.0)
    vectors.record(schedule, folder / "run.rec", recorder)
    return vectors.read_recording(folder / "run.rec")


def levels(changes, time):
    vector = [vector for change, vector in changes if change <= time][-1]
    return dict(zip(vectors.NODES, map(int, vector)))


def code(state, prefix):
    return sum(state[f"{prefix}{bit}"] << bit for bit in range(8))


def test_recorder_frame(recorded):
    schedule, changes = recorded
    table = window.read_table()

    wake = next(time for time, vector in changes if vector[index("awake")] == "1")
    run = wake + 50 * vectors.CLOCK_PERIOD
    for clock in range(240):
        state = levels(changes, run + clock * vectors.CLOCK_PERIOD + 50)
        assert code(state, "ca") == table[clock % 100]
        assert code(state, "cb") == table[(clock + 50) % 100]

    strobes = [time for time, vector in changes if vector[index("sample")] == "1"]
    assert strobes[0] == run + 104 * vectors.CLOCK_PERIOD
    assert strobes[0] - schedule.enable_rise <= 40e3
    assert levels(changes, strobes[0] + 50)["sid1"] == 0
    assert levels(changes, strobes[1] + 50)["sid1"] == 1


def test_recorder_starts_in_reset(recorded):
    _, changes = recorded
    first_time, first = changes[0]
    assert first_time == vectors.CLOCK_EDGE
    assert first == "0" * (len(vectors.NODES) - 1) + "1"

"""Activity run of the routed logic: window, replay and output check."""

import copy
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import activity  # noqa: E402
from activity import ActivityError  # noqa: E402
from model import coldstart  # noqa: E402

PERIOD = activity.REF_PERIOD_FS
ORIGIN = 20_000_000


def edges(count, locked_from=0, gear=3):
    """A run of count edges, locked in the given gear from edge locked_from, fine_k toggling."""
    return {"outputs": ["fine_k", "locked"], "edges": [
        {"edge": index, "time_fs": ORIGIN + index * PERIOD, "locked": int(index >= locked_from),
         "gear": gear if index >= locked_from else 0, "fine_p": 64, "fine_k": index % 2, "fine_i": 4096,
         "time_error_ps": 1.0, "ports": [index % 2, int(index >= locked_from)]}
        for index in range(count)]}


def test_window_known_answer():
    print("window over the last 10 of 30 edges")
    start, stop, first, last = activity.window(edges(30), cycles=10)
    assert (first, last) == (20, 29)
    assert start == ORIGIN + 20 * PERIOD - activity.LEAD_FS
    assert stop - start == 10 * PERIOD


@pytest.mark.parametrize("field, value", [("locked", 0), ("gear", 2), ("fine_p", 63)])
def test_window_refuses_an_edge_outside_the_final_gear(field, value):
    run = edges(30)
    run["edges"][25][field] = value
    with pytest.raises(ActivityError):
        activity.window(run, cycles=10)


def test_window_refuses_a_late_lock():
    with pytest.raises(ActivityError):
        activity.window(edges(30, locked_from=21), cycles=10)
    activity.window(edges(30, locked_from=20), cycles=10)


def test_window_refuses_a_still_kick():
    run = edges(30)
    for edge in run["edges"]:
        edge["fine_k"] = 1
    with pytest.raises(ActivityError):
        activity.window(run, cycles=10)


def test_window_refuses_a_gap_and_a_short_run():
    run = edges(30)
    run["edges"][27]["time_fs"] += 1
    with pytest.raises(ActivityError):
        activity.window(run, cycles=10)
    with pytest.raises(ActivityError):
        activity.window(edges(10), cycles=10)
    with pytest.raises(ActivityError):
        activity.window({}, cycles=10)


def write_outputs(path, rows):
    path.write_text("".join(" ".join(str(field) for field in row) + "\n" for row in rows))
    return path


def gate_row(edge, values=None):
    return [edge] + (values or ["0"] * activity.OUTPUT_FIELDS)


def test_read_outputs_known_answer(tmp_path):
    path = write_outputs(tmp_path / "out.txt", [gate_row(0, ["ff"] + ["1"] * 13), gate_row(1)])
    found = activity.read_outputs(path)
    assert found[0][0] == 255 and found[0][1] == 1
    assert found[1] == [0] * activity.OUTPUT_FIELDS


@pytest.mark.parametrize("rows", [
    [gate_row(0, ["x"] + ["0"] * 13)],
    [gate_row(0, ["0"] * 13)],
    [gate_row(0, ["0"] * 14 + ["0"])],
    [],
])
def test_read_outputs_garbled(tmp_path, rows):
    with pytest.raises(ActivityError):
        activity.read_outputs(write_outputs(tmp_path / "out.txt", rows))


def test_read_outputs_missing(tmp_path):
    with pytest.raises(ActivityError):
        activity.read_outputs(tmp_path / "none.txt")


def test_compare():
    run = edges(6)
    gate = {edge["edge"]: list(edge["ports"]) for edge in run["edges"]}
    assert activity.compare(run, gate, 5) == 6

    # A differing bit, in either direction, and a missing edge fail
    for edge, port in ((3, 0), (4, 1)):
        wrong = copy.deepcopy(gate)
        wrong[edge][port] ^= 1
        with pytest.raises(ActivityError):
            activity.compare(run, wrong, 5)
    del gate[2]
    with pytest.raises(ActivityError):
        activity.compare(run, gate, 5)


@pytest.fixture(scope="module")
def tracking(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("tracking")
    print("running the tracking run at tt, N = 10")
    return folder, activity.tracking_run(folder)


def test_replay_of_the_rtl(tracking):
    folder, results = tracking
    start, stop, first, last = activity.window(results)
    assert last == len(results["edges"]) - 1 and last - first + 1 == activity.WINDOW_CYCLES
    print("replaying the tracking run on the RTL")
    vcd, outputs = activity.gate_simulation(folder, coldstart.rtl_sources(), start, stop)
    assert activity.compare(results, activity.read_outputs(outputs), last) == last + 1

    # The dump opens at the window's start and closes at its end
    text = vcd.read_text()
    times = [int(line[1:]) for line in text.splitlines() if line.startswith("#")]
    assert times[0] == start and max(times) == stop + 1
    assert "$scope module vmc_activity_tb $end" in text and "$scope module dut $end" in text


def test_replay_of_a_garbled_stimulus(tracking):
    folder, results = tracking
    start, stop, _, _ = activity.window(results)
    lines = (folder / "stimulus.txt").read_text().splitlines()
    garbled = folder / "garbled"
    garbled.mkdir(exist_ok=True)
    lines[100] = f"{lines[100].split()[0]} clk_ref 1"
    (garbled / "stimulus.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ActivityError):
        activity.gate_simulation(garbled, coldstart.rtl_sources(), start, stop)


def test_replay_of_a_changed_stimulus(tracking):
    folder, results = tracking
    start, stop, _, last = activity.window(results)
    changed = folder / "changed"
    changed.mkdir(exist_ok=True)

    # Drop the first half of the writes to early, so the loop is driven the other way from the start
    lines = (folder / "stimulus.txt").read_text().splitlines()
    early = [number for number, line in enumerate(lines) if line.split()[1] == "2"]
    kept = [line for number, line in enumerate(lines) if number not in early[:len(early) // 2]]
    (changed / "stimulus.txt").write_text("\n".join(kept) + "\n")
    _, outputs = activity.gate_simulation(changed, coldstart.rtl_sources(), start, stop)
    with pytest.raises(ActivityError):
        activity.compare(results, activity.read_outputs(outputs), last)


def test_replay_needs_its_netlist(tmp_path):
    with pytest.raises(ActivityError):
        activity.gate_simulation(tmp_path, tmp_path / "no_such_netlist.v", 10, 20)

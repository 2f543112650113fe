"""The flow bench's figures, and its failures that must print none."""

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.MULTILINE)


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """run_flow with the flow, the timing and the activity run replaced by the report cases."""
    work = tmp_path / "flow"
    monkeypatch.setattr(run_flow, "WORK", work)

    # Restore the scratch settings that main changes
    monkeypatch.setenv("TMPDIR", os.environ.get("TMPDIR", "/tmp"))
    monkeypatch.delenv("XDG_RUNTIME_DIR", raising=False)
    monkeypatch.setattr(run_flow, "check_tools", lambda: tmp_path)
    files = {"slow": CASES / "final_slow.rpt", "fast": CASES / "final_fast.rpt",
             "typical": CASES / "final_activity.rpt", "drc": CASES / "route_two.rpt", "route": CASES / "route_two.log"}

    def run_stages(flow_home, cores):
        base = Path("sky130hd") / "vmc_ctrl" / "base"
        for folder in ("results", "reports", "logs"):
            (work / folder / base).mkdir(parents=True)
        if files["drc"]:
            shutil.copy(files["drc"], work / "reports" / base / "5_route_drc.rpt")
        if files["route"]:
            shutil.copy(files["route"], work / "logs" / base / "5_2_route.log")

    def time_corner(results, reports, corner, cores, vcd=None):
        assert (corner == "typical") == (vcd is not None)
        report = reports / f"final_{corner}.rpt"
        if files[corner]:
            shutil.copy(files[corner], report)
        return report

    monkeypatch.setattr(run_flow, "run_stages", run_stages)
    monkeypatch.setattr(run_flow, "time_corner", time_corner)
    monkeypatch.setattr(run_flow.activity, "make", lambda folder, netlist: tmp_path / "activity.vcd")
    return files


def figures(text):
    return {name: value for name, value in FIGURE.findall(text)}


def test_figures_known_answer(stubbed, capsys):
    print("flow bench on the report cases")
    assert run_flow.main() == 0
    found = figures(capsys.readouterr().out)
    assert set(found) == {"setup_slack_ns", "hold_slack_ns", "route_violations", "logic_power_mw",
                          "activity_annotated_pct"}
    assert float(found["setup_slack_ns"]) == pytest.approx(-1.25)
    assert float(found["hold_slack_ns"]) == pytest.approx(0.05)
    # Two routing and two antenna violations
    assert int(found["route_violations"]) == 4
    assert float(found["logic_power_mw"]) == pytest.approx(2.5954)
    assert float(found["activity_annotated_pct"]) == pytest.approx(100 * 24880 / 25292, abs=0.01)


@pytest.mark.parametrize("name, case", [
    ("typical", CASES / "final_typical.rpt"),
    ("typical", CASES / "final_garbled.rpt"),
    ("typical", None),
    ("slow", CASES / "final_garbled.rpt"),
    ("fast", None),
    ("route", None),
    ("drc", CASES / "route_clean.rpt"),
])
def test_bad_report_prints_no_figure(stubbed, capsys, name, case):
    stubbed[name] = case
    assert run_flow.main() == 1
    out = capsys.readouterr().out
    assert "run_flow: error:" in out
    assert not figures(out)


def test_failed_stage_prints_no_figure(stubbed, capsys, monkeypatch):
    def stopped(flow_home, cores):
        raise run_flow.FlowError("the flow stopped with exit code 2")

    monkeypatch.setattr(run_flow, "run_stages", stopped)
    assert run_flow.main() == 1
    assert not figures(capsys.readouterr().out)


def test_failed_activity_run_prints_no_figure(stubbed, capsys, monkeypatch):
    def failed(folder, netlist):
        raise run_flow.ActivityError("at edge 100 the routed netlist gives band = 0x8, the RTL 0x4")

    monkeypatch.setattr(run_flow.activity, "make", failed)
    assert run_flow.main() == 1
    assert not figures(capsys.readouterr().out)


def test_missing_tools_print_no_figure(capsys, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    assert run_flow.main() == 1
    assert not figures(capsys.readouterr().out)


def test_cores_from_the_affinity(stubbed, capsys, monkeypatch):
    seen = []
    monkeypatch.setattr(run_flow.os, "sched_getaffinity", lambda pid: {3, 5})
    monkeypatch.setattr(run_flow, "run_stages", lambda flow_home, cores: seen.append(cores) or None)
    run_flow.main()
    assert seen == [2]


def test_scratch_files_in_the_work_folder(stubbed, capsys):
    assert run_flow.main() == 0
    assert os.environ["TMPDIR"] == str(run_flow.WORK / "tmp")
    assert os.environ["XDG_RUNTIME_DIR"] == str(run_flow.WORK / "tmp" / "runtime")

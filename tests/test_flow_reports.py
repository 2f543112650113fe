"""Parser of the stock flow's final reports."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402


def test_corner_report():
    slow = flow_reports.corner_timing(CASES / "final_slow.rpt")
    assert slow["corner"] == "slow"
    assert slow["setup_ns"] == pytest.approx(-1.25)
    assert slow["hold_ns"] == pytest.approx(0.31)
    assert slow["antenna"] == 0
    assert slow["cells"] == 8181
    assert slow["core_um2"] == pytest.approx(125733.1)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners(order):
    corners = [flow_reports.corner_timing(CASES / f"final_{name}.rpt") for name in order]
    setup, hold, antenna = flow_reports.worst(corners)
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(0.05)
    assert antenna == 2


def test_power_total():
    assert flow_reports.total_power_w(CASES / "final_typical.rpt") == pytest.approx(3.6715e-3)


def test_power_missing():
    with pytest.raises(ReportError):
        flow_reports.total_power_w(CASES / "final_slow.rpt")


def test_route_violations():
    assert flow_reports.route_violations(CASES / "route_clean.rpt", CASES / "route_clean.log") == 0
    assert flow_reports.route_violations(CASES / "route_two.rpt", CASES / "route_two.log") == 2


def test_route_report_disagrees_with_log():
    with pytest.raises(ReportError):
        flow_reports.route_violations(CASES / "route_clean.rpt", CASES / "route_two.log")
    with pytest.raises(ReportError):
        flow_reports.route_violations(CASES / "route_two.rpt", CASES / "route_clean.log")


@pytest.mark.parametrize("name", ["final_garbled.rpt", "no_such_report.rpt", "route_clean.rpt"])
def test_bad_corner_report(name):
    with pytest.raises(ReportError):
        flow_reports.corner_timing(CASES / name)


def test_route_files_missing():
    with pytest.raises(ReportError):
        flow_reports.route_violations(CASES / "no_such_report.rpt", CASES / "route_clean.log")
    with pytest.raises(ReportError):
        flow_reports.route_violations(CASES / "route_clean.rpt", CASES / "final_slow.rpt")


def test_no_corner_timed():
    with pytest.raises(ReportError):
        flow_reports.worst([])


def test_activity_annotation():
    print("activity annotation of the typical report")
    assert flow_reports.activity_annotation(CASES / "final_activity.rpt") == (24880, 412)
    assert flow_reports.total_power_w(CASES / "final_activity.rpt") == pytest.approx(2.5954e-3)


@pytest.mark.parametrize("old, new", [
    ("Annotated 24880 pin", "Annotated 24881 pin"),
    ("vcd         24880", "vcd         24879"),
    ("unannotated   412", "unannotated 18446744073709551000"),
    ("Annotated 24880 pin activities.\n", "Annotated 24880 pin activities.\n[WARNING STA-1452] clock clk_div vcd period "
                                          "40.000 differs from SDC clock period 20.000\n"),
    ("Annotated 24880 pin activities.\n", "[WARNING STA-1450] VCD max time is zero.\n"),
    ("vcd         24880\n", ""),
    ("unannotated   412\n", ""),
    ("activity annotation\n", ""),
    ("vcd         24880\n", "vcd         24880\nsaif           20\n"),
    ("Annotated 24880 pin activities.\nactivity annotation\nvcd         24880",
     "Annotated 0 pin activities.\nactivity annotation\nvcd             0"),
])
def test_activity_annotation_garbled(tmp_path, old, new):
    text = (CASES / "final_activity.rpt").read_text()
    assert old in text
    report = tmp_path / "final_typical.rpt"
    report.write_text(text.replace(old, new))
    with pytest.raises(ReportError):
        flow_reports.activity_annotation(report)


def test_activity_annotation_missing():
    with pytest.raises(ReportError):
        flow_reports.activity_annotation(CASES / "no_such_report.rpt")
    with pytest.raises(ReportError):
        flow_reports.activity_annotation(CASES / "final_typical.rpt")

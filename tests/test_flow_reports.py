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

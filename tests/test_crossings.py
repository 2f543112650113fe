"""Crossing table tests"""

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "crossings"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def render(folder):
    record = json.loads((folder / "run.json").read_text())
    return crossings.render(record, folder / "signoff")


def result_line(text, row):
    return next(line for line in text.splitlines() if f"`{row}`" in line and line.startswith("|"))


def test_known_table(case):
    print("rendering the known case")
    assert render(case) == (CASE / "expected.md").read_text()


def test_cells_follow_crossings(case):
    print("checking the cells of each crossing")
    cells = [cell.strip() for cell in result_line(render(case), "stage_ring_high").strip("|").split("|")]
    assert cells[6:] == ["585.03 MHz, missed", "842.5 MHz, met", "not run", "not run"]
    assert cells[3] == "at least 600"
    assert cells[4] == "vmc_stage extracted"
    assert cells[5] == "configured"


def test_failures_listed(case):
    print("checking the failure list")
    text = render(case)
    failures = text.split("## Failures")[1].split("##")[0]
    assert "`stage_ring_high` at ss_cold (fail): 585.0321 MHz" in failures
    assert "`divider_duty` at ss_cold (error)" in failures
    assert "ff_hot" not in failures


def test_swapped_crossings(case):
    print("swapping the two stage runs")
    record = json.loads((case / "run.json").read_text())
    record["configs"][0]["crossing"], record["configs"][1]["crossing"] = "ff_hot", "ss_cold"
    cells = result_line(crossings.render(record, case / "signoff"), "stage_ring_high").split("|")
    assert cells[7].strip() == "842.5 MHz, met"
    assert cells[8].strip() == "585.03 MHz, missed"


def test_sources(case):
    print("checking the source of each bench")
    text = render(case)
    assert result_line(text, "divider_duty").split("|")[5].strip() == "schematic"
    assert result_line(text, "bias_start").split("|")[5].strip() == "vmc_stage extracted, the rest schematic"


@pytest.mark.parametrize("name", ["report.json", "spec/table.md", "spec/values.csv", "spec/stage/ff_hot/cells.spice"])
def test_missing_input(case, name):
    print(f"removing {name}")
    (case / "signoff" / "crossing_stage_ff_hot" / name).unlink()
    with pytest.raises(crossings.CrossingError, match="missing"):
        render(case)


def test_garbled_table(case):
    print("garbling a table line")
    path = case / "signoff" / "crossing_stage_ss_cold" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| missed |", "missed"))
    with pytest.raises(crossings.CrossingError, match="unparsed|cells"):
        render(case)


GARBLED = [
    ("renaming a table column", ("crossing_stage_ss_cold", "spec", "table.md"),
     "| Worst |", "| Value |", "header"),
    ("garbling a cell list", ("crossing_stage_ss_cold", "spec", "stage", "ss_cold", "cells.spice"),
     "extracted by Magic", "extracted by hand", "unparsed cell line"),
    ("naming a cell that the list does not define", ("crossing_pll_ss_cold", "spec", "div", "ss_cold", "cells.spice"),
     "* vmc_outbuf", "* vmc_outbuf_x4", "unparsed cell line"),
    ("giving a bench another bench's cell list", ("crossing_pll_ss_cold", "spec", "div", "ss_cold", "cells.spice"),
     "bench div", "bench bias", "no cell list"),
]


@pytest.mark.parametrize("what, parts, old, new, message", GARBLED, ids=[entry[0] for entry in GARBLED])
def test_garbled_input(case, what, parts, old, new, message):
    print(what)
    path = case.joinpath("signoff", *parts)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(crossings.CrossingError, match=message):
        render(case)


def test_two_corner_folders(case):
    print("adding a second corner folder")
    folder = case / "signoff" / "crossing_stage_ff_hot" / "spec" / "stage"
    shutil.copytree(folder / "ff_hot", folder / "tt")
    with pytest.raises(crossings.CrossingError, match="not one"):
        render(case)


def test_garbled_report(case):
    print("truncating a report")
    path = case / "signoff" / "crossing_pll_ss_cold" / "report.json"
    path.write_text(path.read_text()[:80])
    with pytest.raises(crossings.CrossingError, match="unreadable"):
        render(case)


def test_garbled_values(case):
    print("dropping a values column")
    path = case / "signoff" / "crossing_pll_ss_cold" / "spec" / "values.csv"
    path.write_text("row,where,value,unit\nbias_start,ss_cold,1.0,\n")
    with pytest.raises(crossings.CrossingError, match="columns"):
        render(case)


def test_row_missing_from_report(case):
    print("dropping a row from a report")
    path = case / "signoff" / "crossing_pll_ss_cold" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"].pop()
    path.write_text(json.dumps(report))
    with pytest.raises(crossings.CrossingError, match="not the configured"):
        render(case)


def test_row_missing_from_table(case):
    print("dropping a row from a table")
    path = case / "signoff" / "crossing_pll_ss_cold" / "spec" / "table.md"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(crossings.CrossingError, match="not in the spec table"):
        render(case)


def test_configurations(tmp_path):
    print("generating the crossing configurations")
    configs = crossings.make_configs(crossings.ROOT, tmp_path)
    assert len(configs) == 2 * len(crossings.CROSSINGS)
    names = {row["name"] for config in configs for row in config["rows"]}
    assert {"stage_ring_high", "tuning_low", "bias_start", "kick_units_corners"} <= names
    assert not names & {"kick_units", "static_phase_error", "lock_every_corner", "period_law"}
    document = crossings.load_toml(configs[-1]["path"])
    assert [corner["name"] for corner in document["corner"]] == ["ff_rc_high"]
    assert (document["corner"][0]["process"], document["corner"][0]["res"]) == ("ff", "high")

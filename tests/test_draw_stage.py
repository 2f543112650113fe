# Stage layout script tests

import re
from pathlib import Path

import gdstk
import pytest

from scripts import draw_stage

ROOT = Path(__file__).resolve().parent.parent


def stage_ports():
    text = (ROOT / "spice" / "vmc_stage.spice").read_text()
    return re.search(r"^\.subckt vmc_stage (.*)$", text, re.M)[1].split()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "vmc_stage.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw_stage.stage().cell)
    library.write_gds(str(path))
    return gdstk.read_gds(str(path)).top_level()[0]


def test_every_port_is_labelled_once_on_metal(drawn):
    print("checking the stage's labels against the schematic's ports")
    labels = [label.text for label in drawn.labels]
    assert sorted(labels) == sorted(stage_ports())
    metal = {number for number, _ in draw_stage.TEXT.values()}
    assert all(label.layer in metal and label.texttype == 5 for label in drawn.labels)


def test_every_vertex_is_on_the_grid(drawn):
    print("checking that every vertex lies on the 5 nm grid")
    off = [point for polygon in drawn.polygons for point in polygon.points
           if any(abs(value / draw_stage.GRID - round(value / draw_stage.GRID)) > 1e-6 for value in point)]
    assert not off


def test_every_line_reaches_its_own_tile():
    print("checking that each line with a MIM tile rises inside that tile's plate")
    drawing = draw_stage.Drawing("check")
    lines, _ = draw_stage.fine_bank(drawing, 0.0, 0.0)
    for column, names in enumerate(draw_stage.TILES):
        for net in names:
            left = draw_stage.COLUMN * column
            assert left + 0.25 <= lines[net][0] <= left + draw_stage.MIM[net] + 0.28 - 0.25, net

# Loop deck writer tests

import re

import pytest

from benches import plldeck

CODE = plldeck.Code(band=5, x=5, y=5, fine_i=4668, n=10)


def test_fine_units_count_the_four_unit_cell():
    print("checking that fine_k adds four units and fine_p its own count")
    assert plldeck.Code(band=4, fine_i=4096, fine_p=64, fine_k=1).fine_units == 4164
    assert plldeck.Code(band=4, fine_i=4096, fine_p=64, fine_k=0).fine_units == 4160
    assert plldeck.Code(band=4, fine_i=4096, fine_p=4, fine_k=1).fine_units == 4104


def test_behavioural_ring_weighs_each_line():
    print("checking the weight of fine_k, a fine_i group and a fine_p bit in the behavioural ring")
    names = plldeck.output_names()
    deck = plldeck.behavioural_deck("header.spice", "cells.spice", "logic.vvp", CODE,
                                    {"period": 2e-9, "unit": 3.3e-5, "units": CODE.fine_units}, 5e-9, 5.1e-9, 1e-6,
                                    "wave.txt", 2e-10)
    units = next(line for line in deck.splitlines() if line.startswith("bunits"))
    assert f" 4*v(a{names.index('fk')})" in units
    assert f" 128*v(a{names.index('fit0')})" in units
    assert f" 32*v(a{names.index('fp5')})" in units


def test_latches_hold_the_preset():
    print("checking that every logic output passes a latch that starts at its preset level")
    names = plldeck.output_names()
    levels = plldeck.preset_levels(CODE)
    lines = plldeck.logic_lines("logic.vvp", CODE, 5e-9)
    latches = {int(match[1]): match[2] for line in lines if (match := re.match(r"alatch(\d+) d\1 hold_open .* (preset_\w+)$", line))}
    assert sorted(latches) == list(range(len(names)))
    for bit, name in enumerate(names):
        assert latches[bit] == ("preset_high" if levels[name] else "preset_low"), name
    assert levels["en_ring"] and levels["band0"] and levels["band2"] and not levels["locked"] and not levels["band1"]
    assert any(re.search(r"preset_high d_dlatch .*\bic=1\)", line) for line in lines)
    assert any(re.search(r"preset_low d_dlatch .*\bic=0\)", line) for line in lines)


@pytest.mark.parametrize("field, value", [("fine_k", 2), ("fine_i", 8192), ("band", -1)])
def test_code_out_of_range_fails(field, value):
    print(f"checking that {field} = {value} is refused")
    with pytest.raises(ValueError):
        plldeck.Code(**{"band": 4, field: value})

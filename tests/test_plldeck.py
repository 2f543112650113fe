# Loop deck writer tests

import re
import tomllib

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


def test_transistor_deck_drives_lines_through_the_core():
    print("checking that the logic reaches every control port through a resistor and no kit buffer")
    deck = plldeck.transistor_deck("header.spice", "cells.spice", "logic.vvp", CODE, 5e-9, 10e-9, 50e-9, "wave.txt", 1.6)
    assert "sky130_fd_sc_hd__buf_1" not in deck
    names = [name for name in plldeck.output_names() if name != "locked"]
    for bit, name in enumerate(plldeck.output_names()):
        if name != "locked":
            assert re.search(rf"(?m)^r_{name} a{bit} c_{name} {plldeck.LOGIC_OUTPUT_RESISTANCE:g}$", deck), name
    pll = next(line for line in deck.splitlines() if line.startswith("xpll "))
    assert all(f" c_{name} " in pll for name in names)


@pytest.mark.parametrize("vvp", ["logic.vvp", None])
def test_transistor_deck_loads_div_with_the_logic_clock_pin(vvp):
    print(f"checking that div carries the logic's clkbuf_1 clock pin, as in the bbpd bench, with vvp {vvp}")
    deck = plldeck.transistor_deck("header.spice", "cells.spice", vvp, CODE, 5e-9, 10e-9, 50e-9, "wave.txt", 1.6)
    pins = re.findall(r"(?m)^x\S+ div 0 0 vdd vdd \S+ sky130_fd_sc_hd__clkbuf_1$", deck)
    assert len(pins) == 1
    assert not re.search(r"(?m)^c\S* div ", deck)
    bench = (plldeck.ROOT / "benches" / "bbpd.sp").read_text()
    assert re.search(r"(?m)^X\S+ div 0 0 vaux vaux \S+ sky130_fd_sc_hd__clkbuf_1$", bench)
    config = tomllib.loads((plldeck.ROOT / "signoff" / "pll.toml").read_text())
    loop = next(bench for bench in config["bench"] if bench["name"] == "loop")
    assert "sky130_fd_sc_hd__clkbuf_1" in loop["cell"]


def test_drivers_start_at_the_preset():
    print("checking each driver's inner node and line start at levels that agree with its input")
    levels = plldeck.preset_levels(CODE)
    state = plldeck.driver_start({"fit0": levels["fit0"], "fit62": levels["fit62"], "en_ring": 1})
    assert levels["fit0"] and not levels["fit62"]
    assert "v(xpll.xlines.xfit0.mid)=0 v(xpll.fit0_line)={vdd}" in state
    assert "v(xpll.xlines.xfit62.mid)={vdd} v(xpll.fit62_line)=0" in state
    assert "v(xlines.xen_ring.mid)=0" in plldeck.driver_start({"en_ring": 1}, prefix="")


def test_core_drives_every_ring_line_through_its_driver():
    print("checking that vmc_pll puts its driver bank between its ports and the ring")
    text = (plldeck.ROOT / "spice" / "vmc_pll.spice").read_text()
    bank = re.search(r"(?m)^Xlines vdd vss (.*) vmc_linedrv$", text)[1].split()
    inputs, outputs = bank[:len(bank) // 2], bank[len(bank) // 2:]
    assert outputs == [f"{name}_line" for name in inputs]
    assert set(plldeck.control_ports()) <= set(inputs)
    dco = re.search(r"(?m)^Xdco vring vdd vss ring (.*) vmc_dco$", text)[1].split()
    assert dco == [f"{name}_line" for name in plldeck.control_ports()[4:]]
    cells = (plldeck.ROOT / "spice" / "vmc_linedrv.spice").read_text()
    ports = re.search(r"(?m)^\.subckt vmc_linedrv vdd vss (.*)$", cells)[1].split()
    assert ports == bank


@pytest.mark.parametrize("line, cell", [("fit0", "group"), ("fit62", "group"), ("fib6", "msb"), ("fp6", "msb"), ("fib4", "mid"),
                                        ("fp5", "mid"), ("fib3", "small"), ("fp0", "small"), ("fk", "small"), ("band3", "static")])
def test_each_line_has_its_kind_of_driver(line, cell):
    print(f"checking that {line} is driven by vmc_linedrv_{cell}")
    cells = (plldeck.ROOT / "spice" / "vmc_linedrv.spice").read_text()
    assert re.search(rf"(?m)^X{line} {line} {line}_line vdd vss vmc_linedrv_{cell}$", cells)

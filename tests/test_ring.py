# Ring law and ring fit bench tests

import dataclasses
import json
import math
import re

import numpy as np
import pytest

from benches import ringfit
from model import ring
from scripts import make_corner_params
from model.ring import Code, Measurement, RingLaw, RingLawError

TRUE = RingLaw(tau_p0=107e-12, band_weights=(0.15, 0.24, 0.50, 1.28), unit_weight=5.6e-5, beta=0.026,
               pushing=-0.70, vdd0=1.8)


def bench_steps():
    return [step for steps in ringfit.code_set().values() for step in steps]


def measured(law=TRUE, steps=None):
    """Measurements of the bench's own code set, taken from a law."""
    rows = []
    for step in steps or bench_steps():
        vdd = law.vdd0 * (1 + step.supply * ringfit.SUPPLY_STEP)
        rows.append(Measurement(step.code, law.period(step.code, vdd), vdd))
    return rows


def held_codes():
    return [step.code for step in bench_steps() if step.role == "held out"]


# Codes

def test_code_units_count_every_fine_cell():
    assert Code(4).units == 4096 + 64 + 4
    assert Code(4, fine_i=100, fine_p=0, fine_k=0).units == 100


@pytest.mark.parametrize("fields", [{"band": 16}, {"band": -1}, {"band": 4, "x": 6}, {"band": 4, "y": 9},
                                    {"band": 4, "fine_i": 8192}, {"band": 4, "fine_p": 128}, {"band": 4, "fine_k": 2},
                                    {"band": 4.0}, {"band": True}, {"band": "4"}])
def test_code_outside_its_fields_fails(fields):
    with pytest.raises(RingLawError):
        Code(**fields)


def test_code_round_trips_through_a_dict():
    code = Code(7, x=3, y=8, fine_i=3000)
    assert Code.from_dict(code.to_dict()) == code
    with pytest.raises(RingLawError):
        Code.from_dict({"band": 7, "x": 3})


# The law's equations

def test_period_follows_the_matrix_law():
    tau = TRUE.tau_p(0, Code(0).units)
    t_max = 10 * tau * (1 + 8 * TRUE.beta)
    assert TRUE.period(Code(0, x=0, y=0)) == pytest.approx(t_max)
    assert TRUE.period(Code(0, x=5, y=8)) == pytest.approx(10 * tau)
    expected = t_max * (1 - (3 / 5) * TRUE.beta * 4 / (1 + TRUE.beta * 4))
    assert TRUE.period(Code(0, x=3, y=4)) == pytest.approx(expected)


def test_band_bits_add_to_tau_p():
    units = Code(0).units
    assert TRUE.tau_p(5, units) == pytest.approx(107e-12 * (1 + 0.15 + 0.50 + 5.6e-5 * units))


def test_pushing_sign_and_size():
    code = Code(4)
    assert TRUE.period(code, 1.818) == pytest.approx(TRUE.period(code) * (1 - 0.70 * 0.018))
    assert TRUE.period(code, 1.782) > TRUE.period(code) > TRUE.period(code, 1.818)
    with pytest.raises(RingLawError):
        dataclasses.replace(TRUE, pushing=None).period(code, 1.818)


def test_unit_is_the_share_of_the_period():
    code = Code(4)
    one_more = dataclasses.replace(code, fine_i=code.fine_i + 1)
    share = TRUE.period(one_more) / TRUE.period(code) - 1
    assert TRUE.unit(4, code.units) == pytest.approx(share, rel=1e-9)
    assert TRUE.unit(4) == TRUE.unit(4, code.units)
    assert TRUE.unit(15) < TRUE.unit(4) < TRUE.unit(0)


def test_band_scale_counts_units_per_1024th():
    scale = TRUE.band_scale()
    assert len(scale) == 16 and scale == sorted(scale)
    assert scale[4] == round(1 / (1024 * TRUE.unit(4, Code(4).units)))


def test_band_scale_clips_to_one_byte():
    assert dataclasses.replace(TRUE, unit_weight=1e-9).band_scale() == [255] * 16
    assert dataclasses.replace(TRUE, unit_weight=1.0).band_scale(units=100) == [1] * 16


def test_jitter_follows_the_specification():
    law = dataclasses.replace(TRUE, sigma_tp=1e-12)
    assert law.jitter(Code(0, x=0, y=0)) == pytest.approx(1e-12 * math.sqrt(1 + 8 * law.beta))
    assert law.jitter(Code(0, x=5, y=8)) == pytest.approx(1e-12 / math.sqrt(1 + 8 * law.beta))
    with pytest.raises(RingLawError):
        TRUE.jitter(Code(0))


def test_law_round_trips_through_a_dict():
    assert RingLaw.from_dict(TRUE.to_dict()) == TRUE


@pytest.mark.parametrize("change", [{"beta": "0.03"}, {"tau_p0_s": -1e-10}, {"band_weights": [0.1, 0.2]},
                                    {"band_weights": "0.1"}, {"unit_weight": float("nan")}, {"extra": 1}])
def test_garbled_law_fails(change):
    fields = TRUE.to_dict() | change
    with pytest.raises(RingLawError):
        RingLaw.from_dict(fields)


def test_missing_law_field_fails():
    fields = TRUE.to_dict()
    del fields["beta"]
    with pytest.raises(RingLawError):
        RingLaw.from_dict(fields)


# Fitting

def test_fit_recovers_a_known_law_from_the_bench_codes():
    law = ring.fit_law(measured(), held_out=held_codes(), vdd0=1.8)
    print(f"recovered {law}")
    assert law.tau_p0 == pytest.approx(TRUE.tau_p0, rel=1e-6)
    assert law.band_weights == pytest.approx(TRUE.band_weights, rel=1e-5)
    assert law.unit_weight == pytest.approx(TRUE.unit_weight, rel=1e-5)
    assert law.beta == pytest.approx(TRUE.beta, rel=1e-5)
    assert law.pushing == pytest.approx(TRUE.pushing, rel=1e-6)
    assert ring.period_law_error_pct(law, measured()) < 1e-4


def test_fit_follows_the_sign_of_the_pushing():
    rising = dataclasses.replace(TRUE, pushing=0.4)
    assert ring.fit_law(measured(rising), held_out=held_codes(), vdd0=1.8).pushing == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("change", [{"beta": 2 * TRUE.beta}, {"beta": TRUE.beta / 2}, {"unit_weight": 2 * TRUE.unit_weight},
                                    {"unit_weight": TRUE.unit_weight / 2}])
def test_factor_of_two_is_caught(change):
    wrong = dataclasses.replace(TRUE, **change)
    error = ring.period_law_error_pct(wrong, measured())
    print(f"{change}: {error:.2f} %")
    assert error > 1.0


def test_held_out_codes_stay_out_of_the_fit_and_in_the_error():
    rows = measured()
    index = next(number for number, row in enumerate(rows) if row.code == Code(0, y=8, fine_i=0))
    rows[index] = rows[index]._replace(period=rows[index].period * 1.2)
    law = ring.fit_law(rows, held_out=held_codes(), vdd0=1.8)
    assert law.beta == pytest.approx(TRUE.beta, rel=1e-5)
    errors = ring.law_errors(law, rows)
    assert errors[index] == pytest.approx(1 / 1.2 - 1, rel=1e-4)
    assert ring.period_law_error_pct(law, rows) == pytest.approx(100 * (1 - 1 / 1.2), rel=1e-4)


def test_a_code_in_the_fit_moves_the_law():
    rows = measured()
    index = next(number for number, row in enumerate(rows) if row.code == Code(7, y=8))
    rows[index] = rows[index]._replace(period=rows[index].period * 1.02)
    assert ring.fit_law(rows, held_out=held_codes(), vdd0=1.8).beta != pytest.approx(TRUE.beta, rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.03, -0.05), (-0.05, 0.03)])
def test_error_takes_the_largest_in_either_order(first, second):
    codes = [Code(0), Code(4)]
    rows = [Measurement(code, TRUE.period(code) / (1 + error)) for code, error in zip(codes, (first, second))]
    assert ring.period_law_error_pct(TRUE, rows) == pytest.approx(5.0)


@pytest.mark.parametrize("rows", [[], [(Code(0),)], [(Code(0), -1e-9)], [(Code(0), float("nan"))], [(Code(0), "2e-9")],
                                  [(Code(0), None)], [("band 0", 2e-9)], [(Code(0), 2e-9, 0.0)], [(Code(0), 2e-9, 1.8, 5)]])
def test_garbled_or_empty_measurements_fail(rows):
    with pytest.raises(RingLawError):
        ring.fit_law(rows)
    with pytest.raises(RingLawError):
        ring.law_errors(TRUE, rows)


def test_codes_that_cannot_fix_every_parameter_fail():
    steps = [step for step in bench_steps() if step.code.band & 8 == 0]
    with pytest.raises(RingLawError, match="band bit 3"):
        ring.fit_law(measured(steps=steps), vdd0=1.8)
    same_matrix = [row for row in measured() if row.code.y == 6 and row.code.x == 5]
    with pytest.raises(RingLawError, match="beta"):
        ring.fit_law(same_matrix, vdd0=1.8)


def test_held_out_must_be_codes():
    with pytest.raises(RingLawError):
        ring.fit_law(measured(), held_out=["b0_y8_f0"], vdd0=1.8)


def test_supply_point_without_its_nominal_fails():
    rows = [row for row in measured() if not (row.code == Code(4) and row.vdd == 1.8)]
    with pytest.raises(RingLawError, match="nominal"):
        ring.fit_law(rows, held_out=held_codes(), vdd0=1.8)


def test_search_lands_on_the_target():
    code, fine_i = ring.search_code(TRUE, 500e6)
    print(f"500 MHz: {code}, fine_i {fine_i:.2f}")
    exact = TRUE.period(code) * (1 + TRUE.unit(code.band, code.units) * (fine_i - code.fine_i))
    assert exact == pytest.approx(2e-9, rel=1e-6)
    assert abs(fine_i - code.fine_i) <= 0.5
    assert code.x == 5 and 4 <= code.y <= 8

    # Check that the band is the slowest whose search code still runs at the target or faster
    at_search = [TRUE.period(Code(band)) for band in range(16)]
    assert at_search[code.band] <= 2e-9 and (code.band == 15 or at_search[code.band + 1] > 2e-9)


def test_search_out_of_range_fails():
    with pytest.raises(RingLawError):
        ring.search_code(TRUE, 5e9)


# The bench's code set and measurement

def test_bench_decks_never_raise_a_slow_line():
    slow = [f"band{bit}" for bit in range(4)] + [f"fit{group}" for group in range(63)]
    for name, steps in ringfit.code_set().items():
        for before, after in zip(steps[:-1], steps[1:]):
            old, new = ringfit.line_levels(before.code), ringfit.line_levels(after.code)
            rising = [line for line in slow if new[line] > old[line]]
            assert not rising, f"{name}: {before.name} to {after.name} raises {rising}"


def test_bench_holds_codes_out_and_steps_the_supply_at_one_code():
    steps = bench_steps()
    assert len(held_codes()) >= 3
    supply = [step for step in steps if step.role == "supply"]
    assert sorted(step.supply for step in supply) == [-1, 1]
    assert len({step.code for step in supply}) == 1
    assert any(step.role == "fit" and step.code == supply[0].code for step in steps)


def write_wave(path, times, columns):
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(times, *columns.values())]
    path.write_text("\n".join(lines) + "\n")


def ring_wave(timed, periods, vring, step=2e-12):
    """A sine on the ring node whose period changes at every step's start."""
    times = np.arange(0, timed[-1].end, step)
    period = np.full_like(times, periods[0])
    for entry, value in zip(timed, periods):
        period[times >= entry.start] = value
    phase = np.concatenate([[0.0], np.cumsum(np.diff(times) / period[:-1])])
    level = (1.8 - ringfit.HEADER_DROP) / 2
    return times, {"v(ring)": level * (1 + np.sin(2 * np.pi * phase)), "v(vring)": np.full_like(times, vring)}


def bench_timed():
    return ringfit.schedule(ringfit.code_set()["band4"], 1.0)


def test_bench_reads_each_step_period(tmp_path):
    timed = bench_timed()
    periods = [0.98 * ringfit.guess_period(entry.step.code, 1.0) for entry in timed]
    times, columns = ring_wave(timed, periods, 1.64)
    write_wave(tmp_path / "wave.txt", times, columns)
    rows, vring, resolution = ringfit.read_steps(tmp_path, timed, 1.8)
    print("periods", [f"{row.period * 1e12:.2f}" for row in rows])
    assert [row.period for row in rows] == pytest.approx(periods, rel=1e-5)
    assert [row.vdd for row in rows] == pytest.approx([1.8, 1.818, 1.782, 1.8, 1.8])
    assert vring == pytest.approx([1.64] * len(rows))
    assert resolution > 50


def test_bench_fails_when_a_step_runs_out_of_time(tmp_path):
    timed = bench_timed()
    periods = [1.3 * ringfit.guess_period(entry.step.code, 1.0) for entry in timed]
    times, columns = ring_wave(timed, periods, 1.64)
    write_wave(tmp_path / "wave.txt", times, columns)
    with pytest.raises(RuntimeError, match="needs more time"):
        ringfit.read_steps(tmp_path, timed, 1.8)


def test_bench_fails_on_a_missing_or_garbled_wave(tmp_path):
    with pytest.raises(FileNotFoundError):
        ringfit.read_steps(tmp_path, bench_timed(), 1.8)
    (tmp_path / "wave.txt").write_text(" time v(ring)\n 0 0\n 1e-9 x\n")
    with pytest.raises(ValueError):
        ringfit.read_steps(tmp_path, bench_timed(), 1.8)


def test_mean_between_interpolates_its_ends():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert ringfit.mean_between(times, times, 0.5, 2.5) == pytest.approx(1.5)
    assert ringfit.mean_between(times, np.array([1.0, 1.0, 3.0, 3.0]), 0.5, 1.5) == pytest.approx(1.25)


def test_unit_pairs_measure_the_fine_slope():
    steps = bench_steps()
    rows = measured(steps=steps)
    result = ringfit.Result(steps, rows, [1.64] * len(rows), 0.0)
    pairs = ringfit.fine_pairs(result)
    assert sorted(band for band, _, _ in pairs) == [0, 4, 15]
    for band, measured_unit, units in pairs:
        assert measured_unit == pytest.approx(TRUE.unit(band, units), rel=2e-3)


# Generated corner parameters

def test_corner_file_holds_every_corner_and_its_table():
    laws = ring.corner_laws()
    corners = json.loads(ring.CORNERS.read_text())
    assert sorted(laws) == sorted(make_corner_params.corner_names())
    assert "generated" in ring.CORNERS.read_text().splitlines()[1]
    for name, law in laws.items():
        entry = corners["corners"][name]
        print(f"{name}: {entry['period_law_error_pct']} %, band scale {entry['band_scale']}")
        assert entry["band_scale"] == law.band_scale()
        assert entry["period_law_error_pct"] < 10


def test_band_table_is_the_typical_fit_band_zero_low():
    text = make_corner_params.BAND_TABLE.read_text()
    assert "Generated by scripts/make_corner_params.py" in text.splitlines()[1]
    values = [int(value) for value in re.findall(r"8'd(\d+)", text)]
    assert values[::-1] == ring.corner_laws()["tt"].band_scale()


def test_band_table_text_puts_band_zero_in_the_low_byte():
    text = make_corner_params.band_table_text(list(range(1, 17)), "a run")
    value = re.search(r"BAND_SCALE = \{(.*)\};", text)[1]
    assert value.split(", ")[-1] == "8'd1" and value.split(", ")[0] == "8'd16"


@pytest.mark.parametrize("text", ["", "{", json.dumps({"corner": "tt"}), json.dumps({"corner": "tt", "run": "x", "source": "schematic",
                                                                                     "law": {"beta": 0.02}})])
def test_corner_writer_refuses_a_garbled_fit(tmp_path, text):
    (tmp_path / ringfit.FIT_FILE).write_text(text)
    with pytest.raises(SystemExit):
        make_corner_params.read_fit(tmp_path)


def test_corner_writer_refuses_a_missing_or_foreign_fit(tmp_path):
    with pytest.raises(SystemExit):
        make_corner_params.read_fit(tmp_path)
    record = {"corner": "tt", "run": "x", "source": "extracted", "law": TRUE.to_dict()}
    (tmp_path / ringfit.FIT_FILE).write_text(json.dumps(record))
    with pytest.raises(SystemExit, match="schematic"):
        make_corner_params.read_fit(tmp_path)


def fake_decks(monkeypatch, resolutions):
    steps_seen = []

    def write(header, netlist, timed, drivers, step):
        steps_seen.append(step)
        return "* fit deck\n"

    def read(folder, timed, vdd):
        return [], [], resolutions[len(steps_seen) - 1]

    monkeypatch.setattr(ringfit, "deck_text", write)
    monkeypatch.setattr(ringfit.plldeck, "run_ngspice", lambda deck, log: None)
    monkeypatch.setattr(ringfit, "read_steps", read)
    return steps_seen


def test_a_fast_deck_runs_again_with_a_finer_step(tmp_path, monkeypatch):
    steps_seen = fake_decks(monkeypatch, [40, 60])
    name, steps = next(iter(ringfit.code_set().items()))
    ringfit.run_deck(tmp_path / name, "header", "netlist", 1.8, "tt", steps, "core")
    assert len(steps_seen) == 2
    assert steps_seen[1] == pytest.approx(steps_seen[0] * 0.9 * 40 / ringfit.STEPS_PER_CYCLE)


def test_a_deck_fast_twice_fails(tmp_path, monkeypatch):
    steps_seen = fake_decks(monkeypatch, [40, 45])
    name, steps = next(iter(ringfit.code_set().items()))
    with pytest.raises(RuntimeError, match="time steps"):
        ringfit.run_deck(tmp_path / name, "header", "netlist", 1.8, "tt", steps, "core")
    assert len(steps_seen) == 2


def test_a_deck_fine_enough_runs_once(tmp_path, monkeypatch):
    steps_seen = fake_decks(monkeypatch, [ringfit.STEPS_PER_CYCLE, 10])
    name, steps = next(iter(ringfit.code_set().items()))
    ringfit.run_deck(tmp_path / name, "header", "netlist", 1.8, "tt", steps, "core")
    assert len(steps_seen) == 1


# Source of the ring stage in signoff's netlist

def test_stage_source_tells_layout_from_schematic(tmp_path):
    print("checking the stage source: extracted netlist, schematic, none")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* vmc_header\n.subckt vmc_header a b\n.ends\n* vmc_stage, extracted by Magic\n.subckt vmc_stage in out\n.ends vmc_stage\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* Ring stage with tri-state column\n.subckt vmc_stage in out\nXMP out in vring vring p\n.ends\n")
    assert ringfit.stage_source(extracted) == "extracted layout"
    assert ringfit.stage_source(schematic) == "schematic"
    none = tmp_path / "none.spice"
    none.write_text("* vmc_stage, extracted by Magic\n.subckt vmc_header a b\n.ends\n")
    with pytest.raises(RuntimeError, match="no vmc_stage"):
        ringfit.stage_source(none)
    with pytest.raises(OSError):
        ringfit.stage_source(tmp_path / "missing.spice")


def test_corner_writer_refuses_fits_of_mixed_sources(tmp_path, monkeypatch):
    print("checking that corner parameters are not written from a schematic fit and a layout fit together")
    folders = []
    for corner, source in (("tt", "extracted layout"), ("ss_hot", "schematic"), ("ff_cold", "extracted layout")):
        folder = tmp_path / corner
        folder.mkdir()
        record = {"corner": corner, "run": str(folder), "source": source, "law": TRUE.to_dict(), "commit": "x",
                  "drivers": "kit buffer", "period_law_error_pct": 1.0, "steps": []}
        (folder / ringfit.FIT_FILE).write_text(json.dumps(record))
        folders.append(str(folder))
    written = []
    monkeypatch.setattr(make_corner_params.CORNERS_JSON.__class__, "write_text", lambda self, text: written.append(self))
    monkeypatch.setattr("sys.argv", ["make_corner_params.py", *folders])
    with pytest.raises(SystemExit, match="mix"):
        make_corner_params.main()
    assert not written

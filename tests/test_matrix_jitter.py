# Deterministic jitter across the matrix

import json

import pytest

from model import coldstart, loop, matrix_jitter
from model.matrix_jitter import MatrixJitterError
from model.ring import RingLaw

# Close to the tt fit of the extracted ring, so 500 MHz falls in band 3 at y = 6
LAW = RingLaw(tau_p0=1.23e-10, band_weights=(0.131, 0.216, 0.455, 1.113), unit_weight=4.83e-5, beta=0.0278)
SLOW = RingLaw(tau_p0=4e-10, band_weights=(0.131, 0.216, 0.455, 1.113), unit_weight=4.83e-5, beta=0.0278)
SCALES = [24, 27, 29, 31, 33, 36, 38, 41, 47, 49, 51, 54, 56, 59, 60, 63]


def kick_move(law, code):
    """Time error that the final gear's two-unit kick moves in one reference cycle."""
    return matrix_jitter.REF_PERIOD * loop.unit_share(law, code) * loop.KICK


def test_lock_point_is_on_frequency():
    print("checking the law's 500 MHz code at x = 5, y = 6")
    code = matrix_jitter.lock_point(LAW, 5, 6)
    assert (code.x, code.y) == (5, 6)
    assert LAW.period(code) == pytest.approx(2e-9, rel=1e-4)


def test_dj_known_answer():
    print("checking the limit cycle's span against the kick's move a cycle")
    code = matrix_jitter.lock_point(LAW, 5, 6)
    dj = matrix_jitter.final_gear_dj(LAW, code, SCALES[code.band])
    ratio = dj / kick_move(LAW, code)
    print(f"dj {dj * 1e12:.2f} ps, {ratio:.2f} kick moves")
    # D = 3 and a kick of two units: the proportional path alone spans 2D + 1 = 7 moves of one kick, and the
    # integral's swing over the longer cycle widens it to about 12 (11.99 on this law)
    assert 9.0 < ratio < 14.0


def test_dj_follows_the_unit():
    print("checking that twice the fine unit gives about twice the jitter")
    double = RingLaw(tau_p0=LAW.tau_p0, band_weights=LAW.band_weights, unit_weight=2 * LAW.unit_weight, beta=LAW.beta)
    single = matrix_jitter.sweep(LAW, SCALES, [(5, 6)])[0]
    doubled = matrix_jitter.sweep(double, SCALES, [(5, 6)])[0]
    print(f"dj {single['dj_ps']:.2f} ps, with twice the unit {doubled['dj_ps']:.2f} ps")
    assert doubled["unit_pct"] == pytest.approx(2 * single["unit_pct"], rel=0.1)
    assert 1.6 < doubled["dj_ps"] / single["dj_ps"] < 2.5


def test_unreachable_code_gives_no_point():
    print("checking that a ring too slow for 500 MHz gives no code and no jitter")
    assert matrix_jitter.lock_point(SLOW, 5, 6) is None
    row = matrix_jitter.sweep(SLOW, SCALES, [(5, 6)])[0]
    assert row["code"] is None and row["dj_ps"] is None


def test_missing_inputs_fail():
    with pytest.raises(MatrixJitterError):
        matrix_jitter.sweep(LAW, SCALES[:15], [(5, 6)])
    with pytest.raises(AttributeError):
        matrix_jitter.sweep(None, SCALES, [(5, 6)])


def test_cold_start_trace_keeps_every_cycle(tmp_path):
    print("running a traced cold start at tt, N = 10, for 300 cycles")
    laws, _ = coldstart.read_laws(coldstart.STANDIN_FILE)
    trace = tmp_path / "trace.json"
    result = coldstart.cold_start(laws["tt"], 10, cycles=300, build_dir=tmp_path / "build", trace=trace)
    runs = json.loads(trace.read_text())["runs"]
    assert len(runs) == 1 and runs[0]["ratio"] == 10
    cycles = runs[0]["cycles"]
    assert len(cycles) >= 300 + runs[0]["release_edge"]
    assert cycles[-1]["band"] == result.codes["band"] and cycles[-1]["fine_i"] == result.codes["fine_i"]

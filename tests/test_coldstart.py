# Cold start measurements

import json
import math

import pytest

from model import coldstart
from model.coldstart import ColdStart, ColdStartError
from model.ring import RingLaw

# tau_P = tau_p0 (1 + 1e-4 units) in every band, so the answers can be worked by hand
PLAIN = RingLaw(tau_p0=1e-10, band_weights=(0.1, 0.2, 0.4, 0.8), unit_weight=1e-4, beta=0.08)
CODES = {"band": 0, "x": 5, "y": 6, "fine_i": 1000, "fine_p": 64, "fine_k": 1}
STATUS = {"locked": 1, "lost": 0, "cal_fail": 0, "en_ring": 1}


def run(ratio=10, start_error=0.0, lock_us=20.0, headroom=12.0):
    return ColdStart(ratio=ratio, start_error=start_error, lock_us=lock_us, codes=dict(CODES), status=dict(STATUS),
                     headroom_pct=headroom, reserve_pct=5.0)


# Headroom and reserve

def test_headroom_known_answer():
    print("checking the headroom at fine_i 1000 on a law of 1e-4 a unit")
    # (1 + 1068e-4) / (1 + 68e-4) - 1, with fine_p 64 and the 4-unit fine_k cell on
    assert coldstart.headroom_pct(PLAIN, 0, 5, 6, 1000) == pytest.approx(9.9325, abs=1e-3)
    assert coldstart.headroom_pct(PLAIN, 0, 5, 6, 0) == pytest.approx(0.0, abs=1e-12)


def test_reserve_known_answer():
    print("checking the reserve at fine_i 1000 on a law of 1e-4 a unit")
    # (1 + 8259e-4) / (1 + 1068e-4) - 1
    assert coldstart.reserve_pct(PLAIN, 0, 5, 6, 1000) == pytest.approx(64.971, abs=1e-2)
    assert coldstart.reserve_pct(PLAIN, 0, 5, 6, 8191) == pytest.approx(0.0, abs=1e-12)


def test_headroom_follows_the_band():
    print("checking that a slower band leaves less headroom for the same fine_i")
    assert coldstart.headroom_pct(PLAIN, 15, 5, 6, 1000) < coldstart.headroom_pct(PLAIN, 0, 5, 6, 1000) / 2


def test_measurements_need_a_law():
    with pytest.raises(ColdStartError):
        coldstart.headroom_pct(None, 0, 5, 6, 1000)
    with pytest.raises(ColdStartError):
        coldstart.reserve_pct(None, 0, 5, 6, 1000)


def test_slowed_to_top_known_answer():
    print("checking the factor that puts the fastest code at a given top")
    # band 0, x = 5, y = 8, fine_i 0: 10 tau_p0 (1 + 68e-4) = 1.0068 ns, because the matrix term is 10 at y = 8
    assert coldstart.slowed_to_top(PLAIN, 600e6) == pytest.approx(1 / (600e6 * 1.0068e-9), rel=1e-9)
    assert coldstart.slowed_to_top(PLAIN, 1 / 1.0068e-9) == pytest.approx(1.0, rel=1e-9)
    assert coldstart.slowed_to_top(PLAIN, 300e6) == pytest.approx(2 * coldstart.slowed_to_top(PLAIN, 600e6), rel=1e-9)


def test_slowed_to_top_garbled_inputs_fail():
    for top in (0, -652e6, math.nan, math.inf, "652e6", None, True):
        with pytest.raises(ColdStartError):
            coldstart.slowed_to_top(PLAIN, top)
    with pytest.raises(ColdStartError):
        coldstart.slowed_to_top(None, 652e6)


# Lock time

def test_lock_time_known_answer():
    print("checking the lock time from the last rise of locked that holds to the end")
    assert coldstart.lock_cycle([0, 0, 1, 1, 1]) == 2
    assert coldstart.lock_cycle([0, 1, 0, 1, 1]) == 3
    # Released half a cycle before edge 1, locked at edge 11
    assert coldstart.lock_time_us([0] * 11 + [1] * 5, release_cycle=1) == pytest.approx(10.5 * 0.02)


def test_lock_time_unlocked_at_the_end_is_infinite():
    assert coldstart.lock_cycle([0, 1, 1, 0]) is None
    assert math.isinf(coldstart.lock_time_us([0, 1, 1, 0]))


def test_lock_time_garbled_records_fail():
    with pytest.raises(ColdStartError):
        coldstart.lock_cycle([])
    with pytest.raises(ColdStartError):
        coldstart.lock_cycle([0, 2, 1])
    with pytest.raises(ColdStartError):
        coldstart.lock_time_us([1, 1, 1], release_cycle=2)


# Summaries and the worst run

def test_summary_of_a_lock():
    result = coldstart.summarise(PLAIN, 10, 0.0, [0, 0, 1, 1], 1, CODES, STATUS)
    assert result.locked and result.failure is None
    assert result.lock_us == pytest.approx(1.5 * 0.02)
    assert result.headroom_pct == pytest.approx(9.9325, abs=1e-3)


def test_summary_of_failures():
    print("checking that an unlocked end and a calibration failure are never a pass")
    unlocked = coldstart.summarise(PLAIN, 10, 0.0, [0, 1, 0], 0, CODES, dict(STATUS, locked=0))
    assert not unlocked.locked and "not locked" in unlocked.failure and math.isinf(unlocked.lock_us)
    failed = coldstart.summarise(PLAIN, 10, 0.0, [0, 0, 0], 0, CODES, dict(STATUS, locked=0, cal_fail=1))
    assert not failed.locked and "calibration" in failed.failure
    stopped = coldstart.summarise(PLAIN, 10, 0.0, [0, 0, 0], 0, CODES, dict(STATUS, locked=0, en_ring=0))
    assert math.isnan(stopped.headroom_pct)


def test_summary_missing_fields_fail():
    codes = dict(CODES)
    del codes["fine_i"]
    with pytest.raises(ColdStartError):
        coldstart.summarise(PLAIN, 10, 0.0, [1], 0, codes, STATUS)
    status = dict(STATUS)
    del status["cal_fail"]
    with pytest.raises(ColdStartError):
        coldstart.summarise(PLAIN, 10, 0.0, [1], 0, CODES, status)


def test_worst_in_both_orders():
    print("checking the worst lock time and headroom in both orders")
    fast, slow = run(lock_us=9.0, headroom=14.0), run(lock_us=13.0, headroom=9.0)
    assert coldstart.worst([fast, slow]) == (13.0, 9.0)
    assert coldstart.worst([slow, fast]) == (13.0, 9.0)


def test_worst_counts_a_failed_run():
    failed = run()
    failed.failure = "not locked at the end of the run"
    stopped = run(headroom=math.nan)
    assert math.isinf(coldstart.worst([run(), failed])[0])
    assert coldstart.worst([stopped, run()])[1] == -math.inf
    with pytest.raises(ColdStartError):
        coldstart.worst([])


def test_record_round_trip():
    assert ColdStart.from_dict(run().to_dict()) == run()
    with pytest.raises(ColdStartError):
        ColdStart.from_dict({"ratio": 10})


# Laws

def test_laws_of_the_stand_in():
    laws, source = coldstart.read_laws(coldstart.STANDIN_FILE)
    assert set(laws) == {"tt", "ss_hot", "ff_cold"} and "stand-in" in source
    print("checking the stand-in against the schematic's f_high, f_low and fine unit at tt")
    from model.ring import Code
    law = laws["tt"]
    assert 1 / law.period(Code(band=0, y=8, fine_i=0, fine_p=0, fine_k=0)) == pytest.approx(903.7e6, rel=1e-4)
    assert 1 / law.period(Code(band=15, y=4, fine_i=8191, fine_p=127, fine_k=1)) == pytest.approx(230.9e6, rel=1e-4)
    assert law.unit(4, Code(band=4).units) == pytest.approx(3.29e-5, rel=1e-3)


def test_garbled_laws_fail(tmp_path):
    with pytest.raises(ColdStartError):
        coldstart.read_laws(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(ColdStartError):
        coldstart.read_laws(garbled)
    lawless = tmp_path / "lawless.json"
    lawless.write_text(json.dumps({"corners": {"tt": {"run": "x"}}}))
    with pytest.raises(ColdStartError):
        coldstart.read_laws(lawless)


# Runs through cocotb

def test_cold_start_inputs_fail():
    with pytest.raises(ColdStartError):
        coldstart.cold_start(None, 10)
    with pytest.raises(ColdStartError):
        coldstart.cold_start(PLAIN, 13)
    with pytest.raises(ColdStartError):
        coldstart.cold_start(PLAIN, 10, scale_table=[30] * 15)


def test_cold_start_moves_fine_i_with_the_start_error(tmp_path):
    print("running two cold starts at tt, N = 10, without and with a 1.5 % fast start")
    laws, _ = coldstart.read_laws(coldstart.STANDIN_FILE)
    law = laws["tt"]
    plain, fast = coldstart.cold_starts(law, [(10, 0.0), (10, 0.015)], scale_table=law.band_scale(),
                                        build_dir=tmp_path)
    for result in (plain, fast):
        print(f"N = 10, start error {result.start_error:+.3f}: {result.failure or 'locked'}, lock {result.lock_us:.2f} us, "
              f"codes {result.codes}")
        assert result.locked and 0 < result.lock_us < 40
    assert plain.codes["band"] == fast.codes["band"] and plain.codes["y"] == fast.codes["y"]

    # A ring 1.5 % fast needs about 1.5 % more period from fine_i
    share = law.unit(plain.codes["band"], plain.codes["fine_i"] + 67)
    moved = fast.codes["fine_i"] - plain.codes["fine_i"]
    assert moved == pytest.approx(0.015 / share, rel=0.2)


def test_unreachable_ratio_is_a_clear_failure(tmp_path):
    print("running a cold start at N = 12 on a ring that tops out near 450 MHz")
    slow = RingLaw(tau_p0=2.2e-10, band_weights=(0.06, 0.15, 0.4, 1.1), unit_weight=5.4e-5, beta=0.08)
    result = coldstart.cold_start(slow, 12, build_dir=tmp_path, cycles=600)
    print(f"N = 12: {result.failure}, status {result.status}")
    assert not result.locked and result.failure and math.isinf(result.lock_us)

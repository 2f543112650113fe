# Loop run check tests

import math

import numpy as np
import pytest

from model import loopcheck

HEADER = "# time_ps early gear fine_i fine_frac_256 fine_p fine_k locked lost\n"


def write(tmp_path, text):
    path = tmp_path / "cosim.log"
    path.write_text(text)
    return path


def test_log_reads_rows(tmp_path):
    rows = loopcheck.read_log(write(tmp_path, HEADER + "5095 0 3 3000 0 64 1 0 0\n25096 1 3 2999 224 64 0 1 0\n"))
    assert [row["fine_k"] for row in rows] == [1, 0]
    assert rows[1]["time_ps"] == 25096 and rows[1]["locked"] == 1


@pytest.mark.parametrize("text", ["", HEADER, HEADER + "5095 0 3 3000 0 64 1 0\n", HEADER + "5095 0 3 x 0 64 1 0 0\n"])
def test_log_garbled_fails(tmp_path, text):
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.read_log(write(tmp_path, text))


def test_log_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loopcheck.read_log(tmp_path / "absent.log")


COUNTS = "# time_ps count timed_out\n2665000 127 0\n5345000 128 0\n"


def test_counts_read_in_order(tmp_path):
    print("checking that the count log gives each count with its time and cycle")
    path = tmp_path / "counts.log"
    path.write_text(COUNTS)
    counts = loopcheck.read_counts(path)
    assert [entry["count"] for entry in counts] == [127, 128]
    rows = [{"time_ps": 5000 + 20000 * cycle} for cycle in range(300)]
    assert loopcheck.count_cycles(counts, rows) == [133, 267]
    assert loopcheck.count_cycles(counts[::-1], rows) == [267, 133]


@pytest.mark.parametrize("text", ["", "# time_ps count timed_out\n", "2665000 127\n", "2665000 -127 0\n", "2665000 12x 0\n"])
def test_counts_garbled_fail(tmp_path, text):
    print(f"checking that the count log {text!r} is refused")
    path = tmp_path / "counts.log"
    path.write_text(text)
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.read_counts(path)


def test_counts_missing_or_off_the_log_fail(tmp_path):
    print("checking that a missing count log and a count between logged cycles are refused")
    with pytest.raises(FileNotFoundError):
        loopcheck.read_counts(tmp_path / "absent.log")
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.count_cycles([{"time_ps": 2675000, "count": 128, "timed_out": 0}], [{"time_ps": 5000 + 20000 * cycle} for cycle in range(300)])


def test_count_known_ratio():
    clock = np.arange(0, 100) * 2e-9 + 0.1e-9
    divider = np.arange(0, 9) * 20e-9
    assert loopcheck.cycles_per_division(divider, clock) == [10] * 8


def test_count_catches_half_ratio():
    clock = np.arange(0, 100) * 4e-9 + 0.1e-9
    divider = np.arange(0, 9) * 20e-9
    assert loopcheck.cycles_per_division(divider, clock) == [5] * 8


def test_count_needs_edges():
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.cycles_per_division([1e-9], [1e-9, 2e-9])


def rows_from(early, fine_start=3000 * 256, step=32, gear=3, kick=4):
    """Log rows of a logic that follows each decision one cycle later, as the RTL does."""
    rows, fine, fine_k, fine_p = [], fine_start, 1, 64
    for decision in early:
        rows.append({"early": decision, "gear": gear, "fine_i": fine // 256, "fraction": fine % 256, "fine_k": fine_k,
                     "fine_p": fine_p})
        fine += step if decision else -step
        if gear == 3:
            fine_k = decision
        else:
            fine_p = 64 + kick if decision else 64 - kick
    return rows


def test_decisions_follow_time_error():
    result = loopcheck.decision_errors([0, 0, 1, 1], [5.0, 4.0, -6.0, -7.0], 1.0, 40.0)
    assert result.wrong == 0 and result.judged == 4
    assert (result.low, result.high) == (-7.0, 5.0)


def test_decisions_with_detector_offset():
    # Call late down to -6.4 ps, as a detector with a threshold near -8 ps does
    errors = [14.8, 11.2, 6.7, 0.9, -2.4, -6.4, -10.6, -12.0]
    decisions = [0, 0, 0, 0, 0, 0, 1, 1]
    result = loopcheck.decision_errors(decisions, errors, 1.0, 40.0)
    assert result.wrong == 0
    assert (result.low, result.high) == (-11.6, -5.4)


@pytest.mark.parametrize("errors", [[-5.0, -4.0, 6.0, 7.0], [6.0, 7.0, -5.0, -4.0]])
def test_decisions_swapped_sign_caught(errors):
    decisions = [int(value > 0) for value in errors]
    assert loopcheck.decision_errors(decisions, errors, 1.0, 40.0).wrong == 2


def test_decisions_outside_offset_limit_caught():
    # Call late at -50 ps, beyond any threshold the detector may have
    result = loopcheck.decision_errors([0, 0, 0], [20.0, -10.0, -50.0], 1.0, 40.0)
    assert result.wrong == 1


def test_decisions_bad_inputs():
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.decision_errors([0, 1], [1.0], 1.0, 40.0)
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.decision_errors([0, 2], [1.0, 2.0], 1.0, 40.0)
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.decision_errors([0, 1], [1.0, float("nan")], 1.0, 40.0)


@pytest.mark.parametrize("gear", [3, 2, 1])
def test_response_follows_decisions(gear):
    assert loopcheck.response_errors(rows_from([1, 1, 0, 1, 0, 0], gear=gear)) == 0


def test_response_swapped_sign_caught():
    rows = rows_from([1, 1, 0, 1, 0, 0], step=-32)
    assert loopcheck.response_errors(rows) > 0


def test_response_swapped_kick_caught():
    rows = rows_from([1, 1, 0, 1, 0, 0], gear=2, kick=-4)
    assert loopcheck.response_errors(rows) == 5


def test_response_needs_two_cycles():
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.response_errors(rows_from([1]))


def test_first_action_after_a_wait():
    # Hold the preset for three rows, as a logic that releases its reset through a synchroniser does
    rows = rows_from([0, 0, 0], gear=1)[:1] * 3 + rows_from([1, 1, 0], fine_start=3000 * 256 + 64, gear=1)
    assert loopcheck.first_action(rows) == 3


def test_first_action_never_or_too_soon_fails():
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.first_action(rows_from([0])[:1] * 4)
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.first_action(rows_from([1, 1, 1]))


# First response to a code change

# Gear 1 from a 78 ps step, as the tt transistor run gave it: the first code change shows at edge 5
FIRST_KICK = [79.3, 80.0, 80.5, 81.0, 81.4, 39.0, -10.7, -66.2, -126.6, -191.6, -186.8]


def test_first_response_known():
    print("checking that the first bend of a 42 ps kick is found at edge 5, either sign")
    assert loopcheck.first_response(FIRST_KICK, 40.0) == 5
    assert loopcheck.first_response([-value for value in FIRST_KICK], 40.0) == 5


def test_first_response_ignores_drift():
    print("checking that a ring drifting by a tenth of a kick a cycle is not a response")
    drift = [0.5 * k * k for k in range(8)] + [28.0 - 40.0, 0.0]
    assert loopcheck.first_response(drift, 40.0) == 8


def test_first_response_catches_a_late_or_halved_kick():
    print("checking that a kick one edge later moves the answer, and one of a quarter the size looked for fails")
    late = FIRST_KICK[:5] + [81.8] + [value + 0.4 for value in FIRST_KICK[5:-1]]
    assert loopcheck.first_response(late, 40.0) == 6
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.first_response(FIRST_KICK[:6], 4 * 80.0)


@pytest.mark.parametrize("error, change", [([1.0, 2.0], 40.0), ([1.0, math.nan, 2.0, 3.0], 40.0),
                                           (FIRST_KICK, 0.0), (FIRST_KICK, -40.0), ([[1.0, 2.0, 3.0]], 40.0)])
def test_first_response_garbled_fails(error, change):
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.first_response(error, change)


# Phase step response

# Gear 2 at 2.6 ps a kick from a 6-kick step, as a sampled loop with D = 2 gives it
STEP_ERROR = [15.6, 15.6, 15.6, 12.7, 9.4, 5.7, 1.8, -2.4, -6.8, -11.6, -11.2]


def detector(error, stuck=None, swapped=False):
    decisions = [int(value < 0) for value in error]
    if stuck is not None:
        return [stuck] * len(error)
    return [1 - decision for decision in decisions] if swapped else decisions


def test_step_response_passes():
    response = loopcheck.step_response(detector(STEP_ERROR), STEP_ERROR, 15.6)
    assert response.passed and response.crossing == 7
    assert response.settled_pp == pytest.approx(9.2)


def test_step_response_negative_step():
    error = [-value for value in STEP_ERROR]
    response = loopcheck.step_response(detector(error), error, -15.6)
    assert response.passed and response.crossing == 7


@pytest.mark.parametrize("stuck", [0, 1])
def test_step_response_stuck_detector_fails(stuck):
    assert not loopcheck.step_response(detector(STEP_ERROR, stuck=stuck), STEP_ERROR, 15.6).passed


def test_step_response_swapped_detector_fails():
    assert not loopcheck.step_response(detector(STEP_ERROR, swapped=True), STEP_ERROR, 15.6).passed


def test_step_response_runaway_fails():
    # A loop that answers with the wrong sign drives the time error away from zero
    error = [15.6, 15.6, 15.6, 18.5, 21.8, 25.5, 29.4, 33.6, 38.0, 42.8, 47.9]
    response = loopcheck.step_response(detector(error), error, 15.6)
    assert not response.passed and response.crossing is None and response.settled_pp is None


def test_step_response_bad_inputs():
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.step_response(detector(STEP_ERROR), STEP_ERROR, 0.0)
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.step_response([0, 2, 1], STEP_ERROR, 15.6)
    with pytest.raises(loopcheck.LoopCheckError):
        loopcheck.step_response(detector(STEP_ERROR), [15.6, float("nan"), 1.0], 15.6)

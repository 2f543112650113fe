"""Kick and carry bounds against the final-gear loop"""

import os
import re
import sys
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "rtl"))
import lock_thresholds  # noqa: E402

GEAR = 3
STEP = lock_thresholds.INT_RATIO[GEAR]
FRAC = lock_thresholds.FRAC
WINDOW = lock_thresholds.WINDOW
LOSS_RUN = 64
CARRY = 4096
CYCLES = 10000
SETTLE = 200
OFFSETS = (0.0, 0.2, 0.4, 0.6, 0.8)
WINDOW_SHARE = 0.03

# One unit held for a reference cycle at ss_hot (0.00423 % of 20 ns), and the deterministic-jitter limit
UNIT_CYCLE_PS = 0.846
JITTER_LIMIT_PS = 30.0


def limits():
    """Run and move limits of gear 3 for its one-unit kick, as the logic's package has them."""
    text = open(os.path.join(ROOT, "rtl", "vmc_lock_limits.sv")).read()
    values = {name: [int(word) for word in re.findall(r"'d(\d+)", body)]
              for name, body in re.findall(r"localparam[^;]*?(\w+)\s*=\s*([^;]*);", text)}
    run_limit = values["RUN_LIMIT"][0]
    move_limit = -(-values["MOVE_RATIO"][0] // 32) + values["MOVE_EXTRA"][0]
    return run_limit, move_limit


def bounds(row):
    with open(os.path.join(ROOT, "signoff", "pll.toml"), "rb") as handle:
        rows = {item["name"]: item for item in tomllib.load(handle)["spec"]}
    return rows[row]["min"], rows[row]["max"]


def run_loop(kick, carry, drift, offset, start):
    """Gear 3 bit for bit, D = 2, with a kick cell of 2 kick units and a carry of fine_i worth carry units.

    The target drifts by drift units a cycle from a code start units from the carry. Returns the longest run
    of equal decisions, the share of 32-decision windows that fail the lock limits and the peak-to-peak time
    error in unit-cycles.
    """
    run_limit, move_limit = limits()

    def capacitance(code, fine_k):
        return code + (carry - 1) * (code >= CARRY) + 2 * kick * fine_k

    accumulator = (CARRY + start) << FRAC
    target = capacitance(CARRY + start, 0) + kick + offset
    fine_k, early_q, decision = 1, False, False
    time_error = 0.0
    decisions, codes, errors = [], [], []
    for _ in range(CYCLES):
        target += drift
        time_error += capacitance(accumulator >> FRAC, fine_k) - target
        sampled = time_error < 0
        accumulator += STEP if early_q else -STEP
        fine_k = int(early_q)
        decisions.append(early_q)
        codes.append(accumulator >> FRAC)
        errors.append(time_error)
        early_q, decision = decision, sampled

    # longest run and time error after settling
    span = max(errors[SETTLE:]) - min(errors[SETTLE:])
    longest = length = 1
    for previous, current in zip(decisions[SETTLE:], decisions[SETTLE + 1:]):
        length = length + 1 if current == previous else 1
        longest = max(longest, length)

    # lock windows
    failed = total = 0
    for first in range(SETTLE, CYCLES - WINDOW, WINDOW):
        window = decisions[first:first + WINDOW]
        worst = length = 1
        for previous, current in zip(window, window[1:]):
            length = length + 1 if current == previous else 1
            worst = max(worst, length)
        moved = abs(codes[first + WINDOW - 2] - codes[first - 1])
        failed += worst > run_limit or moved >= move_limit
        total += 1
    return longest, failed / total, span


def worst_case(kick, carry):
    """Longest run, worst window share and widest time error over drifts through the carry, both ways, and
    resting on it."""
    cases = [(drift, -4) for drift in (5e-4, 1e-3, 2e-3)] + [(-drift, 4) for drift in (5e-4, 1e-3, 2e-3)]
    cases += [(0.0, -1), (0.0, 1), (2e-4, -200), (-2e-4, 200)]
    results = [run_loop(kick, carry, drift, offset, start) for drift, start in cases for offset in OFFSETS]
    return tuple(max(item[index] for item in results) for index in range(3))


def test_nominal_loop_holds_lock():
    print("checking the nominal final gear: one-unit kick, one-unit carry")
    longest, share, _ = worst_case(1.0, 1.0)
    assert longest <= limits()[0]
    assert share == 0.0


@pytest.mark.parametrize("row", ["kick_units", "kick_units_corners"])
def test_kick_bounds_hold(row):
    low, high = bounds(row)
    print(f"checking that {row} from {low} to {high} keeps lock")
    for kick in (low, high):
        longest, share, span = worst_case(kick, 1.0)
        assert longest <= LOSS_RUN
        assert share <= WINDOW_SHARE
        assert span * UNIT_CYCLE_PS <= JITTER_LIMIT_PS / 2


@pytest.mark.parametrize("row", ["carry_step_units", "carry_step_units_corners"])
def test_carry_bounds_hold(row):
    low, high = bounds(row)
    print(f"checking that {row} from {low} to {high} keeps lock")
    for carry in (low, high):
        longest, share, _ = worst_case(1.0, carry)
        assert longest <= LOSS_RUN
        assert share <= WINDOW_SHARE


def test_weak_kick_loses_windows():
    print("checking that a kick of 0.7 units fails lock windows")
    assert worst_case(0.7, 1.0)[1] > 10 * WINDOW_SHARE


def test_strong_kick_widens_the_limit_cycle():
    print("checking that a kick of 3 units passes half the jitter limit at ss_hot")
    assert worst_case(3.0, 1.0)[2] * UNIT_CYCLE_PS > JITTER_LIMIT_PS / 2


def test_reversed_kick_loses_lock():
    print("checking that a reversed kick runs away")
    assert worst_case(-1.0, 1.0)[0] > LOSS_RUN


def test_reversed_carry_loses_lock():
    print("checking that a carry reversed by 4.5 units trips the loss of lock")
    assert worst_case(1.0, -4.5)[0] > LOSS_RUN


def test_large_carry_loses_windows():
    print("checking that a carry of 1.75 units fails most windows where the code rests")
    assert worst_case(1.0, 1.75)[1] > 10 * WINDOW_SHARE

"""Kick and carry bounds against the final-gear loop"""

import functools
import math
import os
import tomllib

import pytest

from model import logic

ROOT = os.path.join(os.path.dirname(__file__), "..")
CARRY = 4096
CYCLES = 10000
SETTLE = 400
OFFSETS = (0.0, 0.2, 0.4, 0.6, 0.8)
WINDOW = logic.WINDOW
WINDOW_SHARE = 0.03
COUNT_GAP = 6

# One unit held for a reference cycle at ss_hot (0.00423 % of 20 ns), and the deterministic-jitter limit
UNIT_SHARE = 4.23e-5
UNIT_CYCLE_PS = 0.846
JITTER_LIMIT_PS = 30.0
BAND_SCALE = round(1 / (1024 * UNIT_SHARE))

# Target drifts in units a cycle, each from a code start units from the carry: through the carry both ways,
# resting on it, and far from it
CASES = ([(drift, -4) for drift in (5e-4, 1e-3, 2e-3)] + [(-drift, 4) for drift in (5e-4, 1e-3, 2e-3)]
         + [(0.0, -1), (0.0, 1), (2e-4, -200), (-2e-4, 200)])


def bounds(row):
    with open(os.path.join(ROOT, "signoff", "pll.toml"), "rb") as handle:
        rows = {item["name"]: item for item in tomllib.load(handle)["spec"]}
    return rows[row]["min"], rows[row]["max"]


class Plant:
    """Time error in unit-cycles of a ring whose kick cell and first carry of fine_i have their own sizes.

    kick is half the fine_k cell's step and carry the step of fine_i from 4095 to 4096, both in fine units.
    The ring's lock point moves by drift units a cycle. The counter counts divider edges over back-to-back
    windows of 128 reference cycles, with the unit's share of the period at ss_hot.
    """

    def __init__(self, kick, carry, drift, target):
        self.kick = kick
        self.carry = carry
        self.drift = drift
        self.target = target
        self.time_error = 0.0
        self.cycle = 0
        self.window_start = 0
        self.window_phase = 0.0
        self.pending = None

    def capacitance(self, codes):
        step = (self.carry - 1) * (codes.fine_i >= CARRY)
        return codes.fine_i + step + codes.fine_p + 2 * self.kick * codes.fine_k

    def phase(self):
        return self.cycle - self.time_error * UNIT_SHARE

    def step(self, codes):
        """Decision sampled at this edge, then one cycle on the codes set at it, and a count done before the next."""
        early = self.time_error < 0
        self.target += self.drift
        self.time_error += self.capacitance(codes) - self.target
        self.cycle += 1
        count = None
        if self.cycle == self.window_start + logic.TRACK_WINDOW:
            self.pending = (self.cycle + COUNT_GAP, math.floor(self.phase()) - math.floor(self.window_phase))
        if self.pending and self.pending[0] == self.cycle:
            count = self.pending[1]
            self.pending = None
            self.window_start = self.cycle
            self.window_phase = self.phase()
        return early, count


def run_loop(kick, carry, drift, offset, start, probe=False):
    """Gear 3 of the twin from a preset start units from the carry, against a drifting lock point.

    In a tracking run the twin starts locked, as after its first indication. In a probe run its lock flag is
    cleared after every lock, so that each window that indicates lock sets it again. Returns the twin, the
    peak-to-peak time error after SETTLE cycles in unit-cycles and the number of indicating windows then.
    """
    twin = logic.Tracking(fine_i=CARRY + start, gear=3, band_scale=BAND_SCALE)
    twin.count_valid = twin.count_ok = True
    twin.locked = not probe
    codes = twin.codes()
    plant = Plant(kick, carry, drift, 0.0)
    plant.target = plant.capacitance(logic.Codes(CARRY + start, 0, 0, logic.P_MID, 0, 3, False, False, False))
    plant.target += kick + offset
    errors, indications = [], 0
    for cycle in range(CYCLES):
        early, count = plant.step(codes)
        codes = twin.step(early, count)
        if cycle >= SETTLE:
            errors.append(plant.time_error)
        if probe:
            # Keep the pull-in limit out of the probe, which counts windows and not a pull-in
            twin.pull_in_cycles = 1
            if twin.locked:
                indications += cycle >= SETTLE
                twin.locked = False
    return twin, max(errors) - min(errors), indications


@functools.lru_cache
def worst_case(kick, carry):
    """Over every case and offset: whether lock was lost, the back-offs, the widest time error in unit-cycles
    and the largest share of windows that did not indicate lock."""
    lost, backoffs, span, missed = False, 0, 0.0, 0.0
    windows = (CYCLES - SETTLE) / WINDOW
    for drift, start in CASES:
        for offset in OFFSETS:
            twin, width, _ = run_loop(kick, carry, drift, offset, start)
            lost = lost or twin.lost or twin.cal_fail
            backoffs = max(backoffs, twin.backoffs)
            span = max(span, width)
            _, _, indications = run_loop(kick, carry, drift, offset, start, probe=True)
            missed = max(missed, 1 - indications / windows)
    print(f"  kick {kick} units, carry {carry} units: lost {lost}, back-offs {backoffs}, "
          f"time error {span * UNIT_CYCLE_PS:.1f} ps peak to peak at ss_hot, {missed * 100:.1f} % of windows without lock")
    return lost, backoffs, span, missed


def holds(kick, carry):
    lost, backoffs, span, missed = worst_case(kick, carry)
    return not lost and backoffs == 0 and span * UNIT_CYCLE_PS <= JITTER_LIMIT_PS and missed <= WINDOW_SHARE


def test_nominal_loop_holds_lock():
    print(f"checking the nominal final gear: {logic.FINE_K_UNITS}-unit kick, one-unit carry")
    assert holds(logic.FINE_K_UNITS, 1.0)


@pytest.mark.parametrize("row", ["kick_units", "kick_units_corners"])
def test_kick_bounds_hold(row):
    low, high = bounds(row)
    print(f"checking that {row} from {low} to {high} keeps lock")
    for kick in (low, high):
        assert holds(kick, 1.0)


@pytest.mark.parametrize("row", ["carry_step_units", "carry_step_units_corners"])
def test_carry_bounds_hold(row):
    low, high = bounds(row)
    print(f"checking that {row} from {low} to {high} keeps lock")
    for carry in (low, high):
        assert holds(logic.FINE_K_UNITS, carry)


def test_one_unit_kick_loses_windows():
    print("checking that a one-unit kick fails lock windows against the 1/4-unit integral step")
    assert worst_case(1.0, 1.0)[3] > 10 * WINDOW_SHARE


def test_strong_kick_passes_the_jitter_limit():
    print("checking that a kick of 5.5 units passes the jitter limit at ss_hot")
    assert worst_case(5.5, 1.0)[2] * UNIT_CYCLE_PS > JITTER_LIMIT_PS


def test_reversed_kick_backs_off():
    print("checking that a reversed kick backs off and indicates no lock")
    _, backoffs, _, missed = worst_case(-logic.FINE_K_UNITS, 1.0)
    assert backoffs > 0 and missed > 10 * WINDOW_SHARE


def test_reversed_carry_backs_off():
    print("checking that a carry reversed by 8 units backs off and passes the jitter limit")
    _, backoffs, span, _ = worst_case(logic.FINE_K_UNITS, -8.0)
    assert backoffs > 0 and span * UNIT_CYCLE_PS > JITTER_LIMIT_PS


def test_large_carry_loses_windows():
    print("checking that a carry of 5 units fails most windows where the code rests")
    assert worst_case(logic.FINE_K_UNITS, 5.0)[3] > 10 * WINDOW_SHARE


def test_plant_counts_an_added_unit():
    print("checking the plant's capacitance: a kick cell of twice the kick, a carry step and fine_p")
    plant = Plant(kick=3.1, carry=1.4, drift=0.0, target=0.0)
    below = logic.Codes(CARRY - 1, 0, 0, logic.P_MID, 0, 3, False, False, False)
    above = logic.Codes(CARRY, 0, 0, logic.P_MID, 1, 3, False, False, False)
    assert plant.capacitance(above) - plant.capacitance(below) == pytest.approx(1.4 + 6.2)

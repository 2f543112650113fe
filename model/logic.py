"""Tracking twin of vmc_ctrl."""

import dataclasses
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "rtl" / "vmc_lock_limits.sv"

FRAC = 8
P_MID = 64
P_KICK_MAX = 63
ACC_MAX = (8192 << FRAC) - 1
FINE_MAX = 8191
WINDOW = 32
RUN_MAX = 127
TRACK_WINDOW = 128
PULL_IN_LIMIT = 2048
END_LIMIT = 64

# Reset values of the gear table, gear 0 first
GEAR_KICK = (512, 64, 8, 1)
INT_RATIO = (16, 16, 16, 32)
BACKOFF_RUN = (127, 48, 13, 32)

# Final-gear kick, half the step of the 4-unit fine_k cell
FINE_K_UNITS = 2


class LogicError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class LockLimits:
    """Lock thresholds of the generated package, gear 0 first.

    The move limit of a gear is ceil(kick move_ratio / 32) + move_extra units for the gear's kick in units.
    """

    run_limit: tuple
    move_ratio: tuple
    move_extra: int

    def move_limit(self, gear, kick):
        return (kick * self.move_ratio[gear] + 31) // 32 + self.move_extra


def lock_limits(path=LIMITS):
    """The lock thresholds of the generated package."""
    text = Path(path).read_text()
    tables = {}
    for name, width in (("RUN_LIMIT", 7), ("MOVE_RATIO", 8)):
        match = re.search(rf"{name}\s*=\s*\{{([^}}]*)\}}", text)
        if not match:
            raise LogicError(f"{path}: no {name}")
        values = re.findall(rf"{width}'d(\d+)", match[1])
        if len(values) != 4:
            raise LogicError(f"{path}: {name} has {len(values)} entries, not 4")
        tables[name] = tuple(int(value) for value in reversed(values))
    match = re.search(r"MOVE_EXTRA\s*=\s*\d+'d(\d+)\s*;", text)
    if not match:
        raise LogicError(f"{path}: no MOVE_EXTRA")
    return LockLimits(tables["RUN_LIMIT"], tables["MOVE_RATIO"], int(match[1]))


def scaled_kick(gear, gear_kick, band_scale):
    """Kick of a gear in fine units: gear 3 FINE_K_UNITS, gears 1 and 2 on fine_p at most 63, gear 0 on fine_i."""
    if gear == 3:
        return FINE_K_UNITS
    rounded = max((gear_kick * band_scale + 16) >> 5, 1)
    return rounded if gear == 0 else min(rounded, P_KICK_MAX)


@dataclasses.dataclass(frozen=True)
class Codes:
    """fine_i, fine_p and fine_k as the ring sees them, behind the output flops. integral, fraction and gear
    are the filter's, a cycle ahead of them."""

    fine_i: int
    integral: int
    fraction: int
    fine_p: int
    fine_k: int
    gear: int
    locked: bool
    lost: bool
    cal_fail: bool

    @property
    def units(self):
        """Fine units switched in: fine_i, fine_p and the fine_k cell of twice the final kick."""
        return self.fine_i + self.fine_p + 2 * FINE_K_UNITS * self.fine_k


class Tracking:
    """Loop filter, lock indication, gear back-off and the lock flags, from a preset onward.

    The state after construction is the state right after the edge that loads the preset, with the preset
    also on the ring. band_scale is the band's entry of the scale table (fine units per 1/1024 of the
    period). fine_i is the code on the ring, which in gear 0 carries the kick on top of the integral path.
    """

    def __init__(self, fine_i=4096, gear=0, band_scale=32, gear_kick=GEAR_KICK, int_ratio=INT_RATIO,
                 backoff_run=BACKOFF_RUN, limits=None):
        if not 0 <= fine_i <= FINE_MAX or gear not in range(4):
            raise LogicError(f"preset fine_i {fine_i} or gear {gear} out of range")
        if not 1 <= band_scale <= 255:
            raise LogicError(f"band scale {band_scale} outside 1..255")
        if any(ratio > 32 for ratio in int_ratio):
            raise LogicError("integral ratio above 1/8")
        if any(not 0 <= kick <= 1023 for kick in gear_kick):
            raise LogicError("gear kick outside 0..1023")
        self.band_scale = band_scale
        self.gear_kick = tuple(gear_kick)
        self.int_ratio = tuple(int_ratio)
        self.backoff_run = tuple(backoff_run)
        self.limits = limits or lock_limits()

        # Loop filter
        self.gear = gear
        self.acc = fine_i << FRAC
        self.fine_i = fine_i
        self.fine_p = P_MID
        self.fine_k = 1
        self.fine_at_end = False
        self.early_q = False
        self.decision_valid = False

        # Output flops
        self.ring = (fine_i, P_MID, 1)

        # Lock detector
        self.window_count = 0
        self.run_length = 0
        self.streak = 0
        self.last_decision = False
        self.window_start = 0
        self.armed = True
        self.pending = False
        self.last_run = 0

        # Lock supervision
        self.locked = False
        self.lost = False
        self.cal_fail = False
        self.count_valid = False
        self.count_ok = False
        self.pull_in_cycles = 1
        self.end_cycles = 0
        self.backoffs = 0

    def kick(self, gear):
        return scaled_kick(gear, self.gear_kick[gear], self.band_scale)

    @staticmethod
    def mean2(gear):
        """Twice the mean of fine_p plus the fine_k cell, in units: the cell is held on outside gear 3."""
        return 2 * P_MID + (2 if gear == 3 else 4) * FINE_K_UNITS

    @property
    def tracking(self):
        return not (self.lost or self.cal_fail)

    def codes(self):
        fine_i, fine_p, fine_k = self.ring
        return Codes(fine_i, self.acc >> FRAC, self.acc & 0xFF, fine_p, fine_k, self.gear,
                     self.locked, self.lost, self.cal_fail)

    def step(self, early, count=None, hold=False):
        """One rising edge of the reference clock, returning the codes after it.

        early is the decision presented after the falling edge before this rising edge. This call registers
        it, the next call acts on it in the filter, and the call after that puts the new codes on the ring
        (loop delay D = 3). count is the count of a 128-cycle window whose done pulse precedes this edge, or
        None, and hold is the HOLD bit during the cycle before the edge.
        """
        ring = (self.fine_i, self.fine_p, self.fine_k)
        if self.tracking:
            self._filter(early, count, hold)
        self.ring = ring
        return self.codes()

    def _filter(self, early, count, hold):
        update = self.decision_valid and not hold
        gear = self.gear
        integral = self.acc >> FRAC
        kick = self.kick(gear)

        # Lock indication, run and streak
        same = self.run_length != 0 and self.early_q == self.last_decision
        run_next = 1 if not same else min(self.run_length + 1, RUN_MAX)
        streak_next = 1 if (not same or self.streak == 0) else min(self.streak + 1, RUN_MAX)
        run_over = run_next > self.limits.run_limit[gear]
        window_full = update and not self.pending and self.window_count == WINDOW - 1
        indication = (window_full and not run_over
                      and abs(integral - self.window_start) < self.limits.move_limit(gear, kick))
        final_indication = indication and gear == 3

        # Hold an advance until the middle of a run, judged by the run before it
        last_run = self.run_length if not same and self.run_length != 0 else self.last_run
        held = gear != 3 and (indication or (update and self.pending))
        advance = held and run_next == max((last_run + 1) >> 1, 1)
        backoff = (update and self.armed and not held and gear != 0
                   and streak_next > self.backoff_run[gear])

        # Lock flags, from the state before this edge and the count that is done
        count_ok = self.count_ok if count is None else TRACK_WINDOW - 1 <= count <= TRACK_WINDOW + 1
        if self.locked:
            if not hold and ((count is not None and not count_ok) or self.fine_at_end):
                self.locked = False
                self.lost = True
        elif not hold:
            if final_indication and self.count_valid and count_ok:
                self.locked = True
            elif ((self.fine_at_end and self.end_cycles == END_LIMIT - 1)
                  or self.pull_in_cycles == PULL_IN_LIMIT - 1):
                self.cal_fail = True
            self.end_cycles = self.end_cycles + 1 if self.fine_at_end else 0
            self.pull_in_cycles += 1
        if count is not None:
            self.count_valid = True
            self.count_ok = count_ok

        if update:
            step = kick * self.int_ratio[gear]
            gear_next = gear + 1 if advance else gear - 1 if backoff else gear
            shift = self.mean2(gear) - self.mean2(gear_next)
            acc = self.acc + (step if self.early_q else -step) + (shift << (FRAC - 1))
            acc = min(max(acc, 0), ACC_MAX)

            # Detector state
            self.run_length = run_next
            self.last_run = last_run
            self.last_decision = self.early_q
            self.pending = held and not advance and not run_over
            if backoff:
                self.streak = 0
                self.armed = True
                self.backoffs += 1
            else:
                self.armed = (self.armed or final_indication) and not advance
                self.streak = 0 if advance else streak_next
            if self.window_count == 0:
                self.window_start = integral
            if advance or backoff or run_over or window_full or held:
                self.window_count = 0
            else:
                self.window_count += 1

            # Codes, with the kick of the gear that took the decision
            self.gear = gear_next
            self.acc = acc
            self.fine_at_end = (acc >> FRAC) in (0, FINE_MAX)
            self.fine_i = acc >> FRAC
            self.fine_p, self.fine_k = P_MID, 1
            if gear == 0:
                self.fine_i = min(max(self.fine_i + (kick if self.early_q else -kick), 0), FINE_MAX)
            elif gear == 3:
                self.fine_k = int(self.early_q)
            else:
                self.fine_p = P_MID + kick if self.early_q else P_MID - kick

        # Register the decision
        self.early_q = bool(early)
        self.decision_valid = self.tracking

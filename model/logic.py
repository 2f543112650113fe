"""Tracking twin of vmc_ctrl."""

import dataclasses
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "rtl" / "vmc_lock_limits.sv"

FRAC = 8
P_MID = 64
ACC_MAX = (8192 << FRAC) - 1
FINE_MAX = 8191
WINDOW = 32
RUN_MAX = 127
TRACK_WINDOW = 128
PULL_IN_LIMIT = 2048

# Reset values of the gear table, gear 0 first
GEAR_KICK = (64, 16, 4, 1)
INT_RATIO = (32, 32, 32, 32)
BACKOFF_RUN = (127, 48, 12, 16)


class LogicError(ValueError):
    pass


def lock_limits(path=LIMITS):
    """RUN_LIMIT and MOVE_LIMIT of the generated package, gear 0 first."""
    text = Path(path).read_text()
    tables = {}
    for name, width in (("RUN_LIMIT", 7), ("MOVE_LIMIT", 13)):
        match = re.search(rf"{name}\s*=\s*\{{([^}}]*)\}}", text)
        if not match:
            raise LogicError(f"{path}: no {name}")
        values = re.findall(rf"{width}'d(\d+)", match[1])
        if len(values) != 4:
            raise LogicError(f"{path}: {name} has {len(values)} entries, not 4")
        tables[name] = tuple(int(value) for value in reversed(values))
    return tables["RUN_LIMIT"], tables["MOVE_LIMIT"]


@dataclasses.dataclass(frozen=True)
class Codes:
    fine_i: int
    fraction: int
    fine_p: int
    fine_k: int
    gear: int
    locked: bool
    lost: bool
    cal_fail: bool

    @property
    def units(self):
        """Fine units switched in: fine_i, fine_p and the 2-unit fine_k cell."""
        return self.fine_i + self.fine_p + 2 * self.fine_k


class Tracking:
    """Loop filter, lock indication, gear back-off and the lock flags, from a preset onward.

    The state after construction is the state right after the edge that loads the preset. band_scale is the
    band's entry of the scale table (fine units per 1/1024 of the period).
    """

    def __init__(self, fine_i=4096, gear=0, band_scale=32, gear_kick=GEAR_KICK, int_ratio=INT_RATIO,
                 backoff_run=BACKOFF_RUN, limits=None):
        if not 0 <= fine_i <= FINE_MAX or gear not in range(4):
            raise LogicError(f"preset fine_i {fine_i} or gear {gear} out of range")
        if not 1 <= band_scale <= 255:
            raise LogicError(f"band scale {band_scale} outside 1..255")
        if any(ratio > 32 for ratio in int_ratio):
            raise LogicError("integral ratio above 1/8")
        self.band_scale = band_scale
        self.gear_kick = tuple(gear_kick)
        self.int_ratio = tuple(int_ratio)
        self.backoff_run = tuple(backoff_run)
        self.run_limit, self.move_limit = limits or lock_limits()

        # Loop filter
        self.gear = gear
        self.acc = fine_i << FRAC
        self.fine_p = P_MID
        self.fine_k = 1
        self.fine_at_end = False
        self.early_q = False
        self.decision_valid = False

        # Lock detector
        self.window_count = 0
        self.run_length = 0
        self.streak = 0
        self.last_decision = False
        self.run_too_long = False
        self.window_start = 0
        self.armed = True

        # Lock supervision
        self.locked = False
        self.lost = False
        self.cal_fail = False
        self.count_valid = False
        self.count_ok = False
        self.pull_in_cycles = 1
        self.backoffs = 0

    # Proportional path
    def kick(self, gear):
        if gear == 3:
            return 1
        rounded = (self.gear_kick[gear] * self.band_scale + 16) >> 5
        return min(max(rounded, 1), 64)

    @staticmethod
    def p_early(kick):
        return min(P_MID + kick, 127)

    @staticmethod
    def p_late(kick):
        return 0 if kick > P_MID else P_MID - kick

    def mean2(self, gear):
        if gear == 3:
            return 130
        kick = self.kick(gear)
        return self.p_early(kick) + self.p_late(kick) + 4

    @property
    def tracking(self):
        return not (self.lost or self.cal_fail)

    def codes(self):
        return Codes(self.acc >> FRAC, self.acc & 0xFF, self.fine_p, self.fine_k, self.gear,
                     self.locked, self.lost, self.cal_fail)

    def step(self, early, count=None, hold=False):
        """One rising edge of the reference clock, returning the codes after it.

        early is the decision presented after the falling edge before this rising edge, so this call registers
        it and the next call acts on it (loop delay D = 2). count is the count of a 128-cycle window whose done
        pulse precedes this edge, or None, and hold is the HOLD bit during the cycle before the edge.
        """
        if not self.tracking:
            return self.codes()
        update = self.decision_valid and not hold
        gear = self.gear
        fine_i = self.acc >> FRAC

        # Lock indication, run and streak
        same = self.run_length != 0 and self.early_q == self.last_decision
        run_next = 1 if not same else min(self.run_length + 1, RUN_MAX)
        streak_next = 1 if (not same or self.streak == 0) else min(self.streak + 1, RUN_MAX)
        run_over = run_next > self.run_limit[gear]
        window_end = update and self.window_count == WINDOW - 1
        indication = (window_end and not self.run_too_long and not run_over
                      and abs(fine_i - self.window_start) < self.move_limit[gear])
        advance = indication and gear != 3
        final_indication = indication and gear == 3
        backoff = (update and self.armed and not indication and gear != 0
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
            elif self.fine_at_end or self.pull_in_cycles == PULL_IN_LIMIT - 1:
                self.cal_fail = True
            self.pull_in_cycles += 1
        if count is not None:
            self.count_valid = True
            self.count_ok = count_ok

        if update:
            kick = self.kick(gear)
            step = kick * self.int_ratio[gear]
            gear_next = gear + 1 if advance else gear - 1 if backoff else gear
            shift = self.mean2(gear) - self.mean2(gear_next)
            acc = self.acc + (step if self.early_q else -step) + (shift << (FRAC - 1))
            acc = min(max(acc, 0), ACC_MAX)

            # Detector state
            self.run_length = run_next
            self.last_decision = self.early_q
            if backoff:
                self.window_count = 0
                self.run_too_long = False
                self.streak = 0
                self.armed = True
                self.backoffs += 1
            else:
                self.armed = (self.armed or final_indication) and not advance
                if self.window_count == 0:
                    self.window_start = fine_i
                self.run_too_long = not window_end and (self.run_too_long or run_over)
                self.window_count = (self.window_count + 1) % WINDOW
                self.streak = 0 if advance else streak_next

            # Codes
            self.gear = gear_next
            self.acc = acc
            self.fine_at_end = (acc >> FRAC) in (0, FINE_MAX)
            if gear == 3:
                self.fine_p, self.fine_k = P_MID, int(self.early_q)
            else:
                self.fine_p = self.p_early(kick) if self.early_q else self.p_late(kick)
                self.fine_k = 1

        # Register the decision
        self.early_q = bool(early)
        self.decision_valid = True
        if not self.tracking:
            self.decision_valid = False
        return self.codes()

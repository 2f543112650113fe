# Stand-ins for the ring law and the logic

import dataclasses

from model.logic import FINE_K_UNITS
from model.ring import FINE_K_CELL

P_MID = 64
FRAC = 8
ACC_MAX = (8192 << FRAC) - 1


@dataclasses.dataclass(frozen=True)
class Code:
    band: int = 4
    x: int = 5
    y: int = 6
    fine_i: int = 4096
    fine_p: int = 64
    fine_k: int = 1

    @property
    def units(self):
        return self.fine_i + self.fine_p + FINE_K_CELL * self.fine_k


class StepLaw:
    """Every fine unit multiplies the period by exactly 1 + share."""

    def __init__(self, period=2e-9, share=3.29e-5, units=4096 + P_MID + FINE_K_UNITS):
        self.base_period = period
        self.share = share
        self.base_units = units

    def period(self, code, vdd=None):
        return self.base_period * (1 + self.share) ** (code.units - self.base_units)

    def unit(self, band, units):
        return self.share


class FinalGear:
    """Final gear as the loop filter runs it: the fine_k kick, integral 1/8 of it a decision.

    kick (units), integral (in 1/256 unit), sign and extra_delay can be changed to make a wrong filter. A kick
    other than the cell's half step is made up on fine_p.
    """

    def __init__(self, fine_i=4096, kick=FINE_K_UNITS, integral=FINE_K_UNITS * 32, sign=1, extra_delay=0):
        self.acc = fine_i << FRAC
        self.kick = kick
        self.integral = integral
        self.sign = sign
        self.pipeline = [None] * (1 + extra_delay)
        self.codes = {"fine_i": fine_i, "fine_p": P_MID, "fine_k": 1, "gear": 3}

    def step(self, early):
        if self.sign < 0:
            early = 1 - early

        # Register the decision, and act on the one registered before
        self.pipeline.append(early)
        registered = self.pipeline.pop(0)
        if registered is None:
            return dict(self.codes)

        self.acc += self.integral if registered else -self.integral
        self.acc = min(max(self.acc, 0), ACC_MAX)
        swing = self.kick - FINE_K_UNITS if registered else FINE_K_UNITS - self.kick
        self.codes = {"fine_i": self.acc >> FRAC, "fine_p": P_MID + swing, "fine_k": int(registered), "gear": 3}
        return dict(self.codes)


class Held:
    """Logic that holds one code set."""

    def __init__(self, codes):
        self.codes = codes

    def step(self, early):
        return self.codes

# Ring, divider and detector

import bisect
import dataclasses
import math
from collections.abc import Mapping

import numpy as np

from model.ring import FINE_K_CELL

FINE_LIMITS = {"fine_i": 8191, "fine_p": 127, "fine_k": 1}
DRAW_BLOCK = 4096


class PlantError(ValueError):
    """A setting or a code that the plant cannot take."""


def field(codes, name, default=None):
    """One field of a code set, given as an object with attributes or as a mapping."""
    if isinstance(codes, Mapping):
        return codes.get(name, default)
    return getattr(codes, name, default)


def fine_codes(codes):
    """(fine_i, fine_p, fine_k) of a code set, checked against their widths."""
    values = []
    for name, top in FINE_LIMITS.items():
        value = field(codes, name)
        if value is None:
            raise PlantError(f"codes {codes!r} have no {name}")
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise PlantError(f"{name} = {value!r} is not an integer in 0..{top}")
        values.append(int(value))
    return tuple(values)


def fine_units(codes):
    """Total fine units that a code set puts on the ring: fine_i + fine_p + FINE_K_CELL fine_k."""
    fine_i, fine_p, fine_k = fine_codes(codes)
    return fine_i + fine_p + FINE_K_CELL * fine_k


def with_fine(code, fine):
    """The ring code with its fine fields replaced."""
    fine_i, fine_p, fine_k = fine
    if dataclasses.is_dataclass(code):
        return dataclasses.replace(code, fine_i=fine_i, fine_p=fine_p, fine_k=fine_k)
    return type(code)(band=code.band, x=code.x, y=code.y, fine_i=fine_i, fine_p=fine_p, fine_k=fine_k)


def _positive(name, value):
    if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value) or value <= 0:
        raise PlantError(f"{name} = {value!r} must be a positive number")
    return float(value)


def _finite(name, value):
    if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise PlantError(f"{name} = {value!r} must be a finite number")
    return float(value)


class Ring:
    """The ring's rising edges, with its phase advancing at the frequency of the codes in force.

    The period is the law's period at the base code with the fine fields in force, times scale, and
    from step_time on the frequency is multiplied by 1 + frequency_step. A code change takes
    effect at its own time, also inside a period. Each period gets an independent Gaussian term of rms
    jitter (seconds), drawn in order from a generator seeded with seed, so a period that is computed
    again after a code change keeps its draw. Rising edge 0 is at start.
    """

    def __init__(self, law, code, scale=1.0, frequency_step=0.0, step_time=math.inf, jitter=0.0, seed=1,
                 start=0.0, vdd=None):
        for name in ("period", "unit"):
            if not callable(getattr(law, name, None)):
                raise PlantError(f"law {law!r} has no {name}()")
        self.law = law
        self.code = code
        self.scale = _positive("scale", scale)
        self.frequency_step = _finite("frequency_step", frequency_step)
        if self.frequency_step <= -1:
            raise PlantError(f"frequency step {frequency_step} stops the ring")
        self.step_time = float(step_time)
        self.jitter = _finite("jitter", jitter)
        if self.jitter < 0:
            raise PlantError(f"jitter = {jitter} must not be negative")
        self.vdd = vdd
        self.edges = [_finite("start", start)]
        self._schedule_times = [-math.inf]
        self._schedule_codes = [fine_codes(code)]
        self._periods = {}
        self._rng = np.random.default_rng(seed)
        self._draws = np.empty(0)

    def nominal_period(self, fine, time):
        """Period without jitter for fine codes (fine_i, fine_p, fine_k) at a time."""
        period = self._periods.get(fine)
        if period is None:
            code = with_fine(self.code, fine)
            period = self.law.period(code) if self.vdd is None else self.law.period(code, self.vdd)
            if not math.isfinite(period) or period <= 0:
                raise PlantError(f"law gives a period of {period!r} at {code!r}")
            period *= self.scale
            self._periods[fine] = period
        if time >= self.step_time:
            period /= 1.0 + self.frequency_step
        return period

    def codes_at(self, time):
        return self._schedule_codes[bisect.bisect_right(self._schedule_times, time) - 1]

    def set_codes(self, time, codes):
        """Put codes in force from time on; periods that start later are computed again."""
        fine = fine_codes(codes)
        time = _finite("time", time)
        if time < self._schedule_times[-1]:
            raise PlantError(f"codes set at {time:g} s, before the last change at {self._schedule_times[-1]:g} s")
        self._schedule_times.append(time)
        self._schedule_codes.append(fine)

        # Drop the periods that end after the change
        del self.edges[max(1, bisect.bisect_right(self.edges, time)):]

    def edge(self, m):
        """Time of rising edge m (m >= 0)."""
        if m < 0:
            raise PlantError(f"ring edge {m} is before the first edge")
        while len(self.edges) <= m:
            self._extend()
        return self.edges[m]

    def phase(self, time):
        """Ring cycles since edge 0 at a time, interpolated inside the period."""
        while self.edges[-1] <= time:
            self._extend()
        m = bisect.bisect_right(self.edges, time) - 1
        if m < 0:
            # Run the first period back before edge 0
            return (time - self.edges[0]) / self.nominal_period(self.codes_at(self.edges[0]), self.edges[0])
        return m + (time - self.edges[m]) / (self.edges[m + 1] - self.edges[m])

    def time_at(self, phase):
        """Time at which the ring reaches a phase in cycles (phase >= 0)."""
        m = math.floor(phase)
        start = self.edge(m)
        return start + (phase - m) * (self.edge(m + 1) - start)

    def _draw(self, m):
        while self._draws.size <= m:
            self._draws = np.concatenate((self._draws, self._rng.standard_normal(DRAW_BLOCK)))
        return self._draws[m]

    def _next_change(self, time):
        index = bisect.bisect_right(self._schedule_times, time)
        change = self._schedule_times[index] if index < len(self._schedule_times) else math.inf
        return min(change, self.step_time) if self.step_time > time else change

    def _extend(self):
        m = len(self.edges) - 1
        time = self.edges[m]

        # Walk the code changes inside the period
        remaining = 1.0
        while True:
            period = self.nominal_period(self.codes_at(time), time)
            change = self._next_change(time)
            if time + remaining * period <= change:
                end = time + remaining * period
                break
            remaining -= (change - time) / period
            time = change

        if self.jitter:
            end += self.jitter * self._draw(m)
        if end <= self.edges[m]:
            raise PlantError(f"ring period {m} came out at {end - self.edges[m]:g} s, the jitter is too large")
        self.edges.append(end)


class Divider:
    """Divide the ring by ratio: rising edge j on ring edge j ratio, high for duty of the divider period."""

    def __init__(self, ring, ratio, duty=0.5):
        if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 1:
            raise PlantError(f"ratio = {ratio!r} must be a positive integer")
        duty = _finite("duty", duty)
        if not 0 < duty < 1:
            raise PlantError(f"duty = {duty} must lie between 0 and 1")
        self.ring = ring
        self.ratio = int(ratio)
        self.duty = duty

    def rise(self, j):
        return self.ring.edge(j * self.ratio)

    def level(self, time):
        return int((self.ring.phase(time) / self.ratio) % 1.0 < self.duty)

    def next_rise(self, time):
        """First rising edge after time."""
        j = math.floor(self.ring.phase(time) / self.ratio) + 1
        while self.rise(j) <= time:
            j += 1
        return self.rise(j)

    def transitions(self, start, stop):
        """(time, level) of every edge of div in (start, stop], in order."""
        found = []
        j = max(0, math.floor(self.ring.phase(start) / self.ratio))
        while True:
            rise = self.rise(j)
            fall = self.ring.time_at((j + self.duty) * self.ratio)
            if rise > stop:
                return found
            found += [(time, level) for time, level in ((rise, 1), (fall, 0)) if start < time <= stop]
            j += 1


class Detector:
    """Sample the level of div at the reference rising edge, so early = 1 when div rose first.

    The sampling instant is moved by offset (seconds), which is the time error at which the decision is
    early half the time, plus a Gaussian term of rms noise drawn from a generator seeded with seed. A
    stuck detector returns its stuck value whatever div does.
    """

    def __init__(self, offset=0.0, noise=0.0, seed=2, stuck=None):
        self.offset = _finite("offset", offset)
        self.noise = _finite("noise", noise)
        if self.noise < 0:
            raise PlantError(f"noise = {noise} must not be negative")
        if stuck not in (None, 0, 1) or isinstance(stuck, float):
            raise PlantError(f"stuck = {stuck!r} must be None, 0 or 1")
        self.stuck = stuck
        self._rng = np.random.default_rng(seed)
        self.last_noise = 0.0

    def decide(self, divider, ref_time):
        self.last_noise = self.noise * self._rng.standard_normal() if self.noise else 0.0
        if self.stuck is not None:
            return int(self.stuck)
        return divider.level(ref_time + self.offset + self.last_noise)


class Plant:
    """Ring, divider and detector against a reference of fixed period.

    Reference edge k is at k ref_period, moved earlier by phase_step from phase_step_cycle on, so a
    positive step adds to the time error. The time error of edge k is divider edge k minus reference
    edge k, and is not wrapped, so a slip shows as a whole reference period.
    """

    def __init__(self, ring, ratio=10, ref_period=20e-9, duty=0.5, detector=None, phase_step=0.0,
                 phase_step_cycle=0):
        self.ring = ring
        self.divider = Divider(ring, ratio, duty)
        self.ref_period = _positive("ref_period", ref_period)
        self.detector = detector if detector is not None else Detector()
        self.phase_step = _finite("phase_step", phase_step)
        self.phase_step_cycle = int(phase_step_cycle)

    # Per-cycle interface

    def reference_edge(self, k):
        time = k * self.ref_period
        if self.phase_step and k >= self.phase_step_cycle:
            time -= self.phase_step
        return time

    def sample(self, k):
        """Detector decision at reference edge k."""
        return self.detector.decide(self.divider, self.reference_edge(k))

    def apply(self, k, codes, delay=0.0):
        """Codes in force from reference edge k plus delay."""
        self.ring.set_codes(self.reference_edge(k) + delay, codes)

    def time_error(self, k):
        return self.divider.rise(k) - self.reference_edge(k)

    # Event interface

    def set_codes(self, time, codes):
        self.ring.set_codes(time, codes)

    def next_div_edge(self, time):
        """Next rising edge of div after time, with the codes in force."""
        return self.divider.next_rise(time)

    def div_transitions(self, start, stop):
        return self.divider.transitions(start, stop)

    def decision(self, ref_time):
        """Detector decision at a reference rising edge."""
        return self.detector.decide(self.divider, ref_time)

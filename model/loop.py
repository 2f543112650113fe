# Sampled loop

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from model.logic import FINE_K_UNITS, INT_RATIO
from model.plant import Detector, Plant, PlantError, Ring, field, fine_codes, fine_units, with_fine

FINAL_GEAR = 3
UNKNOWN = -1
P_MID = 64
REF_PERIOD = 20e-9
RATIO = 10
# Final gear's kick and integral step in units, as the logic's reset table sets them
KICK = float(FINE_K_UNITS)
INTEGRAL = FINE_K_UNITS * INT_RATIO[FINAL_GEAR] / 256
DELAY = 3
BANDWIDTH_POINTS = 4000
TRACK_WINDOW = 128
COUNT_GAP = 6

# The step leaves another frequency residue, and the noiseless limit cycle of the final gear reaches up
# to about three kicks further for some residues than for none. Counted in final-gear kicks.
SETTLED_MARGIN = 4


class LoopError(ValueError):
    """A loop setting or a record that cannot be evaluated."""


@dataclasses.dataclass
class LoopRun:
    """One sampled run, one entry per reference edge.

    time_error is divider edge minus reference edge in seconds, unwrapped, and detector_input is what the
    detector compared with zero (time error less offset and noise). early is the decision taken at the
    edge, and units, gear and locked come from the codes that the logic put in force at the edge. gear
    and locked are UNKNOWN where the codes do not carry them.
    """

    time_error: np.ndarray
    detector_input: np.ndarray
    early: np.ndarray
    units: np.ndarray
    gear: np.ndarray
    locked: np.ndarray
    ref_period: float
    kick: float

    def slips(self, reference=0.0):
        """Largest number of whole reference periods that the time error ran away from reference."""
        return int(math.floor(np.max(np.abs(self.time_error - reference)) / self.ref_period + 0.5))


def unit_share(law, code):
    """The unit's share of the period at the final gear's lock point of code (fine_p 64, fine_k half on)."""
    units = code.fine_i + P_MID + FINE_K_UNITS
    unit = law.unit(code.band, units)
    if not math.isfinite(unit) or unit <= 0:
        raise LoopError(f"law gives a unit of {unit!r} in band {code.band} at {units} units")
    return float(unit)


def anchor_scale(law, code, ratio=RATIO, ref_period=REF_PERIOD, frequency_error_units=0.0):
    """Period scale that puts the final gear's lock point of code frequency_error_units fast of the reference.

    The lock point is the mean of the periods with fine_k off and on at fine_p 64. A positive
    frequency_error_units means that the ring runs fast by that many units, as the loop bench prints it.
    """
    periods = [law.period(with_fine(code, (code.fine_i, P_MID, kick))) for kick in (0, 1)]
    if not all(math.isfinite(period) and period > 0 for period in periods):
        raise LoopError(f"law gives periods {periods} at {code!r}")
    target = ref_period / ratio / (1 + frequency_error_units * unit_share(law, code))
    return target / (sum(periods) / 2)


def build_plant(law, code, ratio=RATIO, ref_period=REF_PERIOD, initial_error=0.0, frequency_error_units=0.0,
                frequency_step=0.0, frequency_step_cycle=0, phase_step=0.0, phase_step_cycle=0, offset=0.0,
                noise=0.0, jitter=0.0, stuck=None, duty=0.5, seed=1):
    """Plant around code, anchored to the reference, with its disturbances.

    initial_error is the time error at reference edge 0 in seconds, frequency_step multiplies the ring's
    frequency by 1 + frequency_step from reference edge frequency_step_cycle on, and phase_step adds to
    the time error from phase_step_cycle on. offset and noise (seconds) belong to the detector, and jitter
    is the rms of each ring period. The ring and the detector draw from seed and seed + 1.
    """
    scale = anchor_scale(law, code, ratio, ref_period, frequency_error_units)
    ring = Ring(law, code, scale=scale, frequency_step=frequency_step,
                step_time=frequency_step_cycle * ref_period if frequency_step else math.inf,
                jitter=jitter, seed=seed, start=initial_error)
    detector = Detector(offset=offset, noise=noise, seed=seed + 1, stuck=stuck)
    return Plant(ring, ratio=ratio, ref_period=ref_period, duty=duty, detector=detector,
                 phase_step=phase_step, phase_step_cycle=phase_step_cycle)


class FrequencyCounter:
    """The logic's frequency counter in tracking, in back-to-back windows from reference edge 0.

    A window counts the divider's rising edges after its first reference edge up to its last, window
    cycles later. Its count reaches the logic gap cycles after the window closes, and the next window
    opens then.
    """

    def __init__(self, window=TRACK_WINDOW, gap=COUNT_GAP):
        if not isinstance(window, int) or not isinstance(gap, int) or window < 1 or gap < 0:
            raise LoopError(f"counter window {window!r} and gap {gap!r} must be whole cycles, the window positive")
        self.window = window
        self.gap = gap
        self.start = 0
        self.pending = None
        self.counts = []

    def tick(self, plant, k):
        """The count handed to the logic at reference edge k, or None."""
        if k == self.start + self.window:
            divisions = [math.floor(math.floor(plant.ring.phase(plant.reference_edge(edge))) / plant.divider.ratio)
                         for edge in (self.start, k)]
            self.pending = (k + self.gap, divisions[1] - divisions[0])
        if self.pending is None or k != self.pending[0]:
            return None
        count = self.pending[1]
        self.counts.append(count)
        self.pending = None
        self.start = k
        return count


def run(plant, logic, cycles, kick=math.nan, code_delay=0.0, counter=None):
    """Close the loop for cycles reference edges.

    At edge k the detector samples div, and the logic is clocked with the decision of edge k - 1, which
    the retime flop presented after the falling edge between them. The logic registers it, acts on it at
    the next edge and puts the codes on the ring through its output flops one edge later, so a decision
    moves the codes at the third rising edge after the one that sampled it (D = 3).
    kick is the time error that one unit moves in a cycle, kept with the record. The codes leave the
    logic code_delay after the edge. With a counter, the logic is clocked as step(early, count).
    """
    if not callable(getattr(logic, "step", None)):
        raise LoopError(f"logic {logic!r} has no step(early)")
    if cycles < 1:
        raise LoopError(f"{cycles} cycles")

    noise = np.zeros(cycles)
    early, units, gear, locked = [], [], [], []
    retimed = plant.sample(-1)
    for k in range(cycles):
        # Clock the logic
        codes = logic.step(retimed) if counter is None else logic.step(retimed, counter.tick(plant, k))
        try:
            plant.apply(k, codes, code_delay)
        except PlantError as error:
            raise LoopError(f"cycle {k}: {error}") from error

        # Sample after the codes are in force, so that a div edge between the reference edge and a late
        # sampling instant is timed with the new codes, as the recorded time error is
        decision = plant.sample(k)
        noise[k] = plant.detector.last_noise
        retimed = decision

        # Record the cycle
        early.append(decision)
        units.append(fine_units(codes))
        gear.append(_flag(codes, "gear"))
        locked.append(_flag(codes, "locked"))

    time_error = np.array([plant.time_error(k) for k in range(cycles)])
    return LoopRun(
        time_error=time_error,
        detector_input=time_error - plant.detector.offset - noise,
        early=np.array(early, dtype=int),
        units=np.array(units, dtype=int),
        gear=np.array(gear, dtype=int),
        locked=np.array(locked, dtype=int),
        ref_period=plant.ref_period,
        kick=kick,
    )


def sampled_loop(law, code, logic, cycles, code_delay=0.0, counter=None, **disturbances):
    """Build the plant around code (see build_plant for the disturbances) and run the loop."""
    plant = build_plant(law, code, **disturbances)
    return run(plant, logic, cycles, plant.ref_period * unit_share(law, code), code_delay, counter)


def _flag(codes, name):
    value = field(codes, name)
    return UNKNOWN if value is None else int(value)


# Limit cycle

def limit_cycle(run_record, window):
    """Span of the time error (seconds) and mean period of the decisions (cycles) over the last window cycles."""
    if window < 4 or run_record.time_error.size < window:
        raise LoopError(f"window of {window} cycles, record of {run_record.time_error.size}")
    tail = run_record.time_error[-window:]
    changes = np.flatnonzero(np.diff(run_record.early[-window:]))
    if changes.size < 3:
        raise LoopError(f"{changes.size} sign changes in the last {window} decisions, no limit cycle")
    period = 2 * (changes[-1] - changes[0]) / (changes.size - 1)
    return float(tail.max() - tail.min()), float(period)


# Linearised loop

@dataclasses.dataclass(frozen=True)
class LinearLoop:
    """Final gear linearised about its limit cycle.

    A decision is taken as -K x, with K = sqrt(2/pi) / sigma the gain of a sign function on a Gaussian
    input of rms sigma. It moves the codes by kick units at once and by integral units for good, D
    cycles later, and a unit held for one cycle moves the time error by ref_period unit seconds.
    """

    unit: float
    sigma: float
    ref_period: float = REF_PERIOD
    ratio: int = RATIO
    kick: float = KICK
    integral: float = INTEGRAL
    delay: int = DELAY

    def __post_init__(self):
        for name in ("unit", "sigma", "ref_period", "kick"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
                raise LoopError(f"{name} = {value!r} must be a positive number")
        if not math.isfinite(self.integral) or self.integral < 0:
            raise LoopError(f"integral = {self.integral!r} must not be negative")
        if not isinstance(self.delay, int) or self.delay < 0:
            raise LoopError(f"delay = {self.delay!r} must be a whole number of cycles")
        if not isinstance(self.ratio, int) or self.ratio < 1:
            raise LoopError(f"ratio = {self.ratio!r} must be a positive integer")

    @property
    def gain(self):
        """Loop gain a cycle: the time error that one unit moves in a cycle, times K."""
        return self.ref_period * self.unit * math.sqrt(2 / math.pi) / self.sigma

    def output(self, reference):
        """Divider displacement (seconds) at each reference edge for reference displacements, in the time domain.

        A positive displacement is a later edge, and the detector's input is divider minus reference.
        """
        reference = np.asarray(reference, dtype=float)
        output = np.zeros(reference.size)
        errors = np.zeros(reference.size)
        sums = np.zeros(reference.size)
        for k in range(reference.size):
            errors[k] = output[k] - reference[k]
            sums[k] = errors[k] + (sums[k - 1] if k else 0.0)
            if k + 1 < reference.size:
                j = k - self.delay
                correction = self.kick * errors[j] + self.integral * sums[j] if j >= 0 else 0.0
                output[k + 1] = output[k] - self.gain * correction
        return output

    def phase_step_response(self, step, cycles):
        """Time error at each reference edge after a phase step that adds step to it from edge 0."""
        reference = np.full(cycles, -float(step))
        return self.output(reference) - reference

    def _z(self, frequency):
        return np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * self.ref_period)

    def open_loop(self, frequency):
        z = self._z(frequency)
        correction = self.kick + self.integral * z / (z - 1)
        return self.gain * correction * z ** (-self.delay) / (z - 1)

    def closed_loop(self, frequency):
        """Divider displacement over reference displacement (seconds per second), a low pass of 1 at DC.

        The detector's own time noise reaches the divider in the same way.
        """
        loop = self.open_loop(frequency)
        return loop / (1 + loop)

    def reference_to_output(self, frequency):
        """Output phase over reference phase (radians per radian), ratio times the closed loop."""
        return self.ratio * self.closed_loop(frequency)

    def ring_to_output(self, frequency):
        """Output phase over the ring's own phase, the high pass 1 - H."""
        return 1 / (1 + self.open_loop(frequency))

    def poles(self):
        # (z - 1)^2 z^D + g (kick (z - 1) + integral z) = 0
        characteristic = np.polymul([1, -2, 1], [1] + [0] * self.delay)
        correction = np.array([self.kick + self.integral, -self.kick]) * self.gain
        return np.roots(np.polyadd(characteristic, correction))

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))

    def bandwidth(self):
        """-3 dB frequency of the closed loop in Hz, the first fall below 1/sqrt(2) under half the reference."""
        if not self.stable():
            raise LoopError(f"linear loop unstable, gain {self.gain:.3f} a kick, poles {np.abs(self.poles()).max():.3f}")
        nyquist = 0.5 / self.ref_period
        frequencies = np.geomspace(nyquist * 1e-6, nyquist, BANDWIDTH_POINTS)
        below = np.flatnonzero(np.abs(self.closed_loop(frequencies)) < 1 / math.sqrt(2))
        if below.size == 0 or below[0] == 0:
            raise LoopError("closed loop has no -3 dB point below half the reference frequency")
        low, high = frequencies[below[0] - 1], frequencies[below[0]]
        return brentq(lambda f: abs(self.closed_loop(f)) - 1 / math.sqrt(2), low, high, xtol=1e-6 * low)


def detector_sigma(run_record, window):
    """rms of the detector's input about its mean over the last window cycles, in seconds."""
    if window < 16 or run_record.detector_input.size < window:
        raise LoopError(f"window of {window} cycles, record of {run_record.detector_input.size}")
    tail = run_record.detector_input[-window:]
    if np.max(np.abs(tail)) >= run_record.ref_period / 2:
        raise LoopError("the loop slipped inside the measured window, so it has no limit cycle")
    return float(np.std(tail))


def linearise(law, code, logic, jitter, ratio=RATIO, ref_period=REF_PERIOD, cycles=6000, window=5000, seed=1,
              kick=KICK, integral=INTEGRAL, delay=DELAY):
    """Linear loop of the final gear, with sigma from a sampled run with random jitter at the detector.

    jitter is the rms (seconds) of white time noise at the detector. logic must start in the final gear,
    and sigma is taken over the last window cycles of the run.
    """
    record = sampled_loop(law, code, logic, cycles, ratio=ratio, ref_period=ref_period, noise=jitter, seed=seed)
    gears = record.gear[-window:]
    if np.any((gears != FINAL_GEAR) & (gears != UNKNOWN)):
        raise LoopError("the logic left the final gear during the bandwidth run")
    sigma = detector_sigma(record, window)
    return LinearLoop(unit=unit_share(law, code), sigma=sigma, ref_period=ref_period, ratio=ratio, kick=kick,
                      integral=integral, delay=delay)


def bandwidth_mhz(law, code, logic, jitter, **settings):
    """Linearised bandwidth of the final gear in MHz (see linearise for the settings)."""
    return linearise(law, code, logic, jitter, **settings).bandwidth() / 1e6


# Frequency step

@dataclasses.dataclass
class StepResult:
    """Response to a step of the ring's frequency.

    peak_error is the largest |time error - settled mean| after the step, in seconds. The settled band
    is the span of the time error over the window before the step, widened by SETTLED_MARGIN final-gear
    kicks each side. recovery_cycles counts from the step to the first cycle from which the logic stays in
    the final gear and the time error stays in the settled band to the end of the run, and is None
    when that holds for fewer than hold cycles. slipped is set when the time error moved by half a
    reference period or more, and slips counts the whole reference periods it moved at most.
    """

    step: float
    units: float
    peak_error: float
    recovery_cycles: int | None
    slipped: bool
    slips: int
    band: tuple
    run: LoopRun


def step_response(record, step_cycle, window, hold):
    """Peak, recovery and slips of a record after a step at step_cycle, against the window before it."""
    if not window <= step_cycle < record.time_error.size:
        raise LoopError(f"step at cycle {step_cycle} needs {window} settled cycles before it inside the record")
    if np.any(record.gear == UNKNOWN):
        raise LoopError("the codes carry no gear, so the return to the final gear is undecided")
    before = record.time_error[step_cycle - window:step_cycle]
    mean = float(np.mean(before))
    margin = SETTLED_MARGIN * KICK * record.kick
    band = (float(before.min() - margin), float(before.max() + margin))

    after = record.time_error[step_cycle:]
    peak = float(np.max(np.abs(after - mean)))

    # Find the last cycle outside the settled state
    inside = (after >= band[0]) & (after <= band[1]) & (record.gear[step_cycle:] == FINAL_GEAR)
    outside = np.flatnonzero(~inside)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    recovery = first if after.size - first >= hold else None
    return mean, band, peak, recovery


def frequency_step_run(law, code, logic, step, settle=600, cycles=12000, window=200, hold=1000, **disturbances):
    """Step the ring's frequency by step (a share, +0.001 for 0.1 % faster) at cycle settle, in lock."""
    if not math.isfinite(step) or step == 0:
        raise LoopError(f"frequency step {step!r} must be a non-zero number")
    record = sampled_loop(law, code, logic, cycles, frequency_step=step, frequency_step_cycle=settle,
                          **disturbances)
    mean, band, peak, recovery = step_response(record, settle, window, hold)
    return StepResult(
        step=step,
        units=step / unit_share(law, code),
        peak_error=peak,
        recovery_cycles=recovery,
        slipped=peak >= record.ref_period / 2,
        slips=record.slips(mean),
        band=band,
        run=record,
    )


# Phase step

def predict_phase_step(law, code, gear, ratio, initial_error, frequency_error_units, cycles, make_logic,
                       ref_period=REF_PERIOD, offset=0.0):
    """Predicted time error (seconds) at each of cycles reference edges after a phase step.

    The loop starts with initial_error at edge 0 and the ring frequency_error_units fast (see
    anchor_scale), and make_logic(code, gear) gives the logic preset at code in gear. The run has no
    noise, and offset is the detector's static offset.
    """
    for name, value in (("initial_error", initial_error), ("frequency_error_units", frequency_error_units),
                        ("offset", offset)):
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise LoopError(f"{name} = {value!r} must be a finite number")
    if gear not in range(4):
        raise LoopError(f"gear = {gear!r} is not 0..3")
    fine_codes(code)
    logic = make_logic(code, gear)
    record = sampled_loop(law, code, logic, cycles, ratio=ratio, ref_period=ref_period, initial_error=initial_error,
                          frequency_error_units=frequency_error_units, offset=offset)
    return record.time_error


def phase_step_error_pct(measured, predicted, step):
    """Largest |predicted - measured| over the cycles, as a percentage of |step|.

    Both sequences hold the time error at the same reference edges, in the same unit as step.
    """
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape or measured.size < 2:
        raise LoopError(f"measured {measured.shape} and predicted {predicted.shape} must be 1-D of one length, at least 2")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise LoopError("time error sequence holds a value that is not finite")
    if not isinstance(step, (int, float, np.floating)) or not math.isfinite(step) or step == 0:
        raise LoopError(f"step = {step!r} must be a non-zero number")
    return float(100 * np.max(np.abs(predicted - measured)) / abs(step))

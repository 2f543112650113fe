# Loop bench model comparison tests

import dataclasses
import math

import numpy as np
import pytest

from benches import loop as loop_bench
from benches import plldeck
from loop_standins import StepLaw
from model import logic, ring
from model import loop as loop_model

CODE = plldeck.Code(band=4, x=5, y=5, fine_i=4668)
SHARE = 3.3e-5
KICK_PS = logic.GEAR_KICK[loop_bench.TRANSISTOR_GEAR] / 32768 * loop_bench.REFERENCE_PERIOD * 1e12
STEP_PS = loop_bench.PHASE_STEP_KICKS * KICK_PS
THRESHOLD_PS = -25.0


def twin(gear_kick=logic.GEAR_KICK, extra_delay=0):
    scale = plldeck.band_scale(CODE.band)

    def make(preset, gear):
        tracking = logic.Tracking(fine_i=preset.fine_i, gear=gear, band_scale=scale, gear_kick=gear_kick)
        return Delayed(tracking, extra_delay) if extra_delay else tracking
    return make


class Delayed:
    """A twin that acts a whole cycle later."""

    def __init__(self, tracking, cycles):
        self.tracking = tracking
        self.queue = [tracking.codes()] * cycles

    def step(self, early, count=None):
        self.queue.append(self.tracking.step(early))
        return self.queue.pop(0)


def run(make_logic, start_units=0.5, cycles=9, share=SHARE):
    """A stand-in transistor run: the step, then the loop as make_logic closes it on a unit of share."""
    held = CODE.fine_units - (CODE.fine_i + logic.P_MID + logic.FINE_K_UNITS)
    code = ring.Code(band=CODE.band, x=CODE.x, y=CODE.y, fine_i=CODE.fine_i)
    error = loop_model.predict_phase_step(StepLaw(share=share), code, loop_bench.TRANSISTOR_GEAR, loop_bench.RATIO,
                                          STEP_PS * 1e-12, held - start_units, cycles, make_logic,
                                          offset=THRESHOLD_PS * 1e-12)
    return np.asarray(error) * 1e12


def compare(measured, start_units=0.5):
    return loop_bench.phase_step_error(StepLaw(share=SHARE), CODE, measured, STEP_PS * 1e-12, start_units, THRESHOLD_PS,
                                       make_logic=twin())[0]


def test_own_run_agrees():
    print("checking that the model reproduces a run made by its own twin")
    assert compare(run(twin())) == pytest.approx(0, abs=1e-6)


def test_start_error_taken_from_the_held_code():
    print("checking that the held fine_k cell is a kick above the final gear's mean, not at it")
    assert compare(run(twin()), start_units=0.5 + logic.FINE_K_UNITS) > 5


@pytest.mark.parametrize("name, changes", [
    ("double kick", {"share": 2 * SHARE}),
    ("half kick", {"share": SHARE / 2}),
    ("one cycle more delay", {"make_logic": twin(extra_delay=1)}),
])
def test_wrong_loops_fail(name, changes):
    error = compare(run(**({"make_logic": twin()} | changes)))
    print(f"checking that a run with a {name} misses the model by over 20 %: {error:.0f} %")
    assert error > 20


def test_garbled_run_fails():
    print("checking that a run with a missing cycle or a number that is not finite raises")
    with pytest.raises(loop_model.LoopError):
        compare([STEP_PS])
    with pytest.raises(loop_model.LoopError):
        compare([STEP_PS, math.nan, 0.0])


# Fine unit from the preset runs

def preset(fine_i, frequency):
    return loop_bench.Preset(dataclasses.replace(CODE, fine_i=fine_i), frequency, 0.0, 0.0, 0.0)


def test_unit_from_two_presets_known():
    print("checking the fine unit of two preset runs 367 units apart, either order")
    slow = 505.9284e6 / math.exp(367 * 3.4e-5)
    assert loop_bench.measured_unit(preset(4322, 505.9284e6), preset(4689, slow)) == pytest.approx(3.4e-5, rel=1e-9)
    assert loop_bench.measured_unit(preset(4689, slow), preset(4322, 505.9284e6)) == pytest.approx(3.4e-5, rel=1e-9)


@pytest.mark.parametrize("second", [(4689, 510e6), (4322, 500e6), (4689, math.nan)])
def test_unit_swapped_or_undecided_fails(second):
    print(f"checking that a faster ring at more units, no span or no frequency raises: {second}")
    with pytest.raises(RuntimeError):
        loop_bench.measured_unit(preset(4322, 505e6), preset(*second))


def test_anchored_law_takes_the_unit():
    print("checking that the anchored law gives the measured unit at the lock point and keeps the rest")
    law = ring.RingLaw(tau_p0=106.9e-12, band_weights=(0.155, 0.233, 0.503, 1.279), unit_weight=5.58e-5, beta=0.0262)
    anchored = loop_bench.anchored_law(law, CODE, 3.4e-5)
    units = CODE.fine_i + logic.P_MID + logic.FINE_K_UNITS
    assert anchored.unit(CODE.band, units) == pytest.approx(3.4e-5, rel=1e-9)
    assert law.unit(CODE.band, units) == pytest.approx(3.16e-5, rel=0.01)
    assert (anchored.beta, anchored.band_weights) == (law.beta, law.band_weights)

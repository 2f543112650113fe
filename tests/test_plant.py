# Ring, divider and detector tests

import math

import numpy as np
import pytest

from loop_standins import Code, StepLaw
from model.plant import Detector, Divider, Plant, PlantError, Ring, fine_units

PERIOD = 2e-9
SHARE = 1e-3
PS = 1e-12


def ring_at(code=Code(), **settings):
    return Ring(StepLaw(period=PERIOD, share=SHARE, units=code.units), code, **settings)


def plant_at(start=0.0, **settings):
    detector = Detector(**settings.pop("detector", {}))
    return Plant(ring_at(start=start, **settings), ratio=10, ref_period=10 * PERIOD, detector=detector)


# Ring

def test_ring_period_from_law():
    print("checking the period at the base code and after a code change")
    ring = ring_at()
    assert ring.edge(5) == pytest.approx(5 * PERIOD, rel=1e-12)

    # Add three fine_i units and take fine_k off: one unit down in all
    ring.set_codes(ring.edge(5), {"fine_i": 4099, "fine_p": 64, "fine_k": 0})
    assert ring.edge(6) - ring.edge(5) == pytest.approx(PERIOD / (1 + SHARE), rel=1e-12)


def test_fine_k_counts_four_units():
    print("checking that fine_k carries four units and fine_p one")
    assert fine_units({"fine_i": 4096, "fine_p": 64, "fine_k": 1}) == 4164
    ring = ring_at()
    ring.set_codes(0.0, {"fine_i": 4096, "fine_p": 64, "fine_k": 0})
    assert ring.edge(1) == pytest.approx(PERIOD / (1 + SHARE) ** 4, rel=1e-12)
    ring = ring_at()
    ring.set_codes(0.0, {"fine_i": 4096, "fine_p": 65, "fine_k": 1})
    assert ring.edge(1) == pytest.approx(PERIOD * (1 + SHARE), rel=1e-12)


def test_code_change_inside_period():
    print("checking that a change inside a period acts from its own time")
    ring = ring_at()
    ring.edge(3)
    ring.set_codes(0.25 * PERIOD, {"fine_i": 4096, "fine_p": 66, "fine_k": 1})
    slow = PERIOD * (1 + SHARE) ** 2
    assert ring.edge(1) == pytest.approx(0.25 * PERIOD + 0.75 * slow, rel=1e-12)
    assert ring.edge(2) - ring.edge(1) == pytest.approx(slow, rel=1e-12)


def test_codes_set_backward_fail():
    ring = ring_at()
    ring.set_codes(1e-9, Code())
    with pytest.raises(PlantError):
        ring.set_codes(0.5e-9, Code())


def test_frequency_step_direction_and_size():
    print("checking that a +1 % step shortens every later period by 1/1.01")
    ring = ring_at(frequency_step=0.01, step_time=10 * PERIOD + 1e-15)
    before = ring.edge(10) - ring.edge(9)
    after = ring.edge(12) - ring.edge(11)
    assert before == pytest.approx(PERIOD, rel=1e-12)
    assert after == pytest.approx(PERIOD / 1.01, rel=1e-12)


def test_jitter_rms_and_seed():
    print("checking the period jitter's rms and its seed")
    ring = ring_at(jitter=2 * PS, seed=5)
    periods = np.diff([ring.edge(m) for m in range(20001)])
    assert np.std(periods) == pytest.approx(2 * PS, rel=0.03)
    again = ring_at(jitter=2 * PS, seed=5)
    assert again.edge(100) == ring.edge(100)
    assert ring_at(jitter=2 * PS, seed=6).edge(100) != ring.edge(100)


def test_jitter_kept_after_code_change():
    print("checking that a period computed again keeps its jitter draw")
    ring = ring_at(jitter=2 * PS, seed=5)
    first = ring.edge(40)
    ring.set_codes(first + 1e-12, Code())
    assert ring.edge(41) == ring_at(jitter=2 * PS, seed=5).edge(41)


@pytest.mark.parametrize("settings", [{"scale": 0}, {"scale": math.nan}, {"jitter": -1e-12},
                                      {"frequency_step": -1.0}, {"start": math.inf}])
def test_ring_bad_settings_fail(settings):
    with pytest.raises(PlantError):
        ring_at(**settings)


@pytest.mark.parametrize("codes", [{"fine_i": 4096, "fine_p": 64}, {"fine_i": 8192, "fine_p": 64, "fine_k": 0},
                                   {"fine_i": 4096, "fine_p": 64, "fine_k": 2}, {"fine_i": 4096.5, "fine_p": 64, "fine_k": 0},
                                   {"fine_i": 4096, "fine_p": -1, "fine_k": 0}, None])
def test_garbled_codes_fail(codes):
    with pytest.raises(PlantError):
        ring_at().set_codes(0.0, codes)


def test_law_without_period_fails():
    with pytest.raises(PlantError):
        Ring(object(), Code())


def test_law_with_negative_period_fails():
    class Broken(StepLaw):
        def period(self, code, vdd=None):
            return -1e-9

    with pytest.raises(PlantError):
        Ring(Broken(), Code()).edge(1)


# Divider

def test_divider_edges_every_ratio():
    print("checking one divider edge every N ring periods")
    ring = ring_at()
    divider = Divider(ring, 7)
    assert np.diff([divider.rise(j) for j in range(5)]) == pytest.approx([7 * PERIOD] * 4, rel=1e-12)


@pytest.mark.parametrize("ratio, duty", [(10, 0.5), (7, 0.5), (10, 0.3)])
def test_divider_duty(ratio, duty):
    print(f"checking the level of div at N = {ratio}, duty {duty}")
    divider = Divider(ring_at(), ratio, duty)
    times = np.linspace(ratio * PERIOD, 3 * ratio * PERIOD, 20001)[:-1]
    levels = np.array([divider.level(time) for time in times])
    assert levels.mean() == pytest.approx(duty, abs=1e-3)
    assert divider.level(ratio * PERIOD + 1e-15) == 1
    assert divider.level(ratio * PERIOD - 1e-15) == 0


def test_divider_transitions():
    print("checking the edge list for the event interface")
    divider = Divider(ring_at(), 10)
    found = divider.transitions(0.5 * PERIOD, 25 * PERIOD)
    expected = [(5, 0), (10, 1), (15, 0), (20, 1), (25, 0)]
    assert [level for _, level in found] == [level for _, level in expected]
    assert [time for time, _ in found] == pytest.approx([PERIOD * periods for periods, _ in expected], rel=1e-12)
    assert divider.next_rise(10 * PERIOD + PS) == pytest.approx(20 * PERIOD, rel=1e-12)


@pytest.mark.parametrize("ratio, duty", [(0, 0.5), (10.0, 0.5), (True, 0.5), (10, 0.0), (10, 1.0), (10, math.nan)])
def test_divider_bad_settings_fail(ratio, duty):
    with pytest.raises(PlantError):
        Divider(ring_at(), ratio, duty)


# Detector

@pytest.mark.parametrize("error_ps, early", [(-3.0, 1), (-0.5, 1), (0.5, 0), (3.0, 0)])
def test_detector_sign(error_ps, early):
    print(f"checking the decision at {error_ps:+} ps: div leading must read early")
    plant = plant_at(start=error_ps * PS)
    assert plant.sample(1) == early
    assert plant.time_error(1) == pytest.approx(error_ps * PS, abs=1e-18)


@pytest.mark.parametrize("error_ps, early", [(3.0, 1), (7.0, 0)])
def test_detector_offset(error_ps, early):
    print("checking that the offset moves the decision threshold to +5 ps")
    plant = plant_at(start=error_ps * PS, detector={"offset": 5 * PS})
    assert plant.sample(1) == early


def test_detector_noise_sigma():
    print("checking the detector noise from the share of early decisions one sigma off")
    plant = plant_at(start=2 * PS, detector={"noise": 2 * PS, "seed": 9})
    decisions = [plant.sample(k) for k in range(1, 4001)]
    # One sigma late gives early with probability 0.159, and twice the sigma would give 0.309
    assert np.mean(decisions) == pytest.approx(0.159, abs=0.02)


def test_detector_noise_seeded():
    runs = []
    for _ in range(2):
        plant = plant_at(start=0.0, detector={"noise": 2 * PS, "seed": 9})
        runs.append([plant.sample(k) for k in range(1, 200)])
    assert runs[0] == runs[1]


@pytest.mark.parametrize("stuck", [0, 1])
def test_detector_stuck(stuck):
    print(f"checking a detector stuck at {stuck}")
    for start in (-5 * PS, 5 * PS):
        plant = plant_at(start=start, detector={"stuck": stuck})
        assert [plant.sample(k) for k in range(1, 10)] == [stuck] * 9


@pytest.mark.parametrize("settings", [{"stuck": 2}, {"stuck": 0.5}, {"noise": -1e-12}, {"offset": math.nan}])
def test_detector_bad_settings_fail(settings):
    with pytest.raises(PlantError):
        Detector(**settings)


# Plant

def test_phase_step_adds_to_time_error():
    print("checking that a +10 ps phase step adds 10 ps to the time error")
    plant = Plant(ring_at(), ratio=10, ref_period=10 * PERIOD, phase_step=10 * PS, phase_step_cycle=3)
    assert [plant.time_error(k) / PS for k in range(5)] == pytest.approx([0, 0, 0, 10, 10], abs=1e-6)
    assert plant.sample(4) == 0


def test_open_loop_frequency_step_ramp():
    print("checking the open-loop ramp of a -0.1 % step: +2 ps a reference cycle")
    ring = ring_at(frequency_step=-0.001, step_time=0.0)
    plant = Plant(ring, ratio=10, ref_period=10 * PERIOD)
    ramp = np.diff([plant.time_error(k) for k in range(6)])
    assert ramp == pytest.approx([10 * PERIOD * (1 / 0.999 - 1)] * 5, rel=1e-9)


def test_slips_at_two_percent():
    print("checking that a 2 % fast ring slips and the level-sampling detector follows it")
    ring = ring_at(frequency_step=0.02, step_time=0.0)
    plant = Plant(ring, ratio=10, ref_period=10 * PERIOD)
    errors = np.array([plant.time_error(k) for k in range(120)])
    decisions = [plant.sample(k) for k in range(120)]
    assert errors[-1] < -2 * 10 * PERIOD
    assert 0.3 < np.mean(decisions) < 0.7


def test_event_interface_matches_per_cycle():
    print("checking that the event interface gives the per-cycle edges and decisions")
    fast = {"fine_i": 4096, "fine_p": 60, "fine_k": 1}
    cycle = plant_at(start=3 * PS)
    event = plant_at(start=3 * PS)
    for k in range(4):
        cycle.apply(k, fast)
        event.set_codes(k * 10 * PERIOD, fast)
    assert event.next_div_edge(25 * PERIOD) == pytest.approx(cycle.divider.rise(3), rel=1e-12)
    assert event.decision(30 * PERIOD) == cycle.sample(3)
    rises = [time for time, level in event.div_transitions(0.0, 35 * PERIOD) if level]
    assert rises == pytest.approx([cycle.divider.rise(j) for j in range(4)], rel=1e-12)

# Sampled loop tests

import math

import numpy as np
import pytest

from loop_standins import Code, FinalGear, Held, StepLaw
from model import loop
from model.logic import FINE_K_UNITS
from model.loop import LinearLoop, LoopError, LoopRun

PS = 1e-12
T_REF = 20e-9
UNITS = {"tt": 3.29e-5, "ss_hot": 4.23e-5, "ff_cold": 2.45e-5}
CODE = Code()


def final_gear(code=CODE, gear=3, **changes):
    return FinalGear(fine_i=code.fine_i, **changes)


def settled_cycle(share=UNITS["tt"], cycles=600, window=300, **changes):
    """Span in final-gear kicks and period in cycles of the noiseless limit cycle."""
    record = loop.sampled_loop(StepLaw(share=share), CODE, final_gear(**changes), cycles)
    span, period = loop.limit_cycle(record, window)
    return span / (loop.KICK * record.kick), period


# Limit cycle

def test_proportional_limit_cycle_known():
    print("checking the noiseless proportional loop: 2D + 1 = 5 kicks span, 10 cycles period")
    span, period = settled_cycle(integral=0)
    assert span == pytest.approx(5, abs=0.05)
    assert period == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("extra_delay, kicks", [(-1, 3), (1, 7)])
def test_proportional_limit_cycle_follows_delay(extra_delay, kicks):
    print(f"checking that D = {2 + extra_delay} gives {kicks} kicks span")
    span, period = settled_cycle(integral=0, extra_delay=extra_delay)
    assert span == pytest.approx(kicks, abs=0.05)
    assert period == pytest.approx(2 * kicks, abs=0.01)


def test_proportional_limit_cycle_double_kick():
    print("checking that a kick of twice the final gear's doubles the span")
    span, _ = settled_cycle(integral=0, kick=2 * FINE_K_UNITS)
    assert span == pytest.approx(10, abs=0.1)


def test_swapped_sign_runs_away():
    print("checking that a swapped correction runs away")
    record = loop.sampled_loop(StepLaw(), CODE, final_gear(sign=-1), 400)
    assert record.time_error[-1] < -1000 * PS
    assert np.all(np.diff(record.time_error[20:]) < 0)


def test_stuck_early_slows_ring():
    print("checking that a detector stuck at early adds capacitance, so div falls behind")
    record = loop.sampled_loop(StepLaw(), CODE, final_gear(), 200, stuck=1)
    assert record.units[-1] > record.units[0] + 20
    assert record.time_error[-1] > 100 * PS
    with pytest.raises(LoopError):
        loop.limit_cycle(record, 100)


def test_integral_limit_cycle_in_range():
    print("checking the noiseless final gear against frequency residues of 0 to 0.9 kick")
    for residue in np.arange(0, 1, 0.1) * loop.KICK:
        record = loop.sampled_loop(StepLaw(), CODE, final_gear(), 2000, frequency_error_units=residue)
        span, period = loop.limit_cycle(record, 600)
        kick = loop.KICK * record.kick
        print(f"residue {residue:.1f} units: span {span / kick:.2f} kicks, period {period:.1f} cycles")
        assert 4.9 <= span / kick <= 9.2
        assert 10 <= period <= 16
        assert abs(np.mean(record.time_error[-600:])) < kick


def test_run_records_codes():
    print("checking the record of a held loop")
    codes = {"fine_i": 4100, "fine_p": 64, "fine_k": 1}
    record = loop.sampled_loop(StepLaw(), CODE, Held(codes), 20)
    assert set(record.units) == {4168}
    assert set(record.gear) == {loop.UNKNOWN}
    assert np.all(np.diff(record.time_error) > 0)


def test_detector_input_decides():
    print("checking that every decision is early exactly when the detector input is negative")
    record = loop.sampled_loop(StepLaw(), CODE, final_gear(), 500, noise=3 * PS, offset=2 * PS)
    np.testing.assert_array_equal(record.early, (record.detector_input < 0).astype(int))


def test_run_without_step_fails():
    with pytest.raises(LoopError):
        loop.sampled_loop(StepLaw(), CODE, object(), 10)


def test_run_with_garbled_codes_fails():
    with pytest.raises(LoopError):
        loop.sampled_loop(StepLaw(), CODE, Held({"fine_i": 4100, "fine_p": 64}), 10)


# Linear loop

def test_first_order_bandwidth_known():
    print("checking a first-order loop of gain 0.1 a cycle against its -3 dB frequency")
    gain = 0.1
    unit = 1e-4
    sigma = T_REF * unit * math.sqrt(2 / math.pi) / gain
    linear = LinearLoop(unit=unit, sigma=sigma, kick=1.0, integral=0, delay=0)
    a = 1 - gain
    expected = math.acos((1 + a * a - 2 * gain * gain) / (2 * a)) / (2 * math.pi * T_REF)
    assert linear.bandwidth() == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(839.2e3, rel=1e-3)


def test_transfer_matches_time_domain():
    print("checking H(f) against the transform of the difference equation's impulse response")
    linear = LinearLoop(unit=1e-4, sigma=12 * PS)
    impulse = np.zeros(3000)
    impulse[0] = 1.0
    response = linear.output(impulse)
    frequencies = np.array([0.1e6, 1e6, 3e6, 10e6, 24e6])
    z = np.exp(2j * np.pi * frequencies * T_REF)
    transform = np.array([np.sum(response * point ** -np.arange(response.size)) for point in z])
    np.testing.assert_allclose(linear.closed_loop(frequencies), transform, rtol=1e-6, atol=1e-9)


def test_transfers_at_the_ends():
    print("checking the N factor, the sign at DC and the high pass of the ring")
    linear = LinearLoop(unit=3.29e-5, sigma=9 * PS)
    low, high = 1e3, 24e6
    assert linear.closed_loop(low) == pytest.approx(1, abs=1e-3)
    assert linear.reference_to_output(low) == pytest.approx(10, abs=1e-2)
    assert abs(linear.ring_to_output(low)) < 1e-3
    assert abs(linear.ring_to_output(high)) == pytest.approx(1, abs=0.3)
    frequencies = np.geomspace(1e3, 25e6, 50)
    np.testing.assert_allclose(linear.ring_to_output(frequencies) + linear.closed_loop(frequencies), 1, atol=1e-12)


def test_sampled_step_matches_linear():
    print("checking the mean phase-step response of the noisy sampled loop against the linear loop")
    law = StepLaw(share=1e-4 / loop.KICK)
    before, cycles, step = 80, 16, 4 * PS
    errors, inputs = [], []
    for seed in range(500):
        record = loop.sampled_loop(law, CODE, final_gear(integral=0), before + cycles, noise=10 * PS,
                                   seed=7 * seed + 3, phase_step=step, phase_step_cycle=before)
        errors.append(record.time_error[before - 1:])
        inputs.append(record.detector_input[40:before])
    errors = np.array(errors)
    measured = errors[:, 1:].mean(axis=0) - errors[:, 0].mean()
    # The stand-in filter registers and acts like the logic's filter alone, so its loop delay is D = 2
    linear = LinearLoop(unit=law.share, sigma=float(np.std(inputs)), integral=0, delay=2)
    predicted = linear.phase_step_response(step, cycles)
    print("sampled", np.round(measured / PS, 2))
    print("linear ", np.round(predicted / PS, 2))
    np.testing.assert_allclose(measured, predicted, atol=0.4 * PS)


@pytest.mark.parametrize("settings", [{"sigma": 0.0}, {"unit": -1e-5}, {"sigma": math.nan}, {"delay": -1},
                                      {"delay": 1.5}, {"integral": -0.1}, {"ratio": 0}])
def test_linear_bad_settings_fail(settings):
    values = {"unit": 3.29e-5, "sigma": 3 * PS} | settings
    with pytest.raises(LoopError):
        LinearLoop(**values)


def test_unstable_loop_has_no_bandwidth():
    with pytest.raises(LoopError):
        LinearLoop(unit=1e-4, sigma=0.5 * PS).bandwidth()


# Bandwidth

def test_sigma_with_large_jitter():
    print("checking that sigma follows the detector jitter when it dominates the limit cycle")
    linear = loop.linearise(StepLaw(), CODE, final_gear(), 10 * PS)
    assert 10 * PS <= linear.sigma <= 12 * PS
    assert loop.bandwidth_mhz(StepLaw(), CODE, final_gear(), 10 * PS) == pytest.approx(linear.bandwidth() / 1e6)


def test_bandwidth_grows_with_unit():
    print("checking that a larger unit gives a wider loop")
    narrow = loop.bandwidth_mhz(StepLaw(share=UNITS["ff_cold"]), CODE, final_gear(), 9 * PS)
    wide = loop.bandwidth_mhz(StepLaw(share=UNITS["ss_hot"]), CODE, final_gear(), 9 * PS)
    print(f"bandwidth {narrow:.2f} MHz at ff_cold, {wide:.2f} MHz at ss_hot")
    assert wide > 1.3 * narrow


def test_noiseless_one_unit_kick_undefined():
    print("checking that the noiseless limit cycle of a one-unit kick alone gives no stable linear loop")
    with pytest.raises(LoopError):
        loop.bandwidth_mhz(StepLaw(), CODE, final_gear(kick=1, integral=32), 0.0, kick=1.0, integral=1 / 8)


# Frequency step

@pytest.mark.parametrize("step", [0.001, -0.001])
def test_final_gear_step_peak(step):
    print(f"checking the peak of a {step * 100:+.1f} % step against c e^2 / 2i of the integral slew, with and "
          "without the kick taken off e")
    result = loop.frequency_step_run(StepLaw(), CODE, final_gear(), step)
    units = step / UNITS["tt"]
    low = result.run.kick * (abs(units) - loop.KICK) ** 2 / (2 * loop.INTEGRAL)
    high = result.run.kick * units ** 2 / (2 * loop.INTEGRAL)
    print(f"peak {result.peak_error / PS:.0f} ps, expected {low / PS:.0f} to {high / PS:.0f} ps, recovery {result.recovery_cycles}")
    assert 0.9 * low < result.peak_error < 1.1 * high
    assert result.units == pytest.approx(units)
    assert not result.slipped
    assert np.sign(result.run.time_error[700]) == -np.sign(step)


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_two_percent_step_slips(step):
    print(f"checking that a {step * 100:+.0f} % step slips in the final gear alone")
    result = loop.frequency_step_run(StepLaw(), CODE, final_gear(), step, cycles=3000)
    assert result.slipped and result.slips > 20
    assert result.recovery_cycles is None


def synthetic(errors_ps, gears):
    errors = np.array(errors_ps, dtype=float) * PS
    size = errors.size
    return LoopRun(time_error=errors, detector_input=errors, early=np.zeros(size, int), units=np.zeros(size, int),
                   gear=np.array(gears), locked=np.zeros(size, int), ref_period=T_REF, kick=0.5 * PS / loop.KICK)


@pytest.mark.parametrize("gear_back, error_back, expected", [(30, 20, 30), (20, 30, 30)])
def test_recovery_takes_the_later(gear_back, error_back, expected):
    print(f"checking recovery with the gear back at {gear_back} and the error back at {error_back}")
    errors = [1.0, -1.0] * 10 + [50.0] * error_back + [0.5] * (100 - error_back)
    gears = [3] * 20 + [1] * gear_back + [3] * (100 - gear_back)
    _, band, peak, recovery = loop.step_response(synthetic(errors, gears), 20, 20, 50)
    assert recovery == expected
    assert peak == pytest.approx(50 * PS)
    assert band == pytest.approx((-3 * PS, 3 * PS))


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_either_sign(sign):
    errors = [1.0, -1.0] * 10 + [sign * 40.0, sign * -20.0] + [0.0] * 60
    _, _, peak, _ = loop.step_response(synthetic(errors, [3] * 82), 20, 20, 50)
    assert peak == pytest.approx(40 * PS)


def test_recovery_needs_hold():
    errors = [1.0, -1.0] * 10 + [50.0] * 70 + [0.0] * 10
    assert loop.step_response(synthetic(errors, [3] * 100), 20, 20, 50)[3] is None


def test_step_without_gear_fails():
    errors = [1.0, -1.0] * 10 + [0.0] * 60
    with pytest.raises(LoopError):
        loop.step_response(synthetic(errors, [loop.UNKNOWN] * 80), 20, 20, 50)


@pytest.mark.parametrize("step", [0.0, math.nan])
def test_step_garbled_fails(step):
    with pytest.raises(LoopError):
        loop.frequency_step_run(StepLaw(), CODE, final_gear(), step, cycles=100)


# Phase step

def predict(share, **changes):
    return loop.predict_phase_step(StepLaw(share=share), CODE, 3, 10, 20 * PS, 0.3, 60,
                                   lambda code, gear: final_gear(code, gear, **changes))


@pytest.mark.parametrize("corner", list(UNITS))
def test_phase_step_faults_caught(corner):
    print(f"checking that each wrong loop misses the prediction by over 25 % at {corner}")
    nominal = predict(UNITS[corner])
    assert loop.phase_step_error_pct(nominal, predict(UNITS[corner]), 20 * PS) == 0
    for name, changes in {"double kick": {"kick": 2 * FINE_K_UNITS}, "swapped sign": {"sign": -1},
                          "one cycle more delay": {"extra_delay": 1}, "one cycle less delay": {"extra_delay": -1}}.items():
        error = loop.phase_step_error_pct(predict(UNITS[corner], **changes), nominal, 20 * PS)
        print(f"{name}: {error:.0f} %")
        assert error > 25


def test_phase_step_prediction_starts_at_measured_error():
    predicted = predict(UNITS["tt"])
    assert predicted[0] == pytest.approx(20 * PS, abs=1e-18)
    assert np.max(np.abs(predicted[-20:])) < 8 * loop.KICK * T_REF * UNITS["tt"]


@pytest.mark.parametrize("order", ["early", "late"])
def test_phase_step_error_known(order):
    measured = np.zeros(40)
    predicted = np.zeros(40)
    predicted[3 if order == "early" else 37] = 3.0
    predicted[20] = -1.0
    assert loop.phase_step_error_pct(measured, predicted, 20.0) == pytest.approx(15.0)
    assert loop.phase_step_error_pct(measured, predicted, -20.0) == pytest.approx(15.0)


@pytest.mark.parametrize("measured, predicted, step", [
    ([0.0, 1.0], [0.0, 1.0, 2.0], 20.0),
    ([], [], 20.0),
    ([0.0, math.nan], [0.0, 1.0], 20.0),
    ([0.0, 1.0], [0.0, 1.0], 0.0),
    ([0.0, 1.0], [0.0, 1.0], math.nan),
    ([[0.0, 1.0]], [[0.0, 1.0]], 20.0),
])
def test_phase_step_error_garbled_fails(measured, predicted, step):
    with pytest.raises(LoopError):
        loop.phase_step_error_pct(measured, predicted, step)


@pytest.mark.parametrize("gear, initial", [(5, 20 * PS), (3, math.nan)])
def test_prediction_garbled_fails(gear, initial):
    with pytest.raises(LoopError):
        loop.predict_phase_step(StepLaw(), CODE, gear, 10, initial, 0.0, 60, lambda code, gear: final_gear(code, gear))


# Frequency counter

class CountRecorder(Held):
    """Held codes, keeping each count that reaches the logic with its edge."""

    def __init__(self, codes):
        super().__init__(codes)
        self.edge = 0
        self.counts = []

    def step(self, early, count=None):
        if count is not None:
            self.counts.append((self.edge, count))
        self.edge += 1
        return self.codes


@pytest.mark.parametrize("error", [0.02, -0.02, 0.0])
def test_counter_counts_divider_edges(error):
    print(f"checking the counter's windows with the ring {error * 100:+.0f} % off frequency")
    logic = CountRecorder({"fine_i": CODE.fine_i, "fine_p": 64, "fine_k": 1})
    counter = loop.FrequencyCounter()
    loop.sampled_loop(StepLaw(), CODE, logic, 1000, counter=counter, frequency_error_units=error / UNITS["tt"],
                      initial_error=0.3 * T_REF)
    edges = [edge for edge, _ in logic.counts]
    counts = np.array([count for _, count in logic.counts])
    print(f"counts {counts.tolist()} at edges {edges}")
    assert edges == [134 * index for index in range(1, len(edges) + 1)]
    assert counts.tolist() == counter.counts
    assert np.all(np.abs(counts - 128 * (1 + error)) < 1)


def test_counter_refuses_bad_windows():
    for window, gap in ((0, 6), (128, -1), (128.0, 6)):
        with pytest.raises(LoopError):
            loop.FrequencyCounter(window, gap)

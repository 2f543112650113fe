# Model bench tests

import math

import numpy as np
import pytest

from benches import model_bench
from benches.model_bench import BenchError
from loop_standins import Code, StepLaw
from model import loop, noise
from model.coldstart import ColdStart

PS = 1e-12
UNIT = 3.29e-5


def start(ratio, error, lock_us, headroom=10.0, reserve=5.0, failure=None):
    codes = {"band": 4, "x": 5, "y": 6, "fine_i": 4000 + ratio, "fine_p": 64, "fine_k": 1}
    status = {"locked": int(failure is None), "lost": 0, "cal_fail": 0, "en_ring": 1}
    return ColdStart(ratio, error, lock_us if failure is None else math.inf, codes, status, headroom, reserve, failure)


# Cold starts

@pytest.mark.parametrize("order", [1, -1])
def test_worst_start_in_either_order(order):
    print(f"checking the worst lock time over every start, and headroom and reserve over the starts without a start "
          f"error, in order {order}")
    starts = [start(6, 0.015, 9.5, 12.0, 4.0), start(7, -0.015, 13.25, 8.5, 9.0), start(8, 0.0, 10.0, 9.0, 7.0),
              start(10, 0.0, 11.0, 10.0, 6.0)][::order]
    lock_us, headroom, reserve, unlocked = model_bench.judge_starts(starts)
    assert (lock_us, headroom, reserve, unlocked) == (13.25, 9.0, 6.0, [])


def test_start_that_never_locks_fails_the_figures():
    print("checking that a start without lock gives the run's length, and no headroom without a start free of error")
    starts = [start(6, 0.015, 9.5), start(7, -0.015, 0.0, failure="not locked at the end of the run")]
    lock_us, headroom, reserve, unlocked = model_bench.judge_starts(starts, cycles=2000)
    assert lock_us == pytest.approx(40.0)
    assert headroom is None and reserve is None
    assert [entry.ratio for entry in unlocked] == [7]
    with pytest.raises(BenchError):
        model_bench.judge_starts([])


@pytest.mark.parametrize("order", [1, -1])
def test_start_that_never_locks_keeps_its_headroom(order):
    print(f"checking that the code where an unlocked start ended counts toward headroom and reserve, in order {order}")
    starts = [start(8, 0.0, 10.0, 10.0, 6.0), start(10, 0.0, 0.0, 5.3, 1.4, failure="calibration failed")][::order]
    lock_us, headroom, reserve, unlocked = model_bench.judge_starts(starts, cycles=2000)
    assert lock_us == pytest.approx(40.0)
    assert (headroom, reserve) == (5.3, 1.4)
    assert [entry.ratio for entry in unlocked] == [10]


def test_locked_code_comes_from_the_start_without_error():
    starts = [start(10, 0.015, 9.0), start(10, 0.0, 9.0), start(10, -0.015, 9.0)]
    starts[1].codes["fine_i"] = 3038
    code = model_bench.locked_code(starts)
    assert (code.band, code.x, code.y, code.fine_i) == (4, 5, 6, 3038)


@pytest.mark.parametrize("starts", [[start(10, 0.015, 9.0)], [start(10, 0.0, 9.0, failure="calibration failed")], []])
def test_locked_code_needs_a_lock(starts):
    with pytest.raises(BenchError):
        model_bench.locked_code(starts)


def test_start_runs_cover_every_ratio_and_sign():
    runs = model_bench.start_runs()
    assert sorted(runs) == sorted((ratio, sign * 0.015) for ratio in range(6, 13) for sign in (0, 1, -1))


def test_reset_scale_table_reads_band_zero_from_the_low_byte(tmp_path):
    print("checking the band scale table's byte order")
    values = list(range(20, 36))
    path = tmp_path / "table.sv"
    path.write_text("package vmc_band_table;\n    localparam logic [127:0] BAND_SCALE = {"
                    + ", ".join(f"8'd{value}" for value in reversed(values)) + "};\nendpackage\n")
    assert model_bench.reset_scale_table(path) == values
    path.write_text("package vmc_band_table;\n    localparam logic [127:0] BAND_SCALE = {8'd20, 8'd21};\nendpackage\n")
    with pytest.raises(BenchError):
        model_bench.reset_scale_table(path)
    assert len(model_bench.reset_scale_table()) == 16


# Twin runs

def test_residue_puts_the_plant_on_the_law():
    print("checking that the residue leaves the law unscaled")
    law = StepLaw(period=2e-9 * 1.001)
    units = model_bench.residue_units(law, Code())
    # The lock point is the mean of the periods with the fine_k cell off and on, half its units either side
    half = loop.KICK
    mean = ((1 + UNIT) ** half + (1 + UNIT) ** -half) / 2
    assert units == pytest.approx((1 / (1.001 * mean) - 1) / UNIT, rel=1e-6)
    assert loop.anchor_scale(law, Code(), 10, 20e-9, units) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("step, search", [(0.001, False), (-0.001, False), (0.02, True), (-0.02, True)])
def test_step_in_lock_and_loss_of_lock(step, search):
    print(f"checking a {step * 100:+.1f} % step through the twin and its counter")
    result = model_bench.step_run(StepLaw(), Code(), 33, step)
    print(f"peak {result['peak_ps']:.0f} ps, recovery {result['recovery_us']} us, counts {result['counts']}, "
          f"search {result['search']}")
    assert result["locked_before"]
    assert result["search"] is search
    if not search:
        assert result["recovery_us"] is not None and result["lowest_gear"] >= 1
        assert result["counts"] == [127, 128, 129]
        assert 300 < result["peak_ps"] < 900


def test_limit_cycle_of_the_final_gear():
    cycle = model_bench.limit_cycle(StepLaw(), Code(), 33)
    print(f"limit cycle {cycle['span_s'] / PS:.2f} ps, {cycle['sigma_s'] / PS:.3f} ps rms, kick {cycle['kick_s'] / PS:.3f} ps")
    assert cycle["kick_s"] == pytest.approx(loop.KICK * 20e-9 * UNIT)
    assert 2 * cycle["kick_s"] < cycle["span_s"] < 12 * cycle["kick_s"]
    assert cycle["sigma_s"] < cycle["span_s"] / 2


# Linearised loop

def parts_of(level, f_ref=50e6):
    """Sources with a flat time PSD of the ring (s^2/Hz) and silent inputs."""
    f = np.logspace(3, 9, 121)
    phases = np.arange(24) / 24
    ring = noise.Ring(noise.ISF(phases, np.full(24, 1e2)), phases, {"m": np.full((24, f.size), 1e-22)},
                      {"m": np.zeros((24, f.size))}, f, 2e-9)
    detector = noise.Detector(1e-8, np.zeros(f.size), f, (60e9, 15e9))
    ring_parts = {"ring white": noise.phase_noise(np.full(f.size, level), ring.frequency)}
    return noise.Sources(f, ring_parts, {"reference": np.zeros(f.size), "detector": np.zeros(f.size)}, ring, detector, f_ref)


def test_transfers_follow_the_linear_loop_below_half_the_reference():
    linear = loop.LinearLoop(unit=UNIT, sigma=5 * PS)
    low, high = model_bench.transfers(linear)
    f = np.array([1e4, 1e6, 2e7, 3e7, 1e8])
    assert low(f)[:3] == pytest.approx(linear.closed_loop(f[:3]), rel=1e-12)
    assert high(f)[:3] == pytest.approx(linear.ring_to_output(f[:3]), rel=1e-12)
    assert np.all(low(f)[3:] == 0) and np.all(high(f)[3:] == 1)


def test_bandwidth_without_noise_is_the_limit_cycle_alone():
    print("checking that silent sources leave sigma at the limit cycle's rms")
    parts = parts_of(0.0)
    random_of = lambda linear: noise.detector_error_rms(parts, model_bench.transfers(linear)[1])
    linear, history = model_bench.solve_bandwidth(random_of, UNIT, 5 * PS, loop.KICK, loop.INTEGRAL, 0.0)
    assert linear.sigma == pytest.approx(5 * PS, rel=1e-12)
    assert linear.bandwidth() == pytest.approx(loop.LinearLoop(unit=UNIT, sigma=5 * PS).bandwidth(), rel=1e-9)
    assert len(history) == 1


# The low start lies below the fixed point but inside the range where the linear loop at D = 3 is stable
@pytest.mark.parametrize("start", [2.5 * PS, 30 * PS])
def test_bandwidth_fixed_point_known(start):
    print(f"checking the fixed point of a random part that falls as sigma grows, from {start / PS:.0f} ps")
    limit_cycle, scale = 1 * PS, 16 * PS ** 2
    linear, history = model_bench.solve_bandwidth(lambda linear: scale / linear.sigma, UNIT, limit_cycle, 1.0, 1 / 8, start)
    expected = math.sqrt((limit_cycle ** 2 + math.sqrt(limit_cycle ** 4 + 4 * scale ** 2)) / 2)
    print(f"{len(history)} iterations, sigma {linear.sigma / PS:.4f} ps against {expected / PS:.4f} ps")
    assert linear.sigma == pytest.approx(expected, rel=3e-4)
    assert abs(history[-1]["mismatch"]) < model_bench.ITERATION_TOLERANCE


def test_bandwidth_fixed_point_is_consistent():
    print("checking that the converged sigma holds the random part of its own loop")
    parts = parts_of(1e-31)
    random_of = lambda linear: noise.detector_error_rms(parts, model_bench.transfers(linear)[1])
    start = noise.detector_error_rms(parts, noise.stand_in_loop(3e6)[1])
    linear, history = model_bench.solve_bandwidth(random_of, UNIT, 1 * PS, 1.0, 1 / 8, start)
    random = random_of(linear)
    print(f"{len(history)} iterations, sigma {linear.sigma / PS:.3f} ps, bandwidth {linear.bandwidth() / 1e6:.3f} MHz, "
          f"random part of that loop {random / PS:.3f} ps")
    assert linear.sigma == pytest.approx(math.hypot(1 * PS, random), rel=2e-4)
    assert random > PS


def test_bandwidth_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(model_bench, "ITERATION_LIMIT", 2)
    with pytest.raises(BenchError):
        model_bench.solve_bandwidth(lambda linear: 16 * PS ** 2 / linear.sigma, UNIT, 1 * PS, loop.KICK, loop.INTEGRAL,
                                    30 * PS)


def test_unstable_linear_loop_fails():
    with pytest.raises(BenchError):
        model_bench.solve_bandwidth(lambda linear: 0.0, UNIT, 0.05 * PS, loop.KICK, loop.INTEGRAL, 0.0)

"""Tracking twin tests."""

import math
import random
import statistics
import re
import subprocess
import sys
from pathlib import Path

import pytest

from model import logic

ROOT = logic.ROOT
BENCH_DIR = ROOT / "tests" / "rtl"
RTL = [ROOT / "rtl" / name for name in (
    "vmc_lock_limits.sv", "vmc_band_table.sv", "vmc_sync2.sv", "vmc_freq_counter.sv", "vmc_sequencer.sv",
    "vmc_lock_detect.sv", "vmc_loop_filter.sv", "vmc_search.sv", "vmc_regs.sv", "vmc_ctrl.sv")]

T_REF_PS = 20000.0
# Unit share of the period at the 500 MHz code of each corner, from the schematic
UNITS = {"ss_hot": 4.23e-5, "tt": 3.29e-5, "ff_cold": 2.45e-5}
FIELDS = ("cycle", "early", "load", "hold", "done", "count", "gear", "fine_i", "integral", "fraction", "fine_p",
          "fine_k", "locked", "lost", "cal_fail")


# Decision sequences, one symbol a cycle: bit 0 early, bit 1 hold

def alternate(cycles):
    return [1, 1, 0, 0] * (cycles // 4)


def run_of(value, cycles):
    return [value] * cycles


def biased(rng, probability, cycles):
    return [int(rng.random() < probability) for _ in range(cycles)]


def held(symbols):
    return [symbol | 2 for symbol in symbols]


def sequence_lock_backoff():
    rng = random.Random(11)
    symbols = alternate(240) + run_of(1, 100) + alternate(400) + run_of(0, 30) + alternate(200)
    symbols += biased(rng, 0.5, 1500) + biased(rng, 0.8, 300) + alternate(300)
    symbols += held(biased(rng, 0.5, 60)) + alternate(200) + run_of(0, 700)
    return dict(symbols=symbols, fine_i=4096, gear=0, scale=30)


def sequence_final_gear_random():
    rng = random.Random(23)
    symbols = biased(rng, 0.5, 800) + run_of(1, 40) + alternate(200) + biased(rng, 0.7, 800) + biased(rng, 0.3, 800)
    symbols += alternate(400)
    return dict(symbols=symbols, fine_i=2000, gear=3, scale=40)


def sequence_count_miss():
    return dict(symbols=alternate(700), fine_i=5000, gear=1, scale=23, slip=400)


def sequence_stuck():
    return dict(symbols=run_of(1, 1200), fine_i=2000, gear=0, scale=8)


def sequence_end_rest():
    return dict(symbols=run_of(1, 50) + alternate(400), fine_i=7900, gear=0, scale=32)


SEQUENCES = {
    "lock_backoff": sequence_lock_backoff,
    "final_gear_random": sequence_final_gear_random,
    "count_miss": sequence_count_miss,
    "stuck": sequence_stuck,
    "end_rest": sequence_end_rest,
}


@pytest.fixture(scope="module")
def replay_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twin")
    vvp = folder / "tb_twin.vvp"
    command = ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(vvp), *map(str, RTL),
               str(BENCH_DIR / "tb_twin.sv")]
    print("compiling:", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return vvp


def replay(vvp, folder, case):
    """Run the decisions through the RTL and return its log rows, one a rising edge."""
    decisions = folder / "decisions.hex"
    decisions.write_text("".join(f"{symbol:x}\n" for symbol in case["symbols"]))
    log = folder / "replay.log"
    command = ["vvp", "-n", str(vvp), f"+decisions={decisions}", f"+log={log}", f"+cycles={len(case['symbols'])}",
               f"+fine_i={case['fine_i']}", f"+gear={case['gear']}", f"+scale={case['scale']}"]
    if "slip" in case:
        command.append(f"+slip={case['slip']}")
    print("running:", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(done.stdout)
    assert done.returncode == 0 and re.search(r"^\d+ passed, 0 failed$", done.stdout, re.MULTILINE), done.stderr
    rows = []
    for line in log.read_text().splitlines():
        values = line.split()
        if len(values) != len(FIELDS):
            raise AssertionError(f"garbled replay line {line!r}")
        rows.append(dict(zip(FIELDS, map(int, values))))
    return rows


@pytest.mark.parametrize("name", sorted(SEQUENCES))
def test_twin_matches_rtl(name, replay_bench, tmp_path):
    case = SEQUENCES[name]()
    rows = replay(replay_bench, tmp_path, case)
    loads = [index for index, row in enumerate(rows) if row["load"]]
    assert loads, "the preset was never loaded"
    start = loads[0]
    first = rows[start]
    assert (first["integral"], first["gear"]) == (case["fine_i"], case["gear"])

    twin = logic.Tracking(fine_i=case["fine_i"], gear=case["gear"], band_scale=case["scale"])
    compared, gears, backoffs = 0, {first["gear"]}, 0
    for row in rows[start + 1:]:
        codes = twin.step(row["early"], row["count"] if row["done"] else None, hold=bool(row["hold"]))
        expected = (row["fine_i"], row["integral"], row["fraction"], row["fine_p"], row["fine_k"], row["gear"],
                    bool(row["locked"]), bool(row["lost"]), bool(row["cal_fail"]))
        got = (codes.fine_i, codes.integral, codes.fraction, codes.fine_p, codes.fine_k, codes.gear, codes.locked,
               codes.lost, codes.cal_fail)
        assert got == expected, f"cycle {row['cycle']}: twin {got}, RTL {expected}"
        compared += 1
        gears.add(codes.gear)
        if codes.lost or codes.cal_fail:
            break
    backoffs = twin.backoffs
    print(f"{name}: {compared} cycles equal, gears {sorted(gears)}, {backoffs} back-offs, "
          f"locked {twin.locked}, lost {twin.lost}, cal_fail {twin.cal_fail}")
    assert compared > 250
    if name == "lock_backoff":
        assert gears == {0, 1, 2, 3} and backoffs >= 3 and twin.lost
    if name == "final_gear_random":
        assert backoffs >= 1
    if name == "count_miss":
        assert twin.lost
    if name == "stuck":
        assert twin.cal_fail
    if name == "end_rest":
        assert not twin.cal_fail


# Simple sampled plant: the ring's period moves by `unit` of itself per fine unit, the detector samples the
# level of div at the reference edge, and the counter counts divider edges in back-to-back windows of 128
# reference cycles with a handshake gap of 6 cycles.

class Plant:
    def __init__(self, unit, lock_units, time_error_ps=0.0, noise_ps=0.0, seed=1):
        self.unit = unit
        self.lock_units = lock_units
        self.time_error = time_error_ps
        self.noise = noise_ps
        self.rng = random.Random(seed)
        self.cycle = 0
        self.window_start = 2
        self.window_phase = None
        self.pending = None
        self.sample = self.detect()

    def detect(self):
        wrapped = (self.time_error + T_REF_PS / 2) % T_REF_PS - T_REF_PS / 2
        early = wrapped + (self.rng.gauss(0.0, self.noise) if self.noise else 0.0) < 0.0
        return early, wrapped

    def step(self, units):
        """Run one reference cycle on the fine units set at this edge.

        Returns the decision sampled at this edge, which the logic registers at the next edge, the wrapped time
        error at this edge in ps, and a count that is done before the next edge (or None).
        """
        early, wrapped = self.sample
        self.time_error += T_REF_PS * self.unit * (units - self.lock_units)
        self.sample = self.detect()
        phase = self.cycle - self.time_error / T_REF_PS
        count = None
        if self.cycle == self.window_start:
            self.window_phase = phase
        if self.cycle == self.window_start + logic.TRACK_WINDOW:
            self.pending = (self.cycle + 6, math.floor(phase + 0.37) - math.floor(self.window_phase + 0.37))
        if self.pending and self.pending[0] == self.cycle:
            count = self.pending[1]
            self.pending = None
            self.window_start = self.cycle + 2
        self.cycle += 1
        return early, wrapped, count


def settle_and_step(unit, step_units, noise_ps=0.0, seed=1, settle=1000, after=1500, offset=0.3):
    """Lock in final gear, then step the ring's lock point by step_units; returns per-cycle records."""
    scale = round(1 / (1024 * unit))
    twin = logic.Tracking(fine_i=4096, gear=3, band_scale=scale)
    plant = Plant(unit, 4096 + logic.P_MID + logic.FINE_K_UNITS + offset, noise_ps=noise_ps, seed=seed)
    codes = twin.codes()
    records = []
    for cycle in range(settle + after):
        if cycle == settle:
            plant.lock_units -= step_units
        early, time_error, count = plant.step(codes.units)
        codes = twin.step(early, count)
        records.append((time_error, codes))
    return records, twin


# The step leaves another frequency residue, and over residues the peak of the noiseless final-gear limit
# cycle moves by up to 1.77 kicks at D = 3 with the 2-unit kick, so the settled band is two kicks wider
SETTLED_KICKS = 2


def ride_through(records, settle, kick_ps):
    before = max(abs(time_error) for time_error, _ in records[settle - 300:settle])
    after = records[settle:]
    peak = max(abs(time_error) for time_error, _ in after)
    recovery = None
    for index in range(len(after) - 64):
        if all(codes.gear == 3 for _, codes in after[index:]) and \
                max(abs(time_error) for time_error, _ in after[index:index + 64]) <= before + kick_ps:
            recovery = index
            break
    return before, peak, recovery, min(codes.gear for _, codes in after)


@pytest.mark.parametrize("noise_ps", [0.0, 1.0])
@pytest.mark.parametrize("corner", sorted(UNITS))
def test_ride_through_small_step(corner, noise_ps):
    unit = UNITS[corner]
    step_units = round(0.001 / unit)
    print(f"{corner}: 0.1 % step is {step_units} units of {100 * unit:.5f} %, detector noise {noise_ps} ps rms")
    for sign in (1, -1):
        for offset, settle in ((0.0, 1000), (0.5, 1003), (0.25, 1006)):
            records, twin = settle_and_step(unit, sign * step_units, noise_ps, seed=settle, settle=settle,
                                            offset=offset)
            assert records[settle - 1][1].locked, "not locked before the step"
            before, peak, recovery, lowest = ride_through(records, settle, SETTLED_KICKS * T_REF_PS * unit * logic.FINE_K_UNITS)
            print(f"  step {sign * step_units:+d} units: settled {before:.1f} ps, peak {peak:.0f} ps, "
                  f"back in final gear and settled after {recovery} cycles, lowest gear {lowest}")
            assert all(codes.locked and not codes.lost for _, codes in records[settle:])
            assert lowest < 3 and recovery is not None and recovery < 600
            assert peak < 1000.0


@pytest.mark.parametrize("corner", sorted(UNITS))
def test_large_step_slips_cycles(corner):
    unit = UNITS[corner]
    step_units = round(0.02 / unit)
    records, twin = settle_and_step(unit, step_units, after=400)
    after = [time_error for time_error, _ in records[1000:]]
    wraps = sum(1 for first, second in zip(after, after[1:]) if abs(second - first) > T_REF_PS / 2)
    lost_at = next((index for index, (_, codes) in enumerate(records[1000:]) if codes.lost), None)
    print(f"{corner}: 2 % step of {step_units} units slips {wraps} cycles, loss of lock declared after {lost_at} cycles")
    assert wraps >= 2 and lost_at is not None and lost_at < 300


@pytest.mark.parametrize("noise_ps", [0.0, 1.0, 2.0, 3.0])
@pytest.mark.parametrize("corner", sorted(UNITS))
def test_settled_final_gear_never_backs_off(corner, noise_ps):
    unit = UNITS[corner]
    twin = logic.Tracking(fine_i=4096, gear=3, band_scale=round(1 / (1024 * unit)))
    plant = Plant(unit, 4096 + logic.P_MID + logic.FINE_K_UNITS + 0.37, noise_ps=noise_ps, seed=3)
    codes, spread, longest = twin.codes(), [], 0
    for cycle in range(20000):
        early, time_error, count = plant.step(codes.units)
        codes = twin.step(early, count)
        if cycle >= 2000:
            spread.append(time_error)
            longest = max(longest, twin.streak)
    print(f"{corner}, {noise_ps} ps rms: longest run {longest}, {twin.backoffs} back-offs in 20000 cycles, "
          f"time error {min(spread):.1f} to {max(spread):.1f} ps")
    assert twin.backoffs == 0 and codes.locked and longest <= logic.BACKOFF_RUN[3]


def test_lock_from_gear_0():
    unit = UNITS["tt"]
    twin = logic.Tracking(fine_i=4096 - 200, gear=0, band_scale=round(1 / (1024 * unit)))
    plant = Plant(unit, 4096 + logic.P_MID + logic.FINE_K_UNITS + 0.3, time_error_ps=-3000.0)
    codes, gears = twin.codes(), []
    for cycle in range(3000):
        early, _, count = plant.step(codes.units)
        codes = twin.step(early, count)
        if not gears or gears[-1][1] != codes.gear:
            gears.append((cycle, codes.gear))
        if codes.locked:
            break
    print(f"gear changes {gears}, locked at cycle {cycle}")
    assert codes.locked and [gear for _, gear in gears] == [0, 1, 2, 3] and twin.backoffs == 0


# Cold start: the fine preset comes at most SEARCH_CYCLES after the two start-up waits (checked by tb_search),
# and lock is due within 15 us
LOCK_BUDGET = 750
PRESET_ERROR = 0.015


def wait_cycles(name, path=ROOT / "rtl" / "vmc_sequencer.sv"):
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise AssertionError(f"{path}: no single parameter {name}")
    return int(found[0])


def search_cycles(path=BENCH_DIR / "tb_search.sv"):
    match = re.search(r"localparam int\s+SEARCH_CYCLES\s*=\s*([\d\s+*()]+);", Path(path).read_text())
    if not match:
        raise AssertionError(f"{path}: no SEARCH_CYCLES")
    # Work the sum of whole numbers, the only form the pattern lets through
    return int(eval(match[1], {"__builtins__": {}}))


def cold_start(unit, error, time_error_ps, offset, noise_ps=0.0, seed=1, limit=1500):
    """Cycles from the fine preset to lock with the ring `error` fast, or None."""
    twin = logic.Tracking(fine_i=4096, gear=0, band_scale=round(1 / (1024 * unit)))
    plant = Plant(unit, 4096 + logic.P_MID + 2 * logic.FINE_K_UNITS + offset + error / unit, time_error_ps=time_error_ps,
                  noise_ps=noise_ps, seed=seed)
    codes = twin.codes()
    for cycle in range(1, limit):
        early, _, count = plant.step(codes.units)
        codes = twin.step(early, count)
        if codes.locked or codes.cal_fail:
            break
    return cycle if codes.locked else None


@pytest.mark.parametrize("noise_ps", [0.0, 1.0])
@pytest.mark.parametrize("corner", sorted(UNITS))
def test_cold_start_lock_time(corner, noise_ps):
    unit = UNITS[corner]
    rng = random.Random(17)
    print(f"{corner}: 200 starts with the ring {100 * PRESET_ERROR} % fast and 200 slow at the fine preset, "
          f"random phase, detector noise {noise_ps} ps rms")
    preset_cycles = wait_cycles("BIAS_CYCLES") + wait_cycles("RING_CYCLES") + search_cycles()
    times, misses = [], []
    for sign in (1, -1):
        for start in range(200):
            time_error, offset = rng.uniform(-T_REF_PS / 2, T_REF_PS / 2), rng.random()
            cycles = cold_start(unit, sign * PRESET_ERROR, time_error, offset, noise_ps, seed=start)
            if cycles is None or preset_cycles + cycles > LOCK_BUDGET:
                misses.append((sign, round(time_error), cycles))
            times.append(LOCK_BUDGET if cycles is None else cycles)
    times.sort()
    print(f"  after the preset: median {statistics.median(times):.0f}, 95th percentile {times[int(0.95 * len(times))]}, "
          f"worst {times[-1]} cycles; from the reset release at most {preset_cycles + times[-1]} cycles")
    for miss in misses:
        print("  listed miss (sign, time error in ps, cycles):", miss)
    assert len(misses) <= len(times) // 100


def test_advance_waits_for_middle_of_run():
    # Runs of four decisions in gear 1: the window indicates lock, then the advance waits for the second decision
    twin = logic.Tracking(fine_i=4000, gear=1, band_scale=32)
    symbols = [1, 1, 1, 1, 0, 0, 0, 0] * 12
    history = []
    for symbol in symbols:
        twin.step(symbol)
        history.append((twin.gear, twin.run_length, twin.pending))
    change = next(index for index, (gear, _, _) in enumerate(history) if gear == 2)
    assert history[change][1] == 2 and any(pending for _, _, pending in history[:change])


def test_window_restarts_after_long_run():
    # A run two over the limit in gear 2, still short of the back-off, restarts the window, which then
    # indicates 32 decisions after the run
    twin = logic.Tracking(fine_i=4000, gear=2, band_scale=32)
    run = twin.limits.run_limit[2] + 2
    assert run <= logic.BACKOFF_RUN[2]
    symbols = [1] * run + [0, 0, 1, 1] * 12
    gears = []
    for symbol in symbols:
        gears.append(twin.step(symbol).gear)
    first = gears.index(3)
    # The run is registered one edge late, the window opens with its first opposite decision
    assert run + 32 <= first <= run + 32 + 3, f"advance after {first} decisions"


def test_pull_in_fails_after_a_rest_at_an_end():
    print(f"checking that a pull-in fails {logic.END_LIMIT} cycles after the accumulator reaches the top")
    twin = logic.Tracking(fine_i=8000, gear=0, band_scale=32)
    reached = failed = None
    for cycle in range(200):
        codes = twin.step(1)
        if reached is None and codes.integral == logic.FINE_MAX:
            reached = cycle
        if codes.cal_fail:
            failed = cycle
            break
    assert reached is not None and failed is not None
    assert failed - reached == logic.END_LIMIT


def test_hold_freezes_codes():
    twin = logic.Tracking(fine_i=3000, gear=2, band_scale=32)
    twin.step(1)
    twin.step(1)
    before = twin.step(1)
    assert before.fine_p == 72

    # Check that the filter stops at once and the ring takes its last codes one edge later
    frozen = twin.step(0, hold=True)
    assert (frozen.integral, frozen.fraction, frozen.gear) == (before.integral, before.fraction, before.gear)
    assert frozen.fine_i == frozen.integral != before.fine_i
    for symbol in [1, 0, 1, 1, 0] * 4:
        codes = twin.step(symbol, hold=True)
        assert codes == frozen


def test_defaults_match_rtl():
    text = (ROOT / "rtl" / "vmc_ctrl.sv").read_text()

    def table(name, width):
        match = re.search(rf"{name}\s*=\s*\{{([^}}]*)\}}", text)
        assert match, f"no {name} in vmc_ctrl.sv"
        return tuple(int(value) for value in reversed(re.findall(rf"{width}'d(\d+)", match[1])))

    assert table("GEAR_KICK", 10) == logic.GEAR_KICK
    assert table("INT_RATIO", 6) == logic.INT_RATIO
    assert table("BACKOFF_RUN", 7) == logic.BACKOFF_RUN
    match = re.search(r"parameter int\s+FINE_K_UNITS\s*=\s*(\d+)", text)
    assert match and int(match[1]) == logic.FINE_K_UNITS


def test_fine_k_cell_matches_the_kick():
    print("checking that the stage's fine_k cell, the ring model and the threshold script all take the twin's kick")
    from model.ring import FINE_K_CELL
    sys.path.insert(0, str(ROOT / "rtl"))
    import lock_thresholds

    stage = (ROOT / "spice" / "vmc_stage.spice").read_text()
    unit = re.search(r"^XFB0 .* w=([\d.]+) ", stage, re.MULTILINE)
    cell = re.search(r"^XFK .* w=([\d.]+) ", stage, re.MULTILINE)
    assert unit and cell
    # The cell may carry a trim of under half a unit over its nominal units
    assert 2 * logic.FINE_K_UNITS <= float(cell[1]) / float(unit[1]) < 2 * logic.FINE_K_UNITS + 0.5
    assert FINE_K_CELL == 2 * logic.FINE_K_UNITS == 2 * lock_thresholds.FINE_K_UNITS
    assert logic.Tracking(gear=3).kick(3) == logic.FINE_K_UNITS


def test_lock_limits_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic.lock_limits(tmp_path / "missing.sv")
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("localparam logic [27:0] RUN_LIMIT = {7'd9, 7'd8, 7'd9};\n")
    with pytest.raises(logic.LogicError):
        logic.lock_limits(garbled)
    no_extra = tmp_path / "no_extra.sv"
    no_extra.write_text("localparam logic [27:0] RUN_LIMIT = {7'd9, 7'd9, 7'd9, 7'd9};\n"
                        "localparam logic [31:0] MOVE_RATIO = {8'd32, 8'd32, 8'd28, 8'd28};\n")
    with pytest.raises(logic.LogicError):
        logic.lock_limits(no_extra)
    limits = logic.lock_limits()
    assert limits == logic.LockLimits((11, 11, 11, 12), (6, 10, 16, 32), 2)
    # A 480-unit gear-0 kick allows a move of 90 units, one residue unit and one for the strict comparison
    assert limits.move_limit(0, 480) == 92 and limits.move_limit(3, logic.FINE_K_UNITS) == 4
    assert limits.move_limit(1, 64) < limits.move_limit(0, 64 * 8)


@pytest.mark.parametrize("arguments", [dict(fine_i=8192), dict(gear=4), dict(band_scale=0),
                                       dict(int_ratio=(33, 32, 32, 32)), dict(gear_kick=(1024, 64, 8, 1))])
def test_bad_preset_raises(arguments):
    with pytest.raises(logic.LogicError):
        logic.Tracking(**arguments)

# Model bench

import concurrent.futures
import dataclasses
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import noise as noise_bench  # noqa: E402
from benches import plldeck, ringfit  # noqa: E402
from model import coldstart, logic, loop, noise, ring  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BAND_TABLE = ROOT / "rtl" / "vmc_band_table.sv"
RESULT_FILE = "model_bench.json"
PLOT_FILE = "phase_noise.png"
SOURCES = {"extracted layout": "model, fitted on the ring of extracted stages (kit transistors, Magic's wiring capacitance) at this corner",
           "schematic": "model, fitted on the schematic (transistors of the kit with junction areas and estimated wire loads) at this corner"}

RATIO = 10
REF_PERIOD = 20e-9
TARGET_HZ = 500e6
FREQUENCY_STEP = 0.001
LIMIT_CYCLE_CYCLES = 3000
LIMIT_CYCLE_WINDOW = 2000
STEP_SETTLE = 600
STEP_CYCLES = 12000

# The bandwidth iteration stops when sigma holds its own random part to this share
ITERATION_TOLERANCE = 1e-4
ITERATION_LIMIT = 200
START_BANDWIDTH = 3e6

FIGURE_FORMATS = {"lock_us": ".2f", "headroom_pct": ".2f", "reserve_pct": ".2f", "cold_starts_unlocked": "d",
                  "step_searches": "d", "bandwidth_iterations": "d", "noise_substitutes": "d"}


class BenchError(RuntimeError):
    """A step of the bench that failed or could not be decided."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set; run this bench through signoff")
    settings = {name[8:].lower(): os.environ[name] for name in names}
    settings["temp"] = os.environ.get("SIGNOFF_TEMP")
    return settings


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(entry.ru_utime + entry.ru_stime for entry in usage)


def say(text):
    print(f"model: {text}", flush=True)


def run_name(folder):
    try:
        return str(Path(folder).resolve().relative_to(ROOT))
    except ValueError:
        return str(Path(folder).resolve())


def reset_scale_table(path=BAND_TABLE):
    """The logic's reset band scale table, band 0 first."""
    text = Path(path).read_text()
    match = re.search(r"BAND_SCALE\s*=\s*\{([^}]*)\}", text)
    values = re.findall(r"8'd(\d+)", match[1]) if match else []
    if len(values) != ring.BANDS:
        raise BenchError(f"{path}: no BAND_SCALE of {ring.BANDS} entries")
    return [int(value) for value in reversed(values)]


# Cold starts

def start_runs():
    """Every ratio without a start error and with both signs of it."""
    return [(ratio, sign * coldstart.START_ERROR) for ratio in coldstart.RATIOS for sign in (0, 1, -1)]


def judge_starts(starts, cycles=coldstart.COLD_START_CYCLES):
    """lock_us over every start, headroom_pct and reserve_pct over the starts without a start error, and the
    starts that did not lock.

    A start error stays in the ring for the whole run, so the code that such a start locks at carries the error as
    well as the search's choice, and only the starts without one give the headroom and reserve. A start that never
    locks gives the run's length as its lock time, which is only a lower bound, so the figure fails, and the code
    where it ended still counts toward the headroom and reserve. They are None only when no start ran without a
    start error.
    """
    if not starts:
        raise BenchError("no cold start ran")
    unlocked = [start for start in starts if not start.locked]
    length_us = cycles * REF_PERIOD * 1e6
    lock_us = length_us if unlocked else max(start.lock_us for start in starts)
    plain = [start for start in starts if start.start_error == 0.0]
    headroom = reserve = None
    if plain:
        headroom = min(start.headroom_pct for start in plain)
        reserve = min(start.reserve_pct for start in plain)
    return lock_us, headroom, reserve, unlocked


def start_line(start):
    codes = start.codes
    state = f"locked in {start.lock_us:.2f} us" if start.locked else start.failure
    return (f"N = {start.ratio:2d}, start error {start.start_error * 100:+.1f} %: {state}, band {codes['band']} "
            f"x {codes['x']} y {codes['y']} fine_i {codes['fine_i']}, headroom {start.headroom_pct:.2f} %, "
            f"reserve {start.reserve_pct:.2f} %")


def locked_code(starts):
    """The code at which the N = 10 start without a start error locked."""
    start = next((start for start in starts if start.ratio == RATIO and start.start_error == 0.0), None)
    if start is None or not start.locked:
        raise BenchError(f"the N = {RATIO} cold start without a start error did not lock, so there is no 500 MHz code")
    codes = start.codes
    return ring.Code(band=codes["band"], x=codes["x"], y=codes["y"], fine_i=codes["fine_i"])


# Sampled loop with the logic's twin

def residue_units(law, code):
    """How fast the law runs at the final gear's lock point of code, in units, so that the plant is the law itself."""
    periods = [law.period(dataclasses.replace(code, fine_p=loop.P_MID, fine_k=kick)) for kick in (0, 1)]
    return (REF_PERIOD / RATIO / (sum(periods) / 2) - 1) / loop.unit_share(law, code)


def twin(code, scale):
    return logic.Tracking(fine_i=code.fine_i, gear=loop.FINAL_GEAR, band_scale=scale)


def final_gear_filter(scale):
    """The final gear's kick and integral step in units, from the twin's reset table in a band of this scale."""
    tracking = logic.Tracking(gear=loop.FINAL_GEAR, band_scale=scale)
    kick = tracking.kick(loop.FINAL_GEAR)
    return float(kick), kick * tracking.int_ratio[loop.FINAL_GEAR] / 256


def limit_cycle(law, code, scale):
    """The noiseless final gear at code: the detector input's rms, span and period of its limit cycle."""
    tracking = twin(code, scale)
    record = loop.sampled_loop(law, code, tracking, LIMIT_CYCLE_CYCLES, counter=loop.FrequencyCounter(),
                               ratio=RATIO, ref_period=REF_PERIOD, frequency_error_units=residue_units(law, code))
    gears = record.gear[-LIMIT_CYCLE_WINDOW:]
    if np.any(gears != loop.FINAL_GEAR) or not tracking.locked or tracking.lost or tracking.cal_fail:
        raise BenchError(f"the noiseless final gear did not hold: gears {sorted(set(gears.tolist()))}, "
                         f"locked {tracking.locked}, lost {tracking.lost}, cal_fail {tracking.cal_fail}")
    sigma = loop.detector_sigma(record, LIMIT_CYCLE_WINDOW)
    span, period = loop.limit_cycle(record, LIMIT_CYCLE_WINDOW)
    kick, _ = final_gear_filter(scale)
    return {"sigma_s": sigma, "span_s": span, "period_cycles": period, "kick_s": kick * record.kick}


def step_run(law, code, scale, step):
    """A step of the ring's frequency in lock, through the twin with its counter.

    A count out of range or fine_i at an end sets the twin's lost flag, after which the logic searches again.
    """
    tracking = twin(code, scale)
    counter = loop.FrequencyCounter()
    result = loop.frequency_step_run(law, code, tracking, step, settle=STEP_SETTLE, cycles=STEP_CYCLES, counter=counter,
                                     ratio=RATIO, ref_period=REF_PERIOD, frequency_error_units=residue_units(law, code))
    after = result.run.gear[STEP_SETTLE:]
    recovery_us = None if result.recovery_cycles is None else result.recovery_cycles * REF_PERIOD * 1e6
    return {"step": step, "units": result.units, "peak_ps": result.peak_error * 1e12, "recovery_us": recovery_us,
            "slipped": result.slipped, "lost": bool(tracking.lost), "cal_fail": bool(tracking.cal_fail),
            "search": bool(tracking.lost or tracking.cal_fail), "locked_before": bool(result.run.locked[STEP_SETTLE - 1]),
            "locked_after": bool(tracking.locked), "lowest_gear": int(after.min()), "backoffs": tracking.backoffs,
            "counts": sorted(set(counter.counts)), "run_us": (STEP_CYCLES - STEP_SETTLE) * REF_PERIOD * 1e6}


def report_twin(cycle, steps, scale, record, figures):
    say(f"noiseless final gear with the twin at the locked code (band scale {scale}): limit cycle {cycle['span_s'] * 1e12:.2f} ps "
        f"peak to peak, period {cycle['period_cycles']:.1f} cycles, {cycle['sigma_s'] * 1e12:.4f} ps rms at the detector, "
        f"one kick {cycle['kick_s'] * 1e12:.3f} ps")
    for entry in steps:
        recovery = "not settled" if entry["recovery_us"] is None else f"settled after {entry['recovery_us']:.2f} us"
        say(f"{entry['step'] * 100:+.1f} % step ({entry['units']:+.1f} units) in lock: peak {entry['peak_ps']:.1f} ps, "
            f"{recovery}, lowest gear {entry['lowest_gear']}, {entry['backoffs']} back-offs, counts {entry['counts']}, "
            f"locked before {entry['locked_before']}, after {entry['locked_after']}, "
            f"{'a loss of lock and a new search' if entry['search'] else 'no loss of lock and no search'}"
            + (", slipped" if entry["slipped"] else ""))
    record["limit_cycle"] = cycle
    record["steps"] = steps
    figures["step_peak_ps"] = max(entry["peak_ps"] for entry in steps)
    unsettled = [entry for entry in steps if entry["recovery_us"] is None]
    figures["step_recovery_us"] = (max(entry["run_us"] for entry in unsettled) if unsettled
                                   else max(entry["recovery_us"] for entry in steps))
    if unsettled:
        say("a step did not settle within its run, so step_recovery_us gives the run's length")
    figures["step_searches"] = sum(entry["search"] for entry in steps)


# Linearised loop and the noise

def transfers(linear):
    """Low pass and high pass of the linearised loop over offsets in Hz.

    The sampled loop's transfers repeat every reference frequency, so they are taken up to half of it, and
    above that the loop passes the ring and stops the inputs.
    """
    nyquist = 0.5 / linear.ref_period

    def low_pass(f):
        f = np.asarray(f, dtype=float)
        value = np.zeros(f.shape, dtype=complex)
        inside = f <= nyquist
        value[inside] = linear.closed_loop(f[inside])
        return value

    def high_pass(f):
        f = np.asarray(f, dtype=float)
        value = np.ones(f.shape, dtype=complex)
        inside = f <= nyquist
        value[inside] = linear.ring_to_output(f[inside])
        return value

    return low_pass, high_pass


def solve_bandwidth(random_of, unit, sigma_limit_cycle, kick, integral, start_random):
    """The final gear's linear loop at the fixed point of its bandwidth and the random time error at the detector.

    sigma is the limit cycle's rms and the random part's rms added in power, and random_of(linear) gives the random
    part that a linear loop leaves. The iteration starts from start_random and stops when the sigma that a loop's own
    random part gives is within ITERATION_TOLERANCE of the sigma that the loop was built with. It fails after
    ITERATION_LIMIT loops.
    """
    sigma = math.hypot(sigma_limit_cycle, start_random)
    history = []
    for iteration in range(1, ITERATION_LIMIT + 1):
        linear = loop.LinearLoop(unit=unit, sigma=sigma, ref_period=REF_PERIOD, ratio=RATIO, kick=kick,
                                 integral=integral)
        try:
            bandwidth = linear.bandwidth()
        except loop.LoopError as error:
            raise BenchError(f"bandwidth iteration {iteration}: {error}") from None
        random = random_of(linear)
        implied = math.hypot(sigma_limit_cycle, random)
        mismatch = implied / sigma - 1
        history.append({"iteration": iteration, "sigma_s": sigma, "gain": linear.gain, "bandwidth_hz": bandwidth,
                        "random_s": random, "mismatch": mismatch})
        say(f"bandwidth iteration {iteration}: sigma {sigma * 1e12:.4f} ps, gain {linear.gain:.5f} a cycle, bandwidth "
            f"{bandwidth / 1e6:.5f} MHz, random part {random * 1e12:.4f} ps, sigma from it {mismatch * 100:+.4f} % off")
        if abs(mismatch) < ITERATION_TOLERANCE:
            return linear, history

        # Move halfway toward the new sigma, in ratio
        # Where the random part falls as the loop slows, the plain step overshoots by about as much as it moves and
        # the iteration cycles between two bandwidths, so every step is halved.
        sigma = math.sqrt(sigma * implied)
    raise BenchError(f"the bandwidth did not converge in {ITERATION_LIMIT} iterations "
                     f"(sigma {history[-1]['mismatch'] * 100:+.4f} % off its own random part)")


# Whole bench

def run(settings, record, figures):
    """Run every part of the bench, filling record (written as JSON) and figures (printed) as each part ends."""
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])
    started = cpu_seconds()
    stage = ringfit.stage_source(settings["netlist"])
    record |= {"corner": settings["corner"], "source": SOURCES[stage], "commit": ringfit.commit(), "run": run_name(folder),
               "temperature_c": settings.get("temp"), "vdd_v": vdd}
    say(f"corner {settings['corner']}; every figure comes from the {SOURCES[stage]}")

    # Fit the ring's law
    say("ring fit: four decks of codes, two at a time")
    fit_folder = folder / "ringfit"
    result = ringfit.characterise(fit_folder, settings["header"], settings["netlist"], vdd, settings["process"])
    law, errors = ringfit.fit(result, vdd)
    ringfit.report(result, law, errors)
    fit_path = ringfit.write_fit(fit_folder, result, law, errors, settings["corner"], source=stage)
    figures["period_law_error_pct"] = ring.period_law_error_pct(law, result.measurements)
    record["ring_fit"] = {"run": run_name(fit_path), "law": law.to_dict(), "cpu_seconds": result.cpu_seconds,
                          "period_law_error_pct": figures["period_law_error_pct"],
                          "held_out": [step.name for step in result.steps if step.role == "held out"]}
    fitted = cpu_seconds()

    # Start the logic cold beside the detector's noise runs
    scale_table = reset_scale_table()
    say(f"cold starts of the logic in cocotb around the fitted law, with the logic's reset band scale table {scale_table}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        starting = pool.submit(coldstart.cold_starts, law, start_runs(), None, coldstart.COLD_START_CYCLES,
                               folder / "coldstart")
        detecting = pool.submit(noise_bench.detector_noise, settings, folder / "noise" / "detector")
        starts = starting.result()
        detector = detecting.result()
    started_cold = cpu_seconds()
    for start in starts:
        say(start_line(start))
    lock_us, headroom, reserve, unlocked = judge_starts(starts)
    record["cold_starts"] = {"run": run_name(folder / "coldstart"), "cycles": coldstart.COLD_START_CYCLES,
                             "scale_table": scale_table, "starts": [start.to_dict() for start in starts]}
    figures["lock_us"] = lock_us
    figures["cold_starts_unlocked"] = len(unlocked)
    if unlocked:
        say(f"{len(unlocked)} of {len(starts)} starts did not lock within {lock_us:.0f} us, so lock_us gives the run's "
            "length, and headroom_pct and reserve_pct take the codes where those starts ended")
    else:
        say("headroom_pct and reserve_pct come from the starts without a start error, lock_us from every start")
    if headroom is not None:
        figures["headroom_pct"] = headroom
        figures["reserve_pct"] = reserve

    # Stop here when N = 10 found no code, since the loop's own figures need one
    try:
        code = locked_code(starts)
    except BenchError as error:
        say(f"{error}; bandwidth_mhz, rj_ps and the step figures are not given")
        record["failure"] = str(error)
        return
    try:
        law_code, law_fine_i = ring.search_code(law, TARGET_HZ)
        placed = f"the law puts {TARGET_HZ / 1e6:g} MHz at band {law_code.band} y {law_code.y} fine_i {law_fine_i:.1f}"
    except ring.RingLawError as error:
        placed = f"the law gives {TARGET_HZ / 1e6:g} MHz at no code ({error})"
    scale = scale_table[code.band]
    say(f"N = {RATIO} locked at band {code.band} x {code.x} y {code.y} fine_i {code.fine_i}; {placed}")
    record["locked_code"] = code.to_dict()

    # Run the noise simulations at the locked code beside the twin's runs
    noise_code = plldeck.Code(band=code.band, x=code.x, y=code.y, fine_i=code.fine_i, n=RATIO)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        measuring = pool.submit(noise_bench.simulate, settings, noise_code, detector)
        cycle = limit_cycle(law, code, scale)
        steps = [step_run(law, code, scale, sign * FREQUENCY_STEP) for sign in (1, -1)]
        report_twin(cycle, steps, scale, record, figures)
        measured = measuring.result()
    measured_at = cpu_seconds()

    # Close the loop on the noise
    parts = noise.sources(measured.ring, measured.supply, measured.detector, 1 / REF_PERIOD)
    kick, integral = final_gear_filter(scale)
    unit = loop.unit_share(law, code)
    start = noise.detector_error_rms(parts, noise.stand_in_loop(START_BANDWIDTH)[1])
    random_of = lambda linear: noise.detector_error_rms(parts, transfers(linear)[1])
    linear, history = solve_bandwidth(random_of, unit, cycle["sigma_s"], kick, integral, start)
    bandwidth = linear.bandwidth()
    random = history[-1]["random_s"]
    say(f"bandwidth converged in {len(history)} iterations: the sigma that the loop's own random part gives is "
        f"within {ITERATION_TOLERANCE * 100:g} % of the sigma it was built with")
    say(f"sigma at the detector {linear.sigma * 1e12:.4f} ps: limit cycle {cycle['sigma_s'] * 1e12:.4f} ps, "
        f"random {random * 1e12:.4f} ps; bang-bang gain {linear.gain:.4f} a cycle for a unit of {unit * 100:.5f} %, "
        f"kick {kick:g} units and integral step {integral:g} units a decision")
    low_pass, high_pass = transfers(linear)
    note = (f"final gear linearised at sigma {linear.sigma * 1e12:.2f} ps, bandwidth {bandwidth / 1e6:.2f} MHz "
            f"(bang-bang loop, D = {linear.delay})")
    estimate = noise_bench.finish(settings, measured, parts, low_pass, high_pass, law.beta, RATIO / REF_PERIOD, note)
    noise_bench.report(estimate)
    noise_figures = estimate["figures"]
    law = dataclasses.replace(law, sigma_tp=noise_figures["sigma_tp_fs"] * 1e-15)
    figures["bandwidth_mhz"] = bandwidth / 1e6
    figures["sigma_limit_cycle_ps"] = cycle["sigma_s"] * 1e12
    figures["sigma_random_ps"] = random * 1e12
    figures["bandwidth_iterations"] = len(history)
    figures["rj_ps"] = noise_figures["rj_ps"]
    for name in noise.SOURCES:
        key = f"rj_{name.replace(' ', '_')}_ps"
        figures[key] = noise_figures[key]
    figures["sigma_tp_fs"] = noise_figures["sigma_tp_fs"]
    figures["period_jitter_white_fs"] = noise_figures["period_jitter_white_fs"]
    figures["noise_substitutes"] = len(measured.substitutions)
    say("rj_ps is an estimate from .noise and the impulse sensitivity function through the linearised loop, "
        "not a simulated jitter")
    record["bandwidth"] = {"iterations": history, "tolerance": ITERATION_TOLERANCE, "start_random_s": start,
                           "bandwidth_hz": bandwidth, "sigma_s": linear.sigma,
                           "gain": linear.gain, "unit": unit, "kick": kick, "integral": integral}
    record["noise"] = {"run": run_name(folder / "noise"), "code": dataclasses.asdict(noise_code), "figures": noise_figures,
                       "substitutions": measured.substitutions}
    record["law"] = law.to_dict()

    # Draw the phase noise by source
    plot = folder / PLOT_FILE
    drawn = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_phase_noise.py"), str(folder / "phase_noise.json"),
                            f"{run_name(folder)} (model bench)", str(plot)], capture_output=True, text=True)
    if drawn.returncode != 0:
        raise BenchError(f"the phase noise plot failed: {drawn.stderr.strip() or drawn.stdout.strip()}")
    say(f"phase noise by source drawn in {run_name(plot)}")

    # Count the CPU time
    finished = cpu_seconds()
    record["cpu_seconds"] = {"ring_fit": fitted - started, "cold_starts_and_detector_noise": started_cold - fitted,
                             "noise_and_twin": measured_at - started_cold, "loop_closure_and_plot": finished - measured_at,
                             "total": finished - started}
    say("CPU minutes: " + ", ".join(f"{name.replace('_', ' ')} {seconds / 60:.2f}"
                                    for name, seconds in record["cpu_seconds"].items()))
    figures["model_cpu_min"] = (finished - started) / 60


def main(settings):
    """Run the model bench at one corner, print its figures, and return the exit status."""
    record, figures = {}, {}
    status = 0
    try:
        run(settings, record, figures)
    except (BenchError, RuntimeError, OSError, ValueError, subprocess.SubprocessError) as error:
        say(f"failed: {error}")
        record["failure"] = str(error)
        status = 1

    # Print the figures, the ring fit's own already printed
    for name, value in figures.items():
        if name != "period_law_error_pct":
            print(f"{name} = {value:{FIGURE_FORMATS.get(name, '.4g')}}", flush=True)
    record["figures"] = figures
    path = Path(settings["dir"]) / RESULT_FILE
    path.write_text(json.dumps(record, indent=1, default=float) + "\n")
    say(f"results written to {run_name(path)}")
    return status


if __name__ == "__main__":
    sys.exit(main(environment()))

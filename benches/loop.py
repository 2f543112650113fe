# Loop bench

import concurrent.futures
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import plldeck, ringfit  # noqa: E402
from model import logic, loopcheck, ring, waveform  # noqa: E402
from model import loop as loop_model  # noqa: E402

TARGET_HZ = 500e6
RATIO = 10
REFERENCE_PERIOD = plldeck.REFERENCE_PERIOD

# KLU reads the same periods to 0.03 ps and takes about a third less CPU time than the default solver
SPICE_OPTIONS = "klu"

# Preset and transistor runs start alike and are judged after the ring's start
START = 40e-9
PRESET_WINDOW = 24e-9
SECANT_UNITS = 64
TRANSISTOR_CYCLES = 10
TRANSISTOR_GEAR = 1
PHASE_STEP_KICKS = 2
DECISION_MARGIN_PS = 1.0
DETECTOR_OFFSET_LIMIT_PS = 40.0

# Settling run
REFERENCE_DELAY = 5e-9
PHASE_STEP = 20e-12
# The lock flag waits for a count in range, done near cycle 134 and again near cycle 268, so the run settles
# past the second count
SETTLE_CYCLES = 300
MEASURE_CYCLES = 60
SETTLE_MAX_STEP = 200e-12
# The twin's noiseless final gear stays within 4.3 kicks of its mean at tt for any frequency residue
LIMIT_CYCLE_KICKS = 6


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loop: {', '.join(missing)} not set; run this bench through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def in_parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        return list(pool.map(lambda job: job(), jobs))


def rising(wave, name, vdd, start=0.0, minimum=2):
    keep = wave["time"] >= start
    return waveform.crossings(wave["time"][keep], wave[name][keep], vdd / 2, "rise", minimum)


def run_deck(settings, tag, deck_text):
    """Run one deck in its own folder and report its CPU time."""
    folder = Path(settings["dir"]) / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    run = plldeck.run_ngspice(folder / "deck.sp", folder / "run.log")
    settings.setdefault("cpu", {})[tag] = run.cpu_seconds
    print(f"loop: {tag} run took {run.cpu_seconds / 60:.2f} CPU min, {run.timepoints} time points", flush=True)
    return folder, run


# Ring fit

def fitted_code(settings):
    """The ring's law fitted at this corner, the code it gives for the target, its unit and the running vring."""
    vdd = float(settings["vdd"])
    result = ringfit.characterise(Path(settings["dir"]) / "ringfit", settings["header"], settings["netlist"], vdd,
                                  settings["process"])
    law, errors = ringfit.fit(result, vdd)
    ringfit.report(result, law, errors)
    settings.setdefault("cpu", {})["ringfit"] = result.cpu_seconds
    print(f"loop: ringfit runs took {result.cpu_seconds / 60:.2f} CPU min", flush=True)

    # Take the search's code on the law, held as the preset run holds it
    found, fine = ring.search_code(law, TARGET_HZ)
    code = plldeck.Code(band=found.band, x=found.x, y=found.y, fine_i=found.fine_i, n=RATIO)
    unit = law.unit(code.band, code.fine_units)

    # Start the ring's high nodes at the vring of the fitted code nearest the target
    nominal = [(abs(entry.period * TARGET_HZ - 1), level)
               for step, entry, level in zip(result.steps, result.measurements, result.vring) if step.role != "supply"]
    vring = min(nominal)[1]
    print(f"loop: the law puts {TARGET_HZ / 1e6:g} MHz at band {code.band} x {code.x} y {code.y} fine_i {fine:.1f}, "
          f"unit {unit * 100:.5f} % of the period, vring {vring:.4f} V", flush=True)
    return law, code, unit, vring


# Preset

@dataclasses.dataclass
class Preset:
    code: plldeck.Code
    frequency: float
    error_units: float
    divider_edge: float
    ref_pin_delay: float
    vring: float | None = None
    gate: float | None = None


def preset_run(settings, code, unit, vring, tag="preset", gate=None):
    """The transistor deck with the logic holding the code, measured after the ring's start."""
    vdd = float(settings["vdd"])
    folder = Path(settings["dir"]) / tag
    folder.mkdir(parents=True, exist_ok=True)
    vvp = plldeck.compile_logic(folder, code, TRANSISTOR_GEAR, plldeck.HOLD)
    stop = START + PRESET_WINDOW
    deck = plldeck.transistor_deck(settings["header"], settings["netlist"], vvp, code, START, START + REFERENCE_PERIOD / 4,
                                   stop, "wave.txt", vring, options=SPICE_OPTIONS, gate=gate)
    print(f"loop: preset run, band {code.band} fine_i {code.fine_i}, held by the logic, window {START * 1e9:.0f} to "
          f"{stop * 1e9:.0f} ns", flush=True)
    run_deck(settings, tag, deck)
    wave = waveform.read_wrdata(folder / "wave.txt", ["v(clk_out)", "v(div)", "v(ref)", "v(xpll.vring)", "v(xpll.xheader.gate)"])

    # Show the start, then measure the window
    periods = np.diff(rising(wave, "v(clk_out)", vdd)) * 1e12
    print(f"loop: preset run periods from the start, ps: {' '.join(f'{period:.2f}' for period in periods[:12])}", flush=True)
    edges = rising(wave, "v(clk_out)", vdd, START)
    half = edges.size // 2
    frequency = waveform.frequency(edges)
    drift = (1 / waveform.frequency(edges[half:]) - 1 / waveform.frequency(edges[:half + 1])) * 1e12
    error_units = (1 / TARGET_HZ - 1 / frequency) / (unit / TARGET_HZ)
    print(f"loop: preset run {frequency / 1e6:.4f} MHz over the window, second half {drift:+.3f} ps a period against the first, "
          f"so the code needs {error_units:+.2f} units", flush=True)
    divider_edge = rising(wave, "v(div)", vdd, START, 1)[0]
    ref_pin_delay = rising(wave, "v(ref)", vdd, START - 1e-9, 1)[0] - START

    # Average vring and the header gate over whole ring cycles of the window
    inside = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
    times = wave["time"][inside]
    running = [float(np.trapezoid(wave[name][inside], times) / (times[-1] - times[0]))
               for name in ("v(xpll.vring)", "v(xpll.xheader.gate)")]
    print(f"loop: preset run vring {running[0]:.4f} V, header gate {running[1] * 1e3:.3f} mV over the window", flush=True)
    return Preset(code, frequency, error_units, divider_edge, ref_pin_delay, *running)


def measured_unit(first, second):
    """The period's share per fine unit between two preset runs."""
    span = second.code.fine_units - first.code.fine_units
    share = math.log(first.frequency / second.frequency) / span if span else math.nan
    if not math.isfinite(share) or share <= 0:
        raise RuntimeError(f"preset runs at fine_i {first.code.fine_i} and {second.code.fine_i} give a fine unit of "
                           f"{share!r}, which is not positive")
    return share


def anchored_law(law, code, unit):
    """The law with its unit weight set so that its unit at the final gear's lock point of code is unit."""
    units = code.fine_i + logic.P_MID + logic.FINE_K_UNITS
    bits = [(code.band >> bit) & 1 for bit in range(len(law.band_weights))]
    weight = sum(value * bit for value, bit in zip(law.band_weights, bits))
    return dataclasses.replace(law, unit_weight=unit * (1 + weight) / (1 - unit * units))


def corrected(first, unit, second=None):
    """The preset code moved by the measured error, and the divider edge it predicts.

    With a second run the step is the secant through both, since the unit changes by several per cent over a
    few hundred units.
    """
    base = second or first
    step = base.error_units
    if second is not None and second.error_units != first.error_units:
        step = -second.error_units * (second.code.fine_i - first.code.fine_i) / (second.error_units - first.error_units)
    fine = int(round(min(8191, max(0, base.code.fine_i + step))))
    code = dataclasses.replace(base.code, fine_i=fine)
    applied = fine - base.code.fine_i
    divider_edge = base.divider_edge * (1 + applied * unit)
    print(f"loop: corrected code fine_i {fine} ({applied:+d} units), predicted divider edge {divider_edge * 1e9:.4f} ns", flush=True)
    return code, divider_edge, base


# Settling run

def settling_run(settings, code, fit, ref_pin_delay):
    """Final gear from the code with a 20 ps phase step, ring and divider behavioural."""
    folder = Path(settings["dir"]) / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = plldeck.compile_logic(folder, code, 3, plldeck.TRACK)
    stop = REFERENCE_DELAY + (SETTLE_CYCLES + MEASURE_CYCLES + 1) * REFERENCE_PERIOD
    div_delay = REFERENCE_DELAY + ref_pin_delay + PHASE_STEP
    deck = plldeck.behavioural_deck(settings["header"], settings["netlist"], vvp, code, fit, REFERENCE_DELAY, div_delay, stop,
                                    "wave.txt", SETTLE_MAX_STEP)
    print(f"loop: settling run, {SETTLE_CYCLES} + {MEASURE_CYCLES} reference cycles, phase step {PHASE_STEP * 1e12:.0f} ps", flush=True)
    run_deck(settings, "settling", deck)
    return folder, div_delay


def judge_settling(settings, folder, fit, div_delay, unit):
    vdd = float(settings["vdd"])
    wave = waveform.read_wrdata(folder / "wave.txt", ["v(div)", "v(ref)", "v(deviation)"])
    references = rising(wave, "v(ref)", vdd)
    error = waveform.time_error(rising(wave, "v(div)", vdd), references) * 1e12
    np.savetxt(folder / "time_error.txt", error, fmt="%.4f", header="time error at each reference edge, ps")
    kick_ps = REFERENCE_PERIOD * unit * logic.FINE_K_UNITS * 1e12
    bound = LIMIT_CYCLE_KICKS * kick_ps

    # Judge the limit cycle about its mean, since the detector's static offset is a row of its own
    offset = float(np.mean(error[-MEASURE_CYCLES:]))
    held, error_pp = waveform.settled(error - offset, MEASURE_CYCLES, bound)
    print(f"loop: settling run time error, first {error[0]:+.1f} ps, last {MEASURE_CYCLES} cycles {error[-MEASURE_CYCLES:].min():+.1f} to "
          f"{error[-MEASURE_CYCLES:].max():+.1f} ps about {offset:+.1f} ps, against +-{bound:.1f} ps ({LIMIT_CYCLE_KICKS} kicks of {kick_ps:.2f} ps)",
          flush=True)

    # Read the lock flag from the logic's own log
    rows = loopcheck.read_log(folder / "cosim.log")
    flags = [row["locked"] for row in rows]
    flag_held = len(flags) >= SETTLE_CYCLES + MEASURE_CYCLES and all(flags[-MEASURE_CYCLES:])
    first = flags.index(1) if 1 in flags else None
    print(f"loop: lock flag first set at cycle {first}, held over the last {MEASURE_CYCLES} cycles: {flag_held}", flush=True)

    # Read the counter's windows from the logic's count log
    counts = loopcheck.read_counts(folder / "counts.log")
    cycles = loopcheck.count_cycles(counts, rows)
    listed = ", ".join(f"{entry['count']}{' (timed out)' if entry['timed_out'] else ''} at cycle {cycle}"
                       for entry, cycle in zip(counts, cycles))
    print(f"loop: settling run counts {listed}, in range {logic.TRACK_WINDOW - 1} to {logic.TRACK_WINDOW + 1}", flush=True)

    # Measure the output clock over the settled cycles
    phase = (wave["time"] - div_delay) / fit["period"] + wave["v(deviation)"]
    edges = waveform.phase_edges(wave["time"], phase)
    edges = edges[edges >= references[-MEASURE_CYCLES]]
    jitter = waveform.dj_pp(edges, 1 / TARGET_HZ)
    spur = waveform.spurs_dbc(edges, 1 / TARGET_HZ, reference_period=REFERENCE_PERIOD, window="hann")
    print(f"loop: settling run output, {edges.size} edges, largest spur at {spur.offset_hz / 1e6:.2f} MHz "
          f"with {spur.resolution_hz / 1e3:.0f} kHz resolution", flush=True)
    return held and flag_held, jitter, spur.level_dbc, error_pp


# Transistor run

def transistor_run(settings, code, divider_edge, step, ref_pin_delay, vring, gate):
    """Ten reference cycles with every block as transistors, from the corrected code with a phase step."""
    folder = Path(settings["dir"]) / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = plldeck.compile_logic(folder, code, TRANSISTOR_GEAR, plldeck.TRACK)

    # Put the first reference edge the step ahead of the predicted divider edge, and release the reset after it,
    # so the first decision registered is the detector's own at that edge
    delay = divider_edge - step - ref_pin_delay
    stop = delay + TRANSISTOR_CYCLES * REFERENCE_PERIOD + 3e-9
    deck = plldeck.transistor_deck(settings["header"], settings["netlist"], vvp, code, delay, delay + REFERENCE_PERIOD / 4, stop,
                                   "wave.txt", vring, options=SPICE_OPTIONS, gate=gate)
    print(f"loop: transistor run, gear {TRANSISTOR_GEAR}, {TRANSISTOR_CYCLES} reference cycles from {delay * 1e9:.3f} ns, "
          f"phase step {step * 1e12:.1f} ps", flush=True)
    _, run = run_deck(settings, "transistor", deck)
    return folder, delay, stop, run


@dataclasses.dataclass
class TransistorResult:
    ok: bool
    miscounts: int | None = None
    power_mw: float | None = None
    error_ps: np.ndarray | None = None
    error_pp_ps: float | None = None
    start_units: float | None = None
    threshold_ps: float | None = None
    model_start: int | None = None


def judge_transistor(settings, folder, delay, code, unit, step):
    vdd = float(settings["vdd"])
    wave = waveform.read_wrdata(folder / "wave.txt", ["v(clk_out)", "v(div)", "v(ref)", "i(vdd)"])
    references = rising(wave, "v(ref)", vdd, delay - 1e-9)
    dividers = rising(wave, "v(div)", vdd, delay - 5e-9)
    clocks = rising(wave, "v(clk_out)", vdd)
    power = waveform.average_power(wave["time"], wave["i(vdd)"], vdd, references[0], references[-1]) * 1e3
    result = TransistorResult(False, power_mw=power)

    try:
        # Count output cycles between divider edges
        counts = loopcheck.cycles_per_division(dividers, clocks)
        result.miscounts = sum(count != code.n for count in counts)
        print(f"loop: transistor run output cycles per divider cycle: {counts}", flush=True)

        # Measure the ring before the logic's first code change
        rows = [row for row in loopcheck.read_log(folder / "cosim.log") if row["time_ps"] * 1e-12 > delay - 1e-9]
        first = loopcheck.first_action(rows)
        start = clocks[(clocks >= START) & (clocks <= references[first])]
        period = 1 / waveform.frequency(start)
        result.start_units = (period * TARGET_HZ - 1) / unit
        error = waveform.time_error(dividers, references) * 1e12
        result.error_ps = error
        np.savetxt(folder / "time_error.txt", error, fmt="%.4f", header="time error at each reference edge, ps")
        print(f"loop: transistor run starts {abs(result.start_units):.2f} units {'slow' if result.start_units > 0 else 'fast'}, "
              f"time error by cycle, ps: "
              f"{' '.join(f'{value:+.1f}' for value in error)}", flush=True)

        # Check each link of the correction: detector against the time error, codes against the decision
        # The logic acts some edges after the reset release, so the decisions are taken from the row before its
        # first code change, which holds the detector's decision at the edge before that.
        decisions = [row["early"] for row in rows[first - 1:]]
        error = error[first - 2:first - 2 + len(decisions)]
        detector = loopcheck.decision_errors(decisions, error, DECISION_MARGIN_PS, DETECTOR_OFFSET_LIMIT_PS)
        wrong_responses = loopcheck.response_errors(rows[first - 1:])

        # Find the edge that the first code change shows in
        kick_units = logic.scaled_kick(TRANSISTOR_GEAR, logic.GEAR_KICK[TRANSISTOR_GEAR], plldeck.band_scale(code.band))
        kick_ps = kick_units * unit * REFERENCE_PERIOD * 1e12
        shown = loopcheck.first_response(result.error_ps, kick_ps)
        result.model_start = shown - 3
        print(f"loop: transistor run decision at edge {first - 2} registered at edge {first - 1}, filter codes moved at "
              f"edge {first} and reached the ring at {first + 1}, first seen in the time error at edge {shown}, so "
              f"{shown - first + 2} edges from decision to "
              f"time error", flush=True)

        # Check the response to the step as a whole
        response = loopcheck.step_response(decisions, error, step * 1e12)
    except (waveform.WaveformError, loopcheck.LoopCheckError) as failure:
        print(f"loop: transistor run not judged: {failure}", flush=True)
        return result
    print(f"loop: transistor run {detector.wrong} of {len(decisions)} decisions against every detector threshold, "
          f"threshold between {detector.low:+.1f} and {detector.high:+.1f} ps, {wrong_responses} code steps against the decision, "
          f"ring gain {'positive' if unit > 0 else 'not positive'}", flush=True)
    print(f"loop: transistor run step response: {response.summary}", flush=True)
    result.error_pp_ps = response.settled_pp
    result.threshold_ps = (detector.low + detector.high) / 2
    result.ok = result.miscounts == 0 and detector.wrong == 0 and wrong_responses == 0 and unit > 0 and response.passed
    return result


def phase_step_error(law, code, measured, step, start_units, offset, unit=None, make_logic=None):
    """The model's largest error on the transistor run's phase step, in % of the step.

    measured begins at the edge at which the twin starts, so that the twin's first code change shows in the
    same edge as the run's (the twin registers the decision of the edge before its start). offset is the
    detector threshold that the run's own decisions give, start_units how slow the held code ran, and unit the
    fine unit measured at the code, which replaces the law's there. The twin's plant is anchored at the final
    gear's mean, a kick below the held fine_k cell, so the held code's error takes that kick.
    """
    scale = plldeck.band_scale(code.band)
    model_code = ring.Code(band=code.band, x=code.x, y=code.y, fine_i=code.fine_i)
    law = anchored_law(law, code, unit) if unit else law
    held_units = code.fine_units - (code.fine_i + logic.P_MID + logic.FINE_K_UNITS)
    make_logic = make_logic or (lambda preset, gear: logic.Tracking(fine_i=preset.fine_i, gear=gear, band_scale=scale))
    predicted = loop_model.predict_phase_step(law, model_code, TRANSISTOR_GEAR, RATIO, measured[0] * 1e-12,
                                              held_units - start_units, len(measured), make_logic, offset=offset * 1e-12)
    predicted = np.asarray(predicted) * 1e12
    return loop_model.phase_step_error_pct(measured, predicted, step * 1e12), predicted


def loop_bench(settings):
    # Fit the ring, then hold the law's code with the logic and correct it
    law, code, unit, vring = fitted_code(settings)
    preset = preset_run(settings, code, unit, vring)
    code, divider_edge, preset = corrected(preset, unit)

    # Measure a second code at least SECANT_UNITS from the first, and take the fine unit from the two
    # The law's unit was 7 % under the ring's own at tt, and one step by it left the ring about 20 units off.
    first = preset
    probe = code
    if abs(code.fine_i - first.code.fine_i) < SECANT_UNITS:
        away = SECANT_UNITS if first.code.fine_i + SECANT_UNITS <= 8191 else -SECANT_UNITS
        probe = dataclasses.replace(code, fine_i=first.code.fine_i + away)
    second = preset_run(settings, probe, unit, first.vring, "preset_second", first.gate)
    law_unit, unit = unit, measured_unit(first, second)
    print(f"loop: fine unit over fine_i {first.code.fine_i} to {second.code.fine_i} {unit * 100:.5f} % of the period, "
          f"law {law_unit * 100:.5f} %", flush=True)
    code, divider_edge, preset = corrected(first, unit, second)

    # Anchor the fitted law at the preset's measured period, so the settling run starts on frequency
    # The final gear toggles fine_k about a mean one kick below the held cell, so the settling run's fine_i
    # takes that kick back.
    fit = {"period": 1 / preset.frequency, "unit": unit, "units": preset.code.fine_units}
    settle_code = dataclasses.replace(code, fine_i=min(8191, code.fine_i + logic.FINE_K_UNITS))
    kick = logic.GEAR_KICK[TRANSISTOR_GEAR] / 32768 * REFERENCE_PERIOD
    step = PHASE_STEP_KICKS * kick

    # Run the two halves side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, settings, settle_code, fit, preset.ref_pin_delay)
        transistor = pool.submit(transistor_run, settings, code, divider_edge, step, preset.ref_pin_delay, preset.vring,
                                 preset.gate)
        transistor_folder, delay, stop, run = transistor.result()
        settling_folder, div_delay = settling.result()

    # Judge both runs; a slip or an undecided check counts as not locked, and is said
    try:
        settled_ok, jitter, spur, error_pp = judge_settling(settings, settling_folder, fit, div_delay, unit)
    except (waveform.WaveformError, loopcheck.LoopCheckError) as error:
        print(f"loop: settling run not settled: {error}", flush=True)
        settled_ok, jitter, spur, error_pp = False, None, None, None
    transistor = judge_transistor(settings, transistor_folder, delay, code, unit, step)
    agreement = None
    if transistor.model_start is not None and transistor.threshold_ps is not None:
        try:
            measured = transistor.error_ps[transistor.model_start:]
            agreement, predicted = phase_step_error(law, code, measured, step, transistor.start_units,
                                                   transistor.threshold_ps, unit)
            print(f"loop: model from edge {transistor.model_start} with the run's threshold {transistor.threshold_ps:+.1f} ps, "
                  f"time error by cycle, ps: {' '.join(f'{value:+.1f}' for value in predicted)}, "
                  f"largest error {agreement:.1f} % of the step", flush=True)
        except (loop_model.LoopError, ring.RingLawError, logic.LogicError) as failure:
            print(f"loop: the model's phase step did not run: {failure}", flush=True)

    cpu = settings["cpu"]
    print(f"loop: CPU minutes by run: {', '.join(f'{tag} {seconds / 60:.2f}' for tag, seconds in cpu.items())}", flush=True)
    print("loop: locked needs the settling run locked and held, and the right count and sign in the transistor run")
    print("loop: dj_pp_ps and spur_dbc come from the settling run (behavioural ring and divider, transistor detector)")
    stage = ringfit.stage_source(settings["netlist"])
    print(f"loop: power_mw and the transistor_ figures come from the transistor run (every analog block and the core's line drivers, "
          f"ring stage from its {stage})")
    print(f"locked = {int(settled_ok and transistor.ok)}")
    print(f"loop_cpu_min = {sum(cpu.values()) / 60:.2f}")
    print(f"transistor_loop_cpu_min = {run.cpu_seconds / stop * 1.4e-6 / 60:.1f}")
    print(f"power_mw = {transistor.power_mw:.3f}")
    if transistor.miscounts is not None:
        print(f"transistor_miscounts = {transistor.miscounts}")
    if transistor.start_units is not None:
        print(f"transistor_start_error_units = {transistor.start_units:.2f}")
        print(f"transistor_initial_error_ps = {transistor.error_ps[0]:.2f}")
    if agreement is not None:
        print(f"phase_step_error_pct = {agreement:.2f}")
    if jitter is not None:
        print(f"settling_error_pp_ps = {error_pp:.2f}")
        print(f"dj_pp_ps = {jitter:.2f}")
        print(f"spur_dbc = {spur:.2f}")
    if transistor.error_pp_ps is not None:
        print(f"transistor_error_pp_ps = {transistor.error_pp_ps:.2f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        raise SystemExit("usage: benches/loop.py model|loop")
    if sys.argv[1] == "model":
        from benches import model_bench
        sys.exit(model_bench.main(model_bench.environment()))
    loop_bench(environment())


if __name__ == "__main__":
    main()

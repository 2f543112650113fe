# Loop bench

import concurrent.futures
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import plldeck  # noqa: E402
from model import loopcheck, waveform  # noqa: E402

TARGET_HZ = 500e6
RATIO = 10
REFERENCE_PERIOD = plldeck.REFERENCE_PERIOD

# KLU reads the same periods to 0.03 ps and takes about a third less CPU time than the default solver
SPICE_OPTIONS = "klu"

# Calibration runs of the ring, codes held on the buffers
OPEN_LOOP_STOP = 22e-9
SETTLE_FROM = 8e-9
OPEN_LOOP_STEP = 10e-12
BAND_ATTEMPTS = 3

# Preset and transistor runs start alike and are judged after the ring's start
START = 40e-9
PRESET_WINDOW = 24e-9
TRANSISTOR_CYCLES = 10
TRANSISTOR_GEAR = 1
PHASE_STEP_KICKS = 5
DECISION_MARGIN_PS = 1.0
DETECTOR_OFFSET_LIMIT_PS = 40.0

# Settling run
REFERENCE_DELAY = 5e-9
PHASE_STEP = 20e-12
SETTLE_CYCLES = 200
MEASURE_CYCLES = 60
SETTLE_MAX_STEP = 200e-12
LIMIT_CYCLE_KICKS = 8


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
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


# Calibration

def open_loop(settings, code, tag):
    """Frequency and running vring of the ring at one code, in the loop's own deck with the code on the buffers."""
    vdd = float(settings["vdd"])
    deck = plldeck.transistor_deck(settings["header"], settings["netlist"], None, code, REFERENCE_DELAY, REFERENCE_DELAY,
                                   OPEN_LOOP_STOP, "wave.txt", None, OPEN_LOOP_STEP, SPICE_OPTIONS)
    folder, _ = run_deck(settings, f"open_{tag}", deck)
    wave = waveform.read_wrdata(folder / "wave.txt", ["v(clk_out)", "v(xpll.vring)"])
    frequency = waveform.frequency(rising(wave, "v(clk_out)", vdd, SETTLE_FROM))
    vring = waveform.average(wave["time"], wave["v(xpll.vring)"], SETTLE_FROM, OPEN_LOOP_STOP)
    print(f"loop: open loop {tag}: band {code.band} fine_i {code.fine_i}: {frequency / 1e6:.3f} MHz, vring {vring:.4f} V", flush=True)
    return frequency, vring


def choose_code(settings):
    """Band, fine code, unit and running vring for the target frequency, from the ring's own runs at this corner."""
    # Bracket the bands
    ends = [plldeck.Code(band=0, fine_i=4096), plldeck.Code(band=15, fine_i=4096)]
    (fast, _), (slow, _) = in_parallel([lambda code=code: open_loop(settings, code, f"band{code.band}") for code in ends])
    if not slow < TARGET_HZ < fast:
        raise SystemExit(f"loop: {TARGET_HZ / 1e6:g} MHz lies outside bands 0 to 15 ({fast / 1e6:.1f} to {slow / 1e6:.1f} MHz)")

    # Interpolate the band in period, which is close to linear in capacitance, and take the slower one
    step = (1 / slow - 1 / fast) / 15
    band = max(0, min(15, int(math.ceil((1 / TARGET_HZ - 1 / fast) / step))))

    # Measure the fine slope in that band, and move the band until the code sits well inside fine_i
    for attempt in range(BAND_ATTEMPTS):
        low, high = plldeck.Code(band=band, fine_i=2048), plldeck.Code(band=band, fine_i=6144)
        (f_low, v_low), (f_high, v_high) = in_parallel(
            [lambda code=code: open_loop(settings, code, f"b{code.band}f{code.fine_i}") for code in (low, high)])
        slope = (1 / f_high - 1 / f_low) / (high.fine_i - low.fine_i)
        fine = low.fine_i + (1 / TARGET_HZ - 1 / f_low) / slope
        print(f"loop: band {band} puts the target at fine_i {fine:.0f}", flush=True)
        if fine < 1024 and band > 0:
            band -= 1
        elif fine > 7168 and band < 15:
            band += 1
        else:
            break
    if not 0 <= fine <= 8191:
        raise SystemExit(f"loop: no band holds {TARGET_HZ / 1e6:g} MHz inside its fine range")
    unit = slope * TARGET_HZ
    vring = v_low + (v_high - v_low) * (fine - low.fine_i) / (high.fine_i - low.fine_i)
    print(f"loop: band {band}, fine_i {fine:.1f}, unit {unit * 100:.5f} % of the period, vring {vring:.4f} V", flush=True)
    return plldeck.Code(band=band, fine_i=int(round(fine))), unit, vring


# Preset

@dataclasses.dataclass
class Preset:
    code: plldeck.Code
    frequency: float
    error_units: float
    divider_edge: float
    ref_pin_delay: float


def preset_run(settings, code, unit, vring):
    """The transistor deck with the logic holding the code, measured after the ring's start."""
    vdd = float(settings["vdd"])
    folder = Path(settings["dir"]) / "preset"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = plldeck.compile_logic(folder, code, TRANSISTOR_GEAR, plldeck.HOLD)
    stop = START + PRESET_WINDOW
    deck = plldeck.transistor_deck(settings["header"], settings["netlist"], vvp, code, START, START + REFERENCE_PERIOD / 4,
                                   stop, "wave.txt", vring, options=SPICE_OPTIONS)
    print(f"loop: preset run, band {code.band} fine_i {code.fine_i}, held by the logic, window {START * 1e9:.0f} to "
          f"{stop * 1e9:.0f} ns", flush=True)
    run_deck(settings, "preset", deck)
    wave = waveform.read_wrdata(folder / "wave.txt", ["v(clk_out)", "v(div)", "v(ref)"])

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
    return Preset(code, frequency, error_units, divider_edge, ref_pin_delay)


def corrected(preset, unit):
    """The preset code moved by the measured error, and the divider edge it predicts."""
    fine = int(round(min(8191, max(0, preset.code.fine_i + preset.error_units))))
    code = dataclasses.replace(preset.code, fine_i=fine)
    applied = fine - preset.code.fine_i
    divider_edge = preset.divider_edge * (1 + applied * unit)
    print(f"loop: corrected code fine_i {fine} ({applied:+d} units), predicted divider edge {divider_edge * 1e9:.4f} ns", flush=True)
    return code, divider_edge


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
    kick_ps = REFERENCE_PERIOD * unit * 1e12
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

def transistor_run(settings, code, divider_edge, step, ref_pin_delay, vring):
    """Ten reference cycles with every block as transistors, from the corrected code with a phase step."""
    folder = Path(settings["dir"]) / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = plldeck.compile_logic(folder, code, TRANSISTOR_GEAR, plldeck.TRACK)

    # Put the first reference edge the step ahead of the predicted divider edge, and release the reset after it,
    # so the first decision registered is the detector's own at that edge
    delay = divider_edge - step - ref_pin_delay
    stop = delay + TRANSISTOR_CYCLES * REFERENCE_PERIOD + 3e-9
    deck = plldeck.transistor_deck(settings["header"], settings["netlist"], vvp, code, delay, delay + REFERENCE_PERIOD / 4, stop,
                                   "wave.txt", vring, options=SPICE_OPTIONS)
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

        # Measure the ring before its first code change, two reference edges in
        start = clocks[(clocks >= START) & (clocks <= references[2])]
        period = 1 / waveform.frequency(start)
        result.start_units = (period * TARGET_HZ - 1) / unit
        error = waveform.time_error(dividers, references) * 1e12
        result.error_ps = error
        np.savetxt(folder / "time_error.txt", error, fmt="%.4f", header="time error at each reference edge, ps")
        print(f"loop: transistor run starts {abs(result.start_units):.2f} units {'slow' if result.start_units > 0 else 'fast'}, "
              f"time error by cycle, ps: "
              f"{' '.join(f'{value:+.1f}' for value in error)}", flush=True)

        # Check each link of the correction: detector against the time error, codes against the decision
        # The reset is released after the first reference edge, so row k + 1 holds the decision taken at edge k.
        rows = [row for row in loopcheck.read_log(folder / "cosim.log") if row["time_ps"] * 1e-12 > delay - 1e-9]
        decisions = [row["early"] for row in rows[1:]]
        error = error[:len(decisions)]
        detector = loopcheck.decision_errors(decisions, error, DECISION_MARGIN_PS, DETECTOR_OFFSET_LIMIT_PS)
        wrong_responses = loopcheck.response_errors(rows[1:])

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
    result.ok = result.miscounts == 0 and detector.wrong == 0 and wrong_responses == 0 and unit > 0 and response.passed
    return result


def phase_step_error(law, code, measured, step, start_units):
    """The model's error on the transistor run's phase step, or None while the model or the ring's law is missing."""
    try:
        from model import loop as loop_model
    except ImportError:
        print("loop: model/loop.py is not there, so phase_step_error_pct is not printed", flush=True)
        return None
    if law is None:
        print("loop: the ring's law is not fitted in this bench, so phase_step_error_pct is not printed", flush=True)
        return None
    predicted = loop_model.phase_step(law, code, gear=TRANSISTOR_GEAR, ratio=RATIO, initial_error_ps=measured[0],
                                      frequency_error_units=start_units, cycles=len(measured))
    return loop_model.phase_step_error_pct(measured, predicted, step * 1e12)


def loop_bench(settings):
    # Calibrate the ring, then hold the code with the logic and correct it
    code, unit, vring = choose_code(settings)
    preset = preset_run(settings, code, unit, vring)
    code, divider_edge = corrected(preset, unit)

    # Anchor the fitted law at the preset's measured period, so the settling run starts on frequency
    # The final gear's proportional mean is one unit below the held code's (fine_k toggles), so the settling
    # run takes one unit more.
    fit = {"period": 1 / preset.frequency, "unit": unit, "units": preset.code.fine_units}
    settle_code = dataclasses.replace(code, fine_i=min(8191, code.fine_i + 1))
    kick = plldeck.GEAR_KICK[TRANSISTOR_GEAR] / 32768 * REFERENCE_PERIOD
    step = PHASE_STEP_KICKS * kick

    # Run the two halves side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, settings, settle_code, fit, preset.ref_pin_delay)
        transistor = pool.submit(transistor_run, settings, code, divider_edge, step, preset.ref_pin_delay, vring)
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
    if transistor.error_ps is not None:
        agreement = phase_step_error(None, code, transistor.error_ps, step, transistor.start_units)

    cpu = settings["cpu"]
    print(f"loop: CPU minutes by run: {', '.join(f'{tag} {seconds / 60:.2f}' for tag, seconds in cpu.items())}", flush=True)
    print("loop: locked needs the settling run locked and held, and the right count and sign in the transistor run")
    print("loop: dj_pp_ps and spur_dbc come from the settling run (behavioural ring and divider, transistor detector)")
    print("loop: power_mw and the transistor_ figures come from the transistor run (schematic, every analog block and control buffer)")
    print(f"locked = {int(settled_ok and transistor.ok)}")
    print(f"loop_cpu_min = {sum(cpu.values()) / 60:.2f}")
    print(f"transistor_loop_cpu_min = {run.cpu_seconds / stop * 1.4e-6 / 60:.1f}")
    print(f"power_mw = {transistor.power_mw:.3f}")
    if transistor.miscounts is not None:
        print(f"transistor_miscounts = {transistor.miscounts}")
    if transistor.start_units is not None:
        print(f"transistor_start_error_units = {transistor.start_units:.2f}")
        print(f"transistor_initial_error_ps = {transistor.error_ps[0]:.2f}")
    if transistor.error_pp_ps is not None:
        print(f"transistor_error_pp_ps = {transistor.error_pp_ps:.2f}")
    if agreement is not None:
        print(f"phase_step_error_pct = {agreement:.2f}")
    if jitter is not None:
        print(f"settling_error_pp_ps = {error_pp:.2f}")
        print(f"dj_pp_ps = {jitter:.2f}")
        print(f"spur_dbc = {spur:.2f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        raise SystemExit("usage: benches/loop.py model|loop")
    if sys.argv[1] == "model":
        raise SystemExit("loop: the model bench is not built yet, so benches/loop.py model has nothing to run")
    loop_bench(environment())


if __name__ == "__main__":
    main()

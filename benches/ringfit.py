# Ring fit bench

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import plldeck  # noqa: E402
from model import ring, waveform  # noqa: E402
from model.ring import Code  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DRIVERS = "the core's line drivers"
FIT_FILE = "ring_fit.json"
TARGET_HZ = 500e6
CORES = 2
STEPS_PER_CYCLE = 50
EDGE = 50e-12
SUPPLY_STEP = 0.01
HEADER_DROP = 0.15

# The group lines took about 12 ns to recover from the ring's start through kit buffers. The wait is kept
# with the core's drivers, so the first step's start is unchanged
START_SETTLE = 12e-9

# Size the steps from the tt fit of the extracted ring, scaled by the corner's speed from the osc bench
# A step whose cycles run past its end fails the run, so the margin only saves a rerun. The schematic ring's
# guess left b0_y8_f0 19 % short of its period once the lines had the core's drivers.
GUESS = ring.RingLaw(tau_p0=122.99e-12, band_weights=(0.1314, 0.2164, 0.4553, 1.1135), unit_weight=4.833e-5, beta=0.0278)
STRETCH = {"tt": 1.0, "ss": 1.22, "ff": 0.82}
MARGIN = 1.15


class Step(NamedTuple):
    name: str
    code: Code
    role: str
    supply: int = 0
    settle: int = 2
    measure: int = 2


class Timed(NamedTuple):
    step: Step
    start: float
    end: float
    settled: float


def code_set():
    """The fit decks, each a transient over codes of a similar period.

    Each deck keeps its time step at 50 a cycle of its own fastest code, so slow codes cost no more than
    fast ones. Within a deck no band line or fine group line ever rises. That order dates from kit buffers
    on the lines, behind which the ring took about ten cycles to settle after a rising step, and is kept.
    """
    return {"band15": [Step("b15_y6_f6144", Code(15, fine_i=6144), "fit"),
                       Step("b15_y4_f6144", Code(15, y=4, fine_i=6144), "held out"),
                       Step("b15_y6_f4096", Code(15), "fit")],
            "band7": [Step("b7_y6_f4096", Code(7), "fit"),
                      Step("b7_y8_f4096", Code(7, y=8), "fit"),
                      Step("b7_y4_f4096", Code(7, y=4), "fit"),
                      Step("b7_x3_y8_f4096", Code(7, x=3, y=8), "held out"),
                      Step("b6_y6_f4096", Code(6), "held out")],
            "band4": [Step("b4_y6_f4096", Code(4), "fit"),
                      Step("b4_y6_f4096_high", Code(4), "supply", supply=1),
                      Step("b4_y6_f4096_low", Code(4), "supply", supply=-1, settle=3),
                      Step("b4_y5_f4096", Code(4, y=5), "held out"),
                      Step("b4_y6_f2048", Code(4, fine_i=2048), "fit", settle=3)],
            "band0": [Step("b3_y6_f4096", Code(3), "fit"),
                      Step("b2_y6_f4096", Code(2), "fit"),
                      Step("b0_y6_f4096", Code(0), "fit"),
                      Step("b0_y6_f2048", Code(0, fine_i=2048), "fit", settle=3),
                      Step("b0_y8_f0", Code(0, y=8, fine_i=0), "held out", settle=3)]}


def guess_period(code, stretch):
    return GUESS.period(code) * stretch


def stretch_of(process):
    if process not in STRETCH:
        raise RuntimeError(f"ringfit: no step scale for process {process!r}")
    return STRETCH[process]


def schedule(steps, stretch):
    """Start and end of every step; the first also holds the ring's own start, counted from START_SETTLE."""
    timed, now = [], 0.0
    for index, step in enumerate(steps):
        settled = now + (START_SETTLE * stretch if index == 0 else 0)
        end = settled + (step.settle + step.measure + 1) * guess_period(step.code, stretch) * MARGIN
        timed.append(Timed(step, now, end, settled))
        now = end
    return timed


def dco_ports():
    text = (ROOT / "spice" / "vmc_dco.spice").read_text()
    match = re.search(r"(?m)^\.subckt vmc_dco (.*)$", text)
    if not match or match[1].split()[:4] != ["vring", "vdd", "vss", "out"]:
        raise RuntimeError("spice/vmc_dco.spice has no .subckt vmc_dco line beginning vring vdd vss out")
    return match[1].split()[4:]


def line_levels(code):
    full = plldeck.levels(plldeck.Code(band=code.band, x=code.x, y=code.y, fine_i=code.fine_i, fine_p=code.fine_p, fine_k=code.fine_k))
    return {port: full[port] for port in dco_ports()}


def edges_of(timed, levels):
    """(time, level) at every change of one line, from its level in each step."""
    changes = [(0.0, levels[0])]
    for entry, level in zip(timed[1:], levels[1:]):
        if level != changes[-1][1]:
            changes.append((entry.start, level))
    return changes


def pwl(changes, high, low="0"):
    points = [f"0 {high if changes[0][1] else low}"]
    for (start, level), (_, before) in zip(changes[1:], changes[:-1]):
        points.append(f"{start:.6e} {high if before else low} {start + EDGE:.6e} {high if level else low}")
    return "pwl(" + " ".join(points) + ")"


def driver_lines(port, changes, drivers):
    """One control line's source: the input of the core's driver through the logic's stand-in, or the line
    itself through 100 ohm."""
    static = len(changes) == 1
    if drivers == "core":
        resistance = f"{plldeck.LOGIC_OUTPUT_RESISTANCE:g}"
        if static:
            return [f"r_{port} {'vdd' if changes[0][1] else '0'} {port} {resistance}"]
        return [f"v_{port} s_{port} 0 {pwl(changes, '{vdd}')}", f"r_{port} s_{port} {port} {resistance}"]
    if static:
        return [f"r_{port} {'vdd' if changes[0][1] else '0'} {port} 100"]

    # Hang the source from vdd so that a high line follows the supply steps
    return [f"v_{port} vdd s_{port} {pwl(changes, '0', '{vdd}')}", f"r_{port} s_{port} {port} 100"]


def supply_source(timed):
    changes = edges_of(timed, [entry.step.supply for entry in timed])
    level = lambda supply: f"{{vdd*{1 + supply * SUPPLY_STEP:.4f}}}"
    points = [f"0 {level(changes[0][1])}"]
    for (start, supply), (_, before) in zip(changes[1:], changes[:-1]):
        points.append(f"{start:.6e} {level(before)} {start + EDGE:.6e} {level(supply)}")
    return "vdd vdd 0 pwl(" + " ".join(points) + ")"


def deck_text(header, netlist, timed, drivers, step):
    ports = dco_ports()
    high = f"{{vdd-{HEADER_DROP}}}"
    lines = ["ring fit, codes stepped in one transient", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "spice" / "vmc_dco.spice"}"', supply_source(timed)]

    # Enable the bias and the header, through the core's drivers as in the core
    if drivers == "core":
        driven = ports + ["en_bias", "en_ring"] + [f"n{bit}" for bit in range(4)]
        lines += [f"r_en_bias vdd en_bias {plldeck.LOGIC_OUTPUT_RESISTANCE:g}", f"r_en_ring vdd en_ring {plldeck.LOGIC_OUTPUT_RESISTANCE:g}"]
        lines += [f"r_n{bit} 0 n{bit} {plldeck.LOGIC_OUTPUT_RESISTANCE:g}" for bit in range(4)]
        lines.append(f"xlines vdd 0 {' '.join(driven)} {' '.join(f'{port}_line' for port in driven)} vmc_linedrv")
        enables, lines_of = ("en_bias_line", "en_ring_line"), [f"{port}_line" for port in ports]
    else:
        lines.append("r_en vdd en 100")
        enables, lines_of = ("en", "en"), ports
    lines += [f"xbias vdd 0 {enables[0]} vbp vmc_bias", f"xheader vdd 0 vbp {enables[1]} vring vmc_header",
              f"xdco vring vdd 0 ring {' '.join(lines_of)} vmc_dco",
              "cwire ring 0 10f", "xbuffer ring clk vdd 0 vmc_outbuf", "cload clk 0 120f"]

    # Drive every control line
    levels = [line_levels(entry.step.code) for entry in timed]
    for port in ports:
        lines += driver_lines(port, edges_of(timed, [level[port] for level in levels]), drivers)

    # Start the ring with one edge in flight, high nodes near the running vring rather than at vdd
    lines.append(f".ic v(ring)=0 v(xdco.n1)={high} v(xdco.n2)=0 v(xdco.n3)={high} v(xdco.n4)=0")

    # Start every driver at its first level, which the ring's start otherwise upset at the first time step
    if drivers == "core":
        first = {port: levels[0][port] for port in ports} | {"en_bias": 1, "en_ring": 1} | {f"n{bit}": 0 for bit in range(4)}
        lines.append(f".ic {plldeck.driver_start(first, prefix='')}")
    lines += [
              ".options klu",
              f".tran {step:.4e} {timed[-1].end:.6e}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt v(ring) v(vring)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Result(NamedTuple):
    steps: list
    measurements: list
    vring: list
    cpu_seconds: float

    def held_out(self):
        return [step.code for step in self.steps if step.role == "held out"]

    def nominal(self):
        return [(entry.code, entry.period) for step, entry in zip(self.steps, self.measurements) if step.role != "supply"]

    def supply(self):
        return [(entry.code, entry.vdd, entry.period) for step, entry in zip(self.steps, self.measurements) if step.role == "supply"]


def mean_between(time, values, start, end):
    """Time average of a sampled waveform from start to end, ends interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.trapezoid(samples, times) / (end - start))


def read_steps(folder, timed, vdd):
    """Period and mean vring of every step, from its edges after its settling cycles."""
    # Time the ring node itself, whose edges span many time steps, rather than the buffered clock, whose
    # crossings scattered by 0.1 % between time steps
    wave = waveform.read_wrdata(Path(folder) / "wave.txt", ["v(ring)", "v(vring)"])
    edges = waveform.crossings(wave["time"], wave["v(ring)"], (vdd - HEADER_DROP) / 2, "rise")
    measurements, vring, resolution = [], [], []
    for entry in timed:
        step = entry.step
        inside = edges[edges > entry.settled]
        needed = step.settle + step.measure + 1
        if inside.size < needed or inside[needed - 1] > entry.end:
            raise RuntimeError(f"ringfit: step {step.name} needs more time than it has ({inside[inside <= entry.end].size} "
                               f"rising edges after its start, {needed} needed)")

        # Average over the measured cycles
        window = inside[step.settle:needed]
        period = 1 / waveform.frequency(window)
        vring.append(mean_between(wave["time"], wave["v(vring)"], window[0], window[-1]))
        resolution.append(np.count_nonzero((wave["time"] > window[0]) & (wave["time"] <= window[-1])) / step.measure)
        measurements.append(ring.Measurement(step.code, period, vdd * (1 + step.supply * SUPPLY_STEP)))
    return measurements, vring, min(resolution)


def run_deck(folder, header, netlist, vdd, process, steps, drivers):
    """Write and run one fit deck; returns its measurements and vring."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timed = schedule(steps, stretch_of(process))

    # Keep at least 50 time steps in a cycle of the fastest code, with a margin on its guess
    step = 0.9 * min(guess_period(entry.step.code, stretch_of(process)) for entry in timed) / STEPS_PER_CYCLE
    print(f"ringfit: {folder.name} deck, {len(steps)} codes in {timed[-1].end * 1e9:.0f} ns", flush=True)
    for attempt in range(2):
        (folder / "deck.sp").write_text(deck_text(header, netlist, timed, drivers, step))
        plldeck.run_ngspice(folder / "deck.sp", folder / "run.log")
        measurements, vring, resolution = read_steps(folder, timed, vdd)
        if resolution >= STEPS_PER_CYCLE:
            break

        # Rerun once with a finer step when the ring ran faster than its guess
        if attempt == 0:
            print(f"ringfit: {folder.name} deck took only {resolution:.0f} time steps in a measured cycle, "
                  "running it again with a finer step", flush=True)
            step *= 0.9 * resolution / STEPS_PER_CYCLE
    else:
        raise RuntimeError(f"ringfit: {folder.name} deck took only {resolution:.0f} time steps in a measured cycle")
    print(f"ringfit: {folder.name} deck done, at least {resolution:.0f} time steps a cycle", flush=True)
    return measurements, vring


def characterise(folder, header, netlist, vdd, process, drivers="core"):
    """Run the fit decks, two at a time, in folders under folder, and collect every step in order."""
    decks = code_set()
    print(f"ringfit: lines driven by {DRIVERS if drivers == 'core' else '100 ohm'}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=CORES) as pool:
        runs = {name: pool.submit(run_deck, Path(folder) / name, header, netlist, vdd, process, steps, drivers)
                for name, steps in decks.items()}
        done = {name: run.result() for name, run in runs.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    steps = [step for name in decks for step in decks[name]]
    measurements = [entry for name in decks for entry in done[name][0]]
    vring = [level for name in decks for level in done[name][1]]
    return Result(steps, measurements, vring, cpu)


def fit(result, vdd):
    """The law fitted to a run, with its error at every code."""
    law = ring.fit_law(result.measurements, held_out=result.held_out(), vdd0=vdd)
    errors = ring.law_errors(law, result.measurements)
    return law, errors


def fine_pairs(result):
    """(band, measured unit, law's unit) for every two codes that differ in fine_i alone."""
    nominal = [entry for step, entry in zip(result.steps, result.measurements) if step.role != "supply"]
    pairs = []
    for low in nominal:
        for high in nominal:
            same = (low.code.band, low.code.x, low.code.y) == (high.code.band, high.code.x, high.code.y)
            if same and high.code.units > low.code.units:
                units = high.code.units - low.code.units
                pairs.append((low.code.band, math.log(high.period / low.period) / units, (low.code.units + high.code.units) / 2))
    return pairs


def report(result, law, errors, frequency=TARGET_HZ):
    """Print every code's error, the fitted parameters and the figures."""
    for step, entry, error, level in zip(result.steps, result.measurements, errors, result.vring):
        print(f"ringfit: {step.name:18s} {step.role:8s} {entry.period * 1e12:9.2f} ps  law {error * 100:+7.3f} %  "
              f"vring {level:.4f} V", flush=True)

    # Name the worst code and the held-out ones
    held = [abs(error) for step, error in zip(result.steps, errors) if step.role == "held out"]
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    print(f"ringfit: held out of the fit: {', '.join(step.name for step in result.steps if step.role == 'held out')}")
    print(f"ringfit: largest error {abs(errors[worst]) * 100:.3f} % at {result.steps[worst].name} ({result.steps[worst].role})")

    # Compare the unit with its direct measurement
    for band, measured, units in fine_pairs(result):
        print(f"ringfit: unit in band {band} about {units:.0f} units: measured {measured * 100:.5f} %, "
              f"law {law.unit(band, units) * 100:.5f} % of the period")

    print(f"ringfit: tau_p0 {law.tau_p0 * 1e12:.3f} ps, band weights {', '.join(f'{w:.4f}' for w in law.band_weights)}, "
          f"unit weight {law.unit_weight:.4e}, beta {law.beta:.4f}, pushing {law.pushing * 100:+.2f} %/V")
    print(f"ringfit: band scale at fine_i {ring.LOCK_FINE_I}: {law.band_scale()}")

    # Report where the law puts the target; a ring that cannot reach it is the design's failure, not the fit's
    try:
        code, fine_i = ring.search_code(law, frequency)
        unit = law.unit(code.band, code.units)
        print(f"ringfit: {frequency / 1e6:g} MHz on the law: band {code.band}, x {code.x}, y {code.y}, fine_i {fine_i:.1f}, "
              f"unit {unit * 100:.5f} % of the period", flush=True)
    except ring.RingLawError as error:
        code = None
        print(f"ringfit: no code on the law gives {frequency / 1e6:g} MHz: {error}", flush=True)
    print(f"period_law_error_pct = {ring.period_law_error_pct(law, result.measurements):.3f}")
    if held:
        print(f"period_law_held_out_error_pct = {max(held) * 100:.3f}")
    print(f"ring_tau_p0_ps = {law.tau_p0 * 1e12:.4f}")
    print(f"ring_beta = {law.beta:.5f}")
    print(f"ring_pushing_pct_per_mv = {law.pushing * 0.1:.5f}")
    if code is not None:
        print(f"ring_preset_band = {code.band}")
        print(f"ring_preset_y = {code.y}")
        print(f"ring_preset_fine_i = {code.fine_i}")
        print(f"ring_unit_pct = {unit * 100:.6f}")
    print(f"ring_fit_cpu_min = {result.cpu_seconds / 60:.2f}")


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


def stage_source(netlist):
    """What the ring stage in signoff's netlist is: its extracted layout or its schematic."""
    text = Path(netlist).read_text()
    if not re.search(r"^\.subckt\s+vmc_stage\b", text, re.M | re.I):
        raise RuntimeError(f"{netlist} holds no vmc_stage")
    return "extracted layout" if re.search(r"^\*\s*vmc_stage, extracted\b", text, re.M) else "schematic"


def write_fit(folder, result, law, errors, corner, drivers="core", source="schematic"):
    """Write the fit and the measurements it came from to folder/ring_fit.json."""
    folder = Path(folder)
    try:
        code, fine_i = ring.search_code(law, TARGET_HZ)
        preset = {"code": code.to_dict(), "fine_i_exact": fine_i, "unit": law.unit(code.band, code.units)}
    except ring.RingLawError as error:
        preset = {"unreachable": str(error)}
    try:
        run = str(folder.resolve().relative_to(ROOT))
    except ValueError:
        run = str(folder.resolve())
    record = {"corner": corner, "source": source, "run": run, "commit": commit(),
              "drivers": DRIVERS if drivers == "core" else "100 ohm", "law": law.to_dict(),
              "band_scale_fine_i": ring.LOCK_FINE_I, "band_scale": law.band_scale(),
              "period_law_error_pct": ring.period_law_error_pct(law, result.measurements),
              "preset_500mhz": preset,
              "cpu_seconds": result.cpu_seconds,
              "steps": [{"name": step.name, "role": step.role, "code": step.code.to_dict(), "vdd_v": entry.vdd,
                         "period_s": entry.period, "vring_v": level, "law_error_pct": error * 100}
                        for step, entry, level, error in zip(result.steps, result.measurements, result.vring, errors)]}
    path = folder / FIT_FILE
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description="Fit the ring's period law at one corner, in signoff's run folder")
    parser.add_argument("--drivers", choices=("core", "resistor"), default="core",
                        help="drive the control lines through the core's drivers (as the loop deck does) or 100 ohm")
    arguments = parser.parse_args()
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"ringfit: {', '.join(missing)} not set; run this bench through signoff")
    settings = {name[8:].lower(): os.environ[name] for name in names}
    vdd = float(settings["vdd"])

    try:
        result = characterise(settings["dir"], settings["header"], settings["netlist"], vdd, settings["process"], arguments.drivers)
        law, errors = fit(result, vdd)
        report(result, law, errors)
        path = write_fit(settings["dir"], result, law, errors, settings["corner"], arguments.drivers,
                         stage_source(settings["netlist"]))
    except (RuntimeError, OSError, waveform.WaveformError, ring.RingLawError) as error:
        raise SystemExit(f"ringfit: failed: {error}")
    print(f"ringfit: fit written to {path}", flush=True)


if __name__ == "__main__":
    main()

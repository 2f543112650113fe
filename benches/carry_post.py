#!/usr/bin/env python3
"""Time error lost at a carry of fine_i, and line settling"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kick_post import crossings  # noqa: E402
from wavefile import WaveError, load_columns  # noqa: E402

CLOCK = "v(clk)"
RING = "v(ring)"
BINARY = tuple(f"fib{bit}" for bit in range(7))
GROUPS = tuple(f"fit{group}" for group in range(63))
PROPORTIONAL = tuple(f"fp{bit}" for bit in range(7))
KIND = {"fib0": "small", "fib1": "small", "fib2": "small", "fib3": "small", "fib4": "mid", "fib5": "mid",
        "fib6": "msb", "fit31": "group", "fp0": "small", "fp1": "small", "fp2": "small", "fp3": "small",
        "fp4": "mid", "fp5": "mid", "fp6": "msb", "fk": "small"}
KINDS = ("group", "msb", "mid", "small")
STEPPED = tuple(KIND)
COLUMNS = (("time", CLOCK, RING) + tuple(f"v(in_{line})" for line in STEPPED)
           + tuple(f"v({line})" for line in BINARY + GROUPS + PROPORTIONAL + ("fk",)))

# File, codes held and lines stepped by each carry
RUNS = {
    "group": ("carry_group.txt", (4095, 4096), BINARY + ("fit31",), PROPORTIONAL + ("fk",)),
    "major": ("carry_major.txt", (4031, 4032), BINARY, ()),
}

START = 6e-9
GUARD = 0.3e-9
RING_SETTLE = 0.5e-9
QUIET = (1.0e-9, 0.3e-9)
SAME_EVENT = 50e-12
MIN_WINDOW_EDGES = 2
MIN_SWING = 1.0
LOW_LINE = 0.45
HIGH_LINE = 1.35
MAX_RESIDUAL = 0.25e-12
LANE_AGREEMENT = (0.3e-12, 0.03)


def load_run(path):
    return load_columns(path, COLUMNS)


def input_edges(wave, lines):
    """50 % crossings of each driver input, both ways, keyed by line."""
    found = {}
    for line in lines:
        value = wave[f"v(in_{line})"]
        level = 0.5 * (np.min(value) + np.max(value))
        if np.max(value) - np.min(value) < MIN_SWING:
            raise WaveError(f"the input of {line} never swings")
        found[line] = np.sort(np.concatenate([crossings(wave["time"], value, level, True),
                                              crossings(wave["time"], value, level, False)]))
    return found


def events(wave, carry_lines, toggle_lines):
    """Times of the carry steps and of the toggles, each the mean of its lines' input edges."""
    edges = input_edges(wave, carry_lines + toggle_lines)
    pooled = sorted((time, line) for line, times in edges.items() for time in times)
    groups = []
    for time, line in pooled:
        if groups and time - groups[-1][0][0] < SAME_EVENT:
            groups[-1].append((time, line))
        else:
            groups.append([(time, line)])

    # every event must move exactly the lines of one kind of step
    carry, toggle = [], []
    for group in groups:
        lines = sorted(line for _, line in group)
        mean = float(np.mean([time for time, _ in group]))
        if lines == sorted(carry_lines):
            carry.append(mean)
        elif toggle_lines and lines == sorted(toggle_lines):
            toggle.append(mean)
        else:
            raise WaveError(f"at {mean * 1e9:.3f} ns the inputs {lines} moved out of step")
    if len(carry) < 2 or len(carry) % 2:
        raise WaveError(f"{len(carry)} carry steps found, not an even number of two or more")
    if toggle and min(toggle) < max(carry):
        raise WaveError("the kick and proportional lines toggle before the last carry step")
    return np.array(carry), np.array(toggle), edges


def code_between(wave, start, end):
    """fine_i held on the lines between two times."""
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    bits = {}
    for line in BINARY + GROUPS:
        level = np.median(wave[f"v({line})"][inside])
        if level < LOW_LINE:
            bits[line] = 0
        elif level > HIGH_LINE:
            bits[line] = 1
        else:
            raise WaveError(f"{line} sits at {level:.2f} V between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    binary = sum(bits[line] << index for index, line in enumerate(BINARY))
    groups = [bits[line] for line in GROUPS]
    count = sum(groups)
    if groups != [1] * count + [0] * (63 - count):
        raise WaveError(f"the groups are not a thermometer code between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return binary + 128 * count


def settling(wave, line, edges, share):
    """Time from each input edge of a line to the last moment the line is short of share of its swing.

    Returns (times, rising) for every edge. The swing runs from the line's level just before its edge to its
    level just before the next edge, or at the end of the run.
    """
    time, value = wave["time"], wave[f"v({line})"]
    found, rising = [], []
    for index, start in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else time[-1] + QUIET[1]
        before = (time >= start - QUIET[0]) & (time <= start - QUIET[1])
        after = (time >= end - QUIET[0]) & (time <= end - QUIET[1])
        if not before.any() or not after.any():
            raise WaveError(f"{line}: no quiet time around the edge at {start * 1e9:.3f} ns")
        old, new = np.median(value[before]), np.median(value[after])
        swing = new - old
        if abs(swing) < MIN_SWING:
            raise WaveError(f"{line} swings only {swing:.2f} V after its edge at {start * 1e9:.3f} ns")

        # find the last sample short of the level, then place the crossing after it
        level = old + share * swing
        inside = np.nonzero((time >= start) & (time < end - QUIET[1]))[0]
        short = np.sign(swing) * (value[inside] - level) < 0
        if short.all():
            raise WaveError(f"{line} never reaches {100 * share:.0f} % after its edge at {start * 1e9:.3f} ns")
        last = inside[np.nonzero(short)[0][-1]] if short.any() else inside[0] - 1
        span = value[last + 1] - value[last]
        crossing = time[last] + (time[last + 1] - time[last]) * (level - value[last]) / span
        found.append(max(crossing, start) - start)
        rising.append(swing > 0)
    return np.array(found), np.array(rising)


def lane_losses(edges, steps, windows, codes):
    """Time lost at each step, from one lane of edges.

    Every edge k of segment j sits at a_j + T_c k, where c is the segment's code, with one period for each code
    over the whole run. A ring that switched its period exactly at the step time ts would keep its phase
    there, so the loss is a_j - ts + (ts - a_(j-1)) T_j / T_(j-1), positive when the edges come late.
    """
    names = sorted(set(codes))
    rows, times = [], []
    for segment, (start, end) in enumerate(windows):
        index = np.nonzero((edges >= start) & (edges <= end))[0]
        if len(index) < MIN_WINDOW_EDGES:
            raise WaveError(f"only {len(index)} edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
        for k in index:
            row = np.zeros(len(windows) + len(names))
            row[segment] = 1.0
            row[len(windows) + names.index(codes[segment])] = float(k)
            rows.append(row)
            times.append(edges[k])
    matrix, times = np.array(rows), np.array(times)
    origin = times[0]
    solution, *_ = np.linalg.lstsq(matrix, times - origin, rcond=None)
    residual = times - origin - matrix @ solution
    if np.sqrt(np.mean(residual ** 2)) > MAX_RESIDUAL:
        raise WaveError(f"the edges leave {np.sqrt(np.mean(residual ** 2)) * 1e12:.3f} ps rms from two steady "
                        "periods, so the ring had not settled in its windows")
    rms = np.sqrt(np.mean(residual ** 2))

    offsets = solution[:len(windows)] + origin
    periods = dict(zip(names, solution[len(windows):]))
    losses = []
    for step, moment in enumerate(steps):
        old, new = periods[codes[step]], periods[codes[step + 1]]
        losses.append(offsets[step + 1] - moment + (moment - offsets[step]) * new / old)
    return np.array(losses), periods, rms


def analyse_run(wave, codes, carry_lines, toggle_lines):
    """Losses, phases and settling of one run."""
    steps, toggles, edges = events(wave, carry_lines, toggle_lines)
    time = wave["time"]

    # settle each line, and open each window at twice the step's slowest 90 % time, once the ring has followed
    # Ring coupling leaves a ripple of about 2 % of the swing on a line, so a tighter share is not read directly.
    # Twice the 90 % time of an exponential settles to 99 %.
    settle = {line: settling(wave, line, edges[line], 0.9) for line in carry_lines + toggle_lines}
    slowest = np.max([settle[line][0][:len(steps)] for line in carry_lines], axis=0)
    settled = steps + 2 * slowest + RING_SETTLE

    # the windows between the steps, each at one code
    limit = toggles[0] if len(toggles) else time[-1]
    starts = np.concatenate([[START], settled])
    ends = np.concatenate([steps - GUARD, [limit - GUARD]])
    windows = list(zip(starts, ends))
    found = [code_between(wave, start, end) for start, end in windows]
    expected = [codes[segment % 2] for segment in range(len(windows))]
    if found != expected:
        raise WaveError(f"the run holds fine_i {found}, not {expected}")

    # read the loss on the divider's clock, and again on the ring node before the buffer
    clock = crossings(time, wave[CLOCK], 0.5 * (np.min(wave[CLOCK]) + np.max(wave[CLOCK])), True)
    ring = crossings(time, wave[RING], 0.5 * (np.min(wave[RING]) + np.max(wave[RING])), False)
    losses, periods, rms = lane_losses(clock, steps, windows, found)
    check, _, _ = lane_losses(ring, steps, windows, found)
    allowed = LANE_AGREEMENT[0] + LANE_AGREEMENT[1] * np.abs(losses)
    if np.any(np.abs(check - losses) > allowed):
        worst = np.argmax(np.abs(check - losses) - allowed)
        raise WaveError(f"the clock and the ring node disagree on step {worst} by "
                        f"{abs(check[worst] - losses[worst]) * 1e12:.3f} ps")

    period = periods[codes[0]]
    phases = np.array([((moment - clock[clock < moment][-1]) / period) % 1.0 for moment in steps])
    return {"losses": losses, "phases": phases, "period": period,
            "period_step": periods[codes[1]] - periods[codes[0]], "settle": settle, "rms": rms}


def worst_signed(values):
    return float(values[np.argmax(np.abs(values))])


def analyse(waves):
    """Figures from the runs, keyed by the names of RUNS."""
    figures, report, settle = {}, [], {}
    for name, (_, codes, carry_lines, toggle_lines) in RUNS.items():
        result = analyse_run(waves[name], codes, carry_lines, toggle_lines)
        up, down = result["losses"][0::2], result["losses"][1::2]
        figures[f"loss_{name}_up_ps"] = worst_signed(up) * 1e12
        figures[f"loss_{name}_down_ps"] = worst_signed(down) * 1e12
        figures[f"carry_step_{name}_ps"] = result["period_step"] * 1e12
        if name == "group":
            figures["period_ps"] = result["period"] * 1e12
        report.append((name, None, None, None, result["rms"] * 1e12))
        for step, (loss, phase) in enumerate(zip(result["losses"], result["phases"])):
            report.append((name, codes[step % 2], codes[(step + 1) % 2], phase, loss * 1e12))
        for line, (times, rising) in result["settle"].items():
            for value, up_edge in zip(times, rising):
                key = (KIND[line], "rise" if up_edge else "fall")
                settle[key] = max(settle.get(key, 0.0), value)

    figures["carry_loss_ps"] = max(abs(figures[f"loss_{name}_{way}_ps"]) for name in RUNS for way in ("up", "down"))
    for kind in KINDS:
        for way in ("rise", "fall"):
            if (kind, way) not in settle:
                raise WaveError(f"no {way} of a {kind} line was seen")
            figures[f"settle_{kind}_{way}_ns"] = settle[(kind, way)] * 1e9
    figures["settle_ns"] = max(settle.values()) * 1e9
    return figures, report


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("carry_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    print(f"carry_post: reading {folder}")
    try:
        waves = {name: load_run(os.path.join(folder, run[0])) for name, run in RUNS.items()}
        figures, report = analyse(waves)
    except WaveError as error:
        print(f"carry_post: {error}", file=sys.stderr)
        return 1

    # list every step, then the figures
    for name, old, new, phase, loss in report:
        if old is None:
            print(f"carry_post: {name} edges within {loss:.3f} ps rms of two steady periods")
            continue
        print(f"carry_post: {name} {old} to {new} at {phase:.3f} of a period after a clock edge: {loss:+.3f} ps")
    for key in ("carry_loss_ps", "loss_group_up_ps", "loss_group_down_ps", "loss_major_up_ps", "loss_major_down_ps",
                "period_ps", "carry_step_group_ps", "carry_step_major_ps"):
        print(f"{key} = {figures[key]:.3f}")
    for key in sorted(name for name in figures if name.startswith("settle_")):
        print(f"{key} = {figures[key]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

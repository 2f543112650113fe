#!/usr/bin/env python3
"""Kick and carry in fine units"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wavefile import WaveError, load_columns  # noqa: E402

NODES = ("v(ring)", "v(xdco.n1)", "v(xdco.n2)", "v(xdco.n3)", "v(xdco.n4)")
BINARY = tuple(f"v(fib{bit})" for bit in range(7))
GROUP = "v(fit0)"
KICK = "v(fk)"
COLUMNS = ("time",) + NODES + (KICK,) + BINARY + (GROUP,)
GROUP_UNITS = 128
SETTLE_EDGES = 1
MIN_EDGES = 3
MAX_SPREAD = 0.03
LOW_LINE = 0.45
HIGH_LINE = 1.35

# fine_i and fine_k of each run, and its file
RUNS = {(127, 1): "kick_127_1.txt", (128, 1): "kick_128_1.txt", (128, 0): "kick_128_0.txt", (0, 0): "kick_0_0.txt"}


def load_wave(path):
    return load_columns(path, COLUMNS)


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # place each crossing on a cubic through the four nearest points
    # A straight line between two 20 ps points misplaces a fast edge by a share of a picosecond that changes as
    # the edge slides along the grid, and the runs slide against each other by the very step being measured.
    found = []
    for start in index:
        first = min(max(start - 1, 0), len(time) - 4)
        span = time[start + 1] - time[start]
        local = (time[first:first + 4] - time[start]) / span
        poly = np.polyfit(local, value[first:first + 4] - level, 3)
        roots = np.roots(poly)
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        if inside.size == 0:
            raise WaveError(f"no crossing of {level:.3f} V found near {time[start] * 1e9:.4f} ns")
        linear = (level - value[start]) / (value[start + 1] - value[start])
        found.append(time[start] + span * inside[np.argmin(np.abs(inside - linear))])
    return np.array(found)


def code_of(wave):
    """fine_i and fine_k held on the lines, each at 0 or at the supply for the whole run."""
    bits = {}
    for name in (KICK,) + BINARY + (GROUP,):
        low, high = np.min(wave[name]), np.max(wave[name])
        if high < LOW_LINE:
            bits[name] = 0
        elif low > HIGH_LINE:
            bits[name] = 1
        else:
            raise WaveError(f"{name} moves between {low:.2f} and {high:.2f} V")
    binary = [bits[name] for name in BINARY]
    if len(set(binary)) != 1:
        raise WaveError(f"the binary bits disagree: {binary}")
    return (127 if binary[0] else 0) + GROUP_UNITS * bits[GROUP], bits[KICK]


def edges(wave):
    """Crossing times of both edges of every ring node."""
    time = wave["time"]
    found = []
    for name in NODES:
        value = wave[name]
        level = 0.5 * (np.min(value) + np.max(value))
        for rising in (True, False):
            times = crossings(time, value, level, rising)
            if len(times) < SETTLE_EDGES + MIN_EDGES:
                raise WaveError(f"{name} has only {len(times)} edges")
            found.append(times)
    return found


def step(first, second):
    """Period of the second run less that of the first, from the drift of every edge between them."""
    slopes = []
    for early, late in zip(first, second):
        count = min(len(early), len(late))
        index = np.arange(SETTLE_EDGES, count)
        if len(index) < MIN_EDGES:
            raise WaveError(f"only {len(index)} edges to compare")
        drift = late[SETTLE_EDGES:count] - early[SETTLE_EDGES:count]
        period = np.median(np.diff(early))
        if np.max(np.abs(drift)) > period / 4:
            raise WaveError("the runs drift apart by more than a quarter period")
        slopes.append(np.polyfit(index, drift, 1)[0])
    slopes = np.array(slopes)
    return np.mean(slopes), np.std(slopes) / np.sqrt(len(slopes))


def analyse(waves):
    """Kick, carry and unit from the four runs, keyed by (fine_i, fine_k)."""
    for expected, wave in waves.items():
        found = code_of(wave)
        if found != expected:
            raise WaveError(f"the run for fine_i {expected[0]}, fine_k {expected[1]} holds {found}")
    found = {code: edges(wave) for code, wave in waves.items()}

    # take every step at a matching fine_k
    cell, cell_error = step(found[(128, 0)], found[(128, 1)])
    carry, carry_error = step(found[(127, 1)], found[(128, 1)])
    group, _ = step(found[(0, 0)], found[(128, 0)])
    if not group > 0:
        raise WaveError(f"the 128-unit reference step is {group * 1e12:.4f} ps, not positive")

    # the nodes must agree, or the runs took different time steps
    # The runs share one grid, but the edges of two runs slide along it by the very step being measured, and
    # the residual error of each crossing moves with them. Each step may therefore spread by a share of itself,
    # and by at least MAX_SPREAD units.
    unit = group / GROUP_UNITS
    for name, size, error in (("kick", cell / 2, cell_error / 2), ("carry", carry, carry_error)):
        allowed = max(MAX_SPREAD, MAX_SPREAD * abs(size / unit))
        if error / unit > allowed:
            raise WaveError(f"the nodes disagree on the {name} by {error / unit:.3f} units, more than {allowed:.3f}, "
                            "so the runs' time steps parted")

    period = np.median(np.diff(found[(128, 1)][0][SETTLE_EDGES:]))
    return {
        "period_ps": period * 1e12,
        "unit_pct": 100 * unit / period,
        "kick_units": cell / 2 / unit,
        "kick_error_units": cell_error / 2 / unit,
        "carry_step_units": carry / unit,
        "carry_error_units": carry_error / unit,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("kick_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    print(f"kick_post: reading {folder}")
    try:
        waves = {code: load_wave(os.path.join(folder, name)) for code, name in RUNS.items()}
        result = analyse(waves)
    except WaveError as error:
        print(f"kick_post: {error}", file=sys.stderr)
        return 1

    # report the spread over the nodes, then the figures
    print(f"kick_post: kick {result['kick_units']:.3f} +- {result['kick_error_units']:.3f} units, "
          f"carry {result['carry_step_units']:.3f} +- {result['carry_error_units']:.3f} units over the nodes")
    print(f"period_ps = {result['period_ps']:.3f}")
    print(f"unit_pct = {result['unit_pct']:.5f}")
    print(f"kick_units = {result['kick_units']:.3f}")
    print(f"carry_step_units = {result['carry_step_units']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

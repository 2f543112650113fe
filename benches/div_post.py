#!/usr/bin/env python3
"""Divider count and duty"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wavefile import WaveError, load_columns  # noqa: E402

RATIOS = range(5, 13)
SETTLE_CYCLES = 3
MIN_CYCLES = 4
WAVE_FILE = "div_wave.txt"
COLUMNS = ("time", "v(in)", "v(out)", "v(n0)", "v(n1)", "v(n2)", "v(n3)")


def load_wave(path):
    return load_columns(path, COLUMNS)


def crossings(time, value, level, rising):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ratio_segments(wave, level):
    # decode n3..n0 at every sample
    code = np.zeros(len(wave["time"]), dtype=int)
    for bit in range(4):
        code += (wave[f"v(n{bit})"] > level).astype(int) << bit

    # split where the code changes
    change = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(code)]))
    time = wave["time"]
    return [(int(code[s]), time[s], time[e - 1]) for s, e in zip(starts, ends)]


def analyse(wave, settle_cycles=SETTLE_CYCLES, min_cycles=MIN_CYCLES):
    time = wave["time"]
    swing_low, swing_high = np.min(wave["v(in)"]), np.max(wave["v(in)"])
    if swing_high - swing_low < 0.5:
        raise WaveError("input clock has no swing")
    level = 0.5 * (swing_low + swing_high)

    clock_edges = crossings(time, wave["v(in)"], level, rising=True)
    if len(clock_edges) < 20:
        raise WaveError(f"only {len(clock_edges)} input edges")
    input_period = np.median(np.diff(clock_edges))

    out_rise = crossings(time, wave["v(out)"], level, rising=True)
    out_fall = crossings(time, wave["v(out)"], level, rising=False)
    if len(out_rise) < 2 or len(out_fall) < 1:
        raise WaveError("no output edges")

    results = {}
    for ratio, start, end in ratio_segments(wave, level):
        # skip pin transitions shorter than a few input periods
        if end - start < 4 * input_period:
            continue
        if ratio not in RATIOS:
            raise WaveError(f"ratio {ratio} held for {(end - start) * 1e9:.1f} ns")
        if ratio in results:
            raise WaveError(f"ratio {ratio} appears twice")

        # keep whole output periods after the settling cycles
        edges = out_rise[(out_rise >= start) & (out_rise <= end)][settle_cycles:]
        cycles = len(edges) - 1
        if cycles < min_cycles:
            raise WaveError(f"ratio {ratio}: {max(cycles, 0)} output cycles after settling")

        miscounted = 0
        duties = []
        for begin, finish in zip(edges[:-1], edges[1:]):
            count = np.count_nonzero((clock_edges >= begin) & (clock_edges < finish))
            falls = out_fall[(out_fall > begin) & (out_fall < finish)]
            if count != ratio or len(falls) != 1:
                miscounted += 1
                continue
            duties.append(100.0 * (falls[0] - begin) / (finish - begin))

        worst = max(duties, key=lambda duty: abs(duty - 50.0)) if duties else float("nan")
        results[ratio] = {"cycles": cycles, "miscounted": miscounted, "duty_pct": worst}

    absent = [ratio for ratio in RATIOS if ratio not in results]
    if absent:
        raise WaveError(f"ratios {absent} not found in the run")

    miscounts = sum(item["miscounted"] for item in results.values())
    measured = [item["duty_pct"] for item in results.values() if np.isfinite(item["duty_pct"])]
    duty_error = max(abs(duty - 50.0) for duty in measured) if measured else 100.0
    return {
        "ratios": results,
        "miscounts": miscounts,
        "duty_error_pct": duty_error,
        "f_in_mhz": 1e-6 / input_period,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("div_post: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, WAVE_FILE)

    print(f"div_post: reading {path}")
    try:
        result = analyse(load_wave(path))
    except WaveError as error:
        print(f"div_post: {error}", file=sys.stderr)
        return 1

    # report each ratio, then the figures
    for ratio, item in sorted(result["ratios"].items()):
        print(f"div_post: ratio {ratio}, {item['cycles']} cycles, "
              f"{item['miscounted']} miscounted, worst duty {item['duty_pct']:.2f} %")
    print(f"miscounts = {result['miscounts']}")
    print(f"duty_error_pct = {result['duty_error_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

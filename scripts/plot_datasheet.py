#!/usr/bin/env python3
# Datasheet plots
# Generated-plot script: draws doc/tuning.png, doc/cold_start.png, doc/matrix_jitter.png and doc/phase_noise.png
# from the run folders given. Run it through `make plots`.

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import matrix_jitter, ring  # noqa: E402
from model.ring import Code, RingLaw  # noqa: E402
from plot_results import CORNERS, band_windows, lock_transient  # noqa: E402

RATIO = 10
REF_PERIOD = 20e-9
STATE_NAMES = {0: "start-up", 1: "band search", 2: "code search", 4: "pull-in", 5: "locked", 6: "cal_fail"}
MATRIX_POINTS = [(x, y) for x in (5, 4) for y in range(4, 9)]
SIZE_LIMIT = 60 * 1024


def say(text):
    print(f"plot_datasheet: {text}", flush=True)


def save(figure, path, source):
    figure.savefig(path, metadata={"Software": "scripts/plot_datasheet.py", "Description": f"Generated from {source}"})
    plt.close(figure)
    size = path.stat().st_size
    say(f"wrote {path} ({size / 1024:.0f} kB)")
    if size > SIZE_LIMIT:
        raise SystemExit(f"plot_datasheet: {path} is {size / 1024:.0f} kB, above {SIZE_LIMIT / 1024:.0f} kB")


def corner_folders(pairs):
    folders = {}
    for pair in pairs:
        corner, _, folder = pair.partition("=")
        if corner not in CORNERS or not folder:
            raise SystemExit(f"plot_datasheet: give --osc as CORNER=FOLDER with a corner of {', '.join(CORNERS)}: {pair!r}")
        folders[corner] = Path(folder)
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        raise SystemExit(f"plot_datasheet: no osc run for {', '.join(missing)}")
    return folders


# Tuning curves

def tuning(folders, out, label):
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index, (offset, corner) in enumerate(zip((-0.22, 0.0, 0.22), CORNERS)):
        log = folders[corner] / "spec" / "osc" / corner / "run.log"
        say(f"reading {log}")
        windows = band_windows(log)
        axis.vlines(np.arange(16) + offset, windows[:, 1], windows[:, 0], lw=3, colors=f"C{index}", label=corner)
    for limit in (300, 600):
        axis.axhline(limit, color="k", lw=0.6, ls="--")
    axis.set_xticks(range(16))
    axis.set_xlabel("band")
    axis.set_ylabel("lock window (MHz)")
    axis.set_title("Band windows, x = 5, y = 4 to 8, fine_i over its range (extracted stage, osc bench)", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    figure.text(0.01, 0.01, label, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "tuning.png", "osc runs " + ", ".join(str(folders[corner]) for corner in CORNERS))


# Cold start

def cold_start(folder, out, label):
    trace_file = folder / "trace.json"
    say(f"reading {trace_file}")
    trace = json.loads(trace_file.read_text())
    summary = json.loads((folder / "coldstart.json").read_text())
    law = RingLaw.from_dict(trace["law"])
    runs = trace["runs"]
    if len(runs) != 1 or not runs[0]["cycles"]:
        raise SystemExit(f"plot_datasheet: {trace_file} must hold exactly one start with its cycles")
    run = runs[0]
    cycles = [cycle for cycle in run["cycles"] if cycle["edge"] >= run["release_edge"]]
    release = run["release_edge"]
    time_us = np.array([(cycle["edge"] - release) * REF_PERIOD * 1e6 for cycle in cycles])

    # Frequency error of the codes in force
    target = REF_PERIOD / run["ratio"]
    error = []
    for cycle in cycles:
        if not (cycle["en_bias"] and cycle["en_ring"]):
            error.append(math.nan)
            continue
        code = Code(band=cycle["band"], x=cycle["x"], y=cycle["y"], fine_i=cycle["fine_i"], fine_p=cycle["fine_p"],
                    fine_k=cycle["fine_k"])
        error.append(100 * (target / law.period(code) - 1))
    error = np.array(error)
    time_error_ns = np.array([cycle["time_error"] for cycle in cycles]) * 1e9

    # Phases: the search states, then the gears of the pull-in
    phases = []
    for time, cycle in zip(time_us, cycles):
        if cycle["state"] in (4, 5):
            name = f"gear {cycle['gear']}"
        else:
            name = STATE_NAMES.get(cycle["state"], f"state {cycle['state']}")
        if not phases or phases[-1][0] != name:
            phases.append([name, time, time])
        phases[-1][2] = time + REF_PERIOD * 1e6
    locked = next((time for time, cycle in zip(time_us, cycles) if cycle["locked"]), None)
    lock_us = summary["result"]["lock_us"]
    preset = next((time for time, cycle in zip(time_us, cycles) if cycle["state"] == 4), None)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=88, sharex=True,
                                         gridspec_kw={"height_ratios": (3, 2)})
    top.plot(time_us, error, lw=1, color="C0", drawstyle="steps-post")
    top.set_yscale("symlog", linthresh=0.01, linscale=0.5)
    ticks = [-10, -1, -0.1, -0.01, 0, 0.01, 0.1, 1, 10]
    top.set_yticks(ticks, [f"{tick:g}" for tick in ticks], fontsize=7)
    top.set_ylabel("frequency error of the codes (%)", fontsize=8)
    bottom.plot(time_us, time_error_ns, lw=0.6, color="C1")
    bottom.set_ylabel("div - ref (ns)", fontsize=8)
    bottom.set_ylim(-11, 11)
    bottom.set_xlabel("time from the reset release (us)")
    shades = ("0.96", "0.88")
    for index, (name, start, stop) in enumerate(phases):
        for axis in (top, bottom):
            axis.axvspan(start, stop, color=shades[index % 2], zorder=0, lw=0)
        top.text((start + stop) / 2, 1.02, name, transform=top.get_xaxis_transform(), fontsize=6, ha="center",
                 va="bottom", rotation=30)
    if preset is not None:
        for axis in (top, bottom):
            axis.axvline(preset, color="k", lw=0.7, ls=":")
        top.annotate("fine preset", (preset, 0.9), xycoords=("data", "axes fraction"), fontsize=6,
                     xytext=(-3, 0), textcoords="offset points", ha="right")
    if locked is not None:
        for axis in (top, bottom):
            axis.axvline(locked, color="g", lw=0.9, ls="--")
        top.annotate(f"locked, {lock_us:.2f} us", (locked, 0.1), xycoords=("data", "axes fraction"), color="g", fontsize=7,
                     xytext=(3, 0), textcoords="offset points")
    codes = summary["result"]["codes"]
    top.set_title(f"Cold start at {summary['corner']}, N = {run['ratio']}: logic (RTL) around the fitted law, "
                  f"locks at band {codes['band']} x {codes['x']} y {codes['y']}", fontsize=8, pad=30)
    figure.text(0.01, 0.01, f"model; law {summary['law_run']}; {label}", fontsize=5.5, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "cold_start.png", f"the cold start trace in {folder}")


# Deterministic jitter across the matrix

def matrix(run_folder, out, loop_points, loop_run, label):
    corners = json.loads(ring.CORNERS.read_text())
    scale_table = reset_scale_table()
    rows = {}
    for corner in CORNERS:
        law = RingLaw.from_dict(corners["corners"][corner]["law"])
        say(f"noiseless final gear at {len(MATRIX_POINTS)} codes on the {corner} law")
        rows[corner] = matrix_jitter.sweep(law, scale_table, MATRIX_POINTS)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "matrix_jitter.json").write_text(json.dumps(
        {"source": f"model: {corners['source']}, fits named in model/corners.json", "scale_table": scale_table,
         "corners": {corner: {"law_run": corners["corners"][corner]["run"], "points": rows[corner]} for corner in CORNERS}},
        indent=1) + "\n")
    say(f"wrote {run_folder / 'matrix_jitter.json'}")

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        for x, style in ((5, "-o"), (4, "--s")):
            points = [row for row in rows[corner] if row["x"] == x and row["dj_ps"] is not None]
            axis.plot([row["y"] for row in points], [row["dj_ps"] for row in points], style, color=f"C{index}", ms=4,
                      lw=1, label=f"{corner}, x = {x}")
        if corner in loop_points:
            preset = corners["corners"][corner]["preset_500mhz"]
            axis.plot([preset["y"] + 0.08], [loop_points[corner]], "*", color=f"C{index}", ms=11, mec="k", mew=0.6,
                      label=f"{corner}, loop bench" if index == 0 else None)
    axis.axhline(30, color="k", lw=0.6, ls="--")
    axis.set_xticks(range(4, 9))
    axis.set_ylim(0, 32)
    axis.set_xlabel("y (rows filled, x columns at 5 or 4)")
    axis.set_ylabel("deterministic jitter, pk-pk (ps)")
    axis.set_title("Model: noiseless final gear at the 500 MHz code of each y, fitted law of each corner", fontsize=8.5)
    handles, labels = axis.get_legend_handles_labels()
    labels = [text.replace("tt, loop bench", "loop bench, settling run") for text in labels]
    axis.legend(handles, labels, fontsize=6.5, ncol=3, loc="lower center")
    laws = sorted({corners["corners"][corner]["run"].rsplit(" at ", 1)[-1] for corner in CORNERS})
    note = f"model; laws: model bench ring fits of the extracted ring ({', '.join(laws)}, model/corners.json)"
    if loop_points:
        note += f"; stars: loop bench dj_pp_ps at the 500 MHz code, {loop_run}"
    figure.text(0.01, 0.01, f"{note}; {label}", fontsize=5, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "matrix_jitter.png", f"{run_folder / 'matrix_jitter.json'} and model/corners.json")


def reset_scale_table():
    from benches.model_bench import reset_scale_table as table
    return table()


def loop_figures(pairs):
    figures = {}
    for pair in pairs:
        corner, _, value = pair.partition("=")
        try:
            figures[corner] = float(value)
        except ValueError:
            raise SystemExit(f"plot_datasheet: give --loop-dj as CORNER=PS: {pair!r}") from None
        if corner not in CORNERS:
            raise SystemExit(f"plot_datasheet: unknown corner in --loop-dj {pair!r}")
    return figures


# Phase noise

def phase_noise(folder, out, label):
    source = folder / "spec" / "model" / "tt" / "phase_noise.json"
    if not source.exists():
        raise SystemExit(f"plot_datasheet: {source} does not exist")
    drawn = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_phase_noise.py"), str(source),
                            f"model bench at tt, {label}", str(out / "phase_noise.png")])
    if drawn.returncode != 0:
        raise SystemExit("plot_datasheet: the phase noise plot failed")
    size = (out / "phase_noise.png").stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"plot_datasheet: phase_noise.png is {size / 1024:.0f} kB, above {SIZE_LIMIT / 1024:.0f} kB")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the given run folders")
    parser.add_argument("--osc", nargs=3, required=True, metavar="CORNER=FOLDER", help="osc runs (build/signoff/pll.sim.osc)")
    parser.add_argument("--coldstart", required=True, type=Path, help="folder written by scripts/coldstart_trace.py")
    parser.add_argument("--model", required=True, type=Path, help="model bench run at tt (build/signoff/pll.sim.model)")
    parser.add_argument("--matrix-run", required=True, type=Path, help="folder for the matrix jitter figures")
    parser.add_argument("--loop", type=Path, help="loop bench run at tt (build/signoff/pll.sim.loop), for its settling run")
    parser.add_argument("--loop-dj", nargs="*", default=[], metavar="CORNER=PS", help="loop bench dj_pp_ps to mark")
    parser.add_argument("--loop-run", default="", help="run that printed the --loop-dj figures")
    parser.add_argument("--label", default="", help="run and commit, printed under every plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    tuning(corner_folders(arguments.osc), arguments.out, arguments.label)
    cold_start(arguments.coldstart, arguments.out, arguments.label)
    matrix(arguments.matrix_run, arguments.out, loop_figures(arguments.loop_dj), arguments.loop_run,
           arguments.label)
    phase_noise(arguments.model, arguments.out, arguments.label)
    if arguments.loop is not None:
        lock_transient(arguments.loop, arguments.out)
        size = (arguments.out / "lock_transient.png").stat().st_size
        if size > SIZE_LIMIT:
            raise SystemExit(f"plot_datasheet: lock_transient.png is {size / 1024:.0f} kB, above {SIZE_LIMIT / 1024:.0f} kB")


if __name__ == "__main__":
    main()

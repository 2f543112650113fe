#!/usr/bin/env python3
# Datasheet plots

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loopcheck, waveform  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def band_windows(log):
    """Top and bottom frequency of each band's lock window, from the osc deck's printed vectors."""
    text = Path(log).read_text()
    table = text[text.index("Index   time            tops            bottoms"):]
    rows = re.findall(r"(?m)^(\d+)\t[-+0-9.eE]+\t([-+0-9.eE]+)\t([-+0-9.eE]+)\t$", table)[:16]
    if [int(index) for index, _, _ in rows] != list(range(16)):
        raise SystemExit(f"{log}: the band table does not hold bands 0 to 15")
    return np.array([[float(top), float(bottom)] for _, top, bottom in rows])


def tuning(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for index, (offset, corner) in enumerate(zip((-0.2, 0.0, 0.2), CORNERS)):
        log = run / "spec" / "osc" / corner / "run.log"
        print(f"plot: reading {log}", flush=True)
        windows = band_windows(log)
        bands = np.arange(16) + offset
        axis.vlines(bands, windows[:, 1], windows[:, 0], lw=3, colors=f"C{index}", label=corner)
    axis.axhline(300, color="k", lw=0.6, ls="--")
    axis.axhline(600, color="k", lw=0.6, ls="--")
    axis.set_xlabel("band")
    axis.set_ylabel("lock window (MHz)")
    axis.set_title("Band windows, y = 4 to 8 at x = 5, fine_i over its range (schematic, osc bench)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")
    print(f"plot: wrote {out / 'tuning.png'}", flush=True)


def lock_transient(run, out):
    folder = run / "spec" / "loop" / "tt" / "settling"
    print(f"plot: reading {folder}", flush=True)
    wave = waveform.read_wrdata(folder / "wave.txt", ["v(div)", "v(ref)"])
    vdd = float(np.max(wave["v(ref)"]))
    references = waveform.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    dividers = waveform.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    error = waveform.time_error(dividers, references) * 1e12
    rows = loopcheck.read_log(folder / "cosim.log")
    fine = np.array([row["fine_i"] + row["fraction"] / 256 for row in rows])
    locked = np.array([row["locked"] for row in rows])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=90, sharex=True)
    top.plot(error, ".-", ms=3, lw=0.8)
    top.set_ylabel("div - ref (ps)")
    top.set_title("Settling run at tt, 20 ps phase step in final gear (loop bench: behavioural ring\nand divider fitted to the transistor ring of extracted stages, transistor detector, logic in d_cosim)", fontsize=8)
    bottom.plot(fine, lw=1, label="fine_i")
    bottom.set_ylabel("fine_i (units)")
    bottom.set_xlabel("reference cycle")
    if locked.any():
        first = int(np.argmax(locked))
        for axis in (top, bottom):
            axis.axvline(first, color="g", lw=0.8, ls="--")
        top.annotate("locked", (first, np.max(error)), color="g", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png")
    print(f"plot: wrote {out / 'lock_transient.png'}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/pll", help="folder of a signoff run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    run, out = Path(arguments.run), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out)
    lock_transient(run, out)


if __name__ == "__main__":
    main()

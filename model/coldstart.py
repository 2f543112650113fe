# Cold start of the logic around the model ring

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAW_FILE = ROOT / "model" / "corners.json"
STANDIN_FILE = ROOT / "tests" / "cases" / "ring_law_standin.json"
LOGIC_DIR = ROOT / "benches" / "logic"
RTL_DIR = ROOT / "rtl"
TOPLEVEL = "vmc_ctrl"

REF_PERIOD = 20e-9
RATIOS = range(6, 13)
START_ERROR = 0.015
COLD_START_CYCLES = 2000
FINE_I_TOP = 8191
LOCK_FINE_P = 64
LOCK_FINE_K = 1


class ColdStartError(RuntimeError):
    """A cold start that could not be run, or an input it cannot take."""


@dataclasses.dataclass
class ColdStart:
    """One cold start of the logic around the model ring.

    lock_us counts from reset release, so it includes the bias and ring waits of the sequencer, to the edge
    where `locked` was set for the last time, and is
    infinite when `locked` was clear at the end of the run. codes hold band, x, y (counts), fine_i,
    fine_p and fine_k at the end, status holds locked, lost and cal_fail there. headroom_pct and
    reserve_pct come from the law at the final code (nan when the ring was stopped). failure says why
    the run is not a lock, and is None for a lock held to the end.
    """

    ratio: int
    start_error: float
    lock_us: float
    codes: dict
    status: dict
    headroom_pct: float
    reserve_pct: float
    failure: str = None

    @property
    def locked(self):
        return self.failure is None

    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, fields):
        names = {field.name for field in dataclasses.fields(cls)}
        if not isinstance(fields, dict) or set(fields) != names:
            raise ColdStartError(f"a cold start record needs exactly the fields {sorted(names)}: {fields!r}")
        return cls(**fields)


# Laws of the corners

def read_laws(path=None):
    """(laws by corner, source) from corners.json, or from the stand-in file until the fits exist."""
    from model.ring import RingLaw

    if path is None:
        path = LAW_FILE if LAW_FILE.exists() else STANDIN_FILE
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ColdStartError(f"cannot read the ring laws from {path}: {error}") from error
    corners = record.get("corners", record) if isinstance(record, dict) else None
    if not isinstance(corners, dict):
        raise ColdStartError(f"{path} holds no corners")
    laws = {}
    for name, entry in corners.items():
        if name in ("note", "source", "runs", "commit"):
            continue
        fields = entry.get("law") if isinstance(entry, dict) else None
        if fields is None:
            raise ColdStartError(f"corner {name} in {path} has no law")
        laws[name] = RingLaw.from_dict(fields)
    if not laws:
        raise ColdStartError(f"{path} holds no law")
    source = record.get("source", "fit") if isinstance(record, dict) else "fit"
    return laws, f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({source})"


# Measurements

def _code(law, band, x, y, fine_i):
    from model.ring import Code

    return Code(band=band, x=x, y=y, fine_i=fine_i, fine_p=LOCK_FINE_P, fine_k=LOCK_FINE_K)


def headroom_pct(law, band, x, y, fine_i):
    """Frequency gained by taking every fine_i unit off the code, in %."""
    if law is None:
        raise ColdStartError("no law given")
    period = law.period(_code(law, band, x, y, fine_i))
    fastest = law.period(_code(law, band, x, y, 0))
    return 100 * (period / fastest - 1)


def reserve_pct(law, band, x, y, fine_i):
    """Period added by putting every fine_i unit on the code, in % of its period."""
    if law is None:
        raise ColdStartError("no law given")
    period = law.period(_code(law, band, x, y, fine_i))
    slowest = law.period(_code(law, band, x, y, FINE_I_TOP))
    return 100 * (slowest / period - 1)


def slowed_to_top(law, top_hz):
    """The factor on the law's periods that puts its fastest code (band 0, x = 5, y = 8, fine_i = 0) at top_hz."""
    if law is None or not callable(getattr(law, "period", None)):
        raise ColdStartError(f"no usable law given: {law!r}")
    if isinstance(top_hz, bool) or not isinstance(top_hz, (int, float)) or not math.isfinite(top_hz) or top_hz <= 0:
        raise ColdStartError(f"top frequency {top_hz!r} is not a positive number")
    return 1 / (top_hz * law.period(_code(law, 0, 5, 8, 0)))


def lock_cycle(locked):
    """First cycle of the last run of `locked` that reaches the end of the record, or None."""
    flags = [int(flag) for flag in locked]
    if not flags:
        raise ColdStartError("empty lock record")
    if any(flag not in (0, 1) for flag in flags):
        raise ColdStartError(f"lock record holds values other than 0 and 1: {sorted(set(flags))}")
    if not flags[-1]:
        return None
    cycle = len(flags) - 1
    while cycle > 0 and flags[cycle - 1]:
        cycle -= 1
    return cycle


def lock_time_us(locked, release_cycle=0, ref_period=REF_PERIOD):
    """Lock time in us from the reset release, infinite when the record ends unlocked.

    locked holds the flag at every reference edge, edge 0 first, and the reset was released in the cycle
    before edge release_cycle.
    """
    cycle = lock_cycle(locked)
    if cycle is None:
        return math.inf
    if cycle < release_cycle:
        raise ColdStartError(f"locked at edge {cycle}, before the reset release at edge {release_cycle}")
    return (cycle - release_cycle + 0.5) * ref_period * 1e6


def summarise(law, ratio, start_error, locked, release_cycle, codes, status):
    """The ColdStart of a run from its lock record and final codes and status."""
    for name in ("band", "x", "y", "fine_i", "fine_p", "fine_k"):
        if name not in codes:
            raise ColdStartError(f"final codes lack {name}: {codes!r}")
    for name in ("locked", "lost", "cal_fail", "en_ring"):
        if name not in status:
            raise ColdStartError(f"final status lacks {name}: {status!r}")
    lock_us = lock_time_us(locked, release_cycle)
    arguments = (law, codes["band"], codes["x"], codes["y"], codes["fine_i"])
    headroom = headroom_pct(*arguments) if status["en_ring"] else math.nan
    reserve = reserve_pct(*arguments) if status["en_ring"] else math.nan
    failure = None
    if status["cal_fail"]:
        failure = "calibration failed"
    elif not math.isfinite(lock_us):
        failure = "not locked at the end of the run"
    return ColdStart(ratio=ratio, start_error=start_error, lock_us=lock_us, codes=dict(codes), status=dict(status),
                     headroom_pct=headroom, reserve_pct=reserve, failure=failure)


def worst(results):
    """Largest lock time and least headroom over a set of cold starts (infinite and nan count as worst)."""
    if not results:
        raise ColdStartError("no cold start given")
    lock_us = max(result.lock_us if result.locked else math.inf for result in results)
    headroom = min(-math.inf if math.isnan(result.headroom_pct) else result.headroom_pct for result in results)
    return lock_us, headroom


# Runs through cocotb

def rtl_sources(rtl_dir=RTL_DIR):
    """The RTL files, packages first, because Icarus needs a package ahead of its users."""
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not files:
        raise ColdStartError(f"no RTL in {rtl_dir}")
    packages = [path for path in files if re.search(r"^\s*package\s+\w+\s*;", path.read_text(), re.MULTILINE)]
    return packages + [path for path in files if path not in packages]


def build(build_dir):
    """Compile vmc_ctrl for cocotb in build_dir."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir, timescale=("1ns", "1fs"),
                     build_args=["-g2012"], always=True, log_file=Path(build_dir) / "build.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise ColdStartError(f"vmc_ctrl does not compile (see {build_dir}/build.log): {error}") from error
    return runner


def run_cocotb(runner, build_dir, test_module, job, seed=1):
    """Run a cocotb test module on the compiled logic with a job file, and return its results file."""
    build_dir = Path(build_dir)
    job_file = build_dir / f"{test_module}.job.json"
    results_file = build_dir / f"{test_module}.results.json"
    job_file.write_text(json.dumps(job, indent=1))
    results_file.unlink(missing_ok=True)
    environment = {"PYTHONPATH": os.pathsep.join([str(LOGIC_DIR), str(ROOT), os.environ.get("PYTHONPATH", "")]),
                   "LOGIC_JOB": str(job_file), "LOGIC_RESULTS": str(results_file)}
    try:
        runner.test(hdl_toplevel=TOPLEVEL, test_module=test_module, test_dir=LOGIC_DIR, build_dir=build_dir,
                    extra_env=environment, seed=seed, results_xml=str(build_dir / f"{test_module}.xml"),
                    log_file=build_dir / f"{test_module}.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise ColdStartError(f"the simulation of {test_module} stopped (see {build_dir}/{test_module}.log): {error}") from error
    if not results_file.exists():
        raise ColdStartError(f"{test_module} wrote no results (see {build_dir}/{test_module}.log)")
    return json.loads(results_file.read_text())


def cold_starts(law, runs, scale_table=None, cycles=COLD_START_CYCLES, build_dir=None, trace=None):
    """Cold starts of the real logic, one for each (ratio, start_error) in runs, in one simulation.

    The ring follows law, with its frequency moved by start_error (a fraction, +0.015 is 1.5 % fast) from
    the edge where the search's fine preset reaches the ring, so the pull-in starts from that error. The
    W = 64 count of the search can leave up to about 1.5 % in either sign, so the model bench takes
    the worst of +-START_ERROR. scale_table (16 ints) is written to the band scale registers during the
    start-up wait, and None keeps the reset values. Each run lasts cycles reference cycles from the reset
    release. A run that does not lock returns a ColdStart whose failure says so, never an exception. trace, a
    file name, keeps every reference cycle of every start there as JSON.
    """
    if law is None or not callable(getattr(law, "period", None)):
        raise ColdStartError(f"no usable law given: {law!r}")
    runs = [(int(ratio), float(error)) for ratio, error in runs]
    for ratio, error in runs:
        if ratio not in RATIOS or not abs(error) < 0.5:
            raise ColdStartError(f"cannot run ratio {ratio} with a start error of {error}")
    if scale_table is not None and (len(scale_table) != 16 or not all(1 <= int(value) <= 255 for value in scale_table)):
        raise ColdStartError(f"band scale table must hold 16 values in 1..255: {scale_table!r}")

    with tempfile.TemporaryDirectory(prefix="coldstart_") as scratch:
        folder = Path(build_dir) if build_dir is not None else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        runner = build(folder)
        job = {"law": law.to_dict(), "runs": runs, "cycles": int(cycles),
               "scale_table": None if scale_table is None else [int(value) for value in scale_table]}
        if trace is not None:
            job["trace"] = str(Path(trace).resolve())
        results = run_cocotb(runner, folder, "coldstart_runs", job)
    if trace is not None and not Path(trace).exists():
        raise ColdStartError(f"the cold starts wrote no trace to {trace}")
    records = results.get("runs")
    if not isinstance(records, list) or len(records) != len(runs):
        raise ColdStartError(f"cold start results hold {results!r}")
    return [ColdStart.from_dict(record) for record in records]


def cold_start(law, ratio, start_error=0.0, **options):
    """One cold start (see cold_starts)."""
    return cold_starts(law, [(ratio, start_error)], **options)[0]


def sweep(law, **options):
    """Cold starts at every ratio 6 to 12, with both signs of the start error."""
    return cold_starts(law, [(ratio, sign * START_ERROR) for ratio in RATIOS for sign in (1, -1)], **options)


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    laws, source = read_laws()
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    print(f"coldstart: law of {corner} from {source}", flush=True)
    for result in sweep(laws[corner]):
        print(f"coldstart: N = {result.ratio} start error {100 * result.start_error:+.1f} %: "
              f"lock {result.lock_us:.2f} us, headroom {result.headroom_pct:.2f} %, "
              f"reserve {result.reserve_pct:.2f} %, {result.failure or 'locked'}", flush=True)

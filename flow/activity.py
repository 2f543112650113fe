# Switching activity of the routed logic

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

FLOW_DIR = ROOT / "flow"
TESTBENCH = FLOW_DIR / "activity_tb.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
SCOPE = "vmc_activity_tb/dut"

CORNER = "tt"
RATIO = 10
SEED = 1
CYCLES = 2000
WINDOW_CYCLES = 500
FINAL_GEAR = 3
LOCK_FINE_P = 64
REF_PERIOD_FS = 20_000_000
# Start the dump between edges, so each clock edge of the window falls inside it exactly once
LEAD_FS = 5_000_000
OUTPUT_FIELDS = 14


class ActivityError(RuntimeError):
    """An activity run that did not run, or a result that cannot be read."""


def tracking_run(folder):
    """Run the logic bench's closed loop at tt with N = 10 in Icarus, and keep its writes and outputs."""
    from model import coldstart

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.txt").unlink(missing_ok=True)
    try:
        laws, source = coldstart.read_laws()
        law = laws[CORNER]
        job = {"law": law.to_dict(), "ratio": RATIO, "cycles": CYCLES, "seed": SEED,
               "scale_table": [int(value) for value in laws["tt"].band_scale()],
               "stimulus": str(folder / "stimulus.txt")}
        print(f"activity: tracking run at {CORNER}, N = {RATIO}, {CYCLES} cycles, ring law from {source}", flush=True)
        runner = coldstart.build(folder)
        results = coldstart.run_cocotb(runner, folder, "activity_run", job, seed=SEED)
    except (coldstart.ColdStartError, KeyError) as error:
        raise ActivityError(f"the tracking run did not run: {error}") from error
    if not (folder / "stimulus.txt").is_file():
        raise ActivityError("the tracking run wrote no stimulus")
    return results


def window(results, cycles=WINDOW_CYCLES):
    """Return the dump's start and stop in fs and its first and last edge, over the run's last cycles.

    Every edge of the window must hold the loop locked in the final gear, with fine_p at its lock value.
    """
    edges = results.get("edges") if isinstance(results, dict) else None
    if not edges or len(edges) < cycles + 1:
        raise ActivityError(f"the run holds {len(edges or [])} edges, fewer than a window of {cycles}")
    chosen = edges[-cycles:]
    for edge in chosen:
        if not (edge["locked"] == 1 and edge["gear"] == FINAL_GEAR and edge["fine_p"] == LOCK_FINE_P):
            raise ActivityError(f"edge {edge['edge']} of the window is not locked in the final gear "
                                f"(locked {edge['locked']}, gear {edge['gear']}, fine_p {edge['fine_p']})")
    if len({edge["fine_k"] for edge in chosen}) != 2:
        raise ActivityError("fine_k does not toggle in the window")
    for before, after in zip(chosen, chosen[1:]):
        if after["time_fs"] - before["time_fs"] != REF_PERIOD_FS:
            raise ActivityError(f"edges {before['edge']} and {after['edge']} are not one reference period apart")
    start = chosen[0]["time_fs"] - LEAD_FS
    return start, start + cycles * REF_PERIOD_FS, chosen[0]["edge"], chosen[-1]["edge"]


def gate_simulation(folder, netlist, start_fs, stop_fs):
    """Replay the run's writes on the routed netlist with the kit's cell models and dump the window.

    netlist is one file or a list of files that define vmc_ctrl.
    """
    folder = Path(folder)
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    netlist = [Path(path) for path in ([netlist] if isinstance(netlist, (str, Path)) else netlist)]
    for path in models + netlist + [TESTBENCH]:
        if not path.is_file():
            raise ActivityError(f"{path} is missing")
    program = folder / "gate.vvp"
    vcd = folder / "activity.vcd"
    outputs = folder / "gate_outputs.txt"
    for stale in (vcd, outputs):
        stale.unlink(missing_ok=True)

    # Compile the functional models with a 1 ps delay on every flop
    # The clock tree is zero-delay in these models, so without it a flop behind more buffers could take
    # data that another flop has already changed on the same edge. The delay is kept at the models' 1 ps
    # resolution because in lock the divider's edges fall within picoseconds of the reference edges: with
    # 1 ns the synchronisers took other values than in the RTL. A divider edge less than 1 ps behind a
    # reference edge can still do so, and the output check then fails the run.
    print("activity: compiling the routed netlist", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-o", str(program),
                               "-s", "vmc_activity_tb", *map(str, models + netlist), str(TESTBENCH)],
                              capture_output=True, text=True)
    (folder / "gate_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ActivityError(f"the routed netlist does not compile, see {folder / 'gate_compile.log'}")

    print(f"activity: replaying the run on the routed netlist, dumping {start_fs} to {stop_fs} fs", flush=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+stimulus={folder / 'stimulus.txt'}", f"+outputs={outputs}",
                          f"+vcd={vcd}", f"+dump_start={start_fs}", f"+dump_stop={stop_fs}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "gate_sim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not re.search(r"^activity_tb: dumped \d+ fs", run.stdout, re.MULTILINE):
        raise ActivityError(f"the gate-level run stopped, see {folder / 'gate_sim.log'}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise ActivityError("the gate-level run wrote no activity file")
    return vcd, outputs


def read_outputs(path):
    """Return {edge: [port values]} from the gate-level run's output file; x or z is an error."""
    path = Path(path)
    if not path.is_file():
        raise ActivityError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != OUTPUT_FIELDS + 1:
            raise ActivityError(f"{path} line {number}: {len(fields)} fields, expected {OUTPUT_FIELDS + 1}")
        try:
            found[int(fields[0])] = [int(field, 16) for field in fields[1:]]
        except ValueError as error:
            raise ActivityError(f"{path} line {number}: unknown or unreadable value in {line!r}") from error
    if not found:
        raise ActivityError(f"{path} holds no edge")
    return found


def compare(results, gate, last_edge):
    """Check that the routed netlist gave the tracking run's outputs at every edge up to last_edge."""
    names = results["outputs"]
    wanted = {edge["edge"]: edge["ports"] for edge in results["edges"] if edge["edge"] <= last_edge}
    if len(wanted) != last_edge + 1:
        raise ActivityError(f"the tracking run holds {len(wanted)} of the edges 0 to {last_edge}")
    missing = [edge for edge in wanted if edge not in gate]
    if missing:
        raise ActivityError(f"the gate-level run wrote no outputs at {len(missing)} edges, the first {missing[0]}")
    for edge, ports in sorted(wanted.items()):
        for name, expected, seen in zip(names, ports, gate[edge]):
            if expected != seen:
                raise ActivityError(f"at edge {edge} the routed netlist gives {name} = {seen:#x}, "
                                    f"the RTL {expected:#x}")
    return len(wanted)


def make(folder, netlist):
    """Run the tracking run and the gate-level replay; return the activity file and what was checked."""
    folder = Path(folder)
    results = tracking_run(folder)
    (folder / "tracking.json").write_text(json.dumps(results))
    start, stop, first, last = window(results)
    vcd, outputs = gate_simulation(folder, netlist, start, stop)
    checked = compare(results, read_outputs(outputs), last)
    errors = [edge["time_error_ps"] for edge in results["edges"] if first <= edge["edge"] <= last]
    peak = max(abs(value) for value in errors)
    if not math.isfinite(peak):
        raise ActivityError("the time error of the window is not finite")
    print(f"activity: edges {first} to {last} locked in gear {FINAL_GEAR}, time error within {peak:.1f} ps", flush=True)
    print(f"activity: the routed netlist matched the RTL's outputs at all {checked} edges", flush=True)
    print(f"activity: {vcd.stat().st_size / 1e6:.1f} MB of activity in {vcd}", flush=True)
    return vcd

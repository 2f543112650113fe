#!/usr/bin/env python3
# Stock flow run of vmc_ctrl

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

# Keep every file the bench writes under build/
sys.dont_write_bytecode = True
os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
sys.path.insert(0, str(Path(__file__).resolve().parent))

import activity  # noqa: E402
import flow_reports  # noqa: E402
from activity import ActivityError  # noqa: E402
from flow_reports import ReportError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# The slow and fast corners are the flow's own (CORNERS in config.mk), and the typical one gives the power.
# The flow's `make lvs` fails as installed, so the run stops at `finish`.
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}


class FlowError(RuntimeError):
    """A step of the flow that did not run."""


def cpu_minutes():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(entry.ru_utime + entry.ru_stime for entry in usage) / 60


def check_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    for name in CORNERS.values():
        if not (LIB_DIR / name).is_file():
            raise FlowError(f"{LIB_DIR / name} is missing")
    return Path(flow_home)


def run_stages(flow_home, cores):
    """Run synthesis to finish and log every stage as it starts."""
    log_path = WORK / "flow.log"
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}", "finish"]
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=WORK, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"^Running (\S+), stage (\S+)", line)
            if stage:
                print(f"run_flow: stage {stage.group(2)}", flush=True)
        process.wait()
    if process.returncode != 0:
        print("".join(log_path.read_text(errors="replace").splitlines(keepends=True)[-30:]), flush=True)
        raise FlowError(f"the flow stopped with exit code {process.returncode}, see {log_path}")


def time_corner(results, reports, corner, cores, vcd=None):
    """Time the routed design at one corner with the extracted parasitics and write its report."""
    print(f"run_flow: timing the {corner} corner", flush=True)
    report = reports / f"final_{corner}.rpt"
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIB=str(LIB_DIR / CORNERS[corner]),
                       FLOW_CORNER=corner, FLOW_SDC=str(FLOW_DIR / "constraint.sdc"),
                       FLOW_VCD=str(vcd or ""), FLOW_VCD_SCOPE=activity.SCOPE)
    with open(report, "w") as output:
        run = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", "-threads", str(cores),
                              str(FLOW_DIR / "final_timing.tcl")],
                             cwd=WORK, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise FlowError(f"timing at the {corner} corner stopped with exit code {run.returncode}, see {report}")
    return report


def main():
    start = time.monotonic()
    cores = len(os.sched_getaffinity(0))
    try:
        flow_home = check_tools()

        # Start from an empty work folder
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)

        # Keep the tools' scratch files in the work folder
        scratch = WORK / "tmp"
        (scratch / "runtime").mkdir(parents=True, mode=0o700)
        os.environ["TMPDIR"] = str(scratch)
        os.environ["XDG_RUNTIME_DIR"] = str(scratch / "runtime")
        print(f"run_flow: running the flow on {cores} cores in {WORK}", flush=True)
        run_stages(flow_home, cores)

        results = WORK / "results" / "sky130hd" / "vmc_ctrl" / "base"
        reports = WORK / "reports" / "sky130hd" / "vmc_ctrl" / "base"
        logs = WORK / "logs" / "sky130hd" / "vmc_ctrl" / "base"
        timed = {corner: time_corner(results, reports, corner, cores) for corner in ("slow", "fast")}

        # Replay the logic bench's tracking run on the routed netlist for the power at tt
        vcd = activity.make(WORK / "activity", results / "6_final.v")
        timed["typical"] = time_corner(results, reports, "typical", cores, vcd)

        # Read every report before any figure is printed
        corners = [flow_reports.corner_timing(timed[corner]) for corner in ("slow", "fast")]
        typical = flow_reports.corner_timing(timed["typical"])
        power_mw = flow_reports.total_power_w(timed["typical"]) * 1e3
        annotated, unannotated = flow_reports.activity_annotation(timed["typical"])
        drc = flow_reports.route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        setup, hold, antenna = flow_reports.worst(corners)
    except (FlowError, ReportError, ActivityError, OSError) as error:
        print(f"run_flow: error: {error}", flush=True)
        return 1

    for corner in corners + [typical]:
        print(f"run_flow: {corner['corner']}: setup slack {corner['setup_ns']:.3f} ns, "
              f"hold slack {corner['hold_ns']:.3f} ns, {corner['antenna']} antenna violations", flush=True)
    print(f"run_flow: {drc} routing violations, {antenna} antenna violations", flush=True)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {drc + antenna}")
    print(f"run_flow: {typical['cells']} cells, core area {typical['core_um2']:.0f} um2", flush=True)
    print(f"run_flow: activity of {annotated} pins from the gate-level tracking run, {unannotated} pins "
          f"propagated by OpenSTA", flush=True)
    print(f"logic_power_mw = {power_mw:.4f}")
    print(f"activity_annotated_pct = {100 * annotated / (annotated + unannotated):.2f}")
    print(f"run_flow: {(time.monotonic() - start) / 60:.2f} minutes wall, {cpu_minutes():.2f} CPU minutes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

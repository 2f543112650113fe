# Logic bench

import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import coldstart  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC_DIR = ROOT / "benches" / "logic"
RESET_BENCH = LOGIC_DIR / "tb_reset.sv"


class BenchError(RuntimeError):
    """A part of the bench that could not run."""


def cpu_minutes():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(entry.ru_utime + entry.ru_stime for entry in usage) / 60


def closed_loop_cases(folder):
    """Run the cocotb cases around the model and return (cases, law source)."""
    print("logic_bench: compiling vmc_ctrl for cocotb", flush=True)
    try:
        runner = coldstart.build(folder)
    except coldstart.ColdStartError as error:
        raise BenchError(str(error)) from error

    results_file = folder / "test_logic.results.json"
    results_xml = folder / "test_logic.xml"
    results_file.unlink(missing_ok=True)
    results_xml.unlink(missing_ok=True)
    environment = {"PYTHONPATH": os.pathsep.join([str(LOGIC_DIR), str(ROOT)]), "LOGIC_RESULTS": str(results_file),
                   "COCOTB_LOG_LEVEL": "ERROR"}
    print("logic_bench: running the closed-loop cases", flush=True)
    try:
        runner.test(hdl_toplevel=coldstart.TOPLEVEL, test_module="test_logic", test_dir=LOGIC_DIR, build_dir=folder,
                    extra_env=environment, seed=1, results_xml=str(results_xml))
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"the cocotb simulation stopped: {error}") from error

    # Check that every cocotb test reported its counts
    if not results_xml.exists() or not results_file.exists():
        raise BenchError("the cocotb simulation left no results")
    tests = ElementTree.parse(results_xml).getroot().findall(".//testcase")
    results = json.loads(results_file.read_text())
    cases = results.get("cases", [])
    if not tests or len(tests) != len(cases):
        raise BenchError(f"{len(tests)} cocotb tests ran but {len(cases)} cases reported")
    return cases, results.get("law", "unknown")


def reset_test(folder):
    """Compile and run the reset testbench, and return the count of unknown output bits."""
    print("logic_bench: running the reset test", flush=True)
    program = folder / "tb_reset.vvp"
    sources = [str(path) for path in coldstart.rtl_sources()] + [str(RESET_BENCH)]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "tb_reset", *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stderr, flush=True)
        raise BenchError("the reset testbench does not compile")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    for line in run.stdout.splitlines():
        if line.startswith("tb_reset:"):
            print(f"logic_bench: {line}", flush=True)
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        print(run.stdout[-2000:], run.stderr[-2000:], flush=True)
        raise BenchError("the reset testbench printed no summary")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases, law = closed_loop_cases(folder)
        unknown = reset_test(folder)
    except BenchError as error:
        print(f"logic_bench: {error}", flush=True)
        return 1

    # Print every case's result
    print(f"logic_bench: ring law from {law}", flush=True)
    print("logic_bench: case results", flush=True)
    for case in cases:
        verdict = "pass" if case["failures"] == 0 else "FAIL"
        note = f", crashed: {case['crashed']}" if case["crashed"] else ""
        print(f"logic_bench:   {case['name']}: {verdict}, {case['failures']} of {case['checks']} checks failed{note}",
              flush=True)
    failed = [case["name"] for case in cases if case["failures"]]
    print(f"logic_bench: {len(cases) - len(failed)} of {len(cases)} cases passed", flush=True)
    print(f"logic_bench: {cpu_minutes():.2f} CPU minutes", flush=True)
    print(f"failures = {sum(case['failures'] for case in cases)}")
    print(f"reset_unknown_outputs = {unknown}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Cycle-by-cycle comparison of vmc_ctrl with its recorded trace.

Run with --write to record the trace of the RTL in the worktree into tests/cases/logic_trace/.
"""

import gzip
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "tests" / "rtl"
REFERENCE = ROOT / "tests" / "cases" / "logic_trace" / "trace.txt.gz"
RTL = [ROOT / "rtl" / name for name in (
    "vmc_lock_limits.sv", "vmc_band_table.sv", "vmc_sync2.sv", "vmc_freq_counter.sv", "vmc_sequencer.sv",
    "vmc_lock_detect.sv", "vmc_loop_filter.sv", "vmc_search.sv", "vmc_regs.sv", "vmc_ctrl.sv")]
# cycle, band, x, y, fine_ib, fine_it, fine_p, fine_k, n, locked lost cal_fail, gear, state, en_bias en_ring, reg_rdata
FIELD_COUNT = 14
EXPECTED_CASES = 22


class TraceError(RuntimeError):
    """A trace that is missing, garbled or incomplete."""


def parse(text):
    """Return {case: [(cycle, fields), ...]} from a trace's text."""
    cases = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("case "):
            current = line[5:].strip()
            if not current or current in cases:
                raise TraceError(f"line {number}: empty or repeated case {current!r}")
            cases[current] = []
            continue
        values = line.split()
        if current is None or len(values) != FIELD_COUNT or not values[0].isdigit() \
                or not all(re.fullmatch(r"[0-9a-f]+", value) for value in values[1:]):
            raise TraceError(f"line {number}: garbled trace line {line!r}")
        cases[current].append((int(values[0]), tuple(values[1:])))
    if not cases or any(not rows for rows in cases.values()):
        raise TraceError("the trace holds no case or an empty case")
    return cases


def load(path):
    """Parse a gzipped trace file."""
    return parse(gzip.decompress(Path(path).read_bytes()).decode())


def expand(rows):
    """Give the outputs at every cycle from a trace that lists only the changes."""
    states = []
    for (cycle, fields), following in zip(rows, rows[1:] + [(rows[-1][0] + 1, None)]):
        states.extend([fields] * (following[0] - cycle))
    if rows[0][0] != 0:
        raise TraceError("a case does not start at cycle 0")
    return states


def differences(reference, result):
    """List every case that is missing or differs, with its first differing cycle."""
    found = []
    for name, rows in reference.items():
        if name not in result:
            found.append(f"{name}: missing")
            continue
        expected, seen = expand(rows), expand(result[name])
        if len(expected) != len(seen):
            found.append(f"{name}: {len(seen)} cycles against {len(expected)}")
        for cycle, (want, got) in enumerate(zip(expected, seen)):
            if want != got:
                found.append(f"{name}: cycle {cycle}: {' '.join(got)} against {' '.join(want)}")
                break
    for name in result:
        if name not in reference:
            found.append(f"{name}: not in the reference")
    return found


def record(folder):
    """Compile and run tb_trace on the worktree's RTL and return the trace's text."""
    vvp = folder / "tb_trace.vvp"
    trace = folder / "trace.txt"
    command = ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(vvp), *map(str, RTL),
               str(BENCH_DIR / "tb_trace.sv")]
    print("compiling:", " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise TraceError(done.stderr)
    print("running tb_trace", flush=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+trace={trace}"], capture_output=True, text=True, timeout=600)
    print(done.stdout)
    if done.returncode != 0 or not re.search(r"^\d+ passed, 0 failed$", done.stdout, re.MULTILINE):
        raise TraceError(f"tb_trace failed: {done.stderr}")
    return trace.read_text()


def test_rtl_matches_recorded_trace(tmp_path):
    reference = load(REFERENCE)
    assert len(reference) == EXPECTED_CASES
    result = parse(record(tmp_path))
    print(f"comparing {len(reference)} cases, {sum(len(expand(rows)) for rows in reference.values())} cycles")
    found = differences(reference, result)
    for line in found:
        print("differs:", line)
    assert not found


SAMPLE = """case one
0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0
3 8 1f 3f 1 ffffffff 40 1 a 000 0 0 10 0
case two
0 2 1f 7f 5 ff 3f 0 a 100 3 5 11 0
"""


def test_expand_fills_every_cycle():
    rows = parse(SAMPLE)["one"] + [(5, ("end",))]
    states = expand(rows)
    assert len(states) == 6 and states[2][3] == "0" and states[3][3] == "1" and states[5] == ("end",)


def test_difference_found_at_its_cycle():
    reference = parse(SAMPLE)
    changed = SAMPLE.replace("3 8 1f 3f 1", "4 8 1f 3f 1")
    found = differences(reference, parse(changed))
    assert found == ["one: 5 cycles against 4", "one: cycle 3: 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0 "
                     "against 8 1f 3f 1 ffffffff 40 1 a 000 0 0 10 0"]
    assert differences(parse(changed), reference)[1].startswith("one: cycle 3: 8 1f 3f 1")


def test_missing_and_extra_cases_found():
    reference = parse(SAMPLE)
    only_one = parse(SAMPLE.split("case two")[0])
    assert differences(reference, only_one) == ["two: missing"]
    assert differences(only_one, reference) == ["two: not in the reference"]


@pytest.mark.parametrize("text", ["", "0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0\n", "case one\n0 8 1f\n",
                                  "case one\n0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 zz\n", "case one\n",
                                  "case one\n0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0\ncase one\n"])
def test_garbled_trace_fails(text):
    with pytest.raises(TraceError):
        parse(text)


def test_case_not_starting_at_zero_fails():
    with pytest.raises(TraceError):
        expand(parse("case one\n2 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0\n")["one"])


def test_missing_or_corrupt_reference_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "trace.txt.gz")
    (tmp_path / "plain.gz").write_text(SAMPLE)
    with pytest.raises(OSError):
        load(tmp_path / "plain.gz")


if __name__ == "__main__":
    if sys.argv[1:] != ["--write"]:
        sys.exit("usage: test_logic_trace.py --write")
    folder = ROOT / "build" / "trace"
    folder.mkdir(parents=True, exist_ok=True)
    REFERENCE.parent.mkdir(parents=True, exist_ok=True)
    REFERENCE.write_bytes(gzip.compress(record(folder).encode(), mtime=0))
    print(f"wrote {REFERENCE}")

"""Cycle-by-cycle comparison of vmc_ctrl with its recorded trace.

Run with --write RTL_DIR to record the trace of the RTL in RTL_DIR into tests/cases/logic_trace/.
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
RTL_FILES = ("vmc_lock_limits.sv", "vmc_band_table.sv", "vmc_sync2.sv", "vmc_freq_counter.sv", "vmc_sequencer.sv",
             "vmc_lock_detect.sv", "vmc_loop_filter.sv", "vmc_search.sv", "vmc_regs.sv", "vmc_ctrl.sv")
# cycle, band, x, y, fine_ib, fine_it, fine_p, fine_k, n, locked lost cal_fail, gear, state, en_bias en_ring, reg_rdata
FIELD_COUNT = 14
EXPECTED_CASES = 22


class TraceError(RuntimeError):
    """A trace that is missing, garbled or incomplete."""


def parse(text):
    """Return {case: [(cycle, fields), ...]} from a trace's text, each case closed by its length."""
    cases = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("case "):
            if current is not None:
                raise TraceError(f"line {number}: case {current!r} has no end line")
            current = line[5:].strip()
            if not current or current in cases:
                raise TraceError(f"line {number}: empty or repeated case {current!r}")
            cases[current] = []
            continue
        values = line.split()
        if current is not None and len(values) == 2 and values[0] == "end" and values[1].isdigit():
            rows = cases[current]
            if not rows or int(values[1]) <= rows[-1][0]:
                raise TraceError(f"line {number}: case {current!r} ends before its last line")
            rows.append((int(values[1]), None))
            current = None
            continue
        if current is None or len(values) != FIELD_COUNT or not values[0].isdigit() \
                or not all(re.fullmatch(r"[0-9a-f]+", value) for value in values[1:]):
            raise TraceError(f"line {number}: garbled trace line {line!r}")
        cases[current].append((int(values[0]), tuple(values[1:])))
    if current is not None:
        raise TraceError(f"case {current!r} has no end line")
    if not cases:
        raise TraceError("the trace holds no case")
    return cases


def load(path):
    """Parse a gzipped trace file."""
    return parse(gzip.decompress(Path(path).read_bytes()).decode())


def expand(rows):
    """Give the outputs at every cycle from a trace that lists only the changes."""
    if rows[0][0] != 0:
        raise TraceError("a case does not start at cycle 0")
    states = []
    for (cycle, fields), following in zip(rows, rows[1:]):
        states.extend([fields] * (following[0] - cycle))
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


def record(folder, rtl_dir=ROOT / "rtl"):
    """Compile and run tb_trace on the RTL in rtl_dir and return the trace's text."""
    vvp = folder / "tb_trace.vvp"
    trace = folder / "trace.txt"
    sources = [str(Path(rtl_dir) / name) for name in RTL_FILES]
    command = ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(vvp), *sources,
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
end 6
case two
0 2 1f 7f 5 ff 3f 0 a 100 3 5 11 0
end 2
"""


def test_expand_fills_every_cycle():
    states = expand(parse(SAMPLE)["one"])
    assert len(states) == 6 and states[2][3] == "0" and states[3][3] == "1" and states[5][3] == "1"


def test_difference_found_at_its_cycle():
    reference = parse(SAMPLE)
    changed = parse(SAMPLE.replace("3 8 1f 3f 1", "4 8 1f 3f 1"))
    found = differences(reference, changed)
    assert found == ["one: cycle 3: 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0 "
                     "against 8 1f 3f 1 ffffffff 40 1 a 000 0 0 10 0"]
    assert differences(changed, reference)[0].startswith("one: cycle 3: 8 1f 3f 1")


def test_length_difference_found():
    longer = parse(SAMPLE.replace("end 6", "end 9"))
    assert differences(parse(SAMPLE), longer) == ["one: 9 cycles against 6"]
    assert differences(longer, parse(SAMPLE)) == ["one: 6 cycles against 9"]


def test_missing_and_extra_cases_found():
    reference = parse(SAMPLE)
    only_one = parse(SAMPLE.split("case two")[0])
    assert list(only_one) == ["one"]
    assert differences(reference, only_one) == ["two: missing"]
    assert differences(only_one, reference) == ["two: not in the reference"]


@pytest.mark.parametrize("text", ["", "0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0\n", "case one\n0 8 1f\nend 3\n",
                                  "case one\n0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 zz\nend 3\n", "case one\nend 3\n",
                                  "case one\n0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0\n",
                                  "case one\n0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0\nend 0\n",
                                  "case one\n0 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0\nend 2\ncase one\nend 3\n"])
def test_garbled_trace_fails(text):
    with pytest.raises(TraceError):
        parse(text)


def test_case_not_starting_at_zero_fails():
    with pytest.raises(TraceError):
        expand(parse("case one\n2 8 1f 3f 0 ffffffff 40 1 a 000 0 0 00 0\nend 3\n")["one"])


def test_missing_or_corrupt_reference_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "trace.txt.gz")
    (tmp_path / "plain.gz").write_text(SAMPLE)
    with pytest.raises(OSError):
        load(tmp_path / "plain.gz")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "--write":
        sys.exit("usage: test_logic_trace.py --write RTL_DIR")
    folder = ROOT / "build" / "trace"
    folder.mkdir(parents=True, exist_ok=True)
    REFERENCE.parent.mkdir(parents=True, exist_ok=True)
    text = record(folder, sys.argv[2])
    parse(text)
    REFERENCE.write_bytes(gzip.compress(text.encode(), mtime=0))
    print(f"wrote {REFERENCE}")

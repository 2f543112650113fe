# Flow report parser

import math
import re
from pathlib import Path

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReportError(RuntimeError):
    """A report that is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches, expected exactly one")
    value = float(found[0])
    if not math.isfinite(value):
        raise ReportError(f"{what}: {found[0]} is not a finite number")
    return value


def corner_timing(path):
    """Return the corner's name, worst setup and worst hold slack in ns, antenna violations, cells and core area."""
    text = read_text(path)
    corner = re.findall(r"^corner (\w+)$", text, re.MULTILINE)
    if len(corner) != 1:
        raise ReportError(f"{path}: no corner line")
    antenna_lines = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    if len(antenna_lines) != 1:
        raise ReportError(f"{path}: no antenna count")
    return {
        "corner": corner[0],
        "setup_ns": one_number(text, rf"^worst slack max {NUMBER}$", f"{path} setup slack"),
        "hold_ns": one_number(text, rf"^worst slack min {NUMBER}$", f"{path} hold slack"),
        "antenna": int(antenna_lines[0]),
        "cells": int(one_number(text, r"^logic cells (\d+)$", f"{path} cell count")),
        "core_um2": one_number(text, rf"^core area {NUMBER} um2$", f"{path} core area"),
    }


def total_power_w(path):
    """Return the total power in W from a report_power table."""
    text = read_text(path)
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%$", text, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"{path}: {len(rows)} power totals, expected exactly one")
    try:
        value = float(rows[0][3])
    except ValueError as error:
        raise ReportError(f"{path}: power total {rows[0][3]} is not a number") from error
    if not math.isfinite(value) or value <= 0:
        raise ReportError(f"{path}: power total {rows[0][3]} is not a positive number")
    return value


def activity_annotation(path):
    """Return the pins that the activity file annotated and the pins it left, from report_activity_annotation.

    The count that read_vcd prints must agree with the table, and a warning about the file's clocks or its
    length is an error.
    """
    text = read_text(path)
    warnings = re.findall(r"^\[WARNING STA-(1450|1452|1453)\].*$", text, re.MULTILINE)
    if warnings:
        raise ReportError(f"{path}: read_vcd warned ({len(warnings)} warnings, STA-{warnings[0]} first)")
    read = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.MULTILINE)
    if len(read) != 1:
        raise ReportError(f"{path}: {len(read)} read_vcd summaries, expected exactly one")
    table = text.split("\nactivity annotation\n")
    if len(table) != 2:
        raise ReportError(f"{path}: no activity annotation table")
    rows = {}
    for name, count in re.findall(r"^(vcd|saif|input|unannotated) +(\d+)$", table[1], re.MULTILINE):
        if name in rows:
            raise ReportError(f"{path}: the activity table lists {name} twice")
        rows[name] = int(count)
    if set(rows) != {"vcd", "unannotated"}:
        raise ReportError(f"{path}: the activity table holds {sorted(rows)}, expected vcd and unannotated")
    annotated, left = rows["vcd"], rows["unannotated"]
    if annotated != int(read[0]):
        raise ReportError(f"{path}: read_vcd annotated {read[0]} pins but the table lists {annotated}")
    if annotated == 0:
        raise ReportError(f"{path}: the activity file annotated no pin")
    # OpenSTA counts the pins left as an unsigned difference, which wraps when the two counts disagree
    if left >= 2 ** 32:
        raise ReportError(f"{path}: {left} unannotated pins, a wrapped count")
    return annotated, left


def route_violations(drc_report, route_log):
    """Return the detailed router's violation count, which its report and its last log count must agree on."""
    drc_path = Path(drc_report)
    if not drc_path.is_file():
        raise ReportError(f"{drc_path} is missing")
    reported = len(re.findall(r"^\s*violation type:", drc_path.read_text(errors="replace"), re.MULTILINE))
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", read_text(route_log), re.MULTILINE)
    if not counts:
        raise ReportError(f"{route_log}: no violation count")
    if int(counts[-1]) != reported:
        raise ReportError(f"{drc_path} lists {reported} violations but the route log ends at {counts[-1]}")
    return reported


def worst(corners):
    """Return the worst setup and hold slack over the corners and the antenna count of the worst corner."""
    if not corners:
        raise ReportError("no corner was timed")
    setup = min(corner["setup_ns"] for corner in corners)
    hold = min(corner["hold_ns"] for corner in corners)
    antenna = max(corner["antenna"] for corner in corners)
    return setup, hold, antenna

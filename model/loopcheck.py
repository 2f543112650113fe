# Loop run checks

from pathlib import Path
from typing import NamedTuple

import numpy as np

P_REST = 64
FIELDS = ("time_ps", "early", "gear", "fine_i", "fraction", "fine_p", "fine_k", "locked", "lost")


class LoopCheckError(ValueError):
    pass


def read_log(path):
    """Rows of the logic wrapper's log, one a reference cycle, as dicts of FIELDS."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: logic log not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(FIELDS) or not all(field.lstrip("-").isdigit() for field in fields):
            raise LoopCheckError(f"{path}:{number}: garbled line {line!r}")
        rows.append(dict(zip(FIELDS, map(int, fields))))
    if not rows:
        raise LoopCheckError(f"{path}: no cycle logged")
    return rows


def read_counts(path):
    """The frequency counter's windows from the logic wrapper's count log, as dicts of time_ps, count and timed_out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: count log not found")
    counts = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise LoopCheckError(f"{path}:{number}: garbled line {line!r}")
        counts.append(dict(zip(("time_ps", "count", "timed_out"), map(int, fields))))
    if not counts:
        raise LoopCheckError(f"{path}: no count logged")
    return counts


def count_cycles(counts, rows):
    """The reference cycle of the logic's log at which each count was done."""
    times = np.array([row["time_ps"] for row in rows])
    cycles = []
    for entry in counts:
        match = np.flatnonzero(np.abs(times - entry["time_ps"]) <= 1)
        if match.size != 1:
            raise LoopCheckError(f"count at {entry['time_ps']} ps matches {match.size} logged cycles")
        cycles.append(int(match[0]))
    return cycles


def cycles_per_division(divider_edges, clock_edges):
    """Clock rising edges counted in each divider period, from one divider rising edge to the next."""
    divider_edges, clock_edges = np.asarray(divider_edges, float), np.asarray(clock_edges, float)
    if divider_edges.size < 2 or clock_edges.size < 2:
        raise LoopCheckError(f"{divider_edges.size} divider and {clock_edges.size} clock edges, at least 2 of each needed")
    return [int(np.sum((clock_edges > first) & (clock_edges <= second))) for first, second in zip(divider_edges[:-1], divider_edges[1:])]


def first_action(rows):
    """Index of the first row whose codes differ from the first row's, which is at least 2.

    The decision that caused it was registered in the row before, and taken at the edge before that.
    """
    codes = lambda row: (row["fine_i"], row["fraction"], row["fine_p"], row["fine_k"], row["gear"])
    moved = [index for index, row in enumerate(rows) if codes(row) != codes(rows[0])]
    if not moved:
        raise LoopCheckError(f"the codes never moved in {len(rows)} cycles")
    if moved[0] < 2:
        raise LoopCheckError(f"the codes moved at row {moved[0]}, before any decision could reach them")
    return moved[0]


def first_response(time_error, change):
    """Index of the first edge whose time error leaves the line through the two edges before it by over change / 2.

    change is the move of the time error a cycle that the first code change should cause, in the unit of
    time_error. The edge found is the first that a code change at the edge before it shows in.
    """
    error = np.asarray(time_error, dtype=float)
    if error.ndim != 1 or error.size < 3 or not np.all(np.isfinite(error)):
        raise LoopCheckError("the time error must be a finite sequence of at least three cycles")
    if not np.isfinite(change) or change <= 0:
        raise LoopCheckError(f"change = {change!r} must be a positive number")
    bends = np.flatnonzero(np.abs(np.diff(error, 2)) > change / 2)
    if not bends.size:
        raise LoopCheckError(f"the time error never bent by {change / 2:g} in {error.size} cycles")
    return int(bends[0]) + 2


class Threshold(NamedTuple):
    wrong: int
    judged: int
    low: float
    high: float


def decision_errors(decisions, time_error, margin, offset_limit):
    """Decisions that no single detector threshold explains.

    decisions[k] is the detector's decision (1 = early) at the edge of time_error[k], in ps. A detector calls
    early when the time error lies below its threshold, which sits within offset_limit of zero (its static
    phase error). The threshold is the one that leaves the fewest decisions against it, not counting those
    within margin of it. low and high bound the thresholds that do so, and reach offset_limit where no
    decision of one kind was seen. A swapped detector leaves decisions against every threshold.
    """
    error = np.asarray(time_error, dtype=float)
    decisions = list(decisions)
    if len(decisions) != error.size or error.size == 0 or not np.all(np.isfinite(error)):
        raise LoopCheckError(f"{len(decisions)} decisions for {error.size} time errors")
    if any(decision not in (0, 1) for decision in decisions):
        raise LoopCheckError(f"decisions must be 0 or 1, not {decisions!r}")
    early = np.array(decisions) == 1

    # Try every threshold between the time errors seen
    candidates = np.unique(np.clip(np.concatenate((error - margin, error + margin, [-offset_limit, offset_limit])),
                                   -offset_limit, offset_limit))
    candidates = np.unique(np.concatenate((candidates, (candidates[:-1] + candidates[1:]) / 2)))
    wrong = [int(np.sum(early & (error > level + margin)) + np.sum(~early & (error < level - margin))) for level in candidates]
    best = min(wrong)
    fitting = candidates[np.array(wrong) == best]
    judged = int(np.sum(np.abs(error) > margin))
    return Threshold(best, judged, float(fitting.min()), float(fitting.max()))


def response_errors(rows):
    """Cycles in which the codes did not follow the previous decision: early adds capacitance.

    rows must begin with the first registered decision. In the final gear fine_k takes the previous decision,
    and in gears 0 to 2 fine_p sits above its rest value of 64 after an early and below it after a late one.
    fine_i moves up after an early and down after a late one, unless it is at an end or the gear changed,
    which shifts fine_i by the change of the proportional mean.
    """
    if len(rows) < 2:
        raise LoopCheckError("fewer than two cycles logged")
    wrong = 0
    for before, after in zip(rows[:-1], rows[1:]):
        if after["gear"] == 3:
            kick_right = after["fine_k"] == before["early"]
        else:
            kick_right = after["fine_p"] > P_REST if before["early"] else after["fine_p"] < P_REST
        step = (after["fine_i"] * 256 + after["fraction"]) - (before["fine_i"] * 256 + before["fraction"])
        moved_right = step > 0 if before["early"] else step < 0
        exempt = after["fine_i"] in (0, 8191) or after["gear"] != before["gear"]
        wrong += int(not kick_right or not (moved_right or exempt))
    return wrong


class StepResponse(NamedTuple):
    passed: bool
    crossing: int | None
    settled_pp: float | None
    summary: str


def step_response(decisions, time_error, step):
    """Judge the loop's answer to a phase step as a whole.

    decisions[k] is the detector's decision (1 = early) at the edge of time_error[k], in ps. The step is the
    time error the run started with (positive when div lags). The first decision must take the step's sign,
    the time error must then move toward zero and cross it, and both decisions must appear. A detector stuck
    at either value or a swapped sign anywhere in the loop fails. settled_pp is the peak-to-peak time error
    from the first cycle past zero to the end.
    """
    error = np.asarray(time_error, dtype=float)
    decisions = list(decisions)
    if step == 0 or not np.isfinite(step):
        raise LoopCheckError("a phase step of zero has no sign to follow")
    if error.ndim != 1 or error.size < 3 or not np.all(np.isfinite(error)):
        raise LoopCheckError("the time error must be a finite sequence of at least three cycles")
    if len(decisions) < 2 or any(decision not in (0, 1) for decision in decisions):
        raise LoopCheckError(f"decisions must be at least two values of 0 or 1, not {decisions!r}")
    sign = 1 if step > 0 else -1
    expected = int(sign < 0)

    # Find the first cycle past zero
    past = np.flatnonzero(sign * error < 0)
    crossing = int(past[0]) if past.size else None
    first_right = decisions[0] == expected
    both = len(set(decisions)) == 2
    settled_pp = float(np.ptp(error[crossing:])) if crossing is not None else None

    problems = []
    if not first_right:
        problems.append(f"first decision {decisions[0]} against the step's sign")
    if crossing is None:
        problems.append(f"time error never crossed zero, nearest {error[np.argmin(sign * error)]:+.1f} ps")
    if not both:
        problems.append(f"every decision is {decisions[0]}")
    if problems:
        summary = "; ".join(problems)
    else:
        summary = (f"first decision with the step, time error past zero at cycle {crossing}, both decisions seen, "
                   f"{settled_pp:.2f} ps peak to peak from there over {error.size - crossing} cycles")
    return StepResponse(not problems, crossing, settled_pp, summary)

# Deterministic jitter across the matrix

import dataclasses
import math

import numpy as np

from model import logic, loop, ring

RATIO = 10
REF_PERIOD = 20e-9
CYCLES = 3000
WINDOW = 2000


class MatrixJitterError(RuntimeError):
    """A code or a limit cycle that cannot give a jitter."""


def lock_point(law, x, y, frequency=RATIO / REF_PERIOD):
    """The band and fine_i that put the law on frequency at matrix column x, row y, or None where fine_i runs out."""
    try:
        code, _ = ring.search_code(law, frequency, x=x, y_range=(y, y), search_y=y)
    except ring.RingLawError:
        return None
    return code


def residue_units(law, code, ratio=RATIO, ref_period=REF_PERIOD):
    """How fast the law runs at the final gear's lock point of code, in units, so that the plant is the law itself."""
    periods = [law.period(dataclasses.replace(code, fine_p=loop.P_MID, fine_k=kick)) for kick in (0, 1)]
    return (ref_period / ratio / (sum(periods) / 2) - 1) / loop.unit_share(law, code)


def final_gear_dj(law, code, scale, cycles=CYCLES, window=WINDOW):
    """Peak-to-peak time error in seconds of the noiseless final gear at code, over the last window cycles.

    The logic's twin runs from a preset in final gear with the band's scale. Between reference edges the
    output's time error moves linearly, so the span at the edges is the output clock's deterministic jitter.
    """
    tracking = logic.Tracking(fine_i=code.fine_i, gear=loop.FINAL_GEAR, band_scale=scale)
    record = loop.sampled_loop(law, code, tracking, cycles, counter=loop.FrequencyCounter(), ratio=RATIO,
                               ref_period=REF_PERIOD, frequency_error_units=residue_units(law, code))
    gears = record.gear[-window:]
    if np.any(gears != loop.FINAL_GEAR) or not tracking.locked or tracking.lost or tracking.cal_fail:
        raise MatrixJitterError(f"the final gear did not hold at {code}: gears {sorted(set(gears.tolist()))}, "
                                f"locked {tracking.locked}, lost {tracking.lost}, cal_fail {tracking.cal_fail}")
    span, _ = loop.limit_cycle(record, window)
    if not math.isfinite(span) or span <= 0:
        raise MatrixJitterError(f"limit cycle span {span!r} at {code}")
    return span


def sweep(law, scale_table, points):
    """One row for each (x, y) in points: the code, the unit's share of the period and the jitter in ps.

    A point where the law cannot reach the frequency gives a row with code None.
    """
    if len(scale_table) != ring.BANDS:
        raise MatrixJitterError(f"scale table of {len(scale_table)} bands, {ring.BANDS} needed")
    rows = []
    for x, y in points:
        code = lock_point(law, x, y)
        if code is None:
            rows.append({"x": x, "y": y, "code": None, "unit_pct": None, "dj_ps": None})
            continue
        dj = final_gear_dj(law, code, scale_table[code.band])
        rows.append({"x": x, "y": y, "code": code.to_dict(), "unit_pct": 100 * loop.unit_share(law, code),
                     "dj_ps": dj * 1e12})
    return rows

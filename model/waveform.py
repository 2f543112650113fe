"""Waveform measurements"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.signal import get_window


class WaveformError(ValueError):
    """A waveform or an edge sequence that cannot be measured."""


class Spur(NamedTuple):
    level_dbc: float
    offset_hz: float
    resolution_hz: float


# Main-lobe half-width in bins
MAIN_LOBE_BINS = {"flattop": 5, "hann": 2, "boxcar": 1}


def read_wrdata(path, names=()):
    """Read an ngspice wrdata file written with wr_vecnames.

    Both layouts are accepted: one time column (wr_singlescale) or a time
    column before every vector. Returns a dict of name to array, with the
    time under "time". Every name in names must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: waveform file not found")

    # Find the header
    lines = path.read_text().splitlines()
    first = next((number for number, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise WaveformError(f"{path}: empty file")
    header = lines[first].split()
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no header line of names (write it with 'set wr_vecnames')")
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]!r}, not time")
    paired = len(header) >= 4 and all(name == "time" for name in header[0::2])
    vectors = header[1::2] if paired else header[1:]
    if not vectors or len(set(vectors)) != len(vectors) or "time" in vectors:
        raise WaveformError(f"{path}: header {' '.join(header)!r} does not name one column per vector")

    # Number the data lines
    numbers = [number + 1 for number in range(first + 1, len(lines)) if lines[number].strip()]
    if len(numbers) < 2:
        raise WaveformError(f"{path}: {len(numbers)} data rows, at least 2 needed")

    # Parse the rows
    try:
        data = np.loadtxt(lines[first + 1:], comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header):
        raise WaveformError(_garbled(path, lines, numbers, len(header)))
    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        raise WaveformError(f"{path}:{numbers[np.argmin(finite)]}: value not finite")

    # Check the time scale
    time = data[:, 0]
    if paired:
        for column in range(2, data.shape[1], 2):
            if not np.array_equal(data[:, column], time):
                raise WaveformError(f"{path}: column {column + 1} has another time scale")
    backward = np.flatnonzero(np.diff(time) < 0)
    if backward.size:
        raise WaveformError(f"{path}:{numbers[backward[0] + 1]}: time runs backward")

    # Collect the vectors
    columns = range(1, data.shape[1], 2) if paired else range(1, data.shape[1])
    waveforms = {"time": time}
    waveforms.update({name: data[:, column] for name, column in zip(vectors, columns)})
    missing = [name for name in names if name not in waveforms]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
    return waveforms


def crossings(t, v, level, edge="rise", minimum=2):
    """Times at which v crosses level, interpolated linearly between samples; fewer than minimum raises."""
    t, v = _samples(t, v)

    # Find the sample pairs that straddle the level
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Interpolate
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if times.size < minimum:
        raise WaveformError(f"{times.size} {edge} crossings of {level}, at least {minimum} needed")
    return times


def phase_edges(t, phase, tolerance=1e-6):
    """Times at which a phase in cycles passes each whole cycle, interpolated linearly between samples.

    This gives the rising edges of a clock from its integrated phase, which is exact where the phase is
    linear between samples (a frequency held constant between code changes). Samples that do not advance
    the phase, as printed time steps of a few femtoseconds do, are dropped. A phase that falls by more than
    tolerance (cycles) raises.
    """
    t, phase = _samples(t, phase)
    peak = np.maximum.accumulate(phase)
    if np.any(peak - phase > tolerance):
        raise WaveformError(f"phase falls by {np.max(peak - phase):.3g} cycles")
    keep = np.concatenate(([True], phase[1:] > peak[:-1]))
    t, phase = t[keep], phase[keep]
    cycles = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    if cycles.size < 2:
        raise WaveformError(f"phase spans {phase[-1] - phase[0]:.2f} cycles, at least two whole cycles needed")
    return np.interp(cycles, phase, t)


def frequency(edges):
    """Frequency from the least-squares slope of edge time against edge index."""
    edges = _edges(edges)
    k = np.arange(edges.size) - (edges.size - 1) / 2
    period = np.sum(k * (edges - edges.mean())) / np.sum(k * k)
    return 1.0 / period


def time_error(div_edges, ref_edges):
    """Time error at the detector, one value in seconds per reference edge.

    Each value is the nearest divider rising edge minus the reference rising
    edge. A positive value means that the divider lags the reference, so the
    ring is slow. The edges are paired in order and every pair must lie
    within half a reference period, which makes each divider edge the
    nearest one. Pass every divider edge and only the reference edges of
    the window to be measured.
    """
    div_edges, ref_edges = _edges(div_edges), _edges(ref_edges)
    ref_period = 1.0 / frequency(ref_edges)

    # Pair the edges in order from the divider edge nearest the first reference edge
    first = int(np.argmin(np.abs(div_edges - ref_edges[0])))
    if first + ref_edges.size > div_edges.size:
        raise WaveformError(f"{div_edges.size - first} divider edges for {ref_edges.size} reference edges")
    error = div_edges[first:first + ref_edges.size] - ref_edges

    # Reject a missing or extra edge or a slip
    slips = np.flatnonzero(np.abs(error) >= ref_period / 2)
    if slips.size:
        k = slips[0]
        raise WaveformError(
            f"time error {error[k] * 1e12:.0f} ps at reference edge {k} is at least half a reference period"
            " (a missing or extra divider edge, or a cycle slip)"
        )
    return error


def tie(edges, period):
    """Time-interval error in seconds against an ideal grid of the given period.

    Only the phase of the grid is fitted, so a frequency error shows as a ramp.
    """
    edges = _edges(edges)
    spacing = np.diff(edges) / period
    if np.any(np.abs(spacing - 1) > 0.5):
        raise WaveformError(
            f"edge spacing {spacing.min():.2f} to {spacing.max():.2f} periods, a missing edge or a wrong period"
        )
    offset = edges - period * np.arange(edges.size)
    return offset - offset.mean()


def dj_pp(edges, period):
    """Deterministic jitter in ps, peak to peak of the time-interval error."""
    error = tie(edges, period)
    return 1e12 * (error.max() - error.min())


def spurs_dbc(edges, period, reference_period=None, window="flattop", min_offset=None):
    """Largest phase-modulation sideband of a clock, from its time-interval error.

    The phase 2 pi TIE / period is sampled once a cycle, its mean is removed,
    and it is windowed and transformed. Each bin is divided by the sum of the
    window weights, which corrects for its coherent gain, so a small
    sinusoidal phase modulation of peak phi reads 20 log10(phi / 2) dBc.
    The default flat-top window reads a tone between bins within 0.01 dB
    but spreads it over 5 bins each side. The search starts above the main
    lobe of DC, or at min_offset (Hz) if that is higher.

    Given reference_period, the record is cut to its last whole reference
    cycles, so the reference spur and its harmonics fall exactly on bins.
    The resolution is 1 / (edges x period), or f_ref / cycles when cut.
    """
    if window not in MAIN_LOBE_BINS:
        raise ValueError(f"window must be one of {', '.join(MAIN_LOBE_BINS)}, not {window!r}")
    error = tie(edges, period)

    # Cut to whole reference cycles
    if reference_period is not None:
        ratio = reference_period / period
        per_cycle = round(ratio)
        if per_cycle < 1 or abs(ratio - per_cycle) > 1e-6 * ratio:
            raise WaveformError(f"reference period is {ratio:.6f} clock periods, not a whole number")
        cycles = error.size // per_cycle
        if cycles < 1:
            raise WaveformError(f"{error.size} edges, less than one reference cycle")
        error = error[error.size - cycles * per_cycle:]

    # Window the phase and transform
    phase = 2 * np.pi * error / period
    phase = phase - phase.mean()
    taper = get_window(window, phase.size)
    sideband = np.abs(np.fft.rfft(phase * taper)) / taper.sum()
    resolution = 1.0 / (phase.size * period)

    # Find the largest sideband
    first = MAIN_LOBE_BINS[window] + 1
    if min_offset is not None:
        first = max(first, math.ceil(min_offset / resolution))
    if first >= sideband.size - 1:
        raise WaveformError(f"record of {phase.size} edges is too short for a spur search")
    peak = first + int(np.argmax(sideband[first:]))
    return Spur(float(20 * np.log10(sideband[peak])), peak * resolution, resolution)


def average_power(t, i_supply, vdd, t0, t1):
    """Average power in watts drawn from a supply source between t0 and t1.

    ngspice reports a source current as flowing into its + terminal, so a
    supply that delivers power shows a negative current. The power is
    -vdd x i averaged by trapezoids, and must come out positive. vdd is a
    number or a waveform on the same time points.
    """
    t, current = _samples(t, i_supply)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise WaveformError(f"window {t0:g} to {t1:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")

    # Take the samples inside the window and its two ends
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    currents = np.interp(times, t, current)
    voltages = np.interp(times, t, np.asarray(vdd, dtype=float)) if np.ndim(vdd) else float(vdd)

    power = -np.trapezoid(voltages * currents, times) / (t1 - t0)
    if power <= 0:
        raise WaveformError(f"supply delivers {power:g} W, check the sign of the current")
    return float(power)


def average(t, v, t0, t1):
    """Time average of a waveform between t0 and t1, by trapezoids over the samples inside."""
    t, v = _samples(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise WaveformError(f"window {t0:g} to {t1:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    return float(np.trapezoid(np.interp(times, t, v), times) / (t1 - t0))


def settled(time_error_ps, window, bound_ps):
    """Limit-cycle summary over the last window reference cycles.

    Returns whether every |time error| there is within bound_ps, and the
    peak-to-peak time error in ps over the same cycles.
    """
    error = np.asarray(time_error_ps, dtype=float)
    if error.ndim != 1 or not np.all(np.isfinite(error)):
        raise WaveformError("time error must be a finite 1-D sequence")
    if window < 1 or error.size < window:
        raise WaveformError(f"window of {window} cycles, record of {error.size}")
    tail = error[-window:]
    return bool(np.all(np.abs(tail) <= bound_ps)), float(tail.max() - tail.min())


def _garbled(path, lines, numbers, width):
    for number in numbers:
        fields = lines[number - 1].split()
        if len(fields) != width:
            return f"{path}:{number}: {len(fields)} fields where the header has {width}"
        if not all(_is_number(field) for field in fields):
            return f"{path}:{number}: not a number in {' '.join(fields)!r}"
    return f"{path}: data rows do not parse"


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _samples(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveformError(f"time and value must be 1-D of one length, at least 2 (got {t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform contains a value that is not finite")
    return t, v


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise WaveformError(f"{edges.size} edges, at least 2 needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveformError("edge times must be finite and increasing")
    return edges

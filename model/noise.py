"""Phase noise and random jitter estimate"""

import dataclasses
import math
from pathlib import Path

import numpy as np

# ngspice has no periodic noise analysis and its devices are silent in transient, so every figure built here is
# an estimate from simulated sensitivities and device noise, and says so.
ESTIMATE_NOTE = ("estimate: the ring's part from .noise at the cycle's bias points and an impulse sensitivity function "
                 "measured with charge kicks in one transient, the reference and detector parts added, all through the "
                 "closed loop")

BAND = (10e3, 25e6)
STAGES = 5
FLICKER = "1overf"
SUBSTITUTED = "id"
SUBSTITUTE_LIMIT = 0.10

# Reference: a 50 MHz crystal oscillator, offsets in Hz and L in dBc/Hz
REFERENCE_PROFILE = ((1e2, -100.0), (1e3, -125.0), (1e4, -145.0), (1e5, -155.0), (1e10, -155.0))
REFERENCE_NOTE = ("reference: a 50 MHz crystal oscillator of -125 dBc/Hz at 1 kHz, -145 dBc/Hz at 10 kHz and "
                  "-155 dBc/Hz from 100 kHz up (assumed, not simulated); its pin buffer is counted in the detector")
DETECTOR_NOTE = ("detector: the input-referred noise of the first inverter of each input chain, from .noise at its "
                 "switching point and band-limited by that inverter, divided by the slope of the pin's rising edge; "
                 "the ref and div chains add, and the white part is sampled once a reference cycle. The StrongARM's "
                 "own noise and the divider's jitter are not included")


class NoiseError(ValueError):
    """An input that the estimate cannot use."""


# Raw files

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, as a dict of name to array."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: raw file not found")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise NoiseError(f"{path}: no Binary section (write it with 'set filetype=binary')")

    # Read the header
    try:
        lines = head.decode().splitlines()
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (KeyError, ValueError, IndexError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: header does not parse ({error})") from None
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path}: complex plot, a real one is needed")
    if count < 2 or points < 2 or len(set(names)) != count:
        raise NoiseError(f"{path}: {count} vectors of {points} points, or a repeated name")

    # Read the values
    if len(body) < 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of data where {8 * count * points} are needed")
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return dict(zip(names, values.T.copy()))


def _generators(vectors):
    """The generator names of a .noise plot in sorted order, each device's total ahead of its generators."""
    return sorted(name for name in vectors if name.startswith("onoise") and name not in ("onoise_spectrum", "onoise_total"))


def _leaves(names):
    # A device's total is followed in sorted order by its generators, after a dot (MOS) or an underscore (resistors).
    return [name for index, name in enumerate(names)
            if not (index + 1 < len(names) and names[index + 1].startswith((name + ".", name + "_")))]


def _device(name, totals):
    device = next((total for total in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]) if total in totals), name)
    return device[len("onoise") + 1:]


def bad_generators(vectors):
    """{device: [generator]} of every generator whose density is negative or not a number somewhere."""
    names = _generators(vectors)
    leaves = _leaves(names)
    totals = set(names) - set(leaves)
    found = {}
    for name in leaves:
        density = np.asarray(vectors[name], dtype=float)
        if np.any(~np.isfinite(density)) or np.any(density < 0):
            device = _device(name, totals)
            found.setdefault(device, []).append(name[len("onoise") + 2 + len(device):])
    return found


def thermal_substitute(probe_psd, probe_resistance, gds):
    """A device's channel noise 4kT gds (gamma = 1 at V_ds = 0) at the output, as PSD over frequency.

    probe_psd is the output PSD of the thermal noise 4kT/R of a probe resistor R placed across the device's
    drain and source in the same run, so it carries the transfer of a current across the device, and the
    temperature cancels.
    """
    probe_psd = np.asarray(probe_psd, dtype=float)
    if probe_psd.ndim != 1 or probe_psd.size < 2:
        raise NoiseError("the probe's PSD must be a spectrum")
    _psd(probe_psd, "the probe's PSD")
    for name, value in (("probe resistance", probe_resistance), ("gds", gds)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} = {value!r} must be a positive number")
    return probe_psd * probe_resistance * gds


def noise_parts(vectors, source="noise plot", substitutes=None):
    """Frequency and each device's white and flicker PSD (V^2/Hz at the output) of a .noise plot.

    ngspice lists every generator of every device as a density in V/sqrt(Hz), under the device's total. Generators
    named 1overf are flicker and all others white. A density that is negative or not a number raises, because the
    kit's models can give a device negative thermal noise, unless substitutes (device to white PSD) replaces that
    device's channel noise (generator SUBSTITUTED), when that is its only such generator. ngspice's total keeps the
    negative value, so at such a point the other generators must add up to at least the total.
    """
    substitutes = substitutes or {}
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{source}: no frequency or onoise_spectrum vector")
    frequency = np.asarray(vectors["frequency"], dtype=float)
    if np.any(~np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{source}: frequency is not positive and increasing")

    # Check every density, and that each bad one has its substitute
    names = _generators(vectors)
    for name in names + ["onoise_spectrum"]:
        if np.shape(vectors[name]) != frequency.shape:
            raise NoiseError(f"{source}: {name} has the wrong length")
    bad = bad_generators(vectors)
    for device, generators in bad.items():
        if device not in substitutes or generators != [SUBSTITUTED]:
            raise NoiseError(f"{source}: {', '.join(generators)} of {device} is negative or not a number")
    for device, psd in substitutes.items():
        if device not in bad:
            raise NoiseError(f"{source}: a substitute is given for {device}, whose noise is a number")
        if np.shape(psd) != frequency.shape:
            raise NoiseError(f"{source}: the substitute for {device} has the wrong length")
        _psd(psd, f"the substitute for {device}")
    spectrum = np.asarray(vectors["onoise_spectrum"], dtype=float)
    if np.any(~np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise NoiseError(f"{source}: onoise_spectrum is negative or not a number")

    # Keep the generators
    leaves = _leaves(names)
    if not leaves:
        raise NoiseError(f"{source}: no noise generator is listed (run noise with a points-per-summary value)")
    totals = set(names) - set(leaves)
    white, flicker = {}, {}
    for name in leaves:
        kind = flicker if name.endswith(("." + FLICKER, "_" + FLICKER)) else white
        device = _device(name, totals)
        if device in substitutes and name.endswith("." + SUBSTITUTED):
            continue
        kind[device] = kind.get(device, 0) + np.asarray(vectors[name], dtype=float) ** 2

    # Check the sum against the total
    summed = sum(white.values(), np.zeros_like(frequency)) + sum(flicker.values(), np.zeros_like(frequency))
    if substitutes:
        if np.any(summed < spectrum ** 2 * (1 - 1e-6)):
            raise NoiseError(f"{source}: the total holds more than the generators that are numbers")
    elif not np.allclose(summed, spectrum ** 2, rtol=1e-6, atol=0):
        raise NoiseError(f"{source}: the generators do not add up to onoise_spectrum")
    for device, psd in substitutes.items():
        white[device] = white.get(device, 0) + np.asarray(psd, dtype=float)
    return frequency, white, flicker


def substitute_shares(frequency, white, flicker, substitutes, top):
    """(largest share, its frequency) of each substitute in the node's whole noise, over frequencies up to top."""
    frequency = _frequency(frequency, "noise")
    keep = frequency <= top
    if not np.any(keep):
        raise NoiseError(f"no noise frequency at or below {top:g} Hz")
    total = sum(white.values(), np.zeros_like(frequency)) + sum(flicker.values(), np.zeros_like(frequency))
    shares = {}
    for device, psd in substitutes.items():
        share = np.asarray(psd, dtype=float)[keep] / np.where(total[keep] > 0, total[keep], np.inf)
        if np.any(~np.isfinite(share)) or np.any(share < 0) or np.any(share > 1 + 1e-9):
            raise NoiseError(f"the substitute for {device} is not part of the node's noise")
        worst = int(np.argmax(share))
        shares[device] = (float(share[worst]), float(frequency[keep][worst]))
    return shares


# Resistor body noise

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# The kit's heads carry their own thermal noise, so a resistor may show a few percent of 4kT/R before its body is
# counted, and a reading this far above 4kT/R is taken as a wrong measurement rather than as excess noise
THERMAL_EXCESS = 0.01


def missing_thermal_noise(resistance, kit_psd, celsius):
    """The conductance (S) whose thermal noise is the part of a resistor's 4kT/R that the kit's .noise leaves out,
    and the share of 4kT/R that the kit carries.

    kit_psd is the short-circuit noise current (A^2/Hz) that .noise gives the resistor, which is 4kT/R when every
    part of its model is noisy. The missing conductance goes beside the whole resistor, so its noise current is
    4kT/R minus what the kit already gives.
    """
    for name, value in (("resistance", resistance), ("kit PSD", kit_psd), ("temperature", celsius)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise NoiseError(f"{name} = {value!r} must be a finite number")
    if resistance <= 0 or kit_psd < 0 or celsius <= -KELVIN:
        raise NoiseError(f"resistance {resistance!r}, kit PSD {kit_psd!r} or temperature {celsius!r} C is out of range")
    thermal = 4 * BOLTZMANN * (celsius + KELVIN) / resistance
    share = kit_psd / thermal
    if share > 1 + THERMAL_EXCESS:
        raise NoiseError(f"the kit gives {share:.3f} times 4kT/R of {resistance:.4g} ohm, more than thermal noise")
    return max(0.0, (thermal - kit_psd) / (4 * BOLTZMANN * (celsius + KELVIN))), float(share)


# Kicks and the ISF

def edge_times(t, v, level, edge="rise"):
    """Times at which v crosses level, each from the cubic through the two samples either side of it.

    A straight line between samples errs by up to 0.1 ps on a ring node at a 20 ps step, and the error changes
    whenever a kick shifts the time steps, so it would read as part of the kick's shift.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != v.shape or t.size < 4 or np.any(~np.isfinite(t)) or np.any(~np.isfinite(v)):
        raise NoiseError("time and value must be finite 1-D arrays of one length, at least 4")
    if np.any(np.diff(t) <= 0):
        raise NoiseError("time must increase")
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    elif edge == "fall":
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    else:
        raise NoiseError(f"edge must be 'rise' or 'fall', not {edge!r}")
    index = index[(index >= 1) & (index + 2 < t.size)]
    nodes = np.stack([t[index + offset] for offset in (-1, 0, 1, 2)])
    values = np.stack([v[index + offset] for offset in (-1, 0, 1, 2)])

    def cubic(x):
        total = np.zeros_like(x)
        for j in range(4):
            weight = np.ones_like(x)
            for m in range(4):
                if m != j:
                    weight = weight * (x - nodes[m]) / (nodes[j] - nodes[m])
            total += weight * values[j]
        return total

    # Bisect inside the straddling interval
    low, high = t[index].copy(), t[index + 1].copy()
    low_sign = np.sign(v[index])
    for _ in range(50):
        middle = (low + high) / 2
        same = np.sign(cubic(middle)) == low_sign
        low, high = np.where(same, middle, low), np.where(same, high, middle)
    return (low + high) / 2


def kick_shifts(lanes, kicks, settle, degree=8, min_edges=4):
    """Time shift (s, positive for later edges) that each kick leaves on a free-running oscillator, and the rms residual.

    Each lane holds the edges of one kind (one node, one direction), once a cycle. An edge is modelled as its lane's
    offset, plus the period times its count, plus a drift common to every lane (Legendre terms of degree 2 up to
    degree), plus the shift of every kick before it. Edges within settle seconds after a kick are left out.
    """
    kicks = np.asarray(kicks, dtype=float)
    settle = np.broadcast_to(np.asarray(settle, dtype=float), kicks.shape)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(~np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be finite and increasing")
    if np.any(settle < 0) or np.any(kicks[:-1] + settle[:-1] >= kicks[1:]):
        raise NoiseError("each kick must settle before the next one")
    if len(lanes) < 1:
        raise NoiseError("no edge lanes")

    # Count the edges of each lane
    times, counts, lane_index = [], [], []
    for index, lane in enumerate(lanes):
        lane = np.asarray(lane, dtype=float)
        if lane.ndim != 1 or lane.size < 3 or np.any(~np.isfinite(lane)) or np.any(np.diff(lane) <= 0):
            raise NoiseError(f"lane {index}: edge times must be finite, increasing and at least 3")
        spacing = np.diff(lane)
        period = np.median(spacing)
        if np.any(np.abs(spacing / period - 1) > 0.2):
            raise NoiseError(f"lane {index}: edges {spacing.min():.4g} to {spacing.max():.4g} s apart, one is missing")
        times.append(lane)
        counts.append(np.round((lane - lane[0]) / period))
        lane_index.append(np.full(lane.size, index))
    times, counts, lane_index = np.concatenate(times), np.concatenate(counts), np.concatenate(lane_index)

    # Leave out the settling edges
    after = times[:, None] > kicks[None, :]
    keep = ~np.any(after & (times[:, None] <= (kicks + settle)[None, :]), axis=1)
    used = np.bincount(np.searchsorted(kicks, times[keep], side="left"), minlength=kicks.size + 1)
    if np.any(used < min_edges):
        window = int(np.argmin(used))
        raise NoiseError(f"{used[window]} usable edges before kick {window}, at least {min_edges} needed")

    # Solve for the offsets, period, drift and shifts
    t = times[keep]
    scale = float(np.median(np.diff(np.sort(times))))
    middle, half = (t.min() + t.max()) / 2, (t.max() - t.min()) / 2
    columns = [(lane_index[keep] == index).astype(float) for index in range(len(lanes))]
    columns.append(counts[keep])
    columns += [np.polynomial.legendre.Legendre.basis(order)((t - middle) / half) for order in range(2, degree + 1)]
    columns += [after[keep, k].astype(float) for k in range(kicks.size)]
    matrix = np.column_stack(columns)
    target = (t - middle) / scale
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the kick fit is degenerate (too few edges or lanes)")
    residual = target - matrix @ solution
    return solution[-kicks.size:] * scale, float(np.sqrt(np.mean(residual ** 2)) * scale)


def kick_phases(reference_edges, kicks):
    """Phase of each kick in cycles (0 to 1) after the last reference edge before it, by the cycle that edge ends."""
    edges = np.asarray(reference_edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or np.any(~np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise NoiseError("reference edges must be finite, increasing and at least 3")
    last = np.searchsorted(edges, kicks, side="right") - 1
    if np.any(last < 1) or np.any(last >= edges.size - 1):
        raise NoiseError("every kick needs two reference edges before it and one after")
    phases = (kicks - edges[last]) / (edges[last] - edges[last - 1])
    if np.any(phases >= 1.05):
        raise NoiseError("a reference edge is missing near a kick")
    return np.minimum(phases, np.nextafter(1.0, 0))


class ISF:
    """An impulse sensitivity function in seconds of delay per coulomb at phases in cycles (0 to 1).

    It is taken as periodic and linear between its samples.
    """

    def __init__(self, phases, values, max_gap=0.25):
        phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
        if phases.ndim != 1 or phases.shape != values.shape or phases.size < 4:
            raise NoiseError(f"an ISF needs at least 4 phases with a value each, not {phases.shape} and {values.shape}")
        if np.any(~np.isfinite(phases)) or np.any(~np.isfinite(values)) or np.any(phases < 0) or np.any(phases >= 1):
            raise NoiseError("ISF values must be finite and its phases lie in 0 to 1 cycle")
        order = np.argsort(phases)
        self.phases, self.values = phases[order], values[order]
        if np.any(np.diff(self.phases) <= 0):
            raise NoiseError("ISF phases repeat")
        if np.max(np.diff(np.append(self.phases, self.phases[0] + 1))) > max_gap:
            raise NoiseError(f"ISF phases leave a gap of more than {max_gap} cycle")

    def _closed(self):
        x = np.concatenate(([self.phases[-1] - 1], self.phases, [self.phases[0] + 1]))
        y = np.concatenate(([self.values[-1]], self.values, [self.values[0]]))
        return x, y

    def at(self, phases):
        x, y = self._closed()
        return np.interp(np.mod(np.asarray(phases, dtype=float), 1.0), x, y)

    @property
    def dc(self):
        x, y = self._closed()
        return float(np.sum(np.diff(x[1:]) * (y[1:-1] + y[2:]) / 2))

    @property
    def rms(self):
        x, y = self._closed()
        a, b = y[1:-1], y[2:]
        return float(math.sqrt(np.sum(np.diff(x[1:]) * (a * a + a * b + b * b) / 3)))

    @property
    def peak(self):
        return float(np.max(np.abs(self.values)))

    def normalized(self, period, q_max):
        """Hajimiri's Gamma: the phase advance in radians for a kick of q_max."""
        if not period > 0 or not q_max > 0:
            raise NoiseError("period and q_max must be positive")
        return -2 * math.pi * self.values * q_max / period


def cycle_mean(phases, values):
    """Mean over one cycle of rows of values sampled at phases, by the periodic trapezoid rule."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or values.shape[:1] != phases.shape:
        raise NoiseError("one row of values is needed at each phase")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(phases < 0) or np.any(phases >= 1) or np.any(np.diff(phases) <= 0):
        raise NoiseError("phases must be distinct and lie in 0 to 1 cycle")
    widths = (np.diff(np.append(phases, phases[0] + 1)) + np.diff(np.insert(phases, 0, phases[-1] - 1))) / 2
    return np.tensordot(widths, values, axes=(0, 0))


# Ring and supply

def _generator(isf, phases, psd, grid, f, f0):
    """One noise generator's weight on L(f), in units of f0^2 / (2 f^2).

    The generator is one process that the cycle modulates, given as its PSD at each phase (rows) over grid
    (columns). Its noise at f reaches the phase through the cycle mean of the ISF times its amplitude, and its
    noise near the carrier's harmonics through the rest of the ISF's power, taken at f0.
    """
    h = isf.at(phases)
    baseband = cycle_mean(phases, h[:, None] * np.sqrt(_interpolate(grid, psd, f))) ** 2
    carrier = _interpolate(grid, psd, np.array([f0]))[:, 0]
    harmonics = cycle_mean(phases, h * h * carrier) - cycle_mean(phases, h * np.sqrt(carrier)) ** 2
    return baseband + harmonics


@dataclasses.dataclass
class Ring:
    """The noise that one stage's devices put into its output node, and that node's ISF.

    white and flicker map each device to its PSD (A^2/Hz), a row for each bias phase and a column for each
    frequency of noise_frequency. Every stage is taken as equal to this one.
    """
    isf: ISF
    phases: np.ndarray
    white: dict
    flicker: dict
    noise_frequency: np.ndarray
    period: float
    stages: int = STAGES

    def __post_init__(self):
        self.phases = np.asarray(self.phases, dtype=float)
        self.noise_frequency = _frequency(self.noise_frequency, "ring noise")
        if self.phases.ndim != 1 or self.phases.size < 4:
            raise NoiseError("the ring needs at least 4 bias phases")
        if not self.white or not self.flicker:
            raise NoiseError("the ring needs white and flicker PSDs")
        for kind in (self.white, self.flicker):
            for device, psd in kind.items():
                if np.shape(psd) != (self.phases.size, self.noise_frequency.size):
                    raise NoiseError(f"the PSD of {device} is {np.shape(psd)}, not bias phases by frequencies")
                _psd(psd, f"the PSD of {device}")
        if not self.period > 0 or not isinstance(self.stages, int) or self.stages < 1:
            raise NoiseError("the ring needs a positive period and a stage count")

    @property
    def frequency(self):
        return 1 / self.period

    def period_jitter(self):
        """White period jitter (s): its variance is stages T mean(h^2 S_white) / 2, with S_white at the carrier."""
        h = self.isf.at(self.phases)
        carrier = np.array([self.frequency])
        white = sum(_interpolate(self.noise_frequency, psd, carrier)[:, 0] for psd in self.white.values())
        return math.sqrt(self.stages * self.period * cycle_mean(self.phases, h * h * white) / 2)

    def _phase_noise(self, kind, f):
        f = _frequency(f, "offset")
        weight = sum(_generator(self.isf, self.phases, psd, self.noise_frequency, f, self.frequency) for psd in kind.values())
        return self.stages * self.frequency ** 2 * weight / (2 * f * f)

    def white_phase_noise(self, f):
        return self._phase_noise(self.white, f)

    def flicker_phase_noise(self, f):
        return self._phase_noise(self.flicker, f)


@dataclasses.dataclass
class Supply:
    """The header and bias noise into vring (A^2/Hz over noise_frequency) and vring's ISF."""
    isf: ISF
    psd: np.ndarray
    noise_frequency: np.ndarray

    def __post_init__(self):
        self.noise_frequency = _frequency(self.noise_frequency, "supply noise")
        self.psd = np.asarray(self.psd, dtype=float)
        if self.psd.shape != self.noise_frequency.shape:
            raise NoiseError("the supply PSD needs one value a frequency")
        _psd(self.psd, "the supply PSD")

    def phase_noise(self, f, f0):
        f = _frequency(f, "offset")
        rows = np.tile(self.psd, (self.isf.phases.size, 1))
        return f0 ** 2 * _generator(self.isf, self.isf.phases, rows, self.noise_frequency, f, f0) / (2 * f * f)


def white_phase_noise(f, sigma_t, f0):
    """L(f) (1/Hz, single sideband) of a white period jitter sigma_t (s) at carrier f0: f0^3 sigma_t^2 / f^2."""
    f = _frequency(f, "offset")
    if not sigma_t >= 0 or not f0 > 0:
        raise NoiseError("sigma_t must be non-negative and f0 positive")
    return f0 ** 3 * sigma_t ** 2 / (f * f)


def white_period_jitter(f, phase_noise_value, f0):
    """The white period jitter (s) that gives phase_noise_value (1/Hz) at offset f, the inverse of white_phase_noise."""
    if not (f > 0 and phase_noise_value >= 0 and f0 > 0):
        raise NoiseError("offset and carrier must be positive and the phase noise non-negative")
    return math.sqrt(phase_noise_value * f * f / f0 ** 3)


# Reference, detector and loop

def time_psd(phase_noise_values, f0):
    """Single-sided PSD of the excess time (s^2/Hz) from L(f) (1/Hz) at carrier f0."""
    return 2 * np.asarray(phase_noise_values, dtype=float) / (2 * math.pi * f0) ** 2


def phase_noise(time_psd_values, f0):
    """L(f) (1/Hz) at carrier f0 from a single-sided excess-time PSD (s^2/Hz)."""
    return (2 * math.pi * f0) ** 2 * np.asarray(time_psd_values, dtype=float) / 2


def reference_time_psd(f, f_ref, profile=REFERENCE_PROFILE):
    """Time noise of the reference (s^2/Hz) from its L(f) profile, straight in dB against log f between points."""
    f = _frequency(f, "offset")
    points = np.asarray(profile, dtype=float)
    if points.ndim != 2 or points.shape[0] < 2 or points.shape[1] != 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise NoiseError("the reference profile must be (offset, dBc/Hz) pairs of increasing offset")
    if f[0] < points[0, 0] or f[-1] > points[-1, 0]:
        raise NoiseError(f"the reference profile covers {points[0, 0]:g} to {points[-1, 0]:g} Hz, not {f[0]:g} to {f[-1]:g} Hz")
    level = np.interp(np.log10(f), np.log10(points[:, 0]), points[:, 1])
    return time_psd(10 ** (level / 10), f_ref)


@dataclasses.dataclass
class Detector:
    """The input-referred noise of one input chain and the slopes (V/s) of the ref and div edges at the pins.

    white_variance (V^2) is band-limited by the chain, and flicker (V^2/Hz) is given over noise_frequency.
    """
    white_variance: float
    flicker: np.ndarray
    noise_frequency: np.ndarray
    slopes: tuple

    def __post_init__(self):
        self.noise_frequency = _frequency(self.noise_frequency, "detector noise")
        self.flicker = np.asarray(self.flicker, dtype=float)
        if self.flicker.shape != self.noise_frequency.shape:
            raise NoiseError("the detector's flicker PSD needs one value a frequency")
        _psd(self.flicker, "the detector's flicker PSD")
        _psd(np.array([self.white_variance], dtype=float), "the detector's white variance")
        if len(self.slopes) != 2 or not all(math.isfinite(slope) and slope > 0 for slope in self.slopes):
            raise NoiseError("the detector needs the positive slopes of ref and div")

    def time_psd(self, f, f_ref):
        """Time noise (s^2/Hz, single-sided) up to f_ref / 2: the white part sampled at f_ref, the flicker as it is."""
        f = _frequency(f, "offset")
        voltage = 2 * self.white_variance / f_ref + _interpolate(self.noise_frequency, self.flicker, f)
        return voltage * sum(1 / slope ** 2 for slope in self.slopes)

    def rms(self):
        """White time noise of one decision (s), both chains."""
        return math.sqrt(self.white_variance * sum(1 / slope ** 2 for slope in self.slopes))


def stand_in_loop(bandwidth):
    """Transfers of a first-order loop of the given bandwidth (Hz): 1 / (1 + j f / B) and its complement."""
    if not bandwidth > 0:
        raise NoiseError("the loop bandwidth must be positive")

    def low_pass(f):
        return 1 / (1 + 1j * np.asarray(f, dtype=float) / bandwidth)

    def high_pass(f):
        return 1 - low_pass(f)

    return low_pass, high_pass


def closed_loop(f, ring_time, input_time, low_pass, high_pass):
    """Output time PSD (s^2/Hz): the input's time noise through the low pass, the free ring's through the high pass.

    At the lowest offset the loop must track its input and hold back the ring, so a swapped pair raises.
    """
    f = _frequency(f, "offset")
    ring_time, input_time = np.asarray(ring_time, dtype=float), np.asarray(input_time, dtype=float)
    if ring_time.shape != f.shape or input_time.shape != f.shape:
        raise NoiseError("the time PSDs need one value an offset")
    _psd(ring_time, "the ring's time PSD")
    _psd(input_time, "the input's time PSD")
    low = np.abs(np.broadcast_to(low_pass(f), f.shape)) ** 2
    high = np.abs(np.broadcast_to(high_pass(f), f.shape)) ** 2
    if np.any(~np.isfinite(low)) or np.any(~np.isfinite(high)):
        raise NoiseError("a loop transfer is not finite")
    if not (0.8 < low[0] < 1.25 and high[0] < 0.2):
        raise NoiseError(f"at {f[0]:g} Hz the low pass passes {low[0]:.3g} and the high pass {high[0]:.3g} of the power, "
                         "so the loop does not track its input there (are the transfers swapped?)")
    return low * input_time + high * ring_time


def band_rms(f, psd, low=BAND[0], high=BAND[1]):
    """Square root of the integral of a single-sided PSD from low to high, as a power law between its points."""
    f = _frequency(f, "frequency")
    psd = np.asarray(psd, dtype=float)
    if psd.shape != f.shape:
        raise NoiseError("the PSD needs one value a frequency")
    _psd(psd, "the PSD")
    if not 0 < low < high or f[0] > low or f[-1] < high:
        raise NoiseError(f"the PSD covers {f[0]:g} to {f[-1]:g} Hz, not the band {low:g} to {high:g} Hz")

    # Clip to the band
    inside = (f > low) & (f < high)
    ends = _interpolate(f, psd, np.array([low, high]))
    x = np.concatenate(([low], f[inside], [high]))
    y = np.concatenate(([ends[0]], psd[inside], [ends[1]]))

    # Integrate each segment, as a trapezoid where it touches zero
    total = 0.0
    for f1, f2, s1, s2 in zip(x[:-1], x[1:], y[:-1], y[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)


# Jitter law

def jitter_law_factor(x, y, beta):
    """(1 + 8 beta)(1 - (X/5)(1 - 1/(1 + beta Y)^2)), the code's factor on sigma_TP^2."""
    if not (isinstance(x, int) and 0 <= x <= 5 and isinstance(y, int) and 0 <= y <= 8):
        raise NoiseError(f"x = {x!r} and y = {y!r} must be counts of 0..5 and 0..8")
    if not 0 < beta < 1:
        raise NoiseError(f"beta = {beta!r} lies outside 0..1")
    return (1 + 8 * beta) * (1 - (x / 5) * (1 - 1 / (1 + beta * y) ** 2))


def fit_sigma_tp(sigma_t, x, y, beta):
    """The law's noise constant sigma_TP (s) from the white period jitter sigma_t (s) at code (x, y)."""
    if not (math.isfinite(sigma_t) and sigma_t > 0):
        raise NoiseError(f"period jitter {sigma_t!r} must be positive")
    return sigma_t / math.sqrt(jitter_law_factor(x, y, beta))


# Whole estimate

SOURCES = ("ring white", "ring flicker", "supply", "reference", "detector")


@dataclasses.dataclass
class Sources:
    """Every source over the offsets f: the free ring's parts as L(f) at its own frequency, the inputs as time PSDs."""
    f: np.ndarray
    ring_parts: dict
    inputs: dict
    ring: Ring
    detector: Detector
    f_ref: float

    @property
    def ring_time(self):
        return sum(time_psd(value, self.ring.frequency) for value in self.ring_parts.values())

    @property
    def input_time(self):
        return sum(self.inputs.values())


def sources(ring, supply, detector, f_ref, frequency=None, reference_profile=REFERENCE_PROFILE):
    """The free-running ring's parts and the reference and detector's time noise, before the loop closes.

    The detector's time noise is sampled, so it is kept up to half the reference rate.
    """
    if not f_ref > 0:
        raise NoiseError("the reference frequency must be positive")
    f = _frequency(np.logspace(3, 9, 121) if frequency is None else frequency, "offset")
    ring_parts = {"ring white": ring.white_phase_noise(f), "ring flicker": ring.flicker_phase_noise(f),
                  "supply": supply.phase_noise(f, ring.frequency)}
    inputs = {"reference": reference_time_psd(f, f_ref, reference_profile),
              "detector": np.where(f <= f_ref / 2, detector.time_psd(f, f_ref), 0.0)}
    return Sources(f, ring_parts, inputs, ring, detector, f_ref)


def close(parts, f_out, low_pass, high_pass, band=BAND):
    """Phase noise by source, the closed loop and the random jitter over the band, all as an estimate.

    The ring's sources are its free-running noise. The reference and detector are time noise, shown as the phase
    noise that they would give at f_out if the loop followed them exactly.
    """
    if not f_out > 0:
        raise NoiseError("the output frequency must be positive")
    f, ring_time, input_time = parts.f, parts.ring_time, parts.input_time

    # Close the loop
    output_time = closed_loop(f, ring_time, input_time, low_pass, high_pass)
    curves = {name: phase_noise(time_psd(value, parts.ring.frequency), f_out) for name, value in parts.ring_parts.items()}
    curves |= {name: phase_noise(value, f_out) for name, value in parts.inputs.items()}
    curves["total"] = sum(curves[name] for name in SOURCES)
    curves["closed loop"] = phase_noise(output_time, f_out)

    # Figures
    free = sum(parts.ring_parts.values())
    free_at = lambda offset: float(10 * np.log10(_interpolate(f, free, np.array([offset]))[0]))
    figures = {"rj_ps": band_rms(f, output_time, *band) * 1e12,
               "ring_only_rj_ps": band_rms(f, np.abs(high_pass(f)) ** 2 * ring_time, *band) * 1e12,
               "input_only_rj_ps": band_rms(f, np.abs(low_pass(f)) ** 2 * input_time, *band) * 1e12,
               "free_running_1mhz_dbc_hz": free_at(1e6), "free_running_10mhz_dbc_hz": free_at(10e6),
               "period_jitter_white_fs": parts.ring.period_jitter() * 1e15, "detector_rms_fs": parts.detector.rms() * 1e15,
               "ring_frequency_mhz": parts.ring.frequency / 1e6,
               "detector_random_ps": detector_error_rms(parts, high_pass) * 1e12}
    figures |= {f"rj_{name.replace(' ', '_')}_ps": value * 1e12 for name, value in by_source(parts, low_pass, high_pass, band).items()}
    return {"note": ESTIMATE_NOTE, "assumptions": [REFERENCE_NOTE, DETECTOR_NOTE], "band_hz": list(band),
            "frequency_hz": f.tolist(), "phase_noise_dbc_hz": {name: _db(value) for name, value in curves.items()},
            "figures": figures}


def estimate(ring, supply, detector, f_out, f_ref, low_pass, high_pass, frequency=None,
             reference_profile=REFERENCE_PROFILE, band=BAND):
    """Phase noise by source through the closed loop, and the random jitter over the band (see sources and close)."""
    return close(sources(ring, supply, detector, f_ref, frequency, reference_profile), f_out, low_pass, high_pass, band)


def by_source(parts, low_pass, high_pass, band=BAND):
    """Each source's own random jitter (s) at the output over the band: the ring's parts through the high pass,
    the inputs through the low pass."""
    f = parts.f
    high, low = np.abs(high_pass(f)) ** 2, np.abs(low_pass(f)) ** 2
    found = {name: band_rms(f, high * time_psd(value, parts.ring.frequency), *band) for name, value in parts.ring_parts.items()}
    found |= {name: band_rms(f, low * value, *band) for name, value in parts.inputs.items()}
    return found


def detector_error_rms(parts, high_pass):
    """rms (s) of the random time error at the detector's input, from the lowest offset to half the reference rate.

    The loop leaves the difference of the ring's time noise and the inputs' at the detector through the high pass,
    and the detector sees it sampled, so nothing above half the reference rate is counted.
    """
    f = parts.f
    error = np.abs(high_pass(f)) ** 2 * (parts.ring_time + parts.input_time)
    return band_rms(f, error, f[0], parts.f_ref / 2)


# Checks

def _frequency(f, what):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.ndim != 1 or np.any(~np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{what} frequencies must be positive, finite and increasing")
    return f


def _psd(values, what):
    values = np.asarray(values, dtype=float)
    if np.any(~np.isfinite(values)) or np.any(values < 0):
        raise NoiseError(f"{what} is negative or not a number")


def _interpolate(grid, values, f):
    """Log-log interpolation along the last axis, f inside grid; a zero stays zero."""
    if f[0] < grid[0] * (1 - 1e-9) or f[-1] > grid[-1] * (1 + 1e-9):
        raise NoiseError(f"the noise runs from {grid[0]:g} to {grid[-1]:g} Hz, and {f[0]:g} to {f[-1]:g} Hz is needed")
    floor = np.finfo(float).tiny
    logs = np.log(np.maximum(np.asarray(values, dtype=float), floor))
    result = np.exp(np.apply_along_axis(lambda row: np.interp(np.log(f), np.log(grid), row), -1, logs))
    return np.where(result <= floor * 1.01, 0.0, result)


def _db(values):
    return [float(10 * math.log10(value)) if value > 0 else None for value in np.asarray(values, dtype=float)]

# Ring period law

import dataclasses
import json
import math
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np
from scipy.optimize import minimize_scalar

BANDS = 16
BAND_BITS = 4
STAGES = 5
COLUMNS = 8
FINE_I_TOP = 8191
# Fine units of the fine_k cell, twice the final gear's kick
FINE_K_CELL = 4

# The band scale table is taken at the lock point of the fine bank: fine_i = 4096, fine_p = 64, fine_k = 1
LOCK_FINE_I = 4096
SCALE_UNITS_PER_PERIOD = 1024
SCALE_LIMITS = (1, 255)

CORNERS = Path(__file__).resolve().parent / "corners.json"

BETA_BOUNDS = (1e-4, 2.0)
BETA_GRID = 60
PARAMETERS = 3 + BAND_BITS


class RingLawError(ValueError):
    """Measurements that cannot be fitted, or a law that cannot be read."""


@dataclasses.dataclass(frozen=True)
class Code:
    band: int
    x: int = 5
    y: int = 6
    fine_i: int = LOCK_FINE_I
    fine_p: int = 64
    fine_k: int = 1

    def __post_init__(self):
        limits = {"band": BANDS - 1, "x": STAGES, "y": COLUMNS, "fine_i": FINE_I_TOP, "fine_p": 127, "fine_k": 1}
        for name, top in limits.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise RingLawError(f"code field {name} = {value!r} is not an integer in 0..{top}")
            object.__setattr__(self, name, int(value))

    @property
    def units(self):
        return self.fine_i + self.fine_p + FINE_K_CELL * self.fine_k

    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, fields):
        if not isinstance(fields, dict) or set(fields) != {field.name for field in dataclasses.fields(cls)}:
            raise RingLawError(f"a code needs exactly the fields band, x, y, fine_i, fine_p, fine_k: {fields!r}")
        return cls(**fields)

    def __str__(self):
        return f"band {self.band} x {self.x} y {self.y} fine_i {self.fine_i} fine_p {self.fine_p} fine_k {self.fine_k}"


class Measurement(NamedTuple):
    code: Code
    period: float
    vdd: Optional[float] = None


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(BAND_BITS)]


def matrix_factor(x, y, beta):
    """Tmax / tau_P times the matrix term: 10 (1 + 8 beta) (1 - (x/5) beta y / (1 + beta y))."""
    return 2 * STAGES * (1 + COLUMNS * beta) * (1 - (x / STAGES) * beta * y / (1 + beta * y))


@dataclasses.dataclass(frozen=True)
class RingLaw:
    tau_p0: float
    band_weights: tuple
    unit_weight: float
    beta: float
    pushing: Optional[float] = None
    vdd0: Optional[float] = None
    sigma_tp: Optional[float] = None

    def __post_init__(self):
        object.__setattr__(self, "band_weights", tuple(float(weight) for weight in self.band_weights))
        if len(self.band_weights) != BAND_BITS:
            raise RingLawError(f"{len(self.band_weights)} band weights, {BAND_BITS} needed")
        values = [self.tau_p0, self.unit_weight, self.beta, *self.band_weights]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise RingLawError(f"law parameters not finite: {values}")
        if self.tau_p0 <= 0 or self.beta <= 0:
            raise RingLawError(f"tau_p0 = {self.tau_p0} and beta = {self.beta} must be positive")
        for name in ("pushing", "vdd0", "sigma_tp"):
            value = getattr(self, name)
            if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise RingLawError(f"{name} = {value!r} is not a number")

    def tau_p(self, band, units):
        """tau_P = tau_p0 (1 + sum of the band's bit weights + unit_weight units)."""
        weight = sum(w * bit for w, bit in zip(self.band_weights, band_bits(band)))
        return self.tau_p0 * (1 + weight + self.unit_weight * units)

    def period(self, code, vdd=None):
        period = self.tau_p(code.band, code.units) * matrix_factor(code.x, code.y, self.beta)
        if vdd is None or vdd == self.vdd0:
            return period
        if self.pushing is None or self.vdd0 is None:
            raise RingLawError("the law has no pushing, so it gives no period away from its own supply")
        return period * (1 + self.pushing * (vdd - self.vdd0))

    def unit(self, band, units=None):
        """Share of the period that one fine unit adds at this band and fine count."""
        if units is None:
            units = Code(band=band).units
        return self.unit_weight * self.tau_p0 / self.tau_p(band, units)

    def band_scale(self, units=None):
        """Fine units per 1/1024 of the period in every band, at the lock point's fine count unless given."""
        low, high = SCALE_LIMITS
        scale = []
        for band in range(BANDS):
            units_per_share = 1 / (SCALE_UNITS_PER_PERIOD * self.unit(band, units))
            scale.append(int(min(high, max(low, round(units_per_share)))))
        return scale

    def jitter(self, code):
        """Period jitter, rms: sigma_T^2 = sigma_TP^2 (1 + 8 beta) (1 - (x/5) (1 - 1 / (1 + beta y)^2))."""
        if self.sigma_tp is None:
            raise RingLawError("sigma_tp has not been fitted, so the law gives no jitter")
        beta = self.beta
        share = 1 - (code.x / STAGES) * (1 - 1 / (1 + beta * code.y) ** 2)
        return math.sqrt(self.sigma_tp ** 2 * (1 + COLUMNS * beta) * share)

    def to_dict(self):
        return {"tau_p0_s": self.tau_p0, "band_weights": list(self.band_weights), "unit_weight": self.unit_weight,
                "beta": self.beta, "pushing_per_v": self.pushing, "vdd0_v": self.vdd0, "sigma_tp_s": self.sigma_tp}

    @classmethod
    def from_dict(cls, fields):
        names = {"tau_p0_s": "tau_p0", "band_weights": "band_weights", "unit_weight": "unit_weight", "beta": "beta",
                 "pushing_per_v": "pushing", "vdd0_v": "vdd0", "sigma_tp_s": "sigma_tp"}
        if not isinstance(fields, dict) or set(fields) != set(names):
            raise RingLawError(f"a law needs exactly the fields {', '.join(names)}: {fields!r}")
        if not isinstance(fields["band_weights"], list):
            raise RingLawError(f"band_weights is not a list: {fields['band_weights']!r}")
        return cls(**{names[key]: value for key, value in fields.items()})


def _checked(measurements):
    rows = []
    for entry in measurements:
        try:
            row = Measurement(*entry)
        except TypeError as error:
            raise RingLawError(f"garbled measurement {entry!r}") from error
        if not isinstance(row.code, Code):
            raise RingLawError(f"measurement {entry!r} has no Code")
        for value in (row.period, row.vdd):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value) or value <= 0):
                raise RingLawError(f"measurement {entry!r} has a period or supply that is not a positive number")
        if row.period is None:
            raise RingLawError(f"measurement {entry!r} has no period")
        rows.append(row)
    if not rows:
        raise RingLawError("no measurement given")
    return rows


def _identifiable(rows):
    """Raise unless the codes move every parameter of the law."""
    for bit in range(BAND_BITS):
        if len({band_bits(row.code.band)[bit] for row in rows}) < 2:
            raise RingLawError(f"band bit {bit} never changes among the fitted codes")
    if len({row.code.units for row in rows}) < 2:
        raise RingLawError("the fitted codes hold one fine count only, so the unit weight is unknown")
    if len({row.code.x * row.code.y for row in rows}) < 2:
        raise RingLawError("the fitted codes hold one matrix setting only, so beta is unknown")
    if len(rows) <= PARAMETERS:
        raise RingLawError(f"{len(rows)} fitted codes for {PARAMETERS} parameters")


def _linear_part(rows, beta):
    """For a given beta the law is linear in tau_p0 (1, weights, unit_weight); solve it on relative error."""
    design = []
    for row in rows:
        features = [1.0, *band_bits(row.code.band), float(row.code.units)]
        factor = matrix_factor(row.code.x, row.code.y, beta) / row.period
        design.append([factor * value for value in features])
    design = np.array(design)
    solution, *_ = np.linalg.lstsq(design, np.ones(len(rows)), rcond=None)
    residual = design @ solution - 1
    return solution, float(residual @ residual)




def fit_law(measurements, held_out=(), vdd0=None):
    """Fit the period law by least squares on the relative period error.

    Measurements at vdd0 (or without a supply) fit the law, except the codes in held_out. Measurements at
    another supply give the pushing, each against the measurement of its code at vdd0.
    """
    rows = _checked(measurements)
    held_out = set(held_out)
    if not all(isinstance(code, Code) for code in held_out):
        raise RingLawError(f"held_out must hold codes: {held_out!r}")
    nominal = [row for row in rows if row.vdd is None or row.vdd == vdd0]
    fitted = [row for row in nominal if row.code not in held_out]
    _identifiable(fitted)

    # Search beta on a grid, then refine it, with the rest solved linearly at each beta
    # Solving the linear part exactly at every beta makes the search the whole least-squares fit.
    misfit = lambda beta: _linear_part(fitted, beta)[1]
    grid = np.geomspace(*BETA_BOUNDS, BETA_GRID)
    best = int(np.argmin([misfit(beta) for beta in grid]))
    bracket = (grid[max(best - 1, 0)], grid[min(best + 1, BETA_GRID - 1)])
    beta = float(minimize_scalar(misfit, bounds=bracket, method="bounded", options={"xatol": 1e-9}).x)
    if not grid[1] < beta < grid[-2]:
        raise RingLawError(f"beta runs to the end of its range ({beta:.4g}), so the matrix codes do not follow the law")

    # Turn the linear part into weights
    (tau_p0, *weights, unit_scaled), _ = _linear_part(fitted, beta)
    if not tau_p0 > 0:
        raise RingLawError(f"the fit gives tau_p0 = {tau_p0:.4g}, which is not physical")
    law = RingLaw(tau_p0=float(tau_p0), band_weights=tuple(weight / tau_p0 for weight in weights),
                  unit_weight=float(unit_scaled / tau_p0), beta=beta)

    # Fit the pushing on the supply points, each against its own code at the nominal supply
    supply = [row for row in rows if row.vdd is not None and row.vdd != vdd0]
    pushing = None
    if supply:
        if vdd0 is None:
            raise RingLawError("supply points need the nominal supply vdd0")
        nominal_periods = {row.code: row.period for row in nominal}
        missing = [str(row.code) for row in supply if row.code not in nominal_periods]
        if missing:
            raise RingLawError(f"no measurement at the nominal supply for {', '.join(missing)}")
        steps = np.array([row.vdd - vdd0 for row in supply])
        changes = np.array([row.period / nominal_periods[row.code] - 1 for row in supply])
        pushing = float(steps @ changes / (steps @ steps))
    return dataclasses.replace(law, pushing=pushing, vdd0=vdd0)


def law_errors(law, measurements):
    """Relative error law / measured - 1 of every measurement, in its order."""
    return [law.period(row.code, row.vdd) / row.period - 1 for row in _checked(measurements)]


def period_law_error_pct(law, measurements):
    """Largest |law / measured - 1| over every code given, in percent."""
    return 100 * max(abs(error) for error in law_errors(law, measurements))


def search_code(law, frequency, x=5, y_range=(4, 8), search_y=6, fine_p=64, fine_k=1):
    """The code that the search finds for a target frequency, on the law.

    The band is searched bit by bit from the top at y = search_y and the lock point's fine_i, keeping a bit
    while the ring still runs at or above the target. y is then the smallest value in y_range that still
    runs at or above it, and fine_i is the count that puts the law on the target. Returns the code with
    fine_i rounded, and the unrounded fine_i.
    """
    target = 1 / frequency
    band = 0
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        if law.period(Code(band=trial, x=x, y=search_y, fine_p=fine_p, fine_k=fine_k)) <= target:
            band = trial
    low, high = y_range
    y = next((value for value in range(low, high + 1)
              if law.period(Code(band=band, x=x, y=value, fine_p=fine_p, fine_k=fine_k)) <= target), high)
    scale = law.tau_p0 * matrix_factor(x, y, law.beta)
    weight = sum(w * bit for w, bit in zip(law.band_weights, band_bits(band)))
    fine_i = (target / scale - 1 - weight) / law.unit_weight - fine_p - FINE_K_CELL * fine_k
    if not 0 <= fine_i <= FINE_I_TOP:
        raise RingLawError(f"{frequency / 1e6:g} MHz needs fine_i {fine_i:.0f} in band {band} at y = {y}")
    return Code(band=band, x=x, y=y, fine_i=int(round(fine_i)), fine_p=fine_p, fine_k=fine_k), fine_i


def corner_laws(path=CORNERS):
    """The fitted law of every corner in the generated corner file."""
    try:
        corners = json.loads(Path(path).read_text())["corners"]
        return {name: RingLaw.from_dict(entry["law"]) for name, entry in corners.items()}
    except (KeyError, TypeError, ValueError) as error:
        raise RingLawError(f"{path}: no law for every corner: {error}") from error

# ACM parameter fits

import math
from dataclasses import dataclass

import numpy as np

from kiepair.acm import gm_over_id

POINTS_PER_DECADE = 20
FEWEST_POINTS = 5
TOLERANCE = 1e-9
GOLDEN = (math.sqrt(5) - 1) / 2
LN10 = math.log(10)
ARRAYS = ("gate", "current", "gm", "gds")


class FitError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Sweep:
    """A .dc sweep of one saturated device in magnitudes: gate |VGS| in V, current |ID| in A, gm and gds in S."""

    gate: np.ndarray
    current: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    phi_t: float

    def __post_init__(self):
        # Hold read-only float copies
        for name in ARRAYS:
            try:
                array = np.array(getattr(self, name), dtype=float)
            except (TypeError, ValueError):
                raise FitError(f"{name} is not an array of numbers") from None
            array.flags.writeable = False
            object.__setattr__(self, name, array)
        try:
            object.__setattr__(self, "phi_t", float(self.phi_t))
        except (TypeError, ValueError):
            raise FitError(f"phi_t must be a number, not {self.phi_t!r}") from None


@dataclass(frozen=True)
class DeviceFit:
    """ACM parameters of one device, with i_s in A, vt0 in V, early = L V_A in V and phi_t in V."""

    n: float
    i_s: float
    residual: float
    n_peak: float
    peak_level: float
    vt0: float
    early: float
    alpha: float
    phi_t: float


def clean(sweep):
    """A copy of sweep sorted by ascending gate, refused with FitError unless it is usable."""
    arrays = [getattr(sweep, name) for name in ARRAYS]

    # Check shape and size
    for name, array in zip(ARRAYS, arrays):
        if array.ndim != 1:
            raise FitError(f"{name} must be a 1-D array, not {array.ndim}-D")
    lengths = {name: len(array) for name, array in zip(ARRAYS, arrays)}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise FitError(f"sweep arrays differ in length ({listed})")
    if not lengths["gate"]:
        raise FitError("sweep is empty")
    if lengths["gate"] < FEWEST_POINTS:
        raise FitError(f"sweep has {lengths['gate']} points, fewer than {FEWEST_POINTS}")

    # Check values
    if not (math.isfinite(sweep.phi_t) and sweep.phi_t > 0):
        raise FitError(f"phi_t must be finite and above 0, not {sweep.phi_t!r}")
    for name, array in zip(ARRAYS, arrays):
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name} holds a value that is not finite")
    for name, array in zip(ARRAYS[1:], arrays[1:]):
        if np.any(array <= 0):
            raise FitError(f"{name} holds a value that is not above zero")

    # Sort by gate
    order = np.argsort(arrays[0], kind="stable")
    gate, current, gm, gds = (array[order] for array in arrays)
    repeated = np.flatnonzero(np.diff(gate) == 0)
    if repeated.size:
        raise FitError(f"gate voltage {gate[repeated[0]]:g} V is repeated")
    falling = np.flatnonzero(np.diff(current) <= 0)
    if falling.size:
        raise FitError(f"current does not rise with gate voltage at {gate[falling[0] + 1]:g} V")
    return Sweep(gate, current, gm, gds, sweep.phi_t)


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be finite and above 0, not {value!r}")
    return number


def _bounds(low, high):
    low = _number("low", low)
    high = _number("high", high)
    if low >= high:
        raise ValueError(f"low must lie below high, not {low:g} and {high:g}")
    return low, high


def _levels(low, high):
    """Natural log of i_f on an even grid from low to high."""
    intervals = max(1, round(POINTS_PER_DECADE * math.log10(high / low)))
    return np.linspace(math.log(low), math.log(high), intervals + 1)


def _require_levels(log_current, log_i_s, low, high):
    if log_i_s + math.log(low) < log_current[0] - TOLERANCE:
        raise FitError(f"sweep does not reach down to i_f {low:g} at i_s {math.exp(log_i_s):.4g} A")
    if log_i_s + math.log(high) > log_current[-1] + TOLERANCE:
        raise FitError(f"sweep does not reach i_f {high:g} at i_s {math.exp(log_i_s):.4g} A")


def _golden(cost, left, right):
    inner_left = right - GOLDEN * (right - left)
    inner_right = left + GOLDEN * (right - left)
    cost_left, cost_right = cost(inner_left), cost(inner_right)
    while right - left > TOLERANCE:
        if cost_left < cost_right:
            right, inner_right, cost_right = inner_right, inner_left, cost_left
            inner_left = right - GOLDEN * (right - left)
            cost_left = cost(inner_left)
        else:
            left, inner_left, cost_left = inner_left, inner_right, cost_right
            inner_right = left + GOLDEN * (right - left)
            cost_right = cost(inner_right)
    return (left + right) / 2


def fit_slope(sweep, low=0.01, high=100):
    """(n, i_s, residual) from gm/ID over i_f in [low, high], with residual the rms relative deviation."""
    low, high = _bounds(low, high)
    sweep = clean(sweep)
    levels = _levels(low, high)
    log_current = np.log(sweep.current)
    ratio = sweep.gm / sweep.current
    shape = gm_over_id(np.exp(levels), 1.0, sweep.phi_t)

    # Solve 1/n in closed form for one i_s
    def solve(log_i_s):
        scaled = shape / np.interp(log_i_s + levels, log_current, ratio)
        inverse = scaled.sum() / (scaled ** 2).sum()
        residual = math.sqrt(np.mean((1 - inverse * scaled) ** 2))
        return residual, 1 / inverse

    # Keep i_s where the sweep covers the fit range
    lowest = log_current[0] - levels[0]
    highest = log_current[-1] - levels[-1]
    if lowest >= highest:
        span = (log_current[-1] - log_current[0]) / LN10
        raise FitError(f"sweep spans {span:.3g} decades of current, too few to reach both i_f {low:g} and {high:g}")

    # Scan i_s coarsely, then refine around the best point
    intervals = max(2, math.ceil((highest - lowest) / LN10 * POINTS_PER_DECADE))
    candidates = np.linspace(lowest, highest, intervals + 1)
    best = int(np.argmin([solve(candidate)[0] for candidate in candidates]))
    left = candidates[max(best - 1, 0)]
    right = candidates[min(best + 1, intervals)]
    log_i_s = _golden(lambda value: solve(value)[0], left, right)

    # An i_s pinned to an end of the allowed range means the best fit needs data beyond the sweep.
    if log_i_s - lowest <= TOLERANCE:
        raise FitError(f"sweep does not reach down to i_f {low:g}: the fit runs into its lowest current")
    if highest - log_i_s <= TOLERANCE:
        raise FitError(f"sweep does not reach i_f {high:g}: the fit runs into its highest current")
    residual, n = solve(log_i_s)
    if n < 1:
        raise FitError(f"the fitted n is {n:.4f}, below 1, which no MOS device has")
    return float(n), math.exp(log_i_s), float(residual)


def peak_slope(sweep, i_s):
    """(n_peak, peak_level): n read from the gm/ID maximum, and the i_f at which it lies."""
    sweep = clean(sweep)
    i_s = _number("i_s", i_s)
    ratio = sweep.gm / sweep.current
    peak = int(np.argmax(ratio))
    level = float(sweep.current[peak] / i_s)
    if peak == 0:
        raise FitError(f"gm/ID has no maximum inside the sweep: it peaks at the first point, i_f {level:.3g}, "
                       "so the sweep starts above the peak")
    if peak == len(ratio) - 1:
        raise FitError(f"gm/ID has no maximum inside the sweep: it peaks at the last point, i_f {level:.3g}, "
                       "so the peak lies beyond the end of the sweep")
    return float(1 / (sweep.phi_t * ratio[peak])), level


def threshold(sweep, i_s, level=3.0):
    """VT0 in V, the gate voltage at ID = level * i_s, where VP equals VS for the default level."""
    sweep = clean(sweep)
    i_s = _number("i_s", i_s)
    level = _number("level", level)
    log_current = np.log(sweep.current)
    target = math.log(level * i_s)
    if not log_current[0] <= target <= log_current[-1]:
        raise FitError(f"sweep does not hold ID = {level:g} i_s ({level * i_s:.4g} A), "
                       f"it spans {sweep.current[0]:.4g} A to {sweep.current[-1]:.4g} A")
    return float(np.interp(target, log_current, sweep.gate))


def fit_early(sweep, i_s, low=0.01, high=100, alpha=None):
    """(early, alpha) of Rout = early / (i_s i_f^alpha), fitted over i_f in [low, high], alpha held if given."""
    low, high = _bounds(low, high)
    if alpha is not None:
        alpha = _number("alpha", alpha)
    sweep = clean(sweep)
    i_s = _number("i_s", i_s)
    levels = _levels(low, high)
    log_current = np.log(sweep.current)
    log_i_s = math.log(i_s)
    _require_levels(log_current, log_i_s, low, high)

    # Fit a line to log Rout against log i_f
    log_rout = np.interp(log_i_s + levels, log_current, -np.log(sweep.gds))
    if alpha is not None:
        return float(i_s * math.exp(np.mean(log_rout + alpha * levels))), alpha
    slope, intercept = np.polyfit(levels, log_rout, 1)
    return float(i_s * math.exp(intercept)), float(-slope)


def fit_device(sweep, low=0.01, high=100):
    """Every ACM fit of one device, as a DeviceFit."""
    low, high = _bounds(low, high)
    sweep = clean(sweep)
    n, i_s, residual = fit_slope(sweep, low, high)
    n_peak, peak_level = peak_slope(sweep, i_s)
    early, alpha = fit_early(sweep, i_s, low, high)
    return DeviceFit(n=n, i_s=i_s, residual=residual, n_peak=n_peak, peak_level=peak_level,
                     vt0=threshold(sweep, i_s), early=early, alpha=alpha, phi_t=sweep.phi_t)

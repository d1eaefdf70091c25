# Unit sizing from the ACM model

import math
import numbers
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kiepair.acm import _finite, _positive, gm_over_id, pinch_off

# Matching constants of the kit in V um, sw_mm_vth0 of each device
MATCHING = {"nfet": 3.356e-3, "pfet": 5.856e-3}

# The kit scales the nfet threshold step, mismatch included, by
# (a 8/L + 1 - a)(b 7/W + 1 - b)(c 56/(W L) + 1 - c).  The pfet's factor
# scales only its corner shift, so its mismatch carries none.
GEOMETRY = {"nfet": (0.008, 0.035, 0.001), "pfet": None}

# Kit files that hold the matching constants and the geometry factors
KIT_MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Candidate unit sources in um, with the cascode held at its drawn size
SOURCE_WIDTHS = (1.0, 1.5, 2.0, 2.4, 3.0)
SOURCE_LENGTHS = (4.0, 5.0, 6.0, 7.0, 8.0, 10.0)
CASCODE = (2.4, 0.5)
CORNERS = ("tt", "ss", "ff")

# Monte Carlo of the binary weighting
SEED = 1
SAMPLES = 20000
CHUNK = 2 ** 20

# Clearance above each saturation voltage, and the share of each target a candidate may spend
CLEARANCE = 0.050
MARGIN = 0.5

# Input limits
MOST_BITS = 12
HIGHEST_OUTPUT = 5.0


class KitError(ValueError):
    pass


class SizingError(Exception):
    def __init__(self, message, candidates=()):
        super().__init__(message)
        self.candidates = list(candidates)


def _kind(kind):
    if kind not in MATCHING:
        raise ValueError(f"device kind must be one of {', '.join(MATCHING)}, not {kind!r}")
    return kind


def geometry_factor(kind, w, l):
    """The kit's factor on the threshold mismatch of one finger w by l um."""
    terms = GEOMETRY[_kind(kind)]
    w, l = _positive("w", w), _positive("l", l)
    if terms is None:
        return 1.0 + 0 * w * l
    a, b, c = terms
    return (a * 8 / l + 1 - a) * (b * 7 / w + 1 - b) * (c * 56 / (w * l) + 1 - c)


def vt_sigma(kind, w, l):
    """Threshold sigma in V of one finger w by l um, the kit's matching constant with its geometry factor."""
    w, l = _positive("w", w), _positive("l", l)
    return MATCHING[_kind(kind)] / math.sqrt(w * l) * geometry_factor(kind, w, l)


def unit_sigma(kind, w, l, i_f, n, phi_t):
    """Relative sigma of the drain current of one saturated finger at inversion level i_f, gm/ID times its VT sigma."""
    return float(gm_over_id(i_f, n, phi_t) * vt_sigma(kind, w, l))


def saturation_voltage(i_f, phi_t):
    """V_DSsat in V of the ACM model, phi_t (sqrt(1 + i_f) + 3)."""
    i_f = _positive("i_f", i_f)
    return _positive("phi_t", phi_t) * (np.sqrt(1 + i_f) + 3)


def gate_voltage(i_f, vt0, n, phi_t, source=0.0):
    """Gate voltage in V against the bulk for inversion level i_f at the given source voltage.

    This takes VP = (VG - VT0)/n with one n at every source voltage, so the body effect
    is that of a constant slope factor, an approximation that holds over a few hundred mV.
    """
    return _finite("vt0", vt0) + _finite("n", n) * (_finite("source", source) + pinch_off(i_f, phi_t))


# Kit text

def _read(path):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"can't read {path}: {error}") from None


def kit_matching(path):
    """The sw_mm_vth0 constant of each device kind, read from the kit's models_global.spice."""
    text = _read(path)
    found = {}
    for kind, model in KIT_MODELS.items():
        match = re.search(rf"^\+?\s*sw_mm_vth0_{model}\s*=\s*(\S+?)\s*(;.*)?$", text, re.M)
        if not match:
            raise KitError(f"{path} has no line sw_mm_vth0_{model} = number")
        try:
            found[kind] = float(match[1])
        except ValueError:
            raise KitError(f"sw_mm_vth0_{model} in {path} is not a number: {match[1]!r}") from None
    return found


FACTOR = re.compile(r"\*\((?P<a>[\d.eE+-]+)\*8/l\+(?P<a1>[\d.eE+-]+)\)"
                    r"\*\((?P<b>[\d.eE+-]+)\*7/w\+(?P<b1>[\d.eE+-]+)\)"
                    r"\*\((?P<c>[\d.eE+-]+)\*56/\(w\*l\)\+(?P<c1>[\d.eE+-]+)\)")


def _subcircuit(text, model, path):
    match = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"{path} has no subcircuit {model}")
    return match[0]


def _parameter(block, name, model, path):
    match = re.search(rf"^\+\s*{name}\s*=\s*(\{{.*\}}|'.*'|\S+)\s*$", block, re.M)
    if not match:
        raise KitError(f"subcircuit {model} in {path} has no line {name} = expression")
    return match[1].strip("{}'").replace(" ", "")


def _opening(expression, end):
    """Index of the bracket that opens the group closing just before end."""
    depth = 0
    for index in range(end - 1, -1, -1):
        if expression[index] == ")":
            depth += 1
        elif expression[index] == "(":
            depth -= 1
            if depth == 0:
                return index
    return -1


def kit_geometry(path):
    """The geometry factor on each kind's threshold mismatch, read from the kit's models_fet.spice.

    Each kind maps to the six numbers (a, 1 - a, b, 1 - b, c, 1 - c) as printed, or to None
    when the factor leaves the mismatch term out.
    """
    text = _read(path)
    found = {}
    for kind, model in KIT_MODELS.items():
        block = _subcircuit(text, model, path)
        delvto = _parameter(block, "delvto", model, path)
        mismatch = f"sw_mm_vth0_{model}*"
        factor = FACTOR.search(delvto)
        if not factor:
            raise KitError(f"delvto of {model} in {path} has no factor (a*8/l+..)*(b*7/w+..)*(c*56/(w*l)+..)")

        # Find what the factor scales, a bracketed sum or a named parameter
        head = delvto[:factor.start()]
        if head.endswith(")"):
            scaled = head[_opening(head, len(head)):]
        else:
            name = re.search(r"(\w+)$", head)
            if not name:
                raise KitError(f"delvto of {model} in {path}: can't tell what its geometry factor scales")
            scaled = _parameter(block, name[1], model, path)

        # Tell whether the mismatch term sits inside it or beside it
        if mismatch in scaled:
            found[kind] = tuple(float(factor[key]) for key in ("a", "a1", "b", "b1", "c", "c1"))
        elif mismatch in delvto:
            found[kind] = None
        else:
            raise KitError(f"subcircuit {model} in {path} has no mismatch term {mismatch[:-1]}")
    return found


# Binary weighting

def _bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, numbers.Integral):
        raise ValueError(f"bits must be a whole number, not {bits!r}")
    if not 1 <= bits <= MOST_BITS:
        raise ValueError(f"bits must lie from 1 to {MOST_BITS}, not {bits!r}")
    return int(bits)


def code_currents(units, bits):
    """Current of every code from the unit currents, bit k taking the next 2^k units in order."""
    bits = _bits(bits)
    units = np.asarray(units, dtype=float)
    count = 2 ** bits - 1
    if units.ndim not in (1, 2) or units.shape[-1] != count:
        raise ValueError(f"{bits} bits take {count} unit currents a sample, not an array of shape {units.shape}")
    if not np.all(np.isfinite(units)):
        raise ValueError("unit currents must be finite")

    # Sum the units of each bit, then each code's bits
    edges = [2 ** bit - 1 for bit in range(bits + 1)]
    weights = np.stack([units[..., edges[bit]:edges[bit + 1]].sum(axis=-1) for bit in range(bits)], axis=-1)
    codes = np.arange(2 ** bits)
    switches = (codes[:, None] >> np.arange(bits)[None, :]) & 1
    return weights @ switches.T.astype(float)


def linearity(units, bits):
    """(DNL, INL) in LSB of the endpoint line: the largest magnitude over the steps and over the codes.

    The LSB is (I(last) - I(0))/(2^bits - 1) of each sample. A 2-D array gives one pair a row.
    """
    currents = code_currents(units, bits)
    lsb = (currents[..., -1] - currents[..., 0]) / (2 ** bits - 1)
    if np.any(lsb <= 0):
        raise ValueError("the endpoint LSB is not above 0, so the unit currents hold no usable weighting")
    lsb = lsb[..., None]
    steps = np.diff(currents, axis=-1) / lsb - 1
    line = (currents - currents[..., :1]) / lsb - np.arange(2 ** bits)
    return np.abs(steps).max(axis=-1), np.abs(line).max(axis=-1)


def spread(values):
    """Mean plus three sigma of the samples, the statistic of the dac6 DNL and INL rows."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs at least two finite samples")
    return float(values.mean() + 3 * values.std(ddof=1))


def weighting_spread(sigma, bits, samples=SAMPLES, seed=SEED):
    """(DNL, INL) mean plus three sigma of a fixed-seed Monte Carlo, each unit drawn from N(1, sigma)."""
    sigma = _positive("sigma", sigma)
    bits = _bits(bits)
    if isinstance(samples, bool) or not isinstance(samples, numbers.Integral) or samples < 2:
        raise ValueError(f"samples must be a whole number of at least 2, not {samples!r}")
    samples = int(samples)
    units = 2 ** bits - 1

    # Draw in blocks of rows to bound the memory at 12 bits
    generator = np.random.default_rng(seed)
    rows = max(1, CHUNK // units)
    dnl, inl = [], []
    for start in range(0, samples, rows):
        draws = generator.standard_normal((min(rows, samples - start), units))
        block_dnl, block_inl = linearity(1 + sigma * draws, bits)
        dnl.append(block_dnl)
        inl.append(block_inl)
    return spread(np.concatenate(dnl)), spread(np.concatenate(inl))


# Unit sizing

@dataclass(frozen=True)
class CornerFigures:
    """Figures of one candidate at one corner, voltages in V and sigma as a share of the LSB current."""
    corner: str
    source_level: float
    cascode_level: float
    gm_over_id: float
    unit_sigma: float
    dnl: float
    inl: float
    source_saturation: float
    cascode_saturation: float
    lowest_mid: float
    highest_mid: float
    mid: float
    cascode_gate: float

    @property
    def headroom(self):
        return self.highest_mid - self.lowest_mid

    @property
    def open(self):
        return self.headroom >= 0


@dataclass(frozen=True)
class Candidate:
    source_w: float
    source_l: float
    cascode_w: float
    cascode_l: float
    area: float
    drawn: bool
    corners: dict
    passed: bool
    reason: str

    @property
    def gate_area(self):
        return self.source_w * self.source_l

    @property
    def label(self):
        return f"{self.source_w:g}/{self.source_l:g}"

    def worst(self, figure):
        """(value, corner) of the largest value of a figure over the corners."""
        name = max(self.corners, key=lambda corner: getattr(self.corners[corner], figure))
        return getattr(self.corners[name], figure), name


@dataclass(frozen=True)
class UnitSizing:
    """The chosen unit with its figures at each corner, and every candidate in the order tried."""
    bits: int
    lsb: float
    dnl_target: float
    inl_target: float
    lowest_output: float
    choice: Candidate
    candidates: list

    @property
    def source_w(self):
        return self.choice.source_w

    @property
    def source_l(self):
        return self.choice.source_l

    @property
    def cascode_w(self):
        return self.choice.cascode_w

    @property
    def cascode_l(self):
        return self.choice.cascode_l

    def figure(self, name):
        """One figure of the choice at every corner."""
        return {corner: getattr(figures, name) for corner, figures in self.choice.corners.items()}


def _real(name, value, highest=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and above 0, not {value!r}")
    if highest is not None and value >= highest:
        raise ValueError(f"{name} must lie below {highest:g}, not {value!r}")
    return value


def _fit(fits, corner, size):
    """The fit of one geometry at one corner, checked for the parameters that sizing reads."""
    try:
        device_fit = fits[corner][size]
    except KeyError:
        raise ValueError(f"fits hold no device {size[0]:g}/{size[1]:g} at corner {corner}") from None
    except TypeError:
        raise ValueError(f"fits at corner {corner} must map (W, L) to a fit, not {fits[corner]!r}") from None
    for name in ("n", "i_s", "vt0", "phi_t"):
        value = getattr(device_fit, name, None)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"fits: {name} of {size[0]:g}/{size[1]:g} at {corner} must be a finite number, "
                             f"not {value!r}")
    if device_fit.i_s <= 0 or device_fit.phi_t <= 0 or device_fit.n < 1:
        raise ValueError(f"fits: {size[0]:g}/{size[1]:g} at {corner} has i_s {device_fit.i_s!r}, "
                         f"phi_t {device_fit.phi_t!r} and n {device_fit.n!r}, which no device has")
    return device_fit


def _sizes(name, values):
    try:
        values = tuple(values)
    except TypeError:
        raise ValueError(f"{name} must be a list of sizes in um, not {values!r}") from None
    if not values:
        raise ValueError(f"{name} is empty")
    return tuple(_real(name, value) for value in values)


def _corner_figures(corner, size, cascode, lsb, lowest_output, fits, bits, spreads):
    source_fit = _fit(fits, corner, size)
    cascode_fit = _fit(fits, corner, cascode)
    source_level = lsb / source_fit.i_s
    cascode_level = lsb / cascode_fit.i_s
    sigma = unit_sigma("nfet", size[0], size[1], source_level, source_fit.n, source_fit.phi_t)

    # Reuse one weighting run for each sigma
    if sigma not in spreads:
        spreads[sigma] = weighting_spread(sigma, bits)
    dnl, inl = spreads[sigma]

    # Place MID in the middle of its window and bias the cascode gate for it
    source_saturation = float(saturation_voltage(source_level, source_fit.phi_t))
    cascode_saturation = float(saturation_voltage(cascode_level, cascode_fit.phi_t))
    lowest_mid = source_saturation + CLEARANCE
    highest_mid = lowest_output - cascode_saturation - CLEARANCE
    mid = (lowest_mid + highest_mid) / 2
    gate = float(gate_voltage(cascode_level, cascode_fit.vt0, cascode_fit.n, cascode_fit.phi_t, mid))
    return CornerFigures(corner=corner, source_level=source_level, cascode_level=cascode_level,
                         gm_over_id=float(gm_over_id(source_level, source_fit.n, source_fit.phi_t)),
                         unit_sigma=sigma, dnl=dnl, inl=inl, source_saturation=source_saturation,
                         cascode_saturation=cascode_saturation, lowest_mid=lowest_mid, highest_mid=highest_mid,
                         mid=mid, cascode_gate=gate)


def _verdict(figures, dnl_target, inl_target):
    """Why a candidate fails the margin rule, or an empty text when it passes."""
    reasons = []
    for corner, row in figures.items():
        if row.dnl > MARGIN * dnl_target:
            reasons.append(f"DNL {row.dnl:.3f} LSB at {corner}")
        if row.inl > MARGIN * inl_target:
            reasons.append(f"INL {row.inl:.3f} LSB at {corner}")
        if not row.open:
            reasons.append(f"no MID window at {corner} ({row.lowest_mid:.3f} to {row.highest_mid:.3f} V)")
    return ", ".join(reasons)


def size_unit(bits, lsb, dnl_target, inl_target, lowest_output, fits, area, *, widths=SOURCE_WIDTHS,
              lengths=SOURCE_LENGTHS, cascode=CASCODE, corners=CORNERS, drawn=None):
    """Choose the unit source of a binary-weighted current-steering array from a table of candidates.

    The unit source is one nfet_01v8 finger of every width and length given, the cascode is
    held at one size, lsb is in A and lowest_output is the lowest cascode drain voltage in V.
    fits maps each corner name to a mapping of (W, L) in um to a fit with n, i_s, vt0 and phi_t,
    holding every candidate and the cascode, and area(source_w, source_l, cascode_w, cascode_l)
    gives the drawn unit cell in um2.

    At each corner the unit sigma is gm/ID of the fitted source at the LSB times its VT sigma
    (the cascode's own mismatch is left out, because the source's output resistance degenerates
    it), and DNL and INL are the mean plus three sigma of a fixed-seed Monte Carlo of the binary
    weighting. V_DSsat is the ACM saturation voltage phi_t (sqrt(1 + i_f) + 3). MID sits in the
    middle of its window, from the source's V_DSsat + 50 mV up to lowest_output less the cascode's
    V_DSsat and 50 mV, and the cascode gate target is its gate voltage for the LSB at that MID.

    A candidate passes when its DNL and INL stay within half of their targets and its MID window
    is open, at every corner. The factor of two covers errors of some ten percent in the matching
    constant, in the fitted gm/ID and in a 40-sample sign-off statistic, and the gradients, metal
    over gates and extraction that the random model leaves out. The choice is the passing
    candidate of least drawn area, and of the larger gate area where two areas are equal.
    """
    bits = _bits(bits)
    lsb = _real("lsb", lsb)
    dnl_target = _real("dnl_target", dnl_target)
    inl_target = _real("inl_target", inl_target)
    lowest_output = _real("lowest_output", lowest_output, HIGHEST_OUTPUT)
    if not isinstance(fits, Mapping):
        raise ValueError(f"fits must map each corner name to its fits, not {fits!r}")
    if not callable(area):
        raise ValueError(f"area must be a function of the unit sizes, not {area!r}")
    widths = _sizes("widths", widths)
    lengths = _sizes("lengths", lengths)
    cascode = _sizes("cascode", cascode)
    if len(cascode) != 2:
        raise ValueError(f"cascode must be one (W, L) in um, not {cascode!r}")
    if isinstance(corners, str) or not corners:
        raise ValueError(f"corners must be a list of corner names, not {corners!r}")
    missing = [corner for corner in corners if corner not in fits]
    if missing:
        raise ValueError(f"fits hold no corner {', '.join(map(str, missing))}")
    sizes = [(width, length) for width in widths for length in lengths]
    if drawn is not None:
        drawn = _sizes("drawn", drawn)
        if len(drawn) != 2:
            raise ValueError(f"drawn must be one (W, L) in um, not {drawn!r}")
        if drawn not in sizes:
            sizes.append(drawn)

    # Work out every candidate at every corner
    candidates = []
    spreads = {}
    for size in sizes:
        figures = {corner: _corner_figures(corner, size, cascode, lsb, lowest_output, fits, bits, spreads)
                   for corner in corners}
        cell = area(*size, *cascode)
        if isinstance(cell, bool) or not isinstance(cell, numbers.Real) or not math.isfinite(cell) or cell <= 0:
            raise ValueError(f"area gave {cell!r} for {size[0]:g}/{size[1]:g}, not a finite area above 0")
        reason = _verdict(figures, dnl_target, inl_target)
        candidates.append(Candidate(source_w=size[0], source_l=size[1], cascode_w=cascode[0], cascode_l=cascode[1],
                                    area=float(cell), drawn=size == drawn, corners=figures, passed=not reason,
                                    reason=reason))

    # Take the least area, then the larger gate
    passing = [candidate for candidate in candidates if candidate.passed]
    if not passing:
        raise SizingError(f"no candidate of {len(candidates)} keeps DNL and INL within half of their targets "
                          "with an open MID window at every corner", candidates)
    choice = min(passing, key=lambda candidate: (round(candidate.area, 6), -candidate.gate_area))
    return UnitSizing(bits=bits, lsb=lsb, dnl_target=dnl_target, inl_target=inl_target,
                      lowest_output=lowest_output, choice=choice, candidates=candidates)

# Noise budget of dac6

import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kiepair import acm, spice
from kiepair.acm import fit, runs
from kiepair.acm.runs import Device
from kiepair.blocks import dac6
from kiepair.spice import RunError
from kiepair.study import RevisionError, revision, rst_table

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
RUNS = ROOT / "build" / "study" / "noise"
LIMITS = ROOT / "signoff" / "dac6.limits.toml"

UNITS = 63
UNIT_CURRENT = 1e-6
CASCODE_CURRENT = 4e-6
SOURCE = Device("nfet", dac6.UNIT.source_w, dac6.UNIT.source_l)
MODEL = runs.MODELS["nfet"]

# Load of the noise row
LOAD_RESISTANCE = 10e3
LOAD_CAPACITANCE = 1e-12
LOAD_RAIL = 1.8

# Spot frequency, band of the total and points of the sweeps
SPOT = 1e6
BAND = (1e3, 100e6)
POINTS_A_DECADE = 20
POLE_SPAN = (1e3, 1e9)

CORNERS = ("tt", "ss", "ff")
BUDGET_CORNER = "tt"
WORKERS = 3

# MOS capacitor on VBN, drawn as repeated 5 um by 10 um fingers
CAPACITOR_WIDTH = 5.0
CAPACITOR_LENGTH = 10.0

# Area assumptions in um2. A capacitor finger is counted at 1.3 times its gate
# area for its diffusion and poly contacts, its share of a tap strip and spacing.
# An extra reference unit is one more unit cell in the bias slice.
CAPACITOR_OVERHEAD = 1.3
REFERENCE_CELL_AREA = dac6.unit_area(dac6.UNIT)
BLOCK_ESTIMATE = 9000.0

# Start the operating point near the plan's VBN and VCAS, so that the solver
# needs no gmin or source stepping, whose warnings would void the run.
NODESET = {"vbn": 0.72, "vcas": 0.95}

# Second readings must agree within these shares
SUM_TOLERANCE = 1e-4
TOTAL_TOLERANCE = 2e-3
SPOT_TOLERANCE = 1e-6

NOISE_NAME = re.compile(r"onoise\.m\.(x[\w.]+?)\.m" + MODEL + r"(?:\.(\w+))?")
GROUPS = (
    ("units", re.compile(r"xu\d+\.xms")),
    ("cascodes", re.compile(r"xu\d+\.xmc")),
    ("reference", re.compile(r"xbias\.xms\d+")),
    ("bias", re.compile(r"xbias\.(?:xmc\d+|xmb|xcbn|xccas)")),
    ("capacitor", re.compile(r"xcap\d+")),
)
GROUP_NAMES = tuple(name for name, _ in GROUPS) + ("load",)
OTHER_VECTORS = {"frequency", "inoise_spectrum", "onoise_spectrum"}


class NoiseError(Exception):
    pass


# Cases

@dataclass(frozen=True)
class Case:
    name: str
    references: int
    capacitance: float = 0.0

    @property
    def label(self):
        parts = [f"{self.references} reference units"]
        if self.capacitance:
            parts.append(f"{self.capacitance * 1e12:g} pF on VBN")
        return ", ".join(parts)


CASES = (
    Case("plan", 4),
    Case("cap2", 4, 2e-12),
    Case("cap5", 4, 5e-12),
    Case("cap9", 4, 9e-12),
    Case("cap15", 4, 15e-12),
    Case("ref8", 8),
    Case("ref16", 16),
    Case("ref8_cap9", 8, 9e-12),
)


def check_references(references):
    """The count of reference units, a whole number of at least 1."""
    if isinstance(references, bool) or not isinstance(references, (int, float)):
        raise ValueError(f"reference units must be a whole number, not {references!r}")
    if not (math.isfinite(references) and references == int(references)):
        raise ValueError(f"reference units must be a whole number, not {references!r}")
    if references < 1:
        raise ValueError(f"reference units must be at least 1, not {references!r}")
    return int(references)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{name} must be a whole number of at least 0, not {value!r}")
    return value


def capacitor_fingers(capacitance, cox):
    """Fingers whose gate area at the oxide capacitance cox (F/m2) comes nearest to capacitance (F)."""
    capacitance = float(capacitance)
    if not math.isfinite(capacitance) or capacitance < 0:
        raise ValueError(f"capacitance must be finite and at least 0, not {capacitance!r}")
    per_finger = acm._positive("cox", cox) * CAPACITOR_WIDTH * CAPACITOR_LENGTH * 1e-12
    return int(round(capacitance / per_finger))


def capacitor_area(fingers):
    """Gate area in um2 of the MOS capacitor."""
    return _count("fingers", fingers) * CAPACITOR_WIDTH * CAPACITOR_LENGTH


def added_area(references, fingers, plan_references=4):
    """Area in um2 that a case adds to the plan's block."""
    references = check_references(references)
    return capacitor_area(fingers) * CAPACITOR_OVERHEAD + (references - plan_references) * REFERENCE_CELL_AREA


# Limits and the planted fault

def full_scale_limit(path=LIMITS):
    """The full_scale row's largest current in A."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
        return float(rows["full_scale"]["max"]) * 1e-6
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"can't read the full_scale row of {path}: {error!r}") from None


def area_limit(path=LIMITS):
    """The area row's limit in um2."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
        return float(rows["area"]["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"can't read the area row of {path}: {error!r}") from None


def fault_full_scale(references):
    """Full scale in A with one reference cascode gate open, so that IREF flows in N - 1 units."""
    references = check_references(references)
    if references < 2:
        raise ValueError("with one reference unit an open cascode gate leaves no reference at all")
    return UNITS * UNIT_CURRENT * references / (references - 1)


def fault_flagged(references, limit):
    """Whether full_scale, at most limit A, still fails with one reference cascode gate open."""
    return fault_full_scale(references) > limit


# Bias slice with N reference units

def _cell_text(path, name, pins):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"can't read the cell netlist {path}: {error.strerror or error}") from None
    header = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not header or header[1].split() != pins:
        raise NoiseError(f"{path} holds no .subckt {name} {' '.join(pins)}")
    return text


def reference_pairs(text):
    """The reference units of a bias slice netlist, as their indices in order."""
    sources = [int(index) for index in re.findall(r"^XMS(\d+)\s", text, re.M)]
    cascodes = [int(index) for index in re.findall(r"^XMC(\d+)\s", text, re.M)]
    if not sources or sources != list(range(len(sources))) or cascodes != sources:
        raise NoiseError("the bias slice holds no numbered XMS and XMC pairs from 0 upwards")
    return sources


def bias_variant(text, references):
    """The bias slice netlist with references units in place of its own, for this study only."""
    references = check_references(references)
    reference_pairs(text)
    pair = [re.search(rf"^{name}\s.*$", text, re.M)[0].split() for name in ("XMS0", "XMC0")]
    if any("MID0" not in line for line in pair):
        raise NoiseError("the reference unit 0 of the bias slice has no node MID0")

    def renumbered(tokens, index):
        return " ".join([tokens[0][:-1] + str(index)] + [f"MID{index}" if token == "MID0" else token
                                                         for token in tokens[1:]])

    # Repeat unit 0 in place of the drawn units
    lines = [f"* dac6 bias slice with {references} reference units",
             "* Written by kiepair.study.noise from cells/dac6_bias.spice for the noise study only.", ""]
    for line in text.splitlines():
        if line.startswith("XMS0 "):
            lines += [renumbered(tokens, index) for index in range(references) for tokens in pair]
        elif not (line.startswith("*") or re.match(r"XM[SC]\d+\s", line)):
            lines.append(line)
    return "\n".join(lines).strip() + "\n"


# Decks

def noise_deck(references, fingers, corner, cells=CELLS, units=UNITS):
    """The bias slice, units joined at OUT into the load, and fingers of MOS capacitor on VBN."""
    references = check_references(references)
    fingers = _count("fingers", fingers)
    units = _count("units", units)
    cells = Path(cells)
    unit_path = cells / "dac6_unit.spice"
    bias_path = cells / "dac6_bias.spice"
    _cell_text(unit_path, "dac6_unit", ["D", "VBN", "VCAS", "VSS"])
    bias = _cell_text(bias_path, "dac6_bias", ["IREF", "ICAS", "VSS"])
    drawn = len(reference_pairs(bias))

    title = f"dac6 noise with {references} reference units and {fingers} capacitor fingers at {corner.name}"
    library = spice.model_library(corner.process)
    lines = [title, "* Written by kiepair.study.noise", f'.lib "{library}" {corner.process}',
             f".temp {corner.temp:g}", runs.ITERATIONS, f'.include "{unit_path.resolve()}"']
    if references == drawn:
        lines.append(f'.include "{bias_path.resolve()}"')
    else:
        lines += ["", bias_variant(bias, references)]

    # Supplies and bias currents
    lines += ["", f"Vdd vdd 0 {corner.vdd:g}", f"Vrail rail 0 {LOAD_RAIL:g}",
              f"Iref vdd vbn {references * UNIT_CURRENT:.9g} AC 1", f"Icas vdd vcas {CASCODE_CURRENT:.9g}",
              "Xbias vbn vcas 0 dac6_bias", ""]

    # Array, capacitor and load
    lines += [f"Xu{index} out vbn vcas 0 dac6_unit" for index in range(1, units + 1)]
    lines += [f"Xcap{index} 0 vbn 0 0 {MODEL} w={CAPACITOR_WIDTH:g} l={CAPACITOR_LENGTH:g} nf=1"
              for index in range(1, fingers + 1)]
    lines += [f"Rload rail out {LOAD_RESISTANCE:g}", f"Cload out 0 {LOAD_CAPACITANCE:g}",
              ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in NODESET.items()), ""]

    # Operating point
    probe = "@m.x{}.m" + MODEL + "[{}]"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              f"let full_scale_ua = ({LOAD_RAIL:g} - v(out)) / {LOAD_RESISTANCE:g} * 1e6",
              "let vbn_v = v(vbn)", "let vcas_v = v(vcas)",
              f"let gm_reference = {probe.format('bias.xms0', 'gm')}",
              f"let cgg_reference = {probe.format('bias.xms0', 'cgg')}",
              f"let cgg_dummy = {probe.format('bias.xcbn', 'cgg')}"]
    names = ["full_scale_ua", "vbn_v", "vcas_v", "gm_reference", "cgg_reference", "cgg_dummy"]
    if units:
        lines.append(f"let cgg_unit = {probe.format('u1.xms', 'cgg')}")
        names.append("cgg_unit")
    if fingers:
        lines.append(f"let cgg_capacitor = {probe.format('cap1', 'cgg')}")
        names.append("cgg_capacitor")
    lines += [f"print {name}" for name in names]

    # VBN response and the gain from IREF
    lines += [f"ac dec {POINTS_A_DECADE} {POLE_SPAN[0]:g} {POLE_SPAN[1]:g}", "let vbn_response = mag(v(vbn))",
              f"let gain_low = mag(v(out)[0]) / {LOAD_RESISTANCE:g}", "print gain_low",
              "wrdata vbn.txt vbn_response"]

    # Spectrum and total, then every source at the spot frequency. A run of one point
    # makes no integrated plot, so its spectrum stays the current plot.
    lines += [f"noise v(out) iref dec {POINTS_A_DECADE} {BAND[0]:g} {BAND[1]:g}", "print onoise_total",
              "setplot previous", "wrdata spectrum.txt onoise_spectrum",
              f"noise v(out) iref lin 1 {SPOT:g} {SPOT:g} 1", "wrdata contributions.txt all", ".endc", "", ".end", ""]
    return "\n".join(lines)


# Readings

@dataclass(frozen=True)
class Group:
    total: float
    thermal: float
    flicker: float


@dataclass
class NoiseRun:
    case: Case
    corner: str
    fingers: int
    figures: dict
    spot: float
    total: float
    total_integrated: float
    groups: dict
    vbn_pole: float
    units: int = UNITS
    frequency: np.ndarray = field(repr=False, default=None)
    spectrum: np.ndarray = field(repr=False, default=None)

    @property
    def vbn_capacitance(self):
        """Every gate on VBN from the operating point, in F."""
        figures = self.figures
        return (self.units * figures.get("cgg_unit", 0.0) + self.case.references * figures["cgg_reference"]
                + figures["cgg_dummy"] + self.fingers * figures.get("cgg_capacitor", 0.0))


def _table(path, wanted=None):
    try:
        tables = spice.read_tables(path)
    except RunError as error:
        raise NoiseError(str(error)) from None
    if len(tables) != 1:
        raise NoiseError(f"{path} holds {len(tables)} tables, not 1")
    names, rows = tables[0]
    if wanted is not None:
        missing = [name for name in wanted if name not in names]
        if missing:
            raise NoiseError(f"{path} has no column {', '.join(missing)}")
    return names, np.array(rows)


def _sweep(path, column, values):
    """Frequency and one positive column of a sweep on rising frequencies."""
    names, data = _table(path, ("frequency", column))
    frequency = data[:, names.index("frequency")]
    magnitude = data[:, names.index(column)]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise NoiseError(f"{path} holds no rising sweep of positive {values}")
    return frequency, magnitude


def read_spectrum(path):
    """Frequency and output noise density of the sweep, which must span the band on rising frequencies."""
    frequency, density = _sweep(path, "onoise_spectrum", "densities")
    if not (math.isclose(frequency[0], BAND[0], rel_tol=1e-9) and math.isclose(frequency[-1], BAND[1], rel_tol=1e-9)):
        raise NoiseError(f"{path} spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not {BAND[0]:g} to {BAND[1]:g}")
    return frequency, density


def spot_of(frequency, density, spot=SPOT):
    """The density at the sweep point that lies on spot."""
    index = int(np.argmin(np.abs(np.log(frequency / spot))))
    if not math.isclose(frequency[index], spot, rel_tol=1e-9):
        raise NoiseError(f"the sweep has no point at {spot:g} Hz")
    return float(density[index])


def integrate(frequency, density):
    """Integrated noise in V rms, each segment taken as a power law between its points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(power <= 0):
        raise NoiseError("integration needs rising frequencies and positive densities")
    total = 0.0
    for low, high, first, second in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        ratio = high / low
        exponent = math.log(second / first) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += first * low * math.log(ratio)
        else:
            total += first * low / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return math.sqrt(total)


def read_contributions(path, spot=SPOT):
    """Each group's noise at the spot frequency from the summary run, and the whole density."""
    names, data = _table(path)
    if data.shape[0] != 1:
        raise NoiseError(f"{path} holds {data.shape[0]} rows, not the one of the spot frequency")
    values = {}
    for name, value in zip(names, data[0]):
        if name in values and name != "frequency":
            raise NoiseError(f"{path} holds {name} twice")
        values[name] = float(value)
    for name in ("frequency", "onoise_spectrum"):
        if name not in values:
            raise NoiseError(f"{path} has no column {name}")
    if not math.isclose(values["frequency"], spot, rel_tol=1e-9):
        raise NoiseError(f"{path} is at {values['frequency']:.6g} Hz, not {spot:g} Hz")

    # Sort every source into its group
    power = {name: [0.0, 0.0, 0.0] for name in GROUP_NAMES}
    for name, value in values.items():
        if name in OTHER_VECTORS or name.startswith("inoise"):
            continue
        if value < 0:
            raise NoiseError(f"{path}: {name} is negative")
        if name.startswith("onoise_rload"):
            part = {"onoise_rload": 0, "onoise_rload_thermal": 1, "onoise_rload_1overf": 2}.get(name)
            if part is None:
                raise NoiseError(f"{path}: unknown load source {name}")
            power["load"][part] += value ** 2
            continue
        match = NOISE_NAME.fullmatch(name)
        group = match and next((group for group, pattern in GROUPS if pattern.fullmatch(match[1])), None)
        if not group:
            raise NoiseError(f"{path}: {name} belongs to no group of the budget")
        part = {None: 0, "id": 1, "1overf": 2}.get(match[2])
        if part is not None:
            power[group][part] += value ** 2

    # Check the sum against the whole density
    whole = values["onoise_spectrum"]
    summed = math.sqrt(sum(parts[0] for parts in power.values()))
    if not math.isclose(summed, whole, rel_tol=SUM_TOLERANCE):
        raise NoiseError(f"{path}: the sources add up to {summed:.6g} V/rtHz, not {whole:.6g}")
    groups = {name: Group(*(math.sqrt(part) for part in parts)) for name, parts in power.items()}
    return groups, whole


def read_pole(path):
    """-3 dB frequency of the VBN impedance against its value at the lowest frequency."""
    frequency, response = _sweep(path, "vbn_response", "magnitudes")
    below = np.nonzero(response < response[0] / math.sqrt(2))[0]
    if below.size == 0:
        raise NoiseError(f"{path}: VBN stays above -3 dB up to {frequency[-1]:.3g} Hz")
    high = int(below[0])
    low = high - 1
    target = math.log(response[0] / math.sqrt(2))
    share = (target - math.log(response[low])) / (math.log(response[high]) - math.log(response[low]))
    return math.exp(math.log(frequency[low]) + share * math.log(frequency[high] / frequency[low]))


def run_case(case, fingers, corner, folder, cells=CELLS, units=UNITS):
    """Run one case at one corner and read back every figure."""
    folder = Path(folder)
    output = spice.run_batch(folder, noise_deck(case.references, fingers, corner, cells, units))
    names = ["full_scale_ua", "vbn_v", "vcas_v", "gm_reference", "cgg_reference", "cgg_dummy", "gain_low",
             "onoise_total"]
    names += ["cgg_unit"] if units else []
    names += ["cgg_capacitor"] if fingers else []
    try:
        figures = spice.parse_figures(output, names)
    except spice.FigureError as error:
        raise NoiseError(f"{error} (in {folder})") from None
    frequency, density = read_spectrum(folder / "spectrum.txt")
    groups, spot = read_contributions(folder / "contributions.txt")
    swept = spot_of(frequency, density)
    if not math.isclose(swept, spot, rel_tol=SPOT_TOLERANCE):
        raise NoiseError(f"{folder}: the sweep gives {swept:.6g} V/rtHz at {SPOT:g} Hz, the spot run {spot:.6g}")
    integrated = integrate(frequency, density)
    if not math.isclose(integrated, figures["onoise_total"], rel_tol=TOTAL_TOLERANCE):
        raise NoiseError(f"{folder}: ngspice gives {figures['onoise_total']:.6g} V rms, the power-law sum "
                         f"{integrated:.6g}")
    return NoiseRun(case, corner.name, fingers, figures, spot, figures["onoise_total"], integrated, groups,
                    read_pole(folder / "vbn.txt"), units, frequency, density)


# Hand budget

@dataclass(frozen=True)
class Budget:
    """Output noise terms in V/rtHz at one frequency, with the VBN pole in Hz."""
    units: float
    reference: float
    load: float
    pole: float

    @property
    def total(self):
        return math.sqrt(self.units ** 2 + self.reference ** 2 + self.load ** 2)


def device_noise(level, i_s):
    """Drain noise density of one saturated device in A2/Hz."""
    # Eq. 19 at unity gain counts both devices of the mirror, so one device is half of it
    return acm.noise_current(level, i_s, 1.0) / 2


def load_noise(temp_c, frequency=SPOT):
    """Voltage noise density of the load resistor across its capacitor, in V2/Hz."""
    kelvin = temp_c + acm.KELVIN
    corner = 2 * math.pi * frequency * LOAD_RESISTANCE * LOAD_CAPACITANCE
    return 4 * acm.BOLTZMANN * kelvin * LOAD_RESISTANCE / (1 + corner ** 2)


def load_total(temp_c, band=BAND):
    """The load's noise in V rms over band."""
    kelvin = temp_c + acm.KELVIN
    corner = 1 / (2 * math.pi * LOAD_RESISTANCE * LOAD_CAPACITANCE)
    return math.sqrt(4 * acm.BOLTZMANN * kelvin * LOAD_RESISTANCE * corner
                     * (math.atan(band[1] / corner) - math.atan(band[0] / corner)))


def budget(level, i_s, n, phi_t, temp_c, references, capacitance, frequency=SPOT, units=UNITS):
    """Eq. 19 terms of the units, of the reference through VBN and of the load, each at the output."""
    references = check_references(references)
    capacitance = acm._positive("capacitance", capacitance)
    gain = units / references
    single = device_noise(level, i_s)
    own = units * single
    through = gain ** 2 * references * single

    # The reference's gm against every gate on VBN
    gm = references * level * i_s * acm.gm_over_id(level, n, phi_t)
    pole = gm / (2 * math.pi * capacitance)
    load = load_noise(temp_c, frequency)
    impedance = load / (4 * acm.BOLTZMANN * (temp_c + acm.KELVIN) / LOAD_RESISTANCE)
    filtered = through / (1 + (frequency / pole) ** 2)
    return Budget(units=math.sqrt(own * impedance), reference=math.sqrt(filtered * impedance), load=math.sqrt(load),
                  pole=pole)


def deviation(simulated, model):
    """The model's error as a share of the simulated value."""
    if not (math.isfinite(simulated) and math.isfinite(model)) or simulated == 0:
        raise NoiseError(f"can't compare {model!r} with {simulated!r}")
    return (model - simulated) / abs(simulated)


# Choice

@dataclass(frozen=True)
class Row:
    case: Case
    fingers: int
    area: float
    noise: dict
    total: float
    budget: Budget
    run: NoiseRun


# A case is worth its area while each further 100 um2 saves at least this share of
# the plan's noise at the spot frequency. Below it the units and the load set the floor.
WORTH = 0.02
AREA_STEP = 100.0


def choose(rows, limit, plan="plan"):
    """From the plan, step to the case that saves most noise per added um2 while it is worth it.

    A case whose open reference cascode gate full_scale would no longer flag is never taken.
    """
    by_name = {row.case.name: row for row in rows}
    if plan not in by_name:
        raise NoiseError(f"no row of the plan case {plan!r}")
    for row in rows:
        if not (math.isfinite(row.area) and math.isfinite(row.noise.get(BUDGET_CORNER, math.nan))):
            raise NoiseError(f"case {row.case.name} has no finite area or noise at {BUDGET_CORNER}")
    base = by_name[plan].noise[BUDGET_CORNER]
    current = by_name[plan]
    while True:
        best, rate = None, 0.0
        for row in rows:
            extra = row.area - current.area
            if extra <= 0 or not fault_flagged(row.case.references, limit):
                continue
            saved = (current.noise[BUDGET_CORNER] - row.noise[BUDGET_CORNER]) / base
            if saved / extra * AREA_STEP >= WORTH and saved / extra > rate:
                best, rate = row, saved / extra
        if best is None:
            return current
        current = best


# Runs

def fit_source(corner, folder):
    """ACM fit of the unit source and the oxide capacitance of its sweep."""
    sweep_run = runs.run_sweep(SOURCE, corner, folder)
    try:
        device_fit = fit.fit_device(sweep_run.sweep)
    except fit.FitError as error:
        raise NoiseError(f"fit of {SOURCE.label} at {corner.name}: {error}") from None
    return device_fit, sweep_run.cox


@dataclass
class Study:
    rows: list
    fit: fit.DeviceFit
    level: float
    cox: float
    temp: float


def run_study(folder=RUNS, cases=CASES, corners_wanted=CORNERS, workers=WORKERS):
    folder = Path(folder)
    corners = runs.corners()
    missing = [name for name in corners_wanted if name not in corners]
    if missing:
        raise NoiseError(f"the dac6 specification has no corner {', '.join(missing)}")

    # Fit the unit source
    print(f"fitting {SOURCE.label} at {BUDGET_CORNER}")
    device_fit, cox = fit_source(corners[BUDGET_CORNER], folder / f"sweep_{SOURCE.key}_{BUDGET_CORNER}")
    level = UNIT_CURRENT / device_fit.i_s
    print(f"  n {device_fit.n:.4f}, i_s {device_fit.i_s * 1e9:.2f} nA, i_f {level:.2f} at 1 uA, "
          f"Cox {cox * 1e3:.3f} fF/um2")

    # Run every case at every corner
    fingers = {case.name: capacitor_fingers(case.capacitance, cox) for case in cases}
    jobs = [(case, name) for case in cases for name in corners_wanted]
    print(f"running {len(jobs)} .noise decks, {workers} at a time")

    def job(case, name):
        result = run_case(case, fingers[case.name], corners[name], folder / case.name / name)
        print(f"  {case.name:10s} {name}: {result.spot * 1e9:6.1f} nV/rtHz at 1 MHz, "
              f"{result.total * 1e6:6.1f} uV rms, full scale {result.figures['full_scale_ua']:.2f} uA")
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(job, *key) for key in jobs}
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except (RunError, ValueError) as error:
                raise NoiseError(f"run {key[0].name} at {key[1]}: {error}") from None

    # Set the hand budget beside each case at the budget corner
    temp = corners[BUDGET_CORNER].temp
    rows = []
    for case in cases:
        run = results[(case, BUDGET_CORNER)]
        hand = budget(level, device_fit.i_s, device_fit.n, device_fit.phi_t, temp, case.references,
                      run.vbn_capacitance)
        rows.append(Row(case, fingers[case.name], added_area(case.references, fingers[case.name]),
                        {name: results[(case, name)].spot for name in corners_wanted}, run.total, hand, run))
    return Study(rows, device_fit, level, cox, temp)


def check_gains(study):
    """Every case's low-frequency gain from IREF must be 63/N, and its full scale 63 uA within 1 percent."""
    for row in study.rows:
        figures = row.run.figures
        expected = UNITS / row.case.references
        if not math.isclose(figures["gain_low"], expected, rel_tol=0.01):
            raise NoiseError(f"case {row.case.name}: gain from IREF {figures['gain_low']:.4g}, not {expected:.4g}")
        if not math.isclose(figures["full_scale_ua"], UNITS * UNIT_CURRENT * 1e6, rel_tol=0.01):
            raise NoiseError(f"case {row.case.name}: full scale {figures['full_scale_ua']:.3f} uA, not 63 uA")


# Section

def _nv(value):
    return f"{value * 1e9:.1f}"


def section(study, chosen, commit, command, limits=LIMITS):
    made = f"Made by ``{command}`` at commit {commit}."
    limit = full_scale_limit(limits)
    rows = study.rows
    plan = next(row for row in rows if row.case.name == "plan")
    corners = list(plan.noise)
    lines = ["Noise budget of dac6", "--------------------", ""]
    lines += [
        f"The schematic .noise decks hold the committed bias slice and {UNITS} instances of dac6_unit, their "
        f"drains joined at one output with {LOAD_RESISTANCE / 1e3:g} kOhm to a fixed {LOAD_RAIL:g} V and "
        f"{LOAD_CAPACITANCE * 1e12:g} pF to ground. IREF is N x 1 uA for N reference units and ICAS is 4 uA, both "
        "ideal. A variant of the bias slice with N reference units, each a copy of its first, is written into "
        f"the deck for N other than the committed slice's {dac6.REFERENCE_UNITS}. "
        f"The MOS capacitor is nfet_01v8 in {CAPACITOR_WIDTH:g} um by {CAPACITOR_LENGTH:g} um fingers with its "
        "gate on VBN and source, drain and bulk on VSS, sized by gate area at the kit's Cox "
        f"({study.cox * 1e3:.3f} fF/um2 from toxe). The corners are {', '.join(corners)} of the dac6 "
        "specification. Each run is one ngspice process with one thread in its own folder under "
        f"build/study/noise. {made}", "",
        f"The added area counts each capacitor finger at {CAPACITOR_OVERHEAD:g} times its gate area (contacts, "
        "tap strip and "
        f"spacing) and each extra reference unit as one {REFERENCE_CELL_AREA:.2f} um2 unit cell. The kiepair "
        f"architecture (Starting sizes and budgets) estimates the block at about {BLOCK_ESTIMATE:,.0f} um2 "
        f"without a capacitor, against the area row's {area_limit(limits):,.0f} um2.", ""]

    header = ["case", "capacitor", "added area (um2)"] + [f"1 MHz at {name} (nV/rtHz)" for name in corners]
    header += [f"1 kHz to 100 MHz at {BUDGET_CORNER} (uV rms)", f"eq. 19 at {BUDGET_CORNER} (nV/rtHz)"]
    table = []
    for row in rows:
        gate = capacitor_area(row.fingers)
        capacitor = f"{row.fingers} fingers, {gate:g} um2, {gate * study.cox:.2f} pF at Cox" if row.fingers else "none"
        table.append([row.case.label, capacitor, f"{row.area:,.0f}"]
                     + [_nv(row.noise[name]) for name in corners]
                     + [f"{row.total * 1e6:.1f}", _nv(row.budget.total)])
    lines += rst_table(header, table)

    # Terms
    lines += [
        "The hand budget uses eq. 19 of Design Tradeoffs of CMOS Current Mirrors Using One-Equation for "
        f"All-Region Model with the ACM fit of the {SOURCE.width:g}/{SOURCE.length:g} source at {BUDGET_CORNER} (n "
        f"{study.fit.n:.3f}, Is {study.fit.i_s * 1e9:.1f} nA, so i_f {study.level:.1f} at 1 uA). The units' own "
        "term is 63 single devices. The reference term is N devices seen through VBN with a current gain of 63/N "
        "and a pole at N gm over the VBN capacitance, the gm from the ACM model and the capacitance the sum of "
        "every gate on VBN (cgg at the operating point of the same run). Both reach the output through the load's "
        "10 kOhm and 1 pF. The .noise terms sum the sources of each group at 1 MHz from the run's own summary, "
        "and they add up to the whole density within 0.01 percent. The cascodes, M_B and the bias dummies are "
        "left out of the hand budget, and the .noise table gives their share. The deviation is eq. 19 against "
        "the whole .noise term, flicker included.", ""]
    header = ["case", "term", "eq. 19 (nV/rtHz)", ".noise (nV/rtHz)", "of it thermal", "deviation"]
    table = []
    for row in rows:
        groups = row.run.groups
        for term, hand in (("units", row.budget.units), ("reference", row.budget.reference),
                           ("load", row.budget.load)):
            group = groups[term]
            table.append([row.case.name, term, _nv(hand), _nv(group.total), _nv(group.thermal),
                          f"{deviation(group.total, hand) * 100:+.1f} %"])
        others = math.sqrt(sum(groups[name].total ** 2 for name in ("cascodes", "bias", "capacitor")))
        table.append([row.case.name, "cascodes, bias and capacitor", "left out", _nv(others), "", ""])
    lines += rst_table(header, table)

    header = ["case", "VBN capacitance (pF)", "pole, hand (MHz)", "pole, .ac (MHz)", "deviation"]
    table = [[row.case.name, f"{row.run.vbn_capacitance * 1e12:.2f}", f"{row.budget.pole / 1e6:.3f}",
              f"{row.run.vbn_pole / 1e6:.3f}", f"{deviation(row.run.vbn_pole, row.budget.pole) * 100:+.1f} %"]
             for row in rows]
    lines += ["The pole of VBN is read a second way from .ac, as the -3 dB frequency of the VBN impedance seen "
              "from IREF.", ""]
    lines += rst_table(header, table)

    # Say how far eq. 19 lies from the kit
    shares = [deviation(row.run.groups[term].total, getattr(row.budget, term)) * 100
              for row in rows for term in ("units", "reference")]
    poles = max(abs(deviation(row.run.vbn_pole, row.budget.pole)) for row in rows) * 100
    thermal = min((row.run.groups[term].thermal / row.run.groups[term].total) ** 2
                  for row in rows for term in ("units", "reference"))
    lines += [f"Eq. 19 reads {-max(shares):.0f} to {-min(shares):.0f} percent below the kit's noise for both device "
              f"terms. Channel thermal noise makes up at least {thermal * 100:.0f} percent of the power of each of "
              f"those .noise terms, and the hand pole lies within {poles:.0f} percent of the .ac pole, so the gap lies "
              "in the kit's channel noise against the ACM form. The section Noise above finds a gap of about the "
              "same size in the input-referred noise of the 2/8 mirror. The load term matches 4kTR "
              "through the 1 pF pole.", ""]
    by_name = {row.case.name: row for row in rows}
    if "cap9" in by_name and "ref8_cap9" in by_name:
        lines += [
            "More reference units lower the gain from the reference by N but raise the VBN pole by N, so above "
            "the pole their noise at the output grows as the root of N. With 9 pF on VBN the pole lies below "
            f"1 MHz, and 8 reference units give {_nv(by_name['ref8_cap9'].noise[BUDGET_CORNER])} nV/rtHz against "
            f"{_nv(by_name['cap9'].noise[BUDGET_CORNER])} nV/rtHz with 4.", ""]

    # Choice and fault
    lines += ["Choice", "~~~~~~", ""]
    lines += choice_text(rows, chosen, plan) + [""]
    lines += [fault_text(chosen.case.references, limit), ""]
    return "\n".join(lines)


def _rate(row, plan):
    """Share of the plan's noise at the spot frequency saved for each 100 um2."""
    spot = plan.noise[BUDGET_CORNER]
    return (spot - row.noise[BUDGET_CORNER]) / spot / row.area * AREA_STEP * 100


def choice_text(rows, chosen, plan):
    rule = (f"The rule steps from the plan to the case that saves most noise at 1 MHz and {BUDGET_CORNER} for "
            f"each added um2, as long as each further {AREA_STEP:g} um2 saves at least {WORTH * 100:g} percent "
            "of the plan's noise, and it never takes a case on which full_scale would miss the planted open "
            "reference cascode gate.")
    if chosen is plan:
        return [rule, "", "No case saves enough noise for its area, so the bias slice stays as drawn, with "
                f"{_nv(plan.noise[BUDGET_CORNER])} nV/rtHz at 1 MHz."]
    text = [rule, "",
            f"The chosen case is {chosen.case.label} ({chosen.case.name}). It lowers the noise at 1 MHz from "
            f"{_nv(plan.noise[BUDGET_CORNER])} to {_nv(chosen.noise[BUDGET_CORNER])} nV/rtHz at {BUDGET_CORNER} "
            f"(from {_nv(max(plan.noise.values()))} to {_nv(max(chosen.noise.values()))} nV/rtHz at the worst "
            f"corner) for {chosen.area:,.0f} um2, about {_rate(chosen, plan):.1f} percent of the plan's noise "
            f"for each 100 um2, which brings the plan's estimate of the block to about "
            f"{BLOCK_ESTIMATE + chosen.area:,.0f} um2."]

    # Name the capacitor route beside a choice of more reference units
    capacitors = [row for row in rows if row.fingers and row.case.references == plan.case.references]
    if capacitors and not chosen.fingers:
        best = min(capacitors, key=lambda row: row.noise[BUDGET_CORNER])
        cheapest = max(capacitors, key=lambda row: _rate(row, plan))
        text += ["", f"A VBN capacitor alone costs more area for each nV/rtHz saved. The best rate among them is "
                 f"{_rate(cheapest, plan):.1f} percent for each 100 um2 ({cheapest.case.name}), and the lowest noise "
                 f"is {_nv(best.noise[BUDGET_CORNER])} nV/rtHz for {best.area:,.0f} um2 ({best.case.name}). A "
                 f"capacitor keeps {plan.case.references} reference units, so the planted fault stays at "
                 f"{fault_full_scale(plan.case.references) * 1e6:.0f} uA."]
    return text


def fault_text(references, limit):
    value = fault_full_scale(references)
    verdict = "still catches" if value > limit else "no longer catches"
    side = "above" if value > limit else "below"
    return (f"With {references} reference units, an open reference cascode gate moves full scale to "
            f"63 x {references}/{references - 1} = {value * 1e6:.1f} uA, {abs(value - limit) * 1e6:.2f} uA {side} "
            f"the full_scale row's {limit * 1e6:g} uA, so the row {verdict} the planted fault "
            "cascode_gate_open_reference. The row stops catching it from 21 reference units, where 63 x 21/20 "
            "is exactly 66.15 uA.")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.study.noise",
                                     description="Run the dac6 noise cases and write the study section.")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the runs (default build/study/noise)")
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"ngspice runs at a time (default {WORKERS})")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= WORKERS:
        parser.error(f"--jobs must lie from 1 to {WORKERS}")

    started = time.monotonic()
    try:
        study = run_study(options.runs, workers=options.jobs)
        check_gains(study)
        chosen = choose(study.rows, full_scale_limit())
        print(f"chosen: {chosen.case.name}")
        try:
            commit = revision()
        except RevisionError as error:
            raise NoiseError(str(error)) from None
        target = Path(options.runs) / "section.rst"
        target.write_text(section(study, chosen, commit, "python3 -m kiepair.study.noise"))
        print(f"wrote {target} in {time.monotonic() - started:.1f} s")
    except (NoiseError, RunError, ValueError) as error:
        print(f"noise study FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

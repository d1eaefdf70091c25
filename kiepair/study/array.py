# Gradient study of the unit arrays

import argparse
import math
import shutil
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kiepair import spice, tech
from kiepair.blocks import dac6, primitives
from kiepair.place import row_order
from kiepair.study import RevisionError, revision
from kiepair.verify.centroid import TracedUnit, trace_units

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "study" / "array"

DEVICE = "sky130_fd_pr__nfet_01v8"
CORNER = "tt"
TEMPERATURE = 27
VDD = 1.8
HOLD = 1.2
UNIT_CURRENT = 1e-6
GRADIENT = 1e-3

# The cascode gate line of dac6_array is set as in its bias slice, by M_B from ICAS
CASCODE_BIAS = 4e-6

# Hand point and how far the simulation may stray from it, as a share of the hand value
HAND_GRADIENT = "y"
HAND_PLACEMENT = "rows"
HAND_TOLERANCE = 0.10

# The servo must hold the sum of the meters to this share of the total
TOTAL_TOLERANCE = 1e-6

# Magnitudes this close count as one, so that the first code is named. INL at codes c and
# 63 - c differ only in sign, and the steps of one bit differ only by rounding.
TIE = 1e-9

# Bound the operating point by iteration counts rather than by a time-out,
# so that a run which can't converge ends the same way on every machine.
ITERATIONS = ".options itl1=100 gminsteps=10 srcsteps=10"

# Run three decks at once by default, because the build machines are shared
JOBS = 3

PLACEMENTS = (("centroid", "common centroid"), ("rows", "row order"))


class StudyError(Exception):
    pass


class HandMismatch(Exception):
    pass


@dataclass(frozen=True)
class Target:
    """One array cell: its drain groups, their unit counts, the unit cards and the device the hand point reads."""
    cell: str
    title: str
    groups: tuple
    weights: tuple
    hand_group: str
    unit_cards: object
    probe: str
    bias_cards: tuple = ()
    bias_slice: bool = False

    @property
    def total(self):
        return UNIT_CURRENT * sum(self.weights)

    @property
    def binary(self):
        return list(self.weights) == [2 ** bit for bit in range(len(self.weights))]

    @property
    def figures(self):
        return tuple(f"i_{name.lower()}" for name in self.groups) + ("gm_sum", "id_sum")


def _single_cards(name, net, gate):
    return [f"X{name} {net} {gate} 0 0 {DEVICE} L={primitives.ARRAY_L:g} W={primitives.ARRAY_W:g} nf=1"]


def _cascoded_cards(name, net, gate):
    size = dac6.UNIT
    return [f"X{name}s m{name} {gate} 0 0 {DEVICE} L={size.source_l:g} W={size.source_w:g} nf=1",
            f"X{name}c {net} vcas m{name} 0 {DEVICE} L={size.cascode_l:g} W={size.cascode_w:g} nf=1"]


NFET_ARRAY5 = Target(
    cell="nfet_array5",
    title="The 5 x 5 array",
    groups=tuple(primitives.ARRAY_NETS),
    weights=tuple(primitives.ARRAY_WEIGHTS),
    hand_group="D4",
    unit_cards=_single_cards,
    probe="@m.x{name}.m" + DEVICE,
)

DAC6_ARRAY = Target(
    cell="dac6_array",
    title="The dac6 array",
    groups=tuple(dac6.BIT_NETS),
    weights=tuple(dac6.WEIGHTS),
    hand_group=dac6.BIT_NETS[-1],
    unit_cards=_cascoded_cards,
    probe="@m.x{name}s.m" + DEVICE,
    bias_cards=(f"Icas vdd vcas {CASCODE_BIAS:g}",
                f"Xmb vcas vcas 0 0 {DEVICE} L={dac6.BIAS_L:g} W={dac6.BIAS_W:g} nf=1"),
    bias_slice=True,
)

TARGETS = {target.cell: target for target in (NFET_ARRAY5, DAC6_ARRAY)}


@dataclass
class Case:
    """One run: a gradient, a placement, the units in (y, x) order and their threshold shifts in V."""
    gradient: str
    placement: str
    units: list
    shifts: list
    figures: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)
    linearity: object = None

    @property
    def name(self):
        return f"{self.gradient}_{self.placement}"


@dataclass
class HandPoint:
    """The hand estimate of one group's error, with offset in um, slope in V/um, shift in V and errors in %.

    For a binary array, carry_hand and carry_simulated are the DNL in LSB of
    the step into the top bit, worked out from the hand error and taken from
    the simulated code currents.
    """
    group: str
    gm_over_id: float
    offset: float
    slope: float
    shift: float
    hand: float
    simulated: float
    deviation: float
    carry_code: int = None
    carry_hand: float = None
    carry_simulated: float = None
    carry_deviation: float = None


@dataclass
class Linearity:
    """Endpoint DNL of each code step (code 1 up) and INL of each code, both in LSB."""
    dnl: list
    inl: list

    @property
    def worst_dnl(self):
        """The largest DNL magnitude and the code whose step it is."""
        magnitude, index = largest(self.dnl)
        return magnitude, index + 1

    @property
    def worst_inl(self):
        return largest(self.inl)


# Placements

def active_units(path, target=NFET_ARRAY5):
    """The group units of an array in a GDS file, traced by connectivity and sorted by (y, x)."""
    try:
        units = trace_units(path, target.cell, list(target.groups))
    except ValueError as error:
        raise StudyError(str(error)) from None

    # Refuse an island of no group unless the cell holds a bias slice, whose islands are left out
    for unit in units:
        if unit.group is None and not unit.dummy and not target.bias_slice:
            raise StudyError(f"diffusion at ({tech.to_um(unit.x):.3f}, {tech.to_um(unit.y):.3f}) um of "
                             f"{target.cell} is neither a dummy nor in a group")
    active = sorted((unit for unit in units if unit.group is not None), key=lambda unit: (unit.y, unit.x))

    # Compare each group's unit count with its weight
    missing = [name for name in target.groups if not any(unit.group == name for unit in active)]
    if missing:
        raise StudyError(f"no unit of {target.cell} traces to {', '.join(missing)}")
    counts = {name: sum(unit.group == name for unit in active) for name in target.groups}
    wrong = [f"{name} has {counts[name]}, not {weight}" for name, weight in zip(target.groups, target.weights)
             if counts[name] != weight]
    if wrong:
        raise StudyError(f"the units of {target.cell} don't match their weights: {', '.join(wrong)}")
    return active


def row_order_units(units, groups=NFET_ARRAY5.groups):
    """The same positions filled in row order, bottom row first and each row from the left."""
    rows = sorted({unit.y for unit in units})
    columns = sorted({unit.x for unit in units})
    if len({(unit.x, unit.y) for unit in units}) != len(units) or len(units) != len(rows) * len(columns):
        raise StudyError(f"the {len(units)} units don't fill a grid of {len(rows)} rows by {len(columns)} columns")
    weights = [sum(unit.group == name for unit in units) for name in groups]
    try:
        table = row_order(len(rows), len(columns), weights)
    except ValueError as error:
        raise StudyError(f"can't fill the units in row order: {error}") from None
    order = [groups[index] for row in table for index in row]
    positions = sorted(units, key=lambda unit: (unit.y, unit.x))
    return [TracedUnit(unit.x, unit.y, group) for unit, group in zip(positions, order)]


# Gradients

def centre(units):
    return sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units)


def no_gradient(units):
    return [0.0] * len(units)


def _linear(units, axis):
    values = [getattr(unit, axis) for unit in units]
    span = max(values) - min(values)
    if span == 0:
        raise StudyError(f"every unit stands at the same {axis}, so there is no gradient along {axis}")
    middle = sum(values) / len(values)
    return [GRADIENT * ((value - middle) / span) for value in values]


def along_x(units):
    return _linear(units, "x")


def along_y(units):
    return _linear(units, "y")


def quadratic(units):
    middle = centre(units)
    squares = [(unit.x - middle[0]) ** 2 + (unit.y - middle[1]) ** 2 for unit in units]
    corner = max(squares)
    if corner == 0:
        raise StudyError("every unit stands at the array centre, so there is no quadratic gradient")
    return [GRADIENT * (square / corner) for square in squares]


def gate_offset(shift):
    return -shift


GRADIENTS = (
    ("none", "no gradient", no_gradient),
    ("x", "1 mV along x", along_x),
    ("y", "1 mV along y", along_y),
    ("quadratic", "1 mV centre to corner", quadratic),
)


# Errors

def group_errors(currents, weights):
    """Each group's current per unit over the mean current per unit, minus one, in percent."""
    total = sum(currents[name] for name in weights)
    if not total > 0:
        raise StudyError(f"the groups sink {total:g} A in all, so no error can be formed")
    unit = total / sum(weights.values())
    return {name: (currents[name] / (weights[name] * unit) - 1) * 100 for name in weights}


def largest(values):
    """The largest magnitude among values and the index of its first occurrence, ties within TIE included."""
    if not values:
        raise StudyError("no values to take the largest of")
    magnitude = max(abs(value) for value in values)
    index = next(position for position, value in enumerate(values) if abs(value) >= magnitude * (1 - TIE))
    return magnitude, index


def code_currents(bits):
    """The current of every code of a binary-weighted DAC whose bit k sinks bits[k]."""
    if isinstance(bits, (str, bytes)) or not isinstance(bits, (list, tuple)) or not bits:
        raise StudyError(f"bit currents must be a list of numbers, not {bits!r}")
    for bit, current in enumerate(bits):
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
            raise StudyError(f"current of bit {bit} is not a finite number: {current!r}")
    return [sum(current for bit, current in enumerate(bits) if code >> bit & 1) for code in range(2 ** len(bits))]


def linearity(bits):
    """Endpoint DNL and INL in LSB, with LSB = (I(top) - I(0)) / top over the codes of the bit currents."""
    codes = code_currents(bits)
    top = len(codes) - 1
    lsb = (codes[top] - codes[0]) / top
    if not lsb > 0:
        raise StudyError(f"the codes span {codes[top] - codes[0]:g} A from 0 to {top}, so there is no LSB")
    dnl = [(codes[code] - codes[code - 1]) / lsb - 1 for code in range(1, top + 1)]
    inl = [(codes[code] - codes[0]) / lsb - code for code in range(top + 1)]
    return Linearity(dnl, inl)


def hand_error(gm_over_id, shift):
    """First-order error in percent of a group whose mean threshold lies shift V above the mean of all units."""
    return -gm_over_id * shift * 100


def check_hand(simulated, hand, tolerance=HAND_TOLERANCE, what="error", unit="%"):
    """The difference between a simulated and a hand figure as a share of the hand figure."""
    if not (math.isfinite(simulated) and math.isfinite(hand)) or hand == 0:
        raise HandMismatch(f"can't compare simulated {simulated!r} {unit} with hand {hand!r} {unit}")
    deviation = abs(simulated - hand) / abs(hand)
    if deviation > tolerance:
        raise HandMismatch(f"simulated {what} {simulated:+.4f} {unit} differs from the hand value {hand:+.4f} {unit} "
                           f"by {deviation * 100:.1f} % of it, more than {tolerance * 100:g} %")
    return deviation


def hand_point(case, target=NFET_ARRAY5):
    """The hand estimate of a group's error under a linear gradient along y, from the run's gm/ID."""
    group = target.hand_group
    middle = centre(case.units)
    members = [unit for unit in case.units if unit.group == group]
    offset = tech.to_um(sum(unit.y for unit in members) / len(members) - middle[1])
    heights = [unit.y for unit in case.units]
    slope = GRADIENT / tech.to_um(max(heights) - min(heights))
    if not case.figures["id_sum"] > 0:
        raise HandMismatch(f"run {case.name} gives a unit current of {case.figures['id_sum']:g} A, so no gm/ID")
    gm_over_id = case.figures["gm_sum"] / case.figures["id_sum"]
    hand = hand_error(gm_over_id, slope * offset)
    simulated = case.errors[group]
    deviation = check_hand(simulated, hand)
    point = HandPoint(group, gm_over_id, offset, slope, slope * offset, hand, simulated, deviation)
    if not target.binary or group != target.groups[-1]:
        return point

    # The top bit against all below it: the errors of all bits, each times its weight, sum to zero,
    # so the carry step is the top bit's error counted twice over its weight.
    point.carry_code = target.weights[-1]
    point.carry_hand = 2 * target.weights[-1] * hand / 100
    point.carry_simulated = case.linearity.dnl[point.carry_code - 1]
    point.carry_deviation = check_hand(point.carry_simulated, point.carry_hand, what="carry DNL", unit="LSB")
    return point


# Decks and runs

def study_revision():
    try:
        return revision()
    except RevisionError as error:
        raise StudyError(str(error)) from None


def model_library():
    try:
        return spice.model_library(CORNER)
    except spice.RunError as error:
        raise StudyError(str(error)) from None


def deck(case, library, target=NFET_ARRAY5):
    labels = {key: label for key, label, _ in GRADIENTS}
    title = f"{target.cell} gradient study, {labels[case.gradient]}, {dict(PLACEMENTS)[case.placement]}"
    lines = [title, f'.lib "{library}" {CORNER}', f".temp {TEMPERATURE}", ITERATIONS, ""]

    # Drain holds and servo
    lines.append("* Hold every group drain through its own meter and servo the gate to the total")
    lines.append(f"Vhold hold 0 {HOLD}")
    lines += [f"V{name.lower()} hold {name.lower()} 0" for name in target.groups]
    lines += [f"Vdd vdd 0 {VDD}", f"Iref vdd g {target.total:g}", "Fsum g 0 Vhold -1", ""]
    if target.bias_cards:
        lines.append("* Cascode gate line, set as in the bias slice")
        lines += list(target.bias_cards) + [""]

    # Units with their gate offsets
    lines.append("* Units, each gate offset by minus its threshold shift")
    for index, (unit, shift) in enumerate(zip(case.units, case.shifts)):
        name = f"u{index:02d}"
        lines.append(f"* {name} at ({tech.to_um(unit.x):.3f}, {tech.to_um(unit.y):.3f}) um in {unit.group}, "
                     f"threshold shift {shift * 1e3:+.6f} mV")
        lines.append(f"Vg{name} g{name} g {gate_offset(shift):.12e}")
        lines += target.unit_cards(name, unit.group.lower(), f"g{name}")

    # Operating point and figures
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let i_{name.lower()} = i(v{name.lower()})" for name in target.groups]
    lines += ["let gm_sum = 0", "let id_sum = 0"]
    for index in range(len(case.units)):
        device = target.probe.format(name=f"u{index:02d}")
        lines += [f"let gm_sum = gm_sum + {device}[gm]", f"let id_sum = id_sum + {device}[id]"]
    lines += [f"print {name}" for name in target.figures]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def find_ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise StudyError("ngspice is not on PATH")
    return path


def parse_figures(text, names=NFET_ARRAY5.figures):
    try:
        return spice.parse_figures(text, names)
    except spice.FigureError as error:
        raise StudyError(str(error)) from None


def run_deck(folder, text, names):
    """Run one deck in batch mode in its own folder and return its figures."""
    try:
        output = spice.run_batch(folder, text)
    except spice.RunError as error:
        raise StudyError(str(error)) from None
    try:
        return parse_figures(output, names)
    except StudyError as error:
        raise StudyError(f"{error} (in {Path(folder) / 'ngspice.out'})") from None


def cases_of(units, target=NFET_ARRAY5):
    placements = {"centroid": units, "rows": row_order_units(units, target.groups)}
    return [Case(key, placement, placements[placement], function(placements[placement]))
            for key, _, function in GRADIENTS for placement, _ in PLACEMENTS]


def run_cases(cases, runs, library, workers, target=NFET_ARRAY5):
    """Run every case, workers at a time, and form its group errors, and for a binary array its DNL and INL."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_deck, Path(runs) / case.name, deck(case, library, target), target.figures)
                for case in cases]
        for case, job in zip(cases, jobs):
            case.figures = job.result()

    # Check the servo and form the errors
    for case in cases:
        currents = {name: case.figures[f"i_{name.lower()}"] for name in target.groups}
        total = sum(currents.values())
        if abs(total / target.total - 1) > TOTAL_TOLERANCE:
            raise StudyError(f"run {case.name} of {target.cell} sinks {total * 1e6:.6f} uA in all, "
                             f"not {target.total * 1e6:g} uA")
        weights = {name: sum(unit.group == name for unit in case.units) for name in target.groups}
        case.errors = group_errors(currents, weights)
        if target.binary:
            case.linearity = linearity([currents[name] for name in target.groups])
    return cases


# Document

def _percent(value):
    text = f"{value:+.4f}"
    return "0.0000" if text in ("+0.0000", "-0.0000") else text


def _worst(cases, gradients, placement):
    """The largest error of a placement over some gradients, with its group."""
    found = [(abs(value), name) for case in cases if case.gradient in gradients and case.placement == placement
             for name, value in case.errors.items()]
    return max(found)


def _wrap(lines):
    return [line if line.startswith((" ", "..")) or not line else textwrap.fill(line, 100, break_on_hyphens=False)
            for line in lines]


def _heading(text, mark):
    return [text, mark * len(text)]


def _shown(runs):
    try:
        return Path(runs).resolve().relative_to(ROOT)
    except ValueError:
        return Path(runs)


def _describe(target, counts):
    groups = f"{', '.join(str(counts[name]) for name in target.groups[:-1])} and {counts[target.groups[-1]]} units"
    if target is DAC6_ARRAY:
        size = dac6.UNIT
        return [
            f"The dac6_array cell places {sum(target.weights)} unit sources, each an nfet_01v8 M_S "
            f"(W {size.source_w:g} um, L {size.source_l:g} um) with its cascode M_C "
            f"(W {size.cascode_w:g} um, L {size.cascode_l:g} um) on one diffusion, in bits of {groups}. "
            "The bits are assigned in a common-centroid pattern inside a ring of dummy units, "
            "and the bias slice sits along the lower edge inside the same ring. "
            "The bias slice is left out of the study, because its diffusions reach no bit net.",
            "",
            f"Every bit drain is held at {HOLD:g} V through its own meter. "
            f"The VBN line is servoed until the units sink {target.total * 1e6:g} uA in all, "
            f"so the mean unit is the {UNIT_CURRENT * 1e6:g} uA LSB, "
            f"and VCAS is set by M_B (W {dac6.BIAS_W:g} um, L {dac6.BIAS_L:g} um) from {CASCODE_BIAS * 1e6:g} uA "
            "as in the bias slice. "
            "The servo stands in for the reference units, so the gradient moves no bias device. "
            "Under a gradient the reference units would move full scale, but neither the bit errors "
            "nor the DNL and INL, because these are taken against the mean unit and the endpoint LSB of the same run. "
            "The threshold shift of a unit is applied to the gate of its M_S. "
            "A bit's error is its current over its weight in mean units, minus one. "
            "DNL and INL are worked out from the six bit currents, with the current of a code the sum of its bits "
            "and the endpoint LSB (I(63) - I(0))/63.",
        ]
    return [
        f"The nfet_array5 cell places {sum(target.weights)} nfet_01v8 units (W {primitives.ARRAY_W:g} um, "
        f"L {primitives.ARRAY_L:g} um) in groups of {groups}, "
        "in a common-centroid pattern inside a ring of dummy units.",
        "",
        "The testbench is that of the array sign-off bench. "
        f"Every group drain is held at {HOLD:g} V through its own meter, "
        f"and the common gate is servoed until the units sink {target.total * 1e6:g} uA in all. "
        "The error of a group is its current per unit over the total per unit, minus one.",
    ]


def _section(target, cases, point, runs):
    labels = {key: label for key, label, _ in GRADIENTS}
    found = {(case.gradient, case.placement): case for case in cases}
    counts = {name: sum(unit.group == name for unit in cases[0].units) for name in target.groups}
    linear = _worst(cases, ("x", "y"), "centroid")
    bowl = _worst(cases, ("quadratic",), "centroid")
    middle = centre(cases[0].units)
    centred = any(unit.group == bowl[1] and (unit.x, unit.y) == middle
                  for unit in found[("quadratic", "centroid")].units)
    kind = "bit" if target.binary else "group"

    lines = [""] + _heading(target.title, "-") + [""] + _describe(target, counts) + [""]
    lines += _heading("Results", "~") + [""]
    lines.append(
        f"The runs are in {_shown(runs)}/{target.cell}/GRADIENT_PLACEMENT (for example y_rows). "
        f"Under the linear gradients the largest common-centroid {kind} error is "
        f"{linear[0]:.4f} % ({linear[1]}), against {_worst(cases, ('x', 'y'), 'rows')[0]:.4f} % in row order. "
        "Under the quadratic gradient it is "
        f"{bowl[0]:.4f} % ({bowl[1]}), against {_worst(cases, ('quadratic',), 'rows')[0]:.4f} %.")
    if counts[bowl[1]] == 1 and centred:
        lines[-1] += (f" {kind.capitalize()} {bowl[1]} is a single unit at the array centre, where the quadratic "
                      "gradient is zero, so it can't follow the mean shift of the other units.")
    lines += [
        "",
        f".. list-table:: {kind.capitalize()} error of {target.cell} in percent",
        "   :header-rows: 1",
        "",
        "   * - Gradient",
        f"     - {kind.capitalize()}",
        "     - Units",
        "     - Common centroid",
        "     - Row order",
    ]
    for key, _, _ in GRADIENTS:
        for name in target.groups:
            lines += [
                f"   * - {labels[key]}",
                f"     - {name}",
                f"     - {counts[name]}",
                f"     - {_percent(found[(key, 'centroid')].errors[name])}",
                f"     - {_percent(found[(key, 'rows')].errors[name])}",
            ]

    # Linearity of a binary array
    if target.binary:
        lines += [
            "",
            "The table below gives the largest DNL and INL magnitudes of each run and the code where each lies. "
            "The DNL at code c is that of the step from c - 1 to c. "
            f"The INL at codes c and {2 ** len(target.groups) - 1} - c differ only in sign, "
            "and where magnitudes are equal the lowest code is given.",
            "",
            f".. list-table:: Largest DNL and INL of {target.cell} in LSB",
            "   :header-rows: 1",
            "",
            "   * - Gradient",
            "     - Placement",
            "     - DNL",
            "     - At code",
            "     - INL",
            "     - At code",
        ]
        for key, _, _ in GRADIENTS:
            for placement, words in PLACEMENTS:
                shape = found[(key, placement)].linearity
                lines += [f"   * - {labels[key]}", f"     - {words}"]
                for magnitude, code in (shape.worst_dnl, shape.worst_inl):
                    shown = f"{magnitude:.4f}"
                    lines += [f"     - {shown}", f"     - {'none' if shown == '0.0000' else code}"]

    # Hand point
    lines += [""] + _heading("Hand check", "~") + [""]
    lines.append(
        f"In row order under the gradient along y, the centroid of {kind} {point.group} lies "
        f"{abs(point.offset):.3f} um {'above' if point.offset >= 0 else 'below'} the array centre. "
        f"The gradient is {point.slope * 1e3:.6f} mV/um, so the {kind}'s mean threshold lies "
        f"{abs(point.shift) * 1e3:.4f} mV {'above' if point.shift >= 0 else 'below'} the mean of all units. "
        f"The units of run {HAND_GRADIENT}_{HAND_PLACEMENT} work at gm/ID = {point.gm_over_id:.3f} /V "
        f"(the sum of gm over the sum of id of the {sum(target.weights)} "
        f"{'unit sources' if target.binary else 'units'} at the operating point). "
        f"The first-order error ``-(gm/ID) * ({point.shift * 1e3:+.4f} mV)`` is {point.hand:+.4f} %, "
        f"and the simulation gives {point.simulated:+.4f} %. "
        f"They differ by {point.deviation * 100:.2f} % of the hand value.")
    if point.carry_code is not None:
        weight = point.carry_code
        lines += [
            "",
            f"The errors of all bits, each times its weight, sum to zero, so the DNL of the carry to code {weight} "
            f"is {2 * weight} times the error of {point.group}. "
            f"From the hand error this is {point.carry_hand:+.4f} LSB, "
            f"and the simulated code currents give {point.carry_simulated:+.4f} LSB. "
            f"They differ by {point.carry_deviation * 100:.2f} % of the hand value.",
        ]
    return lines


def document(results, runs, commit):
    """The study page from a list of (target, cases, hand point), one entry per array."""
    lines = [
        ".. Generated by kiepair/study/array.py through make study-array.",
        "   Do not edit this file by hand. Run make study-array to rewrite it.",
        "",
    ]
    lines += _heading("Gradient study of the unit arrays", "=") + [""]
    cells = " and ".join(target.cell for target, _, _ in results)
    lines += [
        f"This study shows you how well the common-centroid placement of {cells} rejects a threshold gradient "
        "across the array. "
        "It reads the centre and drain group of every unit from the drawn GDS, "
        "applies a gradient to a schematic of the units, "
        "and compares each group's current error with that of the same positions filled in row order "
        "from the lower left. "
        "Rerun it after you change an array placement, and compare the common-centroid column with the "
        "row-order column to see what the placement gains.",
        "",
        "The threshold shift dVT of a unit is taken at the centre of its diffusion and applied as a gate offset "
        "of -dVT, and the array centre is the mean of the unit centres. "
        "A linear gradient is zero at the centre and differs by 1 mV between the outermost unit centres. "
        "The quadratic gradient is ``dVT = 1 mV * r^2 / r_corner^2``, where r is the distance from the centre "
        "and r_corner that of a corner unit. "
        f"Every figure is from its own ngspice run at {CORNER}, {TEMPERATURE} C and VDD {VDD:g} V "
        "with the combined sky130A model library. "
        f"The study fails when a simulated figure of a hand check differs from its hand value by more than "
        f"{HAND_TOLERANCE * 100:g} %.",
    ]
    for target, cases, point in results:
        lines += _section(target, cases, point, runs)
    lines += ["", f"This page was written by ``make study-array`` at commit {commit}.", ""]
    return "\n".join(_wrap(lines))


def _arrays(items):
    """The target and GDS path of each CELL=GDS item, in the order given."""
    chosen = []
    for item in items:
        cell, equals, path = item.partition("=")
        if not equals or not path:
            raise StudyError(f"{item!r} is not CELL=GDS")
        if cell not in TARGETS:
            raise StudyError(f"the study knows no cell {cell!r}, only {', '.join(TARGETS)}")
        if any(target.cell == cell for target, _ in chosen):
            raise StudyError(f"{cell} is given twice")
        chosen.append((TARGETS[cell], path))
    return chosen


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.study.array",
                                     description="Compare common-centroid and row-order errors under gradients.")
    parser.add_argument("output", help="reStructuredText page to write")
    parser.add_argument("arrays", nargs="+", metavar="CELL=GDS",
                        help=f"an array cell and its GDS file, cell one of {', '.join(TARGETS)}")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs (default build/study/array)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    options = parser.parse_args(arguments)
    start = time.monotonic()

    # Find the tools and kit, then trace and run each array
    results = []
    try:
        if options.jobs < 1:
            raise StudyError(f"--jobs must be at least 1, not {options.jobs}")
        arrays = _arrays(options.arrays)
        find_ngspice()
        library = model_library()
        for target, path in arrays:
            print(f"tracing {target.cell} in {path}")
            units = active_units(path, target)
            middle = centre(units)
            print(f"{len(units)} units, centre ({tech.to_um(middle[0]):.3f}, {tech.to_um(middle[1]):.3f}) um")
            cases = cases_of(units, target)
            runs = Path(options.runs) / target.cell
            print(f"running {len(cases)} decks in {runs}, {options.jobs} at a time")
            run_cases(cases, runs, library, options.jobs, target)
            results.append((target, cases))
        commit = study_revision()
    except StudyError as error:
        print(f"error: {error}")
        print("array study ERROR")
        return 2

    # Report every run and cross the hand points
    crossed = []
    for target, cases in results:
        for case in cases:
            errors = ", ".join(f"{name} {case.errors[name]:+.4f}" for name in target.groups)
            line = f"{target.cell} {case.name}: {errors} %"
            if case.linearity is not None:
                dnl, inl = case.linearity.worst_dnl, case.linearity.worst_inl
                line += f", DNL {dnl[0]:.4f} LSB at {dnl[1]}, INL {inl[0]:.4f} LSB at {inl[1]}"
            print(line)
        run = next(case for case in cases if (case.gradient, case.placement) == (HAND_GRADIENT, HAND_PLACEMENT))
        try:
            point = hand_point(run, target)
        except HandMismatch as error:
            print(f"hand check of {target.cell}: {error}")
            print("array study FAIL")
            return 1
        print(f"hand check {point.group} of {target.cell} in {run.name}: gm/ID {point.gm_over_id:.3f} /V, "
              f"shift {point.shift * 1e3:+.4f} mV, hand {point.hand:+.4f} %, simulated {point.simulated:+.4f} %, "
              f"apart by {point.deviation * 100:.2f} %")
        if point.carry_code is not None:
            print(f"hand check of the carry to code {point.carry_code}: hand {point.carry_hand:+.4f} LSB, "
                  f"simulated {point.carry_simulated:+.4f} LSB, apart by {point.carry_deviation * 100:.2f} %")
        crossed.append((target, cases, point))

    # Write the page
    Path(options.output).write_text(document(crossed, options.runs, commit), encoding="utf-8")
    print(f"wrote {options.output}")
    print(f"array study PASS in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# Gradient study of the 5 x 5 array

import argparse
import math
import os
import shutil
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from kiepair import spice, tech
from kiepair.blocks import primitives
from kiepair.place import row_order
from kiepair.study import RevisionError, revision
from kiepair.verify.centroid import TracedUnit, trace_units

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "study" / "array"

CELL = "nfet_array5"
GROUPS = tuple(primitives.ARRAY_NETS)
DEVICE = "sky130_fd_pr__nfet_01v8"
CORNER = "tt"
TEMPERATURE = 27
VDD = 1.8
HOLD = 1.2
TOTAL = 25e-6
GRADIENT = 1e-3

# Hand point and how far the simulation may stray from it, as a share of the hand value
HAND_GROUP = "D4"
HAND_GRADIENT = "y"
HAND_PLACEMENT = "rows"
HAND_TOLERANCE = 0.10

# The servo must hold the sum of the meters to this share of the total
TOTAL_TOLERANCE = 1e-6

# Bound the operating point by iteration counts rather than by a time-out,
# so that a run which can't converge ends the same way on every machine.
ITERATIONS = ".options itl1=100 gminsteps=10 srcsteps=10"

FIGURES = tuple(f"i_{name.lower()}" for name in GROUPS) + ("gm_sum", "id_sum")

PLACEMENTS = (("centroid", "common centroid"), ("rows", "row order"))


class StudyError(Exception):
    pass


class HandMismatch(Exception):
    pass


@dataclass
class Case:
    """One run: a gradient, a placement, the units in (y, x) order and their threshold shifts in V."""
    gradient: str
    placement: str
    units: list
    shifts: list
    figures: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)

    @property
    def name(self):
        return f"{self.gradient}_{self.placement}"


@dataclass
class HandPoint:
    """The hand estimate of one group's error, with offset in um, slope in V/um, shift in V and errors in %."""
    group: str
    gm_over_id: float
    offset: float
    slope: float
    shift: float
    hand: float
    simulated: float
    deviation: float


# Placements

def active_units(path):
    """The group units of the array in a GDS file, traced by connectivity and sorted by (y, x)."""
    try:
        units = trace_units(path, CELL, list(GROUPS))
    except ValueError as error:
        raise StudyError(str(error)) from None
    for unit in units:
        if unit.group is None and not unit.dummy:
            raise StudyError(f"diffusion at ({tech.to_um(unit.x):.3f}, {tech.to_um(unit.y):.3f}) um of {CELL} "
                             "is neither a dummy nor in a group")
    active = sorted((unit for unit in units if unit.group is not None), key=lambda unit: (unit.y, unit.x))
    missing = [name for name in GROUPS if not any(unit.group == name for unit in active)]
    if missing:
        raise StudyError(f"no unit of {CELL} traces to {', '.join(missing)}")
    return active


def row_order_units(units, groups=GROUPS):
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


def hand_error(gm_over_id, shift):
    """First-order error in percent of a group whose mean threshold lies shift V above the mean of all units."""
    return -gm_over_id * shift * 100


def check_hand(simulated, hand, tolerance=HAND_TOLERANCE):
    """The difference between the simulated and the hand error as a share of the hand error."""
    if not (math.isfinite(simulated) and math.isfinite(hand)) or hand == 0:
        raise HandMismatch(f"can't compare simulated {simulated!r} % with hand {hand!r} %")
    deviation = abs(simulated - hand) / abs(hand)
    if deviation > tolerance:
        raise HandMismatch(f"simulated error {simulated:+.4f} % differs from the hand value {hand:+.4f} % "
                           f"by {deviation * 100:.1f} % of it, more than {tolerance * 100:g} %")
    return deviation


def hand_point(case, group=HAND_GROUP):
    """The hand estimate of a group's error under a linear gradient along y, from the run's gm/ID."""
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
    return HandPoint(group, gm_over_id, offset, slope, slope * offset, hand, simulated, deviation)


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


def deck(case, library):
    labels = {key: label for key, label, _ in GRADIENTS}
    title = f"{CELL} gradient study, {labels[case.gradient]}, {dict(PLACEMENTS)[case.placement]}"
    lines = [title, f'.lib "{library}" {CORNER}', f".temp {TEMPERATURE}", ITERATIONS, ""]

    # Drain holds and servo
    lines.append("* Hold every group drain through its own meter and servo the gate to the total")
    lines.append(f"Vhold hold 0 {HOLD}")
    lines += [f"V{name.lower()} hold {name.lower()} 0" for name in GROUPS]
    lines += [f"Vdd vdd 0 {VDD}", f"Iref vdd g {TOTAL:g}", "Fsum g 0 Vhold -1", ""]

    # Units with their gate offsets
    lines.append("* Units, each gate offset by minus its threshold shift")
    for index, (unit, shift) in enumerate(zip(case.units, case.shifts)):
        name = f"u{index:02d}"
        lines.append(f"* {name} at ({tech.to_um(unit.x):.3f}, {tech.to_um(unit.y):.3f}) um in {unit.group}, "
                     f"threshold shift {shift * 1e3:+.6f} mV")
        lines.append(f"Vg{name} g{name} g {gate_offset(shift):.12e}")
        lines.append(f"X{name} {unit.group.lower()} g{name} 0 0 {DEVICE} "
                     f"L={primitives.ARRAY_L:g} W={primitives.ARRAY_W:g} nf=1")

    # Operating point and figures
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let i_{name.lower()} = i(v{name.lower()})" for name in GROUPS]
    lines += ["let gm_sum = 0", "let id_sum = 0"]
    for index in range(len(case.units)):
        device = f"@m.xu{index:02d}.m{DEVICE}"
        lines += [f"let gm_sum = gm_sum + {device}[gm]", f"let id_sum = id_sum + {device}[id]"]
    lines += [f"print {name}" for name in FIGURES]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def find_ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise StudyError("ngspice is not on PATH")
    return path


def parse_figures(text, names=FIGURES):
    try:
        return spice.parse_figures(text, names)
    except spice.FigureError as error:
        raise StudyError(str(error)) from None


def run_deck(folder, text):
    """Run one deck in batch mode in its own folder and return its figures."""
    try:
        output = spice.run_batch(folder, text)
    except spice.RunError as error:
        raise StudyError(str(error)) from None
    try:
        return parse_figures(output)
    except StudyError as error:
        raise StudyError(f"{error} (in {Path(folder) / 'ngspice.out'})") from None


def cases_of(units):
    placements = {"centroid": units, "rows": row_order_units(units)}
    return [Case(key, placement, placements[placement], function(placements[placement]))
            for key, _, function in GRADIENTS for placement, _ in PLACEMENTS]


def run_cases(cases, runs, library, workers):
    """Run every case, workers at a time, and form its group errors."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_deck, Path(runs) / case.name, deck(case, library)) for case in cases]
        for case, job in zip(cases, jobs):
            case.figures = job.result()

    # Check the servo and form the errors
    for case in cases:
        currents = {name: case.figures[f"i_{name.lower()}"] for name in GROUPS}
        total = sum(currents.values())
        if abs(total / TOTAL - 1) > TOTAL_TOLERANCE:
            raise StudyError(f"run {case.name} sinks {total * 1e6:.6f} uA in all, not {TOTAL * 1e6:g} uA")
        weights = {name: sum(unit.group == name for unit in case.units) for name in GROUPS}
        case.errors = group_errors(currents, weights)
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


def document(cases, point, runs, commit):
    labels = {key: label for key, label, _ in GRADIENTS}
    found = {(case.gradient, case.placement): case for case in cases}
    counts = {name: sum(unit.group == name for unit in cases[0].units) for name in GROUPS}
    linear = _worst(cases, ("x", "y"), "centroid")
    bowl = _worst(cases, ("quadratic",), "centroid")
    middle = centre(cases[0].units)
    centred = any(unit.group == bowl[1] and (unit.x, unit.y) == middle
                  for unit in found[("quadratic", "centroid")].units)
    try:
        shown = Path(runs).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(runs)
    lines = [
        ".. Generated by kiepair/study/array.py through make study-array.",
        "   Do not edit this file by hand. Run make study-array to rewrite it.",
        "",
        "Gradient study of the 5 x 5 array",
        "=================================",
        "",
        f"The nfet_array5 cell places 25 nfet_01v8 units (W {primitives.ARRAY_W:g} um, "
        f"L {primitives.ARRAY_L:g} um) in groups of "
        f"{', '.join(str(counts[name]) for name in GROUPS[:-1])} and {counts[GROUPS[-1]]} units, "
        "in a common-centroid pattern inside a ring of dummy units. "
        "This study shows you how well that pattern rejects a threshold gradient across the array. "
        "It reads the centre and drain group of every unit from the drawn GDS, "
        "applies a gradient to a schematic of the 25 units, "
        "and compares each group's current error with that of the same positions filled in row order "
        "from the lower left. "
        "Rerun it after you change the array placement, and compare the common-centroid column with the "
        "row-order column to see what the placement gains.",
        "",
        "The testbench is that of the array sign-off bench. "
        f"Every group drain is held at {HOLD:g} V through its own meter, "
        f"and the common gate is servoed until the units sink {TOTAL * 1e6:g} uA in all. "
        "The error of a group is its current per unit over the total per unit, minus one. "
        "The threshold shift dVT of a unit is taken at its centre and applied as a gate offset of -dVT, "
        "and the array centre is the mean of the unit centres. "
        "A linear gradient is zero at the centre and differs by 1 mV between the outermost unit centres. "
        "The quadratic gradient is ``dVT = 1 mV * r^2 / r_corner^2``, where r is the distance from the centre "
        "and r_corner that of a corner unit.",
        "",
        "Results",
        "-------",
        "",
        f"Every figure is from its own ngspice run at {CORNER}, {TEMPERATURE} C and VDD {VDD:g} V "
        f"with the combined sky130A model library, in {shown}/GRADIENT_PLACEMENT "
        "(for example y_rows). "
        "Under the linear gradients the largest common-centroid error is "
        f"{linear[0]:.4f} % ({linear[1]}), against {_worst(cases, ('x', 'y'), 'rows')[0]:.4f} % in row order. "
        "Under the quadratic gradient it is "
        f"{bowl[0]:.4f} % ({bowl[1]}), against {_worst(cases, ('quadratic',), 'rows')[0]:.4f} %.",
    ]
    if counts[bowl[1]] == 1 and centred:
        lines[-1] += (f" Group {bowl[1]} is a single unit at the array centre, where the quadratic gradient "
                      "is zero, so it can't follow the mean shift of the other units.")
    lines += [
        "",
        ".. list-table:: Group error in percent",
        "   :header-rows: 1",
        "",
        "   * - Gradient",
        "     - Group",
        "     - Units",
        "     - Common centroid",
        "     - Row order",
    ]
    for key, _, _ in GRADIENTS:
        for name in GROUPS:
            lines += [
                f"   * - {labels[key]}",
                f"     - {name}",
                f"     - {counts[name]}",
                f"     - {_percent(found[(key, 'centroid')].errors[name])}",
                f"     - {_percent(found[(key, 'rows')].errors[name])}",
            ]
    lines += [
        "",
        "Hand check",
        "----------",
        "",
        f"In row order under the gradient along y, the centroid of group {point.group} lies "
        f"{abs(point.offset):.3f} um {'above' if point.offset >= 0 else 'below'} the array centre. "
        f"The gradient is {point.slope * 1e3:.6f} mV/um, so the group's mean threshold lies "
        f"{abs(point.shift) * 1e3:.4f} mV {'above' if point.shift >= 0 else 'below'} the mean of all units. "
        f"The units of run {HAND_GRADIENT}_{HAND_PLACEMENT} work at gm/ID = {point.gm_over_id:.3f} /V "
        "(the sum of gm over the sum of id of the 25 units at the operating point). "
        f"The first-order error ``-(gm/ID) * ({point.shift * 1e3:+.4f} mV)`` is {point.hand:+.4f} %, "
        f"and the simulation gives {point.simulated:+.4f} %. "
        f"They differ by {point.deviation * 100:.2f} % of the hand value. "
        f"The study fails when they differ by more than {HAND_TOLERANCE * 100:g} %.",
        "",
        f"This page was written by ``make study-array`` at commit {commit}.",
        "",
    ]

    # Wrap the paragraphs
    wrapped = [line if line.startswith((" ", "..")) else textwrap.fill(line, 100, break_on_hyphens=False)
               for line in lines]
    return "\n".join(wrapped)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.study.array",
                                     description="Compare common-centroid and row-order errors under gradients.")
    parser.add_argument("gds")
    parser.add_argument("output", help="reStructuredText page to write")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs (default build/study/array)")
    options = parser.parse_args(arguments)
    start = time.monotonic()

    # Find the tools and kit, then trace the array
    try:
        find_ngspice()
        library = model_library()
        print(f"tracing {CELL} in {options.gds}")
        units = active_units(options.gds)
        middle = centre(units)
        print(f"{len(units)} units, centre ({tech.to_um(middle[0]):.3f}, {tech.to_um(middle[1]):.3f}) um")
        cases = cases_of(units)
        workers = len(os.sched_getaffinity(0))
        print(f"running {len(cases)} decks in {options.runs}, {workers} at a time")
        run_cases(cases, options.runs, library, workers)
        commit = study_revision()
    except StudyError as error:
        print(f"error: {error}")
        print("array study ERROR")
        return 2

    # Report every run
    for case in cases:
        errors = ", ".join(f"{name} {case.errors[name]:+.4f}" for name in GROUPS)
        print(f"{case.name}: {errors} %")

    # Cross the hand point
    crossed = next(case for case in cases if (case.gradient, case.placement) == (HAND_GRADIENT, HAND_PLACEMENT))
    try:
        point = hand_point(crossed)
    except HandMismatch as error:
        print(f"hand check: {error}")
        print("array study FAIL")
        return 1
    print(f"hand check {point.group} in {crossed.name}: gm/ID {point.gm_over_id:.3f} /V, "
          f"shift {point.shift * 1e3:+.4f} mV, hand {point.hand:+.4f} %, simulated {point.simulated:+.4f} %, "
          f"apart by {point.deviation * 100:.2f} %")

    # Write the page
    Path(options.output).write_text(document(cases, point, options.runs, commit), encoding="utf-8")
    print(f"wrote {options.output}")
    print(f"array study PASS in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

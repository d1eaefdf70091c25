# Group centroids of a unit array

import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from kiepair import tech
from kiepair.draw import inside_point, labels, read_cell

METALS = ("li1", "met1", "met2", "met3")
CUTS = ("licon1", "mcon", "via", "via2")
LAYERS = ("diff", "tap", "poly") + CUTS + METALS
CONNECTIONS = (
    ("sd", "licon1"), ("poly", "licon1"), ("tap", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
    ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
)

# Centroid tolerance in nm
TOLERANCE = 5.0


@dataclass(frozen=True)
class TracedUnit:
    """One diffusion island with its gates: centre and size in database units, group net and whether it is a dummy."""
    x: int
    y: int
    group: str = None
    dummy: bool = False
    width: int = 0
    height: int = 0


@dataclass
class CentroidReport:
    """Centre of the dummy ring in um, the unit pitch in um, and faults.

    groups maps each group to its traced unit count and centroid offset in
    nm, (count, x, y), with no offset for a group of no unit.  expected maps
    each group to the unit count it was given.
    """
    centre: tuple = None
    pitch: tuple = None
    groups: dict = field(default_factory=dict)
    expected: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)


def _regions(layout, cell):
    regions = {}
    for name in LAYERS:
        index = layout.find_layer(*tech.LAYERS[name])
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    # Shrink cuts by one database unit, so that shapes that only touch stay apart
    for name in CUTS:
        regions[name] = regions[name].sized(-1)
    regions["sd"] = regions["diff"] - regions["poly"]
    return regions


def trace_units(path, cell_name, groups, supply="VSS", gate_nets=None):
    """Every diffusion island of a cell in a GDS file, traced to its nets by connectivity.

    An island whose source or drain reaches a net labelled with a name of
    groups belongs to that group.  With gate_nets, only an island whose every
    gate reaches one of those nets can belong to a group, which sets aside
    other devices on a group net, such as a block's switches.  An island
    whose every terminal reaches the supply is a dummy.  Returns TracedUnit
    entries sorted by position.
    """
    if isinstance(groups, (str, bytes)) or not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups must be a list of net names, not {groups!r}")
    if len(set(groups)) != len(groups) or supply in groups:
        raise ValueError(f"group nets must differ from each other and from {supply}, not {groups!r}")
    if gate_nets is not None:
        if isinstance(gate_nets, (str, bytes)) or not isinstance(gate_nets, (list, tuple)) or not gate_nets \
                or not all(isinstance(name, str) and name for name in gate_nets):
            raise ValueError(f"gate nets must be a list of net names, not {gate_nets!r}")
        if set(gate_nets) & (set(groups) | {supply}):
            raise ValueError(f"gate nets must differ from the group nets and {supply}, not {gate_nets!r}")
    layout, cell = read_cell(path, cell_name)
    regions = _regions(layout, cell)
    if regions["diff"].is_empty():
        raise ValueError(f"cell {cell_name} has no diffusion")

    # Trace the stack from diffusion and poly up to met3
    extractor = db.LayoutToNetlist(cell_name, layout.dbu)
    for name in ("sd",) + LAYERS[1:]:
        extractor.register(regions[name], name)
        extractor.connect(regions[name])
    for lower, upper in CONNECTIONS:
        extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    # Name each island by the labels on it
    names = {}
    for metal in METALS:
        for text, point in labels(cell, metal + ".label"):
            net = extractor.probe_net(regions[metal], point)
            if net is None:
                raise ValueError(f"label {text} at ({tech.to_um(point.x):.3f}, {tech.to_um(point.y):.3f}) um "
                                 f"is not on {metal}")
            names.setdefault(net.cluster_id, set()).add(text)
    labelled = set().union(*names.values()) if names else set()
    missing = [name for name in list(groups) + [supply] + list(gate_nets or []) if name not in labelled]
    if missing:
        raise ValueError(f"cell {cell_name} has no label {', '.join(missing)}")

    def nets_of(region, layer_name):
        found = set()
        for polygon in region.each():
            net = extractor.probe_net(regions[layer_name], inside_point(polygon))
            found.add(frozenset(names.get(net.cluster_id, ())) if net is not None else frozenset())
        return found

    # Classify every island
    units = []
    for island in regions["diff"].each():
        shape = db.Region(island)
        pieces = nets_of(shape - regions["poly"], "sd")
        gates = nets_of(shape & regions["poly"], "poly")
        reached = sorted({name for net in pieces for name in net if name in groups})
        extent = island.bbox()
        centre = extent.center()
        if len(reached) > 1:
            raise ValueError(f"diffusion at ({tech.to_um(centre.x):.3f}, {tech.to_um(centre.y):.3f}) um joins "
                             f"{' and '.join(reached)}")
        if reached and gate_nets is not None and not all(net & set(gate_nets) for net in gates):
            reached = []
        dummy = bool(gates) and all(supply in net for net in pieces | gates)
        units.append(TracedUnit(centre.x, centre.y, reached[0] if reached else None, dummy,
                                extent.width(), extent.height()))
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def _counts(groups):
    if isinstance(groups, dict):
        pairs = list(groups.items())
    elif (isinstance(groups, (list, tuple))
          and all(isinstance(pair, (list, tuple)) and len(pair) == 2 for pair in groups)):
        pairs = [tuple(pair) for pair in groups]
    else:
        pairs = None
    if not pairs:
        raise ValueError(f"groups must give each group net with its unit count, as a dict or (name, count) "
                         f"pairs, not {groups!r}")
    for name, count in pairs:
        if not isinstance(name, str) or not name:
            raise ValueError(f"group name must be a net name, not {name!r}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"unit count of {name} must be a whole number of at least 1, not {count!r}")
    names = [name for name, _ in pairs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"group {', '.join(repeated)} is given more than once")
    return dict(pairs)


def parse_group(text):
    """NAME=COUNT of the command line as (name, count)."""
    name, equals, count = text.partition("=")
    if not equals:
        raise ValueError(f"group {text} needs its unit count, as {text}=COUNT")
    if not name:
        raise ValueError(f"group {text} has no net name")
    if not re.fullmatch("[0-9]+", count) or int(count) < 1:
        raise ValueError(f"unit count of {name} must be a whole number of at least 1, not {count!r}")
    return name, int(count)


def _step(members, axis):
    """The most common step between the lines of group units along axis, or None.

    A step no longer than the widest island along axis is an offset, not a
    pitch, because islands at one pitch can't overlap.  Each step counts once
    for every unit on the sparser of its two lines, so a single moved unit
    can't outvote a full row or column.
    """
    extent = max(getattr(unit, "width" if axis == "x" else "height") for unit in members)
    lines = Counter(getattr(unit, axis) for unit in members)
    distinct = sorted(lines)
    steps = Counter()
    for low, high in zip(distinct, distinct[1:]):
        if high - low > extent:
            steps[high - low] += min(lines[low], lines[high])
    return max(steps, key=lambda step: (steps[step], -step)) if steps else None


def _ring_step(members, dummies, axis):
    """The step from a single line of group units to the nearest dummy beside it along axis, or None.

    The line is the coordinate that most group units share, so a unit moved
    off it doesn't shorten the step.
    """
    other = "y" if axis == "x" else "x"
    extent = max(getattr(unit, "width" if axis == "x" else "height") for unit in members)
    reach = max(getattr(unit, "height" if axis == "x" else "width") for unit in members) / 2
    lines = Counter(getattr(unit, axis) for unit in members)
    line = min(lines, key=lambda value: (-lines[value], value))
    steps = [abs(getattr(dummy, axis) - line) for dummy in dummies
             if any(abs(getattr(dummy, other) - getattr(unit, other)) <= reach for unit in members)]
    steps = [step for step in steps if step > extent]
    return min(steps) if steps else None


def _pitch(members, dummies):
    pitch = []
    for axis, line, sides in (("x", "column", "left or right of"), ("y", "row", "above or below")):
        step = _step(members, axis) or _ring_step(members, dummies, axis)
        if step is None:
            raise ValueError(f"group units stand in a single {line} with no dummy {sides} them, "
                             f"so the unit pitch along {axis} can't be found")
        pitch.append(step)
    return tuple(pitch)


def check_centroids(path, cell_name, groups, supply="VSS", tolerance=TOLERANCE, gate_nets=None):
    """Each group's unit count against its given count, and its centroid against the centre of the dummy ring.

    groups gives every group net with its unit count, as a dict or as
    (name, count) pairs.  The ring is every position within one unit pitch
    of a group unit, side or diagonal, that holds no group unit.  Each must
    hold a dummy, and the centre is the mean of those dummies.  The pitch
    along an axis on which every group unit shares one line, as in a 1 x N
    array, is the step to the nearest dummy beside that line.  Returns a
    CentroidReport whose faults are empty when every group holds exactly its
    count and lies within tolerance nm of the centre.
    """
    counts = _counts(groups)
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not tolerance >= 0:
        raise ValueError(f"tolerance must be a number of nm of at least 0, not {tolerance!r}")
    units = trace_units(path, cell_name, list(counts), supply, gate_nets)
    members = [unit for unit in units if unit.group is not None]
    report = CentroidReport(expected=dict(counts))

    # Count each group's units
    found = Counter(unit.group for unit in members)
    for name, count in counts.items():
        if found[name] != count:
            report.faults.append(f"{name} holds {found[name]} unit{'s' if found[name] != 1 else ''}, not {count}")
    if not members:
        report.groups = {name: (0, None, None) for name in counts}
        report.faults.append(f"no unit of {cell_name} traces to {', '.join(counts)}")
        return report

    # Put every group unit and dummy on the unit grid
    across, up = _pitch(members, [unit for unit in units if unit.dummy])
    origin = (min(unit.x for unit in members), min(unit.y for unit in members))
    report.pitch = (tech.to_um(across), tech.to_um(up))

    def place(unit):
        column = round((unit.x - origin[0]) / across)
        row = round((unit.y - origin[1]) / up)
        off = (unit.x - origin[0] - column * across, unit.y - origin[1] - row * up)
        return (row, column), abs(off[0]) <= across / 4 and abs(off[1]) <= up / 4

    occupied = set()
    for unit in members:
        position, on_grid = place(unit)
        if not on_grid:
            report.faults.append(f"{unit.group} unit at ({tech.to_um(unit.x):.3f}, {tech.to_um(unit.y):.3f}) um "
                                 "lies off the unit grid")
        occupied.add(position)
    dummies = {}
    for unit in units:
        if unit.dummy:
            position, on_grid = place(unit)
            if on_grid:
                dummies.setdefault(position, unit)

    # Find the ring and its centre
    ring = sorted({(row + down, column + side) for row, column in occupied
                   for down in (-1, 0, 1) for side in (-1, 0, 1)} - occupied)
    for row, column in ring:
        if (row, column) not in dummies:
            x, y = origin[0] + column * across, origin[1] + row * up
            report.faults.append(f"ring position ({tech.to_um(x):.3f}, {tech.to_um(y):.3f}) um holds no dummy")
    around = [dummies[position] for position in ring if position in dummies]
    if not around:
        report.faults.append("no dummy stands around the group units")
        return report
    centre = (sum(unit.x for unit in around) / len(around), sum(unit.y for unit in around) / len(around))
    report.centre = (tech.to_um(centre[0]), tech.to_um(centre[1]))

    # Compare each group's centroid with the centre
    for name in counts:
        group = [unit for unit in members if unit.group == name]
        if not group:
            report.groups[name] = (0, None, None)
            continue
        offset = (sum(unit.x for unit in group) / len(group) - centre[0],
                  sum(unit.y for unit in group) / len(group) - centre[1])
        offset = tuple(value * tech.DBU * 1000 for value in offset)
        report.groups[name] = (len(group),) + offset
        if math.hypot(*offset) > tolerance:
            report.faults.append(f"{name} centroid lies {math.hypot(*offset):.1f} nm from the centre "
                                 f"(x {offset[0]:+.1f}, y {offset[1]:+.1f} nm), more than {tolerance:g} nm")
    return report


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.verify.centroid",
                                     description="Check that every group of a unit array holds its unit count "
                                                 "and is centred on its dummy ring.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("groups", nargs="+", metavar="NAME=COUNT",
                        help="labelled drain net of each group and its unit count (D0=1 D1=2 ...)")
    parser.add_argument("--supply", default="VSS")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="nm (default 5)")
    parser.add_argument("--gates", nargs="+", metavar="NET",
                        help="count only islands whose every gate reaches one of these nets")
    options = parser.parse_args(arguments)

    # Read the counts, trace and compare
    print(f"centroids of {options.cell} in {options.gds}, groups {' '.join(options.groups)}")
    try:
        groups = [parse_group(text) for text in options.groups]
        report = check_centroids(options.gds, options.cell, groups, options.supply, options.tolerance,
                                 options.gates)
    except ValueError as error:
        print(f"error: {error}")
        print("centroid ERROR")
        return 2
    if report.centre is not None:
        print(f"ring centre ({report.centre[0]:.4f}, {report.centre[1]:.4f}) um, "
              f"pitch {report.pitch[0]:.3f} x {report.pitch[1]:.3f} um")
    for name, (count, x, y) in report.groups.items():
        place = "no centroid" if x is None else f"centroid offset x {x:+.2f} nm, y {y:+.2f} nm"
        print(f"{name}: {count} of {report.expected[name]} unit{'s' if report.expected[name] != 1 else ''}, {place}")
    for fault in report.faults:
        print(f"fault: {fault}")
    print("centroid FAIL" if report.faults else "centroid PASS")
    return 1 if report.faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

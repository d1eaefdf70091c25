# Group centroids of a unit array

import argparse
import math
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
    """One diffusion island with its gates: its centre in database units, group net and whether it is a dummy."""
    x: int
    y: int
    group: str = None
    dummy: bool = False


@dataclass
class CentroidReport:
    """Centre of the dummy ring in um, the unit pitch in um, each group's unit count and offset in nm, and faults."""
    centre: tuple = None
    pitch: tuple = None
    groups: dict = field(default_factory=dict)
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


def trace_units(path, cell_name, groups, supply="VSS"):
    """Every diffusion island of a cell in a GDS file, traced to its nets by connectivity.

    An island whose source or drain reaches a net labelled with a name of
    groups belongs to that group.  An island whose every terminal reaches
    the supply is a dummy.  Returns TracedUnit entries sorted by position.
    """
    if isinstance(groups, (str, bytes)) or not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups must be a list of net names, not {groups!r}")
    if len(set(groups)) != len(groups) or supply in groups:
        raise ValueError(f"group nets must differ from each other and from {supply}, not {groups!r}")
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
    missing = [name for name in list(groups) + [supply] if name not in labelled]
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
        if len(reached) > 1:
            centre = island.bbox().center()
            raise ValueError(f"diffusion at ({tech.to_um(centre.x):.3f}, {tech.to_um(centre.y):.3f}) um joins "
                             f"{' and '.join(reached)}")
        dummy = bool(gates) and all(supply in net for net in pieces | gates)
        centre = island.bbox().center()
        units.append(TracedUnit(centre.x, centre.y, reached[0] if reached else None, dummy))
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def _pitch(values, axis):
    distinct = sorted(set(values))
    steps = Counter(high - low for low, high in zip(distinct, distinct[1:]))
    if not steps:
        raise ValueError(f"group units stand in a single {axis}, so the unit pitch along {axis} can't be found")
    return max(steps, key=lambda step: (steps[step], -step))


def check_centroids(path, cell_name, groups, supply="VSS", tolerance=TOLERANCE):
    """Each group's centroid against the centre of the dummy ring around the group units.

    The ring is every position within one unit pitch of a group unit, side
    or diagonal, that holds no group unit.  Each must hold a dummy, and the
    centre is the mean of those dummies.  Returns a CentroidReport whose
    faults are empty when every group lies within tolerance nm of the centre.
    """
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not tolerance >= 0:
        raise ValueError(f"tolerance must be a number of nm of at least 0, not {tolerance!r}")
    units = trace_units(path, cell_name, groups, supply)
    members = [unit for unit in units if unit.group is not None]
    empty = [name for name in groups if not any(unit.group == name for unit in members)]
    if empty:
        raise ValueError(f"no unit of {cell_name} traces to {', '.join(empty)}")
    across = _pitch([unit.x for unit in members], "row")
    up = _pitch([unit.y for unit in members], "column")
    origin = (min(unit.x for unit in members), min(unit.y for unit in members))
    report = CentroidReport(pitch=(tech.to_um(across), tech.to_um(up)))

    # Put every group unit and dummy on the unit grid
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
    found = [dummies[position] for position in ring if position in dummies]
    if not found:
        report.faults.append("no dummy stands around the group units")
        return report
    centre = (sum(unit.x for unit in found) / len(found), sum(unit.y for unit in found) / len(found))
    report.centre = (tech.to_um(centre[0]), tech.to_um(centre[1]))

    # Compare each group's centroid with the centre
    for name in groups:
        group = [unit for unit in members if unit.group == name]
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
                                     description="Check that every group of a unit array is centred on its dummy ring.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("groups", nargs="+", help="labelled drain net of each group")
    parser.add_argument("--supply", default="VSS")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="nm (default 5)")
    options = parser.parse_args(arguments)

    # Trace and compare
    print(f"centroids of {options.cell} in {options.gds}, groups {' '.join(options.groups)}")
    try:
        report = check_centroids(options.gds, options.cell, options.groups, options.supply, options.tolerance)
    except ValueError as error:
        print(f"error: {error}")
        print("centroid ERROR")
        return 2
    if report.centre is not None:
        print(f"ring centre ({report.centre[0]:.4f}, {report.centre[1]:.4f}) um, "
              f"pitch {report.pitch[0]:.3f} x {report.pitch[1]:.3f} um")
    for name, (count, x, y) in report.groups.items():
        print(f"{name}: {count} unit{'s' if count != 1 else ''}, centroid offset x {x:+.2f} nm, y {y:+.2f} nm")
    for fault in report.faults:
        print(f"fault: {fault}")
    print("centroid FAIL" if report.faults else "centroid PASS")
    return 1 if report.faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

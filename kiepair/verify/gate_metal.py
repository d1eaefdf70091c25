# Metal over unit gates

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from kiepair import tech
from kiepair.draw import read_cell
from kiepair.verify.centroid import trace_units

METALS = ("met1", "met2", "met3")

# Largest spread of a unit's share from the array's mean, in percentage points
LIMIT = 2.0


@dataclass(frozen=True)
class UnitCover:
    """An active unit at (x, y) um with its gate area in um2 and the percent of it under each metal."""
    x: float
    y: float
    group: str
    gate: float
    shares: dict


@dataclass(frozen=True)
class GateMetalFault:
    group: str
    x: float
    y: float
    layer: str
    share: float
    mean: float

    def __str__(self):
        return (f"{self.group} unit at ({self.x:.3f}, {self.y:.3f}) um has {self.share:.2f} percent of its gate "
                f"under {self.layer}, {self.share - self.mean:+.2f} points from the mean of {self.mean:.2f}")


@dataclass
class GateMetalReport:
    """Every active unit, each layer's mean share, its worst unit with the signed deviation, and the faults."""
    limit: float
    units: list = field(default_factory=list)
    means: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)


def _region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def check_gate_metal(path, cell_name, groups, supply="VSS", limit=LIMIT, gate_nets=None):
    """Share of each active unit's gate area under met1, met2 and met3 against the array's mean.

    A unit is a diffusion island traced to one of groups.  Its gate area is
    the poly over that island.  Returns a GateMetalReport whose faults list
    every unit and layer more than limit percentage points from the mean.
    """
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not 0 <= limit < math.inf:
        raise ValueError(f"limit must be a number of percentage points of at least 0, not {limit!r}")
    units = trace_units(path, cell_name, groups, supply, gate_nets)
    active = [unit for unit in units if unit.group is not None and not unit.dummy]
    if not active:
        raise ValueError(f"no diffusion of {cell_name} traces to {', '.join(groups)}")
    empty = [name for name in groups if not any(unit.group == name for unit in active)]
    if empty:
        raise ValueError(f"no unit of {cell_name} traces to {', '.join(empty)}")

    # Find each active unit's island again by its centre
    layout, cell = read_cell(path, cell_name)
    islands = {}
    for island in _region(layout, cell, "diff").each():
        centre = island.bbox().center()
        islands.setdefault((centre.x, centre.y), []).append(island)
    poly = _region(layout, cell, "poly")
    metals = {name: _region(layout, cell, name) for name in METALS}

    # Measure each unit's gate and its cover in exact fractions of database units
    exact = []
    report = GateMetalReport(limit=limit)
    for unit in active:
        where = f"({tech.to_um(unit.x):.3f}, {tech.to_um(unit.y):.3f}) um"
        found = islands.get((unit.x, unit.y), [])
        if len(found) != 1:
            raise ValueError(f"{len(found)} diffusion islands are centred at {where}, so the {unit.group} unit "
                             "there can't be told apart")
        gate = db.Region(found[0]) & poly
        area = gate.area()
        if area <= 0:
            raise ValueError(f"{unit.group} unit at {where} has no gate area")
        shares = {name: Fraction(100 * (gate & metals[name]).area(), area) for name in METALS}
        exact.append(shares)
        report.units.append(UnitCover(tech.to_um(unit.x), tech.to_um(unit.y), unit.group, area * tech.DBU ** 2,
                                      {name: float(share) for name, share in shares.items()}))

    # Compare every unit with the mean of its layer
    bound = Fraction(limit)
    for name in METALS:
        mean = sum(shares[name] for shares in exact) / len(exact)
        report.means[name] = float(mean)
        deviations = [shares[name] - mean for shares in exact]
        worst = max(range(len(exact)), key=lambda index: (abs(deviations[index]), -index))
        report.worst[name] = (report.units[worst], float(deviations[worst]))
        for unit, deviation in zip(report.units, deviations):
            if abs(deviation) > bound:
                report.faults.append(GateMetalFault(unit.group, unit.x, unit.y, name, unit.shares[name],
                                                    float(mean)))
    return report


def summary(report):
    """Lines of each layer's mean and worst unit, then every fault."""
    lines = [f"{'layer':<6} {'mean %':>8} {'worst %':>8} {'points':>8}  worst unit"]
    for name in METALS:
        unit, deviation = report.worst[name]
        lines.append(f"{name:<6} {report.means[name]:8.2f} {unit.shares[name]:8.2f} {deviation:+8.2f}  "
                     f"{unit.group} at ({unit.x:.3f}, {unit.y:.3f}) um")
    return lines + [f"fault: {fault}" for fault in report.faults]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.verify.gate_metal",
                                     description="Check that metal covers the gates of every active unit alike.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("groups", nargs="+", help="labelled drain net of each group")
    parser.add_argument("--supply", default="VSS")
    parser.add_argument("--limit", type=float, default=LIMIT, help="percentage points (default 2)")
    parser.add_argument("--gates", nargs="+", metavar="NET",
                        help="count only islands whose every gate reaches one of these nets")
    options = parser.parse_args(arguments)

    # Trace the units and measure their gates
    print(f"gate metal of {options.cell} in {options.gds}, groups {' '.join(options.groups)}")
    try:
        report = check_gate_metal(options.gds, options.cell, options.groups, options.supply, options.limit,
                                  options.gates)
    except ValueError as error:
        print(f"error: {error}")
        print("gate metal ERROR")
        return 2
    gates = sorted({round(unit.gate, 6) for unit in report.units})
    print(f"{len(report.units)} active units, gate area {' and '.join(f'{gate:g}' for gate in gates)} um2")

    for line in summary(report):
        print(line)
    print(f"limit {report.limit:g} points, {len(report.faults)} fault{'s' if len(report.faults) != 1 else ''}")
    print("gate metal FAIL" if report.faults else "gate metal PASS")
    return 1 if report.faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

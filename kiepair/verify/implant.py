# Implant enclosure of diffusion and tap

from dataclasses import dataclass

import klayout.db as db

from kiepair import tech
from kiepair.draw import read_cell, region

# Each implant with the rule of its enclosure of diffusion and tap
RULES = (("psdm", "psd.5a"), ("nsdm", "nsd.5a"))


@dataclass(frozen=True)
class ImplantFault:
    """An edge of diffusion or tap at (x, y) um, its middle, closer than the rule to its implant's edge."""
    rule: str
    x: float
    y: float
    distance: float

    def __str__(self):
        return f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um: enclosed by {self.distance:.3f} um"


def _nm(units):
    """Database units in um, rounded to the 1 nm database grid."""
    return round(tech.to_um(units), 3)


def implant_faults(path, cell_name):
    """Every edge of diffusion or tap that psdm or nsdm over it encloses by less than psd.5a or nsd.5a.

    The part of the diffusion and tap under each implant is measured against
    that implant's edge, so an edge on the implant's edge counts with 0 um.
    The kit lets a tap's edge butt diffusion of the other implant; no cell
    of kiepair butts one, and this check counts such an edge as a fault
    too.  Raises ValueError for a missing file or cell, or a cell with no
    diffusion or tap.
    """
    _, cell = read_cell(path, cell_name)
    active = region(cell, "diff") + region(cell, "tap")
    active.merge()
    if active.is_empty():
        raise ValueError(f"cell {cell_name} of {path} has no diffusion or tap")
    faults = []
    for implant_name, rule in RULES:
        implant = region(cell, implant_name).merged()
        limit = tech.rule(rule)
        pairs = (active & implant).enclosed_check(implant, limit, False, db.Metrics.Euclidian)
        for pair in pairs.each():
            edge = pair.first
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            faults.append(ImplantFault(rule, _nm(middle.x), _nm(middle.y), _nm(round(pair.distance()))))
    return sorted(faults, key=lambda fault: (fault.rule, fault.x, fault.y))

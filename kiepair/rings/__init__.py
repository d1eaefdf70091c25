# Taps and guard rings

from dataclasses import dataclass

import klayout.db as db

from kiepair import tech
from kiepair.draw import box, contact_row, layer, read_layout

TAP_HEIGHT = 410
LICON = tech.rule("licon.3")
MCON = tech.rule("ct.1_a")


@dataclass
class Strap:
    tap: object
    li: object
    met1: object


def tap_strip(cell, left, right, bottom, implant_bottom=None, implant_top=None):
    """A horizontal p+ tap with licon, li1, mcon and a met1 strap over it."""
    top = bottom + TAP_HEIGHT
    tap = box(cell, "tap", left, bottom, right, top)
    box(cell, "psdm", left, bottom if implant_bottom is None else implant_bottom,
        right, top + tech.rule("psd.5a") if implant_top is None else implant_top)
    licon_bottom = bottom + tech.rule("licon.7")
    edge = tech.rule("licon.7")
    for column in contact_row(left + edge, right - edge, LICON, tech.rule("licon.2")):
        box(cell, "licon1", column, licon_bottom, column + LICON, licon_bottom + LICON)
    li = box(cell, "li1", left, licon_bottom, right, licon_bottom + LICON)
    margin = tech.rule("m1.5")
    for column in contact_row(left + margin, right - margin, MCON, tech.rule("ct.2")):
        box(cell, "mcon", column, licon_bottom, column + MCON, licon_bottom + MCON)
    enclosure = tech.rule("791_m1.4")
    met1 = box(cell, "met1", left, licon_bottom - enclosure, right, licon_bottom + MCON + enclosure)
    return Strap(tap, li, met1)


def substrate_ring(cell, inner, width=TAP_HEIGHT):
    """A closed p+ tap ring with li1 and a met1 strap around the box inner.

    Contacts stop short of the corners on the side segments, so the cuts of
    two segments never meet closer than licon.2 and ct.2.
    """
    left, bottom, right, top = inner.left - width, inner.bottom - width, inner.right + width, inner.top + width
    for value in (left, bottom, right, top):
        if not tech.on_grid(value):
            raise ValueError(f"ring edge {value} nm is off the {tech.GRID} nm grid")
    ring = db.Region(db.Box(left, bottom, right, top)) - db.Region(inner)
    tap_layer = layer(cell.layout(), "tap")
    cell.shapes(tap_layer).insert(ring)
    grow = tech.rule("psd.5a")
    implant = db.Region(db.Box(left - grow, bottom - grow, right + grow, top + grow)) - \
        db.Region(inner.enlarged(-grow, -grow))
    cell.shapes(layer(cell.layout(), "psdm")).insert(implant)

    # Cut rows along the four sides
    edge = tech.rule("licon.7")
    offset = (width - LICON) // 2
    offset -= offset % tech.GRID
    corner_gap = width + tech.rule("ct.2")
    for y in (bottom + offset, top - offset - LICON):
        for column in contact_row(left + edge, right - edge, LICON, tech.rule("licon.2")):
            box(cell, "licon1", column, y, column + LICON, y + LICON)
        for column in contact_row(left + offset, right - offset, MCON, tech.rule("ct.2")):
            box(cell, "mcon", column, y, column + MCON, y + MCON)
    for x in (left + offset, right - offset - LICON):
        for row in contact_row(bottom + corner_gap, top - corner_gap, LICON, tech.rule("licon.2")):
            box(cell, "licon1", x, row, x + LICON, row + LICON)
        for row in contact_row(bottom + corner_gap, top - corner_gap, MCON, tech.rule("ct.2")):
            box(cell, "mcon", x, row, x + MCON, row + MCON)

    # Strap the ring in li1 and met1
    for name in ("li1", "met1"):
        cell.shapes(layer(cell.layout(), name)).insert(ring)
    return ring


def ring_closure_gds(path, cell_name, ring_layer="tap"):
    """Ring closure of a cell in a GDS file, guarding every diffusion in it."""
    layout = read_layout(path)
    if not layout.has_cell(cell_name):
        raise ValueError(f"cell {cell_name} is not in {path}")
    cell = layout.cell(cell_name)
    diffusion = db.Region(cell.begin_shapes_rec(layer(layout, "diff")))
    diffusion.merge()
    return ring_closure(cell, [polygon for polygon in diffusion.each()], ring_layer)


def ring_closure(cell, guarded, ring_layer="tap"):
    """Report whether the merged tap shapes of a cell form one closed ring.

    The ring is the tap polygon with a hole; every box of guarded must lie in
    that hole.  Returns a list of faults, empty when the ring is closed.
    """
    if cell is None:
        raise ValueError("no cell to check")
    taps = db.Region(cell.begin_shapes_rec(layer(cell.layout(), ring_layer)))
    taps.merge()
    if taps.is_empty():
        raise ValueError(f"cell {cell.name} has no {ring_layer} shapes")
    if not guarded:
        raise ValueError("no guarded devices given")
    rings = [polygon for polygon in taps.each() if polygon.holes() > 0]
    faults = []
    if len(rings) != 1:
        faults.append(f"{len(rings)} tap polygons with a hole, expected one closed ring")
        return faults
    ring = rings[0]
    if ring.holes() != 1:
        faults.append(f"the ring has {ring.holes()} holes, expected one")
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    for item in guarded:
        if not db.Region(item).inside(hole).count() == 1:
            faults.append(f"{item} lies outside the ring")
    return faults

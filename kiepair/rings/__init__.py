# Taps and guard rings

from dataclasses import dataclass

import klayout.db as db

from kiepair import tech
from kiepair.devices import MODELS, Device
from kiepair.draw import box, check_cell, contact_row, label, layer, read_cell, region

LICON = tech.rule("licon.3")
MCON = tech.rule("ct.1_a")

# A tap row holds one licon with licon.7 of tap beyond it on both sides
TAP_HEIGHT = LICON + 2 * tech.rule("licon.7")
TAP_MIN_LENGTH = TAP_HEIGHT

# Lower and upper edge of a tap strip's psdm from the strip's lower edge, psd.5a beyond the tap
STRIP_IMPLANT = (-tech.rule("psd.5a"), TAP_HEIGHT + tech.rule("psd.5a"))

# The narrowest ring still covers an mcon with met1 (791_m1.4)
RING_MIN_WIDTH = MCON + 2 * tech.rule("791_m1.4")

# Space in um between a device cell's extent and the inner edge of its ring
RING_CLEARANCE = 0.3
RING_CLEARANCE_MIN = tech.RULES["li.3"][0]

IMPLANTS = (None, "psdm", "nsdm")

# Uncovered strap spots named in one fault
SPOTS_SHOWN = 3


@dataclass
class Strap:
    tap: object
    li: object
    met1: object


def tap_strip(cell, left, right, bottom, implant_bottom=None, implant_top=None):
    """A horizontal p+ tap strip from left to right with its lower edge at bottom, all in um.

    Its psdm encloses the tap by psd.5a on every side; implant_bottom and
    implant_top, in um, set the implant's lower and upper edges instead, for
    a strip whose implant runs on into a neighbour's.  Returns the tap, li1
    and met1 boxes as a Strap of DBox in um.
    """
    check_cell(cell)
    left, right, bottom = (tech.grid_units(name, value) for name, value in
                           (("left", left), ("right", right), ("bottom", bottom)))
    if right <= left:
        raise ValueError(f"tap strip from {tech.to_um(left)} to {tech.to_um(right)} um is empty")
    if right - left < TAP_MIN_LENGTH:
        raise ValueError(f"tap strip length {tech.to_um(right - left):.3f} um is below "
                         f"{tech.to_um(TAP_MIN_LENGTH):.3f} um, one licon with licon.7 on both sides")
    top = bottom + TAP_HEIGHT
    if implant_bottom is not None:
        implant_bottom = tech.grid_units("implant_bottom", implant_bottom)
        if implant_bottom > bottom:
            raise ValueError(f"implant_bottom {tech.to_um(implant_bottom)} um leaves the tap bottom uncovered")
    if implant_top is not None:
        implant_top = tech.grid_units("implant_top", implant_top)
        if implant_top < top:
            raise ValueError(f"implant_top {tech.to_um(implant_top)} um leaves the tap top uncovered")
    strap = draw_tap_strip(cell, left, right, bottom, implant_bottom, implant_top)
    return Strap(*(shape.to_dtype(tech.DBU) for shape in (strap.tap, strap.li, strap.met1)))


def draw_tap_strip(cell, left, right, bottom, implant_bottom=None, implant_top=None, abut=False):
    """tap_strip in database units, for the library's own cells.

    The psdm encloses the tap by psd.5a at both ends, and below and above
    unless implant_bottom or implant_top sets that edge.  With abut, every
    cut keeps half its spacing from both ends, so strips drawn end to end
    keep licon.2 and ct.2 across the joint.
    """
    top = bottom + TAP_HEIGHT
    tap = box(cell, "tap", left, bottom, right, top)
    grow = tech.rule("psd.5a")
    box(cell, "psdm", left - grow, bottom + STRIP_IMPLANT[0] if implant_bottom is None else implant_bottom,
        right + grow, bottom + STRIP_IMPLANT[1] if implant_top is None else implant_top)
    licon_bottom = bottom + tech.rule("licon.7")
    edge = tech.rule("licon.7")
    margin = tech.rule("m1.5")
    if abut:
        edge = max(edge, tech.snap_up(tech.rule("licon.2") // 2))
        margin = max(margin, tech.snap_up(tech.rule("ct.2") // 2))
    for column in contact_row(left + edge, right - edge, LICON, tech.rule("licon.2")):
        box(cell, "licon1", column, licon_bottom, column + LICON, licon_bottom + LICON)
    li = box(cell, "li1", left, licon_bottom, right, licon_bottom + LICON)
    for column in contact_row(left + margin, right - margin, MCON, tech.rule("ct.2")):
        box(cell, "mcon", column, licon_bottom, column + MCON, licon_bottom + MCON)
    enclosure = tech.rule("791_m1.4")
    met1 = box(cell, "met1", left, licon_bottom - enclosure, right, licon_bottom + MCON + enclosure)
    return Strap(tap, li, met1)


def substrate_ring(cell, inner, width=tech.to_um(TAP_HEIGHT)):
    """A closed p+ tap ring of the given width around the box inner, all in um.

    inner is a DBox or (left, bottom, right, top).  The ring carries licon,
    li1, mcon and a met1 strap over its whole width.  Returns the ring's outer
    edge as a DBox in um.
    """
    inner, width = _ring_arguments(cell, inner, width, "psdm.1", "psd.5a")
    ring = draw_substrate_ring(cell, inner, width)
    return ring.bbox().to_dtype(tech.DBU)


def nwell_ring(cell, inner, width=tech.to_um(TAP_HEIGHT)):
    """A closed n+ tap ring in n-well around the box inner, all in um.

    The n-well covers the ring and everything inside it.  The ring carries
    licon, li1, mcon and a met1 strap, which is the VDD connection.  Returns
    the ring's outer edge as a DBox in um.
    """
    inner, width = _ring_arguments(cell, inner, width, "nsdm.1", "nsd.5a")
    ring = draw_nwell_ring(cell, inner, width)
    return ring.bbox().to_dtype(tech.DBU)


def _ring_arguments(cell, inner, width, spacing_rule, enclosure_rule):
    """Check a ring's cell, inner box and width, returning them in database units."""
    check_cell(cell)
    if isinstance(inner, db.DBox):
        if inner.empty():
            raise ValueError("inner box is empty")
        inner = (inner.left, inner.bottom, inner.right, inner.top)
    try:
        left, bottom, right, top = inner
    except (TypeError, ValueError):
        raise ValueError(f"inner must be a DBox or (left, bottom, right, top) in um, not {inner!r}") from None
    left, bottom, right, top = (tech.grid_units(f"inner {name}", value) for name, value in
                                (("left", left), ("bottom", bottom), ("right", right), ("top", top)))
    if right <= left or top <= bottom:
        raise ValueError(f"inner box ({tech.to_um(left)}, {tech.to_um(bottom)}, "
                         f"{tech.to_um(right)}, {tech.to_um(top)}) um is empty")
    # Keep the implant hole wide enough after the implant grows past the inner tap edge
    minimum = tech.rule(spacing_rule) + 2 * tech.rule(enclosure_rule)
    if min(right - left, top - bottom) < minimum:
        raise ValueError(f"inner box side {tech.to_um(min(right - left, top - bottom)):.3f} um is below "
                         f"{tech.to_um(minimum):.3f} um, {spacing_rule} across the implant hole "
                         f"after {enclosure_rule}")
    width = tech.grid_units("width", width)
    if width < RING_MIN_WIDTH:
        raise ValueError(f"ring width {tech.to_um(width):.3f} um is below {tech.to_um(RING_MIN_WIDTH):.3f} um, "
                         "an mcon covered by met1 (791_m1.4)")
    return db.Box(left, bottom, right, top), width


def draw_substrate_ring(cell, inner, width=TAP_HEIGHT):
    """substrate_ring in database units, for the library's own cells."""
    return _draw_ring(cell, inner, width, "psdm")


def draw_nwell_ring(cell, inner, width=TAP_HEIGHT):
    """nwell_ring in database units, for the library's own cells."""
    ring = _draw_ring(cell, inner, width, "nsdm")
    enclosure = tech.rule("diff/tap.10")
    well = ring.bbox().enlarged(enclosure, enclosure)
    cell.shapes(layer(cell.layout(), "nwell")).insert(well)
    return ring


def _draw_ring(cell, inner, width, implant_layer):
    """Tap ring with its implant, cuts and straps.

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
    grow = tech.rule("psd.5a" if implant_layer == "psdm" else "nsd.5a")
    implant = db.Region(db.Box(left - grow, bottom - grow, right + grow, top + grow)) - \
        db.Region(inner.enlarged(-grow, -grow))
    cell.shapes(layer(cell.layout(), implant_layer)).insert(implant)

    # Cut rows along the four sides
    edge = tech.rule("licon.7")
    offset = (width - LICON) // 2
    offset -= offset % tech.GRID
    corner_gap = width + tech.rule("ct.2")
    # A narrow ring gives the corner mcon less than m1.5 across the ring, so
    # it gets m1.5 along the ring instead.
    end = max(offset, tech.rule("m1.5"))
    for y in (bottom + offset, top - offset - LICON):
        for column in contact_row(left + edge, right - edge, LICON, tech.rule("licon.2")):
            box(cell, "licon1", column, y, column + LICON, y + LICON)
        for column in contact_row(left + end, right - end, MCON, tech.rule("ct.2")):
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


def ring_device(device, clearance=RING_CLEARANCE, width=tech.to_um(TAP_HEIGHT)):
    """Ring a device cell clearance um clear of everything drawn in it, and label the ring B.

    An nfet gets a substrate ring and a pfet an n-well ring.  Returns the
    ring's outer edge as a DBox in um and adds the ring's met1 to the
    device's terminals under B.
    """
    if not isinstance(device, Device):
        raise ValueError(f"device must be a kiepair.devices.Device, not {device!r}")
    if "B" in device.terminals:
        raise ValueError(f"device cell {device.cell.name} already has a ring")
    clear = tech.grid_units("clearance", clearance)
    if clear < tech.um(RING_CLEARANCE_MIN):
        raise ValueError(f"clearance {tech.to_um(clear):.3f} um is below {RING_CLEARANCE_MIN:.3f} um, "
                         "the li1 spacing between ring and device (li.3)")
    extent = device.cell.dbbox()
    inner = extent.enlarged(tech.to_um(clear), tech.to_um(clear))
    if device.model == MODELS["pfet_01v8"]:
        outer = nwell_ring(device.cell, inner, width)
    else:
        outer = substrate_ring(device.cell, inner, width)

    # Label the lower side of the ring
    strap = db.Box(*(tech.um(value) for value in (outer.left, outer.bottom, outer.right, outer.bottom + width)))
    label(device.cell, "met1", "B", strap)
    device.terminals["B"] = [("met1", strap.to_dtype(tech.DBU))]
    return outer


def ring_closure_gds(path, cell_name, ring_layer="tap", implant=None, rings=1):
    """Ring closure of a cell in a GDS file, guarding the devices of the ring's region.

    A substrate ring (implant psdm) guards the n+ diffusion outside any
    n-well and an n-well ring (implant nsdm) the p+ diffusion inside n-well,
    together with the gates over it.  Without an implant every diffusion is
    guarded.
    """
    _, cell = read_cell(path, cell_name)
    if implant not in IMPLANTS:
        raise ValueError(f"implant must be one of {', '.join(map(str, IMPLANTS))}, not {implant!r}")
    guarded, devices = _region_devices(cell, implant)
    return _closure(cell, guarded, ring_layer, implant, f"cell {cell_name} holds no {devices}", rings)


def _region_devices(cell, implant):
    """Diffusions and gates of the region a ring under implant guards, with a name for each."""
    diffusion = region(cell, "diff")
    if implant is None:
        diffusion.merge()
        return [("diffusion", polygon) for polygon in diffusion.each()], "diffusion"

    # Pick the region's own diffusion
    well = region(cell, "nwell")
    if implant == "psdm":
        diffusion = (diffusion & region(cell, "nsdm")) - well
        kind = "n+ diffusion"
        devices = "n+ diffusion outside n-well for its substrate ring to guard"
    else:
        diffusion = diffusion & region(cell, "psdm") & well
        kind = "p+ diffusion"
        devices = "p+ diffusion inside n-well for its n-well ring to guard"
    diffusion.merge()

    # Add the gates over it
    gates = region(cell, "poly") & diffusion
    gates.merge()
    guarded = [(kind, polygon) for polygon in diffusion.each()]
    guarded += [("gate", polygon) for polygon in gates.each()]
    return guarded, devices


def ring_closure(cell, guarded, ring_layer="tap", implant=None):
    """Report whether the merged tap shapes of a cell form one closed, strapped ring.

    guarded holds DBox or DPolygon shapes in um, each of which must lie in the
    ring's hole.  With implant psdm or nsdm, only ring_layer under that
    implant counts, which picks the substrate or the n-well ring of a cell
    that has both.  The ring must also lie wholly under li1 and under met1.
    Returns a list of faults, empty when the ring is closed.
    """
    if cell is None:
        raise ValueError("no cell to check")
    check_cell(cell)
    if not isinstance(guarded, (list, tuple)):
        raise ValueError(f"guarded must be a list of DBox or DPolygon in um, not {guarded!r}")
    shapes = []
    for item in guarded:
        if not isinstance(item, (db.DBox, db.DPolygon, db.DSimplePolygon)):
            raise ValueError(f"guarded shapes must be DBox or DPolygon in um, not {item!r}")
        shapes.append((None, item.to_itype(tech.DBU)))
    return _closure(cell, shapes, ring_layer, implant, "no guarded devices given")


def _closure(cell, guarded, ring_layer, implant, nothing_guarded, count=1):
    if ring_layer not in tech.LAYERS:
        raise ValueError(f"unknown ring layer {ring_layer!r}")
    if implant not in IMPLANTS:
        raise ValueError(f"implant must be one of {', '.join(map(str, IMPLANTS))}, not {implant!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"the number of rings must be a whole number of at least 1, not {count!r}")
    taps = db.Region(cell.begin_shapes_rec(layer(cell.layout(), ring_layer)))
    name = ring_layer
    if implant is not None:
        taps &= db.Region(cell.begin_shapes_rec(layer(cell.layout(), implant)))
        name = f"{ring_layer} under {implant}"
    taps.merge()
    if taps.is_empty():
        raise ValueError(f"cell {cell.name} has no {name} shapes")
    if not guarded:
        raise ValueError(nothing_guarded)
    rings = [polygon for polygon in taps.each() if polygon.holes() > 0]
    faults = []
    if len(rings) != count:
        expected = "one closed ring" if count == 1 else f"{count} closed rings"
        faults.append(f"{len(rings)} {name} polygons with a hole, expected {expected}")
        return faults
    for ring in rings:
        if ring.holes() != 1:
            where = "the ring" if count == 1 else f"the ring at {ring.bbox().to_dtype(tech.DBU)} um"
            faults.append(f"{where} has {ring.holes()} holes, expected one")

    # Check the straps over the rings
    for metal in ("li1", "met1"):
        bare = db.Region(rings) - region(cell, metal)
        if not bare.is_empty():
            spots = [str(polygon.bbox().to_dtype(tech.DBU)) for polygon in bare.each()]
            more = f" and {len(spots) - SPOTS_SHOWN} more spots" if len(spots) > SPOTS_SHOWN else ""
            faults.append(f"{metal} strap leaves the ring uncovered at {', '.join(spots[:SPOTS_SHOWN])} um{more}")

    # Check every device in the hole of one ring
    holes = [db.Region(db.Polygon(list(ring.each_point_hole(0)))) for ring in rings]
    for kind, item in guarded:
        if not any(db.Region(item).inside(hole).count() == 1 for hole in holes):
            shape = f"{kind} {item.to_dtype(tech.DBU)}" if kind else str(item.to_dtype(tech.DBU))
            outside = "the ring" if count == 1 else "every ring"
            faults.append(f"{shape} um lies outside {outside}")
    return faults

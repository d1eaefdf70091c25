# Matched structures

from dataclasses import dataclass

import klayout.db as db

from kiepair import tech
from kiepair.devices import (EXTENT_MARGIN, GATE_ALLOWANCE, KINDS, MODELS, SD_END, Gate, check_extent, check_size,
                             draw_row)
from kiepair.draw import box, check_layout, label, new_layout
from kiepair.route import Net, port_pins, route
from kiepair.rings import RING_CLEARANCE, TAP_HEIGHT, draw_nwell_ring, draw_substrate_ring
from kiepair.wire import M1_ENCLOSURE, M1_END, MCON, mcon_column, mcon_row

MAX_OUTPUTS = 16

# Space between the diffusions of neighbouring units, difftap.3 rounded up to 0.3 um
UNIT_SPACE = tech.rule("difftap.3") + 6 * tech.GRID

# End poly dummies sit poly.4 off the diffusion, and the pair's inner
# diffusions are widened so that every gate sees poly at that pitch.
DUMMY_GAP = tech.rule("poly.4") + tech.GRID

METAL_SPACE = tech.rule("m1.2")
STRAP_HEIGHT = MCON + 2 * M1_ENCLOSURE
SUPPLIES = {"n": "VSS", "p": "VDD"}

# Room for the pair's routes about its row
PAIR_MARGIN = 1000

# Overlap of li1 or met1 joints onto the shapes they join
LI_OVERLAP = 100


@dataclass
class Structure:
    """A drawn structure in its ring, with its ports in um as {name: [(layer, DBox)]}."""
    layout: object
    cell: object
    model: str
    ports: dict


def open_cell(device, sizes, kit, layout, name, default):
    """Check the device and sizes, and open the structure's cell.

    default makes the cell name from the checked sizes.
    """
    if device not in MODELS:
        raise ValueError(f"unknown device {device!r}: kiepair places {', '.join(MODELS)}")
    for w, l in sizes:
        check_size(device, w, l, 1, kit)
    if layout is None:
        layout = new_layout()
    check_layout(layout)
    name = default() if name is None else name
    if not isinstance(name, str) or not name.isidentifier():
        raise ValueError(f"cell name must be a word of letters, digits and underscores, not {name!r}")
    if layout.has_cell(name):
        raise ValueError(f"layout already holds a cell {name}")
    return layout, layout.create_cell(name)


def _check_fits(device, sizes, kit, extent):
    """Refuse a structure beyond the coordinate range before open_cell opens its cell.

    extent gives the arguments of check_extent.  The sizes are checked first,
    so a bad size keeps its own message, and an unknown device is left for
    open_cell to name.
    """
    if device not in MODELS:
        return
    for w, l in sizes:
        check_size(device, w, l, 1, kit)
    check_extent(*extent())


def _count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    return value


def _roles(outputs):
    """Reference in the middle of the row of units, a dummy at each end."""
    left = outputs // 2
    return ["dummy"] + ["output"] * left + ["reference"] + ["output"] * (outputs - left) + ["dummy"]


def _implant(cell, rows, kind):
    """Cover every diffusion of a structure with one implant box."""
    grow = tech.rule("nsd.5a" if kind == "n" else "psd.5a")
    diffusion = db.Region()
    for row in rows:
        diffusion.insert(row.diff)
    extent = diffusion.bbox().enlarged(grow, grow)
    box(cell, "nsdm" if kind == "n" else "psdm", extent.left, extent.bottom, extent.right, extent.top)


def ring_structure(cell, kind):
    """Ring everything drawn so far and label its lower side as the supply.

    Returns the inner box of the ring and the supply port's met1 strap.
    """
    clearance = tech.um(RING_CLEARANCE)
    inner = cell.bbox().enlarged(clearance, clearance)
    inner = db.Box(*(tech.snap_up(value) if value > 0 else -tech.snap_up(-value)
                     for value in (inner.left, inner.bottom, inner.right, inner.top)))
    if kind == "n":
        draw_substrate_ring(cell, inner)
    else:
        draw_nwell_ring(cell, inner)
    strap = db.Box(inner.left - TAP_HEIGHT, inner.bottom - TAP_HEIGHT, inner.right + TAP_HEIGHT, inner.bottom)
    label(cell, "met1", SUPPLIES[kind], strap)
    return inner, strap


def _pad(cell, li, x):
    """One mcon on a horizontal li1 bar at x, under a met1 pad of the minimum area."""
    x -= x % tech.GRID
    return mcon_row(cell, db.Box(x, li.bottom, x + MCON, li.top), cover=True)


def _ports(**shapes):
    return {name: [("met1", shape.to_dtype(tech.DBU))] for name, shape in shapes.items()}


def tie_gate_to_drain(cell, bar, drain):
    """Join a gate bar to the drain column beside it in li1."""
    box(cell, "li1", min(bar.right - LI_OVERLAP, drain.left), drain.top - LI_OVERLAP, drain.right, bar.top)


def _join_outputs(cell, pads, inner):
    """Label every output drain pad OUT and join the pads with the router inside the ring.

    Returns the OUT port as a list of (layer, DBox) pads in um.
    """
    for pad in pads:
        label(cell, "met1", "OUT", pad)
    route(cell, [Net("OUT", port_pins(cell, "OUT"))], area=inner.to_dtype(tech.DBU))
    return [("met1", pad.to_dtype(tech.DBU)) for pad in pads]


def mirror_1_to_n(device, w, l, outputs, kit="sky130A", layout=None, name=None):
    """A 1:N mirror of unit devices w by l um, the reference in the middle of one row.

    Every unit has its own diffusion, all at one pitch, with a dummy unit at
    each end tied to the supply.  Ports IN (the reference drain and every
    gate), OUT and VSS for an nfet or VDD for a pfet, which is also the ring.
    """
    outputs = _count("outputs", outputs, 1, MAX_OUTPUTS)
    default = lambda: f"{device}_mirror{outputs}_w{round(w * 1000)}_l{round(l * 1000)}"

    # Check the extent before the cell is made
    extent = lambda: ((outputs + 3) * (tech.um(l) + GATE_ALLOWANCE) + 2 * EXTENT_MARGIN,
                      tech.um(w) + 2 * EXTENT_MARGIN,
                      f"length {float(l):.10g} um of {outputs + 3} units", f"width {float(w):.10g} um")
    _check_fits(device, [(w, l)], kit, extent)
    layout, cell = open_cell(device, [(w, l)], kit, layout, name, default)
    kind = KINDS[device]

    # Draw the units in a row
    units = []
    x = 0
    for role in _roles(outputs):
        row = draw_row(cell, x, 0, [Gate(w, l, "top")], kind=kind, implant=False)
        units.append((role, row))
        x = row.right + UNIT_SPACE
    _implant(cell, [row for _, row in units], kind)
    active = [row for role, row in units if role != "dummy"]
    reference = units[_roles(outputs).index("reference")][1]

    # Join every active gate in li1 and tie the reference drain to it
    bars = [row.gate_li[0]["top"] for row in active]
    line = box(cell, "li1", bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)
    box(cell, "li1", reference.sd_li[1].left, reference.sd_li[1].top - LI_OVERLAP,
        reference.sd_li[1].right, line.top)

    # Tie each dummy gate to its drain
    for role, row in units:
        if role == "dummy":
            tie_gate_to_drain(cell, row.gate_li[0]["top"], row.sd_li[1])

    # Pad the reference and output drains
    input_pad = mcon_column(cell, reference.sd_li[1])
    label(cell, "met1", "IN", input_pad)
    output_pads = [mcon_column(cell, row.sd_li[1]) for role, row in units if role == "output"]

    # Ring the row and drop every source and dummy drain into it
    inner, supply = ring_structure(cell, kind)
    for role, row in units:
        columns = row.sd_li if role == "dummy" else row.sd_li[:1]
        for column in columns:
            box(cell, "li1", column.left, inner.bottom - TAP_HEIGHT // 2, column.right, column.bottom + LI_OVERLAP)

    # Route the output drains together
    ports = _ports(IN=input_pad, **{SUPPLIES[kind]: supply})
    ports["OUT"] = _join_outputs(cell, output_pads, inner)
    return Structure(layout, cell, MODELS[device], ports)


def cascode_mirror(device, source_w, source_l, cascode_w, cascode_l, outputs=1, kit="sky130A", layout=None,
                   name=None):
    """A cascoded 1:N mirror, each unit a source and a cascode on one contacted diffusion.

    The source gates hang on the reference cascode drain (the low-voltage
    cascode connection), so the cascode gates need their own bias on VCAS.
    Ports IN, OUT, VCAS and VSS for an nfet or VDD for a pfet, which is also
    the ring.
    """
    outputs = _count("outputs", outputs, 1, MAX_OUTPUTS)
    default = lambda: (f"{device}_cascode{outputs}_w{round(source_w * 1000)}_l{round(source_l * 1000)}"
                       f"_w{round(cascode_w * 1000)}_l{round(cascode_l * 1000)}")

    # Name the longer and the wider of the two gates for a structure too large
    def extent():
        units = outputs + 3
        longer = ("cascode", cascode_l) if cascode_l >= source_l else ("source", source_l)
        wider = ("cascode", cascode_w) if cascode_w >= source_w else ("source", source_w)
        return (units * (tech.um(source_l) + tech.um(cascode_l) + 2 * GATE_ALLOWANCE) + 2 * EXTENT_MARGIN,
                tech.um(wider[1]) + 2 * EXTENT_MARGIN,
                f"{longer[0]} length {float(longer[1]):.10g} um of {units} units",
                f"{wider[0]} width {float(wider[1]):.10g} um")

    _check_fits(device, [(source_w, source_l), (cascode_w, cascode_l)], kit, extent)
    layout, cell = open_cell(device, [(source_w, source_l), (cascode_w, cascode_l)], kit, layout, name, default)
    kind = KINDS[device]

    # Draw the units, source gates contacted below and cascode gates above
    units = []
    x = 0
    for role in _roles(outputs):
        gates = [Gate(source_w, source_l, "bottom"), Gate(cascode_w, cascode_l, "top")]
        row = draw_row(cell, x, 0, gates, kind=kind, implant=False)
        units.append((role, row))
        x = row.right + UNIT_SPACE
    _implant(cell, [row for _, row in units], kind)
    active = [row for role, row in units if role != "dummy"]
    reference = units[_roles(outputs).index("reference")][1]
    reference_drain = reference.sd_li[2]
    reference_middle = reference.sd_li[1]

    # Join the source gates below the row, reaching under the reference drain
    lower = [row.gate_li[0]["bottom"] for row in active]
    input_line = box(cell, "li1", lower[0].left, lower[0].bottom,
                     max(lower[-1].right, reference_drain.right), lower[0].top)

    # Join the cascode gates above the row, reaching over the reference middle node
    upper = [row.gate_li[1]["top"] for row in active]
    bias_line = box(cell, "li1", min(upper[0].left, reference_middle.left), upper[0].bottom,
                    upper[-1].right, upper[0].top)
    bias_pad = _pad(cell, bias_line, reference_middle.left)
    label(cell, "met1", "VCAS", bias_pad)

    # Bring the reference drain down to the source gate line
    input_pad = mcon_column(cell, reference_drain)
    box(cell, "mcon", reference_drain.left, input_line.bottom, reference_drain.left + MCON,
        input_line.bottom + MCON)
    box(cell, "met1", input_pad.left, input_line.bottom - M1_END, input_pad.right, input_pad.bottom + LI_OVERLAP)
    label(cell, "met1", "IN", input_pad)

    # Pad the output drains
    output_pads = [mcon_column(cell, row.sd_li[2]) for role, row in units if role == "output"]

    # Tie each dummy's gates to its own diffusion
    dummies = [row for role, row in units if role == "dummy"]
    for row in dummies:
        tie_gate_to_drain(cell, row.gate_li[1]["top"], row.sd_li[2])

    # Ring the row and drop sources and every dummy node into it
    inner, supply = ring_structure(cell, kind)
    floor = inner.bottom - TAP_HEIGHT // 2
    for role, row in units:
        columns = row.sd_li if role == "dummy" else row.sd_li[:1]
        for column in columns:
            pad = mcon_column(cell, column)
            box(cell, "met1", pad.left, floor, pad.right, pad.bottom + LI_OVERLAP)
    for row in dummies:
        bar = row.gate_li[0]["bottom"]
        box(cell, "li1", bar.left, floor, bar.right, bar.top)

    # Route the output drains together
    ports = _ports(IN=input_pad, VCAS=bias_pad, **{SUPPLIES[kind]: supply})
    ports["OUT"] = _join_outputs(cell, output_pads, inner)
    return Structure(layout, cell, MODELS[device], ports)


def matched_pair(device, w, l, kit="sky130A", layout=None, name=None):
    """A matched pair of two fingers w by l um a side, interdigitated ABBA on a common source.

    The diffusion columns run DA, S, DB, S, DA, and a poly dummy sits at each
    end at the pitch of the gates.  The A gates are contacted below the row and
    the B gates above it.  Ports DA, DB, GA, GB, S and VSS for an nfet or VDD
    for a pfet, which is the ring and the bulk.
    """
    default = lambda: f"{device}_pair_w{round(w * 1000)}_l{round(l * 1000)}"

    # Check the extent before the cell is made
    extent = lambda: (6 * (tech.um(l) + GATE_ALLOWANCE) + 2 * EXTENT_MARGIN, tech.um(w) + 2 * EXTENT_MARGIN,
                      f"length {float(l):.10g} um of 4 fingers and 2 dummies", f"width {float(w):.10g} um")
    _check_fits(device, [(w, l)], kit, extent)
    layout, cell = open_cell(device, [(w, l)], kit, layout, name, default)
    kind = KINDS[device]

    # Draw the four fingers with their dummies
    ends = {"A": "bottom", "B": "top"}
    gates = [Gate(w, l, ends[side]) for side in "ABBA"]
    inner_length = SD_END + DUMMY_GAP
    row = draw_row(cell, 0, 0, gates, kind=kind, join_bars=True, inner=inner_length)
    length = tech.um(l)
    extension = tech.rule("poly.8")
    height = tech.um(w)
    left_dummy = box(cell, "poly", row.left - DUMMY_GAP - length, -extension, row.left - DUMMY_GAP,
                     height + extension)
    right_dummy = box(cell, "poly", row.right + DUMMY_GAP, -extension, row.right + DUMMY_GAP + length,
                      height + extension)
    columns = row.sd_li

    # Join the A gates below the row and the B gates above it, each out to a pad past its dummy
    lower = row.gate_li[0]["bottom"]
    upper = row.gate_li[1]["top"]
    reach = 3 * MCON
    a_line = box(cell, "li1", lower.left, lower.bottom, right_dummy.right + reach, lower.top)
    b_line = box(cell, "li1", left_dummy.left - reach, upper.bottom, row.gate_li[2]["top"].right, upper.top)
    a_pad = _pad(cell, a_line, right_dummy.right + MCON)
    b_pad = _pad(cell, b_line, left_dummy.left - 2 * MCON)

    # Bring the B drain up past the B gate line
    pads = [mcon_column(cell, column) for column in columns]
    b_drain = box(cell, "met1", pads[2].left, pads[2].bottom, pads[2].right,
                  tech.snap_up(b_line.top + METAL_SPACE + STRAP_HEIGHT))

    # Label the ports, the A drains and the sources on both of their columns
    for text, shape in (("DA", pads[0]), ("DA", pads[4]), ("DB", b_drain), ("GA", a_pad), ("GB", b_pad),
                        ("S", pads[1]), ("S", pads[3])):
        label(cell, "met1", text, shape)

    # Route the sources and the A drains about the row, then ring the pair
    area = cell.bbox().enlarged(PAIR_MARGIN, PAIR_MARGIN).to_dtype(tech.DBU)
    route(cell, [Net(name, port_pins(cell, name)) for name in ("S", "DA")], area=area)
    _, supply = ring_structure(cell, kind)
    ports = _ports(DB=b_drain, GA=a_pad, GB=b_pad, **{SUPPLIES[kind]: supply})
    ports["DA"] = [("met1", pads[index].to_dtype(tech.DBU)) for index in (0, 4)]
    ports["S"] = [("met1", pads[index].to_dtype(tech.DBU)) for index in (1, 3)]
    return Structure(layout, cell, MODELS[device], ports)


from kiepair.place.array import Unit, common_centroid, mos_unit, row_order, unit_array  # noqa: E402

__all__ = ["MAX_OUTPUTS", "SUPPLIES", "Structure", "open_cell", "ring_structure", "tie_gate_to_drain",
           "mirror_1_to_n", "cascode_mirror", "matched_pair", "Unit", "common_centroid", "mos_unit", "row_order",
           "unit_array"]

# MOS device generators

from dataclasses import dataclass, field

import klayout.db as db

from kiepair import tech
from kiepair.draw import box, check_layout, contact_row, label, layer, new_layout
from kiepair.wire import M1_ENCLOSURE, MCON, mcon_column

MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}
KINDS = {"nfet_01v8": "n", "pfet_01v8": "p"}

GATE_CONTACTS = ("top", "bottom", "both", "none")

# A whole device cell needs a gate contact to label G
DEVICE_GATES = ("top", "bottom", "both")

# Contacted row dimensions
LICON = tech.rule("licon.3")
LICON_SPACE = tech.rule("licon.2")
GATE_ROW_GAP = tech.rule("licon.14")
P_GATE_ROW_GAP = max(GATE_ROW_GAP, tech.rule("licon.9 + psdm.5a"))
BAR_ENCLOSURE = tech.rule("licon.8a")
STEP_WIDE = tech.rule("poly.7")

# Keep one grid step above the minimum where a rule would otherwise be met
# exactly on both sides of a shape.
MARGIN = tech.GRID
STEP_NARROW = tech.rule("poly.4") + MARGIN
SD_END = tech.rule("licon.11") + LICON + tech.rule("licon.5c") + MARGIN
SD_INNER = max(2 * tech.rule("licon.11") + LICON, SD_END)

# Extent allowances in nm.  A gate with its sources, drains and the space to
# the next unit takes at most its length and 900 nm, and bars, pads, routes
# and rings reach less than 3 um past the row, so the sum of the gates'
# lengths and allowances and EXTENT_MARGIN on each side bound a structure.
GATE_ALLOWANCE = 1000
EXTENT_MARGIN = 10000


@dataclass
class Gate:
    w: float
    l: float
    contact: str = "top"


@dataclass
class Row:
    """What a drawn row of gates leaves for wiring, in database units."""
    diff: list = field(default_factory=list)
    sd_li: list = field(default_factory=list)
    gate_li: list = field(default_factory=list)
    gate_poly: list = field(default_factory=list)
    top: int = 0
    bottom: int = 0
    left: int = 0
    right: int = 0


@dataclass
class Device:
    """A drawn device, with its terminal shapes in um as {name: [(layer, DBox)]}."""
    layout: object
    cell: object
    model: str
    w: float
    l: float
    fingers: int
    terminals: dict


def check_size(model, w, l, fingers=1, kit="sky130A"):
    """Refuse sizes the kit can't build, naming the parameter and the rule."""
    tech.check_kit(kit)
    if model not in MODELS:
        raise ValueError(f"unknown device {model!r}: kiepair draws {', '.join(MODELS)}")
    limits = tech.DEVICE_LIMITS[MODELS[model]]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    w = tech.number("width", w)
    l = tech.number("length", l)
    if w < limits["w_min"] - 1e-9:
        raise ValueError(f"width {w} um is below the {model} minimum of {limits['w_min']} um (diff/tap.2)")
    if l < limits["l_min"] - 1e-9:
        raise ValueError(f"length {l} um is below the {model} minimum of {limits['l_min']} um (poly.1a)")
    tech.grid_units("width", w)
    tech.grid_units("length", l)


def check_extent(width, height, across, up):
    """Refuse a structure whose estimated width or height in nm reaches the coordinate limit.

    across and up name the sizes that set the width and the height.  Every
    structure is drawn from the origin and its estimate covers both sides of
    it, so no drawn coordinate lies farther from the origin than the estimate.
    """
    limit = int(tech.to_um(tech.COORDINATE_LIMIT))
    for extent, cause, side in ((width, across, "wide"), (height, up, "high")):
        if extent >= tech.COORDINATE_LIMIT:
            raise ValueError(f"{cause} makes the structure {tech.to_um(extent):.10g} um {side}, "
                             f"beyond the layout's coordinate range of {limit} um")


def _sd_lengths(gates, inner=0):
    """Lengths of the source and drain regions between and beside the gates."""
    lengths = [SD_END]
    for left, right in zip(gates, gates[1:]):
        if left.w == right.w:
            lengths.append(max(SD_INNER, inner))
        else:
            lengths.append(max(SD_INNER, STEP_NARROW + STEP_WIDE, inner))
    lengths.append(SD_END)
    return lengths


def draw_row(cell, x0, y0, gates, kind="n", implant=True, join_bars=False, bar_inset=0, inner=0):
    """Draw gates along one diffusion with every source and drain contacted.

    Diffusions are aligned at the bottom edge y0.  A narrower gate next to a
    wider one gets a stepped diffusion, with the step kept 80 nm from the
    narrow gate (poly.4) and 250 nm from the wide one (poly.7).  join_bars
    joins the contact bars of neighbouring gates contacted at the same end,
    and inner widens the diffusion between gates to at least that length.
    """
    row = Row()
    widths = [tech.um(gate.w) for gate in gates]
    lengths = [tech.um(gate.l) for gate in gates]
    sd = _sd_lengths(gates, inner)
    top = max(widths)

    # Place gates
    x = x0 + sd[0]
    gate_x = []
    for length, space in zip(lengths, sd[1:]):
        gate_x.append((x, x + length))
        x += length + space
    right = x
    row.left, row.right = x0, right

    # Draw diffusion, stepped where widths differ
    pieces = []
    edges = [x0] + [edge for pair in gate_x for edge in pair] + [right]
    for index in range(len(gates) + 1):
        region_left, region_right = edges[2 * index], edges[2 * index + 1]
        left_w = widths[index - 1] if index > 0 else None
        right_w = widths[index] if index < len(gates) else None
        if left_w is None or right_w is None or left_w == right_w:
            pieces.append((region_left, region_right, left_w or right_w))
        elif left_w < right_w:
            pieces.append((region_left, region_left + STEP_NARROW, left_w))
            pieces.append((region_left + STEP_NARROW, region_right, right_w))
        else:
            pieces.append((region_left, region_right - STEP_NARROW, left_w))
            pieces.append((region_right - STEP_NARROW, region_right, right_w))
        if index < len(gates):
            pieces.append((gate_x[index][0], gate_x[index][1], widths[index]))
    diff = db.Region()
    for left, rightmost, width in pieces:
        diff.insert(db.Box(left, y0, rightmost, y0 + width))
    diff.merge()
    cell.shapes(layer(cell.layout(), "diff")).insert(diff)
    row.diff = list(diff.each())

    # Contact every source and drain
    for index in range(len(gates) + 1):
        region_left, region_right = edges[2 * index], edges[2 * index + 1]
        heights = [widths[k] for k in (index - 1, index) if 0 <= k < len(gates)]
        height = min(heights)
        centre = (region_left + region_right) // 2
        centre -= centre % tech.GRID
        licon_left = centre - LICON // 2
        licon_left -= licon_left % tech.GRID
        margin = tech.rule("licon.5c")
        rows = contact_row(y0 + margin, y0 + height - margin, LICON, LICON_SPACE)
        if not rows:
            raise ValueError(f"width {height} nm leaves no room for a contact (licon.5c)")
        for bottom in rows:
            box(cell, "licon1", licon_left, bottom, licon_left + LICON, bottom + LICON)
        li = box(cell, "li1", licon_left, rows[0] - BAR_ENCLOSURE,
                 licon_left + LICON, rows[-1] + LICON + BAR_ENCLOSURE)
        row.sd_li.append(li)

    # Draw gates with their contact bars
    poly_extension = tech.rule("poly.8")
    gap = GATE_ROW_GAP if kind == "n" else P_GATE_ROW_GAP
    bar_top_licon = y0 + top + gap
    bar_bottom_licon = y0 - gap - LICON
    bars = {"top": [], "bottom": []}
    for index, ((left, rightmost), gate) in enumerate(zip(gate_x, gates)):
        if gate.contact not in GATE_CONTACTS:
            raise ValueError(f"gate contact must be {', '.join(GATE_CONTACTS)}, not {gate.contact!r}")
        width = widths[index]
        upper = y0 + width + poly_extension
        lower = y0 - poly_extension
        if gate.contact in ("top", "both"):
            upper = bar_top_licon + LICON + BAR_ENCLOSURE
        if gate.contact in ("bottom", "both"):
            lower = bar_bottom_licon - BAR_ENCLOSURE
        row.gate_poly.append(box(cell, "poly", left, lower, rightmost, upper))
        for end in ("top", "bottom"):
            if gate.contact in (end, "both"):
                bars[end].append((index, left, rightmost))
    row.gate_li = [dict() for _ in gates]
    for end, entries in bars.items():
        if not entries:
            continue
        licon_bottom = bar_top_licon if end == "top" else bar_bottom_licon
        groups = [[entry] for entry in entries]
        if join_bars:
            groups = [[entries[0]]]
            for entry in entries[1:]:
                if entry[0] == groups[-1][-1][0] + 1:
                    groups[-1].append(entry)
                else:
                    groups.append([entry])
        for group in groups:
            _gate_bar(cell, row, group, licon_bottom, end, bar_inset)

    row.top = bar_top_licon + LICON + BAR_ENCLOSURE if bars["top"] else y0 + top + poly_extension
    row.bottom = bar_bottom_licon - BAR_ENCLOSURE if bars["bottom"] else y0 - poly_extension

    # Cover with implant
    if implant:
        grow = tech.rule("nsd.5a" if kind == "n" else "psd.5a")
        extent = diff.bbox().enlarged(grow, grow)
        box(cell, "nsdm" if kind == "n" else "psdm", extent.left, extent.bottom, extent.right, extent.top)
    return row


def _gate_bar(cell, row, group, licon_bottom, end, inset):
    """Poly bar, contacts and li1 over one gate or a joined group of gates."""
    enclosure = tech.rule("licon.8")
    left = group[0][1]
    right = group[-1][2]
    minimum = LICON + 2 * enclosure
    if right - left < minimum:
        centre = (left + right) // 2
        left = centre - minimum // 2
        left -= left % tech.GRID
        right = left + minimum
    bar_bottom = licon_bottom - BAR_ENCLOSURE
    bar_top = licon_bottom + LICON + BAR_ENCLOSURE
    box(cell, "poly", left, bar_bottom, right, bar_top)

    # Keep contacts off the ends of a long gate when asked
    margin = inset if right - left - 2 * inset >= LICON else enclosure
    margin = max(enclosure, margin)
    columns = contact_row(left + margin, right - margin, LICON, LICON_SPACE)
    if not columns:
        raise ValueError("gate leaves no room for its contact (licon.8)")
    for column in columns:
        box(cell, "licon1", column, licon_bottom, column + LICON, licon_bottom + LICON)
    npc = 100
    npc_left = min(columns[0] - npc, (columns[0] + columns[-1] + LICON) // 2 - tech.rule("npc.1") // 2)
    npc_left -= npc_left % tech.GRID
    npc_right = max(columns[-1] + LICON + npc, npc_left + tech.rule("npc.1"))
    box(cell, "npc", npc_left, licon_bottom - npc, npc_right, licon_bottom + LICON + npc)
    li = box(cell, "li1", columns[0] - 100, licon_bottom, columns[-1] + LICON + 100, licon_bottom + LICON)
    for index, _, _ in group:
        row.gate_li[index][end] = li


def _device_cell(model, w, l, fingers, gate, dummies, kit, layout, name):
    check_size(model, w, l, fingers, kit)
    if gate not in DEVICE_GATES:
        raise ValueError(f"gate contact must be {', '.join(DEVICE_GATES)}, not {gate!r}")
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be True or False, not {dummies!r}")

    # Check the extent before the cell is made
    poly_lines = fingers + 2 * dummies
    check_extent(poly_lines * (tech.um(l) + GATE_ALLOWANCE) + 2 * EXTENT_MARGIN, tech.um(w) + 2 * EXTENT_MARGIN,
                 f"length {float(l):.10g} um of {fingers} finger{'s' * (fingers > 1)}{' and 2 dummies' * dummies}",
                 f"width {float(w):.10g} um")

    if layout is None:
        layout = new_layout()
    check_layout(layout)
    kind = KINDS[model]
    if name is None:
        name = f"{model}_w{round(w * 1000)}_l{round(l * 1000)}_f{fingers}_{gate}{'_dummies' if dummies else ''}"
    if not isinstance(name, str) or not name.isidentifier():
        raise ValueError(f"cell name must be a word of letters, digits and underscores, not {name!r}")
    if layout.has_cell(name):
        raise ValueError(f"layout already holds a cell {name}")
    cell = layout.create_cell(name)
    gates = [Gate(w, l, gate) for _ in range(fingers)]
    row = draw_row(cell, 0, 0, gates, kind=kind, join_bars=True)

    # Add end poly dummies
    if dummies:
        length = tech.um(l)
        gap = tech.rule("poly.4") + tech.GRID
        height = tech.um(w)
        extension = tech.rule("poly.8")
        box(cell, "poly", row.left - gap - length, -extension, row.left - gap, height + extension)
        box(cell, "poly", row.right + gap, -extension, row.right + gap + length, height + extension)

    # Put the p diffusion in its own n-well
    if kind == "p":
        enclosure = tech.rule("diff/tap.8")
        well = db.Region(row.diff).bbox().enlarged(enclosure, enclosure)
        shortfall = tech.snap_up(max(0, tech.rule("nwell.1") - well.height()) // 2)
        box(cell, "nwell", well.left, well.bottom - shortfall, well.right, well.top + shortfall)

    straps = _strap(cell, row)
    for terminal, shape in straps.items():
        label(cell, "met1", terminal, shape)
    terminals = {
        "S": [("li1", shape) for shape in row.sd_li[0::2]] + [("met1", straps["S"])],
        "D": [("li1", shape) for shape in row.sd_li[1::2]] + [("met1", straps["D"])],
        "G": [("li1", shape) for shape in _gate_bars(row)] + [("met1", straps["G"])],
    }
    terminals = {name: [(metal, shape.to_dtype(tech.DBU)) for metal, shape in shapes]
                 for name, shapes in terminals.items()}
    return Device(layout, cell, MODELS[model], w, l, fingers, terminals)


def _gate_bars(row):
    bars = []
    for end in ("top", "bottom"):
        if end in row.gate_li[0]:
            bars.append(row.gate_li[0][end])
    return bars


def _strap(cell, row):
    """Join sources below the row and drains above it in met1, and bring the gate out on the left.

    Returns the S and D straps and the G pad, in database units.
    """
    space = tech.rule("m1.2")
    pads = [mcon_column(cell, column) for column in row.sd_li]
    sources, drains = pads[0::2], pads[1::2]

    # Join sources under the lowest drain pad and drains over the highest source pad
    source_top = min(pad.bottom for pad in drains) - space
    drain_bottom = max(pad.top for pad in sources) + space
    height = MCON + 2 * M1_ENCLOSURE
    straps = {}
    for name, group, low, high in (("S", sources, source_top - height, source_top),
                                   ("D", drains, drain_bottom, drain_bottom + height)):
        left, right = group[0].left, group[-1].right
        straps[name] = box(cell, "met1", left, low, right, high)
        for pad in group:
            box(cell, "met1", pad.left, min(pad.bottom, low), pad.right, max(pad.top, high))

    # Bring the gate bars out to a pad left of the first source
    bars = _gate_bars(row)
    pad_right = sources[0].left - space - M1_ENCLOSURE
    pad_left = pad_right - MCON
    li_left = pad_left
    for bar in bars:
        box(cell, "li1", li_left, bar.bottom, bar.left + tech.GRID, bar.top)
    if len(bars) == 2:
        box(cell, "li1", li_left, bars[1].bottom, li_left + MCON, bars[0].top)
    first = bars[0]
    li = db.Box(pad_left, first.bottom, pad_left + MCON, first.top)
    straps["G"] = mcon_column(cell, li)
    return straps


def nfet(w, l, fingers=1, gate="top", dummies=False, kit="sky130A", layout=None, name=None):
    """An nfet_01v8 of finger width w and length l in um, its fingers strapped and labelled S, D and G."""
    return _device_cell("nfet_01v8", w, l, fingers, gate, dummies, kit, layout, name)


def pfet(w, l, fingers=1, gate="top", dummies=False, kit="sky130A", layout=None, name=None):
    """A pfet_01v8 of finger width w and length l in um in its own n-well, strapped and labelled as nfet."""
    return _device_cell("pfet_01v8", w, l, fingers, gate, dummies, kit, layout, name)

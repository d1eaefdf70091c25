# dac6 cells

import os
from dataclasses import dataclass

import klayout.db as db

from kiepair import tech
from kiepair.devices import MODELS, Gate, check_size, draw_row
from kiepair.draw import box, label, new_layout, write_gds
from kiepair.netlist import Mos, Subcircuit, write
from kiepair.place import LI_OVERLAP, ring_structure
from kiepair.place.array import BAR_HEIGHT, BUS_PITCH, BUS_WIDTH, OVERRUN, TRACK_WIDTH, bus_floor, common_centroid
from kiepair.rings import STRIP_IMPLANT, TAP_HEIGHT, draw_tap_strip
from kiepair.wire import M1_ENCLOSURE, MCON, mcon_column, mcon_row, via_cut

NFET = MODELS["nfet_01v8"]


@dataclass(frozen=True)
class UnitSize:
    """W and L in um of the unit source M_S and its cascode M_C."""
    source_w: float
    source_l: float
    cascode_w: float
    cascode_l: float

    def __post_init__(self):
        check_size("nfet_01v8", self.source_w, self.source_l)
        check_size("nfet_01v8", self.cascode_w, self.cascode_l)

    @property
    def label(self):
        return (f"M_S {self.source_w:g}/{self.source_l:g}, "
                f"M_C {self.cascode_w:g}/{self.cascode_l:g}")


@dataclass(frozen=True)
class Frame:
    """Outline and row lines of a unit cell in nm, each line as (bottom, top) of its met1."""
    width: int
    height: int
    vss_line: tuple
    vbn_line: tuple
    vcas_line: tuple


# Unit sizes
UNIT = UnitSize(2.4, 7.0, 2.4, 0.5)
BIAS_W, BIAS_L = 0.42, 1.75
REFERENCE_UNITS = 16

# Binary weights of the array, bit 0 at its centre
BITS = 6
WEIGHTS = [2 ** bit for bit in range(BITS)]
ARRAY_ROWS, ARRAY_COLUMNS = 7, 9
BIT_NETS = [f"N{bit}" for bit in range(BITS)]
ARRAY_PORTS = BIT_NETS + ["IREF", "ICAS", "VSS"]

# Unit cell placement in nm
ROW_X = 295
DIFF_Y = 1010
BIAS_CELL_WIDTH = 3000
BIAS_ROW_X = 460

# A row line overhangs its gate bar by this much, and the cell top clears the VCAS line by TOP_SPACE
LINE_OVERHANG = 30
TOP_SPACE = 200
FRAME_STEP = 50

KINDS = ("unit", "reference", "dummy", "capacitor", "array")

# Bit risers of the array in nm: the unit arrays' tracks, bars and buses, with
# the tracks at a wider pitch and the rightmost TRACK_END from the cell's right edge
TRACK_PITCH = 460
TRACK_END = 1100

# VSS met2 grid on every column edge, and the VBN and VCAS spines left of the array
GRID_WIDTH = 600
SPINE_WIDTH = 400
SPINE_GAP = 400


def _gates(size):
    return [Gate(size.source_w, size.source_l, "bottom"), Gate(size.cascode_w, size.cascode_l, "top")]


def _round_up(value, step):
    return -(-value // step) * step


def track_centres(frame):
    """x of each bit's met2 track in a unit frame, bit 0 leftmost."""
    right = frame.width - TRACK_END
    return [right - (BITS - 1 - bit) * TRACK_PITCH for bit in range(BITS)]


def bar_box(frame):
    """The met1 bar of an array unit, from the leftmost track to the drain pad, between the gate lines."""
    middle = (frame.vbn_line[1] + frame.vcas_line[0]) // 2 // tech.GRID * tech.GRID
    left = track_centres(frame)[0] - tech.rule("via.1a_a") // 2 - tech.rule("via.5a")
    return db.Box(left, middle - BAR_HEIGHT // 2, frame.width, middle + BAR_HEIGHT // 2)


def unit_frame(size=UNIT):
    """The frame of a unit cell of the given sizes, read from a row drawn in a scratch layout."""
    if not isinstance(size, UnitSize):
        raise ValueError(f"size must be a UnitSize, not {size!r}")
    layout = new_layout()
    scratch = layout.create_cell("probe")
    row = draw_row(scratch, ROW_X, DIFF_Y, _gates(size), implant=False, bar_inset=300)
    source_bar = row.gate_li[0]["bottom"]
    cascode_bar = row.gate_li[1]["top"]
    strap = draw_tap_strip(scratch, 0, row.right + ROW_X, 0)
    vcas = (cascode_bar.bottom - LINE_OVERHANG, cascode_bar.top + LINE_OVERHANG)

    # Keep the cascode's gate contacts off the tap strip of the row above
    top = max(vcas[1] + TOP_SPACE, cascode_bar.top + tech.rule("licon.9 + psdm.5a"))
    return Frame(width=_round_up(row.right + ROW_X, FRAME_STEP), height=_round_up(top, FRAME_STEP),
                 vss_line=(strap.met1.bottom, strap.met1.top),
                 vbn_line=(source_bar.bottom - LINE_OVERHANG, source_bar.top + LINE_OVERHANG), vcas_line=vcas)


def unit_area(size):
    """Area in um2 of the drawn unit cell of the given sizes, its share of the tap strip included."""
    frame = unit_frame(size)
    return tech.to_um(frame.width) * tech.to_um(frame.height)


FRAME = unit_frame(UNIT)
CELL_WIDTH = FRAME.width
CELL_HEIGHT = FRAME.height
VSS_LINE = FRAME.vss_line
VBN_LINE = FRAME.vbn_line
VCAS_LINE = FRAME.vcas_line


def _lines(cell, width, frame):
    """Tap strip and the three row lines shared by every cell of the row."""
    strap = draw_tap_strip(cell, 0, width, 0)
    box(cell, "met1", 0, frame.vbn_line[0], width, frame.vbn_line[1])
    box(cell, "met1", 0, frame.vcas_line[0], width, frame.vcas_line[1])
    return strap


def unit_cell(layout, kind="unit", size=UNIT):
    """The unit source M_S with its cascode M_C, in one of five wirings.

    unit: gates on VBN and VCAS, cascode drain on D.  reference: the same with
    D strapped to VBN (low-voltage cascode input).  dummy: every terminal and
    the shared diffusion on VSS.  capacitor: shared diffusion and both ends on
    VSS, gates on VBN and VCAS, so M_S and M_C act as MOS capacitors.  array:
    the unit without labels, its drain pad run out on a met1 bar under the
    bit tracks of the array.
    """
    if kind not in KINDS:
        raise ValueError(f"unit cell kind must be one of {', '.join(KINDS)}, not {kind!r}")
    frame = unit_frame(size)
    name = "dac6_unit" if kind == "unit" else f"dac6_unit_{kind}"
    if size != UNIT:
        name += "_" + f"{size.source_w:g}_{size.source_l:g}_{size.cascode_w:g}_{size.cascode_l:g}".replace(".", "p")
    cell = layout.create_cell(name)
    strap = _lines(cell, frame.width, frame)
    row = draw_row(cell, ROW_X, DIFF_Y, _gates(size), implant=False, bar_inset=300)
    extent = db.Region(row.diff).bbox()
    box(cell, "nsdm", 0, extent.bottom - tech.rule("nsd.5a"), frame.width, extent.top + tech.rule("nsd.5a"))
    source, middle, drain = row.sd_li
    source_gate = row.gate_li[0]["bottom"]
    cascode_gate = row.gate_li[1]["top"]

    # Tie the source to the tap strip in li1
    box(cell, "li1", source.left, strap.li.bottom, source.right, source.bottom + tech.GRID)

    if kind in ("unit", "reference", "array"):
        mcon_row(cell, source_gate)
        mcon_row(cell, cascode_gate)
        pad = mcon_column(cell, drain, frame.vbn_line[1] + tech.rule("m1.2"), frame.vcas_line[0] - tech.rule("m1.2"))
        if kind == "reference":
            box(cell, "met1", pad.left, frame.vbn_line[0], pad.right, pad.bottom + tech.GRID)
        elif kind == "array":
            bar = bar_box(frame)
            box(cell, "met1", bar.left, bar.bottom, pad.right, bar.top)
        else:
            label(cell, "met1", "D", pad)
    else:
        # Strap the diffusions together across the middle of the cell
        floor = frame.vbn_line[1] + tech.rule("m1.2")
        ceiling = frame.vcas_line[0] - tech.rule("m1.2")
        pads = [mcon_column(cell, column, floor, ceiling) for column in (source, middle, drain)]
        low = max(pad.bottom for pad in pads)
        box(cell, "met1", pads[0].left, low, pads[-1].right, low + MCON + 2 * M1_ENCLOSURE)
        if kind == "dummy":
            box(cell, "li1", source_gate.left, strap.li.bottom, source_gate.right, source_gate.top)
            box(cell, "li1", drain.left, drain.top - LI_OVERLAP, drain.right, cascode_gate.top)
            box(cell, "li1", cascode_gate.left, cascode_gate.bottom, drain.right, cascode_gate.top)
        else:
            mcon_row(cell, source_gate)
            mcon_row(cell, cascode_gate)

    if kind == "unit":
        label(cell, "met1", "VBN", db.Box(0, frame.vbn_line[0], frame.width, frame.vbn_line[1]))
        label(cell, "met1", "VCAS", db.Box(0, frame.vcas_line[0], frame.width, frame.vcas_line[1]))
        label(cell, "met1", "VSS", strap.met1)
    return cell


def bias_device_cell(layout, width=BIAS_CELL_WIDTH, name="dac6_bias_mb"):
    """The diode-connected M_B that sets VCAS from ICAS, in a frame width nm wide."""
    check_size("nfet_01v8", BIAS_W, BIAS_L)
    cell = layout.create_cell(name)
    strap = _lines(cell, width, FRAME)
    row = draw_row(cell, BIAS_ROW_X, DIFF_Y, [Gate(BIAS_W, BIAS_L, "top")], implant=False)
    extent = db.Region(row.diff).bbox()
    box(cell, "nsdm", 0, extent.bottom - tech.rule("nsd.5a"), width, extent.top + tech.rule("nsd.5a"))
    source, drain = row.sd_li
    gate = row.gate_li[0]["top"]

    # Tie source down, gate to drain, and gate up to the VCAS line
    box(cell, "li1", source.left, strap.li.bottom, source.right, source.bottom + tech.GRID)
    box(cell, "li1", gate.right - 200, drain.top - 100, drain.right, gate.top)
    mcon_row(cell, gate)
    box(cell, "met1", gate.left, gate.bottom - M1_ENCLOSURE, gate.right, VCAS_LINE[1])
    return cell


def bias_cell(layout, cells=None):
    """Reference units, M_B and the bias capacitors between two dummies."""
    cells = cells or {}
    for kind in ("reference", "dummy", "capacitor"):
        if kind not in cells:
            cells[kind] = unit_cell(layout, kind)
    if "mb" not in cells:
        cells["mb"] = bias_device_cell(layout)
    top = layout.create_cell("dac6_bias")
    order = ["dummy"] + ["reference"] * REFERENCE_UNITS + ["capacitor", "mb", "dummy"]
    x = 0
    for kind in order:
        top.insert(db.CellInstArray(cells[kind].cell_index(), db.Trans(x, 0)))
        x += BIAS_CELL_WIDTH if kind == "mb" else FRAME.width
    width = x
    label(top, "met1", "IREF", db.Box(0, VBN_LINE[0], width, VBN_LINE[1]))
    label(top, "met1", "ICAS", db.Box(0, VCAS_LINE[0], width, VCAS_LINE[1]))
    label(top, "met1", "VSS", db.Box(0, VSS_LINE[0], width, VSS_LINE[1]))
    return top


def bias_rows(columns):
    """Kinds of the cells of the array's bias slice, a list a row from the bottom up.

    The upper row holds as many reference units as fit between two dummies,
    beside the array's bottom dummy row, and the lower row the rest with the
    capacitors and M_B, filled out with dummies.
    """
    inside = columns - 2
    upper = min(REFERENCE_UNITS, inside)
    lower = ["reference"] * (REFERENCE_UNITS - upper) + ["capacitor", "mb"]
    if len(lower) > inside:
        raise ValueError(f"{REFERENCE_UNITS} reference units, the capacitors and M_B need more than two rows "
                         f"of {columns} cells")
    return [["dummy"] + lower + ["dummy"] * (columns - 1 - len(lower)),
            ["dummy"] + ["reference"] * upper + ["dummy"] * (columns - 1 - upper)]


def array_cell(layout, size=UNIT):
    """The 63 units of dac6 in a common-centroid grid with a dummy ring, the bias slice below, in one ring.

    Bit k's drains rise on met2 tracks, one a bit in every column, to a met3
    bus N{k} over the bottom dummy row.  Every active unit sees the same
    tracks and bar over its gates, so the bits differ in no metal.  VBN and
    VCAS run along every row to two met2 spines left of the array, labelled
    IREF and ICAS, and VSS runs on every row's tap strip, a met2 grid on the
    column edges and the ring.
    """
    frame = unit_frame(size)
    pitch = (tech.to_um(frame.width), tech.to_um(frame.height))
    table = common_centroid(ARRAY_ROWS, ARRAY_COLUMNS, WEIGHTS, pitch)
    active = unit_cell(layout, "array", size)
    dummy = unit_cell(layout, "dummy", size)
    reference = unit_cell(layout, "reference", size)
    capacitor = unit_cell(layout, "capacitor", size)
    bias = bias_device_cell(layout, frame.width, "dac6_array_mb")
    cell = layout.create_cell("dac6_array")
    columns = ARRAY_COLUMNS + 2
    rows = ARRAY_ROWS + 2
    width = columns * frame.width

    # Place the bias slice along the bottom, its references next to the array
    parts = {"dummy": dummy, "reference": reference, "capacitor": capacitor, "mb": bias}
    slice_rows = bias_rows(columns)
    for row, kinds in enumerate(slice_rows):
        for column, kind in enumerate(kinds):
            cell.insert(db.CellInstArray(parts[kind].cell_index(), db.Trans(column * frame.width, row * frame.height)))
    floor = len(slice_rows)

    # Place the units above it, dummies all round
    units = {}
    for row in range(rows):
        for column in range(columns):
            inside = 1 <= row <= ARRAY_ROWS and 1 <= column <= ARRAY_COLUMNS
            origin = (column * frame.width, (row + floor) * frame.height)
            cell.insert(db.CellInstArray((active if inside else dummy).cell_index(), db.Trans(*origin)))
            if inside:
                units[(row - 1, column - 1)] = origin

    # Join each unit's bar to its own bit's track
    tracks = track_centres(frame)
    bar = bar_box(frame)
    for (row, column), (x, y) in sorted(units.items()):
        bit = table[row][column]
        via_cut(cell, "via", x + tracks[bit], y + bar.center().y)

    # Draw one met3 bus a bit over the bottom dummy row
    lowest = floor * frame.height + bus_floor(frame.height, BITS)
    left_track = frame.width + tracks[0] - TRACK_WIDTH // 2 - OVERRUN
    right_track = ARRAY_COLUMNS * frame.width + tracks[-1] + TRACK_WIDTH // 2 + OVERRUN
    buses = []
    for bit in range(BITS):
        bottom = lowest + bit * BUS_PITCH
        buses.append(box(cell, "met3", left_track, bottom, right_track, bottom + BUS_WIDTH))
        label(cell, "met3", BIT_NETS[bit], buses[-1])

    # Run every track from the buses to the top dummy row, with a via2 on its own bus
    lines = rows + floor
    top = lines * frame.height
    for column in range(1, ARRAY_COLUMNS + 1):
        for bit, centre in enumerate(tracks):
            x = column * frame.width + centre
            box(cell, "met2", x - TRACK_WIDTH // 2, lowest - OVERRUN, x + TRACK_WIDTH // 2, top)
            via_cut(cell, "via2", x, buses[bit].center().y)

    # Draw the VSS grid on every column edge, down to each row's tap strip
    strip = (frame.vss_line[0] + frame.vss_line[1]) // 2
    for column in range(columns + 1):
        x = column * frame.width
        box(cell, "met2", x - GRID_WIDTH // 2, 0, x + GRID_WIDTH // 2, top)
        for row in range(lines):
            via_cut(cell, "via", x, row * frame.height + strip)

    # Run VBN and VCAS out to their spines
    spines = {}
    right = -GRID_WIDTH // 2 - SPINE_GAP
    for name, line in (("ICAS", frame.vcas_line), ("IREF", frame.vbn_line)):
        spine = db.Box(right - SPINE_WIDTH, line[0] - OVERRUN, right, (lines - 1) * frame.height + line[1] + OVERRUN)
        box(cell, "met2", spine.left, spine.bottom, spine.right, spine.top)
        for row in range(lines):
            y = row * frame.height
            box(cell, "met1", spine.left, y + line[0], 0, y + line[1])
            via_cut(cell, "via", spine.center().x, y + (line[0] + line[1]) // 2)
        label(cell, "met2", name, spine)
        spines[name] = spine
        right = spine.left - SPINE_GAP

    # Ring the whole and run every tap strip's met1 and implant out to it
    inner, strap = ring_structure(cell, "n")
    for row in range(lines):
        y = row * frame.height
        box(cell, "met1", inner.left - TAP_HEIGHT // 2, y + frame.vss_line[0], spines["IREF"].left, y + frame.vss_line[1])
        box(cell, "met1", width, y + frame.vss_line[0], inner.right + TAP_HEIGHT // 2, y + frame.vss_line[1])
        low = inner.bottom if row == 0 else y + STRIP_IMPLANT[0]
        box(cell, "psdm", inner.left, low, inner.right, y + STRIP_IMPLANT[1])
    return cell, table


def unit_schematic():
    unit = Subcircuit("dac6_unit", ["D", "VBN", "VCAS", "VSS"])
    unit.add(Mos("MS", NFET, "MID", "VBN", "VSS", "VSS", UNIT.source_w, UNIT.source_l))
    unit.add(Mos("MC", NFET, "D", "VCAS", "MID", "VSS", UNIT.cascode_w, UNIT.cascode_l))
    return unit


def bias_schematic():
    """The bias slice; dummies are left out because sign-off drops shorted devices."""
    bias = Subcircuit("dac6_bias", ["IREF", "ICAS", "VSS"])
    for index in range(REFERENCE_UNITS):
        middle = f"MID{index}"
        bias.add(Mos(f"MS{index}", NFET, middle, "IREF", "VSS", "VSS", UNIT.source_w, UNIT.source_l))
        bias.add(Mos(f"MC{index}", NFET, "IREF", "ICAS", middle, "VSS", UNIT.cascode_w, UNIT.cascode_l))
    bias.add(Mos("MB", NFET, "ICAS", "ICAS", "VSS", "VSS", BIAS_W, BIAS_L))
    bias.add(Mos("CBN", NFET, "VSS", "IREF", "VSS", "VSS", UNIT.source_w, UNIT.source_l))
    bias.add(Mos("CCAS", NFET, "VSS", "ICAS", "VSS", "VSS", UNIT.cascode_w, UNIT.cascode_l))
    return bias


def array_schematic():
    """Each bit's units on its own drain net, with the bias slice; dummies are left out as in the bias slice."""
    array = Subcircuit("dac6_array", ARRAY_PORTS)
    for bit, (net, weight) in enumerate(zip(BIT_NETS, WEIGHTS)):
        for index in range(weight):
            middle = f"MID{bit}_{index}"
            array.add(Mos(f"MS{bit}_{index}", NFET, middle, "IREF", "VSS", "VSS", UNIT.source_w, UNIT.source_l))
            array.add(Mos(f"MC{bit}_{index}", NFET, net, "ICAS", middle, "VSS", UNIT.cascode_w, UNIT.cascode_l))
    for device in bias_schematic().devices:
        renamed = device.name.replace("MS", "MSR").replace("MC", "MCR")
        array.add(Mos(renamed, device.model, device.drain.replace("MID", "MIDR"), device.gate,
                      device.source.replace("MID", "MIDR"), device.bulk, device.w, device.l))
    return array


def build(gds_folder, cells_folder):
    """Draw the dac6 cells and write their schematics."""
    layout = new_layout()
    unit = unit_cell(layout, "unit")
    bias = bias_cell(layout)
    os.makedirs(gds_folder, exist_ok=True)
    os.makedirs(cells_folder, exist_ok=True)
    for top in (unit, bias):
        single = new_layout()
        copy = single.create_cell(top.name)
        copy.copy_tree(top)
        write_gds(single, os.path.join(gds_folder, f"{top.name}.gds"))
    generator = "kiepair/blocks/dac6.py through make"
    write(os.path.join(cells_folder, "dac6_unit.spice"), [unit_schematic()], generator, "dac6 unit source")
    write(os.path.join(cells_folder, "dac6_bias.spice"), [bias_schematic()], generator, "dac6 bias slice")
    array_layout = new_layout()
    array, _ = array_cell(array_layout)
    write_gds(array_layout, os.path.join(gds_folder, "dac6_array.gds"))
    write(os.path.join(cells_folder, "dac6_array.spice"), [array_schematic()], generator,
          "dac6 array of 63 units with its bias slice")

    # Draw the top level, and each row in a file of its own
    from kiepair.blocks import current_dac, steering
    dac = current_dac.DAC6
    top_layout = new_layout()
    top, _ = current_dac.draw(dac, top_layout)
    write_gds(top_layout, os.path.join(gds_folder, f"{dac.name}.gds"))
    for part in ("switch", "driver"):
        name = dac.cell_names()[part]
        single = new_layout()
        single.create_cell(name).copy_tree(top_layout.cell(name))
        write_gds(single, os.path.join(gds_folder, f"{name}.gds"))

    # Write the switch row, the driver row and the top level from the circuit
    names = dac.cell_names()
    write(os.path.join(cells_folder, f"{names['switch']}.spice"),
          [steering.switch_schematic(names["switch"], dac.bits, dac.switch)], generator, "dac6 switch pairs")
    write(os.path.join(cells_folder, f"{names['driver']}.spice"),
          [steering.driver_schematic(names["driver"], dac.bits, dac.driver)], generator, "dac6 latch drivers")
    write(os.path.join(cells_folder, f"{dac.name}.spice"), [dac.schematic()], generator,
          "dac6 top level")

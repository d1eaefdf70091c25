# dac6 cells

import os

import klayout.db as db

from kiepair import tech
from kiepair.devices import MODELS, Gate, check_size, draw_row
from kiepair.draw import box, label, new_layout, write_gds
from kiepair.netlist import Mos, Subcircuit, write
from kiepair.rings import draw_tap_strip
from kiepair.wire import M1_ENCLOSURE, MCON, mcon_column, mcon_row

NFET = MODELS["nfet_01v8"]

# Unit sizes in um
SOURCE_W, SOURCE_L = 2.0, 8.0
CASCODE_W, CASCODE_L = 2.4, 0.5
BIAS_W, BIAS_L = 0.42, 1.75
REFERENCE_UNITS = 4

# Unit cell frame in nm
CELL_WIDTH = 10000
CELL_HEIGHT = 4000
ROW_X = 295
DIFF_Y = 1010
BIAS_CELL_WIDTH = 3000
BIAS_ROW_X = 460

# Row lines of met1
VSS_LINE = (90, 320)
VBN_LINE = (620, 850)
VCAS_LINE = (3570, 3800)

KINDS = ("unit", "reference", "dummy", "capacitor")


def _frame(cell, width):
    """Tap strip and the three row lines shared by every cell of the row."""
    strap = draw_tap_strip(cell, 0, width, 0)
    box(cell, "met1", 0, VBN_LINE[0], width, VBN_LINE[1])
    box(cell, "met1", 0, VCAS_LINE[0], width, VCAS_LINE[1])
    return strap


def unit_cell(layout, kind="unit"):
    """The unit source M_S with its cascode M_C, in one of four wirings.

    unit: gates on VBN and VCAS, cascode drain on D.  reference: the same with
    D strapped to VBN (low-voltage cascode input).  dummy: every terminal and
    the shared diffusion on VSS.  capacitor: shared diffusion and both ends on
    VSS, gates on VBN and VCAS, so M_S and M_C act as MOS capacitors.
    """
    if kind not in KINDS:
        raise ValueError(f"unit cell kind must be one of {', '.join(KINDS)}, not {kind!r}")
    check_size("nfet_01v8", SOURCE_W, SOURCE_L)
    check_size("nfet_01v8", CASCODE_W, CASCODE_L)
    name = "dac6_unit" if kind == "unit" else f"dac6_unit_{kind}"
    cell = layout.create_cell(name)
    strap = _frame(cell, CELL_WIDTH)
    gates = [Gate(SOURCE_W, SOURCE_L, "bottom"), Gate(CASCODE_W, CASCODE_L, "top")]
    row = draw_row(cell, ROW_X, DIFF_Y, gates, implant=False, bar_inset=300)
    extent = db.Region(row.diff).bbox()
    box(cell, "nsdm", 0, extent.bottom - tech.rule("nsd.5a"), CELL_WIDTH, extent.top + tech.rule("nsd.5a"))
    source, middle, drain = row.sd_li
    source_gate = row.gate_li[0]["bottom"]
    cascode_gate = row.gate_li[1]["top"]

    # Tie the source to the tap strip in li1
    box(cell, "li1", source.left, strap.li.bottom, source.right, source.bottom + tech.GRID)

    if kind in ("unit", "reference"):
        mcon_row(cell, source_gate)
        mcon_row(cell, cascode_gate)
        pad = mcon_column(cell, drain, VBN_LINE[1] + tech.rule("m1.2"), VCAS_LINE[0] - tech.rule("m1.2"))
        if kind == "reference":
            box(cell, "met1", pad.left, VBN_LINE[0], pad.right, pad.bottom + tech.GRID)
        else:
            label(cell, "met1", "D", pad)
    else:
        # Strap the diffusions together across the middle of the cell
        floor = VBN_LINE[1] + tech.rule("m1.2")
        ceiling = VCAS_LINE[0] - tech.rule("m1.2")
        pads = [mcon_column(cell, column, floor, ceiling) for column in (source, middle, drain)]
        low = max(pad.bottom for pad in pads)
        box(cell, "met1", pads[0].left, low, pads[-1].right, low + MCON + 2 * M1_ENCLOSURE)
        if kind == "dummy":
            box(cell, "li1", source_gate.left, strap.li.bottom, source_gate.right, source_gate.top)
            box(cell, "li1", cascode_gate.left, drain.top - 100, drain.right, cascode_gate.top)
        else:
            mcon_row(cell, source_gate)
            mcon_row(cell, cascode_gate)

    if kind == "unit":
        label(cell, "met1", "VBN", db.Box(0, VBN_LINE[0], CELL_WIDTH, VBN_LINE[1]))
        label(cell, "met1", "VCAS", db.Box(0, VCAS_LINE[0], CELL_WIDTH, VCAS_LINE[1]))
        label(cell, "met1", "VSS", strap.met1)
    return cell


def bias_device_cell(layout):
    """The diode-connected M_B that sets VCAS from ICAS."""
    check_size("nfet_01v8", BIAS_W, BIAS_L)
    cell = layout.create_cell("dac6_bias_mb")
    strap = _frame(cell, BIAS_CELL_WIDTH)
    row = draw_row(cell, BIAS_ROW_X, DIFF_Y, [Gate(BIAS_W, BIAS_L, "top")], implant=False)
    extent = db.Region(row.diff).bbox()
    box(cell, "nsdm", 0, extent.bottom - tech.rule("nsd.5a"), BIAS_CELL_WIDTH, extent.top + tech.rule("nsd.5a"))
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
        x += BIAS_CELL_WIDTH if kind == "mb" else CELL_WIDTH
    width = x
    label(top, "met1", "IREF", db.Box(0, VBN_LINE[0], width, VBN_LINE[1]))
    label(top, "met1", "ICAS", db.Box(0, VCAS_LINE[0], width, VCAS_LINE[1]))
    label(top, "met1", "VSS", db.Box(0, VSS_LINE[0], width, VSS_LINE[1]))
    return top


def unit_schematic():
    unit = Subcircuit("dac6_unit", ["D", "VBN", "VCAS", "VSS"])
    unit.add(Mos("MS", NFET, "MID", "VBN", "VSS", "VSS", SOURCE_W, SOURCE_L))
    unit.add(Mos("MC", NFET, "D", "VCAS", "MID", "VSS", CASCODE_W, CASCODE_L))
    return unit


def bias_schematic():
    """The bias slice; dummies are left out because sign-off drops shorted devices."""
    bias = Subcircuit("dac6_bias", ["IREF", "ICAS", "VSS"])
    for index in range(REFERENCE_UNITS):
        middle = f"MID{index}"
        bias.add(Mos(f"MS{index}", NFET, middle, "IREF", "VSS", "VSS", SOURCE_W, SOURCE_L))
        bias.add(Mos(f"MC{index}", NFET, "IREF", "ICAS", middle, "VSS", CASCODE_W, CASCODE_L))
    bias.add(Mos("MB", NFET, "ICAS", "ICAS", "VSS", "VSS", BIAS_W, BIAS_L))
    bias.add(Mos("CBN", NFET, "VSS", "IREF", "VSS", "VSS", SOURCE_W, SOURCE_L))
    bias.add(Mos("CCAS", NFET, "VSS", "ICAS", "VSS", "VSS", CASCODE_W, CASCODE_L))
    return bias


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

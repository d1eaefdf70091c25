# dac6 switch row

import klayout.db as db

from kiepair import tech
from kiepair.blocks.steering import SWITCH, SwitchSize, switch_schematic
from kiepair.devices import Gate, draw_row
from kiepair.draw import box, label, layer
from kiepair.place import DUMMY_GAP, LI_OVERLAP, open_cell, ring_structure
from kiepair.wire import M1_ENCLOSURE, M1_END, MCON, mcon_row, via_cut

CELL = "dac6_switch"

# Widest row that fits under the array
MAX_WIDTH = 100000

# Pins the top level joins
BIT_STUB = 400
GATE_STUB = 300
BUS_WIDTH = 1000

# Pads of a via or a via2 in met2 and of a via in met1, as half sizes across and along
VIA = tech.rule("via.1a_a")
VIA2 = tech.rule("via2.1a_a")
VIA_ALONG = VIA // 2 + tech.rule("m2.5")
STACK_ACROSS = max(VIA // 2 + tech.rule("m2.4"), VIA2 // 2 + tech.rule("via2.4"))
STACK_ALONG = max(VIA_ALONG, VIA2 // 2 + tech.rule("via2.5"))
M1_PAD_ALONG = VIA // 2 + tech.rule("via.5a")

# A bus edge clears its via2 by m3.4 and one grid step
BUS_INSET = VIA2 // 2 + tech.rule("m3.4") + tech.GRID

METAL_SPACE = tech.rule("m1.2") + 4 * tech.GRID
STUB_SPACE = tech.rule("m2.2") + 4 * tech.GRID
ZONE_GAP = 300
LINE_HEIGHT = MCON + 2 * M1_ENCLOSURE


def _pattern(fingers):
    """Sides of the gates and nets of the diffusion columns for one pair of fingers a side.

    One finger a side runs DP P S N DN.  More run from source to source with
    each drain between two fingers of its side, the pairs of fingers in the
    order P N N P repeated, so both sides have the same drain area.
    """
    if fingers == 1:
        return ["P", "N"], ["IOUTP", "S", "IOUTN"]
    if fingers % 2:
        raise ValueError(f"a switch side needs 1 or an even number of fingers, not {fingers}")
    pairs = fingers // 2
    order = ["P", "N", "N", "P"] * (pairs // 2) + ["P", "N"] * (pairs % 2)
    sides, columns = [], ["S"]
    for side in order:
        sides += [side, side]
        columns += ["IOUTP" if side == "P" else "IOUTN", "S"]
    return sides, columns


def _bars(row, end):
    """The distinct gate bars at one end of a row, left to right."""
    bars = {(bar.left, bar.bottom, bar.right, bar.top): bar for gate in row.gate_li for key, bar in gate.items()
            if key == end}
    return sorted(bars.values(), key=lambda bar: bar.left)


def _erase(cell, name, old):
    """Take the box old off a layer, for a pin that label draws again."""
    shapes = cell.shapes(layer(cell.layout(), name))
    found = [shape for shape in shapes.each() if shape.is_box() and shape.box == old]
    shapes.erase(found[0])


def switch_row(layout=None, name=CELL, bits=6, size=SWITCH):
    """One differential pair a bit, bits left to right, in one substrate ring.

    The P drains leave the row upwards and the N drains downwards in li1,
    each to a stacked via on its met3 bus, so both outputs see the same
    wiring.  The sources of a bit are joined on a met1 line along the row.
    Returns the cell and {port: Box in nm} of every labelled pin.
    """
    if not isinstance(size, SwitchSize):
        raise ValueError(f"size must be a SwitchSize, not {size!r}")
    schematic = switch_schematic(CELL, bits, size)
    layout, cell = open_cell("nfet_01v8", [(size.finger_w, size.finger_l)], "sky130A", layout, name, lambda: CELL)
    fingers = [sum(device.gate == f"GP{bit}" for device in schematic.devices) for bit in range(bits)]
    width = tech.um(size.finger_w)
    length = tech.um(size.finger_l)
    extension = tech.rule("poly.8")
    centre = width // 2 // tech.GRID * tech.GRID

    x = 0
    rows, stubs, drains = [], {}, {"IOUTP": [], "IOUTN": []}
    for bit in range(bits):
        sides, columns = _pattern(fingers[bit])

        # Draw the fingers, P gates contacted below and N gates above
        stub_x = {"GN": x + GATE_STUB // 2}
        stub_x["GP"] = stub_x["GN"] + GATE_STUB + STUB_SPACE
        left = stub_x["GP"] + GATE_STUB // 2 + ZONE_GAP
        gates = [Gate(size.finger_w, size.finger_l, "bottom" if side == "P" else "top") for side in sides]
        row = draw_row(cell, left, 0, gates, implant=False, join_bars=True)
        rows.append(row)
        stub_x["N"] = row.right + BIT_STUB // 2

        # Add end poly dummies
        for edge in (row.left - DUMMY_GAP - length, row.right + DUMMY_GAP):
            box(cell, "poly", edge, -extension, edge + length, width + extension)

        # Join the gate bars of each side on a met1 line out to its stub
        lines = {}
        for side, end in (("GP", "bottom"), ("GN", "top")):
            bars = _bars(row, end)
            for bar in bars:
                mcon_row(cell, bar)
            lines[side] = box(cell, "met1", stub_x[side] - STACK_ACROSS, bars[0].bottom - M1_ENCLOSURE,
                              bars[-1].right + M1_END, bars[0].top + M1_ENCLOSURE)
            line_y = lines[side].center().y
            via_cut(cell, "via", stub_x[side], line_y)
            stubs[f"{side}{bit}"] = (stub_x[side], GATE_STUB, line_y)

        # Join the sources on a met1 line along the row centre, out to the bit's stub
        sources = [column for column, net in zip(row.sd_li, columns) if net == "S"]
        for column in sources:
            box(cell, "mcon", column.left, centre - MCON // 2, column.left + MCON, centre + MCON // 2)
        box(cell, "met1", sources[0].left - M1_END, centre - LINE_HEIGHT // 2, stub_x["N"] + STACK_ACROSS,
            centre + LINE_HEIGHT // 2)
        via_cut(cell, "via", stub_x["N"], centre)
        stubs[f"N{bit}"] = (stub_x["N"], BIT_STUB, centre)

        # Take each drain out in li1 past its gate line, P up and N down
        reach = max(lines["GN"].top - centre, centre - lines["GP"].bottom) + METAL_SPACE + M1_PAD_ALONG
        reach = tech.snap_up(reach)
        for column, net in zip(row.sd_li, columns):
            if net == "S":
                continue
            y = centre + reach if net == "IOUTP" else centre - reach
            low, high = (column.top - LI_OVERLAP, y + MCON // 2) if net == "IOUTP" else \
                (y - MCON // 2, column.bottom + LI_OVERLAP)
            box(cell, "li1", column.left, low, column.right, high)
            middle = (column.left + column.right) // 2
            drains[net].append((middle, y))
        x = stub_x["N"] + BIT_STUB // 2 + STUB_SPACE

    # Cover the row with one implant
    grow = tech.rule("nsd.5a")
    box(cell, "nsdm", rows[0].left - grow, -grow, rows[-1].right + grow, width + grow)

    # Stack mcon, via and via2 on every drain, under a bus that clears the gate lines
    buses = {}
    bus_left = min(middle for points in drains.values() for middle, _ in points) - STACK_ACROSS - BUS_INSET
    bus_right = max(middle for points in drains.values() for middle, _ in points) + STACK_ACROSS + BUS_INSET
    for net, points in drains.items():
        for middle, y in points:
            box(cell, "mcon", middle - MCON // 2, y - MCON // 2, middle + MCON // 2, y + MCON // 2)
            via_cut(cell, "via", middle, y)
            box(cell, "met2", middle - STACK_ACROSS, y - STACK_ALONG, middle + STACK_ACROSS, y + STACK_ALONG)
            via_cut(cell, "via2", middle, y)
        y = points[0][1]
        low = y - BUS_INSET if net == "IOUTP" else y + BUS_INSET - BUS_WIDTH
        buses[net] = box(cell, "met3", bus_left, low, bus_right, low + BUS_WIDTH)

    # Draw the stubs across the structure
    top = max(bus.top for bus in buses.values())
    bottom = min(bus.bottom for bus in buses.values())
    for net, (middle, breadth, y) in stubs.items():
        low, high = (y - VIA_ALONG, top) if net.startswith("N") else (bottom, y + VIA_ALONG)
        stubs[net] = box(cell, "met2", middle - breadth // 2, low, middle + breadth // 2, high)

    # Ring the row, then run the pins out to the cell's edges
    _, supply = ring_structure(cell, "n")
    extent = cell.bbox()
    pins = {"VSS": supply}
    for net, stub in stubs.items():
        if net.startswith("N"):
            pins[net] = db.Box(stub.left, stub.bottom, stub.right, extent.top)
        else:
            pins[net] = db.Box(stub.left, extent.bottom, stub.right, stub.top)
        _erase(cell, "met2", stub)
        label(cell, "met2", net, pins[net])
    for net, bus in buses.items():
        pins[net] = db.Box(bus.left, bus.bottom, extent.right, bus.top)
        _erase(cell, "met3", bus)
        label(cell, "met3", net, pins[net])

    # Refuse a row too wide for the array above it
    if extent.width() > MAX_WIDTH:
        layout.delete_cell(cell.cell_index())
        raise ValueError(f"the switch row is {tech.to_um(extent.width()):.3f} um wide, beyond the "
                         f"{tech.to_um(MAX_WIDTH):g} um that fit under the array")
    return cell, {net: pins[net] for net in schematic.ports}

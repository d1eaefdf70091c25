# Binary-weighted current-steering DAC

from dataclasses import dataclass

import klayout.db as db

from kiepair import tech
from kiepair.blocks import dac6
from kiepair.blocks.steering import DRIVER, SWITCH, DriverSize, SwitchSize, bit_nets, check_bits
from kiepair.draw import box, label
from kiepair.netlist import Instance, Subcircuit
from kiepair.rings import TAP_HEIGHT
from kiepair.wire import via_cut

SOURCES = ("nfet_01v8",)


@dataclass(frozen=True)
class CurrentDac:
    """One current-steering DAC: its bits, unit, reference branch, switches and drivers.

    segments counts the most significant bits that are decoded to unary
    groups, and source names the device of the unit sources.  Only binary
    weighting with nfet_01v8 sources is drawn so far.
    """
    name: str
    bits: int
    unit: dac6.UnitSize = dac6.UNIT
    reference_units: int = dac6.REFERENCE_UNITS
    switch: SwitchSize = SWITCH
    driver: DriverSize = DRIVER
    segments: int = 0
    source: str = "nfet_01v8"

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"DAC name must be a word of letters, digits and underscores, not {self.name!r}")
        check_bits(self.bits)
        if self.segments != 0:
            raise ValueError(f"{self.name}: unary segments are not drawn yet, segments must be 0")
        if self.source not in SOURCES:
            raise ValueError(f"{self.name}: unit sources of {self.source!r} are not drawn yet, "
                             f"choose from {', '.join(SOURCES)}")
        if self.bits != dac6.BITS or self.unit != dac6.UNIT or self.reference_units != dac6.REFERENCE_UNITS:
            raise ValueError(f"{self.name}: only the dac6 array of {dac6.BITS} bits is drawn so far")

    @property
    def ports(self):
        return bit_nets("D", self.bits) + ["IOUTP", "IOUTN", "IREF", "ICAS", "VDD", "VSS"]

    def cell_names(self):
        return {part: f"{self.name}_{part}" for part in ("array", "switch", "driver")}

    def schematic(self):
        """The top level, its array, switch row and driver row as instances."""
        names = self.cell_names()
        top = Subcircuit(self.name, self.ports)
        bits = self.bits
        top.add(Instance("array", names["array"], bit_nets("N", bits) + ["IREF", "ICAS", "VSS"]))
        top.add(Instance("switch", names["switch"],
                         bit_nets("N", bits) + bit_nets("GP", bits) + bit_nets("GN", bits) + ["IOUTP", "IOUTN", "VSS"]))
        top.add(Instance("driver", names["driver"],
                         bit_nets("D", bits) + bit_nets("GP", bits) + bit_nets("GN", bits) + ["VDD", "VSS"]))
        return top


# Top-level wiring in nm: met2 drops, met3 channel tracks and the supply straps
WIRE = 400
TRACK_PITCH = 800
CHANNEL_MARGIN = 700
PAD = 480
M3_PAD = tech.rule("via2.1a_a") + 2 * tech.rule("m3.4")
STRAP = 2000
STACK_SPACING = 4000
STACKS = 6
OUTPUT_WIDTH = 1000
EDGE_SPACE = 1500

# A ring side is the tap height wide, inside the implant's edge
RING_SIDE = TAP_HEIGHT
IMPLANT_EDGE = tech.rule("psd.5a")

# Free met2 between the VSS grid and the bit tracks of each array column, for drops from the buses
DROP_COLUMNS = range(2, dac6.ARRAY_COLUMNS + 1)
DROP_WINDOW = (680, 5070)


class LayoutError(ValueError):
    pass


def _snap(value):
    return value - value % tech.GRID


def via_stack(cell, cuts, x, y):
    """Cuts from met1 up to met3 at x, y, each with the met1 or met2 landing it needs."""
    x, y = _snap(x), _snap(y)
    if "via" in cuts:
        via_cut(cell, "via", x, y)
    box(cell, "met2", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    if "via2" in cuts:
        via_cut(cell, "via2", x, y)
        box(cell, "met3", x - M3_PAD // 2, y - M3_PAD // 2, x + M3_PAD // 2, y + M3_PAD // 2)


def order_tracks(links):
    """Order channel links top track first, so no link's upper drop runs down past another's lower rise.

    links holds (net, x_top, x_bottom, width).  A link whose upper drop
    stands where another link rises from below must take the higher track.
    """
    above = {net: set() for net, _, _, _ in links}
    for net, x_top, _, width in links:
        for other, _, x_bottom, other_width in links:
            clearance = (width + other_width) // 2 + tech.rule("m2.2")
            if other != net and abs(x_top - x_bottom) < clearance:
                above[other].add(net)
    order = []
    remaining = dict(above)
    while remaining:
        ready = sorted(net for net, before in remaining.items() if not before - set(order))
        if not ready:
            raise LayoutError(f"channel links {', '.join(sorted(remaining))} block each other's tracks")
        order.append(ready[0])
        del remaining[ready[0]]
    return order


def channel_height(links):
    return 2 * CHANNEL_MARGIN + len(links) * TRACK_PITCH


def draw_channel(cell, links, top, bottom, starts=None):
    """Join each link's upper pin to its lower pin: a met2 drop, a met3 track and a met2 rise.

    links holds (net, x_top, x_bottom, width), width being that of the
    pins' met2 stubs.  top and bottom are the channel's edges, where the
    stubs end.  starts gives a drop that begins higher up, as {net: y}.
    """
    starts = starts or {}
    if top - bottom < channel_height(links):
        raise LayoutError(f"channel of {top - bottom} nm holds no {len(links)} tracks")
    positions = {net: (x_top, x_bottom, width) for net, x_top, x_bottom, width in links}
    for index, net in enumerate(order_tracks(links)):
        x_top, x_bottom, width = positions[net]
        x_top, x_bottom = _snap(x_top), _snap(x_bottom)
        half = width // 2
        y = _snap(top - CHANNEL_MARGIN - index * TRACK_PITCH - TRACK_PITCH // 2)
        start = starts.get(net, top)
        if abs(x_top - x_bottom) < tech.GRID:
            box(cell, "met2", x_top - half, bottom, x_top + half, start)
            continue
        box(cell, "met2", x_top - half, y - WIRE // 2, x_top + half, start)
        box(cell, "met2", x_bottom - half, bottom, x_bottom + half, y + WIRE // 2)
        left, right = sorted((x_top, x_bottom))
        box(cell, "met3", left - PAD // 2, y - WIRE // 2, right + PAD // 2, y + WIRE // 2)
        for x in (x_top, x_bottom):
            via_cut(cell, "via2", x, y)


def drop_positions(wanted, frame_width):
    """x of each bit's drop from its bus, in a free met2 window of an array column, nearest the wanted x."""
    windows = [(column * frame_width + DROP_WINDOW[0], column * frame_width + DROP_WINDOW[1])
               for column in DROP_COLUMNS]
    clearance = WIRE + tech.rule("m2.2")
    chosen = {}
    for net, x in sorted(wanted.items(), key=lambda item: item[1]):
        candidates = []
        for low, high in windows:
            spot = min(max(x, low), high)
            for step in range(0, high - low + 1, tech.GRID * 4):
                for place in (spot - step, spot + step):
                    if low <= place <= high and all(abs(place - other) >= clearance for other in chosen.values()):
                        candidates.append(place)
                        break
                else:
                    continue
                break
        if not candidates:
            raise LayoutError(f"no free column for the drop of {net}")
        chosen[net] = _snap(min(candidates, key=lambda place: abs(place - x)))
    return chosen


def free_stacks(top, side, count, spacing=STACK_SPACING):
    """Up to count via stacks along the centre line of a met1 ring side, where their met2 pads touch no met2.

    Returns the centres placed.
    """
    layout = top.layout()
    index = layout.find_layer(*tech.LAYERS["met2"])
    taken = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    keep = PAD // 2 + tech.rule("m2.2") + tech.GRID
    along_x = side.width() >= side.height()
    low, high = (side.left, side.right) if along_x else (side.bottom, side.top)
    middle = _snap(side.center().y if along_x else side.center().x)
    placed = []
    position = low + keep
    while position <= high - keep and len(placed) < count:
        x, y = (_snap(position), middle) if along_x else (middle, _snap(position))
        clear = db.Region(db.Box(x - keep, y - keep, x + keep, y + keep))
        if not clear.interacting(taken).is_empty():
            position += tech.GRID * 10
            continue
        via_stack(top, ("via", "via2"), x, y)
        placed.append((x, y))
        position += spacing
    if not placed:
        raise LayoutError(f"no room for a via stack on the ring side at {side}")
    return placed


def _place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(_snap(x), _snap(y))))
    return db.Trans(_snap(x), _snap(y))


def _moved(pins, trans):
    return {name: shape.transformed(trans) for name, shape in pins.items()}


def array_pins(array):
    """Each labelled met2 and met3 port of the array cell, as its shape in nm."""
    pins = {}
    layout = array.layout()
    for metal in ("met2", "met3"):
        index = layout.find_layer(*tech.LAYERS[metal + ".pin"])
        shapes = [] if index is None else list(array.shapes(index).each())
        texts = layout.find_layer(*tech.LAYERS[metal + ".label"])
        for text in array.shapes(texts).each():
            point = db.Point(text.text.x, text.text.y)
            for shape in shapes:
                if shape.box.contains(point):
                    pins[text.text.string] = shape.box
    return pins


def draw(dac, layout):
    """Draw the array, the switch row and the driver row of a DAC and wire them into its top cell."""
    from kiepair.blocks.driver_row import driver_row
    from kiepair.blocks.switch_row import switch_row

    names = dac.cell_names()
    bits = dac.bits
    array, _ = dac6.array_cell(layout, dac.unit)
    switch, switch_pins = switch_row(layout, names["switch"], bits, dac.switch)
    driver, driver_pins = driver_row(layout, names["driver"], bits, dac.driver)
    top = layout.create_cell(dac.name)

    # Place the array
    _place(top, array, 0, 0)
    outline = array.bbox()
    buses = array_pins(array)
    frame = dac6.unit_frame(dac.unit)

    # Place the switch row under the array, one channel track a bit between them
    below = switch.bbox()
    bit_links = [(f"N{bit}", 0, 0, WIRE) for bit in range(bits)]
    switch_top = outline.bottom - channel_height(bit_links)
    moved = _place(top, switch, outline.center().x - below.center().x, switch_top - below.top)
    switch_pins = _moved(switch_pins, moved)
    switch_box = below.transformed(moved)

    # Drop each bit from its bus to its switch pair
    stubs = {f"N{bit}": switch_pins[f"N{bit}"].center().x for bit in range(bits)}
    drops = drop_positions(stubs, frame.width)
    bit_links = [(net, drops[net], stubs[net], switch_pins[net].width()) for net in stubs]
    starts = {net: buses[net].center().y for net in stubs}
    for net, x in drops.items():
        via_stack(top, ("via2",), x, starts[net])
    draw_channel(top, bit_links, outline.bottom, switch_box.top, starts)

    # Place the driver row under the switch row and join the switch gates
    gates = bit_nets("GP", bits) + bit_nets("GN", bits)
    gate_links = [(net, 0, 0, WIRE) for net in gates]
    below = driver.bbox()
    driver_top = switch_box.bottom - channel_height(gate_links)
    moved = _place(top, driver, outline.center().x - below.center().x, driver_top - below.top)
    driver_pins = _moved(driver_pins, moved)
    driver_box = below.transformed(moved)
    gate_links = [(net, switch_pins[net].center().x, driver_pins[net].center().x,
                   min(switch_pins[net].width(), driver_pins[net].width())) for net in gates]
    draw_channel(top, gate_links, switch_box.bottom, driver_box.top)
    bottom = _snap(driver_box.bottom - 2 * EDGE_SPACE - STRAP)

    # Run the outputs down the right side to the bottom edge, the upper bus farther out
    buses_out = sorted(("IOUTP", "IOUTN"), key=lambda net: switch_pins[net].center().y)
    x = max(switch_box.right, driver_box.right) + EDGE_SPACE
    for net in buses_out:
        bus = switch_pins[net]
        box(top, "met3", bus.right - WIRE, bus.bottom, x + OUTPUT_WIDTH, bus.top)
        box(top, "met3", x, bottom, x + OUTPUT_WIDTH, bus.top)
        label(top, "met3", net, db.Box(x, bottom, x + OUTPUT_WIDTH, bottom + STRAP))
        x += OUTPUT_WIDTH + EDGE_SPACE

    # Bring each input down to the bottom edge
    for bit in range(bits):
        stub = driver_pins[f"D{bit}"]
        box(top, "met2", stub.left, bottom, stub.right, stub.top)
        label(top, "met2", f"D{bit}", db.Box(stub.left, bottom, stub.right, bottom + STRAP))

    # Bring the bias inputs out to the left edge, ICAS above the top of the IREF spine
    left = _snap(outline.left - 2 * EDGE_SPACE - STRAP)
    heights = {"IREF": (buses["IREF"].bottom + buses["IREF"].top) // 2,
               "ICAS": (buses["IREF"].top + buses["ICAS"].top) // 2}
    for net, y in heights.items():
        spine = buses[net]
        y = _snap(y)
        box(top, "met2", spine.left, y - WIRE // 2, spine.right, y + WIRE // 2)
        stub = box(top, "met2", left, y - WIRE // 2, spine.left + WIRE, y + WIRE // 2)
        label(top, "met2", net, db.Box(left, stub.bottom, left + STRAP, stub.top))
    # Strap VSS along the top edge and down a spine on the left to every substrate ring
    vss = box(top, "met3", left, outline.top - RING_SIDE - PAD, outline.right, outline.top - RING_SIDE + STRAP)
    free_stacks(top, db.Box(outline.left + IMPLANT_EDGE, outline.top - IMPLANT_EDGE - RING_SIDE,
                            outline.right - IMPLANT_EDGE, outline.top - IMPLANT_EDGE), 4 * STACKS)
    spine_bottom = driver_pins["VSS"].bottom
    box(top, "met3", left, spine_bottom, left + STRAP, vss.top)
    label(top, "met3", "VSS", vss)
    array_side = db.Box(outline.left + IMPLANT_EDGE, outline.bottom + IMPLANT_EDGE,
                        outline.left + IMPLANT_EDGE + RING_SIDE, outline.top - IMPLANT_EDGE)
    for x, y in free_stacks(top, array_side, STACKS, 2 * STACK_SPACING):
        box(top, "met3", left, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    for side in (switch_pins["VSS"], driver_pins["VSS"]):
        box(top, "met3", left, side.bottom, side.right, side.top)
        free_stacks(top, side, STACKS)

    # Strap VDD along the bottom edge and up a riser on the right of the drivers to their n-well ring
    well_side = driver_pins["VDD"]
    riser = _snap(driver_box.right + EDGE_SPACE)
    box(top, "met3", well_side.left, well_side.bottom, riser + STRAP, well_side.top)
    free_stacks(top, well_side, STACKS)
    box(top, "met3", riser, bottom, riser + STRAP, well_side.top)
    vdd = box(top, "met3", left, bottom, riser + STRAP, bottom + STRAP)
    label(top, "met3", "VDD", vdd)
    return top, {"array": outline, "switch": switch_box, "driver": driver_box,
                 "switch_pins": switch_pins, "driver_pins": driver_pins, "array_pins": buses}


DAC6 = CurrentDac("dac6", dac6.BITS)

# dac6 driver row

from dataclasses import dataclass, field

import klayout.db as db

from kiepair import tech
from kiepair.blocks.steering import DRIVER, DriverSize, bit_nets, check_bits
from kiepair.devices import Gate, check_size, draw_row
from kiepair.draw import box, check_layout, label, layer, new_layout
from kiepair.rings import RING_CLEARANCE, TAP_HEIGHT, draw_nwell_ring, draw_substrate_ring
from kiepair.wire import M1_END, mcon_column, via_cut

# Metal tracks in nm
VIA = tech.rule("via.1a_a")
MCON = tech.rule("ct.1_a")
TRACK_WIDTH = VIA + 2 * tech.rule("via.4a")
TRACK_PITCH = TRACK_WIDTH + tech.rule("m1.2") + 2 * tech.GRID
TRACK_SPACE = tech.rule("m1.2") + 2 * tech.GRID
VIA_REACH = VIA // 2 + tech.rule("via.5a")
LI_REACH = MCON // 2 + tech.rule("li.5")
SPINE_WIDTH = 300
SPINE_PITCH = SPINE_WIDTH + tech.rule("m2.2") + 4 * tech.GRID
LI_OVERLAP = 100

# Spaces between devices, zones and drivers in nm
CLEARANCE = tech.um(RING_CLEARANCE)
DIFF_SPACE = tech.rule("difftap.3") + 6 * tech.GRID
# The n-well reaches diff/tap.10 past its ring and keeps diff/tap.11 off the substrate ring
WELL_GAP = tech.rule("diff/tap.10") + tech.rule("diff/tap.11") + 2 * tech.GRID
DRIVER_SPACE = tech.rule("nsdm.2") + 4 * tech.GRID

# Gate bars of one row face the same way, so neighbouring bars keep these spaces
BAR_SPACES = {"npc": tech.rule("npc.2"), "li1": tech.rule("li.3"), "poly": tech.rule("poly.2")}

# Layers that a ring keeps clear of, which leaves out the met2 spines that cross the rings
ZONE_LAYERS = ("diff", "poly", "licon1", "npc", "nsdm", "psdm", "li1", "mcon", "met1")

# Net order of each row, sources and drains first, then gates
N_INVERTERS = (["DN", "VSS", "DD"], ["D", "DN"])
N_NANDS = (["GP", "SA", "VSS", "SB", "GN"], ["DN", "GN", "GP", "DD"])
P_ROW = (["DN", "VDD", "GP", "VDD", "GN", "VDD", "DD"], ["D", "DN", "GN", "GP", "DD", "DN"])
SIGNALS = ("D", "DN", "DD", "GP", "GN")
RIGHT_SPINES = ("DN", "DD", "GP", "GN")


@dataclass
class Zone:
    """Terminals of one zone to be joined on its met1 tracks, in nm."""
    drains: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    supplies: list = field(default_factory=list)


@dataclass
class Frame:
    """Where the row cell rings a driver and joins its pins, in the driver's nm."""
    left: int
    right: int
    n_ring: tuple
    p_ring: tuple
    spines: dict
    n_tracks: dict
    p_tracks: dict


def check_driver_size(size):
    if not isinstance(size, DriverSize):
        raise ValueError(f"size must be a DriverSize, not {size!r}")
    for model, pair in (("nfet_01v8", size.inverter_n), ("pfet_01v8", size.inverter_p),
                        ("nfet_01v8", size.nand_n), ("pfet_01v8", size.nand_p)):
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise ValueError(f"a driver size must be a (W, L) pair in um, not {pair!r}")
        check_size(model, *pair)
    return size


def _bar_overhang(length):
    """How far a top gate bar's npc, li1 and poly reach past the gate on each side, from a probe row."""
    scratch = new_layout()
    probe = scratch.create_cell("probe")
    row = draw_row(probe, 0, 0, [Gate(tech.to_um(tech.rule("diff/tap.2")), length, "top")])
    gate = row.gate_poly[0]
    reach = {}
    for name in BAR_SPACES:
        extent = db.Region(probe.shapes(layer(probe.layout(), name))).bbox()
        if name == "li1":
            extent = row.gate_li[0]["top"]
        reach[name] = (gate.left - extent.left, extent.right - gate.right)
    return reach


def _inner(gates):
    """Source and drain length that keeps every pair of neighbouring gate bars apart."""
    reaches = [_bar_overhang(gate.l) for gate in gates]
    inner = 0
    for left, right in zip(reaches, reaches[1:]):
        for name, space in BAR_SPACES.items():
            inner = max(inner, left[name][1] + right[name][0] + space + tech.GRID)
    return tech.snap_up(inner)


def _row(cell, x0, y0, sizes, nets, kind, implant=True):
    """Draw one row and file its terminals by net."""
    contact = "top" if kind == "n" else "bottom"
    gates = [Gate(w, l, contact) for w, l in sizes]
    row = draw_row(cell, x0, y0, gates, kind=kind, implant=implant, inner=_inner(gates))
    columns, gate_nets = nets
    terminals = {"drains": [], "gates": [], "supplies": []}
    for net, column in zip(columns, row.sd_li):
        if net in ("VSS", "VDD"):
            terminals["supplies"].append(column)
        elif net in SIGNALS:
            terminals["drains"].append((net, column))
    for net, bars in zip(gate_nets, row.gate_li):
        terminals["gates"].append((net, bars[contact]))
    return row, terminals


def _pad_drains(cell, drains):
    """Put an mcon column and a via on every drain, returning each via centre."""
    centres = []
    for net, column in drains:
        pad = mcon_column(cell, column)
        x = (column.left + column.right) // 2
        y = (pad.bottom + pad.top) // 2 // tech.GRID * tech.GRID
        via_cut(cell, "via", x, y)
        centres.append((net, x, y))
    return centres


def _p_zone(cell, y0, size):
    row, terminals = _row(cell, 0, y0, [size.inverter_p] + [size.nand_p] * 4 + [size.inverter_p], P_ROW, "p")
    return row, terminals, _pad_drains(cell, terminals["drains"])


def _extent(cell):
    """Bounding box of the layers that a ring keeps clear of."""
    found = db.Region()
    for name in ZONE_LAYERS:
        found += db.Region(cell.shapes(layer(cell.layout(), name)))
    return found.bbox()


def _intervals(zone, spines):
    """Reach of every net's met1 track along x."""
    reach = {}

    def extend(net, low, high):
        old = reach.get(net, (low, high))
        reach[net] = (min(old[0], low), max(old[1], high))

    for net, x, _ in zone.drains:
        extend(net, x - VIA_REACH, x + VIA_REACH)
    for net, bar in zone.gates:
        column = bar.left + LI_OVERLAP
        extend(net, column - M1_END, column + MCON + M1_END)
    for net in reach:
        extend(net, spines[net] - VIA_REACH, spines[net] + VIA_REACH)
    return reach


def _assign(reach):
    """Left-edge track assignment: nets whose reaches keep TRACK_SPACE apart share a track."""
    ends = []
    tracks = {}
    for net, (low, high) in sorted(reach.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if low >= end + TRACK_SPACE:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)


def _wire_zone(cell, zone, reach, track_y):
    """Draw each net's met1 track with its gate stubs, drain risers and vias."""
    for net, (low, high) in reach.items():
        y = track_y[net]
        box(cell, "met1", low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)

    # Bring each gate bar to its track in li1
    for net, bar in zone.gates:
        y = track_y[net]
        column = bar.left + LI_OVERLAP
        box(cell, "li1", column, min(bar.bottom, y - LI_REACH), column + MCON, max(bar.top, y + LI_REACH))
        box(cell, "mcon", column, y - MCON // 2, column + MCON, y + MCON // 2)

    # Raise each drain to its track in met2
    for net, x, y in zone.drains:
        track = track_y[net]
        _via(cell, x, track)
        box(cell, "met2", x - SPINE_WIDTH // 2, min(y, track) - VIA_REACH, x + SPINE_WIDTH // 2,
            max(y, track) + VIA_REACH)


def _via(cell, x, y):
    box(cell, "via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def _track_rows(first, count):
    return [first + index * TRACK_PITCH for index in range(count)]


def driver_cell(layout, name, size=DRIVER):
    """One latch driver: its nfets below, its pfets above and five met2 spines joining them.

    The rings are left to the row cell, so the cell carries no label.
    Returns the cell and its Frame.
    """
    check_layout(layout)
    check_driver_size(size)
    if layout.has_cell(name):
        raise ValueError(f"layout already holds a cell {name}")
    cell = layout.create_cell(name)

    # Draw the nfet rows and their implant
    inverters, n_inv = _row(cell, 0, 0, [size.inverter_n] * 2, N_INVERTERS, "n", implant=False)
    nands, n_nand = _row(cell, inverters.right + DIFF_SPACE, 0, [size.nand_n] * 4, N_NANDS, "n", implant=False)
    grow = tech.rule("nsd.5a")
    diffusion = db.Region(inverters.diff + nands.diff).bbox().enlarged(grow, grow)
    box(cell, "nsdm", diffusion.left, diffusion.bottom, diffusion.right, diffusion.top)
    n_zone = Zone(_pad_drains(cell, n_inv["drains"] + n_nand["drains"]), n_inv["gates"] + n_nand["gates"],
                  n_inv["supplies"] + n_nand["supplies"])
    n_bottom = _extent(cell).bottom

    # Probe the pfet row for its x and its pad depth
    scratch = new_layout()
    probe = scratch.create_cell("probe")
    _, p_terminals, p_drains = _p_zone(probe, 0, size)
    pad_depth = db.Region(probe.shapes(layer(probe.layout(), "met1"))).bbox().bottom
    bar_depth = min(bar.top for _, bar in p_terminals["gates"])

    # Place the spines clear of every drain riser
    drain_x = [x for _, x, _ in n_zone.drains + p_drains]
    spines = {"D": min(drain_x) - SPINE_PITCH}
    for index, net in enumerate(RIGHT_SPINES):
        spines[net] = max(drain_x) + (index + 1) * SPINE_PITCH

    # Lay the nfet tracks above the drain pads.  No track lies below a gate
    # bar, because a stub reaching down past its bar would come within li.3
    # of the drain columns beside it.
    n_reach = _intervals(n_zone, spines)
    n_index, n_count = _assign(n_reach)
    pads = db.Region(cell.shapes(layer(layout, "met1"))).bbox()
    bars = max(bar.bottom for _, bar in n_zone.gates)
    n_first = tech.snap_up(max(pads.top + TRACK_SPACE + TRACK_WIDTH // 2, bars + LI_REACH))
    n_rows = _track_rows(n_first, n_count)
    n_tracks = {net: n_rows[index] for net, index in n_index.items()}
    _wire_zone(cell, n_zone, n_reach, n_tracks)
    n_top = _extent(cell).top

    # Leave room for both rings and the well gap, then lay the pfet tracks
    p_bottom = n_top + 2 * CLEARANCE + 2 * TAP_HEIGHT + WELL_GAP
    p_first = p_bottom + LI_REACH
    p_reach_probe = _intervals(Zone(p_drains, p_terminals["gates"]), spines)
    p_index, p_count = _assign(p_reach_probe)
    p_rows = _track_rows(p_first, p_count)
    p_tracks = {net: p_rows[index] for net, index in p_index.items()}

    # Draw the pfet row above its tracks, its bars clear of the highest one
    top_track = p_rows[-1]
    y0 = tech.snap_up(max(top_track + TRACK_WIDTH // 2 + TRACK_SPACE - pad_depth, top_track + LI_REACH - bar_depth))
    _, p_terminals, p_drains = _p_zone(cell, y0, size)
    p_zone = Zone(p_drains, p_terminals["gates"], p_terminals["supplies"])
    p_reach = _intervals(p_zone, spines)
    _wire_zone(cell, p_zone, p_reach, p_tracks)
    p_top = _extent(cell).top

    # Join each net's tracks with its spine
    for net in SIGNALS:
        x = spines[net]
        low, high = n_tracks[net], p_tracks[net]
        _via(cell, x, low)
        _via(cell, x, high)
        box(cell, "met2", x - SPINE_WIDTH // 2, low - VIA_REACH, x + SPINE_WIDTH // 2, high + VIA_REACH)

    # Drop the supplies into the rings in li1
    extent = _extent(cell)
    n_ring = (n_bottom - CLEARANCE, n_top + CLEARANCE)
    p_ring = (p_bottom - CLEARANCE, p_top + CLEARANCE)
    for column in n_zone.supplies:
        box(cell, "li1", column.left, n_ring[0] - TAP_HEIGHT // 2, column.right, column.bottom + LI_OVERLAP)
    for column in p_zone.supplies:
        box(cell, "li1", column.left, column.top - LI_OVERLAP, column.right, p_ring[1] + TAP_HEIGHT // 2)
    frame = Frame(extent.left, extent.right, n_ring, p_ring, spines, n_tracks, p_tracks)
    return cell, frame


def driver_row(layout, name="dac6_driver", bits=6, size=DRIVER):
    """The driver row: one latch driver a bit, bit 0 leftmost, the nfets and pfets each in their own ring.

    Returns the cell and its pins as {port: db.Box in nm}, in the port order
    of driver_schematic: D, GP and GN on met2 stubs at the bottom and top
    edges, VDD on the n-well ring and VSS on the substrate ring.
    """
    check_layout(layout)
    check_bits(bits)
    check_driver_size(size)
    if not isinstance(name, str) or not name.isidentifier():
        raise ValueError(f"cell name must be a word of letters, digits and underscores, not {name!r}")
    for taken in (name, f"{name}_bit"):
        if layout.has_cell(taken):
            raise ValueError(f"layout already holds a cell {taken}")

    # Place one driver a bit
    driver, frame = driver_cell(layout, f"{name}_bit", size)
    cell = layout.create_cell(name)
    pitch = frame.right - frame.left + DRIVER_SPACE
    for bit in range(bits):
        cell.insert(db.CellInstArray(driver.cell_index(), db.Trans(bit * pitch, 0)))

    # Ring the nfets and the pfets
    left = frame.left - CLEARANCE
    right = (bits - 1) * pitch + frame.right + CLEARANCE
    n_inner = db.Box(left, frame.n_ring[0], right, frame.n_ring[1])
    p_inner = db.Box(left, frame.p_ring[0], right, frame.p_ring[1])
    draw_substrate_ring(cell, n_inner)
    draw_nwell_ring(cell, p_inner)
    pins = {}
    pins["VSS"] = db.Box(left - TAP_HEIGHT, n_inner.bottom - TAP_HEIGHT, right + TAP_HEIGHT, n_inner.bottom)
    pins["VDD"] = db.Box(left - TAP_HEIGHT, p_inner.top, right + TAP_HEIGHT, p_inner.top + TAP_HEIGHT)

    # Run the signal stubs out to the edges
    extent = cell.bbox()
    half = SPINE_WIDTH // 2
    for bit in range(bits):
        offset = bit * pitch
        x = offset + frame.spines["D"]
        pins[f"D{bit}"] = db.Box(x - half, extent.bottom, x + half, frame.n_tracks["D"] + VIA_REACH)
        for net in ("GP", "GN"):
            x = offset + frame.spines[net]
            pins[f"{net}{bit}"] = db.Box(x - half, frame.p_tracks[net] - VIA_REACH, x + half, extent.top)

    # Label the ports in schematic order
    ports = bit_nets("D", bits) + bit_nets("GP", bits) + bit_nets("GN", bits) + ["VDD", "VSS"]
    for port in ports:
        label(cell, "met2" if port[0] in "DG" else "met1", port, pins[port])
    return cell, {port: pins[port] for port in ports}

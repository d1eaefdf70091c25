# Common-centroid unit arrays

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from kiepair import tech
from kiepair.devices import EXTENT_MARGIN, GATE_ALLOWANCE, KINDS, MODELS, Gate, check_extent, check_size, draw_row
from kiepair.draw import box, label, new_layout
from kiepair.place import LI_OVERLAP, SUPPLIES, UNIT_SPACE, Structure, open_cell, ring_structure, tie_gate_to_drain
from kiepair.rings import STRIP_IMPLANT, TAP_HEIGHT, draw_tap_strip
from kiepair.wire import mcon_column, mcon_row, via_cut

MAX_SIDE = 99

# Sweeps of the second-moment search, counted so that every build stops at the same table
MAX_SWEEPS = 10000

METAL_SPACE = tech.rule("m1.2")
VIA = tech.rule("via.1a_a")
SPINE_WIDTH = VIA + 2 * tech.rule("m2.5")
SPINE_GAP = 300

# Drain risers: met2 tracks over every unit, met3 buses over the dummy rows
TRACK_WIDTH = 300
TRACK_PITCH = 440
BAR_HEIGHT = 320
BUS_WIDTH = 350
BUS_PITCH = 650
OVERRUN = 300


@dataclass
class Unit:
    """A unit cell of an array, all in database units.

    draw(cell, x, y, active) draws the unit with its frame's lower left corner
    at x, y and returns the drain pad of an active unit as a met1 Box, None
    for a dummy.  lines maps each row line to (bottom, top) of its met1 in
    the frame.  Every unit draws its part of each line across the whole frame,
    so a row of units makes one line.  The supply line is joined to the ring,
    and every other line to a met2 spine of its own at the right of the array.
    strip_implant is (bottom, top) of the implant over the unit's tap strip.
    """
    width: int
    height: int
    draw: object
    lines: dict
    strip_implant: tuple
    kind: str
    model: str


@dataclass
class Array(Structure):
    """A drawn unit array with its assignment table and the frame origin of every position."""
    table: tuple = ()
    origins: dict = None


def _side(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= MAX_SIDE:
        raise ValueError(f"{name} must be a whole number from 1 to {MAX_SIDE}, not {value!r}")
    if value % 2 == 0:
        raise ValueError(f"{name} must be odd so that one cell sits at the centre, not {value}")
    return value


def _weights(weights, cells):
    if isinstance(weights, (str, bytes)) or not isinstance(weights, (list, tuple)) or not weights:
        raise ValueError(f"weights must be a list of whole numbers, not {weights!r}")
    for index, weight in enumerate(weights):
        if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
            raise ValueError(f"weight of group {index} must be a whole number of at least 1, not {weight!r}")
        if index > 0 and weight % 2:
            raise ValueError(f"weight {weight} of group {index} is odd, so its units can't form "
                             "point-symmetric pairs")
    if sum(weights) != cells:
        raise ValueError(f"weights add up to {sum(weights)}, not to the {cells} cells of the grid")
    return list(weights)


def _pitch(pitch):
    try:
        across, up = pitch
    except (TypeError, ValueError):
        raise ValueError(f"pitch must be (x, y) in um, not {pitch!r}") from None
    across, up = tech.um(across, "pitch x"), tech.um(up, "pitch y")
    if across <= 0 or up <= 0:
        raise ValueError(f"pitch must be positive, not {pitch!r}")
    return across, up


def common_centroid(rows, columns, weights, pitch=(1.0, 1.0)):
    """Assign groups of units to a grid, as a table of group indices with row 0 at the bottom.

    Group 0 takes the centre cell and every unit beyond it comes in a pair
    placed point-symmetric about the centre, so every group's centroid is the
    centre.  Pairs are dealt out so that each group's sum of squared
    distances from the centre, with pitch (x, y) in um, is close to its
    share of the whole.  The same input always gives the same table.
    """
    rows, columns = _side("rows", rows), _side("columns", columns)
    weights = _weights(weights, rows * columns)
    across, up = _pitch(pitch)
    middle = (rows // 2, columns // 2)

    # Pair every cell with its mirror image
    def moment(cell):
        return ((cell[1] - middle[1]) * across) ** 2 + ((cell[0] - middle[0]) * up) ** 2

    cells = [(row, column) for row in range(rows) for column in range(columns)]
    pairs = [(cell, (rows - 1 - cell[0], columns - 1 - cell[1])) for cell in cells
             if cell < (rows - 1 - cell[0], columns - 1 - cell[1])]
    pairs.sort(key=lambda pair: (-moment(pair[0]), pair[0]))
    slots = [(weight - (index == 0)) // 2 for index, weight in enumerate(weights)]
    total = sum(moment(cell) for cell in cells)
    count = rows * columns

    # Deal the widest pairs first to the group furthest below its share
    sums = [0] * len(weights)
    free = list(slots)
    owner = []
    for pair in pairs:
        need = [(Fraction(weights[k] * total, count) - sums[k]) / free[k] if free[k] else None
                for k in range(len(weights))]
        group = max((k for k in range(len(weights)) if free[k]), key=lambda k: (need[k], -k))
        owner.append(group)
        free[group] -= 1
        sums[group] += 2 * moment(pair[0])

    # Swap pairs between groups while the worst group moves closer to its share
    def score(sums):
        offsets = [abs(Fraction(sums[k] * count - weights[k] * total, weights[k])) for k in range(len(weights))]
        return max(offsets), sum(offset * offset * weights[k] for k, offset in enumerate(offsets))

    best = score(sums)
    for _ in range(MAX_SWEEPS):
        improved = False
        for first in range(len(pairs)):
            for second in range(first + 1, len(pairs)):
                a, b = owner[first], owner[second]
                if a == b:
                    continue
                change = 2 * (moment(pairs[second][0]) - moment(pairs[first][0]))
                if change == 0:
                    continue
                trial = list(sums)
                trial[a] += change
                trial[b] -= change
                if score(trial) < best:
                    owner[first], owner[second] = b, a
                    sums, best = trial, score(trial)
                    improved = True
        if not improved:
            break

    # Fill in the table
    table = [[None] * columns for _ in range(rows)]
    table[middle[0]][middle[1]] = 0
    for pair, group in zip(pairs, owner):
        for row, column in pair:
            table[row][column] = group
    return tuple(tuple(row) for row in table)


def row_order(rows, columns, weights):
    """The same groups filled in row by row from the lower left, for comparison with common_centroid."""
    rows, columns = _side("rows", rows), _side("columns", columns)
    weights = _weights(weights, rows * columns)
    order = [group for group, weight in enumerate(weights) for _ in range(weight)]
    return tuple(tuple(order[row * columns:(row + 1) * columns]) for row in range(rows))


def mos_unit(device, w, l, kit="sky130A", groups=1):
    """A MOS unit w by l um on its own diffusion, gate contacted above, tap strip below.

    Row lines are VSS (the tap strip's met1) and G over the gate contacts.
    An active unit has its source on the strip and a met1 pad on its drain.
    A dummy has its source, drain and gate on the strip.  The frame is
    widened and heightened where needed, so that the riser tracks of an
    array of groups groups fit across it and their buses over two dummy rows.
    """
    if device != "nfet_01v8":
        raise ValueError(f"unit arrays draw nfet_01v8 units with a substrate tap strip, not {device!r}")
    check_size(device, w, l, 1, kit)
    check_extent(tech.um(l) + GATE_ALLOWANCE + 2 * EXTENT_MARGIN, tech.um(w) + 2 * EXTENT_MARGIN,
                 f"length {float(l):.10g} um", f"width {float(w):.10g} um")
    row_x = UNIT_SPACE // 2
    diff_y = TAP_HEIGHT + 290
    probe = _unit_rows(w, l, row_x, diff_y)
    supply_line = (probe["strip"].bottom, probe["strip"].top)
    gate_line = (probe["bar"].bottom - tech.rule("via.5a"), probe["bar"].top + tech.rule("via.5a"))
    groups = _count_groups(groups)
    width = _round_up(max(probe["right"] - row_x + UNIT_SPACE, _track_span(groups)), 100)
    height = _round_up(max(gate_line[1] + METAL_SPACE, _bus_span(-(-groups // 2))), 100)

    def draw(cell, x, y, active):
        strip = draw_tap_strip(cell, x, x + width, y, abut=True)
        box(cell, "met1", x, y + gate_line[0], x + width, y + gate_line[1])
        row = draw_row(cell, x + row_x, y + diff_y, [Gate(w, l, "top")], kind="n", implant=False)
        extent = db.Region(row.diff).bbox()
        grow = tech.rule("nsd.5a")
        box(cell, "nsdm", x, extent.bottom - grow, x + width, extent.top + grow)
        source, drain = row.sd_li
        bar = row.gate_li[0]["top"]

        # Drop the source onto the strip
        box(cell, "li1", source.left, strip.li.bottom, source.right, source.bottom + LI_OVERLAP)
        if not active:
            tie_gate_to_drain(cell, bar, drain)
            box(cell, "li1", drain.left, strip.li.bottom, drain.right, drain.bottom + LI_OVERLAP)
            return None

        # Contact the gate under the G line and pad the drain
        mcon_row(cell, bar)
        return mcon_column(cell, drain, y + supply_line[1] + METAL_SPACE, y + gate_line[0] - METAL_SPACE)

    return Unit(width, height, draw, {"VSS": supply_line, "G": gate_line}, STRIP_IMPLANT, KINDS[device],
                MODELS[device])


def _round_up(value, step):
    return -(-value // step) * step


def _unit_rows(w, l, row_x, diff_y):
    """Draw one unit in a scratch layout to read where its strip, gate bar and right edge fall."""
    layout = new_layout()
    cell = layout.create_cell("probe")
    strip = draw_tap_strip(cell, 0, 10000, 0)
    row = draw_row(cell, row_x, diff_y, [Gate(w, l, "top")], kind="n", implant=False)
    return {"strip": strip.met1, "bar": row.gate_li[0]["top"], "right": row.right}


def unit_array(unit, rows, columns, weights, nets=None, kit="sky130A", layout=None, name=None):
    """A common-centroid array of units in one ring, with one dummy row and column on every side.

    Group k's drains rise on met2 tracks, one a group in every column, to a
    met3 bus labelled nets[k] (D0, D1 and so on by default) over the bottom
    or top dummy row.  Every active unit carries the same met1 bar under the
    same tracks, so each unit's gates see the same metal.  Row lines other than the supply are labelled on
    their spines, and the supply on the ring.  Returns an Array.
    """
    if not isinstance(unit, Unit):
        raise ValueError(f"unit must be a kiepair.place.array.Unit, not {unit!r}")
    pitch = (tech.to_um(unit.width), tech.to_um(unit.height))
    table = common_centroid(rows, columns, weights, pitch)
    if nets is None:
        nets = [f"D{index}" for index in range(len(weights))]
    supply = SUPPLIES[unit.kind]
    if (isinstance(nets, (str, bytes)) or not isinstance(nets, (list, tuple)) or len(nets) != len(weights)
            or not all(isinstance(net, str) and net.isidentifier() for net in nets)
            or len(set(nets) | set(unit.lines)) != len(nets) + len(unit.lines)):
        raise ValueError(f"nets must be {len(weights)} distinct names apart from the row lines "
                         f"{', '.join(unit.lines)}, not {nets!r}")
    if supply not in unit.lines:
        raise ValueError(f"the unit draws no {supply} line")
    device = {"n": "nfet_01v8", "p": "pfet_01v8"}[unit.kind]
    track_centres(unit, len(weights))
    bus_rows(unit, len(weights))
    spines = len(unit.lines) * (SPINE_WIDTH + SPINE_GAP)
    check_extent((columns + 2) * unit.width + spines + 2 * EXTENT_MARGIN,
                 (rows + 2) * unit.height + 2 * EXTENT_MARGIN,
                 f"{columns} columns of {tech.to_um(unit.width):.10g} um units",
                 f"{rows} rows of {tech.to_um(unit.height):.10g} um units")
    default = lambda: f"{device}_array{rows}x{columns}"
    layout, cell = open_cell(device, [], kit, layout, name, default)

    # Draw the units, dummies on the outer ring of positions
    origins = {}
    pads = {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            x, y = column * unit.width, row * unit.height
            inside = 1 <= row <= rows and 1 <= column <= columns
            origins[(row, column)] = (x, y)
            pad = unit.draw(cell, x, y, inside)
            if inside:
                pads[(row - 1, column - 1)] = pad

    # Label every drain with its group's net
    for (row, column), pad in sorted(pads.items()):
        label(cell, "met1", nets[table[row][column]], pad)

    # Run a spine up the right side for each row line but the supply
    right = (columns + 2) * unit.width
    spines = {}
    x = right + SPINE_GAP
    for line in sorted(unit.lines):
        if line == supply:
            continue
        bottom, upper = unit.lines[line]
        spine = db.Box(x, bottom, x + SPINE_WIDTH, (rows + 1) * unit.height + upper)
        for row in range(rows + 2):
            y = row * unit.height
            box(cell, "met1", right - LI_OVERLAP, y + bottom, spine.right, y + upper)
            centre = (y + (bottom + upper) // 2) // tech.GRID * tech.GRID
            box(cell, "via", spine.left + (SPINE_WIDTH - VIA) // 2, centre - VIA // 2,
                spine.left + (SPINE_WIDTH + VIA) // 2, centre + VIA // 2)
        label(cell, "met2", line, spine)
        spines[line] = spine
        x = spine.right + SPINE_GAP

    # Ring the array and run every supply line and strip implant out to it
    inner, strap = ring_structure(cell, unit.kind)
    bottom, upper = unit.lines[supply]
    implant = "psdm" if unit.kind == "n" else "nsdm"
    for row in range(rows + 2):
        y = row * unit.height
        box(cell, "met1", inner.left - TAP_HEIGHT // 2, y + bottom, LI_OVERLAP, y + upper)
        box(cell, "met1", right - LI_OVERLAP, y + bottom, inner.right + TAP_HEIGHT // 2, y + upper)
        low = inner.bottom if row == 0 else y + unit.strip_implant[0]
        box(cell, implant, inner.left, low, inner.right, y + unit.strip_implant[1])

    # Join each group's drains on its own riser tracks
    _risers(cell, unit, pads, table, nets, rows, columns)

    ports = {net: [("met1", pad.to_dtype(tech.DBU)) for position, pad in sorted(pads.items())
                   if table[position[0]][position[1]] == index] for index, net in enumerate(nets)}
    ports.update({line: [("met2", spine.to_dtype(tech.DBU))] for line, spine in spines.items()})
    ports[supply] = [("met1", strap.to_dtype(tech.DBU))]
    return Array(layout, cell, unit.model, ports, table, origins)


def _count_groups(groups):
    if isinstance(groups, bool) or not isinstance(groups, int) or groups < 1:
        raise ValueError(f"groups must be a whole number of at least 1, not {groups!r}")
    return groups


def _track_span(groups):
    """Width a frame needs for the riser tracks of groups groups, spaced from the next frame's."""
    return (groups - 1) * TRACK_PITCH + TRACK_WIDTH + tech.rule("m2.2")


def _bus_span(buses):
    """Height a dummy row needs for buses met3 buses, spaced from the next row's."""
    return (buses - 1) * BUS_PITCH + BUS_WIDTH + tech.rule("m3.2")


def track_centres(unit, groups):
    """x of each group's met2 track in the unit frame, centred on the frame at TRACK_PITCH."""
    span = _track_span(groups)
    if span > unit.width:
        raise ValueError(f"{groups} groups need {tech.to_um(span):.3f} um of riser tracks, wider than the "
                         f"{tech.to_um(unit.width):.3f} um unit; draw it with mos_unit(..., groups={groups})")
    first = (unit.width - (groups - 1) * TRACK_PITCH) // 2 // tech.GRID * tech.GRID
    return [first + group * TRACK_PITCH for group in range(groups)]


def bus_rows(unit, groups):
    """Dummy row (0 bottom, 1 top) and bottom edge in the frame of each group's met3 bus."""
    fit = max((unit.height - _bus_span(1)) // BUS_PITCH + 1, 0)
    if groups > 2 * fit:
        raise ValueError(f"{groups} groups need more met3 buses than the {2 * fit} that fit over two dummy rows "
                         f"of {tech.to_um(unit.height):.3f} um; draw it with mos_unit(..., groups={groups})")
    placed = []
    for side, count in ((0, min(groups, fit)), (1, groups - min(groups, fit))):
        placed += [(side, bus_floor(unit.height, count) + index * BUS_PITCH) for index in range(count)]
    return placed


def bus_floor(height, buses):
    """Bottom edge of the lowest of buses met3 buses centred on a row height nm high."""
    return (height - (buses - 1) * BUS_PITCH - BUS_WIDTH) // 2 // tech.GRID * tech.GRID


def _risers(cell, unit, pads, table, nets, rows, columns):
    """Bar every active drain out under the tracks, via to its own track, and join the tracks on buses."""
    tracks = track_centres(unit, len(nets))
    reach = tech.rule("via.1a_a") // 2 + tech.rule("via.4a")

    # Draw one bar a unit, the same in every unit, and its via to its own group's track
    for (row, column), pad in sorted(pads.items()):
        x, y = (column + 1) * unit.width, (row + 1) * unit.height
        middle = pad.center().y // tech.GRID * tech.GRID
        left = min(pad.left, x + tracks[0] - reach)
        right = max(pad.right, x + tracks[-1] + reach)
        box(cell, "met1", left, middle - BAR_HEIGHT // 2, right, middle + BAR_HEIGHT // 2)
        via_cut(cell, "via", x + tracks[table[row][column]], middle)

    # Lay the buses over the bottom and top dummy rows
    left = unit.width + tracks[0] - TRACK_WIDTH // 2 - OVERRUN
    right = columns * unit.width + tracks[-1] + TRACK_WIDTH // 2 + OVERRUN
    buses = []
    for net, (side, bottom) in zip(nets, bus_rows(unit, len(nets))):
        y = side * (rows + 1) * unit.height + bottom
        buses.append(box(cell, "met3", left, y, right, y + BUS_WIDTH))
        label(cell, "met3", net, buses[-1])

    # Run every track over the whole column, with a via2 on its own bus
    low = min([bus.bottom for bus in buses] + [unit.height]) - OVERRUN
    high = max([bus.top for bus in buses] + [(rows + 1) * unit.height]) + OVERRUN
    for column in range(1, columns + 1):
        for group, centre in enumerate(tracks):
            x = column * unit.width + centre
            box(cell, "met2", x - TRACK_WIDTH // 2, low, x + TRACK_WIDTH // 2, high)
            via_cut(cell, "via2", x, buses[group].center().y)

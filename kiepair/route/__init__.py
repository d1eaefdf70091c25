# Grid router on li1 and metal 1 to 3

import bisect
import heapq
from dataclasses import dataclass, field

import klayout.db as db

from kiepair import tech
from kiepair.draw import check_cell, labels, layer, trace_stack

METALS = ("li1", "met1", "met2", "met3")


@dataclass(frozen=True)
class Track:
    """Routing layer: pitch, wire width and spacing in database units, direction and cost per length."""
    pitch: int
    width: int
    space: int
    direction: str
    cost: int


@dataclass(frozen=True)
class Via:
    """Via between two routing layers, with the pad of each metal as (across, along) half sizes."""
    cut: str
    size: int
    space: int
    lower: tuple
    upper: tuple


# li1 runs both ways at four times the cost, so it takes only short jogs.
# Every piece meets its layer's minimum area without a check: the smallest
# are a via pad alone (met1 0.26 by 0.32 um, 0.0832 um2 against 0.083 of
# m1.6) and one met3 step between two via2 pads (0.257 um2 against 0.24 of
# m3.6).
TRACKS = {
    "li1": Track(340, tech.rule("li.1"), tech.rule("li.3"), "both", 4),
    "met1": Track(340, tech.rule("m1.1"), tech.rule("m1.2"), "x", 1),
    "met2": Track(460, tech.rule("m2.1"), tech.rule("m2.2"), "y", 1),
    "met3": Track(680, tech.rule("m3.1"), tech.rule("m3.2"), "x", 1),
}


def _pad(size, across, along):
    return (size // 2 + across, size // 2 + along)


# Each pad is (half size across the metal's own direction, half size along it)
MCON = tech.rule("ct.1_a")
VIA = tech.rule("via.1a_a")
VIA2 = tech.rule("via2.1a_a")
VIAS = {
    ("li1", "met1"): Via("mcon", MCON, tech.rule("ct.2"), _pad(MCON, 0, 0),
                         _pad(MCON, tech.rule("791_m1.4"), tech.rule("m1.5"))),
    ("met1", "met2"): Via("via", VIA, tech.rule("via.2"), _pad(VIA, tech.rule("via.4a"), tech.rule("via.5a")),
                          _pad(VIA, tech.rule("m2.4"), tech.rule("m2.5"))),
    ("met2", "met3"): Via("via2", VIA2, tech.rule("via2.2"), _pad(VIA2, tech.rule("via2.4"), tech.rule("via2.5")),
                          _pad(VIA2, tech.rule("m3.4"), tech.rule("m3.4"))),
}
CUTS = {via.cut: via for via in VIAS.values()}
STACK = ("li1", "mcon", "met1", "via", "met2", "via2", "met3")

# A via costs as much as this length of wire
VIA_COST = 700

# A pin at most this long along its track may grow across to this many tracks on either side
GROWN_PIN = 1000
GROWN_TRACKS = 2

RETRIES = 3


class RoutingError(Exception):
    """A net that could not be routed, with the pins it left unconnected."""

    def __init__(self, net, pins):
        self.net = net
        self.pins = list(pins)
        listed = ", ".join(_describe(pin) for pin in self.pins)
        super().__init__(f"net {net} could not be routed: pins left unconnected: {listed}")


@dataclass(frozen=True)
class Pin:
    """A port shape: its metal and a DBox in um."""
    layer: str
    box: db.DBox


@dataclass
class Net:
    """A net to route: its name, its pins and a wire width in um for supplies."""
    name: str
    pins: list
    width: float = None


@dataclass
class Routed:
    """The shapes drawn for one net, as (layer, DBox) pairs in um."""
    name: str
    shapes: list = field(default_factory=list)


def _describe(pin):
    shape = pin.box
    return f"{pin.layer} ({shape.left:.3f}, {shape.bottom:.3f}; {shape.right:.3f}, {shape.top:.3f})"


def port_pins(cell, name):
    """Every pin shape of a labelled port of cell, its instances included, as Pins in um."""
    check_cell(cell)
    layout = cell.layout()
    pins = []
    for metal in METALS:
        shapes = layout.find_layer(*tech.LAYERS[metal + ".pin"])
        points = [point for text, point in labels(cell, metal + ".label") if text == name]
        if shapes is None or not points:
            continue
        region = db.Region(db.RecursiveShapeIterator(layout, cell, shapes))
        for point in points:
            for polygon in region.each():
                if polygon.inside(point):
                    pins.append(Pin(metal, polygon.bbox().to_dtype(tech.DBU)))
    pins = sorted(set(pins), key=lambda pin: (METALS.index(pin.layer), pin.box.left, pin.box.bottom))
    if not pins:
        raise ValueError(f"cell {cell.name} has no pin labelled {name}")
    return pins


def route(cell, nets, area=None, retries=RETRIES):
    """Route nets in cell over the track grid and draw their wires and vias.

    nets holds Net entries, or (name, pins) pairs, whose pins are Pins or
    (layer, DBox) pairs in um.  Nets with a width go first, then the rest in
    the given order.  A net that fails is ripped up with everything routed
    before it and routed first, at most retries times, before RoutingError.
    area is a DBox in um that every wire keeps inside, by default the cell's
    extent.  Returns {name: Routed}.
    """
    check_cell(cell)
    nets = [_net(entry) for entry in _sequence(nets, "nets")]
    names = [net.name for net in nets]
    if len(set(names)) != len(names):
        raise ValueError(f"net names must differ, not {names}")
    if isinstance(retries, bool) or not isinstance(retries, int) or retries < 0:
        raise ValueError(f"retries must be a whole number of at least 0, not {retries!r}")
    bounds = _bounds(cell, area)
    router = _Router(cell, bounds, nets)
    order = sorted(nets, key=lambda net: net.width is None)

    # Route in order, promoting a failed net and starting again
    attempt = 0
    while True:
        router.reset()
        failed = None
        for net in order:
            if not router.route_net(net):
                failed = net
                break
        if failed is None:
            break
        attempt += 1
        if attempt > retries:
            raise RoutingError(failed.name, router.left_over)
        order = [failed] + [net for net in order if net is not failed]

    return router.draw()


def _sequence(value, name):
    if isinstance(value, (str, bytes)) or not isinstance(value, (list, tuple)):
        raise ValueError(f"{name} must be a list, not {value!r}")
    return value


def _net(entry):
    if isinstance(entry, tuple) and len(entry) == 2:
        entry = Net(*entry)
    if not isinstance(entry, Net):
        raise ValueError(f"a net must be a Net or a (name, pins) pair, not {entry!r}")
    if not isinstance(entry.name, str) or not entry.name:
        raise ValueError(f"net name must be a non-empty string, not {entry.name!r}")
    pins = [_pin(entry.name, pin) for pin in _sequence(entry.pins, f"pins of net {entry.name}")]
    if not pins:
        raise ValueError(f"net {entry.name} has no pins")
    width = None
    if entry.width is not None:
        width = tech.grid_units(f"width of net {entry.name}", entry.width)
    return Net(entry.name, pins, width)


def _pin(net, pin):
    if isinstance(pin, tuple) and len(pin) == 2:
        pin = Pin(*pin)
    if not isinstance(pin, Pin):
        raise ValueError(f"a pin of net {net} must be a Pin or a (layer, DBox) pair, not {pin!r}")
    if pin.layer not in TRACKS:
        raise ValueError(f"pin of net {net} is on {pin.layer!r}, which is not a routing layer "
                         f"({', '.join(METALS)})")
    if not isinstance(pin.box, db.DBox) or pin.box.empty() or pin.box.width() <= 0 or pin.box.height() <= 0:
        raise ValueError(f"a pin of net {net} must be a DBox with an area in um, not {pin.box!r}")
    for value in (pin.box.left, pin.box.bottom, pin.box.right, pin.box.top):
        tech.grid_units(f"pin edge of net {net}", value)
    return pin


def _bounds(cell, area):
    if area is None:
        extent = cell.bbox()
        if extent.empty():
            raise ValueError(f"cell {cell.name} is empty, so give the routing area")
        return extent
    if not isinstance(area, db.DBox) or area.empty():
        raise ValueError(f"area must be a DBox in um, not {area!r}")
    return db.Box(*(tech.um(value, "area edge") for value in (area.left, area.bottom, area.right, area.top)))


class _Index:
    """Boxes of one layer with their owners, bucketed for nearby look-ups."""

    SIZE = 2000

    def __init__(self):
        self.buckets = {}

    def add(self, shape, owner):
        for key in self._keys(shape):
            self.buckets.setdefault(key, []).append((shape, owner))

    def near(self, piece, space):
        found = {}
        for key in self._keys(piece.enlarged(space, space)):
            for shape, owner in self.buckets.get(key, ()):
                if _clash(shape, piece, space):
                    found[(shape.left, shape.bottom, shape.right, shape.top, owner)] = (shape, owner)
        return list(found.values())

    def owners(self, owner):
        return sorted({shape for entries in self.buckets.values() for shape, who in entries if who == owner})

    def _keys(self, shape):
        size = self.SIZE
        return [(i, j) for i in range(shape.left // size, shape.right // size + 1)
                for j in range(shape.bottom // size, shape.top // size + 1)]


class _Router:
    def __init__(self, cell, bounds, nets):
        self.cell = cell
        self.bounds = bounds
        self.nets = nets
        self.layout = cell.layout()
        self._grid()
        self._existing()
        self._pins = {net.name: [self._access(net, pin) for pin in net.pins] for net in nets}

    # Track grid

    def _grid(self):
        """Track positions of every layer and the node positions along them."""
        self.lines = {}
        for name, track in TRACKS.items():
            half = track.width // 2
            xs = _positions(self.bounds.left + half, self.bounds.right - half, track.pitch)
            ys = _positions(self.bounds.bottom + half, self.bounds.top - half, track.pitch)
            self.lines[name] = {"x": xs, "y": ys}

        # Nodes of a layer sit where its tracks cross those of its neighbours
        self.nodes = {}
        for index, name in enumerate(METALS):
            direction = TRACKS[name].direction
            if direction == "both":
                self.nodes[name] = dict(self.lines[name])
                continue
            across = "y" if direction == "x" else "x"
            along = set()
            for other in (METALS[k] for k in (index - 1, index + 1) if 0 <= k < len(METALS)):
                if TRACKS[other].direction in ("both", across):
                    along.update(self.lines[other][direction])
            self.nodes[name] = {direction: sorted(along), across: self.lines[name][across]}
        self.node_sets = {name: (set(self.nodes[name]["x"]), set(self.nodes[name]["y"])) for name in METALS}

    def _is_node(self, name, x, y):
        xs, ys = self.node_sets[name]
        return x in xs and y in ys

    # Shapes already drawn

    def _existing(self):
        """Every drawn shape of the routing layers and cuts, with the net it belongs to."""
        layers = {}
        for name in STACK:
            index = self.layout.find_layer(*tech.LAYERS[name])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            layers[name] = region.merged()

        # Trace every pin through the metal stack to find the shapes of its net.
        # Cuts shrink by one database unit, so that shapes that only touch stay apart.
        regions = {name: layers[name].sized(-1) if name in CUTS else layers[name] for name in STACK}
        l2n = trace_stack(self.cell.name, self.layout.dbu, regions, STACK)
        owners = {}
        self.islands = {}
        for net in self.nets:
            for pin in net.pins:
                found = l2n.probe_net(regions[pin.layer], pin.box.to_itype(tech.DBU).center())
                if found is None:
                    raise ValueError(f"pin of net {net.name} at {_describe(pin)} covers no drawn {pin.layer}")
                other = owners.get(found.cluster_id)
                if other is not None and other[1] != net.name:
                    raise ValueError(f"nets {other[1]} and {net.name} are already joined by drawn shapes")
                owners[found.cluster_id] = (found, net.name)
                self.islands[(net.name, pin)] = found.cluster_id

        # Split every layer into boxes with their owner, None for a shape of no routed net
        self.fixed = {name: _Index() for name in STACK}
        for name in STACK:
            owned = db.Region()
            for cluster in sorted(owners):
                found, owner = owners[cluster]
                part = l2n.shapes_of_net(found, regions[name], True)
                if name in CUTS:
                    part = part.sized(1)
                owned += part
                for piece in _boxes(part):
                    self.fixed[name].add(piece, owner)
            for piece in _boxes(layers[name] - owned):
                self.fixed[name].add(piece, None)

    # Pins

    def _access(self, net, pin):
        """Nodes that reach a pin along one of its own layer's tracks, with the boxes and cost of each.

        A wire that sticks out of the pin across its track gets a landing box
        along the whole pin, because a wire ending inside the pin would leave
        a neck narrower than the width rule at the pin's edge.  A short pin
        may also grow straight across to one of the next tracks beside it.
        """
        shape = pin.box.to_itype(tech.DBU)
        if not self.bounds.contains(shape.center()):
            raise ValueError(f"pin of net {net.name} at {_describe(pin)} lies outside the routing area")
        track = TRACKS[pin.layer]
        width = max(track.width, net.width or 0)
        directions = ("x", "y") if track.direction == "both" else (track.direction,)
        entries = []
        crossed = False
        for direction in directions:
            across = "y" if direction == "x" else "x"
            low, high = (shape.left, shape.right) if direction == "x" else (shape.bottom, shape.top)
            cross_low, cross_high = (shape.bottom, shape.top) if across == "y" else (shape.left, shape.right)
            lines = self.lines[pin.layer][across]
            first_line = bisect.bisect_left(lines, cross_low)
            last_line = bisect.bisect_right(lines, cross_high)
            crossed = crossed or last_line > first_line
            beside = []
            if high - low <= GROWN_PIN:
                beside = lines[max(0, first_line - GROWN_TRACKS):first_line] + \
                    lines[last_line:last_line + GROWN_TRACKS]
            for line in lines[first_line:last_line] + beside:
                bottom, top = min(line - width // 2, cross_low), max(line + width // 2, cross_high)
                landing = ()
                if bottom < cross_low or top > cross_high:
                    landing = (_band(direction, low, high, bottom, top),)
                grown = max(cross_low - line, line - cross_high, 0)
                entries += self._along(pin.layer, direction, line, low, high, landing, grown, width)
        if not crossed:
            raise ValueError(f"pin of net {net.name} at {_describe(pin)} is off the grid: no {pin.layer} track "
                             f"of pitch {tech.to_um(track.pitch)} um crosses it")
        return _PinAccess(pin, entries)

    def _along(self, name, direction, line, low, high, landing, grown, width):
        """Nodes of one track inside a pin's span and the nearest one on each side, with their stubs."""
        along = self.nodes[name][direction]
        first = bisect.bisect_left(along, low)
        last = bisect.bisect_right(along, high)
        entries = [((name,) + _point(direction, value, line), landing, grown) for value in along[first:last]]
        for index, edge in ((first - 1, low), (last, high)):
            if 0 <= index < len(along):
                point = _point(direction, along[index], line)
                stub = _segment(_point(direction, edge, line), point, width)
                entries.append(((name,) + point, landing + (stub,), grown + abs(along[index] - edge)))
        return entries

    # Routing

    def reset(self):
        self.drawn = {name: _Index() for name in STACK}
        self.routes = {}
        self.left_over = []
        self._cache = {}

    def route_net(self, net):
        """Route one net as a tree, pin by pin. Returns False when a pin can't be reached."""
        pins = self._pins[net.name]
        width = {name: max(TRACKS[name].width, net.width or 0) for name in METALS}
        self._cache = {}
        tree = {}
        pieces = set()
        connected = set()
        self._join(net, pins, 0, connected, tree)
        while len(connected) < len(pins):
            targets = {index: pins[index] for index in range(len(pins)) if index not in connected}
            found = self._search(net, tree, targets, width)
            if found is None:
                self.left_over = [pins[index].pin for index in sorted(targets)]
                return False
            reached, nodes, ending = found

            # Draw the path at once, so the rest of the net keeps clear of its cuts
            new = self._path_pieces(tree, nodes, ending, width)
            for node in nodes:
                tree.setdefault(node, ())
            for layer_name, piece in sorted(new - pieces, key=_order):
                self.drawn[layer_name].add(piece, net.name)
            pieces |= new
            self._cache = {}
            self._join(net, pins, reached, connected, tree)
        self.routes[net.name] = sorted(pieces, key=_order)
        return True

    def _join(self, net, pins, index, connected, tree):
        """Mark a pin connected with every pin already joined to it by drawn shapes."""
        island = self.islands[(net.name, pins[index].pin)]
        for other, access in enumerate(pins):
            if other not in connected and self.islands[(net.name, access.pin)] == island:
                connected.add(other)
                self._reach(net, access, tree)

    def _reach(self, net, access, tree):
        """Add a pin's access nodes to the tree, with the boxes each one needs."""
        for node, pieces, _ in access.entries:
            if node in tree or any(self._blocked(net, node[0], piece) for piece in pieces):
                continue
            tree[node] = pieces

    def _search(self, net, tree, targets, width):
        """A* from the tree to the nearest pin not yet reached."""
        goals = {}
        for index in sorted(targets):
            for node, pieces, cost in targets[index].entries:
                if any(self._blocked(net, node[0], piece) for piece in pieces):
                    continue
                if node not in goals or cost < goals[node][1]:
                    goals[node] = (index, cost, pieces)
        if not goals:
            return None
        boxes = [targets[index].pin.box.to_itype(tech.DBU) for index in sorted(targets)]

        def estimate(node):
            return min(max(shape.left - node[1], 0, node[1] - shape.right) +
                       max(shape.bottom - node[2], 0, node[2] - shape.top) for shape in boxes)

        costs = {}
        parents = {}
        heap = []
        for node in sorted(tree):
            costs[node] = 0
            parents[node] = None
            heapq.heappush(heap, (estimate(node), 0, node))
        finished = set()
        best = None
        while heap:
            total, cost, node = heapq.heappop(heap)
            if node in finished:
                continue
            if best is not None and total >= best[0]:
                break
            finished.add(node)
            if node in goals and (best is None or cost + goals[node][1] < best[0]):
                best = (cost + goals[node][1], node)
            for step, price in self._moves(net, node, parents, width):
                new = cost + price
                if new < costs.get(step, float("inf")):
                    costs[step] = new
                    parents[step] = node
                    heapq.heappush(heap, (new + estimate(step), new, step))
        if best is None:
            return None
        node = best[1]
        nodes = [node]
        while parents[nodes[-1]] is not None:
            nodes.append(parents[nodes[-1]])
        nodes.reverse()
        index, _, pieces = goals[node]
        return index, nodes, pieces

    def _moves(self, net, node, parents, width):
        name, x, y = node
        track = TRACKS[name]
        for direction in (("x", "y") if track.direction == "both" else (track.direction,)):
            along = self.nodes[name][direction]
            line = y if direction == "x" else x
            position = x if direction == "x" else y
            index = bisect.bisect_left(along, position)
            for neighbour in (index - 1, index + 1):
                if 0 <= neighbour < len(along):
                    point = _point(direction, along[neighbour], line)
                    if not self._blocked(net, name, _segment((x, y), point, width[name])):
                        yield (name,) + point, abs(along[neighbour] - position) * track.cost
        level = METALS.index(name)
        for other in (level - 1, level + 1):
            if not 0 <= other < len(METALS) or not self._is_node(METALS[other], x, y):
                continue
            lower, upper = METALS[min(level, other)], METALS[max(level, other)]
            if self._via_free(net, (lower, upper), x, y, width, node, parents):
                yield (METALS[other], x, y), VIA_COST

    def _via_free(self, net, pair, x, y, width, node, parents):
        via = VIAS[pair]
        for name, pad in zip(pair, (via.lower, via.upper)):
            if self._blocked(net, name, _via_pad(name, pad, x, y, width[name])):
                return False
        cut = _cut(via, x, y)
        key = (via.cut, cut.left, cut.bottom)
        if key not in self._cache:
            self._cache[key] = any(shape != cut for index in (self.fixed, self.drawn)
                                   for shape, _ in index[via.cut].near(cut, via.space))
        if self._cache[key]:
            return False

        # Keep cut spacing to the cuts of the path being searched
        step, previous = node, parents.get(node)
        reach = 2 * (via.space + via.size)
        while previous is not None and abs(step[1] - x) + abs(step[2] - y) <= reach:
            if step[1:] == previous[1:]:
                other = VIAS[tuple(sorted((step[0], previous[0]), key=METALS.index))]
                if other.cut == via.cut and _clash(_cut(other, step[1], step[2]), cut, via.space):
                    return False
            step, previous = previous, parents.get(previous)
        return True

    def _blocked(self, net, name, piece):
        """Whether piece comes within spacing of a shape of another net."""
        key = (name, piece.left, piece.bottom, piece.right, piece.top)
        owners = self._cache.get(key)
        if owners is None:
            space = TRACKS[name].space
            owners = frozenset(owner for index in (self.fixed, self.drawn)
                               for _, owner in index[name].near(piece, space))
            self._cache[key] = owners
        return any(owner != net.name for owner in owners)

    def _path_pieces(self, tree, nodes, ending, width):
        """Pin access boxes, wires and vias of one path, in database units."""
        pieces = {(nodes[0][0], piece) for piece in tree[nodes[0]]}
        pieces |= {(nodes[-1][0], piece) for piece in ending}

        # Join each straight run into one wire
        start = nodes[0]
        for index, (before, after) in enumerate(zip(nodes, nodes[1:])):
            if before[0] == after[0]:
                following = nodes[index + 2] if index + 2 < len(nodes) else None
                if following is None or following[0] != after[0] or _turns(start, after, following):
                    pieces.add((before[0], _segment(start[1:], after[1:], width[before[0]])))
                    start = after
                continue
            start = after
            pair = tuple(sorted((before[0], after[0]), key=METALS.index))
            via = VIAS[pair]
            x, y = before[1:]
            for name, pad in zip(pair, (via.lower, via.upper)):
                pieces.add((name, _via_pad(name, pad, x, y, width[name])))
            pieces.add((via.cut, _cut(via, x, y)))
        return pieces

    # Drawing

    def draw(self):
        """Draw every routed net, its metal merged and the narrow gaps between its own shapes filled.

        Returns each net's wires, pads, stubs, fills and cuts as boxes in um.
        """
        routed = {}
        for net in self.nets:
            pieces = self.routes[net.name]
            pieces = pieces + self._fill(net, pieces)
            for name in STACK:
                found = db.Region([piece for layer_name, piece in pieces if layer_name == name])
                self.cell.shapes(layer(self.layout, name)).insert(found if name in CUTS else found.merged())
            routed[net.name] = Routed(net.name, [(name, piece.to_dtype(tech.DBU)) for name, piece in pieces])
        return routed

    def _fill(self, net, pieces):
        """Gaps under the spacing rule between a net's new shapes and its other shapes."""
        filled = []
        for name in METALS:
            new = db.Region([piece for layer_name, piece in pieces if layer_name == name])
            if new.is_empty():
                continue
            whole = new + db.Region(self.fixed[name].owners(net.name))
            half = (TRACKS[name].space + 1) // 2
            gaps = whole.sized(half).sized(-half) - whole
            for piece in _boxes(gaps.interacting(new.sized(1))):
                filled.append((name, piece))
        return filled


@dataclass
class _PinAccess:
    pin: Pin
    entries: list


def _order(item):
    name, piece = item
    return (STACK.index(name), piece.left, piece.bottom, piece.right, piece.top)


def _positions(low, high, pitch):
    first = -(-low // pitch)
    last = high // pitch
    return [index * pitch for index in range(first, last + 1)]


def _point(direction, along, line):
    return (along, line) if direction == "x" else (line, along)


def _segment(start, end, width):
    half = width // 2
    left, right = sorted((start[0], end[0]))
    bottom, top = sorted((start[1], end[1]))
    return db.Box(left - half, bottom - half, right + half, top + half)


def _turns(start, corner, following):
    """Whether a run from start through corner leaves its line at following."""
    return not (start[1] == corner[1] == following[1] or start[2] == corner[2] == following[2])


def _band(direction, low, high, bottom, top):
    """A band from bottom to top across a track, and from low to high along it."""
    if direction == "x":
        return db.Box(low, bottom, high, top)
    return db.Box(bottom, low, top, high)


def _via_pad(name, pad, x, y, width):
    across, along = (max(value, width // 2) for value in pad)
    direction = TRACKS[name].direction
    if direction == "y":
        return db.Box(x - across, y - along, x + across, y + along)
    if direction == "x":
        return db.Box(x - along, y - across, x + along, y + across)
    return db.Box(x - max(pad), y - max(pad), x + max(pad), y + max(pad))


def _cut(via, x, y):
    half = via.size // 2
    return db.Box(x - half, y - half, x + half, y + half)


def _clash(shape, piece, space):
    """Whether piece comes closer to shape than space, overlap included."""
    return (piece.left < shape.right + space and piece.right > shape.left - space and
            piece.bottom < shape.top + space and piece.top > shape.bottom - space)


def _boxes(region):
    found = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids():
            found.append(part.bbox())
    return sorted(found, key=lambda item: (item.left, item.bottom, item.right, item.top))

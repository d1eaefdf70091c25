# dac6 switch row

from collections import Counter

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.blocks import steering
from kiepair.blocks.switch_row import BIT_STUB, BUS_WIDTH, GATE_STUB, MAX_WIDTH, switch_row
from kiepair.draw import labels, layer, new_layout, region, write_gds
from kiepair.rings import ring_closure_gds
from kiepair.verify.supply import check_gds

NAME = "dac6_switch"
BITS = 6
PORTS = steering.switch_schematic(NAME, BITS, steering.SWITCH).ports
CONDUCTORS = ("sd", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
JOINS = (("sd", "licon1"), ("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))
CUTS = ("licon1", "mcon", "via", "via2")
LABELLED = ("li1", "met1", "met2", "met3")

# Finger lengths in um that put the six-bit row one grid step inside and outside MAX_WIDTH
LENGTH_INSIDE = 0.4
LENGTH_PAST = 0.405


class Traced:
    """Nets of a flat cell from diffusion to met3, named by the port labels."""

    def __init__(self, cell):
        self.cell = cell
        diff = region(cell, "diff")
        poly = region(cell, "poly")
        self.gates = diff & poly
        self.regions = {name: region(cell, name) for name in CONDUCTORS if name != "sd"}
        self.regions["sd"] = diff - poly

        # Shrink the cuts so that a shape only touching a cut stays apart
        for name in CUTS:
            self.regions[name] = self.regions[name].sized(-1)
        self.extractor = db.LayoutToNetlist(cell.name, cell.layout().dbu)
        for name in CONDUCTORS:
            self.extractor.register(self.regions[name], name)
            self.extractor.connect(self.regions[name])
        for lower, upper in JOINS:
            self.extractor.connect(self.regions[lower], self.regions[upper])
        self.extractor.extract_netlist()

        # Name each labelled net
        self.names = {}
        for metal in LABELLED:
            for text, point in labels(cell, metal + ".label"):
                net = self.extractor.probe_net(self.regions[metal], point)
                assert net is not None, f"{text} label on {metal} sits off its metal"
                self.names.setdefault(net.cluster_id, set()).add(text)

    def name(self, name, point):
        net = self.extractor.probe_net(self.regions[name], point)
        if net is None:
            return None
        found = self.names.get(net.cluster_id, {"unlabelled"})
        return "/".join(sorted(found))

    def net(self, text):
        for cluster, found in self.names.items():
            if text in found:
                return self.extractor.netlist().top_circuit().net_by_cluster_id(cluster)
        raise AssertionError(f"no net labelled {text}")

    def shapes(self, text, name):
        return self.extractor.shapes_of_net(self.net(text), self.regions[name], True)

    def switches(self):
        """(gate, {drain, source}, W, L) of every gate in nm, read from its poly and its two sides."""
        found = []
        for polygon in self.gates.each():
            gate = polygon.bbox()
            y = gate.center().y
            sides = frozenset(self.name("sd", db.Point(x, y)) for x in (gate.left - 1, gate.right + 1))
            found.append((self.name("poly", gate.center()), sides, gate.height(), gate.width()))
        return found


def schematic_switches(bits, size):
    circuit = steering.switch_schematic(NAME, bits, size)
    return Counter((device.gate, frozenset((device.drain, device.source)), tech.um(device.w), tech.um(device.l))
                   for device in circuit.devices)


@pytest.fixture(scope="module")
def row(tmp_path_factory):
    print(f"drawing {NAME} with {BITS} bits at {steering.SWITCH}")
    layout = new_layout()
    cell, pins = switch_row(layout, NAME, BITS, steering.SWITCH)
    path = tmp_path_factory.mktemp("switch_row") / f"{NAME}.gds"
    write_gds(layout, path)
    yield cell, pins, path
    del layout


@pytest.fixture(scope="module")
def traced(row):
    cell, _, _ = row
    print("tracing nets from diffusion to met3")
    return Traced(cell)


def test_row_fits_under_array(row):
    cell, _, _ = row
    extent = cell.bbox()
    print(f"row is {tech.to_um(extent.width()):.3f} by {tech.to_um(extent.height()):.3f} um")
    assert extent.width() <= MAX_WIDTH


def test_pins_reach_their_edges(row):
    cell, pins, _ = row
    extent = cell.bbox()
    assert list(pins) == PORTS
    for bit in range(BITS):
        stub = pins[f"N{bit}"]
        print(f"N{bit} stub {stub.to_dtype(tech.DBU)}")
        assert stub.top == extent.top and stub.width() >= BIT_STUB
        for side in ("GP", "GN"):
            stub = pins[f"{side}{bit}"]
            print(f"{side}{bit} stub {stub.to_dtype(tech.DBU)}")
            assert stub.bottom == extent.bottom and stub.width() >= GATE_STUB
    for bus in ("IOUTP", "IOUTN"):
        print(f"{bus} bus {pins[bus].to_dtype(tech.DBU)}")
        assert pins[bus].right == extent.right and pins[bus].height() >= BUS_WIDTH
    assert pins["IOUTP"].bottom > pins["IOUTN"].top


def test_pins_lie_on_their_metal(row):
    cell, pins, _ = row
    for port, pin in pins.items():
        metal = "met1" if port == "VSS" else "met3" if port.startswith("IOUT") else "met2"
        print(f"{port} on {metal} and {metal}.pin")
        for name in (metal, metal + ".pin"):
            assert (db.Region(pin) - region(cell, name)).is_empty()


def test_every_port_labelled_once(row):
    cell, pins, _ = row
    found = Counter()
    for metal in LABELLED:
        for text, point in labels(cell, metal + ".label"):
            found[(text, metal)] += 1
            assert pins[text].contains(point), f"{text} label lies off its pin"
    print("labels", sorted(found))
    expected = {(port, "met1" if port == "VSS" else "met3" if port.startswith("IOUT") else "met2") for port in PORTS}
    assert set(found) == expected
    assert set(found.values()) == {1}


def test_bits_run_left_to_right(row):
    _, pins, _ = row
    for prefix in ("N", "GP", "GN"):
        lefts = [pins[f"{prefix}{bit}"].left for bit in range(BITS)]
        print(prefix, "stubs at", [tech.to_um(value) for value in lefts])
        assert lefts == sorted(lefts) and len(set(lefts)) == BITS


def test_every_switch_is_drawn(traced):
    drawn = Counter(traced.switches())
    wanted = schematic_switches(BITS, steering.SWITCH)
    for bit in range(BITS):
        gates = sum(count for (gate, _, _, _), count in drawn.items() if gate in (f"GP{bit}", f"GN{bit}"))
        print(f"bit {bit}: {gates} gates drawn, {2 ** (bit + 1)} wanted")
    assert drawn == wanted


def test_both_outputs_see_the_same_drains(traced):
    figures = {}
    for bus in ("IOUTP", "IOUTN"):
        drains = traced.shapes(bus, "sd")
        outer = (drains.edges() - traced.gates.edges()).length()
        met2 = traced.shapes(bus, "met2")
        met3 = traced.shapes(bus, "met3")
        figures[bus] = (drains.area(), drains.perimeter(), outer, drains.count())
        print(f"{bus}: {drains.count()} drains, {tech.to_um(tech.to_um(drains.area())):.4f} um2, "
              f"perimeter {tech.to_um(drains.perimeter()):.2f} um ({tech.to_um(outer):.2f} um off the gates), "
              f"met2 {tech.to_um(sum(max(p.bbox().width(), p.bbox().height()) for p in met2.each())):.2f} um, "
              f"met3 {tech.to_um(sum(p.bbox().width() for p in met3.each())):.2f} um")
    assert figures["IOUTP"] == figures["IOUTN"]
    assert figures["IOUTP"][3] == 2 ** (BITS - 1)


def test_trace_finds_a_missing_via2(row):
    cell, _, _ = row
    layout = db.Layout()
    layout.assign(cell.layout())
    copy = layout.cell(NAME)

    # Take away the leftmost via2, the first P drain's step onto IOUTP
    shapes = copy.shapes(layer(layout, "via2"))
    leftmost = min(shapes.each(), key=lambda shape: shape.bbox().left)
    print("removing via2 at", leftmost.bbox().to_dtype(tech.DBU))
    shapes.erase(leftmost)
    drawn = Counter(Traced(copy).switches())
    assert drawn != schematic_switches(BITS, steering.SWITCH)


def test_ring_is_closed(row):
    _, _, path = row
    faults = ring_closure_gds(str(path), NAME, implant="psdm")
    print("ring faults", faults)
    assert faults == []


def test_supply_reaches_its_pin(row):
    _, _, path = row
    findings = check_gds(path, NAME, "VSS", ())
    print("supply findings", [str(finding) for finding in findings])
    assert findings == []


def test_every_diffusion_near_a_tap(row):
    cell, _, _ = row
    reach = tech.rule("LU.2")
    uncovered = region(cell, "diff") - region(cell, "tap").sized(reach)
    print(f"diffusion farther than {tech.to_um(reach)} um from a tap: {uncovered.count()} pieces")
    assert uncovered.is_empty()


@pytest.mark.parametrize("size", [None, (0.42, 0.15), "SWITCH", steering.DRIVER])
def test_garbled_size_refused(size):
    print("drawing with size", size)
    with pytest.raises(ValueError, match="SwitchSize"):
        switch_row(new_layout(), NAME, BITS, size)


@pytest.mark.parametrize("bits", [0, 9, 6.0, True, "6", None])
def test_garbled_bits_refused(bits):
    print("drawing with bits", repr(bits))
    with pytest.raises(ValueError, match="bits"):
        switch_row(new_layout(), NAME, bits, steering.SWITCH)


def test_name_refused_when_taken_or_garbled():
    layout = new_layout()
    switch_row(layout, NAME, 1, steering.SWITCH)
    print("drawing a second", NAME)
    with pytest.raises(ValueError, match="already"):
        switch_row(layout, NAME, 1, steering.SWITCH)
    print("drawing a cell named 'dac6 switch'")
    with pytest.raises(ValueError, match="cell name"):
        switch_row(layout, "dac6 switch", 1, steering.SWITCH)


def test_width_limit():
    inside = steering.SwitchSize(steering.SWITCH.finger_w, LENGTH_INSIDE)
    layout = new_layout()
    cell, _ = switch_row(layout, NAME, BITS, inside)
    width = cell.bbox().width()
    print(f"finger length {LENGTH_INSIDE} um gives a row {tech.to_um(width):.3f} um wide")
    assert MAX_WIDTH - 1000 < width <= MAX_WIDTH

    layout = new_layout()
    print(f"finger length {LENGTH_PAST} um")
    with pytest.raises(ValueError, match="wide"):
        switch_row(layout, NAME, BITS, steering.SwitchSize(steering.SWITCH.finger_w, LENGTH_PAST))
    assert not layout.has_cell(NAME)
    print("seven bits")
    with pytest.raises(ValueError, match="wide"):
        switch_row(new_layout(), NAME, 7, steering.SWITCH)


@pytest.mark.parametrize("w, l", [(0.84, 0.15), (0.42, 0.3), (0.65, 0.2)])
def test_layout_follows_size(row, w, l):
    default, _, _ = row
    size = steering.SwitchSize(w, l)
    print(f"drawing 3 bits at {size}")
    layout = new_layout()
    cell, _ = switch_row(layout, NAME, 3, size)
    drawn = Counter(Traced(cell).switches())
    assert drawn == schematic_switches(3, size)
    assert cell.bbox() != default.bbox()

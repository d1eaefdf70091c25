# Grid router

import ast
import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

import kiepair.place
import kiepair.route
from kiepair import tech
from kiepair.blocks import dac6
from kiepair.devices import nfet
from kiepair.draw import label, layer, new_layout, trace_stack, write_gds
from kiepair.route import METALS, STACK, TRACKS, VIAS, Net, Pin, RoutingError, port_pins, route
from kiepair.route import _segment, _via_pad
from kiepair.study import route_time
from kiepair.study.route_time import CELLS, main, time_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "router"
MUTANTS = CASES / "mutants"
CUTS = ("mcon", "via", "via2")
VIAS_SPACE = {via.cut: via.space for via in VIAS.values()}


def read_case(name):
    with open(CASES / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def dbox(values):
    return db.DBox(*values)


def draw_case(case, name="case"):
    """Draw a case's shapes and labels, and gather its nets."""
    layout = new_layout()
    cell = layout.create_cell(name)
    for shape in case.get("shape", []):
        shape_box = dbox(shape["box"]).to_itype(tech.DBU)
        if "label" in shape:
            label(cell, shape["layer"], shape["label"], shape_box)
        else:
            cell.shapes(layer(layout, shape["layer"])).insert(shape_box)
    nets = []
    for entry in case["net"]:
        if "pins" in entry:
            pins = [Pin(pin["layer"], dbox(pin["box"])) for pin in entry["pins"]]
        else:
            pins = port_pins(cell, entry["name"])
        nets.append(Net(entry["name"], pins, entry.get("width")))
    return layout, cell, nets


def route_case(name, **options):
    case = read_case(name)
    layout, cell, nets = draw_case(case, name)
    print(name, "nets", [(net.name, len(net.pins)) for net in nets])
    before = drawn_before(cell, nets)
    routed = route(cell, nets, area=dbox(case["area"]), **options)
    return case, layout, cell, nets, routed, before


def islands(cell):
    """Trace the metal stack, returning the extractor and its regions."""
    layout = cell.layout()
    regions = {}
    for name in STACK:
        index = layout.find_layer(*tech.LAYERS[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.sized(-1) if name in CUTS else region
    return trace_stack(cell.name, layout.dbu, regions, STACK), regions


def island_of(extractor, regions, pin):
    found = extractor.probe_net(regions[pin.layer], pin.box.to_itype(tech.DBU).center())
    assert found is not None, f"nothing under {pin}"
    return found.cluster_id


def check_joined(cell, nets):
    """Every net on one island, and no two nets on the same one."""
    extractor, regions = islands(cell)
    seen = {}
    for net in nets:
        clusters = {island_of(extractor, regions, pin) for pin in net.pins}
        print(net.name, "pins on", len(clusters), "island")
        assert len(clusters) == 1, f"net {net.name} is split"
        cluster = clusters.pop()
        assert cluster not in seen, f"nets {seen.get(cluster)} and {net.name} are shorted"
        seen[cluster] = net.name
    return extractor, regions


def drawn_before(cell, nets):
    """Shapes of each layer drawn before routing, split into each net's own and the rest."""
    extractor, regions = islands(cell)
    own = {}
    circuit = extractor.netlist().top_circuit()
    for net in nets:
        own[net.name] = {name: db.Region() for name in METALS}
        for cluster in sorted({island_of(extractor, regions, pin) for pin in net.pins}):
            for name in METALS:
                own[net.name][name] += extractor.shapes_of_net(circuit.net_by_cluster_id(cluster), regions[name], True)

    # Copy the layers, because a region read from a cell follows later edits of it
    return {name: regions[name].sized(1 if name in CUTS else 0).merged() for name in STACK}, own


def check_clearance(before, nets, routed):
    """Every routed shape keeps its layer's spacing, square, from shapes of other nets and blockages."""
    drawn, own = before
    for net in nets:
        for name in METALS:
            mine = [shape.to_itype(tech.DBU) for metal, shape in routed[net.name].shapes if metal == name]
            if not mine:
                continue
            others = drawn[name] - own[net.name][name]
            for other in nets:
                if other.name != net.name:
                    others += db.Region([shape.to_itype(tech.DBU) for metal, shape in routed[other.name].shapes
                                         if metal == name])
            space = TRACKS[name].space
            close = db.Region([shape.enlarged(space - 1, space - 1) for shape in mine]) & others
            print(net.name, name, "shapes", len(mine), "within", space, "nm of another net:", close.count())
            assert close.is_empty()

    # Keep every routed cut its spacing from every other cut
    for name in CUTS:
        cuts = [shape.to_itype(tech.DBU) for net in nets for metal, shape in routed[net.name].shapes if metal == name]
        every = db.Region(cuts) + drawn[name]
        space = VIAS_SPACE[name]
        for cut in cuts:
            close = db.Region(cut.enlarged(space - 1, space - 1)) & (every - db.Region(cut))
            assert close.is_empty(), f"{name} at {cut} is within {space} nm of another"
        print(name, len(cuts), "routed cuts")


ROUTED_CASES = ["two_pin", "multi_pin", "blockage", "crossing", "supply_width", "near_cut", "rip_up",
                "joined_pins", "dense_pads", "shortest_open", "shortest_under", "shortest_over", "li1_pad",
                "own_fill"]


@pytest.mark.parametrize("name", ROUTED_CASES)
def test_case_routes(name):
    case, layout, cell, nets, routed, before = route_case(name)
    assert sorted(routed) == sorted(case["expect"]["routed"])
    check_joined(cell, nets)
    check_clearance(before, nets, routed)


def test_wires_lie_on_tracks():
    _, _, _, nets, routed, _ = route_case("multi_pin")
    pins = [pin.box for pin in nets[0].pins]
    wires = 0
    for metal, shape in routed["A"].shapes:
        # Skip the pins' own landing and growth, which follow the pin
        if metal != "met2" or any(shape.overlaps(pin) for pin in pins):
            continue
        piece = shape.to_itype(tech.DBU)
        centre = (piece.left + piece.right) // 2
        print(metal, piece, "centre", centre)
        assert centre % TRACKS["met2"].pitch == 0
        wires += 1
    assert wires > 0


def test_supply_width():
    _, _, _, _, routed, _ = route_case("supply_width")
    widths = sorted({min(shape.width(), shape.height()) for metal, shape in routed["VDD"].shapes
                     if metal in METALS})
    print("VDD shape widths", widths)
    assert widths and widths[0] >= 0.6 - 1e-9
    signal = sorted({min(shape.width(), shape.height()) for metal, shape in routed["A"].shapes
                     if metal in METALS})
    print("A shape widths", signal)
    assert signal[0] < 0.6


def test_wire_leaving_pin_side_covers_pin():
    _, _, _, nets, routed, _ = route_case("two_pin")
    for pin in nets[0].pins:
        below = [shape for metal, shape in routed["A"].shapes
                 if metal == "met1" and shape.overlaps(pin.box) and shape.bottom < pin.box.bottom]
        spans = [(shape.left, shape.right) for shape in below]
        print("pin", pin.box, "wires out of its lower edge", spans)
        assert below
        assert any(shape.left <= pin.box.left and shape.right >= pin.box.right for shape in below)


def test_joined_pins_need_no_wire():
    _, _, _, nets, routed, _ = route_case("joined_pins")
    print("A shapes", len(routed["A"].shapes), "B shapes", len(routed["B"].shapes))
    assert routed["B"].shapes == []

    # Reach the third pin of A once, from whichever joined pin is nearer
    third = nets[0].pins[-1].box
    assert all(shape.left >= 2.0 for metal, shape in routed["A"].shapes)
    assert any(shape.overlaps(third) for metal, shape in routed["A"].shapes)


def routed_area(routed, name):
    return sum((db.Region([shape.to_itype(tech.DBU) for metal, shape in routed[name].shapes if metal == layer_name])
                .merged().area() for layer_name in METALS))


@pytest.mark.parametrize("order", [[0, 1, 2], [0, 2, 1], [1, 0, 2], [2, 1, 0]])
def test_nearest_pin_first_in_any_order(order):
    case = read_case("nearest_first")
    layout, cell, nets = draw_case(case)
    pins = [nets[0].pins[index] for index in order]
    routed = route(cell, [Net("A", pins)], area=dbox(case["area"]))
    check_joined(cell, [Net("A", pins)])
    area = routed_area(routed, "A")
    print("pin order", order, "metal area", area)

    # Take the same metal whatever the pin order
    assert area == reference_area()


def reference_area():
    case = read_case("nearest_first")
    layout, cell, nets = draw_case(case)
    pins = sorted(nets[0].pins, key=lambda pin: pin.box.left)
    return routed_area(route(cell, [Net("A", pins)], area=dbox(case["area"])), "A")


AREA_RULES = {"li1": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6"}


def smallest_area(name, lower, upper):
    """Area in nm2 of the least metal a route leaves on a layer between two vias."""
    pads = [VIAS[pair] for pair in (lower, upper) if pair is not None]
    track = TRACKS[name]
    if lower is not None and upper is not None:
        # A stack leaves the two pads alone at one node
        shapes = [_via_pad(name, pads[0].upper, 0, 0, track.width), _via_pad(name, pads[1].lower, 0, 0, track.width)]
    else:
        # One step of the layer between two vias of the same kind
        pad = pads[0].upper if lower is not None else pads[0].lower
        step = track.pitch if name != "met3" else TRACKS["met2"].pitch
        shapes = [_segment((0, 0), (step, 0), track.width),
                  _via_pad(name, pad, 0, 0, track.width), _via_pad(name, pad, step, 0, track.width)]
    return db.Region(shapes).merged().area()


@pytest.mark.parametrize("name, lower, upper", [
    ("li1", None, ("li1", "met1")),
    ("met1", ("li1", "met1"), ("met1", "met2")),
    ("met2", ("met1", "met2"), ("met2", "met3")),
    ("met3", ("met2", "met3"), None),
])
def test_smallest_pieces_meet_area(name, lower, upper):
    area = smallest_area(name, lower, upper)
    rule = round(tech.RULES[AREA_RULES[name]][0] / tech.DBU ** 2)
    print(name, "smallest piece", area, "nm2 against", rule, "nm2 of", AREA_RULES[name])
    assert area >= rule


def test_smallest_met3_step_by_hand():
    # Add to 0.76 by 0.3 um of wire the part of each 0.33 um square pad outside it
    wire = 760 * 300
    pad_beyond_wire = 330 * 330 - 315 * 300
    print("met3 step", smallest_area("met3", ("met2", "met3"), None), "nm2 by hand", wire + 2 * pad_beyond_wire)
    assert smallest_area("met3", ("met2", "met3"), None) == wire + 2 * pad_beyond_wire == 256800


def test_blocked_pin_goes_round():
    case, _, cell, _, routed, _ = route_case("blockage")
    plate = dbox(case["shape"][-1]["box"])
    over = [shape for metal, shape in routed["A"].shapes if metal == "met2" and shape.overlaps(plate)]
    print("met2 of A over the plate", over)
    assert over == []


def test_impossible_net_names_net_and_pin():
    case = read_case("impossible")
    layout, cell, nets = draw_case(case)
    with pytest.raises(RoutingError) as caught:
        route(cell, nets, area=dbox(case["area"]))
    error = caught.value
    print(error)
    assert error.net == case["expect"]["net"]
    assert [[round(value, 3) for value in (pin.box.left, pin.box.bottom, pin.box.right, pin.box.top)]
            for pin in error.pins] == case["expect"]["unconnected"]
    assert "net A could not be routed" in str(error)
    assert "met1 (5.000, 0.500; 5.230, 1.500)" in str(error)


def test_failed_net_is_ripped_up_and_retried():
    case = read_case("rip_up")
    layout, cell, nets = draw_case(case)
    shapes = cell.bbox(), sum(cell.shapes(index).size() for index in layout.layer_indexes())
    with pytest.raises(RoutingError) as caught:
        route(cell, nets, area=dbox(case["area"]), retries=0)
    print("without a retry:", caught.value)
    assert caught.value.net in case["expect"]["routed"]

    # Leave the cell as it was when routing fails
    assert (cell.bbox(), sum(cell.shapes(index).size() for index in layout.layer_indexes())) == shapes

    # Route every net with the retries
    _, layout, cell, nets, routed, _ = route_case("rip_up")
    check_joined(cell, nets)


@pytest.mark.parametrize("name", ["off_grid", "unknown_layer"])
def test_bad_pin_refused(name):
    case = read_case(name)
    layout, cell, nets = draw_case(case)
    with pytest.raises(ValueError, match=case["expect"]["match"]) as caught:
        route(cell, nets, area=dbox(case["area"]))
    print(caught.value)


def test_same_input_same_shapes(tmp_path):
    runs = []
    for index in range(2):
        _, layout, cell, _, routed, _ = route_case("crossing")
        path = tmp_path / f"crossing{index}.gds"
        write_gds(layout, path)
        runs.append(({name: result.shapes for name, result in routed.items()}, path.read_bytes()))
    print("shapes", {name: len(shapes) for name, shapes in runs[0][0].items()})
    assert runs[0][0] == runs[1][0]
    assert runs[0][1] == runs[1][1]


def test_pins_from_labelled_device_ports():
    layout = new_layout()
    top = layout.create_cell("pair_of_devices")
    first = nfet(1.0, 0.5, name="left_device", layout=layout)
    second = nfet(1.0, 0.5, name="right_device", layout=layout)
    top.insert(db.CellInstArray(first.cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(second.cell.cell_index(), db.Trans(6000, 0)))

    # Join the left drain to the right gate, both found by their labels
    drains = [pin for pin in port_pins(top, "D") if pin.box.right < 6]
    gates = [pin for pin in port_pins(top, "G") if pin.box.left > 5]
    print("drain", drains, "gate", gates)
    assert len(drains) == 1 and len(gates) == 1
    area = top.dbbox().enlarged(1.0, 1.0)
    routed = route(top, [Net("X", drains + gates)], area=area)
    check_joined(top, [Net("X", drains + gates)])
    assert routed["X"].shapes


def test_label_without_pin_refused():
    layout = new_layout()
    cell = layout.create_cell("empty")
    label(cell, "met1", "A", db.Box(0, 0, 230, 2000))
    with pytest.raises(ValueError, match="no pin labelled B"):
        port_pins(cell, "B")


BAD_NETS = {
    "no pins": ([Net("A", [])], "net A has no pins"),
    "same name twice": ([Net("A", [Pin("met1", db.DBox(0, 0, 0.23, 2))]),
                         Net("A", [Pin("met1", db.DBox(0, 0, 0.23, 2))])], "net names must differ"),
    "pins not a list": ([Net("A", "met1")], "pins of net A must be a list"),
    "pin not a box": ([Net("A", [("met1", (0, 0, 1, 1))])], "must be a DBox"),
    "pin off the 5 nm grid": ([Net("A", [Pin("met1", db.DBox(0, 0, 0.231, 2))])], "off the 5 nm"),
    "empty name": ([Net("", [Pin("met1", db.DBox(0, 0, 0.23, 2))])], "non-empty string"),
    "net not a net": (["A"], "must be a Net"),
    "undrawn pin": ([Net("A", [Pin("met1", db.DBox(3, 3, 3.23, 5))])], "covers no drawn met1"),
    "pin outside the area": ([Net("A", [Pin("met1", db.DBox(0, 0, 0.23, 2))])], "outside the routing area"),
}


@pytest.mark.parametrize("case", sorted(BAD_NETS))
def test_bad_nets_refused(case):
    nets, words = BAD_NETS[case]
    layout = new_layout()
    cell = layout.create_cell("bad")
    cell.shapes(layer(layout, "met1")).insert(db.Box(0, 0, 230, 2000))
    area = db.DBox(2, 2, 8, 8) if case == "pin outside the area" else db.DBox(-1, -1, 8, 8)
    print(case, "must name", repr(words))
    with pytest.raises(ValueError, match=words):
        route(cell, nets, area=area)


def test_shorted_nets_refused():
    layout = new_layout()
    cell = layout.create_cell("shorted")
    cell.shapes(layer(layout, "met1")).insert(db.Box(0, 0, 5000, 230))
    nets = [Net("A", [Pin("met1", db.DBox(0, 0, 0.23, 0.23))]), Net("B", [Pin("met1", db.DBox(4, 0, 4.23, 0.23))])]
    with pytest.raises(ValueError, match="nets A and B are already joined"):
        route(cell, nets, area=db.DBox(-1, -1, 6, 2))


@pytest.mark.parametrize("retries", [-1, 1.5, True, "3"])
def test_bad_retries_refused(retries):
    case = read_case("two_pin")
    layout, cell, nets = draw_case(case)
    with pytest.raises(ValueError, match="retries"):
        route(cell, nets, area=dbox(case["area"]), retries=retries)


# Shortest wires

def wire_lengths(shapes):
    """Centre-line length in nm of the wires on each metal, and the count of each cut."""
    found = {}
    for metal, shape in shapes:
        if metal in CUTS:
            found[metal] = found.get(metal, 0) + 1
            continue
        if metal not in TRACKS:
            raise ValueError(f"{metal!r} is neither a routing layer nor a cut")
        piece = shape.to_itype(tech.DBU)
        across, along = sorted((piece.width(), piece.height()))

        # Count wires and stubs, which are one track width across, and pass over pads, which are wider or square
        if across == TRACKS[metal].width and along > across:
            found[metal] = found.get(metal, 0) + along - across
    return found


def route_with(router, name):
    """Draw a case and route it with the given router module."""
    case = read_case(name)
    layout, cell, nets = draw_case(case, name)
    pairs = [(net.name, [(pin.layer, pin.box) for pin in net.pins]) for net in nets]
    return layout, cell, router.route(cell, pairs, area=dbox(case["area"]))


def drawn_lengths(name, router=kiepair.route):
    _, _, routed = route_with(router, name)
    found = wire_lengths(routed["A"].shapes)
    print(name, "drawn", found)
    return found


# Hand-worked shortest routes, lengths in nm
SHORTEST = {
    # met1 10 x 0.46 - 1.2 = 3.4 um out to the met2 track in the pin, met2 3.0 - 0.34 = 2.66 um up to the pin
    "shortest_open": {"met1": 10 * 460 - 1200, "met2": 3000 - 340, "via": 1},
    # met1 6.0 - 1.2 = 4.8 um, met2 5 x 0.34 - 2 x 0.34 = 1.02 um down to the first track 0.07 + 0.14 um clear of 1.2
    "shortest_under": {"met1": 6000 - 1200, "met2": 5 * 340 - 2 * 340, "via": 2},
    # met1 6.0 - 1.2 = 4.8 um, met2 8 x 0.34 - 5 x 0.34 = 1.02 um up to the first track 0.07 + 0.14 um clear of 2.2
    "shortest_over": {"met1": 6000 - 1200, "met2": 8 * 340 - 5 * 340, "via": 2},
}


def test_wire_lengths_measure():
    print("one 1 um met1 wire, its stub, a via with both pads and an li1 pad")
    shapes = [("met1", _segment((0, 0), (1000, 0), 140)), ("met1", _segment((1000, 0), (1160, 0), 140)),
              ("met1", _via_pad("met1", VIAS[("met1", "met2")].lower, 0, 0, 140)),
              ("met2", _via_pad("met2", VIAS[("met1", "met2")].upper, 0, 0, 140)),
              ("via", db.Box(-75, -75, 75, 75)), ("li1", _via_pad("li1", VIAS[("li1", "met1")].lower, 0, 0, 170))]
    found = wire_lengths([(metal, shape.to_dtype(tech.DBU)) for metal, shape in shapes])
    print(found)
    assert found == {"met1": 1160, "via": 1}

    # Refuse a layer the router does not draw
    with pytest.raises(ValueError, match="'met4' is neither"):
        wire_lengths([("met4", db.DBox(0, 0, 1, 0.3))])


@pytest.mark.parametrize("name", sorted(SHORTEST))
def test_wire_takes_shortest_length(name):
    print(name, "hand-worked", SHORTEST[name])
    assert drawn_lengths(name) == SHORTEST[name]


# Own shapes of a net

# Gap between each net's wire edge (track 0.34 + 0.07, track 2.04 - 0.07) and its strap, over the strap's free length
OWN_FILLS = {"A": db.DBox(1.2, 0.41, 3.0, 0.45), "B": db.DBox(3.5, 1.93, 5.0, 1.97)}


def own_fill_faults(router):
    """Route the own_fill case and list each missing fill and every met1 gap under m1.2."""
    layout, cell, routed = route_with(router, "own_fill")
    faults = [f"no fill of {name} at {fill}" for name, fill in OWN_FILLS.items()
              if ("met1", fill) not in routed[name].shapes]
    metal = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["met1"]))).merged()
    faults += [f"met1 gap under m1.2 at {pair}" for pair in metal.space_check(tech.rule("m1.2")).each()]
    print("own_fill faults", faults)
    return faults


def test_gap_to_own_strap_is_filled():
    assert own_fill_faults(kiepair.route) == []


def test_li1_via_pad_meets_li1_rules():
    _, layout, cell, _, routed, _ = route_case("li1_pad")
    shapes = [(metal, shape.to_itype(tech.DBU)) for metal, shape in routed["A"].shapes]
    cuts = [shape for metal, shape in shapes if metal == "mcon"]
    print("mcon cuts", cuts)
    assert len(cuts) == 1
    cut = cuts[0]
    assert cut.width() == cut.height() == tech.rule("ct.1_a")

    # Draw the li1 pad as the cut itself, the helper's enclosure on li1 being 0
    pad = _via_pad("li1", VIAS[("li1", "met1")].lower, cut.center().x, cut.center().y, TRACKS["li1"].width)
    print("li1 pad", pad, "li1 pieces", [shape for metal, shape in shapes if metal == "li1"])
    assert ("li1", pad) in shapes
    assert pad == cut
    assert pad.width() >= tech.rule("li.1") and pad.height() >= tech.rule("li.1")

    # Enclose the cut in met1 by m1.5 along the met1 track and 791_m1.4 across it
    assert ("met1", cut.enlarged(tech.rule("m1.5"), tech.rule("791_m1.4"))) in shapes

    # Hold the li1 that holds the pad to li.1 and li.6, which the pad alone (0.17 x 0.17 um) misses
    area_rule = round(tech.RULES["li.6"][0] / tech.DBU ** 2)
    li1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*tech.LAYERS["li1"]))).merged()
    holder = [polygon for polygon in li1.each() if polygon.bbox().contains(cut.p1) and polygon.bbox().contains(cut.p2)]
    print("pad alone", pad.area(), "nm2, li1 around it", [polygon.area() for polygon in holder], "nm2, li.6", area_rule)
    assert pad.area() < area_rule
    assert len(holder) == 1 and holder[0].area() >= area_rule
    assert db.Region(holder[0]).width_check(tech.rule("li.1")).is_empty()


# Deliberate test bugs of the router

def mutant(tmp_path, patch):
    """A copy of the router module with a deliberate test bug patched in."""
    program = shutil.which("git")
    if program is None:
        pytest.fail("git is needed to plant the router's test bugs")
    copy = tmp_path / "kiepair" / "route" / "__init__.py"
    copy.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / "kiepair" / "route" / "__init__.py", copy)
    result = subprocess.run([program, "apply", "-p1", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"{patch.name} does not apply to the router"
    assert copy.read_text() != (ROOT / "kiepair" / "route" / "__init__.py").read_text()

    # Load the copy beside the real router, so the rest of kiepair is untouched
    spec = importlib.util.spec_from_file_location(f"route_{patch.stem}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name, case", [("estimate_far_edge", "shortest_under"), ("estimate_sign", "shortest_over"),
                                        ("estimate_doubled", "shortest_open")])
def test_overstated_estimate_is_caught(tmp_path, name, case):
    found = drawn_lengths(case, mutant(tmp_path, MUTANTS / f"{name}.patch"))
    expected = SHORTEST[case]
    print(name, "on", case, "hand-worked", expected)
    wire = sum(found.get(metal, 0) for metal in METALS)
    assert wire > sum(expected.get(metal, 0) for metal in METALS) or found["via"] > expected["via"]


def test_other_net_shapes_are_caught(tmp_path):
    faults = own_fill_faults(mutant(tmp_path, MUTANTS / "owners_other_net.patch"))
    assert any(fault.startswith("no fill of A") for fault in faults)
    assert any(fault.startswith("no fill of B") for fault in faults)
    assert any(fault.startswith("met1 gap") for fault in faults)


def test_half_li1_pad_is_caught(tmp_path):
    router = mutant(tmp_path, MUTANTS / "li1_pad_half.patch")
    _, _, routed = route_with(router, "li1_pad")
    shapes = [(metal, shape.to_itype(tech.DBU)) for metal, shape in routed["A"].shapes]
    cut = next(shape for metal, shape in shapes if metal == "mcon")
    print("li1 pieces", [shape for metal, shape in shapes if metal == "li1"], "cut", cut)
    assert ("li1", cut) not in shapes


@pytest.mark.parametrize("text", [None, "deliberate test bug: context that the router does not hold\n\n"
                                  "--- a/kiepair/route/__init__.py\n+++ b/kiepair/route/__init__.py\n"
                                  "@@ -1,1 +1,1 @@\n-# Maze router\n+# Broken router\n"])
def test_missing_or_stale_patch_fails(tmp_path, text):
    patch = tmp_path / "stale.patch"
    if text is not None:
        patch.write_text(text)
    print("patch", "missing" if text is None else "with context the router does not hold")
    with pytest.raises(AssertionError, match="does not apply"):
        mutant(tmp_path / "copy", patch)


# Import order

ABOVE_ROUTER = ("kiepair.place", "kiepair.blocks", "kiepair.study")


def above_router(name):
    return any(name == package or name.startswith(package + ".") for package in ABOVE_ROUTER)


def imports_above_router(folder, package):
    """Every import in the sources under folder, the package named package, of a module above the router."""
    sources = sorted(folder.rglob("*.py"))
    if not sources:
        raise ValueError(f"no Python sources in {folder}")
    found = []
    for path in sources:
        parts = package.split(".") + list(path.relative_to(folder).with_suffix("").parts)
        home = parts[:-1]
        for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"), filename=str(path))):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                # Resolve a relative import from the module's own package
                base = ".".join(home[:len(home) - node.level + 1] + [node.module or ""]).strip(".") \
                    if node.level else node.module
                names = [base] + [f"{base}.{alias.name}" for alias in node.names]
            else:
                continue
            found += [(path.name, name) for name in names if above_router(name)]
    return sorted(set(found))


def test_router_imports_nothing_above_it():
    found = imports_above_router(ROOT / "kiepair" / "route", "kiepair.route")
    print("imports of place, blocks or study in kiepair/route:", found)
    assert found == []


def test_router_loads_nothing_above_it():
    code = "import sys, kiepair.route; print(*sorted(name for name in sys.modules if name.startswith('kiepair')))"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    loaded = result.stdout.split()
    print("importing kiepair.route loads", loaded, result.stderr)
    assert result.returncode == 0 and "kiepair.route" in loaded
    assert [name for name in loaded if above_router(name)] == []


def test_upward_imports_are_found(tmp_path):
    folder = tmp_path / "route"
    folder.mkdir()
    (folder / "__init__.py").write_text("from kiepair import tech\nfrom kiepair import place\n")
    (folder / "drawn.py").write_text("import kiepair.blocks.dac6\nfrom ..study import route_time\n"
                                     "from . import drawn\nfrom ..draw import layer\n")
    (folder / "late.py").write_text("def timed():\n    from kiepair.study.route_time import main\n")
    found = imports_above_router(folder, "kiepair.route")
    print(found)
    assert found == [("__init__.py", "kiepair.place"), ("drawn.py", "kiepair.blocks.dac6"),
                     ("drawn.py", "kiepair.study"), ("drawn.py", "kiepair.study.route_time"),
                     ("late.py", "kiepair.study.route_time"), ("late.py", "kiepair.study.route_time.main")]


def test_import_check_refuses_empty_or_garbled_sources(tmp_path):
    with pytest.raises(ValueError, match="no Python sources"):
        imports_above_router(tmp_path, "kiepair.route")
    (tmp_path / "broken.py").write_text("from kiepair import (\n")
    with pytest.raises(SyntaxError):
        imports_above_router(tmp_path, "kiepair.route")


# Router time command

def test_timing_prints_every_routed_cell(capsys):
    assert main(["--repeat", "1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert [line.split(":")[0] for line in lines] == list(CELLS)
    for line in lines:
        router, whole = _times(line)
        assert 0 < router <= whole


def _times(line):
    words = line.split()
    return float(words[2]), float(words[5])


@pytest.mark.parametrize("repeat", ["0", "-1", "two"])
def test_timing_refuses_bad_repeat(repeat):
    with pytest.raises(SystemExit):
        main(["--repeat", repeat])


def test_timing_refuses_cell_without_router():
    with pytest.raises(RuntimeError, match="without a call of the router"):
        time_cell(lambda: None, 1)


@pytest.mark.parametrize("router_ms", [[5, 3], [3, 5]])
def test_timing_keeps_least_run(monkeypatch, router_ms):
    clock = SimpleNamespace(now=0.0)
    script = iter(router_ms)

    # Step a clock of its own: each router call takes the next scripted time, the rest of the cell 1 ms
    def router(*arguments, **options):
        clock.now += next(script) / 1000

    def draw():
        clock.now += 0.001
        kiepair.place.route()

    monkeypatch.setattr(route_time, "time", SimpleNamespace(perf_counter=lambda: clock.now))
    monkeypatch.setattr(kiepair.route, "route", router)
    monkeypatch.setattr(kiepair.place, "route", router)
    route_s, whole_s = time_cell(draw, 2)
    print("router runs", router_ms, "ms, least", route_s * 1000, "ms of", whole_s * 1000, "ms")
    assert round(route_s * 1000, 6) == 3 and round(whole_s * 1000, 6) == 4
    assert kiepair.place.route is router


def test_timing_runs_as_module():
    result = subprocess.run([sys.executable, "-m", "kiepair.study.route_time", "--repeat", "0"], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(result.returncode, result.stderr)
    assert result.returncode == 2
    assert "python3 -m kiepair.study.route_time" in result.stderr and "--repeat must be at least 1" in result.stderr


def test_row_of_dac6_units():
    print(f"routing the drains of one row of 11 dac6 units at a {dac6.CELL_WIDTH / 1000:g} um pitch, odd and even "
          "columns apart")
    layout = new_layout()
    unit = dac6.unit_cell(layout)
    cell = layout.create_cell("unit_row")
    for column in range(11):
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(column * dac6.CELL_WIDTH, 0)))
    pads = port_pins(cell, "D")

    # Put each drain pad at another offset from the met2 tracks
    pitch = TRACKS["met2"].pitch
    offsets = [round(pin.box.left / tech.DBU) % pitch for pin in pads]
    print("pad offsets from the met2 tracks", offsets, "nm")
    assert len(pads) == 11 and len(set(offsets)) == 11

    # Join the even and the odd columns as two nets, so neither can stay on met1
    nets = [Net("EVEN", pads[0::2]), Net("ODD", pads[1::2])]
    before = drawn_before(cell, nets)
    routed = route(cell, nets, area=cell.dbbox())
    check_joined(cell, nets)
    check_clearance(before, nets, routed)
    for net in nets:
        vias = [shape for metal, shape in routed[net.name].shapes if metal == "via"]
        print(net.name, len(net.pins), "pads", len(vias), "vias")
        assert len(vias) >= len(net.pins)

# dac6 driver row

import dataclasses
import importlib.util
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.blocks import steering
from kiepair.blocks.driver_row import driver_row
from kiepair.draw import labels, layer, new_layout, read_cell, region, write_gds
from kiepair.rings import ring_closure_gds
from kiepair.verify.supply import check_gds

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "cases" / "driver_row" / "mutants"
NAME = "dac6_driver"
BITS = 6
PORTS = steering.driver_schematic(NAME, BITS).ports
METALS = ("li1", "met1", "met2", "met3")
PIN_WIDTH = 300

# Spacing rules checked on the drawn row
SPACES = {"li1": "li.3", "met1": "m1.2", "met2": "m2.2", "poly": "poly.2", "npc": "npc.2", "mcon": "ct.2",
          "via": "via.2", "nsdm": "nsdm.2", "psdm": "psdm.2"}

# Sizes that differ between neighbours, in both orders
UNEQUAL = {
    "longer inverter pfets": dict(inverter_p=(0.84, 0.3)),
    "longer nand pfets": dict(nand_p=(0.84, 0.3)),
    "wider inverter nfets": dict(inverter_n=(1.0, 0.15), nand_n=(0.42, 0.15)),
    "wider nand nfets": dict(nand_n=(1.0, 0.15)),
    "wider inverter pfets": dict(inverter_p=(1.5, 0.15), nand_p=(0.42, 0.15)),
    "wider nand pfets": dict(inverter_p=(0.42, 0.15), nand_p=(1.5, 0.15)),
}


@pytest.fixture(scope="module")
def row(tmp_path_factory):
    print("drawing the 6-bit driver row")
    layout = new_layout()
    cell, pins = driver_row(layout, NAME, BITS, steering.DRIVER)
    path = tmp_path_factory.mktemp("driver") / f"{NAME}.gds"
    write_gds(layout, path)
    extent = cell.dbbox()
    print(f"row {extent.width():.3f} um wide and {extent.height():.3f} um high")
    return layout, cell, pins, path


def gates(cell):
    """Every gate polygon of a cell, split into nfet and pfet by the n-well."""
    channel = region(cell, "poly") & region(cell, "diff")
    channel.merge()
    well = region(cell, "nwell")
    return {"n": list((channel - well).each()), "p": list(channel.inside(well).each())}


def tally(cell, pins, bits):
    """Gate sizes (W, L) in um of each bit, found between the D stubs that open every driver."""
    starts = [pins[f"D{bit}"].left for bit in range(bits)] + [10 ** 9]
    found = [{"n": Counter(), "p": Counter()} for _ in range(bits)]
    for kind, polygons in gates(cell).items():
        for polygon in polygons:
            shape = polygon.bbox()
            bit = max(index for index in range(bits) if starts[index] <= shape.center().x)
            found[bit][kind][(tech.to_um(shape.height()), tech.to_um(shape.width()))] += 1
    return found


def spacing_faults(cell):
    """Layers whose merged shapes come closer than their spacing rule."""
    faults = {}
    for name, rule in SPACES.items():
        shapes = region(cell, name)
        shapes.merge()
        found = shapes.space_check(tech.rule(rule)).count()
        if found:
            faults[name] = found
    return faults


def mutant(tmp_path, patch):
    """A copy of the driver row module with a deliberate test bug patched in."""
    program = shutil.which("git")
    if program is None:
        pytest.fail("git is needed to plant the driver row's test bugs")
    source = ROOT / "kiepair" / "blocks" / "driver_row.py"
    copy = tmp_path / "kiepair" / "blocks" / "driver_row.py"
    copy.parent.mkdir(parents=True)
    shutil.copyfile(source, copy)
    result = subprocess.run([program, "apply", "-p1", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"{patch.name} does not apply to the driver row"
    assert copy.read_text() != source.read_text()
    spec = importlib.util.spec_from_file_location(f"driver_row_{patch.stem}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def expected(size):
    return {"n": Counter({size.inverter_n: 2}) + Counter({size.nand_n: 4}),
            "p": Counter({size.inverter_p: 2}) + Counter({size.nand_p: 4})}


def test_ports_in_schematic_order(row):
    _, _, pins, _ = row
    print("pins", list(pins))
    assert list(pins) == PORTS


def test_signal_stubs_reach_the_edges(row):
    _, cell, pins, _ = row
    extent = cell.bbox()
    for bit in range(BITS):
        stub = pins[f"D{bit}"]
        print(f"D{bit}", stub, "bottom", extent.bottom)
        assert stub.bottom == extent.bottom and stub.width() >= PIN_WIDTH
        for net in ("GP", "GN"):
            stub = pins[f"{net}{bit}"]
            print(f"{net}{bit}", stub, "top", extent.top)
            assert stub.top == extent.top and stub.width() >= PIN_WIDTH

    print("bit 0 leftmost")
    for net in ("D", "GP", "GN"):
        lefts = [pins[f"{net}{bit}"].left for bit in range(BITS)]
        assert lefts == sorted(lefts) and len(set(lefts)) == BITS


def test_each_port_labelled_once_on_its_metal(row):
    layout, cell, pins, _ = row
    for port in PORTS:
        metal = "met1" if port in ("VDD", "VSS") else "met2"
        found = [(name, point) for name in METALS for text, point in labels(cell, name + ".label") if text == port]
        print(port, "labels", found)
        assert len(found) == 1
        name, point = found[0]
        assert name == metal and pins[port].contains(point)
        for shape in (metal, metal + ".pin"):
            assert (db.Region(pins[port]) - region(cell, shape)).is_empty()


def test_supply_pins_lie_on_their_rings(row):
    _, cell, pins, _ = row
    taps = region(cell, "tap")
    for port, implant in (("VSS", "psdm"), ("VDD", "nsdm")):
        ring = taps & region(cell, implant)
        print(port, "pin", pins[port], "over its", implant, "ring")
        assert (db.Region(pins[port]) - ring).is_empty()


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
def test_rings_closed(row, implant):
    _, _, _, path = row
    faults = ring_closure_gds(str(path), NAME, "tap", implant)
    print(implant, "ring faults:", faults)
    assert faults == []


@pytest.mark.parametrize("implant, port", [("psdm", "VSS"), ("nsdm", "VDD")])
def test_cut_ring_found(row, tmp_path, implant, port):
    layout, _, pins, _ = row
    copy = db.Layout()
    copy.assign(layout)
    top = copy.cell(NAME)

    # Cut the labelled side of the ring in the middle
    middle = pins[port].center().x
    gap = db.Region(db.Box(middle - 500, pins[port].bottom, middle + 500, pins[port].top))
    taps = top.shapes(layer(copy, "tap"))
    kept = db.Region(taps) - gap
    taps.clear()
    taps.insert(kept)
    path = tmp_path / "cut.gds"
    write_gds(copy, path)
    faults = ring_closure_gds(str(path), NAME, "tap", implant)
    print(implant, "ring cut at", middle, ":", faults)
    assert faults


def test_supplies_reach_their_pins(row):
    _, _, _, path = row
    findings = check_gds(path, NAME)
    print("supply findings:", [str(finding) for finding in findings])
    assert findings == []


def test_no_met3(row):
    _, cell, _, _ = row
    for name in ("via2", "met3"):
        print(name, "shapes:", region(cell, name).count())
        assert region(cell, name).is_empty()


def test_every_device_drawn(row):
    _, cell, pins, _ = row
    want = expected(steering.DRIVER)
    for bit, found in enumerate(tally(cell, pins, BITS)):
        print(f"bit {bit}: nfets {dict(found['n'])}, pfets {dict(found['p'])}")
        assert found == want


def test_missing_gate_found(row):
    layout, _, pins, _ = row
    copy = db.Layout()
    copy.assign(layout)
    top = copy.cell(NAME)
    top.flatten(True)

    # Erase the poly of one pfet gate of bit 3
    target = [polygon.bbox() for polygon in gates(top)["p"]
              if pins["D3"].left <= polygon.bbox().center().x < pins["D4"].left][0]
    poly = top.shapes(layer(copy, "poly"))
    doomed = [shape for shape in poly.each() if shape.bbox().contains(target.center())]
    print("erasing the poly at", target)
    for shape in doomed:
        poly.erase(shape)
    found = tally(top, pins, BITS)
    print("bit 3 pfets", dict(found[3]["p"]))
    assert found[3] != expected(steering.DRIVER) and found[2] == expected(steering.DRIVER)


def test_spacing_at_default_sizes(row):
    _, cell, _, _ = row
    faults = spacing_faults(cell)
    print("spacing faults", faults)
    assert faults == {}


@pytest.mark.parametrize("case", list(UNEQUAL))
def test_unequal_sizes(case):
    size = dataclasses.replace(steering.DRIVER, **UNEQUAL[case])
    layout = new_layout()
    cell, pins = driver_row(layout, NAME, 2, size)
    faults = spacing_faults(cell)
    print(f"{case}: {cell.dbbox()}, spacing faults {faults}")
    assert faults == {}
    assert tally(cell, pins, 2) == [expected(size)] * 2


def test_stub_below_bar_is_caught(tmp_path):
    module = mutant(tmp_path, MUTANTS / "stub_below_bar.patch")
    layout = new_layout()
    cell, _ = module.driver_row(layout, NAME, 1)
    faults = spacing_faults(cell)
    print("spacing faults with the stubs below their bars", faults)
    assert "li1" in faults


def test_size_changes_layout():
    size = dataclasses.replace(steering.DRIVER, nand_n=(1.0, 0.15), nand_p=(0.84, 0.3))
    layout = new_layout()
    cell, pins = driver_row(layout, NAME, 2, size)
    print("row with wider nand nfets and longer nand pfets", cell.dbbox())
    found = tally(cell, pins, 2)
    assert all(bit == expected(size) for bit in found)

    plain = new_layout()
    other, _ = driver_row(plain, NAME, 2)
    print("row at the default sizes", other.dbbox())
    assert cell.bbox() != other.bbox()


@pytest.mark.parametrize("bits", [1, 8])
def test_bit_count_limits_accepted(bits):
    layout = new_layout()
    cell, pins = driver_row(layout, NAME, bits)
    print(f"{bits} bits: {cell.dbbox().width():.3f} um wide, {len(pins)} pins")
    assert len(pins) == 3 * bits + 2
    assert [sum(bit["n"].values()) + sum(bit["p"].values()) for bit in tally(cell, pins, bits)] == [12] * bits


def test_row_fits_width(row):
    _, cell, _, _ = row
    extent = cell.dbbox()
    print(f"6-bit row {extent.width():.3f} x {extent.height():.3f} um")
    assert extent.width() <= 100 and extent.height() < extent.width()


@pytest.mark.parametrize("bits", [0, 9, -1, 6.0, True, "6", None])
def test_garbled_bit_count_refused(bits):
    print("bits", repr(bits))
    with pytest.raises(ValueError, match="bits"):
        driver_row(new_layout(), NAME, bits)


def bypassed(**fields):
    """A DriverSize built without its own check, as a garbled argument would arrive."""
    size = object.__new__(steering.DriverSize)
    for name, value in dataclasses.asdict(steering.DRIVER).items():
        object.__setattr__(size, name, fields.get(name, value))
    return size


@pytest.mark.parametrize("size, words", [
    ((0.42, 0.15), "DriverSize"),
    (steering.SWITCH, "DriverSize"),
    (None, "DriverSize"),
    (bypassed(nand_n=(0.415, 0.15)), "width 0.415"),
    (bypassed(inverter_p=(0.84, 0.145)), "length 0.145"),
    (bypassed(nand_p=(0.8425, 0.15)), "grid"),
    (bypassed(inverter_n=(0.42,)), "pair"),
    (bypassed(inverter_n=[0.42, 0.15]), "pair"),
    (bypassed(nand_n=("0.84", 0.15)), "width"),
])
def test_garbled_size_refused(size, words):
    print("size", size)
    with pytest.raises(ValueError, match=words):
        driver_row(new_layout(), NAME, BITS, size)


def test_smallest_sizes_accepted():
    size = steering.DriverSize((0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15))
    layout = new_layout()
    cell, pins = driver_row(layout, NAME, 1, size)
    print("every device 0.42/0.15:", cell.dbbox())
    assert tally(cell, pins, 1) == [expected(size)]


def test_name_clash_and_bad_layout_refused():
    layout = new_layout()
    driver_row(layout, NAME, 1)
    print("drawing the row twice into one layout")
    with pytest.raises(ValueError, match="already holds"):
        driver_row(layout, NAME, 1)
    print("drawing into a layout of another database unit")
    other = db.Layout()
    other.dbu = 0.005
    with pytest.raises(ValueError, match="database unit"):
        driver_row(other, NAME, 1)
    print("drawing under a name with a space")
    with pytest.raises(ValueError, match="cell name"):
        driver_row(new_layout(), "dac6 driver", 1)


def test_gds_reads_back(row):
    _, _, pins, path = row
    _, cell = read_cell(path, NAME)
    print("read back", cell.name, cell.dbbox())
    assert cell.bbox().bottom == pins["D0"].bottom and cell.bbox().top == pins["GP0"].top

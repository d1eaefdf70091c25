# Metal over unit gates

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.blocks import dac6, primitives
from kiepair.draw import box, label, new_layout, region, write_gds
from kiepair.place.array import mos_unit, unit_array
from kiepair.verify.gate_metal import METALS, check_gate_metal, summary

ROOT = Path(__file__).resolve().parents[1]
CELL = "probe"

# Hand-drawn unit frame in nm, with a 400 x 1000 nm gate at GATE
PITCH_X, PITCH_Y = 3000, 2500
GATE = (800, 500, 1200, 1500)
GATE_AREA = 400 * 1000


def draw_unit(cell, x, y, kind):
    """Draw one island at frame origin x, y: a group name for an active unit, "dummy", "bias" or "gateless"."""
    box(cell, "diff", x, y + 500, x + 2000, y + 1500)
    if kind != "gateless":
        box(cell, "poly", x + 800, y + 300, x + 1200, y + 1900)
    for left in (200, 1630):
        box(cell, "licon1", x + left, y + 915, x + left + 170, y + 1085)
    label(cell, "li1", "VSS", db.Box(x + 100, y + 600, x + 500, y + 1400))

    # Tie the drain to its net and a dummy's gate to VSS
    drain = db.Box(x + 1500, y + 600, x + 1900, y + 1400)
    if kind == "bias":
        box(cell, "li1", drain.left, drain.bottom, drain.right, drain.top)
    else:
        label(cell, "li1", "VSS" if kind == "dummy" else ("D0" if kind == "gateless" else kind), drain)
    if kind == "dummy":
        box(cell, "licon1", x + 915, y + 1700, x + 1085, y + 1870)
        label(cell, "li1", "VSS", db.Box(x + 850, y + 1650, x + 1150, y + 1900))


def probe(tmp_path, grid, covers=(), extra=None):
    """Write a probe array from grid (rows of draw_unit kinds, row 0 at the bottom) and its metal.

    covers holds (row, column, layer, left, bottom, right, top), the box in the unit's frame.
    """
    layout = new_layout()
    cell = layout.create_cell(CELL)
    for row, kinds in enumerate(grid):
        for column, kind in enumerate(kinds):
            draw_unit(cell, column * PITCH_X, row * PITCH_Y, kind)
    for row, column, layer, left, bottom, right, top in covers:
        x, y = column * PITCH_X, row * PITCH_Y
        box(cell, layer, x + left, y + bottom, x + right, y + top)
    if extra is not None:
        extra(cell)
    path = tmp_path / f"{CELL}.gds"
    write_gds(layout, path)
    return path


def strip_cover(row, column, layer, height):
    """A box across the gate's length, height nm tall, so it covers height / 10 percent."""
    left, bottom, right, _ = GATE
    return (row, column, layer, left, bottom, right, bottom + height)


def block_cover(row, column, layer, width):
    """A box width nm along the gate's length and 100 nm across, so it covers width / 40 percent."""
    left, bottom, _, _ = GATE
    return (row, column, layer, left, bottom, left + width, bottom + 100)


def centre(row, column):
    return ((column * PITCH_X + 1000) / 1000, (row * PITCH_Y + 1000) / 1000)


def find(report, row, column):
    x, y = centre(row, column)
    return next(unit for unit in report.units if (unit.x, unit.y) == pytest.approx((x, y)))


def show(report):
    for line in summary(report):
        print(f"  {line}")


def other_layers_bare(report, layer):
    for name in METALS:
        if name != layer:
            assert report.means[name] == 0
            assert all(unit.shares[name] == 0 for unit in report.units)


SQUARE = [["D0", "D1", "D0"], ["D1", "D0", "D1"], ["D0", "D1", "D0"]]


@pytest.mark.parametrize("layer", METALS)
def test_uncovered_unit_below_mean(tmp_path, layer):
    print(f"covering 10 percent of eight of nine gates with {layer}, the centre unit bare")
    covers = [strip_cover(row, column, layer, 100) for row in range(3) for column in range(3)
              if (row, column) != (1, 1)]
    report = check_gate_metal(probe(tmp_path, SQUARE, covers), CELL, ["D0", "D1"])
    show(report)
    assert report.means[layer] == pytest.approx(80 / 9, abs=1e-9)
    unit, deviation = report.worst[layer]
    assert (unit.x, unit.y) == pytest.approx(centre(1, 1))
    assert deviation == pytest.approx(-80 / 9, abs=1e-9)
    assert [(fault.layer, (fault.x, fault.y)) for fault in report.faults] == [(layer, pytest.approx(centre(1, 1)))]
    assert report.faults[0].share == 0
    other_layers_bare(report, layer)


@pytest.mark.parametrize("layer", METALS)
def test_covered_unit_above_mean(tmp_path, layer):
    print(f"covering 10 percent of one corner gate with {layer}, the other eight bare")
    report = check_gate_metal(probe(tmp_path, SQUARE, [strip_cover(2, 0, layer, 100)]), CELL, ["D0", "D1"])
    show(report)
    assert report.means[layer] == pytest.approx(10 / 9, abs=1e-9)
    unit, deviation = report.worst[layer]
    assert (unit.x, unit.y) == pytest.approx(centre(2, 0))
    assert deviation == pytest.approx(80 / 9, abs=1e-9)
    assert [(fault.layer, (fault.x, fault.y)) for fault in report.faults] == [(layer, pytest.approx(centre(2, 0)))]
    assert report.faults[0].share == pytest.approx(10, abs=1e-9)
    other_layers_bare(report, layer)


# Odd unit's cover in nm along the gate's length, its share, and the deviation from the mean of five units
LIMIT_CASES = [(95, 2.375, 1.9, True), (100, 2.5, 2.0, True), (105, 2.625, 2.1, False)]


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("width, share, deviation, passes", LIMIT_CASES)
def test_one_unit_at_limit(tmp_path, layer, width, share, deviation, passes):
    print(f"{layer} over {width} x 100 nm of one gate of five: share {share} percent, mean {share / 5} percent, "
          f"expected deviation {deviation} points, {'pass' if passes else 'fail'}")
    path = probe(tmp_path, [["D0", "D1", "D0", "D1", "D0"]], [block_cover(0, 1, layer, width)])
    report = check_gate_metal(path, CELL, ["D0", "D1"])
    show(report)
    assert find(report, 0, 1).shares[layer] == pytest.approx(share, abs=1e-9)
    assert report.worst[layer][1] == pytest.approx(deviation, abs=1e-9)
    assert (report.faults == []) == passes
    if not passes:
        assert [(fault.group, fault.layer) for fault in report.faults] == [("D1", layer)]


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("width, share, deviation, passes", LIMIT_CASES)
def test_one_unit_at_limit_below(tmp_path, layer, width, share, deviation, passes):
    print(f"{layer} over {width} x 100 nm of four gates of five, the fifth bare: expected deviation "
          f"-{deviation} points, {'pass' if passes else 'fail'}")
    covers = [block_cover(0, column, layer, width) for column in (0, 1, 3, 4)]
    report = check_gate_metal(probe(tmp_path, [["D0", "D1", "D0", "D1", "D0"]], covers), CELL, ["D0", "D1"])
    show(report)
    assert report.worst[layer][1] == pytest.approx(-deviation, abs=1e-9)
    assert (report.faults == []) == passes


def test_limit_argument_moves_the_line(tmp_path):
    print("the 2.1 point unit against limits of 2.2 and 2.05 points")
    path = probe(tmp_path, [["D0", "D1", "D0", "D1", "D0"]], [block_cover(0, 1, "met2", 105)])
    assert check_gate_metal(path, CELL, ["D0", "D1"], limit=2.2).faults == []
    assert len(check_gate_metal(path, CELL, ["D0", "D1"], limit=2.05).faults) == 1


# Shares of two units at (0, 0) and (2, 2) of the square, and the share of the seven others
WORST_CASES = [(10.0, 6.0, 0.0), (6.0, 10.0, 0.0), (0.0, 16.0, 10.0), (16.0, 0.0, 10.0)]


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("first, second, rest", WORST_CASES)
def test_worst_unit_picked(tmp_path, layer, first, second, rest):
    mean = (first + second + 7 * rest) / 9
    expected = (0, 0) if abs(first - mean) > abs(second - mean) else (2, 2)
    print(f"{layer}: {first} and {second} percent at the corners, {rest} elsewhere, mean {mean:.4f}, "
          f"worst expected at {expected}")
    shares = {(row, column): rest for row in range(3) for column in range(3)}
    shares[(0, 0)], shares[(2, 2)] = first, second
    covers = [strip_cover(row, column, layer, round(share * 10))
              for (row, column), share in shares.items() if share]
    report = check_gate_metal(probe(tmp_path, SQUARE, covers), CELL, ["D0", "D1"])
    show(report)
    unit, deviation = report.worst[layer]
    assert (unit.x, unit.y) == pytest.approx(centre(*expected))
    assert deviation == pytest.approx(shares[expected] - mean, abs=1e-9)
    assert report.means[layer] == pytest.approx(mean, abs=1e-9)


@pytest.mark.parametrize("layer", METALS)
def test_hand_worked_share(tmp_path, layer):
    print(f"{layer} over 300 x 500 nm of one gate and over its last 100 nm of length, 62.5 percent by hand")
    covers = [(0, 2, layer, 800, 700, 1100, 1200), (0, 2, layer, 1100, 0, 1500, 2000)]
    report = check_gate_metal(probe(tmp_path, [["D0", "D0", "D1"]], covers), CELL, ["D0", "D1"])
    show(report)
    unit = find(report, 0, 2)
    print(f"  reported {unit.shares[layer]} percent of {unit.gate} um2")
    assert unit.group == "D1"
    assert unit.gate == pytest.approx(GATE_AREA / 1e6, abs=1e-12)
    assert unit.shares[layer] == pytest.approx(62.5, abs=1e-9)
    assert report.means[layer] == pytest.approx(62.5 / 3, abs=1e-9)
    fault = next(fault for fault in report.faults if fault.x == pytest.approx(centre(0, 2)[0]))
    assert (fault.group, fault.layer, fault.y) == ("D1", layer, pytest.approx(centre(0, 2)[1]))
    assert (fault.share, fault.mean) == (pytest.approx(62.5), pytest.approx(62.5 / 3))
    other_layers_bare(report, layer)


def test_dummies_and_bias_islands_left_out(tmp_path):
    print("covering every dummy and an ungrouped island with all three metals, active units bare")
    grid = [["dummy"] * 5, ["dummy", "D0", "D1", "D0", "dummy"], ["dummy"] * 4 + ["bias"]]
    covers = [(row, column, layer, 0, 0, 2000, 2000) for row in range(3) for column in range(5)
              if grid[row][column] in ("dummy", "bias") for layer in METALS]
    report = check_gate_metal(probe(tmp_path, grid, covers), CELL, ["D0", "D1"])
    show(report)
    assert len(report.units) == 3
    assert report.means == {name: 0 for name in METALS}
    assert report.faults == []


def test_unit_with_two_gates(tmp_path):
    print("adding a second 200 nm poly finger to one unit and covering it with met1")

    def finger(cell):
        box(cell, "poly", 1350, 300, 1550, 1900)
        box(cell, "met1", 1350, 500, 1550, 1500)

    report = check_gate_metal(probe(tmp_path, [["D0", "D1"]], extra=finger), CELL, ["D0", "D1"])
    show(report)
    unit = find(report, 0, 0)
    assert unit.gate == pytest.approx(0.6, abs=1e-12)
    assert unit.shares["met1"] == pytest.approx(100 / 3, abs=1e-9)


def test_array_unit_cover(tmp_path):
    print("drawing a 3 x 3 nfet_01v8 unit array and adding met3 over half of the centre unit's gate")
    shape = mos_unit("nfet_01v8", primitives.ARRAY_W, primitives.ARRAY_L)
    nets = ["D0", "D1", "D2", "D3"]
    array = unit_array(shape, 3, 3, [1, 2, 2, 4], nets, name=CELL)
    path = tmp_path / f"{CELL}.gds"
    write_gds(array.layout, path)
    before = check_gate_metal(path, CELL, nets)
    show(before)

    # Find the centre unit's gate in the layout
    x, y = array.origins[(2, 2)]
    frame = db.Box(x, y, x + shape.width, y + shape.height)
    gates = (region(array.cell, "diff") & region(array.cell, "poly")) & db.Region(frame)
    gate = gates.bbox()
    print(f"  gate {gate.width()} x {gate.height()} nm")
    assert gates.count() == 1 and gates.area() == gate.area() == 4000000

    # Cover its lower half and compare every unit with the array as drawn
    box(array.cell, "met3", gate.left - 500, gate.bottom - 500, gate.right + 500, gate.bottom + gate.height() // 2)
    write_gds(array.layout, path)
    after = check_gate_metal(path, CELL, nets)
    show(after)
    for old, new in zip(before.units, after.units):
        inside = frame.contains(db.Point(round(new.x * 1000), round(new.y * 1000)))
        assert new.shares["met3"] - old.shares["met3"] == pytest.approx(50.0 if inside else 0, abs=1e-9)
        assert (new.shares["met1"], new.shares["met2"]) == (old.shares["met1"], old.shares["met2"])
    unit, deviation = after.worst["met3"]
    assert unit.group == "D0" and frame.contains(db.Point(round(unit.x * 1000), round(unit.y * 1000)))
    assert deviation > 2
    assert any(fault.layer == "met3" and fault.group == "D0" for fault in after.faults)


def test_pin_shapes_are_not_metal(tmp_path):
    print("drawing met1, met2 and met3 pin shapes alone over a whole gate, and their metal off the gates")

    def pins(cell):
        for name in METALS:
            box(cell, name, -2000, 0, -1000, 2000)
            cell.shapes(cell.layout().layer(*tech.LAYERS[name + ".pin"])).insert(db.Box(0, 0, 2000, 2000))

    report = check_gate_metal(probe(tmp_path, [["D0", "D0"]], extra=pins), CELL, ["D0"])
    show(report)
    assert report.means == {name: 0 for name in METALS}


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such layout file"):
        check_gate_metal(tmp_path / "absent.gds", CELL, ["D0"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ValueError, match="cannot read"):
        check_gate_metal(path, CELL, ["D0"])


def test_missing_cell_fails(tmp_path):
    path = probe(tmp_path, [["D0", "D0"]])
    with pytest.raises(ValueError, match="cell nfet_array9 is not in"):
        check_gate_metal(path, "nfet_array9", ["D0"])


def test_missing_label_fails(tmp_path):
    print("asking for a group D7 that carries no label")
    with pytest.raises(ValueError, match="no label D7"):
        check_gate_metal(probe(tmp_path, [["D0", "D0"]]), CELL, ["D0", "D7"])


def test_no_active_unit_fails(tmp_path):
    print("labelling D0 on loose met1 beside an array of dummies")

    def loose(cell):
        label(cell, "met1", "D0", db.Box(-2000, 0, -1000, 1000))

    with pytest.raises(ValueError, match="no diffusion of probe traces to D0"):
        check_gate_metal(probe(tmp_path, [["dummy", "dummy", "bias"]], extra=loose), CELL, ["D0"])


def test_group_without_unit_fails(tmp_path):
    print("labelling D1 on loose met1 beside units of D0")

    def loose(cell):
        label(cell, "met1", "D1", db.Box(-2000, 0, -1000, 1000))

    with pytest.raises(ValueError, match="no unit of probe traces to D1"):
        check_gate_metal(probe(tmp_path, [["D0", "D0"]], extra=loose), CELL, ["D0", "D1"])


def test_unit_without_gate_fails(tmp_path):
    print("drawing a D0 island with no poly across it")
    with pytest.raises(ValueError, match="D0 unit at \\(4.000, 1.000\\) um has no gate area"):
        check_gate_metal(probe(tmp_path, [["D0", "gateless"]]), CELL, ["D0"])


@pytest.mark.parametrize("limit", [-0.1, "2", None, True, float("nan"), float("inf")])
def test_bad_limit_refused(tmp_path, limit):
    with pytest.raises(ValueError, match="limit"):
        check_gate_metal(probe(tmp_path, [["D0", "D0"]]), CELL, ["D0"], limit=limit)


@pytest.mark.parametrize("groups", ["D0", [], ("D0", "D0"), ["VSS"]])
def test_bad_groups_refused(tmp_path, groups):
    print(f"asking for groups {groups!r}")
    with pytest.raises(ValueError, match="groups must be a list|must differ"):
        check_gate_metal(probe(tmp_path, [["D0", "D0"]]), CELL, groups)


def run_command(*arguments):
    result = subprocess.run([sys.executable, "-m", "kiepair.verify.gate_metal", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    return result


def test_command_words(tmp_path):
    print("running the command on a clean probe, one with a covered gate, a missing file and a missing label")
    clean = tmp_path / "clean"
    clean.mkdir()
    result = run_command(probe(clean, SQUARE), CELL, "D0", "D1")
    assert result.returncode == 0 and result.stdout.splitlines()[-1] == "gate metal PASS"
    result = run_command(probe(tmp_path, SQUARE, [strip_cover(2, 0, "met2", 100)]), CELL, "D0", "D1")
    lines = result.stdout.splitlines()
    assert result.returncode == 1 and lines[-1] == "gate metal FAIL"
    assert any(line.startswith("met2 ") and "+8.89" in line for line in lines)
    assert [line for line in lines if line.startswith("fault:")] == [
        "fault: D0 unit at (1.000, 6.000) um has 10.00 percent of its gate under met2, "
        "+8.89 points from the mean of 1.11"]
    result = run_command(tmp_path / "absent.gds", CELL, "D0")
    assert result.returncode == 2 and result.stdout.splitlines()[-1] == "gate metal ERROR"
    result = run_command(clean / f"{CELL}.gds", CELL, "D0", "D7")
    assert result.returncode == 2 and result.stdout.splitlines()[-1] == "gate metal ERROR"


@pytest.mark.parametrize("cell, groups, count, gate", [
    ("dac6_array", dac6.BIT_NETS, sum(dac6.WEIGHTS), 18.0),
    ("nfet_array5", primitives.ARRAY_NETS, sum(primitives.ARRAY_WEIGHTS), 4.0),
])
def test_built_array_passes(build_folder, cell, groups, count, gate):
    print(f"checking the metal over the gates of the built {cell}")
    report = check_gate_metal(build_folder / "gds" / f"{cell}.gds", cell, groups)
    show(report)
    assert len(report.units) == count
    assert all(unit.gate == pytest.approx(gate, abs=1e-9) for unit in report.units)
    assert report.faults == []


def test_whole_dac6_units_alike(build_folder):
    print("checking the 63 units of the whole dac6 block, switch pairs set aside by their gates")
    report = check_gate_metal(build_folder / "gds" / "dac6.gds", "dac6", [f"N{bit}" for bit in range(6)],
                              gate_nets=["IREF", "ICAS"])
    print(summary(report))
    assert len(report.units) == 63
    assert report.faults == []


def test_whole_dac6_switches_differ_from_units(build_folder):
    print("checking the whole dac6 block with the switch pairs counted as units")
    report = check_gate_metal(build_folder / "gds" / "dac6.gds", "dac6", [f"N{bit}" for bit in range(6)])
    print(f"{len(report.units)} units, {len(report.faults)} faults")
    assert len(report.units) == 69
    assert report.faults

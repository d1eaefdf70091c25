# Group centroids of the unit array

import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.blocks import dac6, primitives
from kiepair.draw import box, label, new_layout, read_layout, write_gds
from kiepair.place import common_centroid, mos_unit, unit_array
from kiepair.verify.centroid import TOLERANCE, check_centroids, trace_units

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "centroid"
CELL = "nfet_array5"
GROUPS = primitives.ARRAY_NETS
COUNTS = dict(zip(GROUPS, primitives.ARRAY_WEIGHTS))
SIDE = primitives.ARRAY_SIDE


def unit(w=primitives.ARRAY_W, l=primitives.ARRAY_L):
    return mos_unit("nfet_01v8", w, l)


def array_gds(tmp_path, draw=None, rows=SIDE, columns=SIDE, weights=primitives.ARRAY_WEIGHTS, nets=GROUPS,
              shape=None):
    """Build an array, the 5 x 5 one unless told, with the unit's drawing replaced by draw if given."""
    shape = shape or unit()
    if draw is not None:
        original = shape.draw
        shape.draw = lambda cell, x, y, active: draw(original, shape, cell, x, y, active)
    array = unit_array(shape, rows, columns, weights, list(nets)[:len(weights)], name=CELL)
    path = tmp_path / f"{CELL}.gds"
    write_gds(array.layout, path)
    return path, array


def frame(shape, row, column):
    """Lower left corner of the frame that holds grid position (row, column)."""
    return (column + 1) * shape.width, (row + 1) * shape.height


def moved(group, shift, rows=SIDE, columns=SIDE, weights=primitives.ARRAY_WEIGHTS, along="x"):
    """A drawing that shifts the first unit of group by shift nm along x or y."""
    table = common_centroid(rows, columns, weights, (2.9, 3.3))
    row, column = next((row, column) for row in range(rows) for column in range(columns)
                       if table[row][column] == group)

    def draw(original, shape, cell, x, y, active):
        if (x, y) == frame(shape, row, column):
            x, y = (x + shift, y) if along == "x" else (x, y + shift)
        return original(cell, x, y, active)
    return draw


def as_dummies(positions):
    """A drawing that turns the units at positions into dummies, each with a bare met1 pad where its drain pad was."""
    def draw(original, shape, cell, x, y, active):
        if (x, y) not in [frame(shape, row, column) for row, column in positions]:
            return original(cell, x, y, active)

        # Find the active pad in a spare layout, then draw the dummy with a pad that reaches nothing
        spare = new_layout()
        pad = original(spare.create_cell("spare"), x, y, True)
        original(cell, x, y, False)
        return box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
    return draw


def words(counts):
    return [f"{name}={count}" for name, count in counts.items()]


# Built array

def test_built_array_passes(build_folder):
    print("checking the built 5 x 5 array")
    report = check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, COUNTS)
    print(report)
    assert report.faults == []
    assert [report.groups[name][0] for name in GROUPS] == primitives.ARRAY_WEIGHTS
    assert report.expected == COUNTS


def test_built_array_passes_as_pairs(build_folder):
    print("giving the counts as (name, count) pairs")
    report = check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, list(COUNTS.items()))
    assert report.faults == []


def test_units_traced_by_connectivity(build_folder):
    units = trace_units(build_folder / "gds" / f"{CELL}.gds", CELL, GROUPS)
    dummies = [unit for unit in units if unit.dummy]
    print(f"{len(units)} diffusions, {len(dummies)} dummies")
    assert len(units) == (SIDE + 2) ** 2
    assert len(dummies) == (SIDE + 2) ** 2 - SIDE ** 2
    assert not any(unit.dummy and unit.group for unit in units)
    assert all(unit.width > 0 and unit.height > 0 for unit in units)


def test_dummies_outside_ring_leave_centre(build_folder, tmp_path):
    print("adding a row of dummy units two pitches below the dummy ring")
    layout = read_layout(build_folder / "gds" / f"{CELL}.gds")
    cell = layout.cell(CELL)
    shape = unit()
    for column in range(SIDE + 2):
        shape.draw(cell, column * shape.width, -2 * shape.height, False)
    bottom, top = shape.lines["VSS"]
    label(cell, "met1", "VSS", db.Box(0, -2 * shape.height + bottom, (SIDE + 2) * shape.width, -2 * shape.height + top))
    path = tmp_path / f"{CELL}.gds"
    write_gds(layout, path)
    units = trace_units(path, CELL, GROUPS)
    print(f"{sum(unit.dummy for unit in units)} dummies in all")
    assert sum(unit.dummy for unit in units) == (SIDE + 2) ** 2 - SIDE ** 2 + SIDE + 2
    assert check_centroids(path, CELL, COUNTS).faults == []


# Moved units and missing dummies

@pytest.mark.parametrize("shift, passes", [(45, False), (35, True), (-45, False)])
def test_moved_unit(tmp_path, shift, passes):
    print(f"moving one of the 8 units of D3 by {shift} nm along x")
    path, _ = array_gds(tmp_path, moved(3, shift))
    report = check_centroids(path, CELL, COUNTS)
    print(report.groups["D3"], report.faults)
    count, x, y = report.groups["D3"]
    assert x == pytest.approx(shift / 8, abs=0.01)
    assert y == pytest.approx(0, abs=0.01)
    assert (report.faults == []) == passes
    if not passes:
        assert any(fault.startswith("D3 centroid") for fault in report.faults)


def test_moved_unit_of_small_group_fails(tmp_path):
    print("moving one of the 2 units of D1 by 15 nm along x")
    path, _ = array_gds(tmp_path, moved(1, 15))
    report = check_centroids(path, CELL, COUNTS)
    print(report.faults)
    assert report.groups["D1"][1] == pytest.approx(7.5, abs=0.01)
    assert [fault.split()[0] for fault in report.faults] == ["D1"]


def test_missing_top_dummy_row_fails(tmp_path):
    print("leaving out the top dummy row")

    def draw(original, shape, cell, x, y, active):
        if y == (SIDE + 1) * shape.height:
            return None
        return original(cell, x, y, active)

    path, _ = array_gds(tmp_path, draw)
    report = check_centroids(path, CELL, COUNTS)
    print(report.faults)
    assert sum("holds no dummy" in fault for fault in report.faults) == SIDE + 2


# Unit counts

@pytest.mark.parametrize("group, count, fault", [
    ("D4", 10, None), ("D4", 11, "D4 holds 10 units, not 11"), ("D4", 9, "D4 holds 10 units, not 9"),
    ("D0", 1, None), ("D0", 2, "D0 holds 1 unit, not 2"),
])
def test_count_against_built_array(build_folder, group, count, fault):
    print(f"checking the built array with {group}={count}")
    report = check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, {**COUNTS, group: count})
    print(report.faults)
    assert report.faults == ([] if fault is None else [fault])
    assert all(offset == pytest.approx(0, abs=0.01) for _, x, y in report.groups.values() for offset in (x, y))


@pytest.mark.parametrize("changed, faults", [
    ({"D1": 3, "D2": 3}, ["D1 holds 2 units, not 3", "D2 holds 4 units, not 3"]),
    ({"D1": 1, "D2": 5}, ["D1 holds 2 units, not 1", "D2 holds 4 units, not 5"]),
])
def test_count_moved_between_groups(build_folder, changed, faults):
    print(f"moving one unit between D1 and D2 in the expected counts, {changed}, on the clean built array")
    report = check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, {**COUNTS, **changed})
    print(report.faults)
    assert report.faults == faults
    assert report.centre is not None


def read_case(name):
    with open(CASES / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def bit5_pair_gds(tmp_path):
    case = read_case("bit5_pair_dummies")
    assert case["weights"] == dac6.WEIGHTS
    shape = unit(*case["unit"])
    table = common_centroid(case["rows"], case["columns"], case["weights"],
                            (tech.to_um(shape.width), tech.to_um(shape.height)))
    group = case["nets"].index(case["group"])
    (first_row, first_column), (second_row, second_column) = case["dummies"]
    print(f"drawing {case['rows']} x {case['columns']} of the dac6 weights, {case['group']} units at "
          f"{case['dummies']} as dummies")
    assert table[first_row][first_column] == table[second_row][second_column] == group
    assert (first_row + second_row, first_column + second_column) == (case["rows"] - 1, case["columns"] - 1)
    path, _ = array_gds(tmp_path, as_dummies(case["dummies"]), case["rows"], case["columns"], case["weights"],
                        case["nets"], shape)
    return case, path


def test_bit5_pair_as_dummies_fails_on_count(tmp_path):
    case, path = bit5_pair_gds(tmp_path)
    counts = dict(zip(case["nets"], case["weights"]))
    report = check_centroids(path, CELL, counts)
    print(report.groups, report.faults)
    assert report.faults == [case["expect"]["fault"]]
    assert report.groups[case["group"]][0] == counts[case["group"]] - 2
    for name, (count, x, y) in report.groups.items():
        assert abs(x) <= TOLERANCE and abs(y) <= TOLERANCE, name

    print("the same layout against a count of 30 must pass, so only the count catches the pair")
    assert check_centroids(path, CELL, {**counts, case["group"]: counts[case["group"]] - 2}).faults == []
    result = run_command(path, CELL, *words(counts))
    assert result.returncode == 1 and result.stdout.splitlines()[-1] == "centroid FAIL"
    assert f"fault: {case['expect']['fault']}" in result.stdout.splitlines()


def test_group_of_no_unit_fails(tmp_path):
    print("drawing the centre D0 unit as a dummy with its drain pad left bare")
    path, _ = array_gds(tmp_path, as_dummies([(SIDE // 2, SIDE // 2)]))
    report = check_centroids(path, CELL, COUNTS)
    print(report.groups, report.faults)
    assert report.faults == ["D0 holds 0 units, not 1"]
    assert report.groups["D0"] == (0, None, None)
    result = run_command(path, CELL, *words(COUNTS))
    assert result.returncode == 1 and "D0: 0 of 1 unit, no centroid" in result.stdout.splitlines()


def test_no_group_unit_at_all_fails(build_folder):
    print("asking for the gate line G, which is labelled but reaches no source or drain")
    report = check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, {"G": 1})
    print(report.faults)
    assert report.faults == ["G holds 0 units, not 1", f"no unit of {CELL} traces to G"]
    assert report.centre is None


# One-row and one-column arrays

@pytest.mark.parametrize("rows, columns, weights", [(1, 5, [1, 2, 2]), (5, 1, [1, 4]), (1, 1, [1])])
def test_single_line_array_passes(tmp_path, rows, columns, weights):
    print(f"checking a {rows} x {columns} array of weights {weights}")
    path, _ = array_gds(tmp_path, rows=rows, columns=columns, weights=weights)
    report = check_centroids(path, CELL, dict(zip(GROUPS, weights)))
    print(report)
    assert report.faults == []
    assert report.pitch == pytest.approx((2.9, 3.3))
    assert [report.groups[name][0] for name in GROUPS[:len(weights)]] == weights


@pytest.mark.parametrize("rows, columns, weights, group, along, shift, offset", [
    (1, 5, [1, 2, 2], 1, "x", 15, 7.5), (1, 5, [1, 2, 2], 1, "x", 5, 2.5), (1, 5, [1, 2, 2], 1, "x", -15, -7.5),
    (1, 5, [1, 2, 2], 1, "y", 15, 7.5), (1, 5, [1, 2, 2], 1, "y", -15, -7.5),
    (5, 1, [1, 4], 1, "y", 25, 6.25), (5, 1, [1, 4], 1, "y", 15, 3.75), (5, 1, [1, 4], 1, "x", -25, -6.25),
])
def test_single_line_moved_unit(tmp_path, rows, columns, weights, group, along, shift, offset):
    print(f"moving one D{group} unit of a {rows} x {columns} array by {shift} nm along {along}")
    path, _ = array_gds(tmp_path, moved(group, shift, rows, columns, weights, along), rows, columns, weights)
    report = check_centroids(path, CELL, dict(zip(GROUPS, weights)))
    print(report.pitch, report.groups, report.faults)
    assert report.pitch == pytest.approx((2.9, 3.3))
    count, x, y = report.groups[f"D{group}"]
    assert (x if along == "x" else y) == pytest.approx(offset, abs=0.01)
    assert (x if along == "y" else y) == pytest.approx(0, abs=0.01)
    passes = abs(offset) <= TOLERANCE
    assert [fault.split()[0] for fault in report.faults] == ([] if passes else [f"D{group}"])


def without_islands(path, array, frames):
    """Rewrite the array with no diffusion in the unit frames whose lower left corners are given."""
    shape = unit()
    boxes = [db.Box(x, y, x + shape.width, y + shape.height) for x, y in frames]
    shapes = array.cell.shapes(array.layout.find_layer(*tech.LAYERS["diff"]))
    doomed = [item for item in shapes.each() if any(frame.contains(item.bbox().center()) for frame in boxes)]
    for item in doomed:
        shapes.erase(item)
    write_gds(array.layout, path)
    return len(doomed)


@pytest.mark.parametrize("side", ["top", "bottom"])
def test_single_row_with_one_dummy_side(tmp_path, side):
    print(f"taking the diffusion out of the {side} dummy row of a 1 x 5 array")
    path, array = array_gds(tmp_path, rows=1, columns=5, weights=[1, 2, 2])
    shape = unit()
    y = 2 * shape.height if side == "top" else 0
    assert without_islands(path, array, [(column * shape.width, y) for column in range(7)]) == 7
    report = check_centroids(path, CELL, dict(zip(GROUPS, [1, 2, 2])))
    print(report.pitch, report.faults)
    assert report.pitch == pytest.approx((2.9, 3.3))
    assert sum("holds no dummy" in fault for fault in report.faults) == 7


@pytest.mark.parametrize("rows, columns, weights, axis", [
    (1, 5, [1, 2, 2], "single row with no dummy above or below them, so the unit pitch along y"),
    (5, 1, [1, 4], "single column with no dummy left or right of them, so the unit pitch along x"),
])
def test_single_line_without_side_dummies_refused(tmp_path, rows, columns, weights, axis):
    print(f"taking the diffusion out of the dummies beside the line of a {rows} x {columns} array")
    path, array = array_gds(tmp_path, rows=rows, columns=columns, weights=weights)
    shape = unit()
    if rows == 1:
        frames = [(column * shape.width, row * shape.height) for row in (0, 2) for column in range(columns + 2)]
    else:
        frames = [(column * shape.width, row * shape.height) for column in (0, 2) for row in range(rows + 2)]
    assert without_islands(path, array, frames) == len(frames)
    with pytest.raises(ValueError, match=axis):
        check_centroids(path, CELL, dict(zip(GROUPS, weights)))


@pytest.mark.xfail(strict=True, reason="kiepair:miss:centroid_single_line_far_dummies: a single row without "
                   "the dummies beside it takes its pitch across from dummies two pitches away and passes")
def test_single_row_with_far_dummies_fails(tmp_path):
    print("moving the dummy rows of a 1 x 5 array two pitches away from the row")
    path, array = array_gds(tmp_path, rows=1, columns=5, weights=[1, 2, 2])
    shape = unit()
    frames = [(column * shape.width, row * shape.height) for row in (0, 2) for column in range(7)]
    assert without_islands(path, array, frames) == 14
    bottom, top = shape.lines["VSS"]
    for row in (-1, 3):
        for column in range(7):
            shape.draw(array.cell, column * shape.width, row * shape.height, False)
        label(array.cell, "met1", "VSS", db.Box(0, row * shape.height + bottom, 7 * shape.width,
                                                row * shape.height + top))
    write_gds(array.layout, path)

    # The row has no dummy beside it, so the check must not pass
    try:
        report = check_centroids(path, CELL, dict(zip(GROUPS, [1, 2, 2])))
    except ValueError as error:
        print(f"refused: {error}")
        return
    print(report.pitch, report.faults)
    assert report.faults


# Refused input

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such layout file"):
        check_centroids(tmp_path / "absent.gds", CELL, COUNTS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ValueError, match="cannot read"):
        check_centroids(path, CELL, COUNTS)


def test_missing_label_fails(build_folder):
    print("asking for a group net that carries no label")
    with pytest.raises(ValueError, match="no label D7"):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, {**COUNTS, "D7": 1})


def test_missing_supply_label_fails(build_folder):
    with pytest.raises(ValueError, match="no label VDD"):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, COUNTS, supply="VDD")


@pytest.mark.parametrize("groups, message", [
    ({}, "unit count"), ([], "unit count"), ("D0", "unit count"), (GROUPS, "unit count"), (None, "unit count"),
    ([("D0", 1, 2)], "unit count"), ([("D0", 1), ("D0", 1)], "D0 is given more than once"),
    ({"VSS": 1}, "differ"), ({5: 1}, "net name"), ({"": 1}, "net name"),
    ({"D0": 0}, "at least 1"), ({"D0": -1}, "at least 1"), ({"D0": 1.0}, "at least 1"), ({"D0": "1"}, "at least 1"),
    ({"D0": True}, "at least 1"), ({"D0": None}, "at least 1"),
])
def test_bad_groups_refused(build_folder, groups, message):
    print(f"giving groups {groups!r}")
    with pytest.raises(ValueError, match=message):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, groups)


def test_unknown_cell_fails(build_folder):
    with pytest.raises(ValueError, match="not in"):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", "nfet_array9", COUNTS)


@pytest.mark.parametrize("tolerance", [-1, "5", None, True])
def test_bad_tolerance_refused(build_folder, tolerance):
    with pytest.raises(ValueError, match="tolerance"):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, COUNTS, tolerance=tolerance)


# Command line

def run_command(*arguments):
    result = subprocess.run([sys.executable, "-m", "kiepair.verify.centroid", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    return result


def test_command_words(build_folder, tmp_path):
    print("running the command on a clean array, an array with one D2 unit moved by 50 nm, a short count "
          "and a missing file")
    result = run_command(build_folder / "gds" / f"{CELL}.gds", CELL, *words(COUNTS))
    assert result.returncode == 0 and result.stdout.splitlines()[-1] == "centroid PASS"
    assert "D4: 10 of 10 units, centroid offset x +0.00 nm, y +0.00 nm" in result.stdout.splitlines()
    path, _ = array_gds(tmp_path, moved(2, 50))
    result = run_command(path, CELL, *words(COUNTS))
    assert result.returncode == 1 and result.stdout.splitlines()[-1] == "centroid FAIL"
    result = run_command(build_folder / "gds" / f"{CELL}.gds", CELL, *words({**COUNTS, "D4": 9}))
    assert result.returncode == 1 and "fault: D4 holds 10 units, not 9" in result.stdout.splitlines()
    result = run_command(tmp_path / "absent.gds", CELL, *words(COUNTS))
    assert result.returncode == 2 and result.stdout.splitlines()[-1] == "centroid ERROR"


@pytest.mark.parametrize("groups, message", [
    (["D0", "D1=2", "D2=4", "D3=8", "D4=10"], "group D0 needs its unit count, as D0=COUNT"),
    (["D0=0", "D1=2", "D2=4", "D3=8", "D4=10"], "unit count of D0 must be a whole number of at least 1"),
    (["D0=1.5", "D1=2", "D2=4", "D3=8", "D4=10"], "unit count of D0 must be a whole number of at least 1"),
    (["D0=-1", "D1=2", "D2=4", "D3=8", "D4=10"], "unit count of D0 must be a whole number of at least 1"),
    (["D0=one", "D1=2", "D2=4", "D3=8", "D4=10"], "unit count of D0 must be a whole number of at least 1"),
    (["D0=", "D1=2", "D2=4", "D3=8", "D4=10"], "unit count of D0 must be a whole number of at least 1"),
    (["=1", "D1=2", "D2=4", "D3=8", "D4=10"], "group =1 has no net name"),
    (["D0=1", "D1=2", "D1=2", "D2=4", "D3=8", "D4=10"], "group D1 is given more than once"),
])
def test_command_refuses_bad_groups(build_folder, groups, message):
    print(f"running the command with groups {' '.join(groups)}")
    result = run_command(build_folder / "gds" / f"{CELL}.gds", CELL, *groups)
    lines = result.stdout.splitlines()
    assert result.returncode == 2 and lines[-1] == "centroid ERROR"
    assert lines[-2].startswith(f"error: {message}")


# Whole dac6 block, where the switch pairs also sit on the bit nets
DAC6_COUNTS = {f"N{bit}": 2 ** bit for bit in range(6)}


def test_whole_dac6_passes_with_its_unit_gates(build_folder):
    print("checking dac6 with only islands gated by IREF and ICAS counted")
    report = check_centroids(build_folder / "gds" / "dac6.gds", "dac6", DAC6_COUNTS, gate_nets=["IREF", "ICAS"])
    print(report.groups, report.faults)
    assert report.faults == []
    assert {name: count for name, (count, *_) in report.groups.items()} == DAC6_COUNTS


def test_whole_dac6_counts_its_switches_without_unit_gates(build_folder):
    print("checking dac6 with every island on a bit net counted, switch pairs included")
    report = check_centroids(build_folder / "gds" / "dac6.gds", "dac6", DAC6_COUNTS)
    print(report.faults)
    assert any("N5" in fault for fault in report.faults)


def test_switch_islands_set_aside_by_gate_nets(build_folder):
    path = build_folder / "gds" / "dac6.gds"
    counted = [unit for unit in trace_units(path, "dac6", list(DAC6_COUNTS)) if unit.group == "N0"]
    kept = [unit for unit in trace_units(path, "dac6", list(DAC6_COUNTS), gate_nets=["IREF", "ICAS"])
            if unit.group == "N0"]
    print(f"N0 islands: {len(counted)} without gate nets, {len(kept)} with IREF and ICAS")
    assert len(kept) == 1
    assert len(counted) == 2


@pytest.mark.parametrize("gate_nets, words", [
    ("IREF", "list of net names"),
    ([], "list of net names"),
    (["IREF", ""], "list of net names"),
    (["N0"], "differ from the group nets"),
    (["VSS"], "differ from the group nets"),
])
def test_garbled_gate_nets_refused(build_folder, gate_nets, words):
    print(f"gate nets {gate_nets!r} refused")
    with pytest.raises(ValueError, match=words):
        trace_units(build_folder / "gds" / "dac6.gds", "dac6", list(DAC6_COUNTS), gate_nets=gate_nets)


def test_unlabelled_gate_net_refused(build_folder):
    print("a gate net with no label in the cell is refused")
    with pytest.raises(ValueError, match="no label VBIAS"):
        trace_units(build_folder / "gds" / "dac6.gds", "dac6", list(DAC6_COUNTS), gate_nets=["VBIAS"])

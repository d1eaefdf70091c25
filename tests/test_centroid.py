# Group centroids of the unit array

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kiepair.blocks import primitives
from kiepair.draw import label, read_layout, write_gds
from kiepair.place import common_centroid, mos_unit, unit_array
from kiepair.verify.centroid import check_centroids, trace_units

ROOT = Path(__file__).resolve().parents[1]
CELL = "nfet_array5"
GROUPS = primitives.ARRAY_NETS
SIDE = primitives.ARRAY_SIDE


def unit():
    return mos_unit("nfet_01v8", primitives.ARRAY_W, primitives.ARRAY_L)


def array_gds(tmp_path, draw=None):
    """Build the 5 x 5 array, with the unit's drawing replaced by draw(unit, cell, x, y, active) if given."""
    shape = unit()
    if draw is not None:
        original = shape.draw
        shape.draw = lambda cell, x, y, active: draw(original, shape, cell, x, y, active)
    array = unit_array(shape, SIDE, SIDE, primitives.ARRAY_WEIGHTS, GROUPS, name=CELL)
    path = tmp_path / f"{CELL}.gds"
    write_gds(array.layout, path)
    return path, array


def moved(group, shift):
    """A drawing that shifts the first unit of group by shift nm along x."""
    table = common_centroid(SIDE, SIDE, primitives.ARRAY_WEIGHTS, (2.9, 3.3))
    row, column = next((row, column) for row in range(SIDE) for column in range(SIDE)
                       if table[row][column] == group)

    def draw(original, shape, cell, x, y, active):
        if (x, y) == ((column + 1) * shape.width, (row + 1) * shape.height):
            x += shift
        return original(cell, x, y, active)
    return draw


def test_built_array_passes(build_folder):
    print("checking the built 5 x 5 array")
    report = check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, GROUPS)
    print(report)
    assert report.faults == []
    assert [report.groups[name][0] for name in GROUPS] == primitives.ARRAY_WEIGHTS


def test_units_traced_by_connectivity(build_folder):
    units = trace_units(build_folder / "gds" / f"{CELL}.gds", CELL, GROUPS)
    dummies = [unit for unit in units if unit.dummy]
    print(f"{len(units)} diffusions, {len(dummies)} dummies")
    assert len(units) == (SIDE + 2) ** 2
    assert len(dummies) == (SIDE + 2) ** 2 - SIDE ** 2
    assert not any(unit.dummy and unit.group for unit in units)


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
    assert check_centroids(path, CELL, GROUPS).faults == []


@pytest.mark.parametrize("shift, passes", [(45, False), (35, True), (-45, False)])
def test_moved_unit(tmp_path, shift, passes):
    print(f"moving one of the 8 units of D3 by {shift} nm along x")
    path, _ = array_gds(tmp_path, moved(3, shift))
    report = check_centroids(path, CELL, GROUPS)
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
    report = check_centroids(path, CELL, GROUPS)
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
    report = check_centroids(path, CELL, GROUPS)
    print(report.faults)
    assert sum("holds no dummy" in fault for fault in report.faults) == SIDE + 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such layout file"):
        check_centroids(tmp_path / "absent.gds", CELL, GROUPS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ValueError, match="cannot read"):
        check_centroids(path, CELL, GROUPS)


def test_missing_label_fails(build_folder):
    print("asking for a group net that carries no label")
    with pytest.raises(ValueError, match="no label D7"):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, GROUPS + ["D7"])


def test_missing_supply_label_fails(build_folder):
    with pytest.raises(ValueError, match="no label VDD"):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, GROUPS, supply="VDD")


@pytest.mark.parametrize("groups, words", [
    ([], "list of net names"), ("D0", "list of net names"), (["D0", "D0"], "differ"), (["VSS"], "differ"),
])
def test_bad_groups_refused(build_folder, groups, words):
    with pytest.raises(ValueError, match=words):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, groups)


def test_unknown_cell_fails(build_folder):
    with pytest.raises(ValueError, match="not in"):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", "nfet_array9", GROUPS)


@pytest.mark.parametrize("tolerance", [-1, "5", None, True])
def test_bad_tolerance_refused(build_folder, tolerance):
    with pytest.raises(ValueError, match="tolerance"):
        check_centroids(build_folder / "gds" / f"{CELL}.gds", CELL, GROUPS, tolerance=tolerance)


def run_command(*arguments):
    result = subprocess.run([sys.executable, "-m", "kiepair.verify.centroid", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    return result


def test_command_words(build_folder, tmp_path):
    print("running the command on a clean array, an array with one D2 unit moved by 50 nm and a missing file")
    result = run_command(build_folder / "gds" / f"{CELL}.gds", CELL, *GROUPS)
    assert result.returncode == 0 and result.stdout.splitlines()[-1] == "centroid PASS"
    path, _ = array_gds(tmp_path, moved(2, 50))
    result = run_command(path, CELL, *GROUPS)
    assert result.returncode == 1 and result.stdout.splitlines()[-1] == "centroid FAIL"
    result = run_command(tmp_path / "absent.gds", CELL, *GROUPS)
    assert result.returncode == 2 and result.stdout.splitlines()[-1] == "centroid ERROR"

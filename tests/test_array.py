# Common-centroid assignment and unit arrays

import dataclasses
from fractions import Fraction

import pytest

import kiepair.place.array
from kiepair import tech
from kiepair.draw import layer, new_layout, write_gds
from kiepair.place import common_centroid, mos_unit, row_order, unit_array
from kiepair.place.array import EXTENT_MARGIN, SPINE_GAP, SPINE_WIDTH, Unit
from kiepair.verify.gate_metal import check_gate_metal

TEST_WEIGHTS = [1, 2, 4, 8, 10]
DAC_WEIGHTS = [1, 2, 4, 8, 16, 32]


def moments(table):
    """Each group's unit count, centroid and mean squared distance from the centre, in grid steps."""
    rows, columns = len(table), len(table[0])
    found = {}
    for row in range(rows):
        for column in range(columns):
            dx, dy = column - columns // 2, row - rows // 2
            count, x, y, square = found.get(table[row][column], (0, 0, 0, 0))
            found[table[row][column]] = (count + 1, x + dx, y + dy, square + dx * dx + dy * dy)
    return {group: (count, Fraction(x, count), Fraction(y, count), Fraction(square, count))
            for group, (count, x, y, square) in found.items()}


@pytest.mark.parametrize("rows, columns, weights", [(5, 5, TEST_WEIGHTS), (7, 9, DAC_WEIGHTS), (3, 3, [3, 2, 4]),
                                                     (1, 7, [1, 2, 4]), (9, 7, DAC_WEIGHTS)])
def test_groups_point_symmetric(rows, columns, weights):
    table = common_centroid(rows, columns, weights)
    print(f"{rows} x {columns} weights {weights}")
    for line in reversed(table):
        print(" ".join(str(group) for group in line))
    assert table[rows // 2][columns // 2] == 0
    for row in range(rows):
        for column in range(columns):
            assert table[row][column] == table[rows - 1 - row][columns - 1 - column]
    found = moments(table)
    assert [found[group][0] for group in range(len(weights))] == weights
    assert all(found[group][1:3] == (0, 0) for group in found)


def test_test_array_second_moments():
    print("mean squared distance of each group of the 5 x 5 array against the whole")
    found = moments(common_centroid(5, 5, TEST_WEIGHTS))
    print({group: float(values[3]) for group, values in found.items()})

    # The whole averages 4 squared steps. Group 1 can reach it only with the
    # two cells two steps above and below the centre, and then no two pairs
    # left for group 2 average 4, so 0.5 is the best the 5 x 5 array allows.
    assert max(abs(found[group][3] - 4) for group in range(1, 5)) == Fraction(1, 2)


def test_dac_array_second_moments():
    found = moments(common_centroid(7, 9, DAC_WEIGHTS))
    whole = Fraction(sum(count * square for count, _, _, square in found.values()), 63)
    offsets = {group: found[group][3] - whole for group in range(1, 6)}
    print("offsets from the whole's mean squared distance", {group: float(value) for group, value in offsets.items()})

    # The whole averages 10 2/3 squared steps, and no cell lies 11 steps
    # squared from the centre, so group 1's one pair is 2/3 off at best.
    assert whole == Fraction(32, 3)
    assert abs(offsets[1]) == Fraction(2, 3)
    assert max(abs(offsets[group]) for group in range(2, 6)) < Fraction(1, 2)


def test_same_table_every_call():
    assert common_centroid(7, 9, DAC_WEIGHTS) == common_centroid(7, 9, DAC_WEIGHTS)


def test_pitch_changes_second_moments():
    square = common_centroid(5, 5, TEST_WEIGHTS)
    tall = common_centroid(5, 5, TEST_WEIGHTS, (1.0, 3.0))
    print("tall pitch gives another table:", square != tall)
    assert square != tall


def test_row_order_fills_from_lower_left():
    table = row_order(5, 5, TEST_WEIGHTS)
    print(table)
    assert table[0] == (0, 1, 1, 2, 2)
    assert table[4] == (4, 4, 4, 4, 4)
    assert moments(table)[4][2] == Fraction(3, 2)


@pytest.mark.parametrize("rows, columns, weights, words", [
    (4, 5, [1, 2, 4, 8, 5], "rows must be odd"),
    (5, 6, [1, 2, 4, 8, 15], "columns must be odd"),
    (5, 5, [1, 2, 4, 8, 8], "add up to 23"),
    (5, 5, [1, 2, 4, 8, 12], "add up to 27"),
    (5, 5, [1, 3, 4, 8, 9], "odd"),
    (5, 5, [1, 2, 4, 8, 10.0], "whole number"),
    (5, 5, [1, 2, 4, 8.5, 9.5], "whole number"),
    (5, 5, [1, 2, 4, 8, "10"], "whole number"),
    (5, 5, [True, 2, 4, 8, 10], "whole number"),
    (5, 5, [0, 2, 4, 8, 11], "at least 1"),
    (5, 5, [], "list"),
    (5, 5, "1248", "list"),
    (0, 5, [5], "rows must be a whole number"),
    (101, 1, [101], "rows must be a whole number"),
    (5.0, 5, TEST_WEIGHTS, "rows must be a whole number"),
])
def test_bad_grid_refused(rows, columns, weights, words):
    with pytest.raises(ValueError, match=words):
        common_centroid(rows, columns, weights)


@pytest.mark.parametrize("pitch", [(0, 1.0), (1.0,), "1", (1.0, -2.0)])
def test_bad_pitch_refused(pitch):
    with pytest.raises(ValueError, match="pitch"):
        common_centroid(5, 5, TEST_WEIGHTS, pitch)


def test_odd_group_zero_takes_pairs():
    table = common_centroid(3, 3, [3, 2, 4])
    found = moments(table)
    print(table)
    assert found[0][0] == 3 and table[1][1] == 0


# Drawn arrays

def test_array_draws_every_position():
    unit = mos_unit("nfet_01v8", 2.0, 2.0)
    array = unit_array(unit, 5, 5, TEST_WEIGHTS, name="array")
    diffusions = array.cell.shapes(layer(array.layout, "diff")).size()
    print(f"{diffusions} diffusions, ports {sorted(array.ports)}")
    assert diffusions == 49
    assert len(array.origins) == 49
    assert sorted(array.ports) == ["D0", "D1", "D2", "D3", "D4", "G", "VSS"]
    assert [len(array.ports[f"D{group}"]) for group in range(5)] == TEST_WEIGHTS
    assert array.table == common_centroid(5, 5, TEST_WEIGHTS, (unit.width / 1000, unit.height / 1000))
    assert sorted({group for row in array.table for group in row}) == list(range(5))


def test_array_in_given_layout():
    layout = new_layout()
    array = unit_array(mos_unit("nfet_01v8", 1.0, 0.5), 3, 3, [1, 2, 6], ["A", "B", "C"], layout=layout,
                       name="small")
    assert array.layout is layout and layout.has_cell("small")
    assert sorted(array.ports) == ["A", "B", "C", "G", "VSS"]


@pytest.mark.parametrize("nets, words", [
    (["D0", "D1"], "nets must be 5"),
    (["D0", "D1", "D2", "D3", "D3"], "distinct"),
    (["D0", "D1", "D2", "D3", "G"], "distinct"),
    (["D0", "D1", "D2", "D3", "VSS"], "distinct"),
    (["D0", "D1", "D2", "D3", "4D"], "distinct"),
    ("D0 D1 D2 D3 D4", "nets must be"),
])
def test_bad_nets_refused(nets, words):
    with pytest.raises(ValueError, match=words):
        unit_array(mos_unit("nfet_01v8", 2.0, 2.0), 5, 5, TEST_WEIGHTS, nets)


def test_bad_unit_refused():
    with pytest.raises(ValueError, match="Unit"):
        unit_array(lambda cell, x, y, active: None, 5, 5, TEST_WEIGHTS)


def test_unit_without_supply_line_refused():
    unit = mos_unit("nfet_01v8", 2.0, 2.0)
    bare = Unit(unit.width, unit.height, unit.draw, {"G": unit.lines["G"]}, unit.strip_implant, unit.kind,
                unit.model)
    with pytest.raises(ValueError, match="no VSS line"):
        unit_array(bare, 5, 5, TEST_WEIGHTS)


@pytest.mark.parametrize("device, w, l, words", [
    ("pfet_01v8", 2.0, 2.0, "nfet_01v8 units"),
    ("nokit_fet", 2.0, 2.0, "nfet_01v8 units"),
    ("nfet_01v8", 0.41, 2.0, "width"),
    ("nfet_01v8", 2.0, 0.145, "length"),
])
def test_bad_unit_size_refused(device, w, l, words):
    with pytest.raises(ValueError, match=words):
        mos_unit(device, w, l)


def test_taken_cell_name_refused():
    layout = new_layout()
    layout.create_cell("array")
    with pytest.raises(ValueError, match="already holds"):
        unit_array(mos_unit("nfet_01v8", 2.0, 2.0), 5, 5, TEST_WEIGHTS, layout=layout, name="array")


def test_oversize_unit_refused():
    print("asking for a unit just past the coordinate range, 2147465 um long")
    with pytest.raises(ValueError, match="length 2147465 um makes the structure"):
        mos_unit("nfet_01v8", 2.0, 2147465.0)


@pytest.mark.parametrize("width, height, words", [
    (310_000_000, 3300, "columns of 310000 um units"),
    (2900, 310_000_000, "rows of 310000 um units"),
])
def test_oversize_array_refused(width, height, words):
    print(f"asking for 7 x 7 frames of {width} by {height} nm")
    unit = mos_unit("nfet_01v8", 2.0, 2.0)
    large = Unit(width, height, unit.draw, unit.lines, unit.strip_implant, unit.kind, unit.model)
    layout = new_layout()
    with pytest.raises(ValueError, match=words):
        unit_array(large, 5, 5, TEST_WEIGHTS, layout=layout)
    assert layout.cells() == 0


class ExtentPassed(Exception):
    pass


@pytest.mark.parametrize("past", [0, 1], ids=["inside", "past"])
@pytest.mark.parametrize("side", ["width", "height"])
def test_array_extent_at_the_limit(side, past, monkeypatch):
    unit = mos_unit("nfet_01v8", 2.0, 2.0)
    spines = len(unit.lines) * (SPINE_WIDTH + SPINE_GAP)

    # Size the frame so that 5 x 5 units, the dummy ring and both margins end 1 nm short of the limit
    room = tech.COORDINATE_LIMIT - 1 - 2 * EXTENT_MARGIN
    if side == "width":
        large = dataclasses.replace(unit, width=(room - spines) // 7 + past)
        words = "5 columns of"
    else:
        large = dataclasses.replace(unit, height=room // 7 + past)
        words = "5 rows of"
    print(f"5 x 5 frames of {large.width} by {large.height} nm, {past} nm past the largest that fits in {side}")

    # Stop right after a passing check, because drawing 2 m of ring takes minutes
    check = kiepair.place.array.check_extent

    def check_then_stop(*arguments):
        check(*arguments)
        raise ExtentPassed

    monkeypatch.setattr(kiepair.place.array, "check_extent", check_then_stop)
    layout = new_layout()
    if past:
        with pytest.raises(ValueError, match=words) as refusal:
            unit_array(large, 5, 5, TEST_WEIGHTS, layout=layout)
        print("refused:", refusal.value)
    else:
        with pytest.raises(ExtentPassed):
            unit_array(large, 5, 5, TEST_WEIGHTS, layout=layout)
        print("accepted")
    assert layout.cells() == 0


# Riser tracks and buses

def test_unit_frame_widened_just_enough_for_the_tracks():
    # 5 tracks: 4 x 440 + 300 + 140 = 2200 nm; 6 tracks: 2640 nm, rounded up to 2700
    for groups, width in ((1, 1100), (3, 1400), (5, 2200), (6, 2700)):
        unit = mos_unit("nfet_01v8", 0.42, 0.15, groups=groups)
        print(f"0.42/0.15 unit for {groups} groups: {unit.width} x {unit.height} nm")
        assert unit.width == width
        assert kiepair.place.array.track_centres(unit, groups)


def test_unit_frame_heightened_just_enough_for_the_buses():
    # 4 groups take 2 buses a dummy row: 650 + 350 + 300 = 1300 nm, under the 1800 nm frame
    # 5 groups take 3: 2 x 650 + 350 + 300 = 1950 nm, rounded up to 2000
    assert mos_unit("nfet_01v8", 0.42, 0.15, groups=4).height == 1800
    assert mos_unit("nfet_01v8", 0.42, 0.15, groups=5).height == 2000


def test_buses_shared_between_bottom_and_top_dummy_rows():
    unit = mos_unit("nfet_01v8", 2, 2, groups=6)
    placed = kiepair.place.array.bus_rows(unit, 6)
    print("buses (row, bottom):", placed)
    assert [side for side, _ in placed] == [0] * 5 + [1]
    assert len({bottom for side, bottom in placed if side == 0}) == 5


@pytest.mark.parametrize("groups, fits", [(2, True), (3, False)])
def test_tracks_of_more_groups_than_the_unit_was_drawn_for_refused(groups, fits):
    print(f"a 0.42/0.15 unit drawn for 2 groups, used for {groups}")
    unit = mos_unit("nfet_01v8", 0.42, 0.15, groups=2)
    weights = {2: [1, 8], 3: [1, 2, 6]}[groups]
    if fits:
        unit_array(unit, 3, 3, weights)
        return
    with pytest.raises(ValueError, match=r"mos_unit\(\.\.\., groups=3\)"):
        unit_array(unit, 3, 3, weights)


def test_buses_of_more_groups_than_two_dummy_rows_hold_refused():
    unit = mos_unit("nfet_01v8", 0.42, 0.15, groups=4)
    widened = dataclasses.replace(unit, width=mos_unit("nfet_01v8", 0.42, 0.15, groups=5).width)
    print(f"frame {widened.width} x {widened.height} nm holds 4 buses over two dummy rows, not 5")
    assert len(kiepair.place.array.bus_rows(widened, 4)) == 4
    with pytest.raises(ValueError, match="met3 buses"):
        kiepair.place.array.bus_rows(widened, 5)


@pytest.mark.parametrize("groups", [0, -1, 1.5, True, "5", None])
def test_bad_group_count_refused(groups):
    with pytest.raises(ValueError, match="groups must be a whole number"):
        mos_unit("nfet_01v8", 2, 2, groups=groups)


def test_narrow_unit_array_gives_every_unit_the_same_metal(tmp_path):
    print("5 x 3 array of 0.42/0.15 units in four groups, gate metal and centroid checked")
    weights = [1, 2, 4, 8]
    nets = [f"D{group}" for group in range(4)]
    array = unit_array(mos_unit("nfet_01v8", 0.42, 0.15, groups=4), 5, 3, weights, nets, name="narrow")
    path = tmp_path / "narrow.gds"
    write_gds(array.layout, path)
    report = check_gate_metal(path, "narrow", nets)
    print({name: round(mean, 3) for name, mean in report.means.items()}, report.faults)
    assert report.faults == []
    assert report.means["met2"] > 0

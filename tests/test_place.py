# Matched pair, 1:N mirror and cascoded mirror

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.draw import layer, new_layout, region
from kiepair.place import MAX_OUTPUTS, cascode_mirror, matched_pair, mirror_1_to_n
from kiepair.rings import ring_closure

DEVICES = ["nfet_01v8", "pfet_01v8"]
SUPPLY = {"nfet_01v8": "VSS", "pfet_01v8": "VDD"}
IMPLANT = {"nfet_01v8": "psdm", "pfet_01v8": "nsdm"}


def channels(cell):
    """Gate areas as (left, bottom, length, width) in nm, left to right."""
    gates = region(cell, "diff") & region(cell, "poly")
    gates.merge()
    return sorted((box.left, box.bottom, box.width(), box.height())
                  for box in (polygon.bbox() for polygon in gates.each()))


def labels(cell):
    found = []
    for metal in ("li1", "met1"):
        found += [shape.text.string for shape in cell.shapes(layer(cell.layout(), f"{metal}.label")).each()]
    return sorted(found)


def guarded(cell):
    diffusion = region(cell, "diff")
    diffusion.merge()
    return [polygon.to_dtype(tech.DBU) for polygon in diffusion.each()]


def islands(cell):
    diffusion = region(cell, "diff")
    diffusion.merge()
    return sorted((polygon.bbox() for polygon in diffusion.each()), key=lambda box: box.left)


def check_ports(structure, expected):
    print("ports", sorted(structure.ports), "labels", labels(structure.cell))
    assert sorted(structure.ports) == sorted(expected)

    # Label every shape of a port, the routed output drains each on its own
    assert labels(structure.cell) == sorted(name for name, shapes in structure.ports.items() for _ in shapes)
    for name, shapes in structure.ports.items():
        for metal, shape in shapes:
            assert metal == "met1" and isinstance(shape, db.DBox), name


# 1:N mirror

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("outputs", [1, 2, 4, 5])
def test_mirror_units_and_dummies(device, outputs):
    mirror = mirror_1_to_n(device, 2.0, 2.0, outputs)
    found = channels(mirror.cell)
    print(device, outputs, "outputs:", len(found), "channels")

    # Draw the reference, the outputs and two dummies, each of the unit size
    assert len(found) == outputs + 3
    assert {(length, width) for _, _, length, width in found} == {(2000, 2000)}

    # Keep one diffusion a unit at one pitch
    boxes = islands(mirror.cell)
    pitches = {second.left - first.left for first, second in zip(boxes, boxes[1:])}
    print("diffusions", len(boxes), "pitches", pitches)
    assert len(boxes) == outputs + 3
    assert len(pitches) == 1
    assert {(box.width(), box.height()) for box in boxes} == {(boxes[0].width(), boxes[0].height())}
    check_ports(mirror, ["IN", "OUT", SUPPLY[device]])
    assert ring_closure(mirror.cell, guarded(mirror.cell), implant=IMPLANT[device]) == []


@pytest.mark.parametrize("outputs", [2, 4, 16])
def test_mirror_reference_in_middle(outputs):
    mirror = mirror_1_to_n("nfet_01v8", 1.0, 0.5, outputs)
    boxes = islands(mirror.cell)
    reference = mirror.ports["IN"][0][1]
    position = next(index for index, box in enumerate(boxes)
                    if box.left <= tech.um(reference.center().x) <= box.right)
    print(outputs, "outputs: reference drain over unit", position, "of", len(boxes))
    assert position == (len(boxes) - 1) // 2


@pytest.mark.parametrize("outputs", [0, -1, MAX_OUTPUTS + 1, 1.5, True, "4", None])
def test_mirror_output_count_refused(outputs):
    print("outputs", repr(outputs))
    with pytest.raises(ValueError, match="outputs"):
        mirror_1_to_n("nfet_01v8", 2.0, 2.0, outputs)


def test_mirror_largest_count_drawn():
    mirror = mirror_1_to_n("nfet_01v8", 0.42, 0.15, MAX_OUTPUTS)
    print(MAX_OUTPUTS, "outputs:", len(channels(mirror.cell)), "channels")
    assert len(channels(mirror.cell)) == MAX_OUTPUTS + 3


# Cascoded mirror

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("outputs", [1, 2, 3])
def test_cascode_units(device, outputs):
    mirror = cascode_mirror(device, 2.0, 2.0, 2.0, 1.0, outputs)
    found = channels(mirror.cell)
    sizes = sorted({(length, width) for _, _, length, width in found})
    print(device, outputs, "outputs:", len(found), "channels of", sizes)

    # Stack a source and a cascode on each of the reference, outputs and dummies
    assert len(found) == 2 * (outputs + 3)
    assert sizes == [(1000, 2000), (2000, 2000)]
    assert len(islands(mirror.cell)) == outputs + 3
    check_ports(mirror, ["IN", "OUT", "VCAS", SUPPLY[device]])
    assert ring_closure(mirror.cell, guarded(mirror.cell), implant=IMPLANT[device]) == []


@pytest.mark.parametrize("widths", [(2.0, 1.0), (1.0, 2.0)], ids=["wide_source", "wide_cascode"])
def test_cascode_unequal_widths(widths):
    mirror = cascode_mirror("nfet_01v8", widths[0], 1.0, widths[1], 0.5)
    found = channels(mirror.cell)
    by_length = {length: width for _, _, length, width in found}
    print("source and cascode widths", widths, "channels", by_length)
    assert by_length == {1000: tech.um(widths[0]), 500: tech.um(widths[1])}


def test_cascode_contacts_middle_node():
    mirror = cascode_mirror("nfet_01v8", 2.0, 2.0, 2.0, 1.0)
    licon = region(mirror.cell, "licon1")
    for box in islands(mirror.cell):
        gates = [entry for entry in channels(mirror.cell) if box.left <= entry[0] <= box.right]
        middle = db.Box(gates[0][0] + gates[0][2], box.bottom, gates[1][0], box.top)
        cuts = licon & db.Region(middle)
        print("unit at", box.left, "middle node cuts", cuts.count())
        assert cuts.count() > 0


# Matched pair

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("w, l", [(2.0, 1.0), (0.42, 0.15), (5.0, 0.5)])
def test_pair_abba(device, w, l):
    pair = matched_pair(device, w, l)
    found = channels(pair.cell)
    print(device, w, l, "channels", found)
    assert len(found) == 4
    assert {(length, width) for _, _, length, width in found} == {(tech.um(l), tech.um(w))}

    # Put both sides' centroids on one line
    centres = [left + length / 2 for left, _, length, _ in found]
    a_centre = (centres[0] + centres[3]) / 2
    b_centre = (centres[1] + centres[2]) / 2
    print("A centroid", a_centre, "B centroid", b_centre)
    assert a_centre == b_centre

    # Space every gate equally from its poly neighbours, dummies included
    poly_lines = sorted(polygon.bbox() for polygon in region(pair.cell, "poly").each()
                        if polygon.bbox().height() >= tech.um(w))
    lines = sorted((box.left, box.right) for box in poly_lines)
    gaps = {second[0] - first[1] for first, second in zip(lines, lines[1:])}
    print("poly lines", len(lines), "gaps", gaps)
    assert len(lines) == 6
    assert len(gaps) == 1
    check_ports(pair, ["DA", "DB", "GA", "GB", "S", SUPPLY[device]])
    assert ring_closure(pair.cell, guarded(pair.cell), implant=IMPLANT[device]) == []


# Every structure

STRUCTURES = {
    "mirror": lambda **options: mirror_1_to_n("nfet_01v8", 1.0, 0.5, 4, **options),
    "cascode": lambda **options: cascode_mirror("pfet_01v8", 2.0, 2.0, 2.0, 1.0, 2, **options),
    "pair": lambda **options: matched_pair("pfet_01v8", 2.0, 1.0, **options),
}


@pytest.mark.parametrize("kind", sorted(STRUCTURES))
def test_every_edge_on_grid(kind):
    structure = STRUCTURES[kind]()
    points = 0
    for index in structure.layout.layer_indexes():
        for shape in structure.cell.shapes(index).each():
            corners = [db.Point(shape.text.x, shape.text.y)] if shape.is_text() else \
                list(shape.polygon.each_point_hull())
            for point in corners:
                points += 1
                assert point.x % tech.GRID == 0 and point.y % tech.GRID == 0
    print(kind, points, "points on the grid")


@pytest.mark.parametrize("kind", sorted(STRUCTURES))
def test_named_cell_in_given_layout(kind):
    layout = new_layout()
    structure = STRUCTURES[kind](layout=layout, name=f"my_{kind}")
    print(kind, "drawn as", structure.cell.name)
    assert structure.layout is layout
    assert structure.cell.name == f"my_{kind}"
    with pytest.raises(ValueError, match=f"already holds a cell my_{kind}"):
        STRUCTURES[kind](layout=layout, name=f"my_{kind}")


BAD_CALLS = {
    "unknown device": (lambda: mirror_1_to_n("nokit_fet", 2.0, 2.0, 4), "unknown device"),
    "device as a kind": (lambda: matched_pair("nfet", 2.0, 1.0), "unknown device"),
    "narrow mirror": (lambda: mirror_1_to_n("nfet_01v8", 0.3, 2.0, 4), "width 0.3 um"),
    "short pair": (lambda: matched_pair("pfet_01v8", 2.0, 0.1), "length 0.1 um"),
    "off-grid cascode": (lambda: cascode_mirror("nfet_01v8", 2.0, 2.0, 2.0, 1.0001), "length"),
    "short cascode source": (lambda: cascode_mirror("nfet_01v8", 2.0, 0.14, 2.0, 1.0), "length 0.14 um"),
    "text width": (lambda: matched_pair("nfet_01v8", "2", 1.0), "width"),
    "unknown kit": (lambda: mirror_1_to_n("nfet_01v8", 2.0, 2.0, 4, kit="nokit"), "nokit"),
    "cascode outputs": (lambda: cascode_mirror("nfet_01v8", 2.0, 2.0, 2.0, 1.0, 0), "outputs"),
    "bad name": (lambda: matched_pair("nfet_01v8", 2.0, 1.0, name="pair one"), "cell name"),
    "foreign layout": (lambda: matched_pair("nfet_01v8", 2.0, 1.0, layout="pair.gds"), "layout"),
}


@pytest.mark.parametrize("case", sorted(BAD_CALLS))
def test_bad_input_refused(case):
    call, words = BAD_CALLS[case]
    print(case, "must name", repr(words))
    with pytest.raises(ValueError, match=words):
        call()


# Coordinate range

# Each size is past the range once drawn.  Drawn without the check, the
# widths failed in klayout at the top of the gate poly, the just-past mirror
# and cascode lengths at the right end of the row, and the just-past pair
# length in the router, whose area grown about the pair no longer fits.
OVERSIZE = {
    "mirror length": (lambda **options: mirror_1_to_n("nfet_01v8", 2.0, 1e6, 2, **options),
                      "length 1000000 um of 5 units makes the structure .* um wide"),
    "mirror length just past": (lambda **options: mirror_1_to_n("nfet_01v8", 0.42, 536870, 1, **options),
                                "length 536870 um of 4 units"),
    "mirror width": (lambda **options: mirror_1_to_n("pfet_01v8", 2147483.6, 2.0, 2, **options),
                     "width 2147483.6 um makes the structure .* um high"),
    "cascode length": (lambda **options: cascode_mirror("nfet_01v8", 2, 2, 2, 1e6, **options),
                       "cascode length 1000000 um of 4 units makes the structure .* um wide"),
    "cascode length just past": (lambda **options: cascode_mirror("nfet_01v8", 0.42, 0.15, 0.42, 536869.5,
                                                                  **options),
                                 "cascode length 536869.5 um of 4 units"),
    "cascode source length": (lambda **options: cascode_mirror("pfet_01v8", 2, 1e6, 2, 2, **options),
                              "source length 1000000 um"),
    "cascode source width": (lambda **options: cascode_mirror("nfet_01v8", 2147483.6, 2, 2, 2, **options),
                             "source width 2147483.6 um makes the structure .* um high"),
    "cascode width": (lambda **options: cascode_mirror("pfet_01v8", 2, 2, 2147483.6, 2, **options),
                      "cascode width 2147483.6 um"),
    "pair length": (lambda **options: matched_pair("pfet_01v8", 2.0, 1e6, **options),
                    "length 1000000 um of 4 fingers and 2 dummies makes the structure .* um wide"),
    "pair length just past": (lambda **options: matched_pair("nfet_01v8", 0.42, 429496.11, **options),
                              "length 429496.11 um"),
    "pair width": (lambda **options: matched_pair("nfet_01v8", 2147483.6, 2.0, **options),
                   "width 2147483.6 um makes the structure .* um high"),
}


@pytest.mark.parametrize("case", sorted(OVERSIZE))
def test_oversize_refused_before_drawing(case):
    call, words = OVERSIZE[case]
    layout = new_layout()
    with pytest.raises(ValueError, match=words) as refusal:
        call(layout=layout)
    print(case, "refused:", refusal.value)
    assert "beyond the layout's coordinate range of 2147483 um" in str(refusal.value)
    assert layout.cells() == 0


ESTIMATED = dict(STRUCTURES, **{
    "smallest mirror of 16": lambda: mirror_1_to_n("pfet_01v8", 0.42, 0.15, MAX_OUTPUTS),
    "smallest cascode": lambda: cascode_mirror("pfet_01v8", 0.42, 0.15, 0.42, 0.15),
    "smallest pair": lambda: matched_pair("pfet_01v8", 0.42, 0.15),
    "long pair": lambda: matched_pair("nfet_01v8", 0.42, 20.0),
})


@pytest.mark.parametrize("kind", sorted(ESTIMATED))
def test_extent_estimate_covers_drawing(kind, monkeypatch):
    import kiepair.place
    estimates = []
    monkeypatch.setattr(kiepair.place, "check_extent", lambda width, height, *causes: estimates.append((width, height)))
    structure = ESTIMATED[kind]()
    drawn = structure.cell.bbox()
    reach = max(abs(drawn.left), abs(drawn.right)), max(abs(drawn.bottom), abs(drawn.top))
    print(kind, "estimate", estimates, "drawn", drawn)

    # Keep the estimate above the drawn size and every coordinate
    assert len(estimates) == 1
    width, height = estimates[0]
    assert drawn.width() <= width and drawn.height() <= height
    assert reach[0] <= width and reach[1] <= height

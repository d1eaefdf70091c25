# Guard rings and tap strips

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.devices import Gate, draw_row
from kiepair.draw import layer, new_layout, region, write_gds
from kiepair.rings import ring_closure, ring_closure_gds, substrate_ring, tap_strip

INNER = db.DBox(-1.0, -1.0, 5.0, 4.0)


def guarded_cell():
    layout = new_layout()
    cell = layout.create_cell("guarded")
    tap_strip(cell, 0, 4.0, 0)
    row = draw_row(cell, 500, 1000, [Gate(1.0, 0.5, "top")])
    substrate_ring(cell, INNER)
    return layout, cell, [polygon.to_dtype(layout.dbu) for polygon in row.diff]


@pytest.fixture
def cell():
    layout = new_layout()
    yield layout.create_cell("sketch")


def test_closed_ring_passes():
    layout, cell, guarded = guarded_cell()
    print("closed ring around one device and one tap strip")
    assert ring_closure(cell, guarded) == []


def test_tap_strip_stays_separate_inside():
    layout, cell, _ = guarded_cell()
    taps = region(cell, "tap")
    taps.merge()
    print("tap polygons", taps.count())
    assert taps.count() == 2


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_missing_segment_reported(side):
    layout, cell, guarded = guarded_cell()
    cuts = {
        "left": db.Box(-1500, 1000, -900, 1500),
        "right": db.Box(4900, 1000, 5500, 1500),
        "top": db.Box(1000, 3900, 1500, 4500),
        "bottom": db.Box(1000, -1500, 1500, -900),
    }
    taps = region(cell, "tap") - db.Region(cuts[side])
    cell.shapes(layer(layout, "tap")).clear()
    cell.shapes(layer(layout, "tap")).insert(taps)
    faults = ring_closure(cell, guarded)
    print(f"{side} segment cut:", faults)
    assert faults


def test_device_outside_ring_reported():
    layout, cell, guarded = guarded_cell()
    outside = [db.DBox(6.0, 0, 6.5, 0.5)]
    faults = ring_closure(cell, outside)
    print(faults)
    assert any("outside" in fault for fault in faults)


def test_empty_layout_fails():
    layout = new_layout()
    cell = layout.create_cell("empty")
    with pytest.raises(ValueError, match="no tap"):
        ring_closure(cell, [db.DBox(0, 0, 0.01, 0.01)])


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no cell"):
        ring_closure(None, [db.DBox(0, 0, 0.01, 0.01)])


def test_guarded_shapes_in_database_units_refused():
    layout, cell, _ = guarded_cell()
    print("guarded shape given as an integer Box")
    with pytest.raises(ValueError, match="DBox or DPolygon"):
        ring_closure(cell, [db.Box(0, 0, 10, 10)])


@pytest.mark.parametrize("guarded", [None, db.DBox(0, 0, 1, 1), "box"])
def test_guarded_not_a_list_refused(guarded):
    layout, cell, _ = guarded_cell()
    print(f"guarded {guarded!r}")
    with pytest.raises(ValueError, match="guarded must be a list"):
        ring_closure(cell, guarded)


@pytest.mark.parametrize("path, name, words", [
    (None, "guarded", "layout path must be a file name"),
    (3, "guarded", "layout path must be a file name"),
    ("guarded.gds", None, "cell name must be a non-empty string"),
    ("guarded.gds", "", "cell name must be a non-empty string"),
])
def test_gds_arguments_refused(tmp_path, path, name, words):
    layout, _, _ = guarded_cell()
    write_gds(layout, tmp_path / "guarded.gds")
    if isinstance(path, str):
        path = str(tmp_path / path)
    print(f"ring_closure_gds({path!r}, {name!r})")
    with pytest.raises(ValueError, match=words):
        ring_closure_gds(path, name)


def test_unknown_ring_layer_fails():
    layout, cell, guarded = guarded_cell()
    with pytest.raises(ValueError, match="unknown ring layer"):
        ring_closure(cell, guarded, "nokit")


def test_nothing_guarded_fails():
    layout, cell, _ = guarded_cell()
    with pytest.raises(ValueError, match="no guarded"):
        ring_closure(cell, [])


def test_ring_outer_edge_returned(cell):
    outer = substrate_ring(cell, INNER, 0.5)
    print("outer edge", outer)
    assert outer == db.DBox(-1.5, -1.5, 5.5, 4.5)
    assert cell.dbbox().enlarged(-0.125, -0.125) == outer


def test_ring_implant_covers_tap(cell):
    substrate_ring(cell, INNER)
    grow = tech.rule("psd.5a")
    uncovered = region(cell, "tap").sized(grow) - region(cell, "psdm")
    print("tap grown by psd.5a and not under psdm:", uncovered.area(), "nm2")
    assert uncovered.is_empty()
    hole = region(cell, "psdm").holes()
    print("psdm hole", hole.bbox())
    assert hole.bbox() == db.Box(-1000, -1000, 5000, 4000).enlarged(-grow, -grow)


@pytest.mark.parametrize("width", [0.23, 0.235, 0.41])
def test_ring_width_just_inside(width, cell):
    print(f"ring of width {width} um")
    substrate_ring(cell, INNER, width)
    assert ring_closure(cell, [db.DBox(0, 0, 1, 1)]) == []


@pytest.mark.parametrize("width, words", [
    (0.225, "width 0.225 um is below 0.230 um.*791_m1.4"),
    (0.145, "below 0.230 um"),
    (0, "below 0.230 um"),
    (-0.41, "below 0.230 um"),
    (0.4125, "grid"),
    (float("nan"), "width must be a finite number"),
    (float("inf"), "width must be a finite number"),
    (-float("inf"), "width must be a finite number"),
    ("0.41", "width must be a finite number"),
    (None, "width must be a finite number"),
    (True, "width must be a finite number"),
    (1e7, "coordinate range"),
])
def test_ring_width_refused(width, words, cell):
    print(f"ring of width {width!r}")
    with pytest.raises(ValueError, match=words):
        substrate_ring(cell, INNER, width)


@pytest.mark.parametrize("inner", [
    db.DBox(0, 0, 0.63, 0.63),
    (0, 0, 0.63, 5.0),
    [0, 0, 5.0, 0.63],
])
def test_ring_inner_just_inside(inner, cell):
    print(f"inner box {inner}")
    substrate_ring(cell, inner)


@pytest.mark.parametrize("inner, words", [
    (db.DBox(), "empty"),
    ((1.0, 1.0, 1.0, 5.0), "empty"),
    ((2.0, 0, 1.0, 1.0), "empty"),
    ((0, 1.0, 1.0, 0), "empty"),
    ((0, 0, 0.625, 5.0), "side 0.625 um is below 0.630 um.*psdm.1"),
    ((0, 0, 5.0, 0.625), "side 0.625 um is below 0.630 um"),
    ((0, 0, 1.003, 1.0), "inner right 1.003 um is off the 5 nm"),
    ((0, float("nan"), 1.0, 1.0), "inner bottom must be a finite number"),
    ((0, 0, "1.0", 1.0), "inner right must be a finite number"),
    ((0, 0, 1.0), "DBox or \\(left, bottom, right, top\\)"),
    ("box", "DBox or"),
    (None, "DBox or"),
    (db.Box(0, 0, 1000, 1000), "DBox or"),
])
def test_ring_inner_refused(inner, words, cell):
    print(f"inner box {inner!r}")
    with pytest.raises(ValueError, match=words):
        substrate_ring(cell, inner)


def test_ring_needs_a_cell():
    with pytest.raises(ValueError, match="klayout.db.Cell"):
        substrate_ring(None, INNER)


def test_ring_refuses_other_database_unit():
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("coarse")
    with pytest.raises(ValueError, match="database unit"):
        substrate_ring(cell, INNER)


def test_tap_strip_returns_um(cell):
    strap = tap_strip(cell, 1.0, 3.0, 0.5)
    print("tap", strap.tap, "li1", strap.li, "met1", strap.met1)
    assert strap.tap == db.DBox(1.0, 0.5, 3.0, 0.91)
    assert strap.li == db.DBox(1.0, 0.62, 3.0, 0.79)
    assert strap.met1 == db.DBox(1.0, 0.59, 3.0, 0.82)


@pytest.mark.parametrize("right", [0.41, 0.415])
def test_tap_strip_length_just_inside(right, cell):
    print(f"tap strip of length {right} um")
    tap_strip(cell, 0, right, 0)
    assert region(cell, "licon1").count() == 1
    assert region(cell, "mcon").count() == 1


@pytest.mark.parametrize("arguments, words", [
    ((0, 0.405, 0), "length 0.405 um is below 0.410 um.*licon.7"),
    ((0, 0, 0), "empty"),
    ((1.0, 0.5, 0), "empty"),
    ((0, 2.0, 0.003), "bottom 0.003 um is off the 5 nm"),
    ((float("nan"), 2.0, 0), "left must be a finite number"),
    ((0, float("inf"), 0), "right must be a finite number"),
    ((0, 2.0, None), "bottom must be a finite number"),
    (("0", 2.0, 0), "left must be a finite number"),
])
def test_tap_strip_refused(arguments, words, cell):
    print(f"tap strip {arguments!r}")
    with pytest.raises(ValueError, match=words):
        tap_strip(cell, *arguments)


@pytest.mark.parametrize("options, words", [
    (dict(implant_bottom=0.005), "implant_bottom 0.005 um leaves the tap bottom"),
    (dict(implant_top=0.405), "implant_top 0.405 um leaves the tap top"),
    (dict(implant_top=float("nan")), "implant_top must be a finite number"),
])
def test_tap_strip_implant_refused(options, words, cell):
    print(f"tap strip implant {options!r}")
    with pytest.raises(ValueError, match=words):
        tap_strip(cell, 0, 2.0, 0, **options)


def test_tap_strip_implant_just_inside(cell):
    tap_strip(cell, 0, 2.0, 0, implant_bottom=0, implant_top=0.41)
    print("psdm", region(cell, "psdm").bbox())
    assert region(cell, "psdm").bbox() == db.Box(0, 0, 2000, 410)


@pytest.mark.parametrize("metal", ["li1", "met1"])
def test_strap_closure_and_cut(metal):
    layout, cell, guarded = guarded_cell()
    print(f"{metal} strap closed")
    assert ring_closure(cell, guarded, metal) == []
    cut = region(cell, metal) - db.Region(db.Box(-1500, 1000, -900, 1500))
    cell.shapes(layer(layout, metal)).clear()
    cell.shapes(layer(layout, metal)).insert(cut)
    faults = ring_closure(cell, guarded, metal)
    print(f"{metal} strap cut:", faults)
    assert faults


def test_ring_from_gds(tmp_path):
    layout, cell, _ = guarded_cell()
    path = tmp_path / "guarded.gds"
    write_gds(layout, path)
    print("ring read back from", path.name)
    assert ring_closure_gds(str(path), "guarded") == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        ring_closure_gds(str(tmp_path / "absent.gds"), "guarded")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file")
    with pytest.raises(ValueError, match="cannot read"):
        ring_closure_gds(str(path), "guarded")


def test_unknown_cell_fails(tmp_path):
    layout, _, _ = guarded_cell()
    path = tmp_path / "guarded.gds"
    write_gds(layout, path)
    with pytest.raises(ValueError, match="not in"):
        ring_closure_gds(str(path), "absent")

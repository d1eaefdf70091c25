# Guard rings and tap strips

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.devices import Gate, draw_row, nfet, pfet
from kiepair.draw import layer, new_layout, region, write_gds
from kiepair.rings import draw_tap_strip, nwell_ring, ring_closure, ring_closure_gds, ring_device, substrate_ring, tap_strip
from kiepair.rings.__main__ import main as ring_command

INNER = db.DBox(-1.0, -1.0, 5.0, 4.0)
RINGS = [substrate_ring, nwell_ring]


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


@pytest.mark.parametrize("ring", RINGS)
def test_ring_outer_edge_returned(ring, cell):
    outer = ring(cell, INNER, 0.5)
    print("outer edge", outer)
    assert outer == db.DBox(-1.5, -1.5, 5.5, 4.5)
    implant = region(cell, "psdm" if ring is substrate_ring else "nsdm")
    assert implant.bbox().to_dtype(tech.DBU).enlarged(-0.125, -0.125) == outer


def test_ring_implant_covers_tap(cell):
    substrate_ring(cell, INNER)
    grow = tech.rule("psd.5a")
    uncovered = region(cell, "tap").sized(grow) - region(cell, "psdm")
    print("tap grown by psd.5a and not under psdm:", uncovered.area(), "nm2")
    assert uncovered.is_empty()
    hole = region(cell, "psdm").holes()
    print("psdm hole", hole.bbox())
    assert hole.bbox() == db.Box(-1000, -1000, 5000, 4000).enlarged(-grow, -grow)


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("width", [0.23, 0.235, 0.41])
def test_ring_width_just_inside(ring, width, cell):
    print(f"{ring.__name__} of width {width} um")
    ring(cell, INNER, width)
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
@pytest.mark.parametrize("ring", RINGS)
def test_ring_width_refused(ring, width, words, cell):
    print(f"{ring.__name__} of width {width!r}")
    with pytest.raises(ValueError, match=words):
        ring(cell, INNER, width)


@pytest.mark.parametrize("inner", [
    db.DBox(0, 0, 0.63, 0.63),
    (0, 0, 0.63, 5.0),
    [0, 0, 5.0, 0.63],
])
@pytest.mark.parametrize("ring", RINGS)
def test_ring_inner_just_inside(ring, inner, cell):
    print(f"{ring.__name__} inner box {inner}")
    ring(cell, inner)


@pytest.mark.parametrize("inner, words", [
    (db.DBox(), "empty"),
    ((1.0, 1.0, 1.0, 5.0), "empty"),
    ((2.0, 0, 1.0, 1.0), "empty"),
    ((0, 1.0, 1.0, 0), "empty"),
    ((0, 0, 0.625, 5.0), "side 0.625 um is below 0.630 um.*[pn]sdm.1 .* after [pn]sd.5a"),
    ((0, 0, 5.0, 0.625), "side 0.625 um is below 0.630 um"),
    ((0, 0, 1.003, 1.0), "inner right 1.003 um is off the 5 nm"),
    ((0, float("nan"), 1.0, 1.0), "inner bottom must be a finite number"),
    ((0, 0, "1.0", 1.0), "inner right must be a finite number"),
    ((0, 0, 1.0), "DBox or \\(left, bottom, right, top\\)"),
    ("box", "DBox or"),
    (None, "DBox or"),
    (db.Box(0, 0, 1000, 1000), "DBox or"),
])
@pytest.mark.parametrize("ring", RINGS)
def test_ring_inner_refused(ring, inner, words, cell):
    print(f"{ring.__name__} inner box {inner!r}")
    with pytest.raises(ValueError, match=words):
        ring(cell, inner)


@pytest.mark.parametrize("ring, rules", [(substrate_ring, "psdm.1 .* psd.5a"), (nwell_ring, "nsdm.1 .* nsd.5a")])
def test_ring_inner_names_its_own_implant(ring, rules, cell):
    with pytest.raises(ValueError, match=rules) as error:
        ring(cell, (0, 0, 0.625, 5.0))
    print(error.value)


@pytest.mark.parametrize("ring", RINGS)
def test_ring_needs_a_cell(ring):
    with pytest.raises(ValueError, match="klayout.db.Cell"):
        ring(None, INNER)


@pytest.mark.parametrize("ring", RINGS)
def test_ring_refuses_other_database_unit(ring):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("coarse")
    with pytest.raises(ValueError, match="database unit"):
        ring(cell, INNER)


def test_nwell_ring_layers(cell):
    nwell_ring(cell, INNER)
    taps = region(cell, "tap")
    well = region(cell, "nwell")
    grow = tech.rule("nsd.5a")
    print("tap", taps.bbox(), "n-well", well.bbox())
    assert (taps.sized(tech.rule("diff/tap.10")) - well).is_empty()
    assert (db.Region(INNER.to_itype(tech.DBU)) - well).is_empty()
    assert (taps.sized(grow) - region(cell, "nsdm")).is_empty()
    assert region(cell, "nsdm").holes().bbox() == INNER.to_itype(tech.DBU).enlarged(-grow, -grow)
    assert region(cell, "psdm").is_empty()
    for metal in ("li1", "met1"):
        assert (taps ^ region(cell, metal)).is_empty()


def nested_rings():
    """An n-well ring inside a substrate ring, each around its own diffusion."""
    layout = new_layout()
    cell = layout.create_cell("nested")
    row = draw_row(cell, 0, 0, [Gate(1.0, 0.5, "top")], kind="p")
    device = [polygon.to_dtype(tech.DBU) for polygon in row.diff]
    inner = db.DBox(-1.0, -1.0, 2.0, 2.5)
    outer = nwell_ring(cell, inner)
    substrate_ring(cell, outer.enlarged(1.5, 1.5))
    return layout, cell, device, inner


def test_implant_picks_one_of_two_rings():
    layout, cell, device, inner = nested_rings()
    print("both rings counted together:", ring_closure(cell, device))
    assert ring_closure(cell, device)
    for implant in ("psdm", "nsdm"):
        faults = ring_closure(cell, device, implant=implant)
        print(f"ring under {implant}:", faults)
        assert faults == []


def test_implant_ring_cut_reported():
    layout, cell, device, inner = nested_rings()
    cut = db.Box(-1500, 0, -900, 500)
    taps = region(cell, "tap") - db.Region(cut)
    cell.shapes(layer(layout, "tap")).clear()
    cell.shapes(layer(layout, "tap")).insert(taps)
    print("n-well ring cut:", ring_closure(cell, device, implant="nsdm"))
    assert ring_closure(cell, device, implant="nsdm")
    assert ring_closure(cell, device, implant="psdm") == []


@pytest.mark.parametrize("implant", ["ndiff", "", "tap", 1])
def test_unknown_implant_fails(implant):
    layout, cell, device, inner = nested_rings()
    with pytest.raises(ValueError, match="implant must be one of"):
        ring_closure(cell, device, implant=implant)


def test_implant_without_ring_fails():
    layout, cell, guarded = guarded_cell()
    with pytest.raises(ValueError, match="no tap under nsdm shapes"):
        ring_closure(cell, guarded, implant="nsdm")


@pytest.mark.parametrize("generator, implant, other", [(nfet, "psdm", "nsdm"), (pfet, "nsdm", "psdm")])
def test_device_ring_kind(generator, implant, other):
    device = generator(1.0, 0.5, 2)
    extent = device.cell.dbbox()
    outer = ring_device(device)
    guarded = [polygon.to_dtype(tech.DBU) for polygon in region(device.cell, "diff").each()]
    print(f"{generator.__name__}: extent {extent}, ring {outer}")
    assert outer == extent.enlarged(0.3 + 0.41, 0.3 + 0.41)
    assert ring_closure(device.cell, guarded, implant=implant) == []
    with pytest.raises(ValueError, match=f"no tap under {other}"):
        ring_closure(device.cell, guarded, implant=other)
    assert [metal for metal, _ in device.terminals["B"]] == ["met1"]


def test_device_ring_label():
    device = pfet(0.42, 0.15)
    outer = ring_device(device, width=0.5)
    texts = {shape.text.string: shape.text for shape in device.cell.shapes(layer(device.layout, "met1.label")).each()}
    strap = device.terminals["B"][0][1]
    print("labels", sorted(texts), "B strap", strap)
    assert sorted(texts) == ["B", "D", "G", "S"]
    assert strap == db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + 0.5)
    assert strap.contains(db.DPoint(texts["B"].x * tech.DBU, texts["B"].y * tech.DBU))


@pytest.mark.parametrize("clearance", [0.17, 0.175])
def test_device_ring_clearance_just_inside(clearance):
    device = nfet(0.42, 0.15)
    extent = device.cell.dbbox()
    outer = ring_device(device, clearance=clearance)
    print(f"clearance {clearance} um: ring {outer}")
    assert outer.left == pytest.approx(extent.left - clearance - 0.41)


@pytest.mark.parametrize("clearance, words", [
    (0.165, "clearance 0.165 um is below 0.170 um.*li.3"),
    (0, "below 0.170 um"),
    (0.172, "clearance 0.172 um is off the 5 nm"),
    (float("nan"), "clearance must be a finite number"),
    ("0.3", "clearance must be a finite number"),
])
def test_device_ring_clearance_refused(clearance, words):
    device = nfet(0.42, 0.15)
    with pytest.raises(ValueError, match=words):
        ring_device(device, clearance=clearance)
    print("refused", clearance, "and left the device without a ring:", "B" not in device.terminals)
    assert "B" not in device.terminals
    assert region(device.cell, "tap").is_empty()


def test_device_ring_refuses_other_input():
    device = nfet(0.42, 0.15)
    with pytest.raises(ValueError, match="kiepair.devices.Device"):
        ring_device(device.cell)
    with pytest.raises(ValueError, match="kiepair.devices.Device"):
        ring_device(None)
    ring_device(device)
    with pytest.raises(ValueError, match="already has a ring"):
        ring_device(device)
    with pytest.raises(ValueError, match="ring width 0.225 um is below"):
        ring_device(nfet(0.42, 0.15), width=0.225)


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
    assert region(cell, "psdm").bbox() == db.Box(-125, 0, 2125, 410)


def test_tap_strip_implant_encloses_by_default(cell):
    tap_strip(cell, 0, 2.0, 0)
    print("psdm", region(cell, "psdm").bbox())
    assert region(cell, "psdm").bbox() == db.Box(-125, -125, 2125, 535)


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


def replace_layer(cell, name, shapes):
    target = cell.shapes(layer(cell.layout(), name))
    target.clear()
    target.insert(shapes)


def two_rings():
    """An nfet in a substrate ring beside a pfet in an n-well ring."""
    layout = new_layout()
    cell = layout.create_cell("two_rings")
    draw_row(cell, 0, 0, [Gate(1.0, 0.5, "top")])
    substrate_ring(cell, (-1.0, -1.0, 2.0, 2.5))
    draw_row(cell, 6000, 0, [Gate(1.0, 0.5, "top")], kind="p")
    nwell_ring(cell, (5.0, -1.0, 8.0, 2.5))
    return layout, cell


@pytest.mark.parametrize("generator, implant", [(nfet, "psdm"), (pfet, "nsdm")])
def test_ringed_device_from_gds_passes(tmp_path, generator, implant):
    device = generator(1.0, 0.5, 2, name="ringed")
    ring_device(device)
    path = tmp_path / "ringed.gds"
    write_gds(device.layout, path)
    print(f"{generator.__name__} in its own ring, read back under {implant}")
    assert ring_closure_gds(str(path), "ringed", "tap", implant) == []


@pytest.mark.parametrize("metal", ["li1", "met1"])
@pytest.mark.parametrize("sliver, spot", [
    (db.Box(-1500, 1000, -900, 1100), "(-1.41,1;-1,1.1)"),
    (db.Box(-1500, 1000, -900, 1005), "(-1.41,1;-1,1.005)"),
    (db.Box(-1410, 1000, -1405, 2000), "(-1.41,1;-1.405,2)"),
    (db.Box(2000, 4000, 3000, 4005), "(2,4;3,4.005)"),
])
def test_strap_gap_reported(tmp_path, metal, sliver, spot):
    layout, cell, _ = guarded_cell()
    replace_layer(cell, metal, region(cell, metal) - db.Region(sliver))
    path = tmp_path / "guarded.gds"
    write_gds(layout, path)
    faults = ring_closure_gds(str(path), "guarded", "tap", "psdm")
    print(f"{metal} strap cut at {spot}, tap closed:", faults)
    assert faults == [f"{metal} strap leaves the ring uncovered at {spot} um"]


@pytest.mark.parametrize("metal", ["li1", "met1"])
def test_strap_past_the_ring_passes(tmp_path, metal):
    layout, cell, _ = guarded_cell()
    replace_layer(cell, metal, region(cell, metal).sized(tech.GRID))
    path = tmp_path / "guarded.gds"
    write_gds(layout, path)
    print(f"{metal} strap 5 nm wider than the ring on every side")
    assert ring_closure_gds(str(path), "guarded", "tap", "psdm") == []


def test_missing_strap_reported():
    layout, cell, guarded = guarded_cell()
    replace_layer(cell, "li1", region(cell, "li1") - region(cell, "tap"))
    faults = ring_closure(cell, guarded, implant="psdm")
    print("li1 taken off the ring:", faults)
    assert faults == ["li1 strap leaves the ring uncovered at (-1.41,-1.41;5.41,4.41) um"]


def test_strap_spots_listed_up_to_three():
    layout, cell, guarded = guarded_cell()
    cuts = db.Region([db.Box(x, -1500, x + 100, -900) for x in range(-500, 4500, 1000)])
    replace_layer(cell, "met1", region(cell, "met1") - cuts)
    faults = ring_closure(cell, guarded, implant="psdm")
    print("met1 cut in five places:", faults)
    assert faults == ["met1 strap leaves the ring uncovered at (-0.5,-1.41;-0.4,-1), (0.5,-1.41;0.6,-1), "
                      "(1.5,-1.41;1.6,-1) um and 2 more spots"]


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
def test_two_rings_each_pass(tmp_path, implant):
    layout, cell = two_rings()
    path = tmp_path / "two_rings.gds"
    write_gds(layout, path)
    print(f"nfet in a substrate ring and pfet in an n-well ring, checked under {implant}")
    assert ring_closure_gds(str(path), "two_rings", "tap", implant) == []


def test_two_rings_without_implant_fail(tmp_path):
    layout, cell = two_rings()
    path = tmp_path / "two_rings.gds"
    write_gds(layout, path)
    faults = ring_closure_gds(str(path), "two_rings")
    print("both rings counted together:", faults)
    assert faults == ["2 tap polygons with a hole, expected one closed ring"]


def test_stray_nfet_reported_by_its_own_region(tmp_path):
    layout, cell = two_rings()
    draw_row(cell, 5500, 4000, [Gate(1.0, 0.5, "top")])
    path = tmp_path / "two_rings.gds"
    write_gds(layout, path)
    print("nfet above the n-well ring, outside both rings and the n-well")
    stray = region(cell, "diff") & db.Region(db.Box(5000, 3500, 7500, 5500))
    assert not stray.is_empty() and (stray & region(cell, "nwell")).is_empty()
    faults = ring_closure_gds(str(path), "two_rings", "tap", "psdm")
    print("substrate ring:", faults)
    assert faults == ["n+ diffusion (5.5,4;5.5,5;6.58,5;6.58,4) um lies outside the ring",
                      "gate (5.79,4;5.79,5;6.29,5;6.29,4) um lies outside the ring"]
    faults = ring_closure_gds(str(path), "two_rings", "tap", "nsdm")
    print("n-well ring:", faults)
    assert faults == []


def test_stray_pfet_reported_by_its_own_region(tmp_path):
    layout, cell = two_rings()
    draw_row(cell, 5500, 4000, [Gate(1.0, 0.5, "top")], kind="p")
    cell.shapes(layer(layout, "nwell")).insert(db.Box(5000, 3500, 7000, 5500))
    path = tmp_path / "two_rings.gds"
    write_gds(layout, path)
    print("pfet in a well of its own above the n-well ring")
    faults = ring_closure_gds(str(path), "two_rings", "tap", "nsdm")
    print("n-well ring:", faults)
    assert [fault.split(" (")[0] for fault in faults] == ["p+ diffusion", "gate"]
    assert ring_closure_gds(str(path), "two_rings", "tap", "psdm") == []


@pytest.mark.parametrize("ring, implant, words", [
    (substrate_ring, "psdm", "holds no n\\+ diffusion outside n-well for its substrate ring"),
    (nwell_ring, "nsdm", "holds no p\\+ diffusion inside n-well for its n-well ring"),
    (substrate_ring, None, "holds no diffusion"),
])
def test_empty_region_fails(tmp_path, ring, implant, words):
    layout = new_layout()
    cell = layout.create_cell("empty_ring")
    ring(cell, INNER)
    path = tmp_path / "empty_ring.gds"
    write_gds(layout, path)
    print(f"{ring.__name__} around nothing, checked under {implant}")
    with pytest.raises(ValueError, match=words):
        ring_closure_gds(str(path), "empty_ring", "tap", implant)


@pytest.mark.parametrize("implant, words", [
    ("psdm", "holds no n\\+ diffusion outside n-well"),
    ("nsdm", "holds no p\\+ diffusion inside n-well"),
])
def test_region_with_other_devices_only_fails(tmp_path, implant, words):
    layout = new_layout()
    cell = layout.create_cell("wrong_kind")
    if implant == "psdm":
        draw_row(cell, 0, 0, [Gate(1.0, 0.5, "top")], kind="p")
        substrate_ring(cell, (-1.0, -1.0, 2.0, 2.5))
    else:
        draw_row(cell, 0, 0, [Gate(1.0, 0.5, "top")])
        nwell_ring(cell, (-1.0, -1.0, 2.0, 2.5))
    path = tmp_path / "wrong_kind.gds"
    write_gds(layout, path)
    print(f"ring under {implant} around a device of the other kind")
    with pytest.raises(ValueError, match=words):
        ring_closure_gds(str(path), "wrong_kind", "tap", implant)


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
def test_missing_gds_with_implant_fails(tmp_path, implant):
    print(f"absent file checked under {implant}")
    with pytest.raises(ValueError, match="no such"):
        ring_closure_gds(str(tmp_path / "absent.gds"), "guarded", "tap", implant)


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
def test_garbled_gds_with_implant_fails(tmp_path, implant):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file")
    print(f"garbled file checked under {implant}")
    with pytest.raises(ValueError, match="cannot read"):
        ring_closure_gds(str(path), "guarded", "tap", implant)


def test_gds_unknown_implant_fails(tmp_path):
    layout, _, _ = guarded_cell()
    path = tmp_path / "guarded.gds"
    write_gds(layout, path)
    print("implant ndiff")
    with pytest.raises(ValueError, match="implant must be one of"):
        ring_closure_gds(str(path), "guarded", "tap", "ndiff")


def test_command_words(tmp_path, capsys):
    layout, cell, _ = guarded_cell()
    path = tmp_path / "guarded.gds"
    write_gds(layout, path)
    results = [ring_command([str(path), "guarded", "--implant", "psdm"])]
    replace_layer(cell, "met1", region(cell, "met1") - db.Region(db.Box(-1500, 1000, -900, 1100)))
    write_gds(layout, path)
    results.append(ring_command([str(path), "guarded", "--implant", "psdm"]))
    results.append(ring_command([str(tmp_path / "absent.gds"), "guarded"]))
    output = capsys.readouterr().out
    print("command exit codes for a clean ring, a cut met1 strap and an absent file:", results)
    assert results == [0, 1, 2]
    words = ("ring closure PASS", "ring closure FAIL", "ring closure ERROR")
    assert [line for line in output.splitlines() if line in words] == list(words)
    assert "fault: met1 strap leaves the ring uncovered at (-1.41,1;-1,1.1) um" in output


def met1_enclosure_faults(cell):
    """mcons without m1.5 of met1 on two opposite sides and 791_m1.4 on the other two."""
    met1 = region(cell, "met1")
    wide, narrow = tech.rule("m1.5"), tech.rule("791_m1.4")
    faults = []
    for polygon in region(cell, "mcon").each():
        cut = polygon.bbox()
        if not any((db.Region(cut.enlarged(dx, dy)) - met1).is_empty() for dx, dy in ((wide, narrow), (narrow, wide))):
            faults.append(cut)
    return faults


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("width", [0.23, 0.235, 0.25, 0.3, 0.41])
def test_ring_mcon_enclosure(ring, width):
    # Step the inner side over 0.6 um in grid steps, so every leftover of the cut rows occurs
    short = []
    for step in range(120):
        side = round(0.63 + step * 0.005, 3)
        layout = new_layout()
        cell = layout.create_cell("sweep")
        ring(cell, (0, 0, side, 1.59), width)
        short += [(side, cut) for cut in met1_enclosure_faults(cell)]
    print(f"{ring.__name__} width {width}: inner sides 0.63 to 1.225 um, mcons short of met1: {short[:4]}")
    assert short == []


@pytest.mark.parametrize("length, abut, clean", [(1400, True, True), (2900, True, True), (10000, True, True),
                                                 (1400, False, False)])
def test_abutted_strips_keep_cut_spacing(length, abut, clean):
    print(f"drawing three {length} nm tap strips end to end, abut {abut}")
    layout = new_layout()
    cell = layout.create_cell("strips")
    for index in range(3):
        draw_tap_strip(cell, index * length, (index + 1) * length, 0, abut=abut)
    close = {cut: region(cell, cut).space_check(tech.rule(rule)).count()
             for cut, rule in (("licon1", "licon.2"), ("mcon", "ct.2"))}
    print("cut pairs under their spacing", close)
    assert (sum(close.values()) == 0) == clean


def side_by_side(count=2):
    """Substrate rings side by side, one device in each."""
    layout = new_layout()
    cell = layout.create_cell("rows")
    for index in range(count):
        offset = index * 8.0
        draw_row(cell, tech.um(offset) + 500, 1000, [Gate(1.0, 0.5, "top")])
        substrate_ring(cell, db.DBox(offset - 1.0, -1.0, offset + 5.0, 4.0))
    return layout, cell


@pytest.mark.parametrize("count", [2, 3])
def test_ring_count_passes(tmp_path, count):
    layout, cell = side_by_side(count)
    path = tmp_path / "rows.gds"
    write_gds(layout, path)
    print(f"{count} substrate rings, each around its device, checked for {count}")
    assert ring_closure_gds(path, "rows", "tap", "psdm", rings=count) == []


@pytest.mark.parametrize("asked", [1, 3])
def test_ring_count_other_than_drawn_fails(tmp_path, asked):
    layout, cell = side_by_side(2)
    path = tmp_path / "rows.gds"
    write_gds(layout, path)
    faults = ring_closure_gds(path, "rows", "tap", "psdm", rings=asked)
    print(f"2 rings checked for {asked}:", faults)
    assert faults and "2 tap under psdm polygons with a hole" in faults[0]


def test_one_of_two_rings_cut_fails(tmp_path):
    layout, cell = side_by_side(2)
    taps = region(cell, "tap") - db.Region(db.Box(9000, 3900, 9500, 4500))
    replace_layer(cell, "tap", taps)
    path = tmp_path / "rows.gds"
    write_gds(layout, path)
    faults = ring_closure_gds(path, "rows", "tap", "psdm", rings=2)
    print("second ring's top side cut:", faults)
    assert faults and "1 tap under psdm polygons with a hole, expected 2 closed rings" in faults[0]


def test_device_outside_every_ring_fails(tmp_path):
    layout, cell = side_by_side(2)
    draw_row(cell, 20000, 1000, [Gate(1.0, 0.5, "top")])
    path = tmp_path / "rows.gds"
    write_gds(layout, path)
    faults = ring_closure_gds(path, "rows", "tap", "psdm", rings=2)
    print("a third device with no ring:", faults)
    assert any("outside every ring" in fault for fault in faults)


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2"])
def test_ring_count_refused(tmp_path, count):
    layout, cell = side_by_side(2)
    path = tmp_path / "rows.gds"
    write_gds(layout, path)
    print(f"ring count {count!r} refused")
    with pytest.raises(ValueError, match="number of rings"):
        ring_closure_gds(path, "rows", "tap", "psdm", rings=count)

# Guard rings and tap strips

import klayout.db as db
import pytest

from kiepair.devices import Gate, draw_row
from kiepair.draw import layer, new_layout, region
from kiepair.rings import ring_closure, ring_closure_gds, substrate_ring, tap_strip


def guarded_cell():
    layout = new_layout()
    cell = layout.create_cell("guarded")
    tap_strip(cell, 0, 4000, 0)
    row = draw_row(cell, 500, 1000, [Gate(1.0, 0.5, "top")])
    inner = db.Box(-1000, -1000, 5000, 4000)
    substrate_ring(cell, inner)
    return layout, cell, row.diff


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
    outside = [db.Box(6000, 0, 6500, 500)]
    faults = ring_closure(cell, outside)
    print(faults)
    assert any("outside" in fault for fault in faults)


def test_empty_layout_fails():
    layout = new_layout()
    cell = layout.create_cell("empty")
    with pytest.raises(ValueError, match="no tap"):
        ring_closure(cell, [db.Box(0, 0, 10, 10)])


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no cell"):
        ring_closure(None, [db.Box(0, 0, 10, 10)])


def test_nothing_guarded_fails():
    layout, cell, _ = guarded_cell()
    with pytest.raises(ValueError, match="no guarded"):
        ring_closure(cell, [])


def test_ring_off_grid_refused():
    layout = new_layout()
    cell = layout.create_cell("offgrid")
    with pytest.raises(ValueError, match="grid"):
        substrate_ring(cell, db.Box(0, 0, 1003, 1000))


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
    layout.write(str(path))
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
    layout.write(str(path))
    with pytest.raises(ValueError, match="not in"):
        ring_closure_gds(str(path), "absent")

# nfet_01v8 generator

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.devices import nfet
from kiepair.draw import layer, new_layout, region


def channel(device):
    """Gate areas, as diffusion under poly."""
    gates = region(device.cell, "diff") & region(device.cell, "poly")
    gates.merge()
    return sorted((box.left, box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each()))


@pytest.mark.parametrize("w, l, fingers", [(0.42, 0.15, 1), (2.0, 8.0, 1), (1.0, 0.5, 4)])
def test_channel_matches_size(w, l, fingers):
    print(f"nfet w={w} l={l} fingers={fingers}")
    device = nfet(w, l, fingers)
    gates = channel(device)
    assert len(gates) == fingers
    for _, length, width in gates:
        assert (length, width) == (tech.um(l), tech.um(w))


def test_every_edge_on_grid():
    device = nfet(1.0, 0.5, 3, gate="both", dummies=True)
    layout = device.cell.layout()
    for index in layout.layer_indexes():
        for shape in device.cell.shapes(index).each():
            for point in shape.polygon.each_point_hull():
                assert point.x % tech.GRID == 0 and point.y % tech.GRID == 0


def test_terminals_alternate():
    device = nfet(1.0, 0.5, 4)
    print("sources and drains", len(device.terminals["S"]), len(device.terminals["D"]))
    assert len(device.terminals["S"]) == 3
    assert len(device.terminals["D"]) == 2
    assert device.terminals["G"]


def test_terminals_in_um():
    device = nfet(1.0, 0.5, 2)
    li = region(device.cell, "li1")
    for name, shapes in device.terminals.items():
        for metal, shape in shapes:
            print(name, metal, shape)
            assert metal == "li1"
            assert isinstance(shape, db.DBox)
            assert not (li & db.Region(shape.to_itype(tech.DBU))).is_empty()
    sources = [shape for _, shape in device.terminals["S"]]
    assert sources[0].left < sources[1].left
    assert abs(sources[0].height() - 1.0) < 0.2


def poly_widths(device):
    return sorted(shape.bbox().width() for shape in device.cell.shapes(layer(device.layout, "poly")).each())


@pytest.mark.parametrize("l, bar", [(0.15, 270), (0.2, 270), (0.27, 270), (0.5, 500)])
def test_gate_bar_length(l, bar):
    # The shortest bar is one licon with licon.8 of poly on both sides, 0.17 + 2 x 0.05 um
    device = nfet(0.42, l)
    widths = poly_widths(device)
    print(f"l={l} um: poly widths {widths} nm")
    assert tech.rule("licon.3") + 2 * tech.rule("licon.8") == 270
    assert widths == sorted([tech.um(l), bar])


def test_gate_bar_centred_on_short_gate():
    device = nfet(0.42, 0.15)
    shapes = sorted((shape.bbox() for shape in device.cell.shapes(layer(device.layout, "poly")).each()),
                    key=lambda box: box.width())
    gate, bar = shapes
    print("gate", gate, "bar", bar)
    assert bar.center().x == gate.center().x


def test_both_gate_ends_give_two_bars():
    device = nfet(0.42, 0.15, gate="both")
    print("poly widths", poly_widths(device))
    assert poly_widths(device) == [150, 270, 270]


def test_dummies_add_two_poly_lines_outside_diffusion():
    plain = nfet(1.0, 0.5, 2)
    dummied = nfet(1.0, 0.5, 2, dummies=True)
    extra = region(dummied.cell, "poly") - region(plain.cell, "poly")
    print("extra poly pieces", extra.count())
    assert extra.count() == 2
    assert (extra & region(dummied.cell, "diff")).is_empty()


@pytest.mark.parametrize("w, l", [(0.42, 0.15), (0.425, 0.155)])
def test_limits_just_inside(w, l):
    print(f"accepts w={w} l={l}")
    nfet(w, l)


@pytest.mark.parametrize("arguments, words", [
    (dict(w=0.415, l=0.15), "width 0.415 um is below .* 0.42 um \\(diff/tap.2\\)"),
    (dict(w=0.42, l=0.145), "length 0.145 um is below .* 0.15 um \\(poly.1a\\)"),
    (dict(w=0.423, l=0.15), "width 0.423 um is off the 5 nm"),
    (dict(w=0.42, l=0.152), "length 0.152 um is off the 5 nm"),
    (dict(w=0.42, l=0.15, fingers=0), "fingers"),
    (dict(w=0.42, l=0.15, fingers=-1), "fingers"),
    (dict(w=0.42, l=0.15, fingers=2.0), "fingers"),
    (dict(w=0.42, l=0.15, fingers=True), "fingers"),
    (dict(w=0.42, l=0.15, kit="nokit"), "kit"),
    (dict(w=0.42, l=0.15, gate="left"), "gate contact"),
    (dict(w=float("nan"), l=0.15), "width must be a finite number"),
    (dict(w=0.42, l=float("nan")), "length must be a finite number"),
    (dict(w=float("inf"), l=0.15), "width must be a finite number"),
    (dict(w=0.42, l=-float("inf")), "length must be a finite number"),
    (dict(w="2", l=0.15), "width must be a finite number"),
    (dict(w=0.42, l=None), "length must be a finite number"),
    (dict(w=None, l=None), "width must be a finite number"),
    (dict(w=True, l=0.15), "width must be a finite number"),
    (dict(w=0, l=0.15), "width 0.0 um is below"),
    (dict(w=-2.0, l=0.15), "width -2.0 um is below"),
    (dict(w=3e6, l=0.15), "width 3000000.0 um is outside the layout's coordinate range"),
    (dict(w=0.42, l=0.15, layout="layout"), "layout must be a klayout.db.Layout"),
])
def test_bad_input_refused(arguments, words):
    print("refuses", arguments)
    with pytest.raises(ValueError, match=words):
        nfet(**arguments)


def test_layout_of_other_unit_refused():
    layout = db.Layout()
    layout.dbu = 0.005
    print("layout database unit", layout.dbu)
    with pytest.raises(ValueError, match="database unit"):
        nfet(0.42, 0.15, layout=layout)


def test_refused_call_leaves_layout_untouched():
    layout = new_layout()
    with pytest.raises(ValueError):
        nfet(0.42, 0.15, gate="left", layout=layout)
    print("cells after a refused call", layout.cells())
    assert layout.cells() == 0


def test_unknown_device_refused():
    from kiepair.devices import check_size
    with pytest.raises(ValueError, match="unknown device"):
        check_size("nokit_fet", 1.0, 1.0)

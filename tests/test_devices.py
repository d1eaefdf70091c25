# nfet_01v8 generator

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.devices import nfet
from kiepair.draw import region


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
    (dict(w=0.415, l=0.15), "width"),
    (dict(w=0.42, l=0.145), "length"),
    (dict(w=0.423, l=0.15), "grid"),
    (dict(w=0.42, l=0.152), "grid"),
    (dict(w=0.42, l=0.15, fingers=0), "fingers"),
    (dict(w=0.42, l=0.15, kit="nokit"), "kit"),
    (dict(w=0.42, l=0.15, gate="left"), "gate contact"),
])
def test_bad_input_refused(arguments, words):
    print("refuses", arguments)
    with pytest.raises(ValueError, match=words):
        nfet(**arguments)


def test_unknown_device_refused():
    from kiepair.devices import check_size
    with pytest.raises(ValueError, match="unknown device"):
        check_size("nokit_fet", 1.0, 1.0)

# nfet_01v8 and pfet_01v8 generators

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.devices import nfet, pfet
from kiepair.draw import layer, new_layout, region

GENERATORS = [nfet, pfet]


def channel(device):
    """Gate areas, as diffusion under poly."""
    gates = region(device.cell, "diff") & region(device.cell, "poly")
    gates.merge()
    return sorted((box.left, box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each()))


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("w, l, fingers", [(0.42, 0.15, 1), (2.0, 8.0, 1), (1.0, 0.5, 4)])
def test_channel_matches_size(generator, w, l, fingers):
    print(f"{generator.__name__} w={w} l={l} fingers={fingers}")
    device = generator(w, l, fingers)
    gates = channel(device)
    assert len(gates) == fingers
    for _, length, width in gates:
        assert (length, width) == (tech.um(l), tech.um(w))


@pytest.mark.parametrize("generator", GENERATORS)
def test_every_edge_on_grid(generator):
    device = generator(1.0, 0.5, 3, gate="both", dummies=True)
    layout = device.cell.layout()
    points = 0
    for index in layout.layer_indexes():
        for shape in device.cell.shapes(index).each():
            if shape.is_text():
                corners = [db.Point(shape.text.x, shape.text.y)]
            else:
                corners = list(shape.polygon.each_point_hull())
            for point in corners:
                points += 1
                assert point.x % tech.GRID == 0 and point.y % tech.GRID == 0
    print(f"{generator.__name__}: {points} points on the {tech.GRID} nm grid")


def columns(device, name, metal="li1"):
    return [shape for layer_name, shape in device.terminals[name] if layer_name == metal]


@pytest.mark.parametrize("generator", GENERATORS)
def test_terminals_alternate(generator):
    device = generator(1.0, 0.5, 4)
    print("sources and drains", len(columns(device, "S")), len(columns(device, "D")))
    assert len(columns(device, "S")) == 3
    assert len(columns(device, "D")) == 2
    assert len(columns(device, "G")) == 1
    for name in "SDG":
        assert len(columns(device, name, "met1")) == 1


def test_terminals_in_um():
    device = nfet(1.0, 0.5, 2)
    for name, shapes in device.terminals.items():
        for metal, shape in shapes:
            print(name, metal, shape)
            assert metal in ("li1", "met1")
            assert isinstance(shape, db.DBox)
            drawn = region(device.cell, metal)
            assert not (drawn & db.Region(shape.to_itype(tech.DBU))).is_empty()
    sources = columns(device, "S")
    assert sources[0].left < sources[1].left
    assert abs(sources[0].height() - 1.0) < 0.2


def nets(device):
    """Nets of li1, mcon and met1, without poly, keyed by the labels on them."""
    layout = device.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, device.cell, []))
    li = l2n.make_layer(layout.layer(*tech.LAYERS["li1"]), "li1")
    mcon = l2n.make_layer(layout.layer(*tech.LAYERS["mcon"]), "mcon")
    met1 = l2n.make_polygon_layer(layout.layer(*tech.LAYERS["met1"]), "met1")
    labels = l2n.make_text_layer(layout.layer(*tech.LAYERS["met1.label"]), "labels")
    for one in (li, mcon, met1):
        l2n.connect(one)
    l2n.connect(li, mcon)
    l2n.connect(mcon, met1)
    l2n.connect(met1, labels)
    l2n.extract_netlist()
    return l2n, li


def net_at(l2n, li, box):
    net = l2n.probe_net(li, box.center())
    assert net is not None, f"nothing in li1 at {box}"
    return net.expanded_name()


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("gate", ["top", "bottom", "both"])
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_fingers_strapped_and_labelled(generator, gate, fingers):
    device = generator(1.0, 0.5, fingers, gate=gate, dummies=True)
    l2n, li = nets(device)
    found = {name: {net_at(l2n, li, shape) for shape in columns(device, name)} for name in "SDG"}
    print(f"{generator.__name__} gate={gate} fingers={fingers}: {found}")
    for name in "SDG":
        assert found[name] == {name}
    bars = columns(device, "G")
    assert len(bars) == (2 if gate == "both" else 1)


@pytest.mark.parametrize("generator", GENERATORS)
def test_labels_have_pins(generator):
    device = generator(0.42, 0.15)
    texts = sorted(shape.text.string for shape in device.cell.shapes(layer(device.layout, "met1.label")).each())
    pins = region(device.cell, "met1.pin")
    print("labels", texts, "pins", pins.count())
    assert texts == ["D", "G", "S"]
    assert pins.count() == 3
    assert (pins - region(device.cell, "met1")).is_empty()


def test_pfet_in_own_nwell():
    device = pfet(0.42, 0.15)
    diff = region(device.cell, "diff")
    well = region(device.cell, "nwell")
    enclosure = tech.rule("diff/tap.8")
    print("diffusion", diff.bbox(), "n-well", well.bbox())
    assert (diff.sized(enclosure) - well).is_empty()
    assert min(well.bbox().width(), well.bbox().height()) >= tech.rule("nwell.1")
    assert region(device.cell, "nsdm").is_empty()
    assert (diff.sized(tech.rule("psd.5a")) - region(device.cell, "psdm")).is_empty()


def test_nfet_has_no_nwell():
    device = nfet(0.42, 0.15)
    print("n-well shapes", region(device.cell, "nwell").count())
    assert region(device.cell, "nwell").is_empty()
    assert region(device.cell, "psdm").is_empty()


@pytest.mark.parametrize("generator, rule", [(nfet, "licon.14"), (pfet, "licon.9 + psdm.5a")])
def test_gate_contact_clear_of_diffusion(generator, rule):
    device = generator(1.0, 0.5, gate="both")
    diff = region(device.cell, "diff")
    contacts = region(device.cell, "licon1") & region(device.cell, "poly")
    gaps = sorted({min(abs(contact.bbox().bottom - diff.bbox().top), abs(diff.bbox().bottom - contact.bbox().top))
                   for contact in contacts.each()})
    print(f"{generator.__name__}: gate contacts {gaps} nm from diffusion, rule {rule} {tech.rule(rule)} nm")
    assert gaps == [tech.rule(rule)]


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


@pytest.mark.parametrize("generator", GENERATORS)
def test_both_gate_ends_give_two_bars(generator):
    device = generator(0.42, 0.15, gate="both")
    print("poly widths", poly_widths(device))
    assert poly_widths(device) == [150, 270, 270]


def test_dummies_add_two_poly_lines_outside_diffusion():
    plain = nfet(1.0, 0.5, 2)
    dummied = nfet(1.0, 0.5, 2, dummies=True)
    extra = region(dummied.cell, "poly") - region(plain.cell, "poly")
    print("extra poly pieces", extra.count())
    assert extra.count() == 2
    assert (extra & region(dummied.cell, "diff")).is_empty()


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("w, l", [(0.42, 0.15), (0.425, 0.155)])
def test_limits_just_inside(generator, w, l):
    print(f"{generator.__name__} accepts w={w} l={l}")
    generator(w, l)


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
    (dict(w=0.42, l=0.15, gate="none"), "gate contact"),
    (dict(w=0.42, l=0.15, dummies="yes"), "dummies must be True or False"),
    (dict(w=0.42, l=0.15, name="two words"), "cell name"),
    (dict(w=0.42, l=0.15, name=""), "cell name"),
    (dict(w=0.42, l=0.15, name=7), "cell name"),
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
@pytest.mark.parametrize("generator", GENERATORS)
def test_bad_input_refused(generator, arguments, words):
    print(generator.__name__, "refuses", arguments)
    with pytest.raises(ValueError, match=words):
        generator(**arguments)


@pytest.mark.parametrize("generator", GENERATORS)
def test_layout_of_other_unit_refused(generator):
    layout = db.Layout()
    layout.dbu = 0.005
    print("layout database unit", layout.dbu)
    with pytest.raises(ValueError, match="database unit"):
        generator(0.42, 0.15, layout=layout)


@pytest.mark.parametrize("generator", GENERATORS)
def test_refused_call_leaves_layout_untouched(generator):
    layout = new_layout()
    with pytest.raises(ValueError):
        generator(0.42, 0.15, gate="left", layout=layout)
    print("cells after a refused call", layout.cells())
    assert layout.cells() == 0


def test_second_cell_of_one_name_refused():
    layout = new_layout()
    nfet(0.42, 0.15, layout=layout, name="pair_half")
    with pytest.raises(ValueError, match="already holds a cell pair_half"):
        pfet(0.42, 0.15, layout=layout, name="pair_half")
    print("cells", [cell.name for cell in layout.each_cell()])


def test_two_sizes_share_a_layout():
    layout = new_layout()
    small = nfet(0.42, 0.15, layout=layout)
    large = pfet(2.0, 8.0, 2, layout=layout)
    print("cells", small.cell.name, large.cell.name)
    assert small.cell.name != large.cell.name
    assert layout.cells() == 2


def test_unknown_device_refused():
    from kiepair.devices import check_size
    with pytest.raises(ValueError, match="unknown device"):
        check_size("nokit_fet", 1.0, 1.0)


@pytest.mark.parametrize("widths", [(2.0, 1.0), (1.0, 2.0)], ids=["wide_first", "narrow_first"])
def test_stepped_row_keeps_each_width(widths):
    from kiepair.devices import Gate, STEP_NARROW, STEP_WIDE, draw_row
    layout = new_layout()
    cell = layout.create_cell("stepped")
    row = draw_row(cell, 0, 0, [Gate(widths[0], 1.0), Gate(widths[1], 0.5)])
    gates = region(cell, "diff") & region(cell, "poly")
    gates.merge()
    found = sorted((box.left, box.height()) for box in (polygon.bbox() for polygon in gates.each()))
    print("gate widths", widths, "channels", found)
    assert [height for _, height in found] == [tech.um(width) for width in widths]

    # Keep the step poly.4 from the narrow gate and poly.7 from the wide one
    diffusion = db.Region(row.diff)
    narrow, wide = (1, 0) if widths[0] > widths[1] else (0, 1)
    gate_boxes = [polygon.bbox() for polygon in region(cell, "poly").each() if polygon.bbox().height() > 0]
    step_band = diffusion - db.Region(db.Box(row.left, 0, row.right, tech.um(min(widths))))
    assert not step_band.is_empty()
    band = step_band.bbox()
    first, second = sorted((box for box in gate_boxes if box.bottom < 0), key=lambda box: box.left)[:2]
    middle = (first.right, second.left)
    step = band.left if wide == 1 else band.right
    print("step at", step, "between", middle)
    if wide == 1:
        assert step - middle[0] >= STEP_NARROW and middle[1] - step >= STEP_WIDE
    else:
        assert middle[1] - step >= STEP_NARROW and step - middle[0] >= STEP_WIDE


def test_joined_bars_stop_at_a_gate_contacted_elsewhere():
    from kiepair.devices import Gate, draw_row
    layout = new_layout()
    cell = layout.create_cell("abba")
    ends = ["bottom", "top", "top", "bottom"]
    row = draw_row(cell, 0, 0, [Gate(2.0, 1.0, end) for end in ends], join_bars=True)
    top = [bars["top"] for bars in row.gate_li if "top" in bars]
    bottom = [bars["bottom"] for bars in row.gate_li if "bottom" in bars]
    print("top bars", top, "bottom bars", bottom)

    # Join the two middle gates and leave the outer ones apart
    assert top[0] == top[1]
    assert bottom[0] != bottom[1]
    assert not db.Region(bottom[0]).interacting(db.Region(bottom[1])).count()
    poly = region(cell, "poly")
    poly.merge()
    print("poly pieces", poly.count())
    assert poly.count() == 3


# Coordinate range

def test_extent_check_at_the_limit():
    from kiepair.devices import check_extent
    limit = tech.COORDINATE_LIMIT
    print("coordinate limit", limit, "nm")

    # Accept an extent one nm short of the limit either way
    check_extent(limit - 1, limit - 1, "length 1 um", "width 1 um")

    # Refuse one that reaches or passes it, naming the size behind that side
    for width, height, words in ((limit, 1000, "length 2 um makes the structure 2147483.647 um wide"),
                                 (1000, limit + 1, "width 3 um makes the structure 2147483.648 um high")):
        with pytest.raises(ValueError, match=words) as refusal:
            check_extent(width, height, "length 2 um", "width 3 um")
        print("refused:", refusal.value)
        assert "beyond the layout's coordinate range of 2147483 um" in str(refusal.value)


# Each call failed in klayout when drawn without the check
@pytest.mark.parametrize("arguments, words", [
    (dict(w=0.42, l=1e6, fingers=2, dummies=True),
     "length 1000000 um of 2 fingers and 2 dummies makes the structure .* wide"),
    (dict(w=0.42, l=2147483.6), "length 2147483.6 um of 1 finger makes the structure .* wide"),
    (dict(w=0.42, l=1000, fingers=2147), "length 1000 um of 2147 fingers"),
    (dict(w=2147483.6, l=0.15), "width 2147483.6 um makes the structure .* high"),
])
@pytest.mark.parametrize("generator", GENERATORS)
def test_oversize_refused_before_drawing(generator, arguments, words):
    layout = new_layout()
    with pytest.raises(ValueError, match=words) as refusal:
        generator(layout=layout, **arguments)
    print(generator.__name__, arguments, "refused:", refusal.value)
    assert "beyond the layout's coordinate range" in str(refusal.value)
    assert layout.cells() == 0


@pytest.mark.parametrize("generator", GENERATORS)
@pytest.mark.parametrize("arguments", [dict(w=0.42, l=0.15), dict(w=0.42, l=0.15, fingers=6, dummies=True),
                                       dict(w=5.0, l=20.0, fingers=2, gate="both", dummies=True)])
def test_extent_estimate_covers_device(generator, arguments, monkeypatch):
    import kiepair.devices
    estimates = []
    monkeypatch.setattr(kiepair.devices, "check_extent",
                        lambda width, height, *causes: estimates.append((width, height)))
    device = generator(**arguments)
    drawn = device.cell.bbox()
    reach = max(abs(drawn.left), abs(drawn.right)), max(abs(drawn.bottom), abs(drawn.top))
    print(generator.__name__, arguments, "estimate", estimates, "drawn", drawn)
    assert len(estimates) == 1
    width, height = estimates[0]
    assert reach[0] <= width and reach[1] <= height

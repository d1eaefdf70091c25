# Implant enclosure of diffusion and tap (psd.5a, nsd.5a)

import klayout.db as db
import pytest

from kiepair.draw import box, layer, new_layout, read_layout, write_gds
from kiepair.verify.implant import ImplantFault, implant_faults

CELLS = ["dac6", "dac6_array", "dac6_bias", "dac6_unit", "dac6_switch", "dac6_driver", "nfet_min", "nfet_long",
         "nfet_four", "nfet_ends", "pfet_min", "pfet_long", "pfet_four", "pfet_ends", "nfet_mirror4", "pfet_mirror4",
         "nfet_cascode", "nfet_pair", "nfet_array5"]


def written(tmp_path, shapes, name="probe"):
    """A GDS of one cell holding the given (layer, box in nm) shapes."""
    layout = new_layout()
    cell = layout.create_cell(name)
    for layer_name, corners in shapes:
        box(cell, layer_name, *corners)
    path = tmp_path / f"{name}.gds"
    write_gds(layout, path)
    return path


def test_every_built_cell_listed(build_folder):
    found = sorted(path.stem for path in (build_folder / "gds").glob("*.gds"))
    print("built cells", found)
    assert found == sorted(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_built_cell_meets_implant_enclosure(build_folder, name):
    faults = implant_faults(build_folder / "gds" / f"{name}.gds", name)
    print(name, [str(fault) for fault in faults])
    assert faults == []


@pytest.mark.parametrize("implant, active, rule", [("psdm", "tap", "psd.5a"), ("psdm", "diff", "psd.5a"),
                                                   ("nsdm", "diff", "nsd.5a"), ("nsdm", "tap", "nsd.5a")])
def test_enclosure_at_the_rule_passes(tmp_path, implant, active, rule):
    path = written(tmp_path, [(active, (0, 0, 2000, 410)), (implant, (-125, -125, 2125, 535))])
    faults = implant_faults(path, "probe")
    print(rule, "at 0.125 um on every side:", faults)
    assert faults == []


@pytest.mark.parametrize("side, where", [("left", (0.0, 0.205)), ("right", (2.0, 0.205)),
                                         ("bottom", (1.0, 0.0)), ("top", (1.0, 0.41))])
@pytest.mark.parametrize("implant, rule", [("psdm", "psd.5a"), ("nsdm", "nsd.5a")])
def test_enclosure_just_short_fails(tmp_path, side, where, implant, rule):
    # 0.12 um on one side, 0.125 um on the others
    corners = {"left": -125, "bottom": -125, "right": 2125, "top": 535}
    corners[side] += 5 if side in ("left", "bottom") else -5
    path = written(tmp_path, [("diff", (0, 0, 2000, 410)),
                              (implant, (corners["left"], corners["bottom"], corners["right"], corners["top"]))])
    faults = implant_faults(path, "probe")
    print(side, "at 0.12 um:", [str(fault) for fault in faults])
    assert faults == [ImplantFault(rule, *where, 0.12)]


def test_flush_edges_fail_with_their_distance(tmp_path):
    # A strip whose psdm is flush at the left end and 0.1 um short of psd.5a at the top
    path = written(tmp_path, [("tap", (0, 0, 2000, 410)), ("psdm", (0, -125, 2125, 435))])
    faults = implant_faults(path, "probe")
    print([str(fault) for fault in faults])
    assert [(fault.x, fault.y, fault.distance) for fault in faults] == [(0.0, 0.205, 0.0), (1.0, 0.41, 0.025)]


def test_tap_butting_diffusion_is_counted(tmp_path):
    # The kit allows the butted edge; this check does not, which the docstring says
    path = written(tmp_path, [("tap", (0, 0, 1000, 410)), ("psdm", (-125, -125, 1000, 535)),
                              ("diff", (1000, 0, 2000, 410)), ("nsdm", (1000, -125, 2125, 535))])
    faults = implant_faults(path, "probe")
    print([str(fault) for fault in faults])
    assert sorted(fault.rule for fault in faults) == ["nsd.5a", "psd.5a"]


def test_flush_unit_strip_gives_the_faults_of_the_report(build_folder, tmp_path):
    # Cut the built unit cell's psdm back to its 9 x 4.05 um frame, as drawn before psd.5a was kept
    layout = read_layout(build_folder / "gds" / "dac6_unit.gds")
    cell = layout.cell("dac6_unit")
    index = layer(layout, "psdm")
    kept = db.Region(cell.shapes(index)) & db.Region(db.Box(0, 0, 9000, 4050))
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    path = tmp_path / "dac6_unit.gds"
    write_gds(layout, path)
    faults = implant_faults(path, "dac6_unit")
    print([str(fault) for fault in faults])
    assert [(fault.rule, fault.x, fault.y, fault.distance) for fault in faults] == [
        ("psd.5a", 0.0, 0.205, 0.0), ("psd.5a", 4.5, 0.0, 0.0), ("psd.5a", 9.0, 0.205, 0.0)]


def test_missing_and_garbled_inputs_fail(tmp_path):
    path = written(tmp_path, [("tap", (0, 0, 2000, 410)), ("psdm", (-125, -125, 2125, 535))])
    with pytest.raises(ValueError, match="no such layout file"):
        implant_faults(tmp_path / "absent.gds", "probe")
    with pytest.raises(ValueError, match="cell other is not in"):
        implant_faults(path, "other")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(ValueError, match="cannot read"):
        implant_faults(garbled, "probe")
    empty = written(tmp_path, [("met1", (0, 0, 1000, 1000))], "empty")
    with pytest.raises(ValueError, match="no diffusion or tap"):
        implant_faults(empty, "empty")

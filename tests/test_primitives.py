# Library device cells and their ring check

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kiepair.blocks import primitives
from kiepair.draw import layer, read_layout, write_gds

ROOT = Path(__file__).resolve().parents[1]


def copy_of(build_folder, tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    for name, _ in primitives.ringed_cells():
        (gds / f"{name}.gds").write_bytes((build_folder / "gds" / f"{name}.gds").read_bytes())
    return gds


def cut_left_segment(path, name):
    """Remove the tap of a ring's left side, as the planted fault does."""
    layout = read_layout(path)
    cell = layout.cell(name)
    taps = db.Region(cell.shapes(layer(layout, "tap")))
    left = taps.bbox().left
    side = db.Box(left, taps.bbox().bottom + 500, left + 410, taps.bbox().top - 500)
    remaining = taps - db.Region(side)
    cell.shapes(layer(layout, "tap")).clear()
    cell.shapes(layer(layout, "tap")).insert(remaining)
    write_gds(layout, path)


def top_labels(build_folder, name):
    """Labels on met1 and met2 of a built cell, which must be the top cell of its file."""
    layout = read_layout(build_folder / "gds" / f"{name}.gds")
    top = layout.top_cell()
    texts = sorted(shape.text.string for metal in ("met1", "met2")
                   for shape in top.shapes(layer(layout, f"{metal}.label")).each())
    print(name, "top cell", top.name, "labels", texts)
    assert top.name == name
    return texts


@pytest.mark.parametrize("entry", primitives.DEVICE_CELLS, ids=[entry[0] for entry in primitives.DEVICE_CELLS])
def test_cell_labels(build_folder, entry):
    assert top_labels(build_folder, entry[0]) == ["B", "D", "G", "S"]


@pytest.mark.parametrize("entry", primitives.DEVICE_CELLS, ids=[entry[0] for entry in primitives.DEVICE_CELLS])
def test_schematic_repeats_each_finger(build_folder, entry):
    name, generator, w, l, fingers, _, _ = entry
    text = (build_folder / "cells" / f"{name}.spice").read_text()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    print(text)
    assert f".subckt {name} S D G B" in text
    assert len(devices) == fingers
    model = f"sky130_fd_pr__{generator}_01v8"
    for line in devices:
        assert line.split()[1:6] == ["D", "G", "S", "B", model]
        assert f"W={w:g}" in line and f"L={l:g}" in line and "nf=1" in line
        assert "m=" not in line.lower()


# Ports whose pieces the router joins, with the count of pieces
ROUTED_PIECES = {
    "nfet_mirror4": {"OUT": primitives.MIRROR_OUTPUTS},
    "pfet_mirror4": {"OUT": primitives.MIRROR_OUTPUTS},
    "nfet_pair": {"DA": 2, "S": 2},
    "nfet_array5": dict(zip(primitives.ARRAY_NETS, primitives.ARRAY_WEIGHTS)),
}


@pytest.mark.parametrize("name", sorted(primitives.STRUCTURE_PORTS))
def test_structure_labels(build_folder, name):
    texts = top_labels(build_folder, name)

    # Label every routed piece of a port on its own
    pieces = ROUTED_PIECES.get(name, {})
    expected = [port for port in primitives.STRUCTURE_PORTS[name] for _ in range(pieces.get(port, 1))]
    assert texts == sorted(expected)


@pytest.mark.parametrize("name", sorted(primitives.STRUCTURE_PORTS))
def test_structure_schematic_ports(build_folder, name):
    text = (build_folder / "cells" / f"{name}.spice").read_text()
    print(text)
    assert f".subckt {name} {' '.join(primitives.STRUCTURE_PORTS[name])}" in text
    assert "m=" not in text.lower()


def test_mirror_schematic_is_one_to_four(build_folder):
    text = (build_folder / "cells" / "nfet_mirror4.spice").read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    nets = sorted(tuple(device[1:5]) for device in devices)
    print(nets)
    assert nets == [("IN", "IN", "VSS", "VSS")] + [("OUT", "IN", "VSS", "VSS")] * 4


def test_every_ring_closed(build_folder):
    assert primitives.check_rings(str(build_folder / "gds")) == 0


@pytest.mark.parametrize("victim", ["nfet_four", "pfet_min", "pfet_mirror4", "nfet_pair"])
def test_cut_ring_counted(build_folder, tmp_path, victim):
    gds = copy_of(build_folder, tmp_path)
    cut_left_segment(gds / f"{victim}.gds", victim)
    print(f"{victim} ring cut")
    assert primitives.check_rings(str(gds)) == 1


def test_missing_and_garbled_cells_counted(build_folder, tmp_path):
    gds = copy_of(build_folder, tmp_path)
    (gds / "nfet_min.gds").unlink()
    (gds / "pfet_long.gds").write_bytes(b"not a stream file")
    print("one cell missing and one garbled")
    assert primitives.check_rings(str(gds)) == 2


def test_cell_of_wrong_kind_counted(build_folder, tmp_path):
    gds = copy_of(build_folder, tmp_path)
    layout = read_layout(gds / "nfet_min.gds")
    layout.rename_cell(layout.top_cell().cell_index(), "pfet_min")
    write_gds(layout, gds / "pfet_min.gds")
    print("an nfet cell stored as pfet_min, whose ring is no n-well ring")
    assert primitives.check_rings(str(gds)) == 1


@pytest.mark.parametrize("arguments", [[], ["rings"], ["check", "build/gds"], ["rings", "a", "b"]])
def test_usage_error(arguments):
    print("arguments", arguments)
    assert primitives.main(arguments) == 2


def run_module(module, *arguments):
    result = subprocess.run([sys.executable, "-m", module, *map(str, arguments)], capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_folder_command_pass_and_fail(build_folder, tmp_path):
    result = run_module("kiepair.blocks.primitives", "rings", build_folder / "gds")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == f"ring closure PASS: 0 of {len(primitives.ringed_cells())} cells open"
    gds = copy_of(build_folder, tmp_path)
    cut_left_segment(gds / "pfet_ends.gds", "pfet_ends")
    result = run_module("kiepair.blocks.primitives", "rings", gds)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == f"ring closure FAIL: 1 of {len(primitives.ringed_cells())} cells open"


def test_cell_command(build_folder, tmp_path):
    path = build_folder / "gds" / "pfet_four.gds"
    result = run_module("kiepair.rings", path, "pfet_four", "--implant", "nsdm")
    assert (result.returncode, result.stdout.splitlines()[-1]) == (0, "ring closure PASS")

    # Cut the ring
    cut = tmp_path / "pfet_four.gds"
    cut.write_bytes(path.read_bytes())
    cut_left_segment(cut, "pfet_four")
    result = run_module("kiepair.rings", cut, "pfet_four", "--implant", "nsdm")
    assert (result.returncode, result.stdout.splitlines()[-1]) == (1, "ring closure FAIL")

    # Ask for the wrong ring
    result = run_module("kiepair.rings", path, "pfet_four", "--implant", "psdm")
    assert (result.returncode, result.stdout.splitlines()[-1]) == (2, "ring closure ERROR")


@pytest.mark.parametrize("arguments", [
    ["absent.gds", "pfet_four"],
    ["garbled.gds", "pfet_four"],
    ["pfet_four.gds", "absent"],
    ["pfet_four.gds", "pfet_four", "--layer", "metal9"],
])
def test_cell_command_errors(build_folder, tmp_path, arguments):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    (tmp_path / "pfet_four.gds").write_bytes((build_folder / "gds" / "pfet_four.gds").read_bytes())
    result = run_module("kiepair.rings", *[tmp_path / item if item.endswith(".gds") else item for item in arguments])
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "ring closure ERROR"

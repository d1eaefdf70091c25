# Library device and structure cells

import os
import sys

from kiepair.devices import MODELS, nfet, pfet
from kiepair.draw import write_gds
from kiepair.netlist import Mos, Subcircuit, write
from kiepair.place import cascode_mirror, matched_pair, mirror_1_to_n, mos_unit, unit_array
from kiepair.rings import ring_closure_gds, ring_device

PORTS = ["S", "D", "G", "B"]

# Device cells signed off in their rings: name, generator, W and L in um, fingers, gate ends, end dummies
DEVICE_CELLS = [
    ("nfet_min", "nfet", 0.42, 0.15, 1, "top", False),
    ("nfet_four", "nfet", 2.0, 1.0, 4, "top", True),
    ("nfet_ends", "nfet", 1.0, 0.5, 2, "both", False),
    ("nfet_long", "nfet", 2.0, 8.0, 1, "bottom", False),
    ("pfet_min", "pfet", 0.42, 0.15, 1, "top", False),
    ("pfet_four", "pfet", 2.0, 1.0, 4, "top", True),
    ("pfet_ends", "pfet", 1.0, 0.5, 2, "both", False),
    ("pfet_long", "pfet", 2.0, 8.0, 1, "bottom", False),
]

# Structure units in um
MIRROR_W, MIRROR_L, MIRROR_OUTPUTS = 2.0, 2.0, 4
CASCODE_SOURCE = (2.0, 2.0)
CASCODE_DEVICE = (2.0, 1.0)
PAIR_W, PAIR_L = 2.0, 1.0
ARRAY_W, ARRAY_L = 2.0, 2.0
ARRAY_SIDE = 5
ARRAY_WEIGHTS = [1, 2, 4, 8, 10]
ARRAY_NETS = [f"D{index}" for index in range(len(ARRAY_WEIGHTS))]

# Structure cells with their ports and device kind
STRUCTURE_PORTS = {
    "nfet_mirror4": ["IN", "OUT", "VSS"],
    "pfet_mirror4": ["IN", "OUT", "VDD"],
    "nfet_cascode": ["IN", "OUT", "VCAS", "VSS"],
    "nfet_pair": ["DA", "DB", "GA", "GB", "S", "VSS"],
    "nfet_array5": ARRAY_NETS + ["G", "VSS"],
}
STRUCTURE_KINDS = {name: name.split("_")[0] for name in STRUCTURE_PORTS}

GENERATORS = {"nfet": nfet, "pfet": pfet}
IMPLANTS = {"nfet": "psdm", "pfet": "nsdm"}


def device_cell(name, generator, w, l, fingers, gate, dummies):
    """A device cell in its ring, with its schematic."""
    device = GENERATORS[generator](w, l, fingers, gate=gate, dummies=dummies, name=name)
    ring_device(device)
    schematic = Subcircuit(name, PORTS)
    for index in range(fingers):
        schematic.add(Mos(f"M{index}", device.model, "D", "G", "S", "B", w, l))
    return device, schematic


def mirror_schematic(name, kind):
    """1:4 mirror, reference and outputs with their sources on the supply."""
    model = MODELS[f"{kind}_01v8"]
    ports = STRUCTURE_PORTS[name]
    supply = ports[2]
    schematic = Subcircuit(name, ports)
    schematic.add(Mos("MR", model, "IN", "IN", supply, supply, MIRROR_W, MIRROR_L))
    for index in range(MIRROR_OUTPUTS):
        schematic.add(Mos(f"MO{index}", model, "OUT", "IN", supply, supply, MIRROR_W, MIRROR_L))
    return schematic


def cascode_schematic(name):
    """Cascoded 1:1 mirror with the source gates on the reference cascode drain."""
    model = MODELS["nfet_01v8"]
    schematic = Subcircuit(name, STRUCTURE_PORTS[name])
    for side, drain in (("R", "IN"), ("O", "OUT")):
        schematic.add(Mos(f"MS{side}", model, f"MID{side}", "IN", "VSS", "VSS", *CASCODE_SOURCE))
        schematic.add(Mos(f"MC{side}", model, drain, "VCAS", f"MID{side}", "VSS", *CASCODE_DEVICE))
    return schematic


def pair_schematic(name):
    """Matched pair, fingers in ABBA order on a common source."""
    model = MODELS["nfet_01v8"]
    schematic = Subcircuit(name, STRUCTURE_PORTS[name])
    for index, side in enumerate("ABBA"):
        schematic.add(Mos(f"M{side}{index}", model, f"D{side}", f"G{side}", "S", "VSS", PAIR_W, PAIR_L))
    return schematic


def array_schematic(name):
    """Groups of 1, 2, 4, 8 and 10 units on one gate; dummies are left out because sign-off drops shorted devices."""
    model = MODELS["nfet_01v8"]
    schematic = Subcircuit(name, STRUCTURE_PORTS[name])
    for group, (net, weight) in enumerate(zip(ARRAY_NETS, ARRAY_WEIGHTS)):
        for index in range(weight):
            schematic.add(Mos(f"M{group}_{index}", model, net, "G", "VSS", "VSS", ARRAY_W, ARRAY_L))
    return schematic


def structure_schematics():
    return [
        mirror_schematic("nfet_mirror4", "nfet"),
        mirror_schematic("pfet_mirror4", "pfet"),
        cascode_schematic("nfet_cascode"),
        pair_schematic("nfet_pair"),
        array_schematic("nfet_array5"),
    ]


def structure_layouts():
    """Draw every structure cell, each in a layout of its own."""
    return [
        mirror_1_to_n("nfet_01v8", MIRROR_W, MIRROR_L, MIRROR_OUTPUTS, name="nfet_mirror4"),
        mirror_1_to_n("pfet_01v8", MIRROR_W, MIRROR_L, MIRROR_OUTPUTS, name="pfet_mirror4"),
        cascode_mirror("nfet_01v8", *CASCODE_SOURCE, *CASCODE_DEVICE, outputs=1, name="nfet_cascode"),
        matched_pair("nfet_01v8", PAIR_W, PAIR_L, name="nfet_pair"),
        unit_array(mos_unit("nfet_01v8", ARRAY_W, ARRAY_L, groups=len(ARRAY_WEIGHTS)), ARRAY_SIDE, ARRAY_SIDE,
                   ARRAY_WEIGHTS, ARRAY_NETS, name="nfet_array5"),
    ]


def build(gds_folder, cells_folder):
    """Draw every device and structure cell and write its schematic."""
    os.makedirs(gds_folder, exist_ok=True)
    os.makedirs(cells_folder, exist_ok=True)
    generator = "kiepair/blocks/primitives.py through make"
    for entry in DEVICE_CELLS:
        device, schematic = device_cell(*entry)
        write_gds(device.layout, os.path.join(gds_folder, f"{entry[0]}.gds"))
        write(os.path.join(cells_folder, f"{entry[0]}.spice"), [schematic], generator, f"{entry[0]} device cell")
    for structure in structure_layouts():
        write_gds(structure.layout, os.path.join(gds_folder, f"{structure.cell.name}.gds"))
    for schematic in structure_schematics():
        write(os.path.join(cells_folder, f"{schematic.name}.spice"), [schematic], generator,
              f"{schematic.name} structure cell")


def ringed_cells():
    """Every device and structure cell with the kind of its ring."""
    return [(entry[0], entry[1]) for entry in DEVICE_CELLS] + list(STRUCTURE_KINDS.items())


def check_rings(gds_folder):
    """Check the ring of every cell, returning the number of cells that fail or can't be read."""
    failed = 0
    for name, generator in ringed_cells():
        path = os.path.join(gds_folder, f"{name}.gds")
        try:
            faults = ring_closure_gds(path, name, "tap", IMPLANTS[generator])
        except ValueError as error:
            faults = [f"error: {error}"]
        print(f"{name}: {'closed' if not faults else '; '.join(faults)}")
        failed += bool(faults)
    return failed


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "rings":
        print("usage: python3 -m kiepair.blocks.primitives rings GDS_FOLDER")
        return 2

    # Check every ring
    failed = check_rings(arguments[1])
    print(f"ring closure {'FAIL' if failed else 'PASS'}: {failed} of {len(ringed_cells())} cells open")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

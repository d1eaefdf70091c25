# Library device cells

import os
import sys

from kiepair.devices import nfet, pfet
from kiepair.draw import write_gds
from kiepair.netlist import Mos, Subcircuit, write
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


def build(gds_folder, cells_folder):
    """Draw every device cell and write its schematic."""
    os.makedirs(gds_folder, exist_ok=True)
    os.makedirs(cells_folder, exist_ok=True)
    generator = "kiepair/blocks/primitives.py through make"
    for entry in DEVICE_CELLS:
        device, schematic = device_cell(*entry)
        write_gds(device.layout, os.path.join(gds_folder, f"{entry[0]}.gds"))
        write(os.path.join(cells_folder, f"{entry[0]}.spice"), [schematic], generator, f"{entry[0]} device cell")


def check_rings(gds_folder):
    """Check the ring of every device cell, returning the number of cells that fail or can't be read."""
    failed = 0
    for name, generator, *_ in DEVICE_CELLS:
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
    print(f"ring closure {'FAIL' if failed else 'PASS'}: {failed} of {len(DEVICE_CELLS)} cells open")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# Ring closure of a cell in a GDS file

import argparse
import sys

from kiepair.rings import ring_closure_gds


def main(arguments):
    description = "Check that a cell's guard ring is closed and strapped around the devices of its region."
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.rings", description=description)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--layer", default="tap", help="ring layer, tap, li1 or met1 (default tap)")
    parser.add_argument("--implant", choices=("psdm", "nsdm"),
                        help="count only the ring layer under this implant and guard the devices of its region")
    parser.add_argument("--rings", type=int, default=1,
                        help="closed rings of this layer and implant the cell must hold (default 1)")
    options = parser.parse_args(arguments)

    # Check one cell
    print(f"ring closure of {options.cell} in {options.gds} on {options.layer}"
          + (f" under {options.implant}" if options.implant else "") + f", {options.rings} ring(s)")
    try:
        faults = ring_closure_gds(options.gds, options.cell, options.layer, options.implant, options.rings)
    except ValueError as error:
        print(f"error: {error}")
        print("ring closure ERROR")
        return 2
    for fault in faults:
        print(f"fault: {fault}")
    print("ring closure FAIL" if faults else "ring closure PASS")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

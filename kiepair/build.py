# Build every cell

import sys

from kiepair.blocks import dac6, primitives


def main(arguments):
    gds_folder = arguments[0] if arguments else "build/gds"
    cells_folder = arguments[1] if len(arguments) > 1 else "cells"

    # Draw dac6 cells and write schematics
    print(f"drawing dac6 cells into {gds_folder}, schematics into {cells_folder}")
    dac6.build(gds_folder, cells_folder)

    # Draw the library's device cells
    print(f"drawing device cells into {gds_folder}, schematics into {cells_folder}")
    primitives.build(gds_folder, cells_folder)
    print("done")


if __name__ == "__main__":
    main(sys.argv[1:])

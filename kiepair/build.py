# Build every cell

import sys

from kiepair.blocks import dac6, primitives

BLOCKS = {
    "dac6": ("dac6 cells", dac6.build),
    "primitives": ("library device and structure cells", primitives.build),
}


def main(arguments):
    gds_folder = arguments[0] if arguments else "build/gds"
    cells_folder = arguments[1] if len(arguments) > 1 else "cells"
    blocks = arguments[2:] or list(BLOCKS)
    unknown = [block for block in blocks if block not in BLOCKS]
    if unknown:
        print(f"unknown block {', '.join(unknown)}: choose from {', '.join(BLOCKS)}")
        return 2

    # Draw each block's cells and write their schematics
    for block in blocks:
        words, build = BLOCKS[block]
        print(f"drawing {words} into {gds_folder}, schematics into {cells_folder}")
        build(gds_folder, cells_folder)
    print("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

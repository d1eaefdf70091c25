# Router time on the routed library cells

import argparse
import sys
import time

import kiepair.place as place
import kiepair.route
from kiepair.blocks import primitives

# Modules whose calls of the router are timed
CALLERS = (place,)

# Cells whose drawing calls the router, as drawn for sign-off, and the largest mirror the call takes
CELLS = {
    "nfet_mirror4": lambda: place.mirror_1_to_n("nfet_01v8", primitives.MIRROR_W, primitives.MIRROR_L,
                                                primitives.MIRROR_OUTPUTS, name="nfet_mirror4"),
    "pfet_mirror4": lambda: place.mirror_1_to_n("pfet_01v8", primitives.MIRROR_W, primitives.MIRROR_L,
                                                primitives.MIRROR_OUTPUTS, name="pfet_mirror4"),
    "nfet_cascode": lambda: place.cascode_mirror("nfet_01v8", *primitives.CASCODE_SOURCE, *primitives.CASCODE_DEVICE,
                                                 outputs=1, name="nfet_cascode"),
    "nfet_pair": lambda: place.matched_pair("nfet_01v8", primitives.PAIR_W, primitives.PAIR_L, name="nfet_pair"),
    "nfet_mirror16": lambda: place.mirror_1_to_n("nfet_01v8", primitives.MIRROR_W, primitives.MIRROR_L,
                                                 place.MAX_OUTPUTS, name="nfet_mirror16"),
}


def time_cell(draw, repeat):
    """Least time of the router and of the whole drawing over repeat runs, in seconds."""
    routed = kiepair.route.route
    spent = []
    for caller in CALLERS:
        if caller.route is not routed:
            raise RuntimeError(f"{caller.__name__} calls another router than kiepair.route.route")

    # Wrap the router where the structures call it, so it is timed alone
    def timed(*arguments, **options):
        start = time.perf_counter()
        result = routed(*arguments, **options)
        spent.append(time.perf_counter() - start)
        return result

    for caller in CALLERS:
        caller.route = timed
    try:
        best_route = best_whole = None
        for _ in range(repeat):
            spent.clear()
            start = time.perf_counter()
            draw()
            whole = time.perf_counter() - start
            if not spent:
                raise RuntimeError("the cell was drawn without a call of the router")
            best_route = sum(spent) if best_route is None else min(best_route, sum(spent))
            best_whole = whole if best_whole is None else min(best_whole, whole)
    finally:
        for caller in CALLERS:
            caller.route = routed
    return best_route, best_whole


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.study.route_time",
                                     description="Time the router on the routed library cells.")
    parser.add_argument("--repeat", type=int, default=5, help="runs of each cell, the least time is printed")
    options = parser.parse_args(arguments)
    if options.repeat < 1:
        parser.error(f"--repeat must be at least 1, not {options.repeat}")

    # Time each cell
    for name, draw in CELLS.items():
        route_s, whole_s = time_cell(draw, options.repeat)
        print(f"{name}: router {route_s * 1000:.1f} ms of {whole_s * 1000:.1f} ms to draw the cell, "
              f"least of {options.repeat}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

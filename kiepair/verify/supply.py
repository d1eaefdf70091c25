# Metal-only supply continuity

import argparse
import sys
from dataclasses import dataclass

import klayout.db as kdb

from kiepair.draw import inside_point, labels, read_layout, trace_stack
from kiepair.tech import LAYERS

STACK = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
CUTS = ("licon1", "mcon", "via", "via2")
METALS = ("li1", "met1", "met2", "met3")
KINDS = ("ptap", "ntap", "tap-implant", "short", "split", "loose-label")


class SupplyCheckError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    net: str
    kind: str
    box: tuple
    detail: str

    def __str__(self):
        x1, y1, x2, y2 = self.box
        return (f"{self.kind} {self.net or '-'} at ({x1:.3f}, {y1:.3f}) to "
                f"({x2:.3f}, {y2:.3f}) um: {self.detail}")


class SupplyCheck:
    def __init__(self, layout, cell_name, ground="VSS", supplies=("VDD",)):
        if isinstance(supplies, str):
            supplies = (supplies,)
        supplies = tuple(dict.fromkeys(supplies))
        if not ground or not all(supplies):
            raise SupplyCheckError("net names must not be empty")
        if ground in supplies:
            raise SupplyCheckError(f"{ground} is given as both ground and supply")

        cell = layout.cell(cell_name) if layout.has_cell(cell_name) else None
        if cell is None:
            raise SupplyCheckError(f"cell {cell_name} is not in the layout")

        self.layout = layout
        self.cell = cell
        self.ground = ground
        self.supplies = supplies
        self.contacts = 0
        self.tap_islands = 0
        self.findings = []

    def run(self):
        regions = {name: self._region(name) for name in STACK}

        # Shrink every cut by one database unit, because KLayout joins shapes that
        # only touch.  A cut then joins a shape only where it overlaps it.
        for name in CUTS:
            regions[name] = regions[name].sized(-1)

        # classify taps
        tap = self._region("tap")
        nwell = self._region("nwell")
        ptap = (tap & self._region("psdm")) - nwell
        ntap = tap & self._region("nsdm") & nwell
        other_tap = tap - ptap - ntap

        if not tap.is_empty() and all(regions[name].is_empty() for name in METALS):
            raise SupplyCheckError(f"cell {self.cell.name} has taps but no metal")

        # extract metal islands
        l2n = trace_stack(self.cell.name, self.layout.dbu, regions, STACK)
        self._l2n = l2n
        self._regions = regions

        # collect power labels
        names = {}
        islands = {}
        found_ground = False
        for metal in METALS:
            for text, point in labels(self.cell, metal + ".label"):
                if text != self.ground and text not in self.supplies:
                    continue
                found_ground = found_ground or text == self.ground
                net = l2n.probe_net(regions[metal], point)
                if net is None:
                    x, y = (round(value * self.layout.dbu, 3) for value in (point.x, point.y))
                    self._add(text, "loose-label", (x, y, x, y),
                              f"{text} label on {metal} is not placed on {metal}")
                    continue
                names.setdefault(net.cluster_id, set()).add(text)
                islands[net.cluster_id] = net
        if not found_ground:
            raise SupplyCheckError(
                f"cell {self.cell.name} has no {self.ground} label on li1 to met3")

        # find tap contacts
        contacts = {}
        for kind, region in (("ptap", ptap), ("ntap", ntap), ("tap-implant", other_tap)):
            contacts[kind] = {}
            for polygon in regions["licon1"].interacting(region).each():
                self.contacts += 1
                net = l2n.probe_net(regions["licon1"], inside_point(polygon))
                if net is None:
                    raise SupplyCheckError(f"no island found for licon1 at {polygon.bbox()}")
                contacts[kind][net.cluster_id] = net
        self.tap_islands = len(set().union(*(contacts[kind] for kind in contacts)))

        # tap islands without their pin
        for net_id, net in contacts["ptap"].items():
            if self.ground not in names.get(net_id, ()):
                self._add(self.ground, "ptap", self._box(net),
                          f"island contacts a p-tap but carries no {self.ground} label")
        supply_text = "/".join(self.supplies)
        for net_id, net in contacts["ntap"].items():
            if not names.get(net_id, set()) & set(self.supplies):
                wanted = f"{supply_text} label" if self.supplies else "supply label (none named)"
                self._add(supply_text, "ntap", self._box(net),
                          f"island contacts an n-tap but carries no {wanted}")
        for net in contacts["tap-implant"].values():
            self._add("", "tap-implant", self._box(net),
                      "island contacts tap that is neither a p-tap nor an n-tap")

        # shorts between power nets
        for net_id, carried in names.items():
            if len(carried) > 1:
                joined = "/".join(sorted(carried))
                self._add(joined, "short", self._box(islands[net_id]),
                          f"island carries labels {', '.join(sorted(carried))}")

        # power nets split across islands
        for name in (self.ground,) + self.supplies:
            carrying = [islands[net_id] for net_id in names if name in names[net_id]]
            boxes = sorted(self._box(net) for net in carrying)
            for number, box in enumerate(boxes, 1):
                if len(boxes) > 1:
                    self._add(name, "split", box,
                              f"{name} labels sit on {len(boxes)} islands, this is island {number}")

        self.findings.sort(key=lambda item: (KINDS.index(item.kind), item.net, item.box))
        return self.findings

    def _add(self, net, kind, box, detail):
        self.findings.append(Finding(net, kind, box, detail))

    def _layer(self, name):
        return self.layout.find_layer(*LAYERS[name])

    def _region(self, name):
        index = self._layer(name)
        if index is None:
            return kdb.Region()
        return kdb.Region(kdb.RecursiveShapeIterator(self.layout, self.cell, index))

    def _box(self, net):
        box = kdb.Box()
        for name in STACK:
            part = self._l2n.shapes_of_net(net, self._regions[name], True).bbox()
            if not part.empty() and name in CUTS:
                part = part.enlarged(1, 1)
            box += part
        box = box.to_dtype(self.layout.dbu)
        return tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))


def check_supplies(layout, cell_name, ground="VSS", supplies=("VDD",)):
    return SupplyCheck(layout, cell_name, ground, supplies).run()


def read_gds(path):
    try:
        return read_layout(path)
    except ValueError as error:
        raise SupplyCheckError(str(error)) from error


def check_gds(path, cell_name, ground="VSS", supplies=("VDD",)):
    return check_supplies(read_gds(path), cell_name, ground, supplies)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kiepair.verify.supply",
        description="Check that every tapped metal island reaches its supply pin in metal.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--supply", action="append", dest="supplies",
                        help="supply net of the n-taps, may be repeated (default VDD)")
    parser.add_argument("--no-supply", action="store_true",
                        help="the cell has no supply net")
    args = parser.parse_args(argv)
    if args.no_supply and args.supplies:
        parser.error("--no-supply and --supply exclude each other")
    supplies = () if args.no_supply else tuple(args.supplies or ("VDD",))

    try:
        check = SupplyCheck(read_gds(args.gds), args.cell, args.ground, supplies)
        findings = check.run()
    except SupplyCheckError as error:
        print(f"supply check ERROR: {error}", file=sys.stderr)
        return 2

    for finding in findings:
        print(finding)
    print(f"{check.contacts} tap contacts on {check.tap_islands} islands in {args.cell}")
    if findings:
        print(f"supply check FAIL ({len(findings)} findings)")
        return 1
    print("supply check PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Ground net merge of an extracted netlist

import argparse
import re
import sys
from dataclasses import dataclass


class GroundError(Exception):
    pass


@dataclass
class Merged:
    text: str
    pieces: int
    resistors_dropped: int
    resistors_kept: int
    capacitors_dropped: int
    capacitance_before: float
    capacitance_after: float


def _value(token, line):
    try:
        return float(token)
    except ValueError:
        raise GroundError(f"unparsed value {token!r} in: {line.strip()}") from None


def merge_ground(text, net="VSS"):
    """Join every piece of net (net__...) of an extracted subcircuit into net itself.

    A resistor between two pieces is dropped, a resistor from a piece to
    another net then ends on net, and a capacitor between two pieces is
    dropped.  Every other element keeps its nodes and values.
    """
    if not re.fullmatch(r"[A-Za-z_]\w*", net):
        raise GroundError(f"net name must be a word, not {net!r}")
    lines = text.splitlines()
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise GroundError(f"the netlist must hold exactly one .subckt, not {len(headers)}")
    if net not in headers[0][2:]:
        raise GroundError(f"{net} is not a port of subcircuit {headers[0][1]}")

    piece = re.compile(rf"^{net}__\S+$")
    pieces = set()
    result = Merged("", 0, 0, 0, 0, 0.0, 0.0)
    out = []
    for line in lines:
        first = line[:1].upper()
        if first not in ("R", "C", "X", "M"):
            out.append(line)
            continue
        fields = line.split()

        # Take the two nodes of a resistor or capacitor, and every node-like word of a device
        count = 2 if first in ("R", "C") else len(fields) - 1
        if len(fields) < (4 if first in ("R", "C") else 3):
            raise GroundError(f"element with too few fields: {line.strip()}")
        nodes = fields[1:1 + count]
        pieces.update(node for node in nodes if piece.match(node))
        joined = [net if piece.match(node) else node for node in nodes]
        if first == "C":
            farads = _value(fields[3], line)
            result.capacitance_before += farads
            if joined[0] == joined[1] == net:
                result.capacitors_dropped += 1
                continue
            result.capacitance_after += farads
        if first == "R":
            _value(fields[3], line)
            if joined[0] == joined[1] == net:
                result.resistors_dropped += 1
                continue
            result.resistors_kept += 1
        out.append(" ".join([fields[0], *joined, *fields[1 + count:]]))
    if not pieces:
        raise GroundError(f"no piece of {net} ({net}__...) was found, so nothing was merged")
    result.pieces = len(pieces)
    result.text = "\n".join(out) + "\n"
    return result


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.netlist.ground",
                                     description="Join every piece of the ground net of an extracted netlist.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--net", default="VSS")
    options = parser.parse_args(arguments)

    # Read, merge and write
    print(f"merging the pieces of {options.net} in {options.source}")
    try:
        with open(options.source) as handle:
            text = handle.read()
        merged = merge_ground(text, options.net)
    except (OSError, GroundError) as error:
        print(f"error: {error}")
        print("ground merge ERROR")
        return 2
    note = (f"* {options.net} pieces joined by kiepair/netlist/ground.py: {merged.pieces} pieces, "
            f"{merged.resistors_dropped} resistors and {merged.capacitors_dropped} capacitors between them dropped")
    header, _, body = merged.text.partition("\n")
    with open(options.target, "w") as handle:
        handle.write(f"{header}\n{note}\n{body}")
    print(f"{merged.pieces} pieces joined, {merged.resistors_dropped} resistors dropped, "
          f"{merged.resistors_kept} kept, {merged.capacitors_dropped} capacitors dropped")
    print(f"capacitance {merged.capacitance_before * 1e15:.2f} fF before, {merged.capacitance_after * 1e15:.2f} fF after")
    print(f"wrote {options.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

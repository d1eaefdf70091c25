# dac6 dc linearity

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 64
TABLE = "dc_codes.txt"

# Columns as ngspice heads them under wr_singlescale and wr_vecnames
HEADER = ("v-sweep", "i(vsensep)", "i(vsensen)")

# A sweep value may differ from its whole code by rounding only
CODE_TOLERANCE = 1e-9


class TableError(ValueError):
    pass


@dataclass
class Linearity:
    full_scale_ua: float
    zero_code_na: float
    lsb_ua: float
    dnl_lsb: float
    dnl_code: int
    inl_lsb: float
    inl_code: int
    dnl: list
    inl: list


def read_table(path):
    """IOUTP current in A at each code, from the table that the dc bench writes."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no code table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path} is empty")
    if tuple(lines[0].split()) != HEADER:
        raise TableError(f"{path} does not begin with the columns {' '.join(HEADER)}: {lines[0]!r}")

    # read one row a code, in order
    currents = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise TableError(f"line {number} of {path} holds {len(fields)} fields, not {len(HEADER)}: {line!r}")
        try:
            code, positive, negative = (float(field) for field in fields)
        except ValueError:
            raise TableError(f"line {number} of {path} is not numeric: {line!r}") from None
        if not all(math.isfinite(value) for value in (code, positive, negative)):
            raise TableError(f"line {number} of {path} holds a value that is not finite: {line!r}")
        if abs(code - len(currents)) > CODE_TOLERANCE:
            raise TableError(f"line {number} of {path} is code {code:g} where code {len(currents)} belongs")
        currents.append(positive)
    if len(currents) != CODES:
        raise TableError(f"{path} holds {len(currents)} codes, not {CODES}")
    return currents


def largest(values, first_code):
    """Largest magnitude and its code, the lowest code on a tie."""
    index = max(range(len(values)), key=lambda position: (abs(values[position]), -position))
    return abs(values[index]), first_code + index


def linearity(currents):
    """Full scale, endpoint DNL and INL of 64 code currents in A."""
    if len(currents) != CODES:
        raise TableError(f"{len(currents)} code currents, not {CODES}")
    if not all(math.isfinite(current) for current in currents):
        raise TableError("a code current is not finite")

    # take the endpoint LSB of this run
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise TableError(f"endpoint LSB of {lsb * 1e6:g} uA is not positive")

    # take the DNL of each step into codes 1 to 63 and the INL of codes 0 to 63
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, CODES)]
    inl = [(currents[code] - currents[0]) / lsb - code for code in range(CODES)]
    dnl_lsb, dnl_code = largest(dnl, 1)
    inl_lsb, inl_code = largest(inl, 0)
    return Linearity(full_scale_ua=currents[-1] * 1e6, zero_code_na=currents[0] * 1e9, lsb_ua=lsb * 1e6,
                     dnl_lsb=dnl_lsb, dnl_code=dnl_code, inl_lsb=inl_lsb, inl_code=inl_code, dnl=dnl, inl=inl)


def figure_lines(result):
    figures = [
        ("full_scale_ua", result.full_scale_ua),
        ("dnl_lsb", result.dnl_lsb),
        ("inl_lsb", result.inl_lsb),
        ("zero_code_na", result.zero_code_na),
        ("lsb_ua", result.lsb_ua),
        ("dnl_worst_code", result.dnl_code),
        ("inl_worst_code", result.inl_code),
    ]
    return [f"{name} = {value:.10g}" for name, value in figures]


def table_path(argv):
    """The table named on the command line, or else the one in SIGNOFF_DIR."""
    if len(argv) > 1:
        raise TableError("give at most one table")
    if argv:
        return Path(argv[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TableError("SIGNOFF_DIR is not set and no table was given")
    return Path(folder) / TABLE


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        result = linearity(read_table(table_path(argv)))
    except TableError as error:
        print(f"ERROR: {error}")
        return 1
    print("\n".join(figure_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

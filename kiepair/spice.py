# ngspice figure lines

import math
import re

ERROR_MARKERS = ("error", "warning", "singular", "aborted", "not available", "too small", "failed")


class FigureError(ValueError):
    pass


def parse_figures(text, names):
    """Read each of names once from ngspice output as 'name = number', refusing any complaint."""
    # Leave figure lines out of the search, because a name such as error_pct holds a marker
    figure_line = re.compile(rf"\s*({'|'.join(map(re.escape, names))})\s*=")
    for line in text.splitlines():
        if not figure_line.match(line) and any(marker in line.lower() for marker in ERROR_MARKERS):
            raise FigureError(f"ngspice reported a problem: {line.strip()!r}")

    # Read each wanted figure once
    figures = {}
    for line in text.splitlines():
        head = re.match(r"\s*(\w+)\s*=", line)
        if not head or head[1] not in names:
            continue
        name = head[1]
        match = re.fullmatch(rf"\s*{name} = (\S+)\s*", line)
        if not match:
            raise FigureError(f"figure line is not 'name = number': {line!r}")
        try:
            value = float(match[1])
        except ValueError:
            raise FigureError(f"figure {name} is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"figure {name} is not finite: {line!r}")
        if name in figures:
            raise FigureError(f"figure {name} is printed twice")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"figures missing from the ngspice output: {', '.join(missing)}")
    return figures

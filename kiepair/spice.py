# ngspice runs and figure lines

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from kiepair import tech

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


# Batch runs

class RunError(RuntimeError):
    pass


# The compatibility mode and digits that signoff sets, and no model checks on load
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


def model_library(*sections):
    """The kit's combined model library, which signoff loads, checked for each named .lib section."""
    path = Path(tech.pdk_root()) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise RunError(f"no model library at {path}")
    text = path.read_text(errors="replace")
    for section in sections:
        if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.M | re.I):
            raise RunError(f"{path} has no .lib {section} section")
    return path


def run_batch(folder, text):
    """Run one deck with one thread in batch mode in its own folder and return what ngspice printed."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)

    # Start from an empty folder, because decks append to their data files
    if folder.exists():
        if not (folder / "deck.sp").is_file() and any(folder.iterdir()):
            raise RunError(f"{folder} holds files but no deck.sp, so it is not a run folder to clear")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(text)
    log = folder / "ngspice.out"

    # Run with one thread
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise RunError(f"can't start ngspice in {folder}: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} in {folder}, see {log}")

    # Confirm the title, which ngspice may print in lower case
    title = text.partition("\n")[0]
    if f"circuit: {title}".lower() not in output.lower():
        raise RunError(f"ngspice did not take {title!r} as the title in {folder}")
    return output


def read_tables(path):
    """Blocks of a wrdata file written with wr_vecnames: a list of (names, rows) with rows as float lists."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"can't read {path}: {error}") from None
    blocks = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            blocks.append((fields, []))
            continue
        if not blocks:
            raise RunError(f"{path}:{number}: numbers before any header")
        names, rows = blocks[-1]
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number}: expected {len(names)} finite numbers, not {line.strip()!r}")
        rows.append(values)
    if not blocks:
        raise RunError(f"{path} holds no table")
    for names, rows in blocks:
        if not rows:
            raise RunError(f"{path}: a table with no rows under {' '.join(names)}")
    return blocks

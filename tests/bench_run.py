# ngspice bench runner

import os
import re
import shutil
import subprocess

import pytest

from kiepair import spice

RELATIVE_TOLERANCE = 1e-4

# one thread, a fixed seed, and the compatibility mode and digits that signoff sets
SPICE_INIT = "set num_threads=1\nset rndseed=1\nset ngbehavior=hsa\nset numdgt=10\n"


class BenchError(Exception):
    pass


def parse_figures(text, names):
    try:
        return spice.parse_figures(text, names)
    except spice.FigureError as error:
        raise BenchError(str(error)) from None


def wrap_bench(bench_text, stand_ins, vdd=1.8):
    title, _, body = bench_text.partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise BenchError(f"bench does not begin with a title line: {title!r}")

    # The title must stay first. Placed lower, ngspice reads "dac6 ..." as a diode card.
    lines = [title, f".param vdd={vdd}", ".options rshunt=1e12"]
    lines += [f'.include "{path}"' for path in stand_ins]
    lines.append(body)
    return "\n".join(lines)


def run_bench(run_dir, bench, stand_ins, names, vdd=1.8):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")

    # write the wrapper deck
    for path in stand_ins:
        if not path.is_file():
            raise BenchError(f"stand-in {path.name} is missing")

    deck = run_dir / f"{bench.stem}_wrapped.sp"
    deck.write_text(wrap_bench(bench.read_text(), stand_ins, vdd))

    # pin one thread and a fixed seed
    env = dict(os.environ, OMP_NUM_THREADS="1")
    (run_dir / ".spiceinit").write_text(SPICE_INIT)

    # run in batch mode
    result = subprocess.run(
        [ngspice, "-b", deck.name],
        cwd=run_dir,
        env=env,
        capture_output=True,
        text=True,
    )
    output = result.stdout + result.stderr
    (run_dir / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}:\n{output}")

    # confirm the bench title was taken
    title = bench.read_text().partition("\n")[0].strip()
    if f"Circuit: {title}" not in output:
        raise BenchError(f"ngspice did not take {title!r} as the title")
    return parse_figures(output, names)


def check_figures(figures, expected, absolute=0.0):
    for name, value in expected.items():
        print(f"  {name}: simulated {figures[name]:.6g}, hand {value:.6g}")
        assert figures[name] == pytest.approx(value, rel=RELATIVE_TOLERANCE, abs=absolute), name


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * scale.get(match[2], 1.0)

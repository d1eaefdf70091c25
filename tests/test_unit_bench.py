# dac6 unit bench arithmetic

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac6" / "unit.sp"
CASES = ROOT / "tests" / "cases" / "unit_bench"

FIGURES = ("unit_current_ua", "unit_compliance_na", "unit_mid_v")
ERROR_MARKERS = ("error", "warning", "singular", "aborted", "not available", "too small")
TIMEOUT_S = 60
RELATIVE_TOLERANCE = 1e-4

# bias stand-in outputs in V
VBN_V = 4e-6 * 100e3
VCAS_V = 4e-6 * 200e3


class BenchError(Exception):
    pass


def parse_figures(text, names=FIGURES):
    # refuse any ngspice complaint
    for line in text.splitlines():
        if any(marker in line.lower() for marker in ERROR_MARKERS):
            raise BenchError(f"ngspice reported a problem: {line.strip()!r}")

    # read each wanted figure once
    figures = {}
    for line in text.splitlines():
        head = re.match(r"\s*(\w+)\s*=", line)
        if not head or head.group(1) not in names:
            continue

        name = head.group(1)
        match = re.fullmatch(rf"{name} = (\S+)", line)
        if not match:
            raise BenchError(f"figure line is not 'name = number': {line!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {line!r}")
        if name in figures:
            raise BenchError(f"figure {name} is printed twice")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"figures missing from the output: {', '.join(missing)}")
    return figures


def wrap_bench(bench_text, stand_ins, vdd=1.8):
    title, _, body = bench_text.partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise BenchError(f"bench does not begin with a title line: {title!r}")

    # The title must stay first. Placed lower, ngspice reads "dac6 ..." as a diode card.
    lines = [title, f".param vdd={vdd}", ".options rshunt=1e12"]
    lines += [f'.include "{path}"' for path in stand_ins]
    lines.append(body)
    return "\n".join(lines)


def run_bench(run_dir, unit_case):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")

    # write the wrapper deck
    stand_ins = [CASES / "bias.sp", CASES / unit_case]
    for path in stand_ins:
        if not path.is_file():
            raise BenchError(f"stand-in {path.name} is missing")

    deck = run_dir / "unit_wrapped.sp"
    deck.write_text(wrap_bench(BENCH.read_text(), stand_ins))

    # pin one thread and a fixed seed
    env = dict(os.environ, OMP_NUM_THREADS="1")
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")

    # run in batch mode
    result = subprocess.run(
        [ngspice, "-b", deck.name],
        cwd=run_dir,
        env=env,
        capture_output=True,
        text=True,
        timeout=TIMEOUT_S,
    )
    output = result.stdout + result.stderr
    (run_dir / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}:\n{output}")

    # confirm the bench title was taken
    title = BENCH.read_text().partition("\n")[0].strip()
    if f"Circuit: {title}" not in output:
        raise BenchError(f"ngspice did not take {title!r} as the title")
    return parse_figures(output)


def check_figures(figures, expected):
    for name, value in expected.items():
        print(f"  {name}: simulated {figures[name]:.6g}, hand {value:.6g}")
        assert figures[name] == pytest.approx(value, rel=RELATIVE_TOLERANCE), name


# parse clean output

def test_parse_reads_exact_lines():
    print("parsing three clean figure lines among ngspice notes")
    text = (
        "Circuit: dac6 unit source bench\n"
        "No. of Data Rows : 101\n"
        "unit_current_ua = 1.002000e+00\n"
        "unit_compliance_na = 2.500000e+01\n"
        "unit_mid_v = 1.800000e-01\n"
        "Note: Simulation executed from .control section\n"
    )
    assert parse_figures(text) == {
        "unit_current_ua": 1.002,
        "unit_compliance_na": 25.0,
        "unit_mid_v": 0.18,
    }


# reject broken output

GOOD = "unit_current_ua = 1.0e+00\nunit_compliance_na = 2.5e+01\nunit_mid_v = 1.8e-01\n"
BROKEN = {
    "empty": "",
    "missing_mid": "unit_current_ua = 1.0e+00\nunit_compliance_na = 2.5e+01\n",
    "padded_meas_style": GOOD.replace("unit_mid_v = ", "unit_mid_v          =  "),
    "not_a_number": GOOD.replace("1.8e-01", "1.8.0"),
    "spice_suffix": GOOD.replace("1.0e+00", "1.0u"),
    "nan": GOOD.replace("2.5e+01", "nan"),
    "no_value": GOOD.replace("1.8e-01", ""),
    "printed_twice": GOOD + "unit_mid_v = 1.8e-01\n",
    "error_line": GOOD + "Error: RHS \"-i(vd) * 1e6\" invalid\n",
    "warning_line": GOOD + "Warning from checkvalid: vector d is not available or has zero length.\n",
    "aborted_run": "run simulation(s) aborted\n",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_parse_rejects_broken_output(case):
    print(f"parsing broken output '{case}', which must raise")
    with pytest.raises(BenchError):
        parse_figures(BROKEN[case])


def test_wrap_rejects_deck_without_title():
    print("wrapping a deck whose first line is a card, which must raise")
    with pytest.raises(BenchError):
        wrap_bench(".dc Vd 0.6 1.6 0.01\n.end\n", [])


# compare the bench with hand calculations

def test_unit_current_rising_with_drain(tmp_path):
    print("running the unit bench with a unit current that rises with D")
    figures = run_bench(tmp_path, "unit_rising.sp")

    # 2.5 uS * VBN + D / 1 MOhm, MID = D / 4
    check_figures(figures, {
        "unit_current_ua": 2.5 * VBN_V + 1.2 / 1.0,
        "unit_compliance_na": (1.6 - 0.6) / 1.0 * 1e3,
        "unit_mid_v": 0.6 * 250e3 / 1e6,
    })


def test_unit_current_falling_with_drain(tmp_path):
    print("running the unit bench with a unit current that falls with D")
    figures = run_bench(tmp_path, "unit_falling.sp")

    # 5 uS * VCAS + D / 500 kOhm - 4 uS * D, MID = D / 5
    slope_ua_per_v = 1 / 0.5 - 4.0
    check_figures(figures, {
        "unit_current_ua": 5.0 * VCAS_V + slope_ua_per_v * 1.2,
        "unit_compliance_na": abs(slope_ua_per_v) * (1.6 - 0.6) * 1e3,
        "unit_mid_v": 0.6 * 100e3 / 500e3,
    })


# fail on broken runs

def test_shorted_unit_fails(tmp_path):
    print("running the unit bench with a shorted unit, which must raise")
    with pytest.raises(BenchError, match="exited with|problem"):
        run_bench(tmp_path, "unit_shorted.sp")


def test_unit_without_mid_fails(tmp_path):
    print("running the unit bench with a unit that has no MID net, which must raise")
    with pytest.raises(BenchError, match="problem"):
        run_bench(tmp_path, "unit_no_mid.sp")


def test_missing_stand_in_fails(tmp_path):
    print("running the unit bench with a stand-in file that does not exist, which must raise")
    with pytest.raises(BenchError, match="missing"):
        run_bench(tmp_path, "unit_absent.sp")

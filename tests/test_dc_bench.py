# dac6 dc bench and its linearity arithmetic

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bench_run import run_bench, spice_number
from kiepair.blocks import dac6
from kiepair.measure import linearity

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac6" / "dc.sp"
CASES = ROOT / "tests" / "cases" / "dc"
LIMITS = ROOT / "signoff" / "dac6.limits.toml"
CONFIG = ROOT / "signoff" / "dac6.toml"

FIGURES = ("full_scale_ua", "dnl_lsb", "inl_lsb", "zero_code_na", "lsb_ua", "dnl_worst_code", "inl_worst_code")
POST = "python3 -m kiepair.measure.linearity"

# The made-up tables are exact to a few ulp, so they are held far tighter than any figure needs
TIGHT = 1e-9


def write_table(path, currents_ua):
    """A code table in the layout that the bench's wrdata writes, IOUTN the complement of IOUTP."""
    total = max(currents_ua)
    lines = [" v-sweep           i(vsensep)        i(vsensen)       "]
    for code, current in enumerate(currents_ua):
        lines.append(f" {code:.10e}  {current * 1e-6:.10e}  {(total - current) * 1e-6:.10e} ")
    path.write_text("\n".join(lines) + "\n")
    return path


def from_steps(steps_ua, zero_ua=0.0):
    """Code currents in uA from the 63 steps into codes 1 to 63."""
    assert len(steps_ua) == linearity.CODES - 1
    currents = [zero_ua]
    for step in steps_ua:
        currents.append(currents[-1] + step)
    return currents


def measure(tmp_path, currents_ua):
    return linearity.linearity(linearity.read_table(write_table(tmp_path / linearity.TABLE, currents_ua)))


def report(result):
    print(f"  full scale {result.full_scale_ua:.6g} uA, LSB {result.lsb_ua:.6g} uA, "
          f"DNL {result.dnl_lsb:.6g} at code {result.dnl_code}, INL {result.inl_lsb:.6g} at code {result.inl_code}")


def run_post(*arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "kiepair.measure.linearity", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


# measure ideal and wide steps

def test_ideal_table(tmp_path):
    print("measuring an ideal table of 1 uA steps on 0.3 nA at code 0")
    result = measure(tmp_path, from_steps([1.0] * 63, zero_ua=0.3e-3))
    report(result)
    assert result.full_scale_ua == pytest.approx(63.0003, rel=TIGHT)
    assert result.lsb_ua == pytest.approx(1.0, rel=TIGHT)
    assert result.zero_code_na == pytest.approx(0.3, rel=TIGHT)
    assert result.dnl_lsb < 1e-9 and result.inl_lsb < 1e-9


def test_single_wide_step(tmp_path):
    # 62 steps of 1 uA and one of 1.5 uA, so the LSB is 63.5 / 63 uA
    steps = [1.0] * 63
    steps[19] = 1.5
    print("measuring a table whose step into code 20 is 1.5 uA")
    result = measure(tmp_path, from_steps(steps))
    report(result)
    lsb = 63.5 / 63
    assert result.lsb_ua == pytest.approx(lsb, rel=TIGHT)
    assert (result.dnl_lsb, result.dnl_code) == (pytest.approx(1.5 / lsb - 1, rel=TIGHT), 20)
    assert result.dnl[19] == pytest.approx(0.48818897637795, rel=1e-12)

    # INL falls to -19 * 0.5 / 63.5 at code 19, jumps to (31.5 - 10) / 63.5 at code 20 and returns to 0 at 63
    assert result.inl[19] == pytest.approx(-9.5 / 63.5, rel=TIGHT)
    assert (result.inl_lsb, result.inl_code) == (pytest.approx(21.5 / 63.5, rel=TIGHT), 20)


@pytest.mark.parametrize("first, second, worst_code", [(1.6, 1.4, 10), (1.4, 1.6, 40)])
def test_two_wide_steps_in_both_orders(tmp_path, first, second, worst_code):
    # 61 steps of 1 uA with 1.6 and 1.4 uA into codes 10 and 40, so the LSB is 64 / 63 uA
    steps = [1.0] * 63
    steps[9], steps[39] = first, second
    print(f"measuring steps of {first} uA into code 10 and {second} uA into code 40")
    result = measure(tmp_path, from_steps(steps))
    report(result)
    assert result.dnl_lsb == pytest.approx(1.6 * 63 / 64 - 1, rel=TIGHT)
    assert result.dnl_code == worst_code
    assert result.dnl[9] == pytest.approx(first * 63 / 64 - 1, rel=TIGHT)
    assert result.dnl[39] == pytest.approx(second * 63 / 64 - 1, rel=TIGHT)


@pytest.mark.parametrize("second, worst_code", [(0.2999, 10), (0.3001, 40)])
def test_worst_step_either_side_of_a_tie(tmp_path, second, worst_code):
    # 0.3 LSB into code 10, 0.2999 or 0.3001 LSB into code 40, the rest give back the excess
    steps = [1.0 - (0.3 + second) / 61] * 63
    steps[9], steps[39] = 1.3, 1.0 + second
    print(f"measuring DNL of 0.3 at code 10 against {second} at code 40")
    result = measure(tmp_path, from_steps(steps))
    report(result)
    assert result.lsb_ua == pytest.approx(1.0, rel=TIGHT)
    assert (result.dnl_lsb, result.dnl_code) == (pytest.approx(max(0.3, second), rel=1e-9), worst_code)


# find the worst INL at a low or a high code

@pytest.mark.parametrize("low_ua, high_ua, worst_code", [(0.3, -0.2, 5), (0.2, -0.3, 58)])
def test_worst_inl_at_a_low_or_a_high_code(tmp_path, low_ua, high_ua, worst_code):
    # Code 5 is raised and code 58 lowered off an ideal 1 uA line, so the endpoints and LSB stay put
    currents = [float(code) for code in range(64)]
    currents[5] += low_ua
    currents[58] += high_ua
    print(f"measuring an ideal table with code 5 moved by {low_ua} uA and code 58 by {high_ua} uA")
    result = measure(tmp_path, currents)
    report(result)
    assert result.lsb_ua == pytest.approx(1.0, rel=TIGHT)
    assert (result.inl_lsb, result.inl_code) == (pytest.approx(0.3, rel=1e-9), worst_code)
    assert result.inl[5] == pytest.approx(low_ua, rel=1e-9)
    assert result.inl[58] == pytest.approx(high_ua, rel=1e-9)

    # each moved code gives a step of +x into it and -x out of it, and the first of a tie wins
    worst_step_code = 5 if abs(low_ua) >= abs(high_ua) else 58
    assert (result.dnl_lsb, result.dnl_code) == (pytest.approx(0.3, rel=1e-9), worst_step_code)


@pytest.mark.parametrize("moved_ua, worst_code", [(0.2999, 5), (0.3001, 58)])
def test_worst_inl_either_side_of_a_tie(tmp_path, moved_ua, worst_code):
    currents = [float(code) for code in range(64)]
    currents[5] += 0.3
    currents[58] -= moved_ua
    print(f"measuring INL of 0.3 at code 5 against -{moved_ua} at code 58")
    result = measure(tmp_path, currents)
    report(result)
    assert (result.inl_lsb, result.inl_code) == (pytest.approx(max(0.3, moved_ua), rel=1e-9), worst_code)


def test_non_monotonic_step(tmp_path):
    # -0.2 uA into code 30, and 1.4 uA into codes 31 to 33 to keep the LSB at 1 uA
    steps = [1.0] * 63
    steps[29] = -0.2
    steps[30:33] = [1.4] * 3
    print("measuring a table that falls by 0.2 uA into code 30")
    result = measure(tmp_path, from_steps(steps))
    report(result)
    assert result.lsb_ua == pytest.approx(1.0, rel=TIGHT)
    assert result.dnl[29] == pytest.approx(-1.2, rel=1e-12)
    assert (result.dnl_lsb, result.dnl_code) == (pytest.approx(1.2, rel=1e-12), 30)
    assert (result.inl_lsb, result.inl_code) == (pytest.approx(1.2, rel=1e-12), 30)


# refuse broken tables

def ideal_text(tmp_path):
    return write_table(tmp_path / "ideal.txt", from_steps([1.0] * 63)).read_text()


def drop_row(text, code):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:code + 1] + lines[code + 2:])


def swap_rows(text, code):
    lines = text.splitlines(keepends=True)
    lines[code + 1], lines[code + 2] = lines[code + 2], lines[code + 1]
    return "".join(lines)


def repeat_row(text, code):
    lines = text.splitlines(keepends=True)
    return "".join(lines[:code + 2] + [lines[code + 1]] + lines[code + 2:])


BROKEN = {
    "code_missing": lambda text: drop_row(text, 17),
    "last_code_missing": lambda text: drop_row(text, 63),
    "codes_swapped": lambda text: swap_rows(text, 40),
    "code_repeated": lambda text: repeat_row(text, 12),
    "extra_code": lambda text: text + " 6.4000000000e+01  6.4000000000e-05  0.0000000000e+00 \n",
    "half_code": lambda text: text.replace(" 2.0000000000e+00 ", " 2.5000000000e+00 ", 1),
    "nan_current": lambda text: text.replace("2.1000000000e-05", "nan", 1),
    "infinite_current": lambda text: text.replace("2.1000000000e-05", "inf", 1),
    "garbled_number": lambda text: text.replace("2.1000000000e-05", "2.10000x0000e-05", 1),
    "short_line": lambda text: text.replace(" 4.2000000000e-05 ", " ", 1),
    "note_inside": lambda text: text.replace(" 3.0000000000e+01 ", "Note: gmin stepping 3.0000000000e+01 ", 1),
    "no_header": lambda text: text.split("\n", 1)[1],
    "other_header": lambda text: text.replace("i(vsensep)", "i(vsensen)", 1),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_table_is_refused(tmp_path, case):
    print(f"reading the table '{case}', which must raise")
    path = tmp_path / linearity.TABLE
    path.write_text(BROKEN[case](ideal_text(tmp_path)))
    with pytest.raises(linearity.TableError) as error:
        linearity.linearity(linearity.read_table(path))
    print(f"  {error.value}")


@pytest.mark.parametrize("written, accepted", [("2.0000000005e+00", True), ("2.0000000020e+00", False)])
def test_sweep_value_off_its_code(tmp_path, written, accepted):
    # A sweep value may stand 1e-9 off its whole code and no further
    print(f"reading a table whose code 2 is written as {written}")
    path = tmp_path / linearity.TABLE
    path.write_text(ideal_text(tmp_path).replace(" 2.0000000000e+00 ", f" {written} ", 1))
    if accepted:
        assert linearity.read_table(path)[2] == pytest.approx(2e-6, rel=1e-12)
    else:
        with pytest.raises(linearity.TableError, match="code 2"):
            linearity.read_table(path)


def test_missing_table_is_refused(tmp_path):
    print("reading a table that does not exist, which must raise")
    with pytest.raises(linearity.TableError, match="no code table"):
        linearity.read_table(tmp_path / linearity.TABLE)


@pytest.mark.parametrize("case, currents_ua", [
    ("zero_lsb", [5.0] * 64),
    ("negative_lsb", [63.0 - code for code in range(64)]),
    ("nan_in_list", [float(code) for code in range(63)] + [math.nan]),
    ("63_codes", [float(code) for code in range(63)]),
])
def test_arithmetic_refuses_bad_currents(case, currents_ua):
    print(f"measuring '{case}' directly, which must raise")
    with pytest.raises(linearity.TableError):
        linearity.linearity([current * 1e-6 for current in currents_ua])


def test_barely_positive_lsb_is_measured(tmp_path):
    # A rise of 63 fA end to end is an LSB of 1 fA, which is kept and reads as the DNL of its steps
    print("measuring a table that rises by 63 fA from code 0 to code 63")
    currents = [1.0 + code * 1e-9 for code in range(64)]
    result = linearity.linearity([current * 1e-6 for current in currents])
    report(result)
    assert result.lsb_ua == pytest.approx(1e-9, rel=1e-5)
    assert result.dnl_lsb < 1e-5


# run the post script as signoff does

def test_post_prints_figures_from_signoff_dir(tmp_path):
    print(f"running '{POST}' with SIGNOFF_DIR set to a folder that holds an ideal table")
    write_table(tmp_path / linearity.TABLE, from_steps([1.0] * 63, zero_ua=0.3e-3))
    result = run_post(signoff_dir=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in result.stdout.splitlines())
    assert tuple(figures) == FIGURES
    assert float(figures["full_scale_ua"]) == pytest.approx(63.0003, rel=1e-9)
    assert float(figures["zero_code_na"]) == pytest.approx(0.3, rel=1e-9)
    assert float(figures["dnl_lsb"]) < 1e-8 and float(figures["inl_lsb"]) < 1e-8


def test_post_reads_a_table_named_on_the_command_line(tmp_path):
    print(f"running '{POST}' on a table named on the command line, SIGNOFF_DIR unset")
    path = write_table(tmp_path / "elsewhere.txt", from_steps([1.0] * 63))
    result = run_post(path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "full_scale_ua = 63\n" in result.stdout


@pytest.mark.parametrize("case", ["missing", "garbled", "unset", "flat"])
def test_post_refuses_without_a_figure(tmp_path, case):
    print(f"running '{POST}' on a {case} table, which must exit non-zero with an ERROR line")
    if case == "garbled":
        path = tmp_path / linearity.TABLE
        path.write_text(BROKEN["garbled_number"](ideal_text(tmp_path)))
    if case == "flat":
        write_table(tmp_path / linearity.TABLE, [5.0] * 64)
    result = run_post(signoff_dir=None if case == "unset" else tmp_path)
    print(result.stdout)
    assert result.returncode != 0
    assert result.stdout.startswith("ERROR")
    assert " = " not in result.stdout


# read the deck

def bench_lines():
    return [line.split() for line in BENCH.read_text().splitlines() if line.strip() and not line.startswith("*")]


def test_bench_feeds_and_load():
    print(f"reading the sources and load of {BENCH.name}, {dac6.REFERENCE_UNITS} reference units in dac6")
    elements = {fields[0].lower(): fields[1:] for fields in bench_lines() if fields[0][0].isalpha()}
    assert elements["iref"][:2] == ["vdd", "iref"]
    assert spice_number(elements["iref"][2]) == pytest.approx(dac6.REFERENCE_UNITS * 1e-6, rel=1e-12)
    assert elements["icas"][:2] == ["vdd", "icas"] and spice_number(elements["icas"][2]) == pytest.approx(4e-6)
    assert elements["vload"] == ["load", "0", "{1.8", "+", "0}"]
    assert elements["vdd"] == ["vdd", "0", "{vdd}"]
    for side in "pn":
        assert elements[f"vsense{side}"] == ["load", f"load{side}", "0"]
        assert elements[f"r{side}"] == [f"load{side}", f"iout{side}", "10k"]
        assert elements[f"c{side}"] == [f"iout{side}", "0", "1p"]
    assert elements["xdut"] == "d0 d1 d2 d3 d4 d5 ioutp ioutn iref icas vdd 0 dac6".split()


def test_bench_decodes_and_sweeps_whole_codes():
    print(f"reading the decoders and the sweep of {BENCH.name}")
    text = BENCH.read_text()
    for bit in range(dac6.BITS):
        line = (f"B{bit} d{bit} 0 V = {{vdd}} * (floor((v(code) + 0.5) / {2 ** bit}) "
                f"- 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
        assert line in text.splitlines(), f"decoder of D{bit} differs"
    assert re.findall(r"^\.dc .*$", text, re.M) == [".dc Vcode 0 63 1"]
    assert re.findall(r"^wrdata .*$", text, re.M) == [f"wrdata {linearity.TABLE} i(vsensep) i(vsensen)"]


def test_rows_stand_in_the_specification_table():
    print(f"reading the full_scale, dnl and inl rows of {LIMITS.relative_to(ROOT)}")
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert (rows["full_scale"]["figure"], rows["full_scale"]["min"], rows["full_scale"]["max"]) == (
        "dc.full_scale_ua", 59.85, 66.15)
    for name in ("dnl", "inl"):
        row = rows[name]
        print(f"  {name}: {row['figure']} at most {row['max']}, {row['samples']} samples, {row['statistic']}")
        assert (row["figure"], row["max"], row["samples"], row["statistic"]) == (f"dc.{name}_lsb", 0.5, 40, "3sigma")


def test_configuration_runs_the_bench_and_its_post():
    print(f"reading the dc bench entry of {CONFIG.relative_to(ROOT)}")
    benches = {bench["name"]: bench for bench in tomllib.loads(CONFIG.read_text()).get("bench", [])}
    assert benches["dc"]["deck"] == "benches/dac6/dc.sp"
    assert benches["dc"]["post"] == POST


# run the deck on a stand-in of known bit weights

# Bits of the stand-in in units, 2^k (1 + e_k)
WEIGHTS = (1.10, 1.90, 4.16, 7.76, 16.32, 31.68)
LEAK_NA = 0.5

# Every node has 1 TOhm to ground under rshunt, and two of them (LOADP and IOUTP, both near 1.8 V) draw through VSENSEP
RSHUNT_NA = 2 * 1.8e-12 * 1e9

# IREF lands in 25 kOhm in the stand-in, and a unit sinks 2.5 uS times V(IREF)
UNIT_UA = 2.5 * dac6.REFERENCE_UNITS * 1e-6 * 25e3


def check_stand_in(result, unit_ua):
    """Compare the figures of the unequal_bits stand-in with the weights worked out by hand."""
    report(result)

    # every bit on is 62.92 units, so the LSB is 62.92 / 63 units
    lsb = sum(WEIGHTS) / 63
    assert sum(WEIGHTS) == pytest.approx(62.92, rel=1e-12)
    assert result.full_scale_ua == pytest.approx(62.92 * unit_ua + LEAK_NA * 1e-3, rel=1e-6)
    assert result.lsb_ua == pytest.approx(lsb * unit_ua, rel=1e-6)
    assert result.zero_code_na == pytest.approx(LEAK_NA + RSHUNT_NA, abs=1e-4)

    # The carry into code 32 is 31.68 - 31.24 = 0.44 units, the largest step error
    assert (result.dnl_lsb, result.dnl_code) == (pytest.approx(1 - 0.44 / lsb, rel=1e-5), 32)
    assert result.dnl[31] == pytest.approx(0.44 / lsb - 1, rel=1e-5)

    # Code 21 (bits 0, 2 and 4) stands 1.10 + 4.16 + 16.32 = 21.58 units up, and code 42 as far
    # below, so INL(21) = -INL(42) and either may be the worst.
    assert result.inl_lsb == pytest.approx(21.58 / lsb - 21, rel=1e-5)
    assert result.inl_code in (21, 42)
    assert result.inl[42] == pytest.approx(41.34 / lsb - 42, rel=1e-5)


def run_stand_in(run_dir, bench=BENCH):
    run_bench(run_dir, bench, [CASES / "unequal_bits.sp"], [])
    return linearity.linearity(linearity.read_table(run_dir / linearity.TABLE))


def test_stand_in_through_ngspice(tmp_path):
    print(f"running {BENCH.name} on a stand-in with bits of {WEIGHTS} units of {UNIT_UA:g} uA")
    check_stand_in(run_stand_in(tmp_path), UNIT_UA)


@pytest.mark.parametrize("bug", ["decoders_swapped", "half_steps", "iref_doubled", "sense_reversed"])
def test_planted_bench_bug_fails(tmp_path, bug):
    print(f"running a copy of {BENCH.name} with the deliberate test bug {bug}, which must fail")
    copy = tmp_path / "copy"
    (copy / "benches" / "dac6").mkdir(parents=True)
    (copy / "benches" / "dac6" / "dc.sp").write_text(BENCH.read_text())
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(CASES / f"{bug}.patch")], check=True)
    with pytest.raises((AssertionError, linearity.TableError)) as failure:
        check_stand_in(run_stand_in(tmp_path, copy / "benches" / "dac6" / "dc.sp"), UNIT_UA)
    print(f"  {str(failure.value).splitlines()[0]}")

# dac6 array bits bench arithmetic

import tomllib
from pathlib import Path

import pytest

from bench_run import BenchError, check_figures, parse_figures, run_bench, spice_number
from kiepair.blocks import dac6

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac6" / "bits.sp"
CASES = ROOT / "tests" / "cases" / "bits_bench"
SPEC = ROOT / "signoff" / "dac6.toml"

RATIOS = tuple(f"bit{bit}_ratio" for bit in range(dac6.BITS))
FIGURES = RATIOS + ("bit_error_pct", "bit_compliance_na")

# Own rows of the specification table
ROWS = {"bit_error": ("bits.bit_error_pct", 1.0), "bit_compliance": ("bits.bit_compliance_na", 25.0)}

# The N5 sweep and the range that the compliance covers, in V
HOLD_V = 1.2
LOW_V, HIGH_V = 0.57, 1.0

# The error figures are small differences, and rshunt shifts them by about
# 1e-4 percent, so they are compared to 1e-3 percent as well.
ERROR_PCT_TOLERANCE = 1e-3

# Bias stand-in: IREF into 25 kOhm, each unit 2.5 uS * V(IREF)
IREF_A = dac6.REFERENCE_UNITS * 1e-6
VBN_V = IREF_A * 25e3
UNIT_UA = 2.5 * VBN_V


def run_bits(run_dir, case, bench=BENCH):
    return run_bench(run_dir, bench, [CASES / "bias.sp", CASES / case], FIGURES)


def expected(scales, extra_ua=0.0):
    """Ratios and bit error of bits whose units sink scales[k] uA each, with extra_ua more on bit 5 at 1.2 V."""
    currents = [weight * scale * UNIT_UA for weight, scale in zip(dac6.WEIGHTS, scales)]
    currents[-1] += extra_ua
    ratios = {name: current / weight for name, current, weight in zip(RATIOS, currents, dac6.WEIGHTS)}
    worst = max(abs(ratio - 1) for ratio in ratios.values())
    return {**ratios, "bit_error_pct": 100 * worst}


def within(row, value):
    return value <= ROWS[row][1]


# feeds of the bench

def test_bench_feeds_one_microamp_per_reference_unit():
    print(f"reading Iref and Icas of {BENCH.name}, {dac6.REFERENCE_UNITS} reference units in dac6")
    sources = {}
    for line in BENCH.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("iref", "icas"):
            assert fields[0].lower() not in sources, f"{fields[0]} is given twice"
            sources[fields[0].lower()] = (fields[1].lower(), fields[2].lower(), spice_number(fields[3]))
    print(" ", sources)
    assert sources["iref"] == ("vdd", "iref", pytest.approx(dac6.REFERENCE_UNITS * 1e-6, rel=1e-12, abs=0))
    assert sources["icas"] == ("vdd", "icas", pytest.approx(4e-6, rel=1e-12, abs=0))


def test_spice_number_refuses_garbled_values():
    print("reading 4u, 4meg and 4x, the last of which must raise")
    assert spice_number("4u") == 4e-6
    assert spice_number("4Meg") == 4e6
    with pytest.raises(ValueError):
        spice_number("4x")


def test_rows_stand_in_the_specification_table():
    print(f"reading the bit_error and bit_compliance rows of {SPEC.relative_to(ROOT)}")
    table = tomllib.loads(SPEC.read_text())
    rows = {row["name"]: row for row in table.get("spec", [])}
    for name, (figure, limit) in ROWS.items():
        assert name in rows, f"{SPEC.name} has no spec row {name}"
        print(f"  {name}: {rows[name]['figure']} at most {rows[name].get('max')}")
        assert (rows[name]["figure"], rows[name].get("max"), rows[name].get("min")) == (figure, limit, None)
        assert rows[name]["cell"] == "dac6_array"
    benches = {bench["name"]: bench["deck"] for bench in table.get("bench", [])}
    assert benches.get("bits") == "benches/dac6/bits.sp"


# parse clean output

CLEAN = "".join(f"{name} = 1.0003200000e+00\n" for name in RATIOS) + (
    "bit_error_pct = 3.2010000000e-02\n"
    "bit_compliance_na = 1.0863400000e+01\n"
)


def test_parse_reads_exact_lines():
    print("parsing eight clean figure lines among ngspice notes")
    text = ("Circuit: dac6 array bit current bench\nNo. of Data Rows : 64\n" + CLEAN
            + "Note: Simulation executed from .control section\n")
    figures = parse_figures(text, FIGURES)
    assert figures == {**{name: 1.00032 for name in RATIOS}, "bit_error_pct": 0.03201, "bit_compliance_na": 10.8634}


# reject broken output

BROKEN = {
    "empty": "",
    "missing_bit3": CLEAN.replace("bit3_ratio = 1.0003200000e+00\n", ""),
    "missing_compliance": CLEAN.replace("bit_compliance_na = 1.0863400000e+01\n", ""),
    "padded_meas_style": CLEAN.replace("bit_error_pct = ", "bit_error_pct          =  "),
    "not_a_number": CLEAN.replace("1.0863400000e+01", "1.08.6"),
    "spice_suffix": CLEAN.replace("3.2010000000e-02", "32.01m"),
    "nan": CLEAN.replace("1.0863400000e+01", "nan"),
    "no_value": CLEAN.replace("3.2010000000e-02", ""),
    "printed_twice": CLEAN + "bit5_ratio = 1.0e+00\n",
    "divide_error": CLEAN + "Error: argument out of range for divide\n",
    "warning_line": CLEAN + "Warning from checkvalid: vector bit_compliance_na is not available or has zero length.\n",
    "aborted_run": "run simulation(s) aborted\n",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_parse_rejects_broken_output(case):
    print(f"parsing broken output '{case}', which must raise")
    with pytest.raises(BenchError):
        parse_figures(BROKEN[case], FIGURES)


# largest bit error, at either end and of either sign

# stand-in, scale of bit 0 and bit 5 units, and the bit that sets the error
WORST_CASES = {
    "bit0_high.sp": (1.006, 0.996, 0),
    "bit0_low.sp": (0.994, 1.004, 0),
    "bit5_high.sp": (0.996, 1.006, 5),
    "bit5_low.sp": (1.004, 0.994, 5),
}


@pytest.mark.parametrize("case", sorted(WORST_CASES))
def test_largest_bit_error(tmp_path, case):
    first, last, worst_bit = WORST_CASES[case]
    scales = [first, 1, 1, 1, 1, last]
    hand = expected(scales)
    print(f"running the bits bench with bit 0 at {first} and bit 5 at {last} of their weights")

    # confirm the case puts the largest error on the intended bit
    errors = [abs(hand[name] - 1) for name in RATIOS]
    assert errors.index(max(errors)) == worst_bit and sorted(errors)[-2] > 0
    figures = run_bits(tmp_path, case)
    check_figures(figures, {**hand, "bit_compliance_na": 0.0}, ERROR_PCT_TOLERANCE)


@pytest.mark.parametrize("case, scales, passes", [
    ("error_past.sp", [1, 1, 1, 1.0101, 1, 1], False),
    ("error_under.sp", [1, 1, 0.9901, 1, 1, 1], True),
])
def test_bit_error_at_the_limit(tmp_path, case, scales, passes):
    hand = expected(scales)
    print(f"running the bits bench with a bit error of {hand['bit_error_pct']:.4f} percent "
          f"against {ROWS['bit_error'][1]} percent")
    figures = run_bits(tmp_path, case)
    check_figures(figures, {**hand, "bit_compliance_na": 0.0}, ERROR_PCT_TOLERANCE)
    assert within("bit_error", figures["bit_error_pct"]) == passes


def test_open_bit(tmp_path):
    print("running the bits bench with bit 2 open, which reads 100 percent")
    figures = run_bits(tmp_path, "open_bit.sp")
    check_figures(figures, {**expected([1, 1, 0, 1, 1, 1]), "bit_compliance_na": 0.0}, ERROR_PCT_TOLERANCE)
    assert not within("bit_error", figures["bit_error_pct"])


# bit 5 compliance

@pytest.mark.parametrize("case, ohms, passes", [
    ("compliance_past.sp", 17e6, False),
    ("compliance_under.sp", 17.4e6, True),
])
def test_compliance_of_a_resistor_on_n5(tmp_path, case, ohms, passes):
    # The resistor adds V(N5) / R, so the current rises by (1.0 - 0.57) V / R over the range
    compliance_na = (HIGH_V - LOW_V) / ohms * 1e9
    print(f"running the bits bench with {ohms / 1e6:g} MOhm on N5, {compliance_na:.3f} nA "
          f"against {ROWS['bit_compliance'][1]} nA")
    figures = run_bits(tmp_path, case)
    hand = expected([1] * 6, extra_ua=HOLD_V / ohms * 1e6)
    check_figures(figures, {**hand, "bit_compliance_na": compliance_na}, ERROR_PCT_TOLERANCE)
    assert within("bit_compliance", figures["bit_compliance_na"]) == passes


def test_compliance_of_a_falling_current_stops_at_1_volt(tmp_path):
    print("running the bits bench with bit 5 falling by 50 nA/V and rising by 2 uA/V above 1.05 V")
    figures = run_bits(tmp_path, "compliance_falling.sp")

    # -50 nA/V everywhere, +2 uA/V above 1.05 V, seen at 1.2 V only
    ramp_ua = -0.05 * HOLD_V + 2.0 * (HOLD_V - 1.05)
    hand = expected([1] * 6, extra_ua=ramp_ua)
    check_figures(figures, {**hand, "bit_compliance_na": 50.0 * (HIGH_V - LOW_V)}, ERROR_PCT_TOLERANCE)


# fail on broken runs

def test_shorted_array_fails(tmp_path):
    print("running the bits bench with N0 shorted to N1, which must raise")
    with pytest.raises(BenchError, match="exited with|problem"):
        run_bits(tmp_path, "shorted.sp")


def test_missing_stand_in_fails(tmp_path):
    print("running the bits bench with a stand-in file that does not exist, which must raise")
    with pytest.raises(BenchError, match="missing"):
        run_bits(tmp_path, "absent.sp")


# changed sweep, and a figure that needs the point it misses
MISSED_POINTS = {
    ".dc V5 0.575 1.0 0.043": "bit_compliance_na",
    ".dc V5 0.57 0.99 0.043": "bit_compliance_na",
    ".dc V5 0.57 1.0 0.05": "bit_compliance_na",
}


@pytest.mark.parametrize("sweep", sorted(MISSED_POINTS))
def test_sweep_that_misses_a_point_fails(tmp_path, sweep):
    print(f"running the bits bench with its sweep changed to '{sweep}', which must raise")
    text = BENCH.read_text()
    assert ".dc V5 0.57 1.0 0.043\n" in text
    bench = tmp_path / "bits.sp"
    bench.write_text(text.replace(".dc V5 0.57 1.0 0.043\n", sweep + "\n"))
    with pytest.raises(BenchError, match="problem"):
        run_bits(tmp_path, "bit0_high.sp", bench)

    # confirm that nothing was printed in place of the figure
    output = (tmp_path / "ngspice.out").read_text()
    assert f"{MISSED_POINTS[sweep]} =" not in output


def test_hold_off_1_2_volt_fails(tmp_path):
    print("running the bits bench with N5 held at 1.19 V, which must raise")
    text = BENCH.read_text()
    assert "V5 n5 0 1.2\n" in text
    bench = tmp_path / "bits.sp"
    bench.write_text(text.replace("V5 n5 0 1.2\n", "V5 n5 0 1.19\n"))
    with pytest.raises(BenchError, match="problem"):
        run_bits(tmp_path, "bit0_high.sp", bench)
    assert "bit0_ratio =" not in (tmp_path / "ngspice.out").read_text()

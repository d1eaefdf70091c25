# Library cell bench arithmetic

from pathlib import Path

import pytest

from bench_run import BenchError, check_figures, parse_figures, run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "primitives"
CASES = ROOT / "tests" / "cases"

# The error figures are small differences, and rshunt and gmin shift them by
# about 3e-5 percent, so they are compared to 1e-3 percent as well.
ERROR_PCT_TOLERANCE = 1e-3

FIGURES = {
    "mirror": ("error_pct",),
    "pmirror": ("error_pct",),
    "cascode": ("rout_mohm", "error_pct"),
    "pair": ("offset_uv",),
    "array": ("worst_error_pct",),
}


def run_case(run_dir, bench, case):
    return run_bench(run_dir, BENCHES / f"{bench}.sp", [CASES / f"{bench}_bench" / case], FIGURES[bench])


def mirror_error_pct(output_ua, input_ua):
    return (output_ua / (4 * input_ua) - 1) * 100


# parse figure names that hold an error marker

def test_parse_reads_error_pct():
    print("parsing rout_mohm and error_pct among ngspice notes")
    text = (
        "Circuit: cascoded nfet mirror bench\n"
        "rout_mohm = 7.4376820000e+01\n"
        "error_pct = 1.4154508207e-01\n"
        "Note: Simulation executed from .control section\n"
    )
    assert parse_figures(text, FIGURES["cascode"]) == {"rout_mohm": 74.37682, "error_pct": 0.14154508207}


def test_parse_rejects_error_beside_error_pct():
    print("parsing error_pct beside an ngspice error, which must raise")
    text = "Error: argument out of range for divide\nerror_pct = 0.0e+00\n"
    with pytest.raises(BenchError, match="problem"):
        parse_figures(text, FIGURES["mirror"])


# nfet and pfet mirrors

# stand-in, output current in uA at 2 uA in, and the output's direction
MIRROR_CASES = {
    "above.sp": (13.4 * 0.6, "an output of 4.02 times the input"),
    "below.sp": (15.6 * 0.5 + 0.5 / 5.0, "an output below four times the input"),
    "reversed.sp": (-16.0 * 0.5, "an output that flows the wrong way"),
}


@pytest.mark.parametrize("bench", ["mirror", "pmirror"])
@pytest.mark.parametrize("case", sorted(MIRROR_CASES))
def test_mirror_ratio(tmp_path, bench, case):
    output_ua, words = MIRROR_CASES[case]
    print(f"running the {bench} bench with {words}")
    figures = run_case(tmp_path, bench, case)
    check_figures(figures, {"error_pct": mirror_error_pct(output_ua, 2.0)}, ERROR_PCT_TOLERANCE)


# cascoded mirror

def test_cascode_resistive_output(tmp_path):
    print("running the cascode bench with 20 MOhm across a 5 uA output")
    figures = run_case(tmp_path, "cascode", "resistive.sp")

    # 10 uS * 0.5 V + 1.2 V / 20 MOhm out, 5 uA in
    check_figures(figures, {
        "rout_mohm": 20.0,
        "error_pct": ((10.0 * 0.5 + 1.2 / 20.0) / 5.0 - 1) * 100,
    }, ERROR_PCT_TOLERANCE)


def test_cascode_falling_output(tmp_path):
    print("running the cascode bench with an output current that falls with OUT")
    figures = run_case(tmp_path, "cascode", "falling.sp")

    # 5.1 uS * 1.0 V - 1.2 V / 25 MOhm out, 5 uA in
    check_figures(figures, {
        "rout_mohm": -25.0,
        "error_pct": ((5.1 * 1.0 - 1.2 / 25.0) / 5.0 - 1) * 100,
    }, ERROR_PCT_TOLERANCE)


# matched pair

def test_pair_positive_offset(tmp_path):
    print("running the pair bench with currents that cross at +37 uV")
    figures = run_case(tmp_path, "pair", "positive.sp")
    check_figures(figures, {"offset_uv": 37.0})


def test_pair_negative_offset(tmp_path):
    print("running the pair bench with currents that cross at -62 uV")
    figures = run_case(tmp_path, "pair", "negative.sp")
    check_figures(figures, {"offset_uv": -62.0})


def test_pair_without_crossing_fails(tmp_path):
    print("running the pair bench with currents that cross outside the sweep, which must raise")
    with pytest.raises(BenchError, match="problem"):
        run_case(tmp_path, "pair", "outside.sp")

    # confirm that no zero was printed in place of the offset
    output = (tmp_path / "ngspice.out").read_text()
    assert "offset_uv =" not in output


# common-centroid array

ARRAY_WEIGHTS = [1, 2, 4, 8, 10]


def array_errors(scales):
    """Each group's current per unit against the total over 25, minus one, with group k at scales[k] a unit."""
    total = sum(weight * scale for weight, scale in zip(ARRAY_WEIGHTS, scales))
    return [scale * 25 / total - 1 for scale in scales]


# stand-in, each group's current a unit against the others, and the group furthest from its share
ARRAY_CASES = {
    "first_group_worst.sp": ([1, 1.006, 1, 1, 0.998], 1),
    "last_group_worst.sp": ([1, 1.001, 1, 1, 0.994], 4),
}


@pytest.mark.parametrize("case", sorted(ARRAY_CASES))
def test_array_worst_group(tmp_path, case):
    scales, worst_group = ARRAY_CASES[case]
    errors = array_errors(scales)
    print(f"running the array bench with group errors {[f'{100 * error:.4f}' for error in errors]} percent")

    # confirm the case puts the two largest errors in the intended order
    ranked = sorted(range(len(errors)), key=lambda group: -abs(errors[group]))
    assert ranked[0] == worst_group and ranked[1] == 5 - worst_group
    figures = run_case(tmp_path, "array", case)
    check_figures(figures, {"worst_error_pct": 100 * abs(errors[worst_group])}, ERROR_PCT_TOLERANCE)


def test_array_open_group(tmp_path):
    print("running the array bench with group 0 open, which reads -100 percent")
    figures = run_case(tmp_path, "array", "open_group.sp")
    check_figures(figures, {"worst_error_pct": 100.0}, ERROR_PCT_TOLERANCE)


# fail on broken runs

@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_shorted_stand_in_fails(tmp_path, bench):
    print(f"running the {bench} bench with a shorted stand-in, which must raise")
    with pytest.raises(BenchError, match="exited with|problem"):
        run_case(tmp_path, bench, "shorted.sp")


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_missing_stand_in_fails(tmp_path, bench):
    print(f"running the {bench} bench with a stand-in file that does not exist, which must raise")
    with pytest.raises(BenchError, match="missing"):
        run_case(tmp_path, bench, "absent.sp")

# dac6 unit bench arithmetic

from pathlib import Path

import pytest

from bench_run import BenchError, check_figures, parse_figures, run_bench, wrap_bench
from kiepair.blocks import dac6

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac6" / "unit.sp"
CASES = ROOT / "tests" / "cases" / "unit_bench"

FIGURES = ("unit_current_ua", "unit_compliance_na", "unit_mid_v")

# Bias stand-in outputs in V. IREF is 1 uA for each reference unit of dac6.
IREF_A = dac6.REFERENCE_UNITS * 1e-6
ICAS_A = 4e-6
VBN_V = IREF_A * 100e3
VCAS_V = ICAS_A * 200e3


def run_unit(run_dir, unit_case):
    return run_bench(run_dir, BENCH, [CASES / "bias.sp", CASES / unit_case], FIGURES)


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
    assert parse_figures(text, FIGURES) == {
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
        parse_figures(BROKEN[case], FIGURES)


def test_wrap_rejects_deck_without_title():
    print("wrapping a deck whose first line is a card, which must raise")
    with pytest.raises(BenchError):
        wrap_bench(".dc Vd 0.6 1.6 0.01\n.end\n", [])


# hold the bench's feeds to the block description

def test_bench_feeds_one_microamp_a_reference_unit():
    print(f"reading Iref and Icas of {BENCH.name}, {dac6.REFERENCE_UNITS} reference units in dac6")
    sources = {}
    for line in BENCH.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower() in ("iref", "icas"):
            sources[fields[0].lower()] = fields[3]
    print(sources)
    assert sources == {"iref": f"{dac6.REFERENCE_UNITS}u", "icas": f"{round(ICAS_A * 1e6)}u"}


# compare the bench with hand calculations

def test_unit_current_rising_with_drain(tmp_path):
    print("running the unit bench with a unit current that rises with D")
    figures = run_unit(tmp_path, "unit_rising.sp")

    # 2.5 uS * VBN + D / 1 MOhm, MID = D / 4
    check_figures(figures, {
        "unit_current_ua": 2.5 * VBN_V + 1.2 / 1.0,
        "unit_compliance_na": (1.6 - 0.6) / 1.0 * 1e3,
        "unit_mid_v": 0.6 * 250e3 / 1e6,
    })


def test_unit_current_falling_with_drain(tmp_path):
    print("running the unit bench with a unit current that falls with D")
    figures = run_unit(tmp_path, "unit_falling.sp")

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
        run_unit(tmp_path, "unit_shorted.sp")


def test_unit_without_mid_fails(tmp_path):
    print("running the unit bench with a unit that has no MID net, which must raise")
    with pytest.raises(BenchError, match="problem"):
        run_unit(tmp_path, "unit_no_mid.sp")


def test_missing_stand_in_fails(tmp_path):
    print("running the unit bench with a stand-in file that does not exist, which must raise")
    with pytest.raises(BenchError, match="missing"):
        run_unit(tmp_path, "unit_absent.sp")

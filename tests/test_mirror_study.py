# Mirror mismatch study

import math
from pathlib import Path

import numpy as np
import pytest

from kiepair.acm.fit import DeviceFit, Sweep
from kiepair.study import mirrors
from kiepair.study.mirrors import MirrorError, Structure

CASES = Path(__file__).resolve().parent / "cases" / "mirror_study"
PHI_T = 0.025


def made_up_fit(i_s, n=1.5, early=10.0, alpha=1.0):
    return DeviceFit(n=n, i_s=i_s, residual=0.01, n_peak=n, peak_level=1e-3, vt0=0.5, early=early, alpha=alpha,
                     phi_t=PHI_T)


# Prediction

def test_nfet_mirror_by_hand():
    print("1:4 nfet mirror of 2/2 units at i_f 8, n 1.5, phi_t 25 mV")
    # gm/ID = 2 / (1.5 x 0.025 x (1 + 3)) = 13.333 1/V. VT sigma of a 2/2 finger is
    # 3.356 mV / 2 x 1.024 x 1.0875 x 1.013 = 1.8929 mV, and the step between the mean
    # of four outputs and the input is that times sqrt(1.25), so sigma = 2.8217 %.
    structure = Structure("mirror", "nfet_mirror4", "nfet", 2, 2, 2e-6, 4)
    prediction = mirrors.predict(structure, made_up_fit(2e-6 / 8))
    assert prediction.level == pytest.approx(8)
    assert prediction.vt_sigma == pytest.approx(1.8929e-3, rel=1e-4)
    assert prediction.sigma == pytest.approx(2.8217e-2, rel=1e-4)


def test_pfet_mirror_has_no_geometry_factor():
    print("1:4 pfet mirror of 2/2 units at i_f 8")
    # 5.856 mV / 2 = 2.928 mV, times sqrt(1.25) and 13.333 1/V gives 4.3648 %
    structure = Structure("pmirror", "pfet_mirror4", "pfet", 2, 2, 2e-6, 4)
    prediction = mirrors.predict(structure, made_up_fit(2e-6 / 8))
    assert prediction.vt_sigma == pytest.approx(2.928e-3, rel=1e-6)
    assert prediction.sigma == pytest.approx(4.3648e-2, rel=1e-4)


def test_cascoded_mirror_by_hand():
    print("cascoded 1:1 mirror of 2/2 sources and 2/1 cascodes at i_f 8")
    # Sources: sqrt(2) x 1.8929 mV x 13.333 1/V = 3.5693 %. Cascodes: VT sigma of a 2/1
    # finger is 3.356 mV / sqrt(2) x 1.056 x 1.0875 x 1.027 = 2.7989 mV, times sqrt(2),
    # over n = 1.5 and times gds/ID = 1 / 10 V gives 0.026389 %.
    structure = Structure("cascode", "nfet_cascode", "nfet", 2, 2, 5e-6, 1, (2, 1))
    prediction = mirrors.predict(structure, made_up_fit(5e-6 / 8), made_up_fit(1e-6))
    assert prediction.source_sigma == pytest.approx(3.5693e-2, rel=1e-4)
    assert prediction.cascode_sigma == pytest.approx(2.6389e-4, rel=1e-3)
    assert prediction.sigma == pytest.approx(math.hypot(3.5693e-2, 2.6389e-4), rel=1e-4)
    with pytest.raises(MirrorError):
        mirrors.predict(structure, made_up_fit(5e-6 / 8))


def test_sweep_gm_over_id_at_a_current():
    print("gm/ID of a made-up sweep at 2 uA")
    gate = np.linspace(0.3, 0.9, 61)
    current = 1e-7 * np.exp((gate - 0.3) / 0.05)
    sweep = Sweep(gate, current, current / 0.05, current * 1e-3, PHI_T)
    assert mirrors.sweep_gm_over_id(sweep, 2e-6) == pytest.approx(20.0)
    with pytest.raises(MirrorError):
        mirrors.sweep_gm_over_id(sweep, 1.0)


def test_deviation_in_both_directions():
    assert mirrors.deviation(2.4, 3.0) == pytest.approx(-0.2)
    assert mirrors.deviation(3.0, 2.4) == pytest.approx(0.25)
    with pytest.raises(MirrorError):
        mirrors.deviation(2.4, 0.0)


# Reading signoff's mismatch lines

def test_parse_each_bench():
    print("mismatch lines of three benches")
    text = (CASES / "printed.txt").read_text()
    mirror = mirrors.parse_mismatch(text, "mirror")
    assert (mirror.low, mirror.high, mirror.sigma, mirror.digits) == (-7.5, 6.5, 3.10, 2)
    assert mirror.folder == "build/signoff/sim_mirror/spec"
    assert mirrors.parse_mismatch(text, "pmirror").sigma == 2.5
    cascode = mirrors.parse_mismatch(text, "cascode")
    assert (cascode.sigma, cascode.low) == (2.33, -6.4)
    assert mirrors.parse_mismatch(text, "cascode", figure="rout_mohm").sigma == 6.74


@pytest.mark.parametrize("name, bench, message", [
    ("garbled.txt", "mirror", "unreadable"),
    ("printed.txt", "pair", "no mismatch line"),
    ("other_corner.txt", "mirror", "no mismatch line"),
    ("twice.txt", "mirror", "2 mismatch lines"),
], ids=["garbled", "missing_bench", "other_corner", "twice"])
def test_parse_refuses(name, bench, message):
    print(f"{name} for {bench}")
    with pytest.raises(MirrorError, match=message):
        mirrors.parse_mismatch((CASES / name).read_text(), bench)


@pytest.mark.parametrize("line", ["mirror tt mismatch: error_pct=-7.3.1..6.6(sigma 3.02)",
                                  "mirror tt mismatch: error_pct=6.6..-7.3(sigma 3.02)",
                                  "mirror tt mismatch: error_pct=-7.3..6.6(sigma 0)",
                                  "mirror tt mismatch: error_pct=-7.3..6.6 (sigma 3.02)"],
                         ids=["two_points", "low_above_high", "zero_sigma", "space"])
def test_parse_refuses_garbled_numbers(line):
    with pytest.raises(MirrorError):
        mirrors.parse_mismatch(line, "mirror")


def test_parse_refuses_missing_figure():
    text = (CASES / "printed.txt").read_text()
    with pytest.raises(MirrorError, match="no gain"):
        mirrors.parse_mismatch(text, "mirror", figure="gain")


def test_parse_refuses_empty_output():
    with pytest.raises(MirrorError):
        mirrors.parse_mismatch("", "mirror")


# Second reading from the sample logs

def sample_logs(folder, values):
    for index, value in enumerate(values, 1):
        run = folder / "mirror" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: * run at tt\nNo. of Data Rows : 1\nerror_pct = {value!r}\n")


def test_sample_sigma_by_hand(tmp_path):
    print("three samples 1, 2 and 4")
    # mean 7/3, squared deviations 16/9 + 1/9 + 25/9 = 42/9, over 2 gives 7/3
    sample_logs(tmp_path, [1.0, 2.0, 4.0])
    assert mirrors.sample_sigma(tmp_path, "mirror", samples=3) == pytest.approx(math.sqrt(7 / 3))


def test_sample_sigma_refuses_missing_and_garbled_logs(tmp_path):
    sample_logs(tmp_path, [1.0, 2.0])
    with pytest.raises(MirrorError, match="can't read"):
        mirrors.sample_sigma(tmp_path, "mirror", samples=3)
    (tmp_path / "mirror" / "tt_sample_2" / "run.log").write_text("error_pct = two\n")
    with pytest.raises(MirrorError, match="not a number"):
        mirrors.sample_sigma(tmp_path, "mirror", samples=2)


def test_recomputed_sigma_must_round_to_the_printed_one():
    print("3.0169 and 3.0249 round to 3.02, 3.0251 and 3.0149 do not")
    printed = mirrors.parse_mismatch("mirror tt mismatch: error_pct=-7.3..6.6(sigma 3.02)", "mirror")
    mirrors.check_readings(printed, 3.0169)
    mirrors.check_readings(printed, 3.0249)
    for value in (3.0251, 3.0149):
        with pytest.raises(MirrorError):
            mirrors.check_readings(printed, value)


def test_sigma_band_of_100_samples():
    print("95 percent band of a sample sigma from 100 samples")
    # chi-square quantiles of 99 degrees of freedom: 73.361 and 128.422
    low, high = mirrors.sigma_band(100)
    assert low == pytest.approx(math.sqrt(73.361 / 99), abs=1e-3)
    assert high == pytest.approx(math.sqrt(128.422 / 99), abs=1e-3)
    for samples in (1, 2.5, True):
        with pytest.raises(ValueError):
            mirrors.sigma_band(samples)


# Command line

def test_command_fails_without_printed_lines(tmp_path, capsys):
    print("study command on an empty results folder")
    assert mirrors.main(["--results", str(tmp_path)]) == 1
    assert "mirror study FAIL" in capsys.readouterr().out
    (tmp_path / "clone_commit.txt").write_text("e1b780d\n")
    assert mirrors.main(["--results", str(tmp_path)]) == 1
    assert "signoff_mirror.txt" in capsys.readouterr().out

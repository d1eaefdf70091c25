# Checks of the ACM study's short form

import dataclasses
import math

import numpy as np
import pytest

from kiepair import spice
from kiepair.acm import fit, runs
from kiepair.study import acm as study


def made_up_study(gain_zero=1e-9):
    device = study.UNIT
    corner = runs.Corner("tt", "tt", 1.8, 27)
    device_fit = fit.DeviceFit(n=1.5, i_s=6e-8, residual=0.05, n_peak=1.48, peak_level=1.5e-3, vt0=0.6,
                               early=20.0, alpha=0.8, phi_t=corner.phi_t)
    mirror = runs.MirrorRun(device=device, corner=corner, current=np.array([6e-10, 6e-8]), vin=np.ones(2),
                            rout=np.ones(2), rin=np.ones(2), rin_op=np.ones(2), gain_offset=np.ones(2),
                            gain_beta=np.ones(2), gain_zero=np.array([gain_zero, -gain_zero / 2]),
                            gain_loaded=np.ones(2), gain_loaded_op=np.ones(2), gm_in=np.ones(2),
                            gate_capacitance=np.ones(2), input_capacitance=np.ones(2),
                            input_conductance=np.ones(2), frequency=np.ones(2), response=np.ones((2, 2)))
    return study.Study((0.01, 1.0), {(device, "tt"): device_fit}, {}, {(device, "tt"): mirror}, {},
                       {"tt": corner}, True)


def comparison(values):
    levels = np.array([0.01, 1.0])
    return study.Comparison("rin", study.UNIT, "tt", levels, np.array(values), np.ones(2), np.ones(2))


def test_finite_study_passes():
    print("checking a made-up study whose figures are all finite")
    study.check_finite(made_up_study(), [comparison([1.0, 2.0])], [], [("rin", "here", 1.0, 1.0, 0.0)])


def test_figure_that_is_not_finite_fails():
    print("checking a simulated value of NaN, a cross-check of inf and a fit of NaN")
    with pytest.raises(study.StudyError, match="simulated value is not finite"):
        study.check_finite(made_up_study(), [comparison([1.0, math.nan])], [], [])
    with pytest.raises(study.StudyError, match="cross-check rin"):
        study.check_finite(made_up_study(), [], [], [("rin", "here", 1.0, math.inf, 0.0)])
    broken = made_up_study()
    key = next(iter(broken.fits))
    broken.fits[key] = fit.DeviceFit(n=math.nan, i_s=6e-8, residual=0.05, n_peak=1.48, peak_level=1.5e-3, vt0=0.6,
                                     early=20.0, alpha=0.8, phi_t=0.0258)
    with pytest.raises(study.StudyError, match="fit of nfet 2/8"):
        study.check_finite(broken, [], [], [])


def test_distortion_row_that_is_not_finite_fails():
    row = dict(device=study.UNIT, level=1.0, hd2=1e-3, hd3=math.nan, model2=1e-3, model3=1e-5, floor2=1e-6,
               floor3=1e-7)
    with pytest.raises(study.StudyError, match="hd3 is not finite"):
        study.check_finite(made_up_study(), [], [row], [])


def test_zero_gain_just_past_its_limit():
    print(f"checking the mirror copies without offset against {study.ZERO_LIMIT:g}")
    inside = 0.99 * study.ZERO_LIMIT
    assert study.zero_gain(made_up_study(inside)) == pytest.approx(inside, rel=1e-9, abs=0)
    with pytest.raises(study.StudyError, match="without offset"):
        study.zero_gain(made_up_study(1.01 * study.ZERO_LIMIT))


def test_failed_run_fails_the_command(monkeypatch, capsys):
    def broken(*arguments):
        raise runs.RunError("can't read the corners of nokit.toml")

    monkeypatch.setattr(runs, "corners", broken)
    assert study.main(["--short", "--runs", "unused"]) == 1
    assert "ACM study FAIL: can't read the corners" in capsys.readouterr().out


def test_failed_fit_fails_the_command(monkeypatch, capsys, tmp_path):
    def flat(device, corner, folder):
        gate = np.linspace(0, 1.8, 50)
        current = 1e-9 * np.exp(gate)
        sweep = fit.Sweep(gate, current, current, current * 1e-3, corner.phi_t)
        return runs.SweepRun(device, corner, sweep, 4.148e-9, 0.9)

    monkeypatch.setattr(runs, "run_sweep", flat)
    assert study.main(["--short", "--runs", str(tmp_path)]) == 1
    assert "ACM study FAIL: fit of nfet 2/8 at tt" in capsys.readouterr().out


def test_run_folder_with_other_files_is_not_cleared(tmp_path):
    print("asking for a run in a folder that holds a file of its own")
    keep = tmp_path / "notes.txt"
    keep.write_text("kept")
    with pytest.raises(spice.RunError, match="not a run folder"):
        spice.run_batch(tmp_path, "title\n.end\n")
    assert keep.read_text() == "kept"


def test_run_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.RunError, match="ngspice is not on PATH"):
        spice.run_batch(tmp_path / "run", "title\n.end\n")


def test_noise_plateau_takes_the_deeper_dip_in_either_order():
    frequency = np.logspace(0, 6, 7)
    for density, where in (([9.0, 5.0, 3.0, 4.0, 2.0, 6.0, 8.0], 4), ([9.0, 5.0, 2.0, 4.0, 3.0, 6.0, 8.0], 2)):
        plateau = study.noise_plateau(frequency, np.array(density) * 1e-13)
        print(f"least density {plateau.density:.1e} at {plateau.frequency:g} Hz")
        assert plateau.density * 1e13 == pytest.approx(2.0, rel=1e-9, abs=0)
        assert plateau.frequency == pytest.approx(frequency[where])


def test_zero_gain_takes_the_larger_magnitude_in_either_order():
    first = made_up_study(4e-7)
    second = made_up_study(4e-7)
    key = next(iter(second.mirrors))
    second.mirrors[key] = dataclasses.replace(second.mirrors[key], gain_zero=second.mirrors[key].gain_zero[::-1] * -1)
    assert study.zero_gain(first) * 1e7 == pytest.approx(4.0, rel=1e-9, abs=0)
    assert study.zero_gain(second) * 1e7 == pytest.approx(4.0, rel=1e-9, abs=0)

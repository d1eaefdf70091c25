# ACM parameter fits on synthetic sweeps

import numpy as np
import pytest

from kiepair.acm import gm_over_id, inversion_level, output_resistance, thermal_voltage
from kiepair.acm.fit import FitError, Sweep, clean, fit_device, fit_early, fit_slope, peak_slope, threshold

PHI_T = thermal_voltage(27)
FIRST = dict(n=1.3, i_s=1.2e-7, vt0=0.45, early=12.0, alpha=0.9)
SECOND = dict(n=1.45, i_s=3e-9, vt0=0.62, early=7.5, alpha=1.0)
RELATIVE = 0.01

# A leakage this small moves the fits over i_f 0.01 to 100 by about 1e-5 and places the gm/ID peak near i_f 6e-4.
LEAKAGE = 1e-7


def synthetic(n, i_s, vt0, early, alpha):
    """A saturated sweep of the ACM model from 0 to 1.8 V in 1 mV steps, and its i_f."""
    gate = np.linspace(0.0, 1.8, 1801)
    level = inversion_level((gate - vt0) / n, PHI_T)
    current = i_s * (level + LEAKAGE)
    gm = i_s * level * gm_over_id(level, n, PHI_T)
    gds = 1 / output_resistance(level, i_s, early, alpha)
    return Sweep(gate, current, gm, gds, PHI_T), level


def subset(sweep, keep):
    return Sweep(sweep.gate[keep], sweep.current[keep], sweep.gm[keep], sweep.gds[keep], sweep.phi_t)


def replaced(sweep, **arrays):
    values = {name: getattr(sweep, name) for name in ("gate", "current", "gm", "gds")}
    values.update(arrays)
    return Sweep(phi_t=sweep.phi_t, **values)


@pytest.mark.parametrize("parameters", [FIRST, SECOND], ids=["first", "second"])
def test_recovers_parameters(parameters):
    sweep, _ = synthetic(**parameters)
    fit = fit_device(sweep)
    print(f"fitted {fit}")

    # Compare each parameter with the one that made the sweep
    for name in ("n", "i_s", "early", "alpha"):
        assert getattr(fit, name) == pytest.approx(parameters[name], rel=RELATIVE), name
    assert fit.vt0 == pytest.approx(parameters["vt0"], rel=RELATIVE)
    assert fit.n_peak == pytest.approx(parameters["n"], rel=RELATIVE)
    assert 1e-5 < fit.peak_level < 0.01
    assert fit.residual < 1e-3
    assert fit.phi_t == PHI_T


def test_parts_match_device_fit():
    sweep, _ = synthetic(**FIRST)
    fit = fit_device(sweep)
    print(f"comparing the parts with n {fit.n:.6f}, i_s {fit.i_s:.6g} A")

    assert fit_slope(sweep) == (fit.n, fit.i_s, fit.residual)
    assert peak_slope(sweep, fit.i_s) == (fit.n_peak, fit.peak_level)
    assert threshold(sweep, fit.i_s) == fit.vt0
    assert fit_early(sweep, fit.i_s) == (fit.early, fit.alpha)


def test_descending_sweep_fits_the_same():
    sweep, _ = synthetic(**FIRST)
    reversed_sweep = subset(sweep, slice(None, None, -1))
    print("fitting the sweep in both orders")

    assert np.array_equal(clean(reversed_sweep).gate, sweep.gate)
    assert fit_device(reversed_sweep) == fit_device(sweep)


def test_refuses_empty_sweep():
    empty = Sweep([], [], [], [], PHI_T)
    with pytest.raises(FitError, match="empty"):
        fit_device(empty)


def test_refuses_short_sweep():
    sweep, _ = synthetic(**FIRST)
    with pytest.raises(FitError, match="fewer than 5"):
        clean(subset(sweep, slice(0, 4)))


def test_refuses_unequal_lengths():
    sweep, _ = synthetic(**FIRST)
    with pytest.raises(FitError, match="differ in length"):
        fit_device(replaced(sweep, gds=sweep.gds[:-1]))


def test_refuses_nan_current():
    sweep, _ = synthetic(**FIRST)
    current = sweep.current.copy()
    current[900] = np.nan
    with pytest.raises(FitError, match="current holds a value that is not finite"):
        fit_device(replaced(sweep, current=current))


def test_refuses_zero_gm():
    sweep, _ = synthetic(**FIRST)
    gm = sweep.gm.copy()
    gm[900] = 0.0
    with pytest.raises(FitError, match="gm holds a value that is not above zero"):
        fit_device(replaced(sweep, gm=gm))


def test_refuses_repeated_gate():
    sweep, _ = synthetic(**FIRST)
    gate = sweep.gate.copy()
    gate[901] = gate[900]
    with pytest.raises(FitError, match="repeated"):
        fit_device(replaced(sweep, gate=gate))


def test_refuses_current_out_of_order():
    sweep, _ = synthetic(**FIRST)
    current = sweep.current.copy()
    current[[900, 901]] = current[[901, 900]]
    with pytest.raises(FitError, match="does not rise with gate voltage"):
        fit_device(replaced(sweep, current=current))


def test_refuses_sweep_above_the_peak():
    sweep, level = synthetic(**FIRST)
    strong = subset(sweep, level >= 1)
    with pytest.raises(FitError, match="no maximum inside the sweep: it peaks at the first point"):
        peak_slope(strong, FIRST["i_s"])
    with pytest.raises(FitError):
        fit_device(strong)


def test_refuses_sweep_short_of_high_end():
    sweep, level = synthetic(**FIRST)
    with pytest.raises(FitError, match="does not reach i_f 100"):
        fit_device(subset(sweep, level <= 50))


def test_refuses_sweep_short_of_low_end():
    sweep, level = synthetic(**FIRST)
    with pytest.raises(FitError, match="does not reach down to i_f 0.01"):
        fit_device(subset(sweep, level >= 0.02))


def test_refuses_sweep_spanning_too_few_decades():
    sweep, level = synthetic(**FIRST)
    with pytest.raises(FitError, match="too few"):
        fit_slope(subset(sweep, (level >= 0.1) & (level <= 50)))


def test_refuses_levels_outside_sweep():
    sweep, level = synthetic(**FIRST)
    narrow = subset(sweep, level <= 50)
    with pytest.raises(FitError, match="does not reach i_f 100"):
        fit_early(narrow, FIRST["i_s"])
    with pytest.raises(FitError, match="does not hold ID"):
        threshold(subset(sweep, level >= 5), FIRST["i_s"])


@pytest.mark.parametrize("low, high", [(100, 0.01), (1.0, 1.0), (0.0, 100), (-1.0, 100), (0.01, np.inf),
                                       (np.nan, 100)])
def test_refuses_bad_bounds(low, high):
    sweep, _ = synthetic(**FIRST)
    with pytest.raises(ValueError) as error:
        fit_device(sweep, low, high)
    assert not isinstance(error.value, FitError)


@pytest.mark.parametrize("n, refused", [(0.99, True), (1.01, False)])
def test_refuses_slope_factor_below_one(n, refused):
    # Build gm by hand, because the model itself refuses n below 1
    gate = np.linspace(0.0, 1.8, 1801)
    level = inversion_level((gate - 0.45) / n, PHI_T)
    current = 1.2e-7 * (level + LEAKAGE)
    gm = 1.2e-7 * level * 2 / (n * PHI_T * (1 + np.sqrt(1 + level)))
    sweep = Sweep(gate, current, gm, current / 12, PHI_T)
    print(f"fitting a sweep made with n = {n}")
    if refused:
        with pytest.raises(FitError, match="below 1"):
            fit_device(sweep)
    else:
        assert fit_device(sweep).n == pytest.approx(n, rel=0.01)

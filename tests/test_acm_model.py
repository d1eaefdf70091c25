# ACM model of the current mirror

import decimal
import math
from decimal import Decimal

import numpy as np
import pytest

from kiepair import acm

PHI_T = acm.thermal_voltage(27)
N = 4 / 3


def test_thermal_voltage_at_27_c():
    # k (300.15 K) / q
    assert acm.thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)


def test_eq8_at_if_1_by_hand():
    # -2 (sqrt(2) - 1) / 1 x 10 mV / (4/3 x 25.865 mV) = -0.828427 x 0.289983
    assert acm.gain_error_vt0(1, 0.010, N, PHI_T) == pytest.approx(-0.240, abs=5e-4)


def test_eq8_limits():
    weak = acm.gain_error_vt0_weak(0.010, N, PHI_T)
    assert weak == pytest.approx(-0.010 / (N * PHI_T))
    assert acm.gain_error_vt0(1e-6, 0.010, N, PHI_T) == pytest.approx(weak, rel=1e-6)

    strong = acm.gain_error_vt0_strong(1e6, 0.010, N, PHI_T)
    assert strong == pytest.approx(-2e-3 * 0.010 / (N * PHI_T))
    assert acm.gain_error_vt0(1e6, 0.010, N, PHI_T) == pytest.approx(strong, rel=2e-3)


def test_eq8_sign_follows_the_threshold_step():
    assert acm.gain_error_vt0(1, -0.010, N, PHI_T) == pytest.approx(0.240, abs=5e-4)


def test_eq5_pinch_off_at_source_when_if_is_3():
    assert acm.pinch_off(3, PHI_T) == pytest.approx(0, abs=1e-15)
    assert acm.pinch_off(3.1, PHI_T) > 0 > acm.pinch_off(2.9, PHI_T)


def test_eq5_inverse_round_trip():
    levels = np.logspace(-6, 4, 41)
    assert acm.inversion_level(acm.pinch_off(levels, PHI_T), PHI_T) == pytest.approx(levels, rel=1e-9, abs=0)
    assert acm.inversion_level(0, PHI_T) == pytest.approx(3)


def test_gm_over_id_limits():
    assert acm.gm_over_id(1e-8, N, PHI_T) == pytest.approx(1 / (N * PHI_T), rel=1e-8)
    # 2 / (n phi_t (1 + sqrt(9)))
    assert acm.gm_over_id(8, N, PHI_T) == pytest.approx(1 / (2 * N * PHI_T))


def test_eq6_and_eq7_by_hand():
    # 12 V / (1e-7 A x 10^0.9)
    assert acm.output_resistance(10, 1e-7, 12, alpha=0.9) == pytest.approx(12 / (1e-7 * 10 ** 0.9))
    assert acm.output_resistance(10, 1e-7, 12, gain=4) == pytest.approx(12 / (4e-7 * 10))

    # n phi_t / (2 Is (sqrt(1 + 3) - 1)) = n phi_t / (2 Is)
    assert acm.input_resistance(3, 1e-7, N, PHI_T) == pytest.approx(N * PHI_T / 2e-7)


def test_eq7_is_the_inverse_of_gm():
    # Rin = 1 / gm with gm = ID gm/ID
    level, i_s = 0.37, 2.5e-8
    gm = level * i_s * acm.gm_over_id(level, N, PHI_T)
    assert acm.input_resistance(level, i_s, N, PHI_T) == pytest.approx(1 / gm)


def test_eq9_is_flat():
    assert acm.gain_error_beta(np.array([0.01, 1, 100]), 0.01) == pytest.approx([0.01] * 3)


def test_eq11_by_hand_and_is_rin_over_rout():
    # -(4/3 x 25.865 mV) / (2 x 10 V) x 3 / (sqrt(4) - 1)
    assert acm.gain_error_rout(3, N, PHI_T, 10) == pytest.approx(-N * PHI_T / 20 * 3)

    level, i_s, early, alpha = 0.07, 4e-8, 15, 0.92
    ratio = acm.input_resistance(level, i_s, N, PHI_T) / acm.output_resistance(level, i_s, early, alpha)
    assert acm.gain_error_rout(level, N, PHI_T, early, alpha) == pytest.approx(-ratio)


def test_eq19_limits():
    # Compare in units of q Is, because the densities lie near 1e-32 A2/Hz
    i_s, level = 1e-7, 1e-6
    unit = acm.CHARGE * i_s
    print(f"eq. 19 at i_f {level:g} against 2 q I in each device")
    assert acm.noise_current(level, i_s) / unit == pytest.approx(4 * level, rel=1e-5, abs=0)

    # At i_f = 8: (27/3 - 9/2 + 1/6) / 8 = 0.5729
    print("eq. 19 at i_f 8 by hand, at unity gain and at a gain of 4")
    assert acm.noise_current(8, i_s) / unit == pytest.approx(32 * (9 - 4.5 + 1 / 6) / 8, rel=1e-12, abs=0)
    assert acm.noise_current(8, i_s, gain=4) / unit == pytest.approx(32 * 1.25 * (9 - 4.5 + 1 / 6) / 8 / 2,
                                                                     rel=1e-12, abs=0)


def exact_eq19(level, i_s):
    """Eq. 19 at unity gain in its printed form, in 50-digit decimals of the given floats."""
    with decimal.localcontext() as context:
        context.prec = 50
        level = Decimal(level)
        one = Decimal(1)
        bracket = ((one + level) ** Decimal("1.5") / 3 - (one + level) / 2 + one / 6) / level
        return 32 * Decimal(acm.CHARGE) * Decimal(i_s) * bracket


@pytest.mark.parametrize("level", [1e-6, 1e-3, 1.0, 100.0])
def test_eq19_against_50_digit_decimals(level):
    i_s = 1e-7
    exact = exact_eq19(level, i_s)
    found = acm.noise_current(level, i_s)
    print(f"eq. 19 at i_f {level:g}: {found:.15e} against {float(exact):.15e} A2/Hz")
    assert float(Decimal(found) / exact) == pytest.approx(1, rel=0, abs=1e-12)


def test_eq21_and_mobility_by_hand():
    cox = acm.oxide_capacitance(4.148e-9)
    assert cox == pytest.approx(8.325e-3, rel=1e-3)

    # Is per square = n mu Cox phi_t^2 / 2
    mu = acm.mobility(0.5 * N * 0.03 * cox * PHI_T ** 2, N, PHI_T, cox)
    assert mu == pytest.approx(0.03)

    # mu n phi_t / (2 pi L^2) (sqrt(4) - 1) at L = 1.2 um
    expected = 0.03 * N * PHI_T / (2 * math.pi * 1.2e-6 ** 2)
    assert acm.bandwidth(3, 0.03, N, PHI_T, 1.2e-6) == pytest.approx(expected)


def test_eq22_at_if_3_is_vt0():
    assert acm.input_voltage(3, 0.45, N, PHI_T) == pytest.approx(0.45)
    assert acm.input_voltage(30, 0.45, N, PHI_T) > 0.45 > acm.input_voltage(0.3, 0.45, N, PHI_T)


def test_eq24_to_eq26_by_hand():
    delta, level, depth = -0.010, 1.0, 0.5
    assert acm.output_level(level, delta, N, PHI_T) == pytest.approx(1 + 2 / (N * PHI_T) * (math.sqrt(2) - 1) * 0.010)

    # 10 mV / (8 n phi_t) x 1 / 2^1.5 x 0.5 and 10 mV / (32 n phi_t) x 1 / 2^2.5 x 0.25
    assert acm.second_harmonic(level, delta, N, PHI_T, depth) == pytest.approx(-0.010 / (8 * N * PHI_T) / 2 ** 1.5 * 0.5)
    assert acm.third_harmonic(level, delta, N, PHI_T, depth) == pytest.approx(-0.010 / (32 * N * PHI_T) / 2 ** 2.5 * 0.25)


def test_eq25_eq26_from_a_series_of_eq24():
    # Drive eq. 24 with a sine and read its harmonics against the input amplitude,
    # which eq. 25 and eq. 26 take for the output fundamental
    delta, level, depth = -0.010, 2.0, 0.2
    phase = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    output = acm.output_level(level * (1 + depth * np.sin(phase)), delta, N, PHI_T)
    spectrum = np.abs(np.fft.rfft(output)) / len(phase) * 2
    amplitude = level * depth
    assert spectrum[2] / amplitude == pytest.approx(abs(acm.second_harmonic(level, delta, N, PHI_T, depth)), rel=0.03)
    assert spectrum[3] / amplitude == pytest.approx(abs(acm.third_harmonic(level, delta, N, PHI_T, depth)), rel=0.03)

    # The output fundamental grows by the small-signal gain of eq. 24, 1 - dVT / (n phi_t sqrt(1 + i_f))
    assert spectrum[1] / amplitude == pytest.approx(1 - delta / (N * PHI_T * math.sqrt(1 + level)), rel=1e-3)


@pytest.mark.parametrize("function, arguments", [
    (acm.gain_error_vt0, dict(delta_vt0=0.01, n=N, phi_t=PHI_T)),
    (acm.gain_error_beta, dict(delta_beta=0.01)),
    (acm.gain_error_rout, dict(n=N, phi_t=PHI_T, early=10)),
    (acm.noise_current, dict(i_s=1e-7)),
    (acm.bandwidth, dict(mu=0.03, n=N, phi_t=PHI_T, length=1.2e-6)),
    (acm.input_voltage, dict(vt0=0.45, n=N, phi_t=PHI_T)),
    (acm.output_resistance, dict(i_s=1e-7, early=10)),
    (acm.input_resistance, dict(i_s=1e-7, n=N, phi_t=PHI_T)),
    (acm.second_harmonic, dict(delta_vt=0.01, n=N, phi_t=PHI_T, depth=0.5)),
    (acm.third_harmonic, dict(delta_vt=0.01, n=N, phi_t=PHI_T, depth=0.5)),
])
def test_refuses_bad_levels(function, arguments):
    print(f"checking the limits of {function.__name__}")
    assert np.isfinite(function(1e-12, **arguments))
    for level in (0, -1e-12, math.nan, math.inf, "garbled", None):
        with pytest.raises(ValueError, match="i_f"):
            function(level, **arguments)
    with pytest.raises(ValueError, match="i_f"):
        function(np.array([1.0, 0.0]), **arguments)


@pytest.mark.parametrize("function, arguments, name", [
    (acm.gain_error_vt0, dict(delta_vt0=0.01, n=None, phi_t=PHI_T), "n"),
    (acm.gain_error_rout, dict(n=N, phi_t=PHI_T, early=None), "early"),
    (acm.gain_error_rout, dict(n=N, phi_t=PHI_T, early=10, alpha=None), "alpha"),
    (acm.noise_current, dict(i_s=None), "i_s"),
    (acm.bandwidth, dict(mu=None, n=N, phi_t=PHI_T, length=1.2e-6), "mu"),
    (acm.input_voltage, dict(vt0=None, n=N, phi_t=PHI_T), "vt0"),
    (acm.gain_error_beta, dict(delta_beta=math.nan), "delta_beta"),
    (acm.second_harmonic, dict(delta_vt=0.01, n=N, phi_t=PHI_T, depth=0), "depth"),
])
def test_refuses_a_missing_fit(function, arguments, name):
    with pytest.raises(ValueError, match=rf"\b{name}\b"):
        function(1.0, **arguments)


def test_slope_factor_just_below_1_fails():
    assert acm.gain_error_vt0(1, 0.01, 1.0, PHI_T) < 0
    with pytest.raises(ValueError, match=r"\bn\b"):
        acm.gain_error_vt0(1, 0.01, 0.999, PHI_T)
    with pytest.raises(ValueError, match="phi_t"):
        acm.gm_over_id(1, N, 0)

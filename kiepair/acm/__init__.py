# All-region (ACM) model of the simple current mirror

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
EPSILON_OX = 3.9 * 8.8541878128e-12


def _finite(name, value):
    if value is None:
        raise ValueError(f"{name} is missing, fit the device first")
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return array if array.ndim else float(array)


def _positive(name, value):
    number = _finite(name, value)
    if np.any(np.asarray(number) <= 0):
        raise ValueError(f"{name} must be above 0, not {value!r}")
    return number


def _level(i_f):
    return _positive("i_f", i_f)


def _slope(n):
    n = _finite("n", n)
    if n < 1:
        raise ValueError(f"n must be at least 1, not {n!r}")
    return n


def thermal_voltage(temp_c):
    """kT/q in V at temp_c degrees Celsius."""
    kelvin = _finite("temp_c", temp_c) + KELVIN
    if np.any(kelvin <= 0):
        raise ValueError(f"temp_c must lie above absolute zero, not {temp_c!r}")
    return BOLTZMANN * kelvin / CHARGE


def oxide_capacitance(tox):
    """Gate oxide capacitance per area in F/m2 for an oxide tox m thick."""
    return EPSILON_OX / _positive("tox", tox)


def pinch_off(i_f, phi_t):
    """VP - VS (or VP - VD with i_r) in V, eq. 5."""
    i_f = _level(i_f)
    phi_t = _positive("phi_t", phi_t)
    root = np.sqrt(1 + i_f)
    return phi_t * (root - 2 + np.log(root - 1))


def inversion_level(vp_minus_vs, phi_t):
    """The i_f at which VP - VS is vp_minus_vs, the inverse of eq. 5."""
    target = _finite("vp_minus_vs", vp_minus_vs) / _positive("phi_t", phi_t)

    # Solve u - 1 + ln(u) = target for u = sqrt(1 + i_f) - 1 by Newton steps on ln(u)
    log_u = np.where(target > 1, np.log(np.maximum(target, 1.0)), target + 1)
    for _ in range(60):
        u = np.exp(log_u)
        step = (u - 1 + log_u - target) / (u + 1)
        log_u = log_u - step
        if np.all(np.abs(step) < 1e-14):
            break
    u = np.exp(log_u)
    return u * (u + 2)


def gm_over_id(i_f, n, phi_t):
    """gm/ID in 1/V of a saturated device."""
    i_f = _level(i_f)
    return 2 / (_slope(n) * _positive("phi_t", phi_t) * (1 + np.sqrt(1 + i_f)))


def output_resistance(i_f, i_s, early, alpha=1.0, gain=1.0):
    """Rout in Ohm of the output device, eq. 6, with early = L V_A in V and i_s of the input device."""
    i_f = _level(i_f)
    return _positive("early", early) / (_positive("gain", gain) * _positive("i_s", i_s)
                                        * i_f ** _positive("alpha", alpha))


def input_resistance(i_f, i_s, n, phi_t):
    """Rin in Ohm of the diode-connected input, eq. 7."""
    i_f = _level(i_f)
    return _slope(n) * _positive("phi_t", phi_t) / (2 * _positive("i_s", i_s) * (np.sqrt(1 + i_f) - 1))


def gain_error_vt0(i_f, delta_vt0, n, phi_t):
    """Current gain error from a threshold step delta_vt0 = VT2 - VT1 in V, eq. 8."""
    i_f = _level(i_f)
    delta_vt0 = _finite("delta_vt0", delta_vt0)
    return -2 * (np.sqrt(1 + i_f) - 1) / i_f * delta_vt0 / (_slope(n) * _positive("phi_t", phi_t))


def gain_error_vt0_weak(delta_vt0, n, phi_t):
    """The weak-inversion limit of eq. 8, for i_f << 1.

    The paper's text conversion garbles this line and prints it under i_f >> 1,
    the condition of the strong-inversion limit.
    """
    return -_finite("delta_vt0", delta_vt0) / (_slope(n) * _positive("phi_t", phi_t))


def gain_error_vt0_strong(i_f, delta_vt0, n, phi_t):
    """The strong-inversion limit of eq. 8."""
    i_f = _level(i_f)
    return -2 / np.sqrt(i_f) * _finite("delta_vt0", delta_vt0) / (_slope(n) * _positive("phi_t", phi_t))


def gain_error_beta(i_f, delta_beta):
    """Current gain error from a relative beta step delta_beta, eq. 9, the same at every i_f."""
    i_f = _level(i_f)
    return _finite("delta_beta", delta_beta) + 0 * i_f


def gain_error_rout(i_f, n, phi_t, early, alpha=1.0):
    """Current gain error of a mirror loaded by a second identical mirror, eq. 11."""
    i_f = _level(i_f)
    return (-_slope(n) * _positive("phi_t", phi_t) / (2 * _positive("early", early))
            * i_f ** _positive("alpha", alpha) / (np.sqrt(1 + i_f) - 1))


def noise_current(i_f, i_s, gain=1.0):
    """Input-referred thermal noise current density in A2/Hz, eq. 19, whose kT/q has gone into i_s."""
    i_f = _level(i_f)
    gain = _positive("gain", gain)

    # Take the bracket as i_f (2 s + 1) / (6 (s + 1)^2) with s = sqrt(1 + i_f). The printed
    # ((1 + i_f)^1.5 / 3 - (1 + i_f) / 2 + 1 / 6) / i_f is equal but loses digits to cancellation
    # at small i_f, 1.3e-4 of the value at i_f = 1e-6.
    root = np.sqrt(1 + i_f)
    charge = i_f * (2 * root + 1) / (6 * (root + 1) ** 2)
    return 16 * CHARGE * _positive("i_s", i_s) * (1 + 1 / gain) * charge


def mobility(i_s_square, n, phi_t, cox):
    """Low-field mobility in m2/Vs from the normalization current per square, eq. 3."""
    return 2 * _positive("i_s_square", i_s_square) / (_slope(n) * _positive("cox", cox)
                                                      * _positive("phi_t", phi_t) ** 2)


def bandwidth(i_f, mu, n, phi_t, length, gain=1.0):
    """-3 dB bandwidth in Hz of the current gain, eq. 21 as printed, with length in m."""
    return _slope(n) * bandwidth_eq20(i_f, mu, phi_t, length, gain)


def bandwidth_eq20(i_f, mu, phi_t, length, gain=1.0):
    """-3 dB bandwidth in Hz of the current gain from eq. 20, with length in m.

    Eq. 20 is gm1/(2 pi C_in). With the ACM gm of eqs. 3 and 7, mu Cox phi_t
    (W/L)(sqrt(1 + i_f) - 1), and the paper's C_in = Cox W L (1 + A_I)/2 of
    section 2.4, it is mu phi_t (sqrt(1 + i_f) - 1)/((1 + A_I) pi L^2). The
    printed eq. 21 is n times this.
    """
    i_f = _level(i_f)
    return (_positive("mu", mu) * _positive("phi_t", phi_t)
            / ((1 + _positive("gain", gain)) * math.pi * _positive("length", length) ** 2)
            * (np.sqrt(1 + i_f) - 1))


def input_voltage(i_f, vt0, n, phi_t):
    """Lowest input voltage V_GS of the mirror in V, eq. 22."""
    i_f = _level(i_f)
    root = np.sqrt(1 + i_f)
    return _finite("vt0", vt0) + _slope(n) * _positive("phi_t", phi_t) * (root - 2 + np.log(root - 1))


def output_level(i_f1, delta_vt, n, phi_t):
    """Inversion level of the output device with a threshold step delta_vt, eq. 24."""
    i_f1 = _positive("i_f1", i_f1)
    return i_f1 - 2 / (_slope(n) * _positive("phi_t", phi_t)) * (np.sqrt(1 + i_f1) - 1) * _finite("delta_vt", delta_vt)


def second_harmonic(i_f, delta_vt, n, phi_t, depth):
    """HD2 of the output current, eq. 25, with depth = (input amplitude) / (input bias)."""
    i_f = _level(i_f)
    return (_finite("delta_vt", delta_vt) / (8 * _slope(n) * _positive("phi_t", phi_t))
            * i_f / (1 + i_f) ** 1.5 * _positive("depth", depth))


def third_harmonic(i_f, delta_vt, n, phi_t, depth):
    """HD3 of the output current, eq. 26.

    The paper's text conversion prints the denominator as (1 + i_f)^5. The third
    derivative of sqrt(1 + i_f) in eq. 24 gives (1 + i_f)^(5/2), which is used here.
    """
    i_f = _level(i_f)
    return (_finite("delta_vt", delta_vt) / (32 * _slope(n) * _positive("phi_t", phi_t))
            * i_f ** 2 / (1 + i_f) ** 2.5 * _positive("depth", depth) ** 2)

# Readings of the ACM study

import math

import numpy as np
import pytest

from kiepair import acm, spice
from kiepair.acm import fit, gm_over_id, inversion_level, output_resistance, runs, thermal_voltage
from kiepair.acm.fit import DeviceFit, Sweep
from kiepair.study import acm as study
from kiepair.study import rst_table, run_pool
from kiepair.study.acm import StudyError

PHI_T = thermal_voltage(27)
MADE_UP = runs.Corner("nokit", "nokit", 1.8, 27)


def subcircuit(text, name):
    """The lines between .subckt name and its .ends."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].strip() == ".ends")
    return lines[start + 1:end]


def ramp(early, i_s, n, vt0):
    """A saturated sweep of the ACM model with alpha 1, and its i_f."""
    gate = np.linspace(0.0, 1.8, 1801)
    level = inversion_level((gate - vt0) / n, PHI_T)
    current = i_s * level
    gm = current * gm_over_id(level, n, PHI_T)
    gds = 1 / output_resistance(level, i_s, early, 1.0)
    return Sweep(gate, current, gm, gds, PHI_T), level


def slope_fit(n, n_peak):
    return DeviceFit(n=n, i_s=1e-7, residual=1e-4, n_peak=n_peak, peak_level=1e-3, vt0=0.45, early=10.0,
                     alpha=1.0, phi_t=PHI_T)


# Deviation

def test_deviation_by_hand():
    print("deviation of 2.5 against 2 and of -2.5 against -2")
    assert study.deviation(2.0, 2.5) == pytest.approx(0.25)
    assert study.deviation(-2.0, -2.5) == pytest.approx(-0.25)
    assert study.deviation([2.0, -2.0], [2.5, -2.5]) == pytest.approx([0.25, -0.25])


@pytest.mark.parametrize("simulated, model", [([1.0, 2.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 1.0]),
                                              ([1.0, 2.0], [np.nan, 2.0]), ([0.0, 1.0], [0.1, 1.0])],
                         ids=["unequal", "empty", "nan_simulated", "nan_model", "zero_simulated"])
def test_deviation_refuses_bad_input(simulated, model):
    with pytest.raises(StudyError):
        study.deviation(simulated, model)


# Largest and smallest

def test_largest_and_smallest_keep_sign_and_level():
    print("largest and smallest of -0.3 and 0.2 in both orders")
    levels = [0.1, 1.0]
    assert study.largest(levels, [-0.3, 0.2]) == (-0.3, 0.1)
    assert study.largest(levels, [0.2, -0.3]) == (-0.3, 1.0)
    assert study.smallest(levels, [-0.3, 0.2]) == (0.2, 1.0)
    assert study.smallest(levels, [0.2, -0.3]) == (0.2, 0.1)


@pytest.mark.parametrize("function", [study.largest, study.smallest], ids=["largest", "smallest"])
@pytest.mark.parametrize("levels, values", [([], []), ([0.1, 1.0], [0.2, np.nan]), ([0.1, 1.0], [0.2])],
                         ids=["empty", "nan", "unequal"])
def test_largest_and_smallest_refuse_bad_input(function, levels, values):
    with pytest.raises(StudyError):
        function(levels, values)


# Corner frequency

def test_corner_frequency_of_single_pole():
    pole = 12.3e3
    frequency = np.logspace(0, 10, 201)
    response = np.abs(1 / (1 + 1j * frequency / pole))
    corner = study.corner_frequency(frequency, response)
    print(f"-3 dB at {corner:.6g} Hz for a pole at {pole:g} Hz")

    # A half-amplitude rule would land at sqrt(3) times the pole
    assert corner == pytest.approx(pole, rel=0.01)
    assert corner != pytest.approx(pole * math.sqrt(3), rel=0.1)
    assert corner != pytest.approx(pole * 2, rel=0.1)


def test_corner_frequency_refuses_flat_response():
    frequency = np.logspace(0, 3, 31)
    response = np.abs(1 / (1 + 1j * frequency / 1e6))
    with pytest.raises(StudyError, match="stays above -3 dB"):
        study.corner_frequency(frequency, response)


@pytest.mark.parametrize("frequency, response", [
    ([1.0, 10.0, 100.0], [1.0, -0.5, 0.1]),
    ([1.0, 10.0, 100.0], [1.0, 0.0, 0.1]),
    ([1.0, 10.0, 100.0], [1.0, np.nan, 0.1]),
    ([100.0, 10.0, 1.0], [1.0, 0.5, 0.1]),
], ids=["negative", "zero", "nan", "falling_frequency"])
def test_corner_frequency_refuses_bad_input(frequency, response):
    with pytest.raises(StudyError):
        study.corner_frequency(frequency, response)


# Noise plateau

WHITE = 1e-13
FLICKER_CORNER = 2e3
HIGH_RISE = 50e6
NOISE_FREQUENCY = np.logspace(0, 10, 101)


def spectrum(flicker_corner=FLICKER_CORNER, frequency=NOISE_FREQUENCY):
    return np.sqrt(WHITE ** 2 * (1 + flicker_corner / frequency)) * (1 + (frequency / HIGH_RISE) ** 2) ** 0.5


def test_noise_plateau_of_made_up_spectrum():
    plateau = study.noise_plateau(NOISE_FREQUENCY, spectrum())
    print(f"white level {plateau.density:.4g} at {plateau.frequency:.4g} Hz, corner {plateau.corner:.4g} Hz")

    assert plateau.density / WHITE == pytest.approx(1.0, rel=0.02)
    assert plateau.density >= WHITE
    assert FLICKER_CORNER < plateau.frequency < HIGH_RISE
    assert plateau.corner == pytest.approx(FLICKER_CORNER, rel=0.1)


@pytest.mark.parametrize("density", [
    WHITE * np.sqrt(1 + FLICKER_CORNER / NOISE_FREQUENCY),
    WHITE * np.sqrt(1 + (NOISE_FREQUENCY / HIGH_RISE) ** 2),
], ids=["least_at_top", "least_at_bottom"])
def test_noise_plateau_refuses_least_at_an_end(density):
    with pytest.raises(StudyError, match="no minimum inside"):
        study.noise_plateau(NOISE_FREQUENCY, density)


def test_noise_plateau_refuses_missing_flicker_rise():
    print("flicker at 0.5 Hz stays within 3 dB of the white level at 1 Hz")
    with pytest.raises(StudyError, match="no flicker corner"):
        study.noise_plateau(NOISE_FREQUENCY, spectrum(flicker_corner=0.5))


@pytest.mark.parametrize("spoil", [np.nan, 0.0, -WHITE], ids=["nan", "zero", "negative"])
def test_noise_plateau_refuses_bad_density(spoil):
    density = spectrum()
    density[50] = spoil
    with pytest.raises(StudyError):
        study.noise_plateau(NOISE_FREQUENCY, density)


# Harmonics

def test_harmonic_ratios_of_made_up_waveform():
    phase = 2 * np.pi * np.arange(512) / 512
    wave = 3e-6 + 1e-6 * np.sin(phase) + 2.5e-9 * np.cos(2 * phase + 0.7) + 4e-11 * np.sin(3 * phase - 0.2)
    second, third = study.harmonic_ratios(wave)
    print(f"HD2 {second:.6e}, HD3 {third:.6e}")
    assert second == pytest.approx(2.5e-3, rel=1e-3)
    assert third == pytest.approx(4e-5, rel=1e-3)


@pytest.mark.parametrize("samples", [np.ones(7), np.r_[np.sin(np.linspace(0, 6, 63)), np.nan]],
                         ids=["too_few", "nan"])
def test_harmonic_ratios_refuse_bad_samples(samples):
    with pytest.raises(StudyError):
        study.harmonic_ratios(samples)


def test_harmonics_of_sum_of_sines():
    phase = 2 * np.pi * np.arange(64) / 64
    wave = 0.5 + 2.0 * np.sin(phase) + 0.3 * np.sin(2 * phase + 1.1) + 0.05 * np.cos(3 * phase)
    amplitudes = runs.harmonics(wave, 3)
    print(f"amplitudes {amplitudes}")
    assert amplitudes == pytest.approx([2.0, 0.3, 0.05], rel=1e-9)


@pytest.mark.parametrize("samples", [np.ones((8, 8)), np.ones(7), np.r_[np.ones(15), np.nan]],
                         ids=["two_d", "too_few", "nan"])
def test_harmonics_refuse_bad_samples(samples):
    with pytest.raises(ValueError):
        runs.harmonics(samples, 3)


# Cross-checks

def test_check_cross_inside_tolerance():
    share = study.check_cross("made_up", 1.0, 1.0099, tolerance=0.01)
    print(f"second reading off by {share * 100:+.3f} %")
    assert share == pytest.approx(0.0099, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, 1.0101), (1.0, 0.9899), (0.0, 1.0), (1.0, np.nan),
                                           (np.nan, 1.0)],
                         ids=["high", "low", "zero_first", "nan_second", "nan_first"])
def test_check_cross_refuses(first, second):
    with pytest.raises(StudyError):
        study.check_cross("made_up", first, second, tolerance=0.01)


def test_check_cross_uses_tolerance_of_its_kind():
    limit = study.CROSS_TOLERANCE["bandwidth"]
    assert study.check_cross("bandwidth", 1.0, 1 + limit / 2) == pytest.approx(limit / 2)
    with pytest.raises(StudyError):
        study.check_cross("bandwidth", 1.0, 1 + limit * 1.5)


def test_check_cross_unknown_name_without_tolerance():
    assert "made_up" not in study.CROSS_TOLERANCE
    with pytest.raises(KeyError):
        study.check_cross("made_up", 1.0, 1.0)


# Slope range

def test_check_slope_inside_range():
    low, high = study.SLOPE_RANGE
    study.check_slope(slope_fit((low + high) / 2, low + 0.01), "made-up fit")
    study.check_slope(slope_fit(high, low), "made-up fit")


def test_check_slope_refuses_n_above_range():
    low, high = study.SLOPE_RANGE
    with pytest.raises(StudyError, match=r"made-up fit: n is ") as error:
        study.check_slope(slope_fit(high + 0.001, (low + high) / 2), "made-up fit")
    print(error.value)
    assert "peak" not in str(error.value)


def test_check_slope_refuses_peak_below_range():
    low, high = study.SLOPE_RANGE
    with pytest.raises(StudyError, match="n at the gm/ID peak is ") as error:
        study.check_slope(slope_fit((low + high) / 2, low - 0.001), "made-up fit")
    print(error.value)


# Early voltage with alpha 1

def test_early_alpha1_of_synthetic_sweep():
    sweep, _ = ramp(early=7.5, i_s=3e-9, n=1.45, vt0=0.62)
    early, alpha = fit.fit_early(sweep, 3e-9, alpha=1.0)
    print(f"early {early:.6g} V against 7.5 V")
    assert alpha == 1.0
    assert early == pytest.approx(7.5, rel=0.005)


def test_early_alpha1_refuses_short_sweep():
    sweep, level = ramp(early=7.5, i_s=3e-9, n=1.45, vt0=0.62)
    keep = level <= 50
    short = Sweep(sweep.gate[keep], sweep.current[keep], sweep.gm[keep], sweep.gds[keep], PHI_T)
    with pytest.raises(fit.FitError, match="does not reach i_f 100"):
        fit.fit_early(short, 3e-9, alpha=1.0)


def test_early_refuses_an_alpha_of_zero():
    sweep, _ = ramp(early=7.5, i_s=3e-9, n=1.45, vt0=0.62)
    with pytest.raises(ValueError, match="alpha"):
        fit.fit_early(sweep, 3e-9, alpha=0.0)


# Current floor

def test_floor_end_at_the_foot_of_the_last_flat_step():
    # The last step that fails to rise runs from point 1 to point 2, and from point 2 on the current rises
    start = runs.floor_end([1e-12, 1e-12, 0.99e-12, 1.2e-12, 2e-12, 5e-12])
    print(f"sweep starts at point {start}")
    assert start == 2


def test_floor_end_ignores_dip_above_floor():
    assert runs.floor_end([1e-12, 2e-12, 5e-12, 4e-12, 9e-12]) == 0


def test_floor_end_of_rising_current():
    assert runs.floor_end(np.logspace(-12, -4, 50)) == 0


# Table files

def test_read_tables_of_two_blocks(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency  inoise_spectrum\n 1.0e+00  3.0e-12\n 1.0e+01  1.5e-12\n"
                    " frequency  inoise_spectrum\n 1.0e+00  4.0e-12\n 1.0e+01  2.0e-12\n")
    blocks = spice.read_tables(path)
    print(f"read {len(blocks)} blocks")
    assert blocks == [(["frequency", "inoise_spectrum"], [[1.0, 3e-12], [10.0, 1.5e-12]]),
                      (["frequency", "inoise_spectrum"], [[1.0, 4e-12], [10.0, 2e-12]])]


@pytest.mark.parametrize("text", [
    None,
    " frequency  inoise_spectrum\n 1.0e+00  3.0e-12  7.0\n",
    " frequency  inoise_spectrum\n 1.0e+00  nan\n",
    " 1.0e+00  3.0e-12\n frequency  inoise_spectrum\n 1.0e+01  1.5e-12\n",
    " frequency  inoise_spectrum\n 1.0e+00  3.0e-12\n frequency  inoise_spectrum\n",
], ids=["missing", "wrong_count", "nan", "numbers_first", "header_without_rows"])
def test_read_tables_refuses_bad_file(tmp_path, text):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.RunError):
        spice.read_tables(path)


# Devices and decks

@pytest.mark.parametrize("arguments", [("nokit", 2, 1), ("xfet", 2, 1), ("nfet", 0, 1), ("nfet", -2, 1),
                                       ("nfet", np.nan, 1), ("nfet", 2, 0), ("nfet", 2, 1, 0)],
                         ids=["nokit", "xfet", "zero_width", "negative_width", "nan_width", "zero_length",
                              "zero_fingers"])
def test_device_refuses(arguments):
    with pytest.raises(ValueError):
        runs.Device(*arguments)


@pytest.mark.parametrize("device, currents", [(runs.Device("pfet", 2, 1), [1e-7]),
                                              (runs.Device("nfet", 2, 1), []),
                                              (runs.Device("nfet", 2, 1), [1e-7, 0.0]),
                                              (runs.Device("nfet", 2, 1), [-1e-7])],
                         ids=["pfet", "empty", "zero", "negative"])
def test_mirror_deck_refuses(device, currents):
    with pytest.raises(ValueError):
        runs.mirror_deck(device, MADE_UP, currents, 1e-7)


@pytest.mark.parametrize("depth, points", [(0.0, 512), (0.25, 15)], ids=["zero_depth", "few_points"])
def test_distortion_deck_refuses(depth, points):
    with pytest.raises(ValueError):
        runs.distortion_deck(runs.Device("nfet", 2, 1), MADE_UP, 1e-7, depth, 1e3, points)


def test_decks_place_each_finger_once():
    device = runs.Device("nfet", 3, 1, 3)
    corner = runs.corners()[study.NOISE_CORNER]
    mirror = runs.mirror_deck(device, corner, [1e-8, 1e-7], 1e-7)
    distortion = runs.distortion_deck(device, corner, 1e-7, 0.25, 1e3, 64)
    print(f"decks of {device.label} at {corner.name}")

    # Title lines
    assert mirror.splitlines()[0] == f"{device.label} mirror at {corner.name}"
    assert distortion.splitlines()[0] == f"{device.label} mirror distortion at {corner.name}"

    # Fingers of each subcircuit
    for text, names in ((mirror, ("mos", "mosbeta")), (distortion, ("mos",))):
        for name in names:
            fingers = [line.split()[0] for line in subcircuit(text, name) if line.startswith("Xf")]
            assert fingers == ["Xf1", "Xf2", "Xf3"], name


# Corner files

def test_corners_of_two_tables(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "first"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n\n'
                    '[[corner]]\nname = "second"\nprocess = "nokit"\nvdd = 1.62\ntemp = 125\n')
    found = runs.corners(path)
    print(f"corners {', '.join(found)}")
    assert found == {"first": runs.Corner("first", "nokit", 1.8, 27.0),
                     "second": runs.Corner("second", "nokit", 1.62, 125.0)}


@pytest.mark.parametrize("text", [
    'kit = "nokit"\n',
    "corner = []\n",
    '[[corner]]\nname = "first"\nprocess = "nokit"\ntemp = 27\n',
    "[[corner]\nname = first\n",
], ids=["no_corner", "empty_corner_list", "no_vdd", "garbled"])
def test_corners_refuse_bad_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(runs.RunError):
        runs.corners(path)


# Sections of the sizing step

def _sections(tmp_path, texts):
    paths = []
    for name, text in texts.items():
        path = tmp_path / name / "section.rst"
        path.parent.mkdir()
        path.write_text(text)
        paths.append(path)
    return paths


def test_sizing_sections_are_taken_in_order_without_their_comment(tmp_path):
    print("three sections made at commit abc1234")
    paths = _sections(tmp_path, {
        "sizing": ".. Written by python3 -m kiepair.study.sizing\n\nSizing\n------\n\nMade at commit abc1234.\n",
        "noise": "Noise\n-----\n\nMade at commit abc1234.\n",
        "mirrors": "Mirrors\n-------\n\nMade at commit abc1234.\n"})
    texts = study.sizing_sections("abc1234", paths)
    assert [text.splitlines()[0] for text in texts] == ["Sizing", "Noise", "Mirrors"]
    assert not any(".. Written by" in text for text in texts)


@pytest.mark.parametrize("case", ["missing", "empty", "other_commit"])
def test_sizing_sections_refuse_a_missing_empty_or_stale_section(tmp_path, case):
    print(f"sizing section {case}, which must raise")
    texts = {"sizing": "Sizing\n------\n\nMade at commit abc1234.\n"}
    if case == "empty":
        texts["noise"] = ".. Written by python3 -m kiepair.study.noise\n\n"
    elif case == "other_commit":
        texts["noise"] = "Noise\n-----\n\nMade at commit def5678.\n"
    paths = _sections(tmp_path, texts)
    if case == "missing":
        paths.append(tmp_path / "noise" / "section.rst")
    with pytest.raises(study.StudyError, match="run make study"):
        study.sizing_sections("abc1234", paths)


def test_rst_table_by_hand():
    print("a table of one header row and two rows")
    assert rst_table(["a", "b"], [["1", "2"], ["3", "4"]]) == [
        ".. list-table::", "   :header-rows: 1", "",
        "   * - a", "     - b", "   * - 1", "     - 2", "   * - 3", "     - 4", ""]


def test_run_pool_names_the_run_that_fails():
    print("two runs, the second of which raises, which must name it")

    def broken(value):
        raise ValueError(f"bad {value}")

    with pytest.raises(study.StudyError, match="run second: bad 2"):
        run_pool({"first": (abs, (-1,)), "second": (broken, (2,))}, 2, study.StudyError)
    assert run_pool({"first": (abs, (-1,)), "second": (abs, (3,))}, 2, study.StudyError) == {"first": 1, "second": 3}


# Bandwidth of eq. 20 and eq. 21

def test_bandwidth_eq20_by_hand():
    # mu 0.03 m2/Vs, phi_t 25 mV, L 2 um, i_f 8 so that sqrt(1 + i_f) - 1 = 2:
    # A_I = 1 gives 0.03 * 0.025 * 2 / (2 * pi * 4e-12) = 5.96831e7 Hz, and A_I = 3 half of it.
    # A stray n of 1.5 or a factor of 2 lands far outside 1e-6.
    value = acm.bandwidth_eq20(8.0, 0.03, 0.025, 2e-6)
    print(f"eq. 20 form at i_f 8: {value:.6e} Hz against 5.96831e7 Hz")
    assert value == pytest.approx(5.96831e7, rel=1e-6)
    assert acm.bandwidth_eq20(8.0, 0.03, 0.025, 2e-6, gain=3.0) == pytest.approx(2.984155e7, rel=1e-6)


@pytest.mark.parametrize("n", [1.0, 1.3, 1.52], ids=["one", "low", "unit"])
def test_printed_eq21_is_n_times_eq20_form(n):
    levels = np.logspace(-2, 2, 17)
    ratio = acm.bandwidth(levels, 0.03, n, PHI_T, 8e-6) / acm.bandwidth_eq20(levels, 0.03, PHI_T, 8e-6)
    print(f"eq. 21 over the eq. 20 form with n {n}: {ratio.min():.9f} to {ratio.max():.9f}")
    assert ratio == pytest.approx(np.full(levels.size, n), rel=1e-12)


def test_study_bandwidths_differ_by_the_fitted_n():
    sweep_run = runs.SweepRun(study.UNIT, MADE_UP, None, 4.148e-9, 0.9)
    levels = np.logspace(-2, 2, 9)
    for n in (1.45, 1.52):
        device_fit = DeviceFit(n=n, i_s=6e-8, residual=0.01, n_peak=1.48, peak_level=1e-3, vt0=0.6, early=20.0,
                               alpha=0.8, phi_t=PHI_T)
        ratio = study.eq21_bandwidth(sweep_run, device_fit, levels) / study.eq20_bandwidth(sweep_run, device_fit,
                                                                                           levels)
        print(f"study bandwidths with the fitted n {n}: ratio {ratio.min():.9f} to {ratio.max():.9f}")
        assert ratio == pytest.approx(np.full(levels.size, n), rel=1e-12)


@pytest.mark.parametrize("arguments", [(-1.0, 0.03, 0.025, 2e-6), (0.0, 0.03, 0.025, 2e-6),
                                       (np.nan, 0.03, 0.025, 2e-6), ([1.0, -0.5], 0.03, 0.025, 2e-6),
                                       (1.0, 0.03, 0.025, 0.0), (1.0, 0.03, 0.025, -2e-6),
                                       (1.0, None, 0.025, 2e-6), (1.0, "fast", 0.025, 2e-6),
                                       (1.0, 0.03, 0.0, 2e-6)],
                         ids=["negative_level", "zero_level", "nan_level", "negative_in_array", "zero_length",
                              "negative_length", "missing_mobility", "garbled_mobility", "zero_phi_t"])
def test_bandwidth_eq20_refuses(arguments):
    print(f"eq. 20 form of {arguments!r}, which must raise")
    with pytest.raises(ValueError):
        acm.bandwidth_eq20(*arguments)


def test_bandwidth_eq20_refuses_a_gain_of_zero():
    print("eq. 20 form with A_I = 0, which must raise")
    with pytest.raises(ValueError, match="gain"):
        acm.bandwidth_eq20(1.0, 0.03, 0.025, 2e-6, gain=0.0)


def test_transconductance_by_hand():
    # 2 * 1e-7 * (sqrt(9) - 1) / (1.5 * 0.025) = 1.066667e-5 S
    value = study.transconductance(8.0, 1e-7, 1.5, 0.025)
    print(f"ACM gm at i_f 8: {value:.6e} S")
    assert value == pytest.approx(1.0666667e-5, rel=1e-6)

    # The same as ID gm/ID at every level
    levels = np.logspace(-2, 2, 9)
    assert study.transconductance(levels, 1e-7, 1.5, PHI_T) == pytest.approx(
        levels * 1e-7 * gm_over_id(levels, 1.5, PHI_T), rel=1e-12, abs=0)


@pytest.mark.parametrize("arguments", [(-1.0, 1e-7, 1.5, 0.025), (1.0, 0.0, 1.5, 0.025), (1.0, 1e-7, 0.99, 0.025),
                                       (1.0, 1e-7, None, 0.025)],
                         ids=["negative_level", "zero_i_s", "n_below_one", "missing_n"])
def test_transconductance_refuses(arguments):
    print(f"ACM gm of {arguments!r}, which must raise")
    with pytest.raises(ValueError):
        study.transconductance(*arguments)


# Bandwidth table

BANDWIDTH_FIT = DeviceFit(n=1.5, i_s=6e-8, residual=0.01, n_peak=1.48, peak_level=1e-3, vt0=0.6, early=20.0,
                          alpha=0.8, phi_t=PHI_T)
TOX = 4.148e-9


def bandwidth_study(scale, levels=study.DECADES, capacitance=1.2, gm_ratio=1.1, gm_in=None):
    """A made-up tt study whose .ac bandwidth is eq. 21 over scale, and the comparisons of both forms."""
    device = study.UNIT
    corner = runs.Corner("tt", "nokit", 1.8, 27)
    levels = np.array(levels, dtype=float)
    sweep_run = runs.SweepRun(device, corner, None, TOX, 0.9)
    printed = study.eq21_bandwidth(sweep_run, BANDWIDTH_FIT, levels)
    derived = study.eq20_bandwidth(sweep_run, BANDWIDTH_FIT, levels)
    simulated = printed / scale
    assumed = sweep_run.cox * device.width * 1e-6 * device.length * 1e-6
    model_gm = study.transconductance(levels, BANDWIDTH_FIT.i_s, BANDWIDTH_FIT.n, BANDWIDTH_FIT.phi_t)
    ones = np.ones(levels.size)
    mirror = runs.MirrorRun(device=device, corner=corner, current=levels * BANDWIDTH_FIT.i_s, vin=ones, rout=ones,
                            rin=ones, rin_op=ones, gain_offset=ones, gain_beta=ones, gain_zero=0 * ones,
                            gain_loaded=ones, gain_loaded_op=ones,
                            gm_in=model_gm / gm_ratio if gm_in is None else np.array(gm_in, dtype=float),
                            gate_capacitance=capacitance * assumed * ones,
                            input_capacitance=capacitance * assumed * ones, input_conductance=ones,
                            frequency=ones, response=np.ones((levels.size, levels.size)))
    made_up = study.Study(tuple(levels), {(device, "tt"): BANDWIDTH_FIT}, {(device, "tt"): sweep_run},
                          {(device, "tt"): mirror}, {}, {"tt": corner}, True)
    found = [study.Comparison("bandwidth", device, "tt", levels, simulated, printed,
                              study.deviation(simulated, printed)),
             study.Comparison("bandwidth_eq20", device, "tt", levels, simulated, derived,
                              study.deviation(simulated, derived))]
    return made_up, found


def table_after(lines, second):
    """The body rows of the list-table whose second header cell is second, as lists of cells."""
    start = next(index for index in range(len(lines) - 1)
                 if lines[index] == "   * - mirror" and lines[index + 1] == f"     - {second}")
    rows = []
    for line in lines[start:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif not line.strip():
            break
    return rows[1:]


@pytest.mark.parametrize("scale, printed_share, derived_share", [(1.25, "+25.0 %", "-16.7 %"),
                                                                 (0.8, "-20.0 %", "-46.7 %"),
                                                                 (3.0, "+200.0 %", "+100.0 %")],
                         ids=["between", "above_both", "below_both"])
def test_bandwidth_table_has_both_forms_with_their_sense(scale, printed_share, derived_share):
    # With n = 1.5 the eq. 20 form over .ac is scale / 1.5, so a scale of 1.25 puts .ac between the two forms
    made_up, found = bandwidth_study(scale)
    lines = study.bandwidth_section(made_up, found, "Made by test.")
    rows = table_after(lines, "i_f")
    print(f".ac at eq. 21 over {scale}: {rows[-1]}")
    assert [row[1] for row in rows] == ["0.01", "0.1", "1", "10", "100"]
    for row in rows:
        assert row[0] == "nfet 2/8"
        assert float(row[3]) / float(row[2]) == pytest.approx(scale, rel=0.01)
        assert float(row[5]) / float(row[2]) == pytest.approx(scale / 1.5, rel=0.01)
        assert (row[4], row[6]) == (printed_share, derived_share)
        assert (row[7], row[8]) == ("1.20", "1.10")
    assert table_after(lines, "bandwidth, eq. 21")[0][1::2] == [printed_share, derived_share]

    # Text on n and the two ratios
    text = " ".join(lines)
    assert "extra factor n" in text and "n = 1.500 for nfet 2/8" in text
    assert "At i_f = 100 (nfet 2/8) the input capacitance is 1.20 times Cox W L" in text


@pytest.mark.parametrize("scale, expected", [
    ([1.0, 1.2, 1.3, 1.4, 1.9], ["nfet 2/8", "+90.0 %", "100", "-33.3 %", "0.01"]),
    ([1.9, 1.4, 1.3, 1.2, 1.0], ["nfet 2/8", "+90.0 %", "0.01", "-33.3 %", "100"]),
], ids=["rising", "falling"])
def test_bandwidth_table_takes_the_largest_deviation_of_each_form(scale, expected):
    # Eq. 21 deviates by scale - 1 and the eq. 20 form by scale/1.5 - 1, so the two worst lie at opposite ends
    made_up, found = bandwidth_study(np.array(scale))
    row = table_after(study.bandwidth_section(made_up, found, "Made by test."), "bandwidth, eq. 21")[0]
    print(f".ac at eq. 21 over {scale}: largest {row}")
    assert row == expected


def test_bandwidth_rows_hold_the_deviation_of_each_form():
    made_up, found = bandwidth_study(1.25, capacitance=0.7, gm_ratio=0.95)
    rows = study.bandwidth_rows(made_up, found)
    print(f"{len(rows)} rows, the first {rows[0]}")
    assert [row["level"] for row in rows] == pytest.approx(list(study.DECADES))
    for row in rows:
        assert row["printed"] / row["derived"] == pytest.approx(1.5, rel=1e-12)
        assert row["printed_deviation"] == pytest.approx(0.25, rel=1e-9)
        assert row["derived_deviation"] == pytest.approx(1.25 / 1.5 - 1, rel=1e-9)
        assert row["capacitance"] == pytest.approx(0.7, rel=1e-9)
        assert row["gm"] == pytest.approx(0.95, rel=1e-9)


def test_bandwidth_rows_refuse_a_missing_decade():
    print("bandwidth runs up to i_f 50 only, which must raise")
    made_up, found = bandwidth_study(1.25, levels=(0.01, 0.1, 1.0, 10.0, 50.0))
    with pytest.raises(StudyError, match="no run at i_f 100"):
        study.bandwidth_rows(made_up, found)


def test_bandwidth_rows_refuse_a_missing_form():
    print("bandwidth table without the eq. 20 form, which must raise")
    made_up, found = bandwidth_study(1.25)
    with pytest.raises(StudyError, match="no bandwidth_eq20 comparison"):
        study.bandwidth_rows(made_up, found[:1])


@pytest.mark.parametrize("spoil", [0.0, -1e-6, np.nan], ids=["zero", "negative", "nan"])
def test_bandwidth_rows_refuse_a_bad_gm(spoil):
    gm_in = np.full(len(study.DECADES), 1e-6)
    gm_in[2] = spoil
    print(f"kit gm of {spoil} at i_f 1, which must raise")
    made_up, found = bandwidth_study(1.25, gm_in=gm_in)
    with pytest.raises(StudyError, match="at i_f 1 is not positive and finite"):
        study.bandwidth_rows(made_up, found)


def test_bandwidth_rows_refuse_a_study_without_tt():
    made_up, found = bandwidth_study(1.25)
    key = next(iter(made_up.mirrors))
    made_up.mirrors[(key[0], "ss")] = made_up.mirrors.pop(key)
    print("mirror run at ss only, which must raise")
    with pytest.raises(StudyError, match="no mirror was run at tt"):
        study.bandwidth_rows(made_up, found)

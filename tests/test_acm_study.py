# Readings of the ACM study

import math

import numpy as np
import pytest

from kiepair import spice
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

    assert plateau.density == pytest.approx(WHITE, rel=0.02)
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

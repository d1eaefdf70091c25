# Sizing of the unit source

import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from kiepair import spice, tech
from kiepair.acm import runs, sizing, thermal_voltage
from kiepair.acm.fit import DeviceFit, fit_device
from kiepair.acm.runs import Device
from kiepair.study import sizing as study

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
PHI_T = thermal_voltage(27)
MADE_UP = runs.Corner("nokit", "nokit", 1.8, 27)


def kit_file(name):
    return Path(tech.pdk_root()) / "sky130A" / "libs.tech" / "combined" / "continuous" / name


def made_up_fit(i_s, n=1.4, vt0=0.6, phi_t=PHI_T):
    return DeviceFit(n=n, i_s=i_s, residual=0.05, n_peak=n, peak_level=1e-3, vt0=vt0, early=10.0, alpha=0.8,
                     phi_t=phi_t)


def made_up_fits(widths, lengths, corners=("tt",), square=2.4e-7, cascode=sizing.CASCODE):
    """Fits of every candidate and the cascode, Is in proportion to W/L."""
    fits = {}
    for corner in corners:
        fits[corner] = {(width, length): made_up_fit(square * width / length) for width in widths
                        for length in lengths}
        fits[corner][cascode] = made_up_fit(square * cascode[0] / cascode[1], n=1.35, vt0=0.55)
    return fits


def flat_area(*sizes):
    return 40.0


def dac6_inputs(**changes):
    """Inputs of size_unit for the drawn unit alone at tt, with the given ones changed."""
    inputs = dict(bits=6, lsb=1e-6, dnl_target=0.5, inl_target=0.5, lowest_output=0.57,
                  fits=made_up_fits((2.0,), (8.0,)), area=flat_area, widths=(2.0,), lengths=(8.0,), corners=("tt",))
    inputs.update(changes)
    return inputs


def read_units(name):
    return np.loadtxt(CASES / name, delimiter=",", comments="#", skiprows=3, usecols=2)


# Kit text

def test_matching_constants_equal_the_kit():
    print("reading sw_mm_vth0 of nfet_01v8 and pfet_01v8 from models_global.spice")
    assert sizing.kit_matching(kit_file("models_global.spice")) == sizing.MATCHING


def test_geometry_terms_equal_the_kit():
    print("reading the delvto factors of nfet_01v8 and pfet_01v8 from models_fet.spice")
    found = sizing.kit_geometry(kit_file("models_fet.spice"))
    a, b, c = sizing.GEOMETRY["nfet"]
    assert found["nfet"] == (a, pytest.approx(1 - a, abs=1e-12), b, pytest.approx(1 - b, abs=1e-12), c,
                             pytest.approx(1 - c, abs=1e-12))
    assert found["pfet"] is None
    assert sizing.GEOMETRY["pfet"] is None


def _copy_without(tmp_path, name, marker):
    lines = kit_file(name).read_text(errors="replace").splitlines(keepends=True)
    kept = [line for line in lines if marker not in line]
    assert len(kept) == len(lines) - 1, f"{marker!r} is not on exactly one line of {name}"
    path = tmp_path / name
    path.write_text("".join(kept))
    return path


def test_kit_reader_fails_without_the_matching_line(tmp_path):
    print("reading a copy of models_global.spice without the nfet_01v8 matching constant")
    path = _copy_without(tmp_path, "models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8 =")
    with pytest.raises(sizing.KitError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8"):
        sizing.kit_matching(path)


def test_kit_reader_fails_without_the_factor(tmp_path):
    print("reading a copy of models_fet.spice without the delvto line of nfet_01v8")
    path = _copy_without(tmp_path, "models_fet.spice", "delvto = {swx_vth*(0.008*8/l+0.992)")
    with pytest.raises(sizing.KitError, match="sky130_fd_pr__nfet_01v8 .* no line delvto"):
        sizing.kit_geometry(path)


def test_kit_reader_sees_a_pfet_mismatch_moved_inside_the_factor(tmp_path):
    print("moving the pfet_01v8 mismatch term inside its geometry factor in a copy of models_fet.spice")
    text = kit_file("models_fet.spice").read_text(errors="replace")
    old = ("(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)"
           "*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor"
           "*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")
    new = ("(sw_vth0_sky130_fd_pr__pfet_01v8+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH"
           "*AGAUSS(0,1.0,1)/sqrt(l*w*mult))*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)")
    assert text.count(old) == 1
    path = tmp_path / "models_fet.spice"
    path.write_text(text.replace(old, new))
    assert sizing.kit_geometry(path)["pfet"] == (0.023, 0.977, 0.028, 0.972, 0.0005, 0.9995)


def test_kit_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(sizing.KitError, match="can't read"):
        sizing.kit_matching(tmp_path / "models_global.spice")
    with pytest.raises(sizing.KitError, match="can't read"):
        sizing.kit_geometry(tmp_path / "models_fet.spice")


# Geometry factor and device figures

def test_geometry_factor_by_hand():
    print("geometry factor at 2/8 and 0.42/1.75 from the kit's expression")
    unit = (0.008 * 8 / 8 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 16 + 0.999)
    bias = (0.008 * 8 / 1.75 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / 0.735 + 0.999)
    assert sizing.geometry_factor("nfet", 2, 8) == pytest.approx(unit, rel=1e-12)
    assert sizing.geometry_factor("nfet", 0.42, 1.75) == pytest.approx(bias, rel=1e-12)
    assert round(unit, 2) == 1.09 and round(bias, 2) == 1.71
    assert sizing.geometry_factor("pfet", 0.42, 1.75) == 1.0
    assert sizing.vt_sigma("nfet", 2, 8) == pytest.approx(3.356e-3 / 4 * unit, rel=1e-12)


def test_saturation_and_gate_voltage_by_hand():
    print("V_DSsat at i_f 8 and the gate voltage at i_f 3 and 8 with 0.3 V on the source")
    assert sizing.saturation_voltage(8.0, 0.025) == pytest.approx(0.025 * 6, rel=1e-12)
    assert sizing.gate_voltage(3.0, 0.6, 1.4, 0.025, 0.3) == pytest.approx(0.6 + 1.4 * 0.3, rel=1e-12)
    assert sizing.gate_voltage(8.0, 0.6, 1.4, 0.025, 0.3) == pytest.approx(
        0.6 + 1.4 * (0.3 + 0.025 * (1 + math.log(2))), rel=1e-12)


# Weighting arithmetic

def test_linearity_of_the_carry_heavy_table():
    print("bit 5 at 32.4 and bit 4 at 15.8 units: the largest DNL sits at the carry, between smaller steps")
    units = read_units("carry_heavy.csv")
    lsb = 63.2 / 63

    # Steps 15 and 47 are 0.8, step 31 is 32.4 - 15.8 - 15 = 1.6, the rest 1
    assert (0.8 / lsb - 1) == pytest.approx(-0.2025316, abs=1e-7)
    carry = 1.6 / lsb - 1

    # Codes 31 and 32 lie furthest from the line, 30.8 and 32.4 against 31 and 32 LSB
    furthest = max(abs(30.8 / lsb - 31), abs(32.4 / lsb - 32), abs(15.8 / lsb - 16), abs(47.4 / lsb - 47))
    dnl, inl = sizing.linearity(units, 6)
    assert dnl == pytest.approx(carry, rel=1e-12)
    assert carry == pytest.approx(0.5949367, abs=1e-7)
    assert inl == pytest.approx(18.8 / 63.2, rel=1e-12)
    assert inl == pytest.approx(furthest, rel=1e-12)


def test_linearity_of_the_upper_bits_heavy_table():
    print("bits 4 and 5 each 0.3 heavy: the largest DNL sits at steps 15 and 47, around a smaller carry")
    units = read_units("upper_bits_heavy.csv")
    lsb = 63.6 / 63

    # Steps 15 and 47 are 1.3, the carry 32.3 - 16.3 - 15 = 1
    step = 1.3 / lsb - 1
    assert abs(1.0 / lsb - 1) < step

    # Codes 16 and 47 at 16.3 and 47.3 lie 9.3/63.6 off the line, codes 31 and 32 only 0.3/63.6
    dnl, inl = sizing.linearity(units, 6)
    assert dnl == pytest.approx(step, rel=1e-12)
    assert inl == pytest.approx(abs(16.3 / lsb - 16), rel=1e-12)
    assert inl == pytest.approx(9.3 / 63.6, rel=1e-12)


def test_linearity_takes_a_negative_step_by_magnitude():
    print("bit 0 at 1.3: odd-to-even steps of 0.7 outweigh even-to-odd steps of 1.3")
    units = read_units("lsb_heavy.csv")
    lsb = 63.3 / 63
    assert abs(0.7 / lsb - 1) > abs(1.3 / lsb - 1)
    dnl, inl = sizing.linearity(units, 6)
    assert dnl == pytest.approx(1 - 0.7 / lsb, rel=1e-12)
    assert inl == pytest.approx(abs(1.3 / lsb - 1), rel=1e-12)


def test_linearity_of_two_samples_keeps_each_row():
    rows = np.stack([read_units("carry_heavy.csv"), read_units("lsb_heavy.csv")])
    dnl, inl = sizing.linearity(rows, 6)
    assert dnl[0] == pytest.approx(1.6 * 63 / 63.2 - 1, rel=1e-12)
    assert dnl[1] == pytest.approx(1 - 0.7 * 63 / 63.3, rel=1e-12)


@pytest.mark.parametrize("units, bits", [(np.ones(62), 6), (np.ones(64), 6), (np.ones(63), 7),
                                         (np.r_[np.ones(62), np.nan], 6), (np.zeros(63), 6),
                                         (np.ones((2, 2, 63)), 6)],
                         ids=["short", "long", "wrong_bits", "nan", "no_current", "three_axes"])
def test_linearity_refuses_bad_tables(units, bits):
    with pytest.raises(ValueError):
        sizing.linearity(units, bits)


def test_spread_by_hand():
    assert sizing.spread([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    for values in ([1.0], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            sizing.spread(values)


def test_weighting_spread_against_a_loop_over_codes():
    print("second reading of the weighting Monte Carlo: a plain loop over 500 samples of the same draws")
    sigma, samples = 0.02, 500
    draws = np.random.default_rng(sizing.SEED).standard_normal((samples, 63))
    dnl, inl = [], []
    for row in 1 + sigma * draws:
        bit_currents = [row[2 ** bit - 1:2 ** (bit + 1) - 1].sum() for bit in range(6)]
        codes = [sum(bit_currents[bit] for bit in range(6) if code >> bit & 1) for code in range(64)]
        lsb = (codes[63] - codes[0]) / 63
        dnl.append(max(abs((codes[code + 1] - codes[code]) / lsb - 1) for code in range(63)))
        inl.append(max(abs((codes[code] - codes[0]) / lsb - code) for code in range(64)))
    mean_dnl, mean_inl = np.mean(dnl), np.mean(inl)
    expected = (mean_dnl + 3 * math.sqrt(sum((value - mean_dnl) ** 2 for value in dnl) / (samples - 1)),
                mean_inl + 3 * math.sqrt(sum((value - mean_inl) ** 2 for value in inl) / (samples - 1)))
    assert sizing.weighting_spread(sigma, 6, samples) == pytest.approx(expected, rel=1e-10)


def test_weighting_spread_repeats_and_grows_with_sigma():
    first = sizing.weighting_spread(0.01, 6)
    assert sizing.weighting_spread(0.01, 6) == first
    wider = sizing.weighting_spread(0.02, 6)
    assert wider[0] > first[0] and wider[1] > first[1]


@pytest.mark.parametrize("sigma, bits, samples", [(0.0, 6, 100), (np.nan, 6, 100), (0.01, 0, 100),
                                                  (0.01, 13, 100), (0.01, 6, 1), (0.01, 6, 10.0)],
                         ids=["zero_sigma", "nan_sigma", "no_bits", "13_bits", "one_sample", "float_samples"])
def test_weighting_spread_refuses_bad_input(sigma, bits, samples):
    with pytest.raises(ValueError):
        sizing.weighting_spread(sigma, bits, samples)


# size_unit by hand

def test_size_unit_by_hand():
    print("one candidate, M_S 2/8 with Is 60 nA and M_C 2.4/0.5 with Is 1.152 uA, at tt")
    result = sizing.size_unit(**dac6_inputs())
    figures = result.choice.corners["tt"]

    # Inversion levels at the 1 uA LSB
    source_level = 1e-6 / (2.4e-7 * 2 / 8)
    cascode_level = 1e-6 / (2.4e-7 * 2.4 / 0.5)
    assert figures.source_level == pytest.approx(16.666666666666668, rel=1e-12)
    assert figures.cascode_level == pytest.approx(cascode_level, rel=1e-12)

    # Unit sigma from gm/ID and the kit's constant with the full factor
    factor = (0.008 + 0.992) * (0.035 * 3.5 + 0.965) * (0.001 * 3.5 + 0.999)
    gm_over_id = 2 / (1.4 * PHI_T * (1 + math.sqrt(1 + source_level)))
    sigma = gm_over_id * 3.356e-3 / 4 * factor
    assert figures.gm_over_id == pytest.approx(gm_over_id, rel=1e-12)
    assert figures.unit_sigma == pytest.approx(sigma, rel=1e-12)
    assert (figures.dnl, figures.inl) == pytest.approx(sizing.weighting_spread(sigma, 6), rel=1e-9)

    # Saturation voltages, the MID window and the cascode gate
    source_saturation = PHI_T * (math.sqrt(1 + source_level) + 3)
    cascode_saturation = PHI_T * (math.sqrt(1 + cascode_level) + 3)
    mid = ((source_saturation + 0.05) + (0.57 - cascode_saturation - 0.05)) / 2
    root = math.sqrt(1 + cascode_level)
    gate = 0.55 + 1.35 * (mid + PHI_T * (root - 2 + math.log(root - 1)))
    assert figures.source_saturation == pytest.approx(source_saturation, rel=1e-12)
    assert figures.cascode_saturation == pytest.approx(cascode_saturation, rel=1e-12)
    assert figures.mid == pytest.approx(mid, rel=1e-12)
    assert figures.cascode_gate == pytest.approx(gate, rel=1e-12)
    print(f"  sigma {sigma * 100:.3f} %, V_DSsat {source_saturation:.4f} and {cascode_saturation:.4f} V, "
          f"MID {mid:.4f} V, VCAS {gate:.4f} V")

    # The one candidate passes and is the choice
    assert result.choice.passed and result.choice.reason == ""
    assert (result.source_w, result.source_l, result.cascode_w, result.cascode_l) == (2.0, 8.0, 2.4, 0.5)
    assert result.figure("cascode_gate") == {"tt": figures.cascode_gate}


# Margin rule and choice

def test_dnl_just_past_half_its_target_fails():
    dnl = sizing.size_unit(**dac6_inputs()).choice.corners["tt"].dnl
    assert sizing.size_unit(**dac6_inputs(dnl_target=2 * dnl * (1 + 1e-9))).choice.passed
    with pytest.raises(sizing.SizingError) as caught:
        sizing.size_unit(**dac6_inputs(dnl_target=2 * dnl * (1 - 1e-9)))
    assert caught.value.candidates[0].reason.startswith("DNL")


def test_inl_just_past_half_its_target_fails():
    inl = sizing.size_unit(**dac6_inputs()).choice.corners["tt"].inl
    assert sizing.size_unit(**dac6_inputs(inl_target=2 * inl * (1 + 1e-9))).choice.passed
    with pytest.raises(sizing.SizingError) as caught:
        sizing.size_unit(**dac6_inputs(inl_target=2 * inl * (1 - 1e-9)))
    assert caught.value.candidates[0].reason.startswith("INL")


def test_mid_window_just_shut_fails():
    figures = sizing.size_unit(**dac6_inputs()).choice.corners["tt"]
    edge = figures.source_saturation + figures.cascode_saturation + 2 * sizing.CLEARANCE
    assert sizing.size_unit(**dac6_inputs(lowest_output=edge + 1e-9)).choice.passed
    with pytest.raises(sizing.SizingError) as caught:
        sizing.size_unit(**dac6_inputs(lowest_output=edge - 1e-9))
    assert "no MID window at tt" in caught.value.candidates[0].reason


def test_a_shut_window_at_one_corner_fails_the_candidate():
    print("ss fit with a cascode Is ten times lower, so its V_DSsat shuts the window at ss only")
    fits = made_up_fits((2.0,), (8.0,), corners=("tt", "ss"))
    fits["ss"][sizing.CASCODE] = made_up_fit(1e-8, n=1.35, vt0=0.55)
    with pytest.raises(sizing.SizingError) as caught:
        sizing.size_unit(**dac6_inputs(fits=fits, corners=("tt", "ss")))
    reason = caught.value.candidates[0].reason
    assert "no MID window at ss" in reason and "at tt" not in reason


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)], ids=["narrow_first", "wide_first"])
def test_choice_takes_the_least_area_in_either_order(widths):
    result = sizing.size_unit(**dac6_inputs(widths=widths, fits=made_up_fits(widths, (8.0,)),
                                            area=lambda source_w, *rest: 10 * source_w))
    assert result.source_w == 1.0
    assert [candidate.source_w for candidate in result.candidates] == list(widths)


@pytest.mark.parametrize("lengths", [(6.0, 8.0), (8.0, 6.0)], ids=["short_first", "long_first"])
def test_choice_takes_the_larger_gate_on_equal_area_in_either_order(lengths):
    result = sizing.size_unit(**dac6_inputs(lengths=lengths, fits=made_up_fits((2.0,), lengths)))
    assert result.source_l == 8.0


def test_choice_skips_a_smaller_candidate_that_fails():
    print("1/4 has the least area but spends more than half the DNL target")
    fits = made_up_fits((1.0, 2.0), (4.0, 8.0))
    result = sizing.size_unit(**dac6_inputs(widths=(1.0, 2.0), lengths=(4.0, 8.0), fits=fits,
                                            area=lambda source_w, source_l, *rest: source_w * source_l,
                                            dnl_target=0.4))
    small = next(candidate for candidate in result.candidates if candidate.label == "1/4")
    assert not small.passed and "DNL" in small.reason
    assert result.choice.passed and result.choice.area > small.area


def test_drawn_unit_is_marked_and_added_when_missing():
    fits = made_up_fits((1.0, 2.0), (8.0,))
    result = sizing.size_unit(**dac6_inputs(widths=(1.0,), fits=fits, drawn=(2.0, 8.0)))
    assert [(candidate.label, candidate.drawn) for candidate in result.candidates] == [("1/8", False),
                                                                                       ("2/8", True)]


@pytest.mark.parametrize("largest", ["tt", "ss", "ff"])
def test_worst_takes_the_largest_corner_wherever_it_lies(largest):
    print(f"a fit at {largest} with four times the Is and n 1.2, so its unit sigma is the largest")
    fits = made_up_fits((2.0,), (8.0,), corners=("tt", "ss", "ff"))
    fits[largest][(2.0, 8.0)] = made_up_fit(2.4e-7, n=1.2)
    result = sizing.size_unit(**dac6_inputs(fits=fits, corners=("tt", "ss", "ff"), dnl_target=2.0, inl_target=2.0))
    sigma, corner = result.choice.worst("unit_sigma")
    assert corner == largest
    assert sigma == max(figures.unit_sigma for figures in result.choice.corners.values())
    assert result.choice.worst("dnl")[1] == largest


# Input limits

def test_twelve_bits_are_taken():
    assert sizing.size_unit(**dac6_inputs(bits=12, dnl_target=10.0, inl_target=10.0)).bits == 12


@pytest.mark.parametrize("changes, word", [
    (dict(bits=0), "bits"), (dict(bits=13), "bits"), (dict(bits=6.0), "bits"), (dict(bits=True), "bits"),
    (dict(bits="6"), "bits"),
    (dict(lsb=0.0), "lsb"), (dict(lsb=-1e-6), "lsb"), (dict(lsb="1e-6"), "lsb"), (dict(lsb=math.nan), "lsb"),
    (dict(lsb=math.inf), "lsb"),
    (dict(dnl_target=0.0), "dnl_target"), (dict(dnl_target=math.nan), "dnl_target"),
    (dict(inl_target=0.0), "inl_target"), (dict(inl_target="0.5"), "inl_target"),
    (dict(lowest_output=0.0), "lowest_output"), (dict(lowest_output=sizing.HIGHEST_OUTPUT), "lowest_output"),
    (dict(lowest_output=None), "lowest_output"),
    (dict(area=40.0), "area"), (dict(area=lambda *sizes: 0.0), "area"), (dict(area=lambda *sizes: math.nan), "area"),
    (dict(area=lambda *sizes: "40"), "area"),
    (dict(fits=[("tt", {})]), "fits"), (dict(fits={}), "corner tt"),
    (dict(corners=("tt", "ss")), "corner ss"), (dict(corners="tt"), "corners"),
    (dict(widths=()), "widths"), (dict(lengths=(8.0, "8")), "lengths"), (dict(cascode=(2.4,)), "cascode"),
    (dict(drawn=(2.0, 8.0, 1.0)), "drawn"),
], ids=lambda value: str(value) if isinstance(value, str) else None)
def test_size_unit_refuses_bad_input(changes, word):
    with pytest.raises(ValueError, match=word):
        sizing.size_unit(**dac6_inputs(**changes))


def test_lowest_output_just_below_its_limit_is_taken():
    assert sizing.size_unit(**dac6_inputs(lowest_output=sizing.HIGHEST_OUTPUT * (1 - 1e-9))).choice.passed


@pytest.mark.parametrize("change", ["no_source", "no_cascode", "nan_n", "string_i_s", "n_below_one", "not_a_fit"])
def test_size_unit_refuses_bad_fits(change):
    fits = made_up_fits((2.0,), (8.0,))
    if change == "no_source":
        del fits["tt"][(2.0, 8.0)]
    elif change == "no_cascode":
        del fits["tt"][sizing.CASCODE]
    elif change == "nan_n":
        fits["tt"][(2.0, 8.0)] = made_up_fit(6e-8, n=math.nan)
    elif change == "string_i_s":
        fits["tt"][(2.0, 8.0)] = made_up_fit("6e-8")
    elif change == "n_below_one":
        fits["tt"][(2.0, 8.0)] = made_up_fit(6e-8, n=0.99)
    else:
        fits["tt"] = [1.0]
    with pytest.raises(ValueError, match="fits"):
        sizing.size_unit(**dac6_inputs(fits=fits))


# Mismatch deck

def test_sigma_deck_holds_every_device_and_the_seed():
    corner = runs.Corner("tt", "tt", 1.8, 27)
    deck = study.sigma_deck(Device("nfet", 2, 8), corner, 0.72, count=5, seed=3)
    lines = deck.splitlines()
    assert lines[0] == "nfet 2/8 mismatch of 5 devices at tt"
    assert lines[1].endswith(" tt_mm") and ".options seed=3" in lines
    assert sum(line.startswith("Xm") and "w=2 l=8 nf=1" in line for line in lines) == 5
    assert not any(" m=" in line for line in lines)
    assert "Vd drain 0 0.9" in lines and "Vg g 0 0.720000000" in lines


def test_sigma_deck_refuses_a_made_up_kit():
    with pytest.raises(spice.RunError, match="nokit_mm"):
        study.sigma_deck(Device("nfet", 2, 8), MADE_UP, 0.72)


@pytest.mark.parametrize("device, gate, count", [(Device("pfet", 2, 8), 0.72, 5), (Device("nfet", 2, 8), 1.8, 5),
                                                 (Device("nfet", 2, 8), math.nan, 5), (Device("nfet", 2, 8), 0.72, 1)],
                         ids=["pfet", "gate_at_vdd", "nan_gate", "one_device"])
def test_sigma_deck_refuses_bad_input(device, gate, count):
    with pytest.raises(ValueError):
        study.sigma_deck(device, runs.Corner("tt", "tt", 1.8, 27), gate, count)


def test_read_currents_by_hand():
    output = "Circuit: x\ni(vd2) = 2.0e-06\n i(vd1) = 1.0e-06\ni(vd3) = 3.0e-06\n"
    assert list(study.read_currents(output, 3)) == [1e-6, 2e-6, 3e-6]
    assert study.relative_sigma(study.read_currents(output, 3)) == pytest.approx(0.5)


@pytest.mark.parametrize("output", ["i(vd1) = 1e-6\ni(vd2) = 2e-6\n", "i(vd1) = 1e-6\ni(vd2) = 2e-6\ni(vd2) = 2e-6\n"
                                    "i(vd3) = 3e-6\n", "i(vd1) = 1e-6\ni(vd2) = abc\ni(vd3) = 3e-6\n",
                                    "i(vd1) = 1e-6\ni(vd2) = nan\ni(vd3) = 3e-6\n",
                                    "i(vd1) = 1e-6\ni(vd2) = 2e-6\ni(vd4) = 3e-6\n",
                                    "Warning: singular matrix\ni(vd1) = 1e-6\ni(vd2) = 2e-6\ni(vd3) = 3e-6\n"],
                         ids=["missing", "twice", "garbled", "nan", "outside", "warning"])
def test_read_currents_refuses_bad_output(output):
    with pytest.raises(spice.RunError):
        study.read_currents(output, 3)


@pytest.mark.parametrize("currents", [[1e-6], [1e-6, np.nan], [1e-6, -1e-6], [[1e-6, 2e-6]]],
                         ids=["one", "nan", "negative", "two_axes"])
def test_relative_sigma_refuses_bad_currents(currents):
    with pytest.raises(ValueError):
        study.relative_sigma(currents)


def test_failed_checks_just_past_the_tolerance():
    device = Device("nfet", 2, 8)
    inside = study.SigmaCheck(device, 1e-6, "tt", 0.72, 16.0, 0.0109999, 0.01, 0.01, 1000, 10.0, 10.0)
    outside = study.SigmaCheck(device, 1e-6, "tt", 0.72, 16.0, 0.0089999, 0.01, 0.01, 1000, 10.0, 10.0)
    assert study.failed_checks([inside, outside]) == [outside]
    assert study.failed_checks([outside, inside]) == [outside]


def test_unit_sigma_against_1000_devices(tmp_path):
    print(f"fitting 2/8 and 0.42/1.75 at tt and running {study.SIGMA_DEVICES} devices of each, two at a time")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = runs.corners()["tt"]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(study.run_sigma_check, device, current, corner, tmp_path / device.key)
                   for device, current in study.SIGMA_CHECKS]
        checks = [future.result() for future in futures]
    print(f"  ran in {time.monotonic() - started:.1f} s")
    for check in checks:
        print(f"  {check.device.label} at {check.current * 1e6:g} uA, i_f {check.level:.2f}: predicted "
              f"{check.predicted * 100:.3f} %, simulated {check.simulated * 100:.3f} %, deviation "
              f"{check.deviation * 100:+.1f} %, without the geometry factor {check.bare_deviation * 100:+.1f} %")
    assert all(check.count == 1000 for check in checks)
    assert study.failed_checks(checks) == []
    bias = next(check for check in checks if check.device.width == 0.42)
    assert abs(bias.bare_deviation) > study.SIGMA_TOLERANCE


# Second reading of MID

def test_mid_deck_holds_both_copies():
    corner = runs.Corner("tt", "tt", 1.8, 27)
    lines = study.mid_deck(corner, (2.4, 0.5), 1.096).splitlines()
    assert lines[0] == "cascode 2.4/0.5 MID at tt" and lines[1].endswith(" tt")
    assert "Vcas target 0 1.096000" in lines and "Vd drain 0 0.57" in lines
    assert "It midt 0 1.000000000e-06" in lines and "Ib vdd bias 4.000000000e-06" in lines
    assert "Xb bias bias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.75 nf=1" in lines
    assert not any(" m=" in line for line in lines)


def test_mid_deck_refuses_a_made_up_kit_and_a_bad_gate():
    with pytest.raises(spice.RunError, match="nokit"):
        study.mid_deck(MADE_UP, (2.4, 0.5), 1.0)
    for gate in (0.0, 1.8, math.nan):
        with pytest.raises(ValueError):
            study.mid_deck(runs.Corner("tt", "tt", 1.8, 27), (2.4, 0.5), gate)


def test_mid_check_fails_on_a_missing_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_batch", lambda folder, text: "target_mid = 0.3\nbias_gate = 0.95\n")
    figures = type("Figures", (), dict(cascode_gate=1.0, mid=0.3, lowest_mid=0.2, highest_mid=0.4))
    with pytest.raises(spice.RunError, match="bias_mid"):
        study.run_mid_check(runs.Corner("tt", "tt", 1.8, 27), figures, (2.4, 0.5), tmp_path)


@pytest.fixture(scope="module")
def drawn_mids(tmp_path_factory):
    """MID of the drawn unit's cascode at its VCAS target at tt, ss and ff, from fits run here."""
    folder = tmp_path_factory.mktemp("mid")
    corners = runs.corners()
    names = ("tt", "ss", "ff")
    print(f"fitting 2/8 and 2.4/0.5 at {', '.join(names)}, then running one MID deck a corner")
    started = time.monotonic()
    devices = (Device("nfet", 2.0, 8.0), Device("nfet", *sizing.CASCODE))
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {(device, name): pool.submit(runs.run_sweep, device, corners[name], folder / f"{device.key}_{name}")
                   for device in devices for name in names}
        fits = {name: {} for name in names}
        for (device, name), future in futures.items():
            fits[name][(device.width, device.length)] = fit_device(future.result().sweep)
    result = sizing.size_unit(6, 1e-6, 0.5, 0.5, 0.57, fits, flat_area, widths=(2.0,), lengths=(8.0,), corners=names)
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(study.run_mid_check, corners[name], result.choice.corners[name], sizing.CASCODE,
                               folder / f"mid_{name}") for name in names]
        checks = [future.result() for future in futures]
    print(f"  ran in {time.monotonic() - started:.1f} s")
    for check in checks:
        print(f"  {check.corner}: VCAS target {check.target_gate:.3f} V, MID target {check.target_mid:.3f} V, "
              f"simulated {check.simulated_mid:.3f} V, window {check.lowest_mid:.3f} to {check.highest_mid:.3f} V")
    return checks


def test_mid_at_the_vcas_target_against_op(drawn_mids):
    print("second reading of the VCAS target at tt: the simulated MID within half of the MID target")
    check = next(check for check in drawn_mids if check.corner == "tt")
    assert abs(check.offset) <= 0.5 * check.target_mid


@pytest.mark.xfail(strict=True, reason="miss vcas_body_effect: the ACM relation with one n sets a VCAS target "
                                       "that puts the simulated MID above its window at ss")
def test_mid_at_the_vcas_target_stays_in_its_window(drawn_mids):
    outside = [check.corner for check in drawn_mids if not check.inside(check.simulated_mid)]
    assert outside == []


# Study text

def made_up_study():
    widths, lengths = (1.0, 2.0), (4.0, 8.0)
    result = sizing.size_unit(**dac6_inputs(widths=widths, lengths=lengths, fits=made_up_fits(widths, lengths),
                                            area=lambda source_w, source_l, *rest: 4 * (2 + source_l),
                                            dnl_target=0.4, drawn=(2.0, 8.0)))
    check = study.SigmaCheck(Device("nfet", 2, 8), 1e-6, "tt", 0.72, 16.9, 0.00888, 0.00815, 0.00974, 1000,
                             9.71, 10.29)
    mids = [study.MidCheck("tt", 1.096, 0.314, 0.396, 0.954, 0.278, 0.222, 0.407)]
    return study.Study({}, {}, result, [check], mids, 1.0)


def test_mid_text_names_the_corners_outside_the_window():
    made_up = made_up_study()
    made_up.mids.append(study.MidCheck("ss", 1.038, 0.322, 0.385, 1.025, 0.374, 0.274, 0.370))
    text = study.section(made_up, "abc1234")
    assert "the simulated MID lies 63 to 82 mV above the MID target" in text
    assert "That is outside the MID window at ss (0.385 V)," in text
    assert "Under the drawn M_B, MID lies outside its window at ss (0.374 V)." in text
    made_up.mids[1] = study.MidCheck("ss", 1.038, 0.322, 0.300, 1.025, 0.300, 0.274, 0.370)
    text = study.section(made_up, "abc1234")
    assert "lies 22 to 82 mV from the MID target" in text and "inside the MID window at every corner" in text


def test_section_holds_the_table_the_choice_and_the_checks():
    text = study.section(made_up_study(), "abc1234")
    assert text.startswith("Sizing of the dac6 unit\n")
    assert "   * - 2/8 (first sign-off)" in text and "   * - 1/4" in text
    assert ("The choice is M_S 2/8 um with M_C 2.4/0.5 um in a cell of 40.0 um2, which is the unit of the first "
            "sign-off.") in text
    assert "The next smaller cell, 24.0 um2 (1/4 and 2/4), fails" in text
    assert "-8.8 %" in text and "Made by ``python3 -m kiepair.study.sizing`` at commit abc1234." in text


def test_command_fails_when_a_run_fails(monkeypatch, capsys):
    def broken(*arguments):
        raise study.StudyError("run x: ngspice exited with 1")
    monkeypatch.setattr(study, "run_study", broken)
    monkeypatch.setattr(study, "revision", lambda: "abc1234")
    assert study.main([]) == 1
    assert "sizing study FAIL: run x" in capsys.readouterr().out


def test_command_fails_when_a_check_misses(monkeypatch, capsys, tmp_path):
    made_up = made_up_study()
    made_up.checks[0] = study.SigmaCheck(Device("nfet", 2, 8), 1e-6, "tt", 0.72, 16.9, 0.0080, 0.0070, 0.0100, 1000,
                                         9.0, 10.0)
    monkeypatch.setattr(study, "run_study", lambda *arguments: made_up)
    monkeypatch.setattr(study, "revision", lambda: "abc1234")
    assert study.main(["--runs", str(tmp_path)]) == 1
    assert "misses the 1000-device run by -20.0 %" in capsys.readouterr().out
    assert (tmp_path / "section.rst").read_text().startswith(".. Written by python3 -m kiepair.study.sizing\n")


def test_command_reports_mid_outside_its_window_as_the_listed_miss(monkeypatch, capsys, tmp_path):
    made_up = made_up_study()
    made_up.mids.append(study.MidCheck("ss", 1.038, 0.322, 0.371, 1.025, 0.300, 0.274, 0.370))
    monkeypatch.setattr(study, "run_study", lambda *arguments: made_up)
    monkeypatch.setattr(study, "revision", lambda: "abc1234")
    assert study.main(["--runs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    misses = [line for line in out.splitlines() if line.startswith("sizing study MISS")]
    assert misses == ["sizing study MISS vcas_body_effect (listed in signoff/pending): the VCAS target at ss puts "
                      "the simulated MID at 0.371 V, outside its window of 0.274 to 0.370 V"]
    assert "sizing study FAIL" not in out


def test_command_fails_when_the_listed_miss_no_longer_misses(monkeypatch, capsys, tmp_path):
    made_up = made_up_study()
    made_up.mids.append(study.MidCheck("ss", 1.038, 0.322, 0.369, 1.025, 0.300, 0.274, 0.370))
    monkeypatch.setattr(study, "run_study", lambda *arguments: made_up)
    monkeypatch.setattr(study, "revision", lambda: "abc1234")
    assert study.main(["--runs", str(tmp_path)]) == 1
    assert "the listed miss vcas_body_effect must leave signoff/pending" in capsys.readouterr().out


def test_command_passes_when_every_check_holds_but_the_listed_miss(monkeypatch, capsys, tmp_path):
    made_up = made_up_study()
    made_up.mids.append(study.MidCheck("ss", 1.038, 0.322, 0.385, 1.025, 0.374, 0.274, 0.370))
    monkeypatch.setattr(study, "run_study", lambda *arguments: made_up)
    monkeypatch.setattr(study, "revision", lambda: "abc1234")
    assert study.main(["--runs", str(tmp_path)]) == 0
    assert capsys.readouterr().out.endswith("sizing study PASS\n")

# Noise study of dac6

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kiepair import acm
from kiepair.acm import runs
from kiepair.blocks import dac6
from kiepair.study import noise
from kiepair.study.noise import Case, NoiseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_study"
TT = runs.Corner("tt", "tt", 1.8, 27)
MADE_UP = runs.Corner("nokit", "nokit", 1.8, 27)


def cells_with(tmp_path, bias=None, unit=True):
    """A cell folder holding the committed unit cell and the given bias slice, either one left out on request."""
    folder = tmp_path / "cells"
    folder.mkdir()
    if unit:
        shutil.copy(ROOT / "cells" / "dac6_unit.spice", folder)
    if bias is not None:
        shutil.copy(bias, folder / "dac6_bias.spice")
    return folder


# Deck writer

def test_deck_holds_every_unit_and_iref_of_n_units():
    print("deck with 8 reference units and 3 capacitor fingers")
    deck = noise.noise_deck(8, 3, TT)
    lines = deck.splitlines()
    assert lines[0].startswith("dac6 noise with 8 reference units")
    assert sum(line.startswith("Xu") for line in lines) == 63
    assert sum(line.startswith("Xcap") for line in lines) == 3
    assert sum(line.startswith("XMS") for line in lines) == 8
    assert sum(line.startswith("XMC") for line in lines) == 8
    assert "Iref vdd vbn 8e-06 AC 1" in lines
    assert "Rload rail out 10000" in lines and "Vrail rail 0 1.8" in lines
    assert not any(" m=" in line.lower() for line in lines)


def test_deck_of_the_drawn_units_includes_the_committed_slice():
    print(f"deck with the drawn {dac6.REFERENCE_UNITS} reference units")
    deck = noise.noise_deck(dac6.REFERENCE_UNITS, 0, TT)
    assert f'.include "{(ROOT / "cells" / "dac6_bias.spice").resolve()}"' in deck
    assert "XMS0" not in deck
    assert f"Iref vdd vbn {dac6.REFERENCE_UNITS * 1e-6:.9g} AC 1" in deck


def test_bias_variant_repeats_unit_zero():
    print("bias slice with 5 reference units from the committed one")
    text = (ROOT / "cells" / "dac6_bias.spice").read_text()
    variant = noise.bias_variant(text, 5)
    assert noise.reference_pairs(variant) == [0, 1, 2, 3, 4]
    unit = dac6.UNIT
    assert f"XMS4 MID4 IREF VSS VSS sky130_fd_pr__nfet_01v8 L={unit.source_l:g} W={unit.source_w:g} nf=1" in variant
    assert (f"XMC4 IREF ICAS MID4 VSS sky130_fd_pr__nfet_01v8 L={unit.cascode_l:g} W={unit.cascode_w:g} nf=1"
            in variant)
    for name in ("XMB ", "XCBN ", "XCCAS "):
        assert sum(line.startswith(name) for line in variant.splitlines()) == 1
    assert variant.splitlines()[1].startswith("* Written by kiepair.study.noise")


def test_one_reference_unit_is_accepted():
    print("deck with 1 reference unit, the least allowed")
    deck = noise.noise_deck(1, 0, TT)
    assert sum(line.startswith("XMS") for line in deck.splitlines()) == 1


@pytest.mark.parametrize("references", [0, -4, 2.5, True, "4", math.nan, None],
                         ids=["zero", "negative", "fraction", "bool", "text", "nan", "missing"])
def test_deck_refuses_bad_reference_count(references):
    print(f"deck with {references!r} reference units")
    with pytest.raises(ValueError):
        noise.noise_deck(references, 0, TT)


@pytest.mark.parametrize("fingers", [-1, 1.5, None], ids=["negative", "fraction", "missing"])
def test_deck_refuses_bad_finger_count(fingers):
    with pytest.raises(ValueError):
        noise.noise_deck(4, fingers, TT)


def test_deck_refuses_missing_bias_cell(tmp_path):
    print("deck without a bias slice netlist")
    with pytest.raises(NoiseError, match="dac6_bias.spice"):
        noise.noise_deck(4, 0, TT, cells_with(tmp_path))


def test_deck_refuses_missing_unit_cell(tmp_path):
    print("deck without a unit netlist")
    folder = cells_with(tmp_path, ROOT / "cells" / "dac6_bias.spice", unit=False)
    with pytest.raises(NoiseError, match="dac6_unit.spice"):
        noise.noise_deck(4, 0, TT, folder)


def test_deck_refuses_unnumbered_reference_units(tmp_path):
    print("deck from a bias slice whose reference units are not numbered")
    folder = cells_with(tmp_path, CASES / "dac6_bias_unnumbered.spice")
    with pytest.raises(NoiseError, match="numbered"):
        noise.noise_deck(8, 0, TT, folder)


def test_deck_refuses_made_up_kit():
    print("deck at the made-up process nokit")
    with pytest.raises(runs.RunError, match="nokit"):
        noise.noise_deck(4, 0, MADE_UP)


# Readings

def test_contributions_by_group():
    print("groups of a made-up summary at 1 MHz")
    groups, whole = noise.read_contributions(CASES / "contributions.txt")

    # Compare in nV/rtHz
    assert whole * 1e9 == pytest.approx(13, rel=1e-9, abs=0)
    assert groups["units"].total * 1e9 == pytest.approx(3, rel=1e-9, abs=0)
    assert groups["units"].thermal * 1e9 == pytest.approx(2.4, rel=1e-9, abs=0)
    assert groups["units"].flicker * 1e9 == pytest.approx(1.8, rel=1e-9, abs=0)
    assert groups["reference"].total * 1e9 == pytest.approx(4, rel=1e-9, abs=0)
    assert groups["load"].total * 1e9 == pytest.approx(12, rel=1e-9, abs=0)
    assert groups["cascodes"].total == 0


@pytest.mark.parametrize("name, message", [("contributions_garbled.txt", "no rows|numbers"),
                                           ("contributions_unknown.txt", "no group"),
                                           ("contributions_sum.txt", "add up"),
                                           ("no_such_file.txt", "can't read")],
                         ids=["garbled", "unknown_source", "sum", "missing"])
def test_contributions_refused(name, message):
    print(f"summary {name}")
    with pytest.raises(NoiseError, match=message):
        noise.read_contributions(CASES / name)


def test_contributions_at_another_frequency_refused():
    with pytest.raises(NoiseError, match="not 2e\\+06"):
        noise.read_contributions(CASES / "contributions.txt", spot=2e6)


def test_spectrum_without_the_spot_point_refused():
    print("spectrum with no point at 1 MHz")
    frequency, density = noise.read_spectrum(CASES / "spectrum_no_spot.txt")
    with pytest.raises(NoiseError, match="no point"):
        noise.spot_of(frequency, density)


def test_integrate_by_hand():
    print("flat and 1/f densities integrated by hand")
    frequency = np.array([1e3, 1e4, 1e5])
    flat = noise.integrate(frequency, np.full(3, 2e-9))
    print(f"flat 2 nV/rtHz from 1 to 100 kHz: {flat * 1e6:.4f} uV")
    assert flat * 1e6 == pytest.approx(2e-3 * math.sqrt(1e5 - 1e3), rel=1e-9, abs=0)

    # A density whose power falls as 1/f gives S1 f1 ln(f2 / f1)
    density = 1e-7 * np.sqrt(1e3 / frequency)
    falling = noise.integrate(frequency, density)
    print(f"1/f from 100 nV/rtHz at 1 kHz: {falling * 1e6:.4f} uV")
    assert falling * 1e6 == pytest.approx(1e6 * math.sqrt(1e-14 * 1e3 * math.log(100)), rel=1e-6, abs=0)
    with pytest.raises(NoiseError):
        noise.integrate(frequency[::-1], density)


def test_pole_of_a_made_up_response(tmp_path):
    print("pole of a one-pole response at 2 MHz")
    frequency = np.logspace(3, 9, 121)
    response = 1 / np.sqrt(1 + (frequency / 2e6) ** 2)
    path = tmp_path / "vbn.txt"
    path.write_text(" frequency vbn_response\n" + "".join(f" {f:.10e} {r:.10e}\n" for f, r in zip(frequency, response)))
    assert noise.read_pole(path) == pytest.approx(2e6, rel=0.01)


# Hand budget

def test_budget_by_hand():
    print("eq. 19 terms at i_f 15, Is 60 nA, n 1.5, phi_t 25 mV, 4 units and 6.4 pF")
    # At i_f = 15 the charge factor of eq. 19 is (16^1.5 / 3 - 8 + 1/6) / 15 = 0.9, so
    # one device gives 16 q Is 0.9 = 1.3843e-25 A2/Hz. gm is 4 x 2 Is (4 - 1) / (n phi_t)
    # = 38.4 uS, the pole 38.4 uS / (2 pi 6.4 pF) = 954.93 kHz, and the load's
    # |Z|^2 at 1 MHz is 1e8 / (1 + (2 pi 0.01)^2).
    single = 14.4 * acm.CHARGE * 60e-9
    impedance = 1e8 / (1 + (2 * math.pi * 0.01) ** 2)
    pole = 38.4e-6 / (2 * math.pi * 6.4e-12)
    hand = noise.budget(15, 60e-9, 1.5, 0.025, 27, 4, 6.4e-12)
    assert hand.pole == pytest.approx(pole, rel=1e-9) and hand.pole == pytest.approx(954.93e3, rel=1e-5)

    # Compare the densities in nV/rtHz
    units = math.sqrt(63 * single * impedance) * 1e9
    reference = math.sqrt(63 ** 2 / 4 * single * impedance / (1 + (1e6 / pole) ** 2)) * 1e9
    print(f"units {hand.units * 1e9:.3f}, reference {hand.reference * 1e9:.3f}, load {hand.load * 1e9:.3f} nV/rtHz")
    assert hand.units * 1e9 == pytest.approx(units, rel=1e-9, abs=0)
    assert hand.units * 1e9 == pytest.approx(29.47, rel=1e-3, abs=0)
    assert hand.reference * 1e9 == pytest.approx(reference, rel=1e-9, abs=0)
    assert hand.reference * 1e9 == pytest.approx(80.78, rel=1e-3, abs=0)
    assert hand.load * 1e9 == pytest.approx(12.85, rel=1e-3, abs=0)


def test_budget_terms_add_up_to_eq19_of_the_whole_mirror():
    print("units and reference at 1 Hz against eq. 19 of the 4-unit reference with a gain of 63/4")

    # Take 6.4 pF on VBN, whose pole near 955 kHz leaves the reference's term at 1 Hz within 1.1e-12 of
    # its unfiltered value. A capacitance of 1 F would put the pole near 6 uHz and filter that term away.
    hand = noise.budget(15, 60e-9, 1.5, 0.025, 27, 4, 6.4e-12, frequency=1.0)
    whole = acm.noise_current(15, 4 * 60e-9, 63 / 4) * (63 / 4) ** 2 * 1e8

    # Compare in nV2/Hz
    print(f"units {hand.units * 1e9:.3f} and reference {hand.reference * 1e9:.3f} nV/rtHz, "
          f"eq. 19 {math.sqrt(whole) * 1e9:.3f} nV/rtHz")
    assert (hand.units ** 2 + hand.reference ** 2) * 1e18 == pytest.approx(whole * 1e18, rel=1e-6, abs=0)


def test_budget_refuses_bad_capacitance():
    with pytest.raises(ValueError):
        noise.budget(15, 60e-9, 1.5, 0.025, 27, 4, 0.0)


# Area and the planted fault

def test_added_area_by_hand():
    print("9 pF at toxe 4.148 nm and 16 reference units")
    # Cox = 3.9 x 8.854e-12 / 4.148e-9 = 8.325 fF/um2, a 5 x 10 um finger is 0.4162 pF,
    # 9 pF needs 21.6, so 22 fingers of 1100 um2 gate and 1430 um2 drawn
    cox = acm.oxide_capacitance(4.148e-9)
    assert cox == pytest.approx(8.325e-3, rel=1e-3)
    fingers = noise.capacitor_fingers(9e-12, cox)
    assert fingers == 22
    assert noise.capacitor_area(fingers) == 1100
    assert noise.added_area(4, fingers) == pytest.approx(1430)
    assert noise.added_area(16, 0) == pytest.approx(12 * dac6.unit_area(dac6.UNIT))
    assert noise.capacitor_fingers(0.0, cox) == 0
    with pytest.raises(ValueError):
        noise.capacitor_fingers(-1e-12, cox)


def test_fault_full_scale_around_the_limit():
    print("open reference cascode gate with 4, 20 and 21 reference units")
    limit = noise.full_scale_limit()
    assert limit == pytest.approx(66.15e-6)
    assert noise.fault_full_scale(4) == pytest.approx(84e-6)
    assert noise.fault_flagged(20, limit)
    assert not noise.fault_flagged(21, limit)
    with pytest.raises(ValueError):
        noise.fault_full_scale(1)


def test_limits_of_a_missing_file_refused(tmp_path):
    with pytest.raises(NoiseError):
        noise.full_scale_limit(tmp_path / "none.toml")


# Choice

LIMIT = 66.15e-6


def row(name, area, spot, references=4):
    return noise.Row(Case(name, references), 0, area, {"tt": spot}, 0.0, None, None)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_choose_takes_the_best_saving_per_area_in_either_order(order):
    print("plan, a cheap step and a dear one, listed both ways")
    rows = [row("plan", 0, 100e-9), row("cheap", 100, 90e-9), row("dear", 1000, 80e-9)][::order]
    assert noise.choose(rows, LIMIT).case.name == "cheap"


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_choose_steps_on_while_the_next_step_is_worth_it(order):
    rows = [row("plan", 0, 100e-9), row("first", 100, 90e-9), row("second", 200, 85e-9)][::order]
    assert noise.choose(rows, LIMIT).case.name == "second"


def test_choose_stops_just_below_the_worth():
    print("a step that saves just under and just over 2 percent a 100 um2")
    assert noise.choose([row("plan", 0, 100e-9), row("step", 100, 98.01e-9)], LIMIT).case.name == "plan"
    assert noise.choose([row("plan", 0, 100e-9), row("step", 100, 97.99e-9)], LIMIT).case.name == "step"


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_choose_skips_a_case_that_hides_the_fault(order):
    print("20 reference units against 21, the first count that full_scale no longer flags")
    rows = [row("plan", 0, 100e-9), row("ref20", 640, 60e-9, 20), row("ref21", 680, 50e-9, 21)][::order]
    assert noise.choose(rows, LIMIT).case.name == "ref20"


def test_choose_needs_the_plan_and_finite_noise():
    with pytest.raises(NoiseError):
        noise.choose([row("step", 100, 90e-9)], LIMIT)
    with pytest.raises(NoiseError):
        noise.choose([row("plan", 0, 100e-9), row("step", 100, math.nan)], LIMIT)


# ngspice

def test_load_alone_against_4ktr(tmp_path):
    print("the load alone with the bias slice and no units, at 1 MHz and over the band")
    result = noise.run_case(Case("load", 4), 0, TT, tmp_path / "load", units=0)

    # Compare the densities in nV/rtHz and the total in uV
    print(f"load {result.spot * 1e9:.4f} nV/rtHz at 1 MHz, {result.total * 1e6:.3f} uV over the band")
    assert result.spot * 1e9 == pytest.approx(math.sqrt(noise.load_noise(27)) * 1e9, rel=1e-5, abs=0)
    assert result.spot * 1e9 == pytest.approx(12.85, rel=1e-3, abs=0)
    assert result.total * 1e6 == pytest.approx(noise.load_total(27) * 1e6, rel=1e-3, abs=0)
    assert result.groups["load"].total * 1e9 == pytest.approx(result.spot * 1e9, rel=1e-6, abs=0)
    assert result.figures["full_scale_ua"] == pytest.approx(0, abs=1e-3)

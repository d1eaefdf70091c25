# Switch and driver study

from pathlib import Path

import numpy as np
import pytest

from kiepair.spice import RunError
from kiepair.study import steering
from kiepair.study.steering import (DIP_LIMIT, DIP_SHARE, DRIVER, Driver, DriverSize, Edge, MeasureError, StepRun,
                                    StudyError, SwitchRun, SwitchSize)

CASES = Path(__file__).resolve().parent / "cases" / "steering"
NS = 1e-9


def ramp(time_points, start, stop, low, high):
    """A wave at low until start, a straight line to high at stop, and high after."""
    return np.interp(time_points, [start, stop], [low, high])


def triangle(time_points, peak_time, height, half_width=0.2 * NS):
    return height * np.clip(1 - np.abs(time_points - peak_time) / half_width, 0, None)


# Crossing

def test_crossing_between_samples_is_interpolated():
    print("GP rises through 0.5 and 1.5 V while GN falls through 1.5 and 0.3 V between 1 and 2 ns")
    time_points = np.array([0, 1, 2, 3]) * NS
    rising = np.array([0.0, 0.5, 1.5, 1.8])
    falling = np.array([1.8, 1.5, 0.3, 0.0])
    moment, level = steering.crossing(time_points, rising, falling, 0, 3 * NS)
    assert moment == pytest.approx(1.454545 * NS, rel=1e-5)
    assert level == pytest.approx(0.954545, rel=1e-5)


def test_crossing_does_not_depend_on_which_wave_is_first():
    print("the same edge with GN given first, and a falling GP against a rising GN")
    time_points = np.array([0, 1, 2, 3]) * NS
    rising = np.array([0.0, 0.5, 1.5, 1.8])
    falling = np.array([1.8, 1.5, 0.3, 0.0])
    assert steering.crossing(time_points, falling, rising, 0, 3 * NS)[1] == pytest.approx(0.954545, rel=1e-5)
    assert steering.crossing(time_points, rising[::-1], falling[::-1], 0, 3 * NS)[1] == pytest.approx(0.954545,
                                                                                                    rel=1e-5)


def test_crossing_on_a_sample():
    print("two waves that meet exactly on the sample at 1 ns")
    time_points = np.array([0, 1, 2]) * NS
    moment, level = steering.crossing(time_points, [0.0, 0.9, 1.8], [1.8, 0.9, 0.0], 0, 2 * NS)
    assert (moment, level) == (pytest.approx(1 * NS), pytest.approx(0.9))


def test_first_crossing_in_the_window_is_taken():
    print("crossings at 0.5 V from 1 to 2 ns, at 1.0 V from 3 to 4 ns and at 1.24 V from 4 to 5 ns")
    time_points = np.arange(7) * NS
    first = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.4, 1.4])
    second = np.array([1.0, 1.0, 0.0, 0.0, 1.6, 1.0, 1.0])
    assert steering.crossing(time_points, first, second, 0, 6 * NS)[1] == pytest.approx(0.5)
    assert steering.crossing(time_points, first, second, 3 * NS, 6 * NS)[1] == pytest.approx(1.0)
    assert steering.crossing(time_points, first, second, 3.5 * NS, 6 * NS)[1] == pytest.approx(1.24)


def test_waves_that_never_cross_fail():
    print("GP stays 0.1 V under GN, and a crossing that lies outside the window")
    time_points = np.arange(4) * NS
    with pytest.raises(MeasureError, match="do not cross"):
        steering.crossing(time_points, [0.0, 0.5, 1.0, 1.5], [0.1, 0.6, 1.1, 1.6], 0, 3 * NS)
    with pytest.raises(MeasureError, match="do not cross"):
        steering.crossing(time_points, [0.0, 1.0, 1.0, 1.0], [1.0, 0.0, 0.0, 0.0], 1 * NS, 3 * NS)


def test_garbled_waves_fail():
    print("unequal lengths, a nan sample, time that does not rise, and a window past the samples")
    time_points = np.arange(4) * NS
    with pytest.raises(MeasureError):
        steering.crossing(time_points, [0.0, 1.0, 2.0], [2.0, 1.0, 0.0, 0.0], 0, 3 * NS)
    with pytest.raises(MeasureError):
        steering.crossing(time_points, [0.0, np.nan, 2.0, 2.0], [2.0, 1.0, 0.0, 0.0], 0, 3 * NS)
    with pytest.raises(MeasureError):
        steering.crossing([0, 2 * NS, 1 * NS, 3 * NS], [0.0, 1.0, 2.0, 2.0], [2.0, 1.0, 0.0, 0.0], 0, 3 * NS)
    with pytest.raises(MeasureError):
        steering.crossing(time_points, [0.0, 1.0, 2.0, 2.0], [2.0, 1.0, 0.0, 0.0], 0, 4 * NS)
    with pytest.raises(MeasureError):
        steering.dip(time_points, [1.0, 0.9, 1.0, 1.0], float("nan"), 0, 3 * NS)


# Dip, deviation and excursion

def test_dip_takes_the_deeper_of_two_falls_in_both_orders():
    print("falls of 30 and 70 mV below 0.9 V, in both orders")
    time_points = np.arange(6) * NS
    for wave in ([0.9, 0.87, 0.9, 0.83, 0.9, 0.9], [0.9, 0.83, 0.9, 0.87, 0.9, 0.9]):
        assert steering.dip(time_points, wave, 0.9, 0, 5 * NS) == pytest.approx(0.070)


def test_dip_leaves_out_what_lies_before_the_window():
    print("a 200 mV fall at 1 ns and a 20 mV fall at 4 ns, measured from 2 ns")
    time_points = np.arange(6) * NS
    wave = [0.9, 0.7, 0.9, 0.9, 0.88, 0.9]
    assert steering.dip(time_points, wave, 0.9, 2 * NS, 5 * NS) == pytest.approx(0.020)


def test_dip_is_negative_when_the_node_only_rises():
    print("a node that rises 10 mV above its standing value and never falls")
    time_points = np.arange(4) * NS
    assert steering.dip(time_points, [0.91, 0.92, 0.91, 0.91], 0.9, 0, 3 * NS) == pytest.approx(-0.010)


def test_deviation_takes_the_larger_side_in_both_orders():
    print("VCAS 4 mV up and 9 mV down, then 9 mV up and 4 mV down")
    time_points = np.arange(5) * NS
    assert steering.deviation(time_points, [1.0, 1.004, 1.0, 0.991, 1.0], 1.0, 0, 4 * NS) == pytest.approx(0.009)
    assert steering.deviation(time_points, [1.0, 1.009, 1.0, 0.996, 1.0], 1.0, 0, 4 * NS) == pytest.approx(0.009)


def test_excursion_outside_the_band():
    print("IOUTP inside the band from 1.49 to 1.48 V, 3 mV above it, and 2 mV below it with 1 mV above")
    time_points = np.arange(5) * NS
    assert steering.excursion(time_points, [1.49, 1.485, 1.48, 1.48, 1.48], 1.49, 1.48, 0, 4 * NS) == 0.0
    assert steering.excursion(time_points, [1.49, 1.493, 1.48, 1.48, 1.48], 1.49, 1.48, 0, 4 * NS) == pytest.approx(
        0.003)
    assert steering.excursion(time_points, [1.48, 1.478, 1.491, 1.49, 1.49], 1.48, 1.49, 0, 4 * NS) == pytest.approx(
        0.002)


def test_step_charge_of_a_pulse():
    print("a 5 uA trapezoid of 0.9 ns area on a step from 31 to 32 uA, and the same pulse negative")
    time_points = np.arange(1001) * 0.01 * NS
    step = np.where(time_points < 1 * NS, 31e-6, 32e-6)
    pulse = np.interp(time_points, np.array([4.0, 4.1, 4.9, 5.0]) * NS, [0, 5e-6, 5e-6, 0])
    charge = steering.step_charge(time_points, step + pulse, 31e-6, 32e-6, 1 * NS, 0, 10 * NS)
    assert charge == pytest.approx(4.5e-15, rel=1e-6)
    charge = steering.step_charge(time_points, step - pulse, 31e-6, 32e-6, 1 * NS, 0, 10 * NS)
    assert charge == pytest.approx(-4.5e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        steering.step_charge(time_points, step, 31e-6, 32e-6, 11 * NS, 0, 10 * NS)


# Both edges of a made-up run

def made_up_run():
    """Waves of a whole step run with known figures on each edge."""
    rising, falling, end = steering.step_times()
    time_points = np.arange(round(end / (0.01 * NS)) + 1) * 0.01 * NS
    waves = {"time": time_points}

    # Cross at 1.35 V on the rising edge and at 0.45 V on the falling one
    waves["gp5"] = (ramp(time_points, rising + 0.1 * NS, rising + 0.3 * NS, 0, 1.8)
                    - ramp(time_points, falling + 0.1 * NS, falling + 0.3 * NS, 0, 1.8))
    waves["gn5"] = (1.8 - ramp(time_points, rising + 0.2 * NS, rising + 0.4 * NS, 0, 1.8)
                    + ramp(time_points, falling + 0.2 * NS, falling + 0.4 * NS, 0, 1.8))

    # Dip N5 by 30 then 70 mV, with a 20 mV bump above before each
    waves["n5"] = (0.9 + triangle(time_points, rising + 0.3 * NS, 0.02) - triangle(time_points, rising + NS, 0.03)
                   + triangle(time_points, falling + 0.3 * NS, 0.02) - triangle(time_points, falling + NS, 0.07))

    # Kick VCAS by 4 mV up and 9 mV down, then by 6 mV up
    waves["vcas"] = (1.0 + triangle(time_points, rising + NS, 0.004) - triangle(time_points, rising + 2 * NS, 0.009)
                     + triangle(time_points, falling + NS, 0.006))

    # Step IOUTP by 10 mV with 3 mV above the band, then back with 2 mV below it
    moment = [rising + steering.EDGE / 2, falling + steering.EDGE / 2]
    waves["ioutp"] = (1.49 - 0.01 * (time_points >= moment[0]) + 0.01 * (time_points >= moment[1])
                      + triangle(time_points, rising + NS, 0.013) - triangle(time_points, falling + NS, 0.012))

    # Step the current with a 4.5 fC pulse on the rising edge only
    current = 31e-6 + 1e-6 * (time_points >= moment[0]) - 1e-6 * (time_points >= moment[1])
    pulse = np.interp(time_points, np.array([2.0, 2.1, 2.9, 3.0]) * NS + rising, [0, 5e-6, 5e-6, 0])
    waves["idac"] = current + pulse
    return waves


def test_both_edges_of_a_made_up_run():
    print("crossing, dip, kick, excursion and charge of each edge of a made-up run")
    rising, falling = steering.step_figures(made_up_run())
    assert rising.crossing == pytest.approx(1.35, rel=1e-6)
    assert falling.crossing == pytest.approx(0.45, rel=1e-6)
    assert rising.dip == pytest.approx(0.030, rel=1e-6)
    assert falling.dip == pytest.approx(0.070, rel=1e-6)
    assert rising.kick == pytest.approx(0.009, rel=1e-6)
    assert falling.kick == pytest.approx(0.006, rel=1e-6)
    assert rising.excursion == pytest.approx(0.003, rel=1e-6)
    assert falling.excursion == pytest.approx(0.002, rel=1e-6)
    assert rising.charge == pytest.approx(4.5e-15, rel=2e-3)
    assert abs(falling.charge) < 0.02e-15


def test_a_missing_vector_fails():
    print("a made-up run without GN5, and the wrdata file of a run without it")
    waves = made_up_run()
    del waves["gn5"]
    with pytest.raises(MeasureError, match="gn5"):
        steering.step_figures(waves)
    with pytest.raises(MeasureError, match="gn5"):
        steering.read_step(CASES / "missing_gn5")


def test_a_garbled_table_fails():
    print("a wrdata file with a short row and a nan, and a folder without the file")
    with pytest.raises(RunError):
        steering.read_step(CASES / "garbled")
    with pytest.raises(RunError):
        steering.read_step(CASES / "no_such_run")


# Choice

SMALL = Driver("small latch", DriverSize((0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15)))
LARGE = Driver("large latch", DRIVER)
INVERTERS = Driver("two inverters", DRIVER, latch=False)


def step(driver, corner, rising_dip, falling_dip):
    return StepRun(driver, corner, Edge(1.4, rising_dip, 0.01, 0.005, 1e-15),
                   Edge(1.4, falling_dip, 0.01, 0.002, 1e-15))


def test_choice_takes_the_smaller_latch_just_inside_the_limit():
    limit = DIP_LIMIT * DIP_SHARE
    print(f"the small latch at {limit * 1e3 - 0.1:.1f} mV on its worst edge, the large one well inside")
    for dips in ((limit - 1e-4, 0.01), (0.01, limit - 1e-4)):
        steps = [step(SMALL, "tt", 0.01, 0.01), step(SMALL, "ff", *dips), step(LARGE, "tt", 0.005, 0.005),
                 step(LARGE, "ff", 0.005, 0.005), step(INVERTERS, "tt", 0.0, 0.0)]
        assert steering.choose_driver(steps) == SMALL
        assert steering.worst_corner(steps, SMALL) == "ff"


def test_choice_passes_over_a_latch_just_past_the_limit():
    limit = DIP_LIMIT * DIP_SHARE
    print(f"the small latch at {limit * 1e3 + 0.1:.1f} mV on one edge at one corner, in both edges")
    for dips in ((limit + 1e-4, 0.01), (0.01, limit + 1e-4)):
        steps = [step(SMALL, "tt", 0.01, 0.01), step(SMALL, "ss", *dips), step(LARGE, "ss", 0.03, 0.03)]
        assert steering.choose_driver(steps) == LARGE
        assert steering.worst_dip(steps, SMALL) == pytest.approx(limit + 1e-4)


def test_choice_never_takes_the_inverters_and_fails_without_a_latch():
    print("only the inverters hold the dip, then no run at all")
    steps = [step(SMALL, "tt", 0.08, 0.08), step(INVERTERS, "tt", 0.01, 0.01)]
    with pytest.raises(StudyError):
        steering.choose_driver(steps)
    with pytest.raises(StudyError):
        steering.choose_driver([])
    with pytest.raises(StudyError):
        steering.worst_dip(steps, LARGE)


def switch_run(width, cascode_margin, source_margin):
    return SwitchRun(SwitchSize(width, 0.15), 0.01, cascode_margin, source_margin, 0.8, 20e-15, 10e-15 * width)


def test_switch_choice_at_the_margin():
    print("the narrow switch with a margin 1 mV past 50 mV on the cascode or the source, then 1 mV inside")
    wide = switch_run(0.84, 0.14, 0.18)
    for margins in ((0.049, 0.18), (0.14, 0.049)):
        assert steering.choose_switch([switch_run(0.42, *margins), wide]).switch.finger_w == 0.84
    assert steering.choose_switch([wide, switch_run(0.42, 0.051, 0.051)]).switch.finger_w == 0.42
    with pytest.raises(StudyError):
        steering.choose_switch([switch_run(0.42, 0.049, 0.2)])


# Decks

def test_step_deck_steps_every_bit_and_saves_only_the_measured_vectors():
    print("the step deck of the baseline at tt: sources, edges, saved vectors and time step")
    corner = steering.runs.corners()["tt"]
    deck = steering.step_deck(SwitchSize(0.42, 0.15), INVERTERS, corner)
    lines = deck.splitlines()
    assert lines[0] == "dac6 inverters_0p42_0p15_0p84_0p15 carry step at tt"
    assert "Vd5 d5 0 PWL(0.0000e+00 0 5.0000e-09 0 5.1000e-09 1.8 4.5000e-08 1.8 4.5100e-08 0)" in lines
    assert "Vd0 d0 0 PWL(0.0000e+00 1.8 5.0000e-09 1.8 5.1000e-09 0 4.5000e-08 0 4.5100e-08 1.8)" in lines
    assert "save v(xdut.n5) v(xdut.gp5) v(xdut.gn5) v(icas) v(ioutp) i(vsense)" in lines
    assert "tran 1.0000e-11 8.5000e-08 0 1.0000e-11" in lines
    driver = deck[deck.index(".subckt dac6_driver"):deck.index(".ends dac6_driver")]
    assert driver.count("sky130_fd_pr__") == 4 * steering.BITS


def test_switch_deck_uses_the_given_size():
    print("the headroom deck of 0.84/0.3 switches holds 126 switch fingers of that size")
    corner = steering.runs.corners()["ss"]
    deck = steering.switch_deck(SwitchSize(0.84, 0.3), corner)
    switch = deck[deck.index(".subckt dac6_switch"):deck.index(".ends dac6_switch")]
    assert switch.count("L=0.3 W=0.84") == 2 * (2 ** steering.BITS - 1)
    assert "Vhold ioutp 0 0.6" in deck and "alter vhold dc = 1.6" in deck


def test_short_study_at_tt(tmp_path):
    print("the short study: one switch and the latch at DRIVER at tt")
    study = steering.run_study(tmp_path, 2, short=True)
    (switch,), (run,) = study.switches, study.steps
    print(f"drop {switch.drop * 1e3:.1f} mV, margins {switch.cascode_margin * 1e3:.0f} and "
          f"{switch.source_margin * 1e3:.0f} mV, crossings {run.rising.crossing:.2f} and {run.falling.crossing:.2f} V, "
          f"dips {run.rising.dip * 1e3:.0f} and {run.falling.dip * 1e3:.0f} mV")
    assert 0 < switch.drop < 0.030
    assert switch.cascode_margin > 0.05 and switch.source_margin > 0.05
    assert 0.5 < switch.standing_n5 < 1.2
    assert 0 < switch.capacitance_off < switch.capacitance_on < 0.1e-12
    assert run.rising.crossing > 1.0 and run.falling.crossing > 1.0
    assert 0 < run.rising.dip < 0.3 and 0 < run.falling.dip < 0.3
    assert not (Path(tmp_path) / "steering_study.rst").exists()

# ACM study of the current mirror

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kiepair import acm
from kiepair.acm import fit, runs
from kiepair.acm.runs import Device
from kiepair.study import RevisionError, revision, run_pool

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "study" / "acm"
DOCUMENT = ROOT / "doc" / "acm_study.rst"
FIGURES = ROOT / "doc" / "figures"

# Sections of the sizing step, written by their own studies before this one
SECTIONS = tuple(ROOT / "build" / "study" / name / "section.rst" for name in ("sizing", "noise", "mirrors"))

PAPER = Device("nfet", 120, 1.2, 20)
UNIT = Device("nfet", 2, 8)
FIT_SIZES = ((120, 1.2, 20), (2, 8, 1), (2.4, 0.5, 1), (0.42, 1.75, 1))
FIT_DEVICES = tuple(Device(kind, width, length, fingers) for kind in runs.MODELS
                    for width, length, fingers in FIT_SIZES)
MIRRORS = (PAPER, UNIT)
CORNERS = ("tt", "ss", "ff")
NOISE_CORNER = "tt"

LEVELS = tuple(float(level) for level in np.logspace(-2, 2, 33))
SHORT_LEVELS = (0.01, 0.1, 1.0, 10.0, 100.0)
DISTORTION_LEVELS = (0.1, 1.0, 10.0)
SHORT_DISTORTION_LEVELS = (1.0,)

# Levels of the bandwidth table, one a decade
DECADES = (0.01, 0.1, 1.0, 10.0, 100.0)

# The sine is one part in 1e5 of the eq. 21 bandwidth, so that the current into the
# gate capacitances adds harmonics near 1e-6 only, and a quarter of the bias deep,
# so that the terms of eq. 24 beyond the third move HD2 by about 2 percent at most.
DEPTH = 0.25
SLOWDOWN = 1e5
SAMPLES = 512

# Gain error allowed of the mirror copies whose two devices see one VGS and one VDS
ZERO_LIMIT = 1e-6

# Stated range of n for nfet_01v8 at tt, from either reading
SLOPE_RANGE = (1.3, 1.8)

# Cross-checks: each pair of readings must agree within this share
CROSS_TOLERANCE = {
    "rout": 0.01,
    "rin": 0.01,
    "gain_vt0": 0.05,
    "gain_rout": 0.05,
    "noise": 0.01,
    "bandwidth": 0.15,
    "vin": 0.02,
}

# Figures of the reference paper beside each comparison
PAPER_FIGURES = {
    "rout": "18 % with alpha fitted, 50 % with alpha = 1 (measured)",
    "gain_vt0": "40 % at i_f = 1 (BSIM 3.1 simulation), 10 % (measured)",
    "gain_rout": "minimum 2.5 % at i_f = 0.072 (eq. 11), 2.44 % at i_f = 0.05 (measured)",
    "noise": "below 20 % (simulation)",
}


class StudyError(Exception):
    pass


# Readings of the runs

def deviation(simulated, model):
    """The model's error against the simulation, as a share of the simulated value."""
    simulated = np.asarray(simulated, dtype=float)
    model = np.asarray(model, dtype=float)
    if simulated.shape != model.shape or simulated.size == 0:
        raise StudyError(f"can't compare {simulated.size} simulated values with {model.size} model values")
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(model))):
        raise StudyError("a simulated or model value is not finite")
    if np.any(simulated == 0):
        raise StudyError("a simulated value is zero, so its deviation has no scale")
    return (model - simulated) / np.abs(simulated)


def _pick(levels, values, choose, what):
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or values.size == 0 or not np.all(np.isfinite(values)):
        raise StudyError(f"{what} needs one finite value a level")
    index = int(choose(np.abs(values)))
    return float(values[index]), float(levels[index])


def largest(levels, values):
    """The value of largest magnitude and the level where it lies."""
    return _pick(levels, values, np.argmax, "largest deviation")


def smallest(levels, values):
    """The value of smallest magnitude and the level where it lies."""
    return _pick(levels, values, np.argmin, "smallest value")


def corner_frequency(frequency, response):
    """The -3 dB frequency of a magnitude response, against its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=float)
    if frequency.shape != response.shape or frequency.size < 2:
        raise StudyError("a response needs one magnitude a frequency and at least two points")
    if not (np.all(np.isfinite(response)) and np.all(response > 0) and np.all(np.diff(frequency) > 0)):
        raise StudyError("a response must be positive and finite over rising frequencies")
    target = response[0] / math.sqrt(2)
    below = np.nonzero(response < target)[0]
    if below.size == 0:
        raise StudyError(f"the response stays above -3 dB up to {frequency[-1]:.3g} Hz")
    index = int(below[0])

    # Interpolate on log scales between the two points around the crossing
    low, high = index - 1, index
    share = (math.log(target) - math.log(response[low])) / (math.log(response[high]) - math.log(response[low]))
    return math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))


@dataclass(frozen=True)
class Plateau:
    density: float
    frequency: float
    corner: float


def noise_plateau(frequency, density):
    """The white level of an input-referred noise density, where it lies, and the flicker corner below it.

    The white level is the least density, found between the flicker noise and the rise
    where the mirror's gain falls. The corner is the frequency below it at which the
    power density is twice the white level.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 3:
        raise StudyError("a noise spectrum needs one density a frequency and at least three points")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise StudyError("a noise density must be positive and finite over rising frequencies")
    index = int(np.argmin(density))
    if index in (0, density.size - 1):
        raise StudyError(f"the noise density has no minimum inside {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    target = density[index] * math.sqrt(2)
    above = np.nonzero(density[:index] > target)[0]
    if above.size == 0:
        raise StudyError(f"no flicker corner: the density is within 3 dB of its least value at {frequency[0]:.3g} Hz")
    low = int(above[-1])
    high = low + 1
    share = (math.log(target) - math.log(density[low])) / (math.log(density[high]) - math.log(density[low]))
    corner = math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))
    return Plateau(float(density[index]), float(frequency[index]), corner)


def harmonic_ratios(samples):
    """HD2 and HD3 of samples that span one period, each against the fundamental."""
    try:
        first, second, third = runs.harmonics(samples, 3)
    except ValueError as error:
        raise StudyError(str(error)) from None
    if first <= 0:
        raise StudyError("the samples hold no fundamental")
    return second / first, third / first


def check_cross(name, first, second, tolerance=None):
    """Two readings of one figure, which must agree within the tolerance of its kind."""
    tolerance = CROSS_TOLERANCE[name] if tolerance is None else tolerance
    if not (math.isfinite(first) and math.isfinite(second)) or first == 0:
        raise StudyError(f"cross-check {name}: readings {first!r} and {second!r} can't be compared")
    share = second / first - 1
    if abs(share) > tolerance:
        raise StudyError(f"cross-check {name}: {second:.6g} against {first:.6g} is {share * 100:+.2f} %, "
                         f"beyond {tolerance * 100:g} %")
    return share


# Runs

@dataclass
class Study:
    levels: tuple
    fits: dict
    sweeps: dict
    mirrors: dict
    distortion: dict
    corners: dict
    short: bool
    bandwidths: dict = field(default_factory=dict)
    plateaus: dict = field(default_factory=dict)


def transconductance(i_f, i_s, n, phi_t):
    """gm in S of a saturated device, 2 Is (sqrt(1 + i_f) - 1)/(n phi_t), the inverse of eq. 7."""
    i_f = acm._level(i_f)
    return 2 * acm._positive("i_s", i_s) * (np.sqrt(1 + i_f) - 1) / (acm._slope(n) * acm._positive("phi_t", phi_t))


def _mobility(sweep_run, device_fit):
    device = sweep_run.device
    return acm.mobility(device_fit.i_s / device.squares, device_fit.n, device_fit.phi_t, sweep_run.cox)


def eq21_bandwidth(sweep_run, device_fit, level):
    return acm.bandwidth(level, _mobility(sweep_run, device_fit), device_fit.n, device_fit.phi_t,
                         sweep_run.device.length * 1e-6)


def eq20_bandwidth(sweep_run, device_fit, level):
    return acm.bandwidth_eq20(level, _mobility(sweep_run, device_fit), device_fit.phi_t, sweep_run.device.length * 1e-6)


def run_study(folder=RUNS, short=False, workers=None):
    """Fit every device, then run the mirrors and the distortion benches."""
    folder = Path(folder)
    workers = workers or os.cpu_count() or 1
    corners = runs.corners()
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise StudyError(f"the dac6 specification has no corner {', '.join(missing)}")
    devices = (UNIT,) if short else FIT_DEVICES
    mirror_devices = (UNIT,) if short else MIRRORS
    corner_names = (NOISE_CORNER,) if short else CORNERS
    levels = SHORT_LEVELS if short else LEVELS
    distortion_levels = SHORT_DISTORTION_LEVELS if short else DISTORTION_LEVELS

    # Fit sweeps
    print(f"running {len(devices) * len(corner_names)} fit sweeps, {workers} at a time")
    jobs = {(device, name): (runs.run_sweep, (device, corners[name], folder / f"sweep_{device.key}_{name}"))
            for device in devices for name in corner_names}
    sweeps = run_pool(jobs, workers, StudyError)
    fits = {}
    for key, sweep_run in sweeps.items():
        try:
            fits[key] = fit.fit_device(sweep_run.sweep)
        except fit.FitError as error:
            raise StudyError(f"fit of {key[0].label} at {key[1]}: {error}") from None
        print(f"fitted {key[0].label} at {key[1]}: n {fits[key].n:.4f}, n at the gm/ID peak {fits[key].n_peak:.4f}")

    # Mirrors and distortion
    jobs = {}
    for device in mirror_devices:
        for name in corner_names:
            device_fit = fits[(device, name)]
            currents = [level * device_fit.i_s for level in levels]
            jobs[("mirror", device, name)] = (runs.run_mirror, (
                device, corners[name], currents, runs.CROSS_LEVEL * device_fit.i_s,
                folder / f"mirror_{device.key}_{name}", name == NOISE_CORNER))
        device_fit = fits[(device, NOISE_CORNER)]
        for level in distortion_levels:
            frequency = eq21_bandwidth(sweeps[(device, NOISE_CORNER)], device_fit, level) / SLOWDOWN
            jobs[("distortion", device, level)] = (runs.run_distortion, (
                device, corners[NOISE_CORNER], level, device_fit.i_s, DEPTH, frequency,
                folder / f"distortion_{device.key}_{level:g}".replace(".", "p"), SAMPLES))
    print(f"running {len(jobs)} mirror and distortion benches, {workers} at a time")
    results = run_pool(jobs, workers, StudyError)
    mirrors = {(key[1], key[2]): value for key, value in results.items() if key[0] == "mirror"}
    distortion = {(key[1], key[2]): value for key, value in results.items() if key[0] == "distortion"}
    # Read the bandwidth and the noise floor of each level once
    bandwidths, plateaus = {}, {}
    for key, run in mirrors.items():
        if run.noise is not None:
            bandwidths[key] = [corner_frequency(run.frequency, response) for response in run.response]
            plateaus[key] = [noise_plateau(run.noise_frequency, density) for density in run.noise]
    return Study(tuple(levels), fits, sweeps, mirrors, distortion, corners, short, bandwidths, plateaus)


# Comparisons

@dataclass(frozen=True)
class Comparison:
    kind: str
    device: Device
    corner: str
    levels: np.ndarray
    simulated: np.ndarray
    model: np.ndarray
    deviation: np.ndarray
    unit: str = "%"

    @property
    def worst(self):
        return largest(self.levels, self.deviation)


def _compare(kind, device, corner, levels, simulated, model, absolute=False):
    levels = np.asarray(levels, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    model = np.asarray(model, dtype=float)
    if absolute:
        if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(model))):
            raise StudyError(f"{kind} of {device.label} at {corner}: a value is not finite")
        return Comparison(kind, device, corner, levels, simulated, model, model - simulated, "mV")
    return Comparison(kind, device, corner, levels, simulated, model, deviation(simulated, model))


def comparisons(study):
    """Every comparison of the model with ngspice, one a kind, device and corner."""
    found = []
    levels = np.array(study.levels)
    for (device, name), run in study.mirrors.items():
        device_fit = study.fits[(device, name)]
        n, phi_t, i_s = device_fit.n, device_fit.phi_t, device_fit.i_s
        found.append(_compare("rout", device, name, levels, run.rout,
                              acm.output_resistance(levels, i_s, device_fit.early, device_fit.alpha)))
        early, _ = fit.fit_early(study.sweeps[(device, name)].sweep, i_s, alpha=1.0)
        found.append(_compare("rout_alpha1", device, name, levels, run.rout,
                              acm.output_resistance(levels, i_s, early, 1.0)))
        found.append(_compare("rin", device, name, levels, run.rin, acm.input_resistance(levels, i_s, n, phi_t)))
        found.append(_compare("gain_vt0", device, name, levels, run.gain_offset,
                              acm.gain_error_vt0(levels, -runs.GATE_OFFSET, n, phi_t)))
        found.append(_compare("gain_vt0_peak", device, name, levels, run.gain_offset,
                              acm.gain_error_vt0(levels, -runs.GATE_OFFSET, device_fit.n_peak, phi_t)))
        found.append(_compare("gain_rout", device, name, levels, run.gain_loaded,
                              acm.gain_error_rout(levels, n, phi_t, device_fit.early, device_fit.alpha)))
        found.append(_compare("vin", device, name, levels, run.vin * 1e3,
                              acm.input_voltage(levels, device_fit.vt0, n, phi_t) * 1e3, absolute=True))
        if name != NOISE_CORNER:
            continue
        found.append(_compare("gain_beta", device, name, levels, run.gain_beta,
                              acm.gain_error_beta(levels, runs.BETA_STEP)))
        found.append(_compare("bandwidth", device, name, levels, study.bandwidths[(device, name)],
                              eq21_bandwidth(study.sweeps[(device, name)], device_fit, levels)))
        found.append(_compare("bandwidth_eq20", device, name, levels, study.bandwidths[(device, name)],
                              eq20_bandwidth(study.sweeps[(device, name)], device_fit, levels)))
        found.append(_compare("noise", device, name, levels,
                              [plateau.density for plateau in study.plateaus[(device, name)]],
                              np.sqrt(acm.noise_current(levels, i_s))))
    return found


def distortion_rows(study):
    """HD2 and HD3 of each distortion run against eq. 25 and 26, with the floor of the copy without offset."""
    rows = []
    for (device, level), run in study.distortion.items():
        device_fit = study.fits[(device, NOISE_CORNER)]
        n, phi_t = device_fit.n, device_fit.phi_t
        hd2, hd3 = harmonic_ratios(run.offset)
        floor2, floor3 = harmonic_ratios(run.zero)
        model2 = abs(acm.second_harmonic(level, runs.GATE_OFFSET, n, phi_t, run.depth))
        model3 = abs(acm.third_harmonic(level, runs.GATE_OFFSET, n, phi_t, run.depth))
        fundamental = runs.harmonics(run.offset, 1)[0] / (level * device_fit.i_s * run.depth)
        rows.append(dict(device=device, level=level, frequency=run.frequency, hd2=hd2, hd3=hd3, model2=model2,
                         fundamental=fundamental,
                         model3=model3, floor2=floor2, floor3=floor3,
                         deviation2=float(deviation(hd2, model2)), deviation3=float(deviation(hd3, model3))))
    return rows


def crosses(study):
    """Each kind of simulated figure read a second way at one point, as (name, where, first, second, share)."""
    found = []
    levels = np.array(study.levels)
    for (device, name), run in study.mirrors.items():
        if name != NOISE_CORNER:
            continue
        where = f"{device.label} at {name}"
        index = int(np.argmin(np.abs(np.log(levels / runs.CROSS_LEVEL))))
        level = levels[index]

        # Output resistance from the drain sweep
        found.append(("rout", f"{where}, i_f {runs.CROSS_LEVEL:g}", run.cross_rout_op, run.cross_rout_sweep,
                      check_cross("rout", run.cross_rout_op, run.cross_rout_sweep)))

        # Input resistance from the diode's own gm and gds
        found.append(("rin", f"{where}, i_f {level:.3g}", run.rin[index], run.rin_op[index],
                      check_cross("rin", run.rin[index], run.rin_op[index])))

        # Offset gain error by hand from the fit sweep: the current 10 mV further up the gate
        sweep = fit.clean(study.sweeps[(device, name)].sweep)
        gate = fit.threshold(sweep, run.current[index], level=1.0)
        hand = math.exp(np.interp(gate + runs.GATE_OFFSET, sweep.gate, np.log(sweep.current))) / run.current[index] - 1
        found.append(("gain_vt0", f"{where}, i_f {level:.3g}", hand, run.gain_offset[index],
                      check_cross("gain_vt0", hand, run.gain_offset[index])))

        # Loaded gain error from the operating point, -Rin3 / (Rout2 + Rin3)
        found.append(("gain_rout", f"{where}, i_f {level:.3g}", run.gain_loaded_op[index], run.gain_loaded[index],
                      check_cross("gain_rout", run.gain_loaded_op[index], run.gain_loaded[index])))

        # Input voltage from the fit sweep at the same current
        found.append(("vin", f"{where}, i_f {level:.3g}", gate, run.vin[index],
                      check_cross("vin", gate, run.vin[index])))

        # Bandwidth from the input pole, the input conductance over the input capacitance at 1 Hz
        pole = run.input_conductance[index] / (2 * math.pi * run.input_capacitance[index])
        measured = study.bandwidths[(device, name)][index]
        found.append(("bandwidth", f"{where}, i_f {level:.3g}", pole, measured,
                      check_cross("bandwidth", pole, measured)))

        # Input-referred noise as output noise over the gain at the same frequency
        plateau = study.plateaus[(device, name)][index]
        at = int(np.argmin(np.abs(np.log(run.frequency / plateau.frequency))))
        if not math.isclose(run.frequency[at], plateau.frequency, rel_tol=1e-6):
            raise StudyError(f"no gain point at {plateau.frequency:.6g} Hz for the noise cross-check")
        spot = int(np.argmin(np.abs(np.log(run.noise_frequency / plateau.frequency))))
        referred = run.output_noise[index][spot] / run.response[index][at]
        found.append(("noise", f"{where}, i_f {level:.3g}, {plateau.frequency:.3g} Hz", plateau.density,
                      referred, check_cross("noise", plateau.density, referred)))
    return found


def _comparison(found, kind, device, corner):
    for comparison in found:
        if (comparison.kind, comparison.device, comparison.corner) == (kind, device, corner):
            return comparison
    raise StudyError(f"no {kind} comparison of {device.label} at {corner}")


def bandwidth_rows(study, found, decades=DECADES):
    """Both bandwidth forms against .ac at each decade of i_f, with the input capacitance and gm beside them.

    The capacitance is the input capacitance from .ac at 1 Hz over the Cox W L (1 + A_I)/2
    of eq. 20 and 21, and gm is the ACM value over the kit's gm of M1.
    """
    rows = []
    levels = np.asarray(study.levels, dtype=float)
    for (device, name), run in study.mirrors.items():
        if name != NOISE_CORNER:
            continue
        printed = _comparison(found, "bandwidth", device, name)
        derived = _comparison(found, "bandwidth_eq20", device, name)
        device_fit = study.fits[(device, name)]
        assumed = study.sweeps[(device, name)].cox * device.width * 1e-6 * device.length * 1e-6
        model_gm = transconductance(levels, device_fit.i_s, device_fit.n, device_fit.phi_t)
        for decade in decades:
            index = int(np.argmin(np.abs(np.log(levels / decade))))
            if not math.isclose(levels[index], decade, rel_tol=1e-6):
                raise StudyError(f"the bandwidth of {device.label} has no run at i_f {decade:g}")
            capacitance = float(run.input_capacitance[index]) / assumed
            kit_gm = float(run.gm_in[index])
            if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(kit_gm) and kit_gm > 0):
                raise StudyError(f"the input capacitance or gm of {device.label} at i_f {decade:g} is not "
                                 "positive and finite")
            rows.append(dict(device=device, corner=name, level=float(levels[index]), n=device_fit.n,
                             simulated=float(printed.simulated[index]), printed=float(printed.model[index]),
                             printed_deviation=float(printed.deviation[index]), derived=float(derived.model[index]),
                             derived_deviation=float(derived.deviation[index]), capacitance=capacitance,
                             gm=float(model_gm[index]) / kit_gm))
    if not rows:
        raise StudyError(f"no mirror was run at {NOISE_CORNER}, so there is no bandwidth")
    return rows


# Checks of the short form

def check_finite(study, found, rows, checks):
    """Refuse a figure that is not finite anywhere in the study."""
    for comparison in found:
        for name in ("simulated", "model", "deviation"):
            if not np.all(np.isfinite(getattr(comparison, name))):
                raise StudyError(f"{comparison.kind} of {comparison.device.label} at {comparison.corner}: "
                                 f"a {name} value is not finite")
    for row in rows:
        for name in ("hd2", "hd3", "model2", "model3", "floor2", "floor3"):
            if not math.isfinite(row[name]):
                raise StudyError(f"distortion of {row['device'].label} at i_f {row['level']:g}: {name} is not finite")
    for name, where, first, second, share in checks:
        if not all(math.isfinite(value) for value in (first, second, share)):
            raise StudyError(f"cross-check {name} at {where} is not finite")
    for key, device_fit in study.fits.items():
        values = (device_fit.n, device_fit.n_peak, device_fit.i_s, device_fit.vt0, device_fit.early, device_fit.alpha)
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"fit of {key[0].label} at {key[1]} holds a value that is not finite")


def zero_gain(study):
    """The largest gain error of the mirror copies without offset, which must stay below ZERO_LIMIT."""
    worst = max(float(np.max(np.abs(run.gain_zero))) for run in study.mirrors.values())
    if not worst < ZERO_LIMIT:
        raise StudyError(f"the mirror without offset has a gain error of {worst:.3g}, above {ZERO_LIMIT:g}")
    return worst


def check_slope(device_fit, where, bounds=SLOPE_RANGE):
    """Both readings of n must lie in the stated range of the kit's nfet_01v8."""
    for name, value in (("n", device_fit.n), ("n at the gm/ID peak", device_fit.n_peak)):
        if not bounds[0] <= value <= bounds[1]:
            raise StudyError(f"{where}: {name} is {value:.4f}, outside {bounds[0]:g} to {bounds[1]:g}")


# Document

KIND_TITLES = {
    "rout": "Rout, eq. 6 with alpha fitted",
    "rout_alpha1": "Rout, eq. 6 with alpha = 1",
    "rin": "Rin, eq. 7",
    "gain_vt0": "CGE of the 10 mV offset, eq. 8",
    "gain_vt0_peak": "CGE of the 10 mV offset, eq. 8 with n at the gm/ID peak",
    "gain_rout": "CGE into a second mirror, eq. 11",
    "vin": "input voltage, eq. 22",
    "gain_beta": "CGE of a 1 % wider M2, eq. 9",
    "bandwidth": "-3 dB bandwidth, eq. 21",
    "bandwidth_eq20": "-3 dB bandwidth, eq. 20 form",
    "noise": "input-referred noise, eq. 19",
}


def study_revision():
    try:
        return revision()
    except RevisionError as error:
        raise StudyError(str(error)) from None


def _table(header, rows, made, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + ["", made, ""]


def _share(value):
    return f"{value * 100:+.1f} %"


def _level(value):
    return f"{value:.3g}"


def _worst_rows(found, kind):
    rows = []
    for comparison in found:
        if comparison.kind != kind:
            continue
        value, level = comparison.worst
        text = f"{value:+.1f} mV" if comparison.unit == "mV" else _share(value)
        rows.append([comparison.device.label, comparison.corner, text, _level(level)])
    return rows


def _heading(title):
    return [title, "-" * len(title), ""]


def _figure(name, caption):
    return [f".. figure:: figures/{name}.png", "", f"   {caption}", ""]


def document(study, found, rows, checks, commit, command, sections=()):
    made = f"Made by ``{command}`` at commit {commit}."
    lines = ["ACM study of the current mirror", "===============================", ""]
    lines += [
        "The all-region (ACM) model of the simple current mirror in Design Tradeoffs of CMOS Current Mirrors "
        "Using One-Equation for All-Region Model (sections 1 and 2) is implemented in kiepair.acm and fitted to "
        "the kit's nfet_01v8 and pfet_01v8. Each figure of the model is set beside an ngspice run of the same "
        "mirror on the kit's combined model library, which signoff loads. The model guides sizing and never "
        "gates a release.", "",
        "Every run is one ngspice process with one thread in a run folder of its own under build/study/acm. "
        "The corners are those of the dac6 specification: tt at 1.8 V and 27 C, ss at 1.62 V and 125 C, and ff "
        "at 1.98 V and -40 C. A deviation is the model's value minus the simulated one, as a share of the "
        f"simulated one, and each table gives the largest magnitude over i_f from 0.01 to 100. {made}", ""]

    # Fits
    levels_at_peak = [device_fit.peak_level for device_fit in study.fits.values()]
    peaks = (min(levels_at_peak), max(levels_at_peak))
    lines += _heading("Fitted parameters")
    lines += [
        "Each device is swept in saturation, its drain held at VDD/2 and its gate swept in 1 mV steps from 0 V "
        "to VDD, one finger at a time and scaled to the whole device. n and Is are fitted together by least "
        "squares of gm/ID = 2/(n phi_t (1 + sqrt(1 + i_f))) over i_f from 0.01 to 100, with equal weight a "
        "decade. n is also read from the gm/ID maximum, n = 1/(phi_t max gm/ID). The kit's gm/ID has no "
        f"weak-inversion plateau and peaks at i_f from {peaks[0]:.1g} to {peaks[1]:.1g} because of leakage, so "
        "the two readings differ. Near 0 V the current sits on a floor of leakage and gmin, and each fit starts "
        "where the current leaves that floor. VT0 is the gate voltage at i_f = 3, and L V_A and alpha come "
        "from a straight line of log Rout "
        "against log i_f (eq. 6). The residual is the rms deviation of gm/ID from the fitted form. The paper "
        "takes n = 4/3.", ""]
    fit_rows = []
    for (device, name), device_fit in sorted(study.fits.items(), key=lambda item: (
            item[0][0].kind, FIT_DEVICES.index(item[0][0]) if item[0][0] in FIT_DEVICES else 0,
            CORNERS.index(item[0][1]))):
        fit_rows.append([device.label, name, f"{device_fit.n:.3f}", f"{device_fit.n_peak:.3f}",
                         f"{device_fit.peak_level:.2g}", f"{device_fit.i_s / device.squares * 1e9:.1f}",
                         f"{device_fit.vt0:.3f}", f"{device_fit.early:.2f}", f"{device_fit.alpha:.3f}",
                         f"{device_fit.residual * 100:.1f} %"])
    lines += _table(["device W/L (um)", "corner", "n", "n at peak", "i_f at peak", "Is a square (nA)", "VT0 (V)",
                     "L V_A (V)", "alpha", "residual"], fit_rows, made)
    lines += _figure("acm_fit", f"gm/ID of nfet 120/1.2 at tt against the fitted form. {made}")

    # Resistances
    lines += _heading("Output and input resistance")
    lines += [
        "The output resistance is 1/gds of M2 from the operating point with the output held at VDD/2. The "
        "input resistance is the magnitude of the input impedance at 1 Hz from .ac. Eq. 6 is drawn with the "
        "fitted alpha and with alpha = 1, whose L V_A is the mean of log(Rout Is i_f) over the same range. "
        f"The paper gives {PAPER_FIGURES['rout']}.", ""]
    rout = {(row[0], row[1]): row for row in _worst_rows(found, "rout")}
    rows_alpha1 = _worst_rows(found, "rout_alpha1")
    lines += _table(["mirror", "corner", "Rout, alpha fitted", "at i_f", "Rout, alpha = 1", "at i_f"],
                    [rout[(row[0], row[1])] + row[2:] for row in rows_alpha1], made)
    lines += _table(["mirror", "corner", "Rin, eq. 7", "at i_f"], _worst_rows(found, "rin"), made)
    lines += _figure("acm_rout", f"Output resistance against eq. 6 (the paper's Fig. 2). {made}")
    lines += _figure("acm_rin", f"Input resistance against eq. 7. {made}")

    # Offset sweep
    lines += _heading("Current gain error from VT0 mismatch")
    lines += [
        "M2's gate sits 10 mV above M1's, which is a VT0 step of -10 mV, and M2's drain follows M1's gate, so "
        "that both devices see one VDS and the gain error is that of the offset alone. A copy without the "
        f"offset stays within {zero_gain(study):.1e} of unity gain. Eq. 8 is given with either reading of n. "
        "The least-squares n "
        "is the larger, so with it eq. 8 reads low in weak inversion. "
        f"The paper gives {PAPER_FIGURES['gain_vt0']}.", ""]
    peak = {(row[0], row[1]): row for row in _worst_rows(found, "gain_vt0_peak")}
    lines += _table(["mirror", "corner", "CGE, eq. 8, n least squares", "at i_f", "CGE, eq. 8, n at peak", "at i_f"],
                    [row + peak[(row[0], row[1])][2:] for row in _worst_rows(found, "gain_vt0")], made)
    lines += _figure("acm_gain_vt0", f"Gain error of the 10 mV gate offset against eq. 8 (the paper's Fig. 3). {made}")

    # Beta
    lines += _heading("Current gain error from beta mismatch")
    lines += [
        "The kit gives nfet_01v8 no beta mismatch, so M2 is drawn 1 % wider than M1 and eq. 9 predicts a "
        "gain error of +1 % at every i_f. The simulated error exceeds 1 % most in weak inversion, which "
        "points at a threshold that moves with the width, since a threshold step weighs most there (eq. 8).", ""]
    lines += _table(["mirror", "corner", "CGE, eq. 9", "at i_f"], _worst_rows(found, "gain_beta"), made)
    lines += _figure("acm_gain_beta", f"Gain error of a 1 % wider M2 against eq. 9 at tt. {made}")

    # Loaded mirror
    lines += _heading("Current gain error into a second mirror")
    lines += [
        "M2 drives the input of a second mirror, a diode-connected device of M2's size at M2's inversion "
        "level, with its bulk on its source and its supply set so that M2's drain sits near VDD/2. The error is "
        "the small-signal output current at 1 Hz over that of the same mirror into a short held at the same "
        f"voltage, minus one. The paper gives {PAPER_FIGURES['gain_rout']}.", ""]
    minimum_rows = []
    for comparison in found:
        if comparison.kind != "gain_rout":
            continue
        value, level = comparison.worst
        simulated, simulated_level = smallest(comparison.levels, comparison.simulated)
        modelled, model_level = smallest(comparison.levels, comparison.model)
        minimum_rows.append([comparison.device.label, comparison.corner, _share(value), _level(level),
                             f"{simulated * 100:.3f} % at {_level(simulated_level)}",
                             f"{modelled * 100:.3f} % at {_level(model_level)}"])
    lines += _table(["mirror", "corner", "CGE, eq. 11", "at i_f", "least simulated", "least from eq. 11"],
                    minimum_rows, made)
    lines += _figure("acm_gain_rout", f"Gain error into a second mirror against eq. 11 (the paper's Fig. 4). {made}")

    # Input voltage
    lines += _heading("Input voltage")
    lines += ["The input voltage is V_GS of the diode-connected M1. Eq. 22 uses the fitted VT0 and n, and its "
              "deviation is given in mV.", ""]
    lines += _table(["mirror", "corner", "V_in, eq. 22", "at i_f"], _worst_rows(found, "vin"), made)
    lines += _figure("acm_vin", f"Input voltage against eq. 22. {made}")

    # Noise
    lines += _heading("Noise")
    lines += [
        "The input-referred noise comes from .noise at tt, with the output current sensed into a short. The "
        "white level is the least density of each spectrum, between the flicker noise and the rise where the "
        "mirror's gain falls, and the flicker corner is the frequency below it where the power density is "
        f"twice the white level. The paper gives {PAPER_FIGURES['noise']}.", ""]
    noise_rows = []
    spans = []
    for (device, name), plateaus in study.plateaus.items():
        comparison = next(item for item in found if item.kind == "noise" and item.device == device)
        value, level = comparison.worst
        corners_found = [plateau.corner for plateau in plateaus]
        white = [plateau.frequency for plateau in plateaus]
        spans += [plateau.frequency / plateau.corner for plateau in plateaus]
        noise_rows.append([device.label, name, _share(value), _level(level),
                           f"{min(corners_found):.3g} to {max(corners_found):.3g}",
                           f"{min(white):.3g} to {max(white):.3g}"])
    lines += _table(["mirror", "corner", "noise, eq. 19", "at i_f", "flicker corner (Hz)", "white level at (Hz)"],
                    noise_rows, made)
    lines += [
        "The white level lies at least "
        f"{min(spans):.1f} times above the flicker corner in every spectrum. Where the two are closest, the "
        "flicker noise still adds about 1/{0:.1f} of the power density at the white "
        "level, so the white level reads that much high there.".format(min(spans)), ""]
    lines += _figure("acm_noise", f"Input-referred noise density against eq. 19 at tt (the paper's Fig. 5). {made}")

    # Bandwidth
    lines += bandwidth_section(study, found, made)

    # Distortion
    lines += distortion_section(rows, made)

    # Cross-checks
    lines += _heading("Second readings")
    lines += [
        "Each kind of simulated figure is read a second way at one point. A pair that disagrees by more than "
        "its tolerance stops the study.", ""]
    cross_rows = [[name, where, f"{first:.5g}", f"{second:.5g}", _share(share), f"{CROSS_TOLERANCE[name] * 100:g} %"]
                  for name, where, first, second, share in checks]
    lines += _table(["figure", "where", "first reading", "second reading", "difference", "tolerance"], cross_rows,
                    made)
    lines += [
        "The readings are: Rout from the operating point's gds and from the slope of a 20 mV drain sweep; Rin "
        "from .ac and from 1/(gm + gds) of M1; the offset gain error from the mirror and by hand from the fit "
        "sweep, as the current 10 mV further up the gate; the loaded gain error from .ac and from "
        "-Rin3/(Rout2 + Rin3) of the operating point; the input voltage from the mirror and from the fit sweep "
        "at the same current; the bandwidth from .ac and from the input pole, the input conductance over the "
        "input capacitance at 1 Hz; and the noise from .noise and as the output noise over the .ac gain at the "
        "same frequency.", ""]

    # Sizing step
    for text in sections:
        lines += [text, ""]

    # Rerun
    lines += _heading("Running the study")
    lines += [
        "Run ``make study`` to repeat every run and write this page and its figures in doc/figures. It runs the "
        "sizing, noise and mirror studies first (``python3 -m kiepair.study.sizing``, ``python3 -m "
        "kiepair.study.noise`` and ``python3 -m kiepair.study.mirrors --clone . --run``), each of which writes "
        "its section into build/study, and this page takes those sections only when they were made at the same "
        "commit. The short "
        "form, ``python3 -m kiepair.study.acm --short``, runs the 2/8 source of the first dac6 unit at tt and five "
        "inversion levels with one distortion run, checks both readings of n against the stated range of "
        f"{SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g} and every second reading, and fails on a figure that is not "
        "finite. ``make test`` runs it.", ""]
    return "\n".join(lines)


def bandwidth_section(study, found, made):
    rows = bandwidth_rows(study, found)
    mirrors = list(dict.fromkeys(row["device"] for row in rows))
    slopes = " and ".join(f"{study.fits[(device, NOISE_CORNER)].n:.3f} for {device.label}" for device in mirrors)
    residue = max(abs((1 + row["derived_deviation"]) / (row["capacitance"] * row["gm"]) - 1) for row in rows)

    def at(level):
        chosen = [row for row in rows if row["level"] == level]
        capacitance = " and ".join(f"{row['capacitance']:.2f}" for row in chosen)
        gm = " and ".join(f"{row['gm']:.2f}" for row in chosen)
        shares = " and ".join(_share(row["derived_deviation"]) for row in chosen)
        labels = " and ".join(row["device"].label for row in chosen) + (" in that order" if len(chosen) > 1 else "")
        return (f"At i_f = {_level(level)} ({labels}) the input capacitance is {capacitance} times Cox W L, the "
                f"ACM gm is {gm} times the kit's, and the eq. 20 form deviates by {shares}.")
    lines = _heading("Bandwidth")
    lines += [
        "The bandwidth is the -3 dB frequency of the current gain from .ac at tt, with the output into a short "
        "and no capacitance beyond the mirror's own. Eq. 20 gives it as gm1/(2 pi C_in), and the paper takes "
        "C_in, the sum of Cgs and Cgb of both devices, as Cox W L (1 + A_I)/2 at every i_f. With the ACM gm, "
        "mu Cox phi_t (W/L)(sqrt(1 + i_f) - 1), this is the eq. 20 form", ""]
    lines += ["::", "", "   BW = mu phi_t (sqrt(1 + i_f) - 1)/((1 + A_I) pi L^2)", ""]
    lines += [
        "The printed eq. 21 carries an extra factor n, so it is n times the eq. 20 form at every i_f. The "
        f"least-squares fits at tt give n = {slopes}. Both forms take the mobility from the fitted Is a square "
        "and the oxide capacitance of the model's toxe.", ""]
    derived = {row[0]: row for row in _worst_rows(found, "bandwidth_eq20")}
    lines += _table(["mirror", "bandwidth, eq. 21", "at i_f", "bandwidth, eq. 20 form", "at i_f"],
                    [row[:1] + row[2:] + derived[row[0]][2:] for row in _worst_rows(found, "bandwidth")], made)
    lines += [
        "The table below gives both forms at each decade of i_f, with two ratios beside them: the whole input "
        "capacitance read from .ac at 1 Hz over the Cox W L (1 + A_I)/2 = Cox W L of eq. 20 and 21, and the "
        "ACM gm over the kit's gm of M1 from the operating point. The input capacitance holds the overlap "
        "capacitances, M2's gate-drain capacitance, which the short at the output puts across the input, and "
        "the drain junction of M1, none of which eq. 20 keeps. At every decade the eq. 20 form over .ac lies "
        f"within {residue * 100:.1f} % of the product of the two ratios. "
        + at(max(row["level"] for row in rows)) + " " + at(min(row["level"] for row in rows)), ""]
    table = [[row["device"].label, _level(row["level"]), f"{row['simulated']:.3g}", f"{row['printed']:.3g}",
              _share(row["printed_deviation"]), f"{row['derived']:.3g}", _share(row["derived_deviation"]),
              f"{row['capacitance']:.2f}", f"{row['gm']:.2f}"] for row in rows]
    lines += _table(["mirror", "i_f", ".ac (Hz)", "eq. 21 (Hz)", "deviation", "eq. 20 form (Hz)", "deviation",
                     "C_in over Cox W L", "gm, ACM over kit"], table, made)

    # Gate capacitance over the whole range
    cap_rows = []
    for device in mirrors:
        run = study.mirrors[(device, NOISE_CORNER)]
        assumed = study.sweeps[(device, NOISE_CORNER)].cox * device.width * 1e-6 * device.length * 1e-6
        ratios = run.input_capacitance / assumed
        gate = run.gate_capacitance / assumed
        cap_rows.append([device.label, f"{gate.min():.2f} to {gate.max():.2f}",
                         f"{ratios.min():.2f} to {ratios.max():.2f}"])
    lines += ["The gate capacitance of each device from the operating point (cgg) rises from about Cgb in weak "
              "inversion to about 2/3 Cox W L in strong inversion. The table below gives that of both devices "
              "and the whole input capacitance over every i_f from 0.01 to 100, each over Cox W L.", ""]
    lines += _table(["mirror", "cgg of M1 and M2", "input capacitance"], cap_rows, made)
    lines += _figure("acm_bandwidth", f"Bandwidth against eq. 21 and the eq. 20 form at tt. {made}")
    return lines


def distortion_section(rows, made):
    gains = [row["fundamental"] - 1 for row in rows]
    gains = (min(gains), max(gains))
    lines = _heading("Harmonic distortion")
    lines += [
        "Eq. 24 gives the output inversion level for a VT step Delta V_T as "
        "``i_f2 = i_f1 - k g(i_f1)`` with ``k = 2 Delta V_T/(n phi_t)`` and ``g(i) = sqrt(1 + i) - 1``. With "
        "``i_f1 = i + x`` and ``x = A sin(w t)``, the Taylor series of g has ``g'' = -(1 + i)^(-3/2)/4`` and "
        "``g''' = 3 (1 + i)^(-5/2)/8``. The x^2 term gives a second harmonic of amplitude ``k A^2 |g''|/4`` and "
        "the x^3 term a third harmonic of amplitude ``k A^3 g'''/24``. Against the input amplitude "
        "``A = m i``, with m the depth of the input current, this is", ""]
    lines += ["::", "", "   HD2 = Delta V_T/(8 n phi_t) i/(1 + i)^(3/2) m",
              "   HD3 = Delta V_T/(32 n phi_t) i^2/(1 + i)^(5/2) m^2", ""]
    lines += [
        "which is eq. 25 as printed and eq. 26 with (1 + i)^(5/2), where the paper's text conversion prints "
        "(1 + i)^5. kiepair.acm uses 5/2. Note that both equations divide by the input amplitude, while the "
        "output fundamental is larger by the factor 1 - Delta V_T/(n phi_t sqrt(1 + i)) of eq. 24. In the runs "
        f"below it was {gains[0] * 100:.0f} to {gains[1] * 100:.0f} % larger than the input amplitude, and the "
        "simulated ratios are taken against the output fundamental.", ""]
    lines += [
        f"The input is a sine of {DEPTH:g} times the bias at one part in {SLOWDOWN:g} of the eq. 21 bandwidth, "
        f"and M2's gate sits 10 mV above M1's. The second period of a .tran run is taken on {SAMPLES} uniform "
        "points and its harmonics are read by FFT. A copy of the mirror without the offset gives the floor of "
        "the run. The arithmetic is checked in the tests on a made-up waveform of known HD2 and HD3.", ""]
    table = []
    for row in rows:
        table.append([row["device"].label, _level(row["level"]), f"{row['frequency']:.3g}",
                      f"{row['hd2']:.3e}", f"{row['model2']:.3e}", _share(row["deviation2"]),
                      f"{row['hd3']:.3e}", f"{row['model3']:.3e}", _share(row["deviation3"]),
                      f"{row['floor2']:.1e}, {row['floor3']:.1e}"])
    lines += _table(["mirror", "i_f", "sine (Hz)", "HD2", "eq. 25", "deviation", "HD3", "eq. 26", "deviation",
                     "floor HD2, HD3"], table, made)
    lines += _figure("acm_distortion", f"HD2 and HD3 of the 10 mV offset mirror against eq. 25 and 26 at tt. {made}")
    return lines


# Plots

def plots(study, found, rows, folder, made):
    """Write the study's figures as small PNGs."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    written = []

    def save(figure, name):
        figure.text(0.01, 0.005, made, fontsize=6)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=72, metadata={"Software": None})
        pyplot.close(figure)
        written.append(path)

    def panels(kinds, name, label, scale=1.0, log=True, corners=CORNERS):
        figure, axes = pyplot.subplots(1, len(MIRRORS), figsize=(9, 3.6))
        for axis, device in zip(np.atleast_1d(axes), MIRRORS):
            for comparison in found:
                if comparison.device != device or comparison.corner not in corners or comparison.kind not in kinds:
                    continue
                style = styles[comparison.corner]
                if comparison.kind == kinds[0]:
                    axis.plot(comparison.levels, np.abs(comparison.simulated) * scale, "k" + style,
                              label=f"ngspice {comparison.corner}")
                colour = "C0" if comparison.kind == kinds[0] else "C3"
                title = "model" if len(kinds) == 1 else KIND_TITLES[comparison.kind].split(", ", 1)[1]
                axis.plot(comparison.levels, np.abs(comparison.model) * scale, colour + style,
                          label=f"{title} {comparison.corner}")
            axis.set_xscale("log")
            if log:
                axis.set_yscale("log")
            axis.set_title(f"{device.label} um")
            axis.set_xlabel("i_f")
            axis.set_ylabel(label)
            axis.grid(True, which="both", alpha=0.3)
            axis.legend(fontsize=6)
        save(figure, name)

    # Fit
    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    sweep_run = study.sweeps[(PAPER, NOISE_CORNER)]
    device_fit = study.fits[(PAPER, NOISE_CORNER)]
    sweep = fit.clean(sweep_run.sweep)
    level = sweep.current / device_fit.i_s
    keep = level >= 1e-6
    axis.plot(level[keep], (sweep.gm / sweep.current)[keep], "k", label="ngspice")
    axis.plot(level[keep], acm.gm_over_id(level[keep], device_fit.n, device_fit.phi_t), "C0",
              label=f"ACM, n = {device_fit.n:.3f} (least squares)")
    axis.plot(level[keep], acm.gm_over_id(level[keep], device_fit.n_peak, device_fit.phi_t), "C3--",
              label=f"ACM, n = {device_fit.n_peak:.3f} (gm/ID peak)")
    axis.set_xscale("log")
    axis.set_xlabel("i_f")
    axis.set_ylabel("gm/ID (1/V)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "acm_fit")

    panels(("rout", "rout_alpha1"), "acm_rout", "Rout (Ohm)")
    panels(("rin",), "acm_rin", "Rin (Ohm)")
    panels(("gain_vt0",), "acm_gain_vt0", "CGE (%)", scale=100)
    panels(("gain_rout",), "acm_gain_rout", "|CGE| (%)", scale=100)
    panels(("vin",), "acm_vin", "V_in (mV)", log=False)
    panels(("gain_beta",), "acm_gain_beta", "CGE (%)", scale=100, log=False, corners=(NOISE_CORNER,))
    panels(("bandwidth", "bandwidth_eq20"), "acm_bandwidth", "bandwidth (Hz)", corners=(NOISE_CORNER,))
    panels(("noise",), "acm_noise", "noise (A/rtHz)", corners=(NOISE_CORNER,))

    # Distortion
    figure, axes = pyplot.subplots(1, len(MIRRORS), figsize=(9, 3.6))
    for axis, device in zip(np.atleast_1d(axes), MIRRORS):
        mine = [row for row in rows if row["device"] == device]
        levels = [row["level"] for row in mine]
        axis.plot(levels, [row["hd2"] for row in mine], "ko", label="HD2 ngspice")
        axis.plot(levels, [row["model2"] for row in mine], "C0s", label="eq. 25")
        axis.plot(levels, [row["hd3"] for row in mine], "k^", label="HD3 ngspice")
        axis.plot(levels, [row["model3"] for row in mine], "C3v", label="eq. 26 (5/2)")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_title(f"{device.label} um")
        axis.set_xlabel("i_f")
        axis.set_ylabel("harmonic / fundamental")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=6)
    save(figure, "acm_distortion")
    return written


# Command

def sizing_sections(commit, paths=SECTIONS):
    """The sections of the sizing studies, each of which must have been made at commit."""
    texts = []
    for path in paths:
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise StudyError(f"can't read {path}: {error}; run make study") from None
        body = "\n".join(line for line in text.splitlines() if not line.startswith(".. Written by")).strip()
        if not body:
            raise StudyError(f"{path} is empty; run make study")
        if f"at commit {commit}." not in body:
            raise StudyError(f"{path} was not made at commit {commit}; run make study")
        texts.append(body)
    return texts


def summary(found, rows, checks):
    for comparison in found:
        value, level = comparison.worst
        text = f"{value:+.2f} mV" if comparison.unit == "mV" else f"{value * 100:+.2f} %"
        print(f"{comparison.kind:12s} {comparison.device.label:14s} {comparison.corner}: largest deviation "
              f"{text} at i_f {level:.3g}")
    for row in rows:
        print(f"distortion   {row['device'].label:14s} i_f {row['level']:g}: HD2 {row['hd2']:.3e} "
              f"(eq. 25 {row['model2']:.3e}), HD3 {row['hd3']:.3e} (eq. 26 {row['model3']:.3e})")
    for name, where, first, second, share in checks:
        print(f"second reading {name} at {where}: {first:.6g} and {second:.6g}, {share * 100:+.3f} %")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.study.acm",
                                     description="Fit the ACM model to ngspice and compare it with ngspice runs.")
    parser.add_argument("--short", action="store_true",
                        help="one geometry at tt and five inversion levels, with no document")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs (default build/study/acm)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time (default one a core)")
    parser.add_argument("--document", default=str(DOCUMENT), help="page to write (default doc/acm_study.rst)")
    parser.add_argument("--figures", default=str(FIGURES), help="folder of the figures (default doc/figures)")
    options = parser.parse_args(arguments)
    if options.jobs is not None and options.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        study = run_study(options.runs, options.short, options.jobs)
        found = comparisons(study)
        rows = distortion_rows(study)
        checks = crosses(study)
        check_finite(study, found, rows, checks)
        print(f"largest gain error without offset {zero_gain(study):.3g}")
        summary(found, rows, checks)
        for row in bandwidth_rows(study, found):
            print(f"bandwidth    {row['device'].label:14s} i_f {row['level']:g}: .ac {row['simulated']:.4g} Hz, "
                  f"eq. 21 {row['printed']:.4g} Hz ({row['printed_deviation'] * 100:+.1f} %), "
                  f"eq. 20 form {row['derived']:.4g} Hz ({row['derived_deviation'] * 100:+.1f} %), "
                  f"input capacitance {row['capacitance']:.3f} Cox W L, gm ACM over kit {row['gm']:.3f}")
        if options.short:
            check_slope(study.fits[(UNIT, NOISE_CORNER)], f"{UNIT.label} at {NOISE_CORNER}")
            print(f"short ACM study PASS in {time.monotonic() - started:.1f} s")
            return 0
        command = "make study"
        commit = study_revision()
        made = f"{command} at {commit}"
        sections = sizing_sections(commit)
        plots(study, found, rows, options.figures, made)
        Path(options.document).write_text(document(study, found, rows, checks, commit, command, sections))
        print(f"wrote {options.document} and its figures in {time.monotonic() - started:.1f} s")
    except (StudyError, fit.FitError, runs.RunError, ValueError) as error:
        print(f"ACM study FAIL: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

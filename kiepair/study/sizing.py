# Sizing of the dac6 unit

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kiepair import acm, spice
from kiepair.acm import fit, runs, sizing
from kiepair.acm.runs import Device
from kiepair.blocks import dac6
from kiepair.study import RevisionError, revision, run_pool

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "study" / "sizing"
COMMAND = "python3 -m kiepair.study.sizing"
WORKERS = 3

# dac6 targets
BITS = 6
LSB = 1e-6
DNL_TARGET = 0.5
INL_TARGET = 0.5
LOWEST_OUTPUT = 0.57
DRAWN_SOURCE = (2.0, 8.0)
ARRAY_CELLS = 11 * 9
DRAWN_BIAS = (0.42, 1.75)
BIAS_CURRENT = 4e-6

# The VCAS target's body effect from one fitted n, a miss listed as kiepair:miss:vcas_body_effect
MID_MISS = "vcas_body_effect"

# Mismatch decks: many devices at one corner with a fixed seed, and the agreement asked of the prediction
SIGMA_CORNER = "tt"
SIGMA_DEVICES = 1000
SIGMA_SEED = 1
SIGMA_TOLERANCE = 0.10
SIGMA_CHECKS = ((Device("nfet", *DRAWN_SOURCE), LSB), (Device("nfet", *DRAWN_BIAS), BIAS_CURRENT))


class StudyError(Exception):
    pass


# Mismatch decks

def sigma_deck(device, corner, gate, count=SIGMA_DEVICES, seed=SIGMA_SEED):
    """count separate instances of one device on the corner's mismatch section, one drain source each."""
    if device.kind != "nfet":
        raise ValueError(f"the mismatch deck takes an nfet, not {device.kind}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise ValueError(f"count must be a whole number of at least 2, not {count!r}")
    if not (isinstance(gate, (int, float)) and math.isfinite(gate) and 0 < gate < corner.vdd):
        raise ValueError(f"gate must lie between 0 V and VDD, not {gate!r}")
    section = f"{corner.process}_mm"
    library = spice.model_library(section)
    lines = [f"{device.label} mismatch of {count} devices at {corner.name}", f'.lib "{library}" {section}',
             f".temp {corner.temp:g}", f".options seed={seed}", runs.ITERATIONS, "",
             f"Vg g 0 {gate:.9f}", f"Vd drain 0 {corner.vdd / 2:g}"]
    for index in range(1, count + 1):
        lines += [f"Vd{index} drain d{index} 0",
                  f"Xm{index} d{index} g 0 0 {device.model} w={device.width:g} l={device.length:g} nf=1"]
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"print i(vd{index})" for index in range(1, count + 1)]
    return "\n".join(lines + [".endc", "", ".end", ""])


def read_currents(output, count):
    """The drain current of each of count devices from the printed lines i(vdN) = value."""
    pattern = re.compile(r"\s*i\(vd(\d+)\)\s*=\s*(\S+)\s*$")
    currents = {}
    for line in output.splitlines():
        match = pattern.match(line)
        if not match:
            if any(marker in line.lower() for marker in spice.ERROR_MARKERS):
                raise spice.RunError(f"ngspice reported a problem: {line.strip()!r}")
            continue
        index = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise spice.RunError(f"current line is not 'i(vdN) = number': {line.strip()!r}") from None
        if not math.isfinite(value):
            raise spice.RunError(f"current of device {index} is not finite: {line.strip()!r}")
        if index in currents:
            raise spice.RunError(f"current of device {index} is printed twice")
        if not 1 <= index <= count:
            raise spice.RunError(f"current of device {index} lies outside 1 to {count}")
        currents[index] = value
    missing = count - len(currents)
    if missing:
        raise spice.RunError(f"{missing} of {count} device currents are missing from the ngspice output")
    return np.array([currents[index] for index in range(1, count + 1)])


def relative_sigma(currents):
    """Sample sigma over mean of the drain currents."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)):
        raise ValueError("a relative sigma needs at least two finite currents")
    if np.any(currents <= 0):
        raise ValueError("every drain current must flow into the drain, above 0")
    return float(currents.std(ddof=1) / currents.mean())


@dataclass(frozen=True)
class SigmaCheck:
    device: Device
    current: float
    corner: str
    gate: float
    level: float
    predicted: float
    bare: float
    simulated: float
    count: int
    model_gm_over_id: float
    swept_gm_over_id: float

    @property
    def deviation(self):
        return self.predicted / self.simulated - 1

    @property
    def bare_deviation(self):
        return self.bare / self.simulated - 1


def run_sigma_check(device, current, corner, folder, count=SIGMA_DEVICES, seed=SIGMA_SEED):
    """Fit the device, then set its unit sigma beside that of count devices drawn at the fit's gate voltage."""
    folder = Path(folder)
    sweep_run = runs.run_sweep(device, corner, folder / "sweep")
    device_fit = fit.fit_device(sweep_run.sweep)

    # Find the common gate voltage for the current in the nominal sweep
    gate = fit.threshold(sweep_run.sweep, current, level=1.0)
    output = spice.run_batch(folder / "deck", sigma_deck(device, corner, gate, count, seed))
    currents = read_currents(output, count)

    # Set the prediction with and without the geometry factor beside the run
    level = current / device_fit.i_s
    predicted = sizing.unit_sigma(device.kind, device.width, device.length, level, device_fit.n, device_fit.phi_t)
    bare = predicted / sizing.geometry_factor(device.kind, device.width, device.length)
    return SigmaCheck(device=device, current=current, corner=corner.name, gate=gate, level=level,
                      predicted=predicted, bare=bare, simulated=relative_sigma(currents), count=count,
                      model_gm_over_id=float(acm.gm_over_id(level, device_fit.n, device_fit.phi_t)),
                      swept_gm_over_id=swept_gm_over_id(sweep_run.sweep, current))


def swept_gm_over_id(sweep, current):
    """gm/ID in 1/V of a fit sweep at one current, interpolated on the log of the current."""
    sweep = fit.clean(sweep)
    if not sweep.current[0] <= current <= sweep.current[-1]:
        raise fit.FitError(f"the sweep spans {sweep.current[0]:.4g} A to {sweep.current[-1]:.4g} A, "
                           f"not {current:.4g} A")
    return float(np.interp(math.log(current), np.log(sweep.current), sweep.gm / sweep.current))


# Runs

# Second reading of MID

@dataclass(frozen=True)
class MidCheck:
    """MID of the cascode over an LSB sink, at the VCAS target and under the drawn M_B, from one .op run."""
    corner: str
    target_gate: float
    target_mid: float
    simulated_mid: float
    bias_gate: float
    bias_mid: float
    lowest_mid: float
    highest_mid: float

    @property
    def offset(self):
        return self.simulated_mid - self.target_mid

    def inside(self, mid):
        return self.lowest_mid <= mid <= self.highest_mid


def mid_deck(corner, cascode, gate, lsb=LSB, drain=LOWEST_OUTPUT, bias=DRAWN_BIAS, bias_current=BIAS_CURRENT):
    """The cascode over an ideal LSB sink with its drain at the lowest output, at a gate voltage and under M_B."""
    if not (isinstance(gate, (int, float)) and math.isfinite(gate) and 0 < gate < corner.vdd):
        raise ValueError(f"gate must lie between 0 V and VDD, not {gate!r}")
    model = runs.MODELS["nfet"]
    library = spice.model_library(corner.process)
    lines = [f"cascode {cascode[0]:g}/{cascode[1]:g} MID at {corner.name}", f'.lib "{library}" {corner.process}',
             f".temp {corner.temp:g}", runs.ITERATIONS, "", f"Vdd vdd 0 {corner.vdd:g}", f"Vd drain 0 {drain:g}", "",
             "* cascode at the VCAS target", f"Vcas target 0 {gate:.6f}",
             f"Xt drain target midt 0 {model} w={cascode[0]:g} l={cascode[1]:g} nf=1", f"It midt 0 {lsb:.9e}", "",
             "* cascode under the bias diode", f"Ib vdd bias {bias_current:.9e}",
             f"Xb bias bias 0 0 {model} w={bias[0]:g} l={bias[1]:g} nf=1",
             f"Xc drain bias midb 0 {model} w={cascode[0]:g} l={cascode[1]:g} nf=1", f"Ic midb 0 {lsb:.9e}", "",
             ".control", "set num_threads=1", "op", "let target_mid = v(midt)", "let bias_gate = v(bias)",
             "let bias_mid = v(midb)", "print target_mid", "print bias_gate", "print bias_mid", ".endc", "", ".end", ""]
    return "\n".join(lines)


def run_mid_check(corner, figures, cascode, folder, lsb=LSB, drain=LOWEST_OUTPUT):
    """Simulate MID at the VCAS target of one corner's figures and under the drawn M_B."""
    output = spice.run_batch(folder, mid_deck(corner, cascode, figures.cascode_gate, lsb, drain))
    try:
        read = spice.parse_figures(output, ("target_mid", "bias_gate", "bias_mid"))
    except spice.FigureError as error:
        raise spice.RunError(f"{error} (in {folder})") from None
    return MidCheck(corner=corner.name, target_gate=figures.cascode_gate, target_mid=figures.mid,
                    simulated_mid=read["target_mid"], bias_gate=read["bias_gate"], bias_mid=read["bias_mid"],
                    lowest_mid=figures.lowest_mid, highest_mid=figures.highest_mid)


# Runs

@dataclass
class Study:
    corners: dict
    fits: dict
    sizing: sizing.UnitSizing
    checks: list
    mids: list
    seconds: float


def candidate_devices(widths=sizing.SOURCE_WIDTHS, lengths=sizing.SOURCE_LENGTHS, cascode=sizing.CASCODE):
    devices = [Device("nfet", width, length) for width in widths for length in lengths]
    return devices + [Device("nfet", *cascode)]


def unit_area(source_w, source_l, cascode_w, cascode_l):
    """Drawn area in um2 of the dac6 unit cell of these sizes."""
    return dac6.unit_area(dac6.UnitSize(source_w, source_l, cascode_w, cascode_l))


def run_study(folder=RUNS, workers=WORKERS, devices=None, corner_names=sizing.CORNERS, area=unit_area,
              sizing_options=None):
    """Fit every candidate at every corner, size the unit, and run the mismatch and MID decks."""
    started = time.monotonic()
    folder = Path(folder)
    corners = runs.corners()
    missing = [name for name in corner_names if name not in corners]
    if missing:
        raise StudyError(f"the dac6 specification has no corner {', '.join(missing)}")
    devices = candidate_devices() if devices is None else list(devices)

    # Sweep every device at every corner, and run the mismatch decks beside them
    jobs = {(device, name): (runs.run_sweep, (device, corners[name], folder / f"sweep_{device.key}_{name}"))
            for device in devices for name in corner_names}
    for device, current in SIGMA_CHECKS:
        jobs[("sigma", device)] = (run_sigma_check, (device, current, corners[SIGMA_CORNER],
                                                     folder / f"sigma_{device.key}"))
    print(f"running {len(jobs)} fit sweeps and mismatch decks, {workers} at a time", flush=True)
    results = run_pool(jobs, workers, StudyError)
    checks = [value for key, value in results.items() if key[0] == "sigma"]

    # Fit every sweep
    fits = {name: {} for name in corner_names}
    for device in devices:
        for name in corner_names:
            try:
                fits[name][(device.width, device.length)] = fit.fit_device(results[(device, name)].sweep)
            except fit.FitError as error:
                raise StudyError(f"fit of {device.label} at {name}: {error}") from None

    # Size the unit
    print("sizing the unit", flush=True)
    options = dict(corners=corner_names, drawn=DRAWN_SOURCE)
    options.update(sizing_options or {})
    try:
        chosen = sizing.size_unit(BITS, LSB, DNL_TARGET, INL_TARGET, LOWEST_OUTPUT, fits, area, **options)
    except sizing.SizingError as error:
        print_table(error.candidates)
        raise StudyError(str(error)) from None

    # Read MID a second way at each corner
    cascode = (chosen.cascode_w, chosen.cascode_l)
    jobs = {name: (run_mid_check, (corners[name], chosen.choice.corners[name], cascode, folder / f"mid_{name}"))
            for name in corner_names}
    print(f"running {len(jobs)} MID decks, {workers} at a time", flush=True)
    mids = list(run_pool(jobs, workers, StudyError).values())
    return Study(corners, fits, chosen, checks, mids, time.monotonic() - started)


def failed_checks(checks, tolerance=SIGMA_TOLERANCE):
    """The mismatch checks whose prediction misses the simulated sigma by more than the tolerance."""
    return [check for check in checks if not abs(check.deviation) <= tolerance]


# Printing

def _percent(value):
    return f"{value * 100:.2f}"


def table_rows(candidates):
    """One row a candidate: sizes, area, unit sigma at tt and at its worst corner, DNL, INL and verdict."""
    rows = []
    for candidate in candidates:
        sigma, sigma_corner = candidate.worst("unit_sigma")
        dnl, dnl_corner = candidate.worst("dnl")
        inl, inl_corner = candidate.worst("inl")
        tt = candidate.corners.get("tt")
        label = candidate.label + (" (first sign-off)" if candidate.drawn else "")
        rows.append([label, f"{candidate.area:.1f}", _percent(tt.unit_sigma) if tt else "not run",
                     f"{_percent(sigma)} ({sigma_corner})", f"{dnl:.3f} ({dnl_corner})",
                     f"{inl:.3f} ({inl_corner})", "pass" if candidate.passed else candidate.reason])
    return rows


TABLE_HEADER = ["M_S W/L (um)", "cell area (um2)", "unit sigma at tt (%)", "worst unit sigma (%)",
                "worst DNL (LSB)", "worst INL (LSB)", "verdict"]


def print_table(candidates):
    print(" | ".join(TABLE_HEADER))
    for row in table_rows(candidates):
        print(" | ".join(row))


def corner_rows(candidate):
    rows = []
    for name, figures in candidate.corners.items():
        rows.append([name, f"{figures.source_level:.2f}", f"{figures.cascode_level:.3f}",
                     f"{figures.gm_over_id:.2f}", _percent(figures.unit_sigma), f"{figures.dnl:.3f}",
                     f"{figures.inl:.3f}", f"{figures.source_saturation:.3f}", f"{figures.cascode_saturation:.3f}",
                     f"{figures.lowest_mid:.3f} to {figures.highest_mid:.3f}", f"{figures.mid:.3f}",
                     f"{figures.cascode_gate:.3f}"])
    return rows


CORNER_HEADER = ["corner", "i_f of M_S", "i_f of M_C", "gm/ID of M_S (1/V)", "unit sigma (%)", "DNL (LSB)",
                 "INL (LSB)", "V_DSsat of M_S (V)", "V_DSsat of M_C (V)", "MID window (V)", "MID target (V)",
                 "VCAS target (V)"]


def mid_table(study):
    rows = []
    for check in study.mids:
        rows.append([check.corner, f"{check.lowest_mid:.3f} to {check.highest_mid:.3f}", f"{check.target_gate:.3f}",
                     f"{check.target_mid:.3f}", f"{check.simulated_mid:.3f}", f"{check.offset * 1e3:+.0f}",
                     f"{check.bias_gate:.3f}", f"{check.bias_mid:.3f}"])
    return rows


MID_HEADER = ["corner", "MID window (V)", "VCAS target (V)", "MID target (V)", "simulated MID (V)",
              "difference (mV)", "VCAS from M_B (V)", "MID under M_B (V)"]


def check_table(study):
    rows = []
    for check in study.checks:
        rows.append([check.device.label, f"{check.current * 1e6:g}", f"{check.level:.2f}",
                     f"{sizing.geometry_factor(check.device.kind, check.device.width, check.device.length):.3f}",
                     f"{check.model_gm_over_id:.2f}", f"{check.swept_gm_over_id:.2f}", _percent(check.predicted),
                     _percent(check.simulated), f"{check.deviation * 100:+.1f} %",
                     f"{check.bare_deviation * 100:+.1f} %"])
    return rows


CHECK_HEADER = ["device W/L (um)", "current (uA)", "i_f", "geometry factor", "gm/ID of the fit (1/V)",
                "gm/ID of the sweep (1/V)", "predicted sigma (%)", "simulated sigma (%)", "deviation",
                "deviation without the factor"]


def _print_rows(title, header, rows):
    print(title)
    print("  " + " | ".join(header))
    for row in rows:
        print("  " + " | ".join(row))


def drawn_candidate(result):
    try:
        return next(candidate for candidate in result.candidates if candidate.drawn)
    except StopIteration:
        raise StudyError("no candidate is marked as the drawn unit") from None


def print_choice(study):
    choice = study.sizing.choice
    drawn = drawn_candidate(study.sizing)
    print(f"chosen M_S {choice.label}, M_C {choice.cascode_w:g}/{choice.cascode_l:g}, cell {choice.area:.1f} um2")
    print(f"drawn  M_S {drawn.label}, M_C {drawn.cascode_w:g}/{drawn.cascode_l:g}, cell {drawn.area:.1f} um2")
    for title, candidate in (("chosen", choice), ("drawn", drawn)):
        _print_rows(f"{title} unit at each corner:", CORNER_HEADER, corner_rows(candidate))
    _print_rows("MID of the chosen cascode over an LSB sink, at the VCAS target and under the drawn M_B:",
                MID_HEADER, mid_table(study))
    _print_rows(f"unit sigma against {SIGMA_DEVICES} devices at {SIGMA_CORNER}:", CHECK_HEADER, check_table(study))


# Section

def _table(header, rows, made):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + ["", made, ""]


def _heading(title, underline="-"):
    return [title, underline * len(title), ""]


def _spoken(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _labels(candidates):
    return _spoken([candidate.label for candidate in candidates])


def _reason(study):
    """Sentences that say why the choice beats its peers and every smaller cell."""
    result = study.sizing
    choice = result.choice
    sentences = []

    # Peers of the same area
    peers = [candidate for candidate in result.candidates if math.isclose(candidate.area, choice.area, abs_tol=1e-6)]
    if len(peers) > 1:
        sentences.append(f"{_labels(peers)} share its cell area, and {choice.label} has the largest gate of "
                         "those that pass.")

    # The next smaller cells
    smaller = [candidate for candidate in result.candidates if candidate.area < choice.area - 1e-6]
    if smaller:
        next_area = max(candidate.area for candidate in smaller)
        group = [candidate for candidate in smaller if math.isclose(candidate.area, next_area, abs_tol=1e-6)]
        best = min(group, key=lambda candidate: candidate.worst("dnl")[0])
        if len(group) == 1:
            sentences.append(f"The next smaller cell, {next_area:.1f} um2 ({best.label}), fails with {best.reason}.")
        else:
            sentences.append(f"The next smaller cell, {next_area:.1f} um2 ({_labels(group)}), fails, and even "
                             f"{best.label} has {best.reason}.")
    else:
        sentences.append("No candidate has a smaller cell.")

    # The corner that binds
    worst = {candidate.worst("dnl")[1] for candidate in result.candidates}
    if len(worst) == 1:
        name = worst.pop()
        corner = study.corners.get(name)
        where = f" ({corner.temp:g} C)" if corner else ""
        sentences.append(f"DNL is worst at {name}{where} for every candidate, where the unit sigma is largest.")
    return " ".join(sentences)


def _mid_text(study):
    """Sentences on the second reading of MID, at the VCAS target and under the drawn M_B."""
    checks = study.mids
    offsets = [check.offset * 1e3 for check in checks]
    side = "above" if min(offsets) > 0 else "below" if max(offsets) < 0 else "from"
    sizes = sorted(abs(value) for value in offsets)
    sentences = [
        f"At the VCAS target the simulated MID lies {sizes[0]:.0f} to {sizes[-1]:.0f} mV {side} the MID target."]
    outside = [f"{check.corner} ({check.simulated_mid:.3f} V)" for check in checks
               if not check.inside(check.simulated_mid)]
    if outside:
        sentences.append(f"That is outside the MID window at {_spoken(outside)}, so the VCAS target of the "
                         "ACM relation can't be used for the bias design as it stands.")
    else:
        sentences.append("That is inside the MID window at every corner.")
    bias_outside = [f"{check.corner} ({check.bias_mid:.3f} V)" for check in checks if not check.inside(check.bias_mid)]
    if bias_outside:
        sentences.append(f"Under the drawn M_B, MID lies outside its window at {_spoken(bias_outside)}.")
    else:
        sentences.append("Under the drawn M_B, MID lies inside its window at every corner.")
    return " ".join(sentences)


def section(study, commit):
    """The reStructuredText of the section "Sizing of the dac6 unit"."""
    made = f"Made by ``{COMMAND}`` at commit {commit}."
    result = study.sizing
    choice = result.choice
    drawn = drawn_candidate(result)
    passing = [candidate for candidate in result.candidates if candidate.passed]
    margin_words = "half" if sizing.MARGIN == 0.5 else f"{sizing.MARGIN:g} times"
    limits = sorted({sizing.MARGIN * DNL_TARGET, sizing.MARGIN * INL_TARGET})
    widths = sorted({candidate.source_w for candidate in result.candidates})
    lengths = sorted({candidate.source_l for candidate in result.candidates})
    corner_names = list(choice.corners)
    lines = _heading("Sizing of the dac6 unit")
    lines += [
        "kiepair.acm.sizing.size_unit chooses the unit source M_S of the dac6 array from a table of candidate "
        f"units. Each candidate is one nfet_01v8 finger with W of {', '.join(f'{value:g}' for value in widths)} "
        f"um and L of {', '.join(f'{value:g}' for value in lengths)} um. The cascode M_C is held at the "
        f"drawn {choice.cascode_w:g}/{choice.cascode_l:g} um, so the cell of every source up to "
        f"{choice.cascode_w:g} um wide has the height that the cascode sets. The targets are those of the dac6 "
        f"specification: {BITS} bits, an LSB of {LSB * 1e6:g} uA, DNL and INL of {DNL_TARGET:g} LSB (mean plus "
        f"three sigma) and a lowest cascode drain of {LOWEST_OUTPUT:g} V, the 0.6 V output less the drop of the on "
        f"switch. Every candidate and the cascode are fitted at {_spoken(corner_names)} as in the ACM "
        "study of the "
        "current mirror, one ngspice process with one thread in a run folder of its own under "
        f"build/study/sizing. {made}", ""]

    # Rule
    lines += _heading("Figures and rule", "~")
    lines += [
        "At each corner the unit sigma is gm/ID of the fitted M_S at the LSB times its VT sigma, the kit's "
        "matching constant over sqrt(W L) times the kit's full geometry factor (R10). The cascode's own "
        "mismatch is left out, because the source's output resistance degenerates it. DNL and INL are the mean "
        f"plus three sigma of a Monte Carlo of the binary weighting with {sizing.SAMPLES} samples and seed "
        f"{sizing.SEED}, each unit current drawn from N(1, sigma) and each bit the sum of its 2^k units, against "
        "the endpoint LSB of each sample. The saturation voltage is the ACM value phi_t (sqrt(1 + i_f) + 3). "
        "The MID target sits in the middle of its window, from V_DSsat of M_S plus 50 mV up to the lowest "
        "cascode drain less V_DSsat of M_C and 50 mV. The VCAS target is the cascode gate voltage for the LSB "
        "at that MID, VT0 + n (MID + VP - VS) with one fitted n, which approximates the body effect.", "",
        f"A candidate passes when its DNL and INL stay within {margin_words} of their targets "
        f"({' and '.join(f'{limit:g}' for limit in limits)} LSB) and its MID window is open, at "
        "every corner. The factor of two covers the errors of some ten percent that the matching constant, the "
        "fitted gm/ID and the 40-sample sign-off statistic each carry, and the gradients, metal over gates and "
        "extraction that the random model leaves out. The choice is the passing candidate of least drawn cell "
        "area, because the unit cell sets the array's area, and of the larger gate area where two areas are "
        "equal.", ""]

    # Table
    lines += _heading("Candidates", "~")
    lines += [
        "The table gives every candidate with its drawn cell area, read from a unit row drawn in a scratch "
        "layout, its unit sigma at tt and at its worst corner, and its DNL and INL at their worst corners.", ""]
    lines += _table(TABLE_HEADER, table_rows(result.candidates), made)

    # Choice
    lines += _heading("Choice", "~")
    saved = (drawn.area - choice.area) * ARRAY_CELLS
    if choice is drawn:
        beside = "which is the unit of the first sign-off."
    else:
        beside = (f"against the M_S {drawn.label} um in {drawn.area:.1f} um2 of the first sign-off (M_C "
                  f"{drawn.cascode_w:g}/{drawn.cascode_l:g} um, M_B {DRAWN_BIAS[0]:g}/{DRAWN_BIAS[1]:g} um). Over "
                  f"the 11 x 9 cells of the array this {'saves' if saved >= 0 else 'adds'} about "
                  f"{abs(saved):,.0f} um2.")
    lines += [
        f"{len(passing)} of {len(result.candidates)} candidates pass. The choice is M_S {choice.label} um with "
        f"M_C {choice.cascode_w:g}/{choice.cascode_l:g} um in a cell of {choice.area:.1f} um2, {beside} "
        f"{_reason(study)}", ""]
    for title, candidate in (("chosen", choice), ("first sign-off's", drawn)):
        lines += [f"The {title} unit (M_S {candidate.label} um) at each corner:", ""]
        lines += _table(CORNER_HEADER, corner_rows(candidate), made)

    # MID against .op
    if study.mids:
        lines += _heading("MID and VCAS against .op", "~")
        lines += [
            "The VCAS target rests on the ACM relation with one n. Each corner's target is read a second way in "
            "one .op run on the corner's model section: the chosen cascode with its gate at the VCAS target, its "
            f"drain at {LOWEST_OUTPUT:g} V and an ideal {LSB * 1e6:g} uA sink at its source, which stands for M_S. "
            f"A copy of the cascode under the drawn bias diode M_B ({DRAWN_BIAS[0]:g}/{DRAWN_BIAS[1]:g} um, fed "
            f"{BIAS_CURRENT * 1e6:g} uA as ICAS) gives the MID that the drawn bias slice sets. "
            f"{_mid_text(study)}", ""]
        lines += _table(MID_HEADER, mid_table(study), made)

    # Mismatch decks
    lines += _heading("Unit sigma against Monte Carlo", "~")
    error = 100 / math.sqrt(2 * (SIGMA_DEVICES - 1))
    lines += [
        f"Each prediction is set beside one deck of {SIGMA_DEVICES} separate instances of nfet_01v8 on the "
        f"{SIGMA_CORNER}_mm section of the kit's combined model library, which signoff loads, with seed "
        f"{SIGMA_SEED}. Every device sits at VDD/2 on the drain and at the common gate voltage that gives the "
        f"current in the nominal {SIGMA_CORNER} sweep, and the simulated sigma is the sample sigma of the drain "
        f"currents over their mean. A sigma from {SIGMA_DEVICES} samples has a standard error of about "
        f"{error:.1f} percent, and the prediction must lie within {SIGMA_TOLERANCE * 100:g} percent (R11). The "
        "gm/ID of the fit and of the sweep at the same current show how much of each deviation comes from the "
        "fitted form.", ""]
    lines += _table(CHECK_HEADER, check_table(study), made)
    return "\n".join(lines)


# Command

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size the dac6 unit from the ACM fits.")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs (default build/study/sizing)")
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"ngspice runs at a time (default {WORKERS})")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= WORKERS:
        parser.error(f"--jobs must lie from 1 to {WORKERS}")

    try:
        commit = revision()
        study = run_study(options.runs, options.jobs)
        print_table(study.sizing.candidates)
        print_choice(study)
        path = Path(options.runs) / "section.rst"
        path.write_text(f".. Written by {COMMAND}\n\n" + section(study, commit) + "\n")
        print(f"wrote {path} in {study.seconds:.1f} s")
    except (StudyError, RevisionError, spice.RunError, fit.FitError, ValueError, OSError) as error:
        print(f"sizing study FAIL: {error}")
        return 1

    # Fail on every check that misses, after the section is written, but for the listed miss
    failures = [f"unit sigma of {check.device.label} misses the {check.count}-device run by "
                f"{check.deviation * 100:+.1f} %, beyond {SIGMA_TOLERANCE * 100:g} %"
                for check in failed_checks(study.checks)]
    outside = [f"the VCAS target at {check.corner} puts the simulated MID at {check.simulated_mid:.3f} V, outside "
               f"its window of {check.lowest_mid:.3f} to {check.highest_mid:.3f} V"
               for check in study.mids if not check.inside(check.simulated_mid)]
    for miss in outside:
        print(f"sizing study MISS {MID_MISS} (listed in signoff/pending): {miss}")
    if study.mids and not outside:
        failures.append(f"MID stays in its window at every corner, so the listed miss {MID_MISS} must leave "
                        "signoff/pending")
    for failure in failures:
        print(f"sizing study FAIL: {failure}")
    if failures:
        return 1
    print("sizing study PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

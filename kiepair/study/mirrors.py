# Mismatch of the library mirrors

import argparse
import math
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kiepair import acm, spice
from kiepair.acm import fit, runs
from kiepair.acm.runs import Device
from kiepair.acm.sizing import vt_sigma
from kiepair.spice import RunError
from kiepair.study import RevisionError, revision, rst_table

ROOT = Path(__file__).resolve().parents[2]
RESULTS = ROOT / "build" / "study" / "mirrors"
CONFIG = "signoff/primitives.toml"
SAMPLES = 100
CORES = 2
CORNER = "tt"
FIGURE = "error_pct"
CONFIDENCE = 0.95


class MirrorError(Exception):
    pass


@dataclass(frozen=True)
class Structure:
    bench: str
    cell: str
    kind: str
    width: float
    length: float
    current: float
    outputs: int
    cascode: tuple = None

    @property
    def source(self):
        return Device(self.kind, self.width, self.length)

    @property
    def cascode_device(self):
        return Device(self.kind, *self.cascode) if self.cascode else None

    @property
    def devices(self):
        size = f"{self.kind} {self.width:g}/{self.length:g}"
        if self.cascode:
            return (f"{size} sources, {self.kind} {self.cascode[0]:g}/{self.cascode[1]:g} cascodes, "
                    f"{self.current * 1e6:g} uA")
        return f"{size}, one in and {self.outputs} out, {self.current * 1e6:g} uA each"


STRUCTURES = (
    Structure("mirror", "nfet_mirror4", "nfet", 2, 2, 2e-6, 4),
    Structure("pmirror", "pfet_mirror4", "pfet", 2, 2, 2e-6, 4),
    Structure("cascode", "nfet_cascode", "nfet", 2, 2, 5e-6, 1, (2, 1)),
)


# Prediction

@dataclass(frozen=True)
class Prediction:
    structure: Structure
    level: float
    vt_sigma: float
    source_sigma: float
    cascode_sigma: float = 0.0
    sweep_source_sigma: float = math.nan

    @property
    def sigma(self):
        """Sigma of the output over input error as a share."""
        return math.hypot(self.source_sigma, self.cascode_sigma)

    @property
    def sweep_sigma(self):
        """The same with the sweep's own gm/ID in place of the ACM model's."""
        return math.hypot(self.sweep_source_sigma, self.cascode_sigma)


def sweep_gm_over_id(sweep, current):
    """gm/ID in 1/V of a fit sweep at the given drain current."""
    sweep = fit.clean(sweep)
    if not sweep.current[0] <= current <= sweep.current[-1]:
        raise MirrorError(f"the sweep spans {sweep.current[0]:.3g} A to {sweep.current[-1]:.3g} A, "
                          f"not {current:.3g} A")
    return float(np.interp(math.log(current), np.log(sweep.current), sweep.gm / sweep.current))


def predict(structure, source_fit, cascode_fit=None, sweep=None):
    """Eq. 8 with the kit's VT sigma for the threshold step between the outputs' mean and the input."""
    level = structure.current / source_fit.i_s
    sigma = vt_sigma(structure.kind, structure.width, structure.length)
    step = sigma * math.sqrt(1 + 1 / structure.outputs)
    source = abs(float(acm.gain_error_vt0(level, step, source_fit.n, source_fit.phi_t)))
    swept = sweep_gm_over_id(sweep, structure.current) * step if sweep is not None else math.nan
    if not structure.cascode:
        return Prediction(structure, level, sigma, source, sweep_source_sigma=swept)
    if cascode_fit is None:
        raise MirrorError(f"{structure.cell} needs the fit of its cascode")

    # A cascode's threshold step moves its source, the drain of the source device, by the
    # step over n, which changes that device's current through its gds/ID = i_f^(alpha - 1) / (L V_A).
    cascode_step = vt_sigma(structure.kind, *structure.cascode) * math.sqrt(2)
    conductance = level ** (source_fit.alpha - 1) / source_fit.early
    cascode = conductance * cascode_step / cascode_fit.n
    return Prediction(structure, level, sigma, source, cascode, swept)


# Reading signoff's output

MISMATCH_LINE = re.compile(r"(\w+) (\w+) mismatch: (.*)")
NUMBER = r"-?[\d.]+(?:e[-+]?\d+)?"
MISMATCH_ITEM = re.compile(rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")
RUN_FOLDER = re.compile(r"runs in (\S+)$")


@dataclass(frozen=True)
class Reading:
    bench: str
    low: float
    high: float
    sigma: float
    digits: int
    folder: str
    line: str


def parse_mismatch(text, bench, figure=FIGURE, corner=CORNER):
    """The spread and sigma of bench.figure from the mismatch line that signoff sim prints."""
    found = []
    for line in text.splitlines():
        if " mismatch:" not in line:
            continue
        match = MISMATCH_LINE.fullmatch(line.strip())
        if not match:
            raise MirrorError(f"unreadable mismatch line {line.strip()!r}")
        items = [item.strip() for item in match[3].split(", ")]
        parsed = [MISMATCH_ITEM.fullmatch(item) for item in items]
        if not all(parsed):
            raise MirrorError(f"unreadable mismatch line {line.strip()!r}")
        if match[1] == bench and match[2] == corner:
            found.append((line.strip(), {item[1]: item for item in parsed}))
    if not found:
        raise MirrorError(f"no mismatch line of {bench} at {corner}")
    if len(found) > 1:
        raise MirrorError(f"{len(found)} mismatch lines of {bench} at {corner}")
    line, items = found[0]
    if figure not in items:
        raise MirrorError(f"the mismatch line of {bench} holds no {figure}: {line!r}")
    item = items[figure]
    try:
        low, high, sigma = float(item[2]), float(item[3]), float(item[4])
    except ValueError:
        raise MirrorError(f"unreadable number in {line!r}") from None
    if not all(math.isfinite(value) for value in (low, high, sigma)) or low > high or sigma <= 0:
        raise MirrorError(f"the mismatch line of {bench} holds no usable spread: {line!r}")
    digits = len(item[4].partition(".")[2])
    folder = next((match[1] for match in map(RUN_FOLDER.search, text.splitlines()) if match), None)
    return Reading(bench, low, high, sigma, digits, folder, line)


def sample_sigma(folder, bench, samples=SAMPLES, corner=CORNER, figure=FIGURE):
    """The sample sigma of figure recomputed from each sample's log, with the count of samples."""
    folder = Path(folder) / bench
    values = []
    for index in range(1, samples + 1):
        log = folder / f"{corner}_sample_{index}" / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MirrorError(f"can't read {log}: {error.strerror or error}") from None
        try:
            values.append(spice.parse_figures(text, (figure,))[figure])
        except spice.FigureError as error:
            raise MirrorError(f"{log}: {error}") from None
    return statistics.stdev(values)


def check_readings(printed, recomputed):
    """The recomputed sigma must round to the printed one."""
    if abs(printed.sigma - recomputed) > 0.5 * 10 ** -printed.digits * (1 + 1e-9):
        raise MirrorError(f"{printed.bench}: the samples give sigma {recomputed:.4f}, signoff printed "
                          f"{printed.sigma:g}")


def sigma_band(samples=SAMPLES, confidence=CONFIDENCE):
    """The range of a sample sigma over the true sigma that holds with the given confidence."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"samples must be a whole number of at least 2, not {samples!r}")
    if not 0 < confidence < 1:
        raise ValueError(f"confidence must lie between 0 and 1, not {confidence!r}")

    # Wilson and Hilferty's cube-root form of the chi-square quantiles
    freedom = samples - 1
    z = statistics.NormalDist().inv_cdf((1 + confidence) / 2)
    spread = math.sqrt(2 / (9 * freedom))
    low = freedom * (1 - 2 / (9 * freedom) - z * spread) ** 3
    high = freedom * (1 - 2 / (9 * freedom) + z * spread) ** 3
    return math.sqrt(low / freedom), math.sqrt(high / freedom)


def deviation(predicted, simulated):
    """Predicted over simulated, minus one."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        raise MirrorError(f"can't compare {predicted!r} with {simulated!r}")
    return predicted / simulated - 1


# Signoff runs in a clean clone

def run_signoff(clone, bench, target, samples=SAMPLES, cores=CORES):
    """Run signoff sim for one bench in the clone and keep what it printed in target."""
    clone = Path(clone)
    command = ["signoff", "sim", CONFIG, bench, "--samples", str(samples), "-j", str(cores),
               "--out", f"build/signoff/sim_{bench}"]
    print(f"running {' '.join(command)} in {clone}")
    try:
        result = subprocess.run(command, cwd=clone, capture_output=True, text=True)
    except OSError as error:
        raise MirrorError(f"can't start signoff: {error}") from None
    output = result.stdout + result.stderr
    Path(target).write_text(output)
    if result.returncode != 0:
        raise MirrorError(f"signoff sim {bench} exited with {result.returncode}, see {target}")
    return output


def clone_commit(clone):
    """Short commit of a clone that holds no changes of its own."""
    try:
        commit = revision(Path(clone))
    except RevisionError as error:
        raise MirrorError(str(error)) from None
    if " " in commit:
        raise MirrorError(f"{clone} holds uncommitted changes ({commit})")
    return commit


def fit_devices(folder):
    """ACM fits at tt of each source and cascode size."""
    corner = runs.corners()[CORNER]
    devices = {structure.source for structure in STRUCTURES}
    devices |= {structure.cascode_device for structure in STRUCTURES if structure.cascode}
    fits, sweeps = {}, {}
    for device in sorted(devices, key=lambda device: device.key):
        print(f"fitting {device.label} at {CORNER}")
        sweep_run = runs.run_sweep(device, corner, Path(folder) / f"sweep_{device.key}_{CORNER}")
        sweeps[device] = sweep_run.sweep
        try:
            fits[device] = fit.fit_device(sweep_run.sweep)
        except fit.FitError as error:
            raise MirrorError(f"fit of {device.label}: {error}") from None
    return fits, sweeps


@dataclass(frozen=True)
class Row:
    prediction: Prediction
    reading: Reading
    simulated: float
    deviation: float


def compare(fits, sweeps, readings, recomputed):
    rows = []
    for structure in STRUCTURES:
        cascode = fits.get(structure.cascode_device) if structure.cascode else None
        prediction = predict(structure, fits[structure.source], cascode, sweeps[structure.source])
        reading = readings[structure.bench]
        simulated = recomputed.get(structure.bench, reading.sigma)
        rows.append(Row(prediction, reading, simulated, deviation(prediction.sigma * 100, simulated)))
    return rows


# Section

def section(rows, fits, commit, ran, made):
    low, high = sigma_band()

    # Growth of the cascode term that adds 1 percent to the sigma
    cascoded = next(row.prediction for row in rows if row.prediction.structure.cascode)
    growth = math.sqrt(1.01 ** 2 - 1) * cascoded.source_sigma / cascoded.cascode_sigma
    lines = ["Mismatch of the library mirrors", "-------------------------------", ""]
    lines += [
        "The mismatch sigma of each signed-off mirror is predicted through eq. 8 of Design Tradeoffs of CMOS "
        "Current Mirrors Using One-Equation for All-Region Model (section 2), the current gain error of a "
        "threshold step, which equals gm/ID times the step. The step's sigma is the kit's matching constant over "
        "the root of the gate area with the kit's geometry factor (the pfet's mismatch has none). In a 1:4 mirror "
        "the step lies between the mean of the four output units and the input unit, so its sigma is the unit's "
        "VT sigma times the root of 1 + 1/4. In the cascoded 1:1 mirror it is the root of 2 times the source's VT "
        f"sigma. i_f, n, L V_A and alpha come from the ACM fits of each size at {CORNER} (build/study/mirrors).", "",
        "A cascode's threshold step moves the drain of its source device by the step over n, which the source's "
        "gds/ID turns into a current error. The table adds this term for the cascoded mirror with gds/ID from "
        "the fit at a drain of VDD/2. The source's drain sits lower in the cell, where gds is larger, so the "
        f"term reads low. It would have to grow {growth:.0f}-fold to add 1 percent to the predicted sigma.", "",
        f"The simulated sigma is the sample sigma of error_pct from ``signoff sim {CONFIG} BENCH --samples "
        f"{SAMPLES} -j {CORES}`` on the extracted cells in a clean clone at commit {commit}, which signoff "
        f"prints rounded to two decimals. {ran} The deviation is the predicted sigma over the simulated one, "
        f"minus one. With {SAMPLES} samples a sample sigma lies within {(low - 1) * 100:+.1f} % and "
        f"{(high - 1) * 100:+.1f} % of the true sigma at {CONFIDENCE * 100:g} percent confidence, so a deviation "
        f"from {(1 / high - 1) * 100:+.1f} % to {(1 / low - 1) * 100:+.1f} % is within the sampling error. "
        f"{made}", ""]

    header = ["structure", "devices", "i_f", "VT sigma (mV)", "predicted sigma (%)", "simulated sigma (%)",
              "deviation", "with the sweep's gm/ID"]
    table = []
    for row in rows:
        prediction = row.prediction
        structure = prediction.structure
        predicted = f"{prediction.sigma * 100:.2f}"
        if structure.cascode:
            predicted += f" (cascodes {prediction.cascode_sigma * 100:.3f})"
        swept = prediction.sweep_sigma * 100
        table.append([structure.cell, structure.devices, f"{prediction.level:.1f}",
                      f"{prediction.vt_sigma * 1e3:.3f}", predicted,
                      f"{row.simulated:.3f} ({structure.bench}, printed {row.reading.sigma:g})",
                      f"{row.deviation * 100:+.1f} %",
                      f"{swept:.2f} %, {deviation(swept, row.simulated) * 100:+.1f} %"])
    lines += rst_table(header, table)
    lines += ["The last column repeats the prediction with gm/ID read from the fit sweep at the mirror's current "
              "in place of the ACM form, which separates the error of the model's gm/ID from that of the kit's "
              "mismatch.", ""]

    lines += [f"The ACM fits at {CORNER}:", ""]
    header = ["device", "n", "Is (nA)", "L V_A (V)", "alpha"]
    lines += rst_table(header, [[device.label, f"{device_fit.n:.3f}", f"{device_fit.i_s * 1e9:.1f}",
                                  f"{device_fit.early:.2f}", f"{device_fit.alpha:.3f}"]
                                 for device, device_fit in fits.items()])
    lines += ["signoff printed these lines:", "", "::", ""]
    lines += [f"   {row.reading.line}" for row in rows]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kiepair.study.mirrors",
                                     description="Predict the mirrors' mismatch through eq. 8 and compare it with "
                                                 "signoff's 100-sample runs.")
    parser.add_argument("--results", default=str(RESULTS),
                        help="folder of signoff_BENCH.txt and the section (default build/study/mirrors)")
    parser.add_argument("--clone", help="clean clone whose build/signoff runs hold the sample logs")
    parser.add_argument("--run", action="store_true",
                        help="run the signoff sims in the clone first, after make cells-primitives there")
    options = parser.parse_args(arguments)
    if options.run and not options.clone:
        parser.error("--run needs --clone")

    started = time.monotonic()
    results = Path(options.results)
    results.mkdir(parents=True, exist_ok=True)
    try:
        # Run or read signoff's output
        commit_file = results / "clone_commit.txt"
        if options.clone:
            commit = clone_commit(options.clone)
            commit_file.write_text(commit + "\n")
        elif commit_file.is_file():
            commit = commit_file.read_text().strip()
        else:
            raise MirrorError(f"no {commit_file}, so the clone's commit is unknown; give --clone")
        texts = {}
        for structure in STRUCTURES:
            target = results / f"signoff_{structure.bench}.txt"
            if options.run:
                texts[structure.bench] = run_signoff(options.clone, structure.bench, target)
            else:
                try:
                    texts[structure.bench] = target.read_text()
                except OSError as error:
                    raise MirrorError(f"can't read {target}: {error.strerror or error}; give --clone and --run"
                                      ) from None
        ran = ("The same run of this study started the signoff runs (--run)." if options.run else
               "This section reads the printed lines that an earlier run left in build/study/mirrors.")
        print("ran the signoff sims" if options.run else f"read signoff's printed lines from {results}")

        # Read the sigmas, and recompute them from the samples where the clone holds them
        readings, recomputed = {}, {}
        for structure in STRUCTURES:
            reading = parse_mismatch(texts[structure.bench], structure.bench)
            readings[structure.bench] = reading
            print(f"{structure.bench}: signoff sigma {reading.sigma:g} %")
            if options.clone:
                if not reading.folder:
                    raise MirrorError(f"the output of {structure.bench} names no run folder")
                recomputed[structure.bench] = sample_sigma(Path(options.clone) / reading.folder, structure.bench)
                check_readings(reading, recomputed[structure.bench])
                print(f"{structure.bench}: {SAMPLES} sample logs give sigma {recomputed[structure.bench]:.4f} %")
        if recomputed:
            ran += f" Each sigma is recomputed from the {SAMPLES} sample logs and rounds to the printed value."

        # Predict and compare
        fits, sweeps = fit_devices(results)
        rows = compare(fits, sweeps, readings, recomputed)
        for row in rows:
            print(f"{row.prediction.structure.cell}: predicted {row.prediction.sigma * 100:.3f} %, simulated "
                  f"{row.simulated:.3f} %, deviation {row.deviation * 100:+.1f} %")
        made = f"Made by ``python3 -m kiepair.study.mirrors`` at commit {study_commit()}."
        target = results / "section.rst"
        target.write_text(section(rows, fits, commit, ran, made))
        print(f"wrote {target} in {time.monotonic() - started:.1f} s")
    except (MirrorError, RunError, ValueError) as error:
        print(f"mirror study FAIL: {error}")
        return 1
    return 0


def study_commit():
    try:
        return revision()
    except RevisionError as error:
        raise MirrorError(str(error)) from None


if __name__ == "__main__":
    sys.exit(main())

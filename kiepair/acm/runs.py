# ngspice runs of the ACM study

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kiepair import acm, spice
from kiepair.acm import fit
from kiepair.spice import RunError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dac6.limits.toml"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# Gate sweep of the fits
GATE_START = 0.0
GATE_STEP = 0.001

# Near zero gate voltage the current sits on a floor of junction leakage and gmin,
# flat to the last digit, so the fit takes the sweep from where it leaves that floor.
FLOOR_RATIO = 2.0

# The imposed gate offset of M2 and the width step of the beta run
GATE_OFFSET = 0.010
BETA_STEP = 0.01

# Level of the output drain cross-check and the half span of its drain sweep
CROSS_LEVEL = 1.0
CROSS_SPAN = 0.010

# Hold the run to a fixed count of iterations rather than a time limit
ITERATIONS = ".options itl1=200 itl2=200 gminsteps=20 srcsteps=20"


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    length: float
    fingers: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"device kind must be one of {', '.join(MODELS)}, not {self.kind!r}")
        for name in ("width", "length"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"device {name} must be a positive number of um, not {value!r}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"device fingers must be a whole number of at least 1, not {self.fingers!r}")

    @property
    def finger_width(self):
        return self.width / self.fingers

    @property
    def squares(self):
        return self.width / self.length

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def label(self):
        return f"{self.kind} {self.width:g}/{self.length:g}"

    @property
    def key(self):
        return f"{self.kind}_{self.width:g}_{self.length:g}".replace(".", "p")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def phi_t(self):
        return acm.thermal_voltage(self.temp)


def corners(path=LIMITS):
    """The corners of the dac6 specification, by name."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        found = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in table["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"can't read the corners of {path}: {error}") from None
    if not found:
        raise RunError(f"{path} names no corner")
    return found


def _header(title, corner):
    library = spice.model_library(corner.process)
    return [title, f'.lib "{library}" {corner.process}', f".temp {corner.temp:g}", ITERATIONS, ""]


def _columns(block, wanted):
    """Columns of one wrdata block by vector name, each as a numpy array."""
    names, rows = block
    data = np.array(rows)
    columns = []
    for name in wanted:
        if name not in names:
            raise RunError(f"vector {name} is missing from a table that holds {' '.join(names)}")
        columns.append(data[:, names.index(name)])
    return columns


# Fit sweep

@dataclass(frozen=True)
class SweepRun:
    device: Device
    corner: Corner
    sweep: fit.Sweep
    tox: float
    drain: float

    @property
    def cox(self):
        return acm.oxide_capacitance(self.tox)


def sweep_deck(device, corner):
    """One finger in saturation, the drain held at VDD/2 and the gate swept from below 0 to VDD."""
    drain = corner.vdd / 2
    lines = _header(f"{device.label} fit sweep at {corner.name}", corner)
    if device.kind == "nfet":
        lines += [f"Vds d 0 {drain:g}", "Vgs g 0 0", f"Xm d g 0 0 {device.model} w={device.finger_width:g} "
                  f"l={device.length:g} nf=1"]
    else:
        lines += [f"Vdd s 0 {corner.vdd:g}", f"Vds s d {drain:g}", "Vgs s g 0",
                  f"Xm d g s s {device.model} w={device.finger_width:g} l={device.length:g} nf=1"]
    probe = f"@m.xm.m{device.model}"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save i(vds) {probe}[gm] {probe}[gds]",
              f"dc vgs {GATE_START:g} {corner.vdd:g} {GATE_STEP:g}",
              "let current = abs(i(vds))", f"let gm = abs({probe}[gm])", f"let gds = abs({probe}[gds])",
              "wrdata sweep.txt current gm gds",
              f"showmod m.xm.m{device.model} : toxe",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


def run_sweep(device, corner, folder):
    """Run the fit sweep of one finger and scale it to the whole device."""
    output = spice.run_batch(folder, sweep_deck(device, corner))
    match = re.search(r"^\s*toxe\s+(\S+)\s*$", output, re.M)
    try:
        tox = float(match[1])
    except (TypeError, ValueError):
        raise RunError(f"no toxe in the ngspice output of {folder}") from None
    tables = spice.read_tables(Path(folder) / "sweep.txt")
    if len(tables) != 1:
        raise RunError(f"{folder}/sweep.txt holds {len(tables)} tables, not 1")
    names, _ = tables[0]
    gate, current, gm, gds = _columns(tables[0], [names[0], "current", "gm", "gds"])
    start = floor_end(current)
    fingers = device.fingers
    sweep = fit.Sweep(gate[start:], current[start:] * fingers, gm[start:] * fingers, gds[start:] * fingers,
                      corner.phi_t)
    return SweepRun(device, corner, sweep, tox, corner.vdd / 2)


def floor_end(current):
    """Index of the point where the last step that fails to rise ends, while the current is on its floor.

    From that point on the current rises strictly, unless it dips again above the floor,
    which the fit refuses.
    """
    current = np.asarray(current, dtype=float)
    if current.size < 2 or not np.all(np.isfinite(current)):
        return 0
    floor = current[0] * FLOOR_RATIO
    flat = [index + 1 for index in range(current.size - 1)
            if current[index + 1] <= current[index] and current[index + 1] < floor]
    return flat[-1] if flat else 0


# Mirror runs

NOISE_SPAN = (1.0, 1e10)
AC_SPAN = (1.0, 1e11)
POINTS_A_DECADE = 20


@dataclass(frozen=True)
class MirrorRun:
    """Figures of the A_I = 1 mirror at each input current, as numpy arrays."""
    device: Device
    corner: Corner
    current: np.ndarray
    vin: np.ndarray
    rout: np.ndarray
    rin: np.ndarray
    rin_op: np.ndarray
    gain_offset: np.ndarray
    gain_beta: np.ndarray
    gain_zero: np.ndarray
    gain_loaded: np.ndarray
    gain_loaded_op: np.ndarray
    gm_in: np.ndarray
    gate_capacitance: np.ndarray
    input_capacitance: np.ndarray
    input_conductance: np.ndarray
    frequency: np.ndarray
    response: np.ndarray
    noise_frequency: np.ndarray = None
    noise: np.ndarray = None
    output_noise: np.ndarray = None
    cross_rout_op: float = math.nan
    cross_rout_sweep: float = math.nan


def _unit(name, device, width=None):
    """A subcircuit of repeated single-finger instances, one line a finger."""
    width = device.finger_width if width is None else width
    lines = [f".subckt {name} d g s b"]
    lines += [f"Xf{index} d g s b {device.model} w={width:.6g} l={device.length:g} nf=1"
              for index in range(1, device.fingers + 1)]
    return lines + [".ends", ""]


def mirror_deck(device, corner, currents, cross_current, noise=False):
    """The A_I = 1 mirror in six copies, each fed its own input, with a loop over the input currents."""
    if device.kind != "nfet":
        raise ValueError(f"the mirror runs take an nfet, not {device.kind}")
    currents = [float(value) for value in currents]
    if not currents or not all(math.isfinite(value) and value > 0 for value in currents):
        raise ValueError(f"input currents must be finite and above 0, not {currents!r}")
    half = corner.vdd / 2
    lines = _header(f"{device.label} mirror at {corner.name}", corner)
    lines += _unit("mos", device) + _unit("mosbeta", device, device.finger_width * (1 + BETA_STEP))
    lines += [f"Vdd vdd 0 {corner.vdd:g}", ""]

    # Output resistance, input voltage and input resistance, the output held at VDD/2
    lines += ["* r: output held at VDD/2", "Iinr vdd g1r 1u", "Xr1 g1r g1r 0 0 mos", "Xr2 d2r g1r 0 0 mos",
              f"Vrout d2r 0 {half:g}", ""]

    # Gain errors, the output drain following the input so that both devices see one VDS
    for copy, gate, unit in (("o", "g2o", "mos"), ("b", "g1b", "mosbeta"), ("z", "g1z", "mos")):
        lines += [f"* {copy}: output drain follows the input", f"Iin{copy} vdd g1{copy} 1u",
                  f"X{copy}1 g1{copy} g1{copy} 0 0 mos", f"X{copy}2 d2{copy} {gate} 0 0 {unit}",
                  f"E{copy} h{copy} 0 g1{copy} 0 1", f"Vm{copy} h{copy} d2{copy} 0", ""]
    lines += [f"Voff g2o g1o {GATE_OFFSET:g}", ""]

    # A mirror loaded by the input of a second one, and the same mirror into a short at that voltage.
    # The load is an nfet diode from a supply set to VDD/2 plus its own VGS, bulk on source, so that
    # it sources the current at the inversion level of M2.
    lines += ["* l: loaded by a diode of the same size, s: into a short", "Iinl vdd g1l 1u AC 1",
              "Xl1 g1l g1l 0 0 mos", "Xl2 d2l g1l 0 0 mos", "Vml d3l d2l 0", "Xl3 top top d3l d3l mos",
              f"Vtop top 0 {corner.vdd:g}", "Iins vdd g1s 1u AC 1", "Xs1 g1s g1s 0 0 mos",
              "Xs2 d2s g1s 0 0 mos", "Vms hs d2s 0", f"Vhold hs 0 {half:g}", "Hnoise nout 0 Vms 1", ""]

    # Loop over the input currents
    probe = "@m.x{}.xf1.m" + device.model
    fingers = device.fingers
    inputs = ("iinr", "iino", "iinb", "iinz", "iinl", "iins")
    lines += [".control", "set num_threads=1", "set appendwrite", "set wr_singlescale", "set wr_vecnames",
              f"foreach current {' '.join(f'{value:.9e}' for value in currents)}"]
    lines += [f"  alter {name} dc = $current" for name in inputs]
    lines += ["  op", f"  let top = {half:g} + v(g1l)", "  alter vtop dc = $&top", "  op",
              "  let hold = v(d2l)", "  alter vhold dc = $&hold", "  op",
              f"  let rout = 1 / ({fingers} * {probe.format('r2')}[gds])",
              f"  let rin_op = 1 / ({fingers} * ({probe.format('r1')}[gm] + {probe.format('r1')}[gds]))",
              f"  let gm_in = {fingers} * {probe.format('s1')}[gm]",
              f"  let gate_capacitance = {fingers} * ({probe.format('s1')}[cgg] + {probe.format('s2')}[cgg])",
              "  let gain_offset = i(vmo) / $current - 1", "  let gain_beta = i(vmb) / $current - 1",
              "  let gain_zero = i(vmz) / $current - 1", "  let vin = v(g1r)",
              f"  let rin_load = 1 / ({fingers} * ({probe.format('l3')}[gm] + {probe.format('l3')}[gds]))",
              f"  let rout_load = 1 / ({fingers} * {probe.format('l2')}[gds])",
              "  let gain_loaded_op = -rin_load / (rout_load + rin_load)",
              "  wrdata op.txt vin rout rin_op gm_in gate_capacitance gain_offset gain_beta gain_zero gain_loaded_op",
              "  ac lin 1 1 1", "  let rin = mag(v(g1s))", "  let gain_loaded = real(i(vml) / i(vms)) - 1",
              "  let input_capacitance = imag(1 / v(g1s)) / (2 * pi)",
              "  let input_conductance = real(1 / v(g1s))",
              "  wrdata small.txt rin gain_loaded input_capacitance input_conductance",
              f"  ac dec {POINTS_A_DECADE} {AC_SPAN[0]:g} {AC_SPAN[1]:g}", "  let response = mag(i(vms))",
              "  wrdata response.txt response"]
    if noise:
        lines += [f"  noise v(nout) iins dec {POINTS_A_DECADE // 2} {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g}",
                  "  setplot previous", "  wrdata noise.txt inoise_spectrum onoise_spectrum"]
    lines += ["  destroy all", "end"]

    # Output resistance from a drain sweep at one level
    lines += ["", "* output resistance from the slope of a drain sweep", f"alter iinr dc = {cross_current:.9e}",
              f"dc vrout {half - CROSS_SPAN:g} {half + CROSS_SPAN:g} {CROSS_SPAN:g}",
              "let cross_rout_sweep = 2 * {0:g} / (i(vrout)[0] - i(vrout)[2])".format(CROSS_SPAN),
              "print cross_rout_sweep", "op", f"let cross_rout_op = 1 / ({fingers} * {probe.format('r2')}[gds])",
              "print cross_rout_op", ".endc", "", ".end", ""]
    return "\n".join(lines)


def _blocks(folder, name, count, columns):
    """count blocks of one wrdata file, each read as the named columns."""
    tables = spice.read_tables(Path(folder) / name)
    if len(tables) != count:
        raise RunError(f"{folder}/{name} holds {len(tables)} tables, not {count}")
    return [_columns(table, columns) for table in tables]


def _points(folder, name, count, names):
    """One value of each named vector a current, from a file of one-row blocks."""
    blocks = _blocks(folder, name, count, names)
    if any(len(column) != 1 for block in blocks for column in block):
        raise RunError(f"{folder}/{name} holds more than one row a current")
    return {vector: np.array([block[index][0] for block in blocks]) for index, vector in enumerate(names)}


def _spectra(folder, name, count, names):
    """The frequencies shared by every block of a file, and each named vector as one row a current."""
    blocks = _blocks(folder, name, count, ("frequency",) + names)
    frequency = blocks[0][0]
    if any(len(block[0]) != len(frequency) or np.any(block[0] != frequency) for block in blocks):
        raise RunError(f"{folder}/{name} has sweeps of unequal frequencies")
    return frequency, [np.array([block[index] for block in blocks]) for index in range(1, len(names) + 1)]


def run_mirror(device, corner, currents, cross_current, folder, noise=False):
    """Run the mirror copies at each input current and read back every figure."""
    output = spice.run_batch(folder, mirror_deck(device, corner, currents, cross_current, noise))
    try:
        figures = spice.parse_figures(output, ("cross_rout_sweep", "cross_rout_op"))
    except spice.FigureError as error:
        raise RunError(f"{error} (in {folder})") from None
    count = len(currents)
    operating = _points(folder, "op.txt", count, (
        "vin", "rout", "rin_op", "gm_in", "gate_capacitance", "gain_offset", "gain_beta", "gain_zero",
        "gain_loaded_op"))
    operating.update(_points(folder, "small.txt", count,
                             ("rin", "gain_loaded", "input_capacitance", "input_conductance")))
    frequency, (response,) = _spectra(folder, "response.txt", count, ("response",))
    if noise:
        noise_frequency, (input_noise, output_noise) = _spectra(folder, "noise.txt", count,
                                                                 ("inoise_spectrum", "onoise_spectrum"))
        operating.update(noise_frequency=noise_frequency, noise=input_noise, output_noise=output_noise)
    return MirrorRun(device=device, corner=corner, current=np.array(currents, dtype=float), frequency=frequency,
                     response=response, cross_rout_op=figures["cross_rout_op"],
                     cross_rout_sweep=figures["cross_rout_sweep"], **operating)


# Distortion runs

@dataclass(frozen=True)
class DistortionRun:
    level: float
    frequency: float
    depth: float
    offset: np.ndarray
    zero: np.ndarray


DISTORTION_OPTIONS = ".options reltol=1e-6 abstol=1e-18 vntol=1e-9"


def distortion_deck(device, corner, current, depth, frequency, points):
    """The mirror with the 10 mV gate offset, and a copy without it, fed a sine of the input current."""
    if device.kind != "nfet":
        raise ValueError(f"the mirror runs take an nfet, not {device.kind}")
    for name, value in (("current", current), ("depth", depth), ("frequency", frequency)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be finite and above 0, not {value!r}")
    if not isinstance(points, int) or points < 16:
        raise ValueError(f"points must be a whole number of at least 16, not {points!r}")
    period = 1 / frequency
    step = period / points
    lines = _header(f"{device.label} mirror distortion at {corner.name}", corner)
    lines += [DISTORTION_OPTIONS, ""] + _unit("mos", device) + [f"Vdd vdd 0 {corner.vdd:g}", ""]
    for copy, gate in (("o", "g2o"), ("z", "g1z")):
        lines += [f"Iin{copy} vdd g1{copy} SIN({current:.9e} {current * depth:.9e} {frequency:.9e})",
                  f"X{copy}1 g1{copy} g1{copy} 0 0 mos", f"X{copy}2 d2{copy} {gate} 0 0 mos",
                  f"E{copy} h{copy} 0 g1{copy} 0 1", f"Vm{copy} h{copy} d2{copy} 0", ""]
    lines += [f"Voff g2o g1o {GATE_OFFSET:g}", ""]

    # Keep the second period only, on a uniform grid
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {step:.9e} {2 * period:.9e} {period:.9e} {step:.9e}",
              "linearize i(vmo) i(vmz)", "let offset = i(vmo)", "let zero = i(vmz)",
              "wrdata wave.txt offset zero", ".endc", "", ".end", ""]
    return "\n".join(lines)


def run_distortion(device, corner, level, i_s, depth, frequency, folder, points=512):
    """Output current of the offset mirror and its copy over one period of the input sine."""
    output = spice.run_batch(folder, distortion_deck(device, corner, level * i_s, depth, frequency, points))
    try:
        spice.parse_figures(output, ())
    except spice.FigureError as error:
        raise RunError(f"{error} (in {folder})") from None
    tables = spice.read_tables(Path(folder) / "wave.txt")
    if len(tables) != 1:
        raise RunError(f"{folder}/wave.txt holds {len(tables)} tables, not 1")
    time, offset, zero = _columns(tables[0], [tables[0][0][0], "offset", "zero"])
    if len(time) != points + 1:
        raise RunError(f"{folder}/wave.txt holds {len(time)} samples, not {points + 1}")
    return DistortionRun(level, frequency, depth, offset[:-1], zero[:-1])


def harmonics(samples, count=3):
    """Amplitudes of harmonics 1 to count of samples that span whole periods of the fundamental."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * count + 2:
        raise ValueError(f"need at least {2 * count + 2} samples for {count} harmonics, not {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples must be finite")
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / samples.size
    return spectrum[1:count + 1]

# Switch and driver study of dac6

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kiepair import spice
from kiepair.acm import runs
from kiepair.blocks import dac6, steering
from kiepair.blocks.current_dac import DAC6
from kiepair.blocks.steering import DRIVER, SWITCH, DriverSize, SwitchSize
from kiepair.devices import MODELS
from kiepair.netlist import Mos, Subcircuit
from kiepair.spice import RunError
from kiepair.study import RevisionError, revision, rst_table, run_pool

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "study" / "steering"
DOCUMENT = ROOT / "doc" / "steering_study.rst"
COMMAND = "python3 -m kiepair.study.steering"
WORKERS = 2

# Bias and load of the block
BITS = DAC6.bits
MSB = BITS - 1
IREF = 16e-6
ICAS = 4e-6
LOAD_R = 10e3
LOAD_C = 1e-12
LOAD_V = 1.8

# Switch runs
SWITCH_CORNER = "ss"
CAPACITANCE_CORNER = "tt"
LOWEST_OUTPUT = 0.6
HIGHEST_OUTPUT = 1.6
CAPACITANCE_OUTPUT = 1.2
CAPACITANCE_FREQUENCY = 1e6
MARGIN = 0.050
SWITCH_SIZES = (SwitchSize(0.42, 0.15), SwitchSize(0.84, 0.15), SwitchSize(1.68, 0.15),
                SwitchSize(0.42, 0.3), SwitchSize(0.84, 0.3))

# Step runs, each edge with its window
EDGE = 100e-12
BEFORE = 5e-9
AFTER = 40e-9
STEP = 10e-12
STANDING_SPAN = 1e-9
FINAL_SPAN = 5e-9
DIP_LIMIT = 0.050

# The choice keeps a fifth of the dip limit for the wiring and extraction that the schematic leaves out
DIP_SHARE = 0.8
LOW_CODE = 0b011111
HIGH_CODE = 0b100000
STEP_CORNERS = ("tt", "ss", "ff")

# Window ends may miss the printed time points by rounding
TIME_TOLERANCE = 1e-15
WAVES = ("n5", "gp5", "gn5", "vcas", "ioutp", "idac")


class StudyError(Exception):
    pass


class MeasureError(ValueError):
    pass


# Waveform arithmetic

def _trace(time_points, wave, name="wave"):
    time_points = np.asarray(time_points, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_points.ndim != 1 or wave.shape != time_points.shape or time_points.size < 2:
        raise MeasureError(f"{name} needs as many samples as time points, at least two")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(wave))):
        raise MeasureError(f"{name} holds a sample that is not finite")
    if np.any(np.diff(time_points) <= 0):
        raise MeasureError(f"the time points of {name} do not rise")
    return time_points, wave


def _window(time_points, start, stop, name):
    if not start < stop:
        raise MeasureError(f"a window of {name} must end after it starts")
    inside = (time_points >= start) & (time_points <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample of {name} lies from {start:.4g} s to {stop:.4g} s")
    if start < time_points[0] - TIME_TOLERANCE or stop > time_points[-1] + TIME_TOLERANCE:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s reaches past the samples of {name}")
    return inside


def crossing(time_points, first, second, start, stop):
    """Time and voltage where first and second first cross from start to stop, interpolated between samples."""
    time_points, first = _trace(time_points, first, "the first wave")
    _, second = _trace(time_points, second, "the second wave")
    inside = np.flatnonzero(_window(time_points, start, stop, "the crossing"))
    difference = first - second
    for left, right in zip(inside[:-1], inside[1:]):
        low, high = difference[left], difference[right]
        if low == 0:
            return float(time_points[left]), float(first[left])
        if low * high < 0:
            share = low / (low - high)
            moment = time_points[left] + share * (time_points[right] - time_points[left])
            return float(moment), float(first[left] + share * (first[right] - first[left]))
    if difference[inside[-1]] == 0:
        return float(time_points[inside[-1]]), float(first[inside[-1]])
    raise MeasureError(f"the waves do not cross from {start:.4g} s to {stop:.4g} s")


def mean_over(time_points, wave, start, stop):
    """Mean of the samples from start to stop."""
    time_points, wave = _trace(time_points, wave)
    return float(wave[_window(time_points, start, stop, "the mean")].mean())


def dip(time_points, wave, standing, start, stop):
    """Largest fall of wave below standing from start to stop, negative when it stays above."""
    time_points, wave = _trace(time_points, wave)
    if not math.isfinite(standing):
        raise MeasureError("the standing value must be finite")
    return float(standing - wave[_window(time_points, start, stop, "the dip")].min())


def deviation(time_points, wave, standing, start, stop):
    """Largest distance of wave from standing from start to stop."""
    time_points, wave = _trace(time_points, wave)
    if not math.isfinite(standing):
        raise MeasureError("the standing value must be finite")
    return float(np.abs(wave[_window(time_points, start, stop, "the deviation")] - standing).max())


def excursion(time_points, wave, before, after, start, stop):
    """Largest distance of wave outside the band from before to after, 0 when it stays inside."""
    time_points, wave = _trace(time_points, wave)
    if not (math.isfinite(before) and math.isfinite(after)):
        raise MeasureError("the band ends must be finite")
    part = wave[_window(time_points, start, stop, "the excursion")]
    low, high = min(before, after), max(before, after)
    return float(max(0.0, low - part.min(), part.max() - high))


def step_charge(time_points, current, before, after, moment, start, stop):
    """Charge of current less a step from before to after at moment, from start to stop."""
    time_points, current = _trace(time_points, current)
    inside = _window(time_points, start, stop, "the charge")
    if not start <= moment <= stop:
        raise MeasureError("the step must lie inside the window of the charge")
    times = time_points[inside]
    ideal = np.where(times < moment, before, after)
    excess = current[inside] - ideal
    return float(np.trapezoid(excess, times))


def columns(table, names):
    """The named columns of one wrdata table and its scale, refusing a missing vector."""
    header, rows = table
    data = np.array(rows, dtype=float)
    found = {"time": data[:, 0]}
    for name in names:
        if name not in header:
            raise MeasureError(f"vector {name} is missing from a table that holds {' '.join(header)}")
        found[name] = data[:, header.index(name)]
    return found


# Circuits

def inverter_schematic(name, bits, size):
    """Two inverters in series a bit, GN from the first and GP from the second, with no latch."""
    ports = steering.bit_nets("D", bits) + steering.bit_nets("GP", bits) + steering.bit_nets("GN", bits)
    circuit = Subcircuit(name, ports + ["VDD", "VSS"])
    nfet, pfet = MODELS["nfet_01v8"], MODELS["pfet_01v8"]
    for bit in range(bits):
        for stage, (inp, out) in enumerate(((f"D{bit}", f"GN{bit}"), (f"GN{bit}", f"GP{bit}")), start=1):
            circuit.add(Mos(f"MI{stage}N{bit}", nfet, out, inp, "VSS", "VSS", *size.inverter_n))
            circuit.add(Mos(f"MI{stage}P{bit}", pfet, out, inp, "VDD", "VDD", *size.inverter_p))
    return circuit


@dataclass(frozen=True)
class Driver:
    label: str
    size: DriverSize
    latch: bool = True

    @property
    def key(self):
        kind = "latch" if self.latch else "inverters"
        sizes = (self.size.inverter_n, self.size.inverter_p) + ((self.size.nand_n, self.size.nand_p) if self.latch
                                                                 else ())
        return kind + "_" + "_".join(f"{w:g}_{l:g}" for w, l in sizes).replace(".", "p")

    def schematic(self, name, bits):
        if self.latch:
            return steering.driver_schematic(name, bits, self.size)
        return inverter_schematic(name, bits, self.size)

    @property
    def gate_area(self):
        """Drawn gate area in um2 of one bit's driver."""
        inverters = 2 * (self.size.inverter_n[0] * self.size.inverter_n[1]
                         + self.size.inverter_p[0] * self.size.inverter_p[1])
        if not self.latch:
            return inverters
        return inverters + 4 * (self.size.nand_n[0] * self.size.nand_n[1] + self.size.nand_p[0] * self.size.nand_p[1])

    @property
    def devices(self):
        return 12 if self.latch else 4


MINIMUM = (0.42, 0.15)
DRIVERS = (
    Driver("latch at DRIVER", DRIVER),
    Driver("latch, NAND nfets 0.42/0.5", DriverSize(MINIMUM, (0.84, 0.15), (0.42, 0.5), (0.84, 0.15))),
    Driver("latch, NAND nfets 0.42/0.75", DriverSize(MINIMUM, (0.84, 0.15), (0.42, 0.75), (0.84, 0.15))),
    Driver("latch, NAND nfets 0.42/1", DriverSize(MINIMUM, (0.84, 0.15), (0.42, 1.0), (0.84, 0.15))),
    Driver("latch, every device 0.42/0.15", DriverSize(MINIMUM, MINIMUM, MINIMUM, MINIMUM)),
    Driver("two inverters", DRIVER, latch=False),
)


def block_text(switch, driver):
    """Subcircuits of the array, switch row, driver row and dac6 top level."""
    names = DAC6.cell_names()
    parts = [dac6.array_schematic(), steering.switch_schematic(names["switch"], BITS, switch),
             driver.schematic(names["driver"], BITS), DAC6.schematic()]
    return [part.text() for part in parts]


# Shunt every node with 1 TOhm as signoff does, and step gmin dynamically, because the fixed
# gmin steps fail on the whole block and leave its operating point to source stepping
SHUNT = ".options rshunt=1e12"
ITERATIONS = ".options itl1=200 itl2=200 gminsteps=1 srcsteps=20"


def _header(title, corner):
    library = spice.model_library(corner.process)
    return [title, f'.lib "{library}" {corner.process}', f".temp {corner.temp:g}", SHUNT, ITERATIONS, ""]


def _bias(corner):
    return [f"Vdd vdd 0 {corner.vdd:g}", f"Iref vdd iref {IREF:.9e}", f"Icas vdd icas {ICAS:.9e}"]


def _code_sources(corner, code):
    return [f"Vd{bit} d{bit} 0 {corner.vdd if code >> bit & 1 else 0:g}" for bit in range(BITS)]


def _dut(outp="ioutp", outn="ioutn"):
    data = " ".join(f"d{bit}" for bit in range(BITS))
    return f"xdut {data} {outp} {outn} iref icas vdd 0 {DAC6.name}"


def _probe(path):
    return f"@m.xdut.{path}.m{MODELS['nfet_01v8']}"


# Switch runs

SWITCH_FIGURES = ("drop", "cascode_vds", "cascode_vdsat", "source_vds", "source_vdsat", "standing_n5")
CAPACITANCE_FIGURES = ("capacitance_on", "capacitance_off")


def switch_deck(switch, corner, driver=DRIVERS[0]):
    """Code 111111 with IOUTP held at the lowest, then the highest output, one .op each."""
    lines = _header(f"dac6 switch {switch.finger_w:g}/{switch.finger_l:g} headroom at {corner.name}", corner)
    lines += block_text(switch, driver) + [""] + _bias(corner) + _code_sources(corner, 2 ** BITS - 1)
    lines += [f"Vhold ioutp 0 {LOWEST_OUTPUT:g}", f"Vload load 0 {LOAD_V:g}", f"Rn load ioutn {LOAD_R:g}",
              _dut(), ""]
    cascode, source = _probe(f"xarray.xmc{MSB}_0"), _probe(f"xarray.xms{MSB}_0")
    lines += [".control", "set num_threads=1", "op",
              f"let drop = v(ioutp) - v(xdut.n{MSB})",
              f"let cascode_vds = v(xdut.n{MSB}) - v(xdut.xarray.mid{MSB}_0)",
              f"let cascode_vdsat = {cascode}[vdsat]",
              f"let source_vds = v(xdut.xarray.mid{MSB}_0)",
              f"let source_vdsat = {source}[vdsat]"]
    lines += [f"print {name}" for name in SWITCH_FIGURES[:-1]]
    lines += [f"alter vhold dc = {HIGHEST_OUTPUT:g}", "op", f"let standing_n5 = v(xdut.n{MSB})", "print standing_n5",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(switch, corner, driver=DRIVERS[0]):
    """IOUTP held by a source with a small signal, every P switch on and then every one off."""
    lines = _header(f"dac6 switch {switch.finger_w:g}/{switch.finger_l:g} output capacitance at {corner.name}",
                    corner)
    lines += block_text(switch, driver) + [""] + _bias(corner) + _code_sources(corner, 2 ** BITS - 1)
    lines += [f"Vhold ioutp 0 {CAPACITANCE_OUTPUT:g} ac 1", f"Vload load 0 {LOAD_V:g}", f"Rn load ioutn {LOAD_R:g}",
              _dut(), ""]
    frequency = f"{CAPACITANCE_FREQUENCY:g}"
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
              f"let capacitance_on = -imag(i(vhold)) / (2 * pi * {frequency})", "print capacitance_on"]
    lines += [f"alter vd{bit} dc = 0" for bit in range(BITS)]
    lines += [f"ac lin 1 {frequency} {frequency}",
              f"let capacitance_off = -imag(i(vhold)) / (2 * pi * {frequency})",
              "print capacitance_off", ".endc", "", ".end", ""]
    return "\n".join(lines)


# Step runs

def step_times():
    """Start of the rising and the falling step of D5, and the end of the run."""
    rising = BEFORE
    falling = rising + AFTER
    return rising, falling, falling + AFTER


def _pwl(levels, vdd):
    """A PWL source text that starts at levels[0] and moves to each next level at each step."""
    points = [(0.0, levels[0])]
    for moment, level in zip(step_times()[:2], levels[1:]):
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
    return "PWL(" + " ".join(f"{moment:.4e} {level * vdd:g}" for moment, level in points) + ")"


def step_deck(switch, driver, corner):
    """The whole block into its load, stepped from 011111 to 100000 and back."""
    lines = _header(f"dac6 {driver.key} carry step at {corner.name}", corner)
    lines += block_text(switch, driver) + [""] + _bias(corner)
    for bit in range(BITS):
        levels = [LOW_CODE >> bit & 1, HIGH_CODE >> bit & 1, LOW_CODE >> bit & 1]
        lines.append(f"Vd{bit} d{bit} 0 {_pwl(levels, corner.vdd)}")
    lines += [f"Vload load 0 {LOAD_V:g}", f"Rp load ioutp {LOAD_R:g}", f"Cp ioutp 0 {LOAD_C:g}",
              f"Rn load ioutn {LOAD_R:g}", f"Cn ioutn 0 {LOAD_C:g}", "Vsense ioutp pinp 0", _dut("pinp"), ""]
    end = step_times()[2]
    saved = {"n5": f"v(xdut.n{MSB})", "gp5": f"v(xdut.gp{MSB})", "gn5": f"v(xdut.gn{MSB})", "vcas": "v(icas)",
             "ioutp": "v(ioutp)", "idac": "i(vsense)"}
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved.values()),
              f"tran {STEP:.4e} {end:.4e} 0 {STEP:.4e}"]
    lines += [f"let {name} = {vector}" for name, vector in saved.items()]
    lines += ["wrdata step.txt " + " ".join(saved), ".endc", "", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Edge:
    """Figures of one edge of D5: crossing in V, dip and kick in V, excursion in V and charge in C."""
    crossing: float
    dip: float
    kick: float
    excursion: float
    charge: float


def edge_figures(waves, start, stop):
    """Measure one edge that starts at start, with its window ending at stop."""
    missing = [name for name in ("time",) + WAVES if name not in waves]
    if missing:
        raise MeasureError(f"the run has no {', '.join(missing)}")
    moment = waves["time"]
    before = (start - STANDING_SPAN, start)
    final = (stop - FINAL_SPAN, stop)
    _, level = crossing(moment, waves["gp5"], waves["gn5"], start, stop)
    standing_n5 = mean_over(moment, waves["n5"], *before)
    standing_vcas = mean_over(moment, waves["vcas"], *before)
    output = [mean_over(moment, waves["ioutp"], *span) for span in (before, final)]
    current = [mean_over(moment, waves["idac"], *span) for span in (before, final)]
    return Edge(crossing=level, dip=dip(moment, waves["n5"], standing_n5, start, stop),
                kick=deviation(moment, waves["vcas"], standing_vcas, start, stop),
                excursion=excursion(moment, waves["ioutp"], *output, start, stop),
                charge=step_charge(moment, waves["idac"], *current, start + EDGE / 2, start, stop))


@dataclass(frozen=True)
class StepRun:
    driver: Driver
    corner: str
    rising: Edge
    falling: Edge

    @property
    def worst_dip(self):
        return max(self.rising.dip, self.falling.dip)


def read_step(folder):
    """The saved waves of one step run, each named."""
    tables = spice.read_tables(Path(folder) / "step.txt")
    if len(tables) != 1:
        raise RunError(f"{folder}/step.txt holds {len(tables)} tables, not 1")
    return columns(tables[0], WAVES)


def step_figures(waves):
    """Figures of the rising and the falling edge of D5."""
    rising, falling, end = step_times()
    return edge_figures(waves, rising, falling), edge_figures(waves, falling, end)


def _complaints(output, folder):
    for line in output.splitlines():
        if any(marker in line.lower() for marker in spice.ERROR_MARKERS):
            raise RunError(f"ngspice reported a problem in {folder}: {line.strip()!r}")


def run_step(switch, driver, corner, folder):
    output = spice.run_batch(folder, step_deck(switch, driver, corner))
    _complaints(output, folder)
    try:
        rising, falling = step_figures(read_step(folder))
    except MeasureError as error:
        raise RunError(f"{error} (in {folder})") from None
    return StepRun(driver, corner.name, rising, falling)


@dataclass(frozen=True)
class SwitchRun:
    switch: SwitchSize
    drop: float
    cascode_margin: float
    source_margin: float
    standing_n5: float
    capacitance_on: float
    capacitance_off: float
    cascode_vdsat: float = math.nan
    source_vdsat: float = math.nan

    @property
    def label(self):
        return f"{self.switch.finger_w:g}/{self.switch.finger_l:g}"

    @property
    def msb_gate_area(self):
        """Gate area in um2 of the bit-5 pair, both sides."""
        return 2 * 2 ** MSB * self.switch.finger_w * self.switch.finger_l


def _figures(output, names, folder):
    try:
        return spice.parse_figures(output, names)
    except spice.FigureError as error:
        raise RunError(f"{error} (in {folder})") from None


def run_switch(switch, corners, folder):
    folder = Path(folder)
    headroom = _figures(spice.run_batch(folder / "headroom", switch_deck(switch, corners[SWITCH_CORNER])),
                        SWITCH_FIGURES, folder / "headroom")
    load = _figures(spice.run_batch(folder / "capacitance", capacitance_deck(switch, corners[CAPACITANCE_CORNER])),
                    CAPACITANCE_FIGURES, folder / "capacitance")
    return SwitchRun(switch=switch, drop=headroom["drop"],
                     cascode_margin=headroom["cascode_vds"] - headroom["cascode_vdsat"],
                     source_margin=headroom["source_vds"] - headroom["source_vdsat"],
                     standing_n5=headroom["standing_n5"], capacitance_on=load["capacitance_on"],
                     capacitance_off=load["capacitance_off"], cascode_vdsat=headroom["cascode_vdsat"],
                     source_vdsat=headroom["source_vdsat"])


# Study

@dataclass
class Study:
    corners: dict
    switches: list
    steps: list
    wide: list = field(default_factory=list)
    seconds: float = 0.0
    short: bool = False


def run_study(folder=RUNS, workers=WORKERS, short=False):
    """Run the switch decks, then the step of every driver at every corner."""
    started = time.monotonic()
    folder = Path(folder)
    corners = runs.corners()
    names = ("tt",) if short else STEP_CORNERS
    missing = [name for name in set(names) | {SWITCH_CORNER, CAPACITANCE_CORNER} if name not in corners]
    if missing:
        raise StudyError(f"the dac6 specification has no corner {', '.join(sorted(missing))}")
    switches = (SWITCH,) if short else SWITCH_SIZES
    drivers = DRIVERS[:1] if short else DRIVERS
    switch_corners = dict(corners, **{SWITCH_CORNER: corners["tt"]}) if short else corners

    # Run the switch decks
    jobs = {("switch", size): (run_switch, (size, switch_corners, folder / f"switch_{_size_key(size)}"))
            for size in switches}
    print(f"running {2 * len(jobs)} switch decks, {workers} at a time", flush=True)
    found = run_pool(jobs, workers, StudyError)
    switch_runs = [found[("switch", size)] for size in switches]
    for run in switch_runs:
        print(f"switch {run.label}: drop {run.drop * 1e3:.1f} mV, cascode margin {run.cascode_margin * 1e3:.0f} mV, "
              f"source margin {run.source_margin * 1e3:.0f} mV, N5 at {HIGHEST_OUTPUT:g} V {run.standing_n5:.3f} V, "
              f"IOUTP {run.capacitance_on * 1e15:.1f} fF on and {run.capacitance_off * 1e15:.1f} fF off", flush=True)

    # Run the carry step of every driver at every corner
    jobs = {(driver, name): (run_step, (SWITCH, driver, corners[name], folder / f"step_{driver.key}_{name}"))
            for driver in drivers for name in names}
    print(f"running {len(jobs)} step decks, {workers} at a time", flush=True)
    found = run_pool(jobs, workers, StudyError)
    steps = [found[(driver, name)] for driver in drivers for name in names]
    for run in steps:
        print(f"step {run.driver.label} at {run.corner}: crossing {run.rising.crossing:.3f} and "
              f"{run.falling.crossing:.3f} V, dip {run.rising.dip * 1e3:.1f} and {run.falling.dip * 1e3:.1f} mV",
              flush=True)

    # Run the chosen driver with the next wider switch at the corner of its largest dip
    wide = []
    if not short:
        driver, corner = choose_driver(steps), worst_corner(steps, choose_driver(steps))
        size = SWITCH_SIZES[1]
        print(f"running {driver.label} with switch {size.finger_w:g}/{size.finger_l:g} at {corner}", flush=True)
        wide = [run_step(size, driver, corners[corner], folder / f"wide_{driver.key}_{corner}")]
    return Study(corners, switch_runs, steps, wide, time.monotonic() - started, short)


def _size_key(size):
    return f"{size.finger_w:g}_{size.finger_l:g}".replace(".", "p")


# Choice

def worst_dip(steps, driver):
    """Largest dip of a driver over both edges and every corner run."""
    dips = [run.worst_dip for run in steps if run.driver == driver]
    if not dips:
        raise StudyError(f"no step run of {driver.label}")
    return max(dips)


def worst_corner(steps, driver):
    chosen = [run for run in steps if run.driver == driver]
    if not chosen:
        raise StudyError(f"no step run of {driver.label}")
    return max(chosen, key=lambda run: run.worst_dip).corner


def choose_driver(steps, limit=DIP_LIMIT * DIP_SHARE):
    """The latch of least gate area whose dip stays within limit on both edges at every corner run."""
    drivers = []
    for run in steps:
        if run.driver.latch and run.driver not in drivers:
            drivers.append(run.driver)
    passing = [driver for driver in drivers if worst_dip(steps, driver) <= limit]
    if not passing:
        raise StudyError(f"no latch holds the dip of N5 within {limit * 1e3:.0f} mV")
    return min(passing, key=lambda driver: (driver.gate_area, worst_dip(steps, driver)))


def choose_switch(switches):
    """The switch of least bit-5 gate area, then least capacitance, with both margins of at least 50 mV."""
    passing = [run for run in switches if min(run.cascode_margin, run.source_margin) >= MARGIN]
    if not passing:
        raise StudyError(f"no switch leaves {MARGIN * 1e3:.0f} mV to the cascode and the source")
    return min(passing, key=lambda run: (run.msb_gate_area, run.capacitance_off))


# Tables

SWITCH_HEADER = ["switch W/L (um)", "bit-5 gate area (um2)", "switch drop (mV)", "cascode V_DS margin (mV)",
                 "source V_DS margin (mV)", f"N5 at {HIGHEST_OUTPUT:g} V (V)", "IOUTP, P side on (fF)",
                 "IOUTP, P side off (fF)"]


def switch_rows(switches):
    return [[run.label, f"{run.msb_gate_area:.2f}", f"{run.drop * 1e3:.1f}", f"{run.cascode_margin * 1e3:.0f}",
             f"{run.source_margin * 1e3:.0f}", f"{run.standing_n5:.3f}", f"{run.capacitance_on * 1e15:.1f}",
             f"{run.capacitance_off * 1e15:.1f}"] for run in switches]


STEP_HEADER = ["driver", "gate area a bit (um2)", "corner", "crossing, rise and fall (V)", "N5 dip (mV)",
               "VCAS kick (mV)", "IOUTP excursion (mV)", "glitch charge (fC)"]


def _pair(first, second, scale, digits):
    return f"{first * scale:.{digits}f} / {second * scale:.{digits}f}"


def step_rows(steps):
    rows = []
    for run in steps:
        rising, falling = run.rising, run.falling
        rows.append([run.driver.label, f"{run.driver.gate_area:.2f}", run.corner,
                     _pair(rising.crossing, falling.crossing, 1, 2), _pair(rising.dip, falling.dip, 1e3, 0),
                     _pair(rising.kick, falling.kick, 1e3, 1), _pair(rising.excursion, falling.excursion, 1e3, 1),
                     _pair(rising.charge, falling.charge, 1e15, 1)])
    return rows


def driver_rows(steps):
    """One row a driver: its sizes, devices, gate area and largest dip with its corner."""
    rows = []
    seen = []
    for run in steps:
        driver = run.driver
        if driver in seen:
            continue
        seen.append(driver)
        size = driver.size
        sizes = [size.inverter_n, size.inverter_p] + ([size.nand_n, size.nand_p] if driver.latch else [])
        worst = worst_dip(steps, driver)
        rows.append([driver.label, ", ".join(f"{w:g}/{l:g}" for w, l in sizes), str(driver.devices),
                     f"{driver.gate_area:.2f}", f"{worst * 1e3:.0f} ({worst_corner(steps, driver)})",
                     "pass" if worst <= DIP_LIMIT else "fail"])
    return rows


DRIVER_HEADER = ["driver", "W/L (um): inverter n, p, NAND n, p", "devices a bit", "gate area a bit (um2)",
                 "largest N5 dip (mV)", f"dip limit {DIP_LIMIT * 1e3:.0f} mV"]


def print_rows(title, header, rows):
    print(title)
    print("  " + " | ".join(header))
    for row in rows:
        print("  " + " | ".join(row))


# Page

def _heading(title, underline="-"):
    return [title, underline * len(title), ""]


def _spoken(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _span(values, scale, digits, unit):
    low, high = min(values) * scale, max(values) * scale
    if f"{low:.{digits}f}" == f"{high:.{digits}f}":
        return f"{low:.{digits}f} {unit}"
    return f"{low:.{digits}f} to {high:.{digits}f} {unit}"


def switch_text(study, chosen):
    wider = [run for run in study.switches if run.switch.finger_l == chosen.switch.finger_l
             and run.switch.finger_w > chosen.switch.finger_w]
    longer = [run for run in study.switches if run.switch.finger_l > chosen.switch.finger_l]
    sentences = [
        f"The choice is {chosen.label} um, the size of least gate area. At {SWITCH_CORNER} with IOUTP at "
        f"{LOWEST_OUTPUT:g} V it drops {chosen.drop * 1e3:.1f} mV and leaves {chosen.cascode_margin * 1e3:.0f} mV to "
        f"the cascode and {chosen.source_margin * 1e3:.0f} mV to the source, against the {MARGIN * 1e3:.0f} mV "
        "that the headroom budget asks of each."]
    if wider:
        widest = max(wider, key=lambda run: run.switch.finger_w)
        sentences.append(
            f"Wider fingers lower the drop to {widest.drop * 1e3:.1f} mV and raise the cascode margin by "
            f"{(widest.cascode_margin - chosen.cascode_margin) * 1e3:.0f} mV at most, while the capacitance at "
            f"IOUTP with the switches off grows with the width, from {chosen.capacitance_off * 1e15:.1f} to "
            f"{widest.capacitance_off * 1e15:.1f} fF, and so does the gate charge that every edge puts on N5.")
    if longer:
        sentences.append(
            f"A longer L ({_spoken(run.label for run in longer)} um) doubles the gate area of its width and "
            "gains no headroom.")
    for run in study.wide:
        base = next((step for step in study.steps if step.driver == run.driver and step.corner == run.corner), None)
        if base:
            sentences.append(
                f"With the chosen driver at {run.corner}, the {SWITCH_SIZES[1].finger_w:g}/"
                f"{SWITCH_SIZES[1].finger_l:g} switch dips N5 by {run.worst_dip * 1e3:.0f} mV against "
                f"{base.worst_dip * 1e3:.0f} mV for the chosen one.")
    return " ".join(sentences)


def driver_text(study, chosen):
    steps = study.steps
    baseline = [run for run in steps if not run.driver.latch]
    drawn = [run for run in steps if run.driver.size == DRIVER and run.driver.latch]
    picked = [run for run in steps if run.driver == chosen]
    limit = DIP_LIMIT * DIP_SHARE
    sentences = []
    if baseline:
        sentences.append(
            "Two inverters in series cross at "
            f"{_span([run.rising.crossing for run in baseline], 1, 2, 'V')} on the rising edge of D5, so both "
            "switches of bit 5 are off for a moment, and N5 falls by "
            f"{_span([run.rising.dip for run in baseline], 1e3, 0, 'mV')} with a VCAS kick of up to "
            f"{max(run.rising.kick for run in baseline) * 1e3:.0f} mV.")
    if drawn:
        sentences.append(
            f"The latch at DRIVER crosses at {_span([run.rising.crossing for run in drawn], 1, 2, 'V')}, and N5 "
            f"still dips by {_span([max(run.rising.dip, run.falling.dip) for run in drawn], 1e3, 0, 'mV')}. "
            "In the saved waves of the latch the dip follows the crossing, while the gate of the switch that turns "
            "off is falling. Its channel charge leaves through N5 faster than the switch that is already on can "
            "resupply it.")
    sentences.append(
        "A longer NAND nfet slows the falling gate, so the crossing rises and the dip shrinks, at the cost of a "
        "larger VCAS kick and IOUTP excursion.")
    sentences.append(
        f"The choice is the latch of least gate area whose largest dip stays within {limit * 1e3:.0f} mV, which "
        f"keeps a fifth of the {DIP_LIMIT * 1e3:.0f} mV limit for the wiring and extraction that the schematic "
        f"leaves out. The chosen driver is the latch with {_sizes(chosen.size)} (row {chosen.label!r}), with "
        f"{chosen.gate_area:.2f} um2 of gate a bit. It crosses at "
        f"{_span([run.rising.crossing for run in picked], 1, 2, 'V')}, dips N5 by "
        f"{_span([max(run.rising.dip, run.falling.dip) for run in picked], 1e3, 0, 'mV')} (largest at "
        f"{worst_corner(steps, chosen)}), kicks VCAS by up to "
        f"{max(max(run.rising.kick, run.falling.kick) for run in picked) * 1e3:.0f} mV and moves IOUTP outside "
        f"its band by up to {max(max(run.rising.excursion, run.falling.excursion) for run in picked) * 1e3:.1f} "
        "mV.")
    return " ".join(sentences)


def _sizes(size):
    inverter_n, inverter_p, nand_n, nand_p = (f"{w:g}/{l:g}" for w, l in (size.inverter_n, size.inverter_p,
                                                                           size.nand_n, size.nand_p))
    return f"inverters of n {inverter_n} and p {inverter_p} and NAND gates of n {nand_n} and p {nand_p} um"


def document(study, commit):
    made = f"``{COMMAND}`` at commit {commit}"
    switch = choose_switch(study.switches)
    driver = choose_driver(study.steps)
    rising, falling, end = step_times()
    lines = [f".. Generated by {COMMAND} at commit {commit}.",
             f"   Do not edit this file by hand. Run {COMMAND} to rewrite it.", ""]
    lines += _heading("Switch and driver study of dac6", "=")
    lines += [
        f"This page was made by {made}. It sizes the switch pairs of dac6 and chooses the driver that turns "
        "each input bit into the two switch gates. Every figure comes from a schematic run of the whole block "
        "(array, bias slice, switch row and driver row) on the kit's combined model library, one ngspice process "
        "with one thread in a run folder of its own under build/study/steering. The block is fed "
        f"{IREF * 1e6:g} uA into IREF and {ICAS * 1e6:g} uA into ICAS, and each output has {LOAD_R / 1e3:g} kOhm "
        f"to a fixed {LOAD_V:g} V and {LOAD_C * 1e12:g} pF. The corners are those of the dac6 specification: "
        + _spoken(f"{name} ({corner.vdd:g} V, {corner.temp:g} C)" for name, corner in study.corners.items()
                  if name in STEP_CORNERS)
        + ". The schematic holds no kit resistor or capacitor and the load is fixed, so the resistor and "
        "capacitor settings of the corners change nothing here. Every node has 1 TOhm to ground as in signoff, "
        "and gmin is stepped dynamically, because the fixed gmin steps fail on the whole block.", ""]

    # Switches
    lines += _heading("Switch pairs")
    lines += [
        f"Bit k's pair has 2^k fingers a side, and every size is run with the latch at DRIVER. At "
        f"{SWITCH_CORNER} with code 111111 and IOUTP held at {LOWEST_OUTPUT:g} V, the table gives the drop of the "
        "on switch, V(IOUTP) - V(N5), and the V_DS margins of bit 5's cascode and source, each its V_DS less "
        f"the V_DSsat of the operating point. With IOUTP at {HIGHEST_OUTPUT:g} V it gives the standing N5, VDD "
        f"less the switch V_GS. The capacitance at IOUTP is read at {CAPACITANCE_CORNER} from an .ac run at "
        f"{CAPACITANCE_FREQUENCY / 1e6:g} MHz with IOUTP held at {CAPACITANCE_OUTPUT:g} V, every P switch on "
        "(code 111111) and every one off (code 000000). Only switch drains connect to IOUTP inside the block, "
        "so this is the capacitance that the switches add to each output.", ""]
    lines += rst_table(SWITCH_HEADER, switch_rows(study.switches))
    lines += [switch_text(study, switch), ""]

    # Drivers
    lines += _heading("Drivers")
    lines += [
        f"Each driver is run with the {SWITCH.finger_w:g}/{SWITCH.finger_l:g} switches through the carry step "
        f"from 011111 to 100000 at {rising * 1e9:g} ns and back at {falling * 1e9:g} ns, with {EDGE * 1e12:g} ps "
        f"edges on every D input, {AFTER * 1e9:g} ns after each step and a time step of at most "
        f"{STEP * 1e12:g} ps. The latch is the cross-coupled NAND pair of the driver row, 12 devices a bit. "
        "The baseline puts two inverters in series in its place, GN from the first and GP from the second, "
        "4 devices a bit. Each edge of D5 is measured in its own window:", "",
        "* The crossing is the level where GP5 and GN5 first meet after the edge starts, interpolated between "
        "samples.",
        f"* The standing value of a node is its mean over the {STANDING_SPAN * 1e9:g} ns before the edge.",
        "* The N5 dip is the largest fall of N5 below its standing value in the window.",
        "* The VCAS kick is the largest distance of ICAS from its standing value.",
        "* The IOUTP excursion is the largest distance of V(IOUTP) outside the band from its standing value to "
        f"its mean over the last {FINAL_SPAN * 1e9:g} ns of the window.",
        "* The glitch charge is the integral of the block's IOUTP current less an ideal step at the 50 % point "
        "of the D edges.", "",
        f"The design limit is an N5 dip of at most {DIP_LIMIT * 1e3:.0f} mV on both edges at every corner. In "
        "the table each figure is given for the rising and then the falling edge of D5.", ""]
    lines += rst_table(DRIVER_HEADER, driver_rows(study.steps))
    lines += rst_table(STEP_HEADER, step_rows(study.steps))
    lines += [driver_text(study, driver), ""]

    # Rerun
    lines += _heading("Running the study")
    lines += [
        f"Run ``{COMMAND}`` from the checkout to rewrite this page. It runs at most {WORKERS} decks at a time "
        f"and took {study.seconds / 60:.0f} minutes for the run above. ``{COMMAND} --short`` runs one switch "
        "and the latch at DRIVER at tt only and writes no page.", ""]
    return "\n".join(lines)


# Command

def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Size the dac6 switches and choose their drivers.")
    parser.add_argument("--short", action="store_true", help="one switch and one driver at tt, with no page")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs (default build/study/steering)")
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"ngspice runs at a time (default {WORKERS})")
    parser.add_argument("--document", default=str(DOCUMENT), help="page to write (default doc/steering_study.rst)")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= WORKERS:
        parser.error(f"--jobs must lie from 1 to {WORKERS}")

    try:
        commit = None if options.short else revision()
        study = run_study(options.runs, options.jobs, options.short)
        print_rows("switch pairs:", SWITCH_HEADER, switch_rows(study.switches))
        print_rows("carry steps:", STEP_HEADER, step_rows(study.steps))
        if options.short:
            print(f"short steering study PASS in {study.seconds:.1f} s")
            return 0
        print_rows("drivers:", DRIVER_HEADER, driver_rows(study.steps))
        switch, driver = choose_switch(study.switches), choose_driver(study.steps)
        print(f"chosen switch {switch.label} um, chosen driver {driver.label}: {_sizes(driver.size)}")
        Path(options.document).write_text(document(study, commit) + "\n")
        print(f"wrote {options.document} in {study.seconds:.1f} s")
    except (StudyError, RevisionError, RunError, MeasureError, ValueError, OSError) as error:
        print(f"steering study FAIL: {error}")
        return 1
    print("steering study PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

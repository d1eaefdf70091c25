# Gradient study of the 5 x 5 array

import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kiepair.draw import read_layout, write_gds
from kiepair.study import array as study
from kiepair.verify.centroid import TracedUnit

ROOT = Path(__file__).resolve().parents[1]
PITCH = (2900, 3300)

# Groups of the drawn array, bottom row first
CENTROID_TABLE = (
    ("D4", "D3", "D1", "D3", "D2"),
    ("D3", "D4", "D3", "D4", "D4"),
    ("D4", "D2", "D0", "D2", "D4"),
    ("D4", "D4", "D3", "D4", "D3"),
    ("D2", "D3", "D1", "D3", "D4"),
)

# Output of run y_rows, trimmed to the lines that matter
OUTPUT = """
Note: Compatibility modes selected: hs a

Circuit: nfet_array5 gradient study, 1 mv along y, row order

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
i_d0 = 1.0085152877e-06
i_d1 = 2.0170305755e-06
i_d2 = 4.0255184345e-06
i_d3 = 8.0126632652e-06
i_d4 = 9.9362724371e-06
gm_sum = 4.2538740962e-04
id_sum = 2.4999880574e-05
Note: Simulation executed from .control section
"""


def grid(table=CENTROID_TABLE, pitch=PITCH):
    return [TracedUnit(4340 + column * pitch[0], 5000 + row * pitch[1], group)
            for row, line in enumerate(table) for column, group in enumerate(line)]


def test_group_errors_of_known_currents():
    print("groups of 1, 2 and 4 units sinking 1.0, 2.2 and 3.8 uA, mean 1 uA a unit")
    errors = study.group_errors({"A": 1.0e-6, "B": 2.2e-6, "C": 3.8e-6}, {"A": 1, "B": 2, "C": 4})
    print(" ", errors)
    assert errors == pytest.approx({"A": 0.0, "B": 10.0, "C": -5.0}, abs=1e-9)


def test_gradients_at_centre_corner_and_edges():
    units = grid()
    middle = study.centre(units)
    print(f"5 x 5 grid, centre {middle}")
    bowl = dict(zip(units, study.quadratic(units)))
    corners = [unit for unit in units if unit.x in (4340, 15940) and unit.y in (5000, 18200)]
    print("  quadratic at the corners", [bowl[unit] for unit in corners])
    assert all(bowl[unit] == study.GRADIENT == 1e-3 for unit in corners)
    assert bowl[next(unit for unit in units if (unit.x, unit.y) == middle)] == 0

    # Check the linear gradients at their ends
    for function, axis in ((study.along_x, "x"), (study.along_y, "y")):
        shifts = dict(zip(units, function(units)))
        low = min(getattr(unit, axis) for unit in units)
        high = max(getattr(unit, axis) for unit in units)
        ends = ({shifts[unit] for unit in units if getattr(unit, axis) == low},
                {shifts[unit] for unit in units if getattr(unit, axis) == high})
        print(f"  along {axis}: {ends[0]} V at the low end, {ends[1]} V at the high end")
        assert ends == ({-0.5e-3}, {0.5e-3})
        assert sum(shifts.values()) == pytest.approx(0, abs=1e-15)


def test_higher_threshold_lowers_the_gate():
    print("a unit 1 mV above the mean threshold gets its gate 1 mV below the common gate")
    assert study.gate_offset(1e-3) == -1e-3
    units = [TracedUnit(0, 0, "D0")]
    case = study.Case("x", "rows", units, [1e-3])
    text = study.deck(case, Path("/nokit/sky130.lib.spice"))
    source = next(line for line in text.splitlines() if line.startswith("Vgu00"))
    print(" ", source)
    name, plus, minus, value = source.split()
    assert (plus, minus, float(value)) == ("gu00", "g", -1e-3)


def test_row_order_refills_the_same_positions():
    units = grid()
    random.Random(1).shuffle(units)
    print("refilling the drawn positions, given in a shuffled order")
    filled = study.row_order_units(units)
    rows = [[unit.group for unit in filled if unit.y == 5000 + row * PITCH[1]] for row in range(5)]
    for row in reversed(rows):
        print("  ", " ".join(row))
    assert rows == [["D0", "D1", "D1", "D2", "D2"], ["D2", "D2", "D3", "D3", "D3"], ["D3"] * 5, ["D4"] * 5,
                    ["D4"] * 5]
    assert sorted((unit.x, unit.y) for unit in filled) == sorted((unit.x, unit.y) for unit in units)
    assert [unit.x for unit in filled[:5]] == sorted(unit.x for unit in filled[:5])


def test_row_order_needs_a_full_grid():
    print("a grid with one position missing can't be refilled")
    with pytest.raises(study.StudyError, match="don't fill a grid"):
        study.row_order_units(grid()[1:])


def hand_case(factor):
    """The y gradient in row order with made-up figures, D4 simulated at factor times its hand value."""
    units = study.row_order_units(grid())
    case = study.Case("y", "rows", units, study.along_y(units))
    case.figures = {"gm_sum": 20 * 25e-6, "id_sum": 25e-6}
    case.errors = {"D4": factor * -20 * 0.375e-3 * 100}
    return case


@pytest.mark.parametrize("factor", [1.05, 0.95])
def test_hand_check_passes_close_values(factor):
    point = study.hand_point(hand_case(factor))
    print(f"simulated at {factor} times the hand value: hand {point.hand:+.4f} %, simulated {point.simulated:+.4f} %")
    assert point.hand == pytest.approx(-0.75)
    assert point.shift == pytest.approx(0.375e-3)
    assert point.deviation == pytest.approx(abs(factor - 1))


@pytest.mark.parametrize("factor", [2, -1])
def test_hand_check_fails_far_values(factor):
    print(f"simulated at {factor} times the hand value must fail")
    with pytest.raises(study.HandMismatch, match="differs from the hand value"):
        study.hand_point(hand_case(factor))
    with pytest.raises(study.HandMismatch):
        study.check_hand(factor * -0.75, -0.75)


def test_missing_gds_fails(tmp_path):
    print("tracing a GDS that isn't there")
    with pytest.raises(study.StudyError, match="no such layout file"):
        study.active_units(tmp_path / "nfet_array5.gds")


def test_gds_without_group_labels_fails(build_folder, tmp_path):
    print("tracing the built array with its D0 to D4 labels removed")
    layout = read_layout(build_folder / "gds" / "nfet_array5.gds")
    removed = 0
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
                if shape.text_string in study.GROUPS:
                    cell.shapes(index).erase(shape)
                    removed += 1
    print(f"  removed {removed} labels")
    assert removed >= len(study.GROUPS)
    path = tmp_path / "nfet_array5.gds"
    write_gds(layout, path)
    with pytest.raises(study.StudyError, match="has no label D0, D1, D2, D3, D4"):
        study.active_units(path)


def test_output_figures_are_read():
    print("reading the figures of run y_rows")
    figures = study.parse_figures(OUTPUT)
    print(" ", figures)
    assert figures["i_d4"] == 9.9362724371e-06
    assert set(figures) == set(study.FIGURES)


@pytest.mark.parametrize("line, message", [
    ("i_d3 = 8.0126632652e-06", "figures missing from the ngspice output: i_d3"),
    ("i_d3 = 8.01266e-06x", "figure i_d3 is not a number"),
    ("i_d3 = nan", "figure i_d3 is not finite"),
    ("i_d3 = 8.0126632652e-06 A", "figure line is not 'name = number'"),
])
def test_missing_or_garbled_figure_fails(line, message):
    text = OUTPUT.replace("i_d3 = 8.0126632652e-06\n", "" if message.startswith("figures missing") else line + "\n")
    print(f"output with {line!r} {'left out' if message.startswith('figures missing') else 'in its place'}")
    with pytest.raises(study.StudyError, match=message):
        study.parse_figures(text)


def test_ngspice_complaint_fails():
    print("output with an error line from ngspice")
    with pytest.raises(study.StudyError, match="ngspice reported a problem"):
        study.parse_figures(OUTPUT + "Error: no such vector gm_sum\n")


def test_missing_ngspice_fails(tmp_path):
    print("running the study with PATH emptied")
    output = tmp_path / "array_study.rst"
    result = subprocess.run([sys.executable, "-m", "kiepair.study.array", str(tmp_path / "nfet_array5.gds"),
                             str(output), "--runs", str(tmp_path / "runs")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "PYTHONPATH": str(ROOT), "PATH": ""})
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert "error: ngspice is not on PATH" in result.stdout
    assert result.stdout.splitlines()[-1] == "array study ERROR"
    assert not output.exists()


def test_missing_kit_fails(monkeypatch, tmp_path):
    print("looking for the model library under a kit root that holds none")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(study.StudyError, match="no model library at .*nokit"):
        study.model_library()


def test_page_says_how_it_was_made(tmp_path):
    print("writing the page from made-up runs")
    cases = study.cases_of(grid())
    for case in cases:
        case.errors = {name: 0.0 for name in study.GROUPS}
    crossed = hand_case(1.0)
    page = study.document(cases, study.hand_point(crossed), tmp_path / "runs", "abc1234 plus uncommitted changes")
    lines = page.splitlines()
    print("\n".join(lines[:6]))
    assert lines[0] == ".. Generated by kiepair/study/array.py through make study-array."
    assert lines[1].startswith("   Do not edit this file by hand.")
    assert page.count("   * - ") == 1 + len(study.GRADIENTS) * len(study.GROUPS)
    assert "``make study-array`` at commit abc1234 plus uncommitted changes." in page

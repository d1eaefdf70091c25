# Gradient study of the unit arrays

import dataclasses
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kiepair import tech
from kiepair.blocks import dac6
from kiepair.draw import box, label, new_layout, read_layout, write_gds
from kiepair.place.array import common_centroid
from kiepair.study import array as study
from kiepair.verify.centroid import TracedUnit

ROOT = Path(__file__).resolve().parents[1]
PITCH = (2900, 3300)
GROUPS = study.NFET_ARRAY5.groups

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
                if shape.text_string in GROUPS:
                    cell.shapes(index).erase(shape)
                    removed += 1
    print(f"  removed {removed} labels")
    assert removed >= len(GROUPS)
    path = tmp_path / "nfet_array5.gds"
    write_gds(layout, path)
    with pytest.raises(study.StudyError, match="has no label D0, D1, D2, D3, D4"):
        study.active_units(path)


def test_output_figures_are_read():
    print("reading the figures of run y_rows")
    figures = study.parse_figures(OUTPUT)
    print(" ", figures)
    assert figures["i_d4"] == 9.9362724371e-06
    assert set(figures) == set(study.NFET_ARRAY5.figures)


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


def run_study(tmp_path, arguments, **environment):
    return subprocess.run([sys.executable, "-m", "kiepair.study.array", *arguments, "--runs", str(tmp_path / "runs")],
                          cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT), **environment})


def test_missing_ngspice_fails(tmp_path):
    print("running the study with PATH emptied")
    output = tmp_path / "array_study.rst"
    result = run_study(tmp_path, [str(output), f"nfet_array5={tmp_path / 'nfet_array5.gds'}"], PATH="")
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
        case.errors = {name: 0.0 for name in GROUPS}
    crossed = hand_case(1.0)
    page = study.document([(study.NFET_ARRAY5, cases, study.hand_point(crossed))], tmp_path / "runs",
                          "abc1234 plus uncommitted changes")
    lines = page.splitlines()
    print("\n".join(lines[:6]))
    assert lines[0] == ".. Generated by kiepair/study/array.py through make study-array."
    assert lines[1].startswith("   Do not edit this file by hand.")
    assert page.count("   * - ") == 1 + len(study.GRADIENTS) * len(GROUPS)
    assert "``make study-array`` at commit abc1234 plus uncommitted changes." in page
    assert "dac6_array" not in page


# DNL and INL of bit currents

def test_largest_magnitude_in_both_orders():
    print("largest magnitude first, last, negative, and tied")
    assert study.largest([0.5, -0.2, 0.1]) == (0.5, 0)
    assert study.largest([0.1, -0.2, 0.5]) == (0.5, 2)
    assert study.largest([0.1, -0.7, 0.5]) == (0.7, 1)
    assert study.largest([0.3, -0.5, 0.5 * (1 + 1e-12), 0.2]) == (pytest.approx(0.5), 1)
    with pytest.raises(study.StudyError):
        study.largest([])


def test_code_currents_add_the_bits_of_each_code():
    print("codes of bits 1, 2, 4 uA")
    assert study.code_currents([1.0, 2.0, 4.0]) == [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]


def test_linearity_of_a_high_top_bit():
    bits = [1, 2, 4, 8, 16, 32.63]
    print(f"bit currents {bits} uA, LSB 63.63 / 63 = 1.01 uA")
    shape = study.linearity(bits)

    # every step but the carry is 1 uA, the carry 32.63 - 31 uA
    assert len(shape.dnl) == 63 and len(shape.inl) == 64
    assert shape.dnl[0] == pytest.approx(1 / 1.01 - 1)
    assert shape.worst_dnl == (pytest.approx(1.63 / 1.01 - 1), 32)

    # INL of code 31 is 31 / 1.01 - 31, and code 32 mirrors it
    assert shape.inl[0] == 0 and shape.inl[63] == pytest.approx(0, abs=1e-12)
    assert shape.inl[32] == pytest.approx(-shape.inl[31])
    assert shape.worst_inl == (pytest.approx(31 - 31 / 1.01), 31)
    print(f"  DNL {shape.worst_dnl}, INL {shape.worst_inl}")


def test_linearity_of_a_low_top_bit():
    bits = [1, 2, 4, 8, 16, 31.37]
    print(f"bit currents {bits} uA, LSB 62.37 / 63 = 0.99 uA")
    shape = study.linearity(bits)
    assert shape.worst_dnl == (pytest.approx(1 - 0.37 / 0.99), 32)
    assert shape.dnl[62] == pytest.approx(1 / 0.99 - 1)
    assert shape.worst_inl == (pytest.approx(31 / 0.99 - 31), 31)
    print(f"  DNL {shape.worst_dnl}, INL {shape.worst_inl}")


def test_linearity_of_a_low_bottom_bit():
    bits = [0.94, 2, 4, 8, 16, 32]
    lsb = 62.94 / 63
    print(f"bit currents {bits} uA, LSB {lsb:.6f} uA")
    shape = study.linearity(bits)

    # odd codes step by 0.94 uA, codes 2, 6, 10 and so on by 1.06 uA, the carry too
    assert shape.dnl[0] == pytest.approx(0.94 / lsb - 1)
    assert shape.worst_dnl == (pytest.approx(1.06 / lsb - 1), 2)
    assert shape.dnl[31] == pytest.approx(1.06 / lsb - 1)

    # INL of code 1 is 0.94 / LSB - 1, mirrored at code 62
    assert shape.worst_inl == (pytest.approx(1 - 0.94 / lsb), 1)
    assert shape.inl[62] == pytest.approx(-shape.inl[1])
    print(f"  DNL {shape.worst_dnl}, INL {shape.worst_inl}")


@pytest.mark.parametrize("bits", [[], "1 2 4", [1, 2, float("nan")], [1, True, 4], [0, 0, 0], [1, -2, 1]],
                         ids=["empty", "text", "nan", "bool", "zeros", "no_span"])
def test_linearity_refuses_garbled_bits(bits):
    print(f"bit currents {bits!r} must raise")
    with pytest.raises(study.StudyError):
        study.linearity(bits)


# dac6_array

def dac6_grid():
    """Unit centres of the planned 9 x 7 grid at the dac6 unit pitch, bits assigned as the array is."""
    pitch = (dac6.CELL_WIDTH, dac6.CELL_HEIGHT)
    table = common_centroid(dac6.ARRAY_ROWS, dac6.ARRAY_COLUMNS, dac6.WEIGHTS,
                            (tech.to_um(pitch[0]), tech.to_um(pitch[1])))
    units = [TracedUnit((column + 1) * pitch[0] + pitch[0] // 2, (row + 2) * pitch[1] + pitch[1] // 2,
                        dac6.BIT_NETS[group]) for row, line in enumerate(table) for column, group in enumerate(line)]
    return sorted(units, key=lambda unit: (unit.y, unit.x))


def test_dac6_target_follows_the_block():
    target = study.DAC6_ARRAY
    print(f"dac6_array: groups {target.groups}, weights {target.weights}, {target.total * 1e6:g} uA")
    assert target.groups == tuple(dac6.BIT_NETS)
    assert target.weights == tuple(dac6.WEIGHTS)
    assert target.total == pytest.approx(63e-6)
    assert target.binary and not study.NFET_ARRAY5.binary


def test_dac6_deck_offsets_the_source_gate():
    print("a dac6 unit 1 mV above the mean threshold: M_S gate 1 mV low, M_C on VCAS, sizes of dac6.UNIT")
    units = [TracedUnit(0, 0, "N5")]
    case = study.Case("x", "rows", units, [1e-3])
    text = study.deck(case, Path("/nokit/sky130.lib.spice"), study.DAC6_ARRAY)
    cards = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("V", "X", "I", "F"))}
    for card in ("Vgu00", "Xu00s", "Xu00c", "Xmb", "Iref", "Icas"):
        print(" ", " ".join(cards[card]))
    assert cards["Vgu00"][1:] == ["gu00", "g", f"{-1e-3:.12e}"]
    size = dac6.UNIT
    assert cards["Xu00s"] == ["Xu00s", "mu00", "gu00", "0", "0", study.DEVICE,
                              f"L={size.source_l:g}", f"W={size.source_w:g}", "nf=1"]
    assert cards["Xu00c"] == ["Xu00c", "n5", "vcas", "mu00", "0", study.DEVICE,
                              f"L={size.cascode_l:g}", f"W={size.cascode_w:g}", "nf=1"]
    assert cards["Xmb"][1:5] == ["vcas", "vcas", "0", "0"]
    assert cards["Xmb"][6:8] == [f"L={dac6.BIAS_L:g}", f"W={dac6.BIAS_W:g}"]
    assert float(cards["Iref"][3]) * 1e6 == pytest.approx(63, rel=1e-12, abs=0)
    assert float(cards["Icas"][3]) * 1e6 == pytest.approx(4, rel=1e-12, abs=0)
    assert "let gm_sum = gm_sum + @m.xu00s.msky130_fd_pr__nfet_01v8[gm]" in text
    assert [line for line in text.splitlines() if line.startswith("print")] == [
        f"print {name}" for name in ("i_n0", "i_n1", "i_n2", "i_n3", "i_n4", "i_n5", "gm_sum", "id_sum")]


def dac6_hand_case(factor, carry_factor=1.0):
    """The y gradient in row order with made-up figures, N5 simulated at factor times its hand value.

    In row order N5 fills the top 32 of 63 positions, rows 3 (5 units) to 6,
    so its centroid lies 150 / 32 - 3 rows above the centre, over a span of
    6 rows. At gm/ID = 10 /V its hand error is -10 * 1 mV * 1.6875 / 6.
    """
    units = study.row_order_units(dac6_grid(), study.DAC6_ARRAY.groups)
    case = study.Case("y", "rows", units, study.along_y(units))
    case.figures = {"gm_sum": 10 * 63e-6, "id_sum": 63e-6}
    error = factor * -10 * 1e-3 * (150 / 32 - 3) / 6
    case.errors = {"N5": error * 100}
    bits = [weight * (1 - 32 * error / 31) for weight in dac6.WEIGHTS[:-1]] + [32 * (1 + error)]
    case.linearity = study.linearity(bits)
    case.linearity.dnl[31] *= carry_factor
    return case


@pytest.mark.parametrize("factor", [1.05, 0.95])
def test_dac6_hand_check_passes_close_values(factor):
    point = study.hand_point(dac6_hand_case(factor), study.DAC6_ARRAY)
    print(f"N5 at {factor} times the hand value: hand {point.hand:+.4f} %, simulated {point.simulated:+.4f} %, "
          f"carry hand {point.carry_hand:+.4f} LSB, simulated {point.carry_simulated:+.4f} LSB")
    assert point.shift == pytest.approx(0.28125e-3)
    assert point.hand == pytest.approx(-0.28125)
    assert point.carry_code == 32
    assert point.carry_hand == pytest.approx(-64 * 0.0028125)
    assert point.deviation == pytest.approx(abs(factor - 1))
    assert point.carry_deviation == pytest.approx(abs(factor - 1))


@pytest.mark.parametrize("factor, carry_factor", [(2, 1), (-1, 1), (1, 2), (1, -1)])
def test_dac6_hand_check_fails_far_values(factor, carry_factor):
    print(f"N5 at {factor} times and the carry DNL at {carry_factor} times the hand value must fail")
    with pytest.raises(study.HandMismatch, match="differs from the hand value"):
        study.hand_point(dac6_hand_case(factor, carry_factor), study.DAC6_ARRAY)


def test_dac6_run_meets_its_hand_point(tmp_path):
    print("running the y gradient in row order on the planned dac6 grid")
    target = study.DAC6_ARRAY
    units = study.row_order_units(dac6_grid(), target.groups)
    case = study.Case("y", "rows", units, study.along_y(units))
    study.run_cases([case], tmp_path, study.model_library(), 1, target)
    point = study.hand_point(case, target)
    print(f"  gm/ID {point.gm_over_id:.3f} /V, N5 hand {point.hand:+.4f} %, simulated {point.simulated:+.4f} %, "
          f"carry hand {point.carry_hand:+.4f} LSB, simulated {point.carry_simulated:+.4f} LSB")
    assert sum(case.figures[f"i_{name.lower()}"] for name in target.groups) == pytest.approx(63e-6, rel=1e-6)
    assert point.deviation < study.HAND_TOLERANCE


def test_dac6_page_has_both_sections(tmp_path):
    print("writing the page from made-up runs of both arrays")
    first = study.cases_of(grid())
    for case in first:
        case.errors = {name: 0.0 for name in GROUPS}
    second = study.cases_of(dac6_grid(), study.DAC6_ARRAY)
    for case in second:
        case.errors = {name: 0.0 for name in study.DAC6_ARRAY.groups}
        case.linearity = study.linearity([float(weight) for weight in dac6.WEIGHTS])
    results = [(study.NFET_ARRAY5, first, study.hand_point(hand_case(1.0))),
               (study.DAC6_ARRAY, second, study.hand_point(dac6_hand_case(1.0), study.DAC6_ARRAY))]
    page = study.document(results, tmp_path / "runs", "abc1234")
    assert "\nThe 5 x 5 array\n---------------\n" in page
    assert "\nThe dac6 array\n--------------\n" in page
    rows = (1 + len(study.GRADIENTS) * len(GROUPS)) + (1 + len(study.GRADIENTS) * 6) + (1 + 8)
    assert page.count("   * - ") == rows
    assert "the carry to code 32" in page


# trace of the dac6 array

def test_missing_dac6_gds_fails(tmp_path):
    print("tracing a dac6_array GDS that isn't there")
    with pytest.raises(study.StudyError, match="no such layout file"):
        study.active_units(tmp_path / "dac6_array.gds", study.DAC6_ARRAY)


def bias_slice_layout(build_folder):
    """The built bias slice, read into a layout of its own."""
    layout = read_layout(build_folder / "gds" / "dac6_bias.gds")
    return layout, layout.cell("dac6_bias")


def test_cell_with_no_bit_units_fails(build_folder, tmp_path):
    print("tracing a dac6_array that holds only the bias slice and unconnected bit labels")
    layout, bias = bias_slice_layout(build_folder)
    bias.name = "dac6_array"
    for index, name in enumerate(dac6.BIT_NETS):
        pad = box(bias, "met1", index * 1000, -5000, index * 1000 + 500, -4500)
        label(bias, "met1", name, pad)
    path = tmp_path / "dac6_array.gds"
    write_gds(layout, path)
    with pytest.raises(study.StudyError, match="no unit of dac6_array traces to N0, N1, N2, N3, N4, N5"):
        study.active_units(path, study.DAC6_ARRAY)


def test_empty_cell_fails(tmp_path):
    print("tracing a dac6_array cell with nothing drawn")
    layout = new_layout()
    layout.create_cell("dac6_array")
    path = tmp_path / "dac6_array.gds"
    write_gds(layout, path)
    with pytest.raises(study.StudyError, match="has no diffusion"):
        study.active_units(path, study.DAC6_ARRAY)


def test_bias_slice_is_left_out(build_folder, tmp_path):
    print("tracing nfet_array5 with the built bias slice placed below it")
    layout = read_layout(build_folder / "gds" / "nfet_array5.gds")
    top = layout.cell("nfet_array5")
    frame = top.bbox()
    source, bias = bias_slice_layout(build_folder)
    copy = layout.create_cell("dac6_bias")
    copy.copy_tree(bias)
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans(frame.left, frame.bottom - copy.bbox().height() - 5000)))
    path = tmp_path / "nfet_array5.gds"
    write_gds(layout, path)

    # A cell with a bias slice leaves its islands out, and one without refuses them
    sliced = dataclasses.replace(study.NFET_ARRAY5, bias_slice=True)
    units = study.active_units(path, sliced)
    print(f"  {len(units)} units traced to groups")
    assert len(units) == 25
    assert sorted((unit.x, unit.y, unit.group) for unit in units) == sorted(
        (unit.x, unit.y, unit.group) for unit in study.active_units(build_folder / "gds" / "nfet_array5.gds"))
    with pytest.raises(study.StudyError, match="is neither a dummy nor in a group"):
        study.active_units(path)


def test_unit_count_against_weights_fails(build_folder):
    print("tracing nfet_array5 against weights 1, 2, 4, 9 and 9")
    wrong = dataclasses.replace(study.NFET_ARRAY5, weights=(1, 2, 4, 9, 9))
    with pytest.raises(study.StudyError, match="D3 has 8, not 9, D4 has 10, not 9"):
        study.active_units(build_folder / "gds" / "nfet_array5.gds", wrong)


# command line

@pytest.mark.parametrize("item, message", [
    ("dac6_array", "'dac6_array' is not CELL=GDS"),
    ("dac6_array=", "'dac6_array=' is not CELL=GDS"),
    ("unknown_array=x.gds", "the study knows no cell 'unknown_array'"),
])
def test_garbled_array_item_fails(tmp_path, item, message):
    print(f"running the study on {item!r}, which must stop")
    output = tmp_path / "array_study.rst"
    result = run_study(tmp_path, [str(output), item])
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert f"error: {message}" in result.stdout
    assert result.stdout.splitlines()[-1] == "array study ERROR"
    assert not output.exists()


def test_missing_dac6_gds_stops_the_study(tmp_path):
    print("running the study on a dac6_array GDS that isn't there, which must stop")
    output = tmp_path / "array_study.rst"
    result = run_study(tmp_path, [str(output), f"dac6_array={tmp_path / 'dac6_array.gds'}"])
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert "error: no such layout file" in result.stdout
    assert result.stdout.splitlines()[-1] == "array study ERROR"
    assert not output.exists()

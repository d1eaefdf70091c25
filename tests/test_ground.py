# Ground merge of extracted netlists

import subprocess
import sys

import pytest

from conftest import ROOT
from kiepair.netlist.ground import GroundError, merge_ground

CASES = ROOT / "tests" / "cases" / "extract"


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_pieces_joined():
    merged = merge_ground((CASES / "pieces.spice").read_text())
    body = lines_of(merged.text)
    print("\n".join(body))
    assert "X0 D__a G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in body
    assert "Rw0 D D__a 12.5" in body
    assert "Rw3 VSS VSSX__t0 7.0" in body
    assert "Cw0 D__a VSS 1e-15" in body
    assert "Cw1 G VSS 2e-15" in body
    assert "Rfloat0 net_1 0 1e15" in body
    assert not any(line.startswith(("Rw1", "Rw2", "Cw2")) for line in body)
    assert (merged.pieces, merged.resistors_dropped, merged.resistors_kept, merged.capacitors_dropped) == (2, 2, 3, 1)


def test_capacitance_counted_by_hand():
    merged = merge_ground((CASES / "pieces.spice").read_text())
    print(f"before {merged.capacitance_before:.3e} F, after {merged.capacitance_after:.3e} F")
    assert merged.capacitance_before == pytest.approx(3.5e-15)
    assert merged.capacitance_after == pytest.approx(3.0e-15)


def test_other_net_name_kept():
    merged = merge_ground((CASES / "pieces.spice").read_text(), net="D")
    body = lines_of(merged.text)
    print("joining D instead:", body)
    assert "Rw0 D D 12.5" not in body
    assert merged.pieces == 1 and merged.resistors_dropped == 1
    assert "X0 D G VSS__t0 VSS__t1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in body


@pytest.mark.parametrize("case, net, words", [
    ("two_cells.spice", "VSS", "exactly one .subckt"),
    ("no_pieces.spice", "VSS", "no piece of VSS"),
    ("pieces.spice", "VDD", "VDD is not a port"),
    ("pieces.spice", "VSS x", "must be a word"),
    ("garbled_resistor.spice", "VSS", "too few fields"),
    ("garbled_value.spice", "VSS", "unparsed value"),
])
def test_refused(case, net, words):
    print(f"{case} with net {net!r} refused")
    with pytest.raises(GroundError, match=words):
        merge_ground((CASES / case).read_text(), net)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "kiepair.netlist.ground", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": ""})


def test_command_writes_the_merge(tmp_path):
    target = tmp_path / "cell.spice"
    result = run(CASES / "pieces.spice", target)
    print(result.stdout)
    assert result.returncode == 0
    text = target.read_text()
    assert text.splitlines()[0] == "* made-up extraction of one nfet with its ground in three pieces"
    assert "2 pieces, 2 resistors and 1 capacitors between them dropped" in text.splitlines()[1]
    assert "capacitance 3.50 fF before, 3.00 fF after" in result.stdout


@pytest.mark.parametrize("source", ["absent.spice", "garbled_value.spice"])
def test_command_fails_on_bad_input(tmp_path, source):
    target = tmp_path / "cell.spice"
    result = run(CASES / source, target)
    print(result.stdout)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "ground merge ERROR"
    assert not target.exists()


# One tt dc sweep of the extracted dac6, on signoff's whole netlist (736 s) and
# on the same netlist with the VSS pieces joined (33 s)
def test_joined_vss_moves_the_dc_figures_by_little():
    from kiepair.measure.linearity import linearity, read_table
    whole = linearity(read_table(CASES / "dc_tt_whole_netlist.dat"))
    joined = linearity(read_table(CASES / "dc_tt_vss_joined.dat"))
    print(f"full scale {whole.full_scale_ua:.5f} and {joined.full_scale_ua:.5f} uA, "
          f"DNL {whole.dnl_lsb:.6f} and {joined.dnl_lsb:.6f} LSB, INL {whole.inl_lsb:.6f} and {joined.inl_lsb:.6f} LSB")
    assert abs(whole.full_scale_ua - joined.full_scale_ua) < 0.002
    assert abs(whole.dnl_lsb - joined.dnl_lsb) < 0.0002
    assert abs(whole.inl_lsb - joined.inl_lsb) < 0.0002
    assert (whole.dnl_code, whole.inl_code) == (joined.dnl_code, joined.inl_code)

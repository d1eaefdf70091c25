# SPICE writer

import pytest

from kiepair.netlist import Instance, Mos, Subcircuit, write


def test_device_line():
    line = Mos("M1", "sky130_fd_pr__nfet_01v8", "D", "G", "S", "B", 2.0, 8.0).line()
    print(line)
    assert line == "XM1 D G S B sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1"


def test_fingers_give_total_width():
    line = Mos("M1", "sky130_fd_pr__nfet_01v8", "D", "G", "S", "B", 0.5, 0.15, nf=4).line()
    print(line)
    assert "W=2 " in line and "nf=4" in line


def test_unknown_model_refused():
    with pytest.raises(ValueError, match="unknown device"):
        Mos("M1", "nokit_nfet", "D", "G", "S", "B", 1.0, 1.0).line()


def test_duplicate_instance_refused():
    circuit = Subcircuit("top", ["A"])
    circuit.add(Instance("U1", "leaf", ["A"]))
    with pytest.raises(ValueError, match="already"):
        circuit.add(Instance("U1", "leaf", ["A"]))


def test_multiplier_on_own_subcircuit_refused(tmp_path):
    circuit = Subcircuit("top", ["A"])
    circuit.add(Instance("U1", "leaf", ["A", "m=2"]))
    with pytest.raises(ValueError, match="m="):
        write(tmp_path / "top.spice", [circuit], "a test", "top")


def test_header_names_generator(tmp_path):
    circuit = Subcircuit("top", ["A", "B"])
    circuit.add(Instance("U1", "leaf", ["A", "B"]))
    path = tmp_path / "top.spice"
    write(path, [circuit], "tests/test_netlist.py", "top level")
    lines = path.read_text().splitlines()
    print(lines[:2])
    assert lines[0] == "* top level"
    assert "tests/test_netlist.py" in lines[1]
    assert ".subckt top A B" in lines
    assert ".ends top" in lines

# Reproducible build

import subprocess
import sys
import time

from conftest import ROOT, build

PAUSE_S = 1.5
PARTS = ("gds", "cells")


def files(folder):
    return {path.relative_to(folder): path.read_bytes() for part in PARTS
            for path in sorted((folder / part).rglob("*")) if path.is_file()}


def test_builds_are_byte_identical(build_folder, tmp_path):
    first = files(build_folder)

    # Wait past a whole second, so a time stamp would change
    time.sleep(PAUSE_S)
    second = files(build(tmp_path / "second"))

    print("files", [str(name) for name in first])
    assert any(name.suffix == ".gds" for name in first)
    assert first.keys() == second.keys()
    for name in first:
        print(f"comparing {name}: {len(first[name])} bytes")
        assert first[name] == second[name], f"{name} differs between two builds"


def test_gds_dates_are_zero(build_folder):
    found = files(build_folder)

    # BGNLIB follows the 6-byte HEADER and holds twelve 2-byte date fields
    for name, data in found.items():
        if name.suffix != ".gds":
            continue
        print(f"{name}: BGNLIB {data[6:10].hex()} dates {data[10:34].hex()}")
        assert data[8:10] == bytes.fromhex("0102")
        assert data[10:34] == bytes(24)


def test_unknown_block_refused(tmp_path):
    print("asking the build for a block that does not exist")
    result = subprocess.run([sys.executable, "-m", "kiepair.build", str(tmp_path / "gds"), str(tmp_path / "cells"),
                             "primitives", "adc"], cwd=ROOT, capture_output=True, text=True,
                            env={"PYTHONPATH": str(ROOT), "PATH": ""})
    print(result.stdout)
    assert result.returncode == 2
    assert "unknown block adc" in result.stdout
    assert not (tmp_path / "gds").exists()


def test_one_block_built(tmp_path):
    print("building the dac6 cells alone")
    subprocess.run([sys.executable, "-m", "kiepair.build", str(tmp_path / "gds"), str(tmp_path / "cells"), "dac6"],
                   cwd=ROOT, check=True, env={"PYTHONPATH": str(ROOT), "PATH": ""})
    names = sorted(path.name for path in (tmp_path / "gds").iterdir())
    print(names)
    assert names == ["dac6.gds", "dac6_array.gds", "dac6_bias.gds", "dac6_driver.gds", "dac6_switch.gds", "dac6_unit.gds"]

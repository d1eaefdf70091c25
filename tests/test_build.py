# Reproducible build

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PAUSE_S = 1.5


def build(folder):
    print(f"building into {folder}")
    subprocess.run([sys.executable, "-m", "kiepair.build", str(folder / "gds"), str(folder / "cells")],
                   cwd=ROOT, check=True, env={"PYTHONPATH": str(ROOT), "PATH": ""})
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_builds_are_byte_identical(tmp_path):
    first = build(tmp_path / "first")

    # Wait past a whole second, so a time stamp would change
    time.sleep(PAUSE_S)
    second = build(tmp_path / "second")

    print("files", [str(name) for name in first])
    assert any(name.suffix == ".gds" for name in first)
    assert first.keys() == second.keys()
    for name in first:
        print(f"comparing {name}: {len(first[name])} bytes")
        assert first[name] == second[name], f"{name} differs between two builds"


def test_gds_dates_are_zero(tmp_path):
    files = build(tmp_path)

    # BGNLIB follows the 6-byte HEADER and holds twelve 2-byte date fields
    for name, data in files.items():
        if name.suffix != ".gds":
            continue
        print(f"{name}: BGNLIB {data[6:10].hex()} dates {data[10:34].hex()}")
        assert data[8:10] == bytes.fromhex("0102")
        assert data[10:34] == bytes(24)

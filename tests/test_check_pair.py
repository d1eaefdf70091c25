# Pair offset check of make check-pair

import os
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MET = "row pair_offset, met: 0.2 uV (at least -100, at most 100) at {corner}"
MISSED = "row pair_offset, missed: 101 uV (at least -100, at most 100) at {corner}"


def fake_signoff(folder, lines, status=0):
    """A stand-in signoff that prints one line for each corner and exits with status."""
    script = folder / "signoff"
    cases = "\n".join(f'    {corner}) echo "{line.format(corner=corner)}" ;;' for corner, line in lines.items())
    script.write_text(f"#!/bin/sh\ncase \"$5\" in\n{cases}\n    *) echo \"no corner $5\" ;;\nesac\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)


def run_check(folder):
    # Leave cells alone, which the real run has just built
    environment = {**os.environ, "PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}
    result = subprocess.run(["make", "-s", "-o", "cells", "check-pair"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_met_at_every_corner_passes(tmp_path):
    print("every corner met")
    fake_signoff(tmp_path, {corner: MET for corner in ("tt", "ss", "ff")})
    result = run_check(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "pair offset PASS at tt, ss and ff"


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_missed_corner_fails(tmp_path, corner):
    print("missed at", corner)
    lines = {name: MET for name in ("tt", "ss", "ff")}
    lines[corner] = MISSED
    fake_signoff(tmp_path, lines)
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert f"pair offset FAIL at {corner}" in result.stdout


def test_failed_run_fails(tmp_path):
    print("met lines but signoff exits 1")
    fake_signoff(tmp_path, {corner: MET for corner in ("tt", "ss", "ff")}, status=1)
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "pair offset FAIL at tt" in result.stdout


def test_garbled_output_fails(tmp_path):
    print("no row line at ss")
    lines = {corner: MET for corner in ("tt", "ff")}
    lines["ss"] = "pair ss: offset_uv=0.2"
    fake_signoff(tmp_path, lines)
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert "pair offset FAIL at ss" in result.stdout

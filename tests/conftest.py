# Shared build of every cell

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Drop approx's absolute floor of 1e-12, under which any two small SI values compare equal
PLAIN_APPROX = pytest.approx


def approx_without_floor(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        abs, rel = 0.0, 1e-6 if rel is None else rel
    return PLAIN_APPROX(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = approx_without_floor


def build(folder):
    """Draw every cell into folder/gds and folder/cells in a fresh interpreter."""
    print(f"building into {folder}")
    subprocess.run([sys.executable, "-m", "kiepair.build", str(folder / "gds"), str(folder / "cells")],
                   cwd=ROOT, check=True, env={"PYTHONPATH": str(ROOT), "PATH": ""})
    return folder


@pytest.fixture(scope="session")
def build_folder(tmp_path_factory):
    """The build that make drew, named by KIEPAIR_BUILD, or else one drawn here for the session."""
    given = os.environ.get("KIEPAIR_BUILD")
    if not given:
        return build(tmp_path_factory.mktemp("build"))
    folder = Path(given)
    for part in ("gds", "cells"):
        if not any((folder / part).glob("*")):
            pytest.fail(f"KIEPAIR_BUILD names {folder}, whose {part} folder is missing or empty")
    print(f"using the build in {folder}")
    return folder

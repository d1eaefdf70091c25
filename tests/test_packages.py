# Pinned Python packages

import ast
import re
import sys
import tomllib
from importlib import metadata
from pathlib import Path

import pytest

from kiepair.packages import RequirementsError, main, read_pins, unmet

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    path = tmp_path / "requirements.txt"
    path.write_text(text, encoding="utf-8")
    return path


def test_installed_pin_met(tmp_path):
    version = metadata.version("pytest")
    path = write(tmp_path, f"# test runner\npytest=={version}  # pinned\n\n")
    print("pins", read_pins(path))
    assert read_pins(path) == [("pytest", version)]
    assert unmet(read_pins(path)) == []
    assert main([str(path)]) == 0


def test_other_version_reported(tmp_path):
    path = write(tmp_path, "pytest==0.0.1\n")
    problems = unmet(read_pins(path))
    print(problems)
    assert len(problems) == 1 and "installed at" in problems[0]
    assert main([str(path)]) == 1


def test_missing_package_reported(tmp_path):
    path = write(tmp_path, f"kiepair-absent-package==1.0\npytest=={metadata.version('pytest')}\n")
    problems = unmet(read_pins(path))
    print(problems)
    assert problems == ["kiepair-absent-package==1.0 is not installed"]
    assert main([str(path)]) == 1


@pytest.mark.parametrize("text", ["klayout>=0.30\n", "klayout\n", "klayout==\n", "== 1.0\n", "# only a comment\n", ""])
def test_garbled_or_empty_file_fails(tmp_path, text):
    path = write(tmp_path, text)
    print(f"requirements {text!r}")
    with pytest.raises(RequirementsError):
        read_pins(path)
    assert main([str(path)]) == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(RequirementsError, match="cannot read"):
        read_pins(tmp_path / "absent.txt")
    assert main([str(tmp_path / "absent.txt")]) == 2


def imported_packages():
    """Top-level modules that the project's sources import from outside the standard library."""
    names = set()
    for path in sorted(list((ROOT / "kiepair").rglob("*.py")) + list((ROOT / "tests").rglob("*.py"))):
        tree = ast.parse(path.read_text(encoding="utf-8"))
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                names.update(alias.name.split(".")[0] for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                names.add(node.module.split(".")[0])
    own = {"kiepair", *(helper.stem for helper in (ROOT / "tests").glob("*.py"))}
    return {name for name in names if name not in sys.stdlib_module_names and name not in own}


def tools_run_by_make():
    """Modules that the Makefile runs with python -m, apart from the project's own and pip."""
    text = (ROOT / "Makefile").read_text(encoding="utf-8")
    return {name for name in re.findall(r"\$\(PYTHON\) -m ([A-Za-z_]\w*)", text) if name not in ("kiepair", "pip")}


def test_pins_are_exactly_what_the_project_imports_and_runs():
    distributions = metadata.packages_distributions()
    imported = {distributions[name][0].lower() for name in imported_packages()}
    tools = {distributions[name][0].lower() for name in tools_run_by_make()}
    pinned = {name.lower() for name, _ in read_pins(ROOT / "requirements.txt")}
    print("imported", sorted(imported), "run by make", sorted(tools), "pinned", sorted(pinned))
    assert "pyflakes" in tools
    assert imported | tools == pinned


def test_pyproject_pins_match_requirements():
    with open(ROOT / "pyproject.toml", "rb") as handle:
        project = tomllib.load(handle)["project"]
    declared = project["dependencies"] + project["optional-dependencies"]["test"]
    pinned = [f"{name}=={version}" for name, version in read_pins(ROOT / "requirements.txt")]
    print("pyproject", declared, "requirements", pinned)
    assert sorted(declared) == sorted(pinned)

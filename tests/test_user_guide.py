# Example of the user guide

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GUIDE = ROOT / "doc" / "user_guide.rst"


def literal_block(text, opening):
    """The indented block that follows the first line equal to opening."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == opening)
    except StopIteration:
        raise ValueError(f"no {opening!r} in the user guide") from None
    block = []
    for line in lines[start + 1:]:
        if line and not line.startswith("   "):
            break
        block.append(line[3:])
    return "\n".join(block).strip("\n") + "\n"


def example_section():
    text = GUIDE.read_text(encoding="utf-8")
    match = re.search(r"\nExample\n~+\n(?P<body>.*?)\n\S[^\n]*\n~+\n", text, re.S)
    if match is None:
        raise ValueError("the user guide has no Example section")
    return match["body"]


def test_example_runs_and_prints_what_the_guide_says(tmp_path):
    section = example_section()
    script = literal_block(section, ".. code-block:: python")
    expected = literal_block(section, "It prints::")
    (tmp_path / "example.py").write_text(script, encoding="utf-8")
    print(f"running the example, {len(script.splitlines())} lines")
    result = subprocess.run([sys.executable, "example.py"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout == expected
    assert (tmp_path / "pfet_ringed.gds").stat().st_size > 0


def test_missing_block_fails():
    with pytest.raises(ValueError, match="no 'nothing here'"):
        literal_block("text\n", "nothing here")

# Pinned Python packages

import re
import sys
from importlib import metadata

PIN = re.compile(r"^(?P<name>[A-Za-z0-9][A-Za-z0-9._-]*)==(?P<version>[A-Za-z0-9.+!-]+)$")


class RequirementsError(Exception):
    pass


def read_pins(path):
    """Pinned name and version of each line of a requirements file."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RequirementsError(f"cannot read {path}: {error}") from None
    pins = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = PIN.match(text)
        if match is None:
            raise RequirementsError(f"{path}:{number}: expected NAME==VERSION, not {text!r}")
        pins.append((match["name"], match["version"]))
    if not pins:
        raise RequirementsError(f"{path} pins no package")
    return pins


def unmet(pins):
    """Pins whose package is missing or installed at another version."""
    problems = []
    for name, version in pins:
        try:
            installed = metadata.version(name)
        except metadata.PackageNotFoundError:
            problems.append(f"{name}=={version} is not installed")
            continue
        if installed != version:
            problems.append(f"{name}=={version} is installed at {installed}")
    return problems


def main(arguments):
    path = arguments[0] if arguments else "requirements.txt"
    try:
        pins = read_pins(path)
    except RequirementsError as error:
        print(f"packages: {error}")
        return 2
    problems = unmet(pins)
    for problem in problems:
        print(f"packages: {problem}")
    if problems:
        return 1
    print(f"packages: all {len(pins)} pins of {path} are installed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# Layer table against the kit's layer properties

import os
import re
import xml.etree.ElementTree as ElementTree

from kiepair.tech import pdk_root


class LayerFileError(Exception):
    """A layer properties file is missing or cannot be read as one."""


SOURCE = re.compile(r"^(?P<layer>\d+)/(?P<datatype>\d+)(?:@\d+)?$")
NAME_NUMBER = re.compile(r"^(?P<name>.*?)\s+-\s+(?P<layer>\d+)/(?P<datatype>\d+)$")


def layer_file():
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def kit_name(key):
    """Kit name of a table key, where a bare key means the drawing purpose."""
    return key if "." in key else f"{key}.drawing"


def parse_root(path):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise LayerFileError(f"layer properties file not found: {path}") from None
    except ElementTree.ParseError as error:
        raise LayerFileError(f"{path}: not XML: {error}") from None
    except OSError as error:
        raise LayerFileError(f"cannot read layer properties file {path}: {error}") from None
    if root.tag != "layer-properties":
        raise LayerFileError(f"{path}: root element is <{root.tag}>, not <layer-properties>")
    return root


def is_group(properties):
    return properties.find("group-members") is not None or properties.find("properties") is not None


def read_layer_properties(path):
    """Layer and datatype of every named entry, as {kit name: (layer, datatype)}."""
    layers = {}
    entries = 0
    for properties in parse_root(path).iter("properties"):
        # Skip group headers, whose members are visited on their own
        if is_group(properties):
            continue
        entries += 1

        # Parse the source
        source = (properties.findtext("source") or "").strip()
        match = SOURCE.match(source)
        if match is None:
            raise LayerFileError(f"{path}: cannot parse layer source {source!r}")
        numbers = (int(match["layer"]), int(match["datatype"]))

        # Unnamed entries are shown by their source and cannot match a table key
        label = (properties.findtext("name") or "").strip()
        if not label:
            continue

        # Cross-check the number in the name
        named = NAME_NUMBER.match(label)
        name = named["name"] if named else label
        if named and (int(named["layer"]), int(named["datatype"])) != numbers:
            raise LayerFileError(f"{path}: entry {label!r} has source {source}")

        # The kit names a bare "boundary" entry four times with different
        # numbers. Keep the first, since no table key resolves to a bare name.
        layers.setdefault(name, numbers)

    if entries == 0:
        raise LayerFileError(f"{path}: no layer entries found")
    return layers


def layer_problems(table, path=None):
    """Differences between a layer table and the kit's layer properties."""
    path = path or layer_file()
    kit = read_layer_properties(path)
    owners = {}
    for name, numbers in kit.items():
        owners.setdefault(numbers, []).append(name)

    problems = []
    for key, numbers in table.items():
        name = kit_name(key)
        numbers = tuple(numbers)
        wanted = "/".join(str(number) for number in numbers)
        holders = [other for other in owners.get(numbers, []) if other != name]
        elsewhere = f" ({wanted} is {', '.join(holders)} in the kit)" if holders else ""
        found = kit.get(name)
        if found is None:
            problems.append(f"{key}: table {wanted}, kit has no {name}{elsewhere}")
        elif found != numbers:
            problems.append(f"{key}: table {wanted}, kit {name} {found[0]}/{found[1]}{elsewhere}")
    return problems

# Layer table against the kit's layer properties

import pytest

from kiepair.tech import LAYERS
from kiepair.tech.layer_map import (
    LayerFileError,
    kit_name,
    layer_file,
    layer_problems,
    read_layer_properties,
)


def entry(name, source):
    return (
        "  <properties>\n"
        "   <frame-color>#00ffff</frame-color>\n"
        "   <valid>true</valid>\n"
        f"   <name>{name}</name>\n"
        f"   <source>{source}</source>\n"
        "  </properties>\n"
    )


def layer_properties(body):
    return f'<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n{body}</layer-properties>\n'


SAMPLE = layer_properties(
    entry("diff.drawing - 65/20", "65/20@1")
    + "  <properties>\n"
    "   <name>Metal 1</name>\n"
    "   <source>*/*@*</source>\n"
    "   <group-members>\n"
    + entry("met1.drawing - 68/20", "68/20@1")
    + entry("met1.pin", "68/16@1")
    + "   </group-members>\n"
    "  </properties>\n"
    " <custom-line-style>\n"
    "  <pattern>***</pattern>\n"
    "  <name>thickLine</name>\n"
    " </custom-line-style>\n"
)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return path


def test_table_matches_kit_file():
    print(f"reading the kit's layer properties {layer_file()}")
    for key, (layer, datatype) in LAYERS.items():
        print(f"checking {key} = {layer}/{datatype} as {kit_name(key)}")
    problems = layer_problems(LAYERS)
    for problem in problems:
        print(f"mismatch: {problem}")
    assert problems == []


@pytest.mark.parametrize("key, numbers, kit", [
    ("via", (69, 44), "68/44"),
    ("met1", (68, 21), "68/20"),
])
def test_changed_entry_fails(key, numbers, kit):
    table = dict(LAYERS)
    table[key] = numbers
    print(f"checking {key} moved from {kit} to {numbers[0]}/{numbers[1]}")
    problems = layer_problems(table)
    print(f"reported: {problems}")
    assert len(problems) == 1
    assert problems[0].startswith(f"{key}: ")
    assert f"{numbers[0]}/{numbers[1]}" in problems[0] and kit in problems[0]


def test_unknown_key_fails():
    table = dict(LAYERS, nokit=(64, 20))
    print("checking a table that names the layer nokit")
    problems = layer_problems(table)
    print(f"reported: {problems}")
    assert len(problems) == 1
    assert problems[0].startswith("nokit: ") and "nokit.drawing" in problems[0]


def test_sample_file_read_exactly(tmp_path):
    path = write(tmp_path, "sample.lyp", SAMPLE)
    print("reading a sample with one entry at the top and two in a group")
    layers = read_layer_properties(path)
    print(f"sample layers: {layers}")
    assert layers == {
        "diff.drawing": (65, 20),
        "met1.drawing": (68, 20),
        "met1.pin": (68, 16),
    }


def test_default_path_follows_pdk_root(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    write(folder, "sky130A.lyp", SAMPLE)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"checking the sample through PDK_ROOT at {layer_file()}")
    assert layer_problems({"diff": (65, 20), "met1.pin": (68, 16)}) == []
    assert layer_problems({"li1": (67, 20)}) == ["li1: table 67/20, kit has no li1.drawing"]


def test_missing_file_fails(tmp_path):
    path = tmp_path / "nokit" / "sky130A.lyp"
    print(f"checking missing file {path.name}")
    with pytest.raises(LayerFileError, match="not found"):
        read_layer_properties(path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("checking the table with PDK_ROOT set to an empty directory")
    with pytest.raises(LayerFileError, match="not found"):
        layer_problems(LAYERS)


@pytest.mark.parametrize("text, message", [
    ("diff.drawing - 65/20 65/20@1\n", "not XML"),
    ("<layer-properties>\n" + entry("diff.drawing - 65/20", "65/20@1"), "not XML"),
    ("", "not XML"),
    ('<?xml version="1.0"?>\n<layout>\n' + entry("diff.drawing - 65/20", "65/20@1") + "</layout>\n", "not <layer-properties>"),
    (layer_properties(""), "no layer entries"),
    (layer_properties(" <custom-line-style>\n  <name>thickLine</name>\n </custom-line-style>\n"), "no layer entries"),
    (layer_properties(entry("diff.drawing - 65/20", "65-20")), "cannot parse layer source '65-20'"),
    (layer_properties(entry("diff.drawing", "")), "cannot parse layer source ''"),
    (layer_properties(entry("diff.drawing", "diff")), "cannot parse layer source 'diff'"),
    (layer_properties(entry("diff.drawing - 65/20", "65/21@1")), "has source 65/21@1"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path, "garbled.lyp", text)
    print(f"checking garbled layer properties, expecting '{message}'")
    with pytest.raises(LayerFileError, match=message) as error:
        read_layer_properties(path)
    print(f"reported: {error.value}")


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "binary.lyp"
    path.write_bytes(b"\xff\xfe\x00<layer\x00\x9c")
    print("checking undecodable layer properties")
    with pytest.raises(LayerFileError, match="not XML"):
        read_layer_properties(path)

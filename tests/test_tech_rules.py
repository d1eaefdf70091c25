# Rule table against the kit's rule decks

import pytest

from kiepair.tech import RULES, kit_file
from kiepair.tech.rules_check import (
    DeckError,
    RuleMismatch,
    check_rules,
    read_klayout_deck,
    read_magic_deck,
    rule_problems,
)

KLAYOUT_SAMPLE = """\
# poly.width(0.99, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.99um")
poly.width(0.15, euclidian).output("poly.1a", "poly.1a : min. poly width : 0.15um")
m1.with_area(0..0.083).output("m1.6", "m1.6 : min. m1 area : 0.083um²")
m2.enclosing(via2, 0.04, euclidian).output("via2.4", "via2.4 : min. m2 enclosure of via2")
licon.interacting(poly).output('licon.5', 'licon.5 : Licons may not overlap both poly and (diff or tap)')
"""

MAGIC_SAMPLE = """\
tech
 format 35
end

drc
 style drc variants (fast),(full)
 scalefactor 10
 # width allpoly 990 "poly width < %d (poly.1a)"
 width allpoly,polyfill 150 "poly width < %d (poly.1a)"
 overhang *ndiff,rndiff nfet,scnfet \\
\t250 "N-Diffusion overhang of nFET < %d (poly.7)"
 area allm1,*obsm1 83000 140 "Metal1 minimum area < %a (met1.6)"
 edge4way *poly allfetsstd 420 allfets 0 0 \\
\t"Transistor width < %d (diff/tap.2)"
 width xpc/li 350 "poly resistor contact width < %d (licon.1b + 2 * li.5)"
 spacing pc allpdifflv,allpdiffmv 235 touching_illegal \\
\t"poly contact spacing to P-diffusion < %d (licon.9 + psdm.5a)"
 variants (full)
 cifmaxwidth ptap_missing 0 bend_illegal \\
\t"N-diff distance to P-tap must be < 15.0um (LU.2)"
 rect_only allfets "No bends in transistors (poly.11)"
 exact_overlap mcon/li
end
"""


def magic_deck(body):
    return f"tech\n format 35\nend\n\ndrc\n{body}end\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return path


def test_table_matches_kit_decks():
    for kind in ("klayout", "magic"):
        print(f"reading the {kind} deck {kit_file(kind)}")
    for name, (value, kind) in RULES.items():
        print(f"checking {name} = {value} um in the {kind} deck")
    problems = rule_problems(RULES)
    for problem in problems:
        print(f"mismatch: {problem}")
    assert problems == []


def test_klayout_sample_values(tmp_path):
    rules = read_klayout_deck(write(tmp_path, "sample.drc", KLAYOUT_SAMPLE))
    print(f"KLayout sample rules: {rules}")
    assert rules["poly.1a"] == [0.15]
    assert rules["m1.6"] == [0.083]
    assert rules["via2.4"] == [0.04]
    assert rules["licon.5"] == []


def test_magic_sample_values(tmp_path):
    rules = read_magic_deck(write(tmp_path, "sample.tech", MAGIC_SAMPLE))
    print(f"Magic sample rules: {rules}")
    assert rules["poly.1a"] == [0.15]
    assert rules["poly.7"] == [0.25]
    assert rules["met1.6"] == [0.083]
    assert rules["diff/tap.2"] == [0.42]
    assert rules["LU.2"] == [15.0]
    assert rules["poly.11"] == []
    assert "licon.1b + 2 * li.5" not in rules and "li.5" not in rules
    assert rules["licon.9 + psdm.5a"] == [0.235]
    assert "licon.9" not in rules and "psdm.5a" not in rules


@pytest.mark.parametrize("name, kind", [
    ("poly.99z", "klayout"),
    ("poly.99z", "magic"),
    ("met1.6", "klayout"),
    ("m1.6", "magic"),
])
def test_unknown_name_fails(name, kind):
    print(f"checking made-up or misplaced rule {name} in the {kind} deck")
    with pytest.raises(RuleMismatch, match="not found") as error:
        check_rules({name: (0.083, kind)})
    print(f"reported: {error.value}")


def test_unknown_deck_kind_fails():
    print("checking a rule that names the deck nokit")
    with pytest.raises(RuleMismatch, match="unknown deck"):
        check_rules({"poly.1a": (0.15, "nokit")})


@pytest.mark.parametrize("name, value, kind", [
    ("poly.7", 0.245, "magic"),
    ("poly.7", 0.255, "magic"),
    ("m1.1", 0.135, "klayout"),
    ("m1.1", 0.145, "klayout"),
    ("m1.6", 0.082, "klayout"),
    ("m1.6", 0.084, "klayout"),
])
def test_value_one_step_off_fails(name, value, kind):
    print(f"checking {name} = {value} um against the {kind} deck")
    with pytest.raises(RuleMismatch, match=name) as error:
        check_rules({name: (value, kind)})
    print(f"reported: {error.value}")


@pytest.mark.parametrize("first, second", [(130, 110), (110, 130)])
def test_repeated_name_uses_first_line(tmp_path, first, second):
    body = (
        f' overhang *poly allfetsstd {first} "poly overhang < %d (poly.8)"\n'
        f' overhang *poly allfetscore {second} "poly overhang < %d (poly.8)"\n'
    )
    paths = {"magic": write(tmp_path, "repeat.tech", magic_deck(body))}
    print(f"checking poly.8 written as {first} then {second}")
    check_rules({"poly.8": (first / 1000, "magic")}, paths)
    with pytest.raises(RuleMismatch, match="poly.8"):
        check_rules({"poly.8": (second / 1000, "magic")}, paths)


@pytest.mark.parametrize("kind, text, message", [
    ("klayout", "this is not a rule deck\n", "no rule output calls"),
    ("klayout", 'poly.width(0.15).output("poly.1a", "poly.1a : 0.15um"\n', "cannot parse output call"),
    ("klayout", "", "no rule output calls"),
    ("magic", "tech\n format 35\nend\n", "expected one drc section"),
    ("magic", 'drc\n width allpoly 150 "poly width < %d (poly.1a)"\n', "no end line"),
    ("magic", magic_deck(' width allpoly abc "poly width < %d (poly.1a)"\n'), "no integer distance"),
    ("magic", magic_deck(' width allpoly "poly width < %d (poly.1a)"\n'), "no integer distance"),
    ("magic", magic_deck(' wdith allpoly 150 "poly width < %d (poly.1a)"\n'), "unknown drc keyword"),
    ("magic", magic_deck(" width allpoly 150\n"), "without a message"),
    ("magic", magic_deck(' width allpoly 150 \\\n'), "continuation"),
    ("magic", magic_deck(" scalefactor 10\n"), "no named rules"),
])
def test_garbled_deck_fails(tmp_path, kind, text, message):
    path = write(tmp_path, f"garbled.{kind}", text)
    print(f"checking garbled {kind} deck, expecting '{message}'")
    with pytest.raises(DeckError, match=message) as error:
        check_rules({"poly.1a": (0.15, kind)}, {kind: path})
    print(f"reported: {error.value}")


@pytest.mark.parametrize("kind", ["klayout", "magic"])
def test_undecodable_deck_fails(tmp_path, kind):
    path = tmp_path / f"binary.{kind}"
    path.write_bytes(b"\xff\xfe\x00drc\x00\x9c")
    print(f"checking undecodable {kind} deck")
    with pytest.raises(DeckError, match="cannot read"):
        check_rules({"poly.1a": (0.15, kind)}, {kind: path})


@pytest.mark.parametrize("kind", ["klayout", "magic"])
def test_missing_deck_fails(tmp_path, kind):
    path = tmp_path / "nokit" / f"missing.{kind}"
    print(f"checking missing {kind} deck {path.name}")
    with pytest.raises(DeckError, match="not found"):
        check_rules({"poly.1a": (0.15, kind)}, {kind: path})


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("checking the table with PDK_ROOT set to an empty directory")
    with pytest.raises(DeckError, match="not found"):
        check_rules(RULES)

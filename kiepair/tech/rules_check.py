# Rule table against the kit's rule decks

import re

from kiepair.tech import kit_file


class DeckError(Exception):
    """A rule deck is missing or cannot be read as a rule deck."""


class RuleMismatch(Exception):
    """Table entries that differ from the rule decks."""

    def __init__(self, problems):
        super().__init__("\n".join(problems))
        self.problems = problems


KINDS = ("klayout", "magic")

# KLayout deck
OUTPUT_CALL = re.compile(r"\.output\(")
OUTPUT_ARGS = re.compile(
    r"\.output\(\s*(['\"])(?P<name>.*?)\1\s*"
    r"(?:,\s*(['\"])(?P<message>.*?)\3\s*)?\)"
)
MESSAGE_VALUE = re.compile(r"^\s*(?P<value>\d+(?:\.\d+)?)\s*um(?P<area>²|\^2)?\s*$")
FIRST_ARGUMENT = re.compile(r"[(,]\s*(?P<value>\d+(?:\.\d+)?)\s*[,)]")

# Magic DRC section
# Field of the rule distance (or minimum area) for each rule keyword,
# counting the keyword as field 0.
DISTANCE_FIELD = {
    "width": 2,
    "spacing": 3,
    "widespacing": 4,
    "surround": 3,
    "overhang": 3,
    "extend": 3,
    "edge4way": 3,
    "area": 2,
    "maxwidth": 2,
    "cifwidth": 2,
    "cifspacing": 3,
    "cifmaxwidth": 2,
    "cifarea": 2,
}
AREA_KEYWORDS = ("area", "cifarea")
NO_DISTANCE = ("rect_only", "angles", "exact_overlap")
DIRECTIVES = ("style", "scalefactor", "cifstyle", "variants")
RULE_NAME = re.compile(r"\((?P<name>[^()]*)\)\s*$")
PLAIN_NAME = re.compile(r"^[A-Za-z0-9_./]+$")
SUM_NAME = re.compile(r"^[A-Za-z0-9_./]+(?: \+ [A-Za-z0-9_./]+)+$")
LITERAL_VALUE = re.compile(r"[<>]\s*(?P<value>\d+(?:\.\d+)?)\s*um(?P<area>\^2|²)?")
INTEGER = re.compile(r"^\d+$")


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise DeckError(f"rule deck not found: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read rule deck {path}: {error}") from None


def read_klayout_deck(path):
    """Rule values in um of a KLayout DRC deck, as {name: [values in deck order]}."""
    rules = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        code = line.strip()
        if code.startswith("#") or not OUTPUT_CALL.search(code):
            continue

        # Split the output call into name and message
        match = OUTPUT_ARGS.search(code)
        if match is None:
            raise DeckError(f"{path}:{number}: cannot parse output call: {code}")
        name = match["name"].strip()
        if not name:
            raise DeckError(f"{path}:{number}: output call without a rule name")
        values = rules.setdefault(name, [])

        # Take the value from the message, else the first numeric argument
        message = match["message"] or ""
        tail = MESSAGE_VALUE.match(message.rsplit(":", 1)[-1]) if ":" in message else None
        if tail:
            values.append(float(tail["value"]))
            continue
        argument = FIRST_ARGUMENT.search(code[: match.start()])
        if argument:
            values.append(float(argument["value"]))

    if not rules:
        raise DeckError(f"{path}: no rule output calls found, not a KLayout DRC deck")
    return rules


def drc_section(path):
    """Numbered lines of the Magic tech file's drc section, continuations joined."""
    lines = read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "drc"]
    if len(starts) != 1:
        raise DeckError(f"{path}: expected one drc section, found {len(starts)}")
    start = starts[0]
    for stop in range(start + 1, len(lines)):
        if lines[stop].strip() == "end":
            break
    else:
        raise DeckError(f"{path}: drc section has no end line")

    # Join backslash continuations
    joined = []
    pending = None
    for index in range(start + 1, stop):
        text = lines[index]
        if pending is None:
            if text.lstrip().startswith("#"):
                continue
            pending = (index + 1, "")
        first, body = pending
        if text.rstrip().endswith("\\"):
            pending = (first, body + text.rstrip()[:-1] + " ")
            continue
        joined.append((first, body + text))
        pending = None
    if pending is not None:
        raise DeckError(f"{path}:{pending[0]}: continuation runs into the end of the drc section")
    return joined


def magic_value(path, number, keyword, fields, message):
    # Literal values stand in messages without a %d or %a placeholder, e.g.
    # cifmaxwidth checks, whose distance field is 0 and means an empty layer.
    if "%d" not in message and "%a" not in message:
        literal = LITERAL_VALUE.search(message)
        if literal:
            return float(literal["value"])
    if keyword in NO_DISTANCE:
        return None

    position = DISTANCE_FIELD[keyword]
    if len(fields) <= position or not INTEGER.match(fields[position]):
        raise DeckError(f"{path}:{number}: no integer distance in field {position} of {keyword} rule")
    distance = int(fields[position])
    if keyword in AREA_KEYWORDS:
        return round(distance * 1e-6, 9)
    if keyword == "cifmaxwidth" and distance == 0:
        return None
    return round(distance / 1000, 6)


def read_magic_deck(path):
    """Rule values in um (um² for areas) of the Magic drc section, as {name: [values]}."""
    rules = {}
    for number, text in drc_section(path):
        code = text.strip()
        if not code:
            continue

        # Separate fields from the quoted message
        quote = code.find('"')
        if quote < 0:
            head, message = code, None
        else:
            # An unterminated message runs to the end of the line, as in the
            # kit's capm.7 and cap2m.7 rules.
            head, message = code[:quote], code[quote + 1 :].split('"', 1)[0]
        fields = head.split()
        keyword = fields[0] if fields else ""
        if keyword in DIRECTIVES or (keyword == "exact_overlap" and message is None):
            continue
        if keyword not in DISTANCE_FIELD and keyword not in NO_DISTANCE:
            raise DeckError(f"{path}:{number}: unknown drc keyword: {code}")
        if message is None:
            raise DeckError(f"{path}:{number}: {keyword} rule without a message")

        # Keep a sum of rules such as (licon.9 + psdm.5a) under its whole
        # name, and skip other combinations such as (licon.1b + 2 * li.5)
        named = RULE_NAME.search(message)
        if named is None:
            continue
        name = " ".join(named["name"].split())
        if not PLAIN_NAME.match(name) and not SUM_NAME.match(name):
            continue
        values = rules.setdefault(name, [])
        value = magic_value(path, number, keyword, fields, message)
        if value is not None:
            values.append(value)

    if not rules:
        raise DeckError(f"{path}: no named rules in the drc section")
    return rules


READERS = {"klayout": read_klayout_deck, "magic": read_magic_deck}


def read_decks(paths=None):
    paths = {kind: kit_file(kind) for kind in KINDS} | (paths or {})
    return {kind: READERS[kind](paths[kind]) for kind in KINDS}


def rule_problems(rules, paths=None):
    """Differences between a rule table and the decks its entries name."""
    decks = read_decks(paths)
    problems = []
    for name, (value, kind) in rules.items():
        if kind not in decks:
            problems.append(f"{name}: unknown deck {kind!r}")
            continue
        found = decks[kind].get(name)
        if found is None:
            elsewhere = [other for other in KINDS if other != kind and name in decks[other]]
            where = f", only in the {elsewhere[0]} deck" if elsewhere else ""
            problems.append(f"{name}: not found in the {kind} deck{where}")
            continue
        if not found:
            problems.append(f"{name}: no value in the {kind} deck")
            continue

        # Compare with the first occurrence, which in the kit's decks is the
        # rule for ordinary 1.8 V devices (core, SRAM and MV lines follow it).
        if abs(found[0] - value) > 1e-9:
            problems.append(f"{name}: table {value} um, {kind} deck {found[0]} um (all values {found})")
    return problems


def check_rules(rules, paths=None):
    problems = rule_problems(rules, paths)
    if problems:
        raise RuleMismatch(problems)

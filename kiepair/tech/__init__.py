# SKY130 layers and rules

import math
import numbers
import os

KITS = ("sky130A",)

DBU = 0.001
GRID = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "prBoundary.boundary": (235, 4),
}

# Rule values in um, each under its name in the kit's rule files.  The deck
# column says where the value is written: the KLayout deck (sky130A_mr.drc) or
# the DRC section of the Magic tech file (sky130A.tech).
RULES = {
    "difftap.1": (0.15, "klayout"),
    "difftap.3": (0.27, "klayout"),
    "diff/tap.2": (0.42, "magic"),
    "diff/tap.8": (0.18, "magic"),
    "diff/tap.9": (0.34, "magic"),
    "diff/tap.10": (0.18, "magic"),
    "diff/tap.11": (0.13, "magic"),
    "nwell.1": (0.84, "klayout"),
    "nwell.2a": (1.27, "klayout"),
    "poly.1a": (0.15, "klayout"),
    "poly.2": (0.21, "klayout"),
    "poly.4": (0.075, "magic"),
    "poly.7": (0.25, "magic"),
    "poly.8": (0.13, "magic"),
    "npc.1": (0.27, "klayout"),
    "npc.2": (0.27, "klayout"),
    "nsdm.1": (0.38, "klayout"),
    "nsdm.2": (0.38, "klayout"),
    "psdm.1": (0.38, "klayout"),
    "psdm.2": (0.38, "klayout"),
    "psd.5a": (0.125, "magic"),
    "nsd.5a": (0.125, "magic"),
    "licon.2": (0.17, "klayout"),
    "licon.3": (0.17, "klayout"),
    "licon.4": (0.09, "klayout"),
    "licon.5a": (0.04, "magic"),
    "licon.5c": (0.06, "magic"),
    "licon.7": (0.12, "magic"),
    "licon.8": (0.05, "magic"),
    "licon.8a": (0.08, "magic"),
    "licon.9 + psdm.5a": (0.235, "magic"),
    "licon.11": (0.055, "magic"),
    "licon.14": (0.19, "magic"),
    "li.1": (0.17, "klayout"),
    "li.3": (0.17, "klayout"),
    "li.5": (0.08, "klayout"),
    "li.6": (0.0561, "klayout"),
    "ct.1_a": (0.17, "klayout"),
    "ct.2": (0.19, "klayout"),
    "m1.1": (0.14, "klayout"),
    "m1.2": (0.14, "klayout"),
    "m1.5": (0.06, "klayout"),
    "791_m1.4": (0.03, "klayout"),
    "m1.6": (0.083, "klayout"),
    "via.1a_a": (0.15, "klayout"),
    "via.2": (0.17, "klayout"),
    "via.4a": (0.055, "klayout"),
    "via.5a": (0.085, "klayout"),
    "m2.1": (0.14, "klayout"),
    "m2.2": (0.14, "klayout"),
    "m2.4": (0.055, "klayout"),
    "m2.5": (0.085, "klayout"),
    "m2.6": (0.0676, "klayout"),
    "via2.1a_a": (0.2, "klayout"),
    "via2.2": (0.2, "klayout"),
    "via2.4": (0.04, "klayout"),
    "via2.5": (0.085, "klayout"),
    "m3.1": (0.3, "klayout"),
    "m3.2": (0.3, "klayout"),
    "m3.4": (0.065, "klayout"),
    "m3.6": (0.24, "klayout"),
    "LU.2": (15.0, "magic"),
}

# Device limits of the kit's 1.8 V models
DEVICE_LIMITS = {
    "sky130_fd_pr__nfet_01v8": {"w_min": RULES["diff/tap.2"][0], "l_min": RULES["poly.1a"][0]},
    "sky130_fd_pr__pfet_01v8": {"w_min": RULES["diff/tap.2"][0], "l_min": RULES["poly.1a"][0]},
}


# Largest coordinate a 32-bit GDS record holds, in database units
COORDINATE_LIMIT = 2 ** 31 - 1


def rule(name):
    """Rule value in database units."""
    return um(RULES[name][0])


def number(name, value):
    """A finite size or coordinate in um, refusing anything else by name."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number in um, not {value!r}")
    if abs(value) / DBU > COORDINATE_LIMIT:
        raise ValueError(f"{name} {value} um is outside the layout's coordinate range")
    return float(value)


def um(value, name="size"):
    """Convert um to database units, refusing values off the 1 nm database grid."""
    value = number(name, value)
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9:
        raise ValueError(f"{name} {value} um is not on the 1 nm database grid")
    return units


def grid_units(name, value):
    """Convert um to database units, refusing values off the 5 nm manufacturing grid."""
    value = number(name, value)
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9 or not on_grid(units):
        raise ValueError(f"{name} {value} um is off the {GRID} nm manufacturing grid")
    return units


def to_um(units):
    return units * DBU


def on_grid(units):
    return units % GRID == 0


def snap_up(units):
    return -(-units // GRID) * GRID


def check_kit(kit):
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}: kiepair draws for {', '.join(KITS)}")


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return root


def kit_file(kind):
    """Path of one of the kit's rule files."""
    base = os.path.join(pdk_root(), "sky130A", "libs.tech")
    paths = {
        "klayout": os.path.join(base, "klayout", "drc", "sky130A_mr.drc"),
        "magic": os.path.join(base, "magic", "sky130A.tech"),
    }
    return paths[kind]

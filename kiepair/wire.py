# Contacts and vias

from kiepair import tech
from kiepair.draw import box, contact_row

MCON = tech.rule("ct.1_a")
MCON_SPACE = tech.rule("ct.2")
M1_ENCLOSURE = tech.rule("791_m1.4")
M1_END = tech.rule("m1.5")
M1_AREA = round(tech.RULES["m1.6"][0] / tech.DBU ** 2)


def mcon_column(cell, li, bottom_limit=None, top_limit=None):
    """Stack mcons up an li1 column and cover them with a met1 pad.

    The pad keeps M1_END beyond the outer cuts and stays between the limits.
    A pad short of m1.6 is lengthened about its centre.
    """
    low = li.bottom if bottom_limit is None else max(li.bottom, bottom_limit + M1_END)
    high = li.top if top_limit is None else min(li.top, top_limit - M1_END)
    rows = contact_row(low, high, MCON, MCON_SPACE)
    if not rows:
        raise ValueError("no room for an mcon on the column")
    for bottom in rows:
        box(cell, "mcon", li.left, bottom, li.left + MCON, bottom + MCON)
    left, right = li.left - M1_ENCLOSURE, li.left + MCON + M1_ENCLOSURE
    bottom, top = rows[0] - M1_END, rows[-1] + MCON + M1_END
    bottom, top = _stretch(bottom, top, right - left)
    if (bottom_limit is not None and bottom < bottom_limit) or (top_limit is not None and top > top_limit):
        raise ValueError("met1 pad can't reach the minimum area (m1.6) between its limits")
    return box(cell, "met1", left, bottom, right, top)


def mcon_row(cell, li, cover=False):
    """Put mcons along a horizontal li1 bar, with a met1 cover if asked."""
    columns = contact_row(li.left, li.right, MCON, MCON_SPACE)
    if not columns:
        raise ValueError("no room for an mcon on the bar")
    for left in columns:
        box(cell, "mcon", left, li.bottom, left + MCON, li.bottom + MCON)
    if not cover:
        return None
    left, right = columns[0] - M1_END, columns[-1] + MCON + M1_END
    left, right = _stretch(left, right, MCON + 2 * M1_ENCLOSURE)
    return box(cell, "met1", left, li.bottom - M1_ENCLOSURE, right, li.bottom + MCON + M1_ENCLOSURE)


def via_cut(cell, cut, x, y):
    """One via or via2 cut centred on x, y, with the met1 pad that a via needs."""
    size = tech.rule("via.1a_a" if cut == "via" else "via2.1a_a")
    x -= x % tech.GRID
    y -= y % tech.GRID
    left, bottom = x - size // 2, y - size // 2
    box(cell, cut, left, bottom, left + size, bottom + size)
    if cut == "via":
        across, along = tech.rule("via.4a"), tech.rule("via.5a")
        box(cell, "met1", left - across, bottom - along, left + size + across, bottom + size + along)


def _stretch(low, high, breadth):
    """Lengthen a span about its centre until the pad meets m1.6."""
    needed = -(-M1_AREA // breadth)
    if high - low >= needed:
        return low, high
    extra = tech.snap_up((needed - (high - low) + 1) // 2)
    return low - extra, high + extra

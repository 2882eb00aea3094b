import klayout.db as db

from .shapes import rect, widen_to_area
from .tech import CUTS, DBU_UM, METALS, LayoutError, dbu, rd, rule, snap_down

# CUT SIZES
# cut: (size, space, wide-array space, rows and columns that make an array wide)
CUT_RULES = {
    "Cont": ("Cnt.a", "Cnt.b", "Cnt.b1", 4),
    "Via1": ("V1.a", "V1.b", "V1.b1", 3),
    "Via2": ("V2.a", "V2.b", "V2.b1", 3),
    "Via3": ("V3.a", "V3.b", "V3.b1", 3),
    "Via4": ("V4.a", "V4.b", "V4.b1", 3),
    "TopVia1": ("TV1.a", "TV1.b", "TV1.b", 0),
}

# Every enclosure is drawn at the endcap value on all sides, so that no side is an endcap.
ENCLOSURE_BELOW = {"Via1": "V1.c1", "Via2": "V2.c1", "Via3": "V3.c1", "Via4": "V4.c1", "TopVia1": "TV1.c"}
ENCLOSURE_ABOVE = {"Via1": "M2.c1", "Via2": "M3.c1", "Via3": "M4.c1", "Via4": "M5.c1", "TopVia1": "TV1.d"}
MIN_WIDTH = {"Metal1": "M1.a", "Metal2": "M2.a", "Metal3": "M3.a", "Metal4": "M4.a", "Metal5": "M5.a", "TopMetal1": "TM1.a"}


def _count(length, size, space):
    return max(0, (length + space) // (size + space))


def cut_boxes(cut, box, margin_x, margin_y=None):
    """Cuts of one kind centred in box (database units), kept margin inside its edges."""
    size_rule, space_rule, wide_rule, wide_after = CUT_RULES[cut]
    size, space = rd(size_rule), rd(space_rule)
    margin_y = margin_x if margin_y is None else margin_y
    inner_x, inner_y = box.width() - 2 * margin_x, box.height() - 2 * margin_y
    columns, rows = _count(inner_x, size, space), _count(inner_y, size, space)
    if wide_after and columns > wide_after and rows > wide_after:
        space = rd(wide_rule)
        columns, rows = _count(inner_x, size, space), _count(inner_y, size, space)
    if columns < 1 or rows < 1:
        raise LayoutError(f"no {cut} fits in a {box.width() / 1000:g} x {box.height() / 1000:g} um box")
    pitch = size + space
    left = box.left + margin_x + snap_down((inner_x - (columns * pitch - space)) // 2)
    bottom = box.bottom + margin_y + snap_down((inner_y - (rows * pitch - space)) // 2)
    return [db.Box(left + column * pitch, bottom + row * pitch, left + column * pitch + size, bottom + row * pitch + size)
            for row in range(rows) for column in range(columns)]


def contacts(cell, box, margin_x=None, margin_y=None, metal=True):
    """Cont cuts on Activ or GatPoly inside box, and Metal1 over them. Returns the Metal1 box."""
    margin_x = rd("Cnt.c") if margin_x is None else margin_x
    cuts = cut_boxes("Cont", box, margin_x, margin_y)
    for cut in cuts:
        rect(cell, "Cont", cut)
    covered = db.Box()
    for cut in cuts:
        covered += cut
    covered = widen_to_area(covered.enlarged(rd("M1.c1"), rd("M1.c1")), rule("M1.d"))
    if metal:
        rect(cell, "Metal1", covered)
    return covered


def via_stack(cell, box_um, bottom="Metal1", top="TopMetal1"):
    """Metal on every level from bottom to top over box_um (left, bottom, right, top in um), joined by cut arrays.

    bottom may be Activ or GatPoly, which the caller draws; the stack then starts with Cont.
    Returns {metal: DBox in um}. TopMetal1 needs a box of at least 1.64 um a side (TM1.a).
    """
    lowest = "Metal1" if bottom in ("Activ", "GatPoly") else bottom
    if lowest not in METALS or top not in METALS or METALS.index(lowest) > METALS.index(top) \
            or (lowest == top and lowest == bottom):
        raise LayoutError(f"a via stack goes up from Activ, GatPoly or a metal to a higher metal, not {bottom} to {top}")
    box = db.Box(*(dbu(value, "via stack box") for value in box_um))
    levels = METALS[METALS.index(lowest):METALS.index(top) + 1]
    for metal in levels:
        least = rd(MIN_WIDTH[metal])
        if box.width() < least or box.height() < least:
            raise LayoutError(f"{metal} in a via stack must be at least {least * DBU_UM:g} um wide ({MIN_WIDTH[metal]}), "
                              f"the box is {box.width() * DBU_UM:g} x {box.height() * DBU_UM:g} um")
    if len(levels) > 1 and box.area() * DBU_UM ** 2 < rule("M2.d") - 1e-9:
        raise LayoutError(f"a via stack box must cover at least {rule('M2.d'):g} um2 (M2.d)")
    if bottom != lowest:
        for cut in cut_boxes("Cont", box, rd("Cnt.c" if bottom == "Activ" else "Cnt.d")):
            rect(cell, "Cont", cut)
    drawn = {metal: rect(cell, metal, box).to_dtype(DBU_UM) for metal in levels}
    for lower in levels[:-1]:
        cut = CUTS[METALS.index(lower)]
        margin = max(rd(ENCLOSURE_BELOW[cut]), rd(ENCLOSURE_ABOVE[cut]))
        for via in cut_boxes(cut, box, margin):
            rect(cell, cut, via)
    return drawn

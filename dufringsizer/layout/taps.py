import dataclasses

import klayout.db as db

from .shapes import rect
from .tech import DBU_UM, LayoutError, dbu, layer, rd
from .vias import contacts, cut_boxes

KINDS = ("ptap", "ntap")
RING_UM = 0.3  # Activ and Metal1 ring width: Cnt.a with Cnt.c on both sides


@dataclasses.dataclass
class GuardRing:
    kind: str
    activ: db.Region  # database units
    metal: db.Region
    inner: db.DBox  # um
    outer: db.DBox

    @property
    def port(self):
        """The ring's bottom side in um, Metal1 for a label."""
        return db.DBox(self.outer.left, self.outer.bottom, self.outer.right, self.inner.bottom)


def tap(cell, kind, box_um):
    """A tap: Activ with contacts and Metal1 over the box (left, bottom, right, top in um). Returns the Metal1 box in um."""
    if kind not in KINDS:
        raise LayoutError(f"kind must be ptap or ntap, got {kind!r}")
    box = db.Box(*(dbu(value, "tap box") for value in box_um))
    rect(cell, "Activ", box)
    metal = contacts(cell, box, rd("Cnt.c"))
    if kind == "ptap":
        rect(cell, "pSD", box.enlarged(rd("pSD.c1"), rd("pSD.c1")))
    else:
        rect(cell, "NWell", box.enlarged(rd("NW.e"), rd("NW.e")))
    return metal.to_dtype(DBU_UM)


def guard_ring(cell, kind, inner_um, width=RING_UM, well="solid"):
    """A closed tap ring whose inner edge is the box inner_um (left, bottom, right, top in um).

    An ntap ring gets NWell over the ring and, with well="solid", over all that it encloses.
    Returns the ring's Activ and Metal1 as regions, which a test can check for closure.
    """
    if kind not in KINDS:
        raise LayoutError(f"kind must be ptap or ntap, got {kind!r}")
    if well not in ("solid", "ring"):
        raise LayoutError(f"well must be solid or ring, got {well!r}")
    inner = db.Box(*(dbu(value, "ring box") for value in inner_um))
    band = dbu(width, "ring width")
    if band < rd("Cnt.a") + 2 * rd("Cnt.c"):
        raise LayoutError(f"a ring {width:g} um wide holds no contact")
    if inner.width() < rd("Act.b") or inner.height() < rd("Act.b"):
        raise LayoutError(f"the ring's inner box {inner_um} is narrower than Act.b")
    outer = inner.enlarged(band, band)
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(layer(cell.layout(), "Activ")).insert(ring)
    cell.shapes(layer(cell.layout(), "Metal1")).insert(ring)

    # CONTACTS
    # Side pieces keep Cnt.b from the cuts in the corner squares, which the bottom and top pieces hold.
    along = rd("Cnt.b") - (band - rd("Cnt.c") - rd("Cnt.a"))
    for index, side in enumerate(ring_sides(inner, band)):
        margin_y = rd("Cnt.c") if index < 2 else along
        if side.height() < 2 * margin_y + rd("Cnt.a"):
            continue
        for cut in cut_boxes("Cont", side, rd("Cnt.c"), margin_y):
            rect(cell, "Cont", cut)

    # WELL AND IMPLANT
    if kind == "ptap":
        cell.shapes(layer(cell.layout(), "pSD")).insert(ring.sized(rd("pSD.c1")))
    elif well == "solid":
        rect(cell, "NWell", outer.enlarged(rd("NW.e"), rd("NW.e")))
    else:
        cell.shapes(layer(cell.layout(), "NWell")).insert(ring.sized(rd("NW.e")))
    return GuardRing(kind, ring.dup(), ring.dup(), inner.to_dtype(DBU_UM), outer.to_dtype(DBU_UM))


def ring_sides(inner, band):
    """Bottom, top, left and right pieces of a ring; bottom and top span the corners."""
    outer = inner.enlarged(band, band)
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top)]


def ring_closed(shapes):
    """True when shapes merge into exactly one polygon with exactly one hole."""
    merged = shapes.dup() if isinstance(shapes, db.Region) else db.Region(list(shapes))
    merged.merge()
    polygons = list(merged.each())
    return len(polygons) == 1 and polygons[0].holes() == 1

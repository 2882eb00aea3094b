import dataclasses

import klayout.db as db

from .shapes import rect
from .tech import DBU_UM, LayoutError, dbu, rd, rule
from .vias import contacts

MODEL = "rppd"
CHAIN_SPACE_UM = 0.5  # poly space between chain segments; keeps the head Metal1 apart


@dataclasses.dataclass
class Rppd:
    w: float
    l: float  # per segment
    segments: int
    ports: dict  # name: ("Metal1", DBox in um)
    bbox: db.DBox

    @property
    def l_total(self):
        return round(self.l * self.segments, 3)


def _check(w, l):
    if not isinstance(w, (int, float)) or isinstance(w, bool) or w < rule("Rppd.a") - 1e-9:
        raise LayoutError(f"rppd w must be at least {rule('Rppd.a'):g} um (Rppd.a), got {w!r}")
    if not isinstance(l, (int, float)) or isinstance(l, bool) or l < rule("Rppd.e") - 1e-9:
        raise LayoutError(f"rppd l must be at least {rule('Rppd.e'):g} um (Rppd.e), got {l!r}")
    return dbu(w, "rppd w"), dbu(l, "rppd l")


def _head():
    """Poly from the SalBlock edge to the far side of the contact row."""
    return rd("Rppd.c") + rd("Cnt.a") + rd("Cnt.d")


def _segment(cell, left, bottom, width, length):
    """Body on PolyRes, contact heads on GatPoly. Returns the bottom and top Metal1 boxes."""
    head = _head()
    rect(cell, "PolyRes", db.Box(left, bottom, left + width, bottom + length))
    low = rect(cell, "GatPoly", db.Box(left, bottom - head, left + width, bottom))
    high = rect(cell, "GatPoly", db.Box(left, bottom + length, left + width, bottom + length + head))
    # The contact row sits exactly Rppd.c from the SalBlock edge (a min. and max. rule).
    margin = rd("Cnt.d")
    return (contacts(cell, db.Box(low.left, low.bottom, low.right, low.top - rd("Rppd.c") + margin), margin),
            contacts(cell, db.Box(high.left, high.bottom + rd("Rppd.c") - margin, high.right, high.top), margin))


def _blocks(cell, left, bottom, right, length):
    """SalBlock over the bodies; pSD and EXTBlock over bodies and heads."""
    across, head = rd("Sal.c"), _head()
    rect(cell, "SalBlock", db.Box(left - across, bottom, right + across, bottom + length))
    cover = db.Box(left - across, bottom - head - rd("Rppd.b"), right + across, bottom + length + head + rd("Rppd.b"))
    rect(cell, "pSD", cover)
    rect(cell, "EXTBlock", cover)
    return cover


def rppd(cell, w, l, origin=(0.0, 0.0)):
    """A straight rppd with its body's lower-left corner at origin (um). Ports PLUS (bottom) and MINUS (top)."""
    return rppd_chain(cell, w, l, 1, origin)


def rppd_chain(cell, w, l, segments, origin=(0.0, 0.0), space=CHAIN_SPACE_UM):
    """segments straight rppd bodies side by side, joined in series by Metal1 at alternate ends.

    Ports PLUS on the first segment's bottom head and MINUS on the last segment's free head.
    """
    width, length = _check(w, l)
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise LayoutError(f"segments must be a whole number from 1, got {segments!r}")
    gap = dbu(space, "segment space")
    if gap < rd("Gat.b"):
        raise LayoutError(f"segments must be at least {rule('Gat.b'):g} um apart (Gat.b)")
    x0, y0 = dbu(origin[0], "origin x"), dbu(origin[1], "origin y")
    heads = [_segment(cell, x0 + index * (width + gap), y0, width, length) for index in range(segments)]
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        rect(cell, "Metal1", heads[index][end] + heads[index + 1][end])
    cover = _blocks(cell, x0, y0, x0 + segments * (width + gap) - gap, length)
    last = heads[-1][1 if segments % 2 else 0]
    ports = {"PLUS": ("Metal1", heads[0][0].to_dtype(DBU_UM)), "MINUS": ("Metal1", last.to_dtype(DBU_UM))}
    return Rppd(w, l, segments, ports, cover.to_dtype(DBU_UM))

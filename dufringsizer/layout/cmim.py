import dataclasses

import klayout.db as db

from .shapes import rect
from .tech import DBU_UM, VMIM_SPACE_UM, LayoutError, dbu, rd, rule, snap_down

MODEL = "cap_cmim"


@dataclasses.dataclass
class Cmim:
    w: float
    l: float
    ports: dict  # PLUS on TopMetal1, MINUS on Metal5: (metal, DBox in um)
    bbox: db.DBox


def cap_cmim(cell, w, l, origin=(0.0, 0.0)):
    """A MIM capacitor, w by l um of MIM with its lower-left corner at origin (um).

    The bottom plate is Metal5 around the MIM, the top plate TopMetal1 over it,
    joined to the MIM through Vmim cuts.
    """
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < rule("MIM.a") - 1e-9:
            raise LayoutError(f"cap_cmim {name} must be at least {rule('MIM.a'):g} um (MIM.a), got {value!r}")
    width, height = dbu(w, "cap_cmim w"), dbu(l, "cap_cmim l")
    area = w * l
    if area < rule("MIM.f") - 1e-9 or area > rule("MIM.g") + 1e-9:
        raise LayoutError(f"cap_cmim area {area:g} um2 is outside {rule('MIM.f'):g} to {rule('MIM.g'):g} um2 (MIM.f, MIM.g)")
    if width < rd("TM1.a") or height < rd("TM1.a"):
        raise LayoutError(f"cap_cmim sides must be at least {rule('TM1.a'):g} um to carry the TopMetal1 plate (TM1.a)")
    x0, y0 = dbu(origin[0], "origin x"), dbu(origin[1], "origin y")
    mim = rect(cell, "MIM", db.Box(x0, y0, x0 + width, y0 + height))
    bottom = rect(cell, "Metal5", mim.enlarged(rd("MIM.c"), rd("MIM.c")))
    top = rect(cell, "TopMetal1", mim)

    # VMIM CUTS
    size, space, margin = rd("TV1.a"), dbu(VMIM_SPACE_UM), rd("MIM.d")
    columns = (width - 2 * margin + space) // (size + space)
    rows = (height - 2 * margin + space) // (size + space)
    left = x0 + margin + snap_down((width - 2 * margin - (columns * (size + space) - space)) // 2)
    low = y0 + margin + snap_down((height - 2 * margin - (rows * (size + space) - space)) // 2)
    for row in range(rows):
        for column in range(columns):
            x, y = left + column * (size + space), low + row * (size + space)
            rect(cell, "Vmim", db.Box(x, y, x + size, y + size))

    tab = db.Box(bottom.left, bottom.bottom, mim.left, bottom.top)
    return Cmim(w, l, {"PLUS": ("TopMetal1", top.to_dtype(DBU_UM)), "MINUS": ("Metal5", tab.to_dtype(DBU_UM))},
                bottom.to_dtype(DBU_UM))

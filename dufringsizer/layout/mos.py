import dataclasses

import klayout.db as db

from ..devices import mos_fingers
from .shapes import rect, region, widen_to_area
from .tech import DBU_UM, LayoutError, dbu, rd, rule, snap_down, snap_up
from .vias import contacts, cut_boxes

GATE_SIDES = ("top", "bottom", "both")
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
STRAP_UM = 0.28  # Metal1 straps stay under 0.3 um, so M1.e never applies
STRIP_UM = 0.21  # S/D Metal1 strips hold a Via1 with V1.c on both sides
M2_BAR_UM = 0.29  # Via1 plus M2.c1 on both sides


@dataclasses.dataclass
class Mos:
    model: str
    ng: int
    w_finger: float
    l: float
    ports: dict  # name: (metal, DBox in um)
    bbox: db.DBox

    @property
    def w(self):
        return round(self.ng * self.w_finger, 3)


class _Drawing:
    """Boxes drawn at an offset, with their extent."""

    def __init__(self, cell, x0, y0):
        self.cell, self.x0, self.y0, self.extent = cell, x0, y0, db.Box()

    def box(self, left, bottom, right, top):
        return db.Box(self.x0 + left, self.y0 + bottom, self.x0 + right, self.y0 + top)

    def put(self, name, box):
        self.extent += box
        return rect(self.cell, name, box)

    def contacts(self, box, margin):
        self.extent += box
        found = contacts(self.cell, box, margin)
        self.extent += found
        return found


def mos(cell, kind, w, l, origin=(0.0, 0.0), gate="top"):
    """Draw a multi-finger lv MOS with its lower-left Activ corner at origin (um).

    w is the total width. ng and the finger width come from devices.mos_fingers,
    as in the schematic. Sources are strapped on Metal1 on the side away from the
    gate contacts (on Metal2 when gate is "both"), drains on Metal2 over the device.
    """
    if kind not in KINDS:
        raise LayoutError(f"kind must be one of {', '.join(KINDS)}, got {kind!r}")
    if gate not in GATE_SIDES:
        raise LayoutError(f"gate must be one of {', '.join(GATE_SIDES)}, got {gate!r}")
    ng, w_finger = mos_fingers(w, l)
    finger, length = dbu(w_finger, "finger width"), dbu(l, "l")
    least = 2 * rd("Cnt.c") + rd("Cnt.a")
    if finger < least:
        raise LayoutError(f"a finger of {w_finger:g} um holds no contact; the primitive draws fingers from {least * DBU_UM:g} um")
    draw = _Drawing(cell, dbu(origin[0], "origin x"), dbu(origin[1], "origin y"))
    box = draw.box

    # COLUMNS
    cut, enclosure, to_gate = rd("Cnt.a"), rd("Cnt.c"), rd("Cnt.f")
    outer, inner = enclosure + cut + to_gate, cut + 2 * to_gate
    gates = [outer + index * (length + inner) for index in range(ng)]
    width = gates[-1] + length + outer
    centres = [enclosure + cut // 2] + [left + length + to_gate + cut // 2 for left in gates]

    draw.put("Activ", box(0, 0, width, finger))
    for centre in centres:
        for found in cut_boxes("Cont", box(centre - cut // 2, 0, centre + cut // 2, finger), 0, enclosure):
            draw.put("Cont", found)

    # STRIPS
    first = cut_boxes("Cont", box(0, 0, cut, finger), 0, enclosure)
    strip_bottom = first[0].bottom - draw.y0 - rd("M1.c1")
    strip_top = first[-1].top - draw.y0 + rd("M1.c1")
    rows = 2 if gate == "both" else 1
    needed = rows * dbu(M2_BAR_UM) + (rows - 1) * rd("M2.b") + 2 * rd("V1.c1")
    if needed > strip_top - strip_bottom:
        grow = snap_up(-(-(needed - (strip_top - strip_bottom)) // 2))
        strip_bottom, strip_top = strip_bottom - grow, strip_top + grow
    half, strap = dbu(STRIP_UM) // 2, dbu(STRAP_UM)

    # A one-contact strip on a narrow finger falls under M1.d, so it is lengthened.
    least = -(-int(round(rule("M1.d") / DBU_UM ** 2)) // (2 * half))
    if least > strip_top - strip_bottom:
        grow = snap_up(-(-(least - (strip_top - strip_bottom)) // 2))
        strip_bottom, strip_top = strip_bottom - grow, strip_top + grow

    # GATE BARS
    gate_bottom, gate_top = -rd("Gat.c"), finger + rd("Gat.c")
    bars = []
    pad = cut + 2 * rd("Cnt.d")
    bar_left = min(gates[0], snap_down((gates[0] + gates[-1] + length - pad) // 2))
    bar_right = max(gates[-1] + length, bar_left + pad)
    if gate in ("top", "both"):
        low = max(finger + rd("Cnt.e"), strip_top + rd("M1.b") + rd("M1.c1"))
        bar = draw.put("GatPoly", box(bar_left, low - rd("Cnt.d"), bar_right, low + cut + rd("Cnt.d")))
        bars.append(draw.contacts(bar, rd("Cnt.d")))
        gate_top = bar.top - draw.y0
    if gate in ("bottom", "both"):
        high = min(-rd("Cnt.e"), strip_bottom - rd("M1.b") - rd("M1.c1"))
        bar = draw.put("GatPoly", box(bar_left, high - cut - rd("Cnt.d"), bar_right, high + rd("Cnt.d")))
        bars.append(draw.contacts(bar, rd("Cnt.d")))
        gate_bottom = bar.bottom - draw.y0
    for left in gates:
        draw.put("GatPoly", box(left, gate_bottom, left + length, gate_top))

    # SOURCE AND DRAIN
    sources, drains = centres[0::2], centres[1::2]
    ports = {"G": ("Metal1", bars[0])}
    via, bar_height = rd("V1.a"), dbu(M2_BAR_UM)
    for centre in drains:
        draw.put("Metal1", box(centre - half, strip_bottom, centre + half, strip_top))
    if gate == "both":
        for centre in sources:
            draw.put("Metal1", box(centre - half, strip_bottom, centre + half, strip_top))
        drain_row = snap_down(strip_top - rd("V1.c1") - bar_height // 2 - via // 2)
        source_row = snap_up(strip_bottom + rd("V1.c1") + bar_height // 2 - via // 2)
        ports["S"] = ("Metal2", _bar(draw, sources, source_row))
    else:
        drain_row = snap_down((strip_bottom + strip_top) // 2 - via // 2)
        if gate == "top":
            edge = strip_bottom - rd("M1.b")
            strap_box, reach = box(sources[0] - half, edge - strap, sources[-1] + half, edge), (edge - strap, strip_top)
        else:
            edge = strip_top + rd("M1.b")
            strap_box, reach = box(sources[0] - half, edge, sources[-1] + half, edge + strap), (strip_bottom, edge + strap)
        for centre in sources:
            draw.put("Metal1", box(centre - half, reach[0], centre + half, reach[1]))
        ports["S"] = ("Metal1", draw.put("Metal1", strap_box))
    ports["D"] = ("Metal2", _bar(draw, drains, drain_row))

    # WELL AND IMPLANT
    if kind == "pmos":
        implant = max(rd("pSD.c"), rd("pSD.i"))
        draw.put("pSD", box(0, 0, width, finger).enlarged(implant, implant))
        draw.put("NWell", box(0, 0, width, finger).enlarged(rd("NW.c"), rd("NW.c")))

    return Mos(KINDS[kind], ng, w_finger, l, {name: (metal, found.to_dtype(DBU_UM)) for name, (metal, found) in ports.items()},
               draw.extent.to_dtype(DBU_UM))


def _bar(draw, centres, row):
    """A Metal2 bar over Via1 cuts on the given strips, with the cuts' bottom at row."""
    via, end, height = rd("V1.a"), rd("M2.c1"), dbu(M2_BAR_UM)
    for centre in centres:
        draw.put("Via1", draw.box(centre - via // 2, row, centre - via // 2 + via, row + via))
    bottom = snap_down(row + via // 2 - height // 2)
    bar = draw.box(centres[0] - via // 2 - end, bottom, centres[-1] - via // 2 + via + end, bottom + height)
    return draw.put("Metal2", widen_to_area(bar, rule("M2.d")))


def gate_sizes(cell):
    """(width, length) in um of every gate (GatPoly over Activ) in cell and below."""
    sizes = []
    for polygon in (region(cell, "GatPoly") & region(cell, "Activ")).each():
        if not polygon.is_box():
            raise LayoutError(f"the gate at {polygon.bbox()} is not a rectangle")
        box = polygon.bbox()
        sizes.append((round(box.height() * DBU_UM, 3), round(box.width() * DBU_UM, 3)))
    return sorted(sizes)

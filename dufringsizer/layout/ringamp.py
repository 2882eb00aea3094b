import argparse
import dataclasses
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import design as design_file
from ..devices import DeviceError
from . import cap_cmim, guard_ring, label, mos, new_layout, rect, rppd_chain, via_stack
from .taps import RING_UM
from .tech import DBU_UM, LayoutError, snap_down

TOP = "ringamp"
HALF = "ringamp_half"

# SPACING (nm)
WIRE = 300  # signal wires on Metal2 to Metal4
PAD = 400  # via stack on a signal
PITCH = 700  # channel tracks
CHANNEL_EDGE = 800  # ring to the nearest track
CLEAR = 500  # transistor to ring
CLEAR_RESISTOR = 1000
LANE = 1000  # drain exit beside a transistor
GAP = 600  # between the lanes of one ring
CENTRE_GAP = 1000  # between the two stage 1 transistors
WELL_GAP = 2500  # between ntap rings, wells apart by more than NW.b1
TAP_GAP = 1500  # between ptap rings
RESISTOR_GAP = 2000  # core rings to the resistor ring
CHAIN_GAP = 1500
CAP_GAP = 2000  # between the two Metal5 plates
CAP_MARGIN = 600  # Metal5 beyond MIM (MIM.c)
STRIP = 4000  # cap plates to the band of rings
STRAP = 1000  # supply straps beyond the rings
TOP_PAD = 1640  # TopMetal1 stack (TM1.a)
INPUT_WIRE = 600  # Metal5 from r_f to the bottom plate
RING = int(round(RING_UM / DBU_UM))

# CIRCUIT OF ONE HALF
# entry: (kind, gate side, {terminal: net}); nets a, b, cp, cn, out stand for ap, bp, cpp, cnp, outp
TRANSISTORS = {
    "mp1": ("pmos", "top", {"G": "a", "D": "b"}),
    "mn1": ("nmos", "bottom", {"G": "a", "D": "b"}),
    "mp2": ("pmos", "top", {"G": "b", "D": "cp"}),
    "mn2": ("nmos", "bottom", {"G": "b", "D": "cn"}),
    "mp3": ("pmos", "top", {"G": "cp", "D": "out"}),
    "mn3": ("nmos", "bottom", {"G": "cn", "D": "out"}),
    "mn_reset": ("nmos", "top", {"G": "phir", "S": "a", "D": "out"}),
}
PMOS_RING = ("mp2", "mp3")  # from the centre outwards
NMOS_RING = ("mn_reset", "mn2", "mn3")
CHAINS = ("r_os", "r_s", "r_f")  # from the core outwards
# Nets on PLUS (bottom head of the outer segment) and MINUS. inp takes MINUS, so that on a single segment,
# whose heads share one column, the cm column never runs down through the stack at the inp head.
CHAIN_NETS = {"r_os": ("cp", "cn"), "r_s": ("cm", "out"), "r_f": ("cm", "inp")}
TRACKS = ("a", "b", "cp", "cn", "out")  # channel rows from the pMOS side
ROWS = (0, 2, 3, 4, 5)  # in pitches; a spare row keeps ap off bp


class RingampError(ValueError):
    pass


def _um(value):
    return round(value * DBU_UM, 3)


def _um_box(box):
    return (_um(box.left), _um(box.bottom), _um(box.right), _um(box.top))


def _dbu_box(dbox):
    return dbox.to_itype(DBU_UM)


def _mid(low, high):
    return snap_down((low + high) // 2)


def _stack(cell, x, y, bottom, top, side=PAD):
    half = side // 2
    return via_stack(cell, _um_box(db.Box(x - half, y - half, x + half, y + half)), bottom, top)


def _wire(cell, metal, x0, y0, x1, y1, width=WIRE):
    half = width // 2
    if x0 == x1:
        box = db.Box(x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    elif y0 == y1:
        box = db.Box(min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    else:
        raise LayoutError(f"a wire runs straight, not from ({x0}, {y0}) to ({x1}, {y1})")
    if box.height() > 0 and box.width() > 0:
        rect(cell, metal, box)


# SIZES
def sizes(path):
    """The [ringamp] entries of a design file, with every value checked."""
    try:
        return design_file.load(path)["ringamp"]
    except design_file.DesignError as error:
        raise RingampError(str(error)) from None


def _drawn(name, draw, *arguments):
    """Call a primitive for one design entry, naming the entry in any refusal."""
    try:
        return draw(*arguments)
    except (DeviceError, LayoutError) as error:
        raise RingampError(f"[ringamp] {name}: {error}") from None


def _extent(name, draw, *arguments):
    """Bounding box (database units) of a primitive drawn at the origin of a scratch cell."""
    layout = new_layout()
    return _dbu_box(_drawn(name, draw, layout.create_cell("probe"), *arguments).bbox)


@dataclasses.dataclass
class Frame:
    """Coordinates of the p half (x up to 0) that the top cell needs, in database units."""
    pmos_ring: db.Box  # stage 1 ring inner box, both halves
    nmos_ring: db.Box
    vdd_strap: db.Box
    vss_strap: db.Box
    phir: tuple  # (x, y) of the reset gate's via
    cm: list  # x of the cm columns
    cm_y: int
    cap_ring: db.Box  # inner box, both halves
    resistor_ring: db.Box  # outer box of the p half's resistor ring
    inp: db.Box  # Metal5 for the label
    outp: db.Box  # Metal3 for the label


# ONE HALF
class Half:
    def __init__(self, cell, size):
        self.cell, self.size = cell, size
        self.points = {net: [] for net in TRACKS}  # net: [(x, lower metal of the via)]
        self.phir_x = None

    def draw(self):
        shapes = {name: _extent(name, mos, kind, self.size[name]["w"], self.size[name]["l"], (0.0, 0.0), gate)
                  for name, (kind, gate, _) in TRANSISTORS.items()}
        chains = {name: _extent(name, rppd_chain, self.size[name]["w"], self.size[name]["l"], self.size[name]["segments"])
                  for name in CHAINS}

        # ROWS
        pmos_height = max(shapes[name].height() for name in ("mp1",) + PMOS_RING) + 2 * CLEAR
        nmos_height = max(shapes[name].height() for name in ("mn1",) + NMOS_RING) + 2 * CLEAR
        pmos_inner = (STRAP + RING, STRAP + RING + pmos_height)
        self.rows = [pmos_inner[1] + RING + CHANNEL_EDGE + index * PITCH for index in ROWS]
        bottom = self.rows[-1] + CHANNEL_EDGE + RING
        nmos_inner = (bottom, bottom + nmos_height)
        vss_bottom, vss_top = nmos_inner[1], nmos_inner[1] + RING + STRAP
        self.phir_y = vss_top + CHANNEL_EDGE

        # CORE
        # The stage 1 rings span both halves, so the top cell draws them.
        right = -CENTRE_GAP // 2
        pmos_left = self._ring_row(("mp1",), right, pmos_inner, shapes, None)
        nmos_left = self._ring_row(("mn1",), right, nmos_inner, shapes, None)
        stage1_pmos = db.Box(pmos_left - CLEAR, pmos_inner[0], -(pmos_left - CLEAR), pmos_inner[1])
        stage1_nmos = db.Box(nmos_left - CLEAR, nmos_inner[0], -(nmos_left - CLEAR), nmos_inner[1])
        right = stage1_pmos.left - RING - WELL_GAP - RING - CLEAR
        pmos_edge = self._ring_row(PMOS_RING, right, pmos_inner, shapes, "ntap") - CLEAR - RING
        right = stage1_nmos.left - RING - TAP_GAP - RING - CLEAR
        nmos_edge = self._ring_row(NMOS_RING, right, nmos_inner, shapes, "ptap") - CLEAR - RING
        core_left = min(pmos_edge, nmos_edge)

        # RESISTORS
        inner_right = core_left - RESISTOR_GAP - RING
        edge = inner_right - CLEAR_RESISTOR
        cover_bottom = RING + CLEAR_RESISTOR
        placed = {}
        for name in CHAINS:
            shape = chains[name]
            origin = (edge - shape.right, cover_bottom - shape.bottom)
            size = self.size[name]
            placed[name] = rppd_chain(self.cell, size["w"], size["l"], size["segments"], (_um(origin[0]), _um(origin[1])))
            edge = edge - shape.width() - CHAIN_GAP
        covers = [_dbu_box(chain.bbox) for chain in placed.values()]
        inner = db.Box(edge + CHAIN_GAP - CLEAR_RESISTOR, RING, inner_right,
                       max(max(cover.top for cover in covers) + CLEAR_RESISTOR, vss_top))
        resistor_ring = guard_ring(self.cell, "ptap", _um_box(inner))

        # CAPACITOR
        plate_top = -STRIP
        c_c = self.size["c_c"]
        mim_right = -(CAP_GAP // 2 + CAP_MARGIN)
        mim_top = plate_top - CAP_MARGIN
        plate = _extent("c_c", cap_cmim, c_c["w"], c_c["l"])
        origin = (_um(mim_right - plate.width() + 2 * CAP_MARGIN), _um(mim_top - plate.height() + 2 * CAP_MARGIN))
        plate = _dbu_box(cap_cmim(self.cell, c_c["w"], c_c["l"], origin).bbox)
        mim = plate.enlarged(-CAP_MARGIN, -CAP_MARGIN)

        # CORE INPUT FROM THE TOP PLATE
        # The TopMetal1 plate grows a tab over the Metal5 margin to a stack clear of the bottom plate. The
        # column then climbs in the well gap beside the stage 1 ring, off the drains of mp1.
        column = snap_down(stage1_pmos.left - RING - WELL_GAP // 2)
        tab_x = max(min(column, mim.right - TOP_PAD // 2), mim.left + TOP_PAD // 2)
        stack_bottom = plate_top + CAP_MARGIN
        stack_y = stack_bottom + TOP_PAD // 2
        rect(self.cell, "TopMetal1", db.Box(tab_x - TOP_PAD // 2, mim.top - TOP_PAD, tab_x + TOP_PAD // 2,
                                            stack_bottom + TOP_PAD))
        _stack(self.cell, tab_x, stack_y, "Metal4", "TopMetal1", TOP_PAD)
        _wire(self.cell, "Metal4", min(tab_x, column), stack_y, max(tab_x, column), stack_y)
        _wire(self.cell, "Metal4", column, stack_y, column, self.rows[0])
        self.points["a"].append((column, "Metal4"))

        # RESISTOR ENDS
        # Ends bound for the channel climb on Metal2, so that no Metal3 sits under a track that crosses a chain.
        self.cm_y = plate_top + STRIP * 3 // 4
        cm, inp, outp, ends = [], None, None, []
        for name in CHAINS:
            for port, net in zip(("PLUS", "MINUS"), CHAIN_NETS[name]):
                chain = placed[name]
                head = _dbu_box(chain.ports[port][1])
                x = _mid(head.left, head.right)
                y = head.bottom if head.top < _dbu_box(chain.bbox).center().y else head.top
                if net == "inp":
                    inp = self._input(x, y, plate)
                elif net == "cm":
                    _stack(self.cell, x, y, "Metal1", "Metal4")
                    _wire(self.cell, "Metal4", x, y, x, self.cm_y)
                    _stack(self.cell, x, self.cm_y, "Metal3", "Metal4")
                    cm.append(x)
                else:
                    ends.append((x, y, net))
        for x, y, net in ends:
            row = self._row(net)
            _stack(self.cell, x, y, "Metal1", "Metal2")
            low, high = min(y, row) - PAD - WIRE, max(y, row) + PAD + WIRE
            if any(other != (x, y, net) and abs(other[0] - x) < PITCH and low < other[1] < high for other in ends):
                # The column would pass the other end of its own segment, so it steps aside first.
                rect(self.cell, "Metal2", db.Box(x - PAD // 2, y - PAD // 2, x + PITCH + PAD // 2, y + PAD // 2))
                x += PITCH
            _wire(self.cell, "Metal2", x, y, x, row, PAD if abs(row - y) < 2 * PAD else WIRE)
            self.points[net].append((x, "Metal2"))
            if net == "out":
                outp = db.Box(x - PAD // 2, row - PAD // 2, x + PAD // 2, row + PAD // 2)

        # CHANNEL
        for net, points in self.points.items():
            y = self._row(net)
            xs = [x for x, _ in points]
            _wire(self.cell, "Metal3", min(xs) - PAD // 2, y, max(xs) + PAD // 2, y, PAD)
            for metal, layers in (("Metal2", ("Metal2", "Metal3")), ("Metal4", ("Metal3", "Metal4"))):
                # Columns closer than a pitch share one via box, so that no two cut arrays overlap.
                clusters = []
                for x in sorted(x for x, below in points if below == metal):
                    if clusters and x - clusters[-1][-1] < PITCH:
                        clusters[-1].append(x)
                    else:
                        clusters.append([x])
                for cluster in clusters:
                    box = db.Box(cluster[0] - PAD // 2, y - PAD // 2, cluster[-1] + PAD // 2, y + PAD // 2)
                    via_stack(self.cell, _um_box(box), *layers)

        vdd = db.Box(min(pmos_edge, stage1_pmos.left - RING), 0, 0, STRAP + RING)
        vss = db.Box(_dbu_box(resistor_ring.inner).right, vss_bottom, 0, vss_top)
        # The cap ring spans at least the resistor rings, which tie it to vss clear of the vdd strap.
        cap_ring = plate.enlarged(CLEAR, CLEAR)
        left = min(cap_ring.left, _dbu_box(resistor_ring.outer).left + RING)
        return Frame(stage1_pmos, stage1_nmos, vdd, vss, (self.phir_x, self.phir_y), cm, self.cm_y,
                     db.Box(left, cap_ring.bottom, -left, cap_ring.top), _dbu_box(resistor_ring.outer), inp, outp)

    def _row(self, net):
        return self.rows[TRACKS.index(net)]

    def _ring_row(self, names, right, inner, shapes, kind):
        """Transistors from right going left, each with its drain lane on its left, in a ring of kind unless None.

        Returns the leftmost lane edge.
        """
        edge = right
        for name in names:
            shape = shapes[name]
            self._transistor(name, (edge - shape.right, inner[0] + CLEAR - shape.bottom), inner)
            edge = edge - shape.width() - LANE - GAP
        left = edge + GAP
        if kind:
            guard_ring(self.cell, kind, _um_box(db.Box(left - CLEAR, inner[0], right + CLEAR, inner[1])))
        return left

    def _transistor(self, name, origin, inner):
        kind, gate, nets = TRANSISTORS[name]
        size = self.size[name]
        device = mos(self.cell, kind, size["w"], size["l"], (_um(origin[0]), _um(origin[1])), gate)
        box = _dbu_box(device.bbox)
        ports = {terminal: _dbu_box(port[1]) for terminal, port in device.ports.items()}
        below = kind == "pmos"  # the pMOS row lies below the channel

        # GATE
        g = ports["G"]
        x = _mid(g.left, g.right)
        y = g.top if gate == "top" else g.bottom
        if nets["G"] == "phir":
            _stack(self.cell, x, y, "Metal1", "Metal2")
            _wire(self.cell, "Metal2", x, y, x, self.phir_y)
            _stack(self.cell, x, self.phir_y, "Metal2", "Metal3")
            self.phir_x = x
        elif below:
            _stack(self.cell, x, y, "Metal1", "Metal2")
            _wire(self.cell, "Metal2", x, y, x, self._row(nets["G"]))
            self.points[nets["G"]].append((x, "Metal2"))
        else:
            _stack(self.cell, x, y, "Metal1", "Metal4")
            _wire(self.cell, "Metal4", x, y, x, self._row(nets["G"]))
            self.points[nets["G"]].append((x, "Metal4"))

        # DRAIN
        d = ports["D"]
        lane = box.left - LANE // 2
        y = _mid(d.bottom, d.top)
        rect(self.cell, "Metal2", db.Box(lane - PAD // 2, d.bottom, d.right, d.top))
        if below:
            _wire(self.cell, "Metal2", lane, y, lane, self._row(nets["D"]))
            self.points[nets["D"]].append((lane, "Metal2"))
        else:
            _stack(self.cell, lane, y, "Metal2", "Metal4")
            _wire(self.cell, "Metal4", lane, y, lane, self._row(nets["D"]))
            self.points[nets["D"]].append((lane, "Metal4"))

        # SOURCE
        s = ports["S"]
        if "S" in nets:
            x = _mid(s.left, s.right)
            _stack(self.cell, x, s.bottom, "Metal1", "Metal4")
            _wire(self.cell, "Metal4", x, s.bottom, x, self._row(nets["S"]))
            self.points[nets["S"]].append((x, "Metal4"))
        elif s.center().y < box.center().y:
            rect(self.cell, "Metal1", db.Box(s.left, inner[0] - RING // 3, s.right, s.top))
        else:
            rect(self.cell, "Metal1", db.Box(s.left, s.bottom, s.right, inner[1] + RING // 3))

    def _input(self, x, y, plate):
        """Metal5 from the inp end of r_f down to the bottom plate. Returns a Metal5 box for the label."""
        half = INPUT_WIRE // 2
        _stack(self.cell, x, y, "Metal1", "Metal5")
        x_plate = min(max(x, plate.left + INPUT_WIRE), plate.right - INPUT_WIRE)
        _wire(self.cell, "Metal5", x, y, x, self.cm_y, INPUT_WIRE)
        rect(self.cell, "Metal5", db.Box(min(x, x_plate) - half, self.cm_y - half, max(x, x_plate) + half, self.cm_y + half))
        rect(self.cell, "Metal5", db.Box(x_plate - half, plate.top - CAP_MARGIN // 2, x_plate + half, self.cm_y + half))
        return db.Box(x_plate - half, plate.top, x_plate + half, plate.top + INPUT_WIRE)


# TOP CELL
def draw(size):
    """The ringamp layout: one half drawn once and placed again mirrored about x = 0."""
    layout = new_layout()
    top = layout.create_cell(TOP)
    half = layout.create_cell(HALF)
    frame = Half(half, size).draw()
    top.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90)))

    # STAGE 1 RINGS
    guard_ring(top, "ntap", _um_box(frame.pmos_ring))
    guard_ring(top, "ptap", _um_box(frame.nmos_ring))

    # SUPPLIES
    vdd = _mirror_span(frame.vdd_strap)
    vss = _mirror_span(frame.vss_strap)
    rect(top, "Metal1", vdd)
    rect(top, "Metal1", vss)
    cap_ring = guard_ring(top, "ptap", _um_box(frame.cap_ring))
    # The cap ring reaches vss through Metal1 blocks up to the resistor rings.
    outer = _dbu_box(cap_ring.outer)
    left = frame.resistor_ring.left
    right = min(frame.resistor_ring.right, left + 2 * STRAP)
    for sign in (1, -1):
        rect(top, "Metal1", db.Box(sign * left, outer.top - RING, sign * right, frame.resistor_ring.bottom + RING))

    # SHARED SIGNALS
    x, y = frame.phir
    _wire(top, "Metal3", x - PAD // 2, y, -x + PAD // 2, y)
    low = min(frame.cm)
    _wire(top, "Metal3", low - PAD // 2, frame.cm_y, -low + PAD // 2, frame.cm_y)

    # PORTS
    label(top, "Metal5", "inp", _um_box(frame.inp))
    label(top, "Metal5", "inn", _um_box(_mirror(frame.inp)))
    label(top, "Metal3", "outp", _um_box(frame.outp))
    label(top, "Metal3", "outn", _um_box(_mirror(frame.outp)))
    label(top, "Metal3", "phir", _um_box(db.Box(-PAD // 2, y - WIRE // 2, PAD // 2, y + WIRE // 2)))
    label(top, "Metal1", "vdd", _um_box(db.Box(-STRAP, vdd.bottom, STRAP, vdd.top - RING)))
    label(top, "Metal1", "vss", _um_box(db.Box(-STRAP, vss.bottom + RING, STRAP, vss.top)))
    return layout


def _mirror(box):
    return db.Box(-box.right, box.bottom, -box.left, box.top)


def _mirror_span(box):
    return db.Box(box.left, box.bottom, -box.left, box.top)


def build(design, out):
    layout = draw(sizes(design))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.layout.ringamp")
    parser.add_argument("--design", required=True, help="design file with a [ringamp] section")
    parser.add_argument("--out", required=True, help="GDS to write")
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    try:
        layout = build(arguments.design, arguments.out)
    except (RingampError, DeviceError, LayoutError) as error:
        print(f"ringamp: {error}", file=sys.stderr)
        return 1
    box = layout.cell(TOP).dbbox()
    print(f"{arguments.out}: {box.width():g} x {box.height():g} um in {time.perf_counter() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

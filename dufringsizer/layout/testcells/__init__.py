import shutil
from pathlib import Path

import klayout.db as db

from .. import cap_cmim, guard_ring, label, mos, new_layout, rect, rppd, rppd_chain, tap, via_stack
from ..tech import DBU_UM, rule, snap_down, snap_up

HERE = Path(__file__).resolve().parent
CELLS = ("prim_nmos", "prim_pmos", "prim_taps", "prim_rppd", "prim_cmim")
CLEAR_UM = 0.5  # device extent to the inner edge of its guard ring
RING_TO_RING_UM = 2.0


def _grid_box(box, grow_um):
    """A DBox grown by grow_um, with its edges pushed outwards onto the grid."""
    grown = box.enlarged(grow_um, grow_um)
    left, bottom = snap_down(int(round(grown.left / DBU_UM))), snap_down(int(round(grown.bottom / DBU_UM)))
    right, top = snap_up(int(round(grown.right / DBU_UM))), snap_up(int(round(grown.top / DBU_UM)))
    return tuple(value * DBU_UM for value in (left, bottom, right, top))


def _port(cell, name, port):
    metal, box = port
    label(cell, metal, name, box)


def _tie_source(cell, device, ring):
    """Join a source strap to its guard ring.

    A Metal1 strap runs straight to the nearer of the ring's bottom and top sides.
    A Metal2 strap runs right to the ring's right side and drops onto it through a Via1.
    """
    metal, strap = device.ports["S"]
    if metal == "Metal1":
        if strap.center().y < device.bbox.center().y:
            wire = db.DBox(strap.left, ring.inner.bottom, strap.right, strap.bottom)
        else:
            wire = db.DBox(strap.left, strap.top, strap.right, ring.inner.top)
        rect(cell, "Metal1", wire.to_itype(DBU_UM))
        return
    via = rule("V1.a")
    left = round(ring.inner.right + (ring.outer.right - ring.inner.right - via) / 2, 3)
    middle = round((strap.bottom + strap.top) / 2 - via / 2, 3)
    rect(cell, "Metal2", db.DBox(strap.left, strap.bottom, ring.outer.right, strap.top).to_itype(DBU_UM))
    rect(cell, "Via1", db.DBox(left, middle, left + via, middle + via).to_itype(DBU_UM))


def _mos_pair(name, kind, ring_kind, supply, second_gate):
    layout = new_layout()
    cell = layout.create_cell(name)
    first = mos(cell, kind, 12.0, 0.5, origin=(0.0, 0.0), gate="top")
    second = mos(cell, kind, 1.0, 0.13, origin=(round(first.bbox.right + 1.0, 3), 0.0), gate=second_gate)
    ring = guard_ring(cell, ring_kind, _grid_box(first.bbox + second.bbox, CLEAR_UM))
    for device in (first, second):
        _tie_source(cell, device, ring)
    for suffix, device in (("1", first), ("2", second)):
        _port(cell, "G" + suffix, device.ports["G"])
        _port(cell, "D" + suffix, device.ports["D"])
    _port(cell, supply, ("Metal1", ring.port))
    return layout


def prim_nmos():
    return _mos_pair("prim_nmos", "nmos", "ptap", "VSS", "bottom")


def prim_pmos():
    return _mos_pair("prim_pmos", "pmos", "ntap", "VDD", "both")


def prim_taps():
    layout = new_layout()
    cell = layout.create_cell("prim_taps")
    nmos = mos(cell, "nmos", 1.0, 0.13)
    low = guard_ring(cell, "ptap", _grid_box(nmos.bbox, CLEAR_UM))
    _tie_source(cell, nmos, low)
    x = round(low.outer.right + RING_TO_RING_UM + 1.0, 3)
    pmos = mos(cell, "pmos", 2.0, 0.13, origin=(x, 0.0))
    high = guard_ring(cell, "ntap", _grid_box(pmos.bbox, CLEAR_UM))
    _tie_source(cell, pmos, high)

    # STACK ON THE SUBSTRATE RING
    # Only the TopMetal1 end of the stack is labelled, so the ring reaches VSS through every via level.
    side = 2.0
    stack = via_stack(cell, (low.outer.left, low.outer.bottom - RING_TO_RING_UM - side, low.outer.left + side,
                             low.outer.bottom - RING_TO_RING_UM))
    rect(cell, "Metal1", db.DBox(low.outer.left, stack["Metal1"].top, low.outer.left + side, low.outer.bottom).to_itype(DBU_UM))

    # LONE TAPS
    # The substrate tap hangs below the stack, the n-well tap below its ring.
    for kind, above in (("ptap", stack["Metal1"]), ("ntap", high.outer)):
        bottom = round(above.bottom - RING_TO_RING_UM, 3)
        metal = tap(cell, kind, (above.left, bottom, round(above.left + 1.0, 3), round(bottom + 0.3, 3)))
        rect(cell, "Metal1", db.DBox(metal.left, metal.top, metal.right, above.bottom).to_itype(DBU_UM))

    _port(cell, "VSS", ("TopMetal1", stack["TopMetal1"]))
    _port(cell, "VDD", ("Metal1", high.port))
    _port(cell, "GN", nmos.ports["G"])
    _port(cell, "DN", nmos.ports["D"])
    _port(cell, "GP", pmos.ports["G"])
    _port(cell, "DP", pmos.ports["D"])
    return layout


def prim_rppd():
    layout = new_layout()
    cell = layout.create_cell("prim_rppd")
    single = rppd(cell, 0.5, 5.0)
    chain = rppd_chain(cell, 0.5, 10.0, 5, origin=(round(single.bbox.right + 1.5, 3), 0.0))
    ring = guard_ring(cell, "ptap", _grid_box(single.bbox + chain.bbox, 1.0))
    _port(cell, "RA", single.ports["PLUS"])
    _port(cell, "RB", single.ports["MINUS"])
    _port(cell, "CA", chain.ports["PLUS"])
    _port(cell, "CB", chain.ports["MINUS"])
    _port(cell, "VSS", ("Metal1", ring.port))
    return layout


def prim_cmim():
    layout = new_layout()
    cell = layout.create_cell("prim_cmim")
    cap = cap_cmim(cell, 20.0, 20.0)
    _port(cell, "TOP", cap.ports["PLUS"])
    _port(cell, "BOT", cap.ports["MINUS"])
    return layout


BUILDERS = {"prim_nmos": prim_nmos, "prim_pmos": prim_pmos, "prim_taps": prim_taps, "prim_rppd": prim_rppd, "prim_cmim": prim_cmim}


def build(root, names=CELLS):
    """Write build/gds/NAME.gds and copy the hand-written schematic to build/netlist/NAME.spice."""
    gds, netlist = Path(root, "build", "gds"), Path(root, "build", "netlist")
    gds.mkdir(parents=True, exist_ok=True)
    netlist.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        if name not in BUILDERS:
            raise ValueError(f"no test cell {name!r}; the cells are {', '.join(CELLS)}")
        layout = BUILDERS[name]()
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(gds / f"{name}.gds"), options)
        shutil.copyfile(HERE / f"{name}.spice", netlist / f"{name}.spice")
        written.append(gds / f"{name}.gds")
    return written

import re
from pathlib import Path

import klayout.db as db
import pytest

from dufringsizer.devices import DeviceError, mos_fingers
from dufringsizer.layout import (LayoutError, cap_cmim, gate_sizes, guard_ring, label, mos, new_layout, region,
                                 ring_closed, rppd, rppd_chain, via_stack)
from dufringsizer.layout import testcells
from dufringsizer.layout.taps import ring_sides
from dufringsizer.layout.tech import GRID_UM, LAYERS, dbu


LAYOUTS = []  # a cell dies with its layout


def fresh(name="t"):
    LAYOUTS.append(new_layout())
    return LAYOUTS[-1].create_cell(name)


# MOS SIZES
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w, l, gate", [(12.0, 0.5, "top"), (1.0, 0.13, "bottom"), (10.02, 0.13, "both"), (0.3, 10.0, "top")])
def test_drawn_gates_match_the_request(kind, w, l, gate):
    cell = fresh()
    device = mos(cell, kind, w, l, gate=gate)
    ng, finger = mos_fingers(w, l)
    gates = gate_sizes(cell)
    assert len(gates) == ng == device.ng
    assert all(size == (finger, l) for size in gates)
    assert sum(width for width, _ in gates) == pytest.approx(device.w)
    assert abs(device.w - w) <= ng * GRID_UM / 2 + 1e-9


def test_pmos_sits_in_nwell_and_nmos_does_not():
    nmos_cell, pmos_cell = fresh(), fresh()
    mos(nmos_cell, "nmos", 2.0, 0.13)
    mos(pmos_cell, "pmos", 2.0, 0.13)
    assert region(nmos_cell, "NWell").is_empty() and region(nmos_cell, "pSD").is_empty()
    for name in ("Activ", "pSD"):
        assert (region(pmos_cell, name) - region(pmos_cell, "NWell")).is_empty()


# REFUSED SIZES
@pytest.mark.parametrize("w, l, message", [(12.0, 10.005, "outside the lv model range"), (12.0, 0.125, "outside the lv model range"),
                                           (0.145, 0.13, "outside the lv model range"), ("12u", 0.5, "must be a number"),
                                           (None, 0.5, "must be a number"), (float("nan"), 0.5, "positive number"),
                                           (-1.0, 0.5, "positive number")])
def test_mos_refuses_bad_sizes(w, l, message):
    with pytest.raises(DeviceError, match=message):
        mos(fresh(), "nmos", w, l)


def test_mos_refuses_what_it_cannot_draw():
    with pytest.raises(LayoutError, match="holds no contact"):
        mos(fresh(), "nmos", 0.25, 0.13)
    with pytest.raises(DeviceError, match="off the 5 nm grid"):
        mos(fresh(), "nmos", 2.0, 0.1334)
    with pytest.raises(LayoutError, match="kind must be"):
        mos(fresh(), "nfet", 2.0, 0.13)
    with pytest.raises(LayoutError, match="gate must be"):
        mos(fresh(), "nmos", 2.0, 0.13, gate="left")
    with pytest.raises(TypeError, match="missing 1 required positional argument: 'l'"):
        mos(fresh(), "nmos", 2.0)


def test_passives_refuse_bad_sizes():
    with pytest.raises(LayoutError, match="Rppd.a"):
        rppd(fresh(), 0.495, 5.0)
    with pytest.raises(LayoutError, match="Rppd.e"):
        rppd(fresh(), 0.5, "5")
    with pytest.raises(LayoutError, match="segments"):
        rppd_chain(fresh(), 0.5, 5.0, 0)
    with pytest.raises(LayoutError, match="MIM.g"):
        cap_cmim(fresh(), 75.0, 75.005)
    with pytest.raises(LayoutError, match="MIM.a"):
        cap_cmim(fresh(), 1.135, 20.0)
    with pytest.raises(LayoutError, match="TM1.a"):
        via_stack(fresh(), (0.0, 0.0, 1.6, 1.6))


# GUARD RINGS
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_is_closed(kind):
    cell = fresh()
    ring = guard_ring(cell, kind, (0.0, 0.0, 4.0, 3.0))
    assert ring_closed(ring.activ) and ring_closed(ring.metal)
    assert ring_closed(region(cell, "Activ")) and ring_closed(region(cell, "Metal1"))


def test_ring_with_a_side_or_a_gap_removed_is_open():
    cell = fresh()
    ring = guard_ring(cell, "ptap", (0.0, 0.0, 4.0, 3.0))
    band = dbu(0.3)
    for side in ring_sides(db.Box(0, 0, dbu(4.0), dbu(3.0)), band):
        assert not ring_closed(ring.activ - db.Region(side))
    assert not ring_closed(ring.activ - db.Region(db.Box(dbu(2.0), -band, dbu(2.005), 0)))
    assert not ring_closed(db.Region())
    assert not ring_closed(ring.activ + db.Region(db.Box(dbu(10.0), 0, dbu(11.0), dbu(1.0))))


def test_guard_ring_refuses_a_narrow_band_and_a_bad_kind():
    with pytest.raises(LayoutError, match="no contact"):
        guard_ring(fresh(), "ptap", (0.0, 0.0, 4.0, 3.0), width=0.29)
    with pytest.raises(LayoutError, match="ptap or ntap"):
        guard_ring(fresh(), "psub", (0.0, 0.0, 4.0, 3.0))


# LABELS
def test_label_must_sit_on_its_metal():
    cell = fresh()
    device = mos(cell, "nmos", 2.0, 0.13)
    metal, box = device.ports["D"]
    label(cell, metal, "D", box)
    with pytest.raises(LayoutError, match="not wholly on Metal1"):
        label(cell, "Metal1", "D", box)
    with pytest.raises(LayoutError, match="one word"):
        label(cell, metal, "a b", box)


# TEST CELLS
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    testcells.build(root)
    return root


@pytest.mark.parametrize("name", testcells.CELLS)
def test_test_cell_is_one_top_cell_on_grid(built, name):
    layout = db.Layout()
    layout.read(str(built / "build" / "gds" / f"{name}.gds"))
    assert [cell.name for cell in layout.top_cells()] == [name]
    step = dbu(GRID_UM)
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            assert all(point.x % step == 0 and point.y % step == 0 for point in points), (name, layout.get_info(index))
    assert (built / "build" / "netlist" / f"{name}.spice").read_text().startswith("*")


@pytest.mark.parametrize("name", ["prim_nmos", "prim_pmos", "prim_taps"])
def test_schematic_sizes_match_drawn_gates(built, name):
    text = (Path(testcells.__file__).parent / f"{name}.spice").read_text()
    wanted = []
    for w, l, ng in re.findall(r"sg13_lv_[np]mos w=([\d.]+)u l=([\d.]+)u ng=(\d+)", text):
        finger = mos_fingers(float(w), float(l))
        assert finger[0] == int(ng)
        wanted += [(finger[1], float(l))] * finger[0]
    layout = db.Layout()
    layout.read(str(built / "build" / "gds" / f"{name}.gds"))
    assert gate_sizes(layout.top_cell()) == sorted(wanted)


def test_every_layer_is_in_the_map(built):
    known = {pair for pair in LAYERS.values()} | {(number, kind) for number, _ in LAYERS.values() for kind in (2, 25)}
    for name in testcells.CELLS:
        layout = db.Layout()
        layout.read(str(built / "build" / "gds" / f"{name}.gds"))
        for index in layout.layer_indexes():
            if not layout.top_cell().shapes(index).is_empty():
                info = layout.get_info(index)
                assert (info.layer, info.datatype) in known


def test_build_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(ValueError, match="no test cell 'prim_nokit'"):
        testcells.build(tmp_path, ["prim_nokit"])

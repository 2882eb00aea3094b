import collections
import re
from pathlib import Path

import klayout.db as db
import pytest

from dufringsizer.devices import mos_fingers
from dufringsizer.layout import gate_sizes, region, ring_closed, ringamp
from dufringsizer.layout.tech import DBU_UM, GRID_UM, LAYERS, TEXT_DATATYPE

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "integrator1.toml"
CASES = Path(__file__).resolve().parent / "cases"
PORTS = ("inp", "inn", "outp", "outn", "phir", "vdd", "vss")
MOS = ("mn_reset", "mp1", "mn1", "mp2", "mn2", "mp3", "mn3")


@pytest.fixture(scope="module", params=[DESIGN, CASES / "ringamp_sizes.toml"], ids=["design", "sizes"])
def drawn(request):
    size = ringamp.sizes(request.param)
    layout = ringamp.draw(size)
    return size, layout, layout.cell(ringamp.TOP)


# SIZES
def test_every_gate_matches_a_design_entry(drawn):
    size, _, top = drawn
    expected = collections.Counter()
    for name in MOS:
        ng, finger = mos_fingers(size[name]["w"], size[name]["l"])
        expected[(finger, size[name]["l"])] += 2 * ng  # both halves
    assert collections.Counter(gate_sizes(top)) == expected


def _extent(size):
    layout = ringamp.draw(size)
    return layout.top_cell().dbbox()


def test_the_design_file_sets_the_drawing():
    assert _extent(ringamp.sizes(DESIGN)) != _extent(ringamp.sizes(CASES / "ringamp_sizes.toml"))


def test_largest_mim_area_draws():
    size = ringamp.sizes(CASES / "ringamp_sizes.toml")
    size["c_c"] = {"w": 75.0, "l": 75.0}
    assert _extent(size).width() > 150.0


# GEOMETRY
def test_every_coordinate_is_on_the_grid(drawn):
    _, layout, top = drawn
    step = int(round(GRID_UM / DBU_UM))
    for index in layout.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            points = list(polygon.each_point_hull()) + [point for hole in range(polygon.holes())
                                                        for point in polygon.each_point_hole(hole)]
            assert all(point.x % step == 0 and point.y % step == 0 for point in points), polygon


def test_halves_are_one_cell_placed_twice_mirrored(drawn):
    _, _, top = drawn
    instances = list(top.each_inst())
    assert len(instances) == 2
    assert len({instance.cell_index for instance in instances}) == 1
    assert sorted(str(instance.trans) for instance in instances) == ["m90 0,0", "r0 0,0"]


def test_no_metal1_under_the_least_area(drawn):
    _, _, top = drawn
    assert not [polygon for polygon in region(top, "Metal1").each() if polygon.area() * DBU_UM ** 2 < 0.09 - 1e-9]


def test_no_metal1_under_the_least_area_on_a_narrow_finger():
    layout = ringamp.draw(ringamp.sizes(CASES / "ringamp_narrow.toml"))
    top = layout.top_cell()
    assert not [polygon for polygon in region(top, "Metal1").each() if polygon.area() * DBU_UM ** 2 < 0.09 - 1e-9]


# PORTS
def test_every_port_is_labelled_once_in_the_top_cell(drawn):
    _, layout, top = drawn
    texts = collections.Counter()
    for name, (number, _) in LAYERS.items():
        index = layout.find_layer(number, TEXT_DATATYPE)
        if index is not None:
            texts.update(shape.text.string for shape in top.shapes(index).each() if shape.is_text())
    assert texts == collections.Counter(PORTS)


# STAGE 1 RINGS
def _stage1_gates(top, size, name):
    """Gate boxes of the stage 1 device of both halves: those nearest the centre, in NWell for a pMOS."""
    gates = region(top, "GatPoly") & region(top, "Activ")
    well = region(top, "NWell")
    gates = gates & well if name.startswith("mp") else gates - well
    ng, finger = mos_fingers(size[name]["w"], size[name]["l"])
    nearest = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: abs(box.center().x))[:2 * ng]
    assert all((round(box.height() * DBU_UM, 3), round(box.width() * DBU_UM, 3)) == (finger, size[name]["l"])
               for box in nearest)
    return nearest


def _ring_around(top, boxes):
    """The Activ ring whose opening holds every box and no other gate, as a region, or None."""
    gates = list((region(top, "GatPoly") & region(top, "Activ")).each())
    centres = {(box.center().x, box.center().y) for box in boxes}
    for polygon in region(top, "Activ").each():
        if polygon.holes() != 1:
            continue
        opening = db.Polygon(list(polygon.each_point_hole(0)))
        inside = {(gate.bbox().center().x, gate.bbox().center().y) for gate in gates
                  if opening.inside(gate.bbox().center())}
        if inside == centres:
            band = db.Region(polygon.bbox()) & region(top, "Activ")
            return band - db.Region(opening.bbox())
    return None


@pytest.mark.parametrize("name", ["mp1", "mn1"])
def test_stage1_pair_sits_in_one_closed_ring(drawn, name):
    size, _, top = drawn
    boxes = _stage1_gates(top, size, name)
    assert min(box.center().x for box in boxes) < 0 < max(box.center().x for box in boxes)
    ring = _ring_around(top, boxes)
    assert ring is not None and ring_closed(ring)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_a_cut_stage1_ring_is_not_found(side):
    size = ringamp.sizes(DESIGN)
    layout = ringamp.draw(size)
    top = layout.cell(ringamp.TOP)
    boxes = _stage1_gates(top, size, "mn1")
    outer = _ring_around(top, boxes).bbox()
    middle = outer.center()
    slot = {"left": db.Box(outer.left, middle.y, outer.left + 1000, middle.y + 5),
            "right": db.Box(outer.right - 1000, middle.y, outer.right, middle.y + 5),
            "bottom": db.Box(middle.x, outer.bottom, middle.x + 5, outer.bottom + 1000),
            "top": db.Box(middle.x, outer.top - 1000, middle.x + 5, outer.top)}[side]
    activ = top.shapes(layout.layer(*LAYERS["Activ"]))
    kept = db.Region(activ) - db.Region(slot)
    activ.clear()
    activ.insert(kept)
    assert _ring_around(top, boxes) is None


# BAD DESIGN FILES
@pytest.mark.parametrize("case, message", [
    ("ringamp_missing.toml", r"\[ringamp\] mn2 is missing"),
    ("ringamp_garbled.toml", r"\[ringamp\] mp1\.w must be a number in um, got '30u'"),
    ("ringamp_offgrid.toml", r"\[ringamp\] mn1: l 0\.1334 um is off the 5 nm grid"),
    ("ringamp_large_cap.toml", r"\[ringamp\] c_c: cap_cmim area 5625\.38 um2 is outside"),
    ("ringamp_absent.toml", r"design file .*ringamp_absent\.toml not found"),
])
def test_a_bad_design_file_fails_with_a_clear_error(case, message, tmp_path, capsys):
    out = tmp_path / "ringamp.gds"
    assert ringamp.main(["--design", str(CASES / case), "--out", str(out)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_the_command_writes_the_layout(tmp_path, capsys):
    out = tmp_path / "gds" / "ringamp.gds"
    assert ringamp.main(["--design", str(DESIGN), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == [ringamp.TOP]
    assert "um in" in capsys.readouterr().out

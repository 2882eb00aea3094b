import collections
import re
from pathlib import Path

import klayout.db as db
import pytest

from dufringsizer.devices import mos_fingers
from dufringsizer.layout import gate_sizes, guard_ring, mos, new_layout, rect, region, ring_closed, ringamp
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


# TAP RINGS
# keys: how much of the shape lies under NWell and under pSD
RING_KINDS = {("all", "none"): "ntap", ("none", "all"): "ptap"}
GATE_KINDS = {("all", "all"): ("pMOS gate", "ntap"), ("none", "none"): ("nMOS gate", "ptap")}


def _cover(shapes, layer):
    """all, none or part: how much of shapes lies under layer."""
    if (shapes - layer).is_empty():
        return "all"
    return "none" if (shapes & layer).is_empty() else "part"


def _where(polygon):
    return str(polygon.bbox().to_dtype(DBU_UM))


def _rings(cell):
    """(band, opening, kind) of every closed Activ ring in cell and below; kind None when the layers decide none."""
    well, implant = region(cell, "NWell"), region(cell, "pSD")
    rings = []
    for polygon in region(cell, "Activ").each():
        if polygon.holes() == 1:
            band = db.Region(polygon)
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
            rings.append((polygon, opening, RING_KINDS.get((_cover(band, well), _cover(band, implant)))))
    return rings


def _devices(cell):
    """(name, ring kind it needs, polygon) of every gate, rppd body and MIM in cell and below."""
    well, implant = region(cell, "NWell"), region(cell, "pSD")
    devices = []
    for polygon in (region(cell, "GatPoly") & region(cell, "Activ")).each():
        gate = db.Region(polygon)
        devices.append(GATE_KINDS.get((_cover(gate, well), _cover(gate, implant)), ("gate", None)) + (polygon,))
    devices += [("rppd body", "ptap", polygon) for polygon in region(cell, "PolyRes").each()]
    devices += [("MIM", "ptap", polygon) for polygon in region(cell, "MIM").each()]
    return devices


def _ring_problems(cell):
    """Rings of no kind and devices outside a ring of their kind, one sentence each; empty when all is right."""
    rings = _rings(cell)
    wells = list(region(cell, "NWell").each())
    problems = [f"the ring at {_where(band)} is neither ntap nor ptap" for band, _, kind in rings if kind is None]
    for name, needed, polygon in _devices(cell):
        if needed is None:
            problems.append(f"the gate at {_where(polygon)} is neither pMOS nor nMOS")
            continue
        shape = db.Region(polygon)
        holding = [(band, opening, kind) for band, opening, kind in rings if (shape - opening).is_empty()]
        if not holding:
            problems.append(f"the {name} at {_where(polygon)} sits in no ring")
            continue

        # The innermost ring counts: it ties the device, whatever rings lie around it.
        band, _, kind = min(holding, key=lambda ring: ring[1].area())
        if kind != needed:
            problems.append(f"the {name} at {_where(polygon)} sits in a ring of kind {kind or 'none'}, not {needed}")
        elif kind == "ntap":
            well = next(db.Region(well) for well in wells if (shape - db.Region(well)).is_empty())
            if (db.Region(band) & well).is_empty():
                problems.append(f"the {name} at {_where(polygon)} sits in a well that its ring does not tap")
    return problems


def _count(size, names):
    """Devices of the named entries in both halves: a MOS's fingers, a chain's segments, one MIM."""
    return 2 * sum(mos_fingers(size[name]["w"], size[name]["l"])[0] if name in MOS else size[name].get("segments", 1)
                   for name in names)


def test_every_device_sits_in_a_ring_of_its_kind(drawn):
    _, _, top = drawn
    assert _ring_problems(top) == []


def test_the_rings_are_three_ntap_and_six_ptap(drawn):
    _, _, top = drawn
    assert collections.Counter(kind for _, _, kind in _rings(top)) == {"ntap": 3, "ptap": 6}


@pytest.mark.parametrize("owner, names", [(ringamp.TOP, ("mp1",)), (ringamp.HALF, ringamp.PMOS_RING)],
                         ids=["mp1", "mp2 mp3"])
def test_a_pmos_ring_drawn_as_ptap_is_caught(owner, names, monkeypatch):
    def swapped(cell, kind, *arguments, **options):
        if cell.name == owner and kind == "ntap":
            kind = "ptap"
        return guard_ring(cell, kind, *arguments, **options)

    monkeypatch.setattr(ringamp, "guard_ring", swapped)
    size = ringamp.sizes(DESIGN)
    layout = ringamp.draw(size)
    problems = _ring_problems(layout.cell(ringamp.TOP))
    assert len(problems) == _count(size, names)
    assert all(re.fullmatch(r"the pMOS gate at .* sits in a ring of kind ptap, not ntap", problem)
               for problem in problems)


def _drop_ring(layout, owner, device):
    """Delete from the cell owner the Activ of each ring whose opening holds a device so named. Returns how many."""
    cell = layout.cell(owner)
    held = db.Region([polygon for name, _, polygon in _devices(cell) if name == device])
    activ = cell.shapes(layout.layer(*LAYERS["Activ"]))
    dropped = [shape for shape in activ.each() if shape.is_polygon() and shape.polygon.holes() == 1
               and not held.inside(db.Region(db.Polygon(list(shape.polygon.each_point_hole(0))))).is_empty()]
    for shape in dropped:
        shape.delete()
    return len(dropped)


@pytest.mark.parametrize("owner, device, names", [
    (ringamp.TOP, "pMOS gate", ("mp1",)),
    (ringamp.TOP, "nMOS gate", ("mn1",)),
    (ringamp.HALF, "pMOS gate", ringamp.PMOS_RING),
    (ringamp.HALF, "nMOS gate", ringamp.NMOS_RING),
    (ringamp.HALF, "rppd body", ringamp.CHAINS),
    (ringamp.TOP, "MIM", ("c_c",)),
], ids=["mp1", "mn1", "mp2 mp3", "mn_reset mn2 mn3", "resistors", "cap"])
def test_a_removed_ring_is_caught(owner, device, names):
    size = ringamp.sizes(DESIGN)
    layout = ringamp.draw(size)
    assert _drop_ring(layout, owner, device) == 1
    problems = _ring_problems(layout.cell(ringamp.TOP))
    assert len(problems) == _count(size, names)
    assert all(re.fullmatch(rf"the {device} at .* sits in no ring", problem) for problem in problems)


@pytest.mark.parametrize("kind, inner, outer", [("pmos", "ptap", "ntap"), ("nmos", "ntap", "ptap")])
def test_the_innermost_ring_sets_the_kind(kind, inner, outer):
    layout = new_layout()

    def ringed(name, well):
        cell = layout.create_cell(name)
        box = mos(cell, kind, 12.0, 0.5).bbox
        guard_ring(cell, outer, (box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + 2.0), well=well)
        return cell, box

    cell, _ = ringed("single", "solid")
    assert _ring_problems(cell) == []

    # rings with wells over their bands only, so that the inner ring is not drawn inside the outer's well
    cell, box = ringed("nested", "ring")
    guard_ring(cell, inner, (box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5), well="ring")
    problems = _ring_problems(cell)
    assert len(problems) == mos_fingers(12.0, 0.5)[0]
    assert all(re.fullmatch(rf"the {kind[0]}MOS gate at .* sits in a ring of kind {inner}, not {outer}", problem)
               for problem in problems)


def test_a_pmos_in_a_well_apart_from_its_ring_is_caught():
    # the ring draws NWell over its band only, so the device's own well floats inside it
    layout = new_layout()
    cell = layout.create_cell("floating_well")
    box = mos(cell, "pmos", 12.0, 0.5).bbox
    guard_ring(cell, "ntap", (box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + 2.0), well="ring")
    problems = _ring_problems(cell)
    assert len(problems) == mos_fingers(12.0, 0.5)[0]
    assert all(re.fullmatch(r"the pMOS gate at .* sits in a well that its ring does not tap", problem)
               for problem in problems)

    guard_ring(cell, "ntap", (box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + 2.0))
    assert _ring_problems(cell) == []


def test_an_nmos_in_an_nwell_is_a_gate_of_no_kind():
    layout = new_layout()
    cell = layout.create_cell("nmos_in_nwell")
    box = mos(cell, "nmos", 12.0, 0.5).bbox
    guard_ring(cell, "ntap", (box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5))
    problems = _ring_problems(cell)
    assert len(problems) == mos_fingers(12.0, 0.5)[0]
    assert all(re.fullmatch(r"the gate at .* is neither pMOS nor nMOS", problem) for problem in problems)


@pytest.mark.parametrize("kind, extra, side, expected", [
    ("ntap", None, None, "ntap"),
    ("ptap", None, None, "ptap"),
    ("ptap", "NWell", "all", None),
    ("ptap", "NWell", "left", None),
    ("ntap", "pSD", "all", None),
    ("ntap", "pSD", "left", None),
    (None, None, None, None),
], ids=["ntap", "ptap", "ptap in NWell", "ptap partly in NWell", "ntap under pSD", "ntap partly under pSD",
        "bare Activ"])
def test_a_ring_kind_comes_from_its_layers(kind, extra, side, expected):
    layout = new_layout()
    cell = layout.create_cell("ring")
    inner = db.Box(0, 0, 4000, 4000)
    outer = inner.enlarged(ringamp.RING, ringamp.RING)
    if kind:
        guard_ring(cell, kind, (0.0, 0.0, 4.0, 4.0), well="ring")
    else:
        cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.Region(outer) - db.Region(inner))
    if extra:
        cover = outer.enlarged(500, 500)
        rect(cell, extra, cover if side == "all" else db.Box(cover.left, cover.bottom, inner.left, cover.top))

    assert [found for _, _, found in _rings(cell)] == [expected]
    problems = _ring_problems(cell)
    assert problems == ([] if expected else ["the ring at (-0.3,-0.3;4.3,4.3) is neither ntap nor ptap"])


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

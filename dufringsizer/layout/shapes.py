import klayout.db as db

from .tech import DBU_UM, LAYERS, PIN_DATATYPE, TEXT_DATATYPE, LayoutError, layer, snap_up


def rect(cell, name, box):
    """Draw a box (database units) on a drawing layer and return it."""
    if box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"empty {name} box {box}")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def region(cell, name):
    """Every shape of one drawing layer in cell and below, merged."""
    found = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    found.merge()
    return found


def label(cell, metal, text, box_um):
    """A port: a pin box and a text on the metal's pin and text purposes.

    box_um is a DBox or (left, bottom, right, top) in um. It must lie on drawn metal
    of the same layer, because Magic reads the pin purpose as metal and the text
    names the net under it. Put port labels in the top cell.
    """
    if metal not in LAYERS or not metal.startswith(("Metal", "TopMetal")):
        raise LayoutError(f"a port label goes on a metal layer, not {metal!r}")
    if not text or any(character.isspace() for character in text):
        raise LayoutError(f"a port name must be one word, got {text!r}")
    box = (box_um if isinstance(box_um, db.DBox) else db.DBox(*box_um)).to_itype(DBU_UM)
    on_metal = region(cell, metal)
    if not (db.Region(box) - on_metal).is_empty():
        raise LayoutError(f"the label {text} at {box} is not wholly on {metal}")
    layout = cell.layout()
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(box)
    cell.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.Text(text, db.Trans(box.center())))
    return box


def widen_to_area(box, area_um2):
    """box, widened on both sides until it covers area_um2, in steps of the grid."""
    needed = area_um2 / DBU_UM ** 2
    if box.area() >= needed:
        return box
    extra = snap_up(int(-(-(needed / box.height() - box.width()) // 2)))
    return box.enlarged(extra, 0)

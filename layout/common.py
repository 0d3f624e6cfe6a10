import math
import os
import re
import sys

import klayout.db as db

KLAYOUT_TECH = os.environ.get("KLAYOUT_PATH") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
LAYER_PROPERTIES = os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp")

# KIT PCELLS
# The kit's PyCell library registers SG13_dev when imported, as its autorun macro does in the GUI.
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401
from cni.box import Box as _KitBox  # noqa: E402

# The kit's RF MOS PCell merges its gate stripes with dbLayerOrList, which already frees the first
# stripe, and then frees every stripe of the list again, so the first one is released twice and the
# kit warns "Box.destroy: already destroyed!". A box already released is left alone here.
_kit_box_destroy = _KitBox.destroy


def _destroy_once(box):
    if not box.box._destroyed():
        _kit_box_destroy(box)


_KitBox.destroy = _destroy_once


def _layer_table():
    with open(LAYER_PROPERTIES) as handle:
        text = handle.read()
    table = {}
    for name, layer, datatype in re.findall(
            r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)[^<]*</source>", text):
        table[name] = (int(layer), int(datatype))
    return table


LAYERS = _layer_table()

# A Cell does not keep its Layout alive, so every layout opened here is held.
_layouts = []


def layer(cell, name):
    """Layer index of a kit layer such as 'Metal1' (drawing), 'Metal1.pin' or 'Metal1.text'."""
    if "." not in name:
        name += ".drawing"
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype)


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    _layouts.append(layout)
    return layout.create_cell(name)


def device(cell, pcell, x, y, rotation=0, mirror=False, **parameters):
    """Place one SG13_dev PCell with its origin at (x, y) um; parameters as the kit's strings ('2u')."""
    layout = cell.layout()
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise ValueError(f"SG13_dev has no PCell {pcell}")
    transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return cell.insert(db.DCellInstArray(variant.cell_index(), transform))


def boxes(instance, name):
    """Shapes of a placed cell on one layer, in the parent's um, each once, left to right."""
    cell = instance.cell
    index = layer(cell, name)
    found = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
             for b in (shape.dbbox().transformed(instance.dcplx_trans) for shape in cell.shapes(index).each())}
    return sorted(db.DBox(*corners) for corners in found)


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, name)).insert(box)
    return box


STACK = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
MINIMUM_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144}


def via_stack(cell, x, y, bottom, top, columns=2, rows=2):
    """Kit via stack from bottom to top (Activ, GatPoly, Metal1 ... TopMetal2), centred on (x, y) um."""
    instance = device(cell, "via_stack", x, y, b_layer=bottom, t_layer=top,
                      vn_columns=columns, vn_rows=rows)
    # The kit's pads on the metals passed through are smaller than their minimum area: square them up.
    for name in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        if name not in MINIMUM_AREA:
            continue
        pad = instance.cell.dbbox_per_layer(layer(cell, name))
        if pad.area() < MINIMUM_AREA[name]:
            half = math.ceil(round(math.sqrt(MINIMUM_AREA[name]) * 100, 6)) / 200
            rect(cell, name, x - half, y - half, x + half, y + half)
    return instance


def port(cell, metal, x1, y1, x2, y2, name):
    """Metal with its pin shape and port text, so that Magic and KLayout both see the port."""
    rect(cell, metal, x1, y1, x2, y2)
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layer(cell, metal + ".pin")).insert(text)


def label(cell, metal, x, y, name):
    """Text on a metal's text layer, which names the net under it in the extraction and is no port."""
    cell.shapes(layer(cell, metal + ".text")).insert(db.DText(name, db.DTrans(x, y)))


def wire(cell, metal, x1, y1, x2, y2, width=0.3):
    """Straight wire between two points, ending half its width beyond each."""
    half = width / 2
    return rect(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def write(cell, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(path, options)


def snapshot(gds, png, width=800):
    """PNG of the top cell of a GDS, drawn headless with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    view.save_image(png, width, height)

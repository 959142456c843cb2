# ----------------------------------------------------------------------------------------------------
# kit.py  SG13G2 layers and PCell placement for the layout scripts
# ----------------------------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")
for folder in (KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")):
    if folder not in sys.path:
        sys.path.append(folder)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# Layers (GDS layer, datatype)
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Via1":        (19, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Via2":        (29, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
    "Via3":        (49, 0),
    "Metal5":      (67, 0),
    "Metal5.pin":  (67, 2),
    "Via4":        (66, 0),
    "TopMetal1":   (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopVia1":     (125, 0),
    "TopMetal2":   (134, 0),
    "pSD":         (14, 0),
    "nSD":         (7, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "MIM":         (36, 0),
    "Vmim":        (129, 0),
    "TEXT":        (63, 0),
}


def new_layout(top_name):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(layout, name, **params):
    """A kit PCell (nmosHV, pmosHV, cmim, ptap1, ntap1, via_stack); sizes as strings such as '4u'.

    Integers stay integers: via_stack compares its row and column counts as numbers.
    """
    values = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name} with {params}")
    return cell


def place(top, cell, x, y, mirror=False):
    """Place cell with its origin at (x, y) um; mirror flips about the y axis."""
    trans = db.DCplxTrans(1.0, 180, True, x, y) if mirror else db.DCplxTrans(1.0, 0, False, x, y)
    return top.insert(db.DCellInstArray(cell.cell_index(), trans))


def rect(top, layout, name, x1, y1, x2, y2):
    top.shapes(layer(layout, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(top, layout, metal, net, x1, y1, x2, y2):
    """A port: its pin shape (datatype 2) and its label (datatype 25) on one metal, in the top cell."""
    rect(top, layout, metal + ".pin", x1, y1, x2, y2)
    number, _ = LAYERS[metal]
    text_layer = layout.layer(number, 25)
    top.shapes(text_layer).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def write(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)

# ----------------------------------------------------------------------------------------------------
# kit.py  SG13G2 layers, PCells and row wiring for the layout scripts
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


# ----------------------------------------------------------------------------------------------------
# Stacked vias
# ----------------------------------------------------------------------------------------------------
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
VIA            = 0.19
STACK_PAD      = 0.38    # Metal2 to Metal5 around a stacked via (minimum area 0.144 um2)
TOP_VIA        = 0.42
TOP_PAD_M5     = 0.62
TOP_PAD_TM1    = 1.64


def square(top, layout, name, x, y, side):
    rect(top, layout, name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def stack(top, layout, x, y, low, high):
    """Vias from one metal up to another at (x, y), each with pads of its metals' minimum area.

    They are drawn here because the kit's single via_stack leaves 0.058 um2 pads on Metal2 to
    Metal5, under their minimum area (M2.d).
    """
    for level in range(METALS.index(low), METALS.index(high)):
        if CUTS[level] == "TopVia1":
            square(top, layout, "Metal5", x, y, TOP_PAD_M5)
            square(top, layout, "TopVia1", x, y, TOP_VIA)
            square(top, layout, "TopMetal1", x, y, TOP_PAD_TM1)
        else:
            square(top, layout, METALS[level], x, y, STACK_PAD)
            square(top, layout, CUTS[level], x, y, VIA)
            square(top, layout, METALS[level + 1], x, y, STACK_PAD)


# ----------------------------------------------------------------------------------------------------
# Units and track wiring of the transistor rows
# ----------------------------------------------------------------------------------------------------
COVERS = ("ThickGateOx", "pSD", "NWell")


class Unit:
    """A MOS PCell and what the wiring needs of it: Activ, its stripes, gate fingers and covers."""

    def __init__(self, layout, kind, w, l, ng):
        self.cell = device(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        shapes = lambda name: [s.dbbox() for s in self.cell.shapes(layer(layout, name)).each()]
        self.activ = max(shapes("Activ"), key=lambda b: b.area())
        self.stripes = sorted(shapes("Metal1"), key=lambda b: b.left)
        self.fingers = sorted(shapes("GatPoly"), key=lambda b: b.left)
        self.covers = [self.cell.dbbox_per_layer(layer(layout, name)) for name in COVERS]


class Track:
    """A Metal2 line across a cell; it is drawn last, over every x that was tapped or reached."""

    def __init__(self, y):
        self.y, self.xs, self.vias = y, [], []


class Wiring:
    """Metal2 tracks, Metal1 taps from stripes and gates onto them, and Metal3 risers between them."""

    TRACK      = 0.36    # Metal2 track, Metal3 riser
    STUB       = 0.16    # Metal1 down a source or drain stripe
    PAD        = (0.21, 0.29)    # Metal1 under a Via1
    CONT       = 0.16
    CONT_PITCH = 0.34
    BAR        = (0.17, 0.48)    # poly bar that joins the gates, from the Activ edge

    def __init__(self, layout, top):
        self.layout, self.top, self.tracks = layout, top, {}

    def box(self, name, x1, y1, x2, y2):
        rect(self.top, self.layout, name, x1, y1, x2, y2)

    def track(self, name, y):
        self.tracks[name] = Track(y)
        return y

    def via1(self, x, y):
        self.box("Metal1", x - self.PAD[0] / 2, y - self.PAD[1] / 2, x + self.PAD[0] / 2, y + self.PAD[1] / 2)
        self.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def tap(self, x, edge, name, width=None):
        """Metal1 from an Activ edge to a track, and a Via1 onto it."""
        width = width or self.STUB
        line = self.tracks[name]
        self.box("Metal1", x - width / 2, line.y, x + width / 2, edge)
        line.xs.append(x)
        # A tap that meets another on the same track from the far side shares its via.
        near = [other for other in line.vias if abs(other - x) < 0.45]
        if near:
            self.box("Metal1", min(x, near[0]) - self.PAD[0] / 2, line.y - self.PAD[1] / 2,
                     max(x, near[0]) + self.PAD[0] / 2, line.y + self.PAD[1] / 2)
            return
        self.via1(x, line.y)
        line.vias.append(x)

    def riser(self, x, *names):
        ys = [self.tracks[name].y for name in names]
        self.box("Metal3", x - self.TRACK / 2, min(ys) - self.TRACK / 2, x + self.TRACK / 2,
                 max(ys) + self.TRACK / 2)
        for name in names:
            y = self.tracks[name].y
            self.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            self.tracks[name].xs.append(x)

    def gate(self, fingers, edge, below, name):
        """Poly bar across the fingers, contacts on it and stubs to the gate track."""
        sign = -1 if below else 1
        near, far = edge + sign * self.BAR[0], edge + sign * self.BAR[1]
        self.box("GatPoly", fingers[0].left, near, fingers[-1].right, far)
        centre = (near + far) / 2
        # A gate of many fingers gets two stubs, as the bar joins them and each stub loads the input.
        if len(fingers) >= 4:
            fingers = [fingers[1], fingers[-2]]
        for finger in fingers:
            room = finger.width() - 2 * 0.13
            count = max(1, int((room - self.CONT) / self.CONT_PITCH + 1e-6) + 1)
            span = (count - 1) * self.CONT_PITCH + self.CONT
            left = finger.center().x - span / 2
            for k in range(count):
                x = left + k * self.CONT_PITCH
                self.box("Cont", x, centre - self.CONT / 2, x + self.CONT, centre + self.CONT / 2)
            self.box("Metal1", left - 0.05, centre - self.CONT / 2 - 0.05, left + span + 0.05,
                     centre + self.CONT / 2 + 0.05)
            self.tap(finger.center().x, centre, name, self.PAD[0])

    def tie(self, kind, x1, x2, name):
        """A tie strip under a track, with Via1s between the taps already on it."""
        line = self.tracks[name]
        height = 1.0 if kind == "ntap1" else 0.5
        place(self.top, device(self.layout, kind, w=f"{x2 - x1:.2f}u", l=f"{height:g}u"), x1,
              line.y - height / 2)
        x = x1 + 0.5
        while x < x2 - 0.4:
            if all(abs(x - other) > 0.5 for other in line.vias):
                self.box("Via1", x - VIA / 2, line.y - VIA / 2, x + VIA / 2, line.y + VIA / 2)
                line.xs.append(x)
            x += 1.0

    def draw_tracks(self, reach=0.2):
        for line in self.tracks.values():
            self.box("Metal2", min(line.xs) - reach, line.y - self.TRACK / 2, max(line.xs) + reach,
                     line.y + self.TRACK / 2)


def write(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)

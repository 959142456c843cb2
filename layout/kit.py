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


# ----------------------------------------------------------------------------------------------------
# Gate rows: an NMOS row over its substrate tie, a PMOS row under its well tie, two track channels
# ----------------------------------------------------------------------------------------------------
class Gate:
    """One MOS of a gate row: its unit, nets, and where it lands (filled in by GateRows)."""

    def __init__(self, unit, source, drain, gate):
        self.unit, self.source, self.drain, self.gate = unit, source, drain, gate
        self.x = 0.0


class GateRows:
    """NMOS and PMOS placed left to right in groups, wired on Metal2 tracks in two channels.

    Every NMOS terminal but a ground source or drain taps up into the NMOS channel, every PMOS
    terminal but a supply one taps down into the PMOS channel, so no Metal1 stub of one row meets
    one of the other. A net in both channels gets one Metal3 riser. Tracks are shared along the
    channel by nets whose spans do not meet (left-edge assignment).
    """

    GAP         = 0.3     # Activ to Activ within a group
    GROUP_GAP   = 1.0
    PITCH       = 0.64    # track to track
    GATE_ROOM   = 1.0     # Activ edge to the first channel track (poly bar and contacts between)
    PTAP_ROOM   = 1.0     # NMOS Activ bottom to the ptap track
    NTAP_ROOM   = 1.4     # tallest PMOS Activ to the ntap track (pSD to the ntap's Activ)
    REACH       = 0.2     # track beyond its last via
    TRACK_SPACE = 0.3     # track end to track end on one line
    RISER_SPACE = 0.66    # riser centre to riser centre
    WELL_MARGIN = 0.62
    OXIDE       = 0.3
    TIE_OVER    = 0.5     # tie strips beyond the outermost Activ
    EDGE        = 1.2     # outermost Activ or tie to the cell edge
    PIN_LENGTH  = 1.0

    def __init__(self, layout, top, ground="VSS", supply="AVDD"):
        self.layout, self.top = layout, top
        self.ground, self.supply = ground, supply
        self.units = {}
        self.rows = {"nmosHV": [], "pmosHV": []}
        self.ports = []

    def unit(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.units:
            self.units[key] = Unit(self.layout, kind, w, l, 1)
        return self.units[key]

    def row(self, kind, groups):
        """groups: lists of (w, l, source, drain, gate), placed left to right."""
        x = 0.0
        for group in groups:
            for w, l, source, drain, gate in group:
                device = Gate(self.unit(kind, w, l), source, drain, gate)
                device.x = x - device.unit.activ.left
                self.rows[kind].append(device)
                x += device.unit.activ.width() + self.GAP
            x += self.GROUP_GAP - self.GAP

    def port(self, net, side):
        """A pin on the net's track at the left or right edge of the cell."""
        self.ports.append((net, side))

    # Taps of a row: (x, net, kind of terminal, device)
    def taps(self, kind):
        rail = self.ground if kind == "nmosHV" else self.supply
        found = []
        for device in self.rows[kind]:
            stripes = device.unit.stripes
            for stripe, net in ((stripes[0], device.source), (stripes[-1], device.drain)):
                found.append((device.x + stripe.center().x, net, "rail" if net == rail else "channel", device))
            for finger in device.unit.fingers:
                found.append((device.x + finger.center().x, device.gate, "gate", device))
        return found

    def extent(self, kind):
        devices = self.rows[kind]
        return (min(d.x + d.unit.activ.left for d in devices),
                max(d.x + d.unit.activ.right for d in devices))

    def draw(self):
        layout, top = self.layout, self.top
        wiring = Wiring(layout, top)
        self.wiring = wiring
        n_taps, p_taps = self.taps("nmosHV"), self.taps("pmosHV")
        spans = {"n": {}, "p": {}}
        for side, taps in (("n", n_taps), ("p", p_taps)):
            for x, net, role, _ in taps:
                if role != "rail":
                    spans[side].setdefault(net, []).append(x)

        # cell edges
        n_left, n_right = self.extent("nmosHV")
        p_left, p_right = self.extent("pmosHV")
        left = min(n_left, p_left) - self.TIE_OVER - self.EDGE
        right = max(n_right, p_right) + self.TIE_OVER + self.EDGE

        # one riser a net that both channels carry, near the middle of its taps
        risers = {}
        for net in sorted(set(spans["n"]) & set(spans["p"]),
                          key=lambda name: sum(spans["n"][name] + spans["p"][name])):
            xs = spans["n"][net] + spans["p"][net]
            centre = round(sum(xs) / len(xs), 1)
            for step in range(400):
                x = round(centre + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1), 3)
                if all(abs(x - other) >= self.RISER_SPACE for other in risers.values()) and \
                        left + self.PIN_LENGTH + 0.5 < x < right - self.PIN_LENGTH - 0.5:
                    risers[net] = x
                    break
            else:
                raise SystemExit(f"{top.name}: no room for the riser of {net}")
            spans["n"][net].append(x)
            spans["p"][net].append(x)

        # ports reach the cell edge on the NMOS channel where the net is there
        pin_tracks = {self.ground: self.ground, self.supply: self.supply}
        for net, side in self.ports:
            if net in pin_tracks:
                continue
            channel = "n" if net in spans["n"] else "p"
            pin_tracks[net] = net + "." + channel
            spans[channel][net].append(left if side == "left" else right - self.PIN_LENGTH)
            spans[channel][net].append(left + self.PIN_LENGTH if side == "left" else right)

        # left-edge track assignment, track 0 nearest the row
        lines = {"n": {}, "p": {}}
        counts = {}
        for channel in ("n", "p"):
            ends = []
            for net in sorted(spans[channel], key=lambda name: min(spans[channel][name])):
                low, high = min(spans[channel][net]) - self.REACH, max(spans[channel][net]) + self.REACH
                for k, end in enumerate(ends):
                    if end + self.TRACK_SPACE <= low:
                        ends[k] = high
                        lines[channel][net] = k
                        break
                else:
                    lines[channel][net] = len(ends)
                    ends.append(high)
            counts[channel] = len(ends)
        self.n_tracks, self.p_tracks = counts["n"], counts["p"]

        # heights, bottom up
        n_height = max(d.unit.activ.height() for d in self.rows["nmosHV"])
        p_height = max(d.unit.activ.height() for d in self.rows["pmosHV"])
        y_vss = 0.0
        y_nmos = y_vss + self.PTAP_ROOM
        n_top = y_nmos + n_height
        n_first = n_top + self.GATE_ROOM
        p_first = n_first + (self.n_tracks + self.p_tracks - 1) * self.PITCH
        y_pmos = p_first + self.GATE_ROOM
        p_top = y_pmos + p_height
        y_vdd = p_top + self.NTAP_ROOM

        wiring.track(self.ground, y_vss)
        wiring.track(self.supply, y_vdd)
        for net, k in lines["n"].items():
            wiring.track(net + ".n", n_first + k * self.PITCH)
        for net, k in lines["p"].items():
            wiring.track(net + ".p", p_first - k * self.PITCH)
        for channel in ("n", "p"):
            for net, xs in spans[channel].items():
                wiring.tracks[net + "." + channel].xs.extend(xs)

        # devices and taps
        for kind, y, channel in (("nmosHV", y_nmos, "n"), ("pmosHV", y_pmos, "p")):
            for device in self.rows[kind]:
                place(top, device.unit.cell, device.x, y - device.unit.activ.bottom)
                bottom, up = y, y + device.unit.activ.height()
                trans = db.DCplxTrans(1, 0, False, device.x, y - device.unit.activ.bottom)
                stripes = device.unit.stripes
                for stripe, net in ((stripes[0], device.source), (stripes[-1], device.drain)):
                    x = trans.disp.x + stripe.center().x
                    if kind == "nmosHV":
                        if net == self.ground:
                            wiring.tap(x, bottom + 0.1, net)
                        else:
                            wiring.tap(x, up - 0.1, net + ".n")
                    else:
                        if net == self.supply:
                            wiring.tap(x, up - 0.1, net)
                        else:
                            wiring.tap(x, bottom + 0.1, net + ".p")
                fingers = [trans * f for f in device.unit.fingers]
                if kind == "nmosHV":
                    wiring.gate(fingers, up, False, device.gate + ".n")
                else:
                    wiring.gate(fingers, bottom, True, device.gate + ".p")

        for net, x in risers.items():
            wiring.riser(x, net + ".n", net + ".p")

        # ties, well, implant and oxide
        wiring.tie("ptap1", n_left - self.TIE_OVER, n_right + self.TIE_OVER, self.ground)
        wiring.tie("ntap1", p_left - self.TIE_OVER, p_right + self.TIE_OVER, self.supply)
        wiring.tracks[self.ground].xs.extend([left, right])
        wiring.tracks[self.supply].xs.extend([left, right])
        rect(top, layout, "NWell", p_left - self.TIE_OVER - self.WELL_MARGIN, y_pmos - self.WELL_MARGIN,
             p_right + self.TIE_OVER + self.WELL_MARGIN, y_vdd + 0.5 + self.WELL_MARGIN)
        psd = db.DBox()
        for device in self.rows["pmosHV"]:
            cover = device.unit.covers[COVERS.index("pSD")]
            psd += db.DCplxTrans(1, 0, False, device.x, y_pmos - device.unit.activ.bottom) * cover
        rect(top, layout, "pSD", psd.left, psd.bottom, psd.right, psd.top)
        rect(top, layout, "ThickGateOx", min(n_left, p_left) - self.TIE_OVER - self.WELL_MARGIN - self.OXIDE,
             y_vss - 0.25 - self.WELL_MARGIN - self.OXIDE,
             max(n_right, p_right) + self.TIE_OVER + self.WELL_MARGIN + self.OXIDE,
             y_vdd + 0.5 + self.WELL_MARGIN + self.OXIDE)

        # pins at the edges, then the tracks under them
        for net, side in self.ports:
            line = wiring.tracks[pin_tracks[net]]
            x1 = left - self.REACH if side == "left" else right - self.PIN_LENGTH
            x2 = left + self.PIN_LENGTH if side == "left" else right + self.REACH
            pin(top, layout, "Metal2", net, x1, line.y - Wiring.TRACK / 2, x2, line.y + Wiring.TRACK / 2)
        wiring.draw_tracks(self.REACH)
        self.bounds = (left, y_vss, right, y_vdd)


# ----------------------------------------------------------------------------------------------------
# Probe labels
# ----------------------------------------------------------------------------------------------------
def label(top, layout, metal, net, x, y):
    """A net name on one metal in the top cell, with no pin shape: a probe point, not a port."""
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, db.DTrans(x, y)))

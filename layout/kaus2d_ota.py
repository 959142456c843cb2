# ----------------------------------------------------------------------------------------------------
# kaus2d_ota.py  Folded-cascode OTA in rows of kit PCells
# ----------------------------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ----------------------------------------------------------------------------------------------------
# Device groups: W, L (um), fingers
# ----------------------------------------------------------------------------------------------------
TAIL_SIZE     = (4.0, 4.0, 1)     # MT
PAIR_SIZE     = (40.0, 0.5, 8)    # M1, M2 halves
SINK_SIZE     = (2.0, 7.0, 1)     # MSP, MSPC, MSN, MSNC
NCAS_SIZE     = (2.0, 1.0, 1)     # MCP, MCN
PCAS_SIZE     = (4.0, 1.0, 1)     # MPP, MPN
LOAD_SIZE     = (4.0, 4.0, 1)     # MLP, MLN

# ----------------------------------------------------------------------------------------------------
# Drawing (um)
# ----------------------------------------------------------------------------------------------------
GAP           = 0.3     # Activ to Activ within a row
TRACK         = 0.36    # Metal2 track, Metal3 riser
PITCH         = 0.8     # track to track
GATE_ROOM     = 1.0     # Activ edge to the first track on the gate side
PLAIN_ROOM    = 0.7     # Activ edge to the first track on the other side
TIE_ROOM      = 1.0     # tie track to its neighbour track
WELL_GAP      = 1.8     # TAIL well to AVDD well
TGO_ROOM      = 0.9     # ThickGateOx of a PMOS (0.62) plus TGO.b
PIN_LENGTH    = 1.0
COUT_SIDE     = 25.8    # output capacitors, 1 pF a side
COUT_INNER    = 25.2    # axis to the inner edge of each output capacitor
PLATE_EDGE    = 0.6     # Metal5 bottom plate beyond the MIM (PCell)
PLATE_GAP     = 1.5     # bottom-plate stack to the top-plate stack

OUT = os.path.abspath(globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                           "..", "build", "gds", "kaus2d_ota.gds"))

layout, top = kit.new_layout("kaus2d_ota")


def box(name, x1, y1, x2, y2):
    kit.rect(top, layout, name, x1, y1, x2, y2)


# ----------------------------------------------------------------------------------------------------
# Devices, tracks, taps and risers
# ----------------------------------------------------------------------------------------------------
units = {}


def unit(kind, size, split=1, fingers=None):
    """The unit of a group, split in parts of W / split, or cut to a number of its fingers."""
    w, l, ng = size
    w /= split
    if fingers:
        w, ng = w / ng * fingers, fingers
    key = (kind, w, l, ng)
    if key not in units:
        units[key] = kit.Unit(layout, *key)
    return units[key]


wiring = kit.Wiring(layout, top)
tracks = wiring.tracks
track, tap, riser, gate, tie = wiring.track, wiring.tap, wiring.riser, wiring.gate, wiring.tie


# ----------------------------------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------------------------------
def row(right, y, dummy=None, inner=None):
    """Units from the axis outward on the right, mirrored on the left; returns the right Activ extent.

    Each unit is (Unit, source track, drain track, gate track). Source stripes are the even ones,
    so a single-gate unit has its source towards the axis. A row with an inner edge is two groups,
    one a side, and a '*' in a track name becomes l or r with the side.
    """
    half = list(right) + ([dummy] if dummy else [])
    start = GAP / 2 if inner is None else inner
    covers = [db.DBox() for _ in kit.COVERS]
    for sign in (-1, 1):
        x = start
        if inner is not None:
            covers = [db.DBox() for _ in kit.COVERS]
        for unit, *names in half:
            source, drain, gate_name = (name.replace("*", "l" if sign < 0 else "r") for name in names)
            w = unit.activ.width()
            if sign < 0:
                kit.place(top, unit.cell, -x, y, mirror=True)
                trans = db.DCplxTrans(1, 180, True, -x, y)
            else:
                kit.place(top, unit.cell, x, y)
                trans = db.DCplxTrans(1, 0, False, x, y)
            top_edge = y + unit.activ.height()
            for k, stripe in enumerate(sorted((trans * s for s in unit.stripes), key=lambda b: b.left)):
                name = source if k % 2 == 0 else drain
                tap(stripe.center().x, y + 0.1 if tracks[name].y < y else top_edge - 0.1, name)
            below = tracks[gate_name].y < y
            fingers = sorted((trans * f for f in unit.fingers), key=lambda b: b.left)
            gate(fingers, y if below else top_edge, below, gate_name)
            for k, cover in enumerate(unit.covers):
                if not cover.empty():
                    covers[k] += trans * cover
            x += w + GAP
        # One ThickGateOx, pSD and NWell over each group, so that no slit is left between units.
        if inner is not None or sign > 0:
            for name, cover in zip(kit.COVERS, covers):
                if not cover.empty():
                    box(name, cover.left, cover.bottom, cover.right, cover.top)
    return start, x - GAP


# ----------------------------------------------------------------------------------------------------
# Floorplan, bottom up: input pair and tail, folding sinks, NMOS cascodes, PMOS cascodes, loads
# ----------------------------------------------------------------------------------------------------
tail = unit("pmosHV", TAIL_SIZE)
pair = unit("pmosHV", PAIR_SIZE)
pair_dummy = unit("pmosHV", PAIR_SIZE, fingers=2)
sink = unit("nmosHV", SINK_SIZE)
ncas = unit("nmosHV", NCAS_SIZE)
pcas = unit("pmosHV", PCAS_SIZE, split=2)
load = unit("pmosHV", LOAD_SIZE, split=2)

# Track order between the rows, bottom up, chosen so that FP and FN, OUTP and OUTN, LP and LN
# each carry about the same wiring capacitance
PAIR_TRACKS   = ["INP.g", "INN.g", "FN.a", "FP.a"]
SINK_TRACKS   = ["FP.s", "FN.s"]
NCAS_TRACKS   = ["FN.c", "VBNC.g", "FP.c"]
OUT_N_TRACKS  = ["OUTN.n", "OUTP.n"]
OUT_P_TRACKS  = ["OUTN.p", "OUTP.p"]
LOAD_TRACKS   = ["LP.c", "VBPC.g", "LN.c", "LN.l", "LP.l"]


def stack(y, names):
    """Tracks one pitch apart from y up; returns the last one's y."""
    for name in names:
        track(name, y)
        y += PITCH
    return y - PITCH


# input pair, its TAIL tie below; the tail sources stand beside it, gates and sources up
y = track("TAIL", 0.0)
y_pair = y + 0.5 + TGO_ROOM
pair_top = y_pair + pair.activ.height()
tail_top = y_pair + tail.activ.height()
for side in "lr":
    track("VBP.m" + side, tail_top + GATE_ROOM)
    track("AVDD.m" + side, tail_top + GATE_ROOM + TIE_ROOM)
y = stack(pair_top + GATE_ROOM, PAIR_TRACKS)

# folding sinks, their tie row below
y = track("VSS.s", max(y + TIE_ROOM, tracks["AVDD.ml"].y + 2.0))
y = stack(y + TIE_ROOM, ["CMC.g", "VBN.g"])
y_sink = y + GATE_ROOM
sink_top = y_sink + sink.activ.height()

# NMOS cascodes, their tie row above
y = stack(sink_top + PLAIN_ROOM, SINK_TRACKS + NCAS_TRACKS)
y_ncas = y + GATE_ROOM
ncas_top = y_ncas + ncas.activ.height()
y = stack(ncas_top + PLAIN_ROOM, OUT_N_TRACKS)
y = track("VSS.c", y + TIE_ROOM)

# PMOS cascodes and loads, the AVDD tie above
y = stack(y + TIE_ROOM, OUT_P_TRACKS)
y_pcas = y + PLAIN_ROOM
pcas_top = y_pcas + pcas.activ.height()
y = stack(pcas_top + GATE_ROOM, LOAD_TRACKS)
y_load = y + PLAIN_ROOM
load_top = y_load + load.activ.height()
y = track("VBP.l", load_top + GATE_ROOM)
y = track("AVDD.l", y + TIE_ROOM)

# ----------------------------------------------------------------------------------------------------
# Rows, from the axis outward
# ----------------------------------------------------------------------------------------------------
# Sides alternate P N N P P N in the NMOS rows and P N N P in the PMOS rows, and the left half
# mirrors the right, so each side's centroid, and that of each sink bias, is on the axis.
SIDES = "PNNPPN"
PMOS_SIDES = "PNNP"
SINK_GATES = "VBN VBN CMC CMC VBN VBN".split()

# A = M1 (FN, INP), B = M2 (FP, INN): A B B A
pair_x = row([(pair, "TAIL", "FP.a", "INN.g"), (pair, "TAIL", "FN.a", "INP.g")], y_pair,
             dummy=(pair_dummy, "TAIL", "TAIL", "TAIL"))
tail_x = row([(tail, "AVDD.m*", "TAIL", "VBP.m*")] * 4, y_pair, inner=pair_x[1] + 0.62 + WELL_GAP + 0.62)

sink_x = row([(sink, "VSS.s", f"F{side}.s", f"{bias}.g") for side, bias in zip(SIDES, SINK_GATES)], y_sink,
             dummy=(sink, "VSS.s", "VSS.s", "VSS.s"))

ncas_x = row([(ncas, f"F{side}.c", f"OUT{side}.n", "VBNC.g") for side in SIDES], y_ncas,
             dummy=(ncas, "VSS.c", "VSS.c", "VSS.c"))

# Each PMOS cascode and load unit is drawn as two halves of W/2, so two a side still centre.
pcas_x = row([(pcas, f"L{side}.c", f"OUT{side}.p", "VBPC.g") for side in PMOS_SIDES], y_pcas)
load_x = row([(load, "AVDD.l", f"L{side}.l", "VBP.l") for side in PMOS_SIDES], y_load,
             dummy=(load, "AVDD.l", "AVDD.l", "AVDD.l"))


# ----------------------------------------------------------------------------------------------------
# Ties and wells
# ----------------------------------------------------------------------------------------------------
def sink_ties():
    """The substrate tie row along the folding sinks."""
    tie("ptap1", -sink_x[1], sink_x[1], "VSS.s")


sink_ties()
tie("ptap1", -ncas_x[1] - 0.5, ncas_x[1] + 0.5, "VSS.c")
tie("ntap1", -pair_x[1], pair_x[1], "TAIL")
tie("ntap1", -tail_x[1], -tail_x[0], "AVDD.ml")
tie("ntap1", tail_x[0], tail_x[1], "AVDD.mr")
supply_half = max(pcas_x[1], load_x[1])
tie("ntap1", -supply_half, supply_half, "AVDD.l")

box("NWell", -pair_x[1] - 0.62, tracks["TAIL"].y - 0.74, pair_x[1] + 0.62, pair_top + 0.62)
for sign in (-1, 1):
    box("NWell", sign * (tail_x[0] - 0.62), y_pair - 0.62, sign * (tail_x[1] + 0.62),
        tracks["AVDD.ml"].y + 0.74)
box("NWell", -supply_half - 0.62, y_pcas - 0.62, supply_half + 0.62, tracks["AVDD.l"].y + 0.74)

# ----------------------------------------------------------------------------------------------------
# Risers, mirrored about the axis
# ----------------------------------------------------------------------------------------------------
for x in (2.0, 10.0):
    riser(-x, "FP.a", "FP.s", "FP.c")
    riser(x, "FN.a", "FN.s", "FN.c")
for x in (4.0, 12.0):
    riser(-x, "OUTP.n", "OUTP.p")
    riser(x, "OUTN.n", "OUTN.p")
for x in (6.0, 14.0):
    riser(-x, "LP.c", "LP.l")
    riser(x, "LN.c", "LN.l")
vss_x = ncas_x[1] + 1.0
supply_x = max(vss_x, supply_half, tail_x[1]) + 1.5
for sign, side in ((-1, "l"), (1, "r")):
    riser(sign * vss_x, "VSS.s", "VSS.c")
    riser(sign * supply_x, "AVDD.m" + side, "AVDD.l")
    riser(sign * (supply_x + 1.0), "VBP.m" + side, "VBP.l")

# ----------------------------------------------------------------------------------------------------
# Output capacitors over the outer sinks
# ----------------------------------------------------------------------------------------------------
# Each plate comes out on a tab at the outer edge to a stack on its net's track. Under the
# capacitors the wiring stays on Metal1 to Metal3, so the bottom plate (VSS) shields it.
def output_capacitor(sign, top_track, bottom_track):
    """One output capacitor on the side of sign; returns the x of its top-plate stack."""
    y = tracks[bottom_track].y - 1.2
    inner, outer = sign * COUT_INNER, sign * (COUT_INNER + COUT_SIDE)
    for name in (top_track, bottom_track):
        if not y + 1.0 < tracks[name].y < y + COUT_SIDE - 1.0:
            raise SystemExit(f"kaus2d_ota: track {name} misses the output capacitor at y {y:.2f}")
    capacitor = kit.device(layout, "cmim", w=f"{COUT_SIDE:g}u", l=f"{COUT_SIDE:g}u")
    kit.place(top, capacitor, min(inner, outer), y)
    bottom_x = outer + sign * (PLATE_EDGE + kit.STACK_PAD / 2)
    line = tracks[bottom_track].y
    box("Metal5", min(outer, bottom_x + sign * kit.STACK_PAD / 2), line - kit.STACK_PAD / 2,
        max(outer, bottom_x + sign * kit.STACK_PAD / 2), line + kit.STACK_PAD / 2)
    kit.stack(top, layout, bottom_x, line, "Metal2", "Metal5")
    tracks[bottom_track].xs.append(bottom_x)
    top_x = bottom_x + sign * (PLATE_GAP + kit.TOP_PAD_TM1 / 2)
    line = tracks[top_track].y
    box("TopMetal1", min(top_x, outer - sign), line - kit.TOP_PAD_TM1 / 2, max(top_x, outer - sign),
        line + kit.TOP_PAD_TM1 / 2)
    kit.stack(top, layout, top_x, line, "Metal2", "TopMetal1")
    tracks[top_track].xs.append(top_x)
    return top_x


cap_edge = max(abs(output_capacitor(-1, "OUTP.n", "VSS.s")), abs(output_capacitor(1, "OUTN.n", "VSS.s")))

# ----------------------------------------------------------------------------------------------------
# Ports and tracks
# ----------------------------------------------------------------------------------------------------
# The input tracks end where they are, between the tail groups; the others run to the cell edge.
PORTS = {"INP": ("INP.g", -1, False), "INN": ("INN.g", 1, False), "VBN": ("VBN.g", -1, True),
         "CMC": ("CMC.g", 1, True), "VBNC": ("VBNC.g", -1, True), "VBPC": ("VBPC.g", -1, True),
         "VBP": ("VBP.l", -1, True), "OUTP": ("OUTP.n", -1, True), "OUTN": ("OUTN.n", 1, True),
         "AVDD": ("AVDD.l", -1, True), "VSS": ("VSS.s", -1, True)}
edge = max(sink_x[1], supply_x + 1.0, cap_edge + kit.TOP_PAD_TM1 / 2) + 0.5
for net, (name, side, to_edge) in PORTS.items():
    line = tracks[name]
    if to_edge:
        line.xs.append(side * edge)
    end = min(line.xs) if side < 0 else max(line.xs)
    kit.pin(top, layout, "Metal2", net, end, line.y - TRACK / 2, end - side * PIN_LENGTH, line.y + TRACK / 2)

wiring.draw_tracks()

kit.write(layout, OUT)

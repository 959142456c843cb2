# ----------------------------------------------------------------------------------------------------
# kaus2d_bias.py  Beta-multiplier bias in rows of kit PCells
# ----------------------------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ----------------------------------------------------------------------------------------------------
# Device sizes: W, L (um), fingers
# ----------------------------------------------------------------------------------------------------
CORE_SIZE     = (2.0, 2.0, 1)     # MN1, MN2A-D
SINK_SIZE     = (2.0, 7.0, 1)     # MNUA, MNUE1-3
NCAS_SIZE     = (2.0, 1.0, 1)     # MNCA
DIODE_N_SIZE  = (1.0, 14.0, 1)    # MND
MIRROR_SIZE   = (4.0, 4.0, 1)     # MP1, MP2, MPA, MPV1, MPV2
PCAS_SIZE     = (1.3, 1.0, 1)     # MPCE
DIODE_P_SIZE  = (4.0, 1.0, 1)     # MPY
SWITCH_SIZE   = (1.0, 0.5, 1)     # MSW, MSK, MSL, MS5, MND1-3, MS2, MPD1, MPD3
INJECT_SIZE   = (2.0, 1.0, 1)     # MS1
KICK_SIZE     = (2.0, 0.5, 1)     # MS4
DISCHARGE     = (2.0, 1.0, 1)     # MS3, MS3B

# R1: 8 stripes of 11.87 um, low enough to stand beside the core row. The stripe length is the
# PCell's l and the schematic's, since the kit's model adds the bends to (b + 1) l.
R1_W          = 1.0
R1_L          = 11.87
R1_BENDS      = 7
CVCM_SIDE     = 25.8
CSU_SIDE      = 11.5

# ----------------------------------------------------------------------------------------------------
# Drawing (um)
# ----------------------------------------------------------------------------------------------------
GAP           = 0.3     # Activ to Activ within a row
GROUP_GAP     = 1.0     # between device groups in a row
PITCH         = 0.8     # track to track
GATE_ROOM     = 1.0     # Activ edge to the first track on the gate side
PLAIN_ROOM    = 0.7     # Activ edge to the first track on the other side
TIE_ROOM      = 1.0     # tie track to its neighbour track
PTAP_ROOM     = 1.0     # tallest NMOS Activ to the ptap track that its sources reach
NTAP_ROOM     = 1.4     # tallest PMOS Activ to the ntap track (pSD to ntap Activ)
WELL_MARGIN   = 0.62
OXIDE_MARGIN  = 0.3
RIGHT_ROOM    = 2.0     # ThickGateOx to R1
CAP_INSET     = 0.58    # top-plate stacks right of the rows' left edge, clear of the risers
PLATE_EDGE    = 0.6     # Metal5 bottom plate beyond the MIM (PCell)
PLATE_GAP     = 1.5     # bottom plate to the top-plate stack on its left
CAP_GAP       = 2.2     # MIM to MIM, clear of MIM.b and TM1.b
PIN_LENGTH    = 1.0
PIN_ROOM      = 1.5     # outermost riser to the cell edge

OUT = os.path.abspath(globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                           "..", "build", "gds", "kaus2d_bias.gds"))

layout, top = kit.new_layout("kaus2d_bias")


def box(name, x1, y1, x2, y2):
    kit.rect(top, layout, name, x1, y1, x2, y2)


# ----------------------------------------------------------------------------------------------------
# Tracks, taps and risers
# ----------------------------------------------------------------------------------------------------
wiring = kit.Wiring(layout, top)
tracks = wiring.tracks
tap, riser, tie = wiring.tap, wiring.riser, wiring.tie


def stack_tracks(y, names):
    """Tracks one pitch apart from y up; returns the last one's y."""
    for name in names:
        wiring.track(name, y)
        y += PITCH
    return y - PITCH


# ----------------------------------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------------------------------
def row(groups, y, x=0.0):
    """Groups of units placed left to right from x, bottoms on y; returns the Activ extent and pSD.

    Each unit is (Unit, source track, drain track, gate track); source stripes are the even ones.
    """
    start, psd = x, db.DBox()
    for group in groups:
        for unit, source, drain, gate_name in group:
            kit.place(top, unit.cell, x, y)
            trans = db.DCplxTrans(1, 0, False, x, y)
            top_edge = y + unit.activ.height()
            for k, stripe in enumerate(trans * s for s in unit.stripes):
                name = source if k % 2 == 0 else drain
                tap(stripe.center().x, y + 0.1 if tracks[name].y < y else top_edge - 0.1, name)
            below = tracks[gate_name].y < y
            wiring.gate([trans * f for f in unit.fingers], y if below else top_edge, below, gate_name)
            cover = unit.covers[kit.COVERS.index("pSD")]
            if not cover.empty():
                psd += trans * cover
            x += unit.activ.width() + GAP
        x += GROUP_GAP - GAP
    return start, x - GROUP_GAP, psd


# ----------------------------------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------------------------------
core = kit.Unit(layout, "nmosHV", *CORE_SIZE)
sink = kit.Unit(layout, "nmosHV", *SINK_SIZE)
ncas = kit.Unit(layout, "nmosHV", *NCAS_SIZE)
diode_n = kit.Unit(layout, "nmosHV", *DIODE_N_SIZE)
switch_n = kit.Unit(layout, "nmosHV", *SWITCH_SIZE)
inject = kit.Unit(layout, "nmosHV", *INJECT_SIZE)
kick = kit.Unit(layout, "nmosHV", *KICK_SIZE)
discharge = kit.Unit(layout, "nmosHV", *DISCHARGE)
mirror = kit.Unit(layout, "pmosHV", *MIRROR_SIZE)
pcas = kit.Unit(layout, "pmosHV", *PCAS_SIZE)
diode_p = kit.Unit(layout, "pmosHV", *DIODE_P_SIZE)
switch_p = kit.Unit(layout, "pmosHV", *SWITCH_SIZE)

# ----------------------------------------------------------------------------------------------------
# Floorplan, bottom up
# ----------------------------------------------------------------------------------------------------
# NMOS core, between its substrate tie and the tracks that it shares with the replica row above.
# That row taps every drain, source and gate downward, so the core's tracks sit below the
# replicas' tracks and no Metal1 of one row runs past that of the other.
stack_tracks(0.0, ["VSS.0"])
y = stack_tracks(TIE_ROOM, ["NR.0"])
y_core = y + PLAIN_ROOM
core_top = y_core + core.activ.height()
y = stack_tracks(core_top + GATE_ROOM,
                 ["NA.1", "VBP.1", "VCMREF.1", "VBNC.1", "NCA", "NUE1", "NUE2", "VBPC.1"])

# sinks and NMOS cascode, sources up to the second substrate tie
y_sink = y + GATE_ROOM
sink_top = y_sink + sink.activ.height()
y = stack_tracks(sink_top + PTAP_ROOM, ["VSS.1"])

# NMOS switches and start-up, every tap down
y = stack_tracks(y + TIE_ROOM, ["NS", "NK", "NL", "NQ", "AVDD.2", "PD.2", "SU.2", "VBP.2", "NA.2",
                                "VCMREF.2", "VBNC.2", "PDB.2"])
y_switch = y + GATE_ROOM
switch_top = y_switch + max(unit.activ.height() for unit in (discharge, inject, kick, diode_n))

# PMOS mirror, cascodes and MPY, sources up to the ntap; the NWell starts above these tracks
y = stack_tracks(switch_top + PLAIN_ROOM + 2.0,
                 ["NE", "NV", "VBP.3", "VBPC.3", "NA.3", "VCMREF.3", "VBNC.3"])
y_mirror = y + GATE_ROOM
mirror_top = y_mirror + max(diode_p.activ.height(), mirror.activ.height())
y = stack_tracks(mirror_top + NTAP_ROOM, ["AVDD.4"])

# PMOS power-down switches, every tap down
y = stack_tracks(y + TIE_ROOM + 0.3, ["PDB.4", "SU.4", "VBP.4", "VBPC.4"])
y_pswitch = y + GATE_ROOM
pswitch_top = y_pswitch + switch_p.activ.height()

# ----------------------------------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------------------------------
# Core pair as 2 2 1 2 2 with end dummies: the centroid of MN2A-D is on MN1.
core_dummy = (core, "VSS.0", "VSS.0", "VSS.0")
mn2 = (core, "NR.0", "VBP.1", "NA.1")
core_x = row([[core_dummy, mn2, mn2, (core, "VSS.0", "NA.1", "NA.1"), mn2, mn2, core_dummy]], y_core)

# The four sinks on VCMREF side by side between dummies, then the cascode. The long VBNC diode MND
# stands in the shorter switch row, to keep the cell narrow.
sink_dummy = (sink, "VSS.1", "VSS.1", "VSS.1")
sink_x = row([
    [sink_dummy,
     (sink, "VSS.1", "NCA", "VCMREF.1"),            # MNUA
     (sink, "NUE1", "VBPC.1", "VCMREF.1"),          # MNUE1
     (sink, "NUE2", "NUE1", "VCMREF.1"),            # MNUE2
     (sink, "VSS.1", "NUE2", "VCMREF.1"),           # MNUE3
     sink_dummy],
    [(ncas, "NCA", "VCMREF.1", "VBNC.1")],          # MNCA
], y_sink)

switch_x = row([
    [(switch_n, "VSS.1", "NA.2", "PD.2"),           # MND1
     (switch_n, "VSS.1", "VCMREF.2", "PD.2"),       # MND2
     (switch_n, "VSS.1", "VBNC.2", "PD.2")],        # MND3
    [(discharge, "VSS.1", "NQ", "VCMREF.2"),        # MS3B
     (discharge, "NQ", "SU.2", "NA.2"),             # MS3
     (inject, "NS", "VBP.2", "SU.2"),               # MS1
     (switch_n, "NA.2", "NS", "PDB.2"),             # MSW
     (kick, "NK", "AVDD.2", "SU.2"),                # MS4
     (switch_n, "VCMREF.2", "NK", "PDB.2"),         # MSK
     (switch_n, "NL", "AVDD.2", "SU.2"),            # MS5
     (switch_n, "VBNC.2", "NL", "PDB.2")],          # MSL
    [(diode_n, "VSS.1", "VBNC.2", "VBNC.2")],       # MND
], y_switch)

# The core mirror pair in the centre, the VCMREF copy on its left, the VBNC stack on its right.
mirror_dummy = (mirror, "AVDD.4", "AVDD.4", "AVDD.4")
mirror_x = row([
    [mirror_dummy,
     (mirror, "AVDD.4", "VCMREF.3", "VBP.3"),       # MPA
     (mirror, "AVDD.4", "NA.3", "VBP.3"),           # MP1
     (mirror, "AVDD.4", "VBP.3", "VBP.3"),          # MP2
     (mirror, "AVDD.4", "NV", "VBP.3"),             # MPV1
     (mirror, "NV", "VBNC.3", "VBP.3"),             # MPV2
     mirror_dummy],
    [(pcas, "NE", "VBPC.3", "VBPC.3")],             # MPCE
    [(diode_p, "AVDD.4", "NE", "NE")],              # MPY
], y_mirror)

pswitch_x = row([
    [(switch_p, "AVDD.4", "SU.4", "PDB.4"),         # MS2
     (switch_p, "AVDD.4", "VBP.4", "PDB.4"),        # MPD1
     (switch_p, "AVDD.4", "VBPC.4", "PDB.4")],      # MPD3
], y_pswitch)

# ----------------------------------------------------------------------------------------------------
# Ties, wells and implants
# ----------------------------------------------------------------------------------------------------
right = max(core_x[1], sink_x[1], switch_x[1], mirror_x[1], pswitch_x[1])
tie("ptap1", -0.5, core_x[1] + 0.5, "VSS.0")
tie("ptap1", -0.5, max(sink_x[1], switch_x[1]) + 0.5, "VSS.1")
pmos_right = max(mirror_x[1], pswitch_x[1])
tie("ntap1", -0.5, pmos_right + 0.5, "AVDD.4")

well_left, well_right = -0.5 - WELL_MARGIN, pmos_right + 0.5 + WELL_MARGIN
box("NWell", well_left, y_mirror - WELL_MARGIN, well_right, pswitch_top + WELL_MARGIN)
for _, _, psd in (mirror_x, pswitch_x):
    box("pSD", psd.left, psd.bottom, psd.right, psd.top)
oxide_right = max(right, pmos_right + 0.5) + WELL_MARGIN + OXIDE_MARGIN
box("ThickGateOx", well_left - OXIDE_MARGIN, tracks["VSS.0"].y - 0.25 - OXIDE_MARGIN,
    oxide_right, pswitch_top + WELL_MARGIN + OXIDE_MARGIN)

# ----------------------------------------------------------------------------------------------------
# Risers on the left, one column a net
# ----------------------------------------------------------------------------------------------------
RISERS = [
    ("VSS.0", "VSS.1"),
    ("NA.1", "NA.2", "NA.3"),
    ("VCMREF.1", "VCMREF.2", "VCMREF.3"),
    ("VBNC.1", "VBNC.2", "VBNC.3"),
    ("VBP.1", "VBP.2", "VBP.3", "VBP.4"),
    ("VBPC.1", "VBPC.3", "VBPC.4"),
    ("SU.2", "SU.4"),
    ("PDB.2", "PDB.4"),
    ("AVDD.2", "AVDD.4"),
]
for k, names in enumerate(RISERS):
    riser(-1.5 - k * PITCH, *names)
edge = -1.5 - (len(RISERS) - 1) * PITCH - PIN_ROOM

# ----------------------------------------------------------------------------------------------------
# R1 right of the core, the capacitors over the rows
# ----------------------------------------------------------------------------------------------------
# R1 stands on the core's tracks: its two heads come down to NR and to the substrate tie track.
resistor = kit.device(layout, "rppd", w=f"{R1_W:g}u", l=f"{R1_L:g}u", b=str(R1_BENDS))
pins = sorted((s.dbbox() for s in resistor.shapes(layout.layer(8, 2)).each()), key=lambda b: b.left)
r1_x = oxide_right + RIGHT_ROOM
r1_y = tracks["NR.0"].y + 1.2 - pins[0].bottom
kit.place(top, resistor, r1_x, r1_y)
for pin_box, name in zip(pins, ("NR.0", "VSS.0")):
    x = r1_x + pin_box.center().x
    tap(x, r1_y + pin_box.top, name, kit.Wiring.PAD[0])


# The wiring under the capacitors stays on Metal1 and Metal2, so CVCM's bottom plate (VSS) and
# CSU's (AVDD) shield it. Each plate comes out on a tab to a stack on its net's track, left of it.
def capacitor(side, x, y, top_track, bottom_track):
    kit.place(top, kit.device(layout, "cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y)
    for name in (top_track, bottom_track):
        line = tracks[name]
        if not y + 1.0 < line.y < y + side - 1.0:
            raise SystemExit(f"kaus2d_bias: track {name} misses the capacitor at y {y:.2f}")
    bottom_x = x - PLATE_EDGE - kit.STACK_PAD / 2
    box("Metal5", bottom_x - kit.STACK_PAD / 2, tracks[bottom_track].y - kit.STACK_PAD / 2, x,
        tracks[bottom_track].y + kit.STACK_PAD / 2)
    kit.stack(top, layout, bottom_x, tracks[bottom_track].y, "Metal2", "Metal5")
    tracks[bottom_track].xs.append(bottom_x)
    top_x = x - PLATE_EDGE - PLATE_GAP - kit.TOP_PAD_TM1 / 2
    box("TopMetal1", top_x, tracks[top_track].y - kit.TOP_PAD_TM1 / 2, x + 1.0, tracks[top_track].y + kit.TOP_PAD_TM1 / 2)
    kit.stack(top, layout, top_x, tracks[top_track].y, "Metal2", "TopMetal1")
    tracks[top_track].xs.append(top_x)


cap_x = PLATE_EDGE + PLATE_GAP + kit.TOP_PAD_TM1 / 2 + CAP_INSET
cvcm_y = tracks["VSS.1"].y - 2.8
capacitor(CVCM_SIDE, cap_x, cvcm_y, "VCMREF.2", "VSS.1")
capacitor(CSU_SIDE, cap_x, max(tracks["AVDD.4"].y - 2.0, cvcm_y + CVCM_SIDE + CAP_GAP), "SU.4", "AVDD.4")

# ----------------------------------------------------------------------------------------------------
# Ports and tracks
# ----------------------------------------------------------------------------------------------------
PORTS = {"PD": "PD.2", "PDB": "PDB.2", "VBP": "VBP.1", "VBPC": "VBPC.1", "VBNC": "VBNC.1",
         "VCMREF": "VCMREF.1", "AVDD": "AVDD.4", "VSS": "VSS.0"}
for net, name in PORTS.items():
    line = tracks[name]
    line.xs.append(edge)
    kit.pin(top, layout, "Metal2", net, edge, line.y - kit.Wiring.TRACK / 2, edge + PIN_LENGTH,
            line.y + kit.Wiring.TRACK / 2)

wiring.draw_tracks()

kit.write(layout, OUT)
bounds = top.dbbox()
print(f"kaus2d_bias: {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.width() * bounds.height():.0f} um2")

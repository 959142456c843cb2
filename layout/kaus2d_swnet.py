# ----------------------------------------------------------------------------------------------------
# kaus2d_swnet.py  Switch network, mirrored about the P/N axis
# ----------------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ----------------------------------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------------------------------
NMOS_W         = 2.0     # transmission-gate unit
PMOS_W         = 10.0
GATE_LENGTH    = 0.45
S1_UNITS       = 12      # a side
S2_UNITS       = 1       # a side
S3_UNITS       = 1       # a side, two in all
S4_UNITS       = 2       # a side, four in all
CAP_SIDE       = 25.8    # C_I, C_F and the end dummies, 1 pF

# ----------------------------------------------------------------------------------------------------
# Drawing (um)
# ----------------------------------------------------------------------------------------------------
DEVICE_WIDTH   = 1.13    # Activ of an HV MOS with one gate of 0.45 um
STRIPE_NEAR    = 0.15    # source and drain Metal1 centres from the Activ's left edge
STRIPE_FAR     = 0.98
STRIPE         = 0.16
GATE_CENTRE    = 0.565
POLY_REACH     = 0.57    # gate poly beyond the Activ to hold its contact
CONTACT        = 0.16
CONTACT_OFFSET = 0.42
STUB_START     = 0.29    # Metal1 gate stub end beyond the Activ
COLUMN_PITCH   = 1.6

TRACK          = 0.26    # Metal2
TRACK_PITCH    = 0.52
VIA            = 0.19
VIA_PAD        = 0.29
RISER          = 0.30    # Metal3
RISER_PITCH    = 0.8

# strip of transmission-gate columns, from the centre of its substrate tie
TIE_HEIGHT     = 0.6     # ptap1
RAIL_INSET     = 0.1
GATE_FIRST     = 0.7     # first NMOS gate track
GATE_PITCH     = 1.0     # phase tracks, apart to keep the phases off each other
GATE_CLEAR     = 0.86    # last NMOS gate track to the NMOS Activ
MIDDLE_FIRST   = 2.4     # first source/drain track above the NMOS Activ bottom
PMOS_CLEARANCE = 0.45
PMOS_GATE_ROWS = 0.9
NTAP_CLEAR     = 0.41    # last PMOS gate track to the ntap1
NTAP_HEIGHT    = 1.0
WELL_MARGIN    = 0.62
OXIDE_MARGIN   = 0.3
PSD_MARGIN     = 0.4

# capacitor row
CAP_EDGE       = 0.6     # Metal5 bottom plate beyond the MIM (PCell)
CAP_PLATE      = 0.3     # TopMetal1 plate inside the MIM (PCell)
CAP_GAP        = 3.0     # MIM to MIM: a 1.64 um TopMetal1 strap 0.68 um from each MIM
STRIP_CLEAR    = 0.3     # strip's well to a bottom plate
PAD_CLEAR      = 0.3     # stack pads to a bottom plate
PLATE_GAP      = 1.5     # dummy bottom plate to the stack of its top plate
TOP_PAD_M5     = 0.62
TOP_PAD_TM1    = 1.64
PLATE_JOIN     = 0.5     # TopMetal1 strap overlap onto a top plate

# plan along x
PIN_LENGTH     = 0.6
RISER_FIRST    = 1.5     # first riser of the left field
CAP_LEFT       = 14.0    # left dummy's MIM
S1_OFFSET      = 1.7     # S1 bank's first column right of C_I's MIM
S4_OFFSET      = 9.2     # S4's first column right of C_I's MIM
S3_OFFSET      = 9.4     # S3's column right of C_F's MIM
PLATE_RISER    = 1.6     # plate risers left of their first column
CAP_PITCH      = CAP_SIDE + CAP_GAP

OUT = os.path.abspath(globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                           "..", "build", "gds", "kaus2d_swnet.gds"))

layout, top = kit.new_layout("kaus2d_swnet")


def box(name, x1, y1, x2, y2):
    kit.rect(top, layout, name, x1, y1, x2, y2)


def square(name, x, y, side):
    kit.square(top, layout, name, x, y, side)


# ----------------------------------------------------------------------------------------------------
# Metal2 tracks, drawn last over every x that was reached on them
# ----------------------------------------------------------------------------------------------------
segments = {}


def reach(y, net, x):
    segments.setdefault((round(y, 4), net), []).append(x)


def via1(x, y, net):
    square("Metal1", x, y, VIA_PAD)
    square("Via1", x, y, VIA)
    reach(y, net, x)


def riser(x, y1, y2, taps):
    """Metal3 from y1 to y2 at x, with a Via2 onto each (y, net) track of taps."""
    box("Metal3", x - RISER / 2, min(y1, y2) - kit.STACK_PAD / 2, x + RISER / 2,
        max(y1, y2) + kit.STACK_PAD / 2)
    for y, net in taps:
        square("Via2", x, y, VIA)
        reach(y, net, x)


def draw_tracks():
    rows = {}
    for (y, net), xs in segments.items():
        rows.setdefault(y, []).append((min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2, net))
    for y, spans in rows.items():
        spans.sort()
        for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
            if start - end < 0.5:
                raise SystemExit(f"kaus2d_swnet: {net} and {other} meet on the track at y {y}")
        for left, right, _ in spans:
            box("Metal2", left, y - TRACK / 2, right, y + TRACK / 2)


# ----------------------------------------------------------------------------------------------------
# Strips of transmission-gate columns
# ----------------------------------------------------------------------------------------------------
class Strip:
    """A row of transmission gates: substrate tie, NMOS gates, NMOS, source and drain tracks, PMOS,
    PMOS gates and the well tie, stacked from origin (the tie's centre) in direction +1 or -1."""

    NMOS_GATES, MIDDLE, PMOS_GATES = 3, 3, 3

    def __init__(self, origin, direction):
        self.origin, self.direction = origin, direction
        self.gate_n = [GATE_FIRST + k * GATE_PITCH for k in range(self.NMOS_GATES)]
        nmos_base = self.gate_n[-1] + GATE_CLEAR
        self.nmos = (nmos_base, nmos_base + NMOS_W)
        middle_first = nmos_base + MIDDLE_FIRST
        self.pmos_bottom = middle_first + (self.MIDDLE - 1) * TRACK_PITCH + PMOS_CLEARANCE
        self.pmos = (self.pmos_bottom, self.pmos_bottom + PMOS_W)
        self.middle = [middle_first + k * TRACK_PITCH for k in range(self.MIDDLE)]
        self.gate_p = [self.pmos[1] + PMOS_GATE_ROWS + k * GATE_PITCH for k in range(self.PMOS_GATES)]
        ntap_base = self.gate_p[-1] + NTAP_CLEAR
        self.ntap = (ntap_base, ntap_base + NTAP_HEIGHT)
        self.well_top = self.ntap[1] + WELL_MARGIN
        self.columns = []

    def y(self, u):
        return self.origin + self.direction * u

    def span(self, u1, u2):
        return sorted((self.y(u1), self.y(u2)))

    def column(self, left, gate_n, gate_p, left_net, right_net):
        """One transmission gate: NMOS (gate on an NMOS gate slot) and PMOS with shared stripes."""
        self.columns.append(left)
        gate_x = left + GATE_CENTRE
        for kind, (low, high), width in (("nmosHV", self.nmos, NMOS_W), ("pmosHV", self.pmos, PMOS_W)):
            cell = kit.device(layout, kind, w=f"{width:g}u", l=f"{GATE_LENGTH:g}u", ng="1")
            kit.place(top, cell, left, min(self.span(low, high)))

        # gates: poly beyond the Activ, a contact and a Metal1 stub to the gate track
        for edge, sign, slot_u, net in ((self.nmos[0], -1, self.gate_n[gate_n[0]], gate_n[1]),
                                        (self.pmos[1], 1, self.gate_p[gate_p[0]], gate_p[1])):
            y1, y2 = self.span(edge, edge + sign * POLY_REACH)
            box("GatPoly", gate_x - GATE_LENGTH / 2, y1, gate_x + GATE_LENGTH / 2, y2)
            square("Cont", gate_x, self.y(edge + sign * CONTACT_OFFSET), CONTACT)
            y1, y2 = self.span(edge + sign * STUB_START, slot_u + sign * VIA_PAD / 2)
            box("Metal1", gate_x - VIA_PAD / 2, y1, gate_x + VIA_PAD / 2, y2)
            via1(gate_x, self.y(slot_u), net)

        # stripes from NMOS to PMOS, each onto its track
        for offset, (slot, net) in ((STRIPE_NEAR, left_net), (STRIPE_FAR, right_net)):
            x = left + offset
            y1, y2 = self.span(self.nmos[1], self.pmos[0])
            box("Metal1", x - STRIPE / 2, y1, x + STRIPE / 2, y2)
            via1(x, self.y(self.middle[slot]), net)

    def ties(self, left, right, ptap=True):
        """Ties and rails across the strip, its well, pSD over the PMOS and the thick-oxide cover."""
        if ptap:
            kit.place(top, kit.device(layout, "ptap1", w=f"{right - left - 0.6:.2f}u", l=f"{TIE_HEIGHT:g}u"),
                      left + 0.3, self.origin - TIE_HEIGHT / 2)
            box("Metal1", left, self.origin - TIE_HEIGHT / 2 + RAIL_INSET, right,
                self.origin + TIE_HEIGHT / 2 - RAIL_INSET)
        y1, y2 = self.span(*self.ntap)
        kit.place(top, kit.device(layout, "ntap1", w=f"{right - left - 2 * WELL_MARGIN:.2f}u",
                                  l=f"{NTAP_HEIGHT:g}u"), left + WELL_MARGIN, y1)
        box("Metal1", left, y1 + RAIL_INSET, right, y2 - RAIL_INSET)
        y1, y2 = self.span(self.pmos[0] - WELL_MARGIN, self.well_top)
        box("NWell", left, y1, right, y2)
        y1, y2 = self.span(self.pmos[0] - PSD_MARGIN, self.pmos[1] + PSD_MARGIN)
        box("pSD", min(self.columns) - PSD_MARGIN, y1, max(self.columns) + DEVICE_WIDTH + PSD_MARGIN, y2)
        y1, y2 = self.span(-TIE_HEIGHT / 2 - OXIDE_MARGIN, self.well_top + OXIDE_MARGIN)
        box("ThickGateOx", left - OXIDE_MARGIN, y1, right + OXIDE_MARGIN, y2)

    def ntap_y(self):
        return self.y(sum(self.ntap) / 2)


# ----------------------------------------------------------------------------------------------------
# Floorplan: inner strips on the axis, capacitor rows, S1 strips outside
# ----------------------------------------------------------------------------------------------------
HALVES = {
    1:  {"x": "xp", "x_far": "xn", "g": "INN", "out": "OUTP", "out_far": "OUTN", "in": "VIN"},
    -1: {"x": "xn", "x_far": "xp", "g": "INP", "out": "OUTN", "out_far": "OUTP", "in": "VINN"},
}
INNER_GATES_N = ["PH2", "PH1E", "PH1"]       # from the axis
INNER_GATES_P = ["PH1B", "PH1EB", "PH2B"]    # from the PMOS
LOCAL, FAR, VCM = 0, 1, 2                    # inner source and drain slots
S1_X, S1_IN = 0, 1                           # outer slots

plan = Strip(0.0, 1)
cap_base = plan.well_top + STRIP_CLEAR + CAP_EDGE
cap_top = cap_base + CAP_SIDE
outer_origin = cap_top + CAP_EDGE + STRIP_CLEAR + plan.well_top

dummy_left = CAP_LEFT
c_i = CAP_LEFT + CAP_PITCH
c_f = CAP_LEFT + 2 * CAP_PITCH
dummy_right = CAP_LEFT + 3 * CAP_PITCH
gap_x = c_i + CAP_SIDE + CAP_GAP / 2
right_edge = dummy_right + CAP_SIDE + CAP_EDGE + PLATE_GAP + TOP_PAD_TM1 + 1.0

s1_left = c_i + S1_OFFSET
s4_left = c_i + S4_OFFSET
s2_left = gap_x + 0.9
s3_left = c_f + S3_OFFSET
x_riser = {1: s4_left - 2 * PLATE_RISER, -1: s4_left - PLATE_RISER}
out_riser = {1: s3_left - 2 * PLATE_RISER, -1: s3_left - PLATE_RISER}
s1_riser = s1_left - PLATE_RISER

# left field, one riser a net
FIELD = ["VSS", "AVDD", "PH1", "PH1B", "PH1E", "PH1EB", "PH2", "PH2B", "VCM"]
field_x = {net: RISER_FIRST + k * RISER_PITCH for k, net in enumerate(FIELD)}
field_taps = {net: [] for net in FIELD}

cap = kit.device(layout, "cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")

for side, nets in HALVES.items():
    inner = Strip(0.0, side)
    outer = Strip(side * outer_origin, -side)

    # ------------------------------------------------------------------------------------------------
    # S4 under C_I, S2 under the g strap, S3 under C_F
    # ------------------------------------------------------------------------------------------------
    # Neighbouring columns face each other with the same net, to keep the coupling across an off
    # switch down to that within each device.
    for k in range(S4_UNITS):
        stripes = [(LOCAL, nets["x"]), (FAR, nets["x_far"])]
        inner.column(s4_left + k * COLUMN_PITCH, (0, "PH2"), (2, "PH2B"), *stripes[::1 - 2 * (k % 2)])
    for k in range(S2_UNITS):
        inner.column(s2_left + k * COLUMN_PITCH, (1, "PH1E"), (1, "PH1EB"), (LOCAL, nets["g"]), (VCM, "VCM"))
    for k in range(S3_UNITS):
        inner.column(s3_left + k * COLUMN_PITCH, (2, "PH1"), (0, "PH1B"), (LOCAL, nets["out"]),
                     (FAR, nets["out_far"]))
    inner.ties(0.0, right_edge, ptap=side > 0)

    # S1 bank under C_I, on the far side of the row
    for k in range(S1_UNITS):
        stripes = [(S1_X, nets["x"]), (S1_IN, nets["in"])]
        outer.column(s1_left + k * COLUMN_PITCH, (0, "PH1"), (0, "PH1B"), *stripes[::1 - 2 * (k % 2)])
    outer.ties(0.0, right_edge)

    # ------------------------------------------------------------------------------------------------
    # Capacitor row: dummy, C_I, C_F, dummy
    # ------------------------------------------------------------------------------------------------
    row_y = side * cap_base if side > 0 else -cap_top
    for x in (dummy_left, c_i, c_f, dummy_right):
        kit.place(top, cap, x, row_y)

    near_margin = side * (cap_base - CAP_EDGE / 2)
    far_margin = side * (cap_top + CAP_EDGE / 2)

    # x: C_I's bottom plate down to S4 here and on the far side, out to S1
    kit.stack(top, layout, x_riser[side], near_margin, "Metal3", "Metal5")
    riser(x_riser[side], near_margin, -side * inner.middle[FAR],
          [(inner.y(inner.middle[LOCAL]), nets["x"]), (-side * inner.middle[FAR], nets["x"])])
    kit.stack(top, layout, s1_riser, far_margin, "Metal3", "Metal5")
    riser(s1_riser, far_margin, outer.y(outer.middle[S1_X]), [(outer.y(outer.middle[S1_X]), nets["x"])])
    kit.label(top, layout, "Metal3", nets["x"], s1_riser, (far_margin + outer.y(outer.middle[S1_X])) / 2)

    # out: C_F's bottom plate down to S3 here and on the far side; the port on the plate's far margin
    kit.stack(top, layout, out_riser[side], near_margin, "Metal3", "Metal5")
    riser(out_riser[side], near_margin, -side * inner.middle[FAR],
          [(inner.y(inner.middle[LOCAL]), nets["out"]), (-side * inner.middle[FAR], nets["out"])])
    plate_x = c_f + CAP_SIDE / 2
    kit.pin(top, layout, "Metal5", nets["out"], plate_x - 0.5, side * cap_top, plate_x + 0.5,
            side * (cap_top + CAP_EDGE))

    # g: C_I and C_F top plates joined across the gap, down to S2 below the row
    join_y = side * (cap_base + CAP_PLATE + TOP_PAD_TM1 / 2)
    g_y = side * (cap_base - CAP_EDGE - PAD_CLEAR - TOP_PAD_M5 / 2)

    def join(left_x, right_x):
        box("TopMetal1", left_x + CAP_SIDE - CAP_PLATE - PLATE_JOIN, join_y - TOP_PAD_TM1 / 2,
            right_x + CAP_PLATE + PLATE_JOIN, join_y + TOP_PAD_TM1 / 2)

    join(c_i, c_f)
    box("TopMetal1", gap_x - TOP_PAD_TM1 / 2, g_y, gap_x + TOP_PAD_TM1 / 2, join_y)
    kit.stack(top, layout, gap_x, g_y, "Metal3", "TopMetal1")
    riser(gap_x, g_y, inner.y(inner.middle[LOCAL]), [(inner.y(inner.middle[LOCAL]), nets["g"])])
    kit.pin(top, layout, "TopMetal1", nets["g"], gap_x - TOP_PAD_TM1 / 2, g_y - TOP_PAD_TM1 / 2,
            gap_x + TOP_PAD_TM1 / 2, g_y + TOP_PAD_TM1 / 2)

    # End dummies: both plates on VSS, each on its own stack, joined on Metal3 and down to the axis tie
    mid_y = side * (cap_base + CAP_SIDE / 2)

    def tie_top(x, stack_x, outward):
        plate_edge = x + CAP_PLATE + PLATE_JOIN if outward < 0 else x + CAP_SIDE - CAP_PLATE - PLATE_JOIN
        box("TopMetal1", stack_x, mid_y - TOP_PAD_TM1 / 2, plate_edge, mid_y + TOP_PAD_TM1 / 2)
        kit.stack(top, layout, stack_x, mid_y, "Metal3", "TopMetal1")

    for x, outward in ((dummy_left, -1), (dummy_right, 1)):
        plate_x = x - CAP_EDGE / 2 if outward < 0 else x + CAP_SIDE + CAP_EDGE / 2
        stack_x = x - CAP_EDGE - PLATE_GAP - TOP_PAD_TM1 / 2 if outward < 0 else \
            x + CAP_SIDE + CAP_EDGE + PLATE_GAP + TOP_PAD_TM1 / 2
        kit.stack(top, layout, plate_x, mid_y, "Metal3", "Metal5")
        tie_top(x, stack_x, outward)
        box("Metal3", min(plate_x, stack_x) - kit.STACK_PAD / 2, mid_y - kit.STACK_PAD / 2,
            max(plate_x, stack_x) + kit.STACK_PAD / 2, mid_y + kit.STACK_PAD / 2)
        box("Metal3", stack_x - RISER / 2, min(0.0, mid_y), stack_x + RISER / 2, max(0.0, mid_y))
        if side > 0:
            kit.stack(top, layout, stack_x, 0.0, "Metal1", "Metal3")

    # ------------------------------------------------------------------------------------------------
    # Left field: what each riser joins
    # ------------------------------------------------------------------------------------------------
    for net, slot in zip(INNER_GATES_N, inner.gate_n):
        field_taps[net].append((inner.y(slot), net))
    for net, slot in zip(INNER_GATES_P, inner.gate_p):
        field_taps[net].append((inner.y(slot), net))
    field_taps["PH1"].append((outer.y(outer.gate_n[0]), "PH1"))
    field_taps["PH1B"].append((outer.y(outer.gate_p[0]), "PH1B"))
    field_taps["VCM"].append((inner.y(inner.middle[VCM]), "VCM"))
    field_taps["AVDD"] += [(inner.ntap_y(), None), (outer.ntap_y(), None)]
    field_taps["VSS"].append((outer.origin, None))
    reach(outer.y(outer.middle[S1_IN]), nets["in"], VIA_PAD / 2)
    kit.pin(top, layout, "Metal2", nets["in"], 0.0, outer.y(outer.middle[S1_IN]) - TRACK / 2, PIN_LENGTH,
            outer.y(outer.middle[S1_IN]) + TRACK / 2)

    if side > 0:
        field_taps["VSS"].append((0.0, None))
        for net, slot in list(zip(INNER_GATES_N, inner.gate_n)) + list(zip(INNER_GATES_P, inner.gate_p)) + \
                [("VCM", inner.middle[VCM])]:
            y = inner.y(slot)
            reach(y, net, VIA_PAD / 2)
            kit.pin(top, layout, "Metal2", net, 0.0, y - TRACK / 2, PIN_LENGTH, y + TRACK / 2)
        rail = inner.ntap_y()
        kit.pin(top, layout, "Metal1", "AVDD", 0.0, rail - NTAP_HEIGHT / 2 + RAIL_INSET, PIN_LENGTH,
                rail + NTAP_HEIGHT / 2 - RAIL_INSET)
        kit.pin(top, layout, "Metal1", "VSS", 0.0, -TIE_HEIGHT / 2 + RAIL_INSET, PIN_LENGTH,
                TIE_HEIGHT / 2 - RAIL_INSET)

for net, taps in field_taps.items():
    x = field_x[net]
    ys = [y for y, _ in taps]
    box("Metal3", x - RISER / 2, min(ys) - kit.STACK_PAD / 2, x + RISER / 2, max(ys) + kit.STACK_PAD / 2)
    for y, track in taps:
        if track is None:
            kit.stack(top, layout, x, y, "Metal1", "Metal3")
        else:
            square("Via2", x, y, VIA)
            reach(y, track, x)

draw_tracks()

kit.write(layout, OUT)
bounds = top.dbbox()
print(f"kaus2d_swnet: {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.width() * bounds.height():.0f} um2")

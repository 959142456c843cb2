# ----------------------------------------------------------------------------------------------------
# kaus2d_cmfb.py  Switched-capacitor CMFB layout, mirrored about the pair axis
# ----------------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ----------------------------------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------------------------------
CAP_SIDE       = 11.5    # MIM square, C_C and C_S alike
CAP_EDGE       = 0.6     # Metal5 bottom plate beyond the MIM (PCell)
CAP_PLATE      = 0.08    # TopMetal1 plate inside the MIM (PCell)
CAP_GAP        = 3.0     # MIM to MIM across the axis: a 1.64 um TopMetal1 strap 0.68 um from each MIM

DEVICE_WIDTH   = 1.13    # Activ of an HV MOS with one gate of 0.45 um
STRIPE_NEAR    = 0.15    # centres of its source and drain Metal1 from its Activ edge
STRIPE_FAR     = 0.98
STRIPE         = 0.16
GATE_CENTRE    = 0.565
GATE_LENGTH    = 0.45
POLY_REACH     = 0.57    # gate poly beyond the Activ to hold its contact (Cnt.e 0.14)
CONTACT        = 0.16
CONTACT_OFFSET = 0.42    # contact centre beyond the Activ
STUB_START     = 0.29    # Metal1 gate stub end beyond the Activ, 0.05 past the contact
COLUMN_PITCH   = 1.6
AXIS_GAP       = 1.2     # between the two centre columns, for the SB and CMC risers

TRACK          = 0.26    # Metal2 track width
TRACK_PITCH    = 0.52
VIA            = 0.19
VIA_PAD        = 0.29    # Metal1 around Via1 on a stripe or gate stub
STACK_PAD      = 0.38    # Metal2 to Metal5 around a stacked via (minimum area 0.144 um2)
RISER          = 0.30    # Metal3
TOP_PAD_M5     = 0.62
TOP_PAD_TM1    = 1.64
PLATE_JOIN     = 0.5     # TopMetal1 strap overlap onto each top plate
PAD_CLEAR      = 0.3     # axis Metal5 pads to the bottom plates

# rows of the switch block, from its bottom edge
TIE_HEIGHT     = 0.6     # ptap1
TIE_INSET      = 0.3     # ptap1 ends inside the block
RAIL_INSET     = 0.1     # Metal1 rails inside the tie Activ
NMOS_GATE_ROWS = 1.0     # first gate track centre
NMOS_BASE      = 2.9     # NMOS Activ bottom
MIDDLE_FIRST   = 2.4     # first source/drain track above the NMOS Activ bottom
PMOS_CLEARANCE = 0.45    # widest PMOS Activ above the last source/drain track
PMOS_GATE_ROWS = 0.9     # first PMOS gate track above the PMOS Activ top
NTAP_OFFSET    = 2.35    # ntap1 Activ above the PMOS Activ top
NTAP_HEIGHT    = 1.0     # NBL.a
WELL_MARGIN    = 0.62
OXIDE_MARGIN   = 0.3
PSD_MARGIN     = 0.4     # pSD.i1
BLOCK_CLEAR    = 0.3     # caps to switch block
RISER_OUTSET   = 0.6     # edge risers beyond the outermost Activ
PIN_ROOM       = 1.0     # track ends beyond the edge risers
PIN_LENGTH     = 0.6
PLATE_PIN      = 1.0     # Metal5 pins along the top margin of the C_C bottom plates

# ----------------------------------------------------------------------------------------------------
# Columns, from the axis outward: (NMOS gate, NMOS w, PMOS gate, PMOS w, inner net, outer net)
# ----------------------------------------------------------------------------------------------------
CENTRE_LEFT = [
    ("PH1", 1.0, None, 0, "CMC", "SB"),        # MN1C
    ("PRE", 1.0, None, 0, "SB", "VCMREF"),     # MN3C
]
CENTRE_RIGHT = [
    ("PRE", 1.0, None, 0, "CMC", "VCMREF"),    # MN4C
    ("PH2", 1.0, None, 0, "SB", "VCMREF"),     # MN2C
]
GATE_PAIRS_P_SIDE = [
    ("PH1", 1.0, "PH1B", 2.0, "SPA", "OUTP"),  # MN1A, MP1A
    ("PH2", 1.0, "PH2B", 2.0, "SPA", "VCM"),   # MN2A, MP2A
    ("PRE", 1.0, "PREB", 2.0, "VCM", "SPA"),   # MN3A, MP3A
    ("PRE", 2.0, "PREB", 4.0, "VCM", "OUTP"),  # MN4A, MP4A
]
MIRROR_NET = {"SPA": "SNA", "OUTP": "OUTN"}

NMOS_GATES = ["PRE", "PH2", "PH1"]           # bottom up
PMOS_GATES = ["PH1B", "PH2B", "PREB"]
MIDDLE = [("SPA", "SB", "SNA"), ("VCM",), ("VCMREF",), ("OUTP", "CMC", "OUTN")]


def main(path):
    layout, top = kit.new_layout("kaus2d_cmfb")

    def box(name, x, y, width, height):
        kit.rect(top, layout, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # ------------------------------------------------------------------------------------------------
    # Vertical plan
    # ------------------------------------------------------------------------------------------------
    cs_base = CAP_EDGE
    block = cs_base + CAP_SIDE + CAP_EDGE + BLOCK_CLEAR
    nmos_gate_y = {net: block + NMOS_GATE_ROWS + k * TRACK_PITCH for k, net in enumerate(NMOS_GATES)}
    nmos_y = block + NMOS_BASE
    track_y = {}
    for k, nets in enumerate(MIDDLE):
        for net in nets:
            track_y[net] = nmos_y + MIDDLE_FIRST + k * TRACK_PITCH
    widest_pmos = max(column[3] for column in GATE_PAIRS_P_SIDE)
    pmos_top = track_y["OUTP"] + PMOS_CLEARANCE + widest_pmos
    pmos_gate_y = {net: pmos_top + PMOS_GATE_ROWS + k * TRACK_PITCH for k, net in enumerate(PMOS_GATES)}
    ntap_y = pmos_top + NTAP_OFFSET
    well_top = ntap_y + NTAP_HEIGHT + WELL_MARGIN
    cc_base = well_top + BLOCK_CLEAR + CAP_EDGE

    # ------------------------------------------------------------------------------------------------
    # Columns: positions and nets, P side on the left
    # ------------------------------------------------------------------------------------------------
    columns = []
    for side, centre in ((-1, CENTRE_LEFT), (1, CENTRE_RIGHT)):
        pairs = GATE_PAIRS_P_SIDE
        if side > 0:
            pairs = [row[:4] + tuple(MIRROR_NET.get(net, net) for net in row[4:]) for row in pairs]
        for k, row in enumerate(centre + pairs):
            near = AXIS_GAP / 2 + k * COLUMN_PITCH
            left = near if side > 0 else -near - DEVICE_WIDTH
            columns.append((side, left) + row)

    last = len(CENTRE_LEFT) + len(GATE_PAIRS_P_SIDE) - 1
    outermost = AXIS_GAP / 2 + last * COLUMN_PITCH + DEVICE_WIDTH
    riser_x = outermost + RISER_OUTSET
    half = riser_x + PIN_ROOM

    # ------------------------------------------------------------------------------------------------
    # Capacitors: C_C above the switches, C_S below, P side on the left
    # ------------------------------------------------------------------------------------------------
    cap = kit.device(layout, "cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    for base in (cs_base, cc_base):
        kit.place(top, cap, -CAP_GAP / 2 - CAP_SIDE, base)
        kit.place(top, cap, CAP_GAP / 2, base)

    # top plates joined across the axis: SB at the top of C_S, CMC at the bottom of C_C
    join = CAP_GAP / 2 + PLATE_JOIN
    sb_y = cs_base + CAP_SIDE + CAP_EDGE + PAD_CLEAR + TOP_PAD_M5 / 2
    cmc_y = cc_base - CAP_EDGE - PAD_CLEAR - TOP_PAD_M5 / 2
    sb_join = cs_base + CAP_SIDE - CAP_PLATE - TOP_PAD_TM1
    cmc_join = cc_base + CAP_PLATE + TOP_PAD_TM1
    kit.rect(top, layout, "TopMetal1", -join, sb_join, join, sb_join + TOP_PAD_TM1)
    kit.rect(top, layout, "TopMetal1", -TOP_PAD_TM1 / 2, sb_join, TOP_PAD_TM1 / 2, sb_y)
    kit.rect(top, layout, "TopMetal1", -join, cmc_join - TOP_PAD_TM1, join, cmc_join)
    kit.rect(top, layout, "TopMetal1", -TOP_PAD_TM1 / 2, cmc_y, TOP_PAD_TM1 / 2, cmc_join)
    kit.stack(top, layout, 0, sb_y, "Metal3", "TopMetal1")
    kit.stack(top, layout, 0, cmc_y, "Metal3", "TopMetal1")

    # bottom plates taken down in their Metal5 margin, at the edge risers
    spa_y = cs_base + CAP_SIDE + CAP_EDGE / 2
    outp_y = cc_base - CAP_EDGE / 2
    for side in (-1, 1):
        kit.stack(top, layout, side * riser_x, spa_y, "Metal3", "Metal5")
        kit.stack(top, layout, side * riser_x, outp_y, "Metal3", "Metal5")

    # ------------------------------------------------------------------------------------------------
    # Ties, wells and implants
    # ------------------------------------------------------------------------------------------------
    ptap_length = 2 * (half - TIE_INSET)
    ntap_length = 2 * (half - WELL_MARGIN)
    kit.place(top, kit.device(layout, "ptap1", w=f"{ptap_length:.2f}u", l=f"{TIE_HEIGHT}u"),
              -half + TIE_INSET, block)
    kit.place(top, kit.device(layout, "ntap1", w=f"{ntap_length:.2f}u", l=f"{NTAP_HEIGHT}u"),
              -half + WELL_MARGIN, ntap_y)
    vss_rail = (block + RAIL_INSET, block + TIE_HEIGHT - RAIL_INSET)
    avdd_rail = (ntap_y + RAIL_INSET, ntap_y + NTAP_HEIGHT - RAIL_INSET)
    for low, high in (vss_rail, avdd_rail):
        kit.rect(top, layout, "Metal1", -half, low, half, high)
    pmos_bottom = pmos_top - widest_pmos
    kit.rect(top, layout, "NWell", -half, pmos_bottom - WELL_MARGIN, half, well_top)
    kit.rect(top, layout, "pSD", -outermost - PSD_MARGIN, pmos_bottom - PSD_MARGIN,
             outermost + PSD_MARGIN, pmos_top + PSD_MARGIN)
    kit.rect(top, layout, "ThickGateOx", -half - OXIDE_MARGIN, block - OXIDE_MARGIN,
             half + OXIDE_MARGIN, well_top + OXIDE_MARGIN)

    # ------------------------------------------------------------------------------------------------
    # Switches
    # ------------------------------------------------------------------------------------------------
    nmos = {w: kit.device(layout, "nmosHV", w=f"{w}u", l=f"{GATE_LENGTH}u", ng="1")
            for w in {column[3] for column in columns}}
    pmos = {w: kit.device(layout, "pmosHV", w=f"{w}u", l=f"{GATE_LENGTH}u", ng="1")
            for w in {column[5] for column in columns if column[4]}}
    stripe_x = {}
    for side, left, gate_n, width_n, gate_p, width_p, inner, outer in columns:
        kit.place(top, nmos[width_n], left, nmos_y)
        inner_x = left + (STRIPE_FAR if side < 0 else STRIPE_NEAR)
        outer_x = left + (STRIPE_NEAR if side < 0 else STRIPE_FAR)
        gate_x = left + GATE_CENTRE

        # gate contact below the NMOS, stub down to its track
        kit.rect(top, layout, "GatPoly", gate_x - GATE_LENGTH / 2, nmos_y - POLY_REACH,
                 gate_x + GATE_LENGTH / 2, nmos_y)
        box("Cont", gate_x, nmos_y - CONTACT_OFFSET, CONTACT, CONTACT)
        kit.rect(top, layout, "Metal1", gate_x - VIA_PAD / 2, nmos_gate_y[gate_n] - VIA_PAD / 2,
                 gate_x + VIA_PAD / 2, nmos_y - STUB_START)
        box("Via1", gate_x, nmos_gate_y[gate_n], VIA, VIA)

        if gate_p:
            kit.place(top, pmos[width_p], left, pmos_top - width_p)
            kit.rect(top, layout, "GatPoly", gate_x - GATE_LENGTH / 2, pmos_top,
                     gate_x + GATE_LENGTH / 2, pmos_top + POLY_REACH)
            box("Cont", gate_x, pmos_top + CONTACT_OFFSET, CONTACT, CONTACT)
            kit.rect(top, layout, "Metal1", gate_x - VIA_PAD / 2, pmos_top + STUB_START,
                     gate_x + VIA_PAD / 2, pmos_gate_y[gate_p] + VIA_PAD / 2)
            box("Via1", gate_x, pmos_gate_y[gate_p], VIA, VIA)

        # source and drain stripes: through to the PMOS in a gate pair, else up to their track
        for x, net in ((inner_x, inner), (outer_x, outer)):
            y = track_y[net]
            end = pmos_top - width_p if gate_p else y + VIA_PAD / 2
            kit.rect(top, layout, "Metal1", x - STRIPE / 2, nmos_y + width_n, x + STRIPE / 2, end)
            box("Metal1", x, y, VIA_PAD, VIA_PAD)
            box("Via1", x, y, VIA, VIA)
            stripe_x.setdefault(net, []).append(x)

    # ------------------------------------------------------------------------------------------------
    # Risers: bottom plates at the edges, SB and CMC on the axis
    # ------------------------------------------------------------------------------------------------
    risers = [(-riser_x, spa_y, "SPA"), (riser_x, spa_y, "SNA"), (-riser_x, outp_y, "OUTP"),
              (riser_x, outp_y, "OUTN"), (0, sb_y, "SB"), (0, cmc_y, "CMC")]
    for x, y, net in risers:
        end = track_y[net]
        kit.rect(top, layout, "Metal3", x - RISER / 2, min(y, end) - STACK_PAD / 2,
                 x + RISER / 2, max(y, end) + STACK_PAD / 2)
        box("Via2", x, end, VIA, VIA)
        stripe_x[net].append(x)

    # ------------------------------------------------------------------------------------------------
    # Metal2 tracks
    # ------------------------------------------------------------------------------------------------
    reach = VIA_PAD / 2
    for net, xs in stripe_x.items():
        if net in ("VCM", "VCMREF"):
            xs = xs + [-half + reach, half - reach]
        kit.rect(top, layout, "Metal2", min(xs) - reach, track_y[net] - TRACK / 2,
                 max(xs) + reach, track_y[net] + TRACK / 2)
    for y in list(nmos_gate_y.values()) + list(pmos_gate_y.values()):
        kit.rect(top, layout, "Metal2", -half, y - TRACK / 2, half, y + TRACK / 2)

    # ------------------------------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------------------------------
    pin_end = -half + PIN_LENGTH
    for net, y in list(nmos_gate_y.items()) + list(pmos_gate_y.items()) + \
            [("VCM", track_y["VCM"]), ("VCMREF", track_y["VCMREF"])]:
        kit.pin(top, layout, "Metal2", net, -half, y - TRACK / 2, pin_end, y + TRACK / 2)
    kit.pin(top, layout, "Metal1", "VSS", -half, vss_rail[0], pin_end, vss_rail[1])
    kit.pin(top, layout, "Metal1", "AVDD", -half, avdd_rail[0], pin_end, avdd_rail[1])
    kit.pin(top, layout, "TopMetal1", "CMC", -TOP_PAD_TM1 / 2, cmc_y - TOP_PAD_TM1 / 2,
            TOP_PAD_TM1 / 2, cmc_y + TOP_PAD_TM1 / 2)
    plate_centre = CAP_GAP / 2 + CAP_SIDE / 2
    plate_top = cc_base + CAP_SIDE + CAP_EDGE
    for side, net in ((-1, "OUTP"), (1, "OUTN")):
        kit.pin(top, layout, "Metal5", net, side * plate_centre - PLATE_PIN / 2,
                plate_top - CAP_EDGE / 2, side * plate_centre + PLATE_PIN / 2, plate_top)

    kit.write(layout, path)
    return top.dbbox()


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
bounds = main(globals().get("out") or os.path.join(ROOT, "build", "gds", "kaus2d_cmfb.gds"))
area = bounds.width() * bounds.height()
print(f"kaus2d_cmfb: {bounds.width():.2f} x {bounds.height():.2f} um, {area:.0f} um2")

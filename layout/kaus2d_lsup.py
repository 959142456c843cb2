# ----------------------------------------------------------------------------------------------------
# kaus2d_lsup.py  DVDD to AVDD level shifter in two gate rows
# ----------------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ----------------------------------------------------------------------------------------------------
# Device sizes: W, L (um)
# ----------------------------------------------------------------------------------------------------
PULL_DOWN     = (6.0, 0.45)    # MN1, MN2
LOAD          = (0.5, 1.0)     # MP1, MP2
OUT_N         = (2.0, 0.45)    # MN3, MN4
OUT_P         = (5.0, 0.45)    # MP3, MP4

OUT = os.path.abspath(globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                           "..", "build", "gds", "kaus2d_lsup.gds"))

layout, top = kit.new_layout("kaus2d_lsup")
rows = kit.GateRows(layout, top)

# ----------------------------------------------------------------------------------------------------
# Rows: the latch pair on the input side, the output inverters by their pins
# ----------------------------------------------------------------------------------------------------
rows.row("nmosHV", [
    [(*PULL_DOWN, "VSS", "n1", "IN"),         # MN1
     (*PULL_DOWN, "VSS", "n2", "INB")],       # MN2
    [(*OUT_N, "VSS", "OUT", "n1"),            # MN3
     (*OUT_N, "VSS", "OUTB", "n2")],          # MN4
])
rows.row("pmosHV", [
    [(*LOAD, "AVDD", "n1", "n2"),             # MP1
     (*LOAD, "AVDD", "n2", "n1")],            # MP2
    [(*OUT_P, "AVDD", "OUT", "n1"),           # MP3
     (*OUT_P, "AVDD", "OUTB", "n2")],         # MP4
])

# ----------------------------------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------------------------------
for net in ("IN", "INB", "AVDD", "VSS"):
    rows.port(net, "left")
for net in ("OUT", "OUTB"):
    rows.port(net, "right")

rows.draw()
kit.write(layout, OUT)
bounds = top.dbbox()
print(f"kaus2d_lsup: {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.width() * bounds.height():.0f} um2")

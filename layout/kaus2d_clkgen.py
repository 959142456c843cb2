# ----------------------------------------------------------------------------------------------------
# kaus2d_clkgen.py  Three-phase clock generator in two gate rows
# ----------------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ----------------------------------------------------------------------------------------------------
# Device sizes: NMOS W, PMOS W, L (um)
# ----------------------------------------------------------------------------------------------------
LOGIC         = (1.0, 2.5, 0.45)     # CK, SE, A1, E1, E2, P3, B1, B2, Q3, Q4
NOR_N         = (1.0, 0.45)          # MNNA*, MNNB*
NOR_P         = (3.0, 0.45)          # MPNA*, MPNB*, series
NAND          = (2.0, 2.5, 0.45)     # MNND*, MPND*
EARLY_DELAY   = (0.5, 1.25, 2.15)    # D1, D2
FEEDBACK      = (0.5, 1.25, 3.5)     # F1, F2, G1, G2
SMALL         = (0.5, 1.25, 0.45)    # E3, E4
PH1B_DRIVER   = (4.0, 10.0, 0.45)    # P2
PH1_DRIVER    = (2.0, 5.0, 0.45)     # P4
PH2B_DRIVER   = (2.0, 5.0, 0.45)     # Q2

OUT = os.path.abspath(globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                           "..", "build", "gds", "kaus2d_clkgen.gds"))

layout, top = kit.new_layout("kaus2d_clkgen")
rows = kit.GateRows(layout, top)


def inverter(size, output, input_):
    """The NMOS and PMOS of one inverter, as row entries."""
    n_width, p_width, length = size
    return (n_width, length, "VSS", output, input_), (p_width, length, "AVDD", output, input_)


def groups(*lists):
    """Inverter pairs by group, split into the NMOS row and the PMOS row."""
    return [[pair[0] for pair in group] for group in lists], [[pair[1] for pair in group] for group in lists]


# ----------------------------------------------------------------------------------------------------
# Inverters
# ----------------------------------------------------------------------------------------------------
inputs = [inverter(LOGIC, "ckb", "CLKH"),                # CK
          inverter(LOGIC, "senb", "SEN")]                # SE
ph1_drivers = [inverter(SMALL, "PH1E", "e2"),            # E4
               inverter(LOGIC, "PH1EB", "e"),            # E2
               inverter(PH1B_DRIVER, "PH1B", "p1"),      # P2
               inverter(PH1_DRIVER, "PH1", "p2")]        # P4
ph1_feedback = [inverter(FEEDBACK, "f1n", "PH1"),        # F1
                inverter(FEEDBACK, "f1", "f1n")]         # F2
early = [inverter(SMALL, "e2", "e"),                     # E3
         inverter(LOGIC, "p2", "p1")]                    # P3
delay = [inverter(EARLY_DELAY, "edn", "d1"),             # D2
         inverter(EARLY_DELAY, "d1", "en"),              # D1
         inverter(LOGIC, "e", "en"),                     # E1
         inverter(LOGIC, "en", "a")]                     # A1
ph2_chain = [inverter(LOGIC, "bn", "b"),                 # B1
             inverter(LOGIC, "z2", "bn"),                # B2
             inverter(LOGIC, "q2", "z2")]                # Q3
ph2_feedback = [inverter(FEEDBACK, "f2", "f2n"),         # G2
                inverter(FEEDBACK, "f2n", "PH2")]        # G1
ph2_drivers = [inverter(LOGIC, "PH2", "q2"),             # Q4
               inverter(PH2B_DRIVER, "PH2B", "z2")]      # Q2
(n_ph1_drivers, n_ph1_feedback, n_early, n_delay, n_inputs, n_ph2_chain, n_ph2_feedback, n_ph2_drivers), \
    (p_ph1_drivers, p_ph1_feedback, p_early, p_delay, p_inputs, p_ph2_chain, p_ph2_feedback, p_ph2_drivers) = \
    groups(ph1_drivers, ph1_feedback, early, delay, inputs, ph2_chain, ph2_feedback, ph2_drivers)

# ----------------------------------------------------------------------------------------------------
# Latch and NAND gates
# ----------------------------------------------------------------------------------------------------
# NOR3 latch: parallel NMOS, series PMOS from AVDD in input order.
n_latch = [(*NOR_N, "VSS", "a", "ckb"),                  # MNNAa
           (*NOR_N, "VSS", "a", "f2"),                   # MNNAb
           (*NOR_N, "VSS", "a", "senb"),                 # MNNAc
           (*NOR_N, "VSS", "b", "CLKH"),                 # MNNBa
           (*NOR_N, "VSS", "b", "f1"),                   # MNNBb
           (*NOR_N, "VSS", "b", "senb")]                 # MNNBc
p_latch = [(*NOR_P, "AVDD", "nas1", "ckb"),              # MPNAa
           (*NOR_P, "nas1", "nas2", "f2"),               # MPNAb
           (*NOR_P, "nas2", "a", "senb"),                # MPNAc
           (*NOR_P, "AVDD", "nbs1", "CLKH"),             # MPNBa
           (*NOR_P, "nbs1", "nbs2", "f1"),               # MPNBb
           (*NOR_P, "nbs2", "b", "senb")]                # MPNBc
n_nand = [(NAND[0], NAND[2], "VSS", "nds", "edn"),       # MNNDb
          (NAND[0], NAND[2], "nds", "p1", "en")]         # MNNDa
p_nand = [(NAND[1], NAND[2], "AVDD", "p1", "edn"),       # MPNDb
          (NAND[1], NAND[2], "AVDD", "p1", "en")]        # MPNDa

# ----------------------------------------------------------------------------------------------------
# Rows: the latch in the centre, each phase's chain and drivers towards its own pins
# ----------------------------------------------------------------------------------------------------
# The ph1 side (left) keeps the early-phase chain E3, P3, NAND, D2, D1 together. Each feedback
# pair sits beside the driver that it senses, so PH1 and PH2 stay short and the long return runs
# on f1 and f2, where it only widens the non-overlap gaps.
rows.row("nmosHV", [n_ph1_drivers, n_ph1_feedback, n_early + n_nand + n_delay, n_latch + n_inputs, n_ph2_chain,
                    n_ph2_feedback, n_ph2_drivers])
rows.row("pmosHV", [p_ph1_drivers, p_ph1_feedback, p_early + p_nand + p_delay, p_latch + p_inputs, p_ph2_chain,
                    p_ph2_feedback, p_ph2_drivers])

# ----------------------------------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------------------------------
for net in ("PH1E", "PH1EB", "PH1B", "PH1", "CLKH", "SEN", "AVDD", "VSS"):
    rows.port(net, "left")
for net in ("PH2", "PH2B"):
    rows.port(net, "right")

rows.draw()
kit.write(layout, OUT)
bounds = top.dbbox()
print(f"kaus2d_clkgen: {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.width() * bounds.height():.0f} um2, "
      f"{rows.n_tracks} + {rows.p_tracks} tracks")

#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# rules.py  Latch-up tie distance and wide-metal spacing checks
# ----------------------------------------------------------------------------------------------------
import math
import os
import sys
from collections import namedtuple

import klayout.db as db

# ----------------------------------------------------------------------------------------------------
# Layers and limits
# ----------------------------------------------------------------------------------------------------
ACTIV        = (1, 0)
CONT         = (6, 0)
NSD_BLOCK    = (7, 21)
PSD          = (14, 0)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)

TIE_REACH    = 20.0    # um, LU.b
DISC_SIDES   = 256
TOLERANCE    = 0.005   # um, bisection step of the reported tie distance

WideRule = namedtuple("WideRule", "name metal layer width run space")
WIDE_RULES = [
    WideRule("M1.e",   "Metal1",    (8, 0),   0.30,  1.0,  0.22),
    WideRule("M1.f",   "Metal1",    (8, 0),   10.0,  10.0, 0.60),
    WideRule("M2.e",   "Metal2",    (10, 0),  0.39,  1.0,  0.24),
    WideRule("M2.f",   "Metal2",    (10, 0),  10.0,  10.0, 0.60),
    WideRule("M3.e",   "Metal3",    (30, 0),  0.39,  1.0,  0.24),
    WideRule("M3.f",   "Metal3",    (30, 0),  10.0,  10.0, 0.60),
    WideRule("M4.e",   "Metal4",    (50, 0),  0.39,  1.0,  0.24),
    WideRule("M4.f",   "Metal4",    (50, 0),  10.0,  10.0, 0.60),
    WideRule("M5.e",   "Metal5",    (67, 0),  0.39,  1.0,  0.24),
    WideRule("M5.f",   "Metal5",    (67, 0),  10.0,  10.0, 0.60),
    WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0,   50.0, 5.0),
]
RULE_NAMES = ["LU.b"] + [rule.name for rule in WIDE_RULES]

Violation = namedtuple("Violation", "rule x y value text")


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------------------------------
def load(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: holds no cell")
    if len(tops) > 1:
        raise LayoutError(f"{path}: has {len(tops)} top cells ({', '.join(c.name for c in tops)}), "
                          "expected one")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def um(layout, value):
    return int(round(value / layout.dbu))


# ----------------------------------------------------------------------------------------------------
# LU.b: N+ Activ within 20 um of a substrate tie
# ----------------------------------------------------------------------------------------------------
def disc(radius):
    """A 256-gon inside the circle of this radius (dbu), so a reach is never overstated.

    Its vertices are truncated towards the centre. Its sides then lie at least
    radius * cos(pi / 256) - sqrt(2) dbu from the centre, and a point can be flagged
    at most 3 nm inside 20 um (1 nm database unit). The axis vertices are exact, so
    a Manhattan N+ edge at exactly 20 um passes.
    """
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       int(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(disc(radius))


def tie_distance(piece, ties, lower, step):
    """Bisect for the radius (dbu) that first covers the piece; returns it and the last spot left."""
    upper = 2 * lower
    while not (piece - reach(ties, upper)).is_empty():
        lower, upper = upper, 2 * upper
    while upper - lower > step:
        middle = (lower + upper) // 2
        if (piece - reach(ties, middle)).is_empty():
            upper = middle
        else:
            lower = middle
    return upper, (piece - reach(ties, lower)).bbox().center()


def latchup(layout, top):
    # Derived as the kit's deck does (ihp-sg13g2.drc, pwell, nactiv, ptap, nact_fet): N+ is Activ
    # outside pSD and nSD:block, PWell is everything outside NWell and PWell:block. The nSD drawing,
    # ThickGateOx and nBuLay take no part, so the nmosHV devices are checked as well. A tie must
    # also hold a contact here, which the deck does not ask.
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    no_pwell = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    nplus = ((activ - psd - flat(layout, top, NSD_BLOCK)) - no_pwell).merged()
    ties = ((activ & psd) - no_pwell).overlapping(flat(layout, top, CONT))
    limit = um(layout, TIE_REACH)

    if nplus.is_empty():
        return []
    if ties.is_empty():
        x, y = (c * layout.dbu for c in (nplus.bbox().center().x, nplus.bbox().center().y))
        return [Violation("LU.b", x, y, math.inf,
                          f"LU.b {top.name}: N+ at ({x:.2f}, {y:.2f}) um lies without bound "
                          f"from the nearest substrate tie, as the cell has none "
                          f"(at most {TIE_REACH:g} um)")]

    violations = []
    for polygon in (nplus - reach(ties, limit)).merged().each():
        distance, spot = tie_distance(db.Region(polygon), ties, limit, max(1, um(layout, TOLERANCE)))
        x, y, value = spot.x * layout.dbu, spot.y * layout.dbu, distance * layout.dbu
        violations.append(Violation("LU.b", x, y, value,
                                    f"LU.b {top.name}: N+ at ({x:.2f}, {y:.2f}) um lies {value:.2f} um "
                                    f"from the nearest substrate tie (at most {TIE_REACH:g} um)"))
    return violations


# ----------------------------------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------------------------------
def wide_space(layout, top, rule):
    # The wide part of a shape is what an opening by half the width threshold keeps, so only
    # stretches wider than the threshold count. The run is the common projection of a wide edge
    # and the facing edge, taken edge by edge. Both inputs hold the whole layer, so a notch
    # within one polygon is measured too. Shielding is off because with it KLayout misses
    # such a notch, the wide part's edges lying on the metal's own.
    metal = flat(layout, top, rule.layer).merged()
    half = um(layout, rule.width / 2)
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.separation_check(wide, um(layout, rule.space), False, db.Region.Projection, None,
                                   um(layout, rule.run) + 1, None, False)

    violations, seen = [], set()
    for pair in pairs.each():
        key = (str(pair.bbox()), pair.distance())
        if key in seen:
            continue
        seen.add(key)
        centre = pair.bbox().center()
        x, y = centre.x * layout.dbu, centre.y * layout.dbu
        space = pair.distance() * layout.dbu
        run = min(pair.first.length(), pair.second.length()) * layout.dbu
        violations.append(Violation(rule.name, x, y, space,
                                    f"{rule.name} {top.name}: {rule.metal} at ({x:.2f}, {y:.2f}) um "
                                    f"is {space:.3f} um from a line wider than {rule.width:g} um over "
                                    f"a run of {run:.2f} um (at least {rule.space:g} um)"))
    return violations


# ----------------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------------
def check(path):
    layout, top = load(path)
    found = {"LU.b": latchup(layout, top)}
    for rule in WIDE_RULES:
        found[rule.name] = wide_space(layout, top, rule)
    return top.name, found


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    status, summary = 0, []
    for path in paths:
        try:
            name, found = check(path)
        except LayoutError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            summary.append(f"summary {path}: not checked")
            status = 2
            continue
        for rule in RULE_NAMES:
            for violation in found[rule]:
                print(violation.text)
            count = len(found[rule])
            summary.append(f"summary {path} {name} {rule}: "
                           + ("clean" if count == 0 else f"{count} violation{'s' * (count > 1)}"))
            if count and status == 0:
                status = 1

    print("\n".join(summary))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

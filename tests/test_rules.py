# ----------------------------------------------------------------------------------------------------
# test_rules.py  Known-answer tests of layout/rules.py
# ----------------------------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

import rules

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "rules.py")

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


# ----------------------------------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------------------------------
def gds(tmp_path, shapes, name="probe"):
    """Writes one top cell holding (layer, box in um) pairs and returns its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for spec, box in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


def found(path, rule):
    _, violations = rules.check(path)
    return violations[rule]


def tie(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]
    if contact:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        shapes.append((CONT, (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)))
    return shapes


def run(*paths):
    env = dict(os.environ, PYTHONPYCACHEPREFIX="/tmp")
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True, env=env)


# ----------------------------------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------------------------------
# The tie spans x 0..1 um, so an N+ strip ending at x = 1 + d has its far edge d um away.
@pytest.mark.parametrize("far, flagged", [(20.0, False), (19.99, False), (20.01, True), (10.5, False),
                                          (41.0, True)])
def test_lu_b_straight(tmp_path, far, flagged):
    path = gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (1.5, 0, 1 + far, 1))])
    violations = found(path, "LU.b")
    assert bool(violations) == flagged
    if flagged:
        assert len(violations) == 1
        assert violations[0].value == pytest.approx(far, abs=0.01)
        assert violations[0].x == pytest.approx(1 + far, abs=0.02)


# The far corner sits on the diagonal from the tie corner, so a square reach would pass it.
@pytest.mark.parametrize("distance, flagged", [(19.99, False), (20.01, True)])
def test_lu_b_is_euclidean(tmp_path, distance, flagged):
    a = distance / math.sqrt(2)
    path = gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (1 + a - 2, 1 + a - 2, 1 + a, 1 + a))])
    violations = found(path, "LU.b")
    assert bool(violations) == flagged
    if flagged:
        assert violations[0].value == pytest.approx(distance, abs=0.01)


# The worst point is reported whichever N+ is drawn first, and each far area on its own line.
@pytest.mark.parametrize("far_first", [True, False])
def test_lu_b_picks_the_far_area(tmp_path, far_first):
    near, far = (ACTIV, (2, 0, 15, 1)), (ACTIV, (2, 5, 26, 6))
    areas = [far, near] if far_first else [near, far]
    violations = found(gds(tmp_path, tie(0, 0, 1, 1) + areas), "LU.b")
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(math.hypot(25, 5), abs=0.01)
    assert (violations[0].x, violations[0].y) == pytest.approx((26, 6), abs=0.05)


@pytest.mark.parametrize("far_first", [True, False])
def test_lu_b_reports_each_far_area(tmp_path, far_first):
    areas = [(ACTIV, (2, 0, 30, 1)), (ACTIV, (-40, 0, -2, 1))]
    violations = found(gds(tmp_path, tie(0, 0, 1, 1) + areas[::1 if far_first else -1]), "LU.b")
    assert sorted(round(v.value, 2) for v in violations) == [29.0, 40.0]


# Between two ties the worst point is mid-way, not at a corner of the N+.
def test_lu_b_worst_point_between_ties(tmp_path):
    path = gds(tmp_path, tie(0, 0, 1, 1) + tie(43, 0, 44, 1) + [(ACTIV, (1.5, 0, 42.5, 1))])
    violations = found(path, "LU.b")
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(21.0, abs=0.01)
    assert violations[0].x == pytest.approx(22.0, abs=0.05)


def test_lu_b_ignores_n_plus_in_nwell(tmp_path):
    path = gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (40, 0, 45, 1)), (NWELL, (39, -1, 46, 2))])
    assert found(path, "LU.b") == []


@pytest.mark.parametrize("bad_tie", ["no contact", "in nwell"])
def test_lu_b_tie_must_count(tmp_path, bad_tie):
    near_tie = tie(30, 0, 31, 1, contact=bad_tie == "in nwell")
    if bad_tie == "in nwell":
        near_tie.append((NWELL, (29, -1, 32, 2)))
    path = gds(tmp_path, tie(0, 0, 1, 1) + near_tie + [(ACTIV, (25, 0, 28, 1))])
    violations = found(path, "LU.b")
    assert len(violations) == 1
    assert violations[0].value == pytest.approx(27.0, abs=0.01)


def test_lu_b_cell_without_tie(tmp_path):
    path = gds(tmp_path, tie(0, 0, 1, 1, contact=False) + [(ACTIV, (2, 0, 3, 1))])
    violations = found(path, "LU.b")
    assert len(violations) == 1 and violations[0].value == math.inf


def test_lu_b_message(tmp_path):
    path = gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 24.5, 1))], name="kaus2d_ota")
    result = run(path)
    assert result.returncode == 1
    line = [text for text in result.stdout.splitlines() if text.startswith("LU.b ")]
    assert line == ["LU.b kaus2d_ota: N+ at (24.50, 0.50) um lies 23.50 um from the nearest substrate "
                    "tie (at most 20 um)"]


# ----------------------------------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------------------------------
def pair(spec, width, space, run, wide_left=True, length=None):
    """A wide line and a 0.3 um neighbour facing it over run um, in either order along x."""
    length = length or run
    wide = (0, 0, width, length)
    neighbour = (width + space, 0, width + space + 0.3, run)
    if not wide_left:
        wide = (0.3 + space, 0, 0.3 + space + width, length)
        neighbour = (0, 0, 0.3, run)
    return [(spec, wide), (spec, neighbour)]


CASES = [
    # rule      layer       width  space  run    flagged
    ("M1.e",   METAL1,     0.31,  0.21,  1.01,  True),
    ("M1.e",   METAL1,     0.31,  0.22,  1.01,  False),
    ("M1.e",   METAL1,     0.30,  0.21,  1.01,  False),
    ("M1.e",   METAL1,     0.31,  0.21,  1.00,  False),
    ("M1.e",   METAL1,     0.62,  0.11,  2.10,  True),
    ("M3.e",   METAL3,     0.40,  0.23,  1.01,  True),
    ("M3.e",   METAL3,     0.40,  0.24,  1.01,  False),
    ("M3.e",   METAL3,     0.39,  0.23,  1.01,  False),
    ("M3.e",   METAL3,     0.40,  0.23,  1.00,  False),
    ("M2.f",   METAL2,     10.01, 0.59,  10.01, True),
    ("M2.f",   METAL2,     10.01, 0.60,  10.01, False),
    ("M2.f",   METAL2,     10.00, 0.59,  10.01, False),
    ("M2.f",   METAL2,     10.01, 0.59,  10.00, False),
    ("M2.f",   METAL2,     20.0,  0.29,  20.0,  True),
    ("TM2.bR", TOPMETAL2,  5.01,  4.99,  50.01, True),
    ("TM2.bR", TOPMETAL2,  5.01,  5.00,  50.01, False),
    ("TM2.bR", TOPMETAL2,  5.00,  4.99,  50.01, False),
    ("TM2.bR", TOPMETAL2,  5.01,  4.99,  50.00, False),
]


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("rule, spec, width, space, run, flagged", CASES)
def test_wide_space(tmp_path, rule, spec, width, space, run, flagged, wide_left):
    violations = found(gds(tmp_path, pair(spec, width, space, run, wide_left)), rule)
    assert bool(violations) == flagged
    if flagged:
        assert len(violations) == 1
        assert violations[0].value == pytest.approx(space, abs=1e-6)


def test_wide_space_only_on_its_layer(tmp_path):
    path = gds(tmp_path, pair(METAL2, 0.40, 0.23, 1.01))
    _, violations = rules.check(path)
    assert [rule for rule, found_here in violations.items() if found_here] == ["M2.e"]


# A wide line whose neighbour is only partly alongside counts the overlap as the run.
@pytest.mark.parametrize("overlap, flagged", [(1.01, True), (1.00, False)])
def test_wide_space_run_is_the_projection(tmp_path, overlap, flagged):
    shapes = [(METAL3, (0, 0, 0.4, 5)), (METAL3, (0.63, 5 - overlap, 0.93, 8))]
    assert bool(found(gds(tmp_path, shapes), "M3.e")) == flagged


# A U-shaped Metal2 polygon with 0.5 um arms and a 0.2 um slot between them.
def test_wide_space_notch(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("notch")
    outline = [(0, 0), (1.2, 0), (1.2, 3), (0.7, 3), (0.7, 0.5), (0.5, 0.5), (0.5, 3), (0, 3)]
    top.shapes(layout.layer(*METAL2)).insert(db.DPolygon([db.DPoint(x, y) for x, y in outline]))
    path = str(tmp_path / "notch.gds")
    layout.write(path)
    violations = found(path, "M2.e")
    assert len(violations) == 1 and violations[0].value == pytest.approx(0.2)


# ----------------------------------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------------------------------
def assert_not_checked(result, reason):
    """A file that can't be checked is neither clean (0) nor in violation (1), and says why."""
    assert result.returncode not in (0, 1)
    assert reason in result.stderr


def test_clean_file_passes(tmp_path):
    result = run(gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 15, 1))] + pair(METAL2, 0.4, 0.3, 2)))
    assert result.returncode == 0, result.stdout + result.stderr
    summary = [line for line in result.stdout.splitlines() if line.startswith("summary ")]
    assert len(summary) == len(rules.RULE_NAMES)
    assert all(line.endswith(": clean") for line in summary)


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert_not_checked(result, "no such file")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a layout\n" * 20)
    result = run(str(path))
    assert_not_checked(result, "not a readable layout")


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    result = run(path)
    assert_not_checked(result, "holds no cell")


def test_empty_top_cell_fails(tmp_path):
    result = run(gds(tmp_path, []))
    assert_not_checked(result, "is empty")


def test_several_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    result = run(path)
    assert_not_checked(result, "2 top cells")


def test_bad_file_among_good_ones_fails(tmp_path):
    good = gds(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 15, 1))])
    result = run(good, str(tmp_path / "none.gds"))
    assert result.returncode not in (0, 1)
    assert "summary " + good + " probe LU.b: clean" in result.stdout

# ----------------------------------------------------------------------------------------------
# test_demo.py  Known answers of the demo's held-sample tables
# ----------------------------------------------------------------------------------------------
import numpy as np
import pytest

import demo
from kaus2d.measure import MeasureError

T = 1e-6
VDD = 3.3
VDDD = 1.2


def write(path, cols):
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def held_run(levels, error, dt=1e-9):
    """ph2 high in the second half of each period; the output holds level k plus error in hold k."""
    t = np.arange(0, len(levels) * T + dt / 2, dt)
    ph2 = np.where((t % T) >= 0.5 * T, VDD, 0.0)
    period = np.minimum((t // T).astype(int), len(levels) - 1)
    vin = 1.5 + np.asarray(levels)[period]
    vd = np.where(ph2 > 0, vin - 1.5 + error, 0.0)
    return t, ph2, vin, vd


def test_single_ended_rows_give_the_known_error(tmp_path):
    levels = [-0.8, 0.4, 0.8]
    t, ph2, vin, vd = held_run(levels, 2e-3)
    path = tmp_path / "func.txt"
    write(path, {"time": t, "vd": vd, "ph2": ph2, "vin": vin, "vcm": np.full_like(t, 1.5),
                 "ready": np.full_like(t, VDDD)})
    reads, difference, held = demo.single_ended(path, VDD, VDDD)
    assert len(reads) == len(levels)
    assert np.allclose(difference, levels, atol=1e-9)
    assert np.allclose(held - difference, 2e-3, atol=1e-9)
    text = demo.table("title", reads, difference, held)
    assert "+2.000" in text and "+0.1250" in text


def test_single_ended_counts_only_holds_with_ready(tmp_path):
    t, ph2, vin, vd = held_run([0.1, 0.2, 0.3], 0.0)
    path = tmp_path / "func.txt"
    write(path, {"time": t, "vd": vd, "ph2": ph2, "vin": vin, "vcm": np.full_like(t, 1.5),
                 "ready": np.zeros_like(t)})
    with pytest.raises(MeasureError):
        demo.single_ended(path, VDD, VDDD)


def test_differential_sign_and_skip(tmp_path):
    levels = [0.0, -0.6, 0.6]
    t, ph2, vin, vd = held_run(levels, -1e-3)
    path = tmp_path / "func_diff.txt"
    write(path, {"time": t, "vd": vd, "ph2": ph2, "vinp": vin, "vinn": np.full_like(t, 1.5)})
    reads, difference, held = demo.differential(path, VDD, skip=1)
    assert np.allclose(difference, levels[1:], atol=1e-9)
    assert np.allclose(held - difference, -1e-3, atol=1e-9)


@pytest.mark.parametrize("body", ["", "time vd ph2\n0 0 0\n1e-9 0 0\n2e-9 0 0\n"])
def test_garbled_or_missing_runs_fail(tmp_path, body):
    path = tmp_path / "func_diff.txt"
    path.write_text(body)
    with pytest.raises(MeasureError):
        demo.differential(path, VDD)
    with pytest.raises(MeasureError):
        demo.single_ended(tmp_path / "none.txt", VDD, VDDD)

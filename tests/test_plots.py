# ----------------------------------------------------------------------------------------------
# test_plots.py  Known answers of the datasheet plots' measurements
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import plots  # noqa: E402
import results  # noqa: E402
from kaus2d.measure import MeasureError, read_wrdata  # noqa: E402


# ---- spectrum bins ---------------------------------------------------------------------------

def test_spectrum_dbc_picks_fundamental_and_harmonic():
    n, fund = 64, 29
    k = np.arange(n)
    x = 0.8 * np.sin(2 * np.pi * fund * k / n) + 0.008 * np.sin(2 * np.pi * 2 * fund * k / n)
    dbc = plots.spectrum_dbc(x, fund)
    assert dbc.size == n // 2 + 1
    assert dbc[fund] == pytest.approx(0.0)
    assert dbc[6] == pytest.approx(-40.0, abs=0.01)       # 2 x 29 = 58 folds to bin 6
    assert dbc[1] == plots.FLOOR_DBC


@pytest.mark.parametrize("samples, fund", [(np.ones(4), 1), (np.ones(64), 40), (np.zeros(64), 29)])
def test_spectrum_dbc_refuses(samples, fund):
    with pytest.raises(MeasureError):
        plots.spectrum_dbc(samples, fund)


# ---- stretched hold --------------------------------------------------------------------------

def test_stretched_edge_finds_each_sign():
    t = np.arange(0, 14e-6, 1e-9)
    ph2 = np.where(((t > 1e-6) & (t < 1.5e-6)) | ((t > 2e-6) & (t < 7.5e-6))
                   | ((t > 8e-6) & (t < 13.5e-6)), 3.3, 0.0)
    vdiff = np.where(t < 8e-6, 0.8, -0.8)
    assert plots.stretched_edge(t, ph2, vdiff, 1.65, 5e-6, "+") == pytest.approx(2e-6, abs=2e-9)
    assert plots.stretched_edge(t, ph2, vdiff, 1.65, 5e-6, "-") == pytest.approx(8e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        plots.stretched_edge(t, ph2, vdiff, 1.65, 6e-6, "+")


# ---- loop crossover --------------------------------------------------------------------------

def test_crossover_of_one_pole_loop():
    freq = np.logspace(0, 9, 2001)
    loop = 1e4 / (1 + 1j * freq / 1e3)                    # crosses 1 near 10 MHz at -90 deg
    ugf, margin = plots.crossover(freq, np.abs(loop), np.degrees(np.angle(loop)))
    assert ugf == pytest.approx(1e7, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_crossover_refuses_gain_above_one():
    freq = np.logspace(0, 3, 10)
    with pytest.raises(MeasureError):
        plots.crossover(freq, np.full(10, 2.0), np.zeros(10))


def test_read_wrdata_frequency_scale(tmp_path):
    path = tmp_path / "loop_dm.txt"
    path.write_text("frequency tmag tph\n1 100 -1\n10 10 -45\n100 1 -90\n")
    w = read_wrdata(path, ["tmag", "tph"], scale="frequency")
    assert list(w["frequency"]) == [1, 10, 100] and list(w["tph"]) == [-1, -45, -90]


# ---- differential transfer -------------------------------------------------------------------

def test_func_diff_data_groups_holds_by_input_cm(tmp_path):
    folder = tmp_path / "spec" / "func_diff" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("kaus2d func_diff bench\n.param vdd=3.3\n.param vddd=1.2\n")
    (folder / "post.log.cmd").write_text("python3 benches/post.py func_diff --levels 6 --skip 1\n")
    (folder / "cells.spice").write_text("* kaus2d_ota, extracted by Magic\n")
    # holds 1-6 sample +0.8 and -0.8 V at CMs 1.1, 1.5, 1.9 V; the output holds half the difference
    period = 1e-6
    t = np.arange(0, 7.0e-6 + 0.5e-9, 1e-9)
    ph2 = np.where((t % period) >= 0.5 * period, 3.3, 0.0)
    levels = [(1.5, 0.0), (1.1, 0.8), (1.1, -0.8), (1.5, 0.8), (1.5, -0.8), (1.9, 0.8), (1.9, -0.8)]
    k = np.clip((t // period).astype(int), 0, 6)
    cm = np.array([c for c, _ in levels])[k]
    difference = np.array([d for _, d in levels])[k]
    with open(folder / "func_diff.txt", "w") as f:
        f.write("time vd ph2 vinp vinn\n")
        for row in zip(t, difference / 2, ph2, cm + difference / 2, cm - difference / 2):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    data = plots.func_diff_data(str(tmp_path / "spec"))
    assert list(data["curves"]) == [1.1, 1.5, 1.9]
    for level, (diff, held) in data["curves"].items():
        assert sorted(np.round(diff, 6)) == [-0.8, 0.8]
        assert np.allclose(held, diff / 2)
    assert data["source"] == "extracted OTA"


# ---- missing waveforms -----------------------------------------------------------------------

def test_missing_waveform_names_its_file(tmp_path):
    folder = tmp_path / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* kaus2d_ota, extracted by Magic\n")
    with pytest.raises(MeasureError, match="loop_dm.txt"):
        plots.loop_data(str(tmp_path / "spec"))


def test_missing_run_writes_no_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", str(tmp_path / "plots"))
    assert plots.main([str(tmp_path / "none")]) == 1
    assert not (tmp_path / "plots").exists()


# ---- run times -------------------------------------------------------------------------------

def test_run_seconds_from_command_to_log(tmp_path):
    (tmp_path / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (tmp_path / "run.log").write_text("done\n")
    os.utime(tmp_path / "run.log.cmd", (1000.0, 1000.0))
    os.utime(tmp_path / "run.log", (1132.0, 1132.0))
    assert results.run_seconds(str(tmp_path)) == pytest.approx(132.0)


def test_run_seconds_missing_log(tmp_path):
    (tmp_path / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(results.ResultsError, match="run.log"):
        results.run_seconds(str(tmp_path))


# ---- open items ------------------------------------------------------------------------------

def test_open_items_name_every_pending_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("kaus2d:spec:noise_goal   194.2 uVrms at ff_hot after three attempts\n"
                    "ci_time                  1850 s against 1800 s\n")
    text = results.open_items_text(results.pending_items(str(path)))
    assert "kaus2d:spec:noise_goal | 194.2 uVrms" in text
    assert "ci_time | 1850 s" in text
    assert "the 2 items below" in text


def test_open_items_empty_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("")
    assert "held no item" in results.open_items_text(results.pending_items(str(path)))


def test_open_items_row_without_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("kaus2d:spec:noise_goal\n")
    with pytest.raises(results.ResultsError, match="without a reason"):
        results.pending_items(str(path))


def test_open_items_missing_list(tmp_path):
    with pytest.raises(results.ResultsError, match="cannot read"):
        results.pending_items(str(tmp_path / "none"))

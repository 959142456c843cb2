# ----------------------------------------------------------------------------------------------
# test_measure.py  Known answers of the bench measurements
# ----------------------------------------------------------------------------------------------
import math
import os
import pathlib

import numpy as np
import pytest

import post
from kaus2d.measure import (MeasureError, cm_step_error, func_error, held_reads, held_transfer,
                            mean_between, read_wrdata, settle_error, settle_time, thd_dbc, wake_time)

T = 1e-6       # clock period
CASES = pathlib.Path(__file__).parent / "cases"
VDD = 3.3


def clocked(n_periods, dt=1e-9, hold_from=0.5):
    """A time axis and a ph2 that is high in the second half of each period (hold)."""
    t = np.arange(0, n_periods * T + dt / 2, dt)
    ph2 = np.where((t % T) >= hold_from * T, VDD, 0.0)
    return t, ph2


def write(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# ---- reading waveforms --------------------------------------------------------------------------

def test_read_wrdata_by_name(tmp_path):
    p = tmp_path / "w.txt"
    write(p, {"time": [0, 1, 2], "b": [4, 5, 6], "a": [7, 8, 9]})
    w = read_wrdata(p, ["a", "b"])
    assert list(w["a"]) == [7, 8, 9] and list(w["b"]) == [4, 5, 6]


@pytest.mark.parametrize("body", [
    "",                                            # empty
    "time a\n0 1\n",                               # too short
    "time b\n0 1\n1 2\n2 3\n",                     # column a missing
    "time a\n0 1\n1 x\n2 3\n",                     # garbled number
    "time a\n0 1\n1\n2 3\n",                       # short row
    "time a\n0 1\n0 2\n1 3\n",                     # time does not rise
    "time a\n0 1\n1 nan\n2 3\n",                   # not finite
])
def test_read_wrdata_refuses_bad_files(tmp_path, body):
    p = tmp_path / "w.txt"
    p.write_text(body)
    with pytest.raises(MeasureError):
        read_wrdata(p, ["a"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["a"])


# ---- held values --------------------------------------------------------------------------------

def test_held_reads_use_the_rising_edge():
    t, ph2 = clocked(4)
    # Held value 0.3 V during each hold, 0 in each sample phase: a read 450 ns after a falling edge
    # (a swapped edge) would see 0.
    vd = np.where(ph2 > 0, 0.3, 0.0)
    edges, reads = held_reads(t, ph2, VDD / 2)
    assert np.allclose(edges, [0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6], atol=2e-9)
    assert np.allclose(reads, edges + 450e-9)
    assert np.allclose(np.interp(reads, t, vd), 0.3)


def test_held_reads_refuse_a_short_hold():
    t, ph2 = clocked(3, hold_from=0.7)   # 300 ns holds
    with pytest.raises(MeasureError):
        held_reads(t, ph2, VDD / 2)


def _func_case(gain=1.0, sign=1.0, offset=0.0):
    levels = np.linspace(-0.8, 0.8, 9)
    t, ph2 = clocked(10)
    k = np.clip((t // T).astype(int) - 1, 0, 8)          # level k sampled in period k+1
    vin = 1.5 + levels[k]
    vcm = np.full_like(t, 1.5)
    vd = sign * gain * (vin - vcm) + offset
    ready = np.where(t > 0.9e-6, 1.2, 0.0)
    return t, ph2, vd, vin, vcm, ready


def test_func_error_exact_is_zero():
    t, ph2, vd, vin, vcm, ready = _func_case()
    err, reads, _ = func_error(t, ph2, vd, vin, vcm, VDD / 2, ready, 0.6)
    assert err == pytest.approx(0.0, abs=1e-9) and len(reads) == 9


def test_func_error_factor_of_two_and_sign():
    t, ph2, vd, vin, vcm, ready = _func_case(gain=2.0)
    assert func_error(t, ph2, vd, vin, vcm, VDD / 2, ready, 0.6)[0] == pytest.approx(50.0)
    t, ph2, vd, vin, vcm, ready = _func_case(sign=-1.0)
    assert func_error(t, ph2, vd, vin, vcm, VDD / 2, ready, 0.6)[0] == pytest.approx(100.0)


def test_func_error_offset_and_too_few_holds():
    t, ph2, vd, vin, vcm, ready = _func_case(offset=0.008)
    assert func_error(t, ph2, vd, vin, vcm, VDD / 2, ready, 0.6)[0] == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        func_error(t, ph2, vd, vin, vcm, VDD / 2, np.zeros_like(t), 0.6)


@pytest.mark.parametrize("order", [(0.004, -0.008), (-0.008, 0.004)])
def test_func_error_picks_the_worst_in_either_order(order):
    t, ph2, vd, vin, vcm, ready = _func_case()
    vd = vd.copy()
    vd[(t > 2.5e-6) & (t < 3e-6)] += order[0]
    vd[(t > 5.5e-6) & (t < 6e-6)] += order[1]
    assert func_error(t, ph2, vd, vin, vcm, VDD / 2, ready, 0.6)[0] == pytest.approx(0.5)


# ---- differential input ------------------------------------------------------------------------

DIFF_LEVELS = [(1.5, 0.8), (1.5, -0.8), (1.5, 0.4), (1.5, -0.4), (1.5, 0.0),
               (1.1, 0.8), (1.1, -0.8), (1.1, 0.4), (1.1, -0.4), (1.1, 0.0),
               (1.9, 0.0), (1.9, 0.8), (1.9, -0.8), (1.9, 0.4), (1.9, -0.4)]


def _diff_case(gain=1.0, sign=1.0, cm_gain=0.0):
    """The func_diff sequence: level k sampled in period k+2, after one skipped hold."""
    t, ph2 = clocked(len(DIFF_LEVELS) + 3)
    k = np.clip((t // T).astype(int) - 2, 0, len(DIFF_LEVELS) - 1)
    cm = np.array([c for c, _ in DIFF_LEVELS])[k]
    difference = np.array([d for _, d in DIFF_LEVELS])[k]
    vinp, vinn = cm + difference / 2, cm - difference / 2
    vd = sign * gain * difference + cm_gain * (cm - 1.5)
    return t, ph2, vd, vinp, vinn


def test_held_transfer_reads_difference_and_cm():
    t, ph2, vd, vinp, vinn = _diff_case()
    reads, difference, cm, held = held_transfer(t, ph2, vd, vinp, vinn, VDD / 2, skip=2)
    assert reads.size == len(DIFF_LEVELS) + 1
    assert np.allclose(difference[:15], [d for _, d in DIFF_LEVELS])
    assert np.allclose(cm[:15], [c for c, _ in DIFF_LEVELS])
    assert np.allclose(held, difference)


def test_held_transfer_catches_gain_and_sign():
    t, ph2, vd, vinp, vinn = _diff_case(gain=0.5)
    _, difference, _, held = held_transfer(t, ph2, vd, vinp, vinn, VDD / 2, skip=2)
    assert np.max(np.abs(held - difference)) == pytest.approx(0.4)
    # VINP and VINN swapped: every error is twice the level
    t, ph2, vd, vinp, vinn = _diff_case()
    _, difference, _, held = held_transfer(t, ph2, vd, vinn, vinp, VDD / 2, skip=2)
    assert np.max(np.abs(held - difference)) == pytest.approx(1.6)


def test_held_transfer_skip_and_too_few_holds():
    t, ph2, vd, vinp, vinn = _diff_case()
    first = held_transfer(t, ph2, vd, vinp, vinn, VDD / 2, skip=0)[0][0]
    assert held_transfer(t, ph2, vd, vinp, vinn, VDD / 2, skip=2)[0][0] == pytest.approx(first + 2 * T)
    with pytest.raises(MeasureError):
        held_transfer(t, ph2, vd, vinp, vinn, VDD / 2, skip=2, min_reads=30)


def test_cm_step_error_known_answer():
    # 0.2 mV of held change per volt of input CM: 0.16 mV for the 0.8 V step, 0.01 %FS
    t, ph2, vd, vinp, vinn = _diff_case(cm_gain=0.2e-3)
    _, difference, cm, held = held_transfer(t, ph2, vd, vinp, vinn, VDD / 2, skip=2)
    err, steps = cm_step_error(difference, cm, held, 0.8)
    assert err == pytest.approx(0.01)
    assert [i for i, _ in steps] == [9] and steps[0][1] == pytest.approx(0.16e-3)
    # a change of the other sign reads the same magnitude
    assert cm_step_error(difference, cm, -held, 0.8)[0] == pytest.approx(0.01)


@pytest.mark.parametrize("changes", [(0.16e-3, -0.32e-3), (-0.32e-3, 0.16e-3)])
def test_cm_step_error_picks_the_worst_in_either_order(changes):
    # two 0.8 V steps at zero difference; the 0.4 V steps between them do not count
    difference = np.zeros(5)
    cm = np.array([1.1, 1.9, 1.5, 1.1, 1.9])
    held = np.array([0.0, changes[0], 0.01, 0.0, changes[1]])
    err, steps = cm_step_error(difference, cm, held, 0.8)
    assert [i for i, _ in steps] == [0, 3]
    assert err == pytest.approx(0.32e-3 / 1.6 * 100)


def test_cm_step_error_refuses_without_a_step():
    difference = np.array([0.0, 0.0, 0.8, 0.0])
    cm = np.array([1.5, 1.1, 1.1, 1.9])       # 0.4 V at zero difference; 0.8 V across a non-zero one
    with pytest.raises(MeasureError):
        cm_step_error(difference, cm, np.zeros(4), 0.8)
    with pytest.raises(MeasureError):
        cm_step_error(difference, cm[:3], np.zeros(4), 0.4)


# ---- settling -----------------------------------------------------------------------------------

def _settle_case(tau_pos, tau_neg):
    """Two stretched holds (6 us), +0.8 V then -0.8 V, settling exponentially from 0."""
    dt = 2e-9
    t = np.arange(0, 16e-6, dt)
    ph2 = np.zeros_like(t)
    vd = np.zeros_like(t)
    for start, target, tau in ((1e-6, 0.8, tau_pos), (9e-6, -0.8, tau_neg)):
        m = (t >= start) & (t < start + 6e-6)
        ph2[m] = VDD
        vd[m] = target * (1 - np.exp(-(t[m] - start) / tau))
    # A normal short hold between them, whose read must not count.
    m = (t >= 7.5e-6) & (t < 8e-6)
    ph2[m] = VDD
    return t, ph2, vd


def test_settle_error_known_answer():
    tau = 50e-9
    t, ph2, vd = _settle_case(tau, tau)
    err, found = settle_error(t, ph2, vd, VDD / 2)
    # The edge is found half a time step (1 ns) before the hold's first point.
    shift = 1e-9
    expect = 0.8 * (math.exp(-(450e-9 - shift) / tau) - math.exp(-(5e-6 - shift) / tau)) / 1.6 * 100
    assert err == pytest.approx(expect, rel=0.005)
    assert found["+"] < 0 < found["-"]


@pytest.mark.parametrize("taus", [(40e-9, 80e-9), (80e-9, 40e-9)])
def test_settle_error_worst_sign_in_either_order(taus):
    t, ph2, vd = _settle_case(*taus)
    err, _ = settle_error(t, ph2, vd, VDD / 2)
    expect = 0.8 * math.exp(-(450e-9 - 1e-9) / 80e-9) / 1.6 * 100
    assert err == pytest.approx(expect, rel=0.005)


def test_settle_error_needs_both_signs():
    t, ph2, vd = _settle_case(50e-9, 50e-9)
    vd = np.abs(vd)
    with pytest.raises(MeasureError):
        settle_error(t, ph2, vd, VDD / 2)


# ---- wake-up ------------------------------------------------------------------------------------

def test_wake_time_known_answer():
    reads = np.arange(1, 11) * 1e-6 + 0.95e-6
    final = 0.7
    values = np.array([0.0, 0.5, 0.69, 0.6995, 0.7003, 0.7, 0.7, 0.7, 0.7, 0.7])
    t_wake, first = wake_time(0.2e-6, reads, values * 1.0 if final else values)
    assert first == 3 and t_wake == pytest.approx(reads[3] - 0.2e-6)
    # A tolerance twice as tight moves the answer to the next read.
    assert wake_time(0.2e-6, reads, values, rel_tol=0.5e-3)[1] == 4


def test_wake_time_refuses_a_record_too_short():
    with pytest.raises(MeasureError):
        wake_time(0.0, [1e-6, 2e-6, 3e-6, 4e-6, 5e-6], [0, 0.3, 0.5, 0.6, 0.7])


# ---- distortion ---------------------------------------------------------------------------------

def test_thd_known_answer():
    n, k = 64, 29
    i = np.arange(n)
    ph = 2 * np.pi * k * i / n
    x = 0.8 * np.sin(ph) + 0.008 * np.sin(2 * ph + 0.3) + 0.8 * 10 ** (-50 / 20) * np.sin(3 * ph)
    assert thd_dbc(x, k) == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=0.01)
    # A harmonic twice as large reads 6 dB higher.
    y = 0.8 * np.sin(ph) + 0.016 * np.sin(2 * ph)
    assert thd_dbc(y, k) == pytest.approx(-40 + 20 * math.log10(2), abs=0.01)


def test_thd_refuses_bad_records():
    x = np.sin(2 * np.pi * 29 * np.arange(64) / 64)
    with pytest.raises(MeasureError):
        thd_dbc(x, 16)          # not coherent
    x[5] = np.nan
    with pytest.raises(MeasureError):
        thd_dbc(x, 29)
    with pytest.raises(MeasureError):
        thd_dbc([0.1, 0.2], 1)


# ---- start-up and currents ----------------------------------------------------------------------

def test_settle_time_known_answer():
    t = np.linspace(0, 10e-6, 20001)
    tau = 0.2e-6
    y = np.where(t < 1e-6, 0.0, 80e-6 * (1 - np.exp(-(t - 1e-6) / tau)))
    ts, final = settle_time(t, y, 1e-6)
    assert final == pytest.approx(80e-6, rel=1e-4)
    assert ts == pytest.approx(tau * math.log(100), rel=0.01)
    assert settle_time(t, y, 1e-6, rel_tol=0.02)[0] == pytest.approx(tau * math.log(50), rel=0.01)


def test_settle_time_refuses():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t), 0.5e-6)      # final zero
    with pytest.raises(MeasureError):
        settle_time(t, t + 1e-9, 2e-6)                # t0 outside


def test_mean_between():
    t = np.linspace(0, 4e-6, 401)
    assert mean_between(t, 2 * t, 1e-6, 3e-6) == pytest.approx(4e-6)
    with pytest.raises(MeasureError):
        mean_between(t, t, 3e-6, 5e-6)


# ---- the post script end to end -----------------------------------------------------------------

def _func_files(tmp_path, monkeypatch, garble=False):
    t, ph2, vd, vin, vcm, ready = _func_case(offset=0.0016)
    write(tmp_path / "func.txt", {"time": t, "vd": vd, "vcmo": vcm + 0.01, "ph2": ph2, "vin": vin,
                                  "vcm": vcm, "ready": ready})
    if garble:
        text = (tmp_path / "func.txt").read_text().splitlines()
        text[100] = "1.0 garbled"
        (tmp_path / "func.txt").write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")


def test_post_func_prints_figures(tmp_path, monkeypatch, capsys):
    _func_files(tmp_path, monkeypatch)
    assert post.main(["func"]) == 0
    out = capsys.readouterr().out
    assert "err_pct = 0.1\n" in out and "vcm_out_mv = 10\n" in out


def test_post_func_fails_on_garbled_or_missing(tmp_path, monkeypatch, capsys):
    _func_files(tmp_path, monkeypatch, garble=True)
    assert post.main(["func"]) == 1
    os.remove(tmp_path / "func.txt")
    assert post.main(["func"]) == 1
    assert "err_pct" not in capsys.readouterr().out


def _power_case(tmp_path, monkeypatch, ota_share=0.6):
    """12 clock periods; EN falls at 9.3 us, cutting the hold that began at 9.0 us short. Active
    current 100 uA plus 50 uA during each sample phase (mean 125 uA), of which the OTA draws
    ota_share of the 100 uA, the bias 25 uA and the clocks the 50 uA; 0.5 uA in power-down."""
    t, ph2 = clocked(12)
    ph2 = np.where(t < 9.3e-6, ph2, 0.0)
    active = t < 9.3e-6
    clocks = np.where(active & (ph2 == 0), 50e-6, 0.0)
    i = np.where(active, 100e-6 + clocks, 0.5e-6)
    cols = {"time": t, "iavdd": i, "ph2": ph2,
            "i_ota": np.where(active, ota_share * 100e-6, 0.0),
            "i_bias": np.where(active, 25e-6, 0.0), "i_cmfb": np.where(active, 10e-6, 0.0),
            "i_clocks": clocks, "i_rest": np.where(active, 5e-6, 0.5e-6),
            "i_seq": np.full_like(t, 2e-6), "i_inverters": np.full_like(t, 1e-6)}
    write(tmp_path / "power.txt", cols)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")


def test_post_power_known_answer(tmp_path, monkeypatch, capsys):
    _power_case(tmp_path, monkeypatch)
    assert post.main(["power", "--pd-start", "9.3e-6"]) == 0
    out = capsys.readouterr().out
    assert "iavdd_ua = 125\n" in out and "ipd_ua = 0.5\n" in out
    for line in ("i_ota_ua = 60\n", "i_bias_ua = 25\n", "i_cmfb_ua = 10\n", "i_clocks_ua = 25\n",
                 "i_rest_ua = 5\n", "i_dvdd_ua = 3\n"):
        assert line in out


@pytest.mark.parametrize("ota_share", [0.58, 0.62])
def test_post_power_blocks_off_the_whole_fail(tmp_path, monkeypatch, capsys, ota_share):
    # 2 uA of 125 uA either way is off by more than 1 %
    _power_case(tmp_path, monkeypatch, ota_share)
    assert post.main(["power", "--pd-start", "9.3e-6"]) == 1
    assert "iavdd_ua" not in capsys.readouterr().out


def test_power_copy_matches_the_ip():
    with open(os.path.join(post.ROOT, "benches", "power.sp")) as f:
        bench = f.read()
    cells = post.ip_cells()
    assert post.power_copy_differences(bench, cells) == ([], [])
    for old, new in (("Xota inp inn", "Xota inn inp"),                       # nets swapped
                     ("avdd_rest 0 kaus2d_swnet", "avdd_ota 0 kaus2d_swnet"),  # wrong source
                     ("Xcw5 ph2 0 cparasitic C=15f", "Xcw5 ph2 0 cparasitic C=5f"),  # load changed
                     ("Xcmfb ", "* Xcmfb ")):                                 # block left out
        assert bench.count(old) == 1
        missing, extra = post.power_copy_differences(bench.replace(old, new), cells)
        assert missing or extra


def test_post_powerup_first_ready_hold(tmp_path, monkeypatch, capsys):
    # The first hold with READY high reads 0.7007 V, the last 0.7 V: 0.1 %.
    t, ph2 = clocked(8)
    ready = np.where(t > 2.9e-6, 1.2, 0.0)
    vd = np.where(t < 4e-6, 0.7007, 0.7)
    write(tmp_path / "powerup.txt", {"time": t, "vd": vd, "ph2": ph2, "ready": ready})
    for k, v in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_VDDD", "1.2")):
        monkeypatch.setenv(k, v)
    assert post.main(["powerup"]) == 0
    assert "first_ready_err_pct = 0.1\n" in capsys.readouterr().out



def _wake_files(tmp_path, monkeypatch):
    for name in ("wake_after_fall.txt", "wake_before_fall.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    for k, v in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_VDDD", "1.2")):
        monkeypatch.setenv(k, v)


WAKE_ARGS = ["wake", "--t-en-after-fall", "0.1e-6", "--t-en-before-fall", "0.6e-6"]


def test_post_wake_takes_the_worse_run_of_each_figure(tmp_path, monkeypatch, capsys):
    # After the fall: first READY hold 0.70035 V (0.05 %), settled at the read at 2.95 us, EN at
    # 0.1 us. Before the fall: first READY hold 0.7014 V (0.2 %), so the read at 2.95 us is again
    # the first settled one, EN at 0.6 us. Each worst figure comes from a different run.
    _wake_files(tmp_path, monkeypatch)
    assert post.main(WAKE_ARGS) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))
    # The reads are 450 ns after each ph2 edge, taken at its mid-point 0.5 ns into the edge
    assert float(figures["t_wake_us"]) == pytest.approx(2.8505)
    assert float(figures["ready_first_err_pct"]) == pytest.approx(0.2)
    assert float(figures["vcm_wake_mv"]) == pytest.approx(1.0)
    notes = [line for line in out.splitlines() if line.startswith("# after_fall (")
             or line.startswith("# before_fall (")]
    assert len(notes) == 2 and "2.8505 us" in notes[0] and "2.3505 us" in notes[1]
    assert not any("=" in line for line in out.splitlines() if line.startswith("#"))


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_ready", "column"])
def test_post_wake_fails_on_either_run(tmp_path, monkeypatch, capsys, damage):
    _wake_files(tmp_path, monkeypatch)
    path = tmp_path / "wake_before_fall.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        os.remove(path)
    elif damage == "garbled":
        lines[20] = lines[20].replace("0.700000", "nan?")
        path.write_text("\n".join(lines))
    elif damage == "no_ready":
        path.write_text("\n".join([lines[0]] + [ln[:-3] + "0.0" for ln in lines[1:]]))
    else:
        path.write_text("\n".join([lines[0].replace("ready", "rdy")] + lines[1:]))
    assert post.main(WAKE_ARGS) == 1
    out = capsys.readouterr().out
    assert "t_wake_us" not in out and "ready_first_err_pct" not in out

@pytest.mark.parametrize("held, expect", [([0.002, 0.004, 0.006, 0.008], 5.0),
                                          ([-0.008, -0.006, -0.004, -0.002], -5.0)])
def test_post_offset_mean_of_holds_after_the_first(tmp_path, monkeypatch, capsys, held, expect):
    # Hold 0 (skipped) reads 1 V; holds 1-4 read the values given; a sign error would flip the answer.
    t, ph2 = clocked(6)
    k = np.clip((t // T).astype(int), 0, 5)
    vd = np.array([1.0] + held + [0.0])[k]
    write(tmp_path / "offset.txt", {"time": t, "vd": vd, "ph2": ph2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert post.main(["offset", "--n", "4", "--skip", "1"]) == 0
    assert f"vos_mv = {expect:g}\n" in capsys.readouterr().out


def _diff_files(tmp_path, monkeypatch, gain=1.0):
    t, ph2, vd, vinp, vinn = _diff_case(gain=gain, cm_gain=0.2e-3)
    vd = vd + 0.0016
    vcm = np.full_like(t, 1.5)
    write(tmp_path / "func_diff.txt", {"time": t, "vd": vd, "ph2": ph2, "vinp": vinp, "vinn": vinn,
                                       "vcm": vcm, "gcm": vcm + 0.002})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")


def test_post_func_diff_prints_figures(tmp_path, monkeypatch, capsys):
    # 1.6 mV of offset plus 0.2 mV/V of input CM: the worst error is 1.68 mV at the 1.9 V CM
    _diff_files(tmp_path, monkeypatch)
    assert post.main(["func_diff", "--levels", "15", "--skip", "2"]) == 0
    out = capsys.readouterr().out
    assert "err_pct = 0.105\n" in out and "cm_step_pct = 0.01\n" in out and "ota_cm_mv = 2\n" in out


def test_post_func_diff_catches_half_gain(tmp_path, monkeypatch, capsys):
    _diff_files(tmp_path, monkeypatch, gain=0.5)
    assert post.main(["func_diff", "--levels", "15", "--skip", "2"]) == 0
    assert "err_pct = 25.1" in capsys.readouterr().out


def test_post_func_diff_fails_on_garbled_missing_or_short(tmp_path, monkeypatch, capsys):
    _diff_files(tmp_path, monkeypatch)
    assert post.main(["func_diff", "--levels", "15", "--skip", "2", "--cms", "1.1,1.3"]) == 1
    assert post.main(["func_diff", "--levels", "40", "--skip", "2"]) == 1
    text = (tmp_path / "func_diff.txt").read_text().splitlines()
    text[200] = "2.0e-7 garbled"
    (tmp_path / "func_diff.txt").write_text("\n".join(text))
    assert post.main(["func_diff", "--levels", "15", "--skip", "2"]) == 1
    os.remove(tmp_path / "func_diff.txt")
    assert post.main(["func_diff", "--levels", "15", "--skip", "2"]) == 1
    assert "err_pct" not in capsys.readouterr().out


def test_post_thd_diff_reads_its_own_record(tmp_path, monkeypatch, capsys):
    # 66 holds of a 0.8 V sine at bin 29 with a -50 dBc third harmonic; thd.txt is not read
    n, fund = 64, 29
    t, ph2 = clocked(n + 2)
    k = np.clip((t // T).astype(int) - 1, 0, n + 1)
    phase = 2 * np.pi * fund * (k - 1) / n
    vd = 0.8 * np.sin(phase) + 0.8 * 10 ** (-50 / 20) * np.sin(3 * phase)
    write(tmp_path / "thd_diff.txt", {"time": t, "vd": vd, "ph2": ph2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert post.main(["thd_diff", "--n", "64", "--skip", "1", "--bin", "29"]) == 0
    out = capsys.readouterr().out
    assert "thd_dbc = -50\n" in out
    os.remove(tmp_path / "thd_diff.txt")
    assert post.main(["thd_diff"]) == 1

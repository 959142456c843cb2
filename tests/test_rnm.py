# ----------------------------------------------------------------------------------------------
# test_rnm.py  Known answers of the real-number view and its bench
# ----------------------------------------------------------------------------------------------
import json
import os
import shutil
import subprocess

import numpy as np
import pytest

import rnm_bench
from kaus2d import model
from kaus2d.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CASE_PROBES = [10003.3, 10013.3, 10023.3]
CASE_LEVELS = [-0.8, 0.8]


def case_params(**changes):
    with open(os.path.join(CASES, "model_params.json")) as f:
        p = json.load(f)
    p.update(changes)
    return model.check_params(p)


def case_view():
    with open(os.path.join(CASES, "rnm_view.txt")) as f:
        return f.read()


def icarus():
    """Icarus must be there: a view that cannot be simulated is a failed test, never a skip."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"


# ==============================================================================================
# Worst difference
# ==============================================================================================

def test_known_difference_reads_as_its_share_of_full_scale():
    ref = [0.1, -0.2, 0.3]
    view = [0.1, -0.2 + 0.8e-3, 0.3]
    assert rnm_bench.worst_difference_pct(view, ref) == pytest.approx(0.05)


@pytest.mark.parametrize("where", [0, -1])
def test_worst_is_picked_in_either_order(where):
    ref = np.array([0.5, -0.25, 0.125, 0.7])
    view = ref + 0.16e-3
    view[where] = ref[where] - 1.6e-3
    assert rnm_bench.worst_difference_pct(view, ref) == pytest.approx(0.1)
    assert rnm_bench.worst_difference_pct(ref, view) == pytest.approx(0.1)


def test_factor_of_two_and_swapped_sign_are_caught():
    ref = np.array([-0.8, -0.1, 0.4])
    assert rnm_bench.worst_difference_pct(2 * ref, ref) == pytest.approx(50.0)
    assert rnm_bench.worst_difference_pct(-ref, ref) == pytest.approx(100.0)


def test_ready_that_differs_reads_as_full_scale():
    held = [0.0, 0.7, 0.7]
    assert rnm_bench.worst_difference_pct(held, held, [0, 1, 1], [0, 1, 1]) == 0.0
    assert rnm_bench.worst_difference_pct(held, held, [0, 0, 1], [0, 1, 1]) == 100.0
    assert rnm_bench.worst_difference_pct(held, held, [0, 1, 1], [0, 0, 1]) == 100.0


@pytest.mark.parametrize("view, ref, view_ready, ref_ready", [
    ([0.1, 0.2], [0.1], None, None),
    ([], [], None, None),
    ([0.1, 0.2], [0.1, 0.2], [1, 1], [1]),
    ([0.1, 0.2], [0.1, 0.2], [1, 1], None),
])
def test_records_of_unequal_length_fail(view, ref, view_ready, ref_ready):
    with pytest.raises(MeasureError):
        rnm_bench.worst_difference_pct(view, ref, view_ready, ref_ready)


# ==============================================================================================
# Reading the view's output
# ==============================================================================================

def test_case_output_is_read():
    levels, wake = rnm_bench.parse_view(case_view(), CASE_LEVELS, CASE_PROBES)
    assert levels["held"] == pytest.approx([-0.79986543071428571, 0.79977193857142857], abs=1e-15)
    assert list(levels["ready"]) == [1, 1]
    assert list(wake["ready"]) == [0, 0, 1]
    assert wake["held"][2] == pytest.approx(0.699798413, abs=1e-12)


@pytest.mark.parametrize("change", [
    lambda t: t.replace("level 0.80000000000000004 0.79977193857142857 1\n", ""),
    lambda t: t.replace("wake 10013.300 0 0\n", ""),
    lambda t: t.replace("end\n", ""),
    lambda t: t + "wake 10033.300 1 0.7\n",
    lambda t: t.replace("0.69979841299999997", "0.6997x841299999997"),
    lambda t: t.replace("0.69979841299999997", "nan"),
    lambda t: t.replace("0.69979841299999997", "inf"),
    lambda t: t.replace("wake 10023.300 1", "wake 10023.300 x"),
    lambda t: t.replace("level -0.80000000000000004", "level -0.7"),
    lambda t: t.replace("wake 10013.300", "wake 10014.300"),
    lambda t: "ERROR: kaus2d_rnm: output 1.2 V outside the OTA's measured transfer\n" + t,
    lambda t: t.replace("end\n", "end\nend\n"),
    lambda t: "",
])
def test_missing_or_garbled_output_fails(change):
    with pytest.raises(MeasureError):
        rnm_bench.parse_view(change(case_view()), CASE_LEVELS, CASE_PROBES)


def test_levels_are_those_of_the_core_deck():
    levels = rnm_bench.core_levels()
    assert levels.size == 16
    assert levels[:4] == pytest.approx([-0.8, 0.8, -0.693333, 0.69333], abs=1e-9)
    assert levels[-1] == pytest.approx(0.05333, abs=1e-9)


def test_deck_with_a_level_missing_fails():
    with pytest.raises(MeasureError):
        rnm_bench.core_levels(os.path.join(CASES, "rnm_core_15.sp"))
    with pytest.raises(MeasureError):
        rnm_bench.core_levels(os.path.join(CASES, "no_such_deck.sp"))


# ==============================================================================================
# Python reference
# ==============================================================================================

def test_held_reference_is_the_model_after_settling():
    p = case_params()
    assert rnm_bench.reference_held(p, 0.5) == pytest.approx(float(model.held_output(p, 0.5)[0]),
                                                             abs=1e-12)
    # Slewing from zero: at 1 ns the output has moved SR t
    assert rnm_bench.reference_held(p, 0.5, 1e-9) == pytest.approx(model.slew_rate(p) * 1e-9)


def test_wake_reference_known_answers():
    p = case_params()
    probes = np.array([11993.3, 12003.3, 12443.3, 12453.3, 16193.3, 16203.3, 18993.3, 19003.3,
                       19453.3, 22453.3])
    ready, held = rnm_bench.wake_reference(p, probes)
    assert list(ready) == [0, 1, 1, 1, 1, 0, 0, 1, 1, 1]
    h07, h06, h08 = (rnm_bench.reference_held(p, x) for x in (0.7, -0.6, 0.8))
    assert held == pytest.approx([0, 0, 0, h07, h06, 0, 0, 0, h06, h08], abs=1e-15)


def test_wake_reference_with_a_longer_wait():
    p = case_params()
    ready, _ = rnm_bench.wake_reference(p, np.array([13993.3, 14003.3, 16203.3]), wait_cycles=2)
    assert list(ready) == [0, 1, 0]


# ==============================================================================================
# Parameter files
# ==============================================================================================

def test_parameter_file_holds_the_model_values(tmp_path):
    p = case_params()
    path = tmp_path / "kaus2d_rnm_params.svh"
    rnm_bench.write_svh(p, str(path), rnm_bench.run_origin(p))
    text = path.read_text()
    for key, value in rnm_bench.view_parameters(p).items():
        assert f"localparam real {key:<10} = {float(value)!r};" in text
    assert "localparam int  OTA_POINTS = 41;" in text


def test_generator_refuses_a_corner_other_than_tt(tmp_path):
    out = tmp_path / "out.svh"
    assert rnm_bench.generate(os.path.join(CASES, "model_params.json"), str(out), "a run") == 1
    assert rnm_bench.generate(os.path.join(CASES, "no_such_params.json"), str(out), "a run") == 1
    assert not out.exists()


def test_generator_names_its_run_and_corner(tmp_path):
    with open(os.path.join(CASES, "model_params.json")) as f:
        p = json.load(f)
    p["corner"] = "tt"
    params = tmp_path / "params.json"
    params.write_text(json.dumps(p))
    out = tmp_path / "kaus2d_rnm_tt.svh"
    assert rnm_bench.generate(str(params), str(out), "the test run") == 0
    text = " ".join(line[3:] for line in out.read_text().splitlines() if line.startswith("// "))
    assert "Generated by benches/rnm_bench.py" in text
    assert "the test run" in text
    assert "typical corner only" in text


def test_committed_tt_file_says_what_it_is():
    with open(os.path.join(ROOT, "rtl", "kaus2d_rnm_tt.svh")) as f:
        text = " ".join(line[3:] for line in f if line.startswith("// "))
    assert "Generated by benches/rnm_bench.py" in text
    assert "corner tt" in text
    assert "typical corner only" in text


# ==============================================================================================
# The view in Icarus
# ==============================================================================================

def view_against_model(tmp_path, view_p, model_p):
    svh = tmp_path / "kaus2d_rnm_params.svh"
    rnm_bench.write_svh(view_p, str(svh), rnm_bench.run_origin(view_p))
    levels = rnm_bench.core_levels()
    probes = rnm_bench.probe_times()
    text = rnm_bench.run_view(str(tmp_path), str(svh), levels)
    view_levels, view_wake = rnm_bench.parse_view(text, levels, probes)
    return rnm_bench.compare(model_p, levels, view_levels, view_wake, probes)


def test_view_agrees_with_the_model(tmp_path):
    icarus()
    assert view_against_model(tmp_path, case_params(), case_params()) < 1e-10


def test_view_with_the_network_error_sign_swapped_is_caught(tmp_path):
    icarus()
    p = case_params(net_err=[-2e-4] * 5)
    swapped = case_params(net_err=[2e-4] * 5)
    assert view_against_model(tmp_path, swapped, p) > 0.01


def test_view_with_half_the_ota_gain_is_caught(tmp_path):
    icarus()
    p = case_params()
    half = case_params(ota_vid=(2 * p["ota_vid"]).tolist())
    assert view_against_model(tmp_path, half, p) > 0.01


@pytest.mark.parametrize("svh", [os.path.join(CASES, "rnm_garbled.svh"),
                                 os.path.join(CASES, "no_such_file.svh")])
def test_garbled_or_missing_parameter_file_fails(tmp_path, svh):
    icarus()
    with pytest.raises(MeasureError):
        rnm_bench.run_view(str(tmp_path), svh, rnm_bench.core_levels())


# ==============================================================================================
# Self-checking testbench
# ==============================================================================================

def run_testbench(tmp_path, rtl, wait_cycles):
    icarus()
    image = str(tmp_path / f"tb_{wait_cycles}")
    build = subprocess.run(["iverilog", "-g2012", "-I", rtl, "-P",
                            f"kaus2d_rnm_tb.WAIT_CYCLES={wait_cycles}", "-o", image,
                            os.path.join(rtl, "kaus2d_rnm.sv"), os.path.join(rtl, "kaus2d_seq.sv"),
                            os.path.join(ROOT, "rtl", "tb", "kaus2d_rnm_tb.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", image], capture_output=True, text=True)


@pytest.mark.parametrize("wait_cycles", [0, 2])
def test_testbench_passes(tmp_path, wait_cycles):
    run = run_testbench(tmp_path, os.path.join(ROOT, "rtl"), wait_cycles)
    assert run.returncode == 0, run.stdout[-2000:]
    assert "failures = 0" in run.stdout.splitlines()
    checks = [int(line.split()[-1]) for line in run.stdout.splitlines()
              if line.startswith("checks = ")]
    assert checks and checks[0] > 5000


def test_testbench_fails_on_a_late_read(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy / "rtl", ignore=shutil.ignore_patterns("tb"))
    patch = os.path.join(CASES, "rnm_late_read.patch")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", patch], capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = run_testbench(tmp_path, str(copy / "rtl"), 0)
    assert run.returncode != 0
    assert "FAIL" in run.stdout

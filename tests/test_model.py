# ----------------------------------------------------------------------------------------------
# test_model.py  Known answers of the model and its bench
# ----------------------------------------------------------------------------------------------
import json
import math
import os

import numpy as np
import pytest

import model_bench
from kaus2d import model
from kaus2d.measure import MeasureError, read_raw_ascii

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
T = 1e-6
VDD = 3.3


def case(**changes):
    with open(os.path.join(CASES, "model_params.json")) as f:
        p = json.load(f)
    p.update(changes)
    return model.check_params(p)


def linear_ota(gain, offset=0.0):
    """An OTA whose transfer is Vid = Vod / A - Vos."""
    vod = np.linspace(-1.0, 1.0, 41)
    return {"ota_vod": vod.tolist(), "ota_vid": (vod / gain - offset).tolist()}


# ==============================================================================================
# Held output
# ==============================================================================================

def test_beta_of_the_case():
    p = case()
    assert model.c_p(p) == pytest.approx(10e-15)
    assert model.beta(p) == pytest.approx(1.0 / 2.11)


def test_high_gain_gives_the_ideal():
    p = case(net_err=[0.0] * 5, **linear_ota(1e12))
    dv = np.linspace(-0.8, 0.8, 16)
    assert np.allclose(model.held_output(p, dv), dv, atol=1e-9)


def test_finite_gain_known_answer():
    p = case(net_err=[0.0] * 5, **linear_ota(5000.0))
    expect = 0.8 / (1 + 2.11 / 5000.0)
    assert model.held_output(p, [0.8])[0] == pytest.approx(expect, rel=1e-9)
    gain, offset = model.fit_line(np.linspace(-0.8, 0.8, 16),
                                  model.held_output(p, np.linspace(-0.8, 0.8, 16)))
    assert (gain - 1) * 100 == pytest.approx(-100 * 2.11 / 5000.0 / (1 + 2.11 / 5000.0), rel=1e-6)
    assert offset == pytest.approx(0.0, abs=1e-12)


def test_gain_error_halves_with_twice_the_gain():
    dv = np.linspace(-0.8, 0.8, 16)
    errors = []
    for a in (2000.0, 4000.0):
        p = case(net_err=[0.0] * 5, **linear_ota(a))
        errors.append(model.fit_line(dv, model.held_output(p, dv))[0] - 1)
    assert errors[0] < errors[1] < 0
    assert errors[0] / errors[1] == pytest.approx(2.0, rel=1e-3)


def test_ota_offset_sign_and_noise_gain():
    p = case(net_err=[0.0] * 5, **linear_ota(1e9, offset=1e-3))
    assert model.ota_offset(p) == pytest.approx(1e-3)
    assert model.held_output(p, [0.0])[0] == pytest.approx(2.11e-3, rel=1e-6)


@pytest.mark.parametrize("error", [-1e-4, 1e-4])
def test_network_error_adds_with_its_sign(error):
    p = case(net_err=[error] * 5, **linear_ota(1e9))
    assert model.output_offset(p) == pytest.approx(0.0, abs=1e-12)
    assert model.held_output(p, [0.0])[0] == pytest.approx(error, rel=1e-6)


def test_network_error_is_read_between_its_levels():
    # a step of 0.2 mV between -0.4 and 0 V reads half way at -0.2 V and whole from 0 V on
    p = case(net_err=[0.0, 0.0, 2e-4, 2e-4, 2e-4], **linear_ota(1e12))
    out = model.held_output(p, [-0.6, -0.2, 0.0, 0.6])
    assert out - np.array([-0.6, -0.2, 0.0, 0.6]) == pytest.approx([0.0, 1e-4, 2e-4, 2e-4], abs=1e-9)


def test_network_error_is_loaded_by_the_finite_gain():
    p = case(net_err=[1e-4] * 5, **linear_ota(5000.0))
    assert model.held_output(p, [0.0])[0] == pytest.approx(1e-4 / (1 + 2.11 / 5000.0), rel=1e-6)


def test_level_beyond_the_network_table_fails():
    p = case(**linear_ota(1e9))
    assert model.held_output(p, [0.805])[0] == pytest.approx(0.805 - 1e-4, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.held_output(p, [0.82])


def test_output_beyond_the_transfer_fails():
    p = case()
    with pytest.raises(model.ModelError):
        model.held_output(p, [1.2])


def test_gain_falls_where_the_transfer_bends():
    vod = np.linspace(-1.0, 1.0, 41)
    vid = vod / 5000.0 + 0.02 * np.maximum(vod - 0.6, 0.0) ** 2
    p = case(ota_vod=vod.tolist(), ota_vid=vid.tolist())
    assert model.open_loop_gain(p, [0.9])[0] < model.open_loop_gain(p, [-0.9])[0]


# ==============================================================================================
# Settling, distortion, noise
# ==============================================================================================

def test_settling_known_answer():
    p = case()
    c_load = 2e-12 + 0.2e-12 + 0.03e-12 + 1e-12 * 1.11e-12 / 2.11e-12
    sr = 2 * 50e-6 / c_load
    tau = 1 / (2 * math.pi * 30e6 / 2.11)
    assert model.slew_rate(p) == pytest.approx(sr)
    assert model.time_constant(p) == pytest.approx(tau)
    t_slew = (1.6 - sr * tau) / sr
    assert model.settle_time(p) == pytest.approx(t_slew + tau * math.log(sr * tau / (5e-4 * 1.6)))
    assert model.settle_error(p, 450e-9) == pytest.approx(sr * tau * math.exp(-(450e-9 - t_slew) / tau) / 1.6)


def test_settling_slows_with_half_the_current():
    assert model.settle_time(case(i_out=25e-6)) > model.settle_time(case())


def test_constant_ron_gives_no_distortion():
    p = case(**linear_ota(1e12))
    assert model.thd(p) < -150


def test_sloped_ron_second_harmonic():
    # R_on = R0 + k (V - VCM): the lag k C A sin(wt) * A w cos(wt) is a second harmonic of
    # amplitude k C A^2 w / 2.
    k, a, f = 100.0, 0.8, 29 / 64 * 1e6
    v = np.linspace(0.7, 2.3, 17)
    p = case(ron_v=v.tolist(), ron_ohm=(100 + k * (v - 1.5)).tolist(), **linear_ota(1e12))
    hd2 = k * 1e-12 * a * 2 * math.pi * f / 2
    assert model.thd(p) == pytest.approx(20 * math.log10(hd2), abs=0.05)


def test_sloped_pin_capacitance_second_harmonic():
    # C_VIN = C0 + k (V - VCM) through the 1 kohm source: the lag R k A sin(wt) * A w cos(wt) is a
    # second harmonic of amplitude R k A^2 w / 2.
    k, a, f, r = 100e-15, 0.8, 29 / 64 * 1e6, 1e3
    v = np.linspace(0.7, 2.3, 17)
    p = case(cvin_v=v.tolist(), c_vin=(1.2e-12 + k * (v - 1.5)).tolist(), **linear_ota(1e12))
    hd2 = r * k * a * 2 * math.pi * f / 2
    assert model.thd(p) == pytest.approx(20 * math.log10(hd2), abs=0.05)


def test_pin_capacitance_below_c_i_is_refused():
    with pytest.raises(model.ModelError):
        model.check_params(case(c_vin=[0.5e-12] * 17))


def test_kt_over_c():
    p = case(temp_c=27.0)
    expect = math.sqrt(2 * 1.380649e-23 * 300.15 * 2.11e-12) / 1e-12
    assert model.sampled_noise(p) == pytest.approx(expect)


def test_ota_noise_white_band():
    p = case()
    assert model.ota_noise(p, 1e3, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-3)
    budget = model.noise_budget(p)
    assert budget["total"] == pytest.approx(math.hypot(model.sampled_noise(p), model.ota_noise(p)))



def test_noise_split_known_answer():
    p = case()
    split = model.noise_split(p)
    whole = model.ota_noise(p)
    assert list(split) == list(model.NOISE_GROUPS)
    assert split["pair"] == pytest.approx(whole * math.sqrt(0.5), rel=1e-4)
    assert split["loads"] == pytest.approx(whole * math.sqrt(0.3), rel=1e-4)
    assert split["tail"] < 1e-20
    assert math.sqrt(sum(v ** 2 for v in split.values())) == pytest.approx(whole, rel=1e-4)


@pytest.mark.parametrize("change", [
    {"pair": 0.9},                         # a tenth of the pair's density lost
    {"rest": None},                        # a group missing
    {"loads": -1.0},                       # negative density
])
def test_noise_split_that_misses_the_total_fails(change):
    p = case()
    groups = {k: list(v) for k, v in p["noise_groups"].items()}
    for key, scale in change.items():
        if scale is None:
            del groups[key]
        else:
            groups[key] = [x * scale for x in groups[key]]
    with pytest.raises(model.ModelError):
        case(noise_groups=groups)


def test_noise_split_outside_a_group_fails():
    p = case()
    groups = {k: list(v) for k, v in p["noise_groups"].items()}
    groups["stray"] = [0.0] * len(p["noise_f"])
    with pytest.raises(model.ModelError):
        case(noise_groups=groups)

# ==============================================================================================
# Comparison
# ==============================================================================================

def test_fit_line_known_answer():
    x = np.linspace(-0.8, 0.8, 16)
    assert model.fit_line(x, 0.999 * x + 2e-4) == pytest.approx((0.999, 2e-4))
    assert model.fit_line(x, -x)[0] == pytest.approx(-1.0)
    with pytest.raises(model.ModelError):
        model.fit_line([0.1, 0.1, 0.1], [0.1, 0.2, 0.3])


@pytest.mark.parametrize("order", [(0.4e-3, -0.8e-3), (-0.8e-3, 0.4e-3)])
def test_agreement_picks_the_worst_in_either_order(order):
    core = np.linspace(-0.8, 0.8, 16)
    held = core.copy()
    held[3] += order[0]
    held[11] += order[1]
    assert model.agreement(held, core) == pytest.approx(0.05)


def test_agreement_refuses_unequal_records():
    with pytest.raises(model.ModelError):
        model.agreement([0.1, 0.2], [0.1])


# ==============================================================================================
# Parameter files
# ==============================================================================================

def test_case_file_loads():
    p = model.load_params(os.path.join(CASES, "model_params.json"))
    assert p["c_mim"] == 1e-12


@pytest.mark.parametrize("change", [
    {"c_mim": None},                       # missing scalar
    {"c_in": float("nan")},                # not finite
    {"ugf_hz": -1.0},                      # not positive
    {"ota_vid": [0.0] * 41},               # flat transfer
    {"ota_vod": [0.1] * 41},               # scale does not rise
    {"ron_ohm": [100.0] * 5},              # lengths differ
    {"noise_f": "garbled"},                # not a table
    {"c_sum_sw": 1e-12},                   # less than C_I + C_F
])
def test_bad_parameters_fail(tmp_path, change):
    with open(os.path.join(CASES, "model_params.json")) as f:
        p = json.load(f)
    for key, value in change.items():
        if value is None:
            del p[key]
        else:
            p[key] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(model.ModelError):
        model.load_params(path)


def test_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"c_mim": 1e-12,')
    with pytest.raises(model.ModelError):
        model.load_params(bad)


# ==============================================================================================
# Core record of the bench
# ==============================================================================================

LEVELS = np.array([(-1) ** (k + 1) * (0.8 - 0.1 * (k // 2)) for k in range(16)])


def write_core(path, swap=False, holds=17):
    """17 periods: ph2 high in the second half; the held output is the level, 0 in sampling."""
    t = np.arange(0, (holds + 0.99) * T, 2e-9)
    period = (t // T).astype(int)
    hold = (t % T) >= T / 2
    ph2 = np.where(hold != swap, VDD, 0.0)
    k = np.clip(period - 1, 0, 15)
    vin = 1.5 + LEVELS[k]
    vd = np.where(hold, LEVELS[k], 0.0)
    with open(path, "w") as f:
        f.write("time vd ph2 vinp vcmp\n")
        for row in zip(t, vd, ph2, vin, np.full_like(t, 1.5)):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def test_core_levels_read_the_holds(tmp_path):
    path = tmp_path / "model_core.txt"
    write_core(path)
    levels, held = model_bench.core_levels(path, VDD)
    assert np.allclose(levels, LEVELS) and np.allclose(held, LEVELS)


def test_core_levels_swapped_phase_reads_no_hold(tmp_path):
    path = tmp_path / "model_core.txt"
    write_core(path, swap=True)
    _, held = model_bench.core_levels(path, VDD)
    assert model.agreement(held, LEVELS) > 10


def test_core_levels_too_few_holds(tmp_path):
    path = tmp_path / "model_core.txt"
    write_core(path, holds=12)
    with pytest.raises(MeasureError):
        model_bench.core_levels(path, VDD)


def test_core_levels_garbled_or_missing(tmp_path):
    path = tmp_path / "model_core.txt"
    write_core(path)
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        model_bench.core_levels(path, VDD)
    with pytest.raises(MeasureError):
        model_bench.core_levels(tmp_path / "none.txt", VDD)


def test_printed_values():
    text = "a0_db = 80.1\nugf_mhz = 33\n"
    assert model_bench.printed(text, ["a0_db", "ugf_mhz"], "deck") == {"a0_db": 80.1, "ugf_mhz": 33.0}
    with pytest.raises(MeasureError):
        model_bench.printed(text, ["cin_ff"], "deck")
    with pytest.raises(MeasureError):
        model_bench.printed("cin_ff = \n", ["cin_ff"], "deck")


# ==============================================================================================
# Noise by device group
# ==============================================================================================

NOISE_DECK = """kaus2d model_noise case
Xbias pd pdb vbp vbpc vbnc vcmref avdd vss kaus2d_bias
Xota gn gp outp outn cmc vcmref vbp vbpc vbnc avdd vss kaus2d_ota
XCIn gn xx cap_cmim w=25.8u l=25.8u m=1
"""


def noise_case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_ota_groups_by_nets():
    _, devices = model_bench.subckt_devices(noise_case("noise_ota.spice"), "kaus2d_ota")
    groups = model_bench.ota_groups(devices)
    assert groups == {"x1": "pair", "x2": "pair", "x3": "tail", "x4": "sinks_vbn",
                      "x5": "sinks_cmc", "x6": "nmos_cascodes", "x7": "pmos_cascodes",
                      "x8": "loads"}


def test_ota_groups_with_degeneration():
    _, devices = model_bench.subckt_devices(noise_case("noise_ota_degenerated.spice"), "kaus2d_ota")
    groups = model_bench.ota_groups(devices)
    assert groups == {"x1": "pair", "x2": "pair", "x3": "tail", "x4": "sinks_vbn",
                      "x5": "sinks_cmc", "x6": "nmos_cascodes", "x7": "pmos_cascodes",
                      "x8": "loads", "x10": "sinks_vbn", "x11": "sinks_cmc", "x12": "loads"}


def test_noise_groups_of_a_raw_file():
    plot = read_raw_ascii(os.path.join(CASES, "noise_devices.raw"))
    freq, groups = model_bench.noise_groups(plot, NOISE_DECK, noise_case("noise_ota.spice"))
    assert freq.tolist() == [1e3, 1e9]
    assert groups["pair"].tolist() == pytest.approx([3e-8, 3e-8])
    assert groups["loads"].tolist() == pytest.approx([4e-8, 0.0])
    assert groups["bias"].tolist() == pytest.approx([1.2e-8, 0.0])
    assert groups["rest"].tolist() == pytest.approx([0.0, 4e-8])
    assert groups["tail"].tolist() == [0.0, 0.0]


def test_noise_groups_short_of_the_total_fail(tmp_path):
    text = noise_case("noise_devices.raw").replace("\t5.0e-08", "\t5.1e-08")
    path = tmp_path / "short.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.noise_groups(read_raw_ascii(path), NOISE_DECK, noise_case("noise_ota.spice"))


def test_ota_without_its_pair_fails():
    text = noise_case("noise_ota.spice").replace("X1 tail INP", "X1 tail INX")
    _, devices = model_bench.subckt_devices(text, "kaus2d_ota")
    with pytest.raises(MeasureError):
        model_bench.ota_groups(devices)


def test_noise_groups_need_the_ota_instance():
    plot = read_raw_ascii(os.path.join(CASES, "noise_devices.raw"))
    with pytest.raises(MeasureError):
        model_bench.noise_groups(plot, NOISE_DECK.replace("kaus2d_ota", "other_ota"),
                                 noise_case("noise_ota.spice"))


@pytest.mark.parametrize("edit", [
    ("No. Points: 2", "No. Points: 3"),           # values short
    ("\t1.2e-08\n\t1.2e-08", "\t1.2e-08\n\tabc"),  # not numeric
    ("\t4\tonoise_n.xota.x8", "\t9\tonoise_n.xota.x8"),  # variable index out of order
])
def test_garbled_raw_file_fails(tmp_path, edit):
    path = tmp_path / "bad.raw"
    path.write_text(noise_case("noise_devices.raw").replace(*edit, 1))
    with pytest.raises(MeasureError):
        read_raw_ascii(path)

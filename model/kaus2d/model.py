# ----------------------------------------------------------------------------------------------
# model.py  Held-output model of the kaus2d S/H
# ----------------------------------------------------------------------------------------------
import json
import math

import numpy as np

from .measure import MeasureError, thd_dbc

K_BOLTZMANN = 1.380649e-23
VCM = 1.5
FS = 1.6
F_CLK = 1e6

# Parameter file: every key a model bench run writes, with the least length of its list
SCALARS = ["c_mim", "c_sum_sw", "c_in", "c_load", "c_cmfb", "c_out_p", "i_out", "ugf_hz",
           "r_source", "temp_c"]
TABLES = {"ota_vod": 21, "ota_vid": 21, "ron_v": 11, "ron_ohm": 11, "cvin_v": 11, "c_vin": 11,
          "noise_f": 11, "noise_density": 11, "net_v": 5, "net_err": 5}
# The network's error table is used this far beyond its end levels, with the end values held
NET_MARGIN = 0.01
# Device groups of the OTA noise, each a density on the noise_f grid
NOISE_GROUPS = ("pair", "sinks_vbn", "sinks_cmc", "nmos_cascodes", "pmos_cascodes", "loads", "tail",
                "bias", "rest")
# The groups' powers add up to the total to this share: density rounding, and the log-log
# integration of a sum against the sum of the integrals
SPLIT_TOL = 1e-3


class ModelError(MeasureError):
    """A parameter file or an argument the model cannot use."""


# ==============================================================================================
# Parameters
# ==============================================================================================

def check_params(p):
    """The parameters as floats and arrays, or ModelError for anything missing or unusable."""
    out = dict(p)
    for key in SCALARS:
        try:
            out[key] = float(p[key])
        except (KeyError, TypeError, ValueError) as e:
            raise ModelError(f"parameter {key} is missing or not a number") from e
        if not math.isfinite(out[key]):
            raise ModelError(f"parameter {key} is not finite")
    for key, least in TABLES.items():
        try:
            out[key] = np.asarray(p[key], float)
        except (KeyError, TypeError, ValueError) as e:
            raise ModelError(f"table {key} is missing or not numeric") from e
        if out[key].ndim != 1 or out[key].size < least or not np.all(np.isfinite(out[key])):
            raise ModelError(f"table {key} needs at least {least} finite values")
    for x, y in (("ota_vod", "ota_vid"), ("ron_v", "ron_ohm"), ("cvin_v", "c_vin"),
                 ("noise_f", "noise_density"), ("net_v", "net_err")):
        if out[x].size != out[y].size:
            raise ModelError(f"tables {x} and {y} differ in length")
        if np.any(np.diff(out[x]) <= 0):
            raise ModelError(f"table {x} does not rise strictly")
    for key in ("c_mim", "c_sum_sw", "c_in", "c_load", "i_out", "ugf_hz", "r_source"):
        if out[key] <= 0:
            raise ModelError(f"parameter {key} must be positive")
    groups = p.get("noise_groups")
    if not isinstance(groups, dict) or sorted(groups) != sorted(NOISE_GROUPS):
        raise ModelError(f"noise_groups must hold exactly the groups {', '.join(NOISE_GROUPS)}")
    out["noise_groups"] = {}
    for key in NOISE_GROUPS:
        try:
            density = np.asarray(groups[key], float)
        except (TypeError, ValueError) as e:
            raise ModelError(f"noise group {key} is not numeric") from e
        if (density.shape != out["noise_f"].shape or not np.all(np.isfinite(density))
                or np.any(density < 0)):
            raise ModelError(f"noise group {key} needs one finite, non-negative value a frequency")
        out["noise_groups"][key] = density
    whole = out["noise_density"] ** 2
    if np.any(np.abs(sum(d ** 2 for d in out["noise_groups"].values()) - whole) > SPLIT_TOL * whole):
        raise ModelError("the noise groups do not add up to the OTA's noise density")
    if np.any(out["c_vin"] < out["c_mim"]):
        raise ModelError("the VIN pin capacitance is less than C_I")
    if out["c_sum_sw"] < 2 * out["c_mim"]:
        raise ModelError("the summing-node capacitance is less than C_I + C_F")
    if np.any(np.diff(out["ota_vid"]) <= 0):
        raise ModelError("the OTA transfer is not monotonic over the output range")
    if not out["ota_vod"][0] < 0 < out["ota_vod"][-1]:
        raise ModelError("the OTA transfer does not span zero output")
    return out


def load_params(path):
    try:
        with open(path) as f:
            p = json.load(f)
    except (OSError, ValueError) as e:
        raise ModelError(f"cannot read parameters {path}: {e}") from e
    if not isinstance(p, dict):
        raise ModelError(f"{path}: not a parameter object")
    return check_params(p)


# ==============================================================================================
# Capacitors and feedback
# ==============================================================================================

def c_i(p):
    return p["c_mim"]


def c_f(p):
    return p["c_mim"]


def c_p(p):
    """Summing-node parasitic: the switch network's own, less C_I and C_F."""
    return p["c_sum_sw"] - c_i(p) - c_f(p)


def beta(p):
    """Feedback factor in hold: C_F / (C_F + C_I + C_in,ota + C_p)."""
    return c_f(p) / (c_f(p) + c_i(p) + p["c_in"] + c_p(p))


# ==============================================================================================
# OTA
# ==============================================================================================

def lookup(p, x_key, y_key, x, what):
    """Table y_key at x, read linearly in x_key; x outside the table is refused."""
    x = np.asarray(x, float)
    if np.any(x < p[x_key][0]) or np.any(x > p[x_key][-1]):
        raise ModelError(f"{what} outside the measured range")
    return np.interp(x, p[x_key], p[y_key])


def ota_input(p, vout):
    """Differential input the OTA needs to hold vout (its DC transfer, read backwards)."""
    return lookup(p, "ota_vod", "ota_vid", vout, "output of the OTA's transfer")


def ota_offset(p):
    """Vos,ota: the input offset, taken so that it adds to the input signal."""
    return -float(ota_input(p, 0.0))


def open_loop_gain(p, vout):
    """A(Vout): the large-signal gain Vout / (Vid(Vout) - Vid(0)); the slope at zero output."""
    vout = np.atleast_1d(np.asarray(vout, float))
    vid0 = ota_input(p, 0.0)
    slope = np.gradient(p["ota_vid"], p["ota_vod"])
    small = np.abs(vout) < 1e-6
    gain = np.empty_like(vout)
    gain[~small] = vout[~small] / (ota_input(p, vout[~small]) - vid0)
    gain[small] = 1.0 / np.interp(vout[small], p["ota_vod"], slope)
    if np.any(gain <= 0):
        raise ModelError("the OTA gain is not positive over the output range")
    return gain


# ==============================================================================================
# Held output for a DC input
# ==============================================================================================

def network_error(p, vin_diff):
    """Verr,net(Vin - VCM): the held error that the switch network and its clocks leave with an
    ideal amplifier, linear between the measured levels, the end values held up to NET_MARGIN
    beyond them."""
    dv = np.asarray(vin_diff, float)
    v = p["net_v"]
    if np.any(dv < v[0] - NET_MARGIN) or np.any(dv > v[-1] + NET_MARGIN):
        raise ModelError("input level outside the network's measured levels")
    return np.interp(dv, v, p["net_err"])


def output_offset(p):
    """Vos,out = Vos,ota / beta: the OTA's part of the offset. The network's part is in Verr,net."""
    return ota_offset(p) / beta(p)


def held_output(p, vin_diff, iterations=20):
    """Vout = (G_I (Vin - VCM) + Verr,net + Vos,out) / (1 + 1 / (A beta)), with A taken at Vout
    itself and G_I = C_I / C_F."""
    dv = np.atleast_1d(np.asarray(vin_diff, float))
    ideal = (c_i(p) / c_f(p)) * dv + network_error(p, dv) + output_offset(p)
    vout = ideal
    for _ in range(iterations):
        vout = ideal / (1.0 + 1.0 / (open_loop_gain(p, vout) * beta(p)))
    return vout


# ==============================================================================================
# Settling
# ==============================================================================================

def load_capacitance(p):
    """C_L of one output in hold: next stage, CMFB C_C, wiring, and C_F in series with the rest."""
    c_rest = c_i(p) + p["c_in"] + c_p(p)
    return p["c_load"] + p["c_cmfb"] + p["c_out_p"] + c_f(p) * c_rest / (c_f(p) + c_rest)


def slew_rate(p):
    """Differential slew rate: the OTA output current into C_L on each side."""
    return 2.0 * p["i_out"] / load_capacitance(p)


def time_constant(p):
    """tau = 1 / (beta omega_u)."""
    return 1.0 / (beta(p) * 2.0 * math.pi * p["ugf_hz"])


def settling(p, step=FS):
    """Slewing time and the error left when the linear settling starts."""
    sr, tau = slew_rate(p), time_constant(p)
    linear = sr * tau
    if step <= linear:
        return 0.0, step
    return (step - linear) / sr, linear


def settle_time(p, step=FS, rel_tol=5e-4):
    t_slew, err0 = settling(p, step)
    return t_slew + time_constant(p) * math.log(err0 / (rel_tol * step))


def settle_error(p, t, step=FS):
    """Error left at time t, as a share of the step."""
    t_slew, err0 = settling(p, step)
    if t <= t_slew:
        return (step - slew_rate(p) * t) / step
    return err0 * math.exp(-(t - t_slew) / time_constant(p)) / step


# ==============================================================================================
# Distortion
# ==============================================================================================

def switch_resistance(p, v):
    return lookup(p, "ron_v", "ron_ohm", v, "input of R_on")


def pin_capacitance(p, v):
    """C_VIN(V): all that the source charges in the sample phase, S1p's channel charge included."""
    return lookup(p, "cvin_v", "c_vin", v, "input of the VIN pin capacitance")


def tracking_delay(p, v):
    """tau(V) = R_source C_VIN(V) + R_on(V) C_I: the lag of x behind the source in the sample phase."""
    return p["r_source"] * pin_capacitance(p, v) + switch_resistance(p, v) * c_i(p)


def sampled_input(p, t, amplitude, freq):
    """VIN - VCM at the x node when ph1e falls: the sine less its slope times tau(V)."""
    w = 2.0 * math.pi * freq
    vin = amplitude * np.sin(w * t)
    return vin - tracking_delay(p, VCM + vin) * amplitude * w * np.cos(w * t)


def sine_record(p, n, cycles, amplitude=0.8):
    """Held outputs of a coherent sine, `cycles` periods in n samples at 1 MS/s."""
    t = np.arange(n) / F_CLK
    return held_output(p, sampled_input(p, t, amplitude, cycles * F_CLK / n))


def thd(p, n=64, cycles=29, amplitude=0.8):
    return thd_dbc(sine_record(p, n, cycles, amplitude), cycles)


# ==============================================================================================
# Noise
# ==============================================================================================

def sampled_noise(p):
    """S2 kT/C: each summing node samples kT C_sum, and the charge reaches the output over C_F."""
    c_sum = c_f(p) + c_i(p) + p["c_in"] + c_p(p)
    kt = K_BOLTZMANN * (p["temp_c"] + 273.15)
    return math.sqrt(2.0 * kt * c_sum) / c_f(p)


def ota_noise(p, f_low=1e3, f_high=1e9, density=None):
    """OTA noise in hold, the .noise density (or a group's) integrated over f_low..f_high."""
    f, d = p["noise_f"], p["noise_density"] if density is None else density
    if f_low < f[0] or f_high > f[-1]:
        raise ModelError("noise band outside the simulated range")
    grid = np.geomspace(f_low, f_high, 2000)
    dens2 = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(d, 1e-30) ** 2)))
    return float(math.sqrt(np.sum((dens2[1:] + dens2[:-1]) * np.diff(grid)) / 2.0))


def noise_split(p):
    """The OTA's noise in hold by device group, V rms; ModelError unless the groups add up to the
    whole (in power)."""
    split = {g: ota_noise(p, density=p["noise_groups"][g]) for g in NOISE_GROUPS}
    whole = ota_noise(p)
    if abs(sum(v ** 2 for v in split.values()) - whole ** 2) > SPLIT_TOL * whole ** 2:
        raise ModelError("the OTA's noise groups do not add up to its total")
    return split


def noise_budget(p):
    """Output noise by source, V rms. An estimate: ngspice has no periodic noise analysis."""
    sources = {"S2 kT/C sampled on the summing nodes": sampled_noise(p),
               "OTA in hold, 1 kHz to 1 GHz": ota_noise(p)}
    sources["total"] = math.sqrt(sum(v ** 2 for v in sources.values()))
    return sources


# ==============================================================================================
# Comparison with the core
# ==============================================================================================

def fit_line(vin_diff, vout):
    """Least-squares gain and offset of held outputs against VIN - VCM."""
    x = np.asarray(vin_diff, float)
    y = np.asarray(vout, float)
    if x.size != y.size or x.size < 3 or np.ptp(x) <= 0:
        raise ModelError("a line needs three or more distinct levels")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset)


def agreement(model_out, core_out, fs=FS):
    """Worst difference of model and core, percent of full scale."""
    m = np.asarray(model_out, float)
    c = np.asarray(core_out, float)
    if m.size != c.size or m.size == 0:
        raise ModelError("model and core records differ in length")
    return float(np.max(np.abs(m - c)) / fs * 100.0)

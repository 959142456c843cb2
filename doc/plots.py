#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# plots.py  Datasheet plots from one sign-off run
# ----------------------------------------------------------------------------------------------
import argparse
import contextlib
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from kaus2d.measure import (MeasureError, at, harmonic_bins, held_reads,  # noqa: E402
                            held_transfer, read_wrdata, rising_edges, settle_error,
                            stretched_holds, thd_dbc, wake_time)
from post import FS, READ_DELAY  # noqa: E402

LIMITS    = os.path.join(ROOT, "signoff", "kaus2d.limits.toml")
DEFAULT   = os.path.join(ROOT, "build", "signoff", "kaus2d", "spec")
OUT       = os.path.join(ROOT, "doc", "plots")
GENERATOR = "doc/plots.py"
DPI       = 80
WIDE      = (10.0, 3.4)
TALL      = (10.0, 4.6)
FLOOR_DBC = -160.0
HARMONICS = range(2, 11)
WAKE_TOL  = 1e-3


# ----------------------------------------------------------------------------------------------
# Measurements for the plots
# ----------------------------------------------------------------------------------------------

def spectrum_dbc(samples, fund_bin):
    """Power of each bin of a coherent record (0 .. n/2) in dB against the fundamental's bin."""
    x = np.asarray(samples, float)
    if x.size < 8 or not np.all(np.isfinite(x)):
        raise MeasureError(f"a record of {x.size} finite samples is too short for a spectrum")
    if not 0 < fund_bin < x.size // 2:
        raise MeasureError(f"bin {fund_bin} lies outside 1 .. {x.size // 2 - 1}")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    if power[fund_bin] <= 0:
        raise MeasureError("no fundamental")
    return 10.0 * np.log10(np.maximum(power / power[fund_bin], 10.0 ** (FLOOR_DBC / 10.0)))


def stretched_edge(t, ph2, vdiff, level, late, sign):
    """The ph2 rising edge of the hold that lasts at least `late` and holds a value of that sign."""
    edges = stretched_holds(t, ph2, vdiff, level, late)
    if sign not in edges:
        raise MeasureError(f"no hold of {late * 1e6:g} us or longer holds a value of sign {sign}")
    return edges[sign]


def crossover(freq, gain, phase):
    """Unity-gain frequency (the first fall of the gain through 1) and the phase margin there."""
    freq = np.asarray(freq, float)
    gain = np.asarray(gain, float)
    phase = np.asarray(phase, float)
    falls = np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]
    if not falls.size:
        raise MeasureError(f"the loop gain never falls through 1 in {freq[0]:.3g} .. "
                           f"{freq[-1]:.3g} Hz")

    # linear between points, as the bench's meas does, so the marks agree with its printed figures
    i = falls[0]
    share = (gain[i] - 1.0) / (gain[i] - gain[i + 1])
    ugf = float(freq[i] + share * (freq[i + 1] - freq[i]))
    return ugf, 180.0 + float(np.interp(ugf, freq, phase))


# ----------------------------------------------------------------------------------------------
# What the run recorded
# ----------------------------------------------------------------------------------------------

@contextlib.contextmanager
def blame(path):
    try:
        yield
    except MeasureError as e:
        if str(path) in str(e):
            raise
        raise MeasureError(f"{path}: {e}") from e


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e


def limits():
    with open(LIMITS, "rb") as f:
        return tomllib.load(f)


def corners():
    return [corner["name"] for corner in limits()["corner"]]


def limit(row, bound):
    for entry in limits()["spec"]:
        if entry["name"] == row and bound in entry:
            return float(entry[bound])
    raise MeasureError(f"{LIMITS}: row {row} has no {bound}")


def run_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: the run has no {bench} bench at {corner}")
    return folder


def supplies(folder):
    path = os.path.join(folder, "run.sp")
    text = read_text(path)
    found = {}
    for name in ("vdd", "vddd"):
        match = re.search(rf"^\.param {name}=([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            raise MeasureError(f"{path}: no .param {name}")
        found[name] = float(match.group(1))
    return found


def post_option(folder, name):
    path = os.path.join(folder, "post.log.cmd")
    match = re.search(rf"--{name}[ =]([-+0-9.eE]+)", read_text(path))
    if not match:
        raise MeasureError(f"{path}: no --{name} in the post command")
    return float(match.group(1))


def source(folder):
    cells = read_text(os.path.join(folder, "cells.spice"))
    drawn = re.findall(r"^\* kaus2d_(\w+), extracted", cells, re.M)
    return "extracted " + "/".join(cell.upper() for cell in drawn) if drawn else "schematics"


# ----------------------------------------------------------------------------------------------
# Data of each plot
# ----------------------------------------------------------------------------------------------

def func_data(spec):
    curves = {}
    for corner in corners():
        if corner != "tt" and not os.path.isdir(os.path.join(spec, "func", corner)):
            continue
        folder = run_folder(spec, "func", corner)
        path = os.path.join(folder, "func.txt")
        supply = supplies(folder)
        levels = post_option(folder, "levels")
        with blame(path):
            w = read_wrdata(path, ["vd", "ph2", "vin", "vcm", "ready"])
            t = w["time"]
            edges, reads = held_reads(t, w["ph2"], supply["vdd"] / 2, READ_DELAY,
                                      ready=w["ready"], ready_level=supply["vddd"] / 2)
            if reads.size < levels:
                raise MeasureError(f"{reads.size} holds with READY high, fewer than the levels")
            level = at(t, w["vin"], edges) - at(t, w["vcm"], edges)
            error = at(t, w["vd"], reads) - level
        curves[corner] = (level, error)
    return {"curves": curves, "source": source(run_folder(spec, "func", "tt"))}


def func_diff_data(spec):
    folder = run_folder(spec, "func_diff", "tt")
    path = os.path.join(folder, "func_diff.txt")
    skip, levels = (int(post_option(folder, name)) for name in ("skip", "levels"))
    with blame(path):
        w = read_wrdata(path, ["vd", "ph2", "vinp", "vinn"])
        _, difference, cm, held = held_transfer(w["time"], w["ph2"], w["vd"], w["vinp"], w["vinn"],
                                                supplies(folder)["vdd"] / 2, delay=READ_DELAY,
                                                skip=skip, min_reads=levels)
    curves = {}
    for level in sorted({round(float(c), 3) for c in cm}):
        here = np.abs(cm - level) <= 1e-3
        curves[level] = (difference[here], held[here])
    return {"curves": curves, "source": source(folder)}


def thd_data(spec):
    folder = run_folder(spec, "thd", "tt")
    path = os.path.join(folder, "thd.txt")
    n, skip, fund = (int(post_option(folder, name)) for name in ("n", "skip", "bin"))
    level = supplies(folder)["vdd"] / 2
    with blame(path):
        w = read_wrdata(path, ["vd", "ph2"])
        _, reads = held_reads(w["time"], w["ph2"], level, READ_DELAY)
        if reads.size < skip + n:
            raise MeasureError(f"{reads.size} holds, need {skip} + {n}")
        samples = at(w["time"], w["vd"], reads[skip:skip + n])
        dbc = spectrum_dbc(samples, fund)
        thd = thd_dbc(samples, fund, HARMONICS)
    return {"dbc": dbc, "fund": fund, "n": n, "thd": thd,
            "harmonics": harmonic_bins(n, fund, HARMONICS), "source": source(folder)}


def settle_data(spec):
    folder = run_folder(spec, "settle", "tt")
    path = os.path.join(folder, "settle.txt")
    late = post_option(folder, "late")
    level = supplies(folder)["vdd"] / 2
    with blame(path):
        w = read_wrdata(path, ["vd", "ph2"])
        t, vd = w["time"], w["vd"]
        err_pct, found = settle_error(t, w["ph2"], vd, level, early=READ_DELAY, late=late, fs=FS)
        sign = max(found, key=lambda s: abs(found[s]))
        edge = stretched_edge(t, w["ph2"], vd, level, late, sign)
        final = at(t, vd, [edge + late])[0]
        keep = (t >= edge - 0.2e-6) & (t <= edge + late)
    return {"time": t[keep] - edge, "vd": vd[keep], "final": final, "late": late, "sign": sign,
            "err_pct": err_pct, "limit_pct": limit("settling_error", "max"),
            "source": source(folder)}


def wake_data(spec):
    folder = run_folder(spec, "wake", "tt")
    path = os.path.join(folder, "wake_after_fall.txt")
    supply = supplies(folder)
    t_en = post_option(folder, "t-en-after-fall")
    with blame(path):
        w = read_wrdata(path, ["vd", "ph2", "en", "ready"])
        t = w["time"]
        if not rising_edges(t, w["ready"], supply["vddd"] / 2).size:
            raise MeasureError("READY never rises")
        _, reads = held_reads(t, w["ph2"], supply["vdd"] / 2, READ_DELAY)
        values = at(t, w["vd"], reads)
        t_wake, _ = wake_time(t_en, reads, values, rel_tol=WAKE_TOL)
    keep = t >= t_en - 2e-6
    return {"time": t[keep], "vd": w["vd"][keep], "en": w["en"][keep], "ready": w["ready"][keep],
            "reads": reads, "values": values, "t_en": t_en, "t_wake": t_wake,
            "source": source(folder)}


def loop_data(spec):
    folder = run_folder(spec, "loop", "tt")
    curves = {}
    for name, vectors, label in (("loop_dm.txt", ["tmag", "tph"], "differential, hold"),
                                 ("loop_cm1.txt", ["tcmag", "tcph"], "common mode, hold"),
                                 ("loop_cm2.txt", ["tcmag", "tcph"], "common mode, PH1 high")):
        path = os.path.join(folder, name)
        with blame(path):
            w = read_wrdata(path, vectors, scale="frequency")
            gain, phase = w[vectors[0]], w[vectors[1]]
            ugf, margin = crossover(w["frequency"], gain, phase)
        curves[label] = (w["frequency"], gain, phase, ugf, margin)
    return {"curves": curves, "source": source(folder)}


# ----------------------------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------------------------

def save(fig, name, spec):
    path = os.path.join(OUT, name)
    fig.text(0.998, 0.004, GENERATOR, ha="right", va="bottom", fontsize=6, color="0.55")
    metadata = {"Software": GENERATOR, "Source": os.path.relpath(spec, ROOT)}
    fig.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(fig)
    print(f"{os.path.relpath(path, ROOT)}: {os.path.getsize(path) / 1024:.0f} kB")


def func_plot(data, spec):
    fig, ax = plt.subplots(figsize=WIDE)
    for corner, (level, error) in data["curves"].items():
        order = np.argsort(level)
        worst = np.max(np.abs(error)) / FS * 100.0
        ax.plot(level[order], error[order] * 1e3, "o-", ms=4, lw=1,
                label=f"{corner}, worst {worst:.3f} %FS")
    ax.axhline(0, color="k", lw=0.5)
    ax.set(xlabel="VIN - VCM at the sampling edge (V)", ylabel="held - ideal (mV)",
           title=f"func, {', '.join(data['curves'])}: held error against level ({data['source']})")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, "func.png", spec)


def func_diff_plot(data, spec):
    fig, (transfer, error) = plt.subplots(1, 2, figsize=WIDE)
    for level, (difference, held) in data["curves"].items():
        order = np.argsort(difference)
        worst = np.max(np.abs(held - difference)) / FS * 100.0
        transfer.plot(difference[order], held[order], "o-", ms=4, lw=1, label=f"input CM {level:g} V")
        error.plot(difference[order], (held - difference)[order] * 1e3, "o-", ms=4, lw=1,
                   label=f"input CM {level:g} V, worst {worst:.3f} %FS")
    transfer.set(xlabel="VIN - VINN at the sampling edge (V)", ylabel="held OUTP - OUTN (V)",
                 title=f"func_diff, tt: differential transfer ({data['source']})")
    error.axhline(0, color="k", lw=0.5)
    error.set(xlabel="VIN - VINN at the sampling edge (V)", ylabel="held - (VIN - VINN) (mV)",
              title="func_diff, tt: held error at each input CM")
    for a in (transfer, error):
        a.legend(fontsize=8)
        a.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, "func_diff.png", spec)


def thd_plot(data, spec):
    fig, ax = plt.subplots(figsize=WIDE)
    bins = np.arange(data["dbc"].size)
    ax.vlines(bins, FLOOR_DBC, data["dbc"], color="tab:blue", lw=1.2)
    ax.plot(bins, data["dbc"], "o", ms=3, color="tab:blue")
    for k, b in zip(HARMONICS, data["harmonics"]):
        ax.plot(b, data["dbc"][b], "o", ms=6, mfc="none", color="tab:red")
        ax.annotate(f"H{k}", (b, data["dbc"][b]), textcoords="offset points", xytext=(0, 6),
                    ha="center", fontsize=7, color="tab:red")
    ax.annotate("fundamental", (data["fund"], 0), textcoords="offset points", xytext=(-6, -4),
                ha="right", fontsize=7)
    ax.set(xlabel=f"bin ({data['n']}-point record of held values, 1 MS/s)", ylabel="dBc",
           xlim=(-0.5, bins[-1] + 0.5), ylim=(FLOOR_DBC, 12),
           title=f"thd, tt: spectrum of the held values, THD {data['thd']:.1f} dBc "
                 f"({data['source']})")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, "thd.png", spec)


def settle_plot(data, spec):
    fig, (left, right) = plt.subplots(1, 2, figsize=WIDE)
    t_ns = data["time"] * 1e9
    read_ns = READ_DELAY * 1e9
    left.plot(t_ns, data["vd"], lw=1)
    left.axvline(read_ns, color="k", lw=0.7, ls="--")
    left.set(xlabel="time from the ph2 rise (ns)", ylabel="OUTP - OUTN (V)", xlim=(-200, 1000),
             title=f"settle, tt: output through one hold ({data['source']})")
    after = data["time"] >= 0
    error = np.maximum(np.abs(data["vd"][after] - data["final"]), 1e-9)
    right.semilogy(t_ns[after], error, lw=1)
    right.axhline(data["limit_pct"] / 100 * FS, color="tab:red", lw=0.8,
                  label=f"{data['limit_pct']:g} % of {FS:g} V")
    right.axvline(read_ns, color="k", lw=0.7, ls="--", label=f"read at {read_ns:g} ns")
    right.set(xlabel="time from the ph2 rise (ns)", xlim=(0, 1000), ylim=(1e-9, 3),
              ylabel=f"|V - V({data['late'] * 1e6:g} us)| (V)",
              title=f"settle, tt: error, hold of sign {data['sign']}, "
                    f"{data['err_pct']:.2g} % at the read")
    right.legend(fontsize=8)
    for a in (left, right):
        a.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, "settle.png", spec)


def wake_plot(data, spec):
    fig, (logic, out) = plt.subplots(2, 1, figsize=TALL, sharex=True, height_ratios=(1, 2))
    t_us = data["time"] * 1e6
    logic.plot(t_us, data["en"], lw=1, label="EN")
    logic.plot(t_us, data["ready"], lw=1, label="READY")
    logic.set(ylabel="V", title=f"wake, tt, EN just after a CLK fall: EN, READY and the held output "
                                f"({data['source']})")
    logic.legend(fontsize=8, loc="center right")
    out.plot(t_us, data["vd"], lw=1, label="OUTP - OUTN")
    out.plot(data["reads"] * 1e6, data["values"], "o", ms=3, label="held reads")
    settled = data["t_en"] + data["t_wake"]
    for a in (logic, out):
        a.axvline(data["t_en"] * 1e6, color="k", lw=0.7, ls="--")
        a.axvline(settled * 1e6, color="tab:red", lw=0.7, ls="--")
        a.grid(alpha=0.3)
    middle = data["values"][-1] / 2
    out.annotate("", xy=(data["t_en"] * 1e6, middle), xytext=(settled * 1e6, middle),
                 arrowprops={"arrowstyle": "<->", "color": "tab:red", "lw": 0.8})
    out.text((data["t_en"] + settled) / 2 * 1e6, middle, f"wake time {data['t_wake'] * 1e6:.2f} us",
             ha="center", va="bottom", fontsize=8, color="tab:red")
    out.set(xlabel="time (us)", ylabel="V")
    out.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    save(fig, "wake.png", spec)


def loop_plot(data, spec):
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=TALL, sharex=True)
    for label, (freq, gain, phase, ugf, margin) in data["curves"].items():
        line, = gain_axis.semilogx(freq, 20 * np.log10(gain), lw=1,
                                   label=f"{label}: UGF {ugf / 1e6:.1f} MHz, PM {margin:.1f} deg")
        phase_axis.semilogx(freq, phase, lw=1, color=line.get_color())
        gain_axis.plot(ugf, 0, "o", ms=4, color=line.get_color())
        phase_axis.plot(ugf, margin - 180, "o", ms=4, color=line.get_color())
    gain_axis.axhline(0, color="k", lw=0.5)
    phase_axis.axhline(-180, color="k", lw=0.5)
    gain_axis.set(ylabel="loop gain (dB)",
                  title=f"loop, tt: return ratio of the hold loop ({data['source']})")
    phase_axis.set(xlabel="frequency (Hz)", ylabel="phase (deg)", ylim=(-190, 10))
    gain_axis.legend(fontsize=8, loc="lower left")
    for a in (gain_axis, phase_axis):
        a.grid(alpha=0.3, which="both")
    fig.tight_layout()
    save(fig, "loop.png", spec)


# ----------------------------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------------------------

PLOTS = {"func": (func_data, func_plot), "func_diff": (func_diff_data, func_diff_plot),
         "thd": (thd_data, thd_plot), "settle": (settle_data, settle_plot),
         "wake": (wake_data, wake_plot), "loop": (loop_data, loop_plot)}


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off run")
    parser.add_argument("spec", nargs="?", default=DEFAULT, help="the run's spec folder")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS),
                        help="draw these plots alone")
    args = parser.parse_args(argv)

    # every waveform is read before any plot is drawn, so a bad one leaves the old set whole
    try:
        data = [(PLOTS[name][1], PLOTS[name][0](args.spec)) for name in args.only]
    except MeasureError as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1

    os.makedirs(OUT, exist_ok=True)
    for draw, values in data:
        draw(values, args.spec)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

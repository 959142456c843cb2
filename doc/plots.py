#!/usr/bin/env python3
"""Make the datasheet's plots (doc/plots/*.png) from the waveforms of a sign-off run.

Usage: python3 doc/plots.py [RUN_SPEC_DIR]   (default build/signoff/kaus2d/spec, from `signoff run`)
The PNGs are generated files: this script writes them; each plot's title names the bench and corner.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from kaus2d.measure import at, held_reads, read_wrdata  # noqa: E402

VDD = 3.3  # the typical corner's AVDD: the plots are of tt runs


def func_plot(spec, out):
    w = read_wrdata(os.path.join(spec, "func", "tt", "func.txt"), ["vd", "ph2", "vin", "vcm", "ready"])
    t = w["time"]
    edges, reads = held_reads(t, w["ph2"], VDD / 2, ready=w["ready"], ready_level=0.6)
    ideal = at(t, w["vin"], edges) - at(t, w["vcm"], edges)
    held = at(t, w["vd"], reads)
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2))
    ax[0].plot(t * 1e6, w["vd"], lw=0.8)
    ax[0].plot(reads * 1e6, held, "o", ms=3)
    ax[0].set(xlabel="time (us)", ylabel="OUTP - OUTN (V)", title="func, tt: output and held reads")
    order = np.argsort(ideal)
    ax[1].plot(ideal[order], (held - ideal)[order] * 1e3, "o-", ms=3)
    ax[1].set(xlabel="VIN - VCM (V)", ylabel="held - ideal (mV)", title="func, tt: held error")
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "func_tt.png"), dpi=80)


def thd_plot(spec, out, n=64, skip=1):
    w = read_wrdata(os.path.join(spec, "thd", "tt", "thd.txt"), ["vd", "ph2"])
    _, reads = held_reads(w["time"], w["ph2"], VDD / 2)
    x = at(w["time"], w["vd"], reads[skip:skip + n])
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    db = 10 * np.log10(np.maximum(p / p.max(), 1e-16))
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.stem(np.arange(db.size), db, bottom=-160, basefmt=" ")
    ax.set(xlabel="bin (64-point record, 1 MS/s)", ylabel="dBc", ylim=(-160, 5),
           title="thd, tt: 64 held values, fundamental in bin 29")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "thd_tt.png"), dpi=80)


def wake_plot(spec, out):
    w = read_wrdata(os.path.join(spec, "wake", "tt", "wake.txt"), ["vd", "vcmo", "ph2"])
    t = w["time"]
    _, reads = held_reads(t, w["ph2"], VDD / 2)
    keep = t > 1e-6  # after the bench's supply ramp
    t, w = t[keep], {k: v[keep] for k, v in w.items()}
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(t * 1e6, w["vd"], lw=0.8, label="OUTP - OUTN")
    ax.plot(t * 1e6, w["vcmo"] - 1.5, lw=0.8, label="output CM - VCM")
    ax.plot(reads * 1e6, at(t, w["vd"], reads), "o", ms=3, label="held reads")
    ax.axvline(10.506, color="k", lw=0.6, ls="--")
    ax.set(xlabel="time (us); EN rises at 10.506 us", ylabel="V", title="wake, tt")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wake_tt.png"), dpi=80)


def main(argv):
    spec = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "kaus2d", "spec")
    out = os.path.join(ROOT, "doc", "plots")
    os.makedirs(out, exist_ok=True)
    for f in (func_plot, thd_plot, wake_plot):
        f(spec, out)


if __name__ == "__main__":
    main(sys.argv)

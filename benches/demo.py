#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# demo.py  Held samples of the func and func_diff runs
# ----------------------------------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import numpy as np  # noqa: E402

from kaus2d.measure import MeasureError, at, held_reads, read_wrdata  # noqa: E402

READ_DELAY = 450e-9
FS = 1.6


def single_ended(path, vdd, vddd):
    """Held samples of the func run: only holds that begin with READY high count."""
    w = read_wrdata(path, ["vd", "ph2", "vin", "vcm", "ready"])
    edges, reads = held_reads(w["time"], w["ph2"], vdd / 2, READ_DELAY, ready=w["ready"],
                              ready_level=vddd / 2)
    if reads.size == 0:
        raise MeasureError(f"{path}: no hold with READY high")
    t = w["time"]
    difference = at(t, w["vin"], edges) - at(t, w["vcm"], edges)
    return reads, difference, at(t, w["vd"], reads)


def differential(path, vdd, skip=1):
    """Held samples of the func_diff run; the first hold comes before the loop has settled."""
    w = read_wrdata(path, ["vd", "ph2", "vinp", "vinn"])
    edges, reads = held_reads(w["time"], w["ph2"], vdd / 2, READ_DELAY)
    if reads.size <= skip:
        raise MeasureError(f"{path}: {reads.size} holds, need more than {skip}")
    edges, reads = edges[skip:], reads[skip:]
    t = w["time"]
    difference = at(t, w["vinp"], edges) - at(t, w["vinn"], edges)
    return reads, difference, at(t, w["vd"], reads)


def table(title, reads, difference, held):
    lines = [title, "",
             f"{'sample':>6}  {'read (us)':>9}  {'VIN - VINN (V)':>14}  {'OUTP - OUTN (V)':>15}  "
             f"{'error (mV)':>10}  {'error (%FS)':>11}"]
    for k, (tr, d, h) in enumerate(zip(reads, difference, held)):
        error = h - d
        lines.append(f"{k:>6}  {tr * 1e6:>9.3f}  {d:>+14.4f}  {h:>+15.4f}  {error * 1e3:>+10.3f}  "
                     f"{error / FS * 100:>+11.4f}")
    worst = np.max(np.abs(held - difference))
    lines += ["", f"worst error {worst * 1e3:.3f} mV, {worst / FS * 100:.4f} %FS over "
                  f"{len(reads)} held samples", ""]
    return "\n".join(lines)


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (transfer, errors) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for (label, marker), (_, difference, held) in zip((("single-ended", "o"), ("differential", "s")),
                                                      records):
        transfer.plot(difference, held, marker, label=label, markerfacecolor="none")
        errors.plot(difference, (held - difference) * 1e3, marker, label=label,
                    markerfacecolor="none")
    transfer.set_ylabel("OUTP - OUTN (V)")
    transfer.grid(True, alpha=0.3)
    transfer.legend()
    errors.set_xlabel("VIN - VINN (V)")
    errors.set_ylabel("held error (mV)")
    errors.grid(True, alpha=0.3)
    figure.suptitle("kaus2d held samples, typical corner (transistor level)")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Held samples of the kaus2d demo runs")
    parser.add_argument("func", help="func.txt of the single-ended run")
    parser.add_argument("func_diff", help="func_diff.txt of the differential run")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--plot", default="build/demo/demo.png")
    args = parser.parse_args(argv)
    try:
        records = [single_ended(args.func, args.vdd, args.vddd),
                   differential(args.func_diff, args.vdd)]
    except MeasureError as e:
        print(f"demo: {e}", file=sys.stderr)
        return 1
    print(table("Single-ended input (kaus2d, VINN tied to VCM), held samples with READY high",
                *records[0]))
    print(table("Differential input (kaus2d_core, input CMs 1.1, 1.5 and 1.9 V)", *records[1]))
    plot(records, args.plot)
    print(f"plot: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

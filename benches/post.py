#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# post.py  Figures of the transient benches from their waveforms
# ----------------------------------------------------------------------------------------------------
import argparse
import os
import sys
from collections import Counter

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import numpy as np  # noqa: E402

from kaus2d.measure import (MeasureError, at, cm_step_error, func_error, held_reads,  # noqa: E402
                            held_transfer, mean_between, netlist_lines, read_wrdata, rising_edges,
                            settle_error, settle_time, split_subckts, thd_dbc, wake_time)

READ_DELAY = 450e-9  # held values are read 450 ns after each ph2 rising edge
FS = 1.6             # differential full scale, V


def env_float(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as e:
        raise MeasureError(f"environment variable {name} is missing or not a number") from e


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set")
    return d


def load(name, vectors):
    return read_wrdata(os.path.join(run_dir(), name), vectors)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def post_func(args):
    w = load("func.txt", ["vd", "vcmo", "ph2", "vin", "vcm", "ready"])
    vdd, vddd = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDD")
    err, reads, errors = func_error(w["time"], w["ph2"], w["vd"], w["vin"], w["vcm"], vdd / 2,
                                    ready=w["ready"], ready_level=vddd / 2, delay=READ_DELAY, fs=FS,
                                    min_reads=args.levels)
    vcm_out = at(w["time"], w["vcmo"], reads) - at(w["time"], w["vcm"], reads)
    for tr, e in zip(reads, errors):
        print(f"# held at {tr * 1e6:.3f} us: error {e * 1e3:+.3f} mV")
    emit("err_pct", err)
    emit("vcm_out_mv", float(np.max(np.abs(vcm_out)) * 1e3))


def post_func_diff(args):
    w = load("func_diff.txt", ["vd", "ph2", "vinp", "vinn", "vcm", "gcm"])
    t = w["time"]
    reads, difference, cm, held = held_transfer(t, w["ph2"], w["vd"], w["vinp"], w["vinn"],
                                                env_float("SIGNOFF_VDD") / 2, delay=READ_DELAY,
                                                skip=args.skip, min_reads=args.levels)
    errors = held - difference
    for tr, d, c, e in zip(reads, difference, cm, errors):
        print(f"# held at {tr * 1e6:.3f} us: VIN - VINN {d:+.3f} V at CM {c:.2f} V, "
              f"error {e * 1e3:+.3f} mV")
    for level in (float(x) for x in args.cms.split(",")):
        here = np.abs(cm - level) <= 1e-3
        if not here.any():
            raise MeasureError(f"no hold at an input CM of {level:g} V")
        print(f"# input CM {level:g} V: worst error {np.max(np.abs(errors[here])) * 1e3:.3f} mV "
              f"over {int(here.sum())} holds")
    cm_pct, steps = cm_step_error(difference, cm, held, args.cm_step, fs=FS)
    for i, change in steps:
        print(f"# CM step {cm[i]:.2f} to {cm[i + 1]:.2f} V at zero difference: held output moves "
              f"{change * 1e3:+.4f} mV")
    ota_cm = at(t, w["gcm"], reads) - at(t, w["vcm"], reads)
    emit("err_pct", float(np.max(np.abs(errors)) / FS * 100.0))
    emit("cm_step_pct", cm_pct)
    emit("ota_cm_mv", float(np.max(np.abs(ota_cm)) * 1e3))


def post_settle(args):
    w = load("settle.txt", ["vd", "ph2"])
    err, found = settle_error(w["time"], w["ph2"], w["vd"], env_float("SIGNOFF_VDD") / 2,
                              early=READ_DELAY, late=args.late, fs=FS)
    for sign, e in sorted(found.items()):
        print(f"# stretched hold {sign}: V(450 ns) - V({args.late * 1e6:g} us) = {e * 1e3:+.4f} mV")
    emit("err_pct", err)


def first_ready_error(w, min_holds, where=""):
    """Read times and held values of the holds with READY high in waveforms w, and the first
    one's error against the last, in % of the last."""
    _, reads = held_reads(w["time"], w["ph2"], env_float("SIGNOFF_VDD") / 2, READ_DELAY,
                          ready=w["ready"], ready_level=env_float("SIGNOFF_VDDD") / 2)
    if reads.size < min_holds:
        raise MeasureError(f"{where}{reads.size} holds with READY high, need {min_holds}")
    values = at(w["time"], w["vd"], reads)
    return reads, values, abs(values[0] - values[-1]) / abs(values[-1]) * 100


WAKE_RUNS = (("after_fall", "EN just after a CLK fall"),
             ("before_fall", "EN a few ns before a CLK fall"))


def wake_run(name, t_en):
    """Wake time, first READY hold's error in % of the last hold and output CM of one wake run."""
    w = load(f"wake_{name}.txt", ["vd", "vcmo", "vcm", "ph2", "ready"])
    t = w["time"]
    _, reads = held_reads(t, w["ph2"], env_float("SIGNOFF_VDD") / 2, READ_DELAY)
    values = at(t, w["vd"], reads)
    t_wake, first = wake_time(t_en, reads, values, rel_tol=1e-3)
    for i, (tr, v) in enumerate(zip(reads, values)):
        print(f"# {name}: read {i} at {tr * 1e6:.3f} us: {v * 1e3:.3f} mV")

    ready_reads, _, ready_err = first_ready_error(w, 2, f"wake_{name}.txt: ")
    cm = at(t, w["vcmo"], [reads[first]])[0] - at(t, w["vcm"], [reads[first]])[0]
    return t_wake, ready_err, cm, ready_reads[0]


def post_wake(args):
    results = []
    for (name, about), t_en in zip(WAKE_RUNS, (args.t_en_after_fall, args.t_en_before_fall)):
        t_wake, ready_err, cm, first_ready = wake_run(name, t_en)
        print(f"# {name} ({about}, EN at {t_en * 1e6:.3f} us): wake time {t_wake * 1e6:.4f} us, "
              f"first READY hold read at {first_ready * 1e6:.3f} us, off the last by {ready_err:.4g} %")
        results.append((t_wake, ready_err, cm))
    emit("t_wake_us", max(r[0] for r in results) * 1e6)
    emit("ready_first_err_pct", max(r[1] for r in results))
    emit("vcm_wake_mv", max((r[2] for r in results), key=abs) * 1e3)


def post_powerup(args):
    reads, values, err = first_ready_error(load("powerup.txt", ["vd", "ph2", "ready"]), 3)
    print(f"# first READY hold at {reads[0] * 1e6:.3f} us: {values[0] * 1e3:.3f} mV; "
          f"last {values[-1] * 1e3:.3f} mV")
    emit("first_ready_err_pct", err)


def held_record(name, skip, n):
    """The n held differential values after the first `skip` holds of waveform file `name`."""
    w = load(name, ["vd", "ph2"])
    _, reads = held_reads(w["time"], w["ph2"], env_float("SIGNOFF_VDD") / 2, READ_DELAY)
    if reads.size < skip + n:
        raise MeasureError(f"{reads.size} holds, need {skip} + {n}")
    return at(w["time"], w["vd"], reads[skip:skip + n])


def post_thd(args):
    samples = held_record(f"{args.bench}.txt", args.skip, args.n)
    emit("thd_dbc", thd_dbc(samples, args.bin))
    emit("amp_v", float((samples.max() - samples.min()) / 2))


def post_offset(args):
    emit("vos_mv", float(np.mean(held_record("offset.txt", args.skip, args.n))) * 1e3)


# ==================================================================================================
# Power: the IP's blocks placed at the top of the bench
# ==================================================================================================

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The IP as the power bench would place it whole
POWER_DUT = "Xdut vin vcm vcm outp outn clk en ready avdd dvdd 0 kaus2d"
AVDD_BLOCKS = ["ota", "bias", "cmfb", "clocks", "rest"]
DVDD_BLOCKS = ["seq", "inverters"]
# Cells that each block supply net of the bench may feed; avdd_rest feeds every other AVDD cell
SUPPLY_CELLS = {"avdd_ota": {"kaus2d_ota"}, "avdd_bias": {"kaus2d_bias"},
                "avdd_cmfb": {"kaus2d_cmfb"}, "avdd_clocks": {"kaus2d_clkgen", "kaus2d_lsup"},
                "dvdd_seq": {"kaus2d_seq"}, "dvdd_inv": {"sg13g2_inv_1"}}
SUM_TOL = 0.01


def instance(words, nets_map=None):
    """(cell, nets, parameters) of an X line, nets renamed through nets_map."""
    nodes = [w.lower() for w in words[1:] if "=" not in w]
    params = tuple(sorted(w.lower() for w in words[1:] if "=" in w))
    nets = tuple((nets_map or {}).get(n, n) for n in nodes[:-1])
    return nodes[-1], nets, params


def flatten(words, cells):
    """Leaf instances of one X line, subcircuits of `cells` expanded; inner nets keep their own
    names, which are unique across the IP's two levels."""
    cell, nets, _ = instance(words)
    if cell not in cells:
        return [instance(words)]
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise MeasureError(f"{words[0]}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))
    found = []
    for inner in body:
        if inner[0][0] in "xX":
            leaf, inner_nets, params = instance(inner, mapping)
            found += flatten([inner[0], *inner_nets, leaf, *params], cells)
    return found


def ip_cells():
    """The subcircuits of spice/kaus2d.spice and the files of spice/ that it includes."""
    cells, todo, seen = {}, ["spice/kaus2d.spice"], set()
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(os.path.join(ROOT, path)) as f:
                lines = netlist_lines(f.read())
        except OSError as e:
            raise MeasureError(f"cannot read {path}: {e}") from e
        todo += [w[1] for w in lines if w[0].lower() == ".include" and w[1].startswith("spice/")]
        cells.update(split_subckts(lines)[0])
    return cells


def power_copy_differences(bench_text, cells):
    """Leaf instances in which the bench's top-level copy of the IP differs from the IP in
    spice/, each block supply net taken back to the rail that its zero-volt source hangs on, and
    (cell, net) of every cell on a block supply net that is not its own."""
    expect = flatten(POWER_DUT.split(), cells)
    leaf_cells = {cell for cell, _, _ in expect}
    _, top = split_subckts(netlist_lines(bench_text))
    rails = {w[2].lower(): w[1].lower() for w in top
             if w[0][0] in "vV" and len(w) == 4 and w[3] in ("0", "0v")}
    found, misplaced = [], []
    named = set().union(*SUPPLY_CELLS.values())
    for words in top:
        if words[0][0] in "xX":
            cell, nets, params = instance(words, rails)
            if cell in leaf_cells:
                found.append((cell, nets, params))
            for net in instance(words)[1]:
                allowed = SUPPLY_CELLS.get(net)
                if (allowed is not None and cell not in allowed) or (net == "avdd_rest"
                                                                     and cell in named):
                    misplaced.append((cell, net))
    missing = Counter(expect) - Counter(found)
    extra = Counter(found) - Counter(expect)
    return sorted(missing), sorted(extra) + sorted(misplaced)


def post_power(args):
    currents = ["i_" + b for b in AVDD_BLOCKS + DVDD_BLOCKS]
    w = load("power.txt", ["iavdd", "ph2"] + currents)
    t = w["time"]
    if args.pd_start + 2e-6 > t[-1]:
        raise MeasureError("the record ends before 2 us of power-down")
    try:
        with open(os.path.join(ROOT, "benches", "power.sp")) as f:
            missing, extra = power_copy_differences(f.read(), ip_cells())
    except OSError as e:
        raise MeasureError(f"cannot read the power bench: {e}") from e
    if missing or extra:
        raise MeasureError(f"the bench's copy of the IP differs from spice/: "
                           f"missing {missing[:3]}, extra {extra[:3]}")
    # Clock periods from the ph2 rising edges (EN falling ends the last hold early, so no held read).
    rises = rising_edges(t, w["ph2"], env_float("SIGNOFF_VDD") / 2)
    active = rises[rises < args.pd_start]
    if active.size < 5:
        raise MeasureError(f"{active.size} clock periods before power-down, need 5")
    # Four whole clock periods, the last four before EN falls, edge to edge.
    whole = mean_between(t, w["iavdd"], active[-5], active[-1])
    block = {b: mean_between(t, w["i_" + b], active[-5], active[-1]) for b in AVDD_BLOCKS}
    dvdd = {b: mean_between(t, w["i_" + b], active[-5], active[-1]) for b in DVDD_BLOCKS}
    if abs(sum(block.values()) - whole) > SUM_TOL * abs(whole):
        raise MeasureError(f"the block currents add up to {sum(block.values()) * 1e6:.3f} uA, "
                           f"the AVDD current is {whole * 1e6:.3f} uA")
    avdd_parts = ", ".join(f"{b} {v * 1e6:.4g} uA" for b, v in block.items())
    dvdd_parts = ", ".join(f"{b} {v * 1e6:.4g} uA" for b, v in dvdd.items())
    print(f"# AVDD current by block, clocks being the clock generator and the four level "
          f"shifters: {avdd_parts}; DVDD: {dvdd_parts}")
    emit("iavdd_ua", whole * 1e6)
    for b, v in block.items():
        emit(f"i_{b}_ua", v * 1e6)
    emit("i_dvdd_ua", sum(dvdd.values()) * 1e6)
    emit("ipd_ua", mean_between(t, w["iavdd"], t[-1] - 2e-6, t[-1]) * 1e6)


def post_startup(args):
    worst = None
    for name, t0 in (("startup_pd.txt", args.t0_pd), ("startup_ramp.txt", args.t0_ramp)):
        w = read_wrdata(os.path.join(run_dir(), name), [args.vector])
        t, i = w["time"], np.abs(w[args.vector])
        tail = t >= t[-1] - 0.05 * (t[-1] - t[0])
        if np.mean(i[tail]) < args.i_typ / 3:
            # A dead bias: the run length stands in, so the row fails.
            ts = t[-1] - t0
            print(f"# {name}: final current {np.mean(i[tail]) * 1e6:.3f} uA, under a third of "
                  f"{args.i_typ * 1e6:g} uA: the bias did not start; run length printed")
        else:
            ts, final = settle_time(t, i, t0, rel_tol=0.01)
            print(f"# {name}: final current {final * 1e6:.3f} uA, settled {ts * 1e6:.3f} us after t0")
        worst = ts if worst is None else max(worst, ts)
    emit("t_settle_us", worst * 1e6)


def main(argv):
    p = argparse.ArgumentParser(description="Figures of the kaus2d transient benches")
    sub = p.add_subparsers(dest="bench", required=True)
    s = sub.add_parser("func")
    s.add_argument("--levels", type=int, default=9)
    s = sub.add_parser("settle")
    s.add_argument("--late", type=float, default=5e-6)
    s = sub.add_parser("wake")
    s.add_argument("--t-en-after-fall", type=float, required=True, help="EN of the first run, s")
    s.add_argument("--t-en-before-fall", type=float, required=True, help="EN of the second run, s")
    s = sub.add_parser("func_diff")
    s.add_argument("--levels", type=int, default=15)
    s.add_argument("--skip", type=int, default=1, help="holds dropped at the start")
    s.add_argument("--cms", default="1.1,1.5,1.9", help="input CMs that must each be held, V")
    s.add_argument("--cm-step", type=float, default=0.8, help="input-CM step at zero difference, V")
    for name, n, skip in (("thd", 64, 1), ("thd_diff", 64, 1), ("offset", 4, 1)):
        s = sub.add_parser(name)
        s.add_argument("--n", type=int, default=n)
        s.add_argument("--skip", type=int, default=skip, help="holds dropped at the start")
        if name.startswith("thd"):
            s.add_argument("--bin", type=int, default=29)
    sub.add_parser("powerup")
    s = sub.add_parser("power")
    s.add_argument("--pd-start", type=float, required=True)
    s = sub.add_parser("startup")
    s.add_argument("--t0-pd", type=float, required=True)
    s.add_argument("--t0-ramp", type=float, required=True)
    s.add_argument("--i-typ", type=float, required=True)
    s.add_argument("--vector", default="ibias")
    args = p.parse_args(argv)
    handler = "post_thd" if args.bench == "thd_diff" else "post_" + args.bench
    try:
        globals()[handler](args)
    except MeasureError as e:
        print(f"post {args.bench}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

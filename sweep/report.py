#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# report.py  Gather the supply and temperature sweep into doc/sweep.md
# ----------------------------------------------------------------------------------------------------
import argparse
import csv
import os
import re
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "sweep", "kaus2d_sweep.toml")
DECK = os.path.join(ROOT, "benches", "func.sp")
DEFAULT_RUN = os.path.join("build", "signoff", "kaus2d_sweep.sim.func")
ROW = "function"
CLK_PERIOD = 1e-6
RISES_WANTED = 1000

# ngspice's words for a run it gave up
ABORT = re.compile(r"timestep too small|trouble with node|simulation\(s\) aborted|^\s*error\b|fatal", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def load(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def spice_number(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def stop_time():
    """Stop time of the bench's transient, from its tran line."""
    with open(DECK) as f:
        for line in f:
            m = re.match(r"\s*tran\s+\S+\s+(\S+)", line, re.I)
            if m:
                return spice_number(m.group(1))
    raise SystemExit(f"no tran line in {DECK}")


def figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    return float(found[-1]) if found else None


def abort_message(log):
    """The ngspice lines that say why a run stopped, joined; empty when it finished."""
    if not os.path.exists(log):
        return ""
    lines = []
    with open(log, errors="replace") as f:
        for line in f:
            if ABORT.search(line):
                lines.append(" ".join(line.split()))

            # ngspice's complaints after the abort add nothing
            if "aborted" in line:
                break
    return "; ".join(dict.fromkeys(lines))


def rises(start, end):
    """CLK rises that begin before `end`."""
    count = 0
    while start + count * CLK_PERIOD < end:
        count += 1
    return count


def point(run, corner, values, tstop):
    """One corner's run: status, ngspice message, stop time, CLK rises run, err_pct."""
    folder = os.path.join(run, "spec", "func", corner["name"])
    start = corner["params"]["clk_start"]
    if not os.path.isdir(folder):
        return {"status": "not run"}

    post = os.path.join(folder, "post.log")
    text = open(post, errors="replace").read() if os.path.exists(post) else ""
    err = values.get(corner["name"], figure(text, "err_pct"))
    message = abort_message(os.path.join(folder, "run.log"))
    if message or not os.path.exists(os.path.join(folder, "func.txt")):
        time = re.search(r"time = ([0-9.e+-]+)", message)
        end = float(time.group(1)) if time else tstop
        return {"status": "stopped", "message": message or "no waveform written, no ngspice message",
                "end": end if time else None, "rises": rises(start, end)}
    return {"status": "finished", "err": err, "rises": rises(start, tstop)}


def run_table(run, config, limit, tstop):
    """The table of one run folder, and its totals."""
    values_path = os.path.join(run, "spec", "values.csv")
    values = {}
    if os.path.exists(values_path):
        with open(values_path) as f:
            values = {r["where"]: float(r["value"]) for r in csv.DictReader(f) if r["row"] == ROW}

    table = ["| AVDD (V) | DVDD (V) | Temperature (C) | CLK edge (ns) | CLK start (us) | Run | CLK rises | err_pct (%FS) | Function row |",
             "|---:|---:|---:|---:|---:|---|---:|---:|---|"]
    totals = {"runs": 0, "finished": 0, "stopped": 0, "rises": 0, "met": 0, "unmet": 0}
    worst = None
    stops = []
    for corner in config["corner"]:
        p = point(run, corner, values, tstop)
        if p["status"] == "not run":
            continue
        totals["runs"] += 1
        totals["rises"] += p["rises"]
        params = corner["params"]
        if p["status"] == "finished":
            totals["finished"] += 1
            if p["err"] is None:
                verdict, err = "no err_pct printed", ""
                totals["unmet"] += 1
            else:
                verdict = "met" if p["err"] <= limit else "unmet"
                totals[verdict] += 1
                err = f"{p['err']:.4f}"
                worst = p["err"] if worst is None else max(worst, p["err"])
            status = "finished"
        else:
            totals["stopped"] += 1
            verdict, err = "not measured", ""
            status = "stopped: " + p["message"].replace("|", r"\|")
            where = f" at {p['end'] * 1e6:.4f} us" if p["end"] is not None else ""
            stops.append(f"{corner['vdd']:.2f} V, {corner['temp']:g} C, copy {corner['name'][-2:]}{where}")
        table.append("| " + " | ".join([
            f"{corner['vdd']:.2f}", f"{params['vddd']:.2f}", f"{corner['temp']:g}",
            f"{params['clk_edge'] * 1e9:.1f}", f"{params['clk_start'] * 1e6:.2f}", status,
            str(p["rises"]), err, verdict]) + " |")
    return table, totals, worst, stops


def summary(label, totals, worst, stops, limit):
    lines = [f"{label}: {totals['runs']} runs with {totals['rises']} CLK rises in all. "
             f"{totals['finished']} finished ({totals['met']} met the function row, {totals['unmet']} missed it) "
             f"and {totals['stopped']} stopped."]
    if worst is not None:
        lines.append(f"The worst err_pct of the finished runs is {worst:.4f} %FS against a limit of {limit:g} %FS.")
    if stops:
        lines.append("The runs that stopped: " + "; ".join(stops) + ".")
    return " ".join(lines)


CONDITIONS = """\
## 1. Conditions

The whole circuit, sequencer included, runs the function testbench (benches/func.sp, nine held
levels over full scale, 15 CLK rises in 14.6 us) at typical process, with typical rppd, MIM and
HBT corners. The grid has five AVDD values (3.0, 3.15, 3.3, 3.45 and 3.6 V) and five temperatures
(-40, 0, 40, 85 and 125 C), and DVDD is scaled with AVDD over its range (1.08 V at 3.0 V to
1.32 V at 3.6 V). Each point runs in three copies that differ in the CLK source: c0 has 2.0 ns
edges and its first rise at 0.50 us, c1 has 1.8 ns edges starting 40 ns earlier, and c2 has 2.2 ns
edges starting 40 ns later, so the rises fall at other times against the supply ramp and the EN
rise at 0.2 us. The 75 runs hold 1125 CLK rises. The corners are in sweep/kaus2d_sweep.toml,
written by sweep/grid.py, and `make sweep` runs them all.

The drawn OTA and CMFB run as their extracted netlists, as in the sign-off (signoff/kaus2d.toml),
the sequencer as the kit's transistor netlists of its routed cells, and the other blocks as their
schematics with estimated wire loads. The simulator options are those of the sign-off
(reltol=1e-4, method=gear).
"""

CAUSE = """\
## 3. Cause of the stops

The stop of the 3.2 V, 0 C point of the first sweep (at 14.5008 us, "trouble with node vcm") was
traced in a copy of its written deck that saves every node from 14.49 us and carries a probe on each
of its 216 circuit nodes: a Verilog-A module, compiled with OpenVAF, that adds no matrix entry and
prints the node voltage at every Newton iteration. The copy stops at exactly the same time and step.

The last accepted point is 0.81 ns into the CLK rise at 14.5 us, with CLK at 0.47 V. The steps after
the rise's breakpoint grew from 15 ps to 322 ps along the linear part of the ramp, where the local
truncation error is nearly zero. The next step, 581 ps, spans the whole switching of the sequencer's
clock path (the two sg13g2_buf_4 on CLK, the clock-tree buffers and the and2 gate that makes CLKA)
and, behind it, of the core's level shifter and clock generator. Its Newton iteration does not
converge. Within nine iterations the DVDD-domain nodes swing to -3.8 V and +14.6 V, and after 20
iterations the nodes of the clock generator (AVDD domain) reach kilovolts, then 7e10 V. At the 73rd
iteration the models evaluated at those voltages return NaN, and every node voltage becomes NaN.

The kit's PSP 103 and JUNCAP models are OSDI devices without voltage limiting (the Verilog-A
source has no $limit), so nothing holds a Newton step to the supply range, and ngspice raises the
iteration limit of a time point to at least 100 whatever itl4 says. When the step fails, ngspice
cuts it by eight and retries, but it does not restore the last accepted solution. The OSDI devices
are evaluated at the previous iterate, unlike the built-in MOS models, which predict their own
starting voltages from their states. Every retry therefore starts from NaN, all 12 of them fail
(101 iterations each, 1313 in all), and the run ends at the smallest step. The node named in the
message is only the first node in ngspice's list, after those fixed by sources, that fails the
convergence test, which is why it reads vcm or clk while the fault lies in the clock path. A failed
step that stays finite is harmless, since its retry converges, so the stop needs a Newton iteration
that diverges to overflow, and whether it does changes with any small change of the deck.

The second point of the first sweep (3.4 V, -40 C, stopped at 13.5009 us) was traced in the same way.
"""

ATTEMPTS = """\
## 4. Attempts

The attempts below ran on scratch copies of the written deck of the 3.2 V, 0 C point.

| attempt | change | result |
|---|---|---|
| 1 | `save all`, tran start 14.49 us | stops at the same time and step; the accepted points show the step growth above |
| 2 | a Verilog-A probe on every node | stops at the same time and step; shows the divergence to NaN and the retries from NaN |
| 3 | maximum step 0.25 ns | finishes, at about 1.7 times the run time of the 0.5 ns case below |
| 4 | maximum step 0.5 ns | finishes, at 1.7 times the CPU time of the original deck |
| 5 | CLK as the same trapezoid written as PWL, a corner every 0.25 ns along each edge | finishes, at the CPU time of the original deck |

A global maximum step bounds the step through the threshold but costs 1.7 times the CPU time or
more. A corner on the CLK source every eighth of its edge costs nothing measurable: ngspice ends a
step at every source corner and starts the next at order one with at most a tenth of the gap, so the
step can't grow beyond 0.25 ns before CLK reaches the buffers' threshold. A deck that passes proves
little on its own, which is why the sweep is run with and without it.
"""


def main():
    parser = argparse.ArgumentParser(description="write doc/sweep.md from sweep runs")
    parser.add_argument("runs", nargs="*", help="run folders, as DIR or DIR=label")
    parser.add_argument("--corners", action="store_true", help="print the corner names and stop")
    args = parser.parse_args()

    config = load(CONFIG)
    if args.corners:
        print(",".join(corner["name"] for corner in config["corner"]))
        return

    limits = load(os.path.join(ROOT, config["include"]))
    limit = next(row["max"] for row in limits["spec"] if row["name"] == ROW)
    tstop = stop_time()

    sections = []
    for number, item in enumerate(args.runs or [DEFAULT_RUN], start=1):
        folder, _, label = item.partition("=")
        label = label or "this run"
        path = os.path.join(ROOT, folder)
        table, totals, worst, stops = run_table(path, config, limit, tstop)
        sections += [f"### 2.{number}. {label[0].upper() + label[1:]}", "",
                     f"The run folder is `{os.path.relpath(path, ROOT)}`.", "",
                     summary(label[0].upper() + label[1:], totals, worst, stops, limit), ""]
        if totals["rises"] < RISES_WANTED:
            sections += [f"This is a part of the sweep: {totals['rises']} of the {RISES_WANTED} CLK rises "
                         "that a remedy has to show without a stop.", ""]
        sections += table + [""]

    lines = [
        "# kaus2d — supply and temperature sweep",
        "",
        "Generated by sweep/report.py from `make sweep`; edit the generator, not this file.",
        "",
        CONDITIONS,
        "## 2. Results",
        "",
        "Every run is listed below. The figure err_pct is the worst held error against VIN - VCM over the",
        "reads with READY high, as a share of the 1.6 V differential full scale. A run that ngspice stopped",
        "is given with its message, and its CLK rises are those that began before the stop.",
        "",
        *sections,
        CAUSE,
        ATTEMPTS,
    ]
    with open(os.path.join(ROOT, "doc", "sweep.md"), "w") as f:
        f.write("\n".join(lines))


if __name__ == "__main__":
    main()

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
    if message:
        time = re.search(r"time = ([0-9.e+-]+)", message)
        end = float(time.group(1)) if time else tstop
        return {"status": "stopped", "message": message, "end": end if time else None,
                "edge": edge_at(end, start, corner["params"]["clk_edge"]) if time else "",
                "rises": rises(start, end)}

    # A run still going, or cut off, has neither an ngspice stop nor a post log
    if not os.path.exists(post):
        return {"status": "no result"}
    return {"status": "finished", "err": err, "rises": rises(start, tstop)}


def edge_at(time, start, edge):
    """Where a stop lies against the CLK edges, in words."""
    into = (time - start) % CLK_PERIOD
    if into < edge:
        return f", {into * 1e9:.2f} ns into a CLK rise"
    if CLK_PERIOD / 2 <= into < CLK_PERIOD / 2 + edge:
        return f", {(into - CLK_PERIOD / 2) * 1e9:.2f} ns into a CLK fall"
    return ", outside the CLK edges"


def run_table(folders, config, limit, tstop):
    """The table of one run, held in one or more run folders, and its totals."""
    values = {}
    for run in folders:
        values_path = os.path.join(run, "spec", "values.csv")
        if os.path.exists(values_path):
            with open(values_path) as f:
                values.update({r["where"]: float(r["value"]) for r in csv.DictReader(f) if r["row"] == ROW})

    table = ["| AVDD (V) | DVDD (V) | Temperature (C) | CLK edge (ns) | CLK start (us) | Run | CLK rises | err_pct (%FS) | Function row |",
             "|---:|---:|---:|---:|---:|---|---:|---:|---|"]
    totals = {"runs": 0, "finished": 0, "stopped": 0, "rises": 0, "met": 0, "unmet": 0, "no result": 0}
    worst = None
    stops = []
    for corner in config["corner"]:
        found = [point(run, corner, values, tstop) for run in folders]
        done = [p for p in found if p["status"] in ("finished", "stopped")]
        p = done[0] if done else next((p for p in found if p["status"] == "no result"), found[0])
        if p["status"] == "no result":
            totals["no result"] += 1
        if p["status"] in ("not run", "no result"):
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
            where = f" at {p['end'] * 1e6:.4f} us{p['edge']}" if p["end"] is not None else ""
            stops.append(f"{corner['vdd']:.2f} V, {corner['temp']:g} C, copy {corner['name'][-2:]}{where}")
        table.append("| " + " | ".join([
            f"{corner['vdd']:.2f}", f"{params['vddd']:.2f}", f"{corner['temp']:g}",
            f"{params['clk_edge'] * 1e9:.1f}", f"{params['clk_start'] * 1e6:.2f}", status,
            str(p["rises"]), err, verdict]) + " |")
    return table, totals, worst, stops


def summary(totals, worst, stops, limit):
    lines = [f"Its {totals['runs']} runs hold {totals['rises']} CLK rises in all. "
             f"{totals['finished']} finished ({totals['met']} met the function row, {totals['unmet']} missed it) "
             f"and {totals['stopped']} stopped."]
    if totals["stopped"]:
        lines.append(f"That is one stop in {totals['rises'] / totals['stopped']:.0f} CLK rises.")
    if worst is not None:
        lines.append(f"The worst err_pct of the finished runs is {worst:.4f} %FS against a limit of {limit:g} %FS.")
    if stops:
        lines.append("The runs that stopped: " + "; ".join(stops) + ".")
    if totals["no result"]:
        lines.append(f"{totals['no result']} more run folders hold no result (a run still going or cut off) "
                     "and are left out.")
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
schematics with estimated wire loads. The bias runs extracted too, and VINN is tied to the VCM pin
net, in the whole sweep of section 2.2. The partial run of section 2.1 was made before the bias
was drawn and before the VINN pin. The simulator options are those of the sign-off
(reltol=1e-4, method=gear).
"""

CAUSE = """\
## 3. Cause of the stops

The earlier sweep of 16 points (AVDD 3.0 to 3.6 V in steps of 0.2 V at -40, 0, 60 and 125 C, on the
netlists of commit 2bf8116) stopped at two of them. The stop of the 3.2 V, 0 C point (at
14.5008 us, "trouble with node vcm") was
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
starting voltages from their states. Every retry therefore starts from NaN. All 12 retries fail, 101
iterations each (1313 for the time point), and the run ends at the smallest step. ngspice's convergence test fails a NaN node without naming it, so the node in the message is the
first node in ngspice's list that failed the test in the last finite iteration. Here that is vcm,
at 39 kV and then -145 kV in iterations 71 and 72, while clk and en, which come before it, had
converged. The name therefore says nothing about where the divergence began, which was the clock
path. A failed step whose iterate stays finite is retried from finite voltages, so a stop needs a
Newton iteration that diverges all the way to overflow, and whether one does changes with any
small change of the deck.

The other point of that sweep (3.4 V, -40 C, stopped at 13.5009 us) shows the same sequence.
The step grew to 418 ps with CLK at 0.53 V, and the next step of 487 ps diverged (the clock
generator's nodes at hundreds of volts after 26 iterations, kilovolts after 36 and 5e8 V after
97). Every node voltage was NaN at the 99th iteration, and each retry started from NaN.

The stop in the run without the edge corners (3.0 V, 40 C, copy c1, at 1.9607 us, "trouble with
node en") comes on a CLK fall and was traced with the same probes. The last accepted point is
0.67 ns into the 1.8 ns fall, with CLK at 0.68 V. The next step of 445 ps diverged inside the
sequencer (its flip-flops' internal nodes at -11 V and +15 V, then 4.6 kV and 2.8e9 V), every node
voltage was NaN at the 73rd iteration, and each retry started from NaN. The node named is again the
first that failed in the last finite iteration.
"""

ATTEMPTS = """\
## 4. Attempts

The attempts below ran on scratch copies of the written deck of the 3.2 V, 0 C point, whose original
takes 3.2 CPU-minutes to its stop.

| attempt | change | result |
|---|---|---|
| 1 | `save all`, tran start 14.49 us | stops at the same time and step, and the accepted points show the step growth of section 3 |
| 2 | a Verilog-A probe on every node | stops at the same time and step, and shows the divergence to NaN and the retries from NaN |
| 3 | a maximum step of 0.25 ns | finishes, in 7.9 CPU-minutes (2.5 times) |
| 4 | a maximum step of 0.5 ns | finishes, in 5.1 CPU-minutes (1.6 times) |
| 5 | CLK as the same trapezoid written as PWL, with a corner every 0.25 ns along each edge | finishes, in 2.9 CPU-minutes |

A global maximum step bounds the step through the threshold, but it costs 1.6 times the CPU time
or more. A corner on the CLK source at every eighth of its edge costs nothing measurable. ngspice
ends a step at every source corner and starts the next at order one with at most a tenth of the
gap, so the step can't grow beyond 0.25 ns before CLK reaches the buffers' threshold. This is the
remedy taken: benches/edges.spice writes CLK and EN that way for func and the other benches, and
the datasheet names it for users. A
deck that passes proves little on its own, so the sweep is run with and without it.
"""


def main():
    parser = argparse.ArgumentParser(description="write doc/sweep.md from sweep runs")
    parser.add_argument("runs", nargs="*", help="runs, as DIR or DIR+DIR...=label")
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
    results = []
    for number, item in enumerate(args.runs or [DEFAULT_RUN], start=1):
        folders, _, label = item.partition("=")
        label = label or "this run"
        paths = [os.path.join(ROOT, folder) for folder in folders.split("+")]
        table, totals, worst, stops = run_table(paths, config, limit, tstop)
        named = ", ".join(f"`{os.path.relpath(path, ROOT)}`" for path in paths)
        sections += [f"### 2.{number}. {label[0].upper() + label[1:]}", "",
                     f"The run folders are {named}." if len(paths) > 1 else f"The run folder is {named}.", "",
                     summary(totals, worst, stops, limit), ""]
        if totals["rises"] < RISES_WANTED:
            sections += [f"This is a part of the sweep. A remedy is shown by {RISES_WANTED} CLK rises "
                         "or more without a stop.", ""]
        sections += table + [""]
        results.append((label, totals))

    # Stops to be expected in a run without any, at the rate of a run with some
    for label, totals in results:
        for other, other_totals in results:
            if totals["stopped"] and not other_totals["stopped"] and other_totals["rises"]:
                expected = other_totals["rises"] * totals["stopped"] / totals["rises"]
                if other_totals["rises"] >= RISES_WANTED:
                    verdict = (f"it ran {RISES_WANTED} CLK rises or more, so it shows the remedy as "
                               "this sweep is meant to")
                else:
                    verdict = "which is a sign but not yet a proof"
                sections += [f"At the rate of the run {label} (one stop in "
                             f"{totals['rises'] / totals['stopped']:.0f} CLK rises), "
                             f"{other_totals['rises']} rises would give about {expected:.1f} stops. "
                             f"The run {other} had none, and {verdict}.", ""]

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

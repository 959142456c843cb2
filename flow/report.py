#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# report.py  Slack and violations of the routed sequencer
# ----------------------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "kaus2d_seq" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "kaus2d_seq" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "kaus2d_seq" / "base"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def need(path, empty_ok=False):
    if not path.is_file() or (not empty_ok and path.stat().st_size == 0):
        fail(f"{path} is missing or empty: run `make flow` first")
    return path


# ----------------------------------------------------------------------------------------------
# Static timing, one corner a session
# ----------------------------------------------------------------------------------------------
def timing(corner, antennas):
    env = dict(os.environ)
    env.update(
        FLOW_LIB=str(need(LIBS[corner])),
        FLOW_ODB=str(need(RESULTS / "6_final.odb")),
        FLOW_SPEF=str(need(RESULTS / "6_final.spef")),
        FLOW_SDC=str(need(ROOT / "flow" / "constraint.sdc")),
        FLOW_ANTENNAS="1" if antennas else "0",
    )
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report.tcl")]
    run = subprocess.run(command, env=env, capture_output=True, text=True, cwd=WORK)
    log = Path(os.environ.get("SIGNOFF_DIR", WORK)) / f"sta_{corner}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"openroad stopped at the {corner} corner (exit {run.returncode}, {log})")

    # check_setup must be silent: anything it reports leaves paths untimed
    setup = re.search(r"^begin check_setup\n(.*?)^end check_setup$", run.stdout, re.M | re.S)
    if setup is None:
        fail(f"no check_setup section at the {corner} corner ({log})")
    if setup.group(1).strip():
        fail(f"check_setup at the {corner} corner: {setup.group(1).strip()}")

    results, opens = {}, set()
    for key, value in re.findall(r"^result (\S+) (\S+)$", run.stdout, re.M):
        if key == "open_output":
            opens.add(value)
        else:
            results[key] = float(value)
    keys = ["setup_slack_ns", "hold_slack_ns", "enable_slack_ns"] + (["antenna_nets"] if antennas else [])
    for key in keys:
        if key not in results:
            fail(f"no {key} at the {corner} corner ({log})")

    # Every driver must be annotated, except outputs that drive no net (clock-tree dummy loads)
    found = re.search(r"^Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", run.stdout, re.M)
    if found is None:
        fail(f"no parasitic annotation report at the {corner} corner ({log})")
    missing = set(found.group(2).split()) - opens
    if missing:
        fail(f"drivers without extracted parasitics at the {corner} corner: {sorted(missing)}")
    return results


# ----------------------------------------------------------------------------------------------
# Detailed-route DRC
# ----------------------------------------------------------------------------------------------
def route_drc():
    listed = need(REPORTS / "5_route_drc.rpt", empty_ok=True).read_text().count("violation type:")
    counts = re.findall(r"Number of violations = (\d+)", need(LOGS / "5_2_route.log").read_text())
    if not counts:
        fail("the detailed-route log holds no violation count")
    if int(counts[-1]) != listed:
        fail(f"the route log ends with {counts[-1]} violations but its report lists {listed}")
    return listed


def main():
    slow = timing("slow", antennas=True)
    fast = timing("fast", antennas=False)
    drc = route_drc()

    for name, figures in (("slow", slow), ("fast", fast)):
        print(f"# {name}: setup {figures['setup_slack_ns']:.3f} ns,"
              f" hold {figures['hold_slack_ns']:.3f} ns,"
              f" en bound (recovery, pd) {figures['enable_slack_ns']:.3f} ns")
    print(f"# detailed-route DRC {drc}, antenna nets {int(slow['antenna_nets'])}")
    print(f"setup_slack_ns = {min(slow['setup_slack_ns'], fast['setup_slack_ns']):.4f}")
    print(f"hold_slack_ns = {min(slow['hold_slack_ns'], fast['hold_slack_ns']):.4f}")
    print(f"violations = {drc + int(slow['antenna_nets'])}")


if __name__ == "__main__":
    main()

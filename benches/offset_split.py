#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# offset_split.py  Output offset spread by device group
# ----------------------------------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNOFF = os.path.join(ROOT, "signoff", "kaus2d.toml")
KIT_DEVICE = re.compile(r"\s(sg13_\w+|cap_cmim|rppd|rhigh|rsil)\s")

# Groups: cell and instance-name pattern with mismatch on
GROUPS = {
    "pair":            [("kaus2d_ota", r"XM[12]_\d+$")],
    "sinks":           [("kaus2d_ota", r"XMS[PN]C?_\d+$")],
    "cascodes_loads":  [("kaus2d_ota", r"XM(C|P|L)[PN]_\d+$")],
    "tail":            [("kaus2d_ota", r"XMT_\d+$")],
    "switches_s2_s4":  [("kaus2d_swnet", r"XMS[24]\w+$")],
    "switches_s1_s3":  [("kaus2d_swnet", r"XMS[13]\w+$")],
    "bias_clocks":     [("kaus2d_bias", r".*"), ("kaus2d_clkgen", r".*"), ("kaus2d_lsup", r".*")],
    "cmfb":            [("kaus2d_cmfb", r".*")],
    "capacitors":      [("kaus2d_swnet", r"XC[IF][PN]$")],
}
# Every group at once: the reference that the split must add up to
GROUPS["all"] = [pair for group in list(GROUPS.values()) for pair in group]


# ---- netlist variants ----
def read(*parts):
    with open(os.path.join(ROOT, *parts)) as source:
        return source.read()


def write(path, text):
    with open(path, "w") as target:
        target.write(text)


def netlist_with_mismatch(text, pattern):
    """Adds mm_ok=0 to every kit device whose instance name does not match pattern."""
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if line.startswith("X") and KIT_DEVICE.search(line + " ") and not (pattern and re.match(pattern, name)):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_group(group, folder):
    os.makedirs(folder, exist_ok=True)
    local = os.path.relpath(folder, ROOT)
    on = {}
    for cell, pattern in GROUPS[group]:
        on[cell] = f"{on[cell]}|{pattern}" if cell in on else pattern

    # The sign-off configuration's cells, options and offset bench, on the schematics
    with open(SIGNOFF, "rb") as source:
        signoff = tomllib.load(source)
    cells = signoff["library"]["cells"]
    offset = next(bench for bench in signoff["bench"] if bench["name"] == "offset")

    for cell in cells:
        write(os.path.join(folder, cell + ".spice"),
              netlist_with_mismatch(read("build", "xschem", cell + ".spice"), on.get(cell)))

    write(os.path.join(folder, "offset.sp"), netlist_with_mismatch(read(offset["deck"]), None))

    write(os.path.join(folder, "split.toml"), f"""# Written by benches/offset_split.py
include = "{signoff['include']}"
[library]
cells = {json.dumps(cells)}
schematic = "{local}/{{cell}}.spice"
[spice]
options = "{signoff['spice']['options']}"
[[bench]]
name = "offset"
deck = "{local}/offset.sp"
post = "{offset['post']}"
""")
    return os.path.join(local, "split.toml")


# ---- runs and statistics ----
def sample_values(run_folder):
    """The vos_mv figure of every sample's post-processing log, in sample order."""
    runs = os.path.join(run_folder, "spec", "offset")
    values = []
    for name in sorted(os.listdir(runs), key=lambda n: int(n.rsplit("_", 1)[1])):
        with open(os.path.join(runs, name, "post.log")) as log:
            found = re.findall(r"^vos_mv = (\S+)$", log.read(), re.M)
        if len(found) != 1:
            raise SystemExit(f"{runs}/{name}/post.log: expected one vos_mv line, found {len(found)}")
        values.append(float(found[0]))
    if not values:
        raise SystemExit(f"no samples in {runs}")
    return values


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--table", action="store_true", help="only tabulate the runs already made")
    args = parser.parse_args()

    results = []
    for group in args.groups:
        folder = os.path.join(ROOT, "build", "split", group)
        run_folder = os.path.join(folder, "run")
        if args.table:
            results.append((group, *spread(sample_values(run_folder))))
            continue
        config = write_group(group, folder)
        command = ["signoff", "sim", config, "offset", "--corner", "tt", "--samples", str(args.samples),
                   "-j", str(args.jobs), "--out", os.path.relpath(run_folder, ROOT)]
        print("$", " ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            raise SystemExit(f"offset run of group {group} failed")
        results.append((group, *spread(sample_values(run_folder))))

    print(f"\n{'group':<16} {'mean mV':>8} {'sigma mV':>9} {'3 sigma mV':>11}")
    for group, mean, sigma in results:
        print(f"{group:<16} {mean:8.2f} {sigma:9.2f} {3 * sigma:11.2f}")
    groups = [sigma for group, _, sigma in results if group != "all"]
    print(f"{'root sum':<16} {'':8} {math.sqrt(sum(s * s for s in groups)):9.2f}   (groups, without all)")


if __name__ == "__main__":
    sys.exit(main())

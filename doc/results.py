#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# results.py  Results and run-time tables from one sign-off run
# ----------------------------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
import tomllib

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG    = os.path.join(ROOT, "signoff", "kaus2d.toml")
LIMITS    = os.path.join(ROOT, "signoff", "kaus2d.limits.toml")
DEFAULT   = os.path.join(ROOT, "build", "signoff", "kaus2d")
RESULTS   = ("<!-- results: begin (doc/results.py) -->", "<!-- results: end -->")
RUN_TIMES = ("<!-- run times: begin (doc/results.py) -->", "<!-- run times: end -->")
OPEN      = ("<!-- open items: begin (doc/results.py) -->", "<!-- open items: end -->")
PENDING   = os.path.join(ROOT, "signoff", "pending")
ANALYSES  = {"tran": "transient", "ac": "AC", "dc": "DC sweep", "op": "operating point",
             "noise": "noise"}
UNITS     = {"m": "ms", "u": "us", "n": "ns", "p": "ps"}


class ResultsError(Exception):
    pass


# ----------------------------------------------------------------------------------------------
# Run times
# ----------------------------------------------------------------------------------------------

def run_seconds(folder):
    """Wall time of one run's deck (or command), from its command line to the end of its log."""
    for step in ("run.log", "command.log"):
        command = os.path.join(folder, step + ".cmd")
        if os.path.isfile(command):
            log = os.path.join(folder, step)
            if not os.path.isfile(log):
                raise ResultsError(f"{log}: missing, the run did not finish")
            return os.path.getmtime(log) - os.path.getmtime(command)
    raise ResultsError(f"{folder}: no command line of a deck or a command")


def record(folder):
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        return "command"
    with open(deck) as f:
        text = f.read()
    kinds = []
    analyses = re.findall(r"^\s*\.?(tran|ac|dc|op|noise)\b(?:\s+\S+\s+(\S+))?", text, re.M | re.I)
    for name, stop in analyses:
        kind = ANALYSES[name.lower()]
        if kind == "transient" and stop:
            kind += ", " + (stop[:-1] + " " + UNITS[stop[-1]] if stop[-1] in UNITS else stop + " s")
        if kind not in kinds:
            kinds.append(kind)
    return " + ".join(kinds) or "-"


def split_run(name, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, ""
        if name.startswith(corner + "_"):
            variant = name[len(corner) + 1:]
            return corner, "mismatch samples" if re.fullmatch(r"sample_\d+", variant) else variant
    return "other", name


def seconds_text(values):
    if len(values) > 1:
        return f"{min(values):.0f}-{max(values):.0f} s each, {len(values)} runs"
    return "under 1 s" if values[0] < 1 else f"{values[0]:.0f} s"


def run_time_table(run):
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise ResultsError(f"{spec}: no spec folder in the run")
    with open(LIMITS, "rb") as f:
        corners = [c["name"] for c in tomllib.load(f)["corner"]]
    with open(CONFIG, "rb") as f:
        order = [b["name"] for b in tomllib.load(f)["bench"]]

    # runs of each bench, grouped by variant and corner
    rows = {}
    benches = sorted((b for b in os.listdir(spec) if os.path.isdir(os.path.join(spec, b))),
                     key=lambda b: (order.index(b) if b in order else len(order), b))
    if not benches:
        raise ResultsError(f"{spec}: no bench was run")
    for bench in benches:
        for name in sorted(os.listdir(os.path.join(spec, bench))):
            folder = os.path.join(spec, bench, name)
            corner, variant = split_run(name, corners)
            row = rows.setdefault((bench, variant), {"record": record(folder), "times": {}})
            row["times"].setdefault(corner, []).append(run_seconds(folder))

    columns = corners + (["other"] if any("other" in r["times"] for r in rows.values()) else [])
    lines = ["| bench | analysis | " + " | ".join(columns) + " |",
             "|---" * (len(columns) + 2) + "|"]
    for bench, variant in sorted(rows, key=lambda key: (benches.index(key[0]), key[1])):
        row = rows[(bench, variant)]
        label = f"{bench} ({variant})" if variant else bench
        cells = [seconds_text(row["times"][c]) if c in row["times"] else "-" for c in columns]
        lines.append(f"| {label} | {row['record']} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def spec_seconds(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        return None
    with open(path) as f:
        report = json.load(f)
    try:
        return float(report["checks"]["spec"]["seconds"])
    except (KeyError, TypeError, ValueError) as e:
        raise ResultsError(f"{path}: no run time of the spec check") from e


# ----------------------------------------------------------------------------------------------
# Source of each row
# ----------------------------------------------------------------------------------------------

# What each bench simulates; every analog leaf enters every analog bench extracted from its layout
CORE = "every analog leaf extracted"
TOP = "every analog leaf extracted, routed sequencer"
SOURCES = {"func": TOP, "settle": CORE, "wake": TOP, "thd": CORE, "offset": CORE, "loop": CORE,
           "power": TOP, "powerup": TOP, "startup": CORE, "func_diff": CORE, "thd_diff": CORE,
           "clk": "extracted shifter, clock generator, switch network and CMFB",
           "tg_ron": "extracted switch network",
           "model": "model, parameters from block benches", "logic": "RTL in Icarus",
           "flow": "routed netlist, OpenSTA",
           "rnm": "real-number view against the model, parameters from block benches"}
AGAINST_CORE = "model against the extracted core"
FIGURE_SOURCES = {"model.agree_pct": AGAINST_CORE, "model.gain_err_diff_pp": AGAINST_CORE,
                  "model.offset_diff_mv": AGAINST_CORE}


def row_figures():
    """The figure of each row, by the row's words in the table."""
    figures = {}
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as f:
            for row in tomllib.load(f).get("spec", []):
                figures[row.get("about", row["name"])] = row["figure"]
    return figures


def with_sources(table):
    figures = row_figures()
    lines = table.splitlines()
    if len(lines) < 3 or not lines[1].startswith("|---"):
        raise ResultsError("the specification table has no header")
    out = [lines[0] + " Source |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in figures:
            raise ResultsError(f"no row of the configuration reads '{about}'")
        bench = figures[about].split(".")[0]
        if bench not in SOURCES:
            raise ResultsError(f"no source is known for the bench {bench}")
        out.append(line + f" {FIGURE_SOURCES.get(figures[about], SOURCES[bench])} |")
    return "\n".join(out)


# ----------------------------------------------------------------------------------------------
# Writing between the markers
# ----------------------------------------------------------------------------------------------

# ----------------------------------------------------------------------------------------------
# Open items
# ----------------------------------------------------------------------------------------------

def pending_items(path=PENDING):
    """Each row of signoff/pending as (key, reason); a row with no reason is an error."""
    try:
        with open(path) as f:
            lines = [line.rstrip("\n") for line in f]
    except OSError as e:
        raise ResultsError(f"cannot read {path}: {e}") from e
    items = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ResultsError(f"{path}: a row without a reason: {line.strip()}")
        items.append((parts[0], parts[1].strip()))
    return items


def open_items_text(items):
    if not items:
        return ("When this section was generated, signoff/pending held no item, and `make test` "
                "printed \"(no open item)\" before the sign-off runs.")
    rows = "\n".join(f"| {key} | {reason.replace('|', '/')} |" for key, reason in items)
    held = ("the item below, which `make test` still runs and prints, with its reason" if len(items) == 1
            else f"the {len(items)} items below, which `make test` still runs and prints, each with its reason")
    return f"When this section was generated, signoff/pending held {held}.\n\n| item | reason |\n|---|---|\n{rows}"


def replaced(text, name, markers, body):
    begin, end = markers
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"{name}: needs one '{begin}' and one '{end}'")
    block = f"{begin}\n{body}\n{end}"
    return re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda m: block, text, flags=re.S)


def main(argv):
    parser = argparse.ArgumentParser(description="Results and run-time tables of one sign-off run")
    parser.add_argument("name", help="the run, as the documents name it")
    parser.add_argument("run", nargs="?", default=DEFAULT, help="the run's folder")
    args = parser.parse_args(argv)

    try:
        # results table, as signoff wrote it
        table_path = os.path.join(args.run, "spec", "table.md")
        try:
            with open(table_path) as f:
                table = f.read().strip()
        except OSError as e:
            raise ResultsError(f"cannot read {table_path}: {e}") from e
        if not table.startswith("| Row |"):
            raise ResultsError(f"{table_path} is not signoff's specification table")
        table = with_sources(table)

        # run times, from the run folder's logs
        times = run_time_table(args.run)
        seconds = spec_seconds(args.run)
        total = f" The spec check took {seconds:.0f} s in all." if seconds is not None else ""

        # every file is checked before any is written
        texts = {}
        for name in ("README.md", "doc/datasheet.md"):
            with open(os.path.join(ROOT, name)) as f:
                texts[name] = replaced(f.read(), name, RESULTS, f"Run: {args.name}.\n\n{table}")
        texts["doc/datasheet.md"] = replaced(
            texts["doc/datasheet.md"], "doc/datasheet.md", RUN_TIMES,
            f"The run times below are generated by doc/results.py from the logs of that run.{total}"
            f"\n\n{times}")
        texts["doc/datasheet.md"] = replaced(texts["doc/datasheet.md"], "doc/datasheet.md", OPEN,
                                             open_items_text(pending_items()))
        for name, text in texts.items():
            with open(os.path.join(ROOT, name), "w") as f:
                f.write(text)
    except ResultsError as e:
        print(f"results: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Copy the specification table of a sign-off run into README.md and doc/datasheet.md.

Usage: python3 doc/results.py "RUN NAME" [TABLE.md]
The table is signoff's own spec/table.md (default build/signoff/kaus2d/spec/table.md, from
`signoff run signoff/kaus2d.toml`); it replaces the text between the results markers, under a line
that names the run. The tables in those files are generated: this script writes them.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN, END = "<!-- results: begin (doc/results.py) -->", "<!-- results: end -->"


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    table_path = argv[2] if len(argv) > 2 else os.path.join(ROOT, "build/signoff/kaus2d/spec/table.md")
    with open(table_path) as f:
        table = f.read().strip()
    if not table.startswith("| Row |"):
        raise SystemExit(f"{table_path} is not signoff's specification table")
    block = f"{BEGIN}\nRun: {argv[1]}.\n\n{table}\n{END}"
    for name in ("README.md", "doc/datasheet.md"):
        path = os.path.join(ROOT, name)
        with open(path) as f:
            text = f.read()
        if BEGIN not in text or END not in text:
            raise SystemExit(f"{name} has no results markers")
        text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda m: block, text, flags=re.S)
        with open(path, "w") as f:
            f.write(text)


if __name__ == "__main__":
    main(sys.argv)

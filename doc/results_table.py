#!/usr/bin/env python3
# ============================================================================
# results_table.py   README results table from a sign-off report
# ============================================================================
# Rewrites the table between the two results markers in README.md from
# build/signoff/hacpll/report.json, the last `signoff run signoff/hacpll.toml`.

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results table, made by doc/results_table.py from the sign-off report -->"
END = "<!-- end of results table -->"
NOT_RUN = re.compile(r"there is no \[\[bench\]\] named (\w+) yet")
OUTSIDE = {"lock": "make lock, section 2"}


def figures():
    """Row name to figure, and bench name to what it simulates, from the
    configuration and the files it includes."""
    found, sources, drawn, files = {}, {}, set(), [ROOT / "signoff/hacpll.toml"]
    while files:
        config = tomllib.loads(files.pop().read_text())
        if "include" in config:
            files.append(ROOT / config["include"])
        for row in config.get("spec", []):
            found[row["name"]] = row["figure"]
        drawn |= {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
        for bench in config.get("bench", []):
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            if drawn & set(cells):
                sources[bench["name"]] = "extracted"
            else:
                sources[bench["name"]] = "schematic" if cells or "deck" in bench else "RTL"
    sources["model"] = "model"
    return found, sources


def table(report):
    names, sources = figures()
    lines = ["| row | figure | netlist | worst value, limit and corner; range over the corners | status |",
             "|---|---|---|---|---|"]
    for item in report["checks"]["spec"]["items"]:
        text = item["text"]
        missing = NOT_RUN.fullmatch(text)
        if missing:
            text = f"not run in CI ({OUTSIDE.get(missing[1], f'no bench {missing[1]} yet')})"
        status = {"pass": "met", "fail": "open"}.get(item["status"], item["status"])
        figure = names.get(item["name"], "")
        source = sources.get(figure.split(".")[0], "")
        lines.append(f"| {item['name']} | {figure} | {source} | {text} | {status} |")
    return lines


def main():
    report = json.loads((ROOT / "build/signoff/hacpll/report.json").read_text())
    readme = ROOT / "README.md"
    text = readme.read_text().split("\n")
    try:
        begin, end = text.index(BEGIN), text.index(END)
    except ValueError:
        sys.exit("README.md has no results markers")
    readme.write_text("\n".join(text[:begin + 1] + table(report) + text[end:]))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# results_table.py   results tables from a sign-off report
# ============================================================================
# Rewrites the tables between the results markers in README.md and
# doc/datasheet.rst from build/signoff/hacpll/report.json, the last
# `signoff run signoff/hacpll.toml`.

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

# datasheet
SHEET = ROOT / "doc/datasheet.rst"
SHEET_BEGIN = ".. results table, made by doc/results_table.py from the sign-off report"
SHEET_END = ".. end of results table"
SHEET_OUTSIDE = {"lock": "make lock, section 6.2"}

# The run behind each figure, by its first matching prefix; a bench's other
# figures are its own. The settling run replaces the DCO and dividers by
# models, so its rows are model rows.
#            figure prefix       netlist   run
RUNS     = [("loop.settle_",     "model",  "loop bench, settling run"),
            ("loop.zero_ps",     None,     "loop bench, fit runs"),
            ("loop.model_error", None,     "loop bench, ten-cycle runs and model"),
            ("loop.",            None,     "loop bench, ten-cycle runs"),
            ("pn.",              None,     "pn bench, estimate"),
            ("lock.",            None,     "make lock"),
            ("rtl.",             None,     "logic unit tests"),
            ("flow.",            None,     "OpenROAD flow")]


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
    sources["flow"] = "routed"
    return found, sources


def items(report, outside):
    """(row, figure, what its bench simulates, text, status, not run) of every row."""
    names, sources = figures()
    for item in report["checks"]["spec"]["items"]:
        text = item["text"]
        missing = NOT_RUN.fullmatch(text)
        if missing:
            text = f"not run in CI ({outside.get(missing[1], f'no bench {missing[1]} yet')})"
        status = {"pass": "met", "fail": "open"}.get(item["status"], item["status"])
        figure = names.get(item["name"], "")
        yield item["name"], figure, sources.get(figure.split(".")[0], ""), text, status, bool(missing)


def table(report):
    lines = ["| row | figure | netlist | worst value, limit and corner; range over the corners | status |",
             "|---|---|---|---|---|"]
    for name, figure, source, text, status, _ in items(report, OUTSIDE):
        lines.append(f"| {name} | {figure} | {source} | {text} | {status} |")
    return lines


def run_of(figure, source):
    for prefix, netlist, run in RUNS:
        if figure.startswith(prefix):
            return netlist or source, run
    return source, f"{figure.split('.')[0]} bench" if figure else ""


def literal(text):
    """Text that reStructuredText shows as written."""
    return re.sub(r"([\\*`|]|_(?=\W|$))", r"\\\1", text)


def simple_table(header, rows):
    """A reStructuredText simple table, every row on one line."""
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def sheet_table(report):
    rows = []
    for name, figure, source, text, status, missing in items(report, SHEET_OUTSIDE):
        netlist, run = run_of(figure, source)
        rows.append([literal(name), literal(figure), "none" if missing else netlist, run, literal(text), status])
    header = ["row", "figure", "netlist", "run", "worst value, limit and corner; range over the corners", "status"]
    return [""] + simple_table(header, rows) + [""]


def between(path, begin_marker, end_marker, lines):
    """The file's text with the lines between its two markers replaced."""
    text = path.read_text().split("\n")
    try:
        begin, end = text.index(begin_marker), text.index(end_marker)
    except ValueError:
        sys.exit(f"{path.relative_to(ROOT)} has no results markers")
    return "\n".join(text[:begin + 1] + lines + text[end:])


def main():
    report = json.loads((ROOT / "build/signoff/hacpll/report.json").read_text())
    readme = ROOT / "README.md"
    readme_text = between(readme, BEGIN, END, table(report))
    sheet_text = between(SHEET, SHEET_BEGIN, SHEET_END, sheet_table(report))
    readme.write_text(readme_text)
    SHEET.write_text(sheet_text)


if __name__ == "__main__":
    main()

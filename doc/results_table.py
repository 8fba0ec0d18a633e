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
    """Row name to figure, from the configuration and the files it includes."""
    found, files = {}, [ROOT / "signoff/hacpll.toml"]
    while files:
        config = tomllib.loads(files.pop().read_text())
        if "include" in config:
            files.append(ROOT / config["include"])
        for row in config.get("spec", []):
            found[row["name"]] = row["figure"]
    return found


def table(report):
    names = figures()
    lines = ["| row | figure | worst value, limit and corner; range over the corners | status |",
             "|---|---|---|---|"]
    for item in report["checks"]["spec"]["items"]:
        text = item["text"]
        missing = NOT_RUN.fullmatch(text)
        if missing:
            text = f"not run in CI ({OUTSIDE.get(missing[1], f'no bench {missing[1]} yet')})"
        status = {"pass": "met", "fail": "open"}.get(item["status"], item["status"])
        lines.append(f"| {item['name']} | {names.get(item['name'], '')} | {text} | {status} |")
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

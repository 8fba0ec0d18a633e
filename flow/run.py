#!/usr/bin/env python3
# ============================================================================
# flow/run.py   pll_ctrl through the kit's OpenROAD flow, with its figures
# ============================================================================
"""Usage: run.py [WORK_FOLDER]   (default: $SIGNOFF_DIR, else build/flow)"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
LIBERTY = {
    "slow":    LIBRARY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast":    LIBRARY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": LIBRARY / "sg13g2_stdcell_typ_1p20V_25C.lib",
}
FOLDERS = ("results", "logs", "reports", "objects", "timing")


def flow(folder, sources):
    """The stock flow from synthesis to the final report, on one thread."""
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={folder}",
               "NUM_CORES=1", f"VERILOG_FILES={' '.join(str(path) for path in sources)}", "finish"]
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"the flow stopped (exit {done.returncode}); see {folder / 'flow.log'}")


def corner(folder, name, expected):
    """The figures report.tcl prints with one corner's Liberty loaded alone."""
    reports = folder / "timing"
    environment = dict(os.environ, FLOW_CORNER=name, FLOW_LIB=str(LIBERTY[name]), FLOW_SDC=str(HERE / "pll_ctrl.sdc"),
                       FLOW_RESULTS=str(folder / "results" / "ihp-sg13g2" / "pll_ctrl" / "base"),
                       FLOW_REPORTS=str(reports))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(HERE / "report.tcl")],
                          env=environment, capture_output=True, text=True)
    log = reports / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"timing at {name} failed (exit {done.returncode}); see {log}")
    figures = {key: float(value) for key, value in re.findall(r"(?m)^figure (\w+) (\S+)$", done.stdout)}
    if set(figures) != set(expected) or any(abs(value) > 1e6 for value in figures.values()):
        sys.exit(f"timing at {name} printed {figures}; see {log}")
    return figures


def clean(path):
    """True for a report that exists and holds nothing."""
    return path.is_file() and not path.read_text().strip()


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder = folder.resolve()
    for name in FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    (folder / "timing").mkdir(parents=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("no rtl/*.sv")

    start = time.monotonic()
    flow(folder, sources)

    # ------------------------------------------------------------------------
    # Slacks, one corner at a time
    # ------------------------------------------------------------------------
    timing = {}
    for name in ("slow", "fast"):
        timing[name] = corner(folder, name, ("setup_slack_ns", "hold_slack_ns", "state_skew_ns"))
        # an unconstrained path or a broken Liberty limit leaves the slacks unproven
        for check in ("check_setup", "electrical"):
            if not clean(folder / "timing" / f"{check}_{name}.rpt"):
                sys.exit(f"{check} at {name} is not clean; see {folder / 'timing' / f'{check}_{name}.rpt'}")
        print(f"{name}: " + ", ".join(f"{key} {value:.4f}" for key, value in timing[name].items()), file=sys.stderr)

    # ------------------------------------------------------------------------
    # Power, cells and routing
    # ------------------------------------------------------------------------
    typical = corner(folder, "typical", ("cells",))
    power = folder / "timing" / "power_typical.json"
    if not power.is_file():
        sys.exit(f"no power report {power}")
    power_mw = float(json.loads(power.read_text())["Total"]["total"]) * 1e3

    route_log = folder / "logs" / "ihp-sg13g2" / "pll_ctrl" / "base" / "5_2_route.log"
    counts = re.findall(r"Number of violations = (\d+)", route_log.read_text()) if route_log.is_file() else []
    if not counts:
        sys.exit(f"no violation count in {route_log}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.monotonic() - start:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in timing.values()):.4f}")
    print(f"route_violations = {int(counts[-1])}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cells = {int(typical['cells'])}")
    print(f"state_skew_ns = {max(figures['state_skew_ns'] for figures in timing.values()):.4f}")


if __name__ == "__main__":
    main()

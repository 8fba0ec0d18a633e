#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_smoke.py
# Builds pll_cosim and runs the d_cosim smoke deck
# ----------------------------------------------------------------------------
"""Usage: run_smoke.py [RUN_FOLDER]   (default: build/cosim in the repository)"""

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECK = pathlib.Path(__file__).resolve().parent / "pll_cosim_smoke.cir"
VVP = "pll_cosim_smoke.vvp"


# ----------------------------------------------------------------------------
# Build parameters
# ----------------------------------------------------------------------------
# WIN_LEN is longer than the run, so no lock or gear shift moves the codes.
PARAMETERS = {
    "MANUAL":        1,
    "PRESET_COARSE": 21,
    "PRESET_FINE":   5,
    "PRESET_SUB":    9,
    "PRESET_TAIL":   37,
    "TRIM_ENABLE":   0,
    "START_WAIT":    4,
    "START_GEAR":    0,
    "AMP_TARGET":    6,
    "KI_ACQ":        8,
    "WIN_LEN":       511,
}

# ----------------------------------------------------------------------------
# Expected figures
# ----------------------------------------------------------------------------
# dec_d rises at 600 ns, so about 43 clocks of +1 sub LSB each reach the
# sample at 1.15 us: integer 89 + 43 = 132, fine 8.
EXPECTED = {
    "div_rst_reset":  lambda v: v > 0.6,
    "coarse_preset":  lambda v: round(v) == 21,
    "fine_preset":    lambda v: round(v) == 5,
    "sub_preset":     lambda v: round(v) == 9,
    "tail_preset":    lambda v: round(v) == 37,
    "prop_en_preset": lambda v: round(v) == 15,
    "target_preset":  lambda v: round(v) == 6,
    "div_rst_run":    lambda v: v < 0.6,
    "tracking_run":   lambda v: v < 0.6,
    "fine_end":       lambda v: 7 <= round(v) <= 9,
}


def fail(message):
    print(f"FAIL {message}")
    sys.exit(1)


def main():
    run_folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "cosim"
    run_folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    # ngspice lowers the case of sim_args, so the .vvp keeps a lower-case
    # name and is loaded relative to the run folder.
    build = ["iverilog", "-g2012", "-s", "pll_cosim", "-o", str(run_folder / VVP)]
    build += [f"-Ppll_cosim.{name}={value}" for name, value in PARAMETERS.items()]
    build += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"iverilog\n{result.stdout}{result.stderr}")

    (run_folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run_folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_folder / "pll_cosim_smoke.log").write_text(log)
    if result.returncode != 0:
        fail(f"ngspice returned {result.returncode}, log in {run_folder}")

    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    # A missing .vvp or a port count that differs from the instance is only
    # a warning in d_cosim, and the outputs then sit at 0.
    if re.search(r"measure .* failed|error|mismatched|unable to open", log, re.IGNORECASE):
        fail(f"ngspice reported an error, log in {run_folder}")

    failures = 0
    for name, test in EXPECTED.items():
        if name not in figures:
            print(f"FAIL {name} missing")
            failures += 1
        elif test(figures[name]):
            print(f"PASS {name} = {figures[name]:g}")
        else:
            print(f"FAIL {name} = {figures[name]:g}")
            failures += 1
    if figures.get("fine_end", 0) <= figures.get("fine_preset", 99):
        print("FAIL fine code did not rise with dec held at 1")
        failures += 1
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()

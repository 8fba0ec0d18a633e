#!/usr/bin/env python3
# ============================================================================
# tests/logic/bench.py   logic bench and reset test in Icarus
# ============================================================================
"""Usage: bench.py [BUILD_FOLDER]   (default: $SIGNOFF_DIR, else build/logic)"""

import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def results(path):
    """(cases, failed case names) of a cocotb results file."""
    if not path.is_file():
        raise SystemExit(f"no results file {path}")
    cases = ElementTree.parse(path).getroot().iter("testcase")
    names, failed = [], []
    for case in cases:
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not names:
        raise SystemExit(f"{path} holds no case")
    return names, failed


def summary(log):
    """Cases that cocotb's closing summary counts, or None if the run did not close."""
    match = re.search(r"\*\* TESTS=(\d+) PASS=(\d+) FAIL=(\d+) SKIP=(\d+)", log.read_text(errors="replace"))
    return int(match[1]) if match else None


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    # The runner hands its own sys.path to the simulator's Python.
    sys.path[:0] = [str(HERE), str(ROOT)]
    environment = {"LOGIC_RESULTS": str(folder)}

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="pll_ctrl", build_dir=folder / "sim", always=True,
                 build_args=["-g2012"], log_file=folder / "build.log")

    figures = {}
    (folder / "reset_unknown_outputs.txt").unlink(missing_ok=True)
    for module, figure in (("test_reset", "reset"), ("test_logic", "logic")):
        xml = folder / f"{module}.xml"
        xml.unlink(missing_ok=True)
        runner.test(test_module=module, hdl_toplevel="pll_ctrl", build_dir=folder / "sim", test_dir=folder,
                    results_xml=str(xml), extra_env=environment, log_file=folder / f"{module}.log", seed=1)
        names, failed = results(xml)
        closed = summary(folder / f"{module}.log")
        if closed != len(names):
            raise SystemExit(f"{module}: the simulation did not close its run ({closed} of {len(names)} cases summed)")
        for name in names:
            print(f"{'MISS' if name in failed else 'PASS'} {module} {name}", file=sys.stderr)
        figures[figure] = (names, failed)

    # The reset test writes its count of unknown outputs, passing or not.
    count_file = folder / "reset_unknown_outputs.txt"
    unknown = int(count_file.read_text().split()[0]) if count_file.is_file() else None

    names, failed = figures["logic"]
    print(f"cases = {len(names)}")
    print(f"failures = {len(failed)}")
    if unknown is None:
        raise SystemExit("the reset test did not finish, so no count of unknown outputs")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()

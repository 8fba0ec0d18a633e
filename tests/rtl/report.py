#!/usr/bin/env python3
# ============================================================================
# report.py   logic unit tests as one figure for sign-off
# ============================================================================

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ["tb_integral", "tb_lock_detect", "tb_band_search", "tb_registers", "tb_amp_trim", "tb_pll_ctrl", "tb_reset"]


def main():
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    passed = failed = 0
    with tempfile.TemporaryDirectory() as folder:
        for bench in BENCHES:
            binary = Path(folder) / f"{bench}.vvp"
            subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tests/rtl"), "-s", bench, "-o", str(binary),
                            str(ROOT / "tests/rtl" / f"{bench}.sv"), *sources], check=True)
            done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
            text = done.stdout + done.stderr
            clean = re.search(r"(?m)^PASS (\d+) checks$", text)
            dirty = re.search(r"FAIL (\d+) of (\d+) checks", text)
            if clean and done.returncode == 0:
                fails, total = 0, int(clean[1])
            elif dirty:
                fails, total = int(dirty[1]), int(dirty[2])
            else:
                sys.exit(f"{bench} gave no summary (exit {done.returncode})")
            print(f"{bench}: {total - fails} passed, {fails} failed", file=sys.stderr)
            passed, failed = passed + total - fails, failed + fails
    print(f"checks = {passed + failed}")
    print(f"failures = {failed}")


if __name__ == "__main__":
    main()

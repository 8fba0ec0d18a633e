# ============================================================================
# hacpll/spice.py   ngspice runs for the command benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The co-simulated logic makes ngspice cut trtol to 1; decks with d_cosim put
# back the default.
XTRTOL = 7

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|Too (few|many) parameters|"
                   r"mismatched XSPICE|unable to open|IC on non-existent node", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """The header, cell netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} unset: run the bench through "
                              "'signoff sim signoff/hacpll.toml BENCH --corner typical'")
    return {name: Path(os.environ[name]) for name in names}


def cores():
    return len(os.sched_getaffinity(0))


def side_by_side():
    """Benches that signoff runs at once: the Makefile passes it as -j.

    signoff counts a command bench as one core, while the long benches run
    two or three ngspice runs at once. With a bench on every core the sign-off
    run kept about 18 runs on 8 cores, the whole-core runs took about twice
    their CPU time alone, and the longest ones came within two minutes of their limit."""
    return max(1, cores() // 2)


def workers():
    """ngspice runs a bench may keep going at once: its share of the cores."""
    return max(1, cores() // side_by_side())


def corner():
    return os.environ.get("SIGNOFF_CORNER", "typical")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def stdcells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def prefix(extra=()):
    """Model, cell and level-above includes, in the order ngspice needs them.

    The kit's standard cells come after the cell netlist, because ngspice keeps
    a subcircuit's first definition."""
    given = environment()
    lines = [f'.include "{given["SIGNOFF_HEADER"]}"', f'.include "{given["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT / path}"' for path in extra]
    lines += [f'.include "{stdcells()}"']
    return "\n".join(lines)


def run(name, body, title=None, extra=(), minutes=30):
    """Run one deck in the bench's folder and return its log. Any error raises."""
    folder = environment()["SIGNOFF_DIR"]
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title or name}\n{prefix(extra)}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def values(text):
    """Every 'name = number' line of a log, the last value of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


if __name__ == "__main__":
    print(side_by_side())

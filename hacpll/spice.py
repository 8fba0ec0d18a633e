# ============================================================================
# hacpll/spice.py   ngspice runs, slots and limits for the command benches
# ============================================================================

import fcntl
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The co-simulated logic makes ngspice cut trtol to 1; decks with d_cosim put
# back the default.
XTRTOL = 7

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|Too (few|many) parameters|"
                   r"mismatched XSPICE|unable to open|IC on non-existent node", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# ----------------------------------------------------------------------------
# Slots and limits
# ----------------------------------------------------------------------------
SLOTS_VARIABLE  = "HACPLL_NGSPICE_SLOTS"   # folder of the sign-off run's shared slots
BENCH_VARIABLE  = "HACPLL_BENCH"           # bench folder and deadline, for the bench's own processes
LEAD_VARIABLE   = "HACPLL_SLOT_LEAD"       # seconds a bench's runs are served ahead of its deadline
MARGIN          = 120                      # s left to a bench after its runs are stopped
POLL            = 0.2                      # s between looks at the slot queue
DEFAULT_MINUTES = 30                       # signoff's limit of a bench without minutes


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


def netlist_kind():
    """What signoff netlisted dco_core from for this bench: extracted or schematic."""
    text = environment()["SIGNOFF_NETLIST"].read_text()
    return "extracted" if re.search(r"^\*\s*dco_core, extracted", text, re.M) else "schematic"


# ============================================================================
# Cores
# ============================================================================

def quota(root=Path("/sys/fs/cgroup"), table=Path("/proc/self/cgroup")):
    """Whole CPUs that the cgroup's CPU quota allows, or None where there is no quota.

    Every level from the process's own cgroup up to the root is read, as each
    one bounds the ones below it. A file that is there but cannot be read raises."""
    try:
        lines = table.read_text().splitlines()
    except FileNotFoundError:
        return None
    found = []
    for line in lines:
        number, controllers, path = (line.split(":", 2) + ["", ""])[:3]
        if not number or not path.startswith("/"):
            raise SimulationError(f"{table}: unreadable line {line!r}")
        if number == "0" and not controllers:
            found += _levels(root, path, _unified)
        elif "cpu" in controllers.split(","):
            found += _levels(root / controllers, path, _cfs)
    found = [cpus for cpus in found if cpus is not None]
    return max(1, math.floor(min(found))) if found else None


def _levels(base, path, read):
    parts = [part for part in path.split("/") if part]
    return [read(base.joinpath(*parts[:depth])) for depth in range(len(parts), -1, -1)]


def _unified(folder):
    try:
        text = (folder / "cpu.max").read_text().split()
    except FileNotFoundError:
        return None
    if len(text) != 2 or not re.fullmatch(r"max|\d+", text[0]) or not text[1].isdigit() or int(text[1]) == 0:
        raise SimulationError(f"{folder / 'cpu.max'}: unreadable quota {' '.join(text)!r}")
    return None if text[0] == "max" else int(text[0]) / int(text[1])


def _cfs(folder):
    try:
        limit = (folder / "cpu.cfs_quota_us").read_text().strip()
        period = (folder / "cpu.cfs_period_us").read_text().strip()
    except FileNotFoundError:
        return None
    if not re.fullmatch(r"-?\d+", limit) or not period.isdigit() or int(period) == 0:
        raise SimulationError(f"{folder}: unreadable quota {limit!r} over {period!r}")
    return None if int(limit) < 0 else int(limit) / int(period)


def cores():
    """Cores this process may use: its CPU affinity, or the cgroup's quota where that is smaller."""
    allowed = len(os.sched_getaffinity(0))
    limit = quota()
    return min(allowed, limit) if limit else allowed


def side_by_side():
    """Benches that signoff keeps going at once: the Makefile passes it as -j.

    The slots hold ngspice to the cores, and a bench's minutes count from its
    own start. With a bench on every core every bench started at once, and
    the loop bench's chain, served after the benches that started before it,
    ran past its 30 minutes at slow and fast. Half the cores start the later
    benches when the machine has room for them. The block decks that signoff
    runs itself take no slot, so the machine carries up to -j runs more than
    it has cores while they run."""
    return max(1, cores() // 2)


def workers():
    """ngspice runs a bench may keep going at once: as many as there are slots."""
    return len(_slot_files(pool()))


# ============================================================================
# Bench limit
# ============================================================================
# signoff stops a command bench after its minutes (times the configuration's
# patience), counted from the start of the bench's shell. The bench finds its
# configuration on the signoff command line above it, and its start time in
# the process table.

def _argv(pid):
    return Path(f"/proc/{pid}/cmdline").read_bytes().decode(errors="replace").split("\0")


def _parent(pid):
    # the command name can hold spaces and parentheses, so read after the last ')'
    return int(Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[1])


def _started(pid):
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    boot = next(int(line.split()[1]) for line in Path("/proc/stat").read_text().splitlines()
                if line.startswith("btime "))
    return boot + int(fields[19]) / os.sysconf("SC_CLK_TCK")


def signoff_call(argv):
    """The configuration named on a signoff run or sim command line, or None."""
    if not any("signoff" in word for word in argv):
        return None
    for index, word in enumerate(argv):
        if word in ("run", "sim"):
            return next((given for given in argv[index + 1:] if given.endswith(".toml")), None)
    return None


def find_caller(pid=None):
    """(configuration, signoff's working folder, start of the process it started) of the signoff run above."""
    child = pid or os.getpid()
    while child > 1:
        above = _parent(child)
        if above <= 0:
            break
        try:
            config = signoff_call(_argv(above))
        except OSError:
            break
        if config:
            return config, Path(os.readlink(f"/proc/{above}/cwd")), _started(child)
        child = above
    raise SimulationError("no signoff run or sim above this bench, so its minutes are unknown")


def load_config(path, root):
    """A configuration and every file it includes, in include order. Paths are from the project's root."""
    try:
        data = tomllib.loads((Path(root) / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: {error}") from None
    given = data.get("include", [])
    parts = []
    for name in [given] if isinstance(given, str) else given:
        parts += load_config(name, root)
    return parts + [data]


def bench_minutes(config, root, bench):
    """Minutes signoff gives a bench, times the configuration's patience."""
    parts = load_config(config, root)
    entries = [entry for part in parts for entry in part.get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise SimulationError(f"{config}: {len(entries)} benches named {bench!r}")
    minutes = entries[0].get("minutes", DEFAULT_MINUTES)
    patience = next((part["patience"] for part in parts if "patience" in part), 1)
    if not isinstance(minutes, (int, float)) or minutes <= 0 or not isinstance(patience, (int, float)):
        raise SimulationError(f"{config}: bench {bench} has minutes {minutes!r} and patience {patience!r}")
    return minutes * max(1, patience)


def bench_name(folder):
    """Bench of a run folder, build/signoff/NAME/spec/BENCH/POINT."""
    parts = Path(folder).parts
    if len(parts) < 3 or parts[-3] != "spec":
        raise SimulationError(f"{folder} is not a bench's run folder (spec/BENCH/POINT)")
    return parts[-2]


def _mark():
    """Note the bench's folder and deadline for its own processes, once, in the bench's first process."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    given = os.environ.get(BENCH_VARIABLE, "").split("\t")
    if len(given) == 2 and (folder == given[0] or folder.startswith(given[0].rstrip(os.sep) + os.sep)):
        return
    try:
        config, root, started = find_caller()
        deadline = repr(started + 60 * bench_minutes(config, root, bench_name(folder)))
    except (SimulationError, OSError, ValueError, StopIteration) as error:
        deadline = f"bench limit unknown: {error}"
    os.environ[BENCH_VARIABLE] = f"{folder}\t{deadline}"


def deadline():
    """When signoff stops this bench, in seconds since the epoch."""
    given = os.environ.get(BENCH_VARIABLE, "").split("\t")
    if len(given) != 2:
        raise SimulationError(f"{BENCH_VARIABLE} unset: the bench was not started by signoff")
    try:
        return float(given[1])
    except ValueError:
        raise SimulationError(given[1]) from None


def set_lead(seconds):
    """Serve this bench's runs as if its limit were `seconds` nearer, for a bench
    whose runs form a chain that must start early to end in time."""
    os.environ[LEAD_VARIABLE] = repr(float(seconds))


def lead():
    given = os.environ.get(LEAD_VARIABLE, "0")
    try:
        return float(given)
    except ValueError:
        raise SimulationError(f"{LEAD_VARIABLE}={given!r} is not a number of seconds") from None


def time_left():
    """Seconds an ngspice run may still take, so that the bench ends in its own words."""
    return deadline() - MARGIN - time.time()


# ============================================================================
# Slots
# ============================================================================
# A slot is a file of the pool folder, held with flock for one ngspice run,
# so the kernel frees it whatever way the holder ends. Waiters queue as
# locked files named by their bench's deadline: the bench nearest its limit
# is served first, and one whose holder died is cleared by the next look.

_held = set()


def _forget_in_child():
    # A forked worker shares the parent's lock descriptions; it must not keep them.
    for number in list(_held):
        try:
            os.close(number)
        except OSError:
            pass
    _held.clear()


os.register_at_fork(after_in_child=_forget_in_child)


def make_pool(folder, size):
    """A pool of size slots in folder, emptied of any earlier run's queue."""
    folder = Path(folder)
    if size < 1:
        raise SimulationError(f"a pool needs a slot, not {size}")
    (folder / "queue").mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("slot*")) + list((folder / "queue").iterdir()):
        stale.unlink()
    for index in range(size):
        (folder / f"slot{index:03d}").touch()
    return folder


def pool():
    """The shared pool, or without one (a bench run on its own) a pool of the bench's own cores."""
    given = os.environ.get(SLOTS_VARIABLE)
    if given:
        folder = Path(given)
        if not folder.is_dir() or not (folder / "queue").is_dir():
            raise SimulationError(f"{SLOTS_VARIABLE}={given} is not a pool of ngspice slots")
        return folder
    marked = os.environ.get(BENCH_VARIABLE, "").split("\t")[0] or os.environ.get("SIGNOFF_DIR")
    if not marked:
        raise SimulationError(f"neither {SLOTS_VARIABLE} nor SIGNOFF_DIR is set")
    folder = Path(marked) / "ngspice-slots"
    (folder / "queue").mkdir(parents=True, exist_ok=True)
    for index in range(cores()):
        (folder / f"slot{index:03d}").touch()
    return folder


def _slot_files(folder):
    files = sorted(folder.glob("slot*"))
    if not files:
        raise SimulationError(f"{folder} holds no ngspice slots")
    return files


def _try_lock(path):
    """An open descriptor holding path's lock, or None where another holds it."""
    try:
        number = os.open(path, os.O_RDWR | os.O_CLOEXEC)
    except FileNotFoundError:
        return None
    try:
        fcntl.flock(number, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(number)
        return None
    _held.add(number)
    return number


def _release(number):
    _held.discard(number)
    os.close(number)


def _live(entry):
    """Whether a queue entry's waiter still waits. A dead one's entry is removed."""
    number = _try_lock(entry)
    if number is None:
        return entry.exists()
    entry.unlink(missing_ok=True)
    _release(number)
    return False


@contextmanager
def slot(until=None, priority=None):
    """Hold one slot of the pool. Waiting past until (seconds since the epoch) raises."""
    folder = pool()
    files = _slot_files(folder)
    priority = deadline() - lead() if priority is None else priority
    name = f"{priority:017.3f}-{time.time():017.6f}-{os.getpid()}-{threading.get_ident()}"
    queue = folder / "queue"

    # the entry is locked before it enters the queue, so no look sees it unheld
    draft = folder / f"draft-{name}"
    mine = os.open(draft, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC)
    _held.add(mine)
    fcntl.flock(mine, fcntl.LOCK_EX)
    entry = queue / name
    os.rename(draft, entry)
    taken = None
    try:
        while taken is None:
            ahead = 0
            for other in sorted(os.listdir(queue)):
                if other >= name or ahead >= len(files):
                    break
                ahead += _live(queue / other)
            free = 0
            for path in files if ahead < len(files) else []:
                number = _try_lock(path)
                if number is None:
                    continue
                free += 1
                if free > ahead:
                    taken = number
                    break
                _release(number)
            if taken is None:
                if until is not None and time.time() > until:
                    raise SimulationError(f"no ngspice slot of {folder} came free within the bench's limit")
                time.sleep(POLL)
    finally:
        entry.unlink(missing_ok=True)
        _release(mine)
    try:
        yield taken
    finally:
        _release(taken)


# ============================================================================
# Runs
# ============================================================================

def corner():
    return os.environ.get("SIGNOFF_CORNER", "typical")


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def stdcells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def prefix(extra=(), header=None):
    """Model, cell and level-above includes, in the order ngspice needs them.

    The kit's standard cells come after the cell netlist, because ngspice keeps
    a subcircuit's first definition. A bench may give its own header in place
    of the corner's."""
    given = environment()
    lines = [f'.include "{header or given["SIGNOFF_HEADER"]}"', f'.include "{given["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT / path}"' for path in extra]
    lines += [f'.include "{stdcells()}"']
    return "\n".join(lines)


def ngspice(deck, minutes=None):
    """Run ngspice on a deck file in its own folder, in a slot, within the bench's limit.

    The run ends MARGIN before signoff would stop the bench. A caller's minutes
    can only shorten that. Returns the completed process."""
    deck = Path(deck)
    end = deadline() - MARGIN
    if minutes is not None:
        end = min(end, time.time() + 60 * minutes)
    with slot(until=end):
        left = end - time.time()
        if left <= 0:
            raise SimulationError(f"{deck}: no time left for ngspice within the bench's limit")
        try:
            return subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                  timeout=left)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{deck}: ngspice stopped after {left / 60:.1f} minutes, "
                                  f"{MARGIN / 60:g} minutes before the bench's limit") from error


def run(name, body, title=None, extra=(), minutes=None, header=None):
    """Run one deck in the bench's folder and return its log. Any error raises."""
    folder = environment()["SIGNOFF_DIR"]
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title or name}\n{prefix(extra, header)}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    done = ngspice(deck, minutes)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def values(text):
    """Every 'name = number' line of a log, the last value of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


_mark()


# ============================================================================
# Command line
# ============================================================================
# python3 -m hacpll.spice            signoff's -j
# python3 -m hacpll.spice FOLDER     a fresh pool of slots there, then signoff's -j

if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: python3 -m hacpll.spice [FOLDER]")
    if sys.argv[1:]:
        make_pool(sys.argv[1], cores())
    print(side_by_side())

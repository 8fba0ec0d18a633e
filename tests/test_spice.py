# ============================================================================
# tests/test_spice.py   known-answer tests of ngspice slots, limits and DCO figures
# ============================================================================

import os
import signal
import subprocess
import sys
import textwrap
import threading
import time
from pathlib import Path

import pytest

from hacpll import spice
from hacpll.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(textwrap.dedent(text))
    return path


def child(code, **options):
    """A Python process of its own that imports the package."""
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.Popen([sys.executable, "-c", textwrap.dedent(code)], env=environment, **options)


def wait_for(test, seconds=10):
    end = time.time() + seconds
    while not test():
        if time.time() > end:
            raise AssertionError("condition not reached")
        time.sleep(0.02)


@pytest.fixture
def slots(tmp_path, monkeypatch):
    """A shared pool of the given size, named to this process as signoff's benches see it."""
    def make(size):
        folder = spice.make_pool(tmp_path / "slots", size)
        monkeypatch.setenv(spice.SLOTS_VARIABLE, str(folder))
        return folder
    return make


def queued(folder):
    return len(os.listdir(folder / "queue"))


# ============================================================================
# Cores and quota
# ============================================================================

def test_quota_unified_takes_the_tightest_level(tmp_path):
    table = write(tmp_path / "cgroup", "0::/outer/inner\n")
    write(tmp_path / "fs/outer/inner/cpu.max", "300000 100000\n")
    write(tmp_path / "fs/outer/cpu.max", "500000 100000\n")
    assert spice.quota(tmp_path / "fs", table) == 3
    write(tmp_path / "fs/outer/inner/cpu.max", "500000 100000\n")
    write(tmp_path / "fs/outer/cpu.max", "300000 100000\n")
    assert spice.quota(tmp_path / "fs", table) == 3


def test_quota_rounds_down_and_keeps_one(tmp_path):
    table = write(tmp_path / "cgroup", "0::/\n")
    write(tmp_path / "fs/cpu.max", "250000 100000\n")
    assert spice.quota(tmp_path / "fs", table) == 2
    write(tmp_path / "fs/cpu.max", "50000 100000\n")
    assert spice.quota(tmp_path / "fs", table) == 1


def test_quota_none_without_a_limit(tmp_path):
    table = write(tmp_path / "cgroup", "0::/\n")
    assert spice.quota(tmp_path / "fs", table) is None
    write(tmp_path / "fs/cpu.max", "max 100000\n")
    assert spice.quota(tmp_path / "fs", table) is None
    assert spice.quota(tmp_path / "fs", tmp_path / "absent") is None


def test_quota_cgroup_v1(tmp_path):
    table = write(tmp_path / "cgroup", "4:memory:/job\n2:cpu,cpuacct:/job\n0::/\n")
    write(tmp_path / "fs/cpu,cpuacct/job/cpu.cfs_quota_us", "400000\n")
    write(tmp_path / "fs/cpu,cpuacct/job/cpu.cfs_period_us", "100000\n")
    assert spice.quota(tmp_path / "fs", table) == 4
    write(tmp_path / "fs/cpu,cpuacct/job/cpu.cfs_quota_us", "-1\n")
    assert spice.quota(tmp_path / "fs", table) is None


@pytest.mark.parametrize("name, text", [("cpu.max", "lots 100000\n"), ("cpu.max", "100000 0\n"), ("cpu.max", "\n")])
def test_quota_garbled_fails(tmp_path, name, text):
    table = write(tmp_path / "cgroup", "0::/\n")
    write(tmp_path / "fs" / name, text)
    with pytest.raises(SimulationError):
        spice.quota(tmp_path / "fs", table)


def test_quota_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.quota(tmp_path, write(tmp_path / "cgroup", "garbage\n"))


def test_cores_take_the_smaller(monkeypatch):
    allowed = len(os.sched_getaffinity(0))
    monkeypatch.setattr(spice, "quota", lambda: None)
    assert spice.cores() == allowed
    monkeypatch.setattr(spice, "quota", lambda: allowed + 3)
    assert spice.cores() == allowed
    monkeypatch.setattr(spice, "quota", lambda: 1)
    assert spice.cores() == 1


# ============================================================================
# Bench limit
# ============================================================================

def test_signoff_call():
    argv = ["/opt/eda/bin/python3", "-I", "-c", "from signoff.cli import main", "/opt/signoff",
            "run", "-j", "8", "signoff/top.toml"]
    assert spice.signoff_call(argv) == "signoff/top.toml"
    assert spice.signoff_call(["signoff", "sim", "benches/lock.toml", "lock", "--corner", "typical"]) == "benches/lock.toml"
    assert spice.signoff_call(["make", "signoff"]) is None
    assert spice.signoff_call(["python3", "run", "x.toml"]) is None
    assert spice.signoff_call(["bash", "-c", "signoff run signoff/top.toml"]) is None


def config(tmp_path, benches, patience=None):
    write(tmp_path / "signoff/top.limits.toml", "kind = 'models'\n" + (f"patience = {patience}\n" if patience else ""))
    return write(tmp_path / "signoff/top.toml", "include = 'signoff/top.limits.toml'\n" + benches)


def test_bench_minutes(tmp_path):
    config(tmp_path, """
        [[bench]]
        name = "short"
        minutes = 12
        [[bench]]
        name = "plain"
        """)
    assert spice.bench_minutes("signoff/top.toml", tmp_path, "short") == 12
    assert spice.bench_minutes("signoff/top.toml", tmp_path, "plain") == spice.DEFAULT_MINUTES


def test_bench_minutes_with_patience(tmp_path):
    config(tmp_path, "[[bench]]\nname = 'short'\nminutes = 12\n", patience=3)
    assert spice.bench_minutes("signoff/top.toml", tmp_path, "short") == 36


@pytest.mark.parametrize("benches", ["[[bench]]\nname = 'other'\n",
                                     "[[bench]]\nname = 'short'\n[[bench]]\nname = 'short'\n",
                                     "[[bench]]\nname = 'short'\nminutes = 'long'\n",
                                     "[[bench\nname = 'short'\n"])
def test_bench_minutes_bad_configuration_fails(tmp_path, benches):
    config(tmp_path, benches)
    with pytest.raises(SimulationError):
        spice.bench_minutes("signoff/top.toml", tmp_path, "short")


def test_bench_minutes_missing_include_fails(tmp_path):
    write(tmp_path / "signoff/top.toml", "include = 'signoff/gone.toml'\n[[bench]]\nname = 'short'\n")
    with pytest.raises(SimulationError):
        spice.bench_minutes("signoff/top.toml", tmp_path, "short")


def test_bench_name():
    assert spice.bench_name("/p/build/signoff/top/spec/dco/typical") == "dco"
    with pytest.raises(SimulationError):
        spice.bench_name("/p/build/signoff/top/spec/dco")


def test_deadline_from_the_signoff_call_above(tmp_path):
    """A fake signoff runs a shell that starts a bench, which waits 1.5 s before
    it looks: its deadline counts from the shell's start, not from the look."""
    config(tmp_path, "[[bench]]\nname = 'short'\nminutes = 5\n")
    folder = tmp_path / "build/signoff/top/spec/short/typical"
    folder.mkdir(parents=True)
    bench = write(tmp_path / "bench.py", f"""
        import os, sys, time
        time.sleep(1.5)
        os.environ["SIGNOFF_DIR"] = {str(folder)!r}
        from hacpll import spice
        print(spice.deadline() - time.time(), spice.time_left())
        """)
    fake = write(tmp_path / "bin/signoff", f'#!/bin/sh\nbash -c "{sys.executable} {bench}; true"\n')
    fake.chmod(0o755)
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    environment.pop(spice.BENCH_VARIABLE, None)
    done = subprocess.run([str(fake), "run", "-j", "2", "signoff/top.toml"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    until_deadline, left = (float(word) for word in done.stdout.split())
    assert 300 - 5 < until_deadline < 300 - 1.4
    assert until_deadline - left == pytest.approx(spice.MARGIN, abs=1)


def test_deadline_unknown_fails(monkeypatch):
    monkeypatch.delenv(spice.BENCH_VARIABLE, raising=False)
    with pytest.raises(SimulationError):
        spice.deadline()
    monkeypatch.setenv(spice.BENCH_VARIABLE, "/p\tbench limit unknown: no signoff")
    with pytest.raises(SimulationError, match="no signoff"):
        spice.deadline()


# ============================================================================
# Slots
# ============================================================================

def test_pool_holds_runs_to_its_size(slots):
    slots(2)
    inside, most, lock = [0], [0], threading.Lock()

    def one():
        with spice.slot(until=time.time() + 30, priority=0):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.3)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=one) for _ in range(6)]
    began = time.time()
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    assert 0.9 - 0.05 < time.time() - began < 3


def order_served(folder, priorities):
    """Waiters queued in the given order behind a held slot; the order in which they get it."""
    served, lock = [], threading.Lock()

    def one(priority):
        with spice.slot(until=time.time() + 30, priority=priority):
            with lock:
                served.append(priority)

    with spice.slot(priority=0):
        threads = []
        for count, priority in enumerate(priorities, 1):
            threads.append(threading.Thread(target=one, args=(priority,)))
            threads[-1].start()
            wait_for(lambda: queued(folder) == count)
    for thread in threads:
        thread.join()
    return served


def test_nearest_deadline_first_in_both_orders(slots):
    folder = slots(1)
    assert order_served(folder, [200.0, 100.0]) == [100.0, 200.0]
    assert order_served(folder, [100.0, 200.0]) == [100.0, 200.0]


def test_waiting_past_the_limit_fails(slots):
    slots(1)
    with spice.slot(priority=0):
        began = time.time()
        with pytest.raises(SimulationError, match="came free"):
            with spice.slot(until=time.time() + 0.5, priority=0):
                pass
        assert 0.5 <= time.time() - began < 2


def test_holder_killed_frees_its_slot(slots):
    folder = slots(1)
    holder = child(f"""
        import os, time
        os.environ["{spice.SLOTS_VARIABLE}"] = {str(folder)!r}
        from hacpll import spice
        with spice.slot(priority=0):
            print("held", flush=True)
            time.sleep(60)
        """, stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    with pytest.raises(SimulationError):
        with spice.slot(until=time.time() + 0.5, priority=0):
            pass
    holder.send_signal(signal.SIGKILL)
    holder.wait()
    with spice.slot(until=time.time() + 5, priority=0):
        pass


def test_killed_waiter_leaves_the_queue(slots):
    folder = slots(1)
    with spice.slot(priority=0):
        waiter = child(f"""
            import os
            os.environ["{spice.SLOTS_VARIABLE}"] = {str(folder)!r}
            from hacpll import spice
            with spice.slot(priority=1):
                pass
            """)
        wait_for(lambda: queued(folder) == 1)
        waiter.send_signal(signal.SIGKILL)
        waiter.wait()
    assert queued(folder) == 1
    with spice.slot(until=time.time() + 5, priority=500):
        pass
    assert queued(folder) == 0


def test_forked_worker_keeps_no_slot(slots):
    slots(1)
    with spice.slot(priority=0):
        pid = os.fork()
        if pid == 0:
            time.sleep(3)
            os._exit(0)
    try:
        with spice.slot(until=time.time() + 1, priority=0):
            pass
    finally:
        os.kill(pid, signal.SIGKILL)
        os.waitpid(pid, 0)


def test_bad_pool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.SLOTS_VARIABLE, str(tmp_path / "absent"))
    with pytest.raises(SimulationError):
        spice.pool()
    (tmp_path / "empty/queue").mkdir(parents=True)
    monkeypatch.setenv(spice.SLOTS_VARIABLE, str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="no ngspice slots"):
        with spice.slot(until=time.time() + 1, priority=0):
            pass
    with pytest.raises(SimulationError):
        spice.make_pool(tmp_path / "none", 0)


def test_own_pool_without_the_shared_one(tmp_path, monkeypatch):
    monkeypatch.delenv(spice.SLOTS_VARIABLE, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(spice.BENCH_VARIABLE, f"{tmp_path}\t0")
    monkeypatch.setattr(spice, "cores", lambda: 3)
    assert spice.pool() == tmp_path / "ngspice-slots"
    assert spice.workers() == 3


def test_workers_follow_the_shared_pool(slots, monkeypatch):
    monkeypatch.setattr(spice, "cores", lambda: 1)
    slots(5)
    assert spice.workers() == 5


def test_fresh_pool_drops_an_earlier_queue(tmp_path):
    folder = spice.make_pool(tmp_path / "slots", 4)
    (folder / "queue/stale").touch()
    spice.make_pool(folder, 2)
    assert sorted(path.name for path in folder.glob("slot*")) == ["slot000", "slot001"]
    assert queued(folder) == 0


# ============================================================================
# Runs
# ============================================================================

@pytest.fixture
def bench(tmp_path, monkeypatch, slots):
    """A bench folder, and an ngspice on PATH that prints a value after the seconds in its deck's title."""
    slots(1)
    folder = tmp_path / "build/signoff/top/spec/short/typical"
    folder.mkdir(parents=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(write(tmp_path / f"{name}.spice", "* empty\n")))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fake = write(tmp_path / "bin/ngspice", '#!/bin/sh\nsleep "$(head -n 1 "$2")"\necho "answer = 42"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    return folder


def limit(monkeypatch, folder, seconds):
    monkeypatch.setenv(spice.BENCH_VARIABLE, f"{folder}\t{time.time() + spice.MARGIN + seconds!r}")


def test_run_returns_the_log(bench, monkeypatch):
    limit(monkeypatch, bench, 30)
    text = spice.run("quick", "* body", title="0")
    assert spice.values(text) == {"answer": 42.0}
    assert (bench / "quick.log").read_text() == text
    assert (bench / "quick.sp").read_text().startswith("0\n")


def test_run_stops_at_the_bench_limit(bench, monkeypatch):
    limit(monkeypatch, bench, 1)
    began = time.time()
    with pytest.raises(SimulationError, match="before the bench's limit"):
        spice.run("slow", "* body", title="20")
    assert 0.8 < time.time() - began < 5


def test_run_waits_for_a_slot(bench, monkeypatch):
    limit(monkeypatch, bench, 1)
    with spice.slot(priority=0):
        with pytest.raises(SimulationError, match="came free"):
            spice.run("queued", "* body", title="0")


def test_callers_minutes_only_shorten(bench, monkeypatch):
    limit(monkeypatch, bench, 1)
    with pytest.raises(SimulationError, match="before the bench's limit"):
        spice.run("long", "* body", title="20", minutes=60)
    limit(monkeypatch, bench, 60)
    began = time.time()
    with pytest.raises(SimulationError):
        spice.run("capped", "* body", title="20", minutes=1 / 60)
    assert time.time() - began < 5


# ============================================================================
# DCO bench measurements
# ============================================================================

sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402


class Segments:
    """A run whose segment frequencies are given: off segments drift linearly,
    and each unit's segment sits its step above the drift."""

    def __init__(self, before, steps, drift):
        self.values = {before: 5e9}
        for unit, step in enumerate(steps):
            on = before + 1 + 2 * unit
            self.values[on] = 5e9 + drift * (on - before) + step
            self.values[on + 1] = 5e9 + drift * (on + 1 - before)

    def frequency(self, index, width):
        return self.values[index]


@pytest.mark.parametrize("steps", [[0.2e6, 0.25e6, 0.18e6, 0.22e6], [0.22e6, 0.18e6, 0.25e6, 0.2e6],
                                   [-0.2e6, -0.25e6, -0.18e6, -0.22e6]])
def test_prop_steps_cancel_drift(steps):
    found = dco.prop_steps(Segments(6, steps, drift=0.05e6), 6)
    assert found == pytest.approx(steps, abs=1)


def test_prop_spread():
    assert dco.spread_pct([0.2e6, 0.25e6, 0.18e6, 0.22e6]) == pytest.approx(100 * 0.07 / 0.2125)
    assert dco.spread_pct([-0.2e6, -0.2e6]) == 0
    with pytest.raises(dco.measure.MeasureError):
        dco.spread_pct([])


def test_loads_on_both_sides():
    lines = dco.load_lines()
    assert len(lines) == 4 * len(dco.LOADS)
    for name, *_ in dco.LOADS:
        for side in "pn":
            assert any(line.startswith(f"xc_load_{name}_{side} out{side} ") for line in lines)
            assert any(line.startswith(f"xr_load_{name}_{side} load_{name}_{side} 0 ") for line in lines)


def test_prop_code_is_a_mask():
    levels = dco.code_levels(tail=0, coarse=0, fine=0, sub=0, prop=0b0100)
    assert [levels[f"prop{unit}"] for unit in range(4)] == [0, 0, 1, 0]


def test_lead_moves_a_bench_ahead(monkeypatch):
    monkeypatch.delenv(spice.LEAD_VARIABLE, raising=False)
    assert spice.lead() == 0
    spice.set_lead(900)
    assert spice.lead() == 900
    monkeypatch.setenv(spice.LEAD_VARIABLE, "soon")
    with pytest.raises(spice.SimulationError):
        spice.lead()
    monkeypatch.delenv(spice.LEAD_VARIABLE)


def test_half_the_cores_side_by_side(monkeypatch):
    for count, expected in ((8, 4), (2, 1), (1, 1)):
        monkeypatch.setattr(spice, "cores", lambda count=count: count)
        assert spice.side_by_side() == expected

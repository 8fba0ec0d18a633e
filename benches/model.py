#!/usr/bin/env python3
# ============================================================================
# model.py   DCO and detector figures, then the loop model
# ============================================================================

import argparse
import json
import math
import os
import re
import resource
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from hacpll import measure, model, spice, trip  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
STEP         = 8e-12           # differences only; see the note at step_windows
LOOP_STEP    = 4e-12           # the loop benches' maximum step, for the figures the loop takes
KICK         = 0.8             # initial differential offset of the tank, V
START        = 20e-9           # DCO start and the limiter gates' evening out
EDGE         = 50e-12          # code line source edge
LINE_RSOURCE = 200             # ohm, code line source into its kit buffer
LOAD_PER_SIDE = "76f"          # div2_cml 54 fF, clkbuf 15 fF and peakdet 6.5 fF inputs at 5 GHz

SEEDS        = tuple(range(1, 11))

# windows: settle after the code change, then measure
SETTLE       = 8e-9            # six time constants of the bank nodes
SPAN         = 2.5e-9
FIRST_SETTLE = 20e-9           # after START, before the first step window
JUMP_SETTLE  = 30e-9           # after a jump of many fine cells on one shared line buffer
BAND_SETTLE  = 4e-9
BAND_SPAN    = 3e-9

TAIL_CODES   = (63, 56, 48, 40, 32, 24, 16)   # downward: a noiseless DCO that dies never restarts
TAIL_SETTLE  = 3e-9
TAIL_SPAN    = 3e-9

# model runs
PHASES       = np.linspace(-0.3e-9, 0.3e-9, 7)    # fb against ref at the first edge after the restart
RESIDUALS    = np.linspace(-3e6, 3e6, 7)          # band search hand-over error
FRACTIONS    = np.arange(16) / 16                 # lock point across a carry, in sub LSB
START_PHASES = np.linspace(-1e-12, 1e-12, 17)     # about the detector offset, for the limit cycle
REFERENCE_FLOOR = -150                            # dBc/Hz, the reference the system assumes
START_LIMIT  = 8192                               # reference cycles a start may take to lock
UNLOCKED_LISTED = 8

# The DCO's noise is measured only at typical, so the noisy starts at the
# other corners take the phase noise row's limit, -100 dBc/Hz at 1 MHz, with
# the flicker corner the typical run measured on the first core.
DCO_NOISE_LIMIT = (-100.0, 443e3)
JITTER_CYCLES = 2 ** 18
SPUR_CYCLES  = 2 ** 13


class BenchError(RuntimeError):
    pass


# ============================================================================
# Header for one mismatch seed
# ============================================================================

LIB = re.compile(r"^(\s*\.lib\s+\S+\s+)(mos|res|cap)_(\w+)(\s*)$", re.I)
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*\S+\s*$", re.I)


def mismatch_header(text, seed):
    """The corner's header with its mos, res and cap sections swapped for the kit's
    _mismatch sections and .option seed set to the seed."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise BenchError(f"mismatch seed {seed!r}: a positive integer")
    found = {"mos": 0, "res": 0, "cap": 0, "seed": 0}
    lines = []
    for line in text.splitlines():
        match = LIB.match(line)
        if match:
            kind, corner = match[2].lower(), match[3]
            if corner.endswith(("_mismatch", "_stat")):
                raise BenchError(f"header already holds a statistical section: {line.strip()}")
            line = f"{match[1]}{kind}_{corner}_mismatch"
            found[kind] += 1
        elif SEED.match(line):
            line = f".option seed={seed}"
            found["seed"] += 1
        lines.append(line)
    missing = [kind for kind, count in found.items() if count == 0]
    if missing:
        raise BenchError(f"header has no {', '.join(missing)} line to take the mismatch seed")
    return "\n".join(lines) + "\n"


# ============================================================================
# DCO decks
# ============================================================================

@dataclass(frozen=True)
class Window:
    label:  str
    coarse: int
    fine:   int
    sub:    int
    prop:   int = 0
    settle: float = SETTLE
    span:   float = SPAN


def pin_levels(tail, window):
    levels = {}
    levels.update({f"tail{bit}": (tail >> bit) & 1 for bit in range(6)})
    levels.update({f"coarse{bit}": (window.coarse >> bit) & 1 for bit in range(5)})
    levels.update({f"fine{cell}": int(cell < window.fine) for cell in range(32)})
    levels.update({f"sub{bit}": (window.sub >> bit) & 1 for bit in range(4)})
    levels.update({f"prop{unit}": int(unit < window.prop) for unit in range(4)})
    return levels


def schedule_times(windows):
    """Start of each window; the first starts at 0, the DCO's start."""
    starts, time = [], 0.0
    for index, window in enumerate(windows):
        starts.append(time)
        time += (START if index == 0 else 0.0) + window.settle + window.span
    return starts, time


def dco_deck(windows, tail, data, step=STEP):
    """DCO with its coil and loads, its code lines stepped through the windows by kit buffers."""
    starts, stop = schedule_times(windows)
    pins = list(pin_levels(tail, windows[0]))
    waves = {pin: tuple(pin_levels(tail, window)[pin] for window in windows) for pin in pins}

    lines = [
        "* supplies",
        "vdd  vdd  0 {vdd}",
        "",
        "* 50 uA from a PMOS mirror, the bias block's output device",
        "iref   bias_ref 0 50u",
        "xm_ref bias_ref bias_ref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2",
        "xm_out ibias_dco bias_ref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2",
        "cw_ibias ibias_dco 0 20f",
        "",
        "* code lines: lines with one waveform share a kit buffer",
    ]
    nets, groups = {}, {}
    for pin in pins:
        wave = waves[pin]
        if wave not in groups:
            group = f"line{len(groups)}"
            groups[wave] = group
            points = [f"0 {{{wave[0]}*vdd}}"]
            for start, before, after in zip(starts[1:], wave, wave[1:]):
                if after != before:
                    points += [f"{start:.5e} {{{before}*vdd}}", f"{start + EDGE:.5e} {{{after}*vdd}}"]
            lines.append(f"v{group} {group}_src 0 pwl({' '.join(points)})")
            lines.append(f"r{group} {group}_src {group}_in {LINE_RSOURCE}")
            lines.append(f"xbuf_{group} {group} {group}_in vdd 0 sg13g2_buf_1")
        nets[pin] = groups[wave]
    code_nets = " ".join(nets[pin] for pin in pins)

    lines += [
        "",
        "* DCO and the input capacitance of div2_cml, clkbuf and peakdet",
        "xcoil outp outn vdd coil",
        f"xdut  outp outn ibias_dco {code_nets} vdd 0 dco_core",
        f"cload_p outp 0 {LOAD_PER_SIDE}",
        f"cload_n outn 0 {LOAD_PER_SIDE}",
        "",
        f".ic v(outp)={{vdd+{KICK / 2}}} v(outn)={{vdd-{KICK / 2}}}",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data} v(outp) v(outn)",
        ".endc",
    ]
    return "\n".join(lines), starts, stop


def run_deck(folder, name, header, body, title):
    """One ngspice run in folder with its own header text. Any error raises."""
    netlist = spice.environment()["SIGNOFF_NETLIST"]
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{header}\n.include \"{netlist}\"\n.include \"{spice.stdcells()}\"\n{body}\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = spice.ngspice(deck)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = [line for line in text.splitlines() if spice.ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{deck}: ngspice failed (exit {done.returncode}): {bad[:2]}; see {name}.log")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def cpu_seconds():
    """CPU time of this process and of the children it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def window_frequencies(wave, windows, starts):
    """Frequency of the differential tank voltage in the measured span of every window,
    from a least-squares line through its rising zero crossings."""
    time = wave["time"]
    value = wave["v(outp)"] - wave["v(outn)"]
    edges = measure.crossings_smooth(time, value, 0.0, "rise")
    result = {}
    for index, (window, start) in enumerate(zip(windows, starts)):
        begin = start + (START if index == 0 else 0.0) + window.settle
        inside = edges[(edges >= begin) & (edges <= begin + window.span)]
        result[window.label] = crossing_frequency(inside, window.label)
    return result


def crossing_frequency(edges, label="window"):
    """1 / period of a least-squares line through consecutive crossing times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8:
        raise BenchError(f"{label}: {edges.size} tank cycles, the DCO did not run")
    periods = np.diff(edges)
    if np.any(periods <= 0) or periods.max() > 1.5 * periods.min():
        raise BenchError(f"{label}: crossings are not one a cycle")
    count = np.arange(edges.size)
    slope = np.polyfit(count, edges, 1)[0]
    return 1 / slope


def window_swings(wave, windows, starts):
    """Mean differential peak in the measured span of every window."""
    result = {}
    for index, (window, start) in enumerate(zip(windows, starts)):
        begin = start + (START if index == 0 else 0.0) + window.settle
        result[window.label] = measure.swing(wave["time"], wave["v(outp)"], wave["v(outn)"],
                                             begin, begin + window.span)
    return result


def simulate(folder, name, header, windows, tail, step):
    data = f"{name}.dat"
    body, starts, _ = dco_deck(windows, tail, data, step)
    spent = run_deck(folder, name, header, body, f"model bench {name}")
    wave = measure.read_wrdata(folder / data, ["v(outp)", "v(outn)"])
    (folder / data).unlink()
    return wave, starts, spent


# ============================================================================
# DCO figures
# ============================================================================

def tail_trim(folder, header, target_v, step):
    """Tail code whose swing meets the target, from one run stepping the code downward.

    The product's SAR ends on the lowest code whose swing passes the target,
    which the sweep finds between its points by linear interpolation; a
    plateau below the target ends at the top code, as the SAR would."""
    windows = [Window(f"tail{code}", 16, 16, 0, settle=TAIL_SETTLE, span=TAIL_SPAN) for code in TAIL_CODES]
    data = "tail.dat"
    body, starts, _ = dco_deck(windows, TAIL_CODES[0], data, step)
    spent = run_deck(folder, "tail", header, step_tail(body, starts), "model bench tail sweep")
    wave = measure.read_wrdata(folder / data, ["v(outp)", "v(outn)"])
    (folder / data).unlink()
    found = window_swings(wave, windows, starts)
    swings = [found[f"tail{code}"] for code in TAIL_CODES]
    return tail_from_sweep(TAIL_CODES, swings, target_v), swings, spent


def step_tail(body, starts):
    """The deck with its static tail lines replaced by one stepped source a bit."""
    result = []
    for line in body.splitlines():
        if line.startswith("xdut "):
            words = line.split()
            words[4:10] = [f"tailbit{bit}" for bit in range(6)]
            line = " ".join(words)
            for bit in range(6):
                points = [f"0 {{{(TAIL_CODES[0] >> bit) & 1}*vdd}}"]
                for start, before, after in zip(starts[1:], TAIL_CODES, TAIL_CODES[1:]):
                    old, new = (before >> bit) & 1, (after >> bit) & 1
                    if old != new:
                        points += [f"{start:.5e} {{{old}*vdd}}", f"{start + EDGE:.5e} {{{new}*vdd}}"]
                result.append(f"vtail{bit} tailbit{bit}_src 0 pwl({' '.join(points)})")
                result.append(f"rtail{bit} tailbit{bit}_src tailbit{bit}_in {LINE_RSOURCE}")
                result.append(f"xbuf_tail{bit} tailbit{bit} tailbit{bit}_in vdd 0 sg13g2_buf_1")
        result.append(line)
    return "\n".join(result)


def tail_from_sweep(codes, swings, target_v):
    """Lowest code whose swing reaches the target, interpolated between swept codes."""
    codes, swings = list(codes), list(swings)
    if len(codes) != len(swings) or len(codes) < 2:
        raise BenchError("tail sweep: codes and swings do not match")
    order = np.argsort(codes)
    codes, swings = [codes[index] for index in order], [swings[index] for index in order]
    if not all(np.isfinite(swings)) or min(swings) <= 0:
        raise BenchError(f"tail sweep: swings {swings} are not all above zero")
    if swings[0] >= target_v:
        return codes[0]
    for (low, high), (below, above) in zip(zip(codes, codes[1:]), zip(swings, swings[1:])):
        if above >= target_v > below:
            return int(math.ceil(low + (target_v - below) * (high - low) / (above - below)))
    return codes[-1]


def step_windows(coarse, codes=model.CARRY_CODES):
    """Code points of one seed, each group in palindromic order about its centre.

    Each group A B C B' A' (with P, a prop unit, at the centre of the fine 16
    group) takes every difference between windows placed symmetrically about
    one centre, so a linear drift cancels; drift_hz (A' less A) shows what is
    left. After a code step the bank nodes return to vbank with a 1.3 ns time
    constant, and a step of 15 sub fingers leaves about 0.27 MHz to settle,
    so SETTLE is 8 ns. A jump of 16 fine cells shares one kit buffer and
    slews for about 12 ns. At typical without mismatch these windows read
    the carry errors and the prop step within 0.0032 MHz of 10 ns windows
    after 15 ns settles. Settles of 2 ns read the carries about 0.01 MHz
    high. The crossings are read through a polynomial, because a straight
    line between 8 ps samples gives a ripple of about 0.04 MHz in 2.5 ns
    windows that beats with the step grid. Differences are taken at an 8 ps
    step, where they agree with 4 ps within about 2 kHz; the absolute
    frequency reads about 20 MHz low, as trap's square law gives."""
    windows = []
    for code in codes:
        settle = JUMP_SETTLE if windows else FIRST_SETTLE
        below, top, above = (code, 0), (code, 15), (code + 1, 0)
        if code == 16:
            group, middle = [("A", below), ("B", top), ("C", above)], [("P", above)]
        else:
            group, middle = [("A", below), ("B", top)], [("C", above)]
        order = group + middle + [(name + "'", codes) for name, codes in reversed(group)]
        for position, (name, (fine, sub)) in enumerate(order):
            windows.append(Window(f"f{code}{name}", coarse, fine, sub, prop=int(name == "P"),
                                  settle=settle if position == 0 else SETTLE))
    return windows


def bank_steps(frequencies):
    """Mean sub LSB, fine step and real carry error at each carry code, and the prop step."""
    result = {}
    for code in model.CARRY_CODES:
        level = {name: (frequencies[f"f{code}{name}"] + frequencies.get(f"f{code}{name}'", frequencies[f"f{code}{name}"])) / 2
                 for name in "ABC"}
        sub = (level["B"] - level["A"]) / 15
        result[f"sub_step_{code}_hz"] = sub
        result[f"fine_step_{code}_hz"] = level["C"] - level["A"]
        result[f"carry_error_{code}_hz"] = level["C"] - level["B"] - sub
        result[f"drift_{code}_hz"] = frequencies[f"f{code}A'"] - frequencies[f"f{code}A"]
        if code == 16:
            result["prop_step_hz"] = frequencies["f16P"] - level["C"]
    for name, value in result.items():
        if name.startswith(("sub_step", "fine_step", "prop_step")) and not value > 0:
            raise BenchError(f"{name} is {value / 1e6:.4f} MHz, not a bank step")
    return result


BAND_BITS = (0, 1, 2, 4, 8, 16, 31, 15, 17)


def band_windows(codes):
    return [Window(f"c{code}", code, 0, 0, settle=BAND_SETTLE, span=BAND_SPAN) for code in codes]


def band_fit(frequencies):
    """All 32 bands at fine 0 from the single-bit codes.

    The coarse bits are independent capacitors, so 1/f^2 falls by one fixed
    amount for each bit set. Codes 15, 17 and 31 check the sum and give the
    fit's error."""
    inverse = {code: 1 / frequencies[f"c{code}"] ** 2 for code in BAND_BITS}
    weights = [inverse[0] - inverse[1 << bit] for bit in range(5)]
    bands = []
    for code in range(model.BANDS):
        value = inverse[0] - sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
        if value <= 0:
            raise BenchError("band fit: coarse weights exceed the tank")
        bands.append(1 / math.sqrt(value))
    error = max(abs(bands[code] - frequencies[f"c{code}"]) for code in (15, 17, 31))
    return bands, error


def nominal_band(bands, fine_hz):
    """The band whose middle fine code lies nearest 5 GHz."""
    return int(np.argmin([abs(f + 16 * fine_hz - model.F_TARGET) for f in bands]))


# ============================================================================
# Detector and DCO noise from the other benches' measures
# ============================================================================

def detector_offset_s(folder, header, seed):
    try:
        from hacpll import detector
    except ImportError as error:
        raise BenchError(f"detector offset: hacpll.detector is not there ({error})") from error
    netlist = spice.environment()["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)
    value = detector.offset_ps(folder, header, netlist, seed)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"detector offset for seed {seed}: {value!r}")
    return value * 1e-12


def detector_noise_s(folder, header):
    try:
        from hacpll import detector
    except ImportError as error:
        raise BenchError(f"detector noise: hacpll.detector is not there ({error})") from error
    if not hasattr(detector, "noise_ps"):
        raise BenchError("detector noise: hacpll.detector has no noise_ps estimate")
    netlist = spice.environment()["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)
    value = detector.noise_ps(folder, header, netlist)
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BenchError(f"detector noise: {value!r}")
    return value * 1e-12


def dco_noise(folder):
    try:
        import pn
    except ImportError as error:
        raise BenchError(f"DCO noise: benches/pn.py is not there ({error})") from error
    folder.mkdir(parents=True, exist_ok=True)
    figures = pn.measure(folder)
    level, corner, swing = figures.get("pn_1mhz_dbc"), figures.get("corner_hz"), figures.get("swing_v")
    for name, value in (("pn_1mhz_dbc", level), ("corner_hz", corner), ("swing_v", swing)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"DCO noise: pn.measure gave {name} = {value!r}")
    return (float(level), float(corner)), float(swing)


def edge_module():
    try:
        from hacpll import edge_noise
    except ImportError as error:
        raise BenchError(f"edge noise: hacpll.edge_noise is not there ({error})") from error
    return edge_noise


def edge_noise_s(folder, header, swing):
    """Estimated rms timing noise of the fb edge (div2_cml and div16_tspc) and of
    the clk_out edge (clkbuf), driven at the DCO swing of the pn run."""
    edge_noise = edge_module()
    netlist = spice.environment()["SIGNOFF_NETLIST"]
    found = []
    for block in (edge_noise.DIVIDERS, edge_noise.CLKBUF):
        value = edge_noise.edge_noise(folder / block.name, header, netlist, block, swing)[0]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BenchError(f"{block.name} edge noise: {value!r}")
        found.append(float(value))
    return tuple(found)


# ============================================================================
# Measurements of one corner
# ============================================================================

def seed_tag(seed):
    return "nominal" if seed is None else f"seed{seed}"


def steps_run(folder, header, seed, coarse, tail, step, codes=model.CARRY_CODES, name=None):
    """Window frequencies of one seed's carry groups in one run; runs in a worker."""
    os.environ["SIGNOFF_DIR"] = str(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = header if seed is None else mismatch_header(header, seed)
    windows = step_windows(coarse, codes)
    wave, starts, spent = simulate(folder, name or f"steps_{seed_tag(seed)}", text, windows, tail, step)
    return window_frequencies(wave, windows, starts), spent


def offset_run(folder, header, seed):
    """The detector offset of one seed and its CPU seconds; runs in a worker."""
    os.environ["SIGNOFF_DIR"] = str(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = cpu_seconds()
    return detector_offset_s(folder / f"bbpd_{seed_tag(seed)}", header, seed), cpu_seconds() - began


def seed_run(folder, header, seed, coarse, tail, step):
    """Bank steps and detector offset of one mismatch seed; runs in a worker."""
    frequencies, spent = steps_run(folder, header, seed, coarse, tail, step)
    steps = bank_steps(frequencies)
    offset, detector_seconds = offset_run(folder, header, seed)
    return dict(seed=seed, steps=steps, offset_s=offset, frequencies=frequencies,
                dco_seconds=spent, detector_seconds=detector_seconds)


def split_seed_run(folder, header, seed, coarse, tail, step, pool):
    """seed_run with each carry code's windows and the detector offset in runs
    side by side, each group after the DCO's own start, in about the time of
    the longest group (the carry at 16 with the prop unit, 105.5 of 254.5 ns)."""
    groups = [pool.submit(steps_run, folder, header, seed, coarse, tail, step, (code,),
                          f"steps_{seed_tag(seed)}_code{code}") for code in model.CARRY_CODES]
    offset = pool.submit(offset_run, folder, header, seed)
    frequencies, spent = {}, 0.0
    for job in groups:
        found, seconds = job.result()
        frequencies.update(found)
        spent += seconds
    offset_s, detector_seconds = offset.result()
    return dict(seed=seed, steps=bank_steps(frequencies), offset_s=offset_s, frequencies=frequencies,
                dco_seconds=spent, detector_seconds=detector_seconds)


def band_run(folder, header, codes, tail, tag, step):
    os.environ["SIGNOFF_DIR"] = str(folder)
    windows = band_windows(codes)
    wave, starts, spent = simulate(folder, f"bands_{tag}", header, windows, tail, step)
    return window_frequencies(wave, windows, starts), spent


def measure_corner(folder, header, seeds, pool, step=STEP, split=False):
    """Tail, bands, and the steps and offset of each seed (None: no mismatch).
    With split, each seed's carry groups run side by side (split_seed_run),
    for a bench whose later runs wait on these."""
    target = trip.level(model.registers()["amp_target"])
    tail, swings, tail_seconds = tail_trim(folder, header, target, step)
    print(f"tail_target_v = {target:.3f}")
    for code, value in zip(TAIL_CODES, swings):
        print(f"tail_sweep_{code}_v = {value:.4f}")
    print(f"tail_code = {tail}")

    halves = (BAND_BITS[:5], BAND_BITS[5:])
    band_jobs = [pool.submit(band_run, folder, header, codes, tail, f"part{index}", step)
                 for index, codes in enumerate(halves)]
    frequencies, band_seconds = {}, 0.0
    for job in band_jobs:
        found, spent = job.result()
        frequencies.update(found)
        band_seconds += spent
    bands, fit_error = band_fit(frequencies)
    coarse = nominal_band(bands, 2.0e6)

    if split:
        results = [split_seed_run(folder / seed_tag(seed), header, seed, coarse, tail, step, pool) for seed in seeds]
    else:
        seed_jobs = [pool.submit(seed_run, folder / seed_tag(seed), header, seed, coarse, tail, step)
                     for seed in seeds]
        results = [job.result() for job in seed_jobs]
    spent = dict(tail=tail_seconds, bands=band_seconds,
                 dco=sum(result["dco_seconds"] for result in results),
                 detector=sum(result["detector_seconds"] for result in results))
    swing = float(np.interp(tail, sorted(TAIL_CODES), [s for _, s in sorted(zip(TAIL_CODES, swings))]))
    return dict(tail=tail, swing=swing, bands=bands, band_error=fit_error, coarse=coarse, seeds=results,
                seconds=spent)


def params_for(measured, result, detector_noise=0.0, pn=(-110.0, 0.0), divider_noise=0.0):
    steps = result["steps"]
    bands = measured["bands"]
    return model.Params(
        f_base_hz=bands[0], band_hz=tuple(f - bands[0] for f in bands),
        fine_step_hz=steps["fine_step_16_hz"], sub_step_hz=steps["sub_step_16_hz"],
        prop_step_hz=steps["prop_step_hz"],
        carry_error_hz=tuple(steps[f"carry_error_{code}_hz"] for code in model.CARRY_CODES),
        offset_s=result["offset_s"], detector_noise_s=detector_noise, divider_noise_s=divider_noise,
        pn_1mhz_dbc=pn[0], pn_corner_hz=pn[1], step_at_hz=bands[measured["coarse"]],
        sub_steps_hz=tuple(steps[f"sub_step_{code}_hz"] for code in model.CARRY_CODES))


def print_measured(measured):
    print(f"coarse_code = {measured['coarse']}")
    print(f"band_fit_error_mhz = {measured['band_error'] / 1e6:.4f}")
    for code, value in enumerate(measured["bands"]):
        print(f"band_{code}_ghz = {value / 1e9:.6f}")
    for result in measured["seeds"]:
        tag = "nominal" if result["seed"] is None else f"seed{result['seed']}"
        for name, value in result["steps"].items():
            print(f"{tag}_{name.replace('_hz', '_mhz')} = {value / 1e6:.5f}")
        print(f"{tag}_offset_ps = {result['offset_s'] * 1e12:.4f}")


# ============================================================================
# Model figures
# ============================================================================

def in_slot(function, *args, **keywords):
    """A model job run in one of the shared slots, so that the Python work of a
    sign-off run stays within the cores beside the ngspice runs."""
    with spice.slot(until=spice.deadline() - spice.MARGIN):
        return function(*args, **keywords)


def carry_runs(params, code):
    """Noiseless tracking runs resting on one measured carry, over lock points and start phases.

    Every fraction and start phase of the grid runs side by side in
    model.limit_cycles, which is the same run as model.limit_cycle."""
    rest = code * model.SUB_STEPS + 15
    samples, losses = model.limit_cycles(params, rest, FRACTIONS, params.offset_s + np.asarray(START_PHASES),
                                         cycles=SPUR_CYCLES, settle=4096, coarse=_coarse(params))
    runs = []
    for row, fraction in enumerate(FRACTIONS):
        for column, phase in enumerate(START_PHASES):
            trace = samples[row, column]
            spur, where = model.largest_spur(model.quarter_samples(trace), 4 * model.F_REF)
            runs.append(dict(code=code, fraction=float(fraction), phase_s=float(phase),
                             pp_s=model.peak_to_peak(trace), spur_dbc=spur, spur_hz=where,
                             losses=int(losses[row, column])))
    return runs


def _coarse(params):
    return int(np.argmin([abs(params.f_base_hz + band - params.step_at_hz) for band in params.band_hz]))


def random_jitter(params, seed, floor=None, rest=(16 * 16 + 8, 0.5)):
    """Integrated jitter of a noisy tracking run, 10 kHz to 40 MHz."""
    samples, rms = loop_jitter(params, seed, floor, rest)
    write_jitter(samples, seed, floor, rest, rms)
    return rms


def paired_jitter(params, seed, rest):
    """Integrated jitter of random_jitter's run with the reference silent and no
    spectrum written, the pair of a run that differs in one source. Each source
    draws from its own stream, so the others draw the same values in both."""
    return loop_jitter(params, seed, None, rest)[1]


def loop_jitter(params, seed, floor, rest):
    regs = dict(start_gear=1)
    coarse = _coarse(params)
    placed = model.place(params, coarse, rest[0], 0.5, fraction=rest[1])
    loop = model.Loop(placed, regs, coarse=coarse, code=rest[0], phase_s=0.0, tracking=True,
                      seed=seed, noise=True, reference_floor_dbc=floor)
    trace = loop.run(4096 + JITTER_CYCLES)
    samples = np.asarray(trace.excess[-2 * JITTER_CYCLES:])
    return samples, model.integrated_jitter(samples, 2 * model.F_REF)


def write_jitter(samples, seed, floor, rest, rms, bins=160):
    """The run's phase error spectrum in log bins, for the datasheet's jitter plot."""
    frequency, density = model._welch(samples, 2 * model.F_REF, 2 ** 17)
    edges = np.geomspace(frequency[1], frequency[-1] * (1 + 1e-9), bins + 1)
    which = np.digitize(frequency[1:], edges) - 1
    kept = [index for index in range(bins) if np.any(which == index)]
    data = dict(corner=spice.corner(), seed=seed, reference_floor_dbc=floor, rest_code=int(rest[0]),
                rest_fraction=float(rest[1]), rj_s=rms, band_hz=[10e3, 40e6], carrier_hz=model.F_TARGET,
                frequency_hz=[float(np.mean(frequency[1:][which == index])) for index in kept],
                density_s2_hz=[float(np.mean(density[1:][which == index])) for index in kept])
    (spice.environment()["SIGNOFF_DIR"] / f"jitter_seed{seed}.json").write_text(json.dumps(data) + "\n")


def cold_start_grid(params, noise=False, seed=1, phases=None):
    coarse = _coarse(params)
    results = []
    for phase in PHASES if phases is None else phases:
        for residual in RESIDUALS:
            results.append(model.cold_start(params, float(phase), float(residual), coarse=coarse,
                                            code=16 * 16 + 8, noise=noise, seed=seed, limit=START_LIMIT))
    return results


class _Serial:
    """Runs a job at once, where model_figures is given no pool."""

    class _Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value

    def submit(self, function, *args, **keywords):
        return self._Done(function(*args, **keywords))


def model_figures(measured, noise=None, jitter=True, pool=None):
    """Limit cycle, spurs, cold start and, with noise figures, the noisy starts and
    (with jitter) random jitter."""
    if pool is None:
        pool = _Serial()
        submit = pool.submit
    else:
        def submit(function, *args, **keywords):
            return pool.submit(in_slot, function, *args, **keywords)
    figures = {}
    worst_cycle, worst_spur, starts, losses = None, None, [], 0
    cycle_jobs, start_jobs = [], []
    for result in measured["seeds"]:
        params = params_for(measured, result)
        cycle_jobs += [(result["seed"], submit(carry_runs, params, code)) for code in model.CARRY_CODES]
        start_jobs.append((result["seed"], submit(cold_start_grid, params)))
    for seed, job in cycle_jobs:
        for run in job.result():
            run["seed"] = seed
            losses += run["losses"]
            if worst_cycle is None or run["pp_s"] > worst_cycle["pp_s"]:
                worst_cycle = run
            if worst_spur is None or run["spur_dbc"] > worst_spur["spur_dbc"]:
                worst_spur = run
    for seed, job in start_jobs:
        for start in job.result():
            start["seed"] = seed
            starts.append(start)

    # the loop rule K_I (D + 2) <= prop half-step, at the reset gains, worst seed
    every = [params_for(measured, result) for result in measured["seeds"]]
    figures["stability_acq_ratio"] = max(model.stability_ratio(params) for params in every)
    figures["stability_trk_ratio"] = max(model.stability_ratio(params, tracking=True) for params in every)
    figures["tracking_losses"] = losses
    figures["limit_cycle_runs"] = len(cycle_jobs) * len(FRACTIONS) * len(START_PHASES)
    figures["dj_pp_ps"] = worst_cycle["pp_s"] * 1e12
    figures["dj_worst_seed"] = worst_cycle["seed"]
    figures["dj_worst_carry_code"] = worst_cycle["code"]
    figures["dj_worst_fraction"] = worst_cycle["fraction"]
    figures["dj_worst_phase_ps"] = worst_cycle["phase_s"] * 1e12
    figures["spur_dbc"] = worst_spur["spur_dbc"]
    figures["spur_mhz"] = worst_spur["spur_hz"] / 1e6
    figures["spur_worst_seed"] = worst_spur["seed"]
    figures["spur_worst_carry_code"] = worst_spur["code"]
    figures["spur_worst_fraction"] = worst_spur["fraction"]
    figures["spur_worst_phase_ps"] = worst_spur["phase_s"] * 1e12

    if noise is not None:
        detector_noise, pn, *edges = noise
        divider_noise, clkbuf_noise = edges if edges else (0.0, None)
        worst = next(r for r in measured["seeds"] if r["seed"] == worst_cycle["seed"])
        noisy = params_for(measured, worst, detector_noise, pn, divider_noise)
        noisy_jobs = [submit(cold_start_grid, noisy, True, 7, [phase]) for phase in PHASES]
    if noise is not None and jitter:
        # at the middle code and resting on the worst carry; the larger is the figure
        rests = {"middle": (16 * model.SUB_STEPS + 8, 0.5),
                 "carry": (worst_cycle["code"] * model.SUB_STEPS + 15, worst_cycle["fraction"])}
        jitter_jobs = {name: submit(random_jitter, noisy, 11 + index, rest=rest)
                       for index, (name, rest) in enumerate(rests.items())}
        found = {name: job.result() for name, job in jitter_jobs.items()}
        worst_rest = max(found, key=found.get)
        worst_seed = 11 + list(rests).index(worst_rest)
        pair = (submit(random_jitter, noisy, 13, floor=REFERENCE_FLOOR, rest=rests[worst_rest]),
                submit(paired_jitter, noisy, 13, rests[worst_rest]),
                submit(paired_jitter, noisy.replace(divider_noise_s=0.0), worst_seed, rests[worst_rest]))
        with_floor, without_floor, without_dividers = (job.result() for job in pair)

        # clkbuf's noise lies outside the loop: its in-band share adds in power
        # to the loop's integrated jitter, rj^2 = rj_loop^2 + sigma_band^2
        if clkbuf_noise is None:
            raise BenchError("random jitter needs the clock buffer's edge noise")
        buffer = edge_module().in_band(clkbuf_noise)
        figures["rj_middle_ps"] = math.hypot(found["middle"], buffer) * 1e12
        figures["rj_carry_ps"] = math.hypot(found["carry"], buffer) * 1e12
        figures["rj_without_clkbuf_ps"] = found[worst_rest] * 1e12
        figures["rj_without_edges_ps"] = without_dividers * 1e12
        figures["rj_clkbuf_in_band_ps"] = buffer * 1e12
        figures["rj_ps"] = math.hypot(found[worst_rest], buffer) * 1e12
        figures["rj_with_reference_ps"] = math.hypot(with_floor, buffer) * 1e12

        # the reference's part alone, from one seed with the floor and without it
        figures["rj_reference_pair_ps"] = without_floor * 1e12
        figures["rj_reference_share_ps"] = math.sqrt(max(with_floor ** 2 - without_floor ** 2, 0.0)) * 1e12
    if noise is not None:
        for job in noisy_jobs:
            for start in job.result():
                start["seed"] = worst["seed"]
                start["noise"] = True
                starts.append(start)

    unlocked = [start for start in starts if not start["locked"]]
    figures["cold_start_runs"] = len(starts)
    figures["cold_start_unlocked"] = len(unlocked)
    figures["cold_start_acq_timeouts"] = sum(bool(start["acq_timeout"]) for start in starts)
    figures["false_locks"] = sum(bool(start["false_lock"]) for start in starts)
    booked = model.fixed_phases()
    for name, clocks in booked.items():
        figures[f"booked_{name}_us"] = clocks * model.T_CTRL * 1e6
    for index, start in enumerate(unlocked[:UNLOCKED_LISTED]):
        figures[f"unlocked_{index}_phase_ns"] = start["phase_s"] * 1e9
        figures[f"unlocked_{index}_residual_mhz"] = start["residual_hz"] / 1e6
        figures[f"unlocked_{index}_noise"] = int(bool(start.get("noise")))
        figures[f"unlocked_{index}_seed"] = start["seed"]
        figures[f"unlocked_{index}_acq_timeout"] = int(bool(start["acq_timeout"]))
    booked_s = sum(booked.values()) * model.T_CTRL
    if unlocked:
        # A start that never locks, or on which the acquisition limit fires
        # and calibration restarts, has no lock time. The figure is the end of
        # the longest run allowed, a lower bound that fails the row (START_LIMIT
        # alone is 52.4 us), and the unlocked starts are listed above.
        figures["lock_us"] = (booked_s + START_LIMIT * model.T_REF) * 1e6
        figures["lock_is_bound"] = 1
    else:
        slowest = max(starts, key=lambda start: start["lock_s"])
        figures["lock_us"] = slowest["lock_s"] * 1e6
        figures["lock_is_bound"] = 0
        figures["lock_worst_phase_ns"] = slowest["phase_s"] * 1e9
        figures["lock_worst_residual_mhz"] = slowest["residual_hz"] / 1e6
        figures["lock_worst_cycles"] = slowest["lock_cycle"]
        figures["lock_worst_seed"] = slowest["seed"]
    return figures


# ============================================================================
# Modes
# ============================================================================

def mode_model(folder, header):
    began = clock.time()
    corner = spice.corner()
    with ProcessPoolExecutor(max_workers=spice.workers()) as pool:
        measured = measure_corner(folder, header, SEEDS, pool)
        detector = pool.submit(detector_noise_s, folder / "bbpd_noise", header)
        dco = pool.submit(dco_noise, folder / "pn") if corner == "typical" else None

        # Random jitter is judged at typical alone, so the dividers' and
        # clkbuf's noise is estimated there, at the swing the pn run trimmed to.
        pn, edges, swing = DCO_NOISE_LIMIT, (0.0, None), None
        if dco is not None:
            pn, swing = dco.result()
            edges = pool.submit(edge_noise_s, folder / "edges", header, swing).result()
        noise = (detector.result(), pn, *edges)
    print_measured(measured)
    print(f"detector_noise_ps = {noise[0] * 1e12:.4f}")
    print(f"dco_pn_1mhz_dbc = {noise[1][0]:.2f}")
    print(f"dco_pn_corner_hz = {noise[1][1]:.4g}")
    print(f"dco_pn_measured = {int(dco is not None)}")
    if edges[1] is not None:
        print(f"edge_drive_swing_v = {swing:.4f}")
        print(f"divider_noise_ps = {edges[0] * 1e12:.4f}")
        print(f"clkbuf_noise_ps = {edges[1] * 1e12:.4f}")
    print(f"edge_noise_measured = {int(edges[1] is not None)}")
    for name, seconds in measured["seconds"].items():
        print(f"cpu_{name}_s = {seconds:.1f}")

    # the pool's workers count in cpu_seconds once the pool has joined them
    modelled = cpu_seconds()
    with ProcessPoolExecutor(max_workers=spice.workers()) as pool:
        figures = model_figures(measured, noise, jitter=corner == "typical", pool=pool)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_model_s = {cpu_seconds() - modelled:.1f}")
    print(f"wall_s = {clock.time() - began:.1f}")


def mode_loop(folder, header):
    # The fit, the settled start and the ten-cycle runs follow one another,
    # about 15 minutes of runs on a loaded machine, so the bench's runs are
    # served ahead of benches that are further from their limit.
    spice.set_lead(15 * 60)
    try:
        import loop
    except ImportError as error:
        raise BenchError(f"benches/loop.py is not there ({error})") from error
    if not hasattr(loop, "run"):
        raise BenchError("benches/loop.py has no run(fit, folder)")
    with ProcessPoolExecutor(max_workers=spice.workers()) as pool:
        measured = measure_corner(folder, header, (None,), pool, LOOP_STEP, split=True)
    print_measured(measured)
    nominal = measured["seeds"][0]
    params = params_for(measured, nominal)
    fit = dict(f_base_hz=params.f_base_hz, band_hz=params.band_hz, fine_step_hz=params.fine_step_hz,
               sub_step_hz=params.sub_step_hz, prop_step_hz=params.prop_step_hz,
               carry_error_hz=params.carry_error_hz, offset_s=params.offset_s, step_at_hz=params.step_at_hz,
               tail=measured["tail"], swing_v=measured["swing"], coarse=measured["coarse"], step_s=LOOP_STEP)
    try:
        figures = loop.run(fit, folder / "loop")
    except spice.SimulationError as error:
        for name, value in getattr(error, "figures", {}).items():
            print(f"{name} = {value:.6g}")
        raise
    if not isinstance(figures, dict) or not figures:
        raise BenchError(f"loop.run returned {figures!r}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="model and loop benches")
    parser.add_argument("mode", choices=("model", "loop"))
    mode = parser.parse_args().mode
    given = spice.environment()
    folder = given["SIGNOFF_DIR"]
    header = given["SIGNOFF_HEADER"].read_text()
    if mode == "model":
        mode_model(folder, header)
    else:
        mode_loop(folder, header)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

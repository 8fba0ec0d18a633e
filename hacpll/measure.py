# ============================================================================
# hacpll/measure.py   loop figures from ngspice waveforms
# ============================================================================

import math
from pathlib import Path

import numpy as np

REF_PERIOD = 6.4e-9
DIVIDE     = 32
SUB_BITS   = 4
SUB_STEPS  = 2 ** SUB_BITS


class MeasureError(ValueError):
    pass


# ============================================================================
# Waveform files
# ============================================================================

def read_wrdata(path, names):
    """Time and each named vector of an ngspice wrdata file.

    Reads both layouts: a (time, value) pair a vector, as wrdata writes by
    default, or one time column under wr_singlescale. A wr_vecnames header
    must name exactly the vectors asked for.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"vector names must be distinct and given: {names}")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read wrdata file ({error.strerror})") from error
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty wrdata file")

    # optional header
    first = 0
    if not lines[0].split():
        raise MeasureError(f"{path}:1: blank first line")
    if not _is_number(lines[0].split()[0]):
        header = [word.lower() for word in lines[0].split()]
        single = ["time"] + [name.lower() for name in names]
        paired = [word for name in names for word in ("time", name.lower())]
        if header not in (single, paired):
            raise MeasureError(f"{path}: header {header} does not name {names}")
        first = 1
    if first == len(lines):
        raise MeasureError(f"{path}: header without data")

    # layout from the first row
    width = len(lines[first].split())
    if width == 2 * len(names):
        time_columns, value_columns = list(range(0, width, 2)), list(range(1, width, 2))
    elif width == len(names) + 1:
        time_columns, value_columns = [0], list(range(1, width))
    else:
        raise MeasureError(f"{path}:{first + 1}: {width} columns, expected "
                           f"{2 * len(names)} or {len(names) + 1} for {len(names)} vectors")

    # numbers
    try:
        data = np.loadtxt(lines[first:], ndmin=2, comments=None)
    except ValueError:
        raise MeasureError(f"{path}: {_first_fault(lines, first, width)}") from None
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path}:{first + row + 1}: value not finite")

    # one shared, rising time
    time = data[:, 0]
    for column in time_columns[1:]:
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0]) + 1
        raise MeasureError(f"{path}:{first + row + 1}: time goes back "
                           f"({time[row - 1]:.6e} then {time[row]:.6e})")

    # ngspice writes a breakpoint twice; the later row holds the value after it
    kept = np.append(step > 0, True)
    columns = {"time": time[kept]}
    columns.update({name: data[kept, column] for name, column in zip(names, value_columns)})
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _first_fault(lines, first, width):
    for number, line in enumerate(lines[first:], start=first + 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            return f"line {number} has {len(words)} columns, expected {width}"
        for word in words:
            if not _is_number(word):
                return f"line {number} holds {word!r}, not a number"
    return "unreadable numbers"


# ============================================================================
# Edges and frequency
# ============================================================================

def crossings(time, value, level, edge):
    """Times where value passes level, rising or falling, linear between samples."""
    time, value = _trace(time, value)
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start, stop):
    """f = (N - 1) / (t_N - t_1) over the N rising crossings in [start, stop]."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising crossings of {level} V between "
                           f"{start:.4e} s and {stop:.4e} s, need two")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time {time.shape} and value {value.shape} do not match")
    if time.size < 2:
        raise MeasureError("a trace needs two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("trace time does not increase")
    return time, value


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be one list of times")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges hold a time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges are not sorted")
    return edges


# ============================================================================
# Phase error
# ============================================================================

def phase_errors(ref_edges, fb_edges, period=REF_PERIOD):
    """t_fb - t_ref for every reference edge, positive when fb is late.

    Each reference edge owns the window of half a period either side, and
    exactly one fb edge must fall in it. A lost fb edge and an extra one
    (a slip either way) both raise.
    """
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "fb")
    if ref.size == 0:
        raise MeasureError("no reference edges")

    low = np.searchsorted(fb, ref - period / 2, side="left")
    high = np.searchsorted(fb, ref + period / 2, side="left")
    found = high - low
    if np.any(found == 0):
        t = ref[np.flatnonzero(found == 0)[0]]
        raise MeasureError(f"no fb edge within half a period of the reference edge at {t:.4e} s")
    if np.any(found > 1):
        t = ref[np.flatnonzero(found > 1)[0]]
        raise MeasureError(f"{found.max()} fb edges within half a period of the reference edge at {t:.4e} s")
    return fb[low] - ref


def hold_pp(errors, count=16):
    """max - min of the last count phase errors."""
    errors = np.asarray(errors, dtype=float)
    if count < 2:
        raise MeasureError(f"peak-to-peak needs two values, count is {count}")
    if errors.size < count:
        raise MeasureError(f"{errors.size} phase errors, need the last {count}")
    if not np.all(np.isfinite(errors[-count:])):
        raise MeasureError("phase errors hold a value that is not finite")
    return float(np.ptp(errors[-count:]))


# ============================================================================
# Bank codes
# ============================================================================

def code_from_bits(fine_bits, sub_bits):
    """code = 16 x (fine cells at 1) + sub, from bit levels (LSB first)."""
    fine = _bits(fine_bits, "fine")
    sub = _bits(sub_bits, "sub")
    if sub.size != SUB_BITS:
        raise MeasureError(f"{sub.size} sub bits, expected {SUB_BITS}")

    # thermometer fills from fine0 up
    ones = int(fine.sum())
    holes = np.flatnonzero(fine[:ones] == 0)
    if holes.size:
        lows = ", ".join(f"fine{bit}" for bit in holes)
        highs = ", ".join(f"fine{bit}" for bit in np.flatnonzero(fine[ones:]) + ones)
        raise MeasureError(f"fine thermometer has a hole: {lows} at 0 below {highs} at 1")

    return SUB_STEPS * ones + int(sub @ (1 << np.arange(SUB_BITS)))


def code_travel(codes, preset):
    """max |code - preset| over a run, in sub-bank steps."""
    codes = _integers(codes, "codes")
    if codes.size == 0:
        raise MeasureError("no codes")
    return int(np.max(np.abs(codes - int(preset))))


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{name} bits must be one non-empty list")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name} bits must be 0 or 1: {bits.tolist()}")
    return bits.astype(np.int64)


def _integers(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one list")
    if values.dtype.kind not in "iub":
        real = values.astype(float)
        if not np.all(np.isfinite(real)) or np.any(real != np.round(real)):
            raise MeasureError(f"{name} must be whole numbers")
    return values.astype(np.int64)


# ============================================================================
# Swing
# ============================================================================

def swing(time, plus, minus, start, stop):
    """(max - min of plus - minus) / 2 over [start, stop]."""
    time, plus = _trace(time, plus)
    _, minus = _trace(time, minus)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4e} s and {stop:.4e} s")
    difference = plus[inside] - minus[inside]
    return float(difference.max() - difference.min()) / 2


# ============================================================================
# Divider count
# ============================================================================

def dco_cycles_between(dco_edges, fb_edges):
    """DCO rising edges in [t_fb(k), t_fb(k+1)) for every pair of fb edges."""
    dco = _edges(dco_edges, "DCO")
    fb = _edges(fb_edges, "fb")
    if fb.size < 2:
        raise MeasureError(f"{fb.size} fb edges, need two")

    # a DCO trace shorter than the fb span would read as short counts
    if dco.size == 0 or dco[0] > fb[0] or dco[-1] < fb[-1]:
        raise MeasureError("DCO edges do not cover the fb edges")

    return np.diff(np.searchsorted(dco, fb, side="left"))


def count_errors(cycles, expected=DIVIDE):
    """Intervals whose DCO count is not expected."""
    cycles = _integers(cycles, "cycle counts")
    if cycles.size == 0:
        raise MeasureError("no cycle counts")
    return int(np.count_nonzero(cycles != expected))


# ============================================================================
# Worst case
# ============================================================================

def worst(values, key=abs):
    """The value of largest key. Equal keys go to the larger value, so the
    answer does not depend on the order the values arrive in."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    keys = [key(value) for value in values]
    if not all(math.isfinite(k) for k in keys):
        raise MeasureError(f"a key is not finite: {keys}")
    return max(zip(keys, values))[1]

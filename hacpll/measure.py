# ============================================================================
# hacpll/measure.py   loop figures from ngspice waveforms
# ============================================================================

import math
from pathlib import Path

import numpy as np

REF_PERIOD = 6.4e-9
DIVIDE     = 32
FINE_BITS  = 32
SUB_BITS   = 4
SUB_STEPS  = 2 ** SUB_BITS


class MeasureError(ValueError):
    pass


# ============================================================================
# Waveform files
# ============================================================================

def read_wrdata(path, names):
    """Time and each named vector of an ngspice wrdata file written under wr_vecnames.

    The header gives the layout: one time column under wr_singlescale, or a
    (time, value) pair a vector, and it must name exactly the vectors asked
    for. A file without the header is refused, because its layout cannot be
    told from its numbers.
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

    # layout from the header
    words = lines[0].split()
    if not words:
        raise MeasureError(f"{path}:1: blank first line")
    if _is_number(words[0]):
        raise MeasureError(f"{path}:1: no wr_vecnames header, so the layout is unknown")
    header = [word.lower() for word in words]
    single = ["time"] + [name.lower() for name in names]
    paired = [word for name in names for word in ("time", name.lower())]
    if header == single:
        time_columns, value_columns = [0], list(range(1, len(single)))
    elif header == paired:
        time_columns, value_columns = list(range(0, len(paired), 2)), list(range(1, len(paired), 2))
    else:
        raise MeasureError(f"{path}: header {header} does not name {names}")
    width = len(header)
    if len(lines) == 1:
        raise MeasureError(f"{path}: header without data")

    # numbers
    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError:
        raise MeasureError(f"{path}: {_first_fault(lines, 1, width)}") from None
    if data.shape[1] != width:
        raise MeasureError(f"{path}: {data.shape[1]} columns under a header of {width}")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path}:{row + 2}: value not finite")

    # one shared, rising time
    time = data[:, 0]
    for column in time_columns[1:]:
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0]) + 1
        raise MeasureError(f"{path}:{row + 2}: time goes back "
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

def _crossing_index(value, level, edge):
    """Index of the sample before each rising or falling pass of level."""
    above = value >= level
    if edge == "rise":
        return np.flatnonzero(~above[:-1] & above[1:])
    if edge == "fall":
        return np.flatnonzero(above[:-1] & ~above[1:])
    raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")


def crossings(time, value, level, edge):
    """Times where value passes level, rising or falling, linear between samples."""
    time, value = _trace(time, value)
    index = _crossing_index(value, level, edge)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings_smooth(time, value, level, edge, order=5):
    """Crossing times from a polynomial of the given order through the samples
    about each crossing.

    A straight line between samples of a sine misplaces each crossing by tens
    of fs at 25 samples a cycle, and the error beats with the grid, so short
    frequency windows read it as a ripple of several tens of kHz."""
    time, value = _trace(time, value)
    linear = crossings(time, value, level, edge)
    index = _crossing_index(value, level, edge)
    before = (order - 1) // 2
    result = []
    for start, guess in zip(index, linear):
        first = start - before
        if first < 0 or first + order + 1 > time.size:
            continue
        points = time[first:first + order + 1] - time[start]
        poly = np.polyfit(points, value[first:first + order + 1] - level, order)
        slope = np.polyder(poly)
        offset = guess - time[start]
        for _ in range(6):
            offset -= np.polyval(poly, offset) / np.polyval(slope, offset)
        if not time[start] - 1e-15 <= time[start] + offset <= time[start + 1] + 1e-15:
            offset = guess - time[start]
        result.append(time[start] + offset)
    return np.asarray(result, dtype=float)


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


def correction(errors, cycles=10, zero=0.0):
    """Phase error removed over cycles reference cycles, about the detector's zero.

    Positive when the loop moves the error toward zero, negative when it
    moves it away.
    """
    errors = np.asarray(errors, dtype=float) - float(zero)
    if errors.ndim != 1 or errors.size < cycles + 1 or cycles < 1:
        raise MeasureError(f"{errors.size} phase errors, need {cycles + 1}")
    if not np.all(np.isfinite(errors[:cycles + 1])):
        raise MeasureError("phase errors hold a value that is not finite")
    if errors[0] == 0:
        raise MeasureError("the step starts at the detector's zero, so a correction has no sign")
    return float(np.sign(errors[0]) * (errors[0] - errors[cycles]))


def _responses(first, second):
    """Two phase-step responses at the same reference edges, as arrays."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 2:
        raise MeasureError(f"responses of {first.shape} and {second.shape} edges do not compare")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a step response holds a value that is not finite")
    return first, second


def step_error_pct(measured, model):
    """Largest gap between two phase-step responses, as a share of the measured correction.

    Both hold the phase error at the same reference edges, from the step on.
    """
    measured, model = _responses(measured, model)
    removed = abs(measured[0] - measured[-1])
    if removed == 0:
        raise MeasureError("the measured response removes no phase error")
    return float(100 * np.max(np.abs(measured - model)) / removed)


def pair_parts(plus, minus):
    """Odd and even parts of a +/- phase-step pair run from one start.

    The odd part, (plus - minus) / 2, is the loop's response to the step. The
    even part, (plus + minus) / 2, is what both runs share whatever the step's
    sign: drift from the start and any difference between up and down steps.
    """
    plus, minus = _responses(plus, minus)
    if not plus[0] > minus[0]:
        raise MeasureError("the pair's plus step does not start above its minus step")
    return (plus - minus) / 2, (plus + minus) / 2


def pair_error_pct(plus, minus, model_plus, model_minus):
    """step_error_pct of the pair's odd part against the model's odd part on the same steps."""
    measured, _ = pair_parts(plus, minus)
    model, _ = pair_parts(model_plus, model_minus)
    return step_error_pct(measured, model)


def pair_drift(plus, minus):
    """Movement of the pair's even part from the step to the last edge, in s."""
    _, even = pair_parts(plus, minus)
    return float(even[-1] - even[0])


# ============================================================================
# Bank codes
# ============================================================================

def code_from_bits(fine_bits, sub_bits):
    """code = 16 x (fine cells at 1) + sub, from bit levels (LSB first)."""
    fine = _bits(fine_bits, "fine")
    sub = _bits(sub_bits, "sub")
    if fine.size != FINE_BITS:
        raise MeasureError(f"{fine.size} fine bits, expected {FINE_BITS}")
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


def code_travel(codes, preset, predicted, count=16):
    """Signed travel toward the predicted code, in sub-bank steps.

    The distance from the preset to the predicted code less the distance
    left at the end of the run (the mean of the last count codes). A loop
    that integrates the wrong way reads negative, and an overshoot counts
    against the travel instead of for it.
    """
    codes = _integers(codes, "codes")
    if codes.size < count or count < 1:
        raise MeasureError(f"{codes.size} codes, need the last {count}")
    preset, predicted = float(preset), float(predicted)
    if not (math.isfinite(preset) and math.isfinite(predicted)):
        raise MeasureError("preset and predicted codes must be finite")
    if abs(predicted - preset) < 1:
        raise MeasureError(f"preset {preset:g} is within one step of the predicted code {predicted:g}")
    final = float(np.mean(codes[-count:]))
    return abs(predicted - preset) - abs(final - predicted)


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


# ============================================================================
# DCO tank
# ============================================================================

def cycle_swing(time, plus, minus, start, stop):
    """Differential peak swing: mean over the whole cycles in [start, stop] of
    (max - min) / 2 of plus - minus, each cycle bounded by rising zero crossings."""
    time, plus = _trace(time, plus)
    _, minus = _trace(time, minus)
    difference = plus - minus
    edges = crossings(time, difference, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole cycles between {start:.4e} s and {stop:.4e} s, need two")
    halves = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"cycle at {first:.4e} s has fewer than four samples")
        halves.append((difference[inside].max() - difference[inside].min()) / 2)
    return float(np.mean(halves))


def fitted_frequency(time, value, level, start, stop):
    """Frequency from a straight-line fit of the rising crossing times in
    [start, stop] against their count, which averages the timing error of
    every crossing rather than the first and last alone."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {level} V between "
                           f"{start:.4e} s and {stop:.4e} s, need three")
    count = np.arange(edges.size)
    period = np.polyfit(count, edges, 1)[0]
    return float(1 / period)


def trap_limit(coarse, coarse_step, fine, fine_step):
    """Frequency at zero time step from two runs, as trap's error goes with step^2."""
    values = [coarse, coarse_step, fine, fine_step]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"frequencies and steps must be finite: {values}")
    if not 0 < fine_step < coarse_step:
        raise MeasureError(f"steps must satisfy 0 < fine < coarse, not {fine_step:g} and {coarse_step:g}")
    ratio = (fine_step / coarse_step) ** 2
    return (fine - ratio * coarse) / (1 - ratio)


def trap_corrected(frequency, reference, correction):
    """frequency plus the correction measured at reference, scaled with f^3:
    trap's relative error goes with (2 pi f h)^2."""
    if not (math.isfinite(frequency) and math.isfinite(reference) and math.isfinite(correction)) or reference <= 0:
        raise MeasureError(f"bad correction inputs: {frequency}, {reference}, {correction}")
    return frequency + correction * (frequency / reference) ** 3


def reach_code(codes, swings, target):
    """Code at which the swing first reaches target, linear between points;
    None if it never does. Rounded up, it is the code a SAR against a
    comparator at target ends on for a swing that rises with code."""
    codes, swings = _curve(codes, swings)
    above = np.flatnonzero(swings >= target)
    if not above.size:
        return None
    index = above[0]
    if index == 0:
        return float(codes[0])
    c0, c1, s0, s1 = codes[index - 1], codes[index], swings[index - 1], swings[index]
    return float(c0 + (target - s0) / (s1 - s0) * (c1 - c0))


def trim_setting(codes, swings, levels, ratio=2.0):
    """Code that a SAR against each level ends on, for the levels the swing
    reaches, and the setting that the knee selection keeps: the highest whose
    code step stays below ratio times the mean step of the lowest three."""
    trimmed = {}
    for setting, target in enumerate(levels):
        code = reach_code(codes, swings, target)
        if code is None:
            break
        trimmed[setting] = math.ceil(code)
    if len(trimmed) < 3:
        raise MeasureError(f"the swing reaches only settings {sorted(trimmed)}")
    first = (trimmed[2] - trimmed[0]) / 2
    chosen = 2
    for setting in range(3, len(trimmed)):
        if trimmed[setting] - trimmed[setting - 1] >= ratio * first:
            break
        chosen = setting
    return trimmed, chosen


def knee(codes, swings, low=0.45, high=0.65, ratio=0.5):
    """Knee of swing against tail code: (code, swing) where the swing per code
    step first falls to ratio times its mean between the low and high swings,
    the current-limited region. Linear between points."""
    codes, swings = _curve(codes, swings)
    start, end = reach_code(codes, swings, low), reach_code(codes, swings, high)
    if start is None or end is None or end <= start:
        raise MeasureError(f"swing does not rise from {low} V to {high} V over codes {codes[0]} to {codes[-1]}")
    reference = (_at(codes, swings, end) - _at(codes, swings, start)) / (end - start)
    slopes = np.diff(swings) / np.diff(codes)
    middles = (codes[:-1] + codes[1:]) / 2
    later = middles > end
    below = np.flatnonzero(later & (slopes <= ratio * reference))
    if not below.size:
        raise MeasureError(f"no knee: swing per code stays above {ratio} x {reference * 1e3:.1f} mV up to code {codes[-1]}")
    index = below[0]
    if index == 0 or not later[index - 1]:
        code = middles[index]
    else:
        # slope crosses the knee value between two step midpoints
        s0, s1 = slopes[index - 1], slopes[index]
        code = middles[index - 1] + (s0 - ratio * reference) / (s0 - s1) * (middles[index] - middles[index - 1])
    return float(code), float(np.interp(code, codes, swings))


def band_overlaps(f_low, f_high):
    """Overlap of each coarse band with the next as a percentage of the larger
    of their fine ranges; f_low and f_high are each band's ends, by code."""
    low = np.asarray(f_low, dtype=float)
    high = np.asarray(f_high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasureError(f"band ends must be two equal lists of two or more, not {low.shape} and {high.shape}")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("band ends hold a value that is not finite")
    if np.any(high <= low):
        raise MeasureError(f"band {int(np.flatnonzero(high <= low)[0])} has no fine range")
    spans = high - low
    return 100 * (high[:-1] - low[1:]) / np.maximum(spans[:-1], spans[1:])


def carry_error(below, top, carried, above):
    """Real carry against one sub-bank LSB: (f(k+1, 0) - f(k, 15)) less the
    mean of the LSBs on either side, f(k, 15) - f(k, 14) and f(k+1, 1) - f(k+1, 0)."""
    values = [below, top, carried, above]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"carry frequencies must be finite: {values}")
    lsb = ((top - below) + (above - carried)) / 2
    if lsb <= 0:
        raise MeasureError(f"sub bank does not raise the frequency: LSBs {top - below:.4g} and {above - carried:.4g} Hz")
    return (carried - top) - lsb


def fine_rooms(cells, steps, fine_range, start):
    """Frequency from fine code start down to code 0 and up to the bank's top,
    (below, above). The cell step is linear in code between the cells whose
    steps were measured, scaled so that the 32 steps add up to fine_range."""
    cells = np.asarray(cells, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if cells.ndim != 1 or cells.shape != steps.shape or cells.size < 2 or np.any(np.diff(cells) <= 0):
        raise MeasureError(f"cells must rise and match the steps, not {cells} and {steps}")
    if not (np.all(np.isfinite(steps)) and np.all(steps > 0) and math.isfinite(fine_range) and fine_range > 0):
        raise MeasureError(f"fine steps {steps} and range {fine_range} must be positive")
    if start != int(start) or not 0 <= start <= FINE_BITS:
        raise MeasureError(f"start code {start} is not a fine code")
    profile = np.interp(np.arange(FINE_BITS), cells, steps)
    profile *= fine_range / profile.sum()
    return float(profile[:int(start)].sum()), float(profile[int(start):].sum())


def drift_share(below, above, drift, residual):
    """Residual plus held-code drift as a percentage of the fine room in the
    drift's direction. A falling frequency is made up by raising the fine
    code, so it takes the room above."""
    room = above if drift < 0 else below
    if not all(math.isfinite(value) for value in (below, above, drift, residual)) or room <= 0:
        raise MeasureError(f"no room for a drift of {drift:.4g} Hz: {below:.4g} Hz below, {above:.4g} Hz above")
    return 100 * (residual + abs(drift)) / room


def fine_offset(cells, steps, fine_range, drift, residual, share=80.0, middle=FINE_BITS // 2):
    """Smallest start offset from the middle code, signed as the band search's
    fine_offset register, that keeps the drift share within share."""
    for distance in range(middle + 1):
        offset = -distance if drift < 0 else distance
        if drift_share(*fine_rooms(cells, steps, fine_range, middle + offset), drift, residual) <= share:
            return offset
    raise MeasureError(f"a drift of {drift / 1e6:.2f} MHz does not fit the fine bank from any start")


def _curve(codes, swings):
    codes = np.asarray(codes, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if codes.ndim != 1 or codes.shape != swings.shape or codes.size < 3:
        raise MeasureError(f"codes and swings must be two equal lists of three or more, not {codes.shape} and {swings.shape}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(swings))):
        raise MeasureError("codes or swings hold a value that is not finite")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("codes do not increase")
    return codes, swings


def _at(codes, swings, code):
    return float(np.interp(code, codes, swings))


# ============================================================================
# Amplitude trim
# ============================================================================

def bus_values(trace, pattern, count, times, threshold):
    """The bus pattern.format(0) .. pattern.format(count - 1), bit 0 the LSB,
    read at each of times against threshold, linear between samples."""
    times = np.asarray(times, dtype=float)
    if count < 1 or times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError(f"need one or more bits and finite read times, not {count} and {times}")
    time = np.asarray(trace["time"], dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise MeasureError(f"read times {times.min():.4e} to {times.max():.4e} s leave the trace")
    values = np.zeros(times.size, dtype=np.int64)
    for bit in range(count):
        name = pattern.format(bit)
        if name not in trace:
            raise MeasureError(f"no bus line {name}")
        time, line = _trace(time, trace[name])
        values |= (np.interp(times, time, line) > threshold).astype(np.int64) << bit
    return values


def cycle_mean(time, value, width):
    """Mean of value over the width before each sample, so a ripple of period
    width averages out; the first width of the trace is left as it is."""
    time, value = _trace(time, value)
    if not width > 0:
        raise MeasureError(f"width must be positive, not {width}")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    back = np.interp(time - width, time, area)
    mean = (area - back) / width
    early = time < time[0] + width
    mean[early] = value[early]
    return mean


def cycle_swings(time, plus, minus):
    """(time, swing) of each whole cycle of plus - minus: half its peak-to-peak
    between rising zero crossings, placed at the cycle's end. Each extreme is
    the vertex of a parabola through the extreme sample and its neighbours, so
    a coarse time step does not clip the peaks."""
    time, plus = _trace(time, plus)
    _, minus = _trace(time, minus)
    difference = plus - minus
    edges = crossings(time, difference, 0.0, "rise")
    if edges.size < 2:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole cycles, need one")
    slots = np.searchsorted(time, edges)
    ends, swings = [], []
    for first, last, end in zip(slots[:-1], slots[1:], edges[1:]):
        if last - first < 4:
            continue
        high = _vertex(time, difference, first + int(np.argmax(difference[first:last])))
        low = _vertex(time, difference, first + int(np.argmin(difference[first:last])))
        ends.append(end)
        swings.append((high - low) / 2)
    return np.array(ends), np.array(swings)


def _vertex(time, value, index):
    if index == 0 or index == value.size - 1:
        return float(value[index])
    t = time[index - 1:index + 2] - time[index]
    a, b, c = np.polyfit(t, value[index - 1:index + 2], 2)
    if a == 0:
        return float(value[index])
    return float(c - b * b / (4 * a))


def window_swing(time, plus, minus, start, stop):
    """Mean of the cycle swings that end in [start, stop]."""
    ends, swings = cycle_swings(time, plus, minus)
    inside = (ends >= start) & (ends <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{np.count_nonzero(inside)} whole cycles between {start:.4e} s and {stop:.4e} s, need two")
    return float(np.mean(swings[inside]))


def settle_time(time, value, start, stop, band):
    """Seconds from start to the last sample in (start, stop] outside final +- band,
    final being the mean over the last tenth of the span; 0 if none is outside."""
    time, value = _trace(time, value)
    if not (band > 0 and stop > start):
        raise MeasureError(f"band must be positive and stop after start, not {band}, {start:.4e}, {stop:.4e}")
    inside = (time > start) & (time <= stop)
    tail = inside & (time > stop - (stop - start) / 10)
    if np.count_nonzero(tail) < 1 or np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few samples between {start:.4e} s and {stop:.4e} s")
    final = float(np.mean(value[tail]))
    outside = np.flatnonzero(inside & (np.abs(value - final) > band))
    if not outside.size:
        return 0.0
    return float(time[outside[-1]] - start)


# ============================================================================
# Start values of AC-coupled nodes
# ============================================================================

def coupled_levels(trace, nodes, span, end=None, least=20):
    """Each node's mean value at the instants when its tank node passes that node's first
    (operating-point) value, over the last span before end, and the largest change of it
    from the span before. nodes maps a node to its tank node, or to None for a node between
    both sides (outp and outn). trace holds time and v(NAME) of every one."""
    time = np.asarray(trace.get("time", []), dtype=float)
    if time.size < 2:
        raise MeasureError("coupled levels: no time axis")
    end = time[-1] if end is None else end
    if not (span > 0 and end - 2 * span >= time[0]):
        raise MeasureError(f"coupled levels: two spans of {span:.3e} s do not fit before {end:.3e} s")
    values, drift = {}, 0.0
    for node, side in nodes.items():
        tanks = [side] if side else ["outp", "outn"]
        means = []
        for start in (end - span, end - 2 * span):
            samples = []
            for tank in tanks:
                for name in (f"v({tank})", f"v({node})"):
                    if name not in trace:
                        raise MeasureError(f"coupled levels: no {name}")
                wave = np.asarray(trace[f"v({tank})"], dtype=float)
                at = np.concatenate([crossings(time, wave, wave[0], edge) for edge in ("rise", "fall")])
                at = at[(at >= start) & (at < start + span)]
                if at.size < least:
                    raise MeasureError(f"coupled levels: {tank} passes its rest level {at.size} times in "
                                       f"{span * 1e9:.3g} ns at {node}, need {least}")
                samples.append(np.interp(at, time, np.asarray(trace[f"v({node})"], dtype=float)))
            means.append(float(np.mean(np.concatenate(samples))))
        values[node] = means[0]
        drift = max(drift, abs(means[0] - means[1]))
    return values, drift

# ============================================================================
# hacpll/trip.py   peak detector trips from the comparator's decisions
# ============================================================================
"""Trip swings of the peak detector, read from the decisions that the logic's
input flop takes, for the peakdet bench.

Each falling control edge, the comparator judges the swing of that moment,
and the flop copies the decision on the next rising edge. A decision taken
half a clock after a code change is counted apart, because the tap and the
coupling capacitors are still moving then and no trim step samples it. For
each code the trip lies between the highest swing judged low and the lowest
judged high. When those two overlap, the decisions fit no single threshold,
the error is taken at the worse of the two, and the decisions that no
threshold explains are counted as decision errors. A code with no decision
on one side has no trip, and its error reads MISSING_PCT, so the row fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

from hacpll import measure

LEVEL_BASE   = 0.45          # V differential peak at amp_target 0
LEVEL_STEP   = 0.10
CODES        = 8
JUDGE_BEFORE = 0.2e-9        # swing read before the falling edge
READ_AFTER   = 3e-9          # flop output read after the rising edge
MISSING_PCT  = 999.0
VECTORS      = ["v(clk_ctrl)", "v(amp_q)", "v(swing)", "v(level)", "v(vdd_pd)", "v(temp_mark)"]

# crossing runs: file, figure prefix, supply and temperature they must hold
CROSSINGS = (("trip_cold.txt", "cold_", 1.14, -40.0), ("trip_hot_low.txt", "hot_low_", 1.14, 125.0))


class TripError(measure.MeasureError):
    pass


def level(code):
    return LEVEL_BASE + LEVEL_STEP * code


def code_of(level_value):
    code = int(round((level_value - LEVEL_BASE) / LEVEL_STEP))
    if not 0 <= code < CODES or abs(level(code) - level_value) > 0.01:
        raise TripError(f"level {level_value:.4f} V is no amp_target setting")
    return code


def decisions(time, clock, decided, swing, levels, supply):
    """(code, swing judged, decision, first after a code change) for every
    falling control edge whose decision the flop has copied."""
    half = 0.5 * float(np.median(supply))
    falls = measure.crossings(time, clock, half, "fall")
    rises = measure.crossings(time, clock, half, "rise")
    if falls.size < 2 or rises.size < 2:
        raise TripError(f"the control clock has {rises.size} rising and {falls.size} falling edges")
    found, previous = [], None
    for fall in falls:
        later = rises[rises > fall]
        if not later.size or later[0] + READ_AFTER > time[-1]:
            break
        at = fall - JUDGE_BEFORE
        code = code_of(float(np.interp(at, time, levels)))
        value = float(np.interp(later[0] + READ_AFTER, time, decided))
        found.append((code, float(np.interp(at, time, swing)), int(value > half), previous is not None and code != previous))
        previous = code
    return found


def inconsistent(samples):
    """Fewest decisions that no single threshold explains."""
    ordered = sorted(samples)
    highs_below = np.concatenate([[0], np.cumsum([d for _, d in ordered])])
    lows_above = np.concatenate([np.cumsum([1 - d for _, d in ordered][::-1])[::-1], [0]])
    return int(np.min(highs_below + lows_above))


def code_trip(samples, target):
    """Trip swing and its error in % of target from (swing, decision) pairs.
    Returns (trip, error, decision errors)."""
    lows = [value for value, decided in samples if not decided]
    highs = [value for value, decided in samples if decided]
    if not lows or not highs:
        return float("nan"), MISSING_PCT, inconsistent(samples)
    upper, lower = max(lows), min(highs)
    if upper < lower:
        trip = 0.5 * (upper + lower)
        return trip, abs(trip - target) / target * 100, 0
    error = max(abs(upper - target), abs(lower - target)) / target * 100
    return 0.5 * (upper + lower), error, inconsistent(samples)


def figures(found):
    """Trip of every code, the worst error and the decision counts."""
    result = {"first_edge_errors": 0, "decision_errors": 0}
    worst = 0.0
    for code in range(CODES):
        kept = [(value, decided) for number, value, decided, first in found if number == code and not first]
        if not kept:
            raise TripError(f"no decisions at code {code}")
        trip, error, wrong = code_trip(kept, level(code))
        result[f"trip_code{code}_v"] = trip
        result["decision_errors"] += wrong
        worst = max(worst, error)
        if np.isfinite(trip):
            result["first_edge_errors"] += sum(1 for number, value, decided, first in found
                                               if number == code and first and decided != int(value > trip))
    result["trip_error_pct"] = worst
    return result


def read(path):
    trace = measure.read_wrdata(path, VECTORS)
    found = decisions(trace["time"], trace["v(clk_ctrl)"], trace["v(amp_q)"], trace["v(swing)"],
                      trace["v(level)"], trace["v(vdd_pd)"])
    return found, float(np.median(trace["v(vdd_pd)"])), float(np.median(trace["v(temp_mark)"]))


def report(folder):
    """Lines of figures for the runs in folder."""
    folder = Path(folder)
    found, _, _ = read(folder / "trip_corner.txt")
    lines = [f"{name} = {value:.6g}" for name, value in figures(found).items()]
    for name, prefix, supply, temperature in CROSSINGS:
        path = folder / name
        if not path.exists():
            continue
        found, measured_supply, measured_temperature = read(path)
        if abs(measured_supply - supply) > 0.005 or abs(measured_temperature - temperature) > 0.5:
            raise TripError(f"{name} ran at {measured_supply:.3f} V and {measured_temperature:.1f} C, "
                            f"not {supply} V and {temperature} C")
        lines += [f"{prefix}{name} = {value:.6g}" for name, value in figures(found).items()]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trip: SIGNOFF_DIR unset; run as the post script of the peakdet bench", file=sys.stderr)
        return 1
    try:
        lines = report(folder)
    except measure.MeasureError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

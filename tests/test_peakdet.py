# ============================================================================
# tests/test_peakdet.py   trip measure of the peakdet bench
# ============================================================================

import numpy as np
import pytest

from hacpll import trip

REF0, CTRL, STEP = 3.2e-9, 12.8e-9, 0.1e-9
FACTORS = [0.90] + [0.95 + 0.01 * index for index in range(11)]


def schedule():
    """(code, factor) a control clock, as the bench steps them."""
    clocks = []
    for code in range(trip.CODES):
        factors = FACTORS if code % 2 == 0 else [1.10] + FACTORS[1:][::-1]
        clocks += [(code, factor) for factor in factors]
    return clocks


def trace(trips, flips=(), supply=1.2, temperature=25.0):
    """Waveforms of an ideal comparator with the given trip swing a code.
    flips lists clock indices whose decision is inverted."""
    clocks = schedule()
    time = np.arange(0, REF0 + CTRL * (len(clocks) + 1) + 4e-9, STEP)
    index = np.clip(np.floor((time - REF0 - 0.5e-9) / CTRL).astype(int), 0, len(clocks) - 1)
    codes = np.array([code for code, _ in clocks])[index]
    levels = trip.LEVEL_BASE + trip.LEVEL_STEP * codes
    swing = levels * np.array([factor for _, factor in clocks])[index]
    phase = np.mod(time - REF0, CTRL)
    clock = np.where(phase < CTRL / 2, supply, 0.0)
    clock[time < REF0] = 0.0

    # decision of clock j, judged at its falling edge, shows after the next rising edge
    decided = np.zeros_like(time)
    for number, (code, factor) in enumerate(clocks):
        value = int(trip.level(code) * factor > trips[code])
        if number in flips:
            value = 1 - value
        decided[time >= REF0 + CTRL * (number + 1)] = value * supply
    return dict(time=time, clock=clock, decided=decided, swing=swing, levels=levels,
                supply=np.full_like(time, supply), temperature=np.full_like(time, temperature))


def write(path, waves):
    columns = [waves[name] for name in ("time", "clock", "decided", "swing", "levels", "supply", "temperature")]
    header = "time " + " ".join(trip.VECTORS)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def figures_of(waves):
    found = trip.decisions(waves["time"], waves["clock"], waves["decided"], waves["swing"], waves["levels"],
                           waves["supply"])
    return trip.figures(found)


def test_known_trips_read_within_half_a_step():
    trips = [trip.level(code) * (1.0 + 0.003 * code) for code in range(trip.CODES)]
    result = figures_of(trace(trips))
    for code in range(trip.CODES):
        assert result[f"trip_code{code}_v"] == pytest.approx(trips[code], abs=0.006 * trip.level(code))
    assert result["trip_error_pct"] == pytest.approx(2.5, abs=0.51)
    assert result["decision_errors"] == 0


def test_low_and_high_trips_give_the_same_error():
    low = [trip.level(code) * (0.965 if code == 3 else 1.0) for code in range(trip.CODES)]
    high = [trip.level(code) * (1.035 if code == 3 else 1.0) for code in range(trip.CODES)]
    for trips in (low, high):
        result = figures_of(trace(trips))
        assert result["trip_error_pct"] == pytest.approx(3.5, abs=0.51)
    assert figures_of(trace(low))["trip_code3_v"] < trip.level(3) < figures_of(trace(high))["trip_code3_v"]


def test_a_factor_two_is_caught():
    trips = [2 * trip.level(code) for code in range(trip.CODES)]
    assert figures_of(trace(trips))["trip_error_pct"] == trip.MISSING_PCT


def test_a_wrong_decision_counts_and_widens_the_error():
    trips = [trip.level(code) for code in range(trip.CODES)]
    # clock 0 holds 0.90 of the level, where the decision must be low
    result = figures_of(trace(trips, flips={0}))
    assert result["decision_errors"] == 1
    assert result["trip_error_pct"] == pytest.approx(10.0, abs=0.01)


def test_first_edge_after_a_code_change_is_counted_apart():
    trips = [trip.level(code) for code in range(trip.CODES)]
    result = figures_of(trace(trips, flips={12}))
    assert result["first_edge_errors"] == 1
    assert result["decision_errors"] == 0
    assert result["trip_error_pct"] < 0.6


def test_inconsistent_counts_in_both_orders():
    assert trip.inconsistent([(1.0, 0), (2.0, 1), (3.0, 1)]) == 0
    assert trip.inconsistent([(1.0, 1), (2.0, 0), (3.0, 1)]) == 1
    assert trip.inconsistent([(3.0, 1), (2.0, 0), (1.0, 1)]) == 1
    assert trip.inconsistent([(1.0, 1), (2.0, 0)]) == 1


def test_report_reads_the_corner_and_a_crossing(tmp_path):
    trips = [trip.level(code) * 1.01 for code in range(trip.CODES)]
    write(tmp_path / "trip_corner.txt", trace(trips))
    write(tmp_path / "trip_cold.txt", trace(trips, supply=1.14, temperature=-40.0))
    lines = dict(line.split(" = ") for line in trip.report(tmp_path))
    assert float(lines["trip_error_pct"]) == pytest.approx(1.0, abs=0.51)
    assert float(lines["cold_trip_error_pct"]) == pytest.approx(1.0, abs=0.51)
    assert "hot_low_trip_error_pct" not in lines


def test_a_crossing_at_the_wrong_temperature_fails(tmp_path):
    trips = [trip.level(code) for code in range(trip.CODES)]
    write(tmp_path / "trip_corner.txt", trace(trips))
    write(tmp_path / "trip_hot_low.txt", trace(trips, supply=1.14, temperature=25.0))
    with pytest.raises(trip.TripError):
        trip.report(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(trip.measure.MeasureError):
        trip.report(tmp_path)
    (tmp_path / "trip_corner.txt").write_text("time " + " ".join(trip.VECTORS) + "\n1 2 x 4 5 6 7\n")
    with pytest.raises(trip.measure.MeasureError):
        trip.report(tmp_path)


def test_a_level_off_the_settings_fails():
    waves = trace([trip.level(code) for code in range(trip.CODES)])
    waves["levels"] = waves["levels"] + 0.04
    with pytest.raises(trip.TripError):
        figures_of(waves)

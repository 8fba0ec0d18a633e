# ============================================================================
# tests/test_measure.py   known-answer tests of the loop measurements
# ============================================================================

import itertools
import subprocess

import numpy as np
import pytest

from hacpll.measure import (MeasureError, code_from_bits, coupled_levels, code_travel, correction, count_errors,
                            crossings, crossings_smooth, dco_cycles_between, frequency, hold_pp,
                            pair_drift, pair_error_pct, pair_parts, phase_errors, read_wrdata,
                            step_error_pct, swing, worst)

T_REF = 6.4e-9
T_DCO = 0.2e-9
VDD   = 1.2


def clock(time, period, delay, high, edge=40e-12, vdd=VDD):
    """A trapezoid clock with its rising ramp starting at delay, high for high seconds."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - edge - high) / edge, 0, 1)
    return vdd * (rise - fall)


def write(path, text):
    path.write_text(text)
    return path


# ============================================================================
# Waveform files
# ============================================================================

ROWS = """\
 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.20000000e+00 
 1.00000000e-12  6.00000000e-01  1.00000000e-12  6.00000000e-01 
 2.00000000e-12  1.20000000e+00  2.00000000e-12  0.00000000e+00 
"""
PAIRED = " time  v(ref)  time  v(fb)\n" + ROWS


def test_read_paired(tmp_path):
    data = read_wrdata(write(tmp_path / "paired.txt", PAIRED), ["v(ref)", "v(fb)"])
    assert data["time"].tolist() == [0, 1e-12, 2e-12]
    assert data["v(ref)"].tolist() == [0, 0.6, 1.2]
    assert data["v(fb)"].tolist() == [1.2, 0.6, 0]


def test_read_single_scale_with_names(tmp_path):
    text = " time  v(ref)  v(fb)\n 0 0 1.2\n 1e-12 0.6 0.6\n 2e-12 1.2 0\n"
    data = read_wrdata(write(tmp_path / "single.txt", text), ["v(ref)", "v(fb)"])
    assert data["v(ref)"].tolist() == [0, 0.6, 1.2]
    assert data["v(fb)"].tolist() == [1.2, 0.6, 0]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (PAIRED + " 3.00000000e-12  1.20000000e+00  3.00000000e-12\n", "columns"),
    (PAIRED.replace("6.00000000e-01  1.00000000e-12", "6.0000000x-01  1.00000000e-12"), "not a number"),
    (PAIRED.replace("1.20000000e+00  2.00000000e-12", "high  2.00000000e-12"), "not a number"),
    (PAIRED + " 1.50000000e-12  1.20000000e+00  1.50000000e-12  0.00000000e+00\n", "goes back"),
    (PAIRED.replace("2.00000000e-12  0.00000000e+00", "3.00000000e-12  0.00000000e+00"), "differs"),
    (PAIRED.replace("6.00000000e-01  1.00000000e-12", "nan  1.00000000e-12"), "not finite"),
    (" time v(a) time v(b)\n" + ROWS, "header"),
    (" time v(fb) time v(ref)\n" + ROWS, "header"),
    (" time v(ref) v(fb)\n" + ROWS, "columns"),
    (" time v(ref) time v(fb)\n 0 0 0 0 0\n", "columns"),
    (" time v(ref) time v(fb)\n", "without data"),
    (ROWS, "no wr_vecnames header"),
    (" 0 0 1.2\n 1e-12 0.6 0.6\n", "no wr_vecnames header"),
])
def test_read_garbled_raises(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path / "bad.txt", text), ["v(ref)", "v(fb)"])


def test_read_repeated_breakpoint_keeps_later_row(tmp_path):
    text = PAIRED + " 2.00000000e-12  1.10000000e+00  2.00000000e-12  1.00000000e-01\n"
    data = read_wrdata(write(tmp_path / "repeat.txt", text), ["v(ref)", "v(fb)"])
    assert data["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert data["v(ref)"].tolist() == [0.0, 0.6, 1.1]


def test_read_missing_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(ref)"])


# ============================================================================
# Edges and frequency
# ============================================================================

def test_crossings_rise_and_fall():
    time = np.arange(0, 20e-9, 1e-12)
    value = clock(time, T_REF, 1e-9, 2e-9)
    assert crossings(time, value, VDD / 2, "rise") == pytest.approx([1.02e-9, 7.42e-9, 13.82e-9], abs=1e-15)
    assert crossings(time, value, VDD / 2, "fall") == pytest.approx([3.06e-9, 9.46e-9, 15.86e-9], abs=1e-15)


def test_crossings_interpolate_between_samples():
    time = np.array([0, 10e-12, 20e-12, 30e-12])
    value = np.array([0, 0.3, 0.9, 1.2])
    assert crossings(time, value, 0.6, "rise") == pytest.approx([15e-12], abs=1e-18)
    assert crossings(time, value[::-1], 0.6, "fall") == pytest.approx([15e-12], abs=1e-18)
    assert crossings(time, value, 0.6, "fall").size == 0


def test_crossings_bad_edge_raises():
    with pytest.raises(MeasureError, match="rise"):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_crossings_smooth_on_a_coarse_grid():
    # rising zeros stay at whole periods, and the cosine term bends the wave there
    period, phase = 199.3e-12, 17e-12
    time = np.arange(0, 5e-9, 8e-12)
    angle = 2 * np.pi * (time - phase) / period
    value = np.sin(angle) + 0.2 * (1 - np.cos(angle))
    exact = phase + period * np.arange(25)
    exact = exact[exact < time[-6]]
    linear = crossings(time, value, 0.0, "rise")[:exact.size]
    smooth = crossings_smooth(time, value, 0.0, "rise")[:exact.size]
    assert np.abs(linear - exact).max() > 20e-15
    assert smooth == pytest.approx(exact, abs=2e-15)
    assert crossings_smooth(time, value, 0.0, "fall").size == crossings(time, value, 0.0, "fall").size


def test_frequency_dco_and_fb():
    time = np.arange(0, 10e-9, 1e-12)
    sine = np.sin(2 * np.pi * 5.0e9 * time + 0.3)
    assert frequency(time, sine, 0, 1e-9, 9e-9) == pytest.approx(5.0e9, rel=1e-6)

    fb = clock(np.arange(0, 40e-9, 1e-12), T_REF, 0.5e-9, 3.16e-9)
    assert frequency(np.arange(0, 40e-9, 1e-12), fb, VDD / 2, 0, 40e-9) == pytest.approx(156.25e6, rel=1e-6)


def test_frequency_counts_rising_edges():
    corners = 1e-9 * np.array([0, 1, 1.05, 3, 3.05, 11, 11.05, 18, 18.05, 21, 21.05, 24])
    levels = VDD * np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1])
    time = np.arange(0, 24e-9, 1e-12)
    value = np.interp(time, corners, levels)
    assert frequency(time, value, VDD / 2, 0, 24e-9) == pytest.approx(0.1e9, rel=1e-6)


def test_frequency_needs_two_edges():
    time = np.arange(0, 10e-9, 1e-12)
    value = clock(time, T_REF, 1e-9, 2e-9)
    with pytest.raises(MeasureError, match="need two"):
        frequency(time, value, VDD / 2, 0, 6e-9)


# ============================================================================
# Phase error
# ============================================================================

def test_phase_errors_sign():
    ref = np.arange(10) * T_REF + 1e-9
    late = phase_errors(ref, ref + 30e-12)
    early = phase_errors(ref, ref - 30e-12)
    assert late == pytest.approx(np.full(10, 30e-12), abs=1e-16)
    assert early == pytest.approx(np.full(10, -30e-12), abs=1e-16)


def test_phase_errors_one_per_cycle_with_stray_edges_outside():
    ref = np.arange(5) * T_REF + 10e-9
    fb = np.concatenate([[1e-9], ref + np.linspace(-20e-12, 20e-12, 5), [40e-9]])
    assert phase_errors(ref, fb) == pytest.approx(np.linspace(-20e-12, 20e-12, 5), abs=1e-16)


def test_phase_errors_missing_fb_edge_raises():
    ref = np.arange(10) * T_REF
    fb = np.delete(ref + 50e-12, 4)
    with pytest.raises(MeasureError, match="no fb edge"):
        phase_errors(ref, fb)


def test_phase_errors_extra_fb_edge_raises():
    ref = np.arange(10) * T_REF
    fb = np.sort(np.append(ref + 50e-12, ref[4] + 2e-9))
    with pytest.raises(MeasureError, match="2 fb edges"):
        phase_errors(ref, fb)


def test_phase_errors_unsorted_raises():
    ref = np.arange(4) * T_REF
    with pytest.raises(MeasureError, match="not sorted"):
        phase_errors(ref[::-1], ref)
    with pytest.raises(MeasureError, match="not sorted"):
        phase_errors(ref, ref[[0, 2, 1, 3]])


def test_hold_pp_takes_the_last_values():
    errors = np.concatenate([np.full(10, 40e-12), 1e-12 * np.array([3, -2, 0, 1] * 4)])
    assert hold_pp(errors) == pytest.approx(5e-12, abs=1e-18)
    assert hold_pp(errors, count=4) == pytest.approx(5e-12, abs=1e-18)
    assert hold_pp(errors, count=17) == pytest.approx(42e-12, abs=1e-18)


def test_hold_pp_too_few_raises():
    with pytest.raises(MeasureError, match="need the last 16"):
        hold_pp(np.zeros(15))
    with pytest.raises(MeasureError):
        hold_pp([], count=16)


def loop_response(start, removed_per_cycle, cycles=10):
    """Phase error that loses removed_per_cycle toward zero at each edge."""
    return start - np.sign(start) * removed_per_cycle * np.arange(cycles + 1)


@pytest.mark.parametrize("start", [30e-12, -30e-12])
def test_correction_sign(start):
    assert correction(loop_response(start, 0.9e-12)) == pytest.approx(9e-12, abs=1e-18)
    assert correction(loop_response(start, -0.4e-12)) == pytest.approx(-4e-12, abs=1e-18)


def test_correction_about_the_detector_zero():
    zero = -3e-12
    errors = zero + loop_response(30e-12, 0.9e-12)
    assert correction(errors, zero=zero) == pytest.approx(9e-12, abs=1e-18)
    # a step that looks positive from the pins but starts below the zero
    below = zero + loop_response(-2e-12, 0.1e-12)
    assert correction(below, zero=zero) == pytest.approx(1e-12, abs=1e-18)


def test_correction_counts_the_given_cycles():
    errors = loop_response(30e-12, 1e-12, cycles=12)
    assert correction(errors, cycles=5) == pytest.approx(5e-12, abs=1e-18)
    with pytest.raises(MeasureError, match="need 13"):
        correction(errors[:12], cycles=12)


def test_correction_bad_input_raises():
    with pytest.raises(MeasureError, match="no sign"):
        correction(np.zeros(11))
    with pytest.raises(MeasureError):
        correction([30e-12, float("nan")] + [0.0] * 9)


def test_step_error_pct_known_answer():
    measured = loop_response(30e-12, 1e-12)
    model = loop_response(30e-12, 0.9e-12)
    # 1 ps of 10 ps removed, at the last edge
    assert step_error_pct(measured, model) == pytest.approx(10.0, rel=1e-9)
    assert step_error_pct(measured, loop_response(30e-12, 0.5e-12)) == pytest.approx(50.0, rel=1e-9)
    assert step_error_pct(measured, -model) > 100


def test_step_error_pct_bad_input_raises():
    measured = loop_response(30e-12, 1e-12)
    with pytest.raises(MeasureError, match="do not compare"):
        step_error_pct(measured, measured[:-1])
    with pytest.raises(MeasureError, match="removes no phase"):
        step_error_pct(np.full(11, 30e-12), measured)
    with pytest.raises(MeasureError, match="not finite"):
        step_error_pct(measured, np.full(11, float("nan")))


def test_pair_parts_split_drift_from_the_step():
    response = loop_response(30e-12, 1e-12) - 30e-12
    drift = np.arange(11) * 0.2e-12
    odd, even = pair_parts(30e-12 + response + drift, -30e-12 - response + drift)
    assert np.allclose(odd, 30e-12 + response, atol=1e-18)
    assert np.allclose(even, drift, atol=1e-18)
    assert pair_drift(30e-12 + response + drift, -30e-12 - response + drift) == pytest.approx(2e-12, rel=1e-9)


def test_pair_error_pct_known_answer():
    plus, minus = loop_response(30e-12, 1e-12), -loop_response(30e-12, 1e-12)
    drift = np.arange(11) * 0.3e-12
    # a drift shared by both runs leaves the odd part as it was
    assert pair_error_pct(plus + drift, minus + drift, plus, minus) == pytest.approx(0.0, abs=1e-9)
    # 1 ps of 10 ps removed, at the last edge
    model = loop_response(30e-12, 0.9e-12)
    assert pair_error_pct(plus, minus, model, -model) == pytest.approx(10.0, rel=1e-9)
    # a model wrong on one sign only counts half
    assert pair_error_pct(plus, minus, model, minus) == pytest.approx(5.0, rel=1e-9)


def test_pair_parts_bad_input_raises():
    plus = loop_response(30e-12, 1e-12)
    with pytest.raises(MeasureError, match="do not compare"):
        pair_parts(plus, -plus[:-1])
    with pytest.raises(MeasureError, match="not finite"):
        pair_parts(plus, np.full(11, float("nan")))
    with pytest.raises(MeasureError, match="does not start above"):
        pair_parts(-plus, plus)


# ============================================================================
# Bank codes
# ============================================================================

def test_code_from_bits():
    fine = [1] * 5 + [0] * 27
    assert code_from_bits(fine, [1, 1, 0, 1]) == 5 * 16 + 11
    assert code_from_bits([0] * 32, [0, 0, 0, 0]) == 0
    assert code_from_bits([1] * 32, [1, 1, 1, 1]) == 32 * 16 + 15


@pytest.mark.parametrize("fine", [[1] * 5 + [0] * 26, [1] * 5 + [0] * 28])
def test_code_from_bits_wrong_fine_width_raises(fine):
    with pytest.raises(MeasureError, match="fine bits, expected 32"):
        code_from_bits(fine, [0, 0, 0, 0])


def test_code_from_bits_hole_raises():
    fine = [1, 1, 0, 1] + [0] * 28
    with pytest.raises(MeasureError, match="hole: fine2 at 0 below fine3 at 1"):
        code_from_bits(fine, [0, 0, 0, 0])


@pytest.mark.parametrize("fine, sub", [
    ([1] * 4 + [0] * 28, [0, 1, 0]),
    ([1, 0.5] + [0] * 30, [0, 0, 0, 0]),
    ([1] * 4 + [0] * 28, [0, 2, 0, 0]),
    ([], [0, 0, 0, 0]),
])
def test_code_from_bits_bad_levels_raise(fine, sub):
    with pytest.raises(MeasureError):
        code_from_bits(fine, sub)


PRESET = 16 * 16 + 8


@pytest.mark.parametrize("direction", [1, -1])
def test_code_travel_toward_the_prediction(direction):
    predicted = PRESET + direction * 6.25
    settled = [PRESET] * 10 + [PRESET + direction * 6] * 8 + [PRESET + direction * 7] * 8
    assert code_travel(settled, PRESET, predicted) == pytest.approx(6.25 - 0.25)
    halfway = [PRESET + direction * 3] * 16
    assert code_travel(halfway, PRESET, predicted) == pytest.approx(3.0)


@pytest.mark.parametrize("direction", [1, -1])
def test_code_travel_wrong_way_is_negative(direction):
    predicted = PRESET + direction * 6
    wrong = [PRESET - direction * 4] * 16
    assert code_travel(wrong, PRESET, predicted) == pytest.approx(-4.0)


@pytest.mark.parametrize("direction", [1, -1])
def test_code_travel_overshoot_counts_against(direction):
    predicted = PRESET + direction * 6
    # ten steps moved, four of them past the prediction
    overshoot = [PRESET + direction * 3] * 4 + [PRESET + direction * 10] * 16
    assert code_travel(overshoot, PRESET, predicted) == pytest.approx(2.0)
    # the largest excursion does not count, only where the run ends
    swung = [PRESET + direction * 15] * 4 + [PRESET + direction * 6] * 16
    assert code_travel(swung, PRESET, predicted) == pytest.approx(6.0)


def test_code_travel_codes_from_bits():
    preset = code_from_bits([1] * 16 + [0] * 16, [0, 0, 0, 1])
    final = code_from_bits([1] * 17 + [0] * 15, [0, 0, 0, 0])
    assert code_travel([final] * 16, preset, preset + 8) == pytest.approx(8.0)


def test_code_travel_bad_input_raises():
    with pytest.raises(MeasureError):
        code_travel([], 100, 106)
    with pytest.raises(MeasureError):
        code_travel([100] * 15 + [100.5], 100, 106)
    with pytest.raises(MeasureError, match="need the last 16"):
        code_travel([100] * 15, 100, 106)
    with pytest.raises(MeasureError, match="within one step"):
        code_travel([100] * 16, 100, 100.5)
    with pytest.raises(MeasureError):
        code_travel([100] * 16, 100, float("nan"))


# ============================================================================
# Swing
# ============================================================================

def test_swing_is_differential_peak():
    time = np.arange(0, 20e-9, 1e-12)
    amplitude = np.where(time < 10e-9, 0.4, 0.25)
    plus = VDD + amplitude * np.sin(2 * np.pi * 5.0e9 * time)
    minus = VDD - amplitude * np.sin(2 * np.pi * 5.0e9 * time)
    assert swing(time, plus, minus, 12e-9, 20e-9) == pytest.approx(0.5, rel=1e-3)
    assert swing(time, plus, minus, 2e-9, 8e-9) == pytest.approx(0.8, rel=1e-3)


def test_swing_empty_window_raises():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="fewer than two"):
        swing(time, time, time, 2e-9, 3e-9)


# ============================================================================
# Divider count
# ============================================================================

def test_dco_cycles_between():
    dco = np.arange(200) * T_DCO
    fb = dco[3::32] + 60e-12
    assert dco_cycles_between(dco, fb).tolist() == [32] * 6

    slipped = np.sort(np.append(dco, fb[2] + 10e-12))
    cycles = dco_cycles_between(slipped, fb)
    assert cycles.tolist() == [32, 32, 33, 32, 32, 32]
    assert count_errors(cycles) == 1


def test_dco_cycles_need_covering_dco_edges():
    dco = np.arange(50) * T_DCO
    with pytest.raises(MeasureError, match="cover"):
        dco_cycles_between(dco, np.array([1, 2, 3]) * T_REF)
    with pytest.raises(MeasureError, match="need two"):
        dco_cycles_between(dco, [1e-9])


def test_count_errors():
    assert count_errors([32, 32, 31, 33, 32]) == 2
    assert count_errors([32, 32, 31, 33, 32], expected=16) == 5
    assert count_errors([32] * 10) == 0
    with pytest.raises(MeasureError):
        count_errors([])


# ============================================================================
# Worst case
# ============================================================================

@pytest.mark.parametrize("values, answer", [
    ([0.3, -0.5, 0.4], -0.5),
    ([3.0, -3.0, 1.0], 3.0),
    ([0.12, 0.14, -0.13], 0.14),
])
def test_worst_in_any_order(values, answer):
    for order in itertools.permutations(values):
        assert worst(order, key=abs) == answer


@pytest.mark.parametrize("values, answer", [
    ([7.2e-12, 3.1e-12], 3.1e-12),
    ([3.1e-12, -1.0e-12], -1.0e-12),
])
def test_worst_smaller_correction_in_both_orders(values, answer):
    for order in (values, values[::-1]):
        assert worst(order, key=lambda value: -value) == answer


@pytest.mark.parametrize("values, answer", [
    ([12.0, -17.5], -17.5),
    ([19.0, 18.0], 19.0),
])
def test_worst_model_error_in_both_orders(values, answer):
    for order in (values, values[::-1]):
        assert worst(order, key=abs) == answer


def test_worst_power_in_both_orders():
    for order in ([21.3, 21.9], [21.9, 21.3]):
        assert worst(order, key=lambda value: value) == 21.9


def test_worst_bad_input_raises():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([0.1, float("nan")])


# ============================================================================
# Real ngspice file
# ============================================================================

DECK = """\
wrdata reader check
vref ref 0 pulse(0 1.2 1n 40p 40p 2n 6.4n)
vfb  fb  0 pulse(0 1.2 1.25n 40p 40p 3.16n 6.4n)
.control
set num_threads=1
tran 10p 40n 0 10p
wrdata headerless.txt v(ref) v(fb)
set wr_vecnames
wrdata paired.txt v(ref) v(fb)
set wr_singlescale
wrdata single.txt v(ref) v(fb)
.endc
.end
"""


def test_ngspice_wrdata(tmp_path):
    (tmp_path / "wrdata.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "wrdata.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    for name in ("paired.txt", "single.txt"):
        data = read_wrdata(tmp_path / name, ["v(ref)", "v(fb)"])
        ref = crossings(data["time"], data["v(ref)"], VDD / 2, "rise")
        fb = crossings(data["time"], data["v(fb)"], VDD / 2, "rise")
        assert ref[:3] == pytest.approx([1.02e-9, 7.42e-9, 13.82e-9], abs=1e-14)
        assert crossings(data["time"], data["v(ref)"], VDD / 2, "fall")[0] == pytest.approx(3.06e-9, abs=1e-14)
        assert phase_errors(ref, fb) == pytest.approx(np.full(ref.size, 250e-12), abs=1e-14)
        assert frequency(data["time"], data["v(fb)"], VDD / 2, 0, 40e-9) == pytest.approx(156.25e6, rel=1e-6)

    with pytest.raises(MeasureError, match="header"):
        read_wrdata(tmp_path / "single.txt", ["v(fb)", "v(ref)"])
    with pytest.raises(MeasureError, match="no wr_vecnames header"):
        read_wrdata(tmp_path / "headerless.txt", ["v(ref)", "v(fb)"])


# ============================================================================
# DCO tank
# ============================================================================

from hacpll.measure import (band_overlaps, carry_error, cycle_swing, fitted_frequency, knee,  # noqa: E402
                            reach_code, trap_corrected, trap_limit)

F_DCO = 5e9


def tank(amplitude, offset=0.0, cycles=20, points=100, growth=0.0):
    """Differential tank waveform: outp and outn about 1.2 V, amplitude the differential peak."""
    time = np.arange(cycles * points + 1) / (points * F_DCO)
    envelope = amplitude * (1 + growth * time * F_DCO / cycles)
    difference = envelope * np.sin(2 * np.pi * F_DCO * time) + offset
    return time, VDD + difference / 2, VDD - difference / 2


def test_cycle_swing_is_differential_peak():
    time, plus, minus = tank(0.7)
    assert cycle_swing(time, plus, minus, 0, time[-1]) == pytest.approx(0.7, rel=1e-3)


def test_cycle_swing_ignores_an_offset():
    time, plus, minus = tank(0.6, offset=0.1)
    assert cycle_swing(time, plus, minus, 0, time[-1]) == pytest.approx(0.6, rel=1e-3)


def test_cycle_swing_takes_the_window_only():
    time, plus, minus = tank(0.5, growth=1.0)
    late = cycle_swing(time, plus, minus, time[-1] / 2, time[-1])
    early = cycle_swing(time, plus, minus, 0, time[-1] / 2)
    assert late > early
    assert late == pytest.approx(0.5 * 1.75, rel=0.03)


def test_cycle_swing_same_with_sides_swapped():
    time, plus, minus = tank(0.8)
    assert cycle_swing(time, minus, plus, 0, time[-1]) == pytest.approx(0.8, rel=1e-3)


def test_cycle_swing_needs_two_cycles():
    time, plus, minus = tank(0.8)
    with pytest.raises(MeasureError, match="whole cycles"):
        cycle_swing(time, plus, minus, 0, 1.5 / F_DCO)
    with pytest.raises(MeasureError):
        cycle_swing(time, plus[:-1], minus, 0, time[-1])
    with pytest.raises(MeasureError, match="not finite"):
        cycle_swing(time, np.where(time > 1e-9, np.nan, plus), minus, 0, time[-1])


def test_fitted_frequency_known_answer():
    time, plus, minus = tank(0.8, cycles=40)
    assert fitted_frequency(time, plus - minus, 0.0, 0, time[-1]) == pytest.approx(F_DCO, rel=1e-6)
    half = fitted_frequency(time, np.sin(np.pi * F_DCO * time), 0.0, 0, time[-1])
    assert half == pytest.approx(F_DCO / 2, rel=1e-6)


def test_fitted_frequency_averages_edge_errors():
    # crossings jittered by +-0.5 ps alternately: the fit keeps the mean period
    edges = np.arange(41) / F_DCO + np.where(np.arange(41) % 2, 0.5e-12, -0.5e-12)
    time = np.sort(np.concatenate([edges - 1e-12, edges + 1e-12]))
    value = np.tile([-1.0, 1.0], edges.size)
    fitted = fitted_frequency(time, value, 0.0, 0, time[-1])
    assert fitted == pytest.approx(F_DCO, rel=1e-4)


def test_fitted_frequency_needs_three_edges():
    time, plus, minus = tank(0.8)
    with pytest.raises(MeasureError, match="need three"):
        fitted_frequency(time, plus - minus, 0.0, 0, 1.5 / F_DCO)


def test_trap_limit_removes_the_square_law():
    def simulated(step):
        return 5e9 * (1 - (2 * np.pi * 5e9 * step) ** 2 / 12)

    assert trap_limit(simulated(2e-12), 2e-12, simulated(1e-12), 1e-12) == pytest.approx(5e9, abs=1)
    assert simulated(1e-12) < 5e9 - 0.3e6


def test_trap_limit_bad_steps_raise():
    with pytest.raises(MeasureError, match="steps"):
        trap_limit(5e9, 1e-12, 5e9, 2e-12)
    with pytest.raises(MeasureError, match="steps"):
        trap_limit(5e9, 1e-12, 5e9, 1e-12)
    with pytest.raises(MeasureError, match="finite"):
        trap_limit(float("nan"), 2e-12, 5e9, 1e-12)


def test_trap_corrected_scales_with_cube():
    assert trap_corrected(5e9, 5e9, 2e6) == pytest.approx(5e9 + 2e6)
    assert trap_corrected(4e9, 5e9, 2e6) == pytest.approx(4e9 + 2e6 * 0.512)
    assert trap_corrected(5e9, 5e9, -2e6) == pytest.approx(5e9 - 2e6)
    with pytest.raises(MeasureError):
        trap_corrected(5e9, 0, 2e6)


PLATEAU_CODES = np.arange(0, 64, 2)
PLATEAU = np.where(PLATEAU_CODES <= 40, 0.025 * PLATEAU_CODES, 1.0 + 0.005 * (PLATEAU_CODES - 40))


def test_reach_code_interpolates():
    assert reach_code(PLATEAU_CODES, PLATEAU, 0.45) == pytest.approx(18)
    assert reach_code(PLATEAU_CODES, PLATEAU, 0.46) == pytest.approx(18.4)
    assert reach_code(PLATEAU_CODES, PLATEAU, 1.05) == pytest.approx(50)
    assert reach_code(PLATEAU_CODES, PLATEAU, 1.2) is None


def test_knee_of_a_plateau():
    # slopes 0.025 and 0.005 V a code at step midpoints 39 and 41 pass 0.0125 at 40.25
    code, swing = knee(PLATEAU_CODES, PLATEAU)
    assert code == pytest.approx(40.25, abs=1e-9)
    assert swing == pytest.approx(1.00125)


def test_knee_of_a_soft_plateau():
    codes = np.arange(10, 64)
    swings = 1.2 * np.tanh((codes - 10) / 40)
    code, swing = knee(codes, swings)

    # mean slope from 0.45 V to 0.65 V, then the code where the slope is half of it
    low, high = np.arctanh(0.45 / 1.2), np.arctanh(0.65 / 1.2)
    reference = 0.2 / (40 * (high - low))
    x = np.arccosh(np.sqrt(0.03 / (reference / 2)))
    assert code == pytest.approx(10 + 40 * x, abs=0.3)
    assert swing == pytest.approx(1.2 * np.tanh(x), abs=0.01)


def test_knee_absent_or_bad_input_raises():
    with pytest.raises(MeasureError, match="no knee"):
        knee(PLATEAU_CODES, 0.02 * PLATEAU_CODES)
    with pytest.raises(MeasureError, match="does not rise"):
        knee(PLATEAU_CODES, np.full(PLATEAU_CODES.size, 0.3))
    with pytest.raises(MeasureError, match="increase"):
        knee(PLATEAU_CODES[::-1], PLATEAU)
    with pytest.raises(MeasureError, match="equal lists"):
        knee(PLATEAU_CODES, PLATEAU[:-1])


from hacpll.measure import trim_setting  # noqa: E402

LEVELS = [0.45 + 0.10 * setting for setting in range(8)]


def test_trim_setting_stops_at_the_knee():
    # 20 mV a code up to code 40, then 4 mV a code
    codes = np.arange(64)
    swings = np.where(codes <= 40, 0.02 * codes, 0.8 + 0.004 * (codes - 40))
    trimmed, chosen = trim_setting(codes, swings, LEVELS)
    assert trimmed == {0: 23, 1: 28, 2: 33, 3: 38, 4: 53}
    assert chosen == 3


def test_trim_setting_without_a_knee_keeps_the_top():
    codes = np.arange(64)
    trimmed, chosen = trim_setting(codes, 0.025 * codes, LEVELS)
    assert len(trimmed) == 8 and chosen == 7


def test_trim_setting_too_low_raises():
    codes = np.arange(64)
    with pytest.raises(MeasureError, match="only settings"):
        trim_setting(codes, 0.009 * codes, LEVELS)


def test_band_overlaps():
    low = [4.50e9, 4.53e9, 4.56e9]
    high = [4.56e9, 4.59e9, 4.62e9]
    assert band_overlaps(low, high) == pytest.approx([50, 50])


def test_band_overlaps_use_the_larger_range():
    low = [4.50e9, 4.53e9]
    high = [4.56e9, 4.61e9]
    assert band_overlaps(low, high) == pytest.approx([100 * 0.03 / 0.08])


def test_band_overlaps_gap_is_negative():
    assert band_overlaps([4.50e9, 4.60e9], [4.56e9, 4.66e9]) == pytest.approx([-100 * 0.04 / 0.06])


def test_band_overlaps_bad_input_raises():
    with pytest.raises(MeasureError, match="no fine range"):
        band_overlaps([4.5e9, 4.6e9], [4.4e9, 4.7e9])
    with pytest.raises(MeasureError, match="equal lists"):
        band_overlaps([4.5e9], [4.6e9])
    with pytest.raises(MeasureError, match="not finite"):
        band_overlaps([4.5e9, float("nan")], [4.6e9, 4.7e9])


def test_carry_error_known_answer():
    lsb = 0.125e6
    assert carry_error(5e9, 5e9 + lsb, 5e9 + 2 * lsb, 5e9 + 3 * lsb) == pytest.approx(0, abs=1e-3)
    assert carry_error(5e9, 5e9 + lsb, 5e9 + 2 * lsb + 0.06e6, 5e9 + 3 * lsb + 0.06e6) == pytest.approx(0.06e6)
    assert carry_error(5e9, 5e9 + lsb, 5e9 + lsb, 5e9 + 2 * lsb) == pytest.approx(-lsb)


def test_carry_error_takes_the_mean_lsb():
    # LSBs of 0.1 and 0.14 MHz either side, a carry of 0.12 MHz
    assert carry_error(5e9, 5.0001e9, 5.00022e9, 5.00036e9) == pytest.approx(0, abs=1)
    assert carry_error(5e9, 5.0001e9, 5.00021e9, 5.00035e9) == pytest.approx(-0.01e6, abs=1)


def test_carry_error_bad_input_raises():
    with pytest.raises(MeasureError, match="does not raise"):
        carry_error(5e9 + 1e6, 5e9, 5e9 + 2e6, 5e9 + 1e6)
    with pytest.raises(MeasureError, match="finite"):
        carry_error(5e9, float("inf"), 5e9, 5e9)


from hacpll.measure import drift_share, fine_offset, fine_rooms  # noqa: E402


def test_fine_rooms_even_steps():
    assert fine_rooms([0, 16, 31], [2e6, 2e6, 2e6], 64e6, 16) == pytest.approx((32e6, 32e6))
    assert fine_rooms([0, 31], [2e6, 2e6], 64e6, 10) == pytest.approx((20e6, 44e6))
    assert fine_rooms([0, 31], [2e6, 2e6], 64e6, 0) == pytest.approx((0, 64e6))


def test_fine_rooms_rising_steps():
    # steps 1 + 2 c / 31 MHz add up to 64 MHz; below code 16 they add to 16 + 240 / 31
    below, above = fine_rooms([0, 31], [1e6, 3e6], 64e6, 16)
    assert below == pytest.approx((16 + 240 / 31) * 1e6)
    assert below + above == pytest.approx(64e6)


def test_fine_rooms_scale_to_the_range():
    assert fine_rooms([0, 31], [1e6, 1e6], 64e6, 16) == pytest.approx((32e6, 32e6))


def test_fine_rooms_bad_input_raises():
    with pytest.raises(MeasureError, match="not a fine code"):
        fine_rooms([0, 31], [2e6, 2e6], 64e6, 33)
    with pytest.raises(MeasureError, match="must rise"):
        fine_rooms([31, 0], [2e6, 2e6], 64e6, 16)
    with pytest.raises(MeasureError, match="positive"):
        fine_rooms([0, 31], [2e6, -2e6], 64e6, 16)


def test_drift_share_takes_the_drift_direction():
    assert drift_share(20e6, 40e6, -10e6, 3e6) == pytest.approx(32.5)
    assert drift_share(20e6, 40e6, 10e6, 3e6) == pytest.approx(65)


def test_drift_share_without_room_raises():
    with pytest.raises(MeasureError, match="no room"):
        drift_share(0.0, 40e6, 10e6, 3e6)


def test_fine_offset_known_answer():
    even = ([0, 31], [2e6, 2e6], 64e6)
    assert fine_offset(*even, 22e6, 3e6) == 0
    # 30 MHz needs 37.5 MHz of room above: three codes down from the middle
    assert fine_offset(*even, -27e6, 3e6) == -3
    assert fine_offset(*even, 27e6, 3e6) == 3


def test_fine_offset_out_of_reach_raises():
    with pytest.raises(MeasureError, match="does not fit"):
        fine_offset([0, 31], [2e6, 2e6], 64e6, 60e6, 3e6)


# the dco bench's worst-picks, each with unequal values in both orders
@pytest.mark.parametrize("values", [[0.01, -0.04, 0.02], [0.02, -0.04, 0.01]])
def test_worst_carry_in_both_orders(values):
    assert abs(worst(values, key=abs)) == pytest.approx(0.04)


@pytest.mark.parametrize("values", [[4.61e9, 4.52e9, 4.70e9], [4.70e9, 4.52e9, 4.61e9]])
def test_lowest_band_in_both_orders(values):
    assert worst(values, key=lambda value: -value) == 4.52e9
    assert worst(values, key=lambda value: value) == 4.70e9


@pytest.mark.parametrize("values", [[(1.41, "pair_p"), (1.52, "lim_n"), (0.9, "leg5")],
                                    [(0.9, "leg5"), (1.52, "lim_n"), (1.41, "pair_p")]])
def test_worst_device_voltage_in_both_orders(values):
    assert worst(values, key=lambda pair: pair[0]) == (1.52, "lim_n")


@pytest.mark.parametrize("values", [[-12.0, 8.0], [8.0, -12.0]])
def test_worst_held_swing_in_both_orders(values):
    assert worst(values, key=abs) == -12.0


# ============================================================================
# Amplitude trim
# ============================================================================

from hacpll.measure import bus_values, cycle_mean, cycle_swings, settle_time, window_swing  # noqa: E402


def bus_trace(codes, step=1e-9):
    """Six tail lines holding each code for one step, with 10 ps edges."""
    time = np.arange(0, step * len(codes), 10e-12)
    index = np.minimum((time / step).astype(int), len(codes) - 1)
    trace = {"time": time}
    for bit in range(6):
        trace[f"v(tail{bit})"] = VDD * ((np.array(codes)[index] >> bit) & 1)
    return trace


def test_bus_values_reads_lsb_first():
    trace = bus_trace([1, 2, 37, 63, 0])
    assert bus_values(trace, "v(tail{})", 6, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], VDD / 2).tolist() == \
        [1, 2, 37, 63, 0]


def test_bus_values_bad_input_raises():
    trace = bus_trace([5, 6])
    with pytest.raises(MeasureError, match="no bus line"):
        bus_values(trace, "v(tail{})", 7, [0.5e-9], VDD / 2)
    with pytest.raises(MeasureError, match="leave the trace"):
        bus_values(trace, "v(tail{})", 6, [3e-9], VDD / 2)
    with pytest.raises(MeasureError, match="finite"):
        bus_values(trace, "v(tail{})", 6, [np.nan], VDD / 2)


def test_cycle_mean_removes_a_ripple():
    time = np.arange(0, 5e-9, 1e-12)
    value = 3e-3 + 1e-3 * np.sin(2 * np.pi * 5e9 * time)
    mean = cycle_mean(time, value, 0.2e-9)
    assert np.allclose(mean[time > 0.3e-9], 3e-3, atol=2e-6)


def test_cycle_mean_of_a_step_is_a_ramp():
    time = np.arange(0, 2e-9, 1e-12)
    value = np.where(time >= 1e-9, 2.0, 0.0)
    mean = cycle_mean(time, value, 0.2e-9)
    assert mean[np.searchsorted(time, 1.1e-9)] == pytest.approx(1.0, abs=0.02)
    assert mean[np.searchsorted(time, 1.25e-9)] == pytest.approx(2.0, abs=1e-9)


def test_cycle_mean_bad_width_raises():
    with pytest.raises(MeasureError, match="width"):
        cycle_mean([0, 1e-9, 2e-9], [0, 1, 2], 0)


def test_cycle_swings_follow_the_envelope():
    time = np.arange(0, 4e-9, 1e-12)
    amplitude = np.where(time < 2e-9, 0.3, 0.6)
    plus = 1.2 + amplitude / 2 * np.sin(2 * np.pi * 5e9 * time)
    minus = 1.2 - amplitude / 2 * np.sin(2 * np.pi * 5e9 * time)
    ends, swings = cycle_swings(time, plus, minus)
    assert np.allclose(swings[ends < 1.9e-9], 0.3, rtol=1e-3)
    assert np.allclose(swings[ends > 2.3e-9], 0.6, rtol=1e-3)
    ends, swapped = cycle_swings(time, minus, plus)
    assert np.allclose(swapped[ends < 1.9e-9], 0.3, rtol=1e-3)
    assert np.allclose(swapped[ends > 2.3e-9], 0.6, rtol=1e-3)


def test_cycle_swings_read_peaks_between_coarse_samples():
    # 16 samples a cycle, phased so that no sample lands on a peak
    time = np.arange(0, 4e-9, 12.5e-12) + 3.1e-12
    plus = 1.2 + 0.4 * np.sin(2 * np.pi * 5e9 * time)
    minus = 1.2 - 0.4 * np.sin(2 * np.pi * 5e9 * time)
    _, swings = cycle_swings(time, plus, minus)
    assert np.allclose(swings, 0.8, rtol=2e-3)
    assert window_swing(time, plus, minus, 1e-9, 3e-9) == pytest.approx(0.8, rel=2e-3)


def test_window_swing_needs_two_cycles():
    time = np.arange(0, 4e-9, 5e-12)
    plus = 0.3 * np.sin(2 * np.pi * 5e9 * time)
    with pytest.raises(MeasureError, match="whole cycles"):
        window_swing(time, plus, 0 * time, 1.05e-9, 1.3e-9)


def test_cycle_swings_need_a_cycle():
    time = np.arange(0, 0.1e-9, 1e-12)
    with pytest.raises(MeasureError, match="whole cycles"):
        cycle_swings(time, np.sin(2 * np.pi * 5e9 * time), 0 * time)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    time = np.arange(0, 50e-9, 5e-12)
    start, tau = 10e-9, 2e-9
    value = 1.0 + sign * 0.5 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    settled = settle_time(time, value, start, 50e-9, 0.01)
    # 0.5 exp(-t / tau) = 0.01 less the tail's own small offset from the end value
    assert settled == pytest.approx(tau * np.log(50), rel=0.01)
    assert settle_time(time, value, start, 50e-9, 0.02) == pytest.approx(tau * np.log(25), rel=0.01)


def test_settle_time_of_a_flat_trace_is_zero():
    time = np.arange(0, 10e-9, 10e-12)
    assert settle_time(time, 0 * time + 0.4, 1e-9, 9e-9, 1e-3) == 0.0


def test_settle_time_bad_input_raises():
    time = np.arange(0, 10e-9, 1e-9)
    with pytest.raises(MeasureError, match="band"):
        settle_time(time, time, 1e-9, 9e-9, 0)
    with pytest.raises(MeasureError, match="band"):
        settle_time(time, time, 9e-9, 1e-9, 0.1)
    with pytest.raises(MeasureError, match="too few"):
        settle_time(time, time, 2.1e-9, 2.2e-9, 0.1)


# ============================================================================
# Start values of AC-coupled nodes
# ============================================================================

def coupled_trace(offset=0.05, ramp=0.0, swing_p=0.5, cycles=400):
    """A 5 GHz tank about 1.2 V and two nodes behind capacitors, each swinging with its
    side about 0.6 V + offset (+ ramp V/s), and a common node with a second harmonic."""
    time = np.linspace(0, cycles * 0.2e-9, cycles * 64 + 1)
    phase = 2 * np.pi * 5e9 * time
    return {"time": time, "v(outp)": 1.2 + swing_p * np.sin(phase), "v(outn)": 1.2 - swing_p * np.sin(phase),
            "v(a)": 0.6 + offset + ramp * time + 0.1 * np.sin(phase),
            "v(b)": 0.4 - offset - 0.1 * np.sin(phase),
            "v(c)": 0.3 + 0.02 * np.cos(2 * phase)}


def test_coupled_levels_known_answer():
    values, drift = coupled_levels(coupled_trace(), {"a": "outp", "b": "outn", "c": None}, 20e-9)
    assert values["a"] == pytest.approx(0.65, abs=1e-4)
    assert values["b"] == pytest.approx(0.35, abs=1e-4)
    # at the tank's rest level the second harmonic is at its peak
    assert values["c"] == pytest.approx(0.32, abs=1e-4)
    assert drift == pytest.approx(0.0, abs=1e-6)


def test_coupled_levels_worst_drift_in_both_orders():
    trace = coupled_trace(ramp=1e5)
    trace["v(b)"] = trace["v(b)"] - 3e5 * trace["time"]
    for nodes in ({"a": "outp", "b": "outn"}, {"b": "outn", "a": "outp"}):
        _, drift = coupled_levels(trace, nodes, 20e-9)
        assert drift == pytest.approx(3e5 * 20e-9, rel=0.02)


def test_coupled_levels_drift():
    values, drift = coupled_levels(coupled_trace(ramp=1e5), {"a": "outp"}, 20e-9)
    assert drift == pytest.approx(1e5 * 20e-9, rel=0.02)
    assert values["a"] == pytest.approx(0.65 + 1e5 * 70e-9, abs=2e-4)


@pytest.mark.parametrize("change, message", [
    (lambda trace: trace.pop("v(a)"), "no v\\(a\\)"),
    (lambda trace: trace.update({"v(outp)": np.full_like(trace["time"], 1.2)}), "passes its rest level 0 times"),
    (lambda trace: trace.update({"time": trace["time"][:1]}), "no time axis"),
])
def test_coupled_levels_bad_input_fails(change, message):
    trace = coupled_trace()
    change(trace)
    with pytest.raises(MeasureError, match=message):
        coupled_levels(trace, {"a": "outp"}, 20e-9)


def test_coupled_levels_too_short_fails():
    with pytest.raises(MeasureError, match="do not fit"):
        coupled_levels(coupled_trace(cycles=100), {"a": "outp"}, 20e-9)

# ============================================================================
# tests/test_measure.py   known-answer tests of the loop measurements
# ============================================================================

import itertools
import subprocess

import numpy as np
import pytest

from hacpll.measure import (MeasureError, code_from_bits, code_travel, count_errors, crossings,
                            dco_cycles_between, frequency, hold_pp, phase_errors, read_wrdata,
                            swing, worst)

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

PAIRED = """\
 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.20000000e+00 
 1.00000000e-12  6.00000000e-01  1.00000000e-12  6.00000000e-01 
 2.00000000e-12  1.20000000e+00  2.00000000e-12  0.00000000e+00 
"""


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
    (" time v(a) time v(b)\n" + PAIRED, "header"),
    (" 0 0 0 0 0\n", "columns"),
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


# ============================================================================
# Bank codes
# ============================================================================

def test_code_from_bits():
    fine = [1] * 5 + [0] * 27
    assert code_from_bits(fine, [1, 1, 0, 1]) == 5 * 16 + 11
    assert code_from_bits([0] * 32, [0, 0, 0, 0]) == 0
    assert code_from_bits([1] * 32, [1, 1, 1, 1]) == 32 * 16 + 15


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


def test_code_travel():
    preset = code_from_bits([1] * 16 + [0] * 16, [0, 0, 0, 1])
    codes = [preset, preset + 5, preset - 12, preset + 3]
    assert code_travel(codes, preset) == 12
    assert code_travel([code_from_bits([1] * 17 + [0] * 15, [0, 0, 0, 0])], preset) == 8


def test_code_travel_bad_input_raises():
    with pytest.raises(MeasureError):
        code_travel([], 100)
    with pytest.raises(MeasureError):
        code_travel([100, 100.5], 100)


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
wrdata paired.txt v(ref) v(fb)
set wr_singlescale
set wr_vecnames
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

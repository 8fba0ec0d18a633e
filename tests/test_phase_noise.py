# ============================================================================
# tests/test_phase_noise.py   known-answer tests of the phase noise estimate
# ============================================================================

import math
import struct

import numpy as np
import pytest

from hacpll.measure import MeasureError
from hacpll.phase_noise import (BOLTZMANN, corner, cross, cycle_mean, cycle_power, dbc, delays, density,
                                evaluate, fourier, harmonics, isf, isf_rms, kick_phases, knee_selection, nyquist,
                                phase_shifts, read_raw)

F0     = 5e9
PERIOD = 1 / F0
Q_MAX  = 1e-12
CHARGE = 20e-15
OFFSET = 1e6
TAUS   = np.geomspace(0.1e-9, 3e-9, 40)
WIDTH  = 4e-12


def sine_isf(phase):
    return np.cos(phase + 0.4)


def kicked_run(gamma, charge=CHARGE, tau=0.6e-9, settle_share=0.15, kicks=19, noise=0.0):
    """Reference and kicked edges of a 5 GHz oscillator kicked at phases spread over the cycle.

    Each kick moves the crossings by its share of gamma, part at once and part
    settling with tau, plus a fast wobble in the first cycle."""
    rises = 17e-12 + PERIOD * np.arange(160)
    falls = rises + PERIOD / 2
    reference = np.sort(np.concatenate([rises, falls]))
    # the first two kicks land 1 ps after rising crossings, which then read them half-way
    first = rises[5] + 1e-12
    times = np.concatenate([[first], first + 4 * PERIOD + np.arange(kicks - 1) * (4 + 1 / kicks) * PERIOD])
    phases = kick_phases(times, rises)
    shifts = gamma(phases) * charge / Q_MAX

    offset = np.zeros_like(reference)
    for time, shift in zip(times, shifts):
        since = reference - time
        final = shift / (2 * math.pi * F0)
        offset += np.where(since > 0, final * (1 - settle_share * np.exp(-since / tau))
                           + final * 0.3 * np.exp(-since / 40e-12), 0.0)
        offset += np.where((since > -WIDTH) & (since <= 0), final / 2, 0.0)
    offset += noise * np.random.default_rng(1).standard_normal(offset.size)
    return reference, reference - offset, times, phases, shifts, rises


# ============================================================================
# Phase shifts and the ISF
# ============================================================================

def test_shifts_recovered_from_crossings():
    reference, kicked, times, _, shifts, _ = kicked_run(sine_isf)
    edge_times, offsets = delays(reference, kicked)
    found, tau, residual = phase_shifts(edge_times, offsets, times, F0, 0.35e-9, TAUS, WIDTH)
    assert found == pytest.approx(shifts, rel=2e-3, abs=2e-3 * np.abs(shifts).max())
    assert tau == pytest.approx(0.6e-9, rel=0.1)
    assert residual < 1e-16


def test_shift_sign_follows_the_kicked_copy():
    reference = 10e-12 + 100e-12 * np.arange(40)
    early = reference - np.where(reference > 1e-9, 1e-12, 0.0)
    times, offsets = delays(reference, early)
    assert offsets[-1] == pytest.approx(1e-12)
    shift, _, _ = phase_shifts(times, offsets, [1e-9], F0, 0.2e-9, TAUS)
    assert shift[0] == pytest.approx(2 * math.pi * F0 * 1e-12, rel=1e-3)
    times, offsets = delays(early, reference)
    shift, _, _ = phase_shifts(times, offsets, [1e-9], F0, 0.2e-9, TAUS)
    assert shift[0] < 0


def test_edge_inside_a_kick_is_left_out():
    reference, kicked, times, _, shifts, _ = kicked_run(sine_isf)
    edge_times, offsets = delays(reference, kicked)
    blind, _, _ = phase_shifts(edge_times, offsets, times, F0, 0.35e-9, TAUS)
    assert np.max(np.abs(blind - shifts)) > 0.05 * np.max(np.abs(shifts))


def test_kick_phase_of_a_known_fraction():
    rises = 200e-12 * np.arange(10)
    assert kick_phases([450e-12, 1050e-12], rises) == pytest.approx([math.pi / 2, math.pi / 2])


def test_fourier_of_a_sine_isf():
    phases = np.linspace(0, 2 * math.pi, 19, endpoint=False) + 0.1
    coefficients = fourier(phases, 0.25 + sine_isf(phases), 4)
    assert coefficients[0] == pytest.approx(0.25)
    assert isf_rms(coefficients) == pytest.approx(math.sqrt(0.25 ** 2 + 0.5))
    assert evaluate(coefficients, [1.0]) == pytest.approx(0.25 + sine_isf(1.0))


# ============================================================================
# Closed-form phase noise
# ============================================================================

def pipeline(charge=CHARGE, q_max=Q_MAX, noise=1e-22):
    """L(1 MHz) in dBc/Hz from kicks, through the ISF, to one white source into outp."""
    reference, kicked, times, phases, _, _ = kicked_run(sine_isf)
    edge_times, offsets = delays(reference, kicked)
    shifts, _, _ = phase_shifts(edge_times, offsets, times, F0, 0.35e-9, TAUS, WIDTH)
    coefficients = fourier(phases, isf(shifts, charge, q_max), 5)
    points = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    gamma_p, gamma_n = evaluate(coefficients, points), evaluate(coefficients, points + math.pi)
    source, none = np.full(24, noise), np.zeros(24)
    power = cycle_power(gamma_p, gamma_n, source, none, none)
    mean = cycle_mean(gamma_p, gamma_n, source, none, none)
    return float(dbc(density(harmonics(power, mean) + mean ** 2, q_max, OFFSET)))


def closed_form(noise=1e-22, gamma_rms_squared=0.5, q_max=Q_MAX, offset=OFFSET):
    return 10 * math.log10(gamma_rms_squared * noise / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def test_sine_isf_and_white_source_give_the_closed_form():
    assert pipeline() == pytest.approx(closed_form(), abs=0.02)


def test_white_phase_noise_falls_20_db_a_decade():
    low = dbc(density(1e-22, Q_MAX, 1e5))
    high = dbc(density(1e-22, Q_MAX, 1e6))
    assert low - high == pytest.approx(20.0)


def test_charge_of_twice_the_size_shows():
    # the same crossings read with twice the charge mean half the sensitivity
    assert pipeline(charge=2 * CHARGE) - pipeline() == pytest.approx(-20 * math.log10(2), abs=0.01)


def test_q_max_of_twice_the_size_shows():
    points = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    source = np.full(24, 1e-22)
    power = cycle_power(np.cos(points), -np.cos(points), source, np.zeros(24), np.zeros(24))
    single = dbc(density(power, Q_MAX, OFFSET))
    double = dbc(density(power, 2 * Q_MAX, OFFSET))
    assert single == pytest.approx(closed_form(), abs=1e-9)
    assert double - single == pytest.approx(-20 * math.log10(2))


def test_differential_source_sees_both_nodes():
    # a current between outp and outn: a = -b, so Gamma_p - Gamma_n = 2 cos and <4 cos^2> = 2
    points = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    noise = np.full(24, 1e-22)
    c = cross(noise, noise, np.zeros(24))
    power = cycle_power(np.cos(points), -np.cos(points), noise, noise, c)
    assert power == pytest.approx(2e-22)
    same = cycle_power(np.cos(points), -np.cos(points), noise, noise, -c)
    assert same == pytest.approx(0.0, abs=1e-36)


def test_flicker_upconverts_through_the_isf_mean():
    points = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    gamma_p, gamma_n = 0.3 + np.cos(points), 0.3 - np.cos(points)
    noise, none = np.full(24, 1e-20), np.zeros(24)

    # into outp alone: <Gamma> sqrt(S)
    alone = cycle_mean(gamma_p, gamma_n, noise, none, none)
    assert alone == pytest.approx(0.3e-10)
    expected = 10 * math.log10(0.09 * 1e-20 / (2 * Q_MAX ** 2 * (2 * math.pi * OFFSET) ** 2))
    assert dbc(density(alone ** 2, Q_MAX, OFFSET)) == pytest.approx(expected)

    # into both nodes with one sign (a tail), and with opposite signs (the pair)
    same = cycle_mean(gamma_p, gamma_n, noise, noise, np.full(24, 1e-20))
    opposite = cycle_mean(gamma_p, gamma_n, noise, noise, np.full(24, -1e-20))
    assert same == pytest.approx(0.6e-10)
    assert opposite == pytest.approx(0.0, abs=1e-24)


def test_mean_and_harmonics_make_gamma_rms():
    # a stationary white source: H + M^2 = Gamma_rms^2 S, whatever the mean
    points = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    gamma_p, gamma_n = 0.3 + np.cos(points), 0.3 - np.cos(points)
    noise, none = np.full(24, 1e-22), np.zeros(24)
    power = cycle_power(gamma_p, gamma_n, noise, none, none)
    mean = cycle_mean(gamma_p, gamma_n, noise, none, none)
    assert harmonics(power, mean) == pytest.approx(0.5e-22)
    assert harmonics(power, mean) + mean ** 2 == pytest.approx((0.09 + 0.5) * 1e-22)


def test_corner_of_a_known_flicker_law():
    offsets = np.geomspace(1e3, 1e8, 6)
    assert corner(offsets, np.full(6, 1e-20), 1e-15 / offsets) == pytest.approx(1e5)
    high = offsets[3:]
    assert corner(high, np.full(3, 1e-20), 1e-15 / high) == pytest.approx(1e5)
    low = offsets[:2]
    assert corner(low, np.full(2, 1e-20), 1e-15 / low) == pytest.approx(1e5)


def test_nyquist_of_a_resistor():
    p, q, c = nyquist(1 / 400, 1 / 400, -1 / 800, 25.0)
    assert p == pytest.approx(4 * BOLTZMANN * 298.15 / 400)
    assert c == pytest.approx(-p / 2)


# ============================================================================
# Raw files
# ============================================================================

NAMES = ["frequency", "onoise_n.xdco.xm1.nsg13_lv_nmos_flicker", "onoise_r.xdco.xr1.r1_body 1/f noise"]


def raw_bytes(names=NAMES, rows=((1e3, 2e-10, 3e-11), (1e6, 4e-12, 5e-13)), flags="real", count=None, cut=0):
    header = ["Title: pn noise", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<d", value) for row in rows for value in row)
    blob = ("\n".join(header) + "\nBinary:\n").encode() + data
    return blob[:len(blob) - cut]


def test_read_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(raw_bytes())
    raw = read_raw(path)
    assert raw["names"] == NAMES
    assert raw["values"][1].tolist() == [1e6, 4e-12, 5e-13]


@pytest.mark.parametrize("blob, message", [
    (raw_bytes(cut=8), "bytes of data"),
    (raw_bytes().replace(b"Binary:", b"Values:"), "Binary"),
    (raw_bytes(flags="complex"), "only real"),
    (raw_bytes(count=4), "variables listed"),
    (raw_bytes(rows=((1e3, float("nan"), 0.0),)), "not finite"),
    (raw_bytes().replace(b"\t1\t", b"\t7\t"), "out of order"),
])
def test_garbled_raw_fails(tmp_path, blob, message):
    path = tmp_path / "bad.raw"
    path.write_bytes(blob)
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


# ============================================================================
# Missing or garbled inputs
# ============================================================================

def test_lost_edge_fails():
    reference = 100e-12 * np.arange(40)
    kicked = np.delete(reference, 20)
    with pytest.raises(MeasureError, match="quarter period"):
        delays(reference, kicked)


def test_extra_edge_fails():
    reference = 100e-12 * np.arange(40)
    kicked = np.sort(np.append(reference, 2005e-12))
    with pytest.raises(MeasureError, match="kicked edges against"):
        delays(reference, kicked)


def test_kick_without_a_settled_tail_fails():
    reference, kicked, times, _, _, _ = kicked_run(sine_isf)
    edge_times, offsets = delays(reference, kicked)
    with pytest.raises(MeasureError, match="after the last kick"):
        phase_shifts(edge_times, offsets, np.append(times, edge_times[-1] - 0.1e-9), F0, 0.35e-9, TAUS, WIDTH)


@pytest.mark.parametrize("call", [
    lambda: isf([0.1, float("nan")], CHARGE, Q_MAX),
    lambda: isf([0.1], 0.0, Q_MAX),
    lambda: isf([0.1], CHARGE, 0.0),
    lambda: fourier([0.1, 0.2, 0.3], [1, 2, 3], 2),
    lambda: fourier([0.1, 0.2], [1], 1),
    lambda: cycle_power([1, 1], [1, 1], [-1e-22, 1e-22], [0, 0], [0, 0]),
    lambda: cycle_power([1, 1], [1, 1], [1e-22], [0], [0]),
    lambda: cycle_mean([1, 1], [1, 1], [1e-22, 1e-22], [1e-22, 1e-22], [3e-22, 0]),
    lambda: cross([1e-22], [1e-22], [1e-22, 1e-22]),
    lambda: harmonics(1e-22, 2e-11),
    lambda: density(1e-22, Q_MAX, 0.0),
    lambda: dbc(0.0),
    lambda: corner([1e3, 1e4], [1e-20, 1e-20], [1e-22, 1e-21]),
    lambda: kick_phases([5e-9], 200e-12 * np.arange(10)),
])
def test_bad_input_fails(call):
    with pytest.raises(MeasureError):
        call()


# ============================================================================
# Knee selection
# ============================================================================

LEVELS = [0.45 + 0.10 * setting for setting in range(8)]


def plateau(knee_code, slope=0.02, floor=0.2, bend=0.2):
    """Swing against tail code: linear up to the knee, then a fifth of the slope."""
    def swing_of(code, level=None):
        rising = floor + slope * min(code, knee_code)
        return rising + bend * slope * max(code - knee_code, 0)
    return swing_of


def test_knee_selection_stops_below_the_plateau():
    # 5 codes a setting up to code 40 (swing 1.0 V), then 25 codes a setting
    setting, code = knee_selection(plateau(40), LEVELS, cap=7)
    assert setting == 5
    assert plateau(40)(code) < LEVELS[5] <= plateau(40)(code + 1)


def test_knee_selection_moves_with_the_knee_in_both_directions():
    low, _ = knee_selection(plateau(30), LEVELS, cap=7)
    high, _ = knee_selection(plateau(50), LEVELS, cap=7)
    assert low == 3
    assert high == 7


def test_knee_selection_keeps_the_cap():
    setting, code = knee_selection(plateau(63), LEVELS, cap=4)
    assert setting == 4
    assert code == 32


def test_knee_selection_without_knee_trims_the_cap():
    setting, code = knee_selection(plateau(40), LEVELS, cap=3, knee=False)
    assert setting == 3
    assert plateau(40)(code) < LEVELS[3] <= plateau(40)(code + 1)


def test_knee_selection_reads_only_the_trial_codes():
    seen = []

    def swing_of(code, level):
        seen.append(code)
        return plateau(40)(code)

    knee_selection(swing_of, LEVELS, cap=7)
    # six full trials, then three for each of the six settings tried above
    assert len(seen) == 6 + 3 * 6
    assert max(seen) <= 63


def test_knee_selection_with_a_swing_that_never_reaches():
    assert knee_selection(lambda code, level: 0.1, LEVELS, cap=7) == (0, 63)


def stepped(codes):
    """Swing against code through the given trimmed code at each setting, linear between them."""
    def swing_of(code, level):
        return float(np.interp(code, [0, *codes], [0.0, *LEVELS[:len(codes)]]))
    return swing_of


def test_knee_selection_allows_one_code_of_quantisation_at_setting_2():
    # steps of 2 then 4 codes stay in the current-limited region, 2 then 5 do not
    kept, _ = knee_selection(stepped([13, 15, 19, 22, 25, 28, 31, 34]), LEVELS, cap=7)
    stopped, code = knee_selection(stepped([13, 15, 20, 23, 26, 29, 32, 35]), LEVELS, cap=7)
    assert kept > 2
    assert (stopped, code) == (1, 14)
    assert kept == 7

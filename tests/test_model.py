# ============================================================================
# tests/test_model.py   closed-form tests of the z-domain loop model
# ============================================================================

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from hacpll import cosim, model
from hacpll.model import F_TARGET, T_REF, ModelError, Params

ROOT = Path(__file__).resolve().parent.parent


def nominal(**changes):
    return Params.nominal().replace(**changes)


def prop_phase(params=None):
    """Phase moved a reference cycle by one prop unit, the closed-form limit cycle of a prop-only loop."""
    params = params or Params.nominal()
    return params.prop_step_hz / F_TARGET * T_REF


# ============================================================================
# Parameters
# ============================================================================

def test_nominal_is_the_plan():
    params = Params.nominal()
    assert params.band_hz[0] == 0
    assert 4.53e9 < params.f_base_hz < 4.57e9
    assert 5.43e9 < params.f_base_hz + params.band_hz[31] < 5.47e9
    steps = np.diff(params.band_hz)
    assert 25e6 < steps[15] < 35e6
    middle = model.dco_frequency(params, 17, 16, 0, 0)
    assert abs(middle - 5.0e9) < 50e6


def test_missing_parameter_fails():
    values = dataclasses.asdict(Params.nominal())
    del values["prop_step_hz"]
    with pytest.raises(TypeError):
        Params(**values)


@pytest.mark.parametrize("change", [
    dict(band_hz=tuple(range(31))),
    dict(band_hz="0 1 2"),
    dict(band_hz=tuple(np.arange(32.0)[::-1] - 31)),
    dict(carry_error_hz=(0.0, 0.0)),
    dict(carry_error_hz=(0.0, "x", 0.0)),
    dict(prop_step_hz=float("nan")),
    dict(prop_step_hz=-0.2e6),
    dict(sub_step_hz=0.0),
    dict(fine_step_hz=2.4e6),
    dict(offset_s=0.3),
    dict(detector_noise_s=0.2),
    dict(pn_1mhz_dbc=110.0),
    dict(capacitance_scale=0.0),
    dict(f_base_hz=None),
])
def test_garbled_parameter_fails(change):
    values = dict(dataclasses.asdict(Params.nominal()), **change)
    with pytest.raises(ModelError):
        Params(**values)


def test_carry_errors_land_on_their_codes():
    # unequal errors, so a swapped order or sign shows
    carries = (-0.030e6, 0.010e6, 0.045e6)
    params = nominal(carry_error_hz=carries, fine_step_hz=2.0e6 + carries[1])
    coarse = 16
    assert params.step_at_hz == pytest.approx(params.f_base_hz + params.band_hz[coarse])
    for code, carry in zip(model.CARRY_CODES, carries):
        below = model.dco_frequency(params, coarse, code, 15, 0)
        above = model.dco_frequency(params, coarse, code + 1, 0, 0)
        assert above - below - params.sub_step_hz == pytest.approx(carry, abs=1.0)
    sub = model.dco_frequency(params, coarse, 16, 1, 0) - model.dco_frequency(params, coarse, 16, 0, 0)
    assert sub == pytest.approx(params.sub_step_hz, rel=1e-9)


def test_bank_gain_follows_the_sub_step_at_each_code():
    # the sub LSB at fine 0, 16 and 31 sets one gain for every finger at that code
    subs = (0.100e6, 0.125e6, 0.150e6)
    params = nominal(sub_steps_hz=subs)
    coarse = 16
    for code, sub in zip(model.CARRY_CODES, subs):
        step = model.dco_frequency(params, coarse, code, 1, 0) - model.dco_frequency(params, coarse, code, 0, 0)
        assert step == pytest.approx(sub, rel=1e-9)
        prop = model.dco_frequency(params, coarse, code, 0, 1) - model.dco_frequency(params, coarse, code, 0, 0)
        assert prop == pytest.approx(params.prop_step_hz * sub / subs[1], rel=1e-9)
        cell = model.dco_frequency(params, coarse, code + 1, 0, 0) - model.dco_frequency(params, coarse, code, 0, 0)
        assert cell == pytest.approx(16 * sub, rel=1e-9)
    plain = Params.nominal()
    assert model.fine_cells(nominal(sub_steps_hz=(0.125e6,) * 3)) == pytest.approx(model.fine_cells(plain))


@pytest.mark.parametrize("subs", [(0.1e6, 0.2e6, 0.15e6), (0.1e6, 0.125e6), (0.0, 0.125e6, 0.15e6)])
def test_garbled_sub_steps_fail(subs):
    with pytest.raises(ModelError):
        nominal(sub_steps_hz=subs)


def test_steps_follow_the_cube_of_the_band():
    params = Params.nominal()
    for coarse in (0, 31):
        band = params.f_base_hz + params.band_hz[coarse]
        step = model.dco_frequency(params, coarse, 1, 0, 0) - model.dco_frequency(params, coarse, 0, 0, 0)
        assert step == pytest.approx(params.fine_step_hz * (band / params.step_at_hz) ** 3, rel=1e-9)


def test_capacitance_scale_moves_by_its_square_root():
    low = model.dco_frequency(nominal(capacitance_scale=1.12), 9, 20, 3, 1)
    assert low == pytest.approx(model.dco_frequency(Params.nominal(), 9, 20, 3, 1) / math.sqrt(1.12))


# ============================================================================
# Registers and the logic's tables
# ============================================================================

def rtl_parameters():
    text = (ROOT / "rtl/pll_cosim.sv").read_text()
    found = re.findall(r"parameter\s+(?:bit|logic(?:\s*\[\d+:0\])?)\s+(\w+)\s*=\s*(?:\d+'[bd])?(\d+)", text)
    return {name.lower(): int(value) for name, value in found}


def test_reset_values_match_the_logic():
    rtl = rtl_parameters()
    assert rtl, "no parameters read from rtl/pll_cosim.sv"
    regs = model.registers()
    for name in ("win_len", "ki_acq", "ki_trk", "shift_preload", "sum_limit", "run_limit",
                 "span_acq", "span_trk", "lol_limit", "start_wait", "trim_step"):
        assert name in rtl, name
    for name, value in rtl.items():
        if name in regs:
            assert regs[name] == value, name


@pytest.mark.parametrize("values", [dict(ki_acc=8), dict(win_len=512), dict(ki_trk=-1), dict(ki_acq=2.5),
                                    dict(sum_limit="16")])
def test_garbled_register_fails(values):
    with pytest.raises(ModelError):
        model.registers(values)


def test_johnson_table_matches_the_decoder():
    text = (ROOT / "rtl/johnson_decode.sv").read_text()
    table = {int(word.replace("_", ""), 2): int(index)
             for word, index in re.findall(r"8'b([01_]{9}):\s*index\s*=\s*4'd(\d+)", text)}
    assert len(table) == 16
    for state, index in table.items():
        assert model.johnson_index(state) == index
        assert model.johnson_state(index) == state
    assert model.johnson_index(0b0000_0101) is None


# ============================================================================
# Plant
# ============================================================================

def test_plant_sign_and_offset():
    # offset_s is where the decision flips, positive with fb late
    params = model.place(nominal(offset_s=0.4e-12), 16, 256, 0)
    for phase, expected in ((0.5e-12, 1), (0.3e-12, 0), (-0.5e-12, 0)):
        plant = model.Plant(params, phase_s=phase)
        plant.set_codes(16, 16, 0, 0)
        plant.step()
        plant.step()
        assert plant.phase_error_s == pytest.approx(phase, abs=1e-15)
        assert plant.step()[0] == expected, phase


def test_plant_prop_units_follow_the_retimed_decision():
    params = Params.nominal()
    placed = model.place(params, 16, 256, 0)
    plant = model.Plant(placed, phase_s=5e-12)
    plant.set_codes(16, 16, 0, 0b0101)
    assert plant.frequency_hz == pytest.approx(F_TARGET + 2 * params.prop_step_hz, rel=1e-6, abs=2e3)
    before = plant.phase_error_s
    plant.step()
    # two units on for the whole cycle: the DCO runs fast and fb moves early
    assert before - plant.phase_error_s == pytest.approx(2 * prop_phase(params), rel=0.02)


def test_plant_hold_and_restart():
    plant = model.Plant(Params.nominal(), phase_s=1e-9)
    plant.hold()
    dec, dec_d, state = plant.step()
    assert (dec, dec_d, state) == (1, 1, 0)
    plant.restart(0.25e-9)
    dec, dec_d, state = plant.step()
    assert plant.phase_error_s == pytest.approx(0.25e-9)
    assert dec == 1 and dec_d == 1
    assert model.johnson_index(state) in (7, 8)
    dec, dec_d, _ = plant.step()
    assert (dec, dec_d) == (1, 1)      # fb late by 0.25 ns, and the held decision before it


def test_plant_counts_sixteen_states_a_cycle():
    params = Params.nominal()
    placed = model.place(params, 16, 256, 0, error_hz=-2 / (128 * T_REF))
    plant = model.Plant(placed)
    plant.set_codes(16, 16, 0, 0)
    # a DCO slow by 2.44 MHz falls one state (two DCO cycles) behind every 128 cycles
    plant.sample_offset_s = 0.0
    indices = []
    for _ in range(1024):
        _, _, state = plant.step()
        index = model.johnson_index(state)
        assert index is not None
        indices.append(index)
    assert len(set(indices)) >= 8
    changes = np.count_nonzero(np.diff(indices))
    assert 7 <= changes <= 9


@pytest.mark.parametrize("codes", [(32, 0, 0, 0), (0, 33, 0, 0), (0, 0, 16, 0), (0, 0, 0, 16), (0, 1.5, 0, 0)])
def test_plant_refuses_codes_outside_their_range(codes):
    with pytest.raises(ModelError):
        model.Plant(Params.nominal()).set_codes(*codes)


def test_detector_noise_is_gaussian_and_seeded():
    params = nominal(detector_noise_s=0.5e-12)
    placed = model.place(params, 16, 256, 0)
    decisions = []
    for seed in range(1):
        plant = model.Plant(placed, seed=seed, noise=True)
        plant._dco = None
        plant.set_codes(16, 16, 0, 0)
        for _ in range(4000):
            plant._excess = -0.5e-12 * F_TARGET
            plant.step()
            decisions.append(plant._sample)
    # fb late by one sigma: P(dec = 1) = 0.841
    assert np.mean(decisions) == pytest.approx(0.841, abs=0.03)
    one = model.Plant(placed, seed=4, noise=True)
    two = model.Plant(placed, seed=4, noise=True)
    assert [one.step() for _ in range(50)] == [two.step() for _ in range(50)]


@pytest.mark.parametrize("value", [-0.1e-12, 0.2, float("nan"), "x"])
def test_garbled_divider_noise_fails(value):
    with pytest.raises(ModelError):
        nominal(divider_noise_s=value)


def test_divider_noise_moves_the_decision_like_the_detector_noise():
    params = nominal(detector_noise_s=0.0, divider_noise_s=0.5e-12)
    placed = model.place(params, 16, 256, 0)
    plant = model.Plant(placed, seed=3, noise=True)
    plant._dco = None
    plant.set_codes(16, 16, 0, 0)
    decisions = []
    for _ in range(4000):
        plant._excess = 0.5e-12 * F_TARGET
        plant.step()
        decisions.append(plant._sample)
    # fb early by one sigma: P(dec = 1) = 0.159
    assert np.mean(decisions) == pytest.approx(0.159, abs=0.03)


def test_divider_noise_leaves_the_other_draws_alone():
    quiet = model.Plant(model.place(nominal(), 16, 256, 0), seed=6, noise=True)
    noisy = model.Plant(model.place(nominal(divider_noise_s=0.4e-12), 16, 256, 0), seed=6, noise=True)
    assert [quiet._dco.advance() for _ in range(64)] == [noisy._dco.advance() for _ in range(64)]
    assert [quiet._detector() for _ in range(64)] == [noisy._detector() for _ in range(64)]
    assert [quiet._divider() for _ in range(8)] == [0.0] * 8
    assert np.std([noisy._divider() for _ in range(4000)]) == pytest.approx(0.4e-12, rel=0.05)


def tracking_jitter(params, seed=3, cycles=2 ** 16):
    placed = model.place(params, 16, 16 * 16 + 8, 0.5, fraction=0.5)
    loop = model.Loop(placed, dict(start_gear=1), coarse=16, code=16 * 16 + 8, tracking=True, seed=seed, noise=True)
    trace = loop.run(2048 + cycles)
    return model.integrated_jitter(np.asarray(trace.excess[-2 * cycles:]), 2 * model.F_REF)


def test_divider_noise_adds_jitter_at_the_same_seed():
    # 0.25 ps without it and 0.34 ps with 0.3 ps of it, detector 0.2 ps, DCO -110 dBc/Hz
    without = tracking_jitter(nominal())
    with_dividers = tracking_jitter(nominal(divider_noise_s=0.3e-12))
    assert with_dividers > 1.2 * without
    assert tracking_jitter(nominal(divider_noise_s=0.0)) == without

def dco_phase_noise(pn, corner, offsets, cycles=2 ** 17, seed=2):
    params = nominal(pn_1mhz_dbc=pn, pn_corner_hz=corner, detector_noise_s=0.0)
    placed = model.place(params, 16, 256, 0)
    plant = model.Plant(placed, seed=seed, noise=True)
    plant.set_codes(16, 16, 0, 0)
    samples = np.empty(2 * cycles)
    for index in range(cycles):
        plant.step()
        samples[2 * index] = plant.midpoint_excess / F_TARGET
        samples[2 * index + 1] = plant.excess_s
    rate = 2 * model.F_REF
    segment = 2 ** 13
    window = np.hanning(segment)
    time = np.arange(segment)
    density = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, samples.size - segment + 1, segment // 2):
        piece = samples[start:start + segment]
        piece = piece - np.polyval(np.polyfit(time, piece, 1), time)
        density += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    density = 2 * density / count / (rate * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(segment, 1 / rate)
    result = []
    for offset in offsets:
        band = (frequency > offset / 1.25) & (frequency < offset * 1.25)
        result.append(10 * np.log10(np.mean(density[band]) * (2 * np.pi * F_TARGET) ** 2 / 2))
    return result


def test_dco_noise_meets_its_level():
    # the band around 1 MHz averages 1/f^2 over a factor of 1.56, about +0.3 dB
    level, = dco_phase_noise(-100.0, 0.0, [1e6])
    assert level == pytest.approx(-100.0 + 0.3, abs=1.0)


def test_dco_flicker_corner():
    plain, = dco_phase_noise(-100.0, 0.0, [200e3])
    corner, = dco_phase_noise(-100.0, 1e6, [200e3])
    # L(f) rises by 1 + f_c / f = 6 at 200 kHz with a 1 MHz corner
    assert corner - plain == pytest.approx(10 * math.log10(6), abs=1.5)


def test_reference_floor_jitter():
    assert model.reference_jitter_rms(-150) == pytest.approx(0.4027e-12, rel=1e-3)


# ============================================================================
# Logic copy
# ============================================================================

def test_integral_step_per_decision():
    regs = model.registers(dict(ki_acq=8))
    path = model.IntegralPath(16, 0)
    start = path.accumulator
    assert path.next(1, 1, 8, False, False, 0) - start == 16
    assert path.next(0, 0, 8, False, False, 0) - start == -16
    assert path.next(1, 0, 8, False, False, 0) == start
    assert path.next(0, 1, 8, False, False, 0) == start
    path.accumulator = model.TOP - 3
    assert path.next(1, 1, 8, False, False, 0) == model.TOP
    path.accumulator = 5
    assert path.next(0, 0, 8, False, False, 0) == 0
    path.accumulator = model.TOP
    assert (path.fine, path.sub) == (32, 15)
    del regs


def test_integral_step_moves_the_dco():
    # both decisions of a clock late: the code rises 2 x ki / 16 sub LSB a clock
    params = Params.nominal()
    regs = dict(ki_acq=8, win_len=511)
    loop = model.Loop(model.place(params, 16, 264, 2), regs, coarse=16, code=264, phase_s=2e-9)
    start = loop.plant.frequency_hz
    loop.run(2 + 2 * 13)
    # 14 clocks, the first two after the restart skipped behind the decision flops
    assert loop.control.integral.accumulator == 264 * 16 + 12 * 16
    assert loop.plant.frequency_hz - start == pytest.approx(12 * params.sub_step_hz, rel=0.01)


def test_shift_preload():
    regs = model.registers()
    control = model.Control(regs, 16, 16, 8, tracking=False)
    control.run_clocks = 7
    control.detector.lock_event = True
    control.detector.window_mean = control.integral.accumulator - 20
    mean = control.detector.window_mean
    control.clock(1, 0, 0xFF)
    assert control.tracking and control.prop_en == model.TRACKING
    assert control.integral.accumulator - mean == regs["shift_preload"]
    assert not control.detector.lock_event and control.detector.count == 0
    # three parked units lose 3 x half a prop step, and the preload gives it back
    preload = regs["shift_preload"] / model.FRACTION * Params.nominal().sub_step_hz
    assert preload == pytest.approx(1.5 * Params.nominal().prop_step_hz, rel=0.02)


def test_shift_keeps_the_lock():
    params = Params.nominal()
    loop = model.Loop(model.place(params, 16, 264, 2), None, coarse=16, code=264, phase_s=0.0)
    trace = loop.run(4000, until_locked=True).arrays()
    assert loop.control.locked and loop.control.losses == 0
    shift = int(np.argmax(trace["tracking"]))
    after = trace["theta"][shift:shift + 256]
    assert np.ptp(after) < 6e-12


def states_for(deviations):
    return [model.johnson_state(8 + deviation) for deviation in deviations]


def detector_slips(states):
    regs = model.registers(dict(win_len=64))
    detector = model.LockDetector()
    flags = []
    for index, state in enumerate(states):
        detector.clock(True, False, index % 2, (index + 1) % 2, 264, state, regs, 1)
        flags.append(detector.slip)
    return flags


def test_state_boundary_dither_is_no_slip():
    assert not any(detector_slips(states_for([0, 1, 0, -1, 0, 1, 1, 0] * 4)))


def test_two_states_are_a_slip():
    flags = detector_slips(states_for([0, 0, 0, 2, 2, 2]))
    assert flags[3] and not any(flags[:3])
    flags = detector_slips(states_for([0, 0, -2]))
    assert flags[2]
    flags = detector_slips([model.johnson_state(8), 0b0101_0101])
    assert flags[1]


# the loop, settling and lock runs' own registers; the acquisition limit is
# the reset 12 windows scaled by 128 over their win_len
LOOP_REGISTERS = dict(win_len=16, sum_limit=4, lol_limit=20, run_limit=10, span_acq=3, span_trk=1,
                      ki_acq=4, ki_trk=1, shift_preload=38, acq_limit=96)

# The transistor loop's acquisition limit cycle: both decisions agree on every
# clock, so the code moves one sub LSB a clock in a 10-clock pattern.
ACQUISITION_PATTERN = (0, 0, 1, 0, 1, 1, 0, 1, 0, 1)


def acquisition_windows(sum_limit, windows=10):
    regs = model.registers(dict(LOOP_REGISTERS, sum_limit=sum_limit))
    detector = model.LockDetector()
    detector.clock(True, True, 0, 0, 200, model.johnson_state(5), regs, regs["span_acq"])
    code, passes, locks, sums = 200, 0, 0, []
    for clock in range(windows * regs["win_len"]):
        up = ACQUISITION_PATTERN[clock % 10]
        code += 1 if up else -1
        detector.clock(True, False, up, up, code, model.johnson_state(5 + (clock % 3 == 1)), regs,
                       regs["span_acq"], code * model.FRACTION)
        passes += detector.window_pass
        locks += detector.lock_event
        if detector.window_end:
            sums.append(detector.sum)
    return passes, locks, sums


def reset_window_with_run(length):
    """One reset-register window with one run of `length` ones, balanced by runs of two zeros."""
    regs = model.registers()
    decisions = [1, 0] * 20 + [1] * length + [0, 0, 1] * length
    decisions += [index % 2 for index in range(2 * regs["win_len"] - len(decisions))]
    assert abs(sum(2 * bit - 1 for bit in decisions)) <= 2
    detector = model.LockDetector()
    detector.clock(True, True, 0, 0, 264, model.johnson_state(8), regs, regs["span_acq"])
    for clock in range(regs["win_len"]):
        detector.clock(True, False, decisions[2 * clock + 1], decisions[2 * clock], 264, model.johnson_state(8),
                       regs, regs["span_acq"])
    assert detector.window_end
    return detector.window_pass


def test_reset_run_limit_can_fail():
    limit = model.registers()["run_limit"]
    assert reset_window_with_run(limit)
    assert not reset_window_with_run(limit + 1)
    assert not reset_window_with_run(limit + 2)


def test_acquisition_pattern_passes_the_loop_bench_registers():
    passes, locks, sums = acquisition_windows(LOOP_REGISTERS["sum_limit"])
    assert sums[:5] == [0, -4, 4, -4, 4]
    assert (passes, locks) == (10, 9)


def test_acquisition_pattern_never_passes_twice_with_sum_limit_two():
    passes, locks, _ = acquisition_windows(2)
    assert (passes, locks) == (2, 0)


def test_lock_on_a_state_boundary_with_noise():
    # the state sample on fb's own edge dithers between 7 and 8 in lock
    params = Params.nominal()
    loop = model.Loop(model.place(params, 16, 264, 2), None, coarse=16, code=264, phase_s=0.0,
                      noise=True, seed=5)
    loop.plant.sample_offset_s = 0.0
    trace = loop.run(4000, until_locked=True).arrays()
    assert loop.control.locked
    assert not trace["slip"].any()


def test_two_state_jump_is_loss_of_lock():
    params = Params.nominal()
    loop = model.Loop(model.place(params, 16, 264, 2), None, coarse=16, code=264, phase_s=0.0)
    loop.run(4000, until_locked=True)
    assert loop.control.locked
    loop.plant._excess += 2 * model.DCO_A_STATE + 0.5
    loop.run(8)
    assert loop.control.losses == 1 and not loop.control.locked


@pytest.mark.parametrize("offset_hz", [0.6e6, 3e6, 11e6, 24e6, -11e6])
def test_held_frequency_offset_never_locks(offset_hz):
    params = Params.nominal()
    regs = dict(ki_acq=0, ki_trk=0)
    loop = model.Loop(model.place(params, 16, 264, 2, offset_hz), regs, coarse=16, code=264, phase_s=0.0)
    trace = loop.run(6000).arrays()
    assert not trace["locked"].any()
    assert not trace["tracking"].any()


# ============================================================================
# Figures
# ============================================================================

def test_prop_only_limit_cycle_is_one_prop_step():
    # exact carry, lock code on an integer code, integral frozen
    for prop in (0.2e6, 0.4e6):
        params = nominal(prop_step_hz=prop)
        samples, _ = model.limit_cycle(params, 264, 0.0, regs=dict(ki_trk=0))
        assert model.peak_to_peak(samples) == pytest.approx(prop_phase(params), rel=0.02)


def test_tracking_limit_cycle_is_about_half_a_picosecond():
    worst = max(model.peak_to_peak(model.limit_cycle(Params.nominal(), 264, fraction)[0])
                for fraction in (0.0, 0.25, 0.5, 0.75))
    assert 0.3e-12 < worst < 0.6e-12


def test_carry_error_widens_the_limit_cycle():
    exact = model.peak_to_peak(model.limit_cycle(Params.nominal(), 16 * 16 + 15, 0.5)[0])
    carries = (0.0, 0.15e6, 0.0)
    wrong = nominal(carry_error_hz=carries, fine_step_hz=2.0e6 + carries[1])
    worse = model.peak_to_peak(model.limit_cycle(wrong, 16 * 16 + 15, 0.5)[0])
    assert worse > 1.5 * exact


def test_integral_latency_is_the_booked_one():
    # fb 1 ns early reads 0 on every edge; from edge n on the detector is forced to 1, and
    # the first control clock whose step is not -2 ki_acq marks the latency
    for forced, latency in ((9, 3), (10, 4)):
        loop = model.Loop(model.place(Params.nominal(), 16, 264, 2), dict(manual=1), code=264, phase_s=-1e-9)
        codes = {}
        for _ in range(forced + 8):
            if loop.cycles == forced - 1:
                loop.plant._detector = lambda: 1e-9
            loop.run(1)
            codes[loop.cycles] = loop.control.integral.accumulator
        steps = {edge: codes[edge] - codes[edge - 2] for edge in codes if edge - 2 in codes and edge % 2 == 0}
        assert steps[forced - forced % 2] == -2 * model.registers()["ki_acq"]
        gain = model.registers()["ki_acq"]
        first = min(edge for edge, step in steps.items() if edge > forced and step != -2 * gain)
        assert first - forced == latency
    assert model.INTEGRAL_LATENCY == 4


def test_stability_ratio_known_answer():
    params = nominal(sub_step_hz=0.15e6, fine_step_hz=2.4e6, prop_step_hz=0.21e6)
    # 4/16 of 0.15 MHz times 6 over 2 x 0.21 MHz, and 1/16 times 6 over 0.105 MHz
    assert model.stability_ratio(params) == pytest.approx(0.0375 * 6 / 0.42)
    assert model.stability_ratio(params, tracking=True) == pytest.approx(0.15e6 / 16 * 6 / 0.105e6)
    assert model.stability_ratio(params, dict(ki_acq=8)) > 1 > model.stability_ratio(params)


def test_limit_cycles_match_limit_cycle_run_for_run():
    # unequal carries, an offset and a loss of lock, so a swapped lane or a missed loss shows
    params = nominal(carry_error_hz=(0.0, 0.04e6, 0.3e6), fine_step_hz=2.04e6, offset_s=0.3e-12)
    fractions, phases = [0.0, 0.5], [-0.7e-12, 30e-12]
    for regs in (None, dict(manual=1, lol_limit=6, win_len=16, sum_limit=6, span_acq=8, run_limit=12)):
        samples, losses = model.limit_cycles(params, 31 * 16 + 15, fractions, phases, cycles=600, settle=100,
                                             regs=regs)
        assert samples.shape == (2, 2, 1200)
        for row, fraction in enumerate(fractions):
            for column, phase in enumerate(phases):
                alone, loop = model.limit_cycle(params, 31 * 16 + 15, fraction, cycles=600, settle=100,
                                                regs=regs, phase_s=phase)
                assert np.array_equal(samples[row, column], alone)
                assert losses[row, column] == loop.control.losses
        if regs:
            assert losses.sum() > 0


@pytest.mark.parametrize("fractions, phases", [([], [0.0]), ([0.5], []), ([float("nan")], [0.0]),
                                               ([[0.5]], [0.0])])
def test_limit_cycles_refuse_a_garbled_grid(fractions, phases):
    with pytest.raises(ModelError):
        model.limit_cycles(Params.nominal(), 264, fractions, phases, cycles=16, settle=16)


def test_limit_cycles_fail_outside_their_code_table():
    with pytest.raises(ModelError):
        model.limit_cycles(Params.nominal(), 264, [0.5], [0.0], cycles=512, settle=512, span=0)


def test_step_response_known_answer():
    params = Params.nominal()
    late = model.step_response(params, 30e-12, 10)
    early = model.step_response(params, -30e-12, 10)
    assert len(late) == 11 and late[0] == pytest.approx(30e-12)
    # four units on from the held decision and the first: -4 prop phases in the first cycle
    assert late[0] - late[1] == pytest.approx(4 * prop_phase(params), rel=0.02)
    # fb early: the held decision and the first cancel, then four units off
    assert early[1] - early[0] == pytest.approx(0.0, abs=1e-15)
    assert early[2] - early[1] == pytest.approx(4 * prop_phase(params), rel=0.02)
    assert 5e-12 < late[0] - late[10] < 12e-12
    assert 5e-12 < early[10] - early[0] < 12e-12


@pytest.mark.parametrize("gear", ["fast", 2, None])
def test_step_response_refuses_an_unknown_gear(gear):
    with pytest.raises(ModelError):
        model.step_response(Params.nominal(), 30e-12, 10, gear=gear)


def test_integrated_jitter_known_answer():
    rate = 2 * model.F_REF
    time = np.arange(2 ** 19) / rate
    tone = 1e-12 * np.sin(2 * np.pi * 1.0e6 * time)
    assert model.integrated_jitter(tone, rate) == pytest.approx(1e-12 / math.sqrt(2), rel=0.02)
    outside = 1e-12 * np.sin(2 * np.pi * 60e6 * time)
    assert model.integrated_jitter(outside, rate) < 0.02e-12
    with pytest.raises(ModelError):
        model.integrated_jitter(tone[:1000], rate)


def test_largest_spur_known_answer():
    rate = 4 * model.F_REF
    time = np.arange(2 ** 14) / rate
    for amplitude in (0.1e-12, 0.2e-12):
        samples = amplitude * np.sin(2 * np.pi * 39.0625e6 * time) + 0.01e-12 * np.sin(2 * np.pi * 5e6 * time)
        level, where = model.largest_spur(samples, rate)
        assert where == pytest.approx(39.0625e6, rel=1e-3)
        assert level == pytest.approx(20 * math.log10(math.pi * F_TARGET * amplitude), abs=0.1)
    with pytest.raises(ModelError):
        model.largest_spur([0.0, float("nan")] * 200, rate)


def test_quarter_samples_interpolate():
    assert model.quarter_samples([0.0, 2.0, 4.0]).tolist() == [0.0, 1.0, 2.0, 3.0, 4.0]


def test_fixed_phases_at_reset():
    regs = model.registers()
    step = max(regs["trim_step"], 2)
    knee = regs["amp_target"] * 3 * step if regs["knee_enable"] else 0
    phases = model.fixed_phases()
    search = 3 + 5 * (regs["count_len"] // 4 + 2) + 5 * (regs["count_len"] + 2)
    assert phases == {"start": 3 + regs["start_wait"], "trim": 6 * step, "knee": knee,
                      "band_search": search, "restart": 2}
    assert model.fixed_phases(dict(count_len=32, count_gap=2))["band_search"] == 3 + 5 * 10 + 5 * 34
    assert model.fixed_phases(dict(count_len=2, count_gap=6))["band_search"] == 3 + 5 * 7 + 5 * 8
    assert model.fixed_phases(dict(trim_step=20))["trim"] == 120
    assert model.fixed_phases(dict(trim_step=1))["trim"] == 12
    assert model.fixed_phases(dict(knee_enable=1, amp_target=5, trim_step=20))["knee"] == 5 * 3 * 20
    assert model.fixed_phases(dict(knee_enable=0))["knee"] == 0


def test_fixed_phases_follow_the_logic():
    sequencer = (ROOT / "rtl/sequencer.sv").read_text()
    short = cosim.localparam("amp_trim", "SHORT_BITS")
    lead = int(re.search(r"SEARCH_LEAD\s*=\s*3'd(\d+)", sequencer)[1])
    hold = int(re.search(r"RESTART_HOLD\s*=\s*3'd(\d+)", sequencer)[1])
    assert model.SHORT_STEPS == short
    assert (model.SEARCH_LEAD, model.RESTART_HOLD) == (lead, hold)
    search = (ROOT / "rtl/band_search.sv").read_text()
    fine_last = int(re.search(r"FINE_LAST\s*=\s*3'd(\d+)", search)[1])
    assert model.BAND_WINDOWS == 2 + fine_last + 1
    assert re.search(r"coarse_len\s*=.*count_len\s*>>\s*2", search)


def test_cold_start_matches_the_plans_count():
    # the plan's per-cycle model shifted at cycle 772 and locked at 1284 from a near start
    result = model.cold_start(Params.nominal(), 0.0, 1e6)
    assert 760 <= result["shift_cycle"] <= 790
    assert 1270 <= result["lock_cycle"] <= 1300
    assert not result["false_lock"]
    assert not result["acq_timeout"]


# ============================================================================
# Acquisition limit
# ============================================================================

def acquisition_run(regs, clocks, decisions=(1, 1), index=8):
    """Control in acquisition fed constant decisions and one Johnson state; the clock of
    the first acquisition timeout, or None."""
    control = model.Control(dict(regs, manual=1, start_gear=0), coarse=16, fine=16, sub=8)
    for clock in range(clocks):
        control.clock(*decisions, model.johnson_state(index))
        if control.acq_timeout:
            return clock, control
    return None, control


def test_acquisition_limit_reset_value():
    # the worst healthy model start shifts after window 8 with noise
    assert model.registers()["acq_limit"] >= 10
    assert model.REGISTERS["acq_limit"] == (12, 8)


@pytest.mark.parametrize("limit", [1, 3, 12])
def test_acquisition_limit_fires_on_its_window(limit):
    # one run of equal decisions fails every window, so none passes
    regs = dict(win_len=16, acq_limit=limit)
    fired, control = acquisition_run(regs, 16 * limit + 40)
    # three clocks to the detector, the window, and the registered window flag
    assert fired == model.Control.DETECT_AFTER + 16 * limit
    assert control.searching and control.prop_en == 0 and not control.tracking and not control.locked


def test_acquisition_limit_counts_from_each_entry_to_the_gear():
    regs = dict(win_len=16, acq_limit=3, manual=1, lol_search=0, lol_limit=8)
    control = model.Control(dict(regs, start_gear=0), coarse=16, fine=16, sub=8)
    words = [(clock % 2, clock % 2, model.johnson_state(8)) for clock in range(80)]
    for dec, dec_d, state in words:
        control.clock(dec, dec_d, state)
    assert control.tracking and not control.acq_timeout
    # a held sum in tracking is loss of lock, back to acquisition, and three failing windows later the limit
    clocks = 0
    while not control.acq_timeout and clocks < 200:
        control.clock(1, 1, model.johnson_state(8))
        clocks += 1
    assert control.losses == 1 and control.acq_timeout
    assert 3 * 16 < clocks < 5 * 16


def test_a_shift_on_the_last_window_is_no_timeout():
    regs = dict(win_len=16, acq_limit=2)
    control = model.Control(dict(regs, manual=1, start_gear=0), coarse=16, fine=16, sub=8)
    for clock in range(60):
        control.clock(clock % 2, clock % 2, model.johnson_state(8))
    assert control.shifts == 1 and not control.acq_timeout


def test_cold_start_with_the_limit_firing_is_not_locked():
    # the healthy near start shifts near cycle 772, in window 3
    result = model.cold_start(Params.nominal(), 0.0, 1e6, regs=dict(acq_limit=2))
    assert result["acq_timeout"] and not result["locked"]
    assert result["lock_s"] == math.inf and result["lock_cycle"] is None
    assert result["shift_cycle"] is None
    result = model.cold_start(Params.nominal(), 0.0, 1e6, regs=dict(acq_limit=3))
    assert result["locked"] and not result["acq_timeout"]


def test_noisy_starts_stay_within_the_reset_limit():
    params = Params.nominal().replace(detector_noise_s=0.3e-12)
    for phase in (-0.3e-9, 0.0, 0.3e-9):
        result = model.cold_start(params, phase, -3e6, noise=True, seed=7)
        assert result["locked"] and not result["acq_timeout"], phase


# ============================================================================
# Model bench measurements
# ============================================================================

def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 
.temp 125
"""


def test_mismatch_header_known_answer():
    lines = bench.mismatch_header(HEADER, 7).splitlines()
    assert lines[1] == ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch"
    assert lines[2] == ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch"
    assert lines[3] == ".lib /kit/models/cornerRES.lib res_wcs_mismatch"
    assert lines[4] == ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch"
    assert lines[5] == ".lib /kit/models/cornerHBT.lib hbt_wcs"
    assert lines[6] == ".lib /kit/models/cornerDIO.lib dio_ss"
    assert lines[7] == ".option seed=7"
    assert lines[8] == ".temp 125"


@pytest.mark.parametrize("header, seed", [
    (HEADER.replace(".lib /kit/models/cornerRES.lib res_wcs\n", ""), 3),
    (HEADER.replace(".option seed=1 \n", ""), 3),
    (HEADER.replace("mos_ss\n", "mos_ss_mismatch\n"), 3),
    ("", 3),
    (HEADER, 0),
    (HEADER, True),
    (HEADER, "3"),
])
def test_mismatch_header_refuses(header, seed):
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header, seed)


def test_code_pins_in_port_order():
    text = (ROOT / "circuits/dco_core.sp").read_text()
    ports = re.search(r"\.subckt\s+dco_core\s+(.*?)\n(?!\+)", text, re.S)[1].replace("+", " ").split()
    pins = list(bench.pin_levels(52, bench.Window("x", 16, 16, 0)))
    assert ports[3:-2] == pins


def test_deck_shares_buffers_and_steps_lines():
    windows = [bench.Window("a", 16, 0, 0), bench.Window("b", 16, 0, 15), bench.Window("c", 16, 1, 0)]
    body, starts, stop = bench.dco_deck(windows, 52, "x.dat")
    buffers = [line for line in body.splitlines() if line.startswith("xbuf_")]
    # static low, static high, fine0, and the four sub lines
    assert len(buffers) == 4
    sub = next(line for line in body.splitlines() if line.startswith("vline") and line.count("{1*vdd}") == 2)
    assert f"{starts[1]:.5e}" in sub and f"{starts[2]:.5e}" in sub
    assert stop == pytest.approx(bench.START + 3 * (bench.SETTLE + bench.SPAN))


def test_crossing_frequency_known_answer():
    period = 1 / 4.87e9
    edges = 3e-9 + period * np.arange(40) + 1e-15 * np.sin(np.arange(40))
    assert bench.crossing_frequency(edges) == pytest.approx(4.87e9, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.crossing_frequency(edges[:5])
    with pytest.raises(bench.BenchError):
        bench.crossing_frequency(np.delete(edges, 20))


def test_window_frequencies_of_a_stepped_sine():
    windows = [bench.Window("a", 16, 16, 0), bench.Window("b", 16, 16, 15)]
    starts, stop = bench.schedule_times(windows)
    time = np.arange(0, stop, 4e-12)
    frequency = np.where(time < starts[1], 4.86e9, 4.862e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 4e-12
    wave = {"time": time, "v(outp)": 1.2 + 0.4 * np.sin(phase), "v(outn)": 1.2 - 0.4 * np.sin(phase)}
    found = bench.window_frequencies(wave, windows, starts)
    assert found["a"] == pytest.approx(4.86e9, abs=3e3)
    assert found["b"] == pytest.approx(4.862e9, abs=3e3)


def synthetic_steps(windows, drift_per_s, carries=(-30e3, 12e3, 41e3), sub=0.125e6, prop=0.21e6):
    """Window frequencies of a DCO with known steps, drifting linearly in time."""
    starts, _ = bench.schedule_times(windows)
    cells = {code: 16 * sub + carry for code, carry in zip(model.CARRY_CODES, carries)}
    result = {}
    for index, (window, start) in enumerate(zip(windows, starts)):
        middle = start + (bench.START if index == 0 else 0.0) + window.settle + window.span / 2
        base = 4.9e9 + 1.9e6 * window.fine
        for code, cell in cells.items():
            if window.fine == code + 1:
                base = 4.9e9 + 1.9e6 * code + cell
        result[window.label] = base + window.sub * sub + window.prop * prop + drift_per_s * middle
    return result


def test_bank_steps_cancel_a_linear_drift():
    windows = bench.step_windows(16)
    carries = (-30e3, 12e3, 41e3)
    for drift in (0.0, 20e3 / 1e-9, -20e3 / 1e-9):
        steps = bench.bank_steps(synthetic_steps(windows, drift, carries))
        for code, carry in zip(model.CARRY_CODES, carries):
            assert steps[f"carry_error_{code}_hz"] == pytest.approx(carry, abs=1.0)
            assert steps[f"sub_step_{code}_hz"] == pytest.approx(0.125e6, abs=0.1)
        assert steps["prop_step_hz"] == pytest.approx(0.21e6, abs=1.0)
    assert steps["drift_16_hz"] < 0


def test_step_windows_of_one_carry_code_start_as_the_first_group():
    whole = bench.step_windows(16)
    for code in model.CARRY_CODES:
        alone = bench.step_windows(16, (code,))
        assert [w.label for w in alone] == [w.label for w in whole if w.label.startswith(f"f{code}") and
                                            w.label[len(f"f{code}"):].rstrip("'") in ("A", "B", "C", "P")]
        assert alone[0].settle == bench.FIRST_SETTLE
        assert all(w.settle == bench.SETTLE for w in alone[1:])


def test_bank_steps_refuse_a_wrong_sign():
    windows = bench.step_windows(16)
    frequencies = synthetic_steps(windows, 0.0, sub=-0.125e6)
    with pytest.raises(bench.BenchError):
        bench.bank_steps(frequencies)


def test_band_fit_known_answer():
    weights = [0.9e-21, 1.8e-21, 3.7e-21, 7.3e-21, 14.8e-21]
    inverse = lambda code: 1 / 4.5e9 ** 2 - sum(w for bit, w in enumerate(weights) if (code >> bit) & 1)  # noqa: E731
    frequencies = {f"c{code}": 1 / math.sqrt(inverse(code)) for code in bench.BAND_BITS}
    bands, error = bench.band_fit(frequencies)
    assert error < 1.0
    for code in (0, 5, 16, 22, 31):
        assert bands[code] == pytest.approx(1 / math.sqrt(inverse(code)), rel=1e-12)
    frequencies["c31"] += 2e6
    assert bench.band_fit(frequencies)[1] == pytest.approx(2e6, rel=1e-6)
    assert np.all(np.diff(bands) > 0)


def test_tail_from_sweep():
    codes = (16, 24, 32, 40)
    assert bench.tail_from_sweep(codes, (0.6, 0.8, 1.0, 1.1), 0.9) == 28
    assert bench.tail_from_sweep(codes, (0.95, 1.0, 1.05, 1.1), 0.9) == 16
    assert bench.tail_from_sweep(codes, (0.6, 0.7, 0.75, 0.78), 0.9) == 40
    assert bench.tail_from_sweep(codes[::-1], (1.1, 1.0, 0.8, 0.6), 0.9) == 28
    for swings in ((0.6, 0.8, 1.0), (0.6, float("nan"), 1.0, 1.1), (0.0, 0.8, 1.0, 1.1)):
        with pytest.raises(bench.BenchError):
            bench.tail_from_sweep(codes, swings, 0.9)


def stand_in_detector(monkeypatch, module):
    """Put module in place of hacpll.detector, also where an earlier import left it on the package."""
    import sys
    import hacpll
    monkeypatch.setitem(sys.modules, "hacpll.detector", module)
    if module is None:
        monkeypatch.delattr(hacpll, "detector", raising=False)
    else:
        monkeypatch.setattr(hacpll, "detector", module, raising=False)


def test_missing_detector_measure_fails(monkeypatch, tmp_path):
    stand_in_detector(monkeypatch, None)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.detector_offset_s(tmp_path / "bbpd", HEADER, 1)


def test_garbled_detector_measure_fails(monkeypatch, tmp_path):
    import types
    stand_in = types.ModuleType("hacpll.detector")
    stand_in.offset_ps = lambda folder, header, netlist, seed: float("nan")
    stand_in_detector(monkeypatch, stand_in)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.detector_offset_s(tmp_path / "bbpd", HEADER, 1)
    with pytest.raises(bench.BenchError):
        bench.detector_noise_s(tmp_path / "bbpd", HEADER)


def measured_seeds(carries):
    params = Params.nominal()
    bands = [params.f_base_hz + band for band in params.band_hz]
    seeds = []
    for seed, (carry, prop) in enumerate(carries, start=1):
        steps = {"prop_step_hz": prop}
        for code, error in zip(model.CARRY_CODES, carry):
            steps[f"sub_step_{code}_hz"] = 0.125e6
            steps[f"fine_step_{code}_hz"] = 2.0e6 + error
            steps[f"carry_error_{code}_hz"] = error
        seeds.append(dict(seed=seed, steps=steps, offset_s=0.1e-12))
    return dict(bands=bands, coarse=16, seeds=seeds)


def test_model_figures_take_the_worst_seed_in_either_order(monkeypatch):
    monkeypatch.setattr(bench, "PHASES", np.array([0.0, 0.3e-9]))
    monkeypatch.setattr(bench, "RESIDUALS", np.array([1e6]))
    monkeypatch.setattr(bench, "FRACTIONS", (0.5,))
    monkeypatch.setattr(bench, "START_PHASES", (0.0, 0.4e-12))
    monkeypatch.setattr(bench, "SPUR_CYCLES", 2 ** 12)
    plain = ((0.0, 0.01e6, 0.0), 0.2e6)
    wrong = ((0.0, 0.0, 0.15e6), 0.2e6)
    first = bench.model_figures(measured_seeds([plain, wrong]))
    second = bench.model_figures(measured_seeds([wrong, plain]))
    assert first["dj_worst_seed"] == 2 and second["dj_worst_seed"] == 1
    assert first["dj_worst_carry_code"] == second["dj_worst_carry_code"] == 31
    assert first["dj_pp_ps"] == pytest.approx(second["dj_pp_ps"])
    assert first["spur_dbc"] == pytest.approx(second["spur_dbc"])
    assert first["lock_us"] == pytest.approx(second["lock_us"])
    assert first["false_locks"] == 0 and first["cold_start_unlocked"] == 0


def test_a_start_that_never_locks_gives_a_failing_bound(monkeypatch):
    monkeypatch.setattr(bench, "PHASES", np.array([0.3e-9]))
    monkeypatch.setattr(bench, "RESIDUALS", np.array([1e6]))
    monkeypatch.setattr(bench, "FRACTIONS", (0.5,))
    monkeypatch.setattr(bench, "START_PHASES", (0.0,))
    monkeypatch.setattr(bench, "SPUR_CYCLES", 2 ** 12)
    monkeypatch.setattr(bench, "START_LIMIT", 600)
    figures = bench.model_figures(measured_seeds([((0.0, 0.0, 0.0), 0.2e6)]))
    booked = sum(model.fixed_phases().values()) * model.T_CTRL
    assert figures["cold_start_unlocked"] == 1 and figures["lock_is_bound"] == 1
    assert figures["lock_us"] == pytest.approx((booked + 600 * T_REF) * 1e6)
    assert figures["unlocked_0_phase_ns"] == pytest.approx(0.3)


def test_a_start_on_which_the_limit_fires_fails_the_row(monkeypatch):
    monkeypatch.setattr(bench, "PHASES", np.array([0.0]))
    monkeypatch.setattr(bench, "RESIDUALS", np.array([1e6]))
    monkeypatch.setattr(bench, "FRACTIONS", (0.5,))
    monkeypatch.setattr(bench, "START_PHASES", (0.0,))
    monkeypatch.setattr(bench, "SPUR_CYCLES", 2 ** 12)
    monkeypatch.setitem(model.REGISTERS, "acq_limit", (2, 8))
    figures = bench.model_figures(measured_seeds([((0.0, 0.0, 0.0), 0.2e6)]))
    assert figures["cold_start_acq_timeouts"] == 1 and figures["cold_start_unlocked"] == 1
    assert figures["lock_is_bound"] == 1 and figures["unlocked_0_acq_timeout"] == 1
    assert figures["lock_us"] > 30


def test_register_resets_follow_the_rtl():
    for name, (reset, _) in model.REGISTERS.items():
        assert reset == cosim.reset_value(name), name


# ============================================================================
# Model against the logic, clock for clock
# ============================================================================

def control_stimulus(seed=5):
    """Seeded dec, dec_d and Johnson words, one a control clock, with stretches that
    shift, slip, lose lock on the window sum, fail the run test and read a bad word."""
    rng = np.random.default_rng(seed)
    decisions, indices = [], []

    def locked(clocks, flip=0.15):
        # alternating decisions with random flips, the state on one index with boundary dither
        for _ in range(clocks):
            last = decisions[-1] if decisions else 0
            for _ in range(2):
                last = last if rng.random() < flip else 1 - last
                decisions.append(last)
            indices.append(8 + (1 if rng.random() < 0.1 else 0))

    def held(clocks, value):
        for _ in range(clocks):
            decisions.extend([value, value])
            indices.append(8)

    def noisy(clocks):
        for _ in range(clocks):
            decisions.extend(int(bit) for bit in rng.integers(0, 2, 2))
            indices.append(8 + int(rng.integers(-1, 2)))

    locked(120)                     # acquisition windows pass, shift, lock
    indices[-1] = 11                # a slip in tracking
    locked(120)                     # back in acquisition, shift and lock again
    held(24, 1)                     # a window sum beyond lol_limit in tracking
    noisy(60)                       # acquisition with runs and spans that fail
    locked(100)
    indices[-1] = None              # a word outside the Johnson sequence
    locked(80)
    held(14, 0)                     # a run beyond run_limit in acquisition
    locked(100)

    words = []
    for clock, index in enumerate(indices):
        dec, dec_d = decisions[2 * clock + 1], decisions[2 * clock]
        state = 0b0101_0101 if index is None else model.johnson_state(index)
        words.append((dec, dec_d, state))
    return words


def rtl_trace(words, registers, folder, fine=16, sub=8):
    import shutil
    import subprocess
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    stimulus, trace, binary = folder / "stimulus.hex", folder / "trace.txt", folder / "trace.vvp"
    stimulus.write_text("".join(f"{(dec << 9) | (dec_d << 8) | state:03x}\n" for dec, dec_d, state in words))
    parameters = dict(registers, preset_fine=fine, preset_sub=sub)
    flags = [f"-Ptb_control_trace.{name.upper()}={value}" for name, value in parameters.items()]
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), "-s", "tb_control_trace", *flags,
                    "-o", str(binary), str(ROOT / "tests/rtl/tb_control_trace.sv"), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+trace={trace}"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and f"TRACE {len(words)} clocks" in done.stdout, done.stdout + done.stderr
    rows = [tuple(int(value) for value in line.split()) for line in trace.read_text().splitlines()]
    assert [row[0] for row in rows] == list(range(len(words)))
    return [row[1:] for row in rows]


def model_trace(words, registers, fine=16, sub=8):
    control = model.Control(dict(registers, manual=1, start_gear=0), coarse=16, fine=fine, sub=sub)
    rows = []
    for dec, dec_d, state in words:
        control.clock(dec, dec_d, state)
        rows.append((control.integral.accumulator, int(control.tracking), int(control.locked), int(control.lol),
                     control.prop_en, int(control.acq_timeout)))
    return rows, control


def test_control_matches_the_logic_clock_for_clock(tmp_path):
    words = control_stimulus()
    logic = rtl_trace(words, LOOP_REGISTERS, tmp_path)
    copy, control = model_trace(words, LOOP_REGISTERS)
    assert len(logic) == len(copy) == len(words)
    for clock, (rtl_row, model_row) in enumerate(zip(logic, copy)):
        assert rtl_row == model_row, f"clock {clock}: logic {rtl_row}, model {model_row}"

    # the stream reaches every path it is meant to
    assert control.shifts >= 3, control.shifts
    assert control.losses >= 3, control.losses
    assert any(row[2] for row in copy), "never locked"
    assert len({row[0] for row in copy}) > 20, "the integral hardly moved"


def test_acquisition_limit_matches_the_logic(tmp_path):
    # the logic restarts from LOAD, which the model does not run, so the rows agree up to the timeout
    words = control_stimulus()
    regs = dict(LOOP_REGISTERS, acq_limit=3)
    logic = rtl_trace(words, regs, tmp_path)
    copy, control = model_trace(words, regs)
    assert control.acq_timeout
    fired = next(clock for clock, row in enumerate(copy) if row[5])
    assert logic[:fired + 1] == copy[:fired + 1]
    assert logic[fired][4] == 0 and logic[fired + 1][5] == 1


def test_control_trace_catches_a_changed_latency(tmp_path):
    # the comparison must see one more clock of decision latency in the model
    words = control_stimulus()
    logic = rtl_trace(words, LOOP_REGISTERS, tmp_path)
    copy, _ = model_trace([(0, 0, 0)] + words[:-1], LOOP_REGISTERS)
    assert any(rtl_row != model_row for rtl_row, model_row in zip(logic, copy))

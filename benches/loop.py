#!/usr/bin/env python3
# ============================================================================
# loop.py   settling run and ten-cycle transistor run
# ============================================================================

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from hacpll import cosim, loopdeck, measure, spice  # noqa: E402
from hacpll.loopdeck import CTRL_PERIOD, DIVIDE, F_TARGET, REF_PERIOD  # noqa: E402
import dco  # noqa: E402
import swing  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
STEP_MAX     = 4e-12           # one maximum step for every run that must agree
FIT_WINDOW   = 30e-9
AMP_TARGET   = 7               # reset value, nearest the typical knee
START_WAIT   = 2               # control clocks; the DCO runs from power-up on the preset tail
SURVEY_AFTER = 1.5             # reference cycles run after the divider restart
SURVEY_SPAN  = 10e-9           # frequency window before the restart

# ten-cycle run: started in lock, acquisition gear, fb stepped early. The DCO
# still settles upward after its start, which moves fb earlier, so an early
# step keeps that drift from counting as correction.
STEP_ERROR   = -30e-12
TEN_CYCLES   = 10

# settling run
PRESET_OFFSET = -6             # sub-bank steps from the predicted lock code
START_ERROR   = 25e-12         # fb late against ref at the first fb edge
SETTLE_CYCLES = 140
HOLD_CYCLES   = 16

# loop registers for the bench: short windows, in-use gains
REGISTERS = dict(win_len=4, ki_acq=8, ki_trk=1, shift_preload=38, sum_limit=4, run_limit=10,
                 span_acq=3, span_trk=1, lol_limit=12)


# ============================================================================
# DCO gains at this corner, for the behavioural model
# ============================================================================

def dco_point(name, tail, **codes):
    wave, _ = dco.simulate(name, dict(dict(dco.MIDDLE, tail=tail), **codes), STEP_MAX, FIT_WINDOW)
    return dco.frequency(wave), dco.swing(wave)


def dco_fit(tail):
    """Band, fine, sub and prop gains around the middle code at this corner and step."""
    f_mid, amplitude = dco_point("fit_mid", tail)
    f_band = dco_point("fit_band", tail, coarse=20)[0]
    f_fine = dco_point("fit_fine", tail, fine=17)[0]
    f_sub = dco_point("fit_sub", tail, sub=9)[0]
    f_prop = dco_point("fit_prop", tail, prop=1)[0]
    gains = dict(coarse_step=(f_band - f_mid) / 4, fine_step=f_fine - f_mid, sub_step=f_sub - f_mid,
                 prop_step=f_prop - f_mid)
    for name, value in gains.items():
        if not value > 0:
            raise spice.SimulationError(f"fit: {name} is {value / 1e6:.4f} MHz, not a bank step")
    middle = 16 * gains["coarse_step"] + 16 * gains["fine_step"] + 8 * gains["sub_step"]
    return dict(f_base=f_mid - middle, amp=amplitude, **gains)


def choose_codes(fit, prop_units):
    """Band, and integral code (fine x 16 + sub), that put the DCO on the target with prop_units high."""
    def frequency(coarse, code):
        return (fit["f_base"] + coarse * fit["coarse_step"] + (code // 16) * fit["fine_step"]
                + (code % 16) * fit["sub_step"] + prop_units * fit["prop_step"])

    coarse = int(np.clip(round((F_TARGET - frequency(0, 264)) / fit["coarse_step"]), 0, 31))
    code = 264 + (F_TARGET - frequency(coarse, 264)) / fit["sub_step"]
    return coarse, code


# ============================================================================
# Runs on transistors
# ============================================================================

def survey(tail, coarse, code):
    """Frequency at a preset code, prop units parked, and the divider restart latency."""
    folder = spice.environment()["SIGNOFF_DIR"]
    preset = int(round(code))
    vvp = cosim.build(folder, "survey", trim_enable=0, start_wait=START_WAIT, start_gear=1, ki_trk=0,
                      preset_coarse=coarse, preset_fine=preset // 16, preset_sub=preset % 16, preset_tail=tail,
                      amp_target=AMP_TARGET, win_len=511)
    restart = loopdeck.restart_time(START_WAIT)
    stop = restart + REF_PERIOD / 2 + SURVEY_AFTER * REF_PERIOD
    probes = ["v(outp)", "v(ref)", "v(fb)", "v(xcore.div_rst)"]
    trace = loopdeck.run_loop("survey", vvp, loopdeck.ref_edges(stop), stop, STEP_MAX, probes, coarse=coarse)
    time, half = trace["time"], spice.vdd() / 2
    release = measure.crossings(time, trace["v(xcore.div_rst)"], half, "fall")
    ref = measure.crossings(time, trace["v(ref)"], half, "rise")
    fb = measure.crossings(time, trace["v(fb)"], half, "rise")
    if len(release) != 1:
        raise spice.SimulationError("survey: the dividers did not restart once")
    frequency = measure.frequency(time, trace["v(outp)"], spice.vdd(), release[0] - SURVEY_SPAN, release[0])
    return (frequency, preset) + restart_latency(release, ref, fb)


def restart_latency(release, ref, fb):
    """The first fb edge after the divider release, from the rising reference edge before it."""
    released_on = ref[ref < release[0]][-1]
    after = fb[fb > release[0]]
    if not len(after):
        raise spice.SimulationError("no fb edge after the divider restart")
    return after[0] - released_on, released_on


def ten_cycles(tail, coarse, code, latency, released_on):
    """Started in lock in the acquisition gear, with fb stepped by STEP_ERROR (negative: early)."""
    folder = spice.environment()["SIGNOFF_DIR"]
    preset = int(round(code))
    vvp = cosim.build(folder, "ten", trim_enable=0, start_wait=START_WAIT, start_gear=0, preset_coarse=coarse,
                      preset_fine=preset // 16, preset_sub=preset % 16, preset_tail=tail, amp_target=AMP_TARGET,
                      **REGISTERS)
    shift = (latency % REF_PERIOD) - STEP_ERROR
    stop = released_on + (TEN_CYCLES + 2) * REF_PERIOD
    edges = loopdeck.ref_edges(stop, shift_after=released_on + 1e-9, shift=shift)
    probes = ["v(ref)", "v(fb)", "v(outp)", "v(outn)", "i(vsense)"]
    trace = loopdeck.run_loop("ten", vvp, edges, stop, STEP_MAX, probes, coarse=coarse)

    time, half = trace["time"], spice.vdd() / 2
    ref = measure.crossings(time, trace["v(ref)"], half, "rise")
    fb = measure.crossings(time, trace["v(fb)"], half, "rise")
    ref = ref[ref > released_on + REF_PERIOD / 2][:TEN_CYCLES + 1]
    errors = measure.phase_errors(ref, fb)
    dco_edges = measure.crossings(time, trace["v(outp)"] - trace["v(outn)"], 0.0, "rise")
    fb_used = fb[(fb > ref[0] - REF_PERIOD / 2) & (fb < ref[-1] + REF_PERIOD / 2)]
    counts = measure.dco_cycles_between(dco_edges, fb_used)
    window = (time >= ref[0]) & (time <= ref[-1])
    power = np.trapezoid(trace["i(vsense)"][window], time[window]) / (ref[-1] - ref[0]) * spice.vdd()
    return errors, counts, power


# ============================================================================
# Settling run, behavioural DCO and dividers
# ============================================================================

def settle(fit, folder):
    """From a preset code and phase error, through the shift, to the hold. Runs in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    swapped = ("dco", "div2", "div16")
    model = {key: fit[key] for key in ("f_base", "coarse_step", "fine_step", "sub_step", "prop_step", "amp")}

    # lock code in the tracking gear: one unit toggling, three parked and preloaded
    coarse, target = choose_codes(fit, prop_units=0.5)
    preset = int(round(target)) + PRESET_OFFSET
    common = dict(trim_enable=0, start_wait=START_WAIT, preset_coarse=coarse, preset_fine=preset // 16,
                  preset_sub=preset % 16, preset_tail=32, amp_target=AMP_TARGET)

    # restart latency of the behavioural dividers
    vvp = cosim.build(folder, "settle_survey", start_gear=1, ki_trk=0, win_len=511, **common)
    restart = loopdeck.restart_time(START_WAIT)
    stop = restart + REF_PERIOD / 2 + SURVEY_AFTER * REF_PERIOD
    trace = loopdeck.run_loop("settle_survey", vvp, loopdeck.ref_edges(stop), stop, STEP_MAX,
                              ["v(ref)", "v(fb)", "v(xcore.div_rst)"], swapped, model)
    half = spice.vdd() / 2
    release = measure.crossings(trace["time"], trace["v(xcore.div_rst)"], half, "fall")
    ref = measure.crossings(trace["time"], trace["v(ref)"], half, "rise")
    fb = measure.crossings(trace["time"], trace["v(fb)"], half, "rise")
    if len(release) != 1:
        raise spice.SimulationError("settling survey: the dividers did not restart once")
    latency, released_on = restart_latency(release, ref, fb)

    # settling run
    vvp = cosim.build(folder, "settle", start_gear=0, **common, **REGISTERS)
    shift = (latency % REF_PERIOD) - START_ERROR
    stop = released_on + (SETTLE_CYCLES + 1) * REF_PERIOD
    edges = loopdeck.ref_edges(stop, shift_after=released_on + 1e-9, shift=shift)
    probes = ["v(ref)", "v(fb)", "v(tracking)", "v(locked)"] + loopdeck.CODE_PROBES
    trace = loopdeck.run_loop("settle", vvp, edges, stop, STEP_MAX, probes, swapped, model)
    ref, fb, errors, codes, samples = loopdeck.phase_and_codes(trace, released_on)
    tracking = loopdeck.levels(trace, ["v(tracking)"], samples)[:, 0]
    locked = loopdeck.levels(trace, ["v(locked)"], samples)[:, 0]
    loopdeck.plot(folder / "settle_transient.png", errors, codes, tracking, preset,
                  f"hacpll settling, behavioural DCO and dividers at {spice.corner()} (model fitted to schematic)")

    figures = dict(settle_start_error_ps=errors[0] * 1e12, settle_code_travel=measure.code_travel(codes, preset),
                   settle_preset_code=preset, settle_predicted_code=target, settle_final_code=codes[-1],
                   settle_cycles=len(errors))
    if tracking.any():
        figures["settle_shift_cycle"] = int(np.argmax(tracking))
    if locked.any():
        figures["settle_locked_cycle"] = int(np.argmax(locked))
    if tracking[-HOLD_CYCLES:].all():
        figures["settle_hold_pp_ps"] = measure.hold_pp(errors, HOLD_CYCLES) * 1e12
    return figures


# ============================================================================
# Bench
# ============================================================================

def locate(tail, fit, prop_units):
    """Surveys on transistors until a preset code is within 1.5 sub-bank steps of the target.

    The run that starts from this code repeats the survey exactly up to the
    divider restart, so it restarts with the survey's latency. The latency
    moves by up to a 2.5 GHz cycle with the DCO's phase at the release, so it
    is never carried over to another code."""
    coarse, code = choose_codes(fit, prop_units)
    for attempt in range(4):
        frequency, preset, latency, released_on = survey(tail, coarse, code)
        code = preset + (F_TARGET - frequency - prop_units * fit["prop_step"]) / fit["sub_step"]
        if not 16 <= code <= 511:
            coarse = int(np.clip(coarse + round((code - 264) * fit["sub_step"] / fit["coarse_step"]), 0, 31))
            code = 264.0
        elif abs(code - preset) <= 1.5:
            return coarse, preset, frequency, latency, released_on
    raise spice.SimulationError(f"survey: no band and code near {F_TARGET / 1e9:g} GHz after four surveys")


def main():
    folder = spice.environment()["SIGNOFF_DIR"]

    # trimmed tail, then the DCO gains at it
    trimmed = swing.trim(AMP_TARGET, swing.TRIM_STEP, folder / "trim")
    os.environ["SIGNOFF_DIR"] = str(folder)
    tail = trimmed["code"]
    print(f"trim_tail_code = {tail}")
    print(f"trim_swing_v = {trimmed['swing']:.4f}")
    fit = dco_fit(tail)
    for name, value in fit.items():
        print(f"fit_{name} = {value:.6g}")

    # settling run beside the transistor runs
    with ProcessPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settle, fit, folder / "settle")

        # started in lock in the acquisition gear: four units toggling about their mean
        coarse, code, f_survey, latency, released_on = locate(tail, fit, prop_units=2)
        errors, counts, power = ten_cycles(tail, coarse, code, latency, released_on)
        print(f"survey_f_mhz = {f_survey / 1e6:.3f}")
        print(f"survey_latency_ps = {latency * 1e12:.2f}")
        print(f"ten_coarse_code = {coarse}")
        print(f"ten_preset_code = {int(round(code))}")
        print(f"start_error_ps = {errors[0] * 1e12:.3f}")
        print(f"correction_ps = {np.sign(errors[0]) * (errors[0] - errors[TEN_CYCLES]) * 1e12:.3f}")
        print(f"count_errors = {measure.count_errors(counts, DIVIDE)}")
        print(f"power_mw = {power * 1e3:.3f}")
        for name, value in settling.result().items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ============================================================================
# lock.py   whole transistor loop: trim, preset start, lock
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from hacpll import cosim, loopdeck, measure, spice  # noqa: E402
from hacpll.loopdeck import REF_PERIOD  # noqa: E402
import loop  # noqa: E402
import swing  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
PRESET_OFFSET = -6             # sub-bank steps from the predicted lock code
START_ERROR   = 25e-12         # fb late against ref at the first fb edge
LOCK_CYCLES   = 120            # reference cycles after the divider restart
HOLD_CYCLES   = 16


def main():
    folder = spice.environment()["SIGNOFF_DIR"]

    # amplitude trim on transistors, then the DCO gains at the trimmed tail
    trimmed = swing.trim(loop.AMP_TARGET, swing.TRIM_STEP, folder / "trim")
    os.environ["SIGNOFF_DIR"] = str(folder)
    tail = trimmed["code"]
    print(f"trim_tail_code = {tail}")
    print(f"trim_swing_v = {trimmed['swing']:.4f}")
    fit = loop.dco_fit(tail)

    # preset below the acquisition lock code, four units toggling about their mean
    coarse, code, f_survey, _, _ = loop.locate(tail, fit, prop_units=2)
    preset = int(round(code)) + PRESET_OFFSET
    _, _, latency, released_on = loop.survey(tail, coarse, preset)
    print(f"survey_f_mhz = {f_survey / 1e6:.3f}")
    print(f"coarse_code = {coarse}")
    print(f"preset_code = {preset}")
    print(f"predicted_code = {code:.2f}")

    vvp = cosim.build(folder, "lock", trim_enable=0, start_wait=loop.START_WAIT, start_gear=0, preset_coarse=coarse,
                      preset_fine=preset // 16, preset_sub=preset % 16, preset_tail=tail,
                      amp_target=loop.AMP_TARGET, **loop.REGISTERS)
    shift = (latency % REF_PERIOD) - START_ERROR
    stop = released_on + (LOCK_CYCLES + 1) * REF_PERIOD
    edges = loopdeck.ref_edges(stop, shift_after=released_on + 1e-9, shift=shift)
    probes = ["v(ref)", "v(fb)", "v(tracking)", "v(locked)", "i(vsense)"] + loopdeck.CODE_PROBES
    trace = loopdeck.run_loop("lock", vvp, edges, stop, loop.STEP_MAX, probes, coarse=coarse)

    ref, fb, errors, codes, samples = loopdeck.phase_and_codes(trace, released_on)
    tracking = loopdeck.levels(trace, ["v(tracking)"], samples)[:, 0]
    locked = loopdeck.levels(trace, ["v(locked)"], samples)[:, 0]
    print(f"start_error_ps = {errors[0] * 1e12:.3f}")
    print(f"code_travel = {measure.code_travel(codes, preset):.3f}")
    print(f"final_code = {codes[-1]}")
    print(f"cycles = {len(errors)}")
    if tracking.any():
        print(f"shift_cycle = {int(np.argmax(tracking))}")
    if locked.any():
        print(f"locked_cycle = {int(np.argmax(locked))}")
    if tracking[-HOLD_CYCLES:].all():
        print(f"hold_pp_ps = {measure.hold_pp(errors, HOLD_CYCLES) * 1e12:.3f}")
    else:
        print("the last reference cycles are not all in the tracking gear, so no hold figure", file=sys.stderr)
    time = trace["time"]
    window = time > time[-1] - HOLD_CYCLES * REF_PERIOD
    power = np.trapezoid(trace["i(vsense)"][window], time[window]) / (time[window][-1] - time[window][0]) * spice.vdd()
    print(f"power_mw = {power * 1e3:.3f}")
    loopdeck.plot(folder / "lock_transient.png", errors, codes, tracking, preset,
                  f"hacpll lock, whole transistor loop at {spice.corner()} (schematic)")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)

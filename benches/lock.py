#!/usr/bin/env python3
# ============================================================================
# lock.py   whole transistor loop from a preset start to lock
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from hacpll import cosim, loopdeck, measure, spice  # noqa: E402
from hacpll.loopdeck import F_TARGET, REF_PERIOD, PhaseStep  # noqa: E402
import loop  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
PRESET_OFFSET = -6             # sub-bank steps from the predicted tracking code
START_ERROR   = 25e-12         # fb late against the detector's zero
HOLD_CYCLES   = 16
AFTER_LOCK    = 24             # tracking cycles run after lock is declared, the hold and its margin
CYCLES        = 420            # bound of the run, reference cycles after the restart

PROBES = (loop.LOOP_PROBES + ["v(tracking)", "v(locked)", "v(lol)", "v(slip)", "v(dec)", "v(dec_d)", "i(vsense)"]
          + [f"v(state{index})" for index in range(8)] + loopdeck.CODE_PROBES)


def main(cycles):
    folder = spice.environment()["SIGNOFF_DIR"]

    # nominal figures, then the tracking lock code from the loaded DCO
    fit = loop.Fit(loop.measure_fit(folder, workers=1))
    coarse, code = loop.choose_codes(fit, loop.TRACKING_UNITS)
    lock, miss, surveys = loop.start_code(fit, coarse, code, folder / "survey", units=loop.TRACKING_UNITS)
    loop.in_folder(folder)
    predicted = lock - miss / fit.sub_step_hz
    preset = lock + PRESET_OFFSET
    values = loop.registers(fit, coarse, preset)
    print(f"coarse_code = {coarse}")
    for number, (surveyed, frequency, _) in enumerate(surveys):
        print(f"survey{number}_code = {surveyed}")
        print(f"survey{number}_offset_mhz = {(frequency - F_TARGET) / 1e6:.4f}")
    print(f"predicted_code = {predicted:.3f}")
    print(f"preset_code = {preset}")
    print(f"detector_offset_ps = {fit.offset_s * 1e12:.3f}")
    for name, value in loop.REGISTERS.items():
        print(f"register_{name} = {value}")

    # preset start in the acquisition gear, fb late, through the shift to lock
    vvp = cosim.build(folder, "lock", **values)
    target = fit.offset_s + START_ERROR
    steps = [PhaseStep(0, move=-loop.FIRST_SIDE), PhaseStep(1, target=target)]
    stop = loopdeck.FIRST_EDGE + (cycles + 8) * REF_PERIOD
    trace, log = loopdeck.run_loop("lock", vvp, values, stop, loop.STEP_MAX, PROBES, steps,
                                   until=("locked", AFTER_LOCK))
    print(f"cpu_s = {loop.analysis_time(log):.1f}")

    ref, errors = loopdeck.phase_errors(trace, 2)
    loopdeck.check_step(errors[0], target, loop.STEP_TOLERANCE, "lock")
    codes = loopdeck.codes_at(trace, ref)
    flags = loopdeck.levels(trace, ["v(tracking)", "v(locked)", "v(lol)"], ref + REF_PERIOD / 4)
    tracking, locked, lol = flags[:, 0], flags[:, 1], flags[:, 2]
    print(f"start_error_ps = {(errors[0] - fit.offset_s) * 1e12:.3f}")
    print(f"cycles = {len(errors)}")
    if tracking.any():
        print(f"shift_cycle = {int(np.argmax(tracking))}")
    if locked.any():
        print(f"locked_cycle = {int(np.argmax(locked))}")
    print(f"lol = {int(lol.any())}")
    if len(codes) >= HOLD_CYCLES:
        print(f"final_code = {np.mean(codes[-HOLD_CYCLES:]):.3f}")
        print(f"code_travel = {measure.code_travel(codes, preset, predicted, HOLD_CYCLES):.3f}")

    # pll_core's supply power over the hold
    time = trace["time"]
    window = time > time[-1] - HOLD_CYCLES * REF_PERIOD
    power = np.trapezoid(trace["i(vsense)"][window], time[window]) / (time[window][-1] - time[window][0])
    print(f"power_mw = {power * spice.vdd() * 1e3:.3f}")

    transient = dict(corner=spice.corner(), preset=int(preset),
                     errors_s=[float(value) for value in errors - fit.offset_s],
                     codes=[float(value) for value in codes], tracking=[int(value) for value in tracking])
    (folder / "lock_transient.json").write_text(json.dumps(transient) + "\n")
    if not (locked[-HOLD_CYCLES:].all() and tracking[-HOLD_CYCLES:].all()) or lol.any():
        raise spice.SimulationError(f"the loop is not locked in the tracking gear through the last {HOLD_CYCLES} "
                                    "cycles, so no hold figure")
    print(f"hold_pp_ps = {measure.hold_pp(errors, HOLD_CYCLES) * 1e12:.3f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="whole transistor lock run")
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help="bound of the run in reference cycles; a short bound checks the bench without lock")
    arguments = parser.parse_args()
    try:
        main(arguments.cycles)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)

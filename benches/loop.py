# ============================================================================
# loop.py   ten-cycle transistor runs and the behavioural settling run
# ============================================================================

import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from hacpll import cosim, loopdeck, measure, spice, trip  # noqa: E402
from hacpll.loopdeck import DIVIDE, F_TARGET, REF_PERIOD, PhaseStep  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
STEP_MAX       = 4e-12         # maximum step of every transistor run and DCO fit that reads phase or frequency
SETTLE_STEP    = 110e-12       # behavioural run: the DCO model lands a point on each crossing
AMP_TARGET     = 7             # reset value
START_WAIT     = 0             # control clocks; the DCO starts on the preset tail from the operating point

# ten-cycle runs: started in lock in the acquisition gear, fb stepped about the detector's zero
STEP_ERROR     = 30e-12
TEN_CYCLES     = 10
FIRST_SIDE     = 0.8e-9        # first edge moved clear of fb, on the step's side
STEP_TOLERANCE = 10e-12        # a step that misses its target by more did not take
SURVEY_AFTER   = 0.25e-9       # survey window after the release, ended before the first decision
SURVEY_SPAN    = 1.8e-9

# settling run
PRESET_OFFSET  = -8            # sub-bank steps from the predicted tracking code
SETTLE_ERROR   = 25e-12        # fb late against the detector's zero
AFTER_SHIFT    = 32            # reference cycles run after the shift to tracking
HOLD_CYCLES    = 16
SETTLE_CYCLES  = 400           # bound of the run

# Bench windows, sized with the model at these registers. The transistor
# loop's acquisition limit cycle moves the code one sub LSB a clock in a
# 10-clock pattern, so a 16-clock window sums up to 4 with a span of 2; a sum
# limit of 4 passes it and still fails a window that moves 3. A span beyond
# 3 (acquisition) or 1 (tracking) sub LSB, a run of 11 equal decisions and a
# slip each fail a window, and a sum beyond 20 is loss of lock, above the
# model's worst first tracking window after the shift (14). ki_acq 4 keeps
# K_I (D + 2) within the acquisition prop half-step with the decision flops.
# The acquisition limit is the reset 12 windows scaled by 128 over the
# shortened window, so that it fires after the same number of cycles.
REGISTERS = dict(win_len=16, sum_limit=4, lol_limit=20, run_limit=10, span_acq=3, span_trk=1,
                 ki_acq=4, ki_trk=1, shift_preload=38, acq_limit=96)

ACQUISITION_UNITS = 2.0        # mean prop units on with four toggling
TRACKING_UNITS    = 0.5        # one toggling, three parked off

DCO_PROBES = ["v(outp)", "v(outn)"]
COARSE_PROBES = [f"v(coarse{bit})" for bit in range(5)]
LOOP_PROBES = ["v(ref)", "v(fb)", "v(xcore.fbb)", "v(xcore.div_rst)"]


# ============================================================================
# DCO and detector figures
# ============================================================================

class Fit:
    """The nominal DCO and detector figures that a loop run starts from."""

    def __init__(self, given):
        def value(name):
            if isinstance(given, dict):
                if name not in given:
                    raise spice.SimulationError(f"loop: the fit has no {name}")
                return given[name]
            if not hasattr(given, name):
                raise spice.SimulationError(f"loop: the fit has no {name}")
            return getattr(given, name)

        self.f_base_hz = float(value("f_base_hz"))
        self.band_hz = np.asarray(value("band_hz"), dtype=float)
        self.fine_step_hz = float(value("fine_step_hz"))
        self.sub_step_hz = float(value("sub_step_hz"))
        self.prop_step_hz = float(value("prop_step_hz"))
        self.offset_s = float(value("offset_s"))
        self.tail = int(value("tail"))
        self.swing_v = float(given.get("swing_v", trip.level(AMP_TARGET)) if isinstance(given, dict)
                             else getattr(given, "swing_v", trip.level(AMP_TARGET)))
        if self.band_hz.shape != (32,) or not np.all(np.isfinite(self.band_hz)):
            raise spice.SimulationError("loop: band_hz must hold 32 band frequencies")
        for name in ("fine_step_hz", "sub_step_hz", "prop_step_hz"):
            if not getattr(self, name) > 0:
                raise spice.SimulationError(f"loop: {name} is {getattr(self, name)}, not a bank step")
        if not abs(self.offset_s) < 50e-12:
            raise spice.SimulationError(f"loop: detector offset {self.offset_s} s is not an offset in seconds")
        if not 0 <= self.tail <= 63:
            raise spice.SimulationError(f"loop: tail code {self.tail} is outside 0 to 63")

    def frequency(self, coarse, code, prop_units):
        return (self.f_base_hz + self.band_hz[coarse] + (code // 16) * self.fine_step_hz
                + (code % 16) * self.sub_step_hz + prop_units * self.prop_step_hz)


def choose_codes(fit, prop_units):
    """The band whose lock code (fine x 16 + sub) for F_TARGET with prop_units on lies nearest
    the middle of the fine range, and that code as a real number."""
    best = None
    for coarse in range(32):
        code = 264 + (F_TARGET - fit.frequency(coarse, 264, prop_units)) / fit.sub_step_hz
        if best is None or abs(code - 264) < abs(best[1] - 264):
            best = (coarse, code)
    coarse, code = best
    if not 16 * 4 <= code <= 16 * 28:
        raise spice.SimulationError(f"loop: no band puts {F_TARGET / 1e9:g} GHz inside the fine range "
                                    f"(nearest: band {coarse}, code {code:.1f})")
    return coarse, code


def registers(fit, coarse, preset, **more):
    values = dict(manual=1, trim_enable=0, start_wait=START_WAIT, start_gear=0, preset_coarse=coarse,
                  preset_fine=preset // 16, preset_sub=preset % 16, preset_tail=fit.tail, amp_target=AMP_TARGET)
    values.update(REGISTERS)
    values.update(more)
    return values


def in_folder(folder):
    """Point spice.run at a run's own folder; each worker process runs in one."""
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    return folder


# ============================================================================
# Opened-core survey, for the lock bench's start code
# ============================================================================

SURVEY_RELEASE = 2e-9          # dividers released early in the survey
SURVEY_WINDOW  = (16e-9, 26e-9)  # frequency window, after the tank and dividers settle
RESURVEY       = 2e6           # Hz a survey may move the code by before it is repeated there


def survey(fit, coarse, preset, folder, units=int(ACQUISITION_UNITS)):
    """The DCO in the opened core at a preset code, with every load it has in the loop, the
    dividers running and `units` prop units on. Returns its frequency and CPU seconds."""
    in_folder(folder)
    values = registers(fit, coarse, preset)
    probes = ["v(outp)", "v(outn)"]
    body = "\n".join([
        loopdeck.survey_deck(values),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(probes)}",
        f"tran 1p {SURVEY_WINDOW[1]:.6e} 0 {STEP_MAX:.3e}",
        "rusage time",
        f"wrdata survey.txt {' '.join(probes)}",
        ".endc",
    ])
    log = spice.run("survey", body, title="loop survey, opened core",
                    extra=loopdeck.open_core_files(folder, units, SURVEY_RELEASE))
    trace = measure.read_wrdata(folder / "survey.txt", probes)
    frequency = measure.frequency(trace["time"], trace["v(outp)"] - trace["v(outn)"], 0.0, *SURVEY_WINDOW)
    return frequency, analysis_time(log)


def lock_code(fit, coarse, preset, frequency, units=ACQUISITION_UNITS, surveyed=ACQUISITION_UNITS):
    """The integer code nearest lock with `units` prop units on (a mean), from a frequency measured
    at the preset with `surveyed` units on, and the fit's steps. Returns it and the frequency left over."""
    codes = np.arange(0, 16 * 32 + 16)
    moved = np.array([fit.frequency(coarse, code, units) - fit.frequency(coarse, preset, surveyed) for code in codes])
    miss = frequency + moved - F_TARGET
    best = int(np.argmin(np.abs(miss)))
    return int(codes[best]), float(miss[best])


def start_code(fit, coarse, code, folder, units=ACQUISITION_UNITS):
    """The preset nearest lock with `units` prop units on (a mean), from surveys of the loaded DCO.

    A survey that moves the code by more than RESURVEY is repeated at the new
    code, because the fit's steps carry the move and can be a few % off.
    Returns the preset, the frequency left over, and the surveys made."""
    surveyed, done = int(round(code)), []
    for attempt in range(2):
        frequency, cpu = survey(fit, coarse, surveyed, folder / f"survey{attempt}", int(units))
        preset, miss = lock_code(fit, coarse, surveyed, frequency, units, int(units))
        done.append((surveyed, frequency, cpu))
        if abs(frequency + fit.frequency(coarse, surveyed, units - int(units)) - fit.frequency(coarse, surveyed, 0)
               - F_TARGET) <= RESURVEY:
            break
        surveyed = preset
    in_folder(folder)
    return preset, miss, done


# ============================================================================
# Settled start of the AC-coupled nodes
# ============================================================================

# Nodes behind coupling capacitors start at the operating point of a still
# tank and creep once it runs: the open coarse bits' plates with a time
# constant near 60 ns, div2_cml's clock bias and the limiter for about 20 ns.
# In the ten-cycle runs that moved fb 1.0 to 1.7 ps, common to both steps,
# and a 50 ns hold before the release removed only a tenth of it. The runs
# start those nodes from a settled run of the tank instead.
SETTLED_TIME  = 200e-9         # tank running on its preset codes, dividers held
SETTLED_SPAN  = 20e-9          # window read at the end, and the one before it for the residual drift

# The run reads levels, not the tank's frequency, so it takes an 8 ps step,
# in 56 % of the CPU time at 4 ps. On the extracted core at slow the levels
# at 8 ps were within 0.2 mV of those at 4 ps on the coarse plates, the
# limiter and the peak detector, 0.6 mV on div2_cml's clock inputs and
# 1.3 mV on clkbuf's control node, where the 4 ps run itself still moved
# 0.8 mV between its last two spans.
SETTLED_STEP  = 8e-12

# AC-coupled nodes of pll_core and the tank node that couples into each
# (None: a common node, between both sides)
COUPLED = {"xdco.limg_p": "outn", "xdco.limg_n": "outp", "xdco.vlim": None,
           "xdiv2.ckp": "outp", "xdiv2.ckn": "outn", "xdiv2.ckbias": None,
           "xclkbuf.gp": "outp", "xclkbuf.gn": "outn", "xclkbuf.ctl": None, "xclkbuf.cz": None,
           "xpeak.gp": "outp", "xpeak.gn": "outn", "xpeak.vb": None}


def coupled_nodes(coarse):
    """The AC-coupled nodes that start the ten-cycle runs. Closed coarse bits are held at
    0 V by their pull-downs and left out."""
    nodes = {}
    for bit in range(5):
        if (coarse >> bit) & 1:
            nodes.update({f"xdco.cp{bit}": "outp", f"xdco.cn{bit}": "outn", f"xdco.cbias{bit}": None})
    nodes.update(COUPLED)
    return nodes


def settled_levels(fit, coarse, preset, folder):
    """Start values of the AC-coupled nodes, from the tank run on its preset codes until they settle.

    A node behind a coupling capacitor keeps its charge while the tank builds
    up, so the value it needs at the operating point of a still tank is the
    one it has in the settled run at the instants when its tank node passes
    its operating-point value. The tank carries every load it has in the
    loop, with the dividers held in reset. Returns the values, the residual
    drift (V over SETTLED_SPAN, worst node) and the run's CPU seconds."""
    in_folder(folder)
    vdd = spice.vdd()
    values = registers(fit, coarse, preset)
    levels = {f"coarse{bit}": (coarse >> bit) & 1 for bit in range(5)}
    levels.update({f"fine{cell}": int(cell < preset // 16) for cell in range(32)})
    levels.update({f"sub{bit}": ((preset % 16) >> bit) & 1 for bit in range(4)})
    levels.update({f"tail{bit}": (fit.tail >> bit) & 1 for bit in range(6)})
    levels.update({f"prop{unit}": int(unit < int(ACQUISITION_UNITS)) for unit in range(4)})
    levels.update({f"target{bit}": (int(values["amp_target"]) >> bit) & 1 for bit in range(3)})
    nodes = coupled_nodes(coarse)
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vhold rst 0 {vdd}",
        "vclk clk 0 0",
        *[f"vline_{line} {line} 0 {vdd * level:.4f}" for line, level in levels.items()],
        "xbias en ibias_dco ibias_div ibias_pd vdd 0 bias",
        "xcoil outp outn vdd coil",
        "xdco outp outn ibias_dco " + loopdeck.bits("tail", 6) + " " + loopdeck.bits("coarse", 5) + " "
        + loopdeck.bits("fine", 32) + " " + loopdeck.bits("sub", 4) + " " + loopdeck.bits("prop", 4) + " vdd 0 dco_core",
        "xdiv2 outp outn rst ibias_div d2p d2n vdd 0 div2_cml",
        f"xdiv16 d2p d2n rst fb fbb {loopdeck.bits('state', 8)} vdd 0 div16_tspc",
        "xpeak outp outn target0 target1 target2 clk ibias_pd amp_hi vdd 0 peakdet",
        "xclkbuf outp outn clk_out vdd 0 clkbuf",
        f"cload clk_out 0 {loopdeck.LOAD_OUT}",
        f"ikick outp outn pulse(0 {loopdeck.KICK:.3g} 0.2n 10p 10p 40p 1)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(outp) v(outn) {' '.join(f'v({node})' for node in nodes)}",
        f"tran 1p {SETTLED_TIME:.6e} 0 {SETTLED_STEP:.3e}",
        "rusage time",
        f"wrdata settled.txt v(outp) v(outn) {' '.join(f'v({n})' for n in nodes)}",
        ".endc",
    ])
    log = spice.run("settled", body, title="loop settled start, tank on its preset codes")
    names = ["v(outp)", "v(outn)"] + [f"v({node})" for node in nodes]
    trace = measure.read_wrdata(folder / "settled.txt", names)
    values, drift = measure.coupled_levels(trace, nodes, SETTLED_SPAN)
    return values, drift, analysis_time(log)


# ============================================================================
# Ten cycles on transistors
# ============================================================================

def ten_cycles(fit, coarse, preset, sign, folder, start=None):
    """One ten-cycle run: the DCO surveyed on its preset codes just after the divider release,
    the reference set to lock at that frequency, then fb stepped by sign x STEP_ERROR about the
    detector's zero at the second edge after the release, in one session."""
    in_folder(folder)
    tag = "ten_plus" if sign > 0 else "ten_minus"
    values = registers(fit, coarse, preset)
    vvp = cosim.build(folder, tag, **values)
    target = fit.offset_s + sign * STEP_ERROR
    survey_plan = loopdeck.Survey(SURVEY_AFTER, SURVEY_SPAN, 4, ACQUISITION_UNITS, fit.prop_step_hz)

    # The first edge after the release is moved well clear of fb's first rise,
    # on the step's side, so its decision agrees with the step's.
    steps = [PhaseStep(0, move=-sign * FIRST_SIDE), PhaseStep(1, target=target)]
    stop = loopdeck.FAST_UNTIL + (TEN_CYCLES + 8) * REF_PERIOD
    probes = (LOOP_PROBES + DCO_PROBES + ["v(ref_in)", "v(dec)", "i(vsense)"] + loopdeck.CODE_PROBES
              + COARSE_PROBES)
    trace, log = loopdeck.run_loop(tag, vvp, values, stop, STEP_MAX, probes, steps, cycles=TEN_CYCLES + 1,
                                   survey=survey_plan, start=start)
    printed = spice.values(log)
    if not {"survey_dco_offset_mhz", "survey_units", "survey_lock_offset_mhz"} <= printed.keys():
        raise spice.SimulationError(f"{tag}: the survey printed no DCO frequency")

    # phase errors from the step on
    release, ref, fb = loopdeck.edges(trace)
    ref, errors = loopdeck.phase_errors(trace, 2, TEN_CYCLES + 1)
    loopdeck.check_step(errors[0], target, STEP_TOLERANCE, tag)

    # the run starts from its preset codes
    codes = loopdeck.codes_at(trace, ref)
    coarse_at = loopdeck.levels(trace, COARSE_PROBES, ref[:1] + REF_PERIOD / 4)[0] @ (1 << np.arange(5))
    if codes[0] != preset or coarse_at != coarse:
        raise spice.SimulationError(f"{tag}: the step starts at band {coarse_at}, code {codes[0]}, "
                                    f"not the preset band {coarse}, code {preset}")

    # first decision after the step, and the reference buffer's delay
    decision = int(loopdeck.levels(trace, ["v(dec)"], ref[:1] + 3 * REF_PERIOD / 4)[0, 0])
    time = trace["time"]
    ref_in = measure.crossings(time, trace["v(ref_in)"], spice.vdd() / 2, "rise")
    buffer = ref - ref_in[np.searchsorted(ref_in, ref) - 1]

    # DCO cycles between consecutive fb edges over the ten cycles
    dco_edges = measure.crossings(time, trace["v(outp)"] - trace["v(outn)"], 0.0, "rise")
    fb_used = fb[(fb > ref[0] - REF_PERIOD / 2) & (fb < ref[-1] + REF_PERIOD / 2)]
    counts = measure.dco_cycles_between(dco_edges, fb_used)

    # supply power of pll_core over the ten cycles
    window = (time >= ref[0]) & (time <= ref[-1])
    power = np.trapezoid(trace["i(vsense)"][window], time[window]) / (ref[-1] - ref[0]) * spice.vdd()

    return dict(sign=sign, errors=errors, counts=counts, codes=codes, power=power, cpu=analysis_time(log),
                surveyed_hz=F_TARGET + printed["survey_dco_offset_mhz"] * 1e6,
                survey_units=printed["survey_units"], lock_hz=F_TARGET + printed["survey_lock_offset_mhz"] * 1e6,
                decision_late=decision, release=release,
                buffer=float(np.mean(buffer)), period=float(np.mean(np.diff(ref))))


def analysis_time(log):
    """ngspice's own CPU time of the run, from its log."""
    for line in reversed(log.splitlines()):
        if "Total analysis time" in line:
            try:
                return float(line.split("=")[-1])
            except ValueError:
                break
    return float("nan")


# ============================================================================
# Settling run, behavioural DCO and dividers
# ============================================================================

def divider_fit(fit, folder):
    """Delays of div2_cml and div16_tspc at this corner, driven by the behavioural DCO at 5 GHz
    with the trimmed swing and loaded as in pll_core."""
    in_folder(folder)
    vdd = spice.vdd()
    release = 1.0e-9
    stop = release + 3 * REF_PERIOD
    lows = " ".join(["0"] * 51)
    states = loopdeck.bits("state", 8)
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias en ibias_dco ibias_div ibias_pd vdd 0 bias",
        f"xdco outp outn ibias_dco {lows} vdd 0 dco_beh f_base={F_TARGET:.6g} coarse_step=0 amp={fit.swing_v:.4f}",
        f"vrst div_rst 0 pwl(0 {{vdd}} {release:.4g} {{vdd}} {release + 30e-12:.4g} 0)",
        "xdiv2 outp outn div_rst ibias_div d2p d2n vdd 0 div2_cml",
        f"xdiv16 d2p d2n div_rst fb fbb {states} vdd 0 div16_tspc",
        "* fb into the detector, the state into the logic's pins, with pll_core's wire estimates",
        "vref_low ref 0 0",
        "xbbpd ref fb fbb dec decb vdd 0 bbpd",
        *[f"xpin_state{bit} state{bit}_logic state{bit} vdd 0 sg13g2_buf_1\ncw_state{bit} state{bit} 0 6f"
          for bit in range(8)],
        "cw_fb fb 0 4f",
        "cw_fbb fbb 0 4f",
        ".control",
        f"pre_osdi {spice.ROOT / 'build/behavioural/dco_beh.osdi'}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(outp) v(outn) v(d2p) v(d2n) v(fb) v(fbb) v(state0)",
        f"tran 1p {stop:.6e} 0 {STEP_MAX:.3e}",
        "wrdata dividers.txt v(outp) v(outn) v(d2p) v(d2n) v(fb) v(fbb) v(state0)",
        ".endc",
    ])
    spice.run("dividers", body, title="loop divider delays", extra=["behavioural/dco_beh.sp"])
    trace = measure.read_wrdata(folder / "dividers.txt",
                                ["v(outp)", "v(outn)", "v(d2p)", "v(d2n)", "v(fb)", "v(fbb)", "v(state0)"])
    time = trace["time"]
    dco = measure.crossings(time, trace["v(outp)"] - trace["v(outn)"], 0.0, "rise")
    half = measure.crossings(time, trace["v(d2p)"] - trace["v(d2n)"], 0.0, "rise")
    fb = measure.crossings(time, trace["v(fb)"] - trace["v(fbb)"], 0.0, "rise")
    state = measure.crossings(time, trace["v(state0)"], vdd / 2, "rise")
    half, fb, state = half[half > release + 0.2e-9], fb[fb > release], state[state > release]
    if fb.size < 2 or half.size < 16 or state.size < 2:
        raise spice.SimulationError("divider fit: the dividers did not run after the release")
    return dict(div2_delay=_latest(half, dco), fb_delay=_latest(fb, half), state_delay=_latest(state, half))


def _latest(outputs, inputs, least=20e-12):
    """Mean delay to each output edge from the latest input edge at least `least` before it.

    A delay just over a clock period would otherwise read as a few ps, which
    the XSPICE flop cannot take; the edge a period earlier gives the same timing."""
    index = np.searchsorted(inputs, outputs - least) - 1
    if np.any(index < 0):
        raise spice.SimulationError("divider fit: an output edge before any input edge")
    return float(np.mean(outputs - inputs[index]))


def settle(fit, folder):
    """From a preset code and a phase error, through the shift to tracking, to the hold."""
    in_folder(folder)
    dividers = divider_fit(fit, folder / "dividers")
    in_folder(folder)

    # preset below the tracking lock code
    coarse, predicted = choose_codes(fit, TRACKING_UNITS)
    preset = int(round(predicted)) + PRESET_OFFSET
    values = registers(fit, coarse, preset)
    vvp = cosim.build(folder, "settle", **values)
    dco_model = dict(f_base=fit.f_base_hz + fit.band_hz[coarse], coarse_step=0, fine_step=fit.fine_step_hz,
                     sub_step=fit.sub_step_hz, prop_step=fit.prop_step_hz, amp=fit.swing_v)

    target = fit.offset_s + SETTLE_ERROR
    steps = [PhaseStep(0, move=-FIRST_SIDE), PhaseStep(1, target=target)]
    stop = loopdeck.FIRST_EDGE + (SETTLE_CYCLES + 8) * REF_PERIOD
    probes = LOOP_PROBES + ["v(tracking)", "v(locked)", "v(lol)", "v(slip)", "v(dec)"] + loopdeck.CODE_PROBES
    trace, log = loopdeck.run_loop("settle", vvp, values, stop, SETTLE_STEP, probes, steps, until=("tracking", AFTER_SHIFT),
                                   dco_model=dco_model, divider_model=dividers)

    ref, errors = loopdeck.phase_errors(trace, 2)
    loopdeck.check_step(errors[0], target, STEP_TOLERANCE, "settle")
    codes = loopdeck.codes_at(trace, ref)
    flags = loopdeck.levels(trace, ["v(tracking)", "v(locked)", "v(lol)"], ref + REF_PERIOD / 4)
    tracking, locked, lol = flags[:, 0], flags[:, 1], flags[:, 2]
    transient = dict(corner=spice.corner(), preset=int(preset),
                     errors_s=[float(value) for value in errors - fit.offset_s],
                     codes=[float(value) for value in codes], tracking=[int(value) for value in tracking])
    (folder / "settle_transient.json").write_text(json.dumps(transient) + "\n")

    figures = dict(settle_start_error_ps=(errors[0] - fit.offset_s) * 1e12,
                   settle_preset_code=preset, settle_predicted_code=predicted, settle_coarse_code=coarse,
                   settle_final_code=float(np.mean(codes[-HOLD_CYCLES:])), settle_cycles=len(errors),
                   settle_lol=int(lol.any()), settle_cpu_s=analysis_time(log))
    figures.update({f"settle_{key}_ps": value * 1e12 for key, value in dividers.items()})
    if tracking.any():
        figures["settle_shift_cycle"] = int(np.argmax(tracking))
    if locked.any():
        figures["settle_locked_cycle"] = int(np.argmax(locked))
    figures["settle_code_travel"] = measure.code_travel(codes, preset, predicted, HOLD_CYCLES)
    if tracking[-HOLD_CYCLES:].all() and not lol.any():
        figures["settle_hold_pp_ps"] = measure.hold_pp(errors, HOLD_CYCLES) * 1e12
    else:
        print(f"settle: the last {HOLD_CYCLES} cycles are not all in the tracking gear, or lock was lost, "
              "so no hold figure", file=sys.stderr)
    return figures


# ============================================================================
# Model on the same steps
# ============================================================================

def model_params(fit, given, coarse):
    """The z-domain model's parameters from the fit, noiseless."""
    from hacpll import model
    if isinstance(given, model.Params):
        return given.replace(offset_s=fit.offset_s)
    def optional(name, default):
        return given.get(name, default) if isinstance(given, dict) else getattr(given, name, default)

    carry = optional("carry_error_hz", None)
    if carry is None:
        raise ValueError("the fit has no carry_error_hz")
    return model.Params(f_base_hz=fit.f_base_hz, band_hz=tuple(fit.band_hz), fine_step_hz=fit.fine_step_hz,
                        sub_step_hz=fit.sub_step_hz, prop_step_hz=fit.prop_step_hz,
                        carry_error_hz=tuple(carry),
                        offset_s=fit.offset_s, detector_noise_s=0.0, pn_1mhz_dbc=-110.0, pn_corner_hz=0.0,
                        step_at_hz=optional("step_at_hz", fit.f_base_hz + fit.band_hz[coarse]))


def model_error(params, result, coarse, preset, values, frequency_error):
    """Worst gap between the transistor errors and the model's on the same step, in % of the correction.

    The model starts at the first fb edge after the restart, one edge before
    the step, so its start is set back by its own first cycle. The runs lock
    their reference to the surveyed DCO, so the model starts in lock too."""
    from hacpll import model
    regs = {key: value for key, value in values.items() if key in model.REGISTERS}
    measured = result["errors"]

    def response(start):
        return model.step_response(params, start, TEN_CYCLES + 1, gear="acquisition", registers=regs,
                                   frequency_error_hz=frequency_error, coarse=coarse, code=preset)

    first = response(measured[0])
    theta = response(measured[0] - (first[1] - first[0]))
    return measure.step_error_pct(measured, theta[1:TEN_CYCLES + 2]), theta[1:TEN_CYCLES + 2]


# ============================================================================
# Loop bench
# ============================================================================

class LoopError(spice.SimulationError):
    """A loop run failed; figures holds what the other runs measured."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


def run(fit, folder):
    """The two ten-cycle transistor runs and the settling run. Returns the figures."""
    given, fit, folder = fit, Fit(fit), Path(folder)
    coarse, code = choose_codes(fit, ACQUISITION_UNITS)
    preset = int(round(code))
    values = registers(fit, coarse, preset)
    # The loop rests where the detector flips in pll_core's own drive, fb
    # timed where it crosses fbb as every loop figure times it.
    figures = dict(ten_coarse_code=coarse, ten_fit_code=code, ten_preset_code=preset, tail_code=fit.tail,
                   zero_ps=fit.offset_s * 1e12)
    figures.update({f"register_{key}": value for key, value in REGISTERS.items()})
    failures = []

    # The settling run beside the tank's settled start, then both steps, one
    # run over the bench's share of the cores.
    with ProcessPoolExecutor(max_workers=min(3, spice.workers() + 1)) as pool:
        settling = pool.submit(settle, fit, folder / "settle")
        started = pool.submit(settled_levels, fit, coarse, preset, folder / "settled")
        pending = {}
        try:
            start, drift, cpu = started.result()
            figures.update(settled_drift_mv=drift * 1e3, settled_cpu_s=cpu)
            pending = {sign: pool.submit(ten_cycles, fit, coarse, preset, sign, folder / f"ten_{name}", start)
                       for sign, name in ((+1, "plus"), (-1, "minus"))}
        except (spice.SimulationError, measure.MeasureError) as error:
            failures.append(f"settled start of the ten-cycle runs: {error}")
        results = {}
        for sign, job in pending.items():
            try:
                results[sign] = job.result()
            except (spice.SimulationError, measure.MeasureError) as error:
                failures.append(f"ten-cycle run {sign:+d}: {error}")
        try:
            figures.update(settling.result())
        except (spice.SimulationError, measure.MeasureError) as error:
            failures.append(f"settling run: {error}")

    corrections = {}
    for sign, result in results.items():
        name = "plus" if sign > 0 else "minus"
        corrections[sign] = measure.correction(result["errors"], TEN_CYCLES, fit.offset_s)
        figures[f"correction_{name}_ps"] = corrections[sign] * 1e12
        figures[f"start_error_{name}_ps"] = (result["errors"][0] - fit.offset_s) * 1e12
        figures[f"end_error_{name}_ps"] = (result["errors"][TEN_CYCLES] - fit.offset_s) * 1e12
        figures[f"first_decision_late_{name}"] = result["decision_late"]
        figures[f"count_errors_{name}"] = measure.count_errors(result["counts"], DIVIDE)
        figures[f"power_{name}_mw"] = result["power"] * 1e3
        figures[f"survey_{name}_mhz"] = result["surveyed_hz"] / 1e6
        figures[f"release_{name}_ns"] = result["release"] * 1e9
        figures[f"cpu_{name}_s"] = result["cpu"]
        if result["decision_late"] != (sign > 0):
            print(f"loop: the first decision after the {sign * STEP_ERROR * 1e12:+.0f} ps step is on the "
                  "wrong side of the detector's zero", file=sys.stderr)
    if results:
        first = next(iter(results.values()))
        figures["survey_units"] = first["survey_units"]
        figures["ten_reference_mhz"] = 1e-6 / first["period"]
        figures["ten_lock_offset_mhz"] = (first["lock_hz"] - F_TARGET) / 1e6
        figures["ref_buffer_delay_ps"] = first["buffer"] * 1e12
        figures["loop_zero_from_ref_in_ps"] = (first["buffer"] + fit.offset_s) * 1e12

    if len(results) == 2:
        figures["correction_ps"] = measure.worst(corrections.values(), key=lambda value: -value) * 1e12
        figures["count_errors"] = sum(figures[f"count_errors_{name}"] for name in ("plus", "minus"))
        figures["power_mw"] = measure.worst([result["power"] for result in results.values()],
                                            key=lambda value: value) * 1e3

        # The model on the same steps, started in lock as the runs are. The
        # figure compares the pair's odd parts; the even part, which both runs
        # share whatever the step's sign, is printed beside it.
        try:
            params = model_params(fit, given, coarse)
            theta = {}
            for sign, result in results.items():
                name = "plus" if sign > 0 else "minus"
                figures[f"model_error_{name}_pct"], theta[sign] = model_error(params, result, coarse, preset,
                                                                              values, 0.0)
                figures[f"model_correction_{name}_ps"] = measure.correction(theta[sign], TEN_CYCLES, fit.offset_s) * 1e12
            measured = [results[sign]["errors"][:TEN_CYCLES + 1] for sign in (+1, -1)]
            modelled = [theta[sign] for sign in (+1, -1)]
            figures["model_error_pct"] = measure.pair_error_pct(*measured, *modelled)
            figures["pair_drift_ps"] = measure.pair_drift(*measured) * 1e12
            figures["model_pair_drift_ps"] = measure.pair_drift(*modelled) * 1e12
        except ImportError as error:
            print(f"loop: no model_error_pct, the model does not load ({error})", file=sys.stderr)
        except (ValueError, measure.MeasureError) as error:
            print(f"loop: no model_error_pct, the model run failed ({error})", file=sys.stderr)

    if failures:
        raise LoopError("; ".join(failures), figures)
    return figures


# ============================================================================
# Fit for the lock bench
# ============================================================================

def measure_fit(folder, workers=None):
    """Tail code, bands, bank steps and the detector's zero, by the model bench's own nominal
    measurements at the loop's step, as its loop mode hands them to run()."""
    import model as model_bench
    header = spice.environment()["SIGNOFF_HEADER"].read_text()
    with ProcessPoolExecutor(max_workers=workers or spice.workers()) as pool:
        measured = model_bench.measure_corner(folder, header, (None,), pool, STEP_MAX, split=True)
    in_folder(folder)
    params = model_bench.params_for(measured, measured["seeds"][0])
    return dict(f_base_hz=params.f_base_hz, band_hz=list(params.band_hz), fine_step_hz=params.fine_step_hz,
                sub_step_hz=params.sub_step_hz, prop_step_hz=params.prop_step_hz,
                carry_error_hz=list(params.carry_error_hz), offset_s=params.offset_s, step_at_hz=params.step_at_hz,
                tail=measured["tail"], swing_v=measured["swing"])

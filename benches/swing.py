#!/usr/bin/env python3
# ============================================================================
# swing.py   DCO swing after the start-up amplitude calibration
# ============================================================================

import argparse
import json
import math
import os
import re
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hacpll import cosim, measure, spice  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402

# ----------------------------------------------------------------------------
# Clocks and loads
# ----------------------------------------------------------------------------
REF_PERIOD  = 6.4e-9
CTRL_PERIOD = 2 * REF_PERIOD
REF_DELAY   = 0.5e-9           # first rising reference edge
EDGE        = 30e-12           # reference source edge
REF_RSOURCE = 50               # ohm, reference source impedance
LOAD_OUT    = "50f"            # lane clock driver
LOAD_DIV16  = "10f"            # div16_tspc input pair per side, estimated

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# Trap's error on the tank is in frequency, not amplitude: swings at a 10 ps
# step are within 0.3 % of those at 5 ps. At trtol 7 (spice.XTRTOL) the
# truncation test rejected a fifth of the timepoints under a 12.5 ps
# maximum, so the co-simulated decks take a fixed 10 ps step at trtol 20.
# The knee selection at fast made the same decisions as at a 6.25 ps
# maximum and trtol 7, in 1104 CPU-s against 1687 s, with its swing within
# 0.03 %; its detector settling read 32.0 ns, as at 12.5 ps, against 19.2 ns.
STEP_MAX    = 10e-12
TRTOL       = 20
RESET_TIME  = 0.2e-9           # rst_n release
KICK_TIME   = 0.5e-9           # preset tail on from power-up, so the kick follows at once
SETTLE      = 2e-9             # trim_done to swing window
WINDOW      = 4e-9             # swing and clk_out window

# The tank's own noise restarts the oscillation after a trial below its
# threshold. Eight tones of 0.3 uA from 4.65 to 5.35 GHz across the tank
# leave about 0.1 mV of differential swing on 415 ohm, the level of its
# thermal noise. A random source would put a breakpoint every few ps and
# triple the CPU time.
NOISE_TONES = [4.65e9 + 0.1e9 * index for index in range(8)]
NOISE_AMP   = 0.3e-6

# ----------------------------------------------------------------------------
# Logic registers
# ----------------------------------------------------------------------------
# The calibration runs the logic's own reset values, read from the RTL. The
# bench sets only start_wait and the manual start with its preset codes. The
# bias starts settled from the operating point (its start-up is the bias
# bench's), so the 1 us wait is cut to 2 clocks, and the band search is left
# out because it follows the trim.
KNEE_ENABLE = cosim.reset_value("KNEE_ENABLE")
TRIM_STEP   = cosim.reset_value("TRIM_STEP")
AMP_CAP     = 7                # amp_target, the stress cap of the knee selection
START_WAIT  = 2
PRESET      = dict(manual=1, preset_coarse=16, preset_fine=16, preset_sub=0, preset_tail=32)

SETTINGS       = range(8)
SAMPLE_SETTING = 4             # the one setting a mismatch sample trims, knee selection off
SHORT_BITS     = cosim.localparam("amp_trim", "SHORT_BITS")   # trials a setting above the lowest

# ----------------------------------------------------------------------------
# Swing against code
# ----------------------------------------------------------------------------
# Downward, so no code waits for a restart. From the top of the DAC, so the
# curve shows which settings the tail can reach at all.
SWEEP_CODES = list(range(63, 8, -2))
SWEEP_START = 8e-9
SWEEP_DWELL = 6e-9
SWEEP_READ  = 2.5e-9                   # read over the last part of each dwell

# ----------------------------------------------------------------------------
# Tank loss
# ----------------------------------------------------------------------------
# At typical the curve is also run with the coil's winding loss scaled so
# that the tank's parallel resistance is these times its own, for the
# datasheet's plot of swing against tail current. Each is a DCO-only run with
# the dco bench's RC models of the next stages on its shorter sweep segments,
# under a tenth of the calibration's CPU time, and no row reads it.
TANK_SCALES = (0.8, 1.25)
COIL        = Path(__file__).resolve().parent.parent / "circuits/coil.sp"

# ----------------------------------------------------------------------------
# Settling bands
# ----------------------------------------------------------------------------
BAND_CURRENT  = 1.0            # of the trial's final tail current over its code, one LSB
CURRENT_MEAN  = 1e-9           # five tank cycles, so the supply ripple averages out
BAND_SWING    = 0.02           # of the trial's final swing, at least 5 mV
FLOOR_SWING   = 5e-3
BAND_DETECTOR = 2e-3           # V of pk - rep, about 5 mV of swing
DETECTOR_READ = 0.3e-9         # before the comparator clock edge, clear of its kickback


# differential peak swing of each amp_target setting, defined once for every bench
from hacpll.trip import level  # noqa: E402


def bits(name, count):
    return [f"{name}{index}" for index in range(count)]


# ============================================================================
# Timing
# ============================================================================

def ctrl_edges(count):
    """Both candidate times of the first count control clock edges after reset.

    The divide-by-2 flop powers up in either state, so the control clock rises
    on the odd or on the even reference edges."""
    first = int((RESET_TIME - REF_DELAY) // REF_PERIOD) + 1
    early = [REF_DELAY + (first + 2 * index) * REF_PERIOD for index in range(count)]
    late = [time + REF_PERIOD for time in early]
    return early, late


def trim_clocks(knee, step):
    """Control clocks from reset release to trim_done at the longest: reset
    synchroniser, LOAD, WAIT, a full SAR, and with knee selection seven short ones."""
    steps = 6 + (7 * SHORT_BITS if knee else 0)
    return 3 + START_WAIT + steps * max(step, 2)


# ============================================================================
# Deck parts
# ============================================================================

def supplies():
    return "\n".join([
        "vdd  vdd     0 {vdd}",
        "vdco vdd_dco 0 {vdd}",
        "",
        "* en is high from the operating point, so the bias starts settled",
        "ven    en_src     0 {vdd}",
        "xen    en en_src  vdd 0 sg13g2_buf_1",
    ])


def control_clock():
    """Reference buffer, control-clock flop and their loads as in pll_core.

    The detector is clocked by the flop's Q_N, so it decides on the falling
    control edge and amp_hi has settled half a period before the logic
    samples it."""
    high = REF_PERIOD / 2 - EDGE
    return "\n".join([
        f"vref     ref_src 0 pulse(0 {{vdd}} {REF_DELAY:.4g} {EDGE:.4g} {EDGE:.4g} {high:.6g} {REF_PERIOD:.4g})",
        f"rref     ref_src ref_in {REF_RSOURCE}",
        "xgluebuf ref_glue ref_in vdd 0 sg13g2_buf_2",
        "xrefinv  refb ref_glue vdd 0 sg13g2_inv_1",
        "xctrlff  clk_ctrl clk_ctrl_n ref_glue clk_ctrl_n en vdd 0 sg13g2_dfrbp_1",
        "cw_ref_glue ref_glue 0 10f",
        "cw_clk_ctrl clk_ctrl 0 6f",
        "cw_amp_hi   amp_hi   0 6f",
    ])


def logic(vvp):
    return "\n".join([
        f"vrst   rst_n 0 pwl(0 0 {RESET_TIME:.4g} 0 {RESET_TIME + EDGE:.4g} {{vdd}})",
        "",
        "* held logic inputs",
        *[f"v{node} {node} 0 0" for node in ["dec", "dec_d"] + bits("state", 8)],
        "",
        cosim.instance(vvp),
    ])


def code_buffers(moving):
    """Kit buffers from the code lines to the blocks.

    Lines that hold one level through the run share a buffer by bus and level,
    because a buffer a line costs a quarter more CPU time. The tail and target
    lines move and get one each."""
    levels = {"coarse": [(PRESET["preset_coarse"] >> bit) & 1 for bit in range(5)],
              "fine":   [int(cell < PRESET["preset_fine"]) for cell in range(32)],
              "sub":    [(PRESET["preset_sub"] >> bit) & 1 for bit in range(4)]}
    lines, nets = [], {}
    for bus, bus_levels in levels.items():
        for index, value in enumerate(bus_levels):
            net = f"{bus}_{'high' if value else 'low'}"
            if net not in nets.values():
                lines.append(f"xbuf_{net} {net} {bus}{index} vdd 0 sg13g2_buf_1")
            nets[f"{bus}{index}"] = net
    for line in moving:
        lines.append(f"xbuf_{line} dco_{line} {line} vdd 0 sg13g2_buf_1")
        nets[line] = f"dco_{line}"

    # prop units gated by dec as at the level above, so all sit in their slow state
    lines.append("vdec_prop dec_prop 0 0")
    lines.append("vprop_en prop_en 0 0")
    lines.append("xprop dco_prop dec_prop prop_en vdd 0 sg13g2_and2_1")
    return "\n".join(lines), nets


def tank(nets, clock_net="clk_ctrl_n"):
    codes = ([nets[f"tail{bit}"] for bit in range(6)] + [nets[f"coarse{bit}"] for bit in range(5)]
             + [nets[f"fine{cell}"] for cell in range(32)] + [nets[f"sub{bit}"] for bit in range(4)] + ["dco_prop"] * 4)
    targets = " ".join(nets[f"target{bit}"] for bit in range(3))
    return "\n".join([
        "xbias  en ibias_dco ibias_div ibias_pd vdd 0 bias",
        "xcoil  outp outn vdd_dco coil",
        f"xdco   outp outn ibias_dco {' '.join(codes)} vdd_dco 0 dco_core",
        f"xpeak  outp outn {targets} {clock_net} ibias_pd amp_hi vdd 0 peakdet",
        "",
        "* next stages, the dividers held in reset as they are through the trim",
        "vdivrst div_rst_src 0 {vdd}",
        "xdivrst div_rst div_rst_src vdd 0 sg13g2_buf_1",
        "xdiv2   outp outn div_rst ibias_div d2p d2n vdd 0 div2_cml",
        f"cdiv16p d2p 0 {LOAD_DIV16}",
        f"cdiv16n d2n 0 {LOAD_DIV16}",
        "xclkbuf outp outn clk_out vdd 0 clkbuf",
        f"cload   clk_out 0 {LOAD_OUT}",
    ])


def start():
    """A differential charge as the tail turns on, then the tank's own noise."""
    tones = " + ".join(f"sin({2 * math.pi * tone:.6e}*time + {1.3 * index:.2f})" for index, tone in enumerate(NOISE_TONES))
    return "\n".join([
        f"ikick  outp outn pulse(0 20u {KICK_TIME:.4g} 10p 10p 40p 1)",
        f"bnoise outp outn i = {NOISE_AMP:.4g}*({tones})",
    ])


def control(probes, stop, name, early=None):
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"set xtrtol={TRTOL}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(probes)}{' v(late)' if early else ''}",
        *([early] if early else []),
        f"tran 1p {stop:.6e} 0 {STEP_MAX:.3e}",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
    ])


# ============================================================================
# Calibration on transistors
# ============================================================================

TRIM_PROBES = (["v(outp)", "v(outn)", "v(trim_done)", "v(clk_ctrl)", "v(amp_hi)", "v(clk_out)", "i(vdco)",
                "v(xpeak.pk)", "v(xpeak.rep)"]
               + [f"v({line})" for line in bits("tail", 6) + bits("target", 3)])


def calibrate(folder, knee, setting, step):
    """The product's start-up calibration in its own folder: knee selection up
    to the cap, or a trim at one setting. Returns the waveform's figures."""
    # spice.run works in $SIGNOFF_DIR, so each worker process points it at its own sub-folder
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    began = clock.process_time()

    vvp = cosim.build(folder, f"cal{int(knee)}{setting}", knee_enable=int(knee), amp_target=setting,
                      trim_step=step, start_wait=START_WAIT, **PRESET)
    stop = max(ctrl_edges(trim_clocks(knee, step))[1]) + CTRL_PERIOD + SETTLE + WINDOW
    buffers, nets = code_buffers(bits("tail", 6) + bits("target", 3))
    # the run stops once an RC on trim_done has passed 0.9 of vdd, about 9 ns after it
    late = "\n".join(["rlate trim_done late 4k", "clate late 0 1p"])
    deck = "\n".join([supplies(), "", control_clock(), "", logic(vvp), "", buffers, "", tank(nets), "",
                      start(), "", late, "",
                      control(TRIM_PROBES, stop, "trim", early=f"stop when v(late) > {0.9 * spice.vdd():.3f}")])
    title = f"swing bench, {'knee selection to' if knee else 'trim at'} amp_target {setting}, trim step {step}"
    spice.run("trim", deck, title=title)
    trace = measure.read_wrdata(folder / "trim.txt", TRIM_PROBES)
    figures = calibration_figures(trace, title)
    figures.update(seconds=clock.process_time() - began + child_seconds(), knee=knee, step=step)
    return figures


def calibration_figures(trace, title):
    # trim_done must rise once and stay high through the window
    time, half = trace["time"], spice.vdd() / 2
    done = measure.crossings(time, trace["v(trim_done)"], half, "rise")
    if done.size != 1 or done[0] > time[-1] - WINDOW - SETTLE + 0.5e-9 or trace["v(trim_done)"][-1] < half:
        raise spice.SimulationError(f"{title}: the calibration did not finish ({done.size} rising edges of trim_done)")
    begin, end = done[0] + SETTLE, min(done[0] + SETTLE + WINDOW, time[-1])

    # codes a quarter period after every control clock edge up to the one
    # that raised trim_done, and the decision that the logic took at each edge
    edges = measure.crossings(time, trace["v(clk_ctrl)"], half, "rise")
    edges = edges[edges + CTRL_PERIOD / 4 < done[0] + CTRL_PERIOD]
    tails = measure.bus_values(trace, "v(tail{})", 6, edges + CTRL_PERIOD / 4, half)
    targets = measure.bus_values(trace, "v(target{})", 3, edges + CTRL_PERIOD / 4, half)
    highs = measure.bus_values(trace, "v(amp_hi)", 1, np.maximum(edges - 1e-9, time[0]), half)

    visited, first = visits(tails, targets, highs)
    figures = dict(code=int(measure.bus_values(trace, "v(tail{})", 6, [end], half)[0]),
                   setting=int(measure.bus_values(trace, "v(target{})", 3, [end], half)[0]),
                   swing=measure.window_swing(time, trace["v(outp)"], trace["v(outn)"], begin, end),
                   clk_out_pct=weakest_cycle_pct(time, trace["v(clk_out)"], half, begin, end),
                   clk_out_ghz=measure.frequency(time, trace["v(clk_out)"], half, begin, end) / 1e9,
                   clk_out_duty_pct=duty(time, trace["v(clk_out)"], half, begin, end),
                   visits=visited)
    # first is the first trial of the knee selection, the edge at which the
    # level lines leave amp_target
    figures["clocks"] = int(round((edges[-1] - edges[first]) / CTRL_PERIOD))
    figures.update(settling(trace, edges))
    return figures


def weakest_cycle_pct(time, value, level, begin, end):
    """Smallest peak-to-peak of the whole cycles in the window, as a share of vdd."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < 3:
        raise measure.MeasureError(f"clk_out has {rises.size} rising edges in its window, need three")
    swings = [np.ptp(value[(time >= first) & (time <= last)]) for first, last in zip(rises[:-1], rises[1:])]
    return 100 * float(min(swings)) / spice.vdd()


def duty(time, value, level, begin, end):
    """Mean high time over the mean period of the whole cycles in the window, in %."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[(rises >= begin) & (rises <= end)]
    if rises.size < 3:
        raise measure.MeasureError(f"clk_out has {rises.size} rising edges in its window, need three")
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return 100 * float(np.mean(highs)) / float(np.mean(np.diff(rises)))


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def visits(tails, targets, highs):
    """(setting, trimmed code) for each setting in the order the calibration
    trimmed it. The last sample is the result shown after the decision. A
    setting's code is its last trial less the comparator's last decision,
    because the logic clears the trial LSB on a high comparator. The level
    lines show amp_target before the start, which is no visit."""
    runs = []
    for index in range(len(tails) - 1):
        if runs and runs[-1][0] == targets[index]:
            runs[-1][2] = index
        else:
            runs.append([int(targets[index]), index, index])
    if len(runs) > 1 and runs[1][0] == 0 and runs[0][0] != 0:
        runs = runs[1:]
    return [(setting, int(tails[last]) - int(highs[last + 1])) for setting, _, last in runs], runs[0][1]


def settling(trace, edges):
    """Worst settling over the calibration's trials, from the code change:
    the tail current and the swing to the last time each leaves its band
    about the trial's final value, and the detector's pk - rep, read just
    before each comparator decision (the falling control edge before each
    rising edge), to the first decision from which it stays within its band
    of the reading before the trial's last decision."""
    time = trace["time"]
    half = spice.vdd() / 2
    tails = measure.bus_values(trace, "v(tail{})", 6, edges + CTRL_PERIOD / 4, half)
    targets = measure.bus_values(trace, "v(target{})", 3, edges + CTRL_PERIOD / 4, half)
    changes = [index for index in range(1, len(edges) - 1)
               if tails[index] != tails[index - 1] or targets[index] != targets[index - 1]]
    changes.append(len(edges) - 1)
    current = measure.cycle_mean(time, -trace["i(vdco)"], CURRENT_MEAN)
    times, swings = measure.cycle_swings(time, trace["v(outp)"], trace["v(outn)"])
    detector = trace["v(xpeak.pk)"] - trace["v(xpeak.rep)"]
    decided = edges - CTRL_PERIOD / 2
    readings = np.interp(decided - DETECTOR_READ, time, detector)

    worst = dict(settle_current_ns=0.0, settle_swing_ns=0.0, settle_detector_ns=0.0)
    for first, last in zip(changes[:-1], changes[1:]):
        begin = edges[first]
        # the next change moves the lines a little after its clock edge
        stop = edges[last] - 0.1e-9
        final_current = float(np.mean(current[(time > stop - 1e-9) & (time <= stop)]))
        lsb_current = abs(final_current) / max(int(tails[first]), 1)
        outside = np.flatnonzero(np.abs(readings[first + 1:last + 1] - readings[last]) > BAND_DETECTOR)
        found = {
            "settle_current_ns": measure.settle_time(time, current, begin, stop, BAND_CURRENT * lsb_current),
            "settle_swing_ns": swing_settle(times, swings, begin, stop),
            "settle_detector_ns": (decided[first + 1 + outside[-1] + 1] if outside.size else decided[first + 1]) - begin,
        }
        for key, value in found.items():
            worst[key] = max(worst[key], value * 1e9)
    return worst


def swing_settle(times, swings, begin, stop):
    """Swing settling within a trial. A tank that stops oscillating in the
    trial has no cycles at its end, and settles when its last cycle above the
    floor has passed."""
    inside = (times > begin) & (times <= stop)
    late = inside & (times > stop - (stop - begin) / 10)
    if np.count_nonzero(late) and np.count_nonzero(inside) >= 2:
        final = float(np.mean(swings[late]))
        return measure.settle_time(times, swings, begin, stop, max(BAND_SWING * final, FLOOR_SWING))
    alive = np.flatnonzero(inside & (swings > FLOOR_SWING))
    return float(times[alive[-1]] - begin) if alive.size else 0.0


# ============================================================================
# Swing against tail code
# ============================================================================

SWEEP_PROBES = ["v(outp)", "v(outn)", "i(vdco)"]


def sweep(folder):
    """Swing against tail code, the code lines stepped down in one transient
    with the tank's loads and the detector clocked as in the calibration."""
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    began = clock.process_time()

    changes = [SWEEP_START + index * SWEEP_DWELL for index in range(len(SWEEP_CODES))]
    stop = changes[-1] + SWEEP_DWELL
    sources = []
    for bit in range(6):
        points = [(0.0, (SWEEP_CODES[0] >> bit) & 1)]
        for when, code in zip(changes, SWEEP_CODES):
            points += [(when, points[-1][1]), (when + EDGE, (code >> bit) & 1)]
        wave = " ".join(f"{when:.6e} {'{vdd}' if value else 0}" for when, value in points)
        sources.append(f"vtail{bit} tail{bit} 0 pwl({wave})")
    sources += [f"vtarget{bit} target{bit} 0 {'{vdd}' if (SAMPLE_SETTING >> bit) & 1 else 0}" for bit in range(3)]
    buffers, nets = code_buffers(bits("tail", 6) + bits("target", 3))

    # the preset lines that the logic drives in the calibration, one source a shared buffer
    for line in buffers.splitlines():
        words = line.split()
        if words[0].startswith("xbuf_") and words[1].endswith(("_high", "_low")):
            sources.append(f"v{words[2]} {words[2]} 0 {'{vdd}' if words[1].endswith('_high') else 0}")
    deck = "\n".join([supplies(), "", *sources, "", control_clock(), "", buffers, "", tank(nets), "",
                      start(), "", control(SWEEP_PROBES, stop, "sweep")])
    spice.run("sweep", deck, title="swing bench, swing against tail code")
    trace = measure.read_wrdata(folder / "sweep.txt", SWEEP_PROBES)
    seconds = clock.process_time() - began + child_seconds()

    time = trace["time"]
    swings, currents = [], []
    for when in changes:
        end = when + SWEEP_DWELL
        try:
            swings.append(measure.window_swing(time, trace["v(outp)"], trace["v(outn)"], end - SWEEP_READ, end))
        except measure.MeasureError:
            # a code below the oscillation threshold has no whole cycles left
            swings.append(0.0)
        inside = (time >= end - SWEEP_READ) & (time <= end)
        currents.append(-float(np.mean(trace["i(vdco)"][inside])))
    order = np.argsort(SWEEP_CODES)
    return dict(codes=np.array(SWEEP_CODES)[order], swings=np.array(swings)[order],
                currents=np.array(currents)[order], seconds=seconds)


# ============================================================================
# Swing against tail code at other tank resistances
# ============================================================================

def scaled_coil(name, scale):
    """The coil as subcircuit name, its winding loss divided by scale, which
    multiplies the tank's parallel resistance by scale."""
    text = COIL.read_text()
    text, renamed = re.subn(r"^(\.(?:subckt|ends)\s+)coil\b", rf"\g<1>{name}", text, flags=re.M)
    text, scaled = re.subn(r"^(\.param\s+rhalf\s*=\s*)'([^']+)'", rf"\g<1>'(\2)/{scale:g}'", text, flags=re.M)
    if renamed != 2 or scaled != 1:
        raise spice.SimulationError(f"{COIL}: no coil subcircuit with one rhalf parameter to scale")
    return text


class LossRun(dco.Run):
    """A dco bench run on a coil of its own."""

    def __init__(self, coil, text, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.coil, self.coil_text = coil, text

    def deck(self, data):
        lines = super().deck(data).splitlines()
        found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xcoil"]]
        if len(found) != 1:
            raise spice.SimulationError("dco bench deck: no single coil instance to replace")
        lines[found[0]] = " ".join(lines[found[0]].split()[:-1] + [self.coil])
        return self.coil_text + "\n" + "\n".join(lines)


def loss_sweep(folder, scale):
    """Swing and supply current against tail code with the tank's parallel
    resistance scaled, read as the bench's own curve is."""
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    began = clock.process_time() + child_seconds()

    name = f"coil_rp{round(100 * scale)}"
    banks = dict(coarse=PRESET["preset_coarse"], fine=PRESET["preset_fine"], sub=PRESET["preset_sub"], prop=0)
    run = LossRun(name, scaled_coil(name, scale), "sweep", [dict(banks, tail=code) for code in SWEEP_CODES],
                  dco.SWEEP_START, dco.SWEEP_SEG, step=STEP_MAX).simulate()
    time = run.wave["time"]
    swings, currents = [], []
    for index in range(len(SWEEP_CODES)):
        begin, end = run.window(index, dco.SWEEP_WINDOW)
        try:
            swings.append(measure.window_swing(time, run.wave["v(outp)"], run.wave["v(outn)"], begin, end))
        except measure.MeasureError:
            swings.append(0.0)
        currents.append(-run.mean("i(vdco)", index, dco.SWEEP_WINDOW))
    order = np.argsort(SWEEP_CODES)
    codes, swings, currents = np.array(SWEEP_CODES)[order], np.array(swings)[order], np.array(currents)[order]
    try:
        knee = measure.knee(codes, swings)[0]
    except measure.MeasureError:
        knee = None
    return dict(scale=scale, codes=codes, swings=swings, currents=currents, knee_code=knee,
                seconds=clock.process_time() + child_seconds() - began)


def write_curves(folder, calibration, curve, losses):
    """The swing curves and the calibration's choice for the datasheet's plot.
    The tank loss file is left out when one of its runs failed, so the plot
    cannot be drawn without it."""
    def listed(found):
        return dict(codes=[int(code) for code in found["codes"]], swings_v=[float(swing) for swing in found["swings"]],
                    currents_a=[float(current) for current in found["currents"]])

    own = dict(corner=spice.corner(), knee_code=measure.knee(curve["codes"], curve["swings"])[0],
               selected_code=calibration["code"], selected_setting=calibration["setting"],
               visits=calibration["visits"], **listed(curve))
    (folder / "swing_curve.json").write_text(json.dumps(own, indent=1) + "\n")
    if not losses:
        return
    found, spent = [], 0.0
    for scale, job in losses:
        try:
            result = job.result()
        except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
            print(f"tank resistance x{scale:g}: {error}; tank_loss.json not written", file=sys.stderr)
            return
        found.append(dict(scale=scale, knee_code=result["knee_code"], **listed(result)))
        spent += result["seconds"]
        if result["knee_code"] is not None:
            print(f"tank_rp{round(100 * scale)}_knee_code = {result['knee_code']:.2f}")
    (folder / "tank_loss.json").write_text(json.dumps(dict(corner=spice.corner(), curves=found), indent=1) + "\n")
    print(f"tank_sweep_cpu_s = {spent:.0f}")


# ============================================================================
# Figures
# ============================================================================

def plain(folder):
    with ProcessPoolExecutor(max_workers=min(2, spice.workers())) as pool:
        calibration = pool.submit(calibrate, folder / "calibration", KNEE_ENABLE, AMP_CAP, TRIM_STEP)
        curve = pool.submit(sweep, folder / "sweep")
        losses = []
        if spice.corner() == "typical":
            losses = [(scale, pool.submit(loss_sweep, folder / f"tank_rp{round(100 * scale)}", scale))
                      for scale in TANK_SCALES]
        calibration, curve = calibration.result(), curve.result()
        report(calibration, curve)
        write_curves(folder, calibration, curve, losses)


def report(calibration, curve):
    # each visited setting's swing, at the code it trimmed to, from the swing curve
    codes, swings = curve["codes"], curve["swings"]
    errors = []
    print(f"trim_step = {calibration['step']}")
    for setting, code in calibration["visits"]:
        swing = float(np.interp(code, codes, swings))
        kept = setting <= calibration["setting"]
        if kept:
            errors.append(abs(swing - level(setting)) / level(setting) * 100)
        print(f"code_{setting} = {code}")
        print(f"swing_{setting}_v = {swing:.4f}")
    final_error = abs(calibration["swing"] - level(calibration["setting"])) / level(calibration["setting"]) * 100
    errors.append(final_error)

    knee_code, knee_swing = measure.knee(codes, swings)
    step = code_step(calibration["visits"])
    print(f"selected_setting = {calibration['setting']}")
    print(f"selected_code = {calibration['code']}")
    print(f"selected_swing_v = {calibration['swing']:.4f}")
    print(f"knee_found = {int(calibration['setting'] < AMP_CAP)}")
    print(f"knee_code = {knee_code:.2f}")
    print(f"knee_swing_v = {knee_swing:.4f}")
    print(f"knee_code_error = {calibration['code'] - knee_code:.2f}")
    print(f"selection_clocks = {calibration['clocks']}")
    print(f"setting_step_codes = {step:.2f}")
    print(f"swing_top_v = {swings[-1]:.4f}")
    print(f"top_setting_reached = {max([setting for setting in SETTINGS if level(setting) <= swings[-1]], default=-1)}")
    print(f"error_pct = {max(errors):.2f}")
    print(f"clk_out_swing_pct = {calibration['clk_out_pct']:.1f}")
    print(f"clk_out_ghz = {calibration['clk_out_ghz']:.4f}")
    print(f"clk_out_duty_pct = {calibration['clk_out_duty_pct']:.2f}")
    for key in ("settle_current_ns", "settle_swing_ns", "settle_detector_ns"):
        print(f"{key} = {calibration[key]:.2f}")
    # the comparator decides on the falling edge, step - 1/2 clocks after the
    # code change, and the logic waits two clocks at the least
    slowest = max(calibration[key] for key in ("settle_current_ns", "settle_swing_ns", "settle_detector_ns"))
    needed = max(2, math.ceil(round(slowest * 1e-9 / CTRL_PERIOD + 0.5, 3)))
    print(f"trim_step_needed = {needed}")
    print(f"trim_step_margin = {calibration['step'] - needed}")
    print(f"calibration_cpu_s = {calibration['seconds']:.0f}")
    print(f"sweep_cpu_s = {curve['seconds']:.0f}")
    for code, swing, current in zip(codes, swings, curve["currents"]):
        print(f"code {code:2d}: {swing:.4f} V, {current * 1e3:.3f} mA", file=sys.stderr)


def code_step(found):
    """Codes a setting step in the current-limited region: the smaller of the
    first two steps, as the knee selection takes it."""
    codes = [code for _, code in found]
    if len(codes) < 3:
        return float("nan")
    return float(min(codes[1] - codes[0], codes[2] - codes[1]))


def sample(folder):
    result = calibrate(folder / "sample", 0, SAMPLE_SETTING, TRIM_STEP)
    error = abs(result["swing"] - level(SAMPLE_SETTING)) / level(SAMPLE_SETTING) * 100
    print(f"error_pct = {error:.2f}")
    print(f"sample_setting = {SAMPLE_SETTING}")
    print(f"sample_code = {result['code']}")
    print(f"sample_swing_v = {result['swing']:.4f}")
    print(f"sample_cpu_s = {result['seconds']:.0f}")


def main():
    parser = argparse.ArgumentParser(description="DCO swing after the start-up amplitude calibration")
    parser.add_argument("--only", choices=["sweep"], help="swing against code alone, while designing")
    arguments = parser.parse_args()
    folder = spice.environment()["SIGNOFF_DIR"]

    # a mismatch sample trims one setting only
    if arguments.only == "sweep":
        curve = sweep(folder / "sweep")
        for code, swing, current in zip(curve["codes"], curve["swings"], curve["currents"]):
            print(f"code {code:2d}: {swing:.4f} V, {current * 1e3:.3f} mA")
        print(f"knee_code = {measure.knee(curve['codes'], curve['swings'])[0]:.2f}")
        print(f"sweep_cpu_s = {curve['seconds']:.0f}")
    elif os.environ.get("SIGNOFF_SEED", "").strip():
        sample(folder)
    else:
        plain(folder)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"swing bench failed: {error}", file=sys.stderr)
        sys.exit(1)

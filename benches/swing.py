#!/usr/bin/env python3
# ============================================================================
# swing.py   DCO swing after the amplitude trim, every amp_target
# ============================================================================

import argparse
import os
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hacpll import cosim, measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Clocks and loads
# ----------------------------------------------------------------------------
REF_PERIOD  = 6.4e-9
REF_DELAY   = 0.5e-9           # first rising reference edge
EDGE        = 30e-12           # reference source edge
REF_RSOURCE = 50               # ohm, reference source impedance
LOAD_OUT    = "50f"            # lane clock driver
LOAD_DIV16  = "10f"            # div16_tspc input pair per side, estimated

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# Trap's error on the tank is in frequency, not amplitude, so runs that only
# measure swing can take a coarser maximum step than the loop benches.
STEP_MAX    = 5e-12
RESET_TIME  = 0.2e-9           # rst_n release
KICK_TIME   = 0.5e-9           # preset tail on from power-up, so the kick follows at once
CLOCK_DELAY = 1e-9             # reference edge to code line, with margin
SETTLE      = 2e-9             # final code to swing window
WINDOW      = 4e-9             # swing and supply current window
WORKERS     = 4

SETTINGS    = range(8)
RESET_VALUE = 7                # amp_target reset value, the one setting of a mismatch sample

# ----------------------------------------------------------------------------
# Logic registers
# ----------------------------------------------------------------------------
TRIM_STEP   = 2                # control clocks a SAR step
START_WAIT  = 2                # WAIT phase before the SAR, control clocks
PRESET      = dict(preset_coarse=16, preset_fine=16, preset_sub=8, preset_tail=32)


def level(setting):
    """Differential peak swing that an amp_target setting asks for."""
    return 0.45 + 0.10 * setting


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


def done_times(step):
    """trim_done at both clock phases: reset synchroniser, LOAD, WAIT and six SAR steps."""
    done = 3 + START_WAIT + 6 * max(step, 2)
    early, late = ctrl_edges(done)
    return early[-1], late[-1]


# ============================================================================
# Deck
# ============================================================================

def supplies():
    return "\n".join([
        "vdd  vdd     0 {vdd}",
        "vdco vdd_dco 0 {vdd}",
        "",
        "* en is high from the operating point, so the bias starts settled; its start-up is the bias bench's",
        "ven    en_src     0 {vdd}",
        "xen    en en_src  vdd 0 sg13g2_buf_1",
        f"vrst   rst_n 0 pwl(0 0 {RESET_TIME:.4g} 0 {RESET_TIME + EDGE:.4g} {{vdd}})",
        "",
        "* held logic inputs",
        *[f"v{node} {node} 0 0" for node in ["dec", "dec_d"] + bits("state", 8)],
    ])


def control_clock():
    high = REF_PERIOD / 2 - EDGE
    return "\n".join([
        f"vref    ref_src 0 pulse(0 {{vdd}} {REF_DELAY:.4g} {EDGE:.4g} {EDGE:.4g} {high:.6g} {REF_PERIOD:.4g})",
        f"rref    ref_src ref_in {REF_RSOURCE}",
        "xrefbuf ref ref_in vdd 0 sg13g2_buf_2",
        "xctrlff clk_ctrl clk_ctrl_n ref clk_ctrl_n en vdd 0 sg13g2_dfrbp_1",
        "cw_ref      ref      0 10f",
        "cw_clk_ctrl clk_ctrl 0 6f",
        "cw_amp_hi   amp_hi   0 6f",
    ])


def code_buffers(setting):
    """Kit buffers from the logic's code lines to the blocks.

    Lines that hold one level through the trim share a buffer by bus and level,
    because a buffer a line costs a quarter more CPU time and only the tail lines move."""
    levels = {"coarse": [(PRESET["preset_coarse"] >> bit) & 1 for bit in range(5)],
              "fine":   [int(cell < PRESET["preset_fine"]) for cell in range(32)],
              "sub":    [(PRESET["preset_sub"] >> bit) & 1 for bit in range(4)],
              "target": [(setting >> bit) & 1 for bit in range(3)]}
    lines, nets = [], {}
    for bus, bus_levels in levels.items():
        for index, value in enumerate(bus_levels):
            net = f"{bus}_{'high' if value else 'low'}"
            if net not in nets.values():
                lines.append(f"xbuf_{net} {net} {bus}{index} vdd 0 sg13g2_buf_1")
            nets[f"{bus}{index}"] = net
    lines += [f"xbuf_tail{bit} dco_tail{bit} tail{bit} vdd 0 sg13g2_buf_1" for bit in range(6)]

    # prop units gated by dec as at the level above, so all sit in their slow state
    lines.append("xprop dco_prop dec prop_en0 vdd 0 sg13g2_and2_1")
    return "\n".join(lines), nets


def tank(nets):
    codes = ([f"dco_tail{bit}" for bit in range(6)] + [nets[f"coarse{bit}"] for bit in range(5)]
             + [nets[f"fine{cell}"] for cell in range(32)] + [nets[f"sub{bit}"] for bit in range(4)] + ["dco_prop"] * 4)
    targets = " ".join(nets[f"target{bit}"] for bit in range(3))
    return "\n".join([
        "xbias  en ibias_dco ibias_div ibias_pd vdd 0 bias",
        "xcoil  outp outn vdd_dco coil",
        f"xdco   outp outn ibias_dco {' '.join(codes)} vdd_dco 0 dco_core",
        f"xpeak  outp outn {targets} clk_ctrl ibias_pd amp_hi vdd 0 peakdet",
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


def kick():
    """A small differential charge on the tank as the tail turns on, standing for the noise that starts it."""
    return f"ikick outp outn pulse(0 20u {KICK_TIME:.4g} 10p 10p 40p 1)"


PROBES = (["v(outp)", "v(outn)", "v(trim_done)", "v(clk_ctrl)", "v(amp_hi)", "i(vdco)"]
          + [f"v({line})" for line in bits("tail", 6)])


def deck(vvp, setting, stop):
    buffers, nets = code_buffers(setting)
    return "\n".join([
        supplies(), "", control_clock(), "", cosim.instance(vvp), "", buffers, "", tank(nets), "",
        kick(), "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(PROBES)}",
        f"tran 1p {stop:.6e} 0 {STEP_MAX:.3e}",
        f"wrdata trim.txt {' '.join(PROBES)}",
        ".endc",
    ])


# ============================================================================
# One trim
# ============================================================================

def trim(setting, step, folder):
    """Trim at one amp_target and trim step in its own folder. Returns code, swing and DCO current."""
    # spice.run works in $SIGNOFF_DIR, so each worker process points it at its own sub-folder
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    began = clock.time()

    vvp = cosim.build(folder, f"trim{setting}", trim_enable=1, amp_target=setting, trim_step=step,
                      start_wait=START_WAIT, win_len=511, **PRESET)
    stop = max(done_times(step)) + CLOCK_DELAY + SETTLE + WINDOW
    spice.run("trim", deck(vvp, setting, stop), title=f"swing bench, amp_target {setting}, trim step {step}",
              minutes=15 * max(step, 2))
    trace = measure.read_wrdata(folder / "trim.txt", PROBES)

    # trim_done must rise once and stay high through the window
    time, half = trace["time"], spice.vdd() / 2
    done = measure.crossings(time, trace["v(trim_done)"], half, "rise")
    if done.size != 1 or done[0] > stop - WINDOW - SETTLE or trace["v(trim_done)"][-1] < half:
        raise spice.SimulationError(f"amp_target {setting}, trim step {step}: the trim did not finish "
                                    f"({done.size} rising edges of trim_done)")

    start = stop - WINDOW
    code = sum(int(trace[f"v(tail{index})"][-1] > half) << index for index in range(6))
    swing = measure.swing(time, trace["v(outp)"], trace["v(outn)"], start, stop)
    inside = time >= start
    current = -float(np.trapezoid(trace["i(vdco)"][inside], time[inside]) / (time[-1] - time[inside][0]))
    return dict(setting=setting, step=step, code=code, swing=swing, current=current,
                seconds=clock.time() - began)


# ============================================================================
# Figures
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="DCO swing after the amplitude trim")
    parser.add_argument("settings", nargs="*", type=int, help="amp_target settings (default all)")
    parser.add_argument("--step", type=int, default=TRIM_STEP, help="control clocks a SAR step")
    arguments = parser.parse_args()
    folder = spice.environment()["SIGNOFF_DIR"]

    # a mismatch sample trims at the reset value only
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    settings = arguments.settings or ([RESET_VALUE] if sample else list(SETTINGS))
    if not set(settings) <= set(SETTINGS):
        parser.error(f"amp_target settings are 0 to 7, not {settings}")

    with ProcessPoolExecutor(max_workers=min(WORKERS, len(settings))) as pool:
        futures = [pool.submit(trim, setting, arguments.step, folder / f"target{setting}") for setting in settings]
        results = [future.result() for future in futures]

    errors = [abs(result["swing"] - level(result["setting"])) / level(result["setting"]) * 100 for result in results]
    print(f"error_pct = {max(errors):.2f}")
    print(f"trim_step = {arguments.step}")
    for result in results:
        print(f"code_{result['setting']} = {result['code']}")
        print(f"swing_{result['setting']}_v = {result['swing']:.4f}")
        if result["setting"] == RESET_VALUE:
            print(f"tail_current_ma = {result['current'] * 1e3:.3f}")
    for result in results:
        print(f"amp_target {result['setting']}: {result['seconds']:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"swing bench failed: {error}", file=sys.stderr)
        sys.exit(1)

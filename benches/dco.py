#!/usr/bin/env python3
# ============================================================================
# dco.py   DCO frequency range, bank steps, swing and device voltage
# ============================================================================

import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hacpll import measure, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TAIL_CODE     = 52         # knee of the swing against tail code, typical corner
LOAD_PER_SIDE = "76f"      # div2_cml 54 fF, clkbuf 15 fF and peakdet 6.5 fF inputs at 5 GHz
KICK          = 0.8        # initial differential offset of the tank, V
SETTLE        = 10e-9      # start and amplitude settling before any window
ABS_WINDOW    = 5e-9       # window of an absolute frequency
STEP_WINDOW   = 50e-9      # window of a bank step
FINE_STEP     = 2e-12      # time step of the step runs and of the coarse extrapolation point
ABS_STEP      = 1e-12      # time step of the absolute frequency runs

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

MINIMUM = dict(coarse=0, fine=0, sub=0, prop=0)
MAXIMUM = dict(coarse=31, fine=32, sub=15, prop=4)
MIDDLE  = dict(coarse=16, fine=16, sub=8, prop=0)

ALONE = {"fine16", "sub0", "prop0"}   # lines that differ between runs get their own buffer

PROBES = ["outp", "outn", "xdut.tail", "xdut.tail_gate", "xdut.leg5",
          "xdut.cp4", "xdut.cn4", "xdut.cgate4", "xdut.cp0", "xdut.cgate0",
          "xdut.fine_p", "xdut.fine_n", "xdut.sub_p", "xdut.prop_p", "fine_hi", "fine_lo"]


# ============================================================================
# Deck
# ============================================================================

def code_lines(tail, coarse, fine, sub, prop):
    """Logic level of every code pin, in the port order of dco_core."""
    levels = {}
    levels.update({f"tail{bit}": (tail >> bit) & 1 for bit in range(6)})
    levels.update({f"coarse{bit}": (coarse >> bit) & 1 for bit in range(5)})
    levels.update({f"fine{cell}": int(cell < fine) for cell in range(32)})
    levels.update({f"sub{bit}": (sub >> bit) & 1 for bit in range(4)})
    levels.update({f"prop{unit}": int(unit < prop) for unit in range(4)})
    return levels


def deck(codes, step, stop, start, probes, data):
    vdd = spice.vdd()
    levels = code_lines(**codes)
    lines = [
        "* supplies",
        "vdco   vdd_dco 0   {vdd}",
        "vlogic vdd_log 0   {vdd}",
        "",
        "* 50 uA from a PMOS mirror, as the bias block delivers it",
        "iref   bias_ref 0  50u",
        "xm_ref bias_ref bias_ref vdd_log vdd_log sg13_lv_pmos w=4u l=0.5u ng=2",
        "xm_out ibias    bias_ref vdd_log vdd_log sg13_lv_pmos w=4u l=0.5u ng=2",
        "cw_ibias ibias 0 20f",
        "",
        "* code lines through kit buffers from DC levels",
        "* Lines of one bus at one level share a buffer. A buffer for each of the 51",
        "* lines doubles the CPU time, and a static line only needs a kit source.",
    ]
    nets = []
    for pin, level in levels.items():
        bus = pin.rstrip("0123456789")
        net = pin if pin in ALONE else f"{bus}_{'hi' if level else 'lo'}"
        if net not in nets:
            lines.append(f"xbuf_{net} {net} {'vdd_log' if level else '0'} vdd_log 0 sg13g2_buf_1")
        nets.append(net)
    lines += [
        "",
        "* DCO with its next stages",
        "xcoil outp outn vdd_dco coil",
        f"xdut  outp outn ibias {' '.join(nets)} vdd_dco 0 dco_core",
        f"cload_p outp 0 {LOAD_PER_SIDE}",
        f"cload_n outn 0 {LOAD_PER_SIDE}",
        "",
        "* start from a differential offset",
        f".ic v(outp)={vdd + KICK / 2:.4f} v(outn)={vdd - KICK / 2:.4f}",
        "",
        f".tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data} " + " ".join(f"v({probe})" for probe in probes) + " i(vdco)",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(name, codes, step, window, probes=("outp", "outn")):
    """Run one transient and return its waveforms from SETTLE on, and its CPU time."""
    data = f"{name}.dat"
    stop = SETTLE + window
    began = clock.time()
    spice.run(name, deck(codes, step, stop, SETTLE, probes, data), title=f"dco {name}", extra=[STDCELLS])
    spent = clock.time() - began
    names = [f"v({probe})" for probe in probes] + ["i(vdco)"]
    wave = measure.read_wrdata(spice.environment()["SIGNOFF_DIR"] / data, names)
    return wave, spent


# ============================================================================
# Figures
# ============================================================================

def differential(wave):
    return wave["v(outp)"] - wave["v(outn)"]


def frequency(wave):
    time = wave["time"]
    return measure.frequency(time, differential(wave), 0.0, time[0], time[-1])


def swing(wave):
    """Mean of the differential peaks, one a cycle."""
    time, value = wave["time"], differential(wave)
    edges = measure.crossings(time, value, 0.0, "rise")
    if edges.size < 3:
        raise measure.MeasureError("too few cycles for a swing")
    peaks = [value[(time >= first) & (time < second)].max() for first, second in zip(edges[:-1], edges[1:])]
    return float(np.mean(peaks))


def power(wave):
    time = wave["time"]
    current = -np.trapezoid(wave["i(vdco)"], time) / (time[-1] - time[0])
    return current * spice.vdd()


def worst_voltage(wave):
    """Largest gate-to-source or gate-to-drain voltage over the probed devices."""
    v = {name[2:-1]: wave[name] for name in wave if name.startswith("v(")}
    pairs = [
        ("outn", "xdut.tail"), ("outp", "xdut.tail"), ("outn", "outp"),
        ("xdut.tail_gate", "xdut.leg5"), ("xdut.tail_gate", "xdut.tail"),
        ("xdut.cgate4", "xdut.cp4"), ("xdut.cgate4", "xdut.cn4"), ("xdut.cgate0", "xdut.cp0"),
        ("xdut.fine_p", "fine_hi"), ("xdut.fine_p", "fine_lo"), ("xdut.fine_n", "fine_hi"), ("xdut.fine_n", "fine_lo"),
    ]
    return max(float(np.max(np.abs(v[gate] - v[other]))) for gate, other in pairs)


def main():
    figures = {}
    rate = []

    # absolute frequencies, extrapolated over two steps for trap's square law
    for label, codes in (("min", MINIMUM), ("max", MAXIMUM), ("mid", MIDDLE)):
        coarse_wave, _ = simulate(f"{label}_2ps", dict(codes, tail=TAIL_CODE), FINE_STEP,
                                  STEP_WINDOW if label == "mid" else ABS_WINDOW,
                                  PROBES if label == "mid" else ("outp", "outn"))
        fine_wave, spent = simulate(f"{label}_1ps", dict(codes, tail=TAIL_CODE), ABS_STEP, ABS_WINDOW)
        rate.append(spent / ((SETTLE + ABS_WINDOW) * 1e9))
        f2, f1 = frequency(coarse_wave), frequency(fine_wave)
        figures[f"f_{label}_ghz"] = (f1 + (f1 - f2) / 3) / 1e9
        if label == "mid":
            middle = coarse_wave

    # bank steps against the middle code, one step, 50 ns windows
    f_mid = frequency(middle)
    steps = {}
    for label, codes in (("fine", dict(MIDDLE, fine=17)), ("sub", dict(MIDDLE, sub=9)), ("prop", dict(MIDDLE, prop=1))):
        wave, _ = simulate(f"{label}_step", dict(codes, tail=TAIL_CODE), FINE_STEP, STEP_WINDOW)
        steps[label] = (frequency(wave) - f_mid) / 1e6
        figures[f"{label}_step_mhz"] = steps[label]
    figures["carry_error_mhz"] = abs(steps["fine"] - 16 * steps["sub"])

    # swing, power and device voltage at the middle code
    figures["swing_v"] = swing(middle)
    figures["power_mw"] = power(middle) * 1e3
    figures["vmax_v"] = worst_voltage(middle)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"simulation rate {np.mean(rate):.3g} s per ns at {ABS_STEP * 1e12:g} ps", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)

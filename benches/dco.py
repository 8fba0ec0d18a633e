#!/usr/bin/env python3
# ============================================================================
# dco.py   DCO tail trim, bands, bank steps, stress and drift
# ============================================================================

import json
import math
import os
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hacpll import measure, spice  # noqa: E402
from hacpll.trip import level  # noqa: E402

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# Every run takes one 5 ps maximum step. Differences (bank steps, carries,
# drift) repeat within about 1 kHz at any step, and absolute frequencies get
# one correction for trap's error from 2 ps and 1 ps runs at one code, scaled
# with f^3 as trap's error is.
STEP         = 5e-12
FINE_STEPS   = (2e-12, 1e-12)
KICK         = 100e-6      # start kick into the tank, A for 40 ps
EDGE         = 20e-12      # code source edges into the kit buffers

# Segment lengths and the windows that end them. Frequency runs first wait
# out the tail filter and the bank node, swing runs only the start.
SWEEP_START  = 6e-9
SWEEP_SEG    = 2.5e-9
SWEEP_WINDOW = 1e-9
BAND_START   = 5e-9
BAND_SEG     = 1.25e-9
BAND_WINDOW  = 0.75e-9
BAND_SLOW    = {3: 2, 4: 4}    # segment multiple after coarse bit 3 or 4 moves
REF_START    = 3e-9
REF_WINDOW   = 2e-9

# A code step moves the bank node's charge with its lines, and the charge
# leaves through the node's rppd and the bank bias in a few ns. Every step up
# of the sub code moves one finger, so a carry run climbs a short staircase
# of such steps (sub 11 to 13 at fine k) and then holds sub 14 and 15 at k
# and sub 0 and 1 at k + 1 long enough for each step's own transient to pass.
STAIR_START  = 10e-9
STAIR_SEG    = 2e-9
STAIR_LOW    = range(11, 14)
CARRY_CODES  = ((0, 14), (0, 15), (1, 0), (1, 1))
CARRY_SEG    = 6e-9
CARRY_WINDOW = 3e-9
PROP_SEG     = 8e-9
PROP_UNITS   = 4

# The ends of the fine bank at the held codes, at the far temperature, one
# run each: a kit buffer slews all 32 lines and their decoupling together for
# over 10 ns.
ENDS_START   = 8e-9
ENDS_WINDOW  = 2e-9

# Sweeps run down from the top code: a falling swing settles as fast as the
# tank decays, and the oscillator never has to start again near threshold.
SWEEP_CODES  = list(range(63, 2, -3))
DRIFT_CODES  = list(range(63, 2, -4))
COLD, HOT    = -40.0, 125.0

# The band's ends are also run at the corner's passive crossing: its own
# transistors with the other passive corner, at 1.2 V and 25 C. Slow
# transistors with fast passives give the lowest bottom band, and the reverse
# the lowest top band.
CROSSINGS    = {"slow": "bcs", "fast": "wcs"}
CROSSING_VDD = 1.2
CROSSING_TEMP = 25.0
BAND_EDGES   = (4.88e9, 5.12e9)
LEVEL_ABOVE  = ()          # schematics included after the cell netlist
DEAD_SWING   = 0.05        # V, below this a sweep segment counts as not oscillating

# ----------------------------------------------------------------------------
# Register levels
# ----------------------------------------------------------------------------
SETTINGS     = range(8)
TOP_SETTING  = 7
STRESS_GAIN  = 1.15        # top setting plus the trim's 15 % allowance
KNEE_RATIO   = 2.0         # code step that ends the knee selection, against the lowest settings'
SWEEP_BANKS  = dict(coarse=16, fine=16, sub=8, prop=0b0011)
RESIDUAL     = 3e6         # Hz left by band search at hand-over
SHARE        = 80.0        # % of the fine room that residual and drift may take
FINE_CELLS   = (0, 16, 31) # cells whose steps the carry runs measure

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# Each next stage's input on one tank side is a kit MIM in series with a kit
# rppd that has that input's admittance at 5 GHz. Every input is a coupling
# MIM into gates and a bias resistor, so its loss is in series with its
# capacitance: the clock pairs' channels in div2_cml and clkbuf, and the 10
# kohm bias against the small replica gate in peakdet. The values are the
# fundamental of each block's input current at typical, driven on the tank's
# common mode at 0.95 V differential peak with its own loads (div16_tspc,
# 50 fF, a clocked comparator), as a series C and R a side. From 0.38 to
# 1.32 V the capacitances move by under 4 % and the resistances by up to
# 11 %, and clkbuf's two sides differ by 15 % in resistance. The kit sizes
# give C and R at typical and follow the passive corners.
#              name      C (fF)  R (ohm)  MIM side  rppd w    rppd l
LOADS        = [("div",     54.4,   41,      "5.97u",  "4.9u",   "0.5u"),    # Q 14
                ("clk",     13.5,   450,     "2.95u",  "1u",     "1.46u"),   # Q 5.2
                ("pd",      7.0,    2200,    "2.11u",  "0.5u",   "4.07u")]   # Q 2.1
BIAS_LOADS   = [
    "xm_div_ref ibias_div ibias_div 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
    "xm_pd_ref  ibias_pd  ibias_pd  0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u",
]


def load_lines():
    """The next stages' inputs on both tank sides."""
    lines = []
    for name, _, _, side, width, length in LOADS:
        for tank in ("outp", "outn"):
            node = f"load_{name}_{tank[-1]}"
            lines.append(f"xc_{node} {tank} {node} cap_cmim w={side} l={side}")
            lines.append(f"xr_{node} {node} 0 0 rppd w={width} l={length} b=0")
    return lines


# ============================================================================
# Device stress
# ============================================================================

def stress_devices():
    """(device, gate, drain, source) for every device kind of dco_core."""
    rows = [("pair_p", "outn", "outp", "tail"), ("pair_n", "outp", "outn", "tail"),
            ("lim_p", "limg_p", "vdd_dco", "outp"), ("lim_n", "limg_n", "vdd_dco", "outn"),
            ("diode", "ibias", "ibias", "0"), ("leg0", "tail_gate", "leg0", "0"), ("leg5", "tail_gate", "leg5", "0")]
    rows += [(f"tsw{bit}", f"tail{bit}", "tail", f"leg{bit}") for bit in (0, 5)]
    for bit in range(5):
        rows += [(f"cinv_n{bit}", f"coarse{bit}", f"cgate{bit}", "0"),
                 (f"cinv_p{bit}", f"coarse{bit}", f"cgate{bit}", "vdd_dco"),
                 (f"csw{bit}", f"cgate{bit}", f"cp{bit}", f"cn{bit}"),
                 (f"cpdp{bit}", f"cgate{bit}", f"cp{bit}", "0"),
                 (f"cpdn{bit}", f"cgate{bit}", f"cn{bit}", "0")]
    for side in "pn":
        for line in ("fine0", "fine31", "sub0", "sub3", "prop0", "prop3"):
            rows.append((f"{line}_{side}", f"bank_{side}", line, line))
    return rows


INNER = ({"tail", "tail_gate", "leg0", "leg5", "limg_p", "limg_n", "bank_p", "bank_n"}
         | {f"{kind}{bit}" for kind in ("cp", "cn", "cgate") for bit in range(5)})


# ============================================================================
# Deck
# ============================================================================

def code_levels(tail, coarse, fine, sub, prop):
    """Logic level of every code pin, in the port order of dco_core. prop is a
    mask of the units that are on, as prop_en is."""
    levels = {}
    levels.update({f"tail{bit}": (tail >> bit) & 1 for bit in range(6)})
    levels.update({f"coarse{bit}": (coarse >> bit) & 1 for bit in range(5)})
    levels.update({f"fine{cell}": int(cell < fine) for cell in range(32)})
    levels.update({f"sub{bit}": (sub >> bit) & 1 for bit in range(4)})
    levels.update({f"prop{unit}": (prop >> unit) & 1 for unit in range(PROP_UNITS)})
    return levels


def volts(bit):
    return "{vdd}" if bit else "0"


def code_lines(segments, starts):
    """Kit buffers for the code pins, and the net each pin is on.

    Pins of one bus that move alike share a buffer, driven from a source with
    real edges, because a buffer for each of the 51 lines doubles the CPU time."""
    levels = [code_levels(**codes) for codes in segments]
    lines, nets, traces = [], {}, {}
    for pin in levels[0]:
        trace = tuple(segment[pin] for segment in levels)
        bus = pin.rstrip("0123456789")
        if (bus, trace) not in traces:
            if len(set(trace)) == 1:
                net = f"{bus}_{'hi' if trace[0] else 'lo'}"
                lines.append(f"xbuf_{net} {net} {'vdd_log' if trace[0] else '0'} vdd_log 0 sg13g2_buf_1")
            else:
                net = f"{bus}_line{len(traces)}"
                points = [f"0 {volts(trace[0])}"]
                for start, before, after in zip(starts[1:], trace, trace[1:]):
                    points.append(f"{start:.6g} {volts(before)} {start + EDGE:.6g} {volts(after)}")
                lines.append(f"vsrc_{net} {net}_src 0 pwl({' '.join(points)})")
                lines.append(f"xbuf_{net} {net} {net}_src vdd_log 0 sg13g2_buf_1")
            traces[bus, trace] = net
        nets[pin] = traces[bus, trace]
    return lines, nets


class Run:
    """One transient through a list of codes after start, each for its length."""

    def __init__(self, name, segments, start, lengths, step=STEP, temp=None, stress=False, header=None):
        if not isinstance(lengths, (list, tuple)):
            lengths = [lengths] * len(segments)
        self.name, self.segments, self.step, self.temp = name, segments, step, temp
        self.header = header
        self.ends = list(start + np.cumsum(lengths))
        self.buffers, self.pins = code_lines(segments, [0.0] + self.ends[:-1])
        self.nets = {}
        if stress:
            for _, *terminals in stress_devices():
                for net in terminals:
                    if net != "0":
                        self.nets[net] = f"xdut.{net}" if net in INNER else self.pins.get(net, net)

    @property
    def stop(self):
        return self.ends[-1]

    @property
    def vectors(self):
        probes = dict.fromkeys(["outp", "outn"] + list(self.nets.values()))
        return [f"v({net})" for net in probes] + ["i(vdco)", "i(vmeter)"]

    def deck(self, data):
        lines = ["* supplies",
                 "vdco   vdd_dco  0 {vdd}",
                 "vbias  vdd_bias 0 {vdd}",
                 "vlogic vdd_log  0 {vdd}",
                 ""]
        if self.temp is not None:
            lines += [f".temp {self.temp:g}", ""]
        lines += ["* bias, enabled from the operating point; its start-up is the bias bench's",
                  "ven      en_src 0 {vdd}",
                  "xen      en en_src vdd_log 0 sg13g2_buf_1",
                  "xbias    en ibias_out ibias_div ibias_pd vdd_bias 0 bias",
                  "vmeter   ibias_out ibias 0",
                  "cw_ibias ibias 0 20f",
                  *BIAS_LOADS,
                  "",
                  "* code lines through kit buffers",
                  *self.buffers,
                  "",
                  "* DCO with its next stages",
                  "xcoil   outp outn vdd_dco coil",
                  f"xdut    outp outn ibias {' '.join(self.pins.values())} vdd_dco 0 dco_core",
                  *load_lines(),
                  "",
                  "* a small differential charge as the tail turns on, standing for the noise that starts it",
                  f"ikick outp outn pulse(0 {KICK:g} 0.2n 10p 10p 40p 1)",
                  "",
                  ".save " + " ".join(self.vectors),
                  f".tran {self.step:.4g} {self.stop:.6g} 0 {self.step:.4g}",
                  ".control",
                  "set num_threads=1",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "run",
                  f"wrdata {data} " + " ".join(self.vectors),
                  ".endc"]
        return "\n".join(lines)

    def simulate(self):
        data = f"{self.name}.dat"
        began = clock.time()
        spice.run(self.name, self.deck(data), title=f"dco {self.name}", extra=LEVEL_ABOVE, header=self.header)
        self.wall = clock.time() - began
        self.wave = measure.read_wrdata(spice.environment()["SIGNOFF_DIR"] / data, self.vectors)
        return self

    # figures of segment index over the width that ends it
    def window(self, index, width):
        return self.ends[index] - width, self.ends[index]

    def frequency(self, index, width):
        start, stop = self.window(index, width)
        difference = self.wave["v(outp)"] - self.wave["v(outn)"]
        return measure.fitted_frequency(self.wave["time"], difference, 0.0, start, stop)

    def running(self, index, width):
        """Whether the tank oscillates through the window, below the start
        current it decays to nothing."""
        start, stop = self.window(index, width)
        inside = (self.wave["time"] >= start) & (self.wave["time"] <= stop)
        difference = self.wave["v(outp)"][inside] - self.wave["v(outn)"][inside]
        return float(np.ptp(difference)) > 2 * DEAD_SWING

    def swing(self, index, width):
        start, stop = self.window(index, width)
        return measure.cycle_swing(self.wave["time"], self.wave["v(outp)"], self.wave["v(outn)"], start, stop)

    def mean(self, name, index, width):
        start, stop = self.window(index, width)
        inside = (self.wave["time"] >= start) & (self.wave["time"] <= stop)
        return float(np.trapezoid(self.wave[name][inside], self.wave["time"][inside]) / (stop - start))

    def stress(self, index, width):
        """Worst gate-to-source or gate-to-drain voltage and the device it is on."""
        start, stop = self.window(index, width)
        inside = (self.wave["time"] >= start) & (self.wave["time"] <= stop)

        def trace(net):
            if net == "0":
                return np.zeros(np.count_nonzero(inside))
            return self.wave[f"v({self.nets[net]})"][inside]

        found = [(float(np.max(np.abs(trace(gate) - trace(other)))), name)
                 for name, gate, drain, source in stress_devices() for other in (drain, source)]
        return measure.worst(found, key=lambda pair: pair[0])


def run_all(runs):
    """Simulate the runs on the bench's workers, longest first."""
    order = sorted(runs, key=lambda run: -run.stop / run.step)
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        for future in [pool.submit(run.simulate) for run in order]:
            future.result()


# ============================================================================
# Tail trim
# ============================================================================

def sweep(tag, temp, codes):
    """Swing against tail code at the middle bank codes, in one transient."""
    return Run(f"sweep_{tag}", [dict(SWEEP_BANKS, tail=code) for code in codes], SWEEP_START, SWEEP_SEG,
               temp=temp, stress=True)


class Tail:
    """Swing against tail code at one temperature, and the trim on it."""

    def __init__(self, run):
        self.run = run
        self.order = sorted(range(len(run.segments)), key=lambda index: run.segments[index]["tail"])
        self.codes = [run.segments[index]["tail"] for index in self.order]
        running = [run.running(index, SWEEP_WINDOW) for index in self.order]
        self.swings = [run.swing(index, SWEEP_WINDOW) if alive else 0.0 for index, alive in zip(self.order, running)]
        self.currents = [-run.mean("i(vdco)", index, SWEEP_WINDOW) for index in self.order]
        self.frequencies = [run.frequency(index, SWEEP_WINDOW) if alive else math.nan
                            for index, alive in zip(self.order, running)]
        self.trimmed, self.setting = measure.trim_setting(self.codes, self.swings, [level(setting) for setting in SETTINGS],
                                                          KNEE_RATIO)
        self.code = self.trimmed[self.setting]

    def knee(self):
        """Knee code, its swing and its supply current."""
        code, swing = measure.knee(self.codes, self.swings)
        return code, swing, float(np.interp(code, self.codes, self.currents))

    def at(self, code):
        """Swing, frequency and device stress at a tail code: swing and frequency
        linear between sweep codes, stress at the next sweep code up."""
        if not self.codes[0] <= code <= self.codes[-1]:
            raise measure.MeasureError(f"tail code {code} is outside the sweep, {self.codes[0]} to {self.codes[-1]}")
        above = next(index for index, swept in zip(self.order, self.codes) if swept >= code)
        return (float(np.interp(code, self.codes, self.swings)), float(np.interp(code, self.codes, self.frequencies)),
                self.run.stress(above, SWEEP_WINDOW))

    def print(self, label):
        print(f"swing against tail code, {label}:")
        for code, swing, current in zip(self.codes, self.swings, self.currents):
            print(f"    code {code:2d}   swing {swing:.3f} V   supply {current * 1e3:.2f} mA")
        print("    trimmed code by setting: " + ", ".join(f"{key}:{code}" for key, code in self.trimmed.items()))


# ============================================================================
# Bands, bank steps and carries
# ============================================================================

def gray(index):
    return index ^ (index >> 1)


def band_runs(tail):
    """Every coarse band at fine 0 and at 32, coarse in Gray order so that
    one switch moves at a time. The two largest switches get longer to
    settle, as their gates and plates take longest."""
    lengths = [BAND_SEG] + [BAND_SEG * BAND_SLOW.get((index & -index).bit_length() - 1, 1) for index in range(1, 32)]
    return [Run(f"bands_fine{fine}", [dict(tail=tail, coarse=gray(index), fine=fine, sub=0, prop=0)
                                      for index in range(32)], BAND_START, lengths)
            for fine in (0, 32)]


CARRIES = FINE_CELLS


def prop_steps(run, before):
    """Each prop unit's step, against the mean of the segments with all units
    off on either side of it, so that a slow drift of the bank node cancels."""
    steps = []
    for unit in range(PROP_UNITS):
        on = before + 1 + 2 * unit
        off = (run.frequency(on - 1, CARRY_WINDOW) + run.frequency(on + 1, CARRY_WINDOW)) / 2
        steps.append(run.frequency(on, CARRY_WINDOW) - off)
    return steps


def spread_pct(steps):
    """Largest less smallest step over their mean's size."""
    if not steps or np.mean(steps) == 0:
        raise measure.MeasureError(f"no spread of steps {steps}")
    mean = float(np.mean(steps))
    return 100 * (max(steps) - min(steps)) / abs(mean)


def carry_runs(tail):
    """The real carries at fine 0, 16 and 31 with an LSB either side, one run
    each. After the carry at 16 each prop unit is on alone, between segments
    with all off."""
    runs = []
    for cell in CARRIES:
        codes = [(cell, sub, 0) for sub in STAIR_LOW] + [(cell + step, sub, 0) for step, sub in CARRY_CODES]
        lengths = [STAIR_SEG] * len(STAIR_LOW) + [CARRY_SEG] * len(CARRY_CODES)
        if cell == 16:
            for unit in range(PROP_UNITS):
                codes += [(cell + 1, CARRY_CODES[-1][1], 1 << unit), (cell + 1, CARRY_CODES[-1][1], 0)]
                lengths += [PROP_SEG, PROP_SEG]
        segments = [dict(tail=tail, coarse=16, fine=fine, sub=sub, prop=prop) for fine, sub, prop in codes]
        runs.append(Run(f"carry{cell}", segments, STAIR_START, lengths))
    return runs


def end_runs(name, tail, temp):
    """The fine bank's top and bottom at coarse 16, a run each."""
    return [Run(f"ends_{name}_fine{fine}", [dict(tail=tail, coarse=16, fine=fine, sub=0, prop=0)],
                ENDS_START, ENDS_WINDOW, temp=temp)
            for fine in (32, 0)]


def reference_runs(tail, fine=0, sub=0):
    """One code at the sweep step and at the two fine steps, for the absolute correction."""
    code = dict(tail=tail, coarse=16, fine=fine, sub=sub, prop=0)
    return [Run(f"reference_{step * 1e12:g}ps", [code], REF_START, REF_WINDOW, step=step)
            for step in (STEP,) + FINE_STEPS]


def crossing_header(passives):
    """The corner's header with the other passive corner, at the crossing's supply and temperature."""
    given = spice.environment()
    lines = []
    for line in Path(given["SIGNOFF_HEADER"]).read_text().splitlines():
        if re.match(r"\.lib .*corner(RES|CAP|HBT)\.lib", line):
            line = re.sub(r"(res|cap|hbt)_\w+$", rf"\1_{passives}", line)
        elif line.startswith(".temp"):
            line = f".temp {CROSSING_TEMP:g}"
        elif line.startswith(".param vdd"):
            line = f".param vdd={CROSSING_VDD:g}"
        lines.append(line)
    path = Path(given["SIGNOFF_DIR"]) / "crossing_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def crossing_runs(tail, passives):
    """The lowest and highest codes at the passive crossing, a run each, and its reference runs."""
    header = crossing_header(passives)
    ends = [Run(f"crossing_coarse{coarse}_fine{fine}", [dict(tail=tail, coarse=coarse, fine=fine, sub=0, prop=0)],
                ENDS_START, ENDS_WINDOW, temp=CROSSING_TEMP, header=header)
            for coarse, fine in ((0, 0), (31, 32))]
    code = dict(tail=tail, coarse=16, fine=0, sub=0, prop=0)
    references = [Run(f"crossing_reference_{step * 1e12:g}ps", [code], REF_START, REF_WINDOW, step=step,
                      temp=CROSSING_TEMP, header=header)
                  for step in (STEP,) + FINE_STEPS]
    return ends, references


def trap_free(references):
    """Frequency at the sweep step and at zero step from the reference runs."""
    at_step, coarse, fine = (run.frequency(0, REF_WINDOW) for run in references)
    return at_step, measure.trap_limit(coarse, FINE_STEPS[0], fine, FINE_STEPS[1])


def write_bands(low, high):
    """Band ends for the datasheet's tuning plot."""
    data = dict(corner=spice.corner(), coarse=list(range(len(low))), fine0_hz=[float(value) for value in low],
                fine32_hz=[float(value) for value in high], target_hz=list(BAND_EDGES))
    (spice.environment()["SIGNOFF_DIR"] / "bands.json").write_text(json.dumps(data, indent=1) + "\n")


def band_figures(bands, at_step, correction):
    """Band ends, overlaps and the cover margin from the band runs."""
    figures, ends = {}, {}
    for run in bands:
        for index, segment in enumerate(run.segments):
            measured = run.frequency(index, BAND_WINDOW)
            ends[segment["coarse"], segment["fine"]] = measure.trap_corrected(measured, at_step, correction)
    low = [ends[coarse, 0] for coarse in range(32)]
    high = [ends[coarse, 32] for coarse in range(32)]
    overlaps = measure.band_overlaps(low, high)
    print("bands, fine 0 and 32, and overlap with the next:")
    for coarse in range(32):
        overlap = f"{overlaps[coarse]:6.1f} %" if coarse < 31 else ""
        print(f"    coarse {coarse:2d}   {low[coarse] / 1e9:.4f} GHz  {high[coarse] / 1e9:.4f} GHz  {overlap}")
    write_bands(low, high)
    figures["f_min_ghz"] = measure.worst(low, key=lambda value: -value) / 1e9
    figures["f_max_ghz"] = measure.worst(high, key=lambda value: value) / 1e9
    figures["overlap_min_pct"] = measure.worst(overlaps, key=lambda value: -value)
    figures["band_step_mhz"] = (low[16] - low[15]) / 1e6
    figures["fine_range_mhz"] = (high[16] - low[16]) / 1e6
    bottom_edge, top_edge = BAND_EDGES
    figures["cover_margin_mhz"] = min(bottom_edge - min(low), max(high) - top_edge) / 1e6
    return figures


def cover():
    """Trim, then every band's ends: the drawn core's own configuration, which
    lists the core alone, so the coil and bias come from their schematics."""
    global LEVEL_ABOVE
    LEVEL_ABOVE = ("circuits/coil.sp", "circuits/bias.sp")
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
    run = sweep("corner", corner_temp, SWEEP_CODES)
    run_all([run])
    here = Tail(run)
    here.print(f"{corner_temp:g} C")
    bands, references = band_runs(here.code), reference_runs(here.code)
    run_all(bands + references)
    at_step, exact = trap_free(references)
    figures = {"trim_setting": here.setting, "trim_code": here.code}
    figures.update(band_figures(bands, at_step, exact - at_step))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def short():
    """Trim, then frequency and swing at the middle code: the crossing-corner run."""
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
    run = sweep("corner", corner_temp, SWEEP_CODES)
    run_all([run])
    here = Tail(run)
    here.print(f"{corner_temp:g} C")
    references = reference_runs(here.code, fine=16, sub=8)
    run_all(references)
    figures = {"ibias_ua": run.mean("i(vmeter)", 0, SWEEP_WINDOW) * 1e6,
               "trim_setting": here.setting, "trim_code": here.code}
    figures["trim_swing_v"], _, _ = here.at(here.code)
    figures["f_middle_ghz"] = trap_free(references)[1] / 1e9
    try:
        figures["knee_code"], figures["knee_swing_v"], _ = here.knee()
    except measure.MeasureError as error:
        print(f"knee: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ============================================================================
# Figures
# ============================================================================

def main():
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "25"))
    vdd = spice.vdd()
    figures = {}

    # swing against tail code here and at both ends of the temperature range
    sweeps = {"corner": sweep("corner", corner_temp, SWEEP_CODES)}
    for name, temp in (("cold", COLD), ("hot", HOT)):
        if temp != corner_temp:
            sweeps[name] = sweep(name, temp, DRIFT_CODES)
    run_all(list(sweeps.values()))
    tails = {name: Tail(run) for name, run in sweeps.items()}
    for name, temp in (("cold", COLD), ("hot", HOT)):
        tails.setdefault(name, tails["corner"])
    here = tails["corner"]
    here.print(f"{corner_temp:g} C")
    for name, temp in (("cold", COLD), ("hot", HOT)):
        if tails[name] is not here:
            tails[name].print(f"{temp:g} C")

    # bands, carries and the reference code at this corner's trim, and the
    # fine bank's ends where each trim's codes are held
    tail = here.code
    bands = band_runs(tail)
    carries = carry_runs(tail)
    references = reference_runs(tail)
    held_up, held_down = end_runs("hot", tails["cold"].code, HOT), end_runs("cold", tails["hot"].code, COLD)
    crossing, crossing_references = [], []
    if spice.corner() in CROSSINGS:
        crossing, crossing_references = crossing_runs(tail, CROSSINGS[spice.corner()])
    run_all(bands + carries + references + held_up + held_down + crossing + crossing_references)

    # tail and trim
    figures["ibias_ua"] = sweeps["corner"].mean("i(vmeter)", 0, SWEEP_WINDOW) * 1e6
    knee_code, knee_swing, knee_current = here.knee()
    figures["knee_code"] = knee_code
    figures["knee_swing_v"] = knee_swing
    figures["knee_current_ma"] = knee_current * 1e3
    figures["knee_power_mw"] = knee_current * vdd * 1e3
    figures["trim_setting"] = here.setting
    figures["trim_code"] = tail

    # absolute correction at the reference code
    at_step, exact = trap_free(references)
    correction = exact - at_step
    figures["f_reference_ghz"] = exact / 1e9
    figures["trap_correction_mhz"] = correction / 1e6
    figures["trim_swing_v"], trimmed_frequency, _ = here.at(tail)
    figures["f_trim_ghz"] = measure.trap_corrected(trimmed_frequency, at_step, correction) / 1e9

    # bands, in code order
    figures.update(band_figures(bands, at_step, correction))

    # margins of the band's ends, here and at the passive crossing
    bottom_edge, top_edge = BAND_EDGES
    bottoms, tops = [figures["f_min_ghz"] * 1e9], [figures["f_max_ghz"] * 1e9]
    if crossing:
        crossing_step, crossing_exact = trap_free(crossing_references)
        bottom, top = (measure.trap_corrected(run.frequency(0, ENDS_WINDOW), crossing_step, crossing_exact - crossing_step)
                       for run in crossing)
        figures["crossing_f_min_ghz"], figures["crossing_f_max_ghz"] = bottom / 1e9, top / 1e9
        bottoms.append(bottom)
        tops.append(top)
    figures["bottom_margin_pct"] = 100 * (1 - max(bottoms) / bottom_edge)
    figures["top_margin_pct"] = 100 * (min(tops) / top_edge - 1)

    # carries and steps; a fine cell is its carry plus 15 LSB, as every
    # finger on the node moves the same capacitance
    errors = []
    first = len(STAIR_LOW)
    for cell, run in zip(CARRIES, carries):
        below, top, carried, above = (run.frequency(first + index, CARRY_WINDOW) for index in range(4))
        lsb = ((top - below) + (above - carried)) / 2
        errors.append(measure.carry_error(below, top, carried, above) / 1e6)
        figures[f"sub_step_{cell}_mhz"] = lsb / 1e6
        figures[f"fine_step_{cell}_mhz"] = (carried - top + 15 * lsb) / 1e6
        figures[f"carry_{cell}_mhz"] = errors[-1]
        if cell == 16:
            units = prop_steps(run, first + len(CARRY_CODES) - 1)
            for unit, step in enumerate(units):
                figures[f"prop_step_{unit}_mhz"] = step / 1e6
            figures["prop_step_mhz"] = figures["prop_step_0_mhz"]
            figures["prop_spread_pct"] = spread_pct(units)
    figures["fine_step_mhz"] = figures["fine_step_16_mhz"]
    figures["sub_step_mhz"] = figures["sub_step_16_mhz"]
    figures["carry_error_mhz"] = abs(measure.worst(errors, key=abs))

    # stress at the code the trim reaches at the top setting plus 15 %, or
    # at the top code where the swing stops short of it
    target = STRESS_GAIN * level(TOP_SETTING)
    reach = measure.reach_code(here.codes, here.swings, target)
    figures["stress_code"] = here.codes[-1] if reach is None else math.ceil(reach)
    figures["stress_swing_v"], _, (figures["vmax_v"], device) = here.at(figures["stress_code"])
    short_of = "" if reach is not None else f", where the swing stops short of {target:.4g} V"
    print(f"worst device voltage at code {figures['stress_code']}{short_of}: {device}")

    # codes held across temperature. Each temperature is a run of its own
    # from the same codes, so the way back repeats the start exactly, and
    # the two directions differ only in where the trim ran.
    def corrected(frequency):
        return measure.trap_corrected(frequency, at_step, correction)

    trimmed_cold, trimmed_hot = tails["cold"], tails["hot"]
    cold_swing, cold_frequency, _ = trimmed_cold.at(trimmed_cold.code)
    up_swing, up_frequency, (up_stress, up_device) = trimmed_hot.at(trimmed_cold.code)
    hot_swing, hot_frequency, _ = trimmed_hot.at(trimmed_hot.code)
    down_swing, down_frequency, (down_stress, down_device) = trimmed_cold.at(trimmed_hot.code)
    figures["trim_code_cold"], figures["trim_code_hot"] = trimmed_cold.code, trimmed_hot.code
    figures["drift_up_mhz"] = (corrected(up_frequency) - corrected(cold_frequency)) / 1e6
    figures["drift_down_mhz"] = (corrected(down_frequency) - corrected(hot_frequency)) / 1e6
    figures["drift_mhz"] = abs(measure.worst([figures["drift_up_mhz"], figures["drift_down_mhz"]], key=abs))
    held = [100 * (up_swing - level(trimmed_cold.setting)) / level(trimmed_cold.setting),
            100 * (down_swing - level(trimmed_hot.setting)) / level(trimmed_hot.setting)]
    figures["held_up_swing_v"], figures["held_up_error_pct"] = up_swing, held[0]
    figures["held_down_swing_v"], figures["held_down_error_pct"] = down_swing, held[1]
    figures["held_swing_error_pct"] = abs(measure.worst(held, key=abs))
    figures["held_vmax_v"] = measure.worst([up_stress, down_stress], key=lambda value: value)
    print(f"held codes: trimmed at {COLD:g} C to setting {trimmed_cold.setting} (code {trimmed_cold.code}), "
          f"at {HOT:g} C to setting {trimmed_hot.setting} (code {trimmed_hot.code}); "
          f"worst devices {up_device} and {down_device}")

    # residual and drift against the fine room at the far temperature, from
    # the middle code and from the start offset that keeps them in the
    # middle 80 %
    steps = [figures[f"fine_step_{cell}_mhz"] * 1e6 for cell in FINE_CELLS]
    shares = []
    for direction, runs in (("up", held_up), ("down", held_down)):
        top, bottom = (corrected(run.frequency(0, ENDS_WINDOW)) for run in runs)
        drift = figures[f"drift_{direction}_mhz"] * 1e6
        below, above = measure.fine_rooms(FINE_CELLS, steps, top - bottom, 16)
        figures[f"fine_range_{direction}_mhz"] = (top - bottom) / 1e6
        shares.append(measure.drift_share(below, above, drift, RESIDUAL))
        figures[f"drift_share_{direction}_pct"] = shares[-1]

        # the share row stands on its own, so a drift too large for any
        # start offset leaves only the offset out
        try:
            offset = measure.fine_offset(FINE_CELLS, steps, top - bottom, drift, RESIDUAL, SHARE)
        except measure.MeasureError as error:
            print(f"fine offset, {direction}: {error}")
            continue
        offset_rooms = measure.fine_rooms(FINE_CELLS, steps, top - bottom, 16 + offset)
        figures[f"fine_offset_{direction}"] = offset
        figures[f"drift_share_{direction}_offset_pct"] = measure.drift_share(*offset_rooms, drift, RESIDUAL)
    figures["drift_share_pct"] = measure.worst(shares, key=lambda value: value)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for run in list(sweeps.values()) + bands + carries + references + held_up + held_down + crossing + crossing_references:
        print(f"{run.name}: {run.stop * 1e9:.0f} ns at {run.step * 1e12:g} ps in {run.wall:.1f} s", file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        {"short": short, "cover": cover}.get(sys.argv[1] if sys.argv[1:] else "", main)()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)

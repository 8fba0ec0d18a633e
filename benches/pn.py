#!/usr/bin/env python3
# ============================================================================
# pn.py   DCO phase noise from charge kicks and frozen-cycle .noise
# ============================================================================
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the figures here are estimates: the impulse sensitivity
# function from small charge kicks, and each device's noise current into the
# tank from .noise with the tank held at points of the cycle.

import json
import math
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hacpll import measure as waves, phase_noise, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------
MIDDLE       = dict(coarse=16, fine=16, sub=8, prop=0)
COSIM        = ROOT / "rtl/pll_cosim.sv"
AMP_TRIM     = ROOT / "rtl/amp_trim.sv"
LEVEL_BASE   = 0.45            # V differential peak at amp_target 0
LEVEL_STEP   = 0.10            # V a setting
SETTINGS     = 8

# Next stages' inputs a side, each as its capacitance to ground and its loss
# to the tank's centre tap. Each is read from the in-phase and quadrature
# input current of the block's schematic at 5 GHz and typical: div2_cml and
# clkbuf at 0.95 V differential (setting 5, the knee there), the detector on
# its own bench at 1.045 V. The loss is the bias resistor behind each
# coupling capacitor with the gates it drives.
LOADS        = (("div2",    53.8e-15, 4.75e3),
                ("clkbuf",  13.3e-15, 12.4e3),
                ("peakdet",  5.7e-15, 11.2e3))

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
TRIM_STEP    = 5e-12
TRIM_SETTLE  = 2.5e-9
TRIM_WINDOW  = 1e-9
START_TIME   = 0.1e-9          # start pulse on the tank
START_WIDTH  = 15e-12          # its charge is the current times this
START_TANK   = 0.84e-12        # F differential at 5 GHz, sizes the start charge only
ISF_STEP     = 1e-12
ISF_SETTLE   = 1.2e-9
ISF_TAIL     = 1.2e-9          # after the last kick
KICK_CHARGE  = 20e-15          # about 2 % of q_max
KICK_WIDTH   = 4e-12
KICK_CYCLES  = 4               # cycles between kicks
PHASES       = 19              # kick phases over the cycle, the linearity kick repeats the first
GUARD        = 0.35e-9         # first cycles after a kick, left out of the fit
SETTLE_TIMES = np.geomspace(0.1e-9, 3e-9, 24)
HARMONICS    = 5
LINEARITY    = 0.05            # largest relative error of the double kick
FROZEN       = 24              # points of the cycle for .noise
SWEEP        = (1e3, 1e8)      # offsets of the .noise sweep
SWEEP_POINTS = 2               # a decade
PUSH_CURRENT = 1e-6            # A into ibias_dco for the pushing check
PUSH_WINDOW  = 6e-9
OFFSET       = 1e6
PLOT_OFFSETS = np.geomspace(1e5, 1e7, 21)
GROUPS       = ("pair", "tail", "bias", "coil", "bank", "loads")

OUTPUTS      = ("sp", "sn", "ss")   # currents into outp, outn and both
MOSFET       = re.compile(r"sg13_(lv|hv)_[np]mos")


def reset_value(name):
    """A register's reset value in the co-simulation wrapper."""
    found = re.search(rf"\b{name}\s*=\s*\d+'([bd])(\d+)", COSIM.read_text())
    if not found:
        raise waves.MeasureError(f"{COSIM}: no {name} reset value")
    return int(found.group(2), 2 if found.group(1) == "b" else 10)


def short_bits():
    """Trials of each setting above the lowest in the knee selection."""
    found = re.search(r"localparam\s+int\s+SHORT_BITS\s*=\s*(\d+)\s*;", AMP_TRIM.read_text())
    if not found:
        raise waves.MeasureError(f"{AMP_TRIM}: no SHORT_BITS")
    return int(found.group(1))


def coupled_nodes(devices):
    """Nodes of dco_core that reach a tank port only through a capacitor: the
    limiter gates and the bank and coarse plates."""
    found = set()
    for words in devices:
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) == 3 and plain[-1] == "cap_cmim":
            ends = set(plain[:2])
            if ends & {"outp", "outn"} and not ends & {"vss", "0", "vdd"} and len(ends - {"outp", "outn"}) == 1:
                found |= ends - {"outp", "outn"}
    if not found:
        raise waves.MeasureError("dco_core has no node coupled to the tank through a capacitor")
    return sorted(found)


# ============================================================================
# dco_core as netlisted
# ============================================================================

def subckt(name):
    """Ports and device lines of one subcircuit in the cell netlist."""
    text = Path(spice.environment()["SIGNOFF_NETLIST"]).read_text()
    lines, joined = [], []
    for line in text.splitlines():
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip().lower()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    inside = False
    for line in joined:
        words = line.split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0] == ".ends":
            return ports, lines
        elif inside:
            lines.append(words)
    raise waves.MeasureError(f"{spice.environment()['SIGNOFF_NETLIST']}: no subcircuit {name}")


def device_groups(ports, devices):
    """pair, tail or bank for every device of dco_core, from its connections.

    The pair is the MOSFETs whose drain is one tank port and gate the other.
    The tail is what the pair's sources reach through nets that are not a
    supply, tank or code port and that hold no varactor, so the bank stays
    out of it even where it shares a bias net."""
    nodes, mosfets = {}, {}
    for words in devices:
        plain = [word for word in words[1:] if "=" not in word]
        nodes[words[0]] = plain[:-1] if words[0].startswith("x") else plain[:2]
        if words[0].startswith("x") and MOSFET.fullmatch(plain[-1]) and len(plain) == 5:
            mosfets[words[0]] = plain[:4]
    code = {port for port in ports if re.fullmatch(r"(tail|coarse|fine|sub|prop)\d+", port)}
    varactor = {net[1] for net in mosfets.values() if net[0] == net[2]}
    blocked = {"vdd", "vss", "0", "outp", "outn"} | code | varactor

    pair = {name for name, (drain, gate, _, _) in mosfets.items() if {drain, gate} == {"outp", "outn"}}
    if len(pair) < 2:
        raise waves.MeasureError(f"dco_core: found {len(pair)} cross-coupled devices, expected a pair")
    frontier = {mosfets[name][2] for name in pair} - blocked
    tail, seen = set(), set(frontier)
    while frontier:
        net = frontier.pop()
        for name, connected in nodes.items():
            if name in pair or name in tail or net not in connected:
                continue
            tail.add(name)
            fresh = set(connected) - blocked - seen
            seen |= fresh
            frontier |= fresh
    return {name: "pair" if name in pair else "tail" if name in tail else "bank" for name in nodes}


def generator_group(name, inside):
    """Group of one .noise generator (onoise_<kind>.<path>_<generator>)."""
    path = name.split(".", 1)[1].split(".")
    top = path[0]
    if top == "xdco" and len(path) > 1:
        return inside.get(path[1], "bank")
    if top.startswith(("xbias", "xen", "xload")):
        return "bias"
    if top.startswith("xbuf_tail"):
        return "tail"
    if top.startswith("xbuf_"):
        return "bank"
    raise waves.MeasureError(f"noise generator {name} belongs to no group")


# ============================================================================
# Deck
# ============================================================================

def supplies():
    return "\n".join(["vdco vdd_dco 0 {vdd}", "vana vdd_ana 0 {vdd}", "vlog vdd_log 0 {vdd}"])


def code_levels(tail):
    levels = {f"tail{bit}": (tail >> bit) & 1 for bit in range(6)}
    levels.update({f"coarse{bit}": (MIDDLE["coarse"] >> bit) & 1 for bit in range(5)})
    levels.update({f"fine{cell}": int(cell < MIDDLE["fine"]) for cell in range(32)})
    levels.update({f"sub{bit}": (MIDDLE["sub"] >> bit) & 1 for bit in range(4)})
    levels.update({f"prop{unit}": int(unit < MIDDLE["prop"]) for unit in range(4)})
    return levels


def oscillator(tail, ports, suffix="", start=0.0):
    """Bias, code-line buffers, coil, dco_core and its loads, every net carrying suffix."""
    s = suffix
    lines = [
        "* bias, enabled from the operating point, its other outputs into their consumers' diodes",
        f"xen{s}      en{s} vdd_log vdd_log 0 sg13g2_buf_1",
        f"xbias{s}    en{s} ibias_dco{s} ibias_div{s} ibias_pd{s} vdd_ana 0 bias",
        f"xload_div{s} ibias_div{s} ibias_div{s} 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        f"xload_pd{s}  ibias_pd{s} ibias_pd{s} 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u",
        f"cw_ibias{s} ibias_dco{s} 0 20f",
        "",
        "* code lines, one kit buffer for each bus and level",
    ]
    nets = {}
    for pin, level in code_levels(tail).items():
        net = f"{pin.rstrip('0123456789')}_{'hi' if level else 'lo'}{s}"
        if net not in nets.values():
            lines.append(f"xbuf_{net} {net} {'vdd_log' if level else '0'} vdd_log 0 sg13g2_buf_1")
        nets[pin] = net

    connect = {"outp": f"outp{s}", "outn": f"outn{s}", "ibias": f"ibias_dco{s}", "vdd": "vdd_dco", "vss": "0", **nets}
    missing = [port for port in ports if port not in connect]
    if missing:
        raise waves.MeasureError(f"dco_core ports {missing} have no net in the pn bench")
    lines += ["", "* tank and its next stages",
              f"xcoil{s} outp{s} outn{s} vdd_dco coil",
              f"xdco{s}  {' '.join(connect[port] for port in ports)} dco_core"]
    # noiseless here, because their noise enters by Nyquist like the coil's
    for stage, capacitance, loss in LOADS:
        lines += [f"c{stage}_p{s} outp{s} 0 {capacitance:.4g}", f"c{stage}_n{s} outn{s} 0 {capacitance:.4g}",
                  f"r{stage}_p{s} outp{s} vdd_dco {loss:.4g} noisy=0", f"r{stage}_n{s} outn{s} vdd_dco {loss:.4g} noisy=0"]
    if start:
        lines += ["* one pulse of charge starts the tank near its amplitude",
                  f"istart{s} outn{s} outp{s} pulse(0 {start / START_WIDTH:.5g} {START_TIME:.4g} 5p 5p 10p 1)"]
    return "\n".join(lines)


CPU = {}


def simulate(name, body, title):
    """spice.run, booking the run's CPU time under its stage."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(name, body, title=title)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    stage = name.split("_")[0]
    CPU[stage] = CPU.get(stage, 0.0) + after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log


def transient(name, body, step, stop, vectors, title):
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {' '.join(vectors)}",
               f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
               f"wrdata {name}.dat {' '.join(vectors)}", ".endc"]
    simulate(name, body + "\n" + "\n".join(control), title)
    return waves.read_wrdata(spice.environment()["SIGNOFF_DIR"] / f"{name}.dat", vectors)


def differential(trace, suffix=""):
    return trace[f"v(outp{suffix})"] - trace[f"v(outn{suffix})"]


# ============================================================================
# Coil
# ============================================================================

def coil(frequencies):
    """Admittances Y_pp, Y_nn and Y_pn of the coil with its centre tap grounded at each
    frequency, and its differential inductance well below the self-resonance."""
    lines = ["vct     ct 0 {vdd}", "vport_p p 0 dc {vdd} ac 1", "vport_n n 0 dc {vdd} ac 0", "xcoil   p n ct coil",
             ".control", "set num_threads=1"]
    points = list(frequencies) + [1e9]
    for index, at in enumerate(points):
        for drive, other in (("p", "n"), ("n", "p")):
            lines += [f"alter vport_{drive} ac = 1", f"alter vport_{other} ac = 0", f"ac lin 1 {at:.6g} {at:.6g}"]
            for node in ("p", "n"):
                name = f"y{node}{drive}_{index}"
                lines += [f"let {name}_re = real(-i(vport_{node}))", f"let {name}_im = imag(-i(vport_{node}))",
                          f"print {name}_re {name}_im"]
    lines.append(".endc")
    found = spice.values(simulate("coil", "\n".join(lines), "pn coil admittance"))

    def admittance(key, index):
        try:
            return found[f"{key}_{index}_re"] + 1j * found[f"{key}_{index}_im"]
        except KeyError:
            raise waves.MeasureError(f"coil run printed no {key} at {points[index]:.4g} Hz") from None

    table = {key: np.array([admittance(key, index) for index in range(len(points) - 1)])
             for key in ("ypp", "ynn", "ypn")}
    low = len(points) - 1
    impedance = 2 / (admittance("ypp", low) - admittance("ypn", low))
    inductance = impedance.imag / (2 * math.pi * points[low])
    if not inductance > 0:
        raise waves.MeasureError(f"coil reads {inductance:.3g} H between its ports")
    return table, inductance


# ============================================================================
# Knee selection
# ============================================================================

def select(ports):
    """The setting and tail code that the start-up's knee selection ends on at
    this corner, by the rule of amp_trim on DCO-only runs, each trial read by
    an ideal comparator at its setting's level. The detector's own trip error
    is the peakdet bench's."""
    levels = [LEVEL_BASE + LEVEL_STEP * setting for setting in range(SETTINGS)]
    vectors = ["v(outp)", "v(outn)"]
    stop = TRIM_SETTLE + TRIM_WINDOW
    runs = {}

    def swing_at(code, target):
        if code not in runs:
            # started near the level under trial, so the swing settles inside TRIM_SETTLE
            body = supplies() + "\n" + oscillator(code, ports, start=START_TANK * target)
            runs[code] = transient(f"trim_{code}", body, TRIM_STEP, stop, vectors, f"pn knee selection, code {code}")
        trace = runs[code]
        return waves.swing(trace["time"], trace["v(outp)"], trace["v(outn)"], TRIM_SETTLE, stop)

    setting, code = phase_noise.knee_selection(swing_at, levels, reset_value("AMP_TARGET"),
                                               bool(reset_value("KNEE_ENABLE")), short_bits())
    swing = swing_at(code, levels[setting])
    trace = runs[code]
    rises = waves.crossings(trace["time"], differential(trace), 0.0, "rise")
    frequency = waves.frequency(trace["time"], differential(trace), 0.0, TRIM_SETTLE, stop)
    return setting, code, swing, frequency, rises, len(runs)


# ============================================================================
# Impulse sensitivity function
# ============================================================================

def trap_ratio(frequency, fine, coarse):
    """f(fine step) / f(coarse step) for trap on an LC tank, (omega h)^2 / 12 low."""
    omega = 2 * math.pi * frequency
    return (1 - (omega * fine) ** 2 / 12) / (1 - (omega * coarse) ** 2 / 12)


def kick_schedule(trim_frequency, trim_rises):
    """Kick times and charges: a single and a double kick at one rising crossing, then the phases.

    The crossings of the trim run, stretched from its step to the ISF step,
    place the first kick on a rising crossing, where Gamma is flat, so that the
    pair of sizes sees one Gamma although the period is only predicted."""
    frequency = trim_frequency * trap_ratio(trim_frequency, ISF_STEP, TRIM_STEP)
    period = 1 / frequency
    stretched = START_TIME + (trim_rises - START_TIME) * trim_frequency / frequency
    later = stretched[stretched >= ISF_SETTLE]
    first = later[0] if later.size else stretched[-1] + math.ceil((ISF_SETTLE - stretched[-1]) / period) * period
    times = [first, first + KICK_CYCLES * period]
    times += [times[1] + index * (KICK_CYCLES + 1 / PHASES) * period for index in range(1, PHASES)]
    charges = [KICK_CHARGE, 2 * KICK_CHARGE] + [KICK_CHARGE] * (PHASES - 1)
    return np.round(np.array(times) / ISF_STEP) * ISF_STEP, np.array(charges)


def kick_source(times, charges):
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / KICK_WIDTH
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return f"ikick 0 outp pwl({' '.join(points)})"


def isf_run(ports, code, swing, trim_frequency, trim_rises, nodes):
    """One transient with a kicked copy of the oscillator and an unkicked one, on one time grid.
    The reference copy's coupled nodes are kept for the frozen points."""
    times, charges = kick_schedule(trim_frequency, trim_rises)
    start = START_TANK * swing
    body = "\n\n".join([supplies(),
                        "* kicked copy", oscillator(code, ports, "", start), kick_source(times, charges),
                        "* reference copy", oscillator(code, ports, "_ref", start)])
    stop = times[-1] + ISF_TAIL
    vectors = ["v(outp)", "v(outn)", "v(outp_ref)", "v(outn_ref)"] + [f"v(xdco_ref.{node})" for node in nodes]
    trace = transient("isf", body, ISF_STEP, stop, vectors, "pn impulse sensitivity, kicked and reference copies")
    return trace, times, charges


def isf_from_run(trace, times, charges, inductance):
    time = trace["time"]
    kicked, reference = differential(trace), differential(trace, "_ref")
    edges = {}
    for label, value in (("kicked", kicked), ("reference", reference)):
        found = np.sort(np.concatenate([waves.crossings(time, value, 0.0, "rise"),
                                        waves.crossings(time, value, 0.0, "fall")]))
        # the tank dithers about zero at its operating point before the start pulse
        edges[label] = found[found > START_TIME + START_WIDTH]
    rises = waves.crossings(time, reference, 0.0, "rise")
    frequency = waves.frequency(time, reference, 0.0, ISF_SETTLE, time[-1])
    swing = waves.swing(time, trace["v(outp_ref)"], trace["v(outn_ref)"], ISF_SETTLE, time[-1])

    edge_times, offsets = phase_noise.delays(edges["reference"], edges["kicked"])
    shifts, settle, residual = phase_noise.phase_shifts(edge_times, offsets, times, frequency, GUARD, SETTLE_TIMES,
                                                        KICK_WIDTH)

    # the kicked copy runs ahead of the reference by the shifts of the kicks before
    phases = phase_noise.kick_phases(times, rises) + np.concatenate([[0.0], np.cumsum(shifts)[:-1]])

    # q_max is the charge swing of one tank node: C_node V_node = A_diff / (omega^2 L_diff)
    q_max = swing / ((2 * math.pi * frequency) ** 2 * inductance)
    gamma = phase_noise.isf(shifts, charges, q_max)
    single = np.flatnonzero(charges == KICK_CHARGE)
    coefficients = phase_noise.fourier(np.mod(phases[single], 2 * math.pi), gamma[single], HARMONICS)
    linearity = gamma[1] / gamma[0]
    if abs(linearity - 1) > LINEARITY:
        raise waves.MeasureError(f"a double kick moved the phase {linearity:.3f} times as far per charge "
                                 f"as a single one, so the kicks are not linear")
    return dict(coefficients=coefficients, q_max=q_max, frequency=frequency, swing=swing, rises=rises,
                linearity=linearity, settle=settle, residual=residual)


# ============================================================================
# Device noise at frozen points of the cycle
# ============================================================================

def sweep():
    decades = int(round(math.log10(SWEEP[1] / SWEEP[0])))
    return np.geomspace(*SWEEP, decades * SWEEP_POINTS + 1)


def frozen_points(trace, rises, nodes):
    """Tank and coupled node voltages at FROZEN phases of the reference copy's last whole cycle."""
    first, last = rises[-2], rises[-1]
    phases = 2 * math.pi * np.arange(FROZEN) / FROZEN
    at = first + (last - first) * phases / (2 * math.pi)
    plus = np.interp(at, trace["time"], trace["v(outp_ref)"])
    minus = np.interp(at, trace["time"], trace["v(outn_ref)"])
    held = {node: np.interp(at, trace["time"], trace[f"v(xdco_ref.{node})"]) for node in nodes}
    return plus, minus, held


HOLD_TOLERANCE = 1e-3         # V, largest miss of a coupled node's cycle value


def frozen_noise(ports, code, plus, minus, held, frequency):
    """Per-generator densities of the current into outp (P), outn (Q) and both (R), at the
    carrier and over the offset sweep.

    Nodes coupled to the tank through a capacitor sit at their bias in a DC
    solution, not where the cycle takes them, so each is held at its value in
    the cycle by a noiseless current. At every point a source first forces the
    node through a small noiseless resistor, the current it delivers is copied
    to the current source, and the resistor is then opened."""
    nodes = sorted(held)
    fixtures = []
    for index, node in enumerate(nodes):
        fixtures += [f"vfix_{index} fix_{index} 0 dc 0",
                     f"rfix_{index} fix_{index} xdco.{node} 1e15 noisy=0",
                     f"ifix_{index} 0 xdco.{node} dc 0"]
    body = [supplies(), oscillator(code, ports),
            "* coupled nodes held at their cycle values", *fixtures,
            "* tank held at a point of the cycle, its currents read through noiseless sources",
            "vhold_p outp 0 dc {vdd}",
            "vhold_n outn 0 dc {vdd}",
            "hsense_p sp  0   vhold_p 1",
            "hsense_n sn  0   vhold_n 1",
            "hsum_p   ss1 0   vhold_p 1",
            "hsum_n   ss  ss1 vhold_n 1",
            "* unit current into ibias for the pushing check, also the noise runs' input",
            "iinj 0 ibias_dco dc 0 ac 1",
            "",
            "* KLU breaks .noise",
            ".options sparse",
            ".control", "set num_threads=1", "set filetype=binary"]
    count = sweep().size
    for point, (high, low) in enumerate(zip(plus, minus)):
        body += [f"alter vhold_p dc = {high:.6f}", f"alter vhold_n dc = {low:.6f}"]
        for index, node in enumerate(nodes):
            body += [f"alter ifix_{index} dc = 0", f"alter vfix_{index} dc = {held[node][point]:.6f}",
                     f"alter rfix_{index} = 1e-3"]
        body.append("op")
        for index in range(len(nodes)):
            body += [f"let drive_{index} = -i(vfix_{index})", f"alter ifix_{index} dc = $&drive_{index}",
                     f"alter rfix_{index} = 1e15"]
        body += ["destroy all", "op"]
        for index, node in enumerate(nodes):
            body += [f"let miss_{point}_{index} = v(xdco.{node}) - {held[node][point]:.6f}", f"print miss_{point}_{index}"]
        body += ["destroy all",
                 f"ac lin 1 {OFFSET:g} {OFFSET:g}",
                 f"let push_p_{point} = real(i(vhold_p))", f"let push_n_{point} = real(i(vhold_n))",
                 f"print push_p_{point} push_n_{point}", "destroy all"]
        for output in OUTPUTS:
            body += [f"noise v({output}) iinj lin 1 {frequency:.6g} {frequency:.6g} 1",
                     "setplot noise1", f"write carrier_{point}_{output}.raw", "setplot const", "destroy all",
                     f"noise v({output}) iinj dec {SWEEP_POINTS} {SWEEP[0]:g} {SWEEP[1]:g} 1",
                     "setplot noise1", f"write offset_{point}_{output}.raw", "setplot const", "destroy all"]
    body.append(".endc")
    log = simulate("noise", "\n".join(body), "pn device noise at frozen points of the cycle")
    if "Using SPARSE" not in log:
        raise waves.MeasureError("the noise run did not use the sparse solver")
    printed = spice.values(log)
    try:
        push = np.array([[printed[f"push_{node}_{point}"] for node in "pn"] for point in range(FROZEN)])
        misses = np.array([[printed[f"miss_{point}_{index}"] for index in range(len(nodes))] for point in range(FROZEN)])
    except KeyError as error:
        raise waves.MeasureError(f"noise run printed no {error}") from None
    if misses.size and np.max(np.abs(misses)) > HOLD_TOLERANCE:
        point, index = np.unravel_index(np.argmax(np.abs(misses)), misses.shape)
        raise waves.MeasureError(f"coupled node {nodes[index]} missed its cycle value by "
                                 f"{misses[point, index] * 1e3:.2f} mV at frozen point {point}")

    folder = spice.environment()["SIGNOFF_DIR"]
    names, carrier, offset, frequencies = None, {}, {}, None
    for output in OUTPUTS:
        carrier[output], offset[output] = [], []
        for point in range(FROZEN):
            for kind, store, points in (("carrier", carrier, 1), ("offset", offset, count)):
                raw = phase_noise.read_raw(folder / f"{kind}_{point}_{output}.raw")
                if names is None:
                    names = raw["names"]
                if raw["names"] != names or raw["values"].shape[0] != points:
                    raise waves.MeasureError(f"{kind}_{point}_{output}.raw does not match the other noise runs")
                if kind == "offset":
                    frequencies = raw["values"][:, 0]
                store[output].append(raw["values"].T ** 2)
    carrier = {output: np.stack(rows)[:, :, 0] for output, rows in carrier.items()}
    offset = {output: np.stack(rows) for output, rows in offset.items()}
    return names, carrier, offset, frequencies, push


def generators(names, inside):
    """Column, group and flicker flag of every noise generator, leaving out totals and the coil.

    The coil's loss resistors follow temperature through an expression, which
    ngspice turns into a noiseless behavioural resistor, so the coil's noise
    comes from its admittance instead (nyquist)."""
    # a device's total is a generator's name up to one of its underscores
    totals = {name[:index] for name in names for index, letter in enumerate(name) if letter == "_"}
    found = []
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum" or ".xcoil" in name or name in totals:
            continue
        flicker = bool(re.search(r"flicker|1overf|1/f", name.rsplit(".", 1)[-1]))
        found.append((column, generator_group(name, inside), flicker))
    if not found:
        raise waves.MeasureError("the noise runs hold no generators")
    return found


# ============================================================================
# Pushing check
# ============================================================================
# The mean of Gamma_eff carries all of the bias and tail noise. Its DC value
# predicts how far a current into ibias_dco moves the frequency, which a
# transient can measure, so the two are printed side by side. The frozen
# points see only currents into the held tank, not capacitance that moves
# with the bias, so the two can differ, and pn_pushed_1mhz_dbc scales the
# tail and bias means by the measured pushing as a check on the estimate.

def pushing_from_isf(isf, push):
    """df/dI at ibias_dco from the ISF: <Gamma_p h_p + Gamma_n h_n> / (2 pi q_max), Hz per A."""
    phases = 2 * math.pi * np.arange(FROZEN) / FROZEN
    gamma_p = phase_noise.evaluate(isf["coefficients"], phases)
    gamma_n = phase_noise.evaluate(isf["coefficients"], phases + math.pi)
    return float(np.mean(gamma_p * push[:, 0] + gamma_n * push[:, 1]) / (2 * math.pi * isf["q_max"]))


def pushing(ports, code, swing):
    """df/dI at ibias_dco from two copies, one with PUSH_CURRENT more, in one transient at the trim step."""
    start = START_TANK * swing
    body = "\n\n".join([supplies(), oscillator(code, ports, "", start), oscillator(code, ports, "_push", start),
                         f"ipush 0 ibias_dco_push dc {PUSH_CURRENT:g}"])
    stop = TRIM_SETTLE + PUSH_WINDOW
    trace = transient("push", body, TRIM_STEP, stop, ["v(outp)", "v(outn)", "v(outp_push)", "v(outn_push)"],
                      "pn pushing check, plain and pushed copies")
    plain = waves.frequency(trace["time"], differential(trace), 0.0, TRIM_SETTLE, stop)
    pushed = waves.frequency(trace["time"], differential(trace, "_push"), 0.0, TRIM_SETTLE, stop)
    return (pushed - plain) / PUSH_CURRENT


# ============================================================================
# Phase noise
# ============================================================================

def interpolate(frequencies, values, offsets):
    if np.all(values > 0):
        return np.exp(np.interp(np.log(offsets), np.log(frequencies), np.log(values)))
    return np.interp(offsets, frequencies, values)


def phase_noise_by_group(isf, names, carrier, offset, frequencies, coil_table, inside, temperature):
    """H + M(f)^2 of each group on the offset sweep, split into white and flicker generators."""
    phases = 2 * math.pi * np.arange(FROZEN) / FROZEN
    gamma_p = phase_noise.evaluate(isf["coefficients"], phases)
    gamma_n = phase_noise.evaluate(isf["coefficients"], phases + math.pi)

    def weigh(data):
        p, q = data["sp"], data["sn"]
        c = phase_noise.cross(p, q, data["ss"])
        return phase_noise.cycle_power(gamma_p, gamma_n, p, q, c), phase_noise.cycle_mean(gamma_p, gamma_n, p, q, c)

    found = generators(names, inside)
    columns = [column for column, _, _ in found]
    power, carrier_mean = weigh({output: value[:, columns] for output, value in carrier.items()})
    _, offset_mean = weigh({output: value[:, columns] for output, value in offset.items()})
    rest = phase_noise.harmonics(power, carrier_mean)

    totals = {group: dict(white=np.zeros(frequencies.size), flicker=np.zeros(frequencies.size),
                          mean=np.zeros(frequencies.size)) for group in GROUPS}
    for index, (_, group, is_flicker) in enumerate(found):
        totals[group]["flicker" if is_flicker else "white"] += rest[index] + offset_mean[index] ** 2
        totals[group]["mean"] += offset_mean[index] ** 2

    # coil loss by Nyquist, at the carrier (first entry of the table) and on the sweep
    def coil_part(index):
        p, q, c = phase_noise.nyquist(coil_table["ypp"][index], coil_table["ynn"][index], coil_table["ypn"][index],
                                      temperature)
        held = [np.full(FROZEN, value) for value in (p, q, c)]
        return (phase_noise.cycle_power(gamma_p, gamma_n, *held), phase_noise.cycle_mean(gamma_p, gamma_n, *held))

    power, mean = coil_part(0)
    rest = phase_noise.harmonics(power, mean)
    means = np.array([coil_part(index + 1)[1] ** 2 for index in range(frequencies.size)])
    totals["coil"]["white"] += rest + means
    totals["coil"]["mean"] += means

    # the next stages' loss, one conductance from each tank node to the centre
    # tap, so two generators that do not correlate
    conductance = sum(1 / loss for _, _, loss in LOADS)
    density = phase_noise.nyquist(conductance, 0.0, 0.0, temperature)[0]
    for side in ((density, 0.0, 0.0), (0.0, density, 0.0)):
        held = [np.full(FROZEN, value) for value in side]
        power = phase_noise.cycle_power(gamma_p, gamma_n, *held)
        mean = phase_noise.cycle_mean(gamma_p, gamma_n, *held)
        totals["loads"]["white"] += phase_noise.harmonics(power, mean) + mean ** 2
        totals["loads"]["mean"] += np.full(frequencies.size, mean ** 2)
    return totals


def spectrum(totals, q_max, frequencies, offsets):
    """L(offset) of each group, white and flicker generators apart, linear per Hz."""
    result = {}
    for group, part in totals.items():
        white = phase_noise.density(interpolate(frequencies, part["white"], offsets), q_max, offsets)
        flicker = phase_noise.density(interpolate(frequencies, part["flicker"], offsets), q_max, offsets)
        mean = phase_noise.density(interpolate(frequencies, part["mean"], offsets), q_max, offsets)
        result[group] = dict(white=white, flicker=flicker, mean=mean, total=white + flicker)
    return result


def write_spectrum(by_offset, path):
    """L(offset) by source for the datasheet's phase noise plot."""
    total = sum(part["total"] for part in by_offset.values())
    data = dict(corner=spice.corner(), netlist=spice.netlist_kind(), offsets_hz=[float(value) for value in PLOT_OFFSETS],
                total_dbc=[float(value) for value in phase_noise.dbc(total)],
                sources_dbc={group: [float(value) for value in phase_noise.dbc(part["total"])]
                             for group, part in by_offset.items()})
    path.write_text(json.dumps(data, indent=1) + "\n")


# ============================================================================
# Measurement
# ============================================================================

def measure(folder):
    """The pn figures, with every run in folder. The model bench calls this at typical."""
    before = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        return _measure(Path(folder))
    finally:
        if before is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = before


def _measure(folder):
    temperature = float(os.environ.get("SIGNOFF_TEMP", "25"))
    ports, devices = subckt("dco_core")
    inside = device_groups(ports, devices)
    nodes = coupled_nodes(devices)

    setting, code, trim_swing, trim_frequency, trim_rises, trials = select(ports)
    trace, times, charges = isf_run(ports, code, trim_swing, trim_frequency, trim_rises, nodes)
    frequency = waves.frequency(trace["time"], differential(trace, "_ref"), 0.0, ISF_SETTLE, trace["time"][-1])
    coil_table, inductance = coil([frequency, *sweep()])
    isf = isf_from_run(trace, times, charges, inductance)

    plus, minus, held = frozen_points(trace, isf["rises"], nodes)
    names, at_carrier, at_offsets, frequencies, push = frozen_noise(ports, code, plus, minus, held, isf["frequency"])
    if not np.allclose(frequencies, sweep(), rtol=1e-6):
        raise waves.MeasureError(f"the noise sweep ran at {frequencies}, not {sweep()}")
    predicted = pushing_from_isf(isf, push)
    measured = pushing(ports, code, trim_swing)
    totals = phase_noise_by_group(isf, names, at_carrier, at_offsets, frequencies, coil_table, inside, temperature)

    at_offset = spectrum(totals, isf["q_max"], frequencies, np.array([OFFSET]))
    on_sweep = spectrum(totals, isf["q_max"], frequencies, frequencies)
    total = sum(float(part["total"][0]) for part in at_offset.values())
    white_total = sum(float(part["white"][0]) for part in at_offset.values())
    flicker_total = sum(float(part["flicker"][0]) for part in at_offset.values())

    # the pushing check scales the tail and bias means by the measured pushing
    pushed = total + sum(((measured / predicted) ** 2 - 1) * float(at_offset[group]["mean"][0])
                         for group in ("tail", "bias"))
    figures = dict(
        pn_1mhz_dbc=float(max(phase_noise.dbc(total), phase_noise.dbc(pushed))),
        pn_kick_1mhz_dbc=float(phase_noise.dbc(total)),
        pn_pushed_1mhz_dbc=float(phase_noise.dbc(pushed)),
        corner_hz=phase_noise.corner(frequencies, sum(part["white"] for part in on_sweep.values()),
                                     sum(part["flicker"] for part in on_sweep.values())),
        white_1mhz_dbc=float(phase_noise.dbc(white_total)),
        flicker_1mhz_dbc=float(phase_noise.dbc(flicker_total)),
    )
    for group in GROUPS:
        figures[f"pn_{group}_dbc"] = float(phase_noise.dbc(at_offset[group]["total"][0]))
    for group in GROUPS:
        figures[f"share_{group}_pct"] = 100 * float(at_offset[group]["total"][0]) / total
    figures.update(
        amp_target=setting,
        tail_code=code,
        swing_v=isf["swing"],
        f0_ghz=isf["frequency"] / 1e9,
        q_max_fc=isf["q_max"] * 1e15,
        isf_rms=phase_noise.isf_rms(isf["coefficients"]),
        isf_mean=float(isf["coefficients"][0]),
        linearity=float(isf["linearity"]),
        settle_ns=isf["settle"] * 1e9,
        fit_residual_fs=isf["residual"] * 1e15,
        kicks=len(times),
        push_isf_khz_ua=predicted * 1e-9,
        push_tran_khz_ua=measured * 1e-9,
        knee_trials=trials,
        coupled_nodes=len(nodes),
    )
    by_offset = spectrum(totals, isf["q_max"], frequencies, PLOT_OFFSETS)
    write_spectrum(by_offset, folder / "phase_noise.json")
    return figures


def main():
    began = clock.time()
    figures = measure(spice.environment()["SIGNOFF_DIR"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    stages = ", ".join(f"{stage} {seconds:.0f} s" for stage, seconds in CPU.items())
    print(f"pn bench: {cpu:.0f} CPU s ({stages}), {clock.time() - began:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.MeasureError, OSError) as error:
        print(f"pn bench failed: {error}", file=sys.stderr)
        sys.exit(1)

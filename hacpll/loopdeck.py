# ============================================================================
# hacpll/loopdeck.py   closed-loop decks around pll_core
# ============================================================================

import re

import numpy as np

from hacpll import cosim, measure, spice

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------
REF_PERIOD  = 6.4e-9
CTRL_PERIOD = 2 * REF_PERIOD
EDGE        = 30e-12           # reference source edge
REF_RSOURCE = 50               # ohm, reference source impedance
LOAD_OUT    = "50f"            # lane clock driver
F_TARGET    = 5.0e9
DIVIDE      = 32

FIRST_EDGE  = 1e-9             # first rising reference edge
RESET_TIME  = 0.5e-9           # rst_n release, before the first edge
KICK        = 1e-3             # A for 40 ps, differential start kick on the tank

STAND_INS = {"dco": ("dco_core", "dco_beh"), "div2": ("div2_cml", "div2_beh"), "div16": ("div16_tspc", "div16_beh")}


def bits(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


LOGIC_INPUTS = ["clk_ctrl", "dec", "dec_d", "amp_hi"] + [f"state{index}" for index in range(8)]


def core():
    """pll_core with the bench's node names, its outputs to the logic through input buffers.

    The logic's input pins are kit buffers on the bench's own supply. With the
    adc_bridges straight on pll_core's outputs, ngspice read about 20 mA more
    into pll_core's supply sense than the circuit draws."""
    nodes = ["ref_in", "clk_out", "en", bits("coarse", 5), bits("fine", 32), bits("sub", 4), bits("tail", 6),
             bits("prop_en", 4), bits("target", 3), "div_rst_req", " ".join(f"{node}_core" for node in LOGIC_INPUTS),
             "ref fb outp outn vdd_core 0"]
    pins = [f"xpin_{node} {node} {node}_core vdd 0 sg13g2_buf_1" for node in LOGIC_INPUTS]
    return "\n".join(["xcore " + " ".join(nodes) + " pll_core", *pins])


def supplies():
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "* pll_core's supply current, read through its own sense source",
        "vsense vdd vdd_core 0",
        "* en is high from the operating point, so the bias starts settled; its start-up is the bias bench's",
        "ven en_src 0 {vdd}",
        "xen en en_src vdd 0 sg13g2_buf_1",
        f"vrst rst_n 0 pwl(0 0 {RESET_TIME:.4g} 0 {RESET_TIME + EDGE:.4g} {{vdd}})",
        f"cload clk_out 0 {LOAD_OUT}",
        "* a small differential charge as the preset tail starts the DCO, standing for the noise that starts it",
        f"ikick outp outn pulse(0 {KICK:.3g} 0.2n 10p 10p 40p 1)",
    ])


def ref_edges(stop, shift_after=None, shift=0.0):
    """Rising reference edges to stop, moved by shift after the time shift_after."""
    edges, time = [], FIRST_EDGE
    while time < stop:
        edges.append(time + (shift if shift_after is not None and time > shift_after else 0.0))
        time += REF_PERIOD
    return edges


def reference(edges):
    """A 156.25 MHz clock with rising edges at the given times, through its source impedance."""
    points = ["0 0"]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return f"vref ref_src 0 pwl({' '.join(points)})\nrref ref_src ref_in {REF_RSOURCE}"


def restart_time(start_wait):
    """The control clock edge at which div_rst falls: reset synchroniser, LOAD and the start wait."""
    return FIRST_EDGE + (2 + 1 + max(start_wait, 0)) * CTRL_PERIOD


# ----------------------------------------------------------------------------
# Level above, plain or with behavioural stand-ins
# ----------------------------------------------------------------------------
def core_files(swapped=(), dco_model=None, folder=None):
    """The include list for pll_core, with the swapped blocks' behavioural models.

    With the DCO swapped the tank is an ideal source, so the coil, the peak
    detector, the output buffer and the code line buffers, which only load or
    watch the tank, are taken out, and the logic's code lines reach dco_beh
    directly. amp_hi and clk_out are tied low by kit cells."""
    if not swapped:
        return ["circuits/pll_core.sp"]
    text = (spice.ROOT / "circuits/pll_core.sp").read_text()
    for block in swapped:
        cell, model = STAND_INS[block]
        text = text.replace(f" {cell}\n", f" {model}\n")
    if "dco" in swapped:
        kept = []
        for line in text.split("\n"):
            if re.match(r"(xcoil|xbuf_)", line):
                continue
            if line.startswith("xpeak"):
                line = "xamp_low amp_hi vdd vss sg13g2_tielo"
            if line.startswith("xclkbuf"):
                line = "xout_low clk_out vdd vss sg13g2_tielo"
            kept.append(line)
        text = "\n".join(kept)
        start = text.index("xdco ")
        end = text.index(" dco_beh\n", start)
        block = re.sub(r"\b(tail|coarse|fine|sub)(\d+)\b", r"\1_in\2", text[start:end])
        model = " ".join(f"{key}={value:.6g}" for key, value in (dco_model or {}).items())
        text = text[:start] + block + " dco_beh " + model + text[end + len(" dco_beh"):]
    path = folder / "pll_core_swapped.sp"
    path.write_text(text)
    return [str(path), "behavioural/dco_beh.sp", "behavioural/div_beh.sp"]


def coarse_plates(coarse):
    """Operating-point values of the coarse bank's plate bias at the preset band.

    The logic's bridges show the codes only from the first event, so the
    operating point has every bit closed. A bit's plates then charge to vdd/2
    through 80 kohm onto its MIM, up to 32 ns, and the DCO would drift for
    three of them. Starting the plates, the line buffers and the switch gates
    at their preset levels leaves only the fast nodes to settle."""
    vdd = spice.vdd()
    lines = []
    for bit in range(5):
        opened = (coarse >> bit) & 1
        lines += [f".ic v(xcore.xdco.{node}{bit})={vdd / 2 * opened:.4f}" for node in ("cbias", "cp", "cn")]
        lines += [f".ic v(xcore.coarse{bit})={vdd * opened:.4f} v(xcore.xdco.cgate{bit})={vdd * (1 - opened):.4f}"]
    return "\n".join(lines)


def run_loop(name, vvp, edges, stop, step, probes, swapped=(), dco_model=None, coarse=None):
    """One closed-loop transient in the bench folder; returns the probed traces."""
    folder = spice.environment()["SIGNOFF_DIR"]
    osdi = [f"pre_osdi {spice.ROOT / 'build/behavioural/dco_beh.osdi'}"] if "dco" in swapped else []
    plates = coarse_plates(coarse) if coarse is not None and "dco" not in swapped else ""
    body = "\n".join([
        core(), supplies(), reference(edges), cosim.instance(vvp), plates,
        ".control", *osdi,
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.6e} 0 {step:.3e}",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
    ])
    spice.run(name, body, title=f"loop {name}", extra=core_files(swapped, dco_model, folder))
    return measure.read_wrdata(folder / f"{name}.txt", probes)


def levels(trace, names, at):
    """Logic levels of the named lines at each time in at."""
    half = spice.vdd() / 2
    return np.array([[int(np.interp(time, trace["time"], trace[name]) > half) for name in names] for time in at])


# ----------------------------------------------------------------------------
# Loop figures from one run
# ----------------------------------------------------------------------------
CODE_PROBES = [f"v(fine{index})" for index in range(32)] + [f"v(sub{index})" for index in range(4)]


def phase_and_codes(trace, released_on):
    """Phase error and integral code per reference cycle after the divider restart."""
    time, half = trace["time"], spice.vdd() / 2
    ref = measure.crossings(time, trace["v(ref)"], half, "rise")
    fb = measure.crossings(time, trace["v(fb)"], half, "rise")
    ref = ref[(ref > released_on + REF_PERIOD / 2) & (ref < time[-1] - REF_PERIOD / 2)]
    errors = measure.phase_errors(ref, fb)
    samples = ref + REF_PERIOD / 4
    fine = levels(trace, CODE_PROBES[:32], samples)
    sub = levels(trace, CODE_PROBES[32:], samples)
    codes = np.array([measure.code_from_bits(f, s) for f, s in zip(fine, sub)])
    return ref, fb, errors, codes, samples


def plot(path, errors, codes, tracking, preset, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(errors))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    upper.plot(cycles, np.asarray(errors) * 1e12, ".-", markersize=3, linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    lower.step(cycles, np.asarray(codes) - preset, where="post", linewidth=0.9)
    lower.set_ylabel("code - preset (sub LSB)")
    lower.set_xlabel("reference cycle after the divider restart")
    if np.any(tracking):
        for axis in (upper, lower):
            axis.axvspan(int(np.argmax(tracking)), cycles[-1], color="tab:green", alpha=0.1, linewidth=0)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

# ============================================================================
# hacpll/loopdeck.py   closed-loop decks around pll_core
# ============================================================================

import re
from dataclasses import dataclass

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

FIRST_EDGE  = 1e-9             # first rising reference edge, at the start of its ramp
FAST_PERIOD = 1.6e-9           # reference period until the divider release
FAST_UNTIL  = 40e-9
RESET_TIME  = 0.5e-9           # rst_n release, before the first edge
KICK        = 1e-3             # A for 40 ps, differential start kick on the tank
WATCH       = FIRST_EDGE + 2 * FAST_PERIOD   # the restart flop has taken div_rst_req by now
END_MARGIN  = REF_PERIOD / 8   # run past the last reference edge

STAND_INS = {"dco": ("dco_core", "dco_beh"), "div2": ("div2_cml", "div2_beh"), "div16": ("div16_tspc", "div16_beh")}


def bits(name, count):
    return " ".join(f"{name}{index}" for index in range(count))


LOGIC_INPUTS = ["clk_ctrl", "dec", "dec_d", "amp_hi"] + [f"state{index}" for index in range(8)]
CODE_PROBES  = [f"v(fine{index})" for index in range(32)] + [f"v(sub{index})" for index in range(4)]


# ============================================================================
# Deck parts
# ============================================================================

def core(digital_state=False):
    """pll_core with the bench's node names, its outputs to the logic through input buffers.

    The logic's input pins are kit buffers on the bench's own supply. With the
    adc_bridges straight on pll_core's outputs, ngspice read about 20 mA more
    into pll_core's supply sense than the circuit draws. With digital_state
    the behavioural divider's Johnson state reaches the logic as digital
    nodes, with no pin."""
    nodes = ["ref_in", "clk_out", "en", bits("coarse", 5), bits("fine", 32), bits("sub", 4), bits("tail", 6),
             bits("prop_en", 4), bits("target", 3), "div_rst_req", " ".join(f"{node}_core" for node in LOGIC_INPUTS),
             "ref fb outp outn vdd_core 0"]
    pins = [f"xpin_{node} {node} {node}_core vdd 0 sg13g2_buf_1" for node in LOGIC_INPUTS
            if not (digital_state and node.startswith("state"))]
    return "\n".join(["xcore " + " ".join(nodes) + " pll_core", *pins])


def logic(vvp, digital_state=False):
    """The co-simulated logic. With digital_state the Johnson state skips its
    adc_bridge and enters d_cosim from the divider's digital nodes."""
    text = cosim.instance(vvp)
    if not digital_state:
        return text
    lines = text.split("\n")
    states = [f"state{index}" for index in range(8)]
    for number, line in enumerate(lines):
        if line.startswith("aadc "):
            analog, digital = re.findall(r"\[([^]]*)\]", line)
            kept = [(a, d) for a, d in zip(analog.split(), digital.split()) if a not in states]
            lines[number] = (f"aadc [{' '.join(a for a, _ in kept)}] [{' '.join(d for _, d in kept)}] "
                             + line.rsplit("]", 1)[1].strip())
        elif line.startswith("actrl "):
            for state in states:
                line = re.sub(rf"\b{state}_d\b", f"{state}_core", line)
            lines[number] = line
    control_line = next((line for line in lines if line.startswith("actrl ")), "")
    if not all(re.search(rf"\b{state}_core\b", control_line) for state in states):
        raise spice.SimulationError("the logic's instance does not take the Johnson state as expected")
    return "\n".join(lines)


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


def reference(stop):
    """The reference clock through its source impedance, four corners an edge.

    Until the dividers are released the clock runs at FAST_PERIOD, so that
    the logic's reset synchroniser and load clocks take a third of their
    time while the DCO settles. The control script lays every corner after
    the release on the 156.25 MHz grid, so each run sees the reference at
    its own frequency from the restart on, with the release half a period
    before the next rising edge as in the product."""
    points, rise = ["0 0"], FIRST_EDGE
    while rise < stop:
        period = FAST_PERIOD if rise < FAST_UNTIL else REF_PERIOD
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
        rise += period
    return f"vref ref_src 0 pwl({' '.join(points)})\nrref ref_src ref_in {REF_RSOURCE}"


def preset_levels(registers):
    """Operating-point levels of the code lines at their preset values.

    The logic's bridges show the codes only from the first event, so the
    operating point would have every line low, and an open coarse bit's
    plates would then charge through 80 kohm onto its MIM for up to 32 ns.
    Holding the buffered lines at their presets through the operating point
    starts the banks, plates and tail where the presets put them."""
    vdd = spice.vdd()
    fine = min(int(registers["preset_fine"]), 32)
    levels = {f"coarse{bit}": (int(registers["preset_coarse"]) >> bit) & 1 for bit in range(5)}
    levels.update({f"fine{cell}": int(cell < fine) for cell in range(32)})
    levels.update({f"sub{bit}": (int(registers["preset_sub"]) >> bit) & 1 for bit in range(4)})
    levels.update({f"tail{bit}": (int(registers["preset_tail"]) >> bit) & 1 for bit in range(6)})
    return "\n".join(f".ic v(xcore.{line})={vdd * level:.4f}" for line, level in levels.items())


# ----------------------------------------------------------------------------
# Level above, plain or with behavioural stand-ins
# ----------------------------------------------------------------------------
def core_files(folder, dco_model=None, divider_model=None):
    """The include list for pll_core, plain or with the behavioural DCO and dividers.

    With the DCO swapped the tank is an ideal source, so the coil, the bias,
    the peak detector, the output buffer and the code line buffers, which
    only feed, load or watch the tank and dividers, are taken out, and the
    logic's code lines reach dco_beh directly. amp_hi and clk_out are tied
    low by kit cells. The two dividers become div32_beh, whose divide by 2
    stays digital, because an analog div2 output doubles the time points."""
    if dco_model is None:
        return ["circuits/pll_core.sp"]
    text = (spice.ROOT / "circuits/pll_core.sp").read_text()
    kept, found = [], set()
    for line in text.split("\n"):
        name = line.split(" ", 1)[0]
        if re.match(r"(xcoil|xbias)$|xbuf_", name):
            found.add(name[:5])
            continue
        if name == "xpeak":
            line = "xamp_low amp_hi vdd vss sg13g2_tielo"
        elif name == "xclkbuf":
            line = "xout_low clk_out vdd vss sg13g2_tielo"
        elif name == "xdiv2":
            found.add(name)
            continue
        elif name == "xdiv16":
            words = line.split()
            if words[-1] != "div16_tspc" or words[1:3] != ["d2p", "d2n"]:
                raise spice.SimulationError(f"pll_core's divider line is not as expected: {line}")
            parameters = " ".join(f"{key}={value:.6g}" for key, value in (divider_model or {}).items())
            line = " ".join(["xdiv32", "outp", "outn"] + words[3:-1] + ["div32_count", parameters])
            found.add(name)
        elif re.match(r"cw_state\d$", name):
            continue
        kept.append(line)
    missing = {"xcoil", "xbias", "xbuf_", "xdiv2", "xdiv16"} - found
    if missing:
        raise spice.SimulationError(f"pll_core has no {', '.join(sorted(missing))} to swap")
    text = "\n".join(kept)
    start = text.index("xdco ")
    end = text.index(" dco_core\n", start)
    block = re.sub(r"\b(tail|coarse|fine|sub)(\d+)\b", r"\1_in\2", text[start:end])
    model = " ".join(f"{key}={value:.9g}" for key, value in dco_model.items())
    text = text[:start] + block + " dco_beh " + model + text[end + len(" dco_core"):]
    path = folder / "pll_core_behavioural.sp"
    path.write_text(text)
    return [str(path), "behavioural/dco_beh.sp", "behavioural/div_beh.sp"]


def open_core_files(folder, prop_units, release):
    """pll_core with its loop opened, for a survey of the loaded DCO.

    The detector, the reference path, the glue flops and the prop gates are
    taken out. Sources inside the copy hold prop_units prop units on, the
    lines they drove low, and release the dividers at `release`, so the tank
    sees every load it has in the loop, the running dividers included."""
    text = (spice.ROOT / "circuits/pll_core.sp").read_text()
    removed = ("xrefbuf", "xrefinv", "xctrlff", "xprop0", "xprop1", "xprop2", "xprop3", "xdecdff", "xbbpd", "xrstff")
    kept, found = [], set()
    for line in text.split("\n"):
        name = line.split(" ", 1)[0]
        if name in removed:
            found.add(name)
            continue
        if line.startswith(".ends"):
            kept += [f"vopen_prop{unit} prop{unit} vss {{{'vdd' if unit < prop_units else '0'}}}" for unit in range(4)]
            kept += [f"vopen_rst div_rst vss pwl(0 {{vdd}} {release:.4g} {{vdd}} {release + EDGE:.4g} 0)",
                     "vopen_clk clk_ctrl vss 0", "vopen_ref ref vss 0", "vopen_dec dec vss 0", "vopen_dec_d dec_d vss 0"]
        kept.append(line)
    missing = set(removed) - found
    if missing:
        raise spice.SimulationError(f"pll_core has no {', '.join(sorted(missing))} to open the loop at")
    path = folder / "pll_core_open.sp"
    path.write_text("\n".join(kept))
    return [str(path)]


def survey_deck(registers):
    """The opened core with its code lines held at the presets through its own line buffers,
    started as the loop runs start."""
    vdd = spice.vdd()
    fine = min(int(registers["preset_fine"]), 32)
    levels = {f"coarse{bit}": (int(registers["preset_coarse"]) >> bit) & 1 for bit in range(5)}
    levels.update({f"fine{cell}": int(cell < fine) for cell in range(32)})
    levels.update({f"sub{bit}": (int(registers["preset_sub"]) >> bit) & 1 for bit in range(4)})
    levels.update({f"tail{bit}": (int(registers["preset_tail"]) >> bit) & 1 for bit in range(6)})
    levels.update({f"target{bit}": (int(registers["amp_target"]) >> bit) & 1 for bit in range(3)})
    levels.update({f"prop_en{unit}": 0 for unit in range(4)})
    levels["div_rst_req"] = 0
    sources = [f"vline_{line} {line} 0 {vdd * level:.4f}" for line, level in levels.items()]
    supply = [line for line in supplies().split("\n") if not line.startswith("vrst")]
    return "\n".join([core(), *sources, "vref_low ref_in 0 0", *supply, preset_levels(registers)])


# ============================================================================
# Control script: restart, phase steps, run on
# ============================================================================

@dataclass
class PhaseStep:
    """A move of every later reference edge, made in the middle of the high
    half after rising edge `edge` of the run (1 is the edge that meets fb's
    first rise after the divider release; 0 is the release itself). With a
    target, the move puts fb - ref at the next edge on it; otherwise it is
    `move` seconds (positive: later)."""
    edge: int
    target: float = None
    move: float = 0.0


@dataclass
class Survey:
    """The DCO's frequency over `span` from `after` past the divider release,
    with the dividers running and `gates` prop units following the held
    decision. At the first phase step the reference is rescaled to the 32nd
    part of that frequency moved to the gear's mean (`mean` units of
    `unit_hz`), so the run starts in lock at its preset codes."""
    after: float
    span: float
    gates: int
    mean: float
    unit_hz: float


def control(name, probes, stop, step, phase_steps, cycles=None, until=None, survey=None):
    """Runs to the divider release, makes the phase steps, then runs `cycles`
    more reference cycles after the last step's edge, or with until = (line,
    count), count cycles after that logic line (tracking, locked) rises.
    `stop` bounds the run.

    Each step pauses the transient, measures the last fb and reference
    edges, and moves the reference's later corners, all in one ngspice
    session, so the run continues from its own start."""
    half = spice.vdd() / 2
    read = ["v(xcore.div_rst)", "v(fb)", "v(xcore.fbb)", "v(ref)"]
    if survey is not None:
        read += ["v(outp)", "v(outn)", "v(dec)"]
    if until is not None:
        read.append(f"v({until[0]})")
    saved = list(dict.fromkeys(list(probes) + read))
    lines = [
        "set num_threads=1",
        # only what the script and the figures read
        f"save {' '.join(saved)}",
        # spice.XTRTOL: the behavioural settling run takes about a fifth
        # fewer points with it (200 ns: 70 to 57 CPU-s, typical)
        f"set xtrtol={spice.XTRTOL}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time > {WATCH:.6e}",
        f"tran 1p {stop:.6e} 0 {step:.3e}",
        "delete all",
        f"stop when v(xcore.div_rst) < {half:.4f}",
        "resume",
        f"meas tran loop_release when v(xcore.div_rst)={half:.4f} fall=last",
        f"let loop_period = {REF_PERIOD:.6e}",

        # the falling edge that released the dividers, then every later corner on the 156.25 MHz grid
        "let loop_corners = @vref[pwl]",
        "let loop_count = length(loop_corners)",
        "let loop_fall = 0",
        "let loop_index = 0",
        "while loop_index lt loop_count",
        "  if loop_corners[loop_index] lt loop_release",
        f"    if loop_corners[loop_index + 1] gt {half:.4f}",
        "      let loop_fall = loop_corners[loop_index]",
        "    end",
        "  end",
        "  let loop_index = loop_index + 2",
        "end",
        "let loop_index = 0",
        "let loop_order = 0",
        "while loop_index lt loop_count",
        "  if loop_corners[loop_index] gt loop_release",
        "    let loop_quarter = loop_order - 4 * floor(loop_order / 4)",
        "    let loop_corners[loop_index] = loop_fall + loop_period / 2 + floor(loop_order / 4) * loop_period"
        f" + (loop_quarter eq 1) * {EDGE:.6e} + (loop_quarter eq 2) * loop_period / 2"
        f" + (loop_quarter eq 3) * (loop_period / 2 + {EDGE:.6e})",
        "    let loop_order = loop_order + 1",
        "  end",
        "  let loop_index = loop_index + 2",
        "end",
        "alter @vref[pwl] = loop_corners",
        "let loop_first = loop_fall + loop_period / 2",
        "let loop_shift = 0",
    ]

    # phase steps, the first timed one after the survey
    first_timed = next((index for index, phase in enumerate(phase_steps) if phase.edge > 0), None)
    if survey is not None and first_timed is None:
        raise spice.SimulationError("a survey needs a phase step after the release")
    for index, phase in enumerate(phase_steps):
        if phase.edge == 0:
            lines += ["let loop_pause = loop_release", f"let loop_move = {phase.move:.6e}"]
        else:
            lines += [
                f"let loop_pause = loop_first + {phase.edge - 1} * loop_period + loop_period / 4 + loop_shift",
                "delete all",
                "stop when time > $&loop_pause",
                "resume",
                f"meas tran loop_fb{index} when v(fb)=v(xcore.fbb) rise=last",
                f"meas tran loop_ref{index} when v(ref)={half:.4f} rise=last",
            ]
            if survey is not None and index == first_timed:
                lines += survey_lines(survey, half, f"loop_ref{index}")
            lines += [
                f"let loop_move = loop_fb{index} - loop_ref{index} - ({phase.target:.6e})",
            ]
        lines += [
            "let loop_corners = @vref[pwl]",
            "let loop_index = 0",
            "while loop_index lt length(loop_corners)",
            "  if loop_corners[loop_index] gt loop_pause",
            "    let loop_corners[loop_index] = loop_corners[loop_index] + loop_move",
            "  end",
            "  let loop_index = loop_index + 2",
            "end",
            "alter @vref[pwl] = loop_corners",
            "let loop_shift = loop_shift + loop_move",
            f"let loop_move_ps = loop_move * 1e12",
            f"echo phase_step{index}_move_ps = $&loop_move_ps",
        ]

    # run on
    last = max([phase.edge for phase in phase_steps] + [1])
    if until is None:
        lines += [f"let loop_end = loop_first + {last + cycles - 1} * loop_period + {END_MARGIN:.6e} + loop_shift"]
    else:
        lines += [
            "delete all",
            f"stop when v({until[0]}) > {half:.4f}",
            "resume",
            f"let loop_end = time[length(time) - 1] + {until[1]} * loop_period",
        ]

    # A run whose line never rose has already ended at stop.
    lines += [
        "let loop_last = time[length(time) - 1]",
        f"if loop_last lt {stop - REF_PERIOD / 2:.6e}",
        "  delete all",
        "  stop when time > $&loop_end",
        "  resume",
        "end",
        "rusage time",
        f"wrdata {name}.txt {' '.join(probes)}",
    ]
    return "\n".join(lines)


def survey_lines(survey, half, last_edge):
    """DCO frequency after the release, and every reference corner after the
    pause rescaled about the last rising edge to the period that frequency
    locks to."""
    count = int(survey.span * F_TARGET * 0.9)
    return [
        f"let loop_from = loop_release + {survey.after:.6e}",
        f"let loop_middle = loop_from + {survey.span / 2:.6e}",
        "meas tran loop_dco_first when v(outp)=v(outn) rise=1 td=$&loop_from",
        f"meas tran loop_dco_last when v(outp)=v(outn) rise={count + 1} td=$&loop_from",
        "meas tran loop_decision find v(dec) at=$&loop_middle",
        f"let loop_dco_hz = {count} / (loop_dco_last - loop_dco_first)",
        f"let loop_units = {survey.gates} * (loop_decision gt {half:.4f})",
        f"let loop_lock_hz = loop_dco_hz + ({survey.mean:.4f} - loop_units) * {survey.unit_hz:.6e}",
        f"let loop_scale = {DIVIDE} / loop_lock_hz / loop_period",
        "let loop_period = loop_period * loop_scale",
        "let loop_corners = @vref[pwl]",
        "let loop_index = 0",
        "while loop_index lt length(loop_corners)",
        "  if loop_corners[loop_index] gt loop_pause",
        f"    let loop_corners[loop_index] = {last_edge} + (loop_corners[loop_index] - {last_edge}) * loop_scale",
        "  end",
        "  let loop_index = loop_index + 2",
        "end",
        "alter @vref[pwl] = loop_corners",
        f"let loop_dco_mhz = (loop_dco_hz - {F_TARGET:.6e}) / 1e6",
        f"let loop_lock_mhz = (loop_lock_hz - {F_TARGET:.6e}) / 1e6",
        "echo survey_dco_offset_mhz = $&loop_dco_mhz",
        "echo survey_units = $&loop_units",
        "echo survey_lock_offset_mhz = $&loop_lock_mhz",
    ]


def run_loop(name, vvp, registers, stop, step, probes, phase_steps, cycles=None, until=None,
             dco_model=None, divider_model=None, minutes=None, survey=None, start=None):
    """One closed-loop transient in the bench folder; returns the probed traces and the log.

    start holds operating-point values of pll_core's inner nodes (names below
    xcore), for nodes that would otherwise start away from their running values."""
    folder = spice.environment()["SIGNOFF_DIR"]
    if not (folder / vvp).is_file():
        raise spice.SimulationError(f"{name}: the logic {vvp} is not in the run folder {folder}, "
                                    "so d_cosim would run without it")
    behavioural = dco_model is not None
    loads = [f"pre_osdi {spice.ROOT / 'build/behavioural/dco_beh.osdi'}"] if behavioural else []
    levels = "" if behavioural else preset_levels(registers)
    if start:
        levels += "\n" + "\n".join(f".ic v(xcore.{node})={value:.5f}" for node, value in start.items())
    body = "\n".join([
        core(behavioural), supplies(), reference(stop), logic(vvp, behavioural), levels,
        ".control", *loads,
        control(name, probes, stop, step, phase_steps, cycles, until, survey),
        ".endc",
    ])
    log = spice.run(name, body, title=f"loop {name}", extra=core_files(folder, dco_model, divider_model),
                    minutes=minutes)
    return measure.read_wrdata(folder / f"{name}.txt", probes), log


# ============================================================================
# Figures from one run
# ============================================================================

def levels(trace, names, at):
    """Logic levels of the named lines at each time in at."""
    half = spice.vdd() / 2
    return np.array([[int(np.interp(time, trace["time"], trace[name]) > half) for name in names] for time in at])


def edges(trace):
    """Divider release, rising reference edges and fb edges (fb crossing fbb, as the detector sees it)."""
    time, half = trace["time"], spice.vdd() / 2
    release = measure.crossings(time, trace["v(xcore.div_rst)"], half, "fall")
    release = release[release > WATCH]
    if release.size != 1:
        raise spice.SimulationError(f"the dividers were released {release.size} times, not once")
    ref = measure.crossings(time, trace["v(ref)"], half, "rise")
    fb = measure.crossings(time, trace["v(fb)"] - trace["v(xcore.fbb)"], 0.0, "rise")
    return release[0], ref[ref > release[0]], fb[fb > release[0]]


def phase_errors(trace, first_edge, count=None):
    """fb - ref at the rising reference edges from first_edge after the release (1 is the first)."""
    release, ref, fb = edges(trace)
    ref = ref[first_edge - 1:]
    ref = ref[ref < trace["time"][-1] - END_MARGIN / 2]
    if count is not None:
        if ref.size < count:
            raise spice.SimulationError(f"{ref.size} reference edges after the phase step, need {count}")
        ref = ref[:count]
    return ref, measure.phase_errors(ref, fb)


def codes_at(trace, times):
    """Integral code (fine x 16 + sub) a quarter period after each time."""
    samples = np.asarray(times) + REF_PERIOD / 4
    fine = levels(trace, CODE_PROBES[:32], samples)
    sub = levels(trace, CODE_PROBES[32:], samples)
    return np.array([measure.code_from_bits(f, s) for f, s in zip(fine, sub)])


def check_step(error, target, tolerance, label):
    if abs(error - target) > tolerance:
        raise spice.SimulationError(f"{label}: the phase step reached {error * 1e12:.2f} ps, "
                                    f"not {target * 1e12:.2f} ps")

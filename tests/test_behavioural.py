# ============================================================================
# test_behavioural.py   edge timing of the behavioural DCO and dividers
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "behavioural" / "dco_beh.va"
BUILT = ROOT / "build" / "behavioural" / "dco_beh.osdi"

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

VDD = 1.2

# Every coefficient is away from its default, so each term of the sum is seen
MODEL = {
    "f_base":       4.012e9,
    "coarse_step":  50e6,
    "coarse_curve": 2e6,
    "fine_step":    4e6,
    "sub_step":     5e6,
    "prop_step":    10e6,
    "amp":          0.9,
    "vcm_offset":   -0.05,
    "sharpness":    4.0,
    "phase0":       0.25,
    "landing":      0.1e-12,
}

# coarse 12 and sub 4 read differently with the bit order reversed
CODES = {"coarse": 12, "fine": 15, "sub": 4, "prop": 2}
FREQUENCY = 5.0e9

DIV2_DELAY  = 30e-12
FB_DELAY    = 60e-12
STATE_DELAY = 45e-12
MARKER      = 0.1e-12
EDGE        = 30e-12

RESET_RELEASE    = 1.1e-9
CODE_STEP        = 60.1e-9
STOP             = 140e-9
TOLERANCE        = 0.3e-12
REFERENCE_CYCLES = 20

WIDTHS = {"coarse": 5, "fine": 32, "sub": 4, "prop": 4}


def johnson_codes():
    codes, state = [], 0
    for _ in range(16):
        codes.append(state)
        state = ((state << 1) & 0xFF) | (0 if state & 0x80 else 1)
    return codes


class SimulationError(RuntimeError):
    pass


class TimingError(AssertionError):
    pass


# ----------------------------------------------------------------------------
# Model build
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The compiled DCO, rebuilt into a temporary folder when missing or stale."""
    if BUILT.exists() and BUILT.stat().st_mtime >= SOURCE.stat().st_mtime:
        return BUILT
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed and build/behavioural/dco_beh.osdi is missing")
    target = tmp_path_factory.mktemp("osdi") / "dco_beh.osdi"
    done = subprocess.run(["openvaf", "--target_cpu", "generic", str(SOURCE), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        pytest.fail(f"openvaf failed on {SOURCE}:\n{done.stdout}{done.stderr}")
    return target


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_sources(codes, step_line=None, step_rising=True):
    lines, nodes = [], []
    for bank, width in WIDTHS.items():
        for index in range(width):
            name = f"{bank}{index}"
            thermometer = bank in ("fine", "prop")
            high = index < codes[bank] if thermometer else bool(codes[bank] >> index & 1)
            if name == step_line:
                start, end = (0.0, VDD) if step_rising else (VDD, 0.0)
                begin = CODE_STEP - EDGE / 2
                lines.append(f"V{name} {name} 0 pwl(0 {start} {begin:.6g} {start} {begin + EDGE:.6g} {end})")
            else:
                lines.append(f"V{name} {name} 0 {VDD if high else 0}")
            nodes.append(name)
    return "\n".join(lines), " ".join(nodes)


def deck(divider, step, codes=CODES, step_line=None, step_rising=True, swap=False, reset=True):
    sources, nodes = code_sources(codes, step_line, step_rising)
    model = " ".join(f"{key}={value:.10g}" for key, value in MODEL.items())
    states = " ".join(f"state{index}" for index in range(8))
    positive, negative = ("outn", "outp") if swap else ("outp", "outn")
    release = RESET_RELEASE - EDGE / 2
    reset_source = (f"Vrst rst 0 pwl(0 {VDD} {release:.6g} {VDD} {release + EDGE:.6g} 0)"
                    if reset else f"Vrst rst 0 {VDD}")
    if divider == "pair":
        dividers = (f"Xdiv2 {positive} {negative} rst ibias_div half_p half_n vdd 0 div2_beh "
                    f"delay={DIV2_DELAY} edge={EDGE}\n"
                    f"Xdiv16 half_p half_n rst fb fbb {states} vdd 0 div16_beh "
                    f"fb_delay={FB_DELAY} state_delay={STATE_DELAY} edge={EDGE}")
    elif divider == "div32":
        dividers = (f"Xdiv32 {positive} {negative} rst fb fbb {states} vdd 0 div32_beh "
                    f"div2_delay={DIV2_DELAY} fb_delay={FB_DELAY} state_delay={STATE_DELAY} edge={EDGE}")
    elif divider == "div16":
        dividers = (f"Xdiv16 {positive} {negative} rst fb fbb {states} vdd 0 div16_beh "
                    f"fb_delay={FB_DELAY} state_delay={STATE_DELAY} edge={EDGE}")
    else:
        raise ValueError(divider)
    return f"""behavioural DCO and divider edge timing
.include "{ROOT / 'behavioural' / 'dco_beh.sp'}"
.include "{ROOT / 'behavioural' / 'div_beh.sp'}"

Vdd vdd 0 {VDD}
{reset_source}
{sources}

Xdco outp outn ibias_dco tail0 tail1 tail2 tail3 tail4 tail5 {nodes} vdd 0 dco_beh {model}
{dividers}

.options method=trap
.tran {step:.6g} {STOP:.6g} 0 {step:.6g}

.control
set wr_singlescale
set wr_vecnames
run
let dco = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
rusage time
wrdata edges.txt dco common v(fb) v(fbb) {' '.join(f'v({name})' for name in states.split())}
.endc
.end
"""


def run(text, folder, osdi_path):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path}\n")
    (folder / "edges.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    log = done.stdout + done.stderr
    (folder / "edges.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|aborted|unable to|unknown|too small|couldn't", line, re.I)]
    output = folder / "edges.txt"
    if done.returncode != 0 or bad or not output.exists():
        raise SimulationError(f"ngspice failed (exit {done.returncode}): {bad[:3]}")
    data = np.loadtxt(output, skiprows=1)
    names = [name.lower() for name in output.read_text().split("\n", 1)[0].split()]
    if data.ndim != 2 or data.shape[0] < 100:
        raise SimulationError("ngspice wrote no waveform")
    analysis = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log)
    waves = {name: data[:, index] for index, name in enumerate(names)}
    waves["cpu"] = float(analysis.group(1)) if analysis else math.nan
    return waves


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    left, right = wave[index], wave[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def phase_at(time, step_frequency=0.0):
    """DCO phase in cycles. A code line ramp symmetric about CODE_STEP adds its
    frequency from the ramp's midpoint once the ramp is over."""
    return MODEL["phase0"] + FREQUENCY * time + step_frequency * np.maximum(time - CODE_STEP, 0.0)


def dco_edge(cycle, step_frequency=0.0):
    """Time of the rising crossing at which the phase reaches an integer."""
    before = (cycle - MODEL["phase0"]) / FREQUENCY
    if step_frequency == 0.0 or before <= CODE_STEP:
        return before
    return CODE_STEP + (cycle - phase_at(CODE_STEP)) / (FREQUENCY + step_frequency)


def first_cycle():
    """First DCO rising edge after reset release, away from the release."""
    cycle = math.ceil(phase_at(RESET_RELEASE))
    if dco_edge(cycle) - RESET_RELEASE < 40e-12 or RESET_RELEASE - dco_edge(cycle - 1) < 40e-12:
        raise ValueError("reset release too close to a DCO edge")
    return cycle


def check_swing(waves):
    """Differential peak and common mode of the DCO output."""
    peak = np.max(np.abs(waves["dco"]))
    common = waves["common"]
    if abs(peak - MODEL["amp"]) > 0.01 * MODEL["amp"]:
        raise TimingError(f"DCO differential peak {peak:.4f} V")
    if np.max(np.abs(common - VDD - MODEL["vcm_offset"])) > 1e-6:
        raise TimingError("DCO common mode is not vdd plus vcm_offset")
    return peak


def check_landing(waves):
    """Time from each DCO crossing to the first time point past it, read back
    from the sample through the output's tanh shape."""
    time, dco = waves["time"], waves["dco"]
    after = np.flatnonzero(np.sign(dco[1:]) != np.sign(dco[:-1])) + 1
    after = after[time[after] > 0.0]
    sharpness = MODEL["sharpness"]
    level = np.abs(dco[after]) / MODEL["amp"] * math.tanh(sharpness)
    angle = np.arcsin(np.clip(np.arctanh(level) / sharpness, 0.0, 1.0))
    past = angle / (2 * math.pi * FREQUENCY)
    if len(after) < 2 * REFERENCE_CYCLES * 32 or np.max(past) > MODEL["landing"] + 1e-15:
        raise TimingError(f"DCO crossing sampled {np.max(past) * 1e12:.3f} ps late")
    return np.max(past)


def check_fb(waves, latency, step_frequency=0.0):
    """fb and fbb edges against the known answer, and DCO cycles per fb period."""
    time = waves["time"]
    rises = crossings(time, waves["v(fb)"], VDD / 2)
    falls_b = crossings(time, waves["v(fbb)"], VDD / 2, rising=False)
    if len(rises) < REFERENCE_CYCLES + 1:
        raise TimingError(f"{len(rises)} fb rising edges, {REFERENCE_CYCLES + 1} needed")
    start = first_cycle()
    expected = np.array([dco_edge(start + 14 + 32 * k, step_frequency) for k in range(len(rises))]) + latency
    error = rises - expected
    worst = np.max(np.abs(error))
    if worst > TOLERANCE:
        raise TimingError(f"fb edge error {worst * 1e12:.3f} ps, worst at edge {np.argmax(np.abs(error))}")
    if len(falls_b) < len(rises) or np.max(np.abs(falls_b[:len(rises)] - rises)) > TOLERANCE:
        raise TimingError("fbb does not fall with fb")

    dco_rises = crossings(time, waves["dco"], 0.0)
    counts = [np.count_nonzero((dco_rises > a) & (dco_rises <= b)) for a, b in zip(rises[:-1], rises[1:])]
    if set(counts) != {32}:
        raise TimingError(f"DCO cycles per fb period {sorted(set(counts))}")
    return rises, worst


def check_states(waves, latency, rises):
    """Johnson codes in order, 16 a fb period, each bit edge on its 2.5 GHz clock."""
    time = waves["time"]
    bits = np.stack([waves[f"v(state{index})"] > VDD / 2 for index in range(8)])
    code = (bits * (1 << np.arange(8))[:, None]).sum(axis=0)
    change = np.flatnonzero(np.diff(code)) + 1
    sequence = [int(code[0])] + [int(code[index]) for index in change]
    expected = johnson_codes()
    if sequence != [expected[k % 16] for k in range(len(sequence))]:
        raise TimingError(f"state sequence {sequence[:20]} is not the Johnson count from zero")
    for a, b in zip(rises[:-1], rises[1:]):
        inside = np.count_nonzero((time[change] > a) & (time[change] <= b))
        if inside != 16:
            raise TimingError(f"{inside} state steps in one fb period")

    start = first_cycle()
    worst = 0.0
    for bit in range(8):
        wave = waves[f"v(state{bit})"]
        for rising, offset in ((True, bit), (False, bit + 8)):
            measured = crossings(time, wave, VDD / 2, rising)
            clocks = offset + 16 * np.arange(len(measured))
            expected = np.array([dco_edge(start + 2 * clock) for clock in clocks]) + latency
            worst = max(worst, np.max(np.abs(measured - expected)))
    if worst > TOLERANCE:
        raise TimingError(f"state edge error {worst * 1e12:.3f} ps")
    return worst


def period_change(rises):
    before = rises[rises < CODE_STEP - 1e-9]
    after = rises[rises > CODE_STEP + 7.4e-9]
    return np.mean(np.diff(after)) - np.mean(np.diff(before))


def check_period_change(rises, step_frequency):
    expected = 32 / (FREQUENCY + step_frequency) - 32 / FREQUENCY
    measured = period_change(rises)
    if abs(measured - expected) > 0.05 * abs(expected):
        raise TimingError(f"fb period change {measured * 1e12:.3f} ps, expected {expected * 1e12:.3f} ps")
    return measured, expected


def latency(divider, state=False):
    tail = STATE_DELAY if state else FB_DELAY
    return MODEL["landing"] + DIV2_DELAY + tail + (MARKER if divider == "pair" else 0.0)


# ----------------------------------------------------------------------------
# Known-answer cases
# ----------------------------------------------------------------------------

# 110 ps is the settling run's maximum step (benches/loop.py, SETTLE_STEP)
@pytest.mark.parametrize("divider", ["pair", "div32"])
@pytest.mark.parametrize("step", [4e-12, 1e-12, 110e-12])
def test_fixed_code(divider, step, osdi, tmp_path):
    waves = run(deck(divider, step), tmp_path, osdi)
    check_swing(waves)
    check_landing(waves)
    rises, worst_fb = check_fb(waves, latency(divider))
    worst_state = check_states(waves, latency(divider, state=True), rises)
    print(f"\n{divider} step_ps = {step * 1e12:g} fb_error_ps = {worst_fb * 1e12:.6f} "
          f"state_error_ps = {worst_state * 1e12:.6f} "
          f"rate_s_per_ns = {waves['cpu'] / (STOP * 1e9):.4f}")


@pytest.mark.parametrize("divider", ["pair", "div32"])
@pytest.mark.parametrize("step", [4e-12, 110e-12])
def test_code_step(divider, step, osdi, tmp_path):
    step_frequency = 8 * MODEL["sub_step"]
    waves = run(deck(divider, step, step_line="sub3"), tmp_path, osdi)
    rises, worst = check_fb(waves, latency(divider), step_frequency)
    measured, expected = check_period_change(rises, step_frequency)
    print(f"\n{divider} fb_error_ps = {worst * 1e12:.6f} period_change_ps = {measured * 1e12:.4f} "
          f"expected_ps = {expected * 1e12:.4f}")


# ----------------------------------------------------------------------------
# The checks reject a wrong chain
# ----------------------------------------------------------------------------

def test_rejects_falling_edge(osdi, tmp_path):
    waves = run(deck("pair", 4e-12, swap=True), tmp_path, osdi)
    with pytest.raises(TimingError, match="fb edge error"):
        check_fb(waves, latency("pair"))


def test_rejects_divide_by_16(osdi, tmp_path):
    waves = run(deck("div16", 4e-12), tmp_path, osdi)
    with pytest.raises(TimingError):
        check_fb(waves, latency("pair"))


def test_rejects_frequency_step(osdi, tmp_path):
    codes = dict(CODES, fine=CODES["fine"] + 1)
    waves = run(deck("pair", 4e-12, codes=codes), tmp_path, osdi)
    with pytest.raises(TimingError, match="fb edge error"):
        check_fb(waves, latency("pair"))


def test_rejects_swapped_sign(osdi, tmp_path):
    codes = dict(CODES, sub=CODES["sub"] + 8)
    step_frequency = 8 * MODEL["sub_step"]
    waves = run(deck("pair", 4e-12, codes=codes, step_line="sub3", step_rising=False), tmp_path, osdi)
    rises = crossings(waves["time"], waves["v(fb)"], VDD / 2)
    with pytest.raises(TimingError, match="period change"):
        check_period_change(rises, step_frequency)


# ----------------------------------------------------------------------------
# A broken run fails
# ----------------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(deck("pair", 4e-12), tmp_path, tmp_path / "nowhere" / "dco_beh.osdi")


def test_held_reset_fails(osdi, tmp_path):
    waves = run(deck("pair", 4e-12, reset=False), tmp_path, osdi)
    with pytest.raises(TimingError, match="fb rising edges"):
        check_fb(waves, latency("pair"))


# ----------------------------------------------------------------------------
# Phase steps of the loop decks
# ----------------------------------------------------------------------------

def phase_step_deck(phase_steps, cycles, frequency=FREQUENCY, survey=None):
    """The loop decks' reference and control script around the behavioural DCO
    at exactly 32 reference periods and div32_beh, so fb keeps each phase that
    a step gives it. The dividers are released just after a falling reference
    edge, as pll_core's restart flop releases them."""
    import sys
    sys.path.insert(0, str(ROOT))
    from hacpll import loopdeck

    stop = 160e-9
    model = dict(MODEL, f_base=frequency, coarse_step=0, coarse_curve=0, phase0=0.3)
    sources, nodes = code_sources({"coarse": 0, "fine": 0, "sub": 0, "prop": 0})
    probes = ["v(ref)", "v(fb)", "v(xcore.fbb)", "v(xcore.div_rst)"]
    return f"""loop deck phase steps
.include "{ROOT / 'behavioural' / 'dco_beh.sp'}"
.include "{ROOT / 'behavioural' / 'div_beh.sp'}"
.param vdd={VDD}

.subckt core ref fb outp outn vdd
{sources}
Xdco outp outn ibias tail0 tail1 tail2 tail3 tail4 tail5 {nodes} vdd 0 dco_beh
+ {" ".join(f"{key}={value:.10g}" for key, value in model.items())}
Vrst div_rst 0 pwl(0 {VDD} 9.86n {VDD} 9.89n 0)
Xdiv outp outn div_rst fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 div32_beh
+ div2_delay={DIV2_DELAY} fb_delay={FB_DELAY} state_delay={STATE_DELAY} edge={EDGE}
.ends core

Vdd vdd 0 {VDD}
{loopdeck.reference(stop)}
Rbuf ref_in ref 100
Cref ref 0 20f
Vdec dec 0 0
xcore ref fb outp outn vdd core

.control
{loopdeck.control("steps", probes, stop, 4e-12, phase_steps, cycles, survey=survey)}
.endc
.end
""", probes


def run_steps(text, probes, folder, osdi_path):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path}\n")
    (folder / "steps.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "steps.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "steps.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|aborted|unable to|too small", line, re.I)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed (exit {done.returncode}): {bad[:3]}")
    import sys
    sys.path.insert(0, str(ROOT))
    from hacpll import loopdeck, measure
    return measure.read_wrdata(folder / "steps.txt", probes), loopdeck


def test_phase_steps_land_on_their_targets(osdi, tmp_path):
    from hacpll.loopdeck import PhaseStep
    steps = [PhaseStep(0, move=-0.8e-9), PhaseStep(1, target=12e-12), PhaseStep(3, target=-25e-12)]
    text, probes = phase_step_deck(steps, 5)
    trace, loopdeck = run_steps(text, probes, tmp_path, osdi)
    release, ref, fb = loopdeck.edges(trace)
    _, errors = loopdeck.phase_errors(trace, 1)

    # edge 1 is moved clear of fb on the early side, then each target holds
    assert errors[0] > 0.5e-9
    assert errors[1:3] == pytest.approx([12e-12] * 2, abs=TOLERANCE)
    assert errors[3:] == pytest.approx([-25e-12] * (len(errors) - 3), abs=TOLERANCE)

    # the fast reset clock is laid on the 156.25 MHz grid from the release on
    assert ref[0] - release == pytest.approx(3.2e-9 - 0.8e-9, abs=0.2e-9)
    assert np.diff(ref[3:]) == pytest.approx(np.full(len(ref) - 4, 6.4e-9), abs=0.05e-12)

    # the run ends just after edge 3 + 5
    assert len(errors) == 8


def test_phase_steps_reject_a_wrong_target(osdi, tmp_path):
    from hacpll.loopdeck import PhaseStep
    text, probes = phase_step_deck([PhaseStep(1, target=40e-12)], 3)
    trace, loopdeck = run_steps(text, probes, tmp_path, osdi)
    _, errors = loopdeck.phase_errors(trace, 2)
    loopdeck.check_step(errors[0], 40e-12, 0.3e-12, "steps")
    with pytest.raises(loopdeck.spice.SimulationError, match="phase step reached"):
        loopdeck.check_step(errors[0], -40e-12, 5e-12, "steps")


def test_survey_locks_the_reference_to_the_dco(osdi, tmp_path):
    from hacpll.loopdeck import PhaseStep, Survey
    frequency = FREQUENCY + 3.1e6
    steps = [PhaseStep(0, move=-0.8e-9), PhaseStep(1, target=10e-12)]
    survey = Survey(0.25e-9, 1.8e-9, 4, 0.0, 0.4e6)
    text, probes = phase_step_deck(steps, 6, frequency=frequency, survey=survey)
    trace, loopdeck = run_steps(text, probes, tmp_path, osdi)
    printed = loopdeck.spice.values((tmp_path / "steps.log").read_text())
    release, ref, fb = loopdeck.edges(trace)
    _, errors = loopdeck.phase_errors(trace, 2)

    # the survey reads the DCO, and the reference runs at its 32nd part
    assert FREQUENCY + printed["survey_dco_offset_mhz"] * 1e6 == pytest.approx(frequency, abs=50e3)
    assert printed["survey_units"] == 0
    assert np.diff(ref[1:]) == pytest.approx(np.full(len(ref) - 2, 32 / frequency), abs=0.1e-12)

    # so fb holds the phase that the step gave it, within the survey's error
    assert errors == pytest.approx([10e-12] * len(errors), abs=0.5e-12)


def test_survey_moves_the_reference_to_the_mean_of_the_gear(osdi, tmp_path):
    from hacpll.loopdeck import PhaseStep, Survey
    unit = 0.4e6
    steps = [PhaseStep(0, move=-0.8e-9), PhaseStep(1, target=0.0)]
    text, probes = phase_step_deck(steps, 6, survey=Survey(0.25e-9, 1.8e-9, 4, 2.0, unit))
    trace, loopdeck = run_steps(text, probes, tmp_path, osdi)
    release, ref, fb = loopdeck.edges(trace)
    _, errors = loopdeck.phase_errors(trace, 2)

    # dec is low, so the lock sits two units above the surveyed DCO, and fb falls behind
    period = 32 / (FREQUENCY + 2 * unit)
    assert np.diff(ref[1:]) == pytest.approx(np.full(len(ref) - 2, period), abs=0.1e-12)
    assert np.diff(errors) == pytest.approx(np.full(len(errors) - 1, 32 / FREQUENCY - period), abs=0.1e-12)


def test_loop_run_refuses_logic_outside_its_folder(tmp_path, monkeypatch):
    import sys
    sys.path.insert(0, str(ROOT))
    from hacpll import loopdeck, spice

    (tmp_path / "run").mkdir()
    (tmp_path / "ctrl_lock.vvp").write_text("")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(spice.SimulationError, match="not in the run folder"):
        loopdeck.run_loop("lock", "ctrl_lock.vvp", {}, 1e-9, 4e-12, ["v(ref)"], [])

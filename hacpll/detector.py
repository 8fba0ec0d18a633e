# ============================================================================
# hacpll/detector.py   bbpd offset for one mismatch seed
# ============================================================================
"""Offset of the bang-bang detector in the drive of pll_core, for the model bench.

The deck copies what pll_core puts around the detector: the detector's own
reference buffer (sg13g2_buf_2) on a ref net with its 4 fF wire, the second
buffer with its 10 fF wire that clocks the control-clock flop and the
inverter of the dec_d and restart flops, and a copy of div16_tspc's last
stage with its loads on qb7 and of its fb and fbb drivers, with their 4 fF
wires. The ref edge is its
vdd/2 crossing and the fb edge is where fb crosses fbb, as the loop benches
take them, so the offset returned is the zero that a loop run sees.

The search is a bisection in one ngspice session. A first short run measures
the skew from the sources to the pins. Each trial is then a run of one
reference edge, from an operating point with the SR latch held early by .ic
and the sampler fully precharged, as it is after the 3.2 ns low half of the
reference in the loop. The trial reads the latch 0.6 ns after the edge,
because the retiming flop only copies it, and a trial whose latch is not
early before the edge fails the search. The fb edge is moved by alter,
because a reset loads the models again. The first two trials check that -50
and +50 ps read early and late, and eleven halvings bring the bracket to
0.05 ps. The offset is the midpoint of the closest early and late trials, as
pin delays. Near the flip the decision carries about 0.1 ps of numerical
noise from the time step, so an early trial may lie a little above a late
one; up to TIE_PS of such overlap is taken as the flip's own spread and its
midpoint returned. At typical, with mismatch seeds 1, 2, 3 and 10, these
trials gave the offset of two-edge trials (a first edge with fb 200 ps
early, then the trial edge 1.6 ns later) within 0.04 ps, and within 0.31 ps
at seed 3, whose flip carries 0.13 ps of that noise, at half the CPU time.
In the drive with div16_tspc's last stage, nominal, this search read 4.37,
5.97 and 2.45 ps at typical, slow and fast, against 4.36, 5.41 and 2.49 ps
from the bbpd bench's steady 6.4 ns cycles, so at slow the two differ by
0.56 ps.

noise_ps estimates the detector's random timing noise from .noise at the
switching points. The pins are tied to one noiseless DC source, set so that
the last buffer stage sits at vdd/2, which holds every buffer stage at its
switching point, and then so that x1 of the sampler sits at vdd/2. For each
node the output noise of the stage's own devices is read above its pole,
where it falls as 1/f^2, and S(f) (2 pi f)^2 gives the noise current over the
node capacitance squared, g = Si/C^2. Integrated over the node's transition
(t = vdd/slope, from one edge in the drive of pll_core), the node collects a
noise voltage of variance g t / 2, and dividing by the slope gives its timing
noise. The sum over the four stages of both buffers and the two x nodes of
the sampler is the estimate. It ignores the noise of the sources driving the
pins and the correlation between nodes, and it is an estimate, not a
simulation of noise in the time domain.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from hacpll import spice

SEARCH_PS  = 50.0
HALVINGS   = 11
PERIOD     = 1.6e-9
READ       = 0.6e-9
LEAD       = 0.1e-9
TIE_PS     = 0.25
STEP       = 10e-12

STAGES     = ("1", "2", "3", "i")
SAMPLER    = (("xm1", "n"), ("xm2", "n"), ("xm3", "n"), ("xm4", "n"), ("xm5", "p"), ("xm6", "p"),
              ("xtr", "n"), ("xtf", "n"), ("xp1a", "p"), ("xp1b", "p"), ("xp2a", "p"), ("xp2b", "p"),
              ("xp3a", "p"), ("xp3b", "p"), ("xp4a", "p"), ("xp4b", "p"))
CAPACITIVE = (2e10, 1e11)

MOS_LIB = re.compile(r"^(\s*\.lib\s+\S+\s+)(mos_\w+?)(\s*)$", re.I)
SEED    = re.compile(r"^\s*\.option\s+seed\s*=\s*\S+\s*$", re.I)
TRIAL   = re.compile(r"^trial\s+([-+0-9.eE]+)\s+([01])\s+([01])\s*$", re.M)


class DetectorError(spice.SimulationError):
    pass


# ============================================================================
# Header
# ============================================================================

def mismatch_header(text, seed):
    """The corner's header with its mos sections swapped for the kit's _mismatch
    sections and its seed line set to seed. None keeps the header as given."""
    if seed is None:
        return text
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise DetectorError(f"mismatch seed {seed!r}: a positive integer")
    lines, mos, seeds = [], 0, 0
    for line in text.splitlines():
        match = MOS_LIB.match(line)
        if match:
            if match[2].lower().endswith(("_mismatch", "_stat")):
                raise DetectorError(f"header already holds a statistical section: {line.strip()}")
            line = f"{match[1]}{match[2]}_mismatch"
            mos += 1
        elif SEED.match(line):
            line = f".option seed={seed}"
            seeds += 1
        lines.append(line)
    if not mos:
        raise DetectorError("header has no mos section to take the mismatch seed")
    if seeds != 1:
        raise DetectorError(f"header has {seeds} '.option seed' lines, not one")
    return "\n".join(lines) + "\n"


# ============================================================================
# Flip point
# ============================================================================

def flip_point(trials):
    """Pin delay (ps) at which the decision turns from early to late.

    trials holds (pin delay in ps, True for a late decision). The answer is
    the midpoint of the closest early and late trials across the flip. Early
    trials up to TIE_PS above a late one are the flip's numerical spread, and
    the midpoint of the overlap is returned; more fails."""
    trials = [(float(delay), bool(late)) for delay, late in trials]
    early = [delay for delay, late in trials if not late]
    late = [delay for delay, late in trials if late]
    if not early or not late:
        raise DetectorError(f"no flip: {len(early)} early and {len(late)} late trials")
    below, above = max(early), min(late)
    if below - above > TIE_PS:
        raise DetectorError(f"decisions out of order: early at {below} ps and late at {above} ps")
    return (below + above) / 2


def read_trials(text):
    """The (pin delay ps, late) pairs that the search deck printed, in order. A trial
    whose latch was not early before its edge fails."""
    found = TRIAL.findall(text)
    if len(found) != HALVINGS + 2:
        raise DetectorError(f"search printed {len(found)} trials, not {HALVINGS + 2}")
    unheld = [delay for delay, _, held in found if held != "1"]
    if unheld:
        raise DetectorError(f"latch not early before the edge in the trials at {', '.join(unheld)} ps")
    return [(float(delay), flag == "1") for delay, flag, _ in found]


# ============================================================================
# Deck
# ============================================================================

SOURCES = """\
.param period = {period}
.param half   = {{period/2}}
.param tedge  = 40p
.param te     = 20p
.param t0     = 0.3n
.param skew   = 0
.param d0     = 0
.param d1     = 0
.csparam vdd  = {{vdd}}

Vsup    vdd      0  {{vdd}}

* ref nets of pll_core: the detector's own buffer, and the glue's
Vref    ref_src  0  PULSE(0 {{vdd}} {{t0-te}} {{tedge}} {{tedge}} {{half-tedge}} {{period}})
Xrefbuf ref      ref_src  vdd  0  sg13g2_buf_2
Xgluebuf ref_glue ref_src vdd  0  sg13g2_buf_2
Xrefinv refb     ref_glue vdd  0  sg13g2_inv_1
Xctrlff ctl      ctl_n    ref_glue ctl_n  vdd  vdd  0  sg13g2_dfrbp_1
Xdecdff dec_d    dec_d_n  refb dec    vdd  vdd  0  sg13g2_dfrbp_1
Xrstff  rst      rst_n    refb 0      vdd  vdd  0  sg13g2_dfrbp_1
cw_ref  ref      0  4f
cw_glue ref_glue 0  10f
cw_dec  dec      0  6f

* fb and fbb from a copy of div16_tspc's last stage and fb drivers. The source
* stands for the divider's clock at XM710; b7 is high through an fb rise, so
* XM711 is held on and XM709 takes the source for the fall. qb7 carries its
* loads in stage 0 and the state7 buffer. An inverter in place of this stage
* put the zero 1.9 ps early at typical.
{fb_source}XM709   qb7    fb_src  vdd    vdd sg13_lv_pmos w=4u    l=0.13u ng=2  ad=0.6p   as=1.2p   pd=4.6u   ps=9.2u
XM710   qb7    fb_src  g7     0   sg13_lv_nmos w=2.4u  l=0.13u ng=2  ad=0.36p  as=0.72p  pd=3u     ps=6u
XM711   g7     vdd     0      0   sg13_lv_nmos w=2.4u  l=0.13u ng=2  ad=0.36p  as=0.72p  pd=3u     ps=6u
XM001   p0     qb7     vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM003   a0     qb7     0      0   sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM714   state7 qb7     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM715   state7 qb7     0      0   sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xpin7   state7_pin state7 vdd 0 sg13g2_buf_1
cw_st7  state7   0  6f
XMB1    fbbi   qb7     vdd    vdd sg13_lv_pmos w=2.02u l=0.13u ng=1  ad=0.687p as=0.687p pd=4.72u  ps=4.72u
XMB2    fbbi   qb7     0      0   sg13_lv_nmos w=1.01u l=0.13u ng=1  ad=0.343p as=0.343p pd=2.7u   ps=2.7u
XMB3    qb7    vdd     fbi    0   sg13_lv_nmos w=0.75u l=0.13u ng=1  ad=0.255p as=0.255p pd=2.18u  ps=2.18u
XMB4    qb7    0       fbi    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMB5    fbi    fbbi    vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMB6    fbi    fbbi    0      0   sg13_lv_nmos w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMB7    fbbi   fbi     vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMB8    fbbi   fbi     0      0   sg13_lv_nmos w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMB9    fb     fbi     vdd    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.45p  as=0.9p   pd=3.6u   ps=7.2u
XMB10   fb     fbi     0      0   sg13_lv_nmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMB11   fbb    fbbi    vdd    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.45p  as=0.9p   pd=3.6u   ps=7.2u
XMB12   fbb    fbbi    0      0   sg13_lv_nmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
cw_fbi  fbi      0  1f
cw_fbbi fbbi     0  1f
cw_fb   fb       0  4f
cw_fbb  fbb      0  4f

Xdut    ref  fb  fbb  dec  decb  vdd  0  bbpd
"""

FB_EDGES = """\
.param ra = {t0+d0-skew}
.param rb = {t0+period+d1-skew}
Vfb     fb_src   0  PWL(0 0 {ra-te} 0 {ra+te} {vdd} {ra+half-te} {vdd} {ra+half+te} 0
+ {rb-te} 0 {rb+te} {vdd} {rb+half-te} {vdd} {rb+half+te} 0)
"""

# one fb edge, moved by alter so that a trial needs no reset, which would
# load the models again
FB_EDGE = """\
Vfb     fb_src   0  PULSE(0 {vdd} {t0-te} {tedge} {tedge} {half-tedge} 1)
"""

SEARCH = """\
.ic v(xdut.late)=0 v(xdut.early)={{vdd}}
.control
set num_threads=1
let vth = vdd/2
let high = vdd

tran 1p {cal_stop} 0 {step}
meas tran cal_ref when v(ref)=vth rise=1
meas tran cal_fb  when v(fb)=v(fbb) rise=1
let origin = {t0} - {te} - (cal_fb - cal_ref)
set origin = "$&origin"

set lo = -{search}
set hi = {search}
set stage = 0
repeat {trials}
  if $stage eq 0
    set trial = $lo
  else
    if $stage eq 1
      set trial = $hi
    else
      let mid = ($lo + $hi)/2
      set trial = "$&mid"
    end
  end
  let start = $origin + $trial*1e-12
  alter @vfb[pulse] = [ 0 $&high $&start {tedge} {tedge} {width} 1 ]
  tran 1p {trial_stop} 0 {step}
  meas tran tr when v(ref)=vth rise=1
  meas tran tx when v(fb)=v(fbb) rise=1
  let tbefore = tr - {lead}
  let tread = tr + {read}
  meas tran vbefore find v(xdut.late) at=$&tbefore
  meas tran vlate find v(xdut.late) at=$&tread
  let pin_ps = (tx - tr)*1e12
  let held = vbefore lt vth
  let late = vlate gt vth
  echo trial $&pin_ps $&late $&held
  if vlate gt vth
    set hi = $trial
  else
    set lo = $trial
  end
  let next = $stage + 1
  set stage = "$&next"
end
.endc
"""


def offset_deck(header_path, netlist_path):
    """The search deck: header, cell netlist, kit cells, sources and search."""
    stop = 0.3e-9 + READ + 0.15e-9
    body = SOURCES.format(period=PERIOD, fb_source=FB_EDGE) + SEARCH.format(
        cal_stop=0.3e-9 + 0.3e-9, trial_stop=stop, step=STEP, read=READ, lead=LEAD, search=SEARCH_PS,
        trials=HALVINGS + 2, t0=0.3e-9, te=20e-12, tedge=40e-12, width=PERIOD / 2 - 40e-12, period=PERIOD)
    includes = [f'.include "{header_path}"', f'.include "{netlist_path}"', f'.include "{spice.stdcells()}"']
    return "bbpd offset search in the drive of pll_core\n" + "\n".join(includes) + "\n" + body + ".end\n"


# ============================================================================
# Runs
# ============================================================================

def run_deck(folder, name, text):
    """Run one deck in folder and return its log. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = spice.ngspice(deck)
    except spice.SimulationError as error:
        raise DetectorError(str(error)) from error
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if spice.ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise DetectorError(f"{deck}: ngspice failed (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def offset_ps(folder, header_text, netlist_path, seed):
    """Detector offset in ps for one mismatch seed (None: no mismatch), positive
    when the decision flips with fb late."""
    folder = Path(folder)
    netlist = Path(netlist_path)
    if not netlist.is_file():
        raise DetectorError(f"cell netlist {netlist} is not there")
    tag = "nominal" if seed is None else f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"header_{tag}.spice"
    header.write_text(mismatch_header(header_text, seed))
    log = run_deck(folder, f"offset_{tag}", offset_deck(header.resolve(), netlist.resolve()))
    return flip_point(read_trials(log))


# ============================================================================
# Timing noise estimate
# ============================================================================

def device_vector(device, kind):
    return f"onoise_n.xdut.{device}.nsg13_lv_{kind}mos"


def stage_devices(side, stage):
    return [(f"x{side}{'4' if stage == 'i' else stage}{kind}", kind) for kind in ("n", "p")]


def noise_targets():
    """Node of each .noise run, the devices whose noise is its own, and its bias."""
    targets = [(f"r{stage}", stage_devices("r", stage), "ri") for stage in STAGES]
    targets.append(("x1", list(SAMPLER), "x1"))
    return targets


NOISE_DECK = """\
bbpd noise at the switching points
{includes}
.csparam vdd = {{vdd}}
Vsup  vdd  0  {{vdd}}
Vpin  pin  0  DC 0.6 AC 1
Xdut  pin  pin  pin  dec  decb  vdd  0  bbpd
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vth = vdd/2
{runs}
.endc
.end
"""

BIAS = """\
dc vpin 0.2 1.0 2m
meas dc coarse_{bias} when v(xdut.{bias})=vth
let lo = coarse_{bias} - 4e-3
let hi = coarse_{bias} + 4e-3
dc vpin $&lo $&hi 10u
meas dc bias_{bias} when v(xdut.{bias})=vth
alter vpin dc = $&bias_{bias}
"""

RUN = """\
noise v(xdut.{node}) vpin dec 10 {start} {stop} 1
setplot previous
wrdata noise_{node}.txt {vectors}
"""


def noise_deck(header_path, netlist_path):
    includes = "\n".join([f'.include "{header_path}"', f'.include "{netlist_path}"',
                          f'.include "{spice.stdcells()}"'])
    runs, biased = [], None
    for node, devices, bias in noise_targets():
        if bias != biased:
            runs.append(BIAS.format(bias=bias))
            biased = bias
        vectors = " ".join(device_vector(device, kind) for device, kind in devices)
        runs.append(RUN.format(node=node, start=CAPACITIVE[0], stop=CAPACITIVE[1], vectors=vectors))
    return NOISE_DECK.format(includes=includes, runs="".join(runs))


SLOPES = """\
.control
set num_threads=1
let edge_lo = 0.4*vdd
let edge_hi = 0.6*vdd
tran 1p {stop} 0 {step}
{measures}
.endc
"""


def slope_nodes():
    """Node and edge of each noise node at the second ref and fb edge; the slope is
    taken between 0.4 and 0.6 vdd."""
    nodes = []
    for side in ("r", "f"):
        for index, stage in enumerate(STAGES):
            edge = "fall" if index % 2 == 0 else "rise"
            nodes.append((f"{side}{stage}", edge))
    nodes += [("x1", "fall"), ("x2", "fall")]
    return nodes


def slope_deck(header_path, netlist_path):
    measures = []
    for node, edge in slope_nodes():
        measures += [f"meas tran low_{node} when v(xdut.{node})=$&edge_lo {edge}=2",
                     f"meas tran high_{node} when v(xdut.{node})=$&edge_hi {edge}=2",
                     f"let slope_{node} = (edge_hi - edge_lo)/abs(high_{node} - low_{node})",
                     f"echo slope_{node} = $&slope_{node}"]
    measures = "\n".join(measures)
    body = SOURCES.format(period=PERIOD, fb_source=FB_EDGES) + SLOPES.format(stop=0.3e-9 + PERIOD + READ, step=STEP,
                                                         measures=measures)
    includes = [f'.include "{header_path}"', f'.include "{netlist_path}"', f'.include "{spice.stdcells()}"']
    return "bbpd edge slopes in the drive of pll_core\n" + "\n".join(includes) + "\n" + body + ".end\n"


def read_spectra(path, names):
    """Frequency and each named noise spectrum of a wrdata file (single scale, with names)."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DetectorError(f"{path}: cannot read noise spectra ({error.strerror})") from error
    want = ["frequency"] + [name.lower() for name in names]
    if not lines or [word.lower() for word in lines[0].split()] != want:
        raise DetectorError(f"{path}: header does not name {want}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise DetectorError(f"{path}: unreadable numbers ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != len(want) or not np.all(np.isfinite(data)):
        raise DetectorError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not {len(want)}")
    return data[:, 0], data[:, 1:]


def current_over_capacitance(frequency, spectra, spread=2.0):
    """Si/C^2 of a node from its own output noise spectra (V/rtHz) above its pole.

    The spectra add in power, and S(f) (2 pi f)^2 must stay within spread over
    the band, or the node is not capacitive there and the estimate is refused.
    The value is the median over the band."""
    power = np.sum(np.asarray(spectra, dtype=float) ** 2, axis=1) * (2 * np.pi * np.asarray(frequency)) ** 2
    if np.any(power <= 0):
        raise DetectorError("noise spectrum with a zero or negative point")
    if power.max() > spread * power.min():
        raise DetectorError(f"noise not capacitive over the band: S(2 pi f)^2 from {power.min():.3g} "
                            f"to {power.max():.3g} V^2/s")
    return float(np.median(power))


def timing_noise(g, slope, vdd):
    """rms timing noise (s) of a node collecting Si/C^2 = g over its transition."""
    slope = abs(slope)
    if not (g > 0 and slope > 0 and vdd > 0):
        raise DetectorError(f"timing noise needs positive g, slope and vdd: {g}, {slope}, {vdd}")
    return math.sqrt(g * (vdd / slope) / 2) / slope


def header_vdd(header_text):
    """The supply that a corner's header sets with '.param vdd'."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header_text, re.M | re.I)
    if not match:
        raise DetectorError("header sets no vdd")
    return float(match[1])


def noise_ps(folder, header_text, netlist_path):
    """Estimated rms random timing noise of the detector in ps, referred to its pins."""
    folder = Path(folder)
    netlist = Path(netlist_path)
    if not netlist.is_file():
        raise DetectorError(f"cell netlist {netlist} is not there")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header_noise.spice"
    header.write_text(header_text)
    vdd = header_vdd(header_text)

    log = run_deck(folder, "slopes", slope_deck(header.resolve(), netlist.resolve()))
    measured = spice.values(log)
    slopes = {}
    for node, _ in slope_nodes():
        if f"slope_{node}" not in measured:
            raise DetectorError(f"no slope measured at {node}")
        slopes[node] = measured[f"slope_{node}"]

    run_deck(folder, "noise", noise_deck(header.resolve(), netlist.resolve()))
    variance = 0.0
    for node, devices, _ in noise_targets():
        names = [device_vector(device, kind) for device, kind in devices]
        frequency, spectra = read_spectra(folder / f"noise_{node}.txt", names)
        # The x node also sees the latch through its cascode, so its noise rises
        # above 1/f^2 at the hot corner; it is held to 4:1 and is the least
        # certain part of the estimate.
        g = current_over_capacitance(frequency, spectra, 4.0 if node == "x1" else 2.0)
        if node == "x1":
            variance += timing_noise(g, slopes["x1"], vdd) ** 2 + timing_noise(g, slopes["x2"], vdd) ** 2
        else:
            variance += timing_noise(g, slopes[node], vdd) ** 2
            variance += timing_noise(g, slopes["f" + node[1:]], vdd) ** 2
    return math.sqrt(variance) * 1e12


# ============================================================================
# Noise figure after a bbpd bench run
# ============================================================================

def run_header(deck):
    """The header that signoff put above the cells in a bench run's deck."""
    lines = Path(deck).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.strip().lower() == ".include cells.spice":
            if index == 0:
                break
            return "\n".join(lines[:index]) + "\n"
    raise DetectorError(f"{deck}: no '.include cells.spice' line below a header")


def main():
    """Print noise_ps for the corner of the bbpd bench run in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DetectorError("SIGNOFF_DIR unset: run as the post script of the bbpd bench")
    folder = Path(folder)
    value = noise_ps(folder / "noise", run_header(folder / "run.sp"), folder / "cells.spice")
    print(f"noise_ps = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (DetectorError, spice.SimulationError, OSError) as error:
        raise SystemExit(f"bbpd noise: {error}")

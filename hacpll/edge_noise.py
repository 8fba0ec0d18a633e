# ============================================================================
# hacpll/edge_noise.py   timing noise of the divider and clock buffer edges
# ============================================================================
"""Random timing noise of the fb edge (div2_cml and div16_tspc) and of the
clk_out edge (clkbuf), estimated as the detector's noise_ps estimates its own.

ngspice has no periodic noise analysis and its devices are silent in
transient, so this is an estimate from device noise at frozen points of the
cycle, not a simulation of noise. A first deck drives the blocks as their
benches do (a differential sine about vdd behind 30 ohm a side, the bias
block's 50 uA, the dividers released from reset, div16_tspc and the 50 fF
lane load as the loads) and records every net. The output edge is found, and
from it back along the edge's path, each switching crossing that led to it.
At each crossing the slope is read between 40 and 60 % of the signal's swing.

A second deck freezes the blocks at each crossing. Every net is held at its
value at that instant, AC-coupled nets included, through a noiseless
1 mohm resistor from a noiseless source. The net whose noise is read is held
instead by a noiseless current, the one that the resistor delivered, so it
sits at its crossing voltage with its own impedance. The .noise output there
holds only the noise of the devices on that net. Fitted from 1 to 100 GHz
(node_noise), it gives the noise current over the net's capacitance
squared, g = Si/C^2, and the net's time constant tau with its neighbours
held. Over the transition t (swing over slope) a bare capacitance collects
a noise variance g t / 2, as the detector's estimate takes it, and a net of
time constant tau collects g tau / 4 (1 - exp(-2 t / tau)). The second
matters at the high-impedance nets: at div16_tspc's input stage (tau about
160 ps, t about 80 ps) the first read 150 fs and the second 119 fs. The
detector's timing_noise then divides the noise voltage by the slope. A
differential crossing takes the noise of both nets against the slope of
their difference. The branches into the fb and fbb drivers move the fb/fbb
crossing by their side's share of the two slopes.

The parts add in power. The estimate leaves out the correlation between
nets, the flat voltage noise of gate, junction and plate resistances (see
node_noise), flicker noise (the fit starts at 1 GHz), the supply and the
bias currents, and the noise of the tank, which is the DCO's own.
"""

import argparse
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hacpll import measure, spice, trip
from hacpll.detector import DetectorError, header_vdd, read_spectra, run_deck, timing_noise


STEP          = 1e-12
HOLD_MISS     = 1e-3             # V, largest miss of a net held by its current
FIT_MISS      = 0.05             # largest relative miss of the noise fit
CURRENT_SHARE = 0.1              # least share of the current part at the sweep's start
NOISE_BAND    = (1e9, 1e11)      # Hz, the .noise sweep
NOISE_POINTS  = 10               # a decade
SLOPE_BAND    = 0.1              # of the swing, either side of the crossing
EDGE_RATE     = 5.0e9            # rising clk_out edges a second
BAND          = (10e3, 40e6)     # random jitter band


class EdgeNoiseError(DetectorError):
    pass


# ============================================================================
# Blocks and their edge paths
# ============================================================================

@dataclass(frozen=True)
class Crossing:
    name:  str
    nets:  tuple                 # one net, or the two nets of a differential pair
    edge:  str
    after: str = None            # the crossing this one leads, None for the output
    joins: tuple = ()            # a branch: its own side and the other side of the output pair


@dataclass(frozen=True)
class Block:
    name:   str
    cells:  tuple
    deck:   str
    path:   tuple
    stop:   float
    window: float                # one period of the output, for levels and swings


DIVIDER_DECK = """\
.param fin   = 5e9
.param rtank = 30
.param trel  = 1.5n

vdiv2   vdd2   0  {vdd}
vdiv16  vdd16  0  {vdd}

* tank drive
vtp     tankp  0  sin({vdd} { vin/2} {fin})
vtn     tankn  0  sin({vdd} {-vin/2} {fin})
rtp     tankp  inp  {rtank}
rtn     tankn  inn  {rtank}
ibias   vdd2   ibias  50u

* reset from a logic buffer
vrst    rstsrc 0  pwl(0 {vdd} {trel} {vdd} {trel+30p} 0)
rrst    rstsrc rst  500

* dividers and their loads
xdiv2   inp inn rst ibias d2p d2n vdd2 0 div2_cml
xdiv16  d2p d2n rst fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vdd16 0 div16_tspc
cs0     s0   0  10f
cs1     s1   0  10f
cs2     s2   0  10f
cs3     s3   0  10f
cs4     s4   0  10f
cs5     s5   0  10f
cs6     s6   0  10f
cs7     s7   0  10f
cfb     fb   0  10f
cfbb    fbb  0  10f
"""

CLKBUF_DECK = """\
.param freq  = 5e9
.param rtank = 30

vsup    vdd_dut  0  {vdd}

* tank drive
vtp     tank_p  0  sin({vdd} {vin/2} {freq} 0 0 0)
vtn     tank_n  0  sin({vdd} {vin/2} {freq} 0 0 180)
rtp     tank_p  inp  {rtank}
rtn     tank_n  inn  {rtank}

* buffer and the lane clock driver's input
xbuf    inp  inn  out  vdd_dut  0  clkbuf
cload   out  0  50f
"""

# fb rises where fb crosses fbb, as the detector takes it
DIVIDERS = Block(
    name="dividers", cells=("div2_cml", "div16_tspc"), deck=DIVIDER_DECK, stop=12e-9, window=6.4e-9,
    path=(
        Crossing("div2_clock",  ("xdiv2.ckp", "xdiv2.ckn"), "rise", "div2_out"),
        Crossing("div2_out",    ("d2p", "d2n"),             "rise", "div16_amp"),
        Crossing("div16_amp",   ("xdiv16.amp",),            "rise", "div16_ckb"),
        Crossing("div16_ckb",   ("xdiv16.ckb",),            "fall", "div16_clk"),
        Crossing("div16_clk",   ("xdiv16.clk",),            "rise", "div16_qb7"),
        Crossing("div16_qb7",   ("xdiv16.qb7",),            "fall", "fb"),
        Crossing("div16_fbi",   ("xdiv16.fbi",),            "fall", "fb", joins=("fb", "fbb")),
        Crossing("div16_fbbi",  ("xdiv16.fbbi",),           "rise", "fb", joins=("fbb", "fb")),
        Crossing("fb",          ("fb", "fbb"),              "rise"),
    ))

CLKBUF = Block(
    name="clkbuf", cells=("clkbuf",), deck=CLKBUF_DECK, stop=12e-9, window=1e-9,
    path=(
        Crossing("clkbuf_gate",  ("xbuf.gp", "xbuf.gn"),    "rise", "clkbuf_pair"),
        Crossing("clkbuf_pair",  ("xbuf.ap", "xbuf.an"),    "rise", "clkbuf_m"),
        Crossing("clkbuf_m",     ("xbuf.m",),               "fall", "clkbuf_y1"),
        Crossing("clkbuf_x",     ("xbuf.x",),               "fall", "clkbuf_y1"),
        Crossing("clkbuf_y1",    ("xbuf.y1",),              "rise", "clkbuf_y2"),
        Crossing("clkbuf_y2",    ("xbuf.y2",),              "fall", "clkbuf_y3"),
        Crossing("clkbuf_y3",    ("xbuf.y3",),              "rise", "clkbuf_y4"),
        Crossing("clkbuf_y4",    ("xbuf.y4",),              "fall", "clk_out"),
        Crossing("clk_out",      ("out",),                  "rise"),
    ))

BLOCKS = {block.name: block for block in (DIVIDERS, CLKBUF)}


# ============================================================================
# Netlist
# ============================================================================

def _joined(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip().lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subckt_nets(text, name):
    """Ports and inner nets of one subcircuit, or None where text does not define it."""
    inside, ports, nets = False, None, []
    for line in _joined(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0].startswith(".ends"):
            inner = sorted(set(nets) - set(ports) - {"0"})
            return ports, inner
        elif inside:
            plain = [word for word in words[1:] if "=" not in word]
            if words[0][0] == "x":
                nets += plain[:-1]
            elif words[0][0] in "rcl":
                nets += plain[:2]
            else:
                raise EdgeNoiseError(f"{name}: device {words[0]} of a kind this estimate does not read")
    return None


def cell_sources(netlist_path, cells):
    """Nets of each cell, from the cell netlist that signoff gave the bench.

    A cell that the netlist lacks is an error: the bench must list it, so
    that its netlist (schematic or extracted) is signoff's own."""
    text = Path(netlist_path).read_text()
    found = {}
    for cell in cells:
        nets = subckt_nets(text, cell)
        if nets is None:
            raise EdgeNoiseError(f"{cell} is not in {netlist_path}: list it among the bench's cells")
        found[cell] = nets
    return found, []


def held_nets(block, nets):
    """Every net of the deck's block instances but the supplies: top-level nets and
    the instances' inner nets (instance.net)."""
    top, supplies, inner = [], set(), []
    for line in _joined(block.deck):
        words = line.split()
        if words[0][0] != "x" or words[-1] not in nets:
            continue
        ports, cell_inner = nets[words[-1]]
        wires = words[1:-1]
        if len(wires) != len(ports):
            raise EdgeNoiseError(f"{words[0]}: {len(wires)} nets for the {len(ports)} ports of {words[-1]}")
        for port, wire in zip(ports, wires):
            if port in ("vdd", "vss") or wire == "0":
                supplies.add(wire)
            elif wire not in top:
                top.append(wire)
        inner += [f"{words[0]}.{net}" for net in cell_inner if net not in ("vdd", "vss")]
    held = [net for net in top if net not in supplies] + inner
    wanted = {net for crossing in block.path for net in crossing.nets}
    missing = sorted(wanted - set(held))
    if missing:
        raise EdgeNoiseError(f"{block.name}: path nets {missing} are not nets of the deck")
    return held


def _prefix(header_path, netlist_path, extra):
    lines = [f'.include "{header_path}"', f'.include "{netlist_path}"']
    return "\n".join(lines + [f'.include "{path}"' for path in extra])


def drive(block, vin):
    return f".param vin = {vin:.6g}\n{block.deck}"


# ============================================================================
# Crossings from the drive run
# ============================================================================

def tran_deck(block, vin, prefix, held, data):
    vectors = " ".join(f"v({net})" for net in held)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {vectors}", f"tran {STEP:.3g} {block.stop:.4g} 0 {STEP:.3g}",
               f"wrdata {data} {vectors}", ".endc"]
    return (f"{block.name} driven as in their benches\n{prefix}\n{drive(block, vin)}\n"
            + "\n".join(control) + "\n.end\n")


def signal(trace, nets):
    value = trace[f"v({nets[0]})"]
    return value - trace[f"v({nets[1]})"] if len(nets) == 2 else value


def level_and_swing(time, value, differential, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise EdgeNoiseError("too few samples in the window for a swing")
    high, low = float(value[inside].max()), float(value[inside].min())
    return (0.0 if differential else (high + low) / 2), high - low


def edge_slope(time, value, at, level, swing, edge):
    """Slope (V/s, positive) through level +- SLOPE_BAND of the swing about the crossing at `at`."""
    low, high = level - SLOPE_BAND * swing, level + SLOPE_BAND * swing
    first, last = (low, high) if edge == "rise" else (high, low)
    before = measure.crossings(time, value, first, edge)
    after = measure.crossings(time, value, last, edge)
    before, after = before[before <= at], after[after >= at]
    if not before.size or not after.size or after[0] - before[-1] <= 0:
        raise EdgeNoiseError(f"no clean {edge} through the crossing at {at * 1e9:.4f} ns")
    return 2 * SLOPE_BAND * swing / (after[0] - before[-1])


def find_crossings(block, trace):
    """Time, level, swing and slope of each crossing of the block's path, the
    output taken at its last edge of the run and each other crossing at its
    last edge of the right sense before the crossing it leads."""
    time = trace["time"]
    by_name = {crossing.name: crossing for crossing in block.path}
    output = [crossing for crossing in block.path if crossing.after is None]
    if len(output) != 1:
        raise EdgeNoiseError(f"{block.name}: the path needs exactly one output crossing")
    found = {}

    def place(crossing):
        if crossing.name in found:
            return found[crossing.name]
        value = signal(trace, crossing.nets)
        if crossing.after is None:
            bound, start = time[-1], time[-1] - block.window
        else:
            led = place(by_name[crossing.after])
            bound, start = led["time"], led["time"] - block.window
        level, swing = level_and_swing(time, value, len(crossing.nets) == 2, start, bound)
        if swing <= 0:
            raise EdgeNoiseError(f"{crossing.name}: no swing")
        times = measure.crossings(time, value, level, crossing.edge)
        times = times[(times <= bound) & (times >= start)]
        if crossing.after is not None:
            # the crossing that led, not one of the same sense an output period earlier
            other = "fall" if crossing.edge == "rise" else "rise"
            opposite = measure.crossings(time, value, level, other)
            opposite = opposite[(opposite <= bound) & (opposite >= start)]
            if times.size and opposite.size and opposite[-1] > times[-1]:
                raise EdgeNoiseError(f"{crossing.name}: its last crossing before {crossing.after} "
                                     f"is a {other}, not a {crossing.edge}")
        if not times.size:
            raise EdgeNoiseError(f"{crossing.name}: no {crossing.edge} in the window before "
                                 f"{crossing.after or 'the end of the run'}")
        at = float(times[-1])
        found[crossing.name] = dict(time=at, level=level, swing=swing,
                                    slope=edge_slope(time, value, at, level, swing, crossing.edge))
        return found[crossing.name]

    for crossing in block.path:
        place(crossing)
    for crossing in block.path:
        if crossing.joins:
            ends = found[output[0].name]["time"]
            near, far = (abs(local_slope(time, trace[f"v({net})"], ends)) for net in crossing.joins)
            if near + far <= 0:
                raise EdgeNoiseError(f"{crossing.name}: the output pair does not move at its crossing")
            found[crossing.name]["share"] = near / (near + far)
    return found


def local_slope(time, value, at, half=2e-12):
    return float((np.interp(at + half, time, value) - np.interp(at - half, time, value)) / (2 * half))


# ============================================================================
# Noise at the frozen crossings
# ============================================================================

def noise_deck(block, vin, prefix, held, targets):
    """targets: (tag, net, values of every held net). Each writes noise_<tag>.txt."""
    lines = [f"{block.name} noise at frozen crossings", prefix, drive(block, vin),
             "* every net held at its crossing value", "vac acin 0 dc 0 ac 1", "racin acin 0 1k noisy=0"]
    for index, net in enumerate(held):
        lines += [f"vfix_{index} fix_{index} 0 dc 0",
                  f"rfix_{index} fix_{index} {net} 1e-3 noisy=0",
                  f"ifix_{index} 0 {net} dc 0"]
    lines += ["* KLU breaks .noise", ".options sparse",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    released = None
    for tag, net, values in targets:
        index = held.index(net)
        lines += [f"alter vfix_{k} dc = {value:.6f}" for k, value in enumerate(values)]
        if released is not None:
            lines += [f"alter ifix_{released} dc = 0", f"alter rfix_{released} = 1e-3"]
        lines += ["op", f"let drive = -i(vfix_{index})", f"alter ifix_{index} dc = $&drive",
                  f"alter rfix_{index} = 1e15", "destroy all", "op",
                  f"let miss_{tag} = v({net}) - {values[index]:.6f}", f"print miss_{tag}", "destroy all",
                  f"noise v({net}) vac dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
                  "setplot noise1", f"wrdata noise_{tag}.txt onoise_spectrum", "setplot const", "destroy all"]
        released = index
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_noise(frequency, spectra):
    """(g, tau) of a net from its own output noise spectra (V/rtHz).

    S(f) (2 pi f)^2 = g w^2 / (w^2 + 1/tau^2) + h (f / f_0)^2, with w = 2 pi f.
    g = Si/C^2 is the noise current into the net's capacitance, and tau the
    net's own time constant with every other net held. h is the thermal noise
    of gate, junction and plate resistances that reaches the net through a
    capacitance, a voltage noise flat in f, which the estimate leaves out (it
    made S (2 pi f)^2 rise elevenfold from 20 to 100 GHz at div2_cml's clock
    nets). The fit must hold within FIT_MISS at every point, with g above
    zero and h not below, or the estimate is refused."""
    frequency = np.asarray(frequency, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    power = np.sum(spectra ** 2, axis=1) * (2 * np.pi * frequency) ** 2
    if frequency.size < 4 or np.any(frequency <= 0) or not np.all(np.isfinite(power)):
        raise EdgeNoiseError("noise spectrum needs four or more finite points at positive frequencies")
    if np.any(spectra < 0) or np.any(power <= 0):
        raise EdgeNoiseError("noise spectrum with a zero or negative point")
    omega = 2 * np.pi * frequency
    rise = (frequency / frequency[0]) ** 2
    best = None
    for pole in np.geomspace(omega[0] / 100, omega[-1] * 10, 600):
        basis = np.vstack([omega ** 2 / (omega ** 2 + pole ** 2), rise]).T
        (g, h), *_ = np.linalg.lstsq(basis / power[:, None], np.ones_like(power), rcond=None)
        if g <= 0 or h < -1e-3 * g:
            continue
        miss = float(np.max(np.abs(basis @ (g, h) / power - 1)))
        if best is None or miss < best[0]:
            best = (miss, float(g), 1 / pole)
    if best is None or best[0] > FIT_MISS:
        raise EdgeNoiseError(f"noise not capacitive over the band: S(2 pi f)^2 from {power.min():.3g} to "
                             f"{power.max():.3g} V^2/s" + (f", fit miss {best[0]:.1%}" if best else ""))
    miss, g, tau = best
    current = g * omega[0] ** 2 / (omega[0] ** 2 + tau ** -2)
    if current < CURRENT_SHARE * power[0]:
        raise EdgeNoiseError(f"noise current is {current / power[0]:.1%} of the net's noise at "
                             f"{frequency[0]:.3g} Hz: a voltage noise, not a current into a capacitance")
    return g, tau


def settled(g, tau, time):
    """The g that, integrated over time as if the net were a bare capacitance
    (variance g t / 2), gives the variance that a net of time constant tau
    collects in that time, g tau / 4 (1 - exp(-2 t / tau))."""
    if not (g > 0 and tau > 0 and time > 0):
        raise EdgeNoiseError(f"settled needs positive g, tau and time: {g}, {tau}, {time}")
    return g * tau / (2 * time) * -math.expm1(-2 * time / tau)


def tag_of(net):
    return re.sub(r"\W", "_", net)


def edge_noise(folder, header_text, netlist_path, block, vin):
    """rms timing noise (s) of the block's output edge and its parts, net by net."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(netlist_path).is_file():
        raise EdgeNoiseError(f"cell netlist {netlist_path} is not there")
    if not vin > 0:
        raise EdgeNoiseError(f"drive swing {vin!r} V: a positive differential peak")
    header = folder / "header.spice"
    header.write_text(header_text)
    header_vdd(header_text)
    nets, extra = cell_sources(netlist_path, block.cells)
    held = held_nets(block, nets)
    prefix = _prefix(header.resolve(), Path(netlist_path).resolve(), extra)

    data = f"{block.name}_tran.dat"
    run_deck(folder, f"{block.name}_tran", tran_deck(block, vin, prefix, held, data))
    try:
        trace = measure.read_wrdata(folder / data, [f"v({net})" for net in held])
    except measure.MeasureError as error:
        raise EdgeNoiseError(str(error)) from None
    crossings = find_crossings(block, trace)

    targets, weights = [], {}
    for crossing in block.path:
        point = crossings[crossing.name]
        values = [float(np.interp(point["time"], trace["time"], trace[f"v({net})"])) for net in held]
        for net in crossing.nets:
            tag = tag_of(net)
            targets.append((tag, net, values))
            weights[tag] = point
    log = run_deck(folder, f"{block.name}_noise", noise_deck(block, vin, prefix, held, targets))
    printed = spice.values(log)

    parts, nodes = {}, {}
    for tag, net, values in targets:
        miss = printed.get(f"miss_{tag}")
        if miss is None:
            raise EdgeNoiseError(f"noise run printed no hold miss for {net}")
        if abs(miss) > HOLD_MISS:
            raise EdgeNoiseError(f"{net} missed its crossing value by {miss * 1e3:.2f} mV")
        frequency, spectra = read_spectra(folder / f"noise_{tag}.txt", ["onoise_spectrum"])
        g, tau = node_noise(frequency, spectra)
        point = weights[tag]
        transition = point["swing"] / point["slope"]
        parts[net] = timing_noise(settled(g, tau, transition), point["slope"], point["swing"]) * point.get("share", 1.0)
        nodes[net] = dict(g=g, tau=tau, transition=transition)
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts, crossings, nodes


# ============================================================================
# Random jitter share
# ============================================================================

def in_band(rms_s, edge_rate=EDGE_RATE, band=BAND):
    """rms of white edge timing noise that falls in the jitter band.

    Edges at rate f_e, each with independent noise of variance sigma^2, have
    a one-sided density of 2 sigma^2 / f_e from 0 to f_e / 2, so the band
    holds

        sigma_band^2 = sigma^2 x 2 (f_high - f_low) / f_e

    Taken at the 5 GHz rate of the clk_out edges, 10 kHz to 40 MHz keeps
    1.6 % of the variance. The model's samples run at 312.5 MHz, where the
    same noise would fold into a band 16 times narrower and read 16 times the
    variance, so the share is taken at the edges' own rate."""
    low, high = band
    if not (rms_s >= 0 and math.isfinite(rms_s)):
        raise EdgeNoiseError(f"edge noise {rms_s!r} s: a finite rms")
    if not 0 <= low < high <= edge_rate / 2:
        raise EdgeNoiseError(f"band {low:g} to {high:g} Hz does not fit below half of {edge_rate:g} Hz")
    return rms_s * math.sqrt(2 * (high - low) / edge_rate)


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="divider and clock buffer edge noise estimates")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--amp-target", type=int, required=True)
    given = parser.parse_args()
    vin = trip.level(given.amp_target)
    print(f"drive_swing_v = {vin:.4f}")
    for block in (DIVIDERS, CLKBUF):
        total, parts, crossings, nodes = edge_noise(given.folder / block.name, given.header.read_text(), given.netlist,
                                             block, vin)
        for name, point in crossings.items():
            print(f"{name}_slope_v_ns = {point['slope'] * 1e-9:.4f}")
            print(f"{name}_swing_v = {point['swing']:.4f}")
        for net, value in parts.items():
            print(f"{block.name}_{tag_of(net)}_fs = {value * 1e15:.2f}")
            node = nodes[net]
            print(f"{block.name}_{tag_of(net)}_g = {node['g']:.4g}")
            print(f"{block.name}_{tag_of(net)}_tau_ps = {node['tau'] * 1e12:.3f}")
            print(f"{block.name}_{tag_of(net)}_transition_ps = {node['transition'] * 1e12:.3f}")
        print(f"{block.name}_noise_ps = {total * 1e12:.5f}")
        if block is CLKBUF:
            print(f"clkbuf_in_band_ps = {in_band(total) * 1e12:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (DetectorError, spice.SimulationError, OSError) as error:
        raise SystemExit(f"edge noise: {error}")

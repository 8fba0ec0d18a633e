# ============================================================================
# tests/test_edge_noise.py   edge timing noise arithmetic and in-band share
# ============================================================================

import math

import numpy as np
import pytest

from hacpll import edge_noise, model
from hacpll.detector import timing_noise
from hacpll.edge_noise import Block, Crossing, EdgeNoiseError, in_band, node_noise, settled

FREQUENCY = np.geomspace(1e9, 1e11, 21)


def spectrum(g, tau=math.inf, h=0.0, frequency=FREQUENCY):
    """Output noise (V/rtHz) of a net with noise current g C^2, time constant tau
    and a flat voltage noise h (V^2/Hz at the first frequency, times (2 pi f_0)^-2)."""
    omega = 2 * np.pi * frequency
    power = g * omega ** 2 / (omega ** 2 + tau ** -2) + h * (frequency / frequency[0]) ** 2
    return np.sqrt(power) / omega


# ============================================================================
# Timing noise of one net
# ============================================================================

def test_bare_capacitance_gives_the_detector_figure():
    # 1e5 V^2/s over a 60 ps transition of 1.2 V: 3e-6 V^2, 1.732 mV at 20 V/ns
    g, tau = node_noise(FREQUENCY, spectrum(1e5)[:, None])
    assert g == pytest.approx(1e5, rel=1e-3)
    transition = 1.2 / 20e9
    noise = timing_noise(settled(g, tau, transition), 20e9, 1.2)
    assert noise == pytest.approx(math.sqrt(3e-6) / 20e9, rel=2e-3)
    assert noise == pytest.approx(86.6e-15, rel=2e-3)


def test_pole_and_flat_part_are_told_apart():
    g, tau = node_noise(FREQUENCY, spectrum(2e5, 40e-12, 3e4)[:, None])
    assert g == pytest.approx(2e5, rel=0.02)
    assert tau == pytest.approx(40e-12, rel=0.03)


def test_spectra_of_one_net_add_in_power():
    parts = np.stack([spectrum(1e5, 60e-12), spectrum(3e5, 60e-12)], axis=1)
    g, tau = node_noise(FREQUENCY, parts)
    assert g == pytest.approx(4e5, rel=0.01)
    assert tau == pytest.approx(60e-12, rel=0.02)


def test_settled_limits():
    assert settled(1e5, 1.0, 50e-12) == pytest.approx(1e5, rel=1e-6)
    assert settled(1e5, 5e-12, 500e-12) == pytest.approx(1e5 * 5e-12 / 1e-9, rel=1e-6)
    assert settled(1e5, 50e-12, 50e-12) == pytest.approx(1e5 / 2 * (1 - math.exp(-2)), rel=1e-9)
    with pytest.raises(EdgeNoiseError):
        settled(1e5, -1e-12, 50e-12)


@pytest.mark.parametrize("noise", [
    spectrum(1e5) * np.where(np.arange(FREQUENCY.size) == 4, -1, 1),
    spectrum(1e5) * np.where(np.arange(FREQUENCY.size) == 4, np.nan, 1),
    np.full(FREQUENCY.size, 1e-9),
    spectrum(1e5) * np.sqrt(1e10 / FREQUENCY),
    spectrum(1e5)[:3],
])
def test_garbled_or_foreign_spectrum_fails(noise):
    frequency = FREQUENCY[:noise.size]
    with pytest.raises(EdgeNoiseError):
        node_noise(frequency, noise[:, None])


# ============================================================================
# In-band share of white edge noise
# ============================================================================

def test_in_band_share_at_the_edge_rate():
    assert in_band(1e-12) == pytest.approx(1e-12 * math.sqrt(2 * (40e6 - 10e3) / 5e9))
    assert in_band(1e-12) == pytest.approx(0.12646e-12, rel=1e-4)
    # the model's 312.5 MHz samples would read 4 times the rms
    assert in_band(1e-12, 2 * model.F_REF) == pytest.approx(4 * in_band(1e-12), rel=1e-9)


def test_in_band_share_matches_a_white_record():
    rate = 2 * model.F_REF
    samples = 0.5e-12 * np.random.default_rng(5).standard_normal(2 ** 20)
    measured = model.integrated_jitter(samples, rate)
    assert measured == pytest.approx(in_band(0.5e-12, rate), rel=0.03)


@pytest.mark.parametrize("rms, rate, band", [
    (-1e-13, 5e9, (10e3, 40e6)),
    (float("nan"), 5e9, (10e3, 40e6)),
    (1e-13, 5e9, (40e6, 10e3)),
    (1e-13, 50e6, (10e3, 40e6)),
])
def test_in_band_refuses_what_it_cannot_share(rms, rate, band):
    with pytest.raises(EdgeNoiseError):
        in_band(rms, rate, band)


# ============================================================================
# Crossings of a made-up edge path
# ============================================================================

PERIOD = 200e-12


def made_up(lead_edge="rise"):
    """A 5 GHz sine on a and b = an inverter's 1.2 V output 20 ps behind it."""
    time = np.arange(0, 2e-9, 0.25e-12)
    sine = 0.5 * np.sin(2 * np.pi * time / PERIOD)
    delayed = 0.5 * np.sin(2 * np.pi * (time - 20e-12) / PERIOD)
    out = 0.6 - 0.6 * np.tanh(delayed / 0.1)
    trace = {"time": time, "v(a)": 0.6 + sine, "v(an)": 0.6 - sine, "v(b)": out}
    block = Block(name="made", cells=(), deck="", stop=2e-9, window=PERIOD,
                  path=(Crossing("lead", ("a", "an"), lead_edge, "out"), Crossing("out", ("b",), "fall")))
    return block, trace


def test_crossings_follow_the_path_back_from_the_output():
    block, trace = made_up()
    found = edge_noise.find_crossings(block, trace)
    out, lead = found["out"]["time"], found["lead"]["time"]
    assert out - lead == pytest.approx(20e-12, abs=0.5e-12)
    assert lead == pytest.approx(9 * PERIOD, abs=0.5e-12)
    assert found["lead"]["swing"] == pytest.approx(2.0, rel=1e-3)
    assert found["lead"]["level"] == 0.0
    assert found["out"]["level"] == pytest.approx(0.6, abs=1e-3)
    # a 1 V peak sine at 5 GHz, read between -0.2 and +0.2 V
    assert found["lead"]["slope"] == pytest.approx(2 * np.pi * 5e9 * 0.2 / math.asin(0.2), rel=1e-3)


def test_a_swapped_edge_fails():
    block, trace = made_up("fall")
    with pytest.raises(EdgeNoiseError):
        edge_noise.find_crossings(block, trace)


# ============================================================================
# Netlist and frozen deck
# ============================================================================

CELL = """\
.subckt inv2 in out vdd vss
XMP  mid in  vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN  mid in  vss vss sg13_lv_nmos w=0.5u l=0.13u
+ ad=0.17p
XR   mid out vss rppd w=0.5u l=2u b=0
cw   out vss 2f
.ends inv2
"""


def test_nets_of_a_cell_and_the_deck():
    ports, inner = edge_noise.subckt_nets(CELL, "inv2")
    assert ports == ["in", "out", "vdd", "vss"] and inner == ["mid"]
    assert edge_noise.subckt_nets(CELL, "other") is None
    block = Block(name="made", cells=("inv2",), deck="xone a b vdd1 0 inv2\n", stop=1e-9, window=1e-9,
                  path=(Crossing("out", ("b",), "rise"),))
    held = edge_noise.held_nets(block, {"inv2": (ports, inner)})
    assert held == ["a", "b", "xone.mid"]
    wrong = Block(name="made", cells=("inv2",), deck="xone a b vdd1 0 inv2\n", stop=1e-9, window=1e-9,
                  path=(Crossing("out", ("c",), "rise"),))
    with pytest.raises(EdgeNoiseError):
        edge_noise.held_nets(wrong, {"inv2": (ports, inner)})


def test_frozen_deck_holds_every_net_but_the_one_read():
    block = Block(name="made", cells=(), deck="", stop=1e-9, window=1e-9, path=())
    held = ["a", "b", "xone.mid"]
    text = edge_noise.noise_deck(block, 0.95, "", held, [("b", "b", [0.1, 0.6, 1.1]),
                                                          ("xone_mid", "xone.mid", [0.2, 0.5, 1.0])])
    lines = text.splitlines()
    assert "rfix_1 fix_1 b 1e-3 noisy=0" in lines
    first = lines.index("alter rfix_1 = 1e15")
    second = lines.index("alter rfix_2 = 1e15")
    assert lines.index("alter vfix_1 dc = 0.600000") < first
    # the first net read is held again before the second is released
    assert first < lines.index("alter rfix_1 = 1e-3") < second
    assert text.count("noise v(") == 2 and "noise v(xone.mid) vac" in text

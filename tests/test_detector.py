# ============================================================================
# tests/test_detector.py   header rewrite and flip point of the offset search
# ============================================================================

import random
from pathlib import Path

import pytest

from hacpll import detector
from hacpll.detector import DetectorError, flip_point, mismatch_header, read_trials

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

HEADER = f"""\
* run at ss, 1.14 V, 125 C, res wcs, cap wcs, hbt wcs
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 
.temp 125
.param vdd=1.14
"""

SEEDED = f"""\
* run at ss, 1.14 V, 125 C, res wcs, cap wcs, hbt wcs
.lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch
.lib {MODELS}/cornerMOShv.lib mos_ss_mismatch
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=7
.temp 125
.param vdd=1.14
"""


# ============================================================================
# Header rewrite
# ============================================================================

def test_header_known_answer():
    assert mismatch_header(HEADER, 7) == SEEDED


def test_header_without_seed_is_unchanged():
    assert mismatch_header(HEADER, None) == HEADER


def test_header_without_mos_section_fails():
    text = "\n".join(line for line in HEADER.splitlines() if "cornerMOS" not in line)
    with pytest.raises(DetectorError, match="no mos section"):
        mismatch_header(text, 3)


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(".option seed=1 \n", ""), "0 '.option seed' lines"),
    (HEADER + ".option seed=2\n", "2 '.option seed' lines"),
    (HEADER.replace("mos_ss\n", "mos_ss_mismatch\n", 1), "already holds"),
    (HEADER.replace("mos_ss\n", "mos_ss_stat\n", 1), "already holds"),
])
def test_header_garbled_fails(text, message):
    with pytest.raises(DetectorError, match=message):
        mismatch_header(text, 3)


@pytest.mark.parametrize("seed", [0, -4, True, 2.0, "3"])
def test_header_bad_seed_fails(seed):
    with pytest.raises(DetectorError, match="positive integer"):
        mismatch_header(HEADER, seed)


# ============================================================================
# Flip point
# ============================================================================

def bisection(flip, lo=-50.0, hi=50.0, halvings=11, skew=0.003):
    """The trials of the search deck against a detector that flips at flip ps.

    skew stands for the small difference between the asked and the measured
    pin delay."""
    trials = []
    for stage in range(halvings + 2):
        asked = lo if stage == 0 else hi if stage == 1 else (lo + hi) / 2
        late = asked + skew > flip
        trials.append((asked + skew, late))
        if late:
            hi = asked
        else:
            lo = asked
    return trials


@pytest.mark.parametrize("flip", [16.53, -0.71, 22.42, 0.0])
def test_flip_point_of_bisection(flip):
    found = flip_point(bisection(flip))
    assert abs(found - flip) <= 0.03


def test_flip_point_known_pair():
    trials = [(-50, False), (50, True), (0, False), (25, True), (12.5, False), (18.75, True)]
    assert flip_point(trials) == pytest.approx(15.625)


def test_flip_point_does_not_depend_on_order():
    trials = bisection(3.3)
    shuffled = trials[:]
    random.Random(5).shuffle(shuffled)
    assert flip_point(shuffled) == flip_point(trials)
    assert flip_point(trials[::-1]) == flip_point(trials)


def test_flip_point_sign():
    early_side = flip_point([(-2.0, False), (-1.0, True)])
    late_side = flip_point([(1.0, False), (2.0, True)])
    assert early_side == pytest.approx(-1.5)
    assert late_side == pytest.approx(1.5)


def test_flip_point_takes_a_small_overlap_as_the_flip():
    # numerical noise at the flip: an early trial 0.13 ps above a late one
    trials = [(-50.0, False), (50.0, True), (14.298, False), (14.165, True), (14.212, True)]
    assert flip_point(trials) == pytest.approx((14.298 + 14.165) / 2)


def test_flip_point_swapped_decisions_fail():
    swapped = [(delay, not late) for delay, late in bisection(4.0)]
    with pytest.raises(DetectorError, match="out of order"):
        flip_point(swapped)


@pytest.mark.parametrize("trials, message", [
    ([], "0 early and 0 late"),
    ([(-50, False), (50, False)], "2 early and 0 late"),
    ([(-50, True), (50, True)], "0 early and 2 late"),
    ([(1.3, False), (1.0, True)], "out of order"),
])
def test_flip_point_without_flip_fails(trials, message):
    with pytest.raises(DetectorError, match=message):
        flip_point(trials)


# ============================================================================
# Search log
# ============================================================================

def log_of(trials, held=1):
    lines = ["Circuit: bbpd offset search"]
    lines += [f"trial {delay:.3f} {int(late)} {held}" for delay, late in trials]
    lines += ["vlate               =  1.200000e+00"]
    return "\n".join(lines) + "\n"


def test_read_trials_round_trip():
    trials = bisection(16.53)
    found = read_trials(log_of(trials))
    assert [late for _, late in found] == [late for _, late in trials]
    assert flip_point(found) == pytest.approx(flip_point(trials), abs=1e-3)


def test_read_trials_short_log_fails():
    with pytest.raises(DetectorError, match="printed 12 trials"):
        read_trials(log_of(bisection(1.0)[:-1]))


def test_read_trials_latch_not_held_fails():
    with pytest.raises(DetectorError, match="latch not early"):
        read_trials(log_of(bisection(1.0), held=0))


def test_read_trials_garbled_line_fails():
    text = log_of(bisection(1.0)).replace("trial ", "trial x", 1)
    with pytest.raises(DetectorError, match="printed 12 trials"):
        read_trials(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DetectorError, match="is not there"):
        detector.offset_ps(tmp_path, HEADER, tmp_path / "none.spice", None)


# ============================================================================
# Noise estimate
# ============================================================================

def test_capacitive_noise_known_answer():
    frequency = [2e10, 5e10, 1e11]
    si, c = 4e-23, 20e-15
    spectra = [[(si / 2) ** 0.5 / (2 * 3.141592653589793 * f * c)] * 2 for f in frequency]
    assert detector.current_over_capacitance(frequency, spectra) == pytest.approx(si / c ** 2, rel=1e-9)


def test_noise_not_capacitive_fails():
    frequency = [2e10, 5e10, 1e11]
    flat = [[1e-9], [1e-9], [1e-9]]
    with pytest.raises(DetectorError, match="not capacitive"):
        detector.current_over_capacitance(frequency, flat)


def test_timing_noise_known_answer():
    # 1e5 V^2/s over 50 ps of transition is 1.58 mV, 0.0659 ps at 24 mV/ps
    sigma = detector.timing_noise(1e5, 24e9, 1.2)
    assert sigma == pytest.approx(0.06588e-12, rel=1e-3)
    assert detector.timing_noise(1e5, -24e9, 1.2) == sigma
    assert detector.timing_noise(1e5, 12e9, 1.2) == pytest.approx(sigma * 2 ** 1.5, rel=1e-9)


@pytest.mark.parametrize("g, slope", [(0.0, 24e9), (1e5, 0.0), (-1e5, 24e9)])
def test_timing_noise_bad_input_fails(g, slope):
    with pytest.raises(DetectorError, match="positive"):
        detector.timing_noise(g, slope, 1.2)


@pytest.mark.parametrize("text, message", [
    ("", "header does not name"),
    (" frequency onoise_a\n 1e10 1e-9\n 2e10 5e-10\n 3e10 3e-10\n", "header does not name"),
    (" frequency onoise_a onoise_b\n 1e10 1e-9 x\n 2e10 5e-10 1\n 3e10 3e-10 1\n", "unreadable"),
    (" frequency onoise_a onoise_b\n 1e10 1e-9 1e-9\n", "1 rows"),
])
def test_read_spectra_garbled_fails(tmp_path, text, message):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(DetectorError, match=message):
        detector.read_spectra(path, ["onoise_a", "onoise_b"])


def test_read_spectra_missing_file_fails(tmp_path):
    with pytest.raises(DetectorError, match="cannot read"):
        detector.read_spectra(tmp_path / "none.txt", ["onoise_a"])


# ============================================================================
# Drive copied from pll_core
# ============================================================================

ROOT = Path(__file__).resolve().parent.parent
DRIVE_DEVICES = ["XM709", "XM710", "XM711", "XM001", "XM003", "XM714", "XM715"] + [f"XMB{n}" for n in range(1, 13)]


def geometry(text, name):
    """Type and sizes of one device line, by its instance name, in a netlist text."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} lines of {name}")
    return [word for word in found[0] if "=" in word or word.startswith("sg13_")]


def drive_copies():
    sources = detector.SOURCES.format(period=detector.PERIOD, fb_source=detector.FB_EDGE)
    return {"hacpll.detector": sources, "benches/bbpd.sp": (ROOT / "benches/bbpd.sp").read_text()}


@pytest.mark.parametrize("name", DRIVE_DEVICES)
def test_fb_drive_copies_div16(name):
    divider = (ROOT / "circuits/div16_tspc.sp").read_text()
    for where, text in drive_copies().items():
        assert geometry(text, name) == geometry(divider, name), where


def test_ref_drive_copies_pll_core():
    core = (ROOT / "circuits/pll_core.sp").read_text()
    cells = {line.split()[0].lower(): line.split()[-1] for line in core.splitlines()
             if line.split()[:1] and line.split()[0].lower() in ("xrefbuf", "xgluebuf", "xrefinv")}
    wires = {line.split()[1]: line.split()[3] for line in core.splitlines()
             if line.startswith("cw_") and line.split()[1] in ("ref", "ref_glue", "fb", "fbb")}
    assert cells == {"xrefbuf": "sg13g2_buf_2", "xgluebuf": "sg13g2_buf_2", "xrefinv": "sg13g2_inv_1"}
    assert wires == {"ref": "4f", "ref_glue": "10f", "fb": "4f", "fbb": "4f"}
    for where, text in drive_copies().items():
        lines = [line.split() for line in text.splitlines()]
        assert any(words[:1] == ["Xrefbuf"] and words[-1] == cells["xrefbuf"] for words in lines), where
        assert any(words[:1] == ["Xgluebuf"] and words[-1] == cells["xgluebuf"] for words in lines), where
        loads = sorted(words[-1] for words in lines if words[:1] and words[0].startswith("cw_")
                       and words[0] in ("cw_ref", "cw_glue", "cw_fb", "cw_fbb"))
        assert loads == sorted(wires.values()), where


def test_geometry_of_a_changed_device_differs():
    divider = (ROOT / "circuits/div16_tspc.sp").read_text()
    changed = divider.replace("XMB10   fb     fbi     vss    vss sg13_lv_nmos w=1.5u",
                              "XMB10   fb     fbi     vss    vss sg13_lv_nmos w=3u")
    assert changed != divider
    assert geometry(changed, "XMB10") != geometry(divider, "XMB10")

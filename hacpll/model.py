# ============================================================================
# hacpll/model.py   z-domain loop model, one step a reference cycle
# ============================================================================

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------
F_REF       = 156.25e6
T_REF       = 1 / F_REF
DIVIDE      = 32
F_TARGET    = DIVIDE * F_REF
T_CTRL      = 2 * T_REF
BANDS       = 32
FINE_CELLS  = 32
SUB_STEPS   = 16
FRACTION    = 16               # integral fraction steps a sub LSB
TOP         = 8447             # integral saturation, integer 527 with every fraction bit set
STATES      = 16               # Johnson states a fb period
DCO_A_STATE = DIVIDE // STATES

ACQUISITION = 0b1111
TRACKING    = 0b0001

CARRY_CODES = (0, 16, 31)


class ModelError(ValueError):
    pass


def _number(name, value, minimum=None, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: {value!r} is not a number") from error
    if not math.isfinite(value):
        raise ModelError(f"{name}: {value!r} is not finite")
    if positive and not value > 0:
        raise ModelError(f"{name}: {value!r} must be above zero")
    if minimum is not None and value < minimum:
        raise ModelError(f"{name}: {value!r} is below {minimum}")
    return value


def _numbers(name, values, count):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ModelError(f"{name}: needs {count} numbers, got {values!r}")
    if len(values) != count:
        raise ModelError(f"{name}: needs {count} numbers, got {len(values)}")
    return tuple(_number(f"{name}[{index}]", value) for index, value in enumerate(values))


# ============================================================================
# DCO and detector parameters
# ============================================================================

@dataclass(frozen=True)
class Params:
    """DCO, detector and noise figures of one corner (and seed).

    band_hz[c] is band c's frequency at fine 0 less f_base_hz, so band_hz[0]
    is 0. The fine, sub and prop steps were measured on the band at
    step_at_hz (fine 0); on another band they scale with the cube of its
    frequency, because a fixed capacitance step moves f by f/2 x dC/C and C
    goes as 1/f^2. carry_error_hz holds the real carry (fine k with sub 15 to
    fine k+1 with sub 0, less one sub LSB) at fine 0, 16 and 31.

    Every bank finger sits on one inner node, whose attenuation changes with
    the fine code, so all steps share one gain against the fine code.
    sub_steps_hz, the sub LSB at fine 0, 16 and 31, gives that gain, g(k) =
    sub(k) / sub_step_hz, interpolated between the codes; without it the
    gain is 1. Fine cell k is g(k) (fine_step_hz - carry(16)) + carry(k), and
    the sub LSB and the prop unit at fine code k are g(k) times their values
    at fine 16.

    divider_noise_s is the dividers' rms timing noise on fb, drawn afresh at
    every reference edge beside the detector's own, from a stream of its own
    so that the other sources draw the same values with it or without it.
    """
    f_base_hz:         float
    band_hz:           tuple
    fine_step_hz:      float
    sub_step_hz:       float
    prop_step_hz:      float
    carry_error_hz:    tuple
    offset_s:          float
    detector_noise_s:  float
    pn_1mhz_dbc:       float
    pn_corner_hz:      float
    capacitance_scale: float = 1.0
    step_at_hz:        float = 0.0
    sub_steps_hz:      tuple = ()
    divider_noise_s:   float = 0.0

    def __post_init__(self):
        set_ = lambda name, value: object.__setattr__(self, name, value)  # noqa: E731
        set_("f_base_hz", _number("f_base_hz", self.f_base_hz, positive=True))
        set_("band_hz", _numbers("band_hz", self.band_hz, BANDS))
        for name in ("fine_step_hz", "sub_step_hz", "prop_step_hz", "capacitance_scale"):
            set_(name, _number(name, getattr(self, name), positive=True))
        set_("carry_error_hz", _numbers("carry_error_hz", self.carry_error_hz, len(CARRY_CODES)))
        if self.sub_steps_hz is None or (hasattr(self.sub_steps_hz, "__len__") and len(self.sub_steps_hz) == 0):
            set_("sub_steps_hz", ())
        else:
            set_("sub_steps_hz", _numbers("sub_steps_hz", self.sub_steps_hz, len(CARRY_CODES)))
            if min(self.sub_steps_hz) <= 0:
                raise ModelError("sub_steps_hz must all be above zero")
            if abs(self.sub_steps_hz[1] / self.sub_step_hz - 1) > 0.01:
                raise ModelError("sub_steps_hz[1] is the sub LSB at fine 16 and must equal sub_step_hz")
        set_("offset_s", _number("offset_s", self.offset_s))
        set_("detector_noise_s", _number("detector_noise_s", self.detector_noise_s, minimum=0))
        set_("divider_noise_s", _number("divider_noise_s", self.divider_noise_s, minimum=0))
        set_("pn_1mhz_dbc", _number("pn_1mhz_dbc", self.pn_1mhz_dbc))
        set_("pn_corner_hz", _number("pn_corner_hz", self.pn_corner_hz, minimum=0))
        set_("step_at_hz", _number("step_at_hz", self.step_at_hz or self.f_base_hz + self.band_hz[BANDS // 2],
                                   positive=True))

        if self.band_hz[0] != 0:
            raise ModelError(f"band_hz[0] is {self.band_hz[0]:.6g}, but band 0 is f_base_hz itself")
        if any(high <= low for low, high in zip(self.band_hz, self.band_hz[1:])):
            raise ModelError("band_hz must rise with the coarse code")
        if abs(self.offset_s) > 50e-12:
            raise ModelError(f"offset_s {self.offset_s:.3g} s: a detector offset in seconds, not ps")
        if self.detector_noise_s > 20e-12:
            raise ModelError(f"detector_noise_s {self.detector_noise_s:.3g} s: rms in seconds, not ps")
        if self.divider_noise_s > 20e-12:
            raise ModelError(f"divider_noise_s {self.divider_noise_s:.3g} s: rms in seconds, not ps")
        if not -200 < self.pn_1mhz_dbc < -40:
            raise ModelError(f"pn_1mhz_dbc {self.pn_1mhz_dbc:g}: not a phase noise in dBc/Hz")

        # The fine step at code 16 is 16 sub LSB plus the carry error there.
        mismatch = self.fine_step_hz - SUB_STEPS * self.sub_step_hz - self.carry_error_hz[1]
        if abs(mismatch) > self.sub_step_hz / 4:
            raise ModelError(f"fine_step_hz, sub_step_hz and carry_error_hz[1] disagree by "
                             f"{mismatch / 1e6:.4f} MHz: the fine step must be 16 sub LSB plus the carry error")
        if not 0.25 < self.prop_step_hz / self.sub_step_hz < 64:
            raise ModelError("prop_step_hz against sub_step_hz is out of all proportion")

    @classmethod
    def nominal(cls):
        """Planning figures (architecture, sections 2.1 and 3), not measurements.

        The coarse bank switches 0.62 pF a side from 2.04 pF (4.55 GHz) in 31
        equal steps on a 0.6 nH half coil. The detector noise and the flicker
        corner have no figure in the plan: 0.2 ps is the plan's share of the
        detector and dividers, and 200 kHz a placeholder for the 1/f^3 corner.
        """
        half_coil = 0.6e-9
        capacitance = [2.04e-12 - code * 0.02e-12 for code in range(BANDS)]
        frequency = [1 / (2 * math.pi * math.sqrt(half_coil * value)) for value in capacitance]
        return cls(f_base_hz=frequency[0], band_hz=tuple(f - frequency[0] for f in frequency),
                   fine_step_hz=2.0e6, sub_step_hz=0.125e6, prop_step_hz=0.2e6,
                   carry_error_hz=(0.0, 0.0, 0.0), offset_s=0.0, detector_noise_s=0.2e-12,
                   pn_1mhz_dbc=-110.0, pn_corner_hz=200e3)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def carry_error(params, cell):
    """Carry error of fine cell `cell` (0 to 31), piecewise linear through the three measured codes."""
    return float(np.interp(cell, CARRY_CODES, params.carry_error_hz))


def bank_gain(params, fine):
    """Gain of every bank step at fine code `fine` against fine 16."""
    if not params.sub_steps_hz:
        return 1.0
    return float(np.interp(fine, CARRY_CODES, params.sub_steps_hz)) / params.sub_step_hz


def fine_cells(params):
    """Frequency step of each fine cell at the band where the steps were measured."""
    middle = params.carry_error_hz[1]
    return [bank_gain(params, cell) * (params.fine_step_hz - middle) + carry_error(params, cell)
            for cell in range(FINE_CELLS)]


def dco_frequency(params, coarse, fine, sub, prop_units, cells=None):
    """DCO frequency at a coarse band, fine cell count, sub code and number of prop units on."""
    band = params.f_base_hz + params.band_hz[coarse]
    gain = (band / params.step_at_hz) ** 3
    cells = fine_cells(params) if cells is None else cells
    fingers = bank_gain(params, fine) * (sub * params.sub_step_hz + prop_units * params.prop_step_hz)
    tuning = sum(cells[:fine]) + fingers
    return (band + gain * tuning) / math.sqrt(params.capacitance_scale)


# ============================================================================
# Registers
# ============================================================================

# reset value and width of each register (rtl/pll_cosim.sv, README section 4.2)
REGISTERS = {
    "manual":        (0, 1),
    "start_gear":    (0, 1),
    "preset_coarse": (16, 5),
    "preset_fine":   (16, 6),
    "preset_sub":    (0, 4),
    "preset_tail":   (32, 6),
    "trim_enable":   (1, 1),
    "start_wait":    (80, 8),
    "knee_enable":   (1, 1),
    "amp_target":    (7, 3),
    "trim_step":     (3, 8),
    "win_len":       (128, 9),
    "ki_acq":        (4, 8),
    "ki_trk":        (1, 8),
    "shift_preload": (38, 8),
    "sum_limit":     (16, 10),
    "run_limit":     (40, 6),
    "span_acq":      (3, 8),
    "span_trk":      (2, 8),
    "lol_limit":     (64, 10),
    "count_len":     (64, 8),
    "count_gap":     (2, 8),
    "lol_search":    (1, 1),
    "fine_offset":   (0, 6),
    "acq_limit":     (12, 8),
}


def registers(values=None):
    """Reset register values with the given ones over them. An unknown name or a value that
    does not fit its register fails."""
    given = dict(values or {})
    unknown = sorted(set(given) - set(REGISTERS))
    if unknown:
        raise ModelError(f"unknown registers: {', '.join(unknown)}")
    result = {}
    for name, (reset, width) in REGISTERS.items():
        value = given.get(name, reset)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
            raise ModelError(f"register {name}: {value!r} does not fit {width} bits")
        result[name] = int(value)
    return result


# ============================================================================
# Johnson state of div16_tspc
# ============================================================================
# Stage 0 takes the inverted last stage, so the state fills with ones from
# bit 0 and then empties from bit 0. fb is state7 and rises entering index 8.

def johnson_state(index):
    index %= STATES
    if index <= 8:
        return (1 << index) - 1
    return (0xFF << (index - 8)) & 0xFF


def johnson_index(state):
    """Index of a Johnson state, or None for a word outside the sequence."""
    return _JOHNSON_INDEX.get(state)


_JOHNSON_INDEX = {johnson_state(index): index for index in range(STATES)}


# ============================================================================
# Noise sources
# ============================================================================

class DcoNoise:
    """Free-running DCO timing noise, added once a half reference cycle.

    L(f) = L(1 MHz) (1 MHz / f)^2 (1 + f_c / f). As fractional frequency,
    S_y = h0 (1 + f_c / f) with h0 = 2 L(1 MHz) (1 MHz)^2 / f0^2. The white
    part is a random walk of timing, variance h0 / 2 x dt a step. The flicker
    part is a sum of Ornstein-Uhlenbeck processes with poles two a decade;
    each of variance h0 f_c ln(r) makes h0 f_c / f between the poles.
    """
    POLES = np.logspace(2, 7.5, 12)

    def __init__(self, rng, pn_1mhz_dbc, corner_hz, dt):
        h0 = 2 * 10 ** (pn_1mhz_dbc / 10) * 1e12 / F_TARGET ** 2
        self.dt = dt
        self.white = math.sqrt(h0 / 2 * dt)
        ratio = math.log(self.POLES[1] / self.POLES[0])
        self.decay = np.exp(-2 * math.pi * self.POLES * dt)
        self.kick = math.sqrt(h0 * corner_hz * ratio) * np.sqrt(1 - self.decay ** 2)
        self.flicker = corner_hz > 0
        self.rng = rng
        self.state = self.kick / np.sqrt(1 - self.decay ** 2) * rng.standard_normal(len(self.POLES))
        self._block = np.empty((0, len(self.POLES) + 1))
        self._next = 0

    def advance(self):
        """Timing advance of the DCO over one half cycle, in seconds."""
        if self._next >= len(self._block):
            self._block = self.rng.standard_normal((4096, len(self.POLES) + 1))
            self._next = 0
        draw = self._block[self._next]
        self._next += 1
        step = self.white * draw[0]
        if self.flicker:
            self.state = self.decay * self.state + self.kick * draw[1:]
            step += float(self.state.sum()) * self.dt
        return step


class Gaussian:
    """Seeded white Gaussian samples of one rms value, drawn in blocks."""

    def __init__(self, rng, rms):
        self.rng, self.rms = rng, rms
        self._block, self._next = np.empty(0), 0

    def __call__(self):
        if self.rms == 0:
            return 0.0
        if self._next >= len(self._block):
            self._block = self.rms * self.rng.standard_normal(4096)
            self._next = 0
        value = self._block[self._next]
        self._next += 1
        return float(value)


def reference_jitter_rms(floor_dbc):
    """Edge jitter of a reference whose white floor is floor_dbc, over its first Nyquist zone."""
    return math.sqrt(10 ** (floor_dbc / 10) / (4 * math.pi ** 2 * F_REF))


# ============================================================================
# Plant: DCO, dividers and detector
# ============================================================================

class Plant:
    """DCO, dividers and BBPD, advanced one reference cycle a step.

    The decision is sampled at the rising reference edge, retimed on the
    falling edge, where it drives the enabled prop units and dec_d takes the
    previous one. step() returns dec, dec_d and the Johnson state as the logic
    samples them at the rising edge that ends the cycle; codes set after a
    step hold from the start of the next. The phase error is fb less ref
    (positive when fb is late, which gives dec = 1).
    """

    def __init__(self, params, seed=1, noise=False, phase_s=0.0, reference_floor_dbc=None):
        if not isinstance(params, Params):
            raise ModelError("Plant needs a Params")
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.noise = bool(noise)
        dt = T_REF / 2
        self._dco = DcoNoise(self.rng, params.pn_1mhz_dbc, params.pn_corner_hz, dt) if noise else None
        self._detector = Gaussian(self.rng, params.detector_noise_s if noise else 0.0)

        # streams of their own, so that a run with the reference or the dividers
        # silent draws the same DCO and detector noise
        self._divider = Gaussian(np.random.default_rng([seed, 1]), params.divider_noise_s if noise else 0.0)
        self._reference = Gaussian(np.random.default_rng([seed, 2]), 0.0 if reference_floor_dbc is None
                                   else reference_jitter_rms(reference_floor_dbc))
        self._cells = fine_cells(params)

        # Time of the logic's state sample after the reference edge, less the
        # state's delay behind fb: 0.2 ns is the middle of state 8 in lock.
        self.sample_offset_s = 0.2e-9

        self.coarse, self.fine, self.sub, self.prop_en = 16, 16, 0, 0
        self._update_frequency()

        self._excess = -phase_s * F_TARGET      # DCO cycles ahead of 32 a reference cycle
        self.midpoint_excess = self._excess
        self._theta = phase_s
        self.held = False
        self._release = None
        self._sample = int(phase_s > params.offset_s)
        self._dec = self._sample
        self._dec_d = self._sample
        self.cycle = 0

    # ------------------------------------------------------------------------
    # Codes and dividers
    # ------------------------------------------------------------------------
    def set_codes(self, coarse, fine, sub, prop_en):
        for name, value, top in (("coarse", coarse, BANDS - 1), ("fine", fine, FINE_CELLS),
                                 ("sub", sub, SUB_STEPS - 1), ("prop_en", prop_en, 15)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ModelError(f"set_codes: {name} {value!r} is outside 0 to {top}")
        self.coarse, self.fine, self.sub, self.prop_en = int(coarse), int(fine), int(sub), int(prop_en)
        self._update_frequency()

    def _update_frequency(self):
        p = self.params
        self._f_codes = dco_frequency(p, self.coarse, self.fine, self.sub, 0, self._cells)
        unit = dco_frequency(p, self.coarse, self.fine, self.sub, 1, self._cells) - self._f_codes
        self._f_prop = unit * bin(self.prop_en).count("1")

    def hold(self):
        """Dividers in reset: fb low, so the detector reads fb late, and the state all zeros."""
        self.held = True
        self._release = None
        self._sample = self._dec = self._dec_d = 1

    def restart(self, phase_s=0.0):
        """Release the dividers on the next falling reference edge, so that the first fb edge
        lands phase_s after the following rising edge (within 0.3 ns in the circuit)."""
        if not self.held:
            self.hold()
        self._release = _number("phase_s", phase_s)

    # ------------------------------------------------------------------------
    # One reference cycle
    # ------------------------------------------------------------------------
    def step(self):
        half = T_REF / 2
        dco = self._dco

        # first half: the previous retimed decision drives the units
        self._excess += (self._f_codes + self._dec * self._f_prop - F_TARGET) * half
        if dco is not None:
            self._excess += dco.advance() * F_TARGET

        # falling edge: retime
        self._dec_d, self._dec = self._dec, self._sample
        self.midpoint_excess = self._excess

        # second half
        self._excess += (self._f_codes + self._dec * self._f_prop - F_TARGET) * half
        if dco is not None:
            self._excess += dco.advance() * F_TARGET
        if self._release is not None:
            self._excess = -self._release * F_TARGET
            self.held, self._release = False, None

        # rising edge: sample the detector and the state
        self.cycle += 1
        jitter = self._reference()
        wrapped = (self._excess + DIVIDE / 2) % DIVIDE - DIVIDE / 2
        self._theta = -wrapped / F_TARGET - jitter
        if self.held:
            self._sample, state = 1, 0
        else:
            self._sample = int(self._theta + self._detector() + self._divider() > self.params.offset_s)
            sample = self._excess + (self.sample_offset_s + jitter) * F_TARGET
            state = johnson_state(STATES // 2 + math.floor(sample / DCO_A_STATE))
        return self._dec, self._dec_d, state

    # ------------------------------------------------------------------------
    # Observation
    # ------------------------------------------------------------------------
    @property
    def frequency_hz(self):
        """DCO frequency with the present codes and retimed decision."""
        return self._f_codes + self._dec * self._f_prop

    @property
    def phase_error_s(self):
        """fb less ref at the last rising reference edge."""
        return self._theta

    @property
    def excess_s(self):
        """DCO output timing error against an ideal 5 GHz clock at the last edge (negative: late)."""
        return self._excess / F_TARGET


# ============================================================================
# Control logic: integral path, lock detector and the run phase
# ============================================================================
# A copy of rtl/integral_path.sv, rtl/lock_detect.sv and the run phase of
# rtl/sequencer.sv, clock for clock. Every register takes its next value from
# the values before the edge.

class IntegralPath:
    def __init__(self, fine, sub):
        self.accumulator = (min(fine, FINE_CELLS) * SUB_STEPS + sub) * FRACTION

    def next(self, dec, dec_d, gain, preload_add, preload_remove, preload, window_mean=0):
        step = 2 * gain if (dec and dec_d) else -2 * gain if not (dec or dec_d) else 0
        offset = preload if preload_add else -preload if preload_remove else 0
        # the shift starts from the last window's mean, not the dithered code
        base = window_mean if preload_add else self.accumulator + step
        return min(max(base + offset, 0), TOP)

    @property
    def code(self):
        return self.accumulator >> 4

    @property
    def fine(self):
        return self.accumulator >> 8

    @property
    def sub(self):
        return (self.accumulator >> 4) & 15


class LockDetector:
    def __init__(self):
        self.count = 0
        self.sum = 0
        self.code_min = 0
        self.code_max = 0
        self.reference = 0
        self.window_ok = False
        self.previous_pass = False
        self.run_length = 0
        self.run_value = 0
        self.level_sum = 0
        self.window_mean = 0
        self.window_end = False
        self.window_pass = False
        self.lock_event = False
        self.sum_loss = False
        self.slip = False

    def clock(self, enable, restart, dec, dec_d, code, state, regs, span_limit, level=None):
        level = code * FRACTION if level is None else level
        index = johnson_index(state)
        valid = index is not None
        index = index or 0

        first = self.count == 0
        last = self.count + 1 >= regs["win_len"]
        sum_now = (0 if first else self.sum) + (1 if dec_d else -1) + (1 if dec else -1)
        min_now = code if (first or code < self.code_min) else self.code_min
        max_now = code if (first or code > self.code_max) else self.code_max

        # runs in time order, dec_d before dec
        run_old = min(self.run_length + 1, 63) if (self.run_length != 0 and dec_d == self.run_value) else 1
        run_new = min(run_old + 1, 63) if dec == dec_d else 1
        run_fail = run_old > regs["run_limit"] or run_new > regs["run_limit"]

        # a sample on a state boundary dithers by one state; two or more is a slip
        deviation = (index - self.reference) % STATES
        slip_now = (not valid) or (not first and deviation not in (0, 1, STATES - 1))

        # mean over the window's last 2^k clocks, 2^k the largest power of two within win_len
        mean_shift = max(regs["win_len"].bit_length() - 1, 0)
        mean_in = self.count + (1 << mean_shift) >= regs["win_len"]
        level_now = (0 if first else self.level_sum) + (level if mean_in else 0)

        ok_now = (first or self.window_ok) and not run_fail and not slip_now
        pass_now = (last and ok_now and abs(sum_now) <= regs["sum_limit"]
                    and max_now - min_now <= span_limit)

        if not enable or restart:
            self.count = 0
            self.window_ok = False
            self.previous_pass = False
            self.run_length = 0
            self.window_end = self.window_pass = self.lock_event = self.sum_loss = self.slip = False
            return

        self.count = 0 if last else self.count + 1
        self.sum = sum_now
        self.code_min, self.code_max = min_now, max_now
        self.window_ok = ok_now
        self.run_length = run_new
        self.run_value = dec
        self.level_sum = level_now
        if first or slip_now:
            self.reference = index
        self.lock_event = pass_now and self.previous_pass
        if last:
            self.previous_pass = pass_now
            self.window_mean = level_now >> mean_shift
        self.window_end = last
        self.window_pass = pass_now
        self.sum_loss = last and abs(sum_now) > regs["lol_limit"]
        self.slip = slip_now


class Control:
    """pll_ctrl from the clock on which the run phase starts (div_rst falls, prop units enabled)."""

    INTEGRATE_AFTER = 2
    DETECT_AFTER    = 3

    def __init__(self, regs, coarse, fine, sub, tracking=None):
        self.regs = registers(regs)
        self.coarse = coarse
        self.tracking = bool(self.regs["start_gear"] if tracking is None else tracking)
        self.prop_en = TRACKING if self.tracking else ACQUISITION
        self.locked = False
        self.lol = False
        self.run_clocks = 0
        self.integral = IntegralPath(fine, sub)
        self.detector = LockDetector()
        self.sync = [0, 0]
        self.decisions = (0, 0)
        self.shifts = 0
        self.losses = 0
        self.searching = False
        self.acq_windows = 0
        self.acq_timeout = False

    def clock(self, dec, dec_d, state):
        regs = self.regs
        if self.searching:
            return

        # decision flops at pll_ctrl's inputs: the logic works on the last clock's pair
        (dec, dec_d), self.decisions = self.decisions, (dec, dec_d)
        integrate = self.run_clocks >= self.INTEGRATE_AFTER
        detect = self.run_clocks >= self.DETECT_AFTER
        detector = self.detector

        # gear changes, from the detector's registered flags; any slip or a
        # large sum in the tracking gear is loss of lock, declared or not
        shift = detect and not self.tracking and detector.lock_event
        loss = detect and self.tracking and (detector.slip or detector.sum_loss)
        research = not regs["manual"] and regs["lol_search"]
        restart = shift or loss

        # acquisition limit: windows ended without a shift since entering the gear
        expire = (detect and not self.tracking and detector.window_end and not detector.lock_event
                  and self.acq_windows + 1 >= regs["acq_limit"])
        if self.tracking:
            self.acq_windows = 0
        elif detect and detector.window_end:
            self.acq_windows += 1

        gain = regs["ki_trk"] if self.tracking else regs["ki_acq"]
        span = regs["span_trk"] if self.tracking else regs["span_acq"]
        state_sync = self.sync[1]
        confirm = detect and self.tracking and detector.lock_event
        window_mean = detector.window_mean
        detector.clock(detect, restart, dec, dec_d, self.integral.code, state_sync, regs, span,
                       self.integral.accumulator)
        if integrate:
            self.integral.accumulator = self.integral.next(dec, dec_d, gain, shift, loss and not research,
                                                           regs["shift_preload"], window_mean)
        self.sync = [state, self.sync[0]]

        if self.run_clocks != 7:
            self.run_clocks += 1
        if shift:
            self.tracking = True
            self.prop_en = TRACKING
            self.shifts += 1
        elif loss:
            self.tracking = False
            self.locked = False
            self.lol = True
            self.losses += 1
            if research:
                # back through the band search, which the model does not run
                self.searching = True
                self.prop_en = 0
                self.run_clocks = 0
            else:
                self.prop_en = ACQUISITION
        elif expire:
            # calibration restarts from LOAD, which the model does not run
            self.acq_timeout = True
            self.searching = True
            self.prop_en = 0
            self.run_clocks = 0
        elif confirm:
            self.locked = True

    def codes(self):
        return self.coarse, self.integral.fine, self.integral.sub, self.prop_en


# ============================================================================
# Closed loop
# ============================================================================

@dataclass
class Trace:
    theta: list = field(default_factory=list)       # fb less ref at each rising edge, s
    excess: list = field(default_factory=list)      # DCO timing error at each half cycle, s
    code: list = field(default_factory=list)        # integral code after each cycle
    tracking: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    slip: list = field(default_factory=list)

    def arrays(self):
        return {name: np.asarray(value) for name, value in dataclasses.asdict(self).items()}


class Loop:
    """Plant and logic closed, started on the clock that releases the dividers."""

    def __init__(self, params, regs=None, coarse=16, code=None, phase_s=0.0, tracking=None,
                 seed=1, noise=False, reference_floor_dbc=None):
        self.params = params
        self.plant = Plant(params, seed=seed, noise=noise, reference_floor_dbc=reference_floor_dbc)
        self.plant.hold()
        code = 16 * 16 if code is None else int(code)
        self.control = Control(regs, coarse, code // SUB_STEPS, code % SUB_STEPS, tracking)
        self.plant.set_codes(*self.control.codes())
        self.plant.restart(phase_s)
        self.cycles = 0
        self.trace = Trace()

    def run(self, cycles, until_locked=False):
        plant, control, trace = self.plant, self.control, self.trace
        for _ in range(cycles):
            dec, dec_d, state = plant.step()
            trace.excess.append(plant.midpoint_excess / F_TARGET)
            trace.excess.append(plant.excess_s)
            trace.theta.append(plant.phase_error_s)
            self.cycles += 1
            if self.cycles % 2 == 0:
                control.clock(dec, dec_d, state)
                plant.set_codes(*control.codes())
            trace.code.append(control.integral.accumulator / FRACTION)
            trace.tracking.append(control.tracking)
            trace.locked.append(control.locked)
            trace.slip.append(control.detector.slip)
            if until_locked and (control.locked or control.acq_timeout):
                break
        return self.trace


def place(params, coarse, code, units, error_hz=0.0, fraction=0.0):
    """Params moved so that the DCO at (coarse, code + fraction) with `units` prop units on
    runs at F_TARGET + error_hz. The move is a common shift of every band, as a small
    process shift; it is iterated because the steps follow the band's frequency."""
    fine, sub = divmod(int(code), SUB_STEPS)
    above = divmod(min(int(code) + 1, TOP // FRACTION), SUB_STEPS)

    def running(candidate):
        here = dco_frequency(candidate, coarse, fine, sub, 0)
        unit = dco_frequency(candidate, coarse, fine, sub, 1) - here
        step = dco_frequency(candidate, coarse, *above, 0) - here
        return here + fraction * step + units * unit

    placed = params
    for _ in range(6):
        miss = F_TARGET + error_hz - running(placed)
        if abs(miss) < 1.0:
            break
        placed = placed.replace(f_base_hz=placed.f_base_hz + miss * math.sqrt(params.capacitance_scale))
    return placed


# Reference cycles from a detector sample to the code it moves, at most: the
# retiming flop, the decision flop at pll_ctrl's input and the integral
# register, with dec_d waiting one cycle longer for its control edge.
INTEGRAL_LATENCY = 4


def stability_ratio(params, regs=None, tracking=False):
    """K_I (D + 2) over the gear's prop half-step, at the fine code where the steps were
    measured; the loop rule holds at 1 or less."""
    regs = registers(regs)
    gain = regs["ki_trk"] if tracking else regs["ki_acq"]
    units = bin(TRACKING if tracking else ACQUISITION).count("1")
    integral = gain / FRACTION * params.sub_step_hz
    return integral * (INTEGRAL_LATENCY + 2) / (units * params.prop_step_hz / 2)


def mean_units(regs, tracking):
    return 0.5 * bin(TRACKING if tracking else ACQUISITION).count("1")


# ============================================================================
# Figures of the model
# ============================================================================

def step_response(params, start_error_s, cycles, gear="acquisition", registers=None,
                  frequency_error_hz=0.0, coarse=16, code=264):
    """fb less ref at each rising reference edge from the first fb edge after a divider
    restart, started in lock: the DCO at `code` with its prop units at their mean runs
    frequency_error_hz above 5 GHz. Noiseless. Returns cycles + 1 phase errors, in s."""
    if gear in ("acquisition", 0, False):
        tracking = False
    elif gear in ("tracking", 1, True):
        tracking = True
    else:
        raise ModelError(f"gear {gear!r}: acquisition or tracking")
    cycles = int(cycles)
    if cycles < 1:
        raise ModelError("step_response needs at least one cycle")
    regs = dict(registers or {})
    regs["start_gear"] = int(tracking)
    placed = place(params, coarse, code, mean_units(regs, tracking), frequency_error_hz)
    loop = Loop(placed, regs, coarse=coarse, code=code, phase_s=start_error_s, tracking=tracking)
    trace = loop.run(cycles + 1)
    return np.asarray(trace.theta)


def limit_cycle(params, rest_code, fraction, cycles=4096, settle=4096, regs=None, coarse=16, phase_s=0.0):
    """Noiseless tracking run whose lock code is rest_code + fraction (sub LSB): the DCO
    timing error over the last `cycles` cycles, two samples a cycle, in s.

    A noiseless bang-bang loop can settle into one of several patterns, and
    which one it takes depends on its start, so a worst case needs a scan
    of start phases."""
    regs = dict(regs or {})
    regs["start_gear"] = 1
    placed = place(params, coarse, rest_code, mean_units(regs, True), fraction=fraction)
    loop = Loop(placed, regs, coarse=coarse, code=rest_code, phase_s=phase_s, tracking=True)
    trace = loop.run(settle + cycles)
    return np.asarray(trace.excess[-2 * cycles:]), loop


def limit_cycles(params, rest_code, fractions, phases, cycles=4096, settle=4096, regs=None, coarse=16,
                 span=64):
    """limit_cycle at every pair of lock-point fraction and start phase, run side by side.

    Each run is the same as limit_cycle's clock for clock, plant, decision
    flops, integral and lock detector alike, in arrays. Returns the DCO
    timing error over the last `cycles` cycles as samples[fraction, phase,
    2 cycles] and the losses of lock of each run. Codes are looked up in a
    table `span` sub codes either side of rest_code; a run that leaves it
    fails."""
    regs = dict(regs or {})
    regs["start_gear"] = 1
    regs = registers(regs)
    fractions = np.atleast_1d(np.asarray(fractions, dtype=float))
    phases = np.atleast_1d(np.asarray(phases, dtype=float))
    if fractions.ndim != 1 or phases.ndim != 1 or not fractions.size or not phases.size:
        raise ModelError("limit_cycles needs fractions and phases as flat lists")
    if not (np.all(np.isfinite(fractions)) and np.all(np.isfinite(phases))):
        raise ModelError("limit_cycles needs finite fractions and phases")
    cycles, settle = int(cycles), int(settle)
    if cycles < 1 or settle < 0:
        raise ModelError("limit_cycles needs at least one cycle")
    shape = (fractions.size, phases.size)
    lanes = fractions.size * phases.size

    # frequency of every code near the rest, for each fraction's placement
    rest_code = int(rest_code)
    low = max(rest_code - span, 0)
    high = min(rest_code + span, TOP // FRACTION)
    frequencies = np.empty((fractions.size, high - low + 1))
    unit_steps = np.empty_like(frequencies)
    for row, fraction in enumerate(fractions):
        placed = place(params, coarse, rest_code, mean_units(regs, True), fraction=float(fraction))
        cells = fine_cells(placed)
        for column, code in enumerate(range(low, high + 1)):
            fine, sub = divmod(code, SUB_STEPS)
            here = dco_frequency(placed, coarse, fine, sub, 0, cells)
            frequencies[row, column] = here
            unit_steps[row, column] = dco_frequency(placed, coarse, fine, sub, 1, cells) - here
    lane_frequencies = np.repeat(frequencies, phases.size, axis=0)
    lane_unit_steps = np.repeat(unit_steps, phases.size, axis=0)
    lane = np.arange(lanes)
    release = -np.tile(phases, fractions.size) * F_TARGET

    # plant, held and then released on the first step
    fine0, sub0 = divmod(rest_code, SUB_STEPS)
    accumulator = np.full(lanes, (min(fine0, FINE_CELLS) * SUB_STEPS + sub0) * FRACTION, dtype=np.int64)
    units = np.full(lanes, bin(TRACKING).count("1"), dtype=np.int64)
    f_codes = lane_frequencies[lane, (accumulator >> 4) - low]
    f_prop = lane_unit_steps[lane, (accumulator >> 4) - low] * units
    excess = np.zeros(lanes)
    sample = np.ones(lanes, dtype=np.int64)
    dec = np.ones(lanes, dtype=np.int64)
    dec_d = np.ones(lanes, dtype=np.int64)
    half = T_REF / 2
    state_offset = (0.2e-9 + 0.0) * F_TARGET

    # control
    tracking = np.ones(lanes, dtype=bool)
    searching = np.zeros(lanes, dtype=bool)
    run_clocks = np.zeros(lanes, dtype=np.int64)
    flop_dec = np.zeros(lanes, dtype=np.int64)
    flop_dec_d = np.zeros(lanes, dtype=np.int64)
    sync = [np.zeros(lanes, dtype=np.int64), np.zeros(lanes, dtype=np.int64)]
    losses = np.zeros(lanes, dtype=np.int64)
    research = bool(not regs["manual"] and regs["lol_search"])
    acq_windows = np.zeros(lanes, dtype=np.int64)
    detector = _LockDetectorArrays(lanes)

    samples = np.empty((lanes, 2 * cycles))
    for cycle in range(1, settle + cycles + 1):
        excess = excess + (f_codes + dec * f_prop - F_TARGET) * half
        dec_d, dec = dec, sample
        midpoint = excess
        excess = excess + (f_codes + dec * f_prop - F_TARGET) * half
        if cycle == 1:
            excess = release.copy()
        wrapped = (excess + DIVIDE / 2) % DIVIDE - DIVIDE / 2
        theta = -wrapped / F_TARGET - 0.0
        sample = (theta + 0.0 > params.offset_s).astype(np.int64)
        state = (STATES // 2 + np.floor((excess + state_offset) / DCO_A_STATE).astype(np.int64)) % STATES

        if cycle % 2 == 0:
            active = ~searching
            now_dec, now_dec_d = flop_dec, flop_dec_d
            flop_dec = np.where(active, dec, flop_dec)
            flop_dec_d = np.where(active, dec_d, flop_dec_d)
            integrate = active & (run_clocks >= Control.INTEGRATE_AFTER)
            detect = active & (run_clocks >= Control.DETECT_AFTER)
            shift = detect & ~tracking & detector.lock_event
            loss = detect & tracking & (detector.slip | detector.sum_loss)

            # Lanes start in tracking and, with lol_search, never return to
            # acquisition, so the acquisition limit needs counting only without it.
            expire = np.zeros(lanes, dtype=bool)
            if not research:
                ended = detect & ~tracking & detector.window_end
                expire = ended & ~detector.lock_event & (acq_windows + 1 >= regs["acq_limit"])
                acq_windows = np.where(active & tracking, 0, acq_windows + ended)
            gain = np.where(tracking, regs["ki_trk"], regs["ki_acq"])
            span_limit = np.where(tracking, regs["span_trk"], regs["span_acq"])
            window_mean = detector.window_mean.copy()
            detector.clock(active, detect, shift | loss, now_dec, now_dec_d, accumulator >> 4, sync[1], regs,
                           span_limit, accumulator)
            step = np.where((now_dec == 1) & (now_dec_d == 1), 2 * gain,
                            np.where((now_dec == 0) & (now_dec_d == 0), -2 * gain, 0))
            remove = loss & (not research)
            offset = np.where(shift, regs["shift_preload"], np.where(remove, -regs["shift_preload"], 0))
            base = np.where(shift, window_mean, accumulator + step)
            accumulator = np.where(integrate, np.clip(base + offset, 0, TOP), accumulator)
            sync = [np.where(active, state, sync[0]), np.where(active, sync[0], sync[1])]
            run_clocks = np.where(active & (run_clocks != 7), run_clocks + 1, run_clocks)

            tracking = np.where(shift, True, np.where(loss, False, tracking))
            losses += loss
            lost = (loss & research) | expire
            searching |= lost
            run_clocks = np.where(lost, 0, run_clocks)
            units = np.where(shift, bin(TRACKING).count("1"),
                             np.where(lost, 0, np.where(loss, bin(ACQUISITION).count("1"), units)))

            index = (accumulator >> 4) - low
            if index.min() < 0 or index.max() > high - low:
                raise ModelError(f"limit_cycles: a run left the code table (codes {low} to {high})")
            f_codes = lane_frequencies[lane, index]
            f_prop = lane_unit_steps[lane, index] * units

        if cycle > settle:
            column = 2 * (cycle - settle - 1)
            samples[:, column] = midpoint / F_TARGET
            samples[:, column + 1] = excess / F_TARGET
    return samples.reshape(shape + (2 * cycles,)), losses.reshape(shape)


class _LockDetectorArrays:
    """LockDetector over many runs at once, for limit_cycles."""

    def __init__(self, lanes):
        zeros = lambda: np.zeros(lanes, dtype=np.int64)  # noqa: E731
        false = lambda: np.zeros(lanes, dtype=bool)      # noqa: E731
        self.count, self.sum, self.code_min, self.code_max = zeros(), zeros(), zeros(), zeros()
        self.reference, self.run_length, self.run_value = zeros(), zeros(), zeros()
        self.level_sum, self.window_mean = zeros(), zeros()
        self.window_ok, self.previous_pass = false(), false()
        self.window_end, self.window_pass, self.lock_event = false(), false(), false()
        self.sum_loss, self.slip = false(), false()

    def clock(self, active, enable, restart, dec, dec_d, code, index, regs, span_limit, level):
        first = self.count == 0
        last = self.count + 1 >= regs["win_len"]
        sum_now = np.where(first, 0, self.sum) + np.where(dec_d == 1, 1, -1) + np.where(dec == 1, 1, -1)
        min_now = np.where(first | (code < self.code_min), code, self.code_min)
        max_now = np.where(first | (code > self.code_max), code, self.code_max)

        run_old = np.where((self.run_length != 0) & (dec_d == self.run_value),
                           np.minimum(self.run_length + 1, 63), 1)
        run_new = np.where(dec == dec_d, np.minimum(run_old + 1, 63), 1)
        run_fail = (run_old > regs["run_limit"]) | (run_new > regs["run_limit"])

        deviation = (index - self.reference) % STATES
        slip_now = ~first & (deviation != 0) & (deviation != 1) & (deviation != STATES - 1)

        mean_shift = max(regs["win_len"].bit_length() - 1, 0)
        mean_in = self.count + (1 << mean_shift) >= regs["win_len"]
        level_now = np.where(first, 0, self.level_sum) + np.where(mean_in, level, 0)

        ok_now = (first | self.window_ok) & ~run_fail & ~slip_now
        pass_now = last & ok_now & (np.abs(sum_now) <= regs["sum_limit"]) & (max_now - min_now <= span_limit)

        clear = active & (~enable | restart)
        run = active & enable & ~restart
        keep = lambda new, old: np.where(run, new, old)  # noqa: E731
        self.reference = keep(np.where(first | slip_now, index, self.reference), self.reference)
        self.lock_event = np.where(clear, False, keep(pass_now & self.previous_pass, self.lock_event))
        self.previous_pass = np.where(clear, False, keep(np.where(last, pass_now, self.previous_pass),
                                                         self.previous_pass))
        self.window_mean = keep(np.where(last, level_now >> mean_shift, self.window_mean), self.window_mean)
        self.count = np.where(clear, 0, keep(np.where(last, 0, self.count + 1), self.count))
        self.sum = keep(sum_now, self.sum)
        self.code_min, self.code_max = keep(min_now, self.code_min), keep(max_now, self.code_max)
        self.window_ok = np.where(clear, False, keep(ok_now, self.window_ok))
        self.run_length = np.where(clear, 0, keep(run_new, self.run_length))
        self.run_value = keep(dec, self.run_value)
        self.level_sum = keep(level_now, self.level_sum)
        self.window_end = np.where(clear, False, keep(last, self.window_end))
        self.window_pass = np.where(clear, False, keep(pass_now, self.window_pass))
        self.sum_loss = np.where(clear, False, keep(last & (np.abs(sum_now) > regs["lol_limit"]),
                                                    self.sum_loss))
        self.slip = np.where(clear, False, keep(slip_now, self.slip))


def peak_to_peak(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise ModelError("peak_to_peak needs finite samples")
    return float(samples.max() - samples.min())


def _welch(samples, rate, segment):
    samples = np.asarray(samples, dtype=float)
    if samples.size < segment:
        raise ModelError(f"{samples.size} samples are fewer than one segment of {segment}")
    window = np.hanning(segment)
    hop = segment // 2
    power = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, samples.size - segment + 1, hop):
        piece = samples[start:start + segment]
        piece = piece - piece.mean()
        power += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    density = power / count / (rate * np.sum(window ** 2))
    density[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / rate), density


def integrated_jitter(samples, rate, low=10e3, high=40e6, segment=2 ** 17):
    """rms of a timing error sampled at `rate`, integrated from `low` to `high` Hz."""
    frequency, density = _welch(samples, rate, segment)
    if frequency[1] > low / 2 or frequency[-1] < high:
        raise ModelError("record too short or too coarse for the jitter band")
    band = (frequency >= low) & (frequency <= high)
    return float(math.sqrt(np.sum(density[band]) * frequency[1]))


def largest_spur(samples, rate, lowest=100e3):
    """Largest phase-modulation spur of a timing error sampled at `rate`, in dBc.

    A tone of timing amplitude a at 5 GHz is a phase of beta = 2 pi f0 a, whose
    sidebands stand at 20 log10(beta / 2)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 256 or not np.all(np.isfinite(samples)):
        raise ModelError("largest_spur needs at least 256 finite samples")
    window = np.hanning(samples.size)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(samples.size, 1 / rate)
    usable = frequency >= lowest
    peak = int(np.argmax(np.where(usable, spectrum, 0)))
    beta = 2 * math.pi * F_TARGET * spectrum[peak]
    if beta <= 0:
        return -math.inf, 0.0
    return 20 * math.log10(beta / 2), float(frequency[peak])


def quarter_samples(half_samples):
    """Four samples a reference cycle from two, exact for a phase that is piecewise linear
    between the half cycles, so that the reference spur lies below the Nyquist rate."""
    half_samples = np.asarray(half_samples, dtype=float)
    middle = (half_samples[:-1] + half_samples[1:]) / 2
    result = np.empty(2 * half_samples.size - 1)
    result[0::2] = half_samples
    result[1::2] = middle
    return result


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------

SAR_STEPS    = 6
SHORT_STEPS  = 3               # short search of each higher setting (rtl/amp_trim.sv SHORT_BITS)
COARSE_WINDOWS = 5             # coarse SAR trials, a quarter of count_len each (rtl/band_search.sv)
BAND_WINDOWS = 5               # neighbour check 2 and fine steps 3, count_len each
START_CLOCKS = 3               # reset synchroniser and the load clock
SEARCH_LEAD  = 3               # released dividers before the band search (rtl/sequencer.sv)
RESTART_HOLD = 2               # dividers held before acquisition


def fixed_phases(regs=None):
    """Control clocks of the start-up phases before the divider restart, at these registers.

    With knee_enable set, the knee selection is booked at its longest: every
    setting up to amp_target searched from the one below."""
    regs = registers(regs)
    step = max(regs["trim_step"], 2)
    gap = max(regs["count_gap"], 2)
    searches = regs["amp_target"] if regs["knee_enable"] else 0
    return {
        "start": START_CLOCKS + regs["start_wait"],
        "trim": SAR_STEPS * step,
        "knee": searches * SHORT_STEPS * step,
        "band_search": SEARCH_LEAD + COARSE_WINDOWS * (max(regs["count_len"] >> 2, 1) + gap)
                       + BAND_WINDOWS * (regs["count_len"] + gap),
        "restart": RESTART_HOLD,
    }


def cold_start(params, phase_s, residual_hz, regs=None, coarse=16, code=264, seed=1, noise=False,
               limit=8192, after=512, false_pp=20e-12):
    """One start from the divider restart, with the band search's residual and start phase.

    Returns the lock time from power-up (the fixed phases booked from the
    registers plus the simulated cycles), the cycles of the shift and lock,
    and whether the lock was false: a loss of lock or more than false_pp of
    phase error in the `after` cycles that follow it. A start that does not
    lock within `limit` cycles, or on which the acquisition limit fires and
    calibration would restart, has no lock and an infinite lock time."""
    regs = registers(dict(dict(manual=0), **(regs or {})))
    placed = place(params, coarse, code, mean_units(regs, False), residual_hz)
    loop = Loop(placed, regs, coarse=coarse, code=code, phase_s=phase_s, tracking=False,
                seed=seed, noise=noise)
    trace = loop.run(limit, until_locked=True)
    booked = sum(fixed_phases(regs).values()) * T_CTRL
    result = dict(phase_s=phase_s, residual_hz=residual_hz, locked=loop.control.locked,
                  acq_timeout=loop.control.acq_timeout, lock_cycle=None, shift_cycle=None,
                  lock_s=math.inf, false_lock=False)
    tracking = np.asarray(trace.tracking)
    if tracking.any():
        result["shift_cycle"] = int(np.argmax(tracking)) + 1
    if not loop.control.locked:
        return result
    result["lock_cycle"] = loop.cycles
    result["lock_s"] = booked + loop.cycles * T_REF
    losses = loop.control.losses
    loop.run(after)
    theta = np.asarray(loop.trace.theta[-after:])
    result["after_pp_s"] = peak_to_peak(theta)
    result["false_lock"] = (loop.control.losses > losses or not loop.control.locked
                            or result["after_pp_s"] > false_pp)
    return result

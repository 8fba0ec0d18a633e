# ============================================================================
# hacpll/phase_noise.py   oscillator phase noise from the ISF and .noise
# ============================================================================
# Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
# Oscillators", IEEE Journal of Solid-State Circuits, vol. 33, no. 2, 1998.
#
#   Gamma(phi)  = delta_phi q_max / delta_q
#   L(df)       = [H + M(df)^2] / (2 q_max^2 (2 pi df)^2)
#   H           = <Gamma_eff^2 S>(f0) - <Gamma_eff sqrt(S)>(f0)^2
#   M(df)       = <Gamma_eff sqrt(S)>(df)
#
# <> is the mean over one cycle and S the one-sided density of a generator's
# current into the tank at each point of the cycle, so cyclostationary noise
# enters as Gamma_eff = Gamma alpha. H is the harmonics of Gamma_eff (c1, c2,
# ...) acting on noise near the carrier, and near its harmonics taken as equal
# to it. M is the mean (c0 / 2) acting on noise at the offset itself, flicker
# and white alike, so M^2 is the paper's c0^2 / 8 term for flicker. For a
# stationary white source H + M^2 is Gamma_rms^2 S.

import math
from pathlib import Path

import numpy as np

from hacpll.measure import MeasureError

BOLTZMANN = 1.380649e-23


# ============================================================================
# Operating point
# ============================================================================

def knee_selection(swing_of, levels, cap, knee=True, short_bits=3, bits=6):
    """(setting, tail code) that amp_trim's start-up ends on, with the swing
    swing_of(code, level) read by an ideal comparator at each setting's level.

    Setting 0 (the cap alone without knee selection) takes a full SAR from the
    top bit. Each higher setting takes a short SAR over the 2^short_bits codes
    above the code below it. A setting is kept while its step is below twice
    the step at setting 1 plus one code (at setting 2) or the sum of the first two steps
    (above it), and setting 1 only needs to be reached. A result on the
    window's top or on the top code is a setting that the tail cannot reach.
    The first setting that fails ends the selection on the one below."""
    top = (1 << bits) - 1
    window = 1 << short_bits

    def high(code, setting):
        return code > top or swing_of(code, levels[setting]) >= levels[setting]

    setting = 0 if knee else cap
    kept = 0
    for bit in reversed(range(bits)):
        if not high(kept | 1 << bit, setting):
            kept |= 1 << bit
    if not knee or kept == top or cap == 0:
        return setting, kept

    previous, first_step, limit = kept, 0, 0
    for setting in range(1, cap + 1):
        kept = 0
        for bit in reversed(range(short_bits)):
            if not high(previous + (kept | 1 << bit), setting):
                kept |= 1 << bit
        result = previous + kept
        reached = result != top and kept != window - 1
        if not ((reached and kept < limit) or (setting == 1 and reached)):
            return setting - 1, previous
        if setting == 1:
            first_step, limit = kept, 2 * kept + 1
        elif setting == 2:
            limit = first_step + kept
        previous = result
    return cap, previous


# ============================================================================
# ngspice raw files
# ============================================================================

def read_raw(path):
    """Names and values (points x variables) of a binary ngspice raw file with one real plot."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section, not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    for line in header:
        if line.startswith("\t"):
            words = line.split("\t")
            if len(words) < 4 or not words[1].isdigit() or int(words[1]) != len(names):
                raise MeasureError(f"{path}: variable line {line!r} out of order")
            names.append(words[2])
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    if count != len(names) or count == 0:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")

    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise MeasureError(f"{path}: {len(data)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(plot=fields.get("Plotname", ""), names=names, values=values)


# ============================================================================
# Phase shifts from zero crossings
# ============================================================================

def delays(reference, kicked):
    """t_reference - t_kicked for every reference edge, positive when the kicked copy runs ahead.

    Edges pair with the nearest kicked edge, which must lie within a quarter of
    the edge spacing, and both copies must hold as many edges over the span, so
    a lost or an extra edge raises."""
    reference = _sorted_times(reference, "reference")
    kicked = _sorted_times(kicked, "kicked")
    if reference.size < 3 or kicked.size < 3:
        raise MeasureError("fewer than three edges")
    spacing = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearer = np.where(np.abs(kicked[index - 1] - reference) < np.abs(kicked[index] - reference), index - 1, index)
    offset = reference - kicked[nearer]
    inside = (reference >= kicked[0] - spacing / 4) & (reference <= kicked[-1] + spacing / 4)
    if np.any(np.abs(offset[inside]) > spacing / 4):
        at = reference[inside][np.flatnonzero(np.abs(offset[inside]) > spacing / 4)[0]]
        raise MeasureError(f"no kicked edge within a quarter period of the reference edge at {at:.4e} s")
    span = (kicked >= reference[inside][0] - spacing / 4) & (kicked <= reference[inside][-1] + spacing / 4)
    if np.count_nonzero(span) != np.count_nonzero(inside):
        raise MeasureError(f"{np.count_nonzero(span)} kicked edges against {np.count_nonzero(inside)} reference edges")
    return reference[inside], offset[inside]


def phase_shifts(times, offsets, kicks, frequency, guard, taus, width=0.0):
    """Settled phase shift of each kick, in radians, with the settling time and fit residual.

    After kick k the offset moves to A_k + B_k (1 - exp(-(t - t_k) / tau)): the
    direct shift and the part that amplitude-to-phase conversion adds while the
    amplitude relaxes. The kicks' responses add, tau is common to all kicks,
    and each shift is 2 pi f (A_k + B_k). Samples closer than guard after a
    kick are left out, because the first cycle after a kick holds faster modes,
    and so are those within the kick's width before its centre.
    """
    times = _sorted_times(times, "offset")
    offsets = _finite(offsets, "offsets")
    kicks = _sorted_times(kicks, "kick")
    if offsets.shape != times.shape:
        raise MeasureError(f"{times.size} times and {offsets.size} offsets")
    if not (frequency > 0 and guard >= 0 and width >= 0):
        raise MeasureError(f"frequency {frequency}, guard {guard} and width {width} must be positive")
    taus = _finite(taus, "settling times")
    if taus.size == 0 or np.any(taus <= 0):
        raise MeasureError("settling times must be positive")

    # samples after the first kick, outside every guard
    since = times[:, None] - kicks[None, :]
    near = np.any((since >= -width) & (since < guard), axis=1)
    used = (times >= kicks[0]) & ~near
    after_last = np.count_nonzero(used & (times >= kicks[-1] + guard))
    if after_last < 4:
        raise MeasureError(f"{after_last} samples after the last kick, need four")
    since, level = since[used], offsets[used]
    on = since >= guard

    def fit(tau):
        relax = np.where(on, -np.expm1(-np.clip(since, 0, None) / tau), 0.0)
        design = np.hstack([on.astype(float), relax])
        solution, _, rank, _ = np.linalg.lstsq(design, level, rcond=None)
        if rank < design.shape[1]:
            return None
        return float(np.sqrt(np.mean((design @ solution - level) ** 2))), tau, solution

    # settling time on the grid, then by golden section between its neighbours
    fits = [fit(tau) for tau in np.sort(taus)]
    valid = [index for index, found in enumerate(fits) if found is not None]
    if not valid:
        raise MeasureError("the kicks' responses cannot be told apart; spread the kicks further")
    index = min(valid, key=lambda i: fits[i][0])
    best = fits[index]
    low, high = np.sort(taus)[max(index - 1, 0)], np.sort(taus)[min(index + 1, taus.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40 if high > low else 0):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        fit_left, fit_right = fit(left), fit(right)
        if fit_left is None or fit_right is None:
            break
        if fit_left[0] < fit_right[0]:
            high = right
            best = min(best, fit_left, key=lambda found: found[0])
        else:
            low = left
            best = min(best, fit_right, key=lambda found: found[0])
    residual, tau, solution = best
    settled = solution[:kicks.size] + solution[kicks.size:]
    return 2 * math.pi * frequency * settled, tau, residual


def kick_phases(kicks, rises):
    """Phase of each kick in [0, 2 pi), from the reference copy's rising crossings around it."""
    kicks = _sorted_times(kicks, "kick")
    rises = _sorted_times(rises, "rising")
    index = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise MeasureError("a kick lies outside the reference crossings")
    return 2 * math.pi * (kicks - rises[index]) / (rises[index + 1] - rises[index])


# ============================================================================
# Impulse sensitivity function
# ============================================================================

def isf(shifts, charge, q_max):
    """Gamma = delta_phi q_max / delta_q at each kick."""
    shifts = _finite(shifts, "shifts")
    charge = np.broadcast_to(_finite(charge, "charge"), shifts.shape)
    if np.any(charge <= 0) or not (math.isfinite(q_max) and q_max > 0):
        raise MeasureError(f"charge and q_max must be positive, not {charge} and {q_max}")
    return shifts * q_max / charge


def fourier(phases, values, orders):
    """Least-squares coefficients [m, a1, b1, a2, b2, ...] of m + sum(a_n cos n phi + b_n sin n phi)."""
    phases = _finite(phases, "phases")
    values = _finite(values, "values")
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasureError(f"{phases.size} phases and {values.size} values")
    if orders < 1 or phases.size < 2 * orders + 2:
        raise MeasureError(f"{phases.size} points cannot fit {orders} harmonics")
    design = _basis(phases, orders)
    coefficients, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("phases too close together to fit the harmonics")
    return coefficients


def evaluate(coefficients, phases):
    coefficients = _finite(coefficients, "coefficients")
    if coefficients.size % 2 != 1:
        raise MeasureError(f"{coefficients.size} coefficients, expected 1 + 2 per harmonic")
    return _basis(_finite(phases, "phases"), coefficients.size // 2) @ coefficients


def isf_rms(coefficients):
    """sqrt(m^2 + sum (a_n^2 + b_n^2) / 2), Hajimiri's Gamma_rms."""
    coefficients = _finite(coefficients, "coefficients")
    return float(math.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


def _basis(phases, orders):
    columns = [np.ones_like(phases)]
    for order in range(1, orders + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.stack(columns, axis=-1)


# ============================================================================
# Noise currents into the tank
# ============================================================================
# Each noise generator reaches the two tank nodes, held at a point of the
# cycle, as currents a and b. Three .noise outputs give P = |a|^2 S,
# Q = |b|^2 S and R = |a + b|^2 S, so the cross term is (R - P - Q) / 2.

def cross(p, q, r):
    p, q, r = (_density(value, name) for value, name in ((p, "P"), (q, "Q"), (r, "R")))
    if not p.shape == q.shape == r.shape:
        raise MeasureError(f"densities of shapes {p.shape}, {q.shape} and {r.shape}")
    return (r - p - q) / 2


def cycle_power(gamma_p, gamma_n, p, q, c):
    """<|Gamma_p a + Gamma_n b|^2 S> = <Gamma_p^2 P + Gamma_n^2 Q + 2 Gamma_p Gamma_n C> over the cycle (axis 0)."""
    gamma_p, gamma_n, p, q, c = _points(gamma_p, gamma_n, p, q, c)
    return np.mean(gamma_p ** 2 * p + gamma_n ** 2 * q + 2 * gamma_p * gamma_n * c, axis=0)


def cycle_mean(gamma_p, gamma_n, p, q, c):
    """<Gamma_eff sqrt(S)> of each generator over the cycle (axis 0), with its sign.

    A generator reaches each node with one sign through the cycle, because the
    share of its current that a held node takes only changes in size. The
    node it reaches more is taken as positive and the sign of the cross term
    gives the other."""
    gamma_p, gamma_n, p, q, c = _points(gamma_p, gamma_n, p, q, c)
    a, b = np.sqrt(p), np.sqrt(q)
    sign = np.where(c < 0, -1.0, 1.0)
    on_p = np.sum(a, axis=0) >= np.sum(b, axis=0)
    amplitude = np.where(on_p, gamma_p * a + sign * gamma_n * b, sign * gamma_p * a + gamma_n * b)
    return np.mean(amplitude, axis=0)


def harmonics(power, mean):
    """H = <Gamma_eff^2 S> - <Gamma_eff sqrt(S)>^2, the part of the power outside the mean."""
    power, mean = _density(power, "power"), _finite(mean, "mean")
    if power.shape != mean.shape:
        raise MeasureError(f"power {power.shape} and mean {mean.shape} differ in shape")
    rest = power - mean ** 2
    if np.any(rest < -1e-6 * power - 1e-300):
        raise MeasureError("a mean squared exceeds the power it comes from")
    return np.clip(rest, 0, None)


def nyquist(admittance_pp, admittance_nn, admittance_pn, temperature):
    """P, Q and C of a passive network from its admittances: 4 k T Re(Y)."""
    kelvin = temperature + 273.15
    if not kelvin > 0:
        raise MeasureError(f"temperature {temperature} C")
    return tuple(4 * BOLTZMANN * kelvin * np.real(np.asarray(value, dtype=complex))
                 for value in (admittance_pp, admittance_nn, admittance_pn))


def _points(gamma_p, gamma_n, p, q, c):
    gamma_p, gamma_n = _finite(gamma_p, "Gamma_p"), _finite(gamma_n, "Gamma_n")
    p, q = _density(p, "P"), _density(q, "Q")
    c = _finite(c, "C")
    if gamma_p.ndim != 1 or gamma_p.shape != gamma_n.shape or gamma_p.size == 0:
        raise MeasureError(f"Gamma_p {gamma_p.shape} and Gamma_n {gamma_n.shape} must be one row of points")
    if not p.shape == q.shape == c.shape or p.shape[:1] != gamma_p.shape:
        raise MeasureError(f"densities {p.shape} do not match {gamma_p.size} points")
    # each output's operating point converges on its own, so allow for a small spread
    if np.any(np.abs(c) > np.sqrt(p * q) * (1 + 1e-3) + 1e-4 * np.maximum(p, q)):
        raise MeasureError("a cross term exceeds sqrt(P Q), so the three outputs do not belong together")
    shape = (-1,) + (1,) * (p.ndim - 1)
    return gamma_p.reshape(shape), gamma_n.reshape(shape), p, q, c


# ============================================================================
# Phase noise
# ============================================================================

def density(power, q_max, offset):
    """L(df) = (H + M^2) / (2 q_max^2 (2 pi df)^2), linear, per Hz."""
    power = _density(power, "power")
    return power / (2 * _positive(q_max, "q_max") ** 2 * (2 * math.pi * _positive(offset, "offset")) ** 2)


def dbc(value):
    value = _finite(value, "phase noise")
    if np.any(value <= 0):
        raise MeasureError("phase noise must be positive to be given in dBc/Hz")
    return 10 * np.log10(value)


def corner(offsets, white_part, flicker_part):
    """Offset where the flicker part equals the white part, log-linear between
    offsets and along the end slope beyond them."""
    offsets = _sorted_times(offsets, "offset")
    white_part, flicker_part = _density(white_part, "white"), _density(flicker_part, "flicker")
    if not offsets.shape == white_part.shape == flicker_part.shape or offsets.size < 2 or offsets[0] <= 0:
        raise MeasureError("corner needs two or more positive offsets with a white and a flicker value each")
    if np.any(white_part <= 0) or np.any(flicker_part <= 0):
        raise MeasureError("corner needs positive white and flicker parts")
    ratio = np.log(flicker_part / white_part)
    logf = np.log(offsets)
    change = np.flatnonzero((ratio[:-1] >= 0) & (ratio[1:] < 0))
    if change.size:
        i = change[0]
    elif ratio[0] < 0:
        i = 0
    else:
        i = offsets.size - 2
    slope = (ratio[i + 1] - ratio[i]) / (logf[i + 1] - logf[i])
    if not slope < 0:
        raise MeasureError("the flicker part does not fall against the white part, so there is no corner")
    return float(np.exp(logf[i] - ratio[i] / slope))


# ============================================================================
# Input checks
# ============================================================================

def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} hold a value that is not finite")
    return values


def _density(values, name):
    values = _finite(values, name)
    if np.any(values < 0):
        raise MeasureError(f"{name} must not be negative")
    return values


def _positive(value, name):
    value = _finite(value, name)
    if np.any(value <= 0):
        raise MeasureError(f"{name} must be positive")
    return value


def _sorted_times(values, name):
    values = _finite(values, f"{name} times")
    if values.ndim != 1:
        raise MeasureError(f"{name} times must be one list")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} times are not sorted")
    return values

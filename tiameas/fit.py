# ---------------------------------------------------------------------------
# fit.py    parameter fits of the behavioural OTA model
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls

from tiameas import checks
from tiameas.spice import MeasureError

MIN_RESPONSE_POINTS = 20
MIN_SWEEP_POINTS    = 7
MIN_NOISE_POINTS    = 4
OPEN_CONDUCTANCE    = 1e-12     # S, below this R is infinite
CAPACITANCE_FLOOR   = -1e-16    # F, more negative than this raises

# Start grid and least-squares runs of the pole-zero fits
FREQ_MARGIN         = 1e3       # poles and zeros may leave the data by this
GRID_POINTS         = 41
STARTS_PER_SIGN     = 2
MAX_EVALUATIONS     = 150

# One radian of phase misfit counts as 0.3 neper, so 1 dB weighs as much as
# about 22 degrees. The tolerance is on magnitude, and the excess phase of
# poles above the band cannot be fitted, so a full weight would trade
# magnitude for phase that no fit can reach.
PHASE_WEIGHT        = 0.3


# ---------------------------------------------------------------------------
# Recorded responses
# ---------------------------------------------------------------------------

class _Record:
    """Checked response with ln|H| and phase (rad) inside band, and the
    base phase (0, pi or -pi) of the low-frequency end.

    The phase is unwrapped from the lowest frequency of the whole record
    before the band is cut out, so a band that starts high still sits on
    the same branch as the model.
    """

    def __init__(self, freq, response, band):
        freq = checks.scale(freq, "freq", positive=True)
        response = checks.trace(response, freq.size, "response", kind=complex)
        if freq.size < MIN_RESPONSE_POINTS:
            raise MeasureError(
                f"{freq.size} frequency points, need at least {MIN_RESPONSE_POINTS}")
        if np.any(response == 0):
            raise MeasureError("response is zero at some frequency")

        if band is None:
            inside = np.ones(freq.size, dtype=bool)
        else:
            low, high = (float(edge) for edge in band)
            if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
                raise MeasureError(f"band {band} is not an increasing pair of frequencies")
            inside = (freq >= low) & (freq <= high)
            if np.count_nonzero(inside) < MIN_RESPONSE_POINTS:
                raise MeasureError(
                    f"{np.count_nonzero(inside)} points in the band {low:g} to {high:g} Hz, "
                    f"need at least {MIN_RESPONSE_POINTS}")

        level = np.log(np.abs(response))
        phase = np.unwrap(np.angle(response))
        self.base = math.pi * round(phase[0] / math.pi)
        self.sign = 1 if self.base == 0 else -1
        self.all_freq = freq
        self.all_level = level
        self.freq = freq[inside]
        self.response = response[inside]
        self.level = level[inside]
        self.phase = phase[inside]

    def errors(self, fitted):
        """Worst magnitude error (dB) and wrapped phase error (deg) of a
        fitted response in band."""
        ratio = fitted / self.response
        return (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
                float(np.max(np.abs(np.degrees(np.angle(ratio))))))

    def model(self, poles, zero_signs):
        return _PoleZeroModel(self.freq, self.level, self.phase, self.base,
                              poles, zero_signs)

    def bounds(self, count):
        """ln-frequency bounds of count poles and zeros, ln gain free."""
        low = math.log(self.all_freq[0] / FREQ_MARGIN)
        high = math.log(self.all_freq[-1] * FREQ_MARGIN)
        return [-np.inf] + [low] * count, [np.inf] + [high] * count


def _bounded(values, lower, upper):
    """Start values pulled just inside the finite bounds."""
    finite = np.isfinite(lower) & np.isfinite(upper)
    inset = np.where(finite, 1e-6 * (upper - lower), 0.0)
    return np.clip(values, lower + inset, upper - inset)


# ---------------------------------------------------------------------------
# Real poles and zeros in log frequency
# ---------------------------------------------------------------------------

# Each first-order factor (1 + j f/fc)^(+-1) with fc = exp(x) adds to ln|H|
# and to the phase; the derivatives are taken against x.

def _factor(freq, x, sign, zero):
    """ln|.|, phase and their derivatives in x of one factor.

    sign is -1 for a right-half-plane zero, whose phase lags; zero False
    makes the factor a pole.
    """
    u = freq * np.exp(-x)
    u2 = u * u
    level = 0.5 * np.log1p(u2)
    phase = sign * np.arctan(u)
    d_level = -u2 / (1 + u2)
    d_phase = -sign * u / (1 + u2)
    if zero:
        return level, phase, d_level, d_phase
    return -level, -phase, -d_level, -d_phase


class _PoleZeroModel:
    """ln H of gain * prod(zeros) / prod(poles) with parameters
    [ln|gain|, ln pole..., ln |zero|...]."""

    def __init__(self, freq, level, phase, base, poles, zero_signs):
        self.freq = freq
        self.level = level
        self.phase = phase
        self.base = base
        self.weight = np.concatenate((np.ones(freq.size),
                                      np.full(freq.size, PHASE_WEIGHT)))
        self.poles = poles
        self.zero_signs = zero_signs

    def evaluate(self, params):
        level = np.full(self.freq.size, params[0])
        phase = np.full(self.freq.size, self.base)
        jacobian = np.zeros((2 * self.freq.size, params.size))
        jacobian[: self.freq.size, 0] = 1.0
        factors = [(1, False)] * self.poles + [(sign, True) for sign in self.zero_signs]
        for column, (sign, zero) in enumerate(factors, start=1):
            part_level, part_phase, d_level, d_phase = _factor(
                self.freq, params[column], sign, zero)
            level += part_level
            phase += part_phase
            jacobian[: self.freq.size, column] = d_level
            jacobian[self.freq.size:, column] = d_phase
        return level, phase, jacobian

    def residual(self, params):
        level, phase, _ = self.evaluate(params)
        return self.weight * np.concatenate((level - self.level, phase - self.phase))

    def jacobian(self, params):
        return self.weight[:, None] * self.evaluate(params)[2]

    def fit(self, start, lower, upper):
        lower = np.asarray(lower, dtype=float)
        upper = np.asarray(upper, dtype=float)
        start = _bounded(np.asarray(start, dtype=float), lower, upper)
        return least_squares(self.residual, start, jac=self.jacobian,
                             bounds=(lower, upper), method="trf",
                             xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=MAX_EVALUATIONS)


def _log_crossing(freq, level, target, rising=False):
    """First frequency where level falls (or rises) through target,
    interpolated in log f, or None."""
    if rising:
        level, target = -level, -target
    below = np.flatnonzero(level < target)
    if below.size == 0:
        return None
    k = below[0]
    if k == 0:
        return float(freq[0])
    x = (level[k - 1] - target) / (level[k - 1] - level[k])
    return float(freq[k - 1] * (freq[k] / freq[k - 1]) ** x)


# ---------------------------------------------------------------------------
# Open-loop gain
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class OpenLoop:
    """H = a0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)(1 + s/w3)).

    Poles are positive in the left half plane and sorted. zero_hz is
    negative for a right-half-plane zero.
    """
    a0:        float
    p1_hz:     float
    p2_hz:     float
    p3_hz:     float
    zero_hz:   float
    error_db:  float
    error_deg: float

    def response(self, freq):
        jf = 1j * np.asarray(freq, dtype=float)
        return (self.a0 * (1 + jf / self.zero_hz)
                / ((1 + jf / self.p1_hz) * (1 + jf / self.p2_hz) * (1 + jf / self.p3_hz)))


def _factor_table(freq, corners, sign, zero):
    """Stacked [ln|.|, phase] of one factor per corner frequency."""
    rows = [np.concatenate(_factor(freq, math.log(corner), sign, zero)[:2])
            for corner in corners]
    return np.array(rows)


def _open_loop_starts(record):
    """Start points [ln|a0|, ln p1, ln p2, ln p3, ln |z|], each with its
    zero sign.

    a0 and p1 come from the low-frequency level and the -3 dB point of
    the whole record. The high poles and the zero are then placed on a
    log grid against the level and phase left in the band, which holds
    the unity-gain frequency and the high-frequency phase. The best grid
    points of either zero sign are kept.
    """
    freq, level = record.all_freq, record.all_level
    p1 = _log_crossing(freq, level, level[0] - 0.5 * math.log(2)) or freq[-1]
    ln_a0 = level[0] + 0.5 * math.log1p((freq[0] / p1) ** 2)

    # What the dominant pole leaves unexplained in the band
    level_p1, phase_p1, _, _ = _factor(record.freq, math.log(p1), 1, False)
    rest = np.concatenate((ln_a0 + level_p1 - record.level,
                           record.base + phase_p1 - record.phase))

    # Pair of high poles and one zero, scored through inner products
    top = freq[-1] * FREQ_MARGIN
    grid = np.geomspace(2 * p1, 30 * freq[-1], GRID_POINTS)
    zeros = np.append(grid, top)
    poles = _factor_table(record.freq, grid, 1, False)
    pole_pole = poles @ poles.T
    pole_rest = poles @ rest
    pair = (pole_rest[:, None] + pole_rest[None, :] + pole_pole
            + 0.5 * (np.diag(pole_pole)[:, None] + np.diag(pole_pole)[None, :]))

    starts = []
    for sign in (1, -1):
        table = _factor_table(record.freq, zeros, sign, True)
        pole_zero = poles @ table.T
        zero_part = table @ rest + 0.5 * np.einsum("ij,ij->i", table, table)
        cost = (pair[:, :, None] + zero_part[None, None, :]
                + pole_zero[:, None, :] + pole_zero[None, :, :])

        # Equal poles would move together under least squares, so p3 > p2
        cost[np.tril_indices(grid.size)] = np.inf
        chosen = []
        for flat in np.argsort(cost, axis=None):
            point = np.array(np.unravel_index(flat, cost.shape))
            if all(np.max(np.abs(point - other)) > 2 for other in chosen):
                chosen.append(point)
                if len(chosen) == STARTS_PER_SIGN:
                    break
        for i, k, j in chosen:
            starts.append((sign, [ln_a0, math.log(p1), math.log(grid[i]),
                                  math.log(grid[k]), math.log(zeros[j])]))
    return starts


def _rational_start(record, iterations=12):
    """Start point from a linear fit of (n0 + n1 s) / (1 + d1 s + d2 s^2
    + d3 s^3), or None.

    Each pass divides the rows by |H D| of the pass before
    (Sanathanan-Koerner), so the misfit is relative. Complex or
    right-half-plane roots of D are replaced by their magnitude, because
    only the start is taken from them.
    """
    s = 1j * record.freq / record.freq[-1]
    response = record.response
    powers = np.column_stack((np.ones_like(s), s, -response * s,
                              -response * s ** 2, -response * s ** 3))
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        rows = powers * weight[:, None]
        rows = np.vstack((rows.real, rows.imag))
        target = response * weight
        target = np.concatenate((target.real, target.imag))
        norms = np.linalg.norm(rows, axis=0)
        solution, *_ = np.linalg.lstsq(rows / norms, target, rcond=None)
        n0, n1, d1, d2, d3 = solution / norms
        denominator = 1 + d1 * s + d2 * s ** 2 + d3 * s ** 3
        if not np.all(np.isfinite(denominator)) or np.any(denominator == 0):
            return None
        weight = 1 / np.abs(response * denominator)

    roots = np.roots([d3, d2, d1, 1])
    if roots.size != 3 or n0 == 0 or n1 == 0 or not np.all(np.isfinite(roots)):
        return None
    poles = np.sort(np.abs(roots)) * record.freq[-1]
    zero = record.freq[-1] * n0 / n1
    ln_a0 = math.log(abs(n0))
    return (1 if zero > 0 else -1,
            [ln_a0, *np.log(poles), math.log(abs(zero))])


def fit_open_loop(freq, response, band=None, tolerance_db=1.0):
    """Three-pole, one-zero fit of an open-loop gain.

    ln|H| and the unwrapped phase (rad) are fitted together over band
    (fmin, fmax), or over all data, from several start points for the
    zero sign and the high poles; the one of least squared error is kept.
    Raises when its worst magnitude error in the band exceeds
    tolerance_db.
    """
    record = _Record(freq, response, band)
    lower, upper = record.bounds(4)

    starts = _open_loop_starts(record)
    rational = _rational_start(record)
    if rational is not None:
        starts.insert(0, rational)

    best = None
    for zero_sign, start in starts:
        result = record.model(3, [zero_sign]).fit(start, lower, upper)
        if best is None or result.cost < best[1].cost:
            best = (zero_sign, result)
    zero_sign, result = best

    poles = np.sort(np.exp(result.x[1:4]))
    gain = record.sign * math.exp(result.x[0])
    zero = zero_sign * math.exp(result.x[4])
    trial = OpenLoop(gain, *poles, zero, math.nan, math.nan)
    error_db, error_deg = record.errors(trial.response(record.freq))
    if not error_db <= tolerance_db:
        raise MeasureError(
            f"open-loop fit is {error_db:.3g} dB off, more than {tolerance_db:g} dB")
    return OpenLoop(float(gain), *(float(pole) for pole in poles), float(zero),
                    error_db, error_deg)


# ---------------------------------------------------------------------------
# Output impedance shelf
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Shelf:
    """Z = r0 (1 + s/wz) / (1 + s/wp), both in the left half plane."""
    r0:       float
    zero_hz:  float
    pole_hz:  float
    error_db: float

    def response(self, freq):
        jf = 1j * np.asarray(freq, dtype=float)
        return self.r0 * (1 + jf / self.zero_hz) / (1 + jf / self.pole_hz)


def fit_shelf(freq, response, band=None, tolerance_db=1.0):
    """First-order fit of an impedance stepping between two plateaus,
    done as fit_open_loop and with the same error rules."""
    record = _Record(freq, response, band)
    lower, upper = record.bounds(2)

    # Plateaus at the band ends, step centred where ln|Z| is halfway
    low_level = record.level[0]
    step = record.level[-1] - low_level
    middle = _log_crossing(record.freq, record.level, low_level + step / 2, rising=step > 0)
    if middle is None:
        middle = math.sqrt(record.freq[0] * record.freq[-1])
    half = max(abs(step), 0.1) / 2

    # A rising step has its zero below the pole; the other order is tried too
    best = None
    for shift in (0.0, -2.0, 2.0):
        for order in (1, -1):
            spread = order * half * (1 if step >= 0 else -1)
            centre = math.log(middle) + shift
            start = [low_level, centre + spread, centre - spread]
            result = record.model(1, [1]).fit(start, lower, upper)
            if best is None or result.cost < best.cost:
                best = result

    resistance = record.sign * math.exp(best.x[0])
    pole, zero = np.exp(best.x[1:3])
    trial = Shelf(resistance, zero, pole, math.nan)
    error_db, _ = record.errors(trial.response(record.freq))
    if not error_db <= tolerance_db:
        raise MeasureError(
            f"shelf fit is {error_db:.3g} dB off, more than {tolerance_db:g} dB")
    return Shelf(float(resistance), float(zero), float(pole), error_db)


# ---------------------------------------------------------------------------
# Static transfer with a cubic term
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Cubic:
    """Open-circuit output x - a3 x^3 of the linear output
    x = gain (vin - offset)."""
    gain:     float
    a3:       float
    offset:   float
    residual: float

    def hd3_dbc(self, amplitude):
        """Open-loop third harmonic of a sine of output amplitude (V peak),
        to first order in a3."""
        if not (math.isfinite(amplitude) and amplitude > 0):
            raise MeasureError(f"amplitude {amplitude} V must be above zero")
        if self.a3 == 0:
            return -math.inf
        return 20 * math.log10(abs(self.a3) * amplitude ** 2 / 4)


def fit_cubic(vout, vin):
    """Gain, cubic coefficient and offset of a static sweep.

    vin = c0 + (vout + a3 vout^3) / gain + c2 vout^2 is fitted by linear
    least squares, which inverts x - a3 x^3 to first order in a3. The
    residual is the rms misfit of vin in V.
    """
    vout = np.asarray(vout, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if vout.ndim != 1 or vout.shape != vin.shape:
        raise MeasureError(f"vout {vout.shape} and vin {vin.shape} differ in shape")
    if vout.size < MIN_SWEEP_POINTS:
        raise MeasureError(f"{vout.size} sweep points, need at least {MIN_SWEEP_POINTS}")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(vin))):
        raise MeasureError("sweep holds NaN or inf")
    if not (vout.min() < 0 < vout.max()):
        raise MeasureError(
            f"vout spans {vout.min():.4g} to {vout.max():.4g} V, not both signs")

    # Columns are scaled by the output swing to keep the system well conditioned
    swing = np.max(np.abs(vout))
    unit = vout / swing
    design = np.column_stack((np.ones_like(unit), unit, unit ** 2, unit ** 3))
    coefficients, _, rank, _ = np.linalg.lstsq(design, vin, rcond=None)
    if rank < 4:
        raise MeasureError("sweep has too few distinct vout values for a cubic")
    offset, linear, _, cubic = coefficients / swing ** np.arange(4)
    if linear == 0:
        raise MeasureError("vin does not follow vout, gain is infinite")

    misfit = vin - design @ coefficients
    return Cubic(gain=float(1 / linear), a3=float(cubic / linear),
                 offset=float(offset), residual=float(np.sqrt(np.mean(misfit ** 2))))


# ---------------------------------------------------------------------------
# Noise density
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    """density^2 = white^2 (1 + corner_hz / f)."""
    white:     float
    corner_hz: float
    error_pct: float

    def density(self, freq):
        return self.white * np.sqrt(1 + self.corner_hz / np.asarray(freq, dtype=float))


def fit_noise(freq, density):
    """White level and 1/f corner of a noise density.

    density^2 is fitted against [1, 1/f] with non-negative coefficients.
    Each row is divided by density^2, so the relative error is what is
    minimised and the low-frequency points do not swamp the floor.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape:
        raise MeasureError(f"freq {freq.shape} and density {density.shape} differ in shape")
    if freq.size < MIN_NOISE_POINTS:
        raise MeasureError(f"{freq.size} noise points, need at least {MIN_NOISE_POINTS}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("noise data holds NaN or inf")
    if np.any(freq <= 0):
        raise MeasureError("noise frequencies must be above zero")
    if np.any(density <= 0):
        raise MeasureError("noise density must be above zero")

    power = density ** 2
    design = np.column_stack((np.ones_like(freq), 1 / freq)) / power[:, None]
    (floor, flicker), _ = nnls(design, np.ones_like(freq))
    if not floor > 0:
        raise MeasureError("noise density has no white floor")

    white = math.sqrt(floor)
    corner = flicker / floor
    fitted = white * np.sqrt(1 + corner / freq)
    error_pct = float(100 * np.max(np.abs(fitted / density - 1)))
    return Noise(white=white, corner_hz=float(corner), error_pct=error_pct)


# ---------------------------------------------------------------------------
# Parallel R and C
# ---------------------------------------------------------------------------

def rc_from_admittance(freq, admittance):
    """(r_ohm, c_farad) of Y = 1/R + sC over frequency.

    Conductance and imag(Y)/w are each averaged, their least-squares fit
    to a constant. R is math.inf below 1e-12 S. A capacitance between
    -1e-16 F and zero is taken as 0.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.size == 0 or freq.shape != admittance.shape:
        raise MeasureError(
            f"freq {freq.shape} and admittance {admittance.shape} differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))):
        raise MeasureError("admittance data holds NaN or inf")
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be above zero")

    conductance = float(np.mean(admittance.real))
    capacitance = float(np.mean(admittance.imag / (2 * np.pi * freq)))
    if capacitance < CAPACITANCE_FLOOR:
        raise MeasureError(f"capacitance {capacitance:.4g} F is negative")
    if conductance < -OPEN_CONDUCTANCE:
        raise MeasureError(f"conductance {conductance:.4g} S is negative")

    resistance = math.inf if conductance < OPEN_CONDUCTANCE else 1 / conductance
    return resistance, max(capacitance, 0.0)

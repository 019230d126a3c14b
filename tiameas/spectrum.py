# ---------------------------------------------------------------------------
# spectrum.py    coherent spectrum, harmonics and two-tone IM3
# ---------------------------------------------------------------------------

import math
from fractions import Fraction

import numpy as np
from scipy.interpolate import CubicSpline

from tiameas import checks
from tiameas.spice import MeasureError

MIN_POINTS = 64
MAX_SAMPLES = 1 << 24


def _power_of_two(count):
    return 1 << max(int(math.ceil(math.log2(max(count, 1)))), 0)


# ---------------------------------------------------------------------------
# Coherent resampling
# ---------------------------------------------------------------------------

def coherent(t, v, f0, periods, points=256):
    """One-sided complex spectrum of the last whole periods of 1/f0.

    The window is resampled by a cubic spline onto points samples a
    period; bin k is k*f0 and holds the peak amplitude, so a cosine
    A*cos(2*pi*f0*(t - t_start) + phi) gives bin 1 = A*exp(j*phi), with
    t_start the start of the window. Returns bins 0 to points/2.
    """
    t = checks.scale(t, "t")
    v = checks.trace(v, t.size, "v")
    if not f0 > 0:
        raise MeasureError(f"f0 = {f0} must be above zero")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods = {periods} must be a whole number >= 1")
    if int(points) != points or points < MIN_POINTS:
        raise MeasureError(f"points = {points} must be a whole number >= {MIN_POINTS}")
    periods = int(periods)
    points = int(points)
    count = periods * points
    if count > MAX_SAMPLES:
        raise MeasureError(f"{count} resampled points exceed {MAX_SAMPLES}")

    span = periods / f0
    t_start = t[-1] - span
    if t_start < t[0] - 1e-9 * span:
        raise MeasureError(
            f"record of {t[-1] - t[0]:.6g} s is shorter than "
            f"{periods} periods of {f0:g} Hz ({span:.6g} s)")
    t_start = max(t_start, t[0])

    # Spline over the window and three samples before it
    first = max(int(np.searchsorted(t, t_start, side="right")) - 4, 0)
    if t.size - first < 4:
        raise MeasureError("too few samples in the window for a cubic spline")
    spline = CubicSpline(t[first:], v[first:])
    grid = t_start + np.arange(count) * (span / count)
    spectrum = np.fft.rfft(spline(grid)) / count
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum[::periods]


# ---------------------------------------------------------------------------
# Harmonic distortion
# ---------------------------------------------------------------------------

def harmonic_dbc(t, v, f0, n, periods, points=None):
    """Level of harmonic n of f0 relative to the fundamental, in dBc."""
    if int(n) != n or n < 2:
        raise MeasureError(f"harmonic n = {n} must be a whole number >= 2")
    n = int(n)
    if points is None:
        points = max(256, _power_of_two(4 * n))
    bins = coherent(t, v, f0, periods, points)
    if n >= bins.size - 1:
        raise MeasureError(f"harmonic {n} needs more than {points} points a period")
    if bins[1] == 0:
        raise MeasureError("fundamental is zero")
    if bins[n] == 0:
        return -math.inf
    return float(20 * np.log10(abs(bins[n]) / abs(bins[1])))


# ---------------------------------------------------------------------------
# Two-tone intermodulation
# ---------------------------------------------------------------------------

def common_frequency(f1, f2):
    """Greatest common divisor of two frequencies, read as decimals."""
    a = Fraction(repr(float(f1)))
    b = Fraction(repr(float(f2)))
    numerator = math.gcd(a.numerator * b.denominator, b.numerator * a.denominator)
    return float(Fraction(numerator, a.denominator * b.denominator))


def im3_dbc(t, v, f1, f2, periods_of_difference, points=None):
    """Worst third-order intermodulation product of two tones, in dBc.

    The window is whole periods of gcd(f1, f2), the difference frequency
    when f2 - f1 divides both. Each product, at 2*f1 - f2 and at
    2*f2 - f1, is taken relative to the mean power of the two tones, and
    the larger of the two is returned.
    """
    if not (f1 > 0 and f2 > 0) or f1 == f2:
        raise MeasureError(f"tones {f1:g} and {f2:g} Hz must differ and be above zero")
    low, high = sorted((float(f1), float(f2)))
    if 2 * low - high <= 0:
        raise MeasureError(f"2*{low:g} - {high:g} Hz is not a positive frequency")

    step = common_frequency(low, high)
    k_low = round(low / step)
    k_high = round(high / step)
    if points is None:
        points = _power_of_two(MIN_POINTS * k_high)
    bins = coherent(t, v, step, periods_of_difference, points)
    if 2 * k_high - k_low >= bins.size - 1:
        raise MeasureError(f"2*f2 - f1 needs more than {points} points a period")

    tone_power = (abs(bins[k_low]) ** 2 + abs(bins[k_high]) ** 2) / 2
    if tone_power == 0:
        raise MeasureError("both tones are zero")
    products = (abs(bins[2 * k_low - k_high]) ** 2, abs(bins[2 * k_high - k_low]) ** 2)
    worst = max(products)
    if worst == 0:
        return -math.inf
    return float(10 * np.log10(worst / tone_power))

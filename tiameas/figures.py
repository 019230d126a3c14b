# ---------------------------------------------------------------------------
# figures.py    bench figures built from settling and tones
# ---------------------------------------------------------------------------

import math

import numpy as np

from tiameas import checks
from tiameas.settle import NotSettled, settle_time
from tiameas.spectrum import coherent
from tiameas.spice import MeasureError


# ---------------------------------------------------------------------------
# Common-mode kick
# ---------------------------------------------------------------------------

def edge_settle(t, v, start, stop, share, tol_min, lead=20e-9):
    """Settling after an edge at start, within max(share of the largest
    excursion from the value at stop, tol_min), before stop."""
    t = checks.scale(t, "t")
    v = checks.trace(v, t.size, "v")
    if not start < stop <= t[-1] + 1e-15:
        raise MeasureError(f"edge window {start:g} to {stop:g} s outside the record")
    window = (t >= start - lead) & (t <= stop)
    final = v[window][-1]
    excursion = float(np.max(np.abs(v[window] - final)))
    tol = max(share * excursion, tol_min)
    return settle_time(t[window], v[window], final, tol, start)


def worst_settle(t, v, edges, share, tol_min):
    """Longest settling over several (start, stop) edges."""
    if not edges:
        raise MeasureError("no edges given")
    return max(edge_settle(t, v, start, stop, share, tol_min) for start, stop in edges)


# ---------------------------------------------------------------------------
# Transimpedance of a tone
# ---------------------------------------------------------------------------

def tone_transimpedance_db(t, vout, f0, periods, end, iin_peak):
    """|vout| at f0 over the whole periods that end at end, per ampere of
    input peak, in dBohm."""
    if not iin_peak > 0:
        raise MeasureError(f"input peak {iin_peak} must be above zero")
    t = checks.scale(t, "t")
    vout = checks.trace(vout, t.size, "vout")
    if end > t[-1] + 1e-12:
        raise MeasureError(f"window end {end:g} s after the record, {t[-1]:g} s")
    kept = t <= end + 1e-12
    bins = coherent(t[kept], vout[kept], f0, periods)
    if bins[1] == 0:
        raise MeasureError("no signal at the tone")
    return float(20 * np.log10(abs(bins[1]) / iin_peak))


def worst_error(levels, targets):
    """Largest |level - target| over pairs, in the levels' unit."""
    if len(levels) != len(targets) or not levels:
        raise MeasureError("levels and targets must pair up and not be empty")
    errors = [abs(level - target) for level, target in zip(levels, targets)]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("a level or target is not finite")
    return max(errors)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def floored_settle(t, v, windows, share, floor):
    """Longest settling over (start, stop) windows, each to within share
    of its own value at stop. None when any such final value is below
    the absolute floor, as for a reference that never started."""
    t = checks.scale(t, "t")
    v = checks.trace(v, t.size, "v")
    if not windows:
        raise MeasureError("no windows given")
    worst = 0.0
    for start, stop in windows:
        if not start < stop <= t[-1] + 1e-15:
            raise MeasureError(f"window {start:g} to {stop:g} s outside the record")
        window = (t >= start) & (t <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"window {start:g} to {stop:g} s holds under 2 samples")
        final = v[window][-1]
        if final < floor:
            return None
        settled = settle_time(t[window], v[window], final, share * final, start)
        worst = max(worst, settled)
    return worst


def startup_cm(t, vcm, idd, floor, ramp_end, en_fall, en_rise, target, tol):
    """Common-mode settling of a start-up record, in s, counted while the
    supply current is at or above floor.

    The record ramps the supply with EN high up to ramp_end, takes EN low
    at en_fall and high again at en_rise. Settling is timed from the end
    of the ramp (and must be reached before EN falls) and from EN rising
    (to the end of the record). Returns (from_ramp, from_enable), each
    None when that phase never settles.
    """
    t = checks.scale(t, "t")
    vcm = checks.trace(vcm, t.size, "vcm")
    idd = checks.trace(idd, t.size, "idd")
    if not t[0] <= ramp_end < en_fall < en_rise < t[-1]:
        raise MeasureError(
            f"start-up instants {ramp_end:g}, {en_fall:g}, {en_rise:g} s "
            f"do not lie in order inside the record")
    alive = idd >= floor
    results = []
    for start, stop in ((ramp_end, en_fall), (en_rise, t[-1])):
        window = (t >= start) & (t <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"window {start:g} to {stop:g} s holds under 2 samples")
        try:
            results.append(settle_time(t[window], vcm[window], target, tol, start,
                                       ok=alive[window]))
        except NotSettled:
            results.append(None)
    return tuple(results)


def largest_excursion(t, v, target, start):
    """Largest |v - target| from start to the end of the record, and the
    value of v there."""
    t = checks.scale(t, "t")
    v = checks.trace(v, t.size, "v")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s outside the record")
    later = v[t >= start]
    k = int(np.argmax(np.abs(later - target)))
    return float(abs(later[k] - target)), float(later[k])

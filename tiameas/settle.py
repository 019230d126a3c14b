# ---------------------------------------------------------------------------
# settle.py    settling time and level crossings of transients
# ---------------------------------------------------------------------------

import numpy as np

from tiameas import checks
from tiameas.spice import MeasureError


class NotSettled(MeasureError):
    """A valid record that does not settle before its end."""


def _start(t, t0):
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"t0 = {t0:g} s outside the record, {t[0]:g} to {t[-1]:g} s")


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settle_time(t, v, target, tol, t0, ok=None, hold=0.0):
    """Time from t0 after which |v - target| <= tol, and ok if given, hold
    for every later sample up to the end of the record.

    The instant is interpolated where v enters the band. When ok is the
    last condition to fail, it cannot be interpolated and the first
    sample of the good run counts. Raises if the record is not settled at
    its last sample or ends less than hold after the settling instant.
    """
    t = checks.scale(t, "t")
    v = checks.trace(v, t.size, "v")
    _start(t, t0)
    if not tol > 0:
        raise MeasureError(f"tol = {tol} must be above zero")
    error = v - target
    good = np.abs(error) <= tol
    if ok is not None:
        ok = np.asarray(ok)
        if ok.dtype != bool or ok.shape != t.shape:
            raise MeasureError(f"ok needs {t.size} booleans")
        good &= ok
    if not good[-1]:
        raise NotSettled(
            f"not settled at the end of the record, t = {t[-1]:g} s, "
            f"v - target = {error[-1]:.4g}")

    failing = np.flatnonzero(~good)
    if failing.size == 0:
        instant = t[0]
    else:
        j = failing[-1]
        if ok is not None and not ok[j]:
            instant = t[j + 1]
        else:
            edge = tol if error[j] > tol else -tol
            x = (error[j] - edge) / (error[j] - error[j + 1])
            instant = t[j] + x * (t[j + 1] - t[j])
    settled = max(instant, t0)
    if t[-1] - settled < hold:
        raise MeasureError(
            f"record ends {t[-1] - settled:.4g} s after settling, "
            f"less than the hold of {hold:g} s")
    return float(settled - t0)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def first_crossing(t, v, level, t0, rising=True):
    """Absolute time of the first crossing of level after t0, interpolated.

    A rising crossing goes from below level to level or above; a
    falling one the other way. The record starts at t0 with v
    interpolated there, so a level already passed at t0 is not a crossing.
    """
    t = checks.scale(t, "t")
    v = checks.trace(v, t.size, "v")
    _start(t, t0)
    later = t > t0
    times = np.concatenate(([t0], t[later]))
    values = np.concatenate(([np.interp(t0, t, v)], v[later]))
    if rising:
        hits = (values[:-1] < level) & (values[1:] >= level)
    else:
        hits = (values[:-1] > level) & (values[1:] <= level)
    found = np.flatnonzero(hits)
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g} after {t0:g} s")
    k = found[0]
    x = (level - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + x * (times[k + 1] - times[k]))

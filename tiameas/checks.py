# ---------------------------------------------------------------------------
# checks.py    argument checks shared by the measurements
# ---------------------------------------------------------------------------

import numpy as np

from tiameas.spice import MeasureError


def scale(values, name, positive=False):
    """Finite, strictly increasing 1-D float array of at least 2 samples."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} needs a 1-D array of at least 2 samples")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    if not np.all(np.diff(array) > 0):
        raise MeasureError(f"{name} is not strictly increasing")
    if positive and array[0] <= 0:
        raise MeasureError(f"{name} must be above zero for a log axis")
    return array


def trace(values, size, name, kind=float):
    """Finite 1-D array of the same length as its scale."""
    array = np.asarray(values, dtype=kind)
    if array.ndim != 1 or array.size != size:
        raise MeasureError(f"{name} needs {size} samples, has shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def log_position(freq, f):
    """Index k and fraction x of f between freq[k] and freq[k+1] in log f."""
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(
            f"{f:g} Hz outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    k = min(int(np.searchsorted(freq, f, side="right")) - 1, freq.size - 2)
    x = np.log(f / freq[k]) / np.log(freq[k + 1] / freq[k])
    return k, float(x)

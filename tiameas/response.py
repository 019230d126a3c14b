# ---------------------------------------------------------------------------
# response.py    reference level, -3 dB bandwidth and peaking
# ---------------------------------------------------------------------------

import numpy as np

from tiameas import checks
from tiameas.spice import MeasureError

HALF_POWER_DB = 10 * np.log10(2.0)


def bandwidth(freq, H, f_ref=100e3):
    """Reference level, -3 dB frequency and peaking of a response H.

    The reference is |H(f_ref)|, interpolated in dB over log f. The -3 dB
    frequency is the first one above f_ref where |H| has fallen 3.0103 dB
    below it, interpolated the same way. Peaking is the largest level
    over f >= f_ref relative to the reference, so never below 0 dB.
    Returns (ref_db, bw_hz, peak_db).
    """
    freq = checks.scale(freq, "freq", positive=True)
    H = checks.trace(H, freq.size, "H", kind=complex)
    magnitude = np.abs(H)
    if np.any(magnitude == 0):
        raise MeasureError("|H| is zero at some frequency")
    level = 20 * np.log10(magnitude)

    k, x = checks.log_position(freq, f_ref)
    ref_db = float(level[k] + x * (level[k + 1] - level[k]))

    # Samples above f_ref, led by the interpolated reference point
    later = np.flatnonzero(freq > f_ref)
    above_freq = np.concatenate(([f_ref], freq[later]))
    above_level = np.concatenate(([ref_db], level[later])) - ref_db
    peak_db = float(above_level.max())

    limit = -HALF_POWER_DB
    below = np.flatnonzero(above_level < limit)
    if below.size == 0:
        raise MeasureError(
            f"|H| never falls 3 dB below {ref_db:.3f} dB up to {freq[-1]:g} Hz")
    j = below[0]
    x = (above_level[j - 1] - limit) / (above_level[j - 1] - above_level[j])
    bw_hz = float(np.exp(np.log(above_freq[j - 1])
                         + x * np.log(above_freq[j] / above_freq[j - 1])))
    return ref_db, bw_hz, peak_db

# ---------------------------------------------------------------------------
# trim.py    transfer of the offset trim DAC
# ---------------------------------------------------------------------------

import numpy as np

from tiameas.spice import MeasureError, read_wrdata

CODES = 128
ZERO_CODE = 64
CODE_PERIOD = 1e-6
READ_AT = 0.9


def read_codes(path, names=("vout_mv", "thr_mv", "idd_code_ma")):
    """Each vector at every code, from a transient whose code counts up by
    one each CODE_PERIOD from 0 at t = 0, read READ_AT into each code."""
    data = read_wrdata(path, list(names))
    time = next(value for name, value in data.items() if name not in names)
    end = CODES * CODE_PERIOD
    if time[0] > 0 or time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"{path}: the run spans {time[0]:.3g} to {time[-1]:.3g} s, "
                           f"not 0 to {end:.3g} s")
    at = (np.arange(CODES) + READ_AT) * CODE_PERIOD
    found = {}
    for name in names:
        if not np.all(np.isfinite(data[name])):
            raise MeasureError(f"{path}: {name} is not finite everywhere")
        found[name] = np.interp(at, time, data[name])
    return found


def transfer(vout_mv):
    """LSB, range each way from the code of zero current, DNL and INL of a
    transfer over every code, ordered by code."""
    vout = np.asarray(vout_mv, dtype=float)
    if vout.shape != (CODES,):
        raise MeasureError(f"a transfer has {CODES} codes, not {vout.shape}")
    lsb = (vout[-1] - vout[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"the transfer falls from code 0 to {CODES - 1} ({lsb:.4g} mV a code)")
    steps = np.diff(vout) / lsb
    line = vout[0] + lsb * np.arange(CODES)
    positive = vout[-1] - vout[ZERO_CODE]
    negative = vout[ZERO_CODE] - vout[0]
    return {
        "lsb_mv": lsb,
        "pos_mv": positive,
        "neg_mv": negative,
        "range_mv": min(positive, negative),
        "dnl_lsb": float(np.max(np.abs(steps - 1))),
        "inl_lsb": float(np.max(np.abs(vout - line)) / lsb),
        "zero_mv": float(vout[ZERO_CODE]),
        "monotonic": int(bool(np.all(steps > 0))),
    }

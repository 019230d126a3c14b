# ---------------------------------------------------------------------------
# trim.py    transfer of the offset trim DAC
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from tiameas.spice import MeasureError

CODES = 128
ZERO_CODE = 64
_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s*$")


def read_codes(path):
    """Output offset in mV at each code, from 'code value' lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"trim codes: {error}") from error
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = _LINE.match(line)
        try:
            code, value = int(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise MeasureError(f"{path}: line not understood: {line!r}") from None
        if code in found:
            raise MeasureError(f"{path}: code {code} appears twice")
        if not math.isfinite(value):
            raise MeasureError(f"{path}: code {code} reads {value}")
        found[code] = value
    if sorted(found) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(found))
        raise MeasureError(f"{path}: codes missing {missing[:8]}, or out of range")
    return np.array([found[code] for code in range(CODES)])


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

# ---------------------------------------------------------------------------
# sar.py    successive-approximation search of the offset trim
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from tiameas.spice import MeasureError

BITS = 7
ZERO_CODE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1


@dataclass(frozen=True)
class Trial:
    code: int
    above: int


@dataclass(frozen=True)
class Search:
    code: int
    trials: tuple


def search(decide, bits=BITS):
    """Trim code found MSB first, and the record of its trials.

    decide(code) returns 1 when the output at that code lies above the
    comparator's threshold, which clears the trial bit, and 0 to keep it.
    """
    code = 0
    trials = []
    for position in reversed(range(bits)):
        trial = code | 1 << position
        above = decide(trial)
        if isinstance(above, bool):
            above = int(above)
        if not isinstance(above, int) or above not in (0, 1):
            raise MeasureError(f"decision at code {trial} is {above!r}, not 0 or 1")
        trials.append(Trial(trial, above))
        if not above:
            code = trial
    return Search(code, tuple(trials))

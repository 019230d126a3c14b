# ---------------------------------------------------------------------------
# make_cases.py    step records of the settling tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).resolve().relative_to(HERE.parents[2])
sys.path.insert(0, str(HERE.parent))

import writers  # noqa: E402

SIZE_LIMIT = 60_000

TAU = 200e-9
T0 = 1e-6
STEP = 0.1
STOP = 4e-6
# 5 ns rather than 2 ns keeps each record under the size limit
MAX_STEP = 5e-9
SEED = 5


def write_record(name, note, columns):
    writers.write_record(HERE / name, SCRIPT, note, columns, SIZE_LIMIT)


def uneven_time(stop, max_step, seed):
    """Steps between a quarter and all of max_step, holding T0 as a sample."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.25, 1.0, int(2 * stop / max_step) + 10) * max_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(t[t < stop], [T0, stop])


def step_response(t, sign):
    """0.7 V before T0, then a first-order step of sign * STEP."""
    rise = STEP * (1 - np.exp(-np.clip(t - T0, 0, None) / TAU))
    return 0.7 + sign * rise


if __name__ == "__main__":
    t = uneven_time(STOP, MAX_STEP, SEED)
    for name, sign in (("step_rising.txt", 1.0), ("step_falling.txt", -1.0)):
        write_record(name, f"0.7 V, then a step of {sign * STEP:+g} V at 1 us with tau 200 ns, "
                           f"to 4 us in uneven steps of 1.25 to 5 ns, seed {SEED}",
                     {"time": t, "v": step_response(t, sign)})

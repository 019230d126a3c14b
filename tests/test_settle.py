# ---------------------------------------------------------------------------
# test_settle.py    settling time and level crossings
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from tiameas.settle import NotSettled, first_crossing, settle_time
from tiameas.spice import MeasureError

TAU = 200e-9
T0 = 1e-6
STEP = 0.1


def uneven_time(stop, max_step, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.25, 1.0, int(2 * stop / max_step) + 10) * max_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.union1d(t[t < stop], [T0, stop])


T = uneven_time(4e-6, 2e-9)


def step_response(t, sign=1.0):
    """0.7 V before T0, then a first-order step of sign * STEP."""
    rise = STEP * (1 - np.exp(-np.clip(t - T0, 0, None) / TAU))
    return 0.7 + sign * rise


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["rising", "falling"])
@pytest.mark.parametrize("tol", [1e-3, 10e-3])
def test_first_order_settling_time(sign, tol):
    v = step_response(T, sign)
    expected = TAU * np.log(STEP / tol)
    measured = settle_time(T, v, 0.7 + sign * STEP, tol, T0)
    assert measured * 1e9 == pytest.approx(expected * 1e9, abs=0.5)


def test_target_on_the_wrong_side_does_not_settle():
    v = step_response(T, 1.0)
    with pytest.raises(NotSettled):
        settle_time(T, v, 0.7 - STEP, 1e-3, T0)


def test_gate_holds_settling_until_it_is_true():
    v = step_response(T, 1.0)
    alive_from = 2.5e-6
    measured = settle_time(T, v, 0.8, 1e-3, T0, ok=T >= alive_from)
    first = T[np.searchsorted(T, alive_from)]
    assert measured == pytest.approx(first - T0, abs=1e-12)


def test_gate_false_at_the_end_is_not_settled():
    v = step_response(T, 1.0)
    with pytest.raises(NotSettled):
        settle_time(T, v, 0.8, 1e-3, T0, ok=T < 3.9e-6)


def test_settled_before_t0_counts_as_zero():
    v = np.full(T.size, 0.7)
    assert settle_time(T, v, 0.7, 1e-3, T0) == 0.0


def test_hold_longer_than_the_rest_of_the_record_raises():
    v = step_response(T, 1.0)
    with pytest.raises(MeasureError):
        settle_time(T, v, 0.8, 1e-3, T0, hold=3e-6)


@pytest.mark.parametrize("case", ["nan", "t0_outside", "zero_tol", "short_ok", "unsorted"])
def test_garbled_input_raises_a_plain_measure_error(case):
    t, v, tol, t0, ok = T.copy(), step_response(T), 1e-3, T0, None
    if case == "nan":
        v[10] = np.nan
    elif case == "t0_outside":
        t0 = 5e-6
    elif case == "zero_tol":
        tol = 0.0
    elif case == "short_ok":
        ok = np.ones(T.size - 1, dtype=bool)
    elif case == "unsorted":
        t[[5, 6]] = t[[6, 5]]
    with pytest.raises(MeasureError) as raised:
        settle_time(t, v, 0.8, tol, t0, ok=ok)
    assert not isinstance(raised.value, NotSettled)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_rising_and_falling_crossings_of_a_known_step():
    level = 0.75
    expected = T0 + TAU * np.log(STEP / (0.8 - level))
    rising = first_crossing(T, step_response(T, 1.0), level, 0.0, rising=True)
    assert rising * 1e9 == pytest.approx(expected * 1e9, abs=0.5)

    falling = first_crossing(T, step_response(T, -1.0), 0.65, 0.0, rising=False)
    assert falling * 1e9 == pytest.approx(expected * 1e9, abs=0.5)


def test_crossing_in_the_other_direction_is_not_found():
    with pytest.raises(MeasureError):
        first_crossing(T, step_response(T, 1.0), 0.75, 0.0, rising=False)


def test_level_passed_before_t0_is_not_a_crossing():
    with pytest.raises(MeasureError):
        first_crossing(T, step_response(T, 1.0), 0.75, 3e-6, rising=True)

# ---------------------------------------------------------------------------
# test_settle.py    settling time and level crossings
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import record
from tiameas.settle import NotSettled, first_crossing, settle_time
from tiameas.spice import MeasureError

# Both records hold a first-order step of 0.1 V from 0.7 V at T0 with
# a 200 ns time constant, on the same uneven time axis
TAU = 200e-9
T0 = 1e-6
STEP = 0.1
RISING = record("settle/step_rising.txt")
FALLING = record("settle/step_falling.txt")
T = RISING["time"]


def step_response(sign=1.0):
    """Fresh copy of the rising or falling record."""
    step = RISING if sign > 0 else FALLING
    np.testing.assert_array_equal(step["time"], T)
    return step["v"].copy()


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["rising", "falling"])
@pytest.mark.parametrize("tol", [1e-3, 10e-3])
def test_first_order_settling_time(sign, tol):
    v = step_response(sign)
    expected = TAU * np.log(STEP / tol)
    measured = settle_time(T, v, 0.7 + sign * STEP, tol, T0)
    assert measured * 1e9 == pytest.approx(expected * 1e9, abs=0.5)


def test_target_on_the_wrong_side_does_not_settle():
    v = step_response(1.0)
    with pytest.raises(NotSettled):
        settle_time(T, v, 0.7 - STEP, 1e-3, T0)


def test_gate_holds_settling_until_it_is_true():
    v = step_response(1.0)
    alive_from = 2.5e-6
    measured = settle_time(T, v, 0.8, 1e-3, T0, ok=T >= alive_from)
    first = T[np.searchsorted(T, alive_from)]
    assert measured == pytest.approx(first - T0, abs=1e-12)


def test_gate_false_at_the_end_is_not_settled():
    v = step_response(1.0)
    with pytest.raises(NotSettled):
        settle_time(T, v, 0.8, 1e-3, T0, ok=T < 3.9e-6)


def test_settled_before_t0_counts_as_zero():
    v = np.full(T.size, 0.7)
    assert settle_time(T, v, 0.7, 1e-3, T0) == 0.0


def test_hold_longer_than_the_rest_of_the_record_raises():
    v = step_response(1.0)
    with pytest.raises(MeasureError):
        settle_time(T, v, 0.8, 1e-3, T0, hold=3e-6)


@pytest.mark.parametrize("case", ["nan", "t0_outside", "zero_tol", "short_ok", "unsorted"])
def test_garbled_input_raises_a_plain_measure_error(case):
    t, v, tol, t0, ok = T.copy(), step_response(), 1e-3, T0, None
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
    rising = first_crossing(T, step_response(1.0), level, 0.0, rising=True)
    assert rising * 1e9 == pytest.approx(expected * 1e9, abs=0.5)

    falling = first_crossing(T, step_response(-1.0), 0.65, 0.0, rising=False)
    assert falling * 1e9 == pytest.approx(expected * 1e9, abs=0.5)


def test_crossing_in_the_other_direction_is_not_found():
    with pytest.raises(MeasureError):
        first_crossing(T, step_response(1.0), 0.75, 0.0, rising=False)


def test_level_passed_before_t0_is_not_a_crossing():
    with pytest.raises(MeasureError):
        first_crossing(T, step_response(1.0), 0.75, 3e-6, rising=True)

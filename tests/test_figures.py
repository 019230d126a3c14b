# ---------------------------------------------------------------------------
# test_figures.py    settling, tone and worst-pick figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import record
from tiameas.figures import (edge_settle, floored_settle, largest_excursion, startup_cm,
                             tone_transimpedance_db, worst_error, worst_settle)
from tiameas.spice import MeasureError


def ns(tau):
    return f"{tau * 1e9:.0f}n"


def first_order_settle(span, tau, share):
    """Time for a first-order edge to come within share of its value a
    span after the edge, measured against that value."""
    rest = np.exp(-span / tau)
    return -tau * np.log(rest + share * (1 - rest))


# ---------------------------------------------------------------------------
# Common-mode kick
# ---------------------------------------------------------------------------

# Kick on at 2 us, off at 5 us, record to 8 us, as on the loop bench
KICK_ON = 2e-6
KICK_OFF = 5e-6
KICK_END = 8e-6
KICK_SHARE = 0.1
VCM = 0.7


def common_mode(name):
    """Time and output common mode of a generated kick or start-up record."""
    data = record(f"figures/{name}")
    return data["time"], data["vcm"]


def kick(tau_on, tau_off, small=False):
    """20 mV kick (2 mV if small) rising with tau_on at KICK_ON and falling
    with tau_off at KICK_OFF."""
    return common_mode(f"kick_{ns(tau_on)}_{ns(tau_off)}" + ("_small" if small else "")
                       + ".npz")


KICK_EDGES = [(KICK_ON, KICK_OFF), (KICK_OFF, KICK_END)]


@pytest.mark.parametrize("tau_on, tau_off", [(100e-9, 250e-9), (250e-9, 100e-9)],
                         ids=["slow_fall", "slow_rise"])
def test_each_edge_settles_on_its_own_time_constant(tau_on, tau_off):
    t, v = kick(tau_on, tau_off)
    rise = first_order_settle(KICK_OFF - KICK_ON, tau_on, KICK_SHARE)
    fall = first_order_settle(KICK_END - KICK_OFF, tau_off, KICK_SHARE)
    measured_rise = edge_settle(t, v, KICK_ON, KICK_OFF, KICK_SHARE, 1e-6)
    measured_fall = edge_settle(t, v, KICK_OFF, KICK_END, KICK_SHARE, 1e-6)
    assert measured_rise * 1e9 == pytest.approx(rise * 1e9, abs=0.05)
    assert measured_fall * 1e9 == pytest.approx(fall * 1e9, abs=0.05)


@pytest.mark.parametrize("tau_on, tau_off", [(100e-9, 250e-9), (250e-9, 100e-9)],
                         ids=["slow_fall", "slow_rise"])
def test_worst_settle_takes_the_slower_edge_in_either_order(tau_on, tau_off):
    t, v = kick(tau_on, tau_off)
    slower = first_order_settle(3e-6, max(tau_on, tau_off), KICK_SHARE)
    for edges in (KICK_EDGES, KICK_EDGES[::-1]):
        worst = worst_settle(t, v, edges, KICK_SHARE, 1e-6)
        assert worst * 1e9 == pytest.approx(slower * 1e9, abs=0.05)


def test_settling_is_the_same_for_a_mirrored_kick():
    t, v = kick(150e-9, 80e-9)
    mirrored = 2 * VCM - v
    for start, stop in KICK_EDGES:
        assert (edge_settle(t, mirrored, start, stop, KICK_SHARE, 1e-6)
                == pytest.approx(edge_settle(t, v, start, stop, KICK_SHARE, 1e-6),
                                 rel=1e-9, abs=0))


def test_absolute_tolerance_takes_over_on_a_small_kick():
    # A 2 mV kick puts 10% at 0.2 mV, under the 0.5 mV floor, so the band is 0.5 mV
    t, v = kick(200e-9, 200e-9, small=True)
    span = KICK_OFF - KICK_ON
    top = 2e-3 * (1 - np.exp(-span / 200e-9))
    expected = -200e-9 * np.log(np.exp(-span / 200e-9) + 0.5e-3 / 2e-3)
    measured = edge_settle(t, v, KICK_ON, KICK_OFF, KICK_SHARE, 0.5e-3)
    assert KICK_SHARE * top < 0.5e-3
    assert measured * 1e9 == pytest.approx(expected * 1e9, abs=0.05)
    assert measured * 1e9 == pytest.approx(200 * np.log(4), abs=0.05)


def ringing_settle(tau, freq, span, share):
    """Last time |e| leaves share of the edge height for the analytic error
    e(x) = exp(-x/tau)*cos(2*pi*freq*x) - (its value at span)."""
    omega = 2 * np.pi * freq

    def error(x):
        return np.exp(-x / tau) * np.cos(omega * x) - np.exp(-span / tau) * np.cos(omega * span)

    tol = share * abs(error(0.0))
    x = np.linspace(0.0, span, 600001)
    outside = np.flatnonzero(abs(error(x)) > tol)
    k = outside[-1]
    sign = np.sign(error(x[k]))
    return brentq(lambda y: error(y) - sign * tol, x[k], x[k + 1], xtol=1e-15)


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_ringing_edge_settles_after_the_last_ring_above_the_band(direction):
    # 15 mV ring of 5 MHz decaying with 200 ns from KICK_ON
    t, v = common_mode(f"ringing_{direction}.npz")
    expected = ringing_settle(200e-9, 5e6, KICK_OFF - KICK_ON, KICK_SHARE)
    measured = edge_settle(t, v, KICK_ON, KICK_OFF, KICK_SHARE, 1e-6)
    assert 400e-9 < expected < 450e-9
    assert measured * 1e9 == pytest.approx(expected * 1e9, abs=0.05)


def test_edge_window_outside_the_record_raises():
    t, v = kick(100e-9, 100e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        edge_settle(t, v, KICK_OFF, KICK_END + 1e-6, KICK_SHARE, 1e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        edge_settle(t, v, KICK_OFF, KICK_ON, KICK_SHARE, 1e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        worst_settle(t, v, [KICK_EDGES[0], (KICK_OFF, KICK_END + 1e-6)], KICK_SHARE, 1e-6)


def test_no_edges_or_nan_samples_raise():
    t, v = kick(100e-9, 100e-9)
    with pytest.raises(MeasureError, match="no edges"):
        worst_settle(t, v, [], KICK_SHARE, 1e-6)
    broken = v.copy()
    broken[t.size // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        worst_settle(t, broken, KICK_EDGES, KICK_SHARE, 1e-6)
    with pytest.raises(MeasureError, match="samples"):
        edge_settle(t, v[:-1], KICK_ON, KICK_OFF, KICK_SHARE, 1e-6)


# ---------------------------------------------------------------------------
# Transimpedance of a tone
# ---------------------------------------------------------------------------

# 100 kHz, 20 uA peak, range L window ending at 40 us and range H at 80 us.
# Both records hold the range L transimpedance up to END_L and the range H
# one after it, on a common mode with a small third harmonic.
F0 = 100e3
IIN_PEAK = 20e-6
PERIODS = 3
END_L = 40e-6
END_H = 80e-6
ZT_L_DB = 86.0
ZT_H_DB = 72.0


def tone(name="two_range_tone.txt"):
    """Time and output of a two-range tone record."""
    data = record(f"figures/{name}")
    return data["time"], data["vout"]


def test_each_window_gives_its_own_transimpedance():
    t, vout = tone()
    assert not np.any(t == END_L)
    zt_l = tone_transimpedance_db(t, vout, F0, PERIODS, END_L, IIN_PEAK)
    zt_h = tone_transimpedance_db(t, vout, F0, PERIODS, END_H, IIN_PEAK)
    assert zt_l == pytest.approx(ZT_L_DB, abs=0.01)
    assert zt_h == pytest.approx(ZT_H_DB, abs=0.01)


def test_transimpedance_scales_with_the_input_peak():
    t, vout = tone("two_range_tone_other_steps.txt")
    zt_db = tone_transimpedance_db(t, vout, F0, PERIODS, END_H, 2 * IIN_PEAK)
    assert zt_db == pytest.approx(ZT_H_DB - 20 * np.log10(2), abs=0.01)


def test_bad_tone_requests_raise():
    t, vout = tone()
    with pytest.raises(MeasureError, match="after the record"):
        tone_transimpedance_db(t, vout, F0, PERIODS, END_H + 1e-6, IIN_PEAK)
    with pytest.raises(MeasureError, match="shorter"):
        tone_transimpedance_db(t, vout, F0, PERIODS, 20e-6, IIN_PEAK)
    for peak in (0.0, -IIN_PEAK, np.nan):
        with pytest.raises(MeasureError, match="input peak"):
            tone_transimpedance_db(t, vout, F0, PERIODS, END_H, peak)
    with pytest.raises(MeasureError, match="no signal"):
        tone_transimpedance_db(t, np.zeros_like(t), F0, PERIODS, END_H, IIN_PEAK)
    broken = vout.copy()
    broken[-5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tone_transimpedance_db(t, broken, F0, PERIODS, END_H, IIN_PEAK)


# ---------------------------------------------------------------------------
# Worst level error
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("levels, worst", [([86.3, 71.0], 1.0), ([85.0, 72.3], 1.0),
                                           ([86.3, 72.4], 0.4), ([85.7, 73.0], 1.0)])
def test_worst_error_is_the_largest_absolute_miss(levels, worst):
    targets = [86.0, 72.0]
    assert worst_error(levels, targets) == pytest.approx(worst, abs=1e-9)
    assert worst_error(levels[::-1], targets[::-1]) == pytest.approx(worst, abs=1e-9)


def test_worst_error_bad_pairs_raise():
    with pytest.raises(MeasureError, match="pair up"):
        worst_error([86.0], [86.0, 72.0])
    with pytest.raises(MeasureError, match="pair up"):
        worst_error([], [])
    with pytest.raises(MeasureError, match="not finite"):
        worst_error([86.0, np.nan], [86.0, 72.0])
    with pytest.raises(MeasureError, match="not finite"):
        worst_error([86.0, 72.0], [86.0, np.inf])


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

# Bias reference after the supply ramp, off from EN falling, then back after
# EN rises, as on the start-up bench
RAMP_END = 2e-6
EN_FALL = 8e-6
EN_RISE = 10e-6
START_END = 14e-6
BIAS_SHARE = 0.05
BIAS_FLOOR = 5e-6
START_WINDOWS = [(RAMP_END, EN_FALL), (EN_RISE, START_END)]


def bias(name):
    """Time and bias current of a generated start-up record, 10 uA after
    each start unless the name says otherwise."""
    data = record(f"figures/{name}")
    return data["time"], data["ibias"]


@pytest.mark.parametrize("tau_ramp, tau_enable", [(300e-9, 700e-9), (700e-9, 300e-9)],
                         ids=["slow_enable", "slow_ramp"])
def test_floored_settle_takes_the_slower_window_in_either_order(tau_ramp, tau_enable):
    t, ibias = bias(f"bias_{ns(tau_ramp)}_{ns(tau_enable)}.npz")
    ramp = first_order_settle(EN_FALL - RAMP_END, tau_ramp, BIAS_SHARE)
    enable = first_order_settle(START_END - EN_RISE, tau_enable, BIAS_SHARE)
    for windows in (START_WINDOWS, START_WINDOWS[::-1]):
        worst = floored_settle(t, ibias, windows, BIAS_SHARE, BIAS_FLOOR)
        assert worst * 1e9 == pytest.approx(max(ramp, enable) * 1e9, abs=0.1)
    for (start, stop), alone in zip(START_WINDOWS, (ramp, enable)):
        single = floored_settle(t, ibias, [(start, stop)], BIAS_SHARE, BIAS_FLOOR)
        assert single * 1e9 == pytest.approx(alone * 1e9, abs=0.1)


@pytest.mark.parametrize("dead", ["ramp", "enable"])
def test_reference_that_never_starts_gives_none(dead):
    # 1 uA of leakage is under the 5 uA floor
    t, ibias = bias(f"bias_dead_{dead}.npz")
    for windows in (START_WINDOWS, START_WINDOWS[::-1]):
        assert floored_settle(t, ibias, windows, BIAS_SHARE, BIAS_FLOOR) is None


def test_final_value_just_over_the_floor_still_counts():
    t, ibias = bias("bias_enable_5.2u.npz")
    enable = first_order_settle(START_END - EN_RISE, 700e-9, BIAS_SHARE)
    worst = floored_settle(t, ibias, START_WINDOWS, BIAS_SHARE, BIAS_FLOOR)
    assert worst * 1e9 == pytest.approx(enable * 1e9, abs=0.1)


def test_start_up_windows_outside_the_record_raise():
    t, ibias = bias("bias_300n_700n.npz")
    with pytest.raises(MeasureError, match="no windows"):
        floored_settle(t, ibias, [], BIAS_SHARE, BIAS_FLOOR)
    with pytest.raises(MeasureError, match="window"):
        floored_settle(t, ibias, [(EN_RISE, START_END + 4e-6)], BIAS_SHARE, BIAS_FLOOR)
    with pytest.raises(MeasureError, match="window"):
        floored_settle(t, ibias, [(START_END + 1e-6, START_END + 2e-6)],
                       BIAS_SHARE, BIAS_FLOOR)
    with pytest.raises(MeasureError, match="window"):
        floored_settle(t, ibias, [(EN_FALL, RAMP_END)], BIAS_SHARE, BIAS_FLOOR)


def test_start_up_nan_samples_raise():
    t, ibias = bias("bias_300n_700n.npz")
    ibias[t.size // 3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        floored_settle(t, ibias, START_WINDOWS, BIAS_SHARE, BIAS_FLOOR)


# ---------------------------------------------------------------------------
# Output common mode at start-up
# ---------------------------------------------------------------------------

VCM = 0.7
VCM_TOL = 20e-3
IDD_ON = 1.3e-3
IDD_FLOOR = 0.7 * IDD_ON


def startup(name):
    """Time, output common mode and supply current of a generated start-up
    record. The common mode starts 0.6 V below 0.7 V at the end of the ramp
    and at EN rising and recovers with its own time constant, and the supply
    draws IDD_ON in both phases unless the name says otherwise."""
    data = record(f"figures/{name}")
    return data["time"], data["vcm"], data["idd"]


def dip_settle(tau, dip=0.6):
    return tau * np.log(dip / VCM_TOL)


def test_late_settling_after_the_ramp_is_seen():
    # 1.5 us after EN rising, but 3.4 us after the supply ramp
    t, vcm, idd = startup("startup_cm_1000n_440n.npz")
    from_ramp, from_enable = startup_cm(t, vcm, idd, IDD_FLOOR,
                                        RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)
    assert from_ramp * 1e6 == pytest.approx(dip_settle(1.0e-6) * 1e6, abs=0.01)
    assert from_enable * 1e6 == pytest.approx(dip_settle(0.44e-6) * 1e6, abs=0.01)
    assert max(from_ramp, from_enable) > 3e-6 > from_enable


@pytest.mark.parametrize("tau_ramp, tau_enable", [(0.3e-6, 0.7e-6), (0.7e-6, 0.3e-6)],
                         ids=["slow_enable", "slow_ramp"])
def test_each_phase_keeps_its_own_settling(tau_ramp, tau_enable):
    t, vcm, idd = startup(f"startup_cm_{ns(tau_ramp)}_{ns(tau_enable)}.npz")
    from_ramp, from_enable = startup_cm(t, vcm, idd, IDD_FLOOR,
                                        RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)
    assert from_ramp == pytest.approx(dip_settle(tau_ramp), rel=1e-3)
    assert from_enable == pytest.approx(dip_settle(tau_enable), rel=1e-3)


def test_common_mode_not_settled_before_en_falls_gives_none():
    t, vcm, idd = startup("startup_cm_3000n_300n.npz")
    from_ramp, from_enable = startup_cm(t, vcm, idd, IDD_FLOOR,
                                        RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)
    assert from_ramp is None
    assert from_enable == pytest.approx(dip_settle(0.3e-6), rel=1e-3)


@pytest.mark.parametrize("dead", ["ramp", "enable"])
def test_dead_supply_never_counts_as_settled(dead):
    # a dead circuit rests at 0.7 V and draws half of IDD_ON, so only the
    # supply current tells
    t, vcm, idd = startup(f"startup_dead_{dead}.npz")
    result = startup_cm(t, vcm, idd, IDD_FLOOR,
                        RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)
    expected = {"ramp": (None, 0.0), "enable": (0.0, None)}[dead]
    assert result == expected


def test_start_up_instants_out_of_order_or_nan_raise():
    t, vcm, idd = startup("startup_cm_300n_300n.npz")
    with pytest.raises(MeasureError, match="in order"):
        startup_cm(t, vcm, idd, IDD_FLOOR, EN_FALL, RAMP_END, EN_RISE, VCM, VCM_TOL)
    with pytest.raises(MeasureError, match="in order"):
        startup_cm(t, vcm, idd, IDD_FLOOR, RAMP_END, EN_FALL, START_END + 1e-6,
                   VCM, VCM_TOL)
    vcm[t.size // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        startup_cm(t, vcm, idd, IDD_FLOOR, RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["overshoot", "dip"])
def test_largest_excursion_after_enable(sign):
    t, dip, _ = startup("startup_cm_300n_300n_dip_450m.npz")
    vcm = VCM - sign * (dip - VCM)
    # a larger excursion before EN rises must not count
    vcm[(t > RAMP_END) & (t < RAMP_END + 0.1e-6)] = VCM - sign * 0.65
    excursion, extreme = largest_excursion(t, vcm, VCM, EN_RISE)
    assert excursion == pytest.approx(0.45, abs=1e-3)
    assert extreme == pytest.approx(VCM + sign * 0.45, abs=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        largest_excursion(t, vcm, VCM, START_END + 1e-6)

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


def uneven_time(stop, max_step, marks=(), seed=11):
    """Time axis from 0 to stop with steps between a quarter and all of
    max_step, holding every mark as a sample, as ngspice does at breakpoints."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.25, 1.0, int(2 * stop / max_step) + 10) * max_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    for mark in marks:
        t = t[abs(t - mark) > max_step / 100]
    return np.union1d(t, [*marks, stop])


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


def kick(t, tau_on, tau_off, step=20e-3):
    """Output common mode with a first-order rise and a first-order fall."""
    rise = step * (1 - np.exp(-(t - KICK_ON) / tau_on))
    top = step * (1 - np.exp(-(KICK_OFF - KICK_ON) / tau_on))
    fall = top * np.exp(-(t - KICK_OFF) / tau_off)
    return VCM + np.where(t < KICK_ON, 0.0, np.where(t < KICK_OFF, rise, fall))


KICK_T = uneven_time(KICK_END, 2e-9, marks=(KICK_ON, KICK_OFF))
KICK_EDGES = [(KICK_ON, KICK_OFF), (KICK_OFF, KICK_END)]


@pytest.mark.parametrize("tau_on, tau_off", [(100e-9, 250e-9), (250e-9, 100e-9)],
                         ids=["slow_fall", "slow_rise"])
def test_each_edge_settles_on_its_own_time_constant(tau_on, tau_off):
    v = kick(KICK_T, tau_on, tau_off)
    rise = first_order_settle(KICK_OFF - KICK_ON, tau_on, KICK_SHARE)
    fall = first_order_settle(KICK_END - KICK_OFF, tau_off, KICK_SHARE)
    measured_rise = edge_settle(KICK_T, v, KICK_ON, KICK_OFF, KICK_SHARE, 1e-6)
    measured_fall = edge_settle(KICK_T, v, KICK_OFF, KICK_END, KICK_SHARE, 1e-6)
    assert measured_rise * 1e9 == pytest.approx(rise * 1e9, abs=0.05)
    assert measured_fall * 1e9 == pytest.approx(fall * 1e9, abs=0.05)


@pytest.mark.parametrize("tau_on, tau_off", [(100e-9, 250e-9), (250e-9, 100e-9)],
                         ids=["slow_fall", "slow_rise"])
def test_worst_settle_takes_the_slower_edge_in_either_order(tau_on, tau_off):
    v = kick(KICK_T, tau_on, tau_off)
    slower = first_order_settle(3e-6, max(tau_on, tau_off), KICK_SHARE)
    for edges in (KICK_EDGES, KICK_EDGES[::-1]):
        worst = worst_settle(KICK_T, v, edges, KICK_SHARE, 1e-6)
        assert worst * 1e9 == pytest.approx(slower * 1e9, abs=0.05)


def test_settling_is_the_same_for_a_mirrored_kick():
    v = kick(KICK_T, 150e-9, 80e-9)
    mirrored = 2 * VCM - v
    for start, stop in KICK_EDGES:
        assert (edge_settle(KICK_T, mirrored, start, stop, KICK_SHARE, 1e-6)
                == pytest.approx(edge_settle(KICK_T, v, start, stop, KICK_SHARE, 1e-6),
                                 rel=1e-9, abs=0))


def test_absolute_tolerance_takes_over_on_a_small_kick():
    # A 2 mV kick puts 10% at 0.2 mV, under the 0.5 mV floor, so the band is 0.5 mV
    v = kick(KICK_T, 200e-9, 200e-9, step=2e-3)
    span = KICK_OFF - KICK_ON
    top = 2e-3 * (1 - np.exp(-span / 200e-9))
    expected = -200e-9 * np.log(np.exp(-span / 200e-9) + 0.5e-3 / 2e-3)
    measured = edge_settle(KICK_T, v, KICK_ON, KICK_OFF, KICK_SHARE, 0.5e-3)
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


@pytest.mark.parametrize("direction", [1, -1], ids=["rising", "falling"])
def test_ringing_edge_settles_after_the_last_ring_above_the_band(direction):
    tau, freq, step = 200e-9, 5e6, 15e-3
    t = uneven_time(KICK_OFF, 2e-9, marks=(KICK_ON,))
    x = np.maximum(t - KICK_ON, 0.0)
    ring = 1 - np.exp(-x / tau) * np.cos(2 * np.pi * freq * x)
    v = VCM + direction * step * ring
    expected = ringing_settle(tau, freq, KICK_OFF - KICK_ON, KICK_SHARE)
    measured = edge_settle(t, v, KICK_ON, KICK_OFF, KICK_SHARE, 1e-6)
    assert 400e-9 < expected < 450e-9
    assert measured * 1e9 == pytest.approx(expected * 1e9, abs=0.05)


def test_edge_window_outside_the_record_raises():
    v = kick(KICK_T, 100e-9, 100e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        edge_settle(KICK_T, v, KICK_OFF, KICK_END + 1e-6, KICK_SHARE, 1e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        edge_settle(KICK_T, v, KICK_OFF, KICK_ON, KICK_SHARE, 1e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        worst_settle(KICK_T, v, [KICK_EDGES[0], (KICK_OFF, KICK_END + 1e-6)], KICK_SHARE, 1e-6)


def test_no_edges_or_nan_samples_raise():
    v = kick(KICK_T, 100e-9, 100e-9)
    with pytest.raises(MeasureError, match="no edges"):
        worst_settle(KICK_T, v, [], KICK_SHARE, 1e-6)
    broken = v.copy()
    broken[KICK_T.size // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        worst_settle(KICK_T, broken, KICK_EDGES, KICK_SHARE, 1e-6)
    with pytest.raises(MeasureError, match="samples"):
        edge_settle(KICK_T, v[:-1], KICK_ON, KICK_OFF, KICK_SHARE, 1e-6)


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
START_T = uneven_time(START_END, 5e-9, marks=(RAMP_END, EN_FALL, EN_RISE))
START_WINDOWS = [(RAMP_END, EN_FALL), (EN_RISE, START_END)]


def bias(t, tau_ramp, tau_enable, level_ramp=10e-6, level_enable=10e-6):
    after_ramp = level_ramp * (1 - np.exp(-(t - RAMP_END) / tau_ramp))
    after_enable = level_enable * (1 - np.exp(-(t - EN_RISE) / tau_enable))
    return np.select([t < RAMP_END, t <= EN_FALL, t < EN_RISE],
                     [0.0, after_ramp, 0.0], after_enable)


@pytest.mark.parametrize("tau_ramp, tau_enable", [(300e-9, 700e-9), (700e-9, 300e-9)],
                         ids=["slow_enable", "slow_ramp"])
def test_floored_settle_takes_the_slower_window_in_either_order(tau_ramp, tau_enable):
    ibias = bias(START_T, tau_ramp, tau_enable)
    ramp = first_order_settle(EN_FALL - RAMP_END, tau_ramp, BIAS_SHARE)
    enable = first_order_settle(START_END - EN_RISE, tau_enable, BIAS_SHARE)
    for windows in (START_WINDOWS, START_WINDOWS[::-1]):
        worst = floored_settle(START_T, ibias, windows, BIAS_SHARE, BIAS_FLOOR)
        assert worst * 1e9 == pytest.approx(max(ramp, enable) * 1e9, abs=0.1)
    for (start, stop), alone in zip(START_WINDOWS, (ramp, enable)):
        single = floored_settle(START_T, ibias, [(start, stop)], BIAS_SHARE, BIAS_FLOOR)
        assert single * 1e9 == pytest.approx(alone * 1e9, abs=0.1)


@pytest.mark.parametrize("dead", ["ramp", "enable"])
def test_reference_that_never_starts_gives_none(dead):
    # 1 uA of leakage is under the 5 uA floor
    levels = {"level_ramp": 10e-6, "level_enable": 10e-6}
    levels[f"level_{dead}"] = 1e-6
    ibias = bias(START_T, 300e-9, 700e-9, **levels)
    for windows in (START_WINDOWS, START_WINDOWS[::-1]):
        assert floored_settle(START_T, ibias, windows, BIAS_SHARE, BIAS_FLOOR) is None


def test_final_value_just_over_the_floor_still_counts():
    ibias = bias(START_T, 300e-9, 700e-9, level_enable=5.2e-6)
    enable = first_order_settle(START_END - EN_RISE, 700e-9, BIAS_SHARE)
    worst = floored_settle(START_T, ibias, START_WINDOWS, BIAS_SHARE, BIAS_FLOOR)
    assert worst * 1e9 == pytest.approx(enable * 1e9, abs=0.1)


def test_start_up_windows_outside_the_record_raise():
    ibias = bias(START_T, 300e-9, 700e-9)
    with pytest.raises(MeasureError, match="no windows"):
        floored_settle(START_T, ibias, [], BIAS_SHARE, BIAS_FLOOR)
    with pytest.raises(MeasureError, match="window"):
        floored_settle(START_T, ibias, [(EN_RISE, START_END + 4e-6)], BIAS_SHARE, BIAS_FLOOR)
    with pytest.raises(MeasureError, match="window"):
        floored_settle(START_T, ibias, [(START_END + 1e-6, START_END + 2e-6)],
                       BIAS_SHARE, BIAS_FLOOR)
    with pytest.raises(MeasureError, match="window"):
        floored_settle(START_T, ibias, [(EN_FALL, RAMP_END)], BIAS_SHARE, BIAS_FLOOR)


def test_start_up_nan_samples_raise():
    ibias = bias(START_T, 300e-9, 700e-9)
    ibias[START_T.size // 3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        floored_settle(START_T, ibias, START_WINDOWS, BIAS_SHARE, BIAS_FLOOR)


# ---------------------------------------------------------------------------
# Output common mode at start-up
# ---------------------------------------------------------------------------

VCM = 0.7
VCM_TOL = 20e-3
IDD_ON = 1.3e-3
IDD_FLOOR = 0.7 * IDD_ON


def output_cm(t, tau_ramp, tau_enable, dip=0.6):
    """Output common mode that starts dip below 0.7 V at the end of the
    ramp and at EN rising, and recovers with its own time constant."""
    after_ramp = VCM - dip * np.exp(-(t - RAMP_END) / tau_ramp)
    after_enable = VCM - dip * np.exp(-(t - EN_RISE) / tau_enable)
    return np.select([t < RAMP_END, t <= EN_FALL, t < EN_RISE],
                     [VCM, after_ramp, VCM], after_enable)


def supply(t, on_ramp=IDD_ON, on_enable=IDD_ON):
    return np.select([t < RAMP_END, t <= EN_FALL, t < EN_RISE],
                     [0.0, on_ramp, 0.0], on_enable)


def dip_settle(tau, dip=0.6):
    return tau * np.log(dip / VCM_TOL)


def test_late_settling_after_the_ramp_is_seen():
    # 1.5 us after EN rising, but 3.4 us after the supply ramp
    vcm = output_cm(START_T, 1.0e-6, 0.44e-6)
    from_ramp, from_enable = startup_cm(START_T, vcm, supply(START_T), IDD_FLOOR,
                                        RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)
    assert from_ramp * 1e6 == pytest.approx(dip_settle(1.0e-6) * 1e6, abs=0.01)
    assert from_enable * 1e6 == pytest.approx(dip_settle(0.44e-6) * 1e6, abs=0.01)
    assert max(from_ramp, from_enable) > 3e-6 > from_enable


@pytest.mark.parametrize("tau_ramp, tau_enable", [(0.3e-6, 0.7e-6), (0.7e-6, 0.3e-6)],
                         ids=["slow_enable", "slow_ramp"])
def test_each_phase_keeps_its_own_settling(tau_ramp, tau_enable):
    vcm = output_cm(START_T, tau_ramp, tau_enable)
    from_ramp, from_enable = startup_cm(START_T, vcm, supply(START_T), IDD_FLOOR,
                                        RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)
    assert from_ramp == pytest.approx(dip_settle(tau_ramp), rel=1e-3)
    assert from_enable == pytest.approx(dip_settle(tau_enable), rel=1e-3)


def test_common_mode_not_settled_before_en_falls_gives_none():
    vcm = output_cm(START_T, 3e-6, 0.3e-6)
    from_ramp, from_enable = startup_cm(START_T, vcm, supply(START_T), IDD_FLOOR,
                                        RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)
    assert from_ramp is None
    assert from_enable == pytest.approx(dip_settle(0.3e-6), rel=1e-3)


@pytest.mark.parametrize("dead", ["ramp", "enable"])
def test_dead_supply_never_counts_as_settled(dead):
    # a dead circuit rests at 0.7 V, so only the supply current tells
    vcm = np.full(START_T.size, VCM)
    currents = {"on_ramp": IDD_ON, "on_enable": IDD_ON}
    currents[f"on_{dead}"] = 0.5 * IDD_ON
    result = startup_cm(START_T, vcm, supply(START_T, **currents), IDD_FLOOR,
                        RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)
    expected = {"ramp": (None, 0.0), "enable": (0.0, None)}[dead]
    assert result == expected


def test_start_up_instants_out_of_order_or_nan_raise():
    vcm = output_cm(START_T, 0.3e-6, 0.3e-6)
    idd = supply(START_T)
    with pytest.raises(MeasureError, match="in order"):
        startup_cm(START_T, vcm, idd, IDD_FLOOR, EN_FALL, RAMP_END, EN_RISE, VCM, VCM_TOL)
    with pytest.raises(MeasureError, match="in order"):
        startup_cm(START_T, vcm, idd, IDD_FLOOR, RAMP_END, EN_FALL, START_END + 1e-6,
                   VCM, VCM_TOL)
    vcm[START_T.size // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        startup_cm(START_T, vcm, idd, IDD_FLOOR, RAMP_END, EN_FALL, EN_RISE, VCM, VCM_TOL)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["overshoot", "dip"])
def test_largest_excursion_after_enable(sign):
    vcm = VCM - sign * (output_cm(START_T, 0.3e-6, 0.3e-6, dip=0.45) - VCM)
    # a larger excursion before EN rises must not count
    vcm[(START_T > RAMP_END) & (START_T < RAMP_END + 0.1e-6)] = VCM - sign * 0.65
    excursion, extreme = largest_excursion(START_T, vcm, VCM, EN_RISE)
    assert excursion == pytest.approx(0.45, abs=1e-3)
    assert extreme == pytest.approx(VCM + sign * 0.45, abs=1e-3)
    with pytest.raises(MeasureError, match="outside"):
        largest_excursion(START_T, vcm, VCM, START_END + 1e-6)

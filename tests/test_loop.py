# ---------------------------------------------------------------------------
# test_loop.py    Middlebrook loop gain and phase margin
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import case, run_ngspice
from tiameas.loop import gain_margin, injected_loop, middlebrook, phase_margin, ti_from, tv_from
from tiameas.spice import MeasureError, read_wrdata


# ---------------------------------------------------------------------------
# Synthetic single loop
# ---------------------------------------------------------------------------

# Amplifier: Thevenin source -G*beta*v(b) behind Zo; load side: input
# impedance Zi. True loop gain is G*beta*Zi/(Zi + Zo).
FREQ = np.logspace(2, 9, 141)
S = 2j * np.pi * FREQ
GAIN = 300 / (1 + S / (2 * np.pi * 20e3))
Z_OUT = 2e3 / (1 + S * 2e3 * 3e-12)
Z_IN = 5e3 / (1 + S * 5e3 * 1e-12)
TRUE_T = GAIN * Z_IN / (Z_IN + Z_OUT)


def injections():
    """Node voltages and branch currents of both injection runs."""
    # Voltage run: v(b) - v(a) = 1, current b -> load is v(b)/Zi
    v_b = 1 / (1 + GAIN + Z_OUT / Z_IN)
    v_a = v_b - 1

    # Current run: 1 A into the node, i_b = v/Zi, i_a = (-G*v - v)/Zo
    node = 1 / (1 / Z_IN + (1 + GAIN) / Z_OUT)
    i_b = node / Z_IN
    i_a = (-GAIN * node - node) / Z_OUT
    return v_a, v_b, i_a, i_b


def test_injections_obey_their_own_sources():
    v_a, v_b, i_a, i_b = injections()
    np.testing.assert_allclose(v_b - v_a, 1.0, rtol=1e-12)
    np.testing.assert_allclose(i_b - i_a, 1.0, rtol=1e-12)


def test_middlebrook_gives_the_true_loop_gain():
    v_a, v_b, i_a, i_b = injections()
    tv = tv_from(v_a, v_b)
    ti = ti_from(i_a, i_b)
    np.testing.assert_allclose(tv, GAIN + Z_OUT / Z_IN, rtol=1e-10)
    np.testing.assert_allclose(ti, (GAIN + 1) * Z_IN / Z_OUT, rtol=1e-10)
    np.testing.assert_allclose(middlebrook(tv, ti), TRUE_T, rtol=1e-9)


def test_tv_or_ti_alone_is_wrong_here():
    v_a, v_b, i_a, i_b = injections()
    for alone in (tv_from(v_a, v_b), ti_from(i_a, i_b)):
        assert np.min(abs(alone / TRUE_T - 1)) > 0.3


def test_middlebrook_is_symmetric_in_tv_and_ti():
    v_a, v_b, i_a, i_b = injections()
    tv = tv_from(v_a, v_b)
    ti = ti_from(i_a, i_b)
    np.testing.assert_allclose(middlebrook(ti, tv), middlebrook(tv, ti), rtol=1e-12)


@pytest.mark.parametrize("mistake", ["swapped_v", "swapped_i", "negated_tv",
                                     "negated_ti", "negated_both"])
def test_wrong_conventions_do_not_give_the_true_loop_gain(mistake):
    v_a, v_b, i_a, i_b = injections()
    tv = tv_from(v_a, v_b)
    ti = ti_from(i_a, i_b)
    if mistake == "swapped_v":
        tv = tv_from(v_b, v_a)
    elif mistake == "swapped_i":
        ti = ti_from(i_b, i_a)
    elif mistake == "negated_tv":
        tv = -tv
    elif mistake == "negated_ti":
        ti = -ti
    else:
        tv, ti = -tv, -ti
    wrong = middlebrook(tv, ti)
    assert np.max(abs(wrong / TRUE_T - 1)) > 0.1


def test_zero_sent_signal_and_shape_mismatch_raise():
    with pytest.raises(MeasureError, match="zero"):
        tv_from([1.0, 2.0], [1.0, 0.0])
    with pytest.raises(MeasureError, match="shapes"):
        ti_from([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError, match="NaN"):
        middlebrook([np.nan], [1.0])
    with pytest.raises(MeasureError, match="zero"):
        middlebrook([-1.0], [-1.0])


# ---------------------------------------------------------------------------
# Real ngspice loop
# ---------------------------------------------------------------------------

# One amplifier and load drawn three times: broken at the ideal control
# input for the true loop gain, with a series voltage source, and with a
# shunt current source between two zero-volt ammeters.
def test_ngspice_loop_matches_the_ideal_break(case_dir):
    run_ngspice(case_dir, case("loop/three_breaks.sp").read_text())
    data = read_wrdata(case_dir / "loop.txt")
    freq = data["frequency"]
    true_t = -data["v(x1)"]
    tv = tv_from(data["v(a2)"], data["v(b2)"])
    ti = ti_from(data["i(va)"], data["i(vb)"])
    measured = middlebrook(tv, ti)

    # wrdata keeps 8 digits and Tv*Ti - 1 cancels where |T| is tiny
    useful = abs(true_t) > 1e-2
    np.testing.assert_allclose(measured[useful], true_t[useful], rtol=1e-6)

    pm_true, f_true = phase_margin(freq, true_t)
    pm, f_cross = phase_margin(freq, measured)
    assert 40 < pm_true < 80
    assert pm == pytest.approx(pm_true, abs=0.01)
    assert f_cross == pytest.approx(f_true, rel=1e-4)

    pm_tv, f_tv = phase_margin(freq, tv)
    assert abs(pm_tv - pm_true) > 5 and abs(f_tv / f_true - 1) > 0.1
    assert np.min(abs(ti)) > 1


# ---------------------------------------------------------------------------
# Phase margin of analytic loops
# ---------------------------------------------------------------------------

def two_pole(freq, a0, f1, f2):
    s = 2j * np.pi * freq
    return a0 / (1 + s / (2 * np.pi * f1)) / (1 + s / (2 * np.pi * f2))


def exact_margin(a0, poles):
    """Crossover and PM of a0 over a product of real poles."""
    def excess(f):
        return np.log(a0) - 0.5 * sum(np.log1p((f / p) ** 2) for p in poles)
    f_cross = brentq(excess, 1e-3, 1e15, xtol=1e-6, rtol=1e-14)
    phase = -sum(np.degrees(np.arctan(f_cross / p)) for p in poles)
    return 180 + phase, f_cross


@pytest.mark.parametrize("a0, f1, f2", [(1e3, 1e3, 1e6), (1e4, 10.0, 2e5),
                                        (100.0, 1e4, 3e5)])
def test_two_pole_margin_matches_analysis(a0, f1, f2):
    freq = np.logspace(0, 10, 201)
    pm, f_cross = phase_margin(freq, two_pole(freq, a0, f1, f2))
    pm_exact, f_exact = exact_margin(a0, (f1, f2))
    assert pm == pytest.approx(pm_exact, abs=0.5)
    assert f_cross == pytest.approx(f_exact, rel=0.01)


def test_three_pole_loop_below_minus_180_is_unwrapped():
    freq = np.logspace(0, 10, 301)
    poles = (1e3, 1e5, 2e5)
    s = 2j * np.pi * freq
    loop = 1e4 / np.prod([1 + s / (2 * np.pi * p) for p in poles], axis=0)
    pm, f_cross = phase_margin(freq, loop)
    pm_exact, f_exact = exact_margin(1e4, poles)
    assert pm_exact < -30
    assert pm == pytest.approx(pm_exact, abs=0.5)
    assert f_cross == pytest.approx(f_exact, rel=0.01)


def test_integrator_loop_starts_at_minus_90():
    freq = np.logspace(1, 9, 161)
    s = 2j * np.pi * freq
    loop = 2 * np.pi * 1e6 / s / (1 + s / (2 * np.pi * 3e6))
    pm, f_cross = phase_margin(freq, loop)
    f_exact = brentq(lambda f: 1e6 / f / np.hypot(1, f / 3e6) - 1, 1e3, 1e9)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(f_exact / 3e6)), abs=0.5)
    assert f_cross == pytest.approx(f_exact, rel=0.01)


def test_lowest_phase_is_normalised_before_the_margin():
    freq = np.logspace(0, 10, 201)
    loop = two_pole(freq, 1e3, 1e3, 1e6)
    shifted = loop * np.exp(2j * np.pi)
    assert phase_margin(freq, shifted) == pytest.approx(phase_margin(freq, loop), abs=1e-9)
    pm, _ = phase_margin(freq, loop)
    pm_exact, _ = exact_margin(1e3, (1e3, 1e6))
    assert pm == pytest.approx(pm_exact, abs=0.5)


# ---------------------------------------------------------------------------
# Several crossings, worst picked
# ---------------------------------------------------------------------------

def profile(freq, points):
    """Piecewise-linear curve in log f through (f, value) points."""
    f_points, values = zip(*points)
    return np.interp(np.log10(freq), np.log10(f_points), values)


def three_crossings(pm_low, pm_high):
    """|T| crosses 1 at 1 kHz, 10 kHz and 100 kHz; PM set at the outer two."""
    freq = np.logspace(1, 7, 121)
    level_db = profile(freq, [(10, 60), (1e3, 0), (3e3, -10), (1e4, 0),
                              (3e4, 10), (1e5, 0), (1e7, -60)])
    phase = profile(freq, [(10, -90), (3e2, pm_low - 180), (3e3, pm_low - 180),
                           (5e3, -100), (2e4, -100), (3e4, pm_high - 180),
                           (1e7, pm_high - 180)])
    return freq, 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("pm_low, pm_high, worst", [(62.0, 31.0, 1e5), (31.0, 62.0, 1e3)],
                         ids=["worst_high", "worst_low"])
def test_worst_of_several_crossings(pm_low, pm_high, worst):
    freq, loop = three_crossings(pm_low, pm_high)
    pm, f_cross = phase_margin(freq, loop)
    assert pm == pytest.approx(min(pm_low, pm_high), abs=1e-6)
    assert f_cross == pytest.approx(worst, rel=1e-6)


def test_rising_crossing_counts_too():
    freq, loop = three_crossings(62.0, 61.0)
    phase = np.degrees(np.angle(loop))
    middle = (freq > 5e3) & (freq < 2e4)
    loop[middle] = abs(loop[middle]) * np.exp(1j * np.radians(phase[middle] - 60))
    pm, f_cross = phase_margin(freq, loop)
    assert pm == pytest.approx(20.0, abs=1e-6)
    assert f_cross == pytest.approx(1e4, rel=1e-6)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_no_crossing_raises():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(freq, two_pole(freq, 1e6, 1e3, 1e6))
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


def test_low_gain_at_the_lowest_frequency_raises():
    freq = np.logspace(0, 8, 81)
    s = 2j * np.pi * freq
    band_pass = 100 * (s / (2 * np.pi * 1e2)) / (1 + s / (2 * np.pi * 1e2)) ** 2
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(freq, band_pass)


def test_bad_axes_raise():
    freq = np.logspace(0, 6, 61)
    loop = two_pole(freq, 1e3, 1e2, 1e5)
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(freq[::-1], loop)
    with pytest.raises(MeasureError, match="above zero"):
        phase_margin(np.linspace(0, 1e6, 61), loop)
    with pytest.raises(MeasureError, match="samples"):
        phase_margin(freq, loop[:-1])
    broken = loop.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(freq, broken)


# ---------------------------------------------------------------------------
# Gain margin
# ---------------------------------------------------------------------------

def three_pole(freq, dc, p1, p2):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)) ** 2)


def test_gain_margin_of_a_known_three_pole_loop():
    # phase reaches -180 where the double pole turns 90 degrees, at p2,
    # and |T| there is dc * p1 / p2 / 2 for p1 << p2
    freq = np.logspace(3, 10, 3000)
    T = three_pole(freq, 1000.0, 1e5, 1e8)
    gm_db, f180 = gain_margin(freq, T)
    assert f180 == pytest.approx(1.0e8, rel=2e-3)
    assert gm_db == pytest.approx(20 * np.log10(2.0), abs=0.02)


def test_gain_margin_takes_the_worst_loop_in_both_orders():
    freq = np.logspace(3, 10, 3000)
    weak = three_pole(freq, 1000.0, 1e5, 1e8)
    strong = three_pole(freq, 4000.0, 1e5, 1e8)
    assert gain_margin(freq, strong)[0] < gain_margin(freq, weak)[0] - 11.0
    assert gain_margin(freq, strong)[0] == pytest.approx(20 * np.log10(0.5), abs=0.02)


def test_gain_margin_of_a_swapped_sign_is_not_a_pass():
    # an inverted loop starts next to +180 degrees and falls from there,
    # so no crossing of -180 is found and the measurement fails
    freq = np.logspace(3, 10, 3000)
    T = -three_pole(freq, 1000.0, 1e5, 1e8)
    with pytest.raises(MeasureError, match="never crosses"):
        gain_margin(freq, T)


def test_gain_margin_without_a_phase_crossing_raises():
    freq = np.logspace(3, 7, 200)
    T = 100.0 / (1 + 2j * np.pi * freq / 1e5)
    with pytest.raises(MeasureError, match="never crosses"):
        gain_margin(freq, T)
    with pytest.raises(MeasureError):
        gain_margin(freq, np.full(freq.size, np.nan + 0j))


# ---------------------------------------------------------------------------
# Injection files of a loop bench
# ---------------------------------------------------------------------------

def write_pair(path, freq, first, second, names):
    """wrdata layout of two complex vectors over frequency."""
    header = " ".join(["frequency", names[0], names[0], names[1], names[1]])
    rows = [f" {f:.12e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
            for f, a, b in zip(freq, first, second)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def injection_files(folder, T, freq, mode="c"):
    # a split with Tv = Ti = T' solves (T'^2 - 1)/(2T' + 2) = (T' - 1)/2 = T
    split = 2 * T + 1
    vb = np.ones(freq.size, dtype=complex)
    write_pair(folder / f"loop_{mode}v.dat", freq, -split * vb, vb, ("va", "vb"))
    write_pair(folder / f"loop_{mode}i.dat", freq, -split * vb, vb, ("ia", "ib"))


def test_injected_loop_reads_both_runs_back(case_dir):
    freq = np.logspace(4, 9, 101)
    T = three_pole(freq, 300.0, 1e5, 3e8)
    injection_files(case_dir, T, freq)
    read_freq, read_T = injected_loop(case_dir, "c")
    np.testing.assert_allclose(read_freq, freq, rtol=1e-11)
    np.testing.assert_allclose(read_T, T, rtol=1e-9)


def test_injected_loop_missing_or_garbled_raises(case_dir):
    freq = np.logspace(4, 9, 101)
    with pytest.raises(MeasureError, match="cannot read"):
        injected_loop(case_dir, "c")
    injection_files(case_dir, three_pole(freq, 300.0, 1e5, 3e8), freq)
    text = (case_dir / "loop_ci.dat").read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    (case_dir / "loop_ci.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        injected_loop(case_dir, "c")
    injection_files(case_dir, three_pole(freq, 300.0, 1e5, 3e8), freq)
    injection_files(case_dir, three_pole(freq[:-1], 300.0, 1e5, 3e8), freq[:-1], mode="x")
    (case_dir / "loop_xv.dat").rename(case_dir / "loop_cv.dat")
    with pytest.raises(MeasureError, match="differ in frequency"):
        injected_loop(case_dir, "c")

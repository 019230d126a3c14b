# ---------------------------------------------------------------------------
# test_loop.py    Middlebrook loop gain and phase margin
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import case, generated_text, record, run_ngspice
from tiameas.loop import gain_margin, injected_loop, middlebrook, phase_margin, ti_from, tv_from
from tiameas.spice import MeasureError, read_wrdata


# ---------------------------------------------------------------------------
# Synthetic single loop
# ---------------------------------------------------------------------------

# Amplifier: Thevenin source -G*beta*v(b) behind Zo; load side: input
# impedance Zi. True loop gain is G*beta*Zi/(Zi + Zo).
SINGLE = record("loop/single_loop.txt")
GAIN = SINGLE["gain"]
Z_OUT = SINGLE["z_out"]
Z_IN = SINGLE["z_in"]
TRUE_T = GAIN * Z_IN / (Z_IN + Z_OUT)


def injections():
    """Node voltages and branch currents of both injection runs."""
    runs = record("loop/single_loop_injections.txt")
    return runs["v_a"], runs["v_b"], runs["i_a"], runs["i_b"]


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

def loop_record(name):
    """Frequency and loop gain of a generated loop record."""
    data = record(f"loop/{name}.txt")
    return data["frequency"], data["loop"]


def exact_margin(a0, poles):
    """Crossover and PM of a0 over a product of real poles."""
    def excess(f):
        return np.log(a0) - 0.5 * sum(np.log1p((f / p) ** 2) for p in poles)
    f_cross = brentq(excess, 1e-3, 1e15, xtol=1e-6, rtol=1e-14)
    phase = -sum(np.degrees(np.arctan(f_cross / p)) for p in poles)
    return 180 + phase, f_cross


@pytest.mark.parametrize("name, a0, f1, f2", [("two_pole_1k_1meg", 1e3, 1e3, 1e6),
                                              ("two_pole_10_200k", 1e4, 10.0, 2e5),
                                              ("two_pole_10k_300k", 100.0, 1e4, 3e5)])
def test_two_pole_margin_matches_analysis(name, a0, f1, f2):
    freq, loop = loop_record(name)
    pm, f_cross = phase_margin(freq, loop)
    pm_exact, f_exact = exact_margin(a0, (f1, f2))
    assert pm == pytest.approx(pm_exact, abs=0.5)
    assert f_cross == pytest.approx(f_exact, rel=0.01)


def test_three_pole_loop_below_minus_180_is_unwrapped():
    freq, loop = loop_record("three_pole_1k_100k_200k")
    pm, f_cross = phase_margin(freq, loop)
    pm_exact, f_exact = exact_margin(1e4, (1e3, 1e5, 2e5))
    assert pm_exact < -30
    assert pm == pytest.approx(pm_exact, abs=0.5)
    assert f_cross == pytest.approx(f_exact, rel=0.01)


def test_integrator_loop_starts_at_minus_90():
    freq, loop = loop_record("integrator_1meg_3meg")
    pm, f_cross = phase_margin(freq, loop)
    f_exact = brentq(lambda f: 1e6 / f / np.hypot(1, f / 3e6) - 1, 1e3, 1e9)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(f_exact / 3e6)), abs=0.5)
    assert f_cross == pytest.approx(f_exact, rel=0.01)


def test_lowest_phase_is_normalised_before_the_margin():
    freq, loop = loop_record("two_pole_1k_1meg")
    shifted = loop * np.exp(2j * np.pi)
    assert phase_margin(freq, shifted) == pytest.approx(phase_margin(freq, loop), abs=1e-9)
    pm, _ = phase_margin(freq, loop)
    pm_exact, _ = exact_margin(1e3, (1e3, 1e6))
    assert pm == pytest.approx(pm_exact, abs=0.5)


# ---------------------------------------------------------------------------
# Several crossings, worst picked
# ---------------------------------------------------------------------------

# |T| crosses 1 at 1 kHz, 10 kHz and 100 kHz with the margin set at the outer two
@pytest.mark.parametrize("name, pm_low, pm_high, worst",
                         [("crossings_worst_high", 62.0, 31.0, 1e5),
                          ("crossings_worst_low", 31.0, 62.0, 1e3)],
                         ids=["worst_high", "worst_low"])
def test_worst_of_several_crossings(name, pm_low, pm_high, worst):
    freq, loop = loop_record(name)
    pm, f_cross = phase_margin(freq, loop)
    assert pm == pytest.approx(min(pm_low, pm_high), abs=1e-6)
    assert f_cross == pytest.approx(worst, rel=1e-6)


def test_rising_crossing_counts_too():
    # 62 and 61 degrees at the outer crossings, 20 at the rising one
    freq, loop = loop_record("crossings_rising")
    pm, f_cross = phase_margin(freq, loop)
    assert pm == pytest.approx(20.0, abs=1e-6)
    assert f_cross == pytest.approx(1e4, rel=1e-6)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_no_crossing_raises():
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(*loop_record("no_crossing"))
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(*loop_record("below_one"))


def test_low_gain_at_the_lowest_frequency_raises():
    freq, band_pass = loop_record("band_pass")
    with pytest.raises(MeasureError, match="below 1"):
        phase_margin(freq, band_pass)


def test_bad_axes_raise():
    freq, loop = loop_record("two_pole_100_100k")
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
    freq, T = loop_record("gm_three_pole_1000")
    gm_db, f180 = gain_margin(freq, T)
    assert f180 == pytest.approx(1.0e8, rel=2e-3)
    assert gm_db == pytest.approx(20 * np.log10(2.0), abs=0.02)


def test_gain_margin_takes_the_worst_loop_in_both_orders():
    freq, weak = loop_record("gm_three_pole_1000")
    strong_freq, strong = loop_record("gm_three_pole_4000")
    np.testing.assert_array_equal(strong_freq, freq)
    assert gain_margin(freq, strong)[0] < gain_margin(freq, weak)[0] - 11.0
    assert gain_margin(freq, strong)[0] == pytest.approx(20 * np.log10(0.5), abs=0.02)


def test_gain_margin_of_a_swapped_sign_is_not_a_pass():
    # an inverted loop starts next to +180 degrees and falls from there,
    # so no crossing of -180 is found and the measurement fails
    freq, T = loop_record("gm_three_pole_1000_inverted")
    with pytest.raises(MeasureError, match="never crosses"):
        gain_margin(freq, T)


def test_gain_margin_without_a_phase_crossing_raises():
    freq, T = loop_record("gm_single_pole")
    with pytest.raises(MeasureError, match="never crosses"):
        gain_margin(freq, T)
    with pytest.raises(MeasureError):
        gain_margin(freq, np.full(freq.size, np.nan + 0j))


# ---------------------------------------------------------------------------
# Injection files of a loop bench
# ---------------------------------------------------------------------------

def three_pole(freq, dc, p1, p2):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)) ** 2)


def injection_files(folder, voltage="injection_cv.dat", current="injection_ci.dat"):
    """Both injection runs of mode c in the run folder, as wrdata files."""
    (folder / "loop_cv.dat").write_text(generated_text(f"loop/{voltage}"))
    (folder / "loop_ci.dat").write_text(generated_text(f"loop/{current}"))


def test_injected_loop_reads_both_runs_back(case_dir):
    freq = np.logspace(4, 9, 101)
    T = three_pole(freq, 300.0, 1e5, 3e8)
    injection_files(case_dir)
    read_freq, read_T = injected_loop(case_dir, "c")
    np.testing.assert_allclose(read_freq, freq, rtol=1e-11)
    np.testing.assert_allclose(read_T, T, rtol=1e-9)


def test_injected_loop_missing_or_garbled_raises(case_dir):
    with pytest.raises(MeasureError, match="cannot read"):
        injected_loop(case_dir, "c")
    injection_files(case_dir, current="injection_garbled_ci.dat")
    with pytest.raises(MeasureError, match="non-numeric"):
        injected_loop(case_dir, "c")
    injection_files(case_dir, voltage="injection_short_cv.dat")
    with pytest.raises(MeasureError, match="differ in frequency"):
        injected_loop(case_dir, "c")

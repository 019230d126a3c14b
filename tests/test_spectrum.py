# ---------------------------------------------------------------------------
# test_spectrum.py    coherent spectrum, harmonics and IM3
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import case, record, run_ngspice
from tiameas.spectrum import coherent, common_frequency, harmonic_dbc, im3_dbc
from tiameas.spice import MeasureError, read_wrdata

F0 = 1e6


def waveform(name):
    """Time and voltage of a generated record."""
    data = record(f"spectrum/{name}")
    return data["time"], data["v"]


def db(ratio):
    return 20 * np.log10(ratio)


# ---------------------------------------------------------------------------
# Coherent spectrum
# ---------------------------------------------------------------------------

def test_bins_hold_peak_amplitude_phase_and_offset():
    t, v = waveform("cosines_12_periods.npz")
    bins = coherent(t, v, F0, 8)
    assert bins.size == 129
    assert bins[0] == pytest.approx(0.25, abs=1e-9)
    assert bins[1] == pytest.approx(0.4 * np.exp(0.7j), abs=1e-8)
    assert bins[3] == pytest.approx(0.03 * np.exp(-1.1j), abs=1e-8)
    assert abs(bins[2]) < 1e-8


def test_clean_sine_is_below_minus_100_dbc():
    t, v = waveform("clean_sine.npz")
    bins = coherent(t, v, F0, 8)
    assert np.max(db(abs(bins[2:]) / abs(bins[1]))) < -100
    for n in (2, 3, 5):
        assert harmonic_dbc(t, v, F0, n, 8) < -100


def test_only_the_last_periods_count():
    t, v = waveform("late_clean_second.npz")
    assert harmonic_dbc(t, v, F0, 2, 6) == pytest.approx(-60.0, abs=0.1)
    assert harmonic_dbc(t, v, F0, 2, 10) > -20


def test_periods_points_and_record_length_are_checked():
    t, v = waveform("sine_5_periods.npz")
    with pytest.raises(MeasureError, match="shorter"):
        coherent(t, v, F0, 6)
    with pytest.raises(MeasureError, match="whole number"):
        coherent(t, v, F0, 2.5)
    with pytest.raises(MeasureError, match="points"):
        coherent(t, v, F0, 2, points=32)
    with pytest.raises(MeasureError, match="above zero"):
        coherent(t, v, -F0, 2)
    with pytest.raises(MeasureError, match="increasing"):
        coherent(t[::-1], v, F0, 2)
    assert abs(coherent(t, v, F0, 5)[1]) == pytest.approx(1.0, abs=1e-8)


# ---------------------------------------------------------------------------
# Harmonics
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("hd2_db, hd3_db", [(-40.0, -60.0), (-72.5, -55.0)])
def test_harmonics_of_known_amplitude(hd2_db, hd3_db):
    t, v = waveform(f"harmonics_{-hd2_db:g}_{-hd3_db:g}.npz")
    assert harmonic_dbc(t, v, F0, 2, 8) == pytest.approx(hd2_db, abs=0.1)
    assert harmonic_dbc(t, v, F0, 3, 8) == pytest.approx(hd3_db, abs=0.1)
    assert harmonic_dbc(t, v, F0, 4, 8) < -100


def test_harmonic_order_must_be_two_or_more():
    t, v = waveform("sine_3_periods.txt")
    for n in (1, 0, 2.5):
        with pytest.raises(MeasureError, match="harmonic"):
            harmonic_dbc(t, v, F0, n, 2)


def test_ngspice_polynomial_harmonics(case_dir):
    # amplitude and coefficients of the deck
    amplitude, a2, a3 = 0.5, 0.02, 0.004
    run_ngspice(case_dir, case("spectrum/polynomial_1meg.sp").read_text())
    data = read_wrdata(case_dir / "tran.txt")
    t, v = data["time"], data["v(out)"]
    assert np.max(np.diff(t)) <= 5.01e-9
    fundamental = amplitude + 0.75 * a3 * amplitude ** 3
    hd2 = db(a2 * amplitude ** 2 / 2 / fundamental)
    hd3 = db(a3 * amplitude ** 3 / 4 / fundamental)
    assert harmonic_dbc(t, v, F0, 2, 8) == pytest.approx(hd2, abs=0.1)
    assert harmonic_dbc(t, v, F0, 3, 8) == pytest.approx(hd3, abs=0.1)
    assert harmonic_dbc(t, v, F0, 4, 8) < -100


# ---------------------------------------------------------------------------
# Two-tone IM3
# ---------------------------------------------------------------------------

F1 = 1.0e6
F2 = 1.1e6


def test_common_frequency():
    assert common_frequency(1.0e6, 1.1e6) == pytest.approx(1e5, rel=1e-12)
    assert common_frequency(1.05e6, 1.1e6) == pytest.approx(5e4, rel=1e-12)
    assert common_frequency(1.5, 2.5) == pytest.approx(0.5, rel=1e-12)
    assert common_frequency(10.1e6, 10.3e6) == pytest.approx(1e5, rel=1e-12)


@pytest.mark.parametrize("name", ["low_worse", "high_worse"])
def test_im3_picks_the_worse_product(name):
    data = record(f"spectrum/two_tone_{name}.npz")
    t, v = data["time"], data["v"]
    assert im3_dbc(t, v, F1, F2, 4) == pytest.approx(-60.0, abs=0.1)
    assert im3_dbc(t, v, F2, F1, 4) == pytest.approx(-60.0, abs=0.1)


def test_im3_is_relative_to_the_mean_tone_power():
    data = record("spectrum/two_tone_unequal.npz")
    t, v = data["time"], data["v"]
    a1, a2, product = 0.2, 0.05, 2e-5
    expected = 10 * np.log10(product ** 2 / ((a1 ** 2 + a2 ** 2) / 2))
    assert im3_dbc(t, v, F1, F2, 3) == pytest.approx(expected, abs=0.1)


def test_im3_window_over_a_gcd_finer_than_the_difference():
    f1, f2 = 1.05e6, 1.1e6
    data = record("spectrum/two_tone_gcd_50k.npz")
    t, v = data["time"], data["v"]
    assert im3_dbc(t, v, f1, f2, 2) == pytest.approx(-60.0, abs=0.1)


def test_ngspice_cubic_two_tone(case_dir):
    # tone amplitudes and cubic coefficient of the deck
    a1, a2, a3 = 0.2, 0.1, 0.05
    run_ngspice(case_dir, case("spectrum/cubic_two_tone.sp").read_text())
    data = read_wrdata(case_dir / "tran.txt")
    t, v = data["time"], data["v(out)"]
    tone1 = a1 + a3 * (0.75 * a1 ** 3 + 1.5 * a1 * a2 ** 2)
    tone2 = a2 + a3 * (0.75 * a2 ** 3 + 1.5 * a2 * a1 ** 2)
    low = 0.75 * a3 * a1 ** 2 * a2
    high = 0.75 * a3 * a1 * a2 ** 2
    assert low > high
    expected = 10 * np.log10(low ** 2 / ((tone1 ** 2 + tone2 ** 2) / 2))
    assert im3_dbc(t, v, F1, F2, 2) == pytest.approx(expected, abs=0.1)


def test_im3_bad_requests_raise():
    t, v = waveform("two_tone_2_beats.npz")
    with pytest.raises(MeasureError, match="shorter"):
        im3_dbc(t, v, F1, F2, 3)
    with pytest.raises(MeasureError, match="differ"):
        im3_dbc(t, v, F1, F1, 1)
    with pytest.raises(MeasureError, match="positive"):
        im3_dbc(t, v, 1e6, 2.5e6, 1)

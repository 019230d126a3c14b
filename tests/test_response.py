# ---------------------------------------------------------------------------
# test_response.py    reference level, bandwidth and peaking
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import case, run_ngspice
from tiameas.response import bandwidth
from tiameas.spice import MeasureError, read_wrdata

F_REF = 100e3


def first_order(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


def second_order(freq, gain, f0, q):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


def exact_bandwidth(response, f_ref, high):
    """-3 dB frequency of an analytic response relative to |H(f_ref)|."""
    ref = abs(response(f_ref))
    return brentq(lambda f: abs(response(f)) - ref / np.sqrt(2), f_ref, high,
                  xtol=1e-9, rtol=1e-14)


# ---------------------------------------------------------------------------
# First and second order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [1.234e6, 3.3e5, 47e6])
def test_first_order_bandwidth(pole):
    freq = np.logspace(3, 9, 121)
    gain = 2.2e4
    ref_db, bw_hz, peak_db = bandwidth(freq, first_order(freq, gain, pole))
    expected = pole * np.sqrt(1 + 2 * (F_REF / pole) ** 2)
    assert ref_db == pytest.approx(20 * np.log10(abs(first_order(F_REF, gain, pole))), abs=0.01)
    assert bw_hz == pytest.approx(expected, rel=0.01)
    assert peak_db == 0.0


@pytest.mark.parametrize("q", [0.5, 0.707, 2.0, 5.0])
def test_second_order_bandwidth_and_peaking(q):
    freq = np.logspace(3, 10, 561)
    f0 = 8e6
    response = second_order(freq, 3.0, f0, q)
    ref_db, bw_hz, peak_db = bandwidth(freq, response)

    def exact(f):
        return second_order(f, 3.0, f0, q)

    ref = abs(exact(F_REF))
    assert ref_db == pytest.approx(20 * np.log10(ref), abs=0.01)
    assert bw_hz == pytest.approx(exact_bandwidth(exact, F_REF, 1e10), rel=0.01)
    if q > 1 / np.sqrt(2):
        peak = q / np.sqrt(1 - 1 / (4 * q * q)) * 3.0
        assert peak_db == pytest.approx(20 * np.log10(peak / ref), abs=0.05)
        assert peak_db > 1.0
    else:
        assert 0.0 <= peak_db < 0.01


def test_reference_between_samples_is_interpolated():
    freq = np.logspace(3, 9, 121)
    assert np.min(abs(freq / 1.37e5 - 1)) > 0.02
    response = first_order(freq, 10.0, 2e5)
    ref_db, bw_hz, _ = bandwidth(freq, response, f_ref=1.37e5)
    assert ref_db == pytest.approx(20 * np.log10(abs(first_order(1.37e5, 10.0, 2e5))), abs=0.01)
    assert bw_hz == pytest.approx(2e5 * np.sqrt(1 + 2 * (1.37e5 / 2e5) ** 2), rel=0.01)


def test_reference_level_is_at_f_ref_not_at_the_lowest_frequency():
    freq = np.logspace(2, 9, 141)
    s = 1j * freq
    high_pass_low_pass = (s / 1e3) / (1 + s / 1e3) / (1 + s / 5e6)
    ref_db, bw_hz, _ = bandwidth(freq, high_pass_low_pass, f_ref=1e5)
    assert ref_db == pytest.approx(20 * np.log10(abs(high_pass_low_pass[np.searchsorted(freq, 1e5)])), abs=0.01)
    assert bw_hz == pytest.approx(5e6, rel=0.01)


def test_first_fall_counts_even_if_the_level_recovers():
    freq = np.logspace(4, 9, 101)
    level_db = np.interp(np.log10(freq), [4, 5, 6, 6.5, 7, 8, 9], [0, 0, -4, -1, 2, -10, -40])
    ref_db, bw_hz, peak_db = bandwidth(freq, 10 ** (level_db / 20))
    expected = 10 ** (5 + 3.0103 / 4)
    assert ref_db == pytest.approx(0.0, abs=1e-9)
    assert bw_hz == pytest.approx(expected, rel=0.001)
    assert peak_db == pytest.approx(2.0, abs=1e-9)


def test_peak_below_f_ref_does_not_count():
    freq = np.logspace(3, 8, 101)
    level_db = np.interp(np.log10(freq), [3, 4, 5, 6, 7, 8], [0, 6, 0, -1, -20, -40])
    ref_db, bw_hz, peak_db = bandwidth(freq, 10 ** (level_db / 20))
    assert ref_db == pytest.approx(0.0, abs=1e-9)
    assert peak_db == 0.0
    assert bw_hz == pytest.approx(10 ** (6 + 2.0103 / 19), rel=0.001)


# ---------------------------------------------------------------------------
# Real ngspice low-pass
# ---------------------------------------------------------------------------

def test_ngspice_rc_bandwidth(case_dir):
    run_ngspice(case_dir, case("response/rc_lowpass.sp").read_text())
    data = read_wrdata(case_dir / "ac.txt")
    ref_db, bw_hz, peak_db = bandwidth(data["frequency"], data["v(out)"])
    pole = 1 / (2 * np.pi * 1e3 * 1e-9)
    assert ref_db == pytest.approx(20 * np.log10(abs(first_order(F_REF, 1.0, pole))), abs=0.01)
    assert bw_hz == pytest.approx(pole * np.sqrt(1 + 2 * (F_REF / pole) ** 2), rel=0.01)
    assert peak_db == pytest.approx(0.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_f_ref_outside_the_data_raises():
    freq = np.logspace(6, 9, 31)
    with pytest.raises(MeasureError, match="outside"):
        bandwidth(freq, first_order(freq, 1.0, 1e8))
    with pytest.raises(MeasureError, match="outside"):
        bandwidth(freq, first_order(freq, 1.0, 1e8), f_ref=2e9)


def test_no_3db_fall_raises():
    freq = np.logspace(3, 7, 41)
    with pytest.raises(MeasureError, match="never falls"):
        bandwidth(freq, first_order(freq, 1.0, 1e7))


def test_bad_inputs_raise():
    freq = np.logspace(3, 9, 61)
    response = first_order(freq, 1.0, 1e6)
    with pytest.raises(MeasureError, match="samples"):
        bandwidth(freq[1:], response)
    with pytest.raises(MeasureError, match="increasing"):
        bandwidth(freq[::-1], response)
    zeroed = response.copy()
    zeroed[10] = 0
    with pytest.raises(MeasureError, match="zero"):
        bandwidth(freq, zeroed)

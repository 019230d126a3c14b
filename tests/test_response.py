# ---------------------------------------------------------------------------
# test_response.py    reference level, bandwidth and peaking
# ---------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import case, record, run_ngspice
from tiameas.response import bandwidth
from tiameas.spice import MeasureError, read_wrdata

F_REF = 100e3


def first_order(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


def second_order(freq, gain, f0, q):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


def response_record(name):
    """Frequency and response of a generated record."""
    data = record(f"response/{name}.txt")
    return data["frequency"], data["H"]


def exact_bandwidth(response, f_ref, high):
    """-3 dB frequency of an analytic response relative to |H(f_ref)|."""
    ref = abs(response(f_ref))
    return brentq(lambda f: abs(response(f)) - ref / np.sqrt(2), f_ref, high,
                  xtol=1e-9, rtol=1e-14)


# ---------------------------------------------------------------------------
# First and second order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, pole", [("first_order_1234k", 1.234e6),
                                        ("first_order_330k", 3.3e5),
                                        ("first_order_47meg", 47e6)])
def test_first_order_bandwidth(name, pole):
    freq, response = response_record(name)
    gain = 2.2e4
    ref_db, bw_hz, peak_db = bandwidth(freq, response)
    expected = pole * np.sqrt(1 + 2 * (F_REF / pole) ** 2)
    assert ref_db == pytest.approx(20 * np.log10(abs(first_order(F_REF, gain, pole))), abs=0.01)
    assert bw_hz == pytest.approx(expected, rel=0.01)
    assert peak_db == 0.0


@pytest.mark.parametrize("q", [0.5, 0.707, 2.0, 5.0])
def test_second_order_bandwidth_and_peaking(q):
    freq, response = response_record(f"second_order_q{q:g}")
    f0 = 8e6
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
    freq, response = response_record("first_order_200k")
    assert np.min(abs(freq / 1.37e5 - 1)) > 0.02
    ref_db, bw_hz, _ = bandwidth(freq, response, f_ref=1.37e5)
    assert ref_db == pytest.approx(20 * np.log10(abs(first_order(1.37e5, 10.0, 2e5))), abs=0.01)
    assert bw_hz == pytest.approx(2e5 * np.sqrt(1 + 2 * (1.37e5 / 2e5) ** 2), rel=0.01)


def test_reference_level_is_at_f_ref_not_at_the_lowest_frequency():
    freq, high_pass_low_pass = response_record("high_pass_low_pass")
    ref_db, bw_hz, _ = bandwidth(freq, high_pass_low_pass, f_ref=1e5)
    assert ref_db == pytest.approx(20 * np.log10(abs(high_pass_low_pass[np.searchsorted(freq, 1e5)])), abs=0.01)
    assert bw_hz == pytest.approx(5e6, rel=0.01)


def test_first_fall_counts_even_if_the_level_recovers():
    # 0 dB to 100 kHz, -4 dB at 1 MHz, back up to +2 dB at 10 MHz
    freq, level = response_record("fall_then_recover")
    ref_db, bw_hz, peak_db = bandwidth(freq, level)
    expected = 10 ** (5 + 3.0103 / 4)
    assert ref_db == pytest.approx(0.0, abs=1e-9)
    assert bw_hz == pytest.approx(expected, rel=0.001)
    assert peak_db == pytest.approx(2.0, abs=1e-9)


def test_peak_below_f_ref_does_not_count():
    # +6 dB at 10 kHz, 0 dB at 100 kHz, -1 dB at 1 MHz and -20 dB at 10 MHz
    freq, level = response_record("peak_below_ref")
    ref_db, bw_hz, peak_db = bandwidth(freq, level)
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
    freq, response = response_record("first_order_100meg_from_1meg")
    with pytest.raises(MeasureError, match="outside"):
        bandwidth(freq, response)
    with pytest.raises(MeasureError, match="outside"):
        bandwidth(freq, response, f_ref=2e9)


def test_no_3db_fall_raises():
    freq, response = response_record("first_order_10meg_to_10meg")
    with pytest.raises(MeasureError, match="never falls"):
        bandwidth(freq, response)


def test_bad_inputs_raise():
    freq, response = response_record("first_order_1meg")
    with pytest.raises(MeasureError, match="samples"):
        bandwidth(freq[1:], response)
    with pytest.raises(MeasureError, match="increasing"):
        bandwidth(freq[::-1], response)
    zeroed = response.copy()
    zeroed[10] = 0
    with pytest.raises(MeasureError, match="zero"):
        bandwidth(freq, zeroed)

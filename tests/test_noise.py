# ---------------------------------------------------------------------------
# test_noise.py    input-referred noise and device contributions
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import case, run_ngspice
from tiameas.noise import (BOLTZMANN, contributions, input_density, input_noise,
                           resistor_noise)
from tiameas.spice import MeasureError, parse_figures, require

KELVIN_27C = 300.15


def nanovolts(densities):
    """Densities in nV/rtHz."""
    return {name: value * 1e9 for name, value in densities.items()}


def nanovolts_squared(powers):
    """Powers in nV^2/Hz."""
    return {name: value * 1e18 for name, value in powers.items()}


# ---------------------------------------------------------------------------
# Input-referred noise
# ---------------------------------------------------------------------------

def test_input_noise_is_output_density_over_transimpedance():
    assert input_noise(5.0594312e-08, 1.7400182e+04) * 1e12 == pytest.approx(2.9076887, rel=1e-7)
    assert input_noise(2e-8, 2e4) * 1e12 == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("vn_out, zt", [(0.0, 2e4), (-1e-8, 2e4), (1e-8, 0.0), (1e-8, -2e4),
                                        (math.nan, 2e4), (1e-8, math.inf)])
def test_input_noise_bad_values_raise(vn_out, zt):
    with pytest.raises(MeasureError):
        input_noise(vn_out, zt)


# 2 kohm at 1 kHz, 20 kohm at 10 kHz and a 3-4-5 complex 50 kohm at 100 kHz
SWEEP_FREQ = np.array([1e3, 1e4, 1e5])
SWEEP_ZT = np.array([2e3 + 0j, 0 - 2e4j, 3e4 + 4e4j])
SWEEP_VN = np.array([2e-8, 4e-8, 5e-8])


def test_input_density_divides_each_point_by_the_magnitude_of_zt():
    density = input_density(SWEEP_FREQ, SWEEP_VN, SWEEP_FREQ * (1 + 1e-12), SWEEP_ZT)
    np.testing.assert_allclose(density * 1e12, [10.0, 2.0, 1.0], rtol=1e-12)


def test_input_density_needs_the_same_frequencies():
    with pytest.raises(MeasureError, match="differ in frequency"):
        input_density(SWEEP_FREQ, SWEEP_VN, SWEEP_FREQ * 1.001, SWEEP_ZT)
    with pytest.raises(MeasureError, match="differ in frequency"):
        input_density(SWEEP_FREQ, SWEEP_VN, SWEEP_FREQ[:2], SWEEP_ZT[:2])
    with pytest.raises(MeasureError, match="not strictly increasing"):
        input_density(SWEEP_FREQ[::-1], SWEEP_VN, SWEEP_FREQ, SWEEP_ZT)


@pytest.mark.parametrize("vn, zt", [([2e-8, math.nan, 5e-8], SWEEP_ZT),
                                    ([2e-8, 0.0, 5e-8], SWEEP_ZT),
                                    (SWEEP_VN, [2e3, 0, 5e4]),
                                    (SWEEP_VN[:2], SWEEP_ZT)])
def test_input_density_bad_points_raise(vn, zt):
    with pytest.raises(MeasureError):
        input_density(SWEEP_FREQ, vn, SWEEP_FREQ, zt)


# ---------------------------------------------------------------------------
# Feedback resistor noise
# ---------------------------------------------------------------------------

def test_resistor_noise_is_sqrt_8kt_over_r():
    assert resistor_noise(20e3, 27.0) * 1e12 == pytest.approx(1.2875, abs=5e-5)
    assert resistor_noise(5e3, 27.0) * 1e12 == pytest.approx(2.5750, abs=5e-5)
    assert resistor_noise(20e3, -40.0) * 1e12 == pytest.approx(1.1347, abs=5e-5)
    assert resistor_noise(20e3, 125.0) * 1e12 == pytest.approx(1.4828, abs=5e-5)


@pytest.mark.parametrize("rf, temp_c", [(0.0, 27.0), (-20e3, 27.0), (math.nan, 27.0),
                                        (20e3, -300.0), (20e3, math.nan)])
def test_resistor_noise_bad_values_raise(rf, temp_c):
    with pytest.raises(MeasureError):
        resistor_noise(rf, temp_c)


# ---------------------------------------------------------------------------
# Contributions of a listing
# ---------------------------------------------------------------------------

# Laid out as ngspice 45 prints it with the sky130 models. A device total is
# the root sum square of its parts, so 3-4-5 and 5-12-13 keep the sums exact.
LISTING = case("noise/contributions.txt").read_text()


def test_parts_add_as_powers():
    parts = nanovolts_squared(contributions(LISTING))
    assert sorted(parts) == ["xdut.xfb.xrfp", "xdut.xfb.xtgpp", "xdut.xota.xin1a"]
    assert parts["xdut.xota.xin1a"] == pytest.approx(25.0, rel=1e-9)
    assert parts["xdut.xfb.xtgpp"] == pytest.approx(4.0, rel=1e-9)
    assert parts["xdut.xfb.xrfp"] == pytest.approx(169.0, rel=1e-9)


def test_device_powers_sum_to_the_output_density_squared():
    parts = nanovolts_squared(contributions(LISTING))
    listed = nanovolts(parse_figures(LISTING))
    # onoise_rvcm is a top-level source resistor that no pattern takes
    total = sum(parts.values()) + listed["onoise_rvcm"] ** 2
    assert total == pytest.approx(listed["onoise_spectrum"] ** 2, rel=1e-7)


def test_listing_without_contributions_raises():
    with pytest.raises(MeasureError, match="no device contributions"):
        contributions("")
    with pytest.raises(MeasureError, match="no device contributions"):
        contributions(case("noise/no_devices.txt").read_text())


# Each holds the listing with one rbody density garbled
@pytest.mark.parametrize("name, reason", [("rbody_trailing_letter", "not a number"),
                                          ("rbody_word", "not a number"),
                                          ("rbody_negative", "not a noise density"),
                                          ("rbody_nan", "not a noise density"),
                                          ("rbody_inf", "not a noise density")])
def test_garbled_contribution_raises(name, reason):
    text = case(f"noise/garbled/{name}.txt").read_text()
    assert text != LISTING
    with pytest.raises(MeasureError, match=reason):
        contributions(text)


# ---------------------------------------------------------------------------
# Real ngspice listings
# ---------------------------------------------------------------------------

# Two 20 kohm poly-style resistors, each split in body and head as the
# sky130 subcircuits are, fed by noiseless transconductors. 1 V at vin gives
# +0.5 A into p and -0.5 A into n, so v(out) is 20 kohm per ampere of
# differential input.
def test_ngspice_resistor_pair_gives_8kt_over_r(case_dir):
    deck = case("noise/resistor_pair.sp").read_text()
    figures = parse_figures(run_ngspice(case_dir, deck))
    parts = nanovolts_squared(contributions((case_dir / "parts.txt").read_text()))
    four_kt_r = 4 * BOLTZMANN * KELVIN_27C * 20e3 * 1e18

    assert sorted(parts) == ["xrfn", "xrfp"]
    assert parts["xrfp"] == pytest.approx(four_kt_r, rel=1e-5)
    assert parts["xrfn"] == pytest.approx(four_kt_r, rel=1e-5)

    vn_out = require(figures, "vn_out")
    zt = require(figures, "zt")
    assert zt == pytest.approx(20e3, rel=1e-9)
    assert sum(parts.values()) == pytest.approx((vn_out * 1e9) ** 2, rel=1e-5)
    in_pa = input_noise(vn_out, zt) * 1e12
    assert in_pa == pytest.approx(resistor_noise(20e3, 27.0) * 1e12, rel=1e-5)
    assert in_pa == pytest.approx(1.2875, abs=5e-5)


# BSIM4 inside a subcircuit of the sky130 name, loaded by a split resistor
def test_ngspice_bsim4_parts_are_not_counted_twice(case_dir):
    run_ngspice(case_dir, case("noise/bsim4_stage.sp").read_text())
    text = (case_dir / "parts.txt").read_text()
    listed = nanovolts(parse_figures(text))
    parts = nanovolts_squared(contributions(text))
    total = "onoise.m.xm1.msky130_fd_pr__nfet_01v8"

    assert sorted(parts) == ["xload", "xm1"]
    assert listed[total + ".id"] > 0 and listed[total + ".1overf"] > 0
    assert parts["xm1"] == pytest.approx(listed[total] ** 2, rel=1e-5)
    assert parts["xload"] == pytest.approx(listed["onoise_r.xload.rbody"] ** 2
                                           + listed["onoise_r.xload.rhead"] ** 2, rel=1e-9)
    assert sum(parts.values()) == pytest.approx(listed["onoise_spectrum"] ** 2, rel=1e-5)


# ---------------------------------------------------------------------------
# Feedback devices of a flat drawn top
# ---------------------------------------------------------------------------

def test_feedback_chains_and_switches_are_found_in_a_flat_top():
    from tiameas.noise import feedback_devices

    text = case("noise/flat_top.spice").read_text()
    # the CMFB sense chain, the dummy and the input pair are left out
    assert feedback_devices(text) == {"x1", "x2", "x3", "x4", "x5", "x6", "x7"}


def test_feedback_finder_needs_the_top():
    from tiameas.noise import feedback_devices

    with pytest.raises(MeasureError, match="no instances"):
        feedback_devices(".subckt other a b\nX1 a b sky130_fd_pr__res_high_po_1p41\n.ends\n")


def test_hierarchical_top_has_no_flat_feedback_devices():
    from tiameas.noise import feedback_devices

    text = ".subckt tia VDD VSS INP INN OUTP OUTN VCM EN RNG\nxfb VDD VSS INP INN OUTP OUTN RNG tia_feedback\n.ends\n"
    assert feedback_devices(text) == set()

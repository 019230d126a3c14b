# ---------------------------------------------------------------------------
# test_trim.py    trim DAC transfer and its generated netlist
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import dac_netlist  # noqa: E402
from tiameas.spice import MeasureError  # noqa: E402
from tiameas.trim import read_codes, transfer  # noqa: E402

CODES = np.arange(128)


def write(path, values, codes=CODES):
    path.write_text("".join(f"{code} {value:.6g}\n" for code, value in zip(codes, values)))
    return path


def test_ideal_transfer_gives_its_lsb_and_range():
    found = transfer(0.95 * (CODES - 64) + 0.3)
    assert found["lsb_mv"] == pytest.approx(0.95)
    assert found["pos_mv"] == pytest.approx(63 * 0.95)
    assert found["neg_mv"] == pytest.approx(64 * 0.95)
    assert found["range_mv"] == pytest.approx(63 * 0.95)
    assert found["zero_mv"] == pytest.approx(0.3)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["monotonic"] == 1


def test_a_short_msb_reads_as_dnl_and_a_reversal_as_non_monotonic():
    vout = (CODES - 64).astype(float)
    vout[64:] -= 0.4
    found = transfer(vout)
    assert found["dnl_lsb"] == pytest.approx(0.4, rel=0.02)
    assert found["monotonic"] == 1
    vout[64:] -= 1.0
    found = transfer(vout)
    assert found["dnl_lsb"] > 1
    assert found["monotonic"] == 0


def test_unequal_ranges_report_the_smaller():
    vout = (CODES - 64) * 1.0
    vout[100:] += 5
    assert transfer(vout)["range_mv"] == pytest.approx(64)
    vout = (CODES - 64) * 1.0
    vout[:20] -= 5
    assert transfer(vout)["range_mv"] == pytest.approx(63)


def test_a_falling_transfer_fails():
    with pytest.raises(MeasureError, match="falls"):
        transfer(-(CODES - 64.0))


def test_codes_are_read_in_order_and_a_missing_or_garbled_code_fails(tmp_path):
    values = CODES * 1.0
    order = np.random.default_rng(3).permutation(128)
    path = write(tmp_path / "codes.txt", values[order], CODES[order])
    assert np.allclose(read_codes(path), values)
    with pytest.raises(MeasureError, match="missing"):
        read_codes(write(tmp_path / "short.txt", values[:127], CODES[:127]))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("5 5\n", "5 five\n", 1))
    with pytest.raises(MeasureError):
        read_codes(garbled)
    with pytest.raises(MeasureError):
        read_codes(tmp_path / "absent.txt")


def test_committed_dac_netlist_is_its_generator_output():
    assert (ROOT / "circuit" / "tia_dac.spice").read_text() == dac_netlist.netlist()


def test_dac_has_127_steered_units_and_a_unit_for_the_threshold():
    text = dac_netlist.netlist()
    steered = sum(text.count(f"\nxu{bit}_") for bit in range(7))
    assert steered == 127
    assert text.count("\nxuth_") == 1
    assert text.count("\nxref_") == dac_netlist.REF_UNITS

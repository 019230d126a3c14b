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


def write(path, values, stop=128e-6, thr=0.5):
    """A transient's wrdata file: the code counts up each microsecond from
    0, and each vector holds its value of the code until the next."""
    time = np.sort(np.concatenate([np.arange(128) * 1e-6, np.arange(128) * 1e-6 + 0.5e-6, np.arange(128) * 1e-6 + 0.999e-6,
                                   [128e-6]]))
    time = time[time <= stop]
    code = np.minimum(np.floor(time / 1e-6 + 1e-9).astype(int), 127)
    rows = "".join(f" {t:.12e} {values[c]:.12e} {thr:.12e} {1.5:.12e}\n"
                   for t, c in zip(time, code))
    path.write_text(" time vout_mv thr_mv idd_code_ma\n" + rows)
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


def test_codes_are_read_at_their_time_and_a_short_or_garbled_run_fails(tmp_path):
    values = CODES * 1.0
    found = read_codes(write(tmp_path / "codes.dat", values))
    assert np.allclose(found["vout_mv"], values)
    assert np.allclose(found["thr_mv"], 0.5)
    with pytest.raises(MeasureError, match="spans"):
        read_codes(write(tmp_path / "short.dat", values, stop=100e-6))
    garbled = tmp_path / "garbled.dat"
    lines = (tmp_path / "codes.dat").read_text().splitlines(keepends=True)
    garbled.write_text("".join(lines[:5]) + " 2.1e-06 five 0.5 1.5\n" + "".join(lines[6:]))
    with pytest.raises(MeasureError):
        read_codes(garbled)
    with pytest.raises(MeasureError):
        read_codes(tmp_path / "absent.dat")


def test_committed_dac_netlist_is_its_generator_output():
    assert (ROOT / "circuit" / "tia_dac.spice").read_text() == dac_netlist.netlist()


def string_units(text, prefix):
    """Units of 25 nA in the strings named prefix + a letter: a string of n
    segments with m copies carries m 16 / n units at the array's gate."""
    segments, copies = 0, set()
    for line in text.splitlines():
        fields = line.split()
        if fields and len(fields[0]) == len(prefix) + 1 and fields[0].startswith(prefix):
            segments += 1
            copies.add(next((int(f[2:]) for f in fields if f.startswith("m=")), 1))
    assert segments and len(copies) == 1, prefix
    return copies.pop() * 16 / segments


def test_dac_bits_weigh_their_units_in_both_ranges():
    text = dac_netlist.netlist()
    for bit in range(7):
        assert string_units(text, f"xl{bit}") == 2 ** bit
        assert string_units(text, f"xh{bit}") == 4 * 2 ** bit
    # 80 units in the reference, a range-L and a range-H cell at the threshold
    assert string_units(text, "xm") == 80
    assert string_units(text, "xtl") == 4
    assert string_units(text, "xth") == 16

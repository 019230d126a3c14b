# ---------------------------------------------------------------------------
# test_spice.py    wrdata reader and figure parser against ngspice
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import case, copy_case, run_ngspice
from tiameas.spice import MeasureError, parse_figures, read_wrdata, require, write_wrdata

# values of the rc decks in tests/cases/spice
R_OHM = 1e3
C_FARAD = 1e-9
TAU = R_OHM * C_FARAD
DELAY = 1e-6


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

@pytest.fixture
def rc_files(case_dir):
    run_ngspice(case_dir, case("spice/rc_ac_tran.sp").read_text())
    return case_dir / "ac.txt", case_dir / "tran.txt"


# ---------------------------------------------------------------------------
# Real ngspice results
# ---------------------------------------------------------------------------

def test_ac_vectors_are_complex_and_match_the_rc_pole(rc_files):
    data = read_wrdata(rc_files[0])
    assert list(data) == ["frequency", "v(out)", "v(in)", "db(v(out))"]
    freq = data["frequency"]
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e8)
    assert np.iscomplexobj(data["v(out)"]) and not np.iscomplexobj(data["db(v(out))"])
    expected = 1 / (1 + 2j * np.pi * freq * TAU)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-6)
    np.testing.assert_allclose(data["v(in)"], 1.0, rtol=1e-9)
    np.testing.assert_allclose(data["db(v(out))"], 20 * np.log10(abs(expected)), atol=1e-5)


def test_tran_vectors_follow_the_rc_step(rc_files):
    data = read_wrdata(rc_files[1])
    assert list(data) == ["time", "v(out)", "v(in)", "i(v1)"]
    t = data["time"]
    assert not np.iscomplexobj(data["v(out)"])
    late = t > DELAY + 0.2e-6
    expected = 1 - np.exp(-(t[late] - DELAY) / TAU)
    np.testing.assert_allclose(data["v(out)"][late], expected, atol=5e-3)

    # Source current flows into its positive node, so it is negative here
    current = (data["v(in)"] - data["v(out)"]) / R_OHM
    np.testing.assert_allclose(data["i(v1)"][late], -current[late], atol=1e-8)


def test_names_select_vectors_and_ignore_case(rc_files):
    data = read_wrdata(rc_files[1], names=["V(OUT)"])
    assert list(data) == ["time", "V(OUT)"]
    full = read_wrdata(rc_files[1])
    np.testing.assert_array_equal(data["V(OUT)"], full["v(out)"])
    assert list(read_wrdata(rc_files[1], names="i(v1)")) == ["time", "i(v1)"]
    with pytest.raises(MeasureError, match="v\\(nowhere\\)"):
        read_wrdata(rc_files[1], names=["v(out)", "v(nowhere)"])


def test_names_with_spaces_and_overlong_names(case_dir):
    run_ngspice(case_dir, case("spice/rc_long_names.sp").read_text())
    data = read_wrdata(case_dir / "ac.txt")
    assert list(data) == ["frequency", "averyveryverylongvectorname",
                          "v(out) * 2", "mag(v(out))", "v(out) - v(in)"]
    out = data["averyveryverylongvectorname"]
    np.testing.assert_allclose(data["v(out) * 2"], 2 * out, rtol=1e-7)
    np.testing.assert_allclose(data["mag(v(out))"], abs(out), rtol=1e-7)
    np.testing.assert_allclose(data["v(out) - v(in)"], out - 1, rtol=1e-6, atol=1e-8)


def test_more_digits_keep_their_precision(case_dir):
    run_ngspice(case_dir, case("spice/rc_numdgt.sp").read_text())
    data = read_wrdata(case_dir / "ac.txt")
    expected = 1 / (1 + 2j * np.pi * data["frequency"] * TAU)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-10)


def test_file_without_singlescale_raises(case_dir):
    run_ngspice(case_dir, case("spice/rc_no_singlescale.sp").read_text())
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(case_dir / "tran.txt")


def test_file_without_vecnames_raises(case_dir):
    run_ngspice(case_dir, case("spice/rc_no_vecnames.sp").read_text())
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(case_dir / "tran.txt")


def test_figures_from_echo_print_and_meas(case_dir):
    figures = parse_figures(run_ngspice(case_dir, case("spice/rc_figures.sp").read_text()))
    assert require(figures, "t_half") == pytest.approx(DELAY + TAU * np.log(2), rel=2e-3)
    assert require(figures, "t_rise") == pytest.approx(TAU * np.log(9), rel=2e-3)
    assert require(figures, "settle_us_echo") == pytest.approx(4.6, abs=1e-9)
    assert require(figures, "settle_us") == pytest.approx(4.6, abs=1e-9)
    with pytest.raises(MeasureError, match="t_never"):
        require(figures, "t_never")


# ---------------------------------------------------------------------------
# Figure parser on text
# ---------------------------------------------------------------------------

def test_figure_lines_and_their_traps():
    figures = parse_figures(case("spice/figure_lines.log").read_text())
    assert figures["gain_db"] == 86.25
    assert figures["bw_mhz"] == 1.15
    assert figures["t_rise"] == 2.189876e-06
    assert figures["offset"] == -3.5e-3
    assert "TEMP" not in figures and "v(out)[3]" not in figures
    assert require(figures, "GAIN_DB") == 86.25
    with pytest.raises(MeasureError, match="pm_deg"):
        require(figures, "pm_deg")
    with pytest.raises(MeasureError, match="zt_db"):
        require(figures, "zt_db")


def test_repeated_figure_takes_the_later_value():
    assert parse_figures(case("spice/figure_repeated.log").read_text()) == {"x": 2.0}


# ---------------------------------------------------------------------------
# Missing, empty, truncated and garbled files
# ---------------------------------------------------------------------------

def wrdata_case(case_dir, name):
    """A hand-made wrdata file of tests/cases/spice/wrdata in the run folder."""
    return copy_case(f"spice/wrdata/{name}", case_dir, "data.txt")


def test_handmade_good_file_reads(case_dir):
    data = read_wrdata(wrdata_case(case_dir, "good.txt"))
    np.testing.assert_array_equal(data["time"], [0, 1e-9, 2e-9])
    np.testing.assert_array_equal(data["v(out)"], [0, 1e-3, 2e-3])


def test_notes_above_the_header_are_skipped(case_dir):
    data = read_wrdata(wrdata_case(case_dir, "notes_above.txt"))
    np.testing.assert_array_equal(data["v(out)"], [0, 1e-3, 2e-3])
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(wrdata_case(case_dir, "note_inside.txt"))


def test_missing_file_raises(case_dir):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(case_dir / "absent.txt")


@pytest.mark.parametrize("name", ["empty.txt", "newlines.txt", "blanks.txt"],
                         ids=["empty", "newlines", "blanks"])
def test_empty_file_raises(case_dir, name):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(wrdata_case(case_dir, name))


def test_truncated_real_file_raises(rc_files):
    text = rc_files[1].read_text()
    for cut in (len(text) - 1, len(text) - 7, len(text) // 2 + 5):
        if text[cut - 1] == "\n":
            cut -= 1
        path = rc_files[1].with_name(f"cut_{cut}.txt")
        path.write_text(text[:cut])
        with pytest.raises(MeasureError):
            read_wrdata(path)


def test_missing_columns_in_a_row_raise(case_dir):
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(wrdata_case(case_dir, "row_short.txt"))


@pytest.mark.parametrize("name", ["header_short.txt", "header_long.txt"], ids=["short", "long"])
def test_header_not_fitting_the_columns_raises(case_dir, name):
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(wrdata_case(case_dir, name))


def test_header_only_or_one_row_raises(case_dir):
    with pytest.raises(MeasureError, match="0 data rows"):
        read_wrdata(wrdata_case(case_dir, "header_only.txt"))
    with pytest.raises(MeasureError, match="1 data rows"):
        read_wrdata(wrdata_case(case_dir, "one_row.txt"))


@pytest.mark.parametrize("name", ["trailing_letter", "word", "decimal_comma", "underscore",
                                  "double_sign", "hexadecimal"])
def test_non_numeric_token_raises(case_dir, name):
    with pytest.raises(MeasureError, match="non-numeric"):
        read_wrdata(wrdata_case(case_dir, f"token_{name}.txt"))


@pytest.mark.parametrize("name", ["nan", "minus_nan", "inf", "minus_inf", "nan_mixed_case"])
def test_non_finite_value_raises(case_dir, name):
    with pytest.raises(MeasureError, match="non-finite"):
        read_wrdata(wrdata_case(case_dir, f"value_{name}.txt"))


def test_overflowing_value_raises(case_dir):
    with pytest.raises(MeasureError, match="range"):
        read_wrdata(wrdata_case(case_dir, "value_overflow.txt"))


def test_garbled_bytes_raise(case_dir):
    with pytest.raises(MeasureError):
        read_wrdata(wrdata_case(case_dir, "garbage.bin"))
    with pytest.raises(MeasureError):
        read_wrdata(wrdata_case(case_dir, "header_control_bytes.bin"))


@pytest.mark.parametrize("name", ["scale_repeated.txt", "scale_decreasing.txt"],
                         ids=["repeated", "decreasing"])
def test_scale_not_strictly_increasing_raises(case_dir, name):
    with pytest.raises(MeasureError, match="strictly increasing"):
        read_wrdata(wrdata_case(case_dir, name))


def test_real_file_with_a_repeated_row_raises(rc_files):
    lines = rc_files[1].read_text().splitlines(keepends=True)
    lines.insert(5, lines[5])
    path = rc_files[1].with_name("repeated.txt")
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="strictly increasing"):
        read_wrdata(path)


# ---------------------------------------------------------------------------
# Written tables
# ---------------------------------------------------------------------------

def test_written_table_reads_back(case_dir):
    freq = np.array([1e3, 1.2589254117941673e3, 1e7])
    density = np.array([2.1663350771e-11, 1.9649e-11, 3.1e-12])
    write_wrdata(case_dir / "t.dat", {"frequency": freq, "in_density": density})
    data = read_wrdata(case_dir / "t.dat")
    assert list(data) == ["frequency", "in_density"]
    np.testing.assert_allclose(data["frequency"], freq, rtol=1e-12)
    np.testing.assert_allclose(data["in_density"], density, rtol=1e-12)


@pytest.mark.parametrize("values", [[1.0, np.nan], [1.0, np.inf], [1.0]])
def test_writing_a_bad_table_raises(case_dir, values):
    with pytest.raises(MeasureError):
        write_wrdata(case_dir / "t.dat", {"frequency": np.arange(1, len(values) + 1),
                                          "v": values})
    assert not (case_dir / "t.dat").exists()

# ---------------------------------------------------------------------------
# test_spice.py    wrdata reader and figure parser against ngspice
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_ngspice
from tiameas.spice import MeasureError, parse_figures, read_wrdata, require, write_wrdata

R_OHM = 1e3
C_FARAD = 1e-9
TAU = R_OHM * C_FARAD
DELAY = 1e-6


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def rc_deck(control):
    return f"""* rc low-pass
v1 in 0 dc 0 ac 1 pulse(0 1 {DELAY} 1n 1n 1 2)
r1 in out {R_OHM}
c1 out 0 {C_FARAD}
.control
set num_threads=1
{control}
.endc
.end
"""


WRITE_BOTH = """set wr_singlescale
set wr_vecnames
ac dec 10 1k 100meg
wrdata ac.txt v(out) v(in) db(v(out))
tran 20n 8u
wrdata tran.txt v(out) v(in) i(v1)
"""


@pytest.fixture
def rc_files(case_dir):
    run_ngspice(case_dir, rc_deck(WRITE_BOTH))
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
    control = """set wr_singlescale
set wr_vecnames
ac dec 5 1k 1meg
let averyveryverylongvectorname = v(out)
wrdata ac.txt averyveryverylongvectorname v(out) * 2 mag(v(out)) v(out) - v(in)
"""
    run_ngspice(case_dir, rc_deck(control))
    data = read_wrdata(case_dir / "ac.txt")
    assert list(data) == ["frequency", "averyveryverylongvectorname",
                          "v(out) * 2", "mag(v(out))", "v(out) - v(in)"]
    out = data["averyveryverylongvectorname"]
    np.testing.assert_allclose(data["v(out) * 2"], 2 * out, rtol=1e-7)
    np.testing.assert_allclose(data["mag(v(out))"], abs(out), rtol=1e-7)
    np.testing.assert_allclose(data["v(out) - v(in)"], out - 1, rtol=1e-6, atol=1e-8)


def test_more_digits_keep_their_precision(case_dir):
    control = """set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 10 1k 10meg
wrdata ac.txt v(out)
"""
    run_ngspice(case_dir, rc_deck(control))
    data = read_wrdata(case_dir / "ac.txt")
    expected = 1 / (1 + 2j * np.pi * data["frequency"] * TAU)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-10)


def test_file_without_singlescale_raises(case_dir):
    control = """set wr_vecnames
tran 20n 2u
wrdata tran.txt v(out) v(in)
"""
    run_ngspice(case_dir, rc_deck(control))
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(case_dir / "tran.txt")


def test_file_without_vecnames_raises(case_dir):
    control = """set wr_singlescale
tran 20n 2u
wrdata tran.txt v(out) v(in)
"""
    run_ngspice(case_dir, rc_deck(control))
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(case_dir / "tran.txt")


def test_figures_from_echo_print_and_meas(case_dir):
    control = """tran 20n 8u
meas tran t_half when v(out)=0.5 rise=1
meas tran t_never when v(out)=5 rise=1
meas tran t_rise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
let settle_us = 4.6
echo "settle_us_echo = $&settle_us"
print settle_us
"""
    figures = parse_figures(run_ngspice(case_dir, rc_deck(control)))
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
    text = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 31
gain_db = 86.25
bw_mhz=1.15E+00
t_rise              =  2.189876e-06 targ=  3.295872e-06 trig=  1.105995e-06
v(out)[3] = 1.000000e+00,-6.283185e-06
pm_deg = nan
offset = -3.5e-3 V
"""
    figures = parse_figures(text)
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
    assert parse_figures("x = 1\nx = 2\n") == {"x": 2.0}


# ---------------------------------------------------------------------------
# Missing, empty, truncated and garbled files
# ---------------------------------------------------------------------------

GOOD = (" time            v(out)          v(in)          \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-09  1.00000000e-03  1.00000000e+00 \n"
        " 2.00000000e-09  2.00000000e-03  1.00000000e+00 \n")


def write(case_dir, text, name="data.txt"):
    path = case_dir / name
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return path


def test_handmade_good_file_reads(case_dir):
    data = read_wrdata(write(case_dir, GOOD))
    np.testing.assert_array_equal(data["time"], [0, 1e-9, 2e-9])
    np.testing.assert_array_equal(data["v(out)"], [0, 1e-3, 2e-3])


def test_notes_above_the_header_are_skipped(case_dir):
    data = read_wrdata(write(case_dir, "# written by a test case\n#\n" + GOOD))
    np.testing.assert_array_equal(data["v(out)"], [0, 1e-3, 2e-3])
    lines = GOOD.splitlines(keepends=True)
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(write(case_dir, "".join(lines[:2] + ["# note\n"] + lines[2:])))


def test_missing_file_raises(case_dir):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(case_dir / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"], ids=["empty", "newlines", "blanks"])
def test_empty_file_raises(case_dir, text):
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(write(case_dir, text))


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
    lines = GOOD.splitlines(keepends=True)
    lines[2] = " 1.00000000e-09  1.00000000e-03 \n"
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(write(case_dir, "".join(lines)))


@pytest.mark.parametrize("header", [
    " time            v(out)          \n",
    " time            v(out)          v(in)           v(mid)          \n",
], ids=["short", "long"])
def test_header_not_fitting_the_columns_raises(case_dir, header):
    text = header + GOOD.split("\n", 1)[1]
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(write(case_dir, text))


def test_header_only_or_one_row_raises(case_dir):
    lines = GOOD.splitlines(keepends=True)
    with pytest.raises(MeasureError, match="0 data rows"):
        read_wrdata(write(case_dir, lines[0]))
    with pytest.raises(MeasureError, match="1 data rows"):
        read_wrdata(write(case_dir, "".join(lines[:2])))


@pytest.mark.parametrize("token", ["1.0e-03x", "abc", "1,5", "1_0", "--1.0", "0x10"])
def test_non_numeric_token_raises(case_dir, token):
    text = GOOD.replace("2.00000000e-03", token)
    with pytest.raises(MeasureError, match="non-numeric"):
        read_wrdata(write(case_dir, text))


@pytest.mark.parametrize("token", ["nan", "-nan", "inf", "-inf", "NaN"])
def test_non_finite_value_raises(case_dir, token):
    text = GOOD.replace("2.00000000e-03", token)
    with pytest.raises(MeasureError, match="non-finite"):
        read_wrdata(write(case_dir, text))


def test_overflowing_value_raises(case_dir):
    text = GOOD.replace("2.00000000e-03", "1.0e+999")
    with pytest.raises(MeasureError, match="range"):
        read_wrdata(write(case_dir, text))


def test_garbled_bytes_raise(case_dir):
    with pytest.raises(MeasureError):
        read_wrdata(write(case_dir, b"\x00\xff\xfe garbage \x81\n\x00\n"))
    with pytest.raises(MeasureError):
        read_wrdata(write(case_dir, GOOD.replace("v(out)", "\x00\x01").encode()[:60] + b"\n"))


@pytest.mark.parametrize("times", [("1.00000000e-09", "1.00000000e-09"),
                                   ("3.00000000e-09", "2.00000000e-09")],
                         ids=["repeated", "decreasing"])
def test_scale_not_strictly_increasing_raises(case_dir, times):
    text = GOOD.replace("1.00000000e-09", times[0]).replace("2.00000000e-09", times[1])
    with pytest.raises(MeasureError, match="strictly increasing"):
        read_wrdata(write(case_dir, text))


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

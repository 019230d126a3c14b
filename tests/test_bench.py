# ---------------------------------------------------------------------------
# test_bench.py    run folder, corner environment and supply gating
# ---------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

import pytest

from conftest import case, copy_case, run_ngspice
from tiameas import bench
from tiameas.spice import MeasureError, parse_figures


@pytest.fixture
def signoff_env(monkeypatch):
    """Clean signoff environment and a post script called without arguments."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["post_small.py"])
    return monkeypatch


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def test_run_folder_from_the_environment(signoff_env, case_dir):
    signoff_env.setenv("SIGNOFF_DIR", str(case_dir))
    assert bench.run_dir() == case_dir


def test_run_folder_argument_wins_over_the_environment(signoff_env, case_dir):
    signoff_env.setenv("SIGNOFF_DIR", str(case_dir / "from_env"))
    signoff_env.setattr(sys, "argv", ["post_small.py", str(case_dir / "from_arg")])
    assert bench.run_dir() == case_dir / "from_arg"


def test_no_run_folder_raises(signoff_env):
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        bench.run_dir()
    signoff_env.setenv("SIGNOFF_DIR", "")
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        bench.run_dir()


# ---------------------------------------------------------------------------
# Corner and temperature
# ---------------------------------------------------------------------------

def test_corner_and_temperature_are_read(signoff_env):
    signoff_env.setenv("SIGNOFF_CORNER", "ss_cold")
    signoff_env.setenv("SIGNOFF_TEMP", "-40")
    assert bench.corner() == "ss_cold"
    assert bench.temperature() == -40.0
    signoff_env.setenv("SIGNOFF_TEMP", "1.25e2")
    assert bench.temperature() == 125.0


def test_missing_corner_or_temperature_raises(signoff_env):
    with pytest.raises(MeasureError, match="SIGNOFF_CORNER"):
        bench.corner()
    signoff_env.setenv("SIGNOFF_CORNER", "")
    with pytest.raises(MeasureError, match="SIGNOFF_CORNER"):
        bench.corner()
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP is not set"):
        bench.temperature()


@pytest.mark.parametrize("text, reason", [("27C", "not a number"), ("", "not a number"),
                                          ("hot", "not a number"), ("nan", "not finite"),
                                          ("-inf", "not finite")])
def test_garbled_temperature_raises(signoff_env, text, reason):
    signoff_env.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(MeasureError, match=reason):
        bench.temperature()


# ---------------------------------------------------------------------------
# Supply current floor
# ---------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def locked_corners():
    limits = tomllib.loads((ROOT / "signoff" / "tia.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def expected(name):
    table, share = bench.supply_table()
    return table[name], share


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")


def test_every_locked_corner_has_an_expected_current():
    table, share = bench.supply_table()
    assert share == 0.7
    assert set(locked_corners()) <= set(table)
    assert sorted(locked_corners()) == sorted(CORNERS)
    assert all(value > 0 for value in table.values())


@pytest.mark.parametrize("name", CORNERS)
def test_floor_is_70_percent_of_the_expected_current(signoff_env, name):
    floor_ma = 0.7 * expected(name)[0]
    signoff_env.setenv("SIGNOFF_CORNER", name)
    assert bench.idd_floor_ma() == pytest.approx(floor_ma, rel=1e-12)
    assert bench.idd_floor_ma(name) == pytest.approx(floor_ma, rel=1e-12)


def test_named_corner_overrides_the_environment(signoff_env):
    signoff_env.setenv("SIGNOFF_CORNER", "tt")
    for name in ("ff_hot", "ss_cold"):
        floor_ma = 0.7 * expected(name)[0]
        assert bench.idd_floor_ma(name) == pytest.approx(floor_ma, rel=1e-12)


def test_unknown_or_missing_corner_has_no_floor(signoff_env):
    with pytest.raises(MeasureError, match="nokit_corner"):
        bench.idd_floor_ma("nokit_corner")
    with pytest.raises(MeasureError, match="SIGNOFF_CORNER"):
        bench.idd_floor_ma()
    signoff_env.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(MeasureError, match="nokit_corner"):
        bench.idd_floor_ma()
    with pytest.raises(MeasureError, match="nokit_corner"):
        bench.alive({"idd_ma": 1.3})


@pytest.mark.parametrize("name, reason", [
    ("empty", "alive_share"),
    ("no_currents", "idd_expected_ma"),
    ("share_above_one", "alive_share"),
    ("negative_current", "above zero"),
    ("current_as_text", "above zero"),
    ("unclosed_table", "cannot read"),
])
def test_garbled_supply_file_raises(case_dir, name, reason):
    path = copy_case(f"bench/supply/{name}.toml", case_dir, "supply.toml")
    with pytest.raises(MeasureError, match=reason):
        bench.idd_floor_ma("tt", path)


def test_missing_supply_file_raises(case_dir):
    with pytest.raises(MeasureError, match="cannot read"):
        bench.idd_floor_ma("tt", case_dir / "absent.toml")


@pytest.mark.parametrize("name", CORNERS)
def test_alive_compares_against_the_corner_floor(signoff_env, name):
    floor_ma = 0.7 * expected(name)[0]
    above = floor_ma * 1.001
    below = floor_ma * 0.999
    signoff_env.setenv("SIGNOFF_CORNER", name)
    assert bench.alive({"idd_ma": above})
    assert not bench.alive({"idd_ma": below})
    assert bench.alive({"idd_on": above, "idd_ma": below}, name="idd_on")


def test_alive_without_a_finite_current_raises(signoff_env):
    signoff_env.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError, match="idd_ma"):
        bench.alive({"zt_db": 86.0})
    with pytest.raises(MeasureError, match="idd_ma"):
        bench.alive({"idd_ma": float("nan")})


# ---------------------------------------------------------------------------
# run.log figures
# ---------------------------------------------------------------------------

def test_log_figures_reads_run_log(case_dir):
    copy_case("bench/run_figures.log", case_dir, "run.log")
    figures = bench.log_figures(case_dir)
    assert figures == {"idd_ma": 1.2684333, "zt_low": 19843.521}


def test_missing_or_garbled_run_log_raises(case_dir):
    with pytest.raises(MeasureError, match="run.log"):
        bench.log_figures(case_dir)
    copy_case("bench/run_garbled.log", case_dir, "run.log")
    with pytest.raises(MeasureError, match="run.log"):
        bench.log_figures(case_dir)


def test_ngspice_supply_current_gates_by_corner(case_dir, signoff_env):
    idd_ma = 1.05 * 0.7 * expected("tt")[0]
    assert 0.7 * expected("ff_hot")[0] > idd_ma

    # the load follows the tt current of benches/supply.toml
    deck = case("bench/supply_load.sp").read_text().format(load_kohm=1.8 / idd_ma)
    (case_dir / "run.log").write_text(run_ngspice(case_dir, deck))
    figures = bench.log_figures(case_dir)
    assert figures["idd_ma"] == pytest.approx(idd_ma, rel=1e-6)
    signoff_env.setenv("SIGNOFF_CORNER", "tt")
    assert bench.alive(figures)
    signoff_env.setenv("SIGNOFF_CORNER", "ff_hot")
    assert not bench.alive(figures)


# ---------------------------------------------------------------------------
# Printed figures and exit status
# ---------------------------------------------------------------------------

def test_emit_prints_a_figure_line_that_parses_back(capsys):
    bench.emit("zt_db", 86.123456)
    bench.emit("bw_mhz", 1.15e-3, digits=3)
    bench.emit("in_pa", 99.0)
    out = capsys.readouterr().out
    assert out == "zt_db = 86.123\nbw_mhz = 0.00115\nin_pa = 99\n"
    assert parse_figures(out) == {"zt_db": 86.123, "bw_mhz": 0.00115, "in_pa": 99.0}


def test_main_hands_the_run_folder_to_the_measurement(signoff_env, case_dir):
    signoff_env.setenv("SIGNOFF_DIR", str(case_dir))
    seen = []
    bench.main(seen.append)
    assert seen == [case_dir]


def test_failed_measurement_exits_non_zero(signoff_env, case_dir, capsys):
    signoff_env.setenv("SIGNOFF_DIR", str(case_dir))

    def measure(folder):
        raise MeasureError("no signal at the tone")

    with pytest.raises(SystemExit) as stop:
        bench.main(measure)
    assert stop.value.code == 1
    assert "measurement failed: no signal at the tone" in capsys.readouterr().err


def test_missing_run_folder_exits_non_zero(signoff_env, capsys):
    with pytest.raises(SystemExit) as stop:
        bench.main(lambda folder: None)
    assert stop.value.code == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

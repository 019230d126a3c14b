# ---------------------------------------------------------------------------
# test_model.py    Verilog-A model and its bench's failures
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import case, run_ngspice
from tiameas.noise import BOLTZMANN
from tiameas.spice import parse_figures

ROOT = Path(__file__).resolve().parent.parent
MODEL_BENCH = ROOT / "benches" / "model.py"
FAKE_BIN = ROOT / "tests" / "cases" / "model" / "bin"


def compile_model(folder):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "tia.va"), "-o",
                           str(folder / "tia.osdi")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ---------------------------------------------------------------------------
# Model with known parameters
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    compile_model(folder)
    deck = case("model/known.sp").read_text().replace("$ROOT", str(ROOT))
    return parse_figures(run_ngspice(folder, deck))


def test_range_l_transimpedance_is_rf(known):
    assert known["zt_l"] == pytest.approx(20e3, rel=1e-4)


def test_range_h_adds_its_resistor(known):
    assert known["zt_h"] == pytest.approx(1 / (1 / 20e3 + 1 / 5e3), rel=1e-4)


def test_feedback_capacitor_sets_the_pole(known):
    expected = 20e3 / math.hypot(1, 2 * math.pi * 1e6 * 20e3 * 8e-12)
    assert known["zt_l_1meg"] == pytest.approx(expected, rel=2e-3)


def test_output_common_mode_follows_the_fit(known):
    assert known["vout_cm"] == pytest.approx(0.7, abs=1e-6)


def test_supply_current_follows_enable(known):
    # 1.5 mA from VDD with EN high; with EN low only the fixture's own
    # paths to the supply remain, and the fixture has none
    assert known["idd_on"] == pytest.approx(1.5e-3, rel=1e-4)
    assert abs(known["idd_off"]) < 1e-9


def test_feedback_resistors_make_their_thermal_noise(known):
    # two resistors of 4kT/Rf, each through Rf to vout_diff
    kelvin = 27 + 273.15
    expected = math.sqrt(2 * 4 * BOLTZMANN * kelvin * 20e3)
    assert known["vn_l"] == pytest.approx(expected, rel=1e-3)


# ---------------------------------------------------------------------------
# Bench on broken simulation output
# ---------------------------------------------------------------------------

def run_bench(tmp_path, mode):
    header = tmp_path / "header_in.spice"
    netlist = tmp_path / "cells_in.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* no cells\n")
    env = dict(os.environ,
               PATH=f"{FAKE_BIN}{os.pathsep}{os.environ.get('PATH', '')}",
               FAKE_NGSPICE=mode,
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
               SIGNOFF_VDD="1.8", SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, str(MODEL_BENCH)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("mode, message", [
    ("garbled", "non-numeric token"),
    ("missing", "ota_dm.dat"),
    ("error", "unknown subckt"),
    ("exit", "exited with 1"),
])
def test_model_bench_fails_on_broken_output(tmp_path, mode, message):
    done = run_bench(tmp_path, mode)
    assert done.returncode != 0
    assert "measurement failed" in done.stderr
    assert message in done.stderr
    assert "zt_err_db" not in done.stdout

# ---------------------------------------------------------------------------
# test_sar.py    trim search on synthetic transfer curves
# ---------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import case
from tiameas.sar import TOP_CODE, ZERO_CODE, search
from tiameas.spice import MeasureError, parse_figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cal_search.py"

# sweep of the offset in LSB over every code that the search can reach
STEP_LSB = 0.01
SLACK = 1e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("cal_search", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cal_search = load_bench()


# ---------------------------------------------------------------------------
# Synthetic transfer curves, output in LSB against code
# ---------------------------------------------------------------------------

def ideal(offset):
    return lambda code: offset + code - ZERO_CODE


def with_step(offset, step):
    """Ideal but for the MSB transition, which moves the output by step."""
    return lambda code: offset + code - ZERO_CODE + (step - 1) * (code >= ZERO_CODE)


def comparator(transfer, threshold=0.5):
    return lambda code: int(transfer(code) > threshold)


def residual(transfer, threshold=0.5):
    return transfer(search(comparator(transfer, threshold)).code)


class Curve:
    """A sample whose output follows a transfer curve, in the bench's place."""

    def __init__(self, transfer, stuck=None, lsb_mv=1.0, idd_ma=1.5):
        self.transfer = transfer
        self.stuck = stuck
        self.lsb_mv = lsb_mv
        self.idd_ma = idd_ma
        self.sims = 0
        self.outputs_mv = []

    def decide(self, code):
        self.sims += 1
        self.outputs_mv.append(self.transfer(code) * self.lsb_mv)
        if self.stuck is not None:
            return self.stuck
        return int(self.transfer(code) > 0.5)

    def settle(self, code):
        self.sims += 1
        return self.transfer(code) * self.lsb_mv, self.idd_ma


def printed(sample, capsys):
    cal_search.report(*cal_search.calibrate(sample))
    text = capsys.readouterr().out
    return parse_figures(text), text


# ---------------------------------------------------------------------------
# Rounding of the threshold
# ---------------------------------------------------------------------------

def test_half_lsb_threshold_leaves_half_an_lsb_either_way():
    offsets = np.arange(-63.49, 64.5, STEP_LSB)
    residuals = np.array([residual(ideal(offset)) for offset in offsets])
    assert np.all(residuals > -0.5 - SLACK) and np.all(residuals <= 0.5 + SLACK)
    assert residuals.min() < -0.49 and residuals.max() > 0.49


def test_zero_threshold_leaves_up_to_one_lsb_below():
    offsets = np.arange(-62.99, 64.0, STEP_LSB)
    residuals = np.array([residual(ideal(offset), threshold=0.0) for offset in offsets])
    assert np.all(residuals > -1 - SLACK) and np.all(residuals <= SLACK)
    assert residuals.min() < -0.99


def test_half_lsb_threshold_picks_the_nearest_code():
    for offset in np.arange(-62.3, 63.4, 0.37):
        transfer = ideal(offset)
        found = search(comparator(transfer)).code
        best = min(abs(transfer(code)) for code in range(TOP_CODE + 1))
        assert abs(transfer(found)) <= best + SLACK


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_search_worked_by_hand():
    # offset -10.2 LSB: 64 gives -10.2 (keep), 96 gives 21.8 (clear),
    # 80 gives 5.8 (clear), 72 gives -2.2 (keep), 76 gives 1.8 (clear),
    # 74 gives -0.2 (keep), 75 gives 0.8 (clear)
    found = search(comparator(ideal(-10.2)))
    assert [trial.code for trial in found.trials] == [64, 96, 80, 72, 76, 74, 75]
    assert [trial.above for trial in found.trials] == [0, 1, 1, 0, 1, 0, 1]
    assert found.code == 74


def test_bench_prints_the_search_worked_by_hand(capsys):
    figures, text = printed(Curve(ideal(-10.2), lsb_mv=0.95), capsys)
    assert figures["code"] == 74
    assert figures["residual_mv"] == pytest.approx(-0.2 * 0.95, abs=1e-4)
    assert figures["n_sims"] == 8
    assert figures["idd_ma"] == 1.5
    decisions = [line for line in text.splitlines() if line.startswith("decision")]
    assert len(decisions) == 7
    assert "code  96" in decisions[1] and "cmp 1" in decisions[1]


# ---------------------------------------------------------------------------
# Faulty DAC and comparator
# ---------------------------------------------------------------------------

def test_non_monotonic_dac_shows_the_larger_residual(capsys):
    # the MSB transition steps -0.5 LSB, so codes 62 and 64 give -0.1 and
    # 0.4 LSB, and the search keeps the MSB and ends at 64
    transfer = with_step(1.9, -0.5)
    assert transfer(ZERO_CODE) - transfer(ZERO_CODE - 1) == pytest.approx(-0.5)
    figures, _ = printed(Curve(transfer), capsys)
    assert figures["code"] == 64
    assert figures["residual_mv"] == pytest.approx(0.4, abs=1e-4)
    best = min(abs(transfer(code)) for code in range(TOP_CODE + 1))
    assert best == pytest.approx(0.1) and abs(figures["residual_mv"]) > best


def test_wide_msb_step_leaves_more_than_half_an_lsb(capsys):
    # a step of 2 LSB skips the outputs between -1.2 and 0.8 LSB
    figures, _ = printed(Curve(with_step(-0.2, 2.0)), capsys)
    assert figures["code"] == 63
    assert figures["residual_mv"] == pytest.approx(-1.2, abs=1e-4)


@pytest.mark.parametrize("stuck, trials, residual_mv", [
    (1, [64, 32, 16, 8, 4, 2, 1], -64.0),
    (0, [64, 96, 112, 120, 124, 126, 127], 63.0),
])
def test_stuck_comparator_ends_at_an_end_of_the_range(capsys, stuck, trials, residual_mv):
    found = search(lambda code: stuck)
    assert [trial.code for trial in found.trials] == trials
    figures, _ = printed(Curve(ideal(0.0), stuck=stuck), capsys)
    assert figures["code"] == (0 if stuck else TOP_CODE)
    assert figures["residual_mv"] == pytest.approx(residual_mv, abs=1e-4)


@pytest.mark.parametrize("offset, code, residual_lsb", [(80.0, 0, 16.0), (-80.0, TOP_CODE, -17.0)])
def test_offset_beyond_the_range_ends_at_its_end(capsys, offset, code, residual_lsb):
    figures, _ = printed(Curve(ideal(offset)), capsys)
    assert figures["code"] == code
    assert figures["residual_mv"] == pytest.approx(residual_lsb, abs=1e-4)


@pytest.mark.parametrize("answer", [None, 0.5, 2, "1"])
def test_decision_other_than_0_or_1_fails(answer):
    with pytest.raises(MeasureError, match="not 0 or 1"):
        search(lambda code: answer)


# ---------------------------------------------------------------------------
# Readings of a simulation
# ---------------------------------------------------------------------------

class Session:
    """Vectors of one analysis, as the shared library would hand them over."""

    def __init__(self, **vectors):
        self.vectors = vectors

    def command(self, text):
        pass

    def vector(self, name):
        if name not in self.vectors:
            raise MeasureError(f"ngspice holds no vector {name}")
        return cal_search.finite(name, self.vectors[name])


def operating_point(idd_ma=1.5, vdd=1.8, size=1):
    return {"outp": [0.7006] * size, "outn": [0.7] * size, "cmp": [0.0] * size,
            "vdd": [vdd] * size, "vsup#branch": [-idd_ma * 1e-3] * size}


def decision(cmp_at_read, stop=cal_search.STOP):
    time = np.linspace(0, stop, 50)
    vectors = operating_point(size=time.size)
    vectors["time"] = time
    vectors["cmp"] = np.full(time.size, cmp_at_read)
    return Session(**vectors)


def test_decision_reads_cmp_and_the_output():
    sample = cal_search.Sample(decision(1.79), 1.8, 1.0)
    assert sample.decide(64) == 1
    assert sample.outputs_mv == [pytest.approx(0.6)]
    assert cal_search.Sample(decision(0.01), 1.8, 1.0).decide(64) == 0


def test_cmp_between_the_rails_fails():
    with pytest.raises(MeasureError, match="code 64: CMP at 0.900 V"):
        cal_search.Sample(decision(0.9), 1.8, 1.0).decide(64)


def test_transient_that_stops_before_the_read_fails():
    with pytest.raises(MeasureError, match="before cmp is read"):
        cal_search.Sample(decision(1.8, stop=cal_search.CLK_RISE), 1.8, 1.0).decide(64)


def test_missing_vector_fails():
    vectors = operating_point()
    del vectors["vsup#branch"]
    with pytest.raises(MeasureError, match="no vector vsup#branch"):
        cal_search.Sample(Session(**vectors), 1.8, 1.0).settle(64)


def test_garbled_vectors_fail():
    vectors = operating_point()
    vectors["outp"] = [float("nan")]
    with pytest.raises(MeasureError, match="outp holds values that are not finite"):
        cal_search.Sample(Session(**vectors), 1.8, 1.0).settle(64)
    vectors = operating_point()
    vectors["outn"] = []
    with pytest.raises(MeasureError, match="outn is empty"):
        cal_search.Sample(Session(**vectors), 1.8, 1.0).settle(64)
    time = np.linspace(0, cal_search.STOP, 10)
    with pytest.raises(MeasureError, match="9 points against 10"):
        cal_search.level_at(time, np.zeros(9), cal_search.STOP, "cmp")
    with pytest.raises(MeasureError, match="not strictly increasing"):
        cal_search.level_at(time[::-1], np.zeros(10), cal_search.STOP, "cmp")


def test_dead_tia_fails():
    with pytest.raises(MeasureError, match="the TIA is dead"):
        cal_search.Sample(Session(**operating_point(idd_ma=0.02)), 1.8, 1.0).settle(64)


def test_supply_other_than_the_corner_fails():
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        cal_search.Sample(Session(**operating_point(vdd=1.7)), 1.8, 1.0).settle(64)


def test_failures_in_the_ngspice_log_are_found():
    clean = ["Warning: singular matrix:  check node d6", "Note: Starting dynamic gmin stepping"]
    assert cal_search.first_failure(clean) is None
    for line in ("Error: unknown subckt: xdut vdd 0 inp inn tia",
                 "tran simulation(s) aborted",
                 "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.",
                 "frobnicate: no such command available in ngspice"):
        assert cal_search.first_failure(clean + [line]) == line


# ---------------------------------------------------------------------------
# Bench on ideal stand-in cells through the shared library
# ---------------------------------------------------------------------------

def run_bench(folder, *options, cells=None, init=None):
    netlist = case("sar/cells.spice")
    if cells is not None:
        netlist = folder / "cells_in.spice"
        netlist.write_text(cells(case("sar/cells.spice").read_text()))
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
               SIGNOFF_VDD="1.8", SIGNOFF_SEED="1", SIGNOFF_HEADER=str(case("sar/header.spice")),
               SIGNOFF_NETLIST=str(netlist), SPICE_USERINIT_DIR=str(init or case("sar/init/.spiceinit").parent))
    return subprocess.run([sys.executable, str(BENCH), *options], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_bench_finds_the_code_of_an_injected_offset(case_dir):
    # 25.2 mV at 1 mV a code: the search ends at code 39, 0.2 mV above zero
    done = run_bench(case_dir, "--range", "L", "--inject-ua", "1.26")
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert figures["code"] == 39
    assert figures["residual_mv"] == pytest.approx(0.2, abs=0.03)
    # one operating point for the starting point, seven decisions, the final code
    assert figures["n_sims"] == 9
    assert figures["idd_ma"] == pytest.approx(1.5, rel=1e-3)


def test_bench_with_the_comparator_swapped_ends_at_code_0(case_dir):
    swap = lambda text: text.replace("v(INP) - v(INN)))) * (v(CLK)", "v(INN) - v(INP)))) * (v(CLK)")
    done = run_bench(case_dir, "--range", "L", cells=swap)
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)
    assert figures["code"] == 0
    assert figures["residual_mv"] == pytest.approx(-64, abs=0.5)


@pytest.mark.parametrize("cells, message", [
    (lambda text: text.replace("tanh(1e6", "tanh(1e-6"), "neither high nor low"),
    (lambda text: text.replace("rload VDD VSS 1.2k", "rload VDD VSS 1.2meg"), "the TIA is dead"),
    (lambda text: text.replace(".subckt tia_cmp", ".subckt tia_cmp_other"), "unknown subckt"),
])
def test_bench_fails_on_a_broken_sample(case_dir, cells, message):
    done = run_bench(case_dir, "--range", "L", cells=cells)
    assert done.returncode != 0
    assert "measurement failed" in done.stderr and message in done.stderr
    assert "residual_mv" not in done.stdout


def test_bench_needs_its_range(case_dir):
    done = run_bench(case_dir)
    assert done.returncode != 0 and "--range" in done.stderr


def test_bench_needs_the_ngspice_init_of_signoff(case_dir, tmp_path):
    # an init folder without .spiceinit: the search cannot run as the decks do
    done = run_bench(case_dir, "--range", "L", init=tmp_path)
    assert done.returncode != 0
    assert "measurement failed" in done.stderr and ".spiceinit" in done.stderr


def test_bench_needs_the_init_to_set_ngbehavior(case_dir, tmp_path):
    # an init that leaves ngspice in its own mode, unlike the decks'
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = run_bench(case_dir, "--range", "L", init=tmp_path)
    assert done.returncode != 0
    assert "measurement failed" in done.stderr and "sets no ngbehavior" in done.stderr

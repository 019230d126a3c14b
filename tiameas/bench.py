# ---------------------------------------------------------------------------
# bench.py    run folder, printed figures and supply gating
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from tiameas.spice import MeasureError, parse_figures, require

# Settled supply current of the whole TIA in ngspice, per locked corner.
# A run below 70% of it counts as dead or half-biased.
IDD_EXPECTED_MA = {
    "tt": 1.27,
    "ss_cold": 0.81,
    "ff_hot": 1.85,
}
ALIVE_SHARE = 0.7


def run_dir():
    """Folder of the current run, from SIGNOFF_DIR or the first argument."""
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no run folder was given")
    return Path(folder)


def corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise MeasureError("SIGNOFF_CORNER is not set")
    return name


def temperature():
    """Temperature of the run in C, from SIGNOFF_TEMP."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_TEMP = {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"SIGNOFF_TEMP = {text!r} is not finite")
    return value


def idd_floor_ma(name=None):
    """70% of the expected supply current at a corner."""
    name = corner() if name is None else name
    if name not in IDD_EXPECTED_MA:
        raise MeasureError(f"no expected supply current for corner {name!r}")
    return ALIVE_SHARE * IDD_EXPECTED_MA[name]


def log_figures(folder):
    """Figures that the deck printed into run.log."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    return parse_figures(text)


def alive(figures, name="idd_ma"):
    """True when the printed supply current passes its floor."""
    return require(figures, name) >= idd_floor_ma()


def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def main(measure):
    """Run a post-measurement; a failed measurement exits non-zero."""
    try:
        measure(run_dir())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)

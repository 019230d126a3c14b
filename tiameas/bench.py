# ---------------------------------------------------------------------------
# bench.py    run folder, printed figures and supply gating
# ---------------------------------------------------------------------------

import math
import os
import sys
import tomllib
from pathlib import Path

from tiameas.spice import MeasureError, parse_figures, require

# Settled supply current per corner, kept beside the benches as design data
SUPPLY_FILE = Path(__file__).resolve().parent.parent / "benches" / "supply.toml"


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


def supply_table(path=None):
    """Expected supply current in mA per corner and the alive share."""
    path = SUPPLY_FILE if path is None else Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error
    share = data.get("alive_share")
    table = data.get("idd_expected_ma")
    if not isinstance(share, float) or not 0 < share < 1:
        raise MeasureError(f"{path}: alive_share must be a number between 0 and 1")
    if not isinstance(table, dict) or not table:
        raise MeasureError(f"{path}: no [idd_expected_ma] table")
    for name, value in table.items():
        if not isinstance(value, (int, float)) or not value > 0:
            raise MeasureError(f"{path}: expected current of {name!r} must be above zero")
    return {name: float(value) for name, value in table.items()}, share


def idd_floor_ma(name=None, path=None):
    """Share of the expected supply current at a corner below which the
    circuit counts as dead."""
    name = corner() if name is None else name
    table, share = supply_table(path)
    if name not in table:
        raise MeasureError(f"no expected supply current for corner {name!r}")
    return share * table[name]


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

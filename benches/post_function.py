# ---------------------------------------------------------------------------
# post_function.py    transimpedance error in both ranges
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata
from tiameas.figures import tone_transimpedance_db, worst_error
from tiameas.spice import MeasureError

F0 = 100e3
IIN_PEAK = 20e-6
PERIODS = 3
# analysed windows end where they do: L before RNG rises, H at the end
WINDOWS = {"l": (40e-6, 86.0), "h": (80e-6, 72.0)}
ALIVE_AT = 9e-6


def measure(folder):
    data = read_wrdata(folder / "function.dat", ["vout", "idd"])
    t, vout, idd = data["time"], data["vout"], data["idd"]
    if t[-1] < WINDOWS["h"][0] - 1e-9:
        raise MeasureError(f"record ends at {t[-1]:g} s")

    # supply current first, once enabled
    idd_on = float(np.interp(ALIVE_AT, t, idd))
    bench.emit("idd_ma", idd_on * 1e3)
    if idd_on < bench.idd_floor_ma() * 1e-3:
        print("supply current under its floor", file=sys.stderr)
        bench.emit("zt_err_db", 99.0)
        return

    levels, targets = [], []
    for name, (end, target_db) in WINDOWS.items():
        zt_db = tone_transimpedance_db(t, vout, F0, PERIODS, end, IIN_PEAK)
        bench.emit(f"zt_{name}_db", zt_db)
        levels.append(zt_db)
        targets.append(target_db)
    bench.emit("zt_err_db", worst_error(levels, targets))


bench.main(measure)

# ---------------------------------------------------------------------------
# post_bias.py    settled bias currents after the supply ramp
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata
from tiameas.spice import MeasureError

# mean of the last microsecond, after the start-up has settled
WINDOW = 1e-6
SETTLED = 0.01


def measure(folder):
    data = read_wrdata(folder / "bias.dat", ["vdd", "ib_ota", "ib_cmfb", "idd"])
    t = data["time"]
    if t[-1] < 10e-6:
        raise MeasureError(f"record ends at {t[-1]:g} s")
    tail = t >= t[-1] - WINDOW
    for name in ("ib_ota", "ib_cmfb"):
        current = data[name][tail]
        mean = float(np.mean(current))
        if not np.all(np.isfinite(current)) or mean <= 0:
            raise MeasureError(f"{name}: {mean:g} A is no current into its load")
        # an unsettled reference has no figure of its own
        if np.ptp(current) > SETTLED * mean:
            raise MeasureError(f"{name}: still moving by {np.ptp(current) / mean:.2%} "
                               f"at the end of the record")
        bench.emit(f"{name}_ua", mean * 1e6)
    bench.emit("idd_ua", float(np.mean(data["idd"][tail])) * 1e6)


bench.main(measure)

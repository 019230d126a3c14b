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
        if mean > 0 and np.ptp(current) > SETTLED * mean:
            print(f"{name}: still moving at the end of the record", file=sys.stderr)
        bench.emit(f"{name}_ua", mean * 1e6)
    bench.emit("idd_ua", float(np.mean(data["idd"][tail])) * 1e6)


bench.main(measure)

# ---------------------------------------------------------------------------
# post_offset.py    output offset and common mode of one sample
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, require

FAILED_MV = 999.0


def measure(folder):
    figures = bench.log_figures(folder)
    if not bench.alive(figures):
        print("supply current under its floor", file=sys.stderr)
        bench.emit("vos_mv", FAILED_MV)
        bench.emit("vcm_v", 0.0)
        return
    bench.emit("vos_mv", require(figures, "vout_mv"))
    bench.emit("vcm_v", require(figures, "vout_cm"))


bench.main(measure)

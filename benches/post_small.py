# ---------------------------------------------------------------------------
# post_small.py    transimpedance, bandwidth and peaking from ac
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata, require
from tiameas.response import bandwidth


def measure(folder):
    figures = bench.log_figures(folder)
    data = read_wrdata(folder / "small.dat", ["zt"])

    # dead or half-biased: fail every row
    if not bench.alive(figures):
        bench.emit("zt_db", 0.0)
        bench.emit("bw_mhz", 0.0)
        bench.emit("peak_db", 99.0)
        return

    zt_db, bw_hz, peak_db = bandwidth(data["frequency"], data["zt"])
    bench.emit("zt_db", zt_db)
    bench.emit("bw_mhz", bw_hz / 1e6)
    bench.emit("peak_db", peak_db)

    # range H: resistance of the TG in its 5 kohm branch
    if "tg_ratio" in figures:
        r_tg = require(figures, "tg_ratio") * require(figures, "r_branch_ohm")
        bench.emit("r_tg_ohm", r_tg)


bench.main(measure)

# ---------------------------------------------------------------------------
# post_hd3.py    third harmonic from a coherent spectrum
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, read_wrdata
from tiameas.spectrum import coherent, harmonic_dbc

F0 = 200e3
PERIODS = 4


def measure(folder):
    figures = bench.log_figures(folder)
    if not bench.alive(figures):
        bench.emit("hd3_dbc", 0.0)
        return

    data = read_wrdata(folder / "hd3.dat", ["vout"])
    t, vout = data["time"], data["vout"]
    bins = coherent(t, vout, F0, PERIODS)
    bench.emit("vout_vpp", 2 * abs(bins[1]))
    bench.emit("hd3_dbc", harmonic_dbc(t, vout, F0, 3, PERIODS))


bench.main(measure)

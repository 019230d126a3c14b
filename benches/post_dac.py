# ---------------------------------------------------------------------------
# post_dac.py    trim DAC transfer, DNL and threshold
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiameas import bench, require
from tiameas.trim import read_codes, transfer

FAILED_LSB = 99.0


def measure(folder):
    figures = bench.log_figures(folder)
    if not bench.alive(figures):
        print("supply current under its floor", file=sys.stderr)
        bench.emit("range_mv", 0.0)
        bench.emit("dnl_lsb", FAILED_LSB)
        return
    found = transfer(read_codes(folder / "dac_codes.txt"))
    for name, value in found.items():
        bench.emit(name, value)
    bench.emit("thr_lsb", require(figures, "thr_mv") / found["lsb_mv"])


bench.main(measure)
